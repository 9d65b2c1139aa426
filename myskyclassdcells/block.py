import argparse
import json
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from .checks.layout import DRAWN, LABELS, PIN_DATATYPE, LayoutCheckError, read_layout, top_cell
from .geometry import Layout, Rect, middle, snap_up, to_nm
from .primitives.base import GENERATOR, check_name
from .primitives.ring import draw_tap_ring
from .tech import GRID_NM, MIN_TAP_WIDTH

MAGIC_LAYERS = {"li1": "locali", "met1": "metal1", "met2": "metal2", "met3": "metal3", "met4": "metal4",
                "met5": "metal5"}
METALS = ["locali", "metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = {("locali", "metal1"): "viali", ("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2",
        ("metal3", "metal4"): "via3", ("metal4", "metal5"): "via4"}

# least contact size in Magic
VIA_SIZE = {"viali": 170, "via1": 260, "via2": 280, "via3": 320, "via4": 1180}

# The metal pad around a contact is the largest end enclosure of the kit's via rules (ct.4, via.5a, via2.4a,
# via2.5, via3.5) over Magic's contact border.
VIA_PAD = 60

# x and y signs of each Magic orientation
ORIENTATIONS = {"0": (1, 1), "v": (1, -1), "h": (-1, 1), "180": (-1, -1)}


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class PinRect:
    name: str
    layer: str
    rect: Rect

    @property
    def centre(self):
        return (middle(self.rect.x0, self.rect.x1), middle(self.rect.y0, self.rect.y1))


@dataclass(frozen=True)
class Shape:
    """One merged polygon of a drawn metal: its number on the layer, bounding box, the rectangles it splits into,
    and the port whose pin it holds (None for an inner net)."""
    layer: str
    index: int
    bbox: Rect
    pieces: tuple
    port: str | None


def cell_pins(path):
    """Every labelled port of a cell's GDS as the bounding box of its pin shape, by port name."""
    layout = read_layout(path)
    top = top_cell(layout, path)
    pins = {}
    for layer, (number, datatype) in LABELS.items():
        text_layer = layout.find_layer(number, datatype)
        pin_layer = layout.find_layer(number, PIN_DATATYPE)
        if text_layer is None:
            continue
        shapes = [shape.bbox() for shape in top.shapes(pin_layer).each()] if pin_layer is not None else []
        for text in top.shapes(text_layer).each():
            if not text.is_text():
                continue
            point = text.text.trans.disp.to_p()
            boxes = [box for box in shapes if box.contains(point)]
            if not boxes:
                raise BlockError(f"{path}: the label {text.text.string} on {layer} has no pin shape")
            box = boxes[0]
            pins.setdefault(text.text.string, []).append(
                PinRect(text.text.string, MAGIC_LAYERS[layer], Rect(box.left, box.bottom, box.right, box.top)))
    return pins, top.bbox()


def cell_shapes(path, layer, pins):
    """The merged polygons of a metal of a cell's GDS, hierarchy flattened, each with the port of pins whose pin
    centre it holds on that layer."""
    layout = read_layout(path)
    top = top_cell(layout, path)
    kit_layer = next(name for name, magic in MAGIC_LAYERS.items() if magic == layer)
    index = layout.find_layer(*DRAWN[kit_layer])
    if index is None:
        return []
    shapes = []
    for count, polygon in enumerate(db.Region(top.begin_shapes_rec(index)).merged().each()):
        ports = [port for port, port_pins in pins.items()
                 if any(pin.layer == layer and polygon.inside(db.Point((pin.rect.x0 + pin.rect.x1) // 2,
                                                                       (pin.rect.y0 + pin.rect.y1) // 2))
                        for pin in port_pins)]
        if len(ports) > 1:
            raise BlockError(f"{path}: one {layer} shape holds the pins of {', '.join(ports)}")
        box = polygon.bbox()
        pieces = tuple(Rect(piece.bbox().left, piece.bbox().bottom, piece.bbox().right, piece.bbox().top)
                       for piece in polygon.decompose_trapezoids())
        shapes.append(Shape(layer, count, Rect(box.left, box.bottom, box.right, box.top), pieces,
                            ports[0] if ports else None))
    return shapes


class BuiltCell:
    """A cell's built view (its .mag for Magic's getcell, its GDS for the pins and shapes) in the cell's own
    coordinates."""

    def __init__(self, build, cell):
        self.name = cell
        self.gds = build / "gds" / f"{cell}.gds"
        for path in (build / "mag" / f"{cell}.mag", self.gds):
            if not path.is_file():
                raise BlockError(f"no layout {path}; run make driver first")
        try:
            self.pins, box = cell_pins(self.gds)
        except LayoutCheckError as error:
            raise BlockError(f"{cell}: {error}") from error
        if box.empty():
            raise BlockError(f"{cell}: {self.gds} draws nothing")
        self.bbox = Rect(box.left, box.bottom, box.right, box.top)
        self._shapes = {}

    def shapes(self, layer):
        if layer not in METALS:
            raise BlockError(f"{layer} is not a wiring layer")
        if layer not in self._shapes:
            self._shapes[layer] = cell_shapes(self.gds, layer, self.pins)
        return self._shapes[layer]


class Placed:
    """An instance of a built cell with its origin at (x, y) nm in the block, whose pins, bounding box and shapes
    are given in the block's coordinates."""

    def __init__(self, built, name, x_nm, y_nm, orientation):
        if orientation not in ORIENTATIONS:
            raise BlockError(f"orientation {orientation!r} is not one of {', '.join(ORIENTATIONS)}")
        self.built, self.cell, self.name = built, built.name, name
        self.x, self.y, self.orientation = x_nm, y_nm, orientation
        self.bbox = self.to_block(built.bbox)

    def to_block(self, rect):
        """A rectangle of the cell in the block's coordinates."""
        sx, sy = ORIENTATIONS[self.orientation]
        xs = sorted((self.x + sx * rect.x0, self.x + sx * rect.x1))
        ys = sorted((self.y + sy * rect.y0, self.y + sy * rect.y1))
        return Rect(xs[0], ys[0], xs[1], ys[1])

    @property
    def ports(self):
        return list(self.built.pins)

    def pins(self, port):
        if port not in self.built.pins:
            raise BlockError(f"{self.name} ({self.cell}) has no port {port}")
        return [PinRect(pin.name, pin.layer, self.to_block(pin.rect)) for pin in self.built.pins[port]]

    def pin(self, port):
        """The port's one pin; a port labelled in several places needs pins(port)."""
        pins = self.pins(port)
        if len(pins) != 1:
            raise BlockError(f"{self.name} ({self.cell}) labels {port} {len(pins)} times; choose one of pins()")
        return pins[0]

    def shapes(self, layer):
        """The cell's merged shapes on one metal."""
        return [replace(shape, bbox=self.to_block(shape.bbox),
                        pieces=tuple(self.to_block(piece) for piece in shape.pieces))
                for shape in self.built.shapes(layer)]


def via_shapes(point, lower, upper, width=None, height=None):
    """The shapes of a via stack at point (nm) from layer lower up to layer upper as (layer, rectangle), each
    contact at least its least size and filling width x height um where given, with both metals around it."""
    start, stop = METALS.index(lower), METALS.index(upper)
    if stop <= start:
        raise BlockError(f"{upper} is not above {lower}")
    x, y = point
    shapes = []
    for bottom, top in zip(METALS[start:stop], METALS[start + 1:stop + 1]):
        via = VIAS[(bottom, top)]
        w = max(VIA_SIZE[via], to_nm(width) if width else 0)
        h = max(VIA_SIZE[via], to_nm(height) if height else 0)
        w, h = snap_up(w, 2 * GRID_NM), snap_up(h, 2 * GRID_NM)
        area = Rect(x - w // 2, y - h // 2, x + w // 2, y + h // 2)
        shapes += [(metal, area.grown(VIA_PAD)) for metal in (bottom, top) if metal != "locali"]
        shapes.append((via, area))
    return shapes


class Block:
    """A driver block: primitive instances placed by Magic's getcell and the wires drawn between them."""

    def __init__(self, name, build="build/driver"):
        self.name = check_name(name)
        self.build = Path(build)
        self.layout = Layout()
        self.placed = []
        self._built = {}

    def instance(self, cell, x=0, y=0, orientation="0", name=None):
        """The instance that place would place, read from the cell's built view, without placing it."""
        if cell not in self._built:
            self._built[cell] = BuiltCell(self.build, cell)
        return Placed(self._built[cell], name or f"{cell}_{len(self.placed)}", to_nm(x), to_nm(y), orientation)

    def place(self, cell, x, y, orientation="0", name=None):
        """The instance of cell placed with its origin at (x, y) um."""
        placed = self.instance(cell, x, y, orientation, name)
        self.placed.append(placed)
        return placed

    def rect(self, layer, rect):
        self.layout.paint(layer, rect)

    def wire(self, layer, points, width):
        """A Manhattan path on one layer through points in nm, width in um, each segment extended by half its
        width so that corners close."""
        if layer not in METALS:
            raise BlockError(f"{layer} is not a wiring layer")
        half = snap_up(to_nm(width) / 2)
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise BlockError(f"segment ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
            self.layout.paint(layer, Rect(min(x0, x1) - half, min(y0, y1) - half,
                                          max(x0, x1) + half, max(y0, y1) + half))

    def via(self, point, lower, upper, width=None, height=None):
        """Contacts at point (nm) from layer lower up to layer upper, each at least its least size, the cut
        array filling width x height um where given."""
        for layer, rect in via_shapes(point, lower, upper, width, height):
            self.layout.paint(layer, rect)

    def ring(self, kind, inner, width=None):
        """A closed p-tap or n-well ring of the block around inner (a Rect in nm)."""
        width_nm = to_nm(width) if width else MIN_TAP_WIDTH
        draw_tap_ring(self.layout, inner, width_nm, kind)
        return inner.grown(width_nm)

    def port(self, name, layer, point, size=0.4):
        """The block's port name, labelled on layer over a square of size um centred at point (nm)."""
        half = snap_up(to_nm(size) / 2)
        x, y = point
        self.layout.label(name, layer, Rect(x - half, y - half, x + half, y + half))

    def net_label(self, name, layer, point, size=0.4):
        """A label that names an inner net of the block without making it a port, so that the extracted
        netlist keeps the schematic's name for a bench to probe."""
        half = snap_up(to_nm(size) / 2)
        x, y = point
        self.layout.label(name, layer, Rect(x - half, y - half, x + half, y + half), port=False)

    def script(self):
        # An earlier build's .mag of the block lies on the search path and load would paint over it, so it is
        # deleted first.
        mag = self.build / "mag" / f"{self.name}.mag"
        lines = [f"# {self.name}: generated by {GENERATOR} from layout/{self.name}.py", "drc off",
                 f"file delete -force {mag}", f"addpath {self.build / 'mag'}", f"load {self.name} -silent"]
        for placed in self.placed:
            lines.append(f"getcell {placed.cell} {placed.orientation} child 0 0 parent "
                         f"{placed.x / 1000:.3f}um {placed.y / 1000:.3f}um")
            lines.append(f"identify {placed.name}")
        for layer, rect in self.layout.shapes:
            lines.append(f"box {rect.x0 / 1000:.3f}um {rect.y0 / 1000:.3f}um {rect.x1 / 1000:.3f}um "
                         f"{rect.y1 / 1000:.3f}um")
            lines.append(f"paint {layer}")
        for label in self.layout.labels:
            rect = label.rect
            lines.append(f"box {rect.x0 / 1000:.3f}um {rect.y0 / 1000:.3f}um {rect.x1 / 1000:.3f}um "
                         f"{rect.y1 / 1000:.3f}um")
            lines.append(f"label {label.text} c {label.layer}")
            if label.port is not None:
                lines.append(f"port make {label.port}")
        lines += [f"gds write {self.build / 'gds' / self.name}.gds", f"save {self.build / 'mag' / self.name}",
                  "quit -noprompt"]
        return "\n".join(lines) + "\n"

    def write(self):
        path = self.build / "blocks" / f"{self.name}.tcl"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.script())
        record = {"cell": self.name, "ports": list(dict.fromkeys(label.text for label in self.layout.labels
                                                                   if label.port is not None)),
                  "instances": [{"name": placed.name, "cell": placed.cell, "x_nm": placed.x, "y_nm": placed.y,
                                 "orientation": placed.orientation} for placed in self.placed]}
        sizing = self.build / "sizing" / f"{self.name}.json"
        sizing.parent.mkdir(parents=True, exist_ok=True)
        sizing.write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
        return path


def arguments(prog):
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--build", default="build/driver")
    return parser.parse_args()
