import argparse
import json
from dataclasses import dataclass
from pathlib import Path

from .checks.layout import LABELS, PIN_DATATYPE, read_layout, top_cell
from .geometry import Layout, Rect, snap_up, to_nm
from .primitives.base import GENERATOR, check_name
from .primitives.ring import draw_tap_ring
from .tech import GRID_NM, MIN_TAP_WIDTH

MAGIC_LAYERS = {"li1": "locali", "met1": "metal1", "met2": "metal2", "met3": "metal3", "met4": "metal4",
                "met5": "metal5"}
METALS = ["locali", "metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = {("locali", "metal1"): "viali", ("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2",
        ("metal3", "metal4"): "via3", ("metal4", "metal5"): "via4"}

# least contact area of each via in Magic, cut plus border on both sides
VIA_SIZE = {"viali": 170, "via1": 260, "via2": 280, "via3": 320, "via4": 1180}

# metal drawn around a via on both of its layers, the largest end enclosure of the kit's via rules (ct.4,
# via.5a, via2.4a, via2.5, via3.5) over Magic's contact border
VIA_PAD = 60

# how each Magic orientation maps a point of the child, placed with its origin at the parent's point
ORIENTATIONS = {"0": (1, 1), "v": (1, -1), "h": (-1, 1), "180": (-1, -1)}


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    rect: Rect

    @property
    def centre(self):
        return ((self.rect.x0 + self.rect.x1) // 2 // GRID_NM * GRID_NM,
                (self.rect.y0 + self.rect.y1) // 2 // GRID_NM * GRID_NM)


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
                Pin(text.text.string, MAGIC_LAYERS[layer], Rect(box.left, box.bottom, box.right, box.top)))
    return pins, top.bbox()


class Placed:
    """A primitive instance placed in a block, whose pins are given in the block's coordinates."""

    def __init__(self, block, cell, name, x_nm, y_nm, orientation, pins, bbox):
        self.block, self.cell, self.name = block, cell, name
        self.x, self.y, self.orientation = x_nm, y_nm, orientation
        self._pins = pins
        self.bbox = self._rect(Rect(bbox.left, bbox.bottom, bbox.right, bbox.top))

    def _rect(self, rect):
        sx, sy = ORIENTATIONS[self.orientation]
        xs = sorted((self.x + sx * rect.x0, self.x + sx * rect.x1))
        ys = sorted((self.y + sy * rect.y0, self.y + sy * rect.y1))
        return Rect(xs[0], ys[0], xs[1], ys[1])

    def pins(self, port):
        if port not in self._pins:
            raise BlockError(f"{self.name} ({self.cell}) has no port {port}")
        return [Pin(pin.name, pin.layer, self._rect(pin.rect)) for pin in self._pins[port]]

    def pin(self, port):
        """The port's one pin; a port labelled in several places needs pins(port)."""
        pins = self.pins(port)
        if len(pins) != 1:
            raise BlockError(f"{self.name} ({self.cell}) labels {port} {len(pins)} times; choose one of pins()")
        return pins[0]


class Block:
    """A driver block: primitive instances placed by Magic's getcell and the wires drawn between them."""

    def __init__(self, name, build="build/driver"):
        self.name = check_name(name)
        self.build = Path(build)
        self.layout = Layout()
        self.placed = []
        self._cells = {}

    def place(self, cell, x, y, orientation="0", name=None):
        """The instance of cell placed with its origin at (x, y) um."""
        if orientation not in ORIENTATIONS:
            raise BlockError(f"orientation {orientation!r} is not one of {', '.join(ORIENTATIONS)}")
        if cell not in self._cells:
            path = self.build / "gds" / f"{cell}.gds"
            if not (self.build / "mag" / f"{cell}.mag").is_file():
                raise BlockError(f"no layout {self.build / 'mag' / cell}.mag; run make driver first")
            self._cells[cell] = cell_pins(path)
        pins, bbox = self._cells[cell]
        placed = Placed(self, cell, name or f"{cell}_{len(self.placed)}", to_nm(x), to_nm(y), orientation, pins, bbox)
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
        start, stop = METALS.index(lower), METALS.index(upper)
        if stop <= start:
            raise BlockError(f"{upper} is not above {lower}")
        x, y = point
        for bottom, top in zip(METALS[start:stop], METALS[start + 1:stop + 1]):
            via = VIAS[(bottom, top)]
            w = max(VIA_SIZE[via], to_nm(width) if width else 0)
            h = max(VIA_SIZE[via], to_nm(height) if height else 0)
            w, h = snap_up(w, 2 * GRID_NM), snap_up(h, 2 * GRID_NM)
            area = Rect(x - w // 2, y - h // 2, x + w // 2, y + h // 2)
            for metal in (bottom, top):
                if metal != "locali":
                    self.layout.paint(metal, area.grown(VIA_PAD))
            self.layout.paint(via, area)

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
        # the block's own .mag of an earlier build lies on the search path, and load would paint over it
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
