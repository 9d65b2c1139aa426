from dataclasses import dataclass

import klayout.db as db

from .layout import CellLayout, LayoutCheckError, Net, Pin

NM = 1000.0


@dataclass
class Item:
    cell: str
    terminal: str
    what: str
    current_ma: float
    capacity_ma: float

    @property
    def margin_pct(self):
        return (self.capacity_ma / self.current_ma - 1) * 100


def stack_capacity(limits, widths_nm):
    """Current that layers stacked side by side carry, each taking its share by sheet conductance."""
    present = {layer: width for layer, width in widths_nm.items() if width > 0}
    if not present:
        return 0.0
    total = sum(limits.conductance(layer) * width / NM for layer, width in present.items())
    return min(limits.wire(layer) * total / limits.conductance(layer) for layer in present)


def cut_capacity(limits, layer, count):
    return limits.cut(layer) * count


def narrowest(region):
    """Narrowest width of a Manhattan region in nm.

    An opening by a square of side 2 h keeps a part of width w whole only while 2 h < w, so the region is
    doubled in size and the largest h that loses nothing is one less than the narrowest width.
    """
    region = region.merged()
    if region.is_empty():
        return 0
    doubled = region.transformed(db.ICplxTrans(2.0))
    box = region.bbox()
    low, high = 0, max(box.width(), box.height()) + 1
    while high - low > 1:
        half = (low + high) // 2
        if (doubled - doubled.sized(-half).sized(half)).is_empty():
            low = half
        else:
            high = half
    return low + 1


def box_polygons(region, what):
    boxes = []
    for polygon in region.each():
        if not polygon.is_box():
            raise LayoutCheckError(f"{what} is not a rectangle")
        boxes.append(polygon.bbox())
    return boxes


def rotated(cell):
    """The cell turned by 90 degrees, so that gates that run across the x axis run along it."""
    turn = db.Trans(db.Trans.R90)
    nets = [Net(net.name, {layer: region.transformed(turn) for layer, region in net.regions.items()})
            for net in cell.nets]
    pins = [Pin(pin.name, pin.layer, turn * pin.point) for pin in cell.pins]
    return CellLayout(cell.name, {layer: region.transformed(turn) for layer, region in cell.regions.items()},
                      nets, pins)


def channels(cell):
    """Gates as boxes, after turning the cell so that every gate lies between diffusion on its left and right."""
    gates = box_polygons((cell.regions["diff"] & cell.regions["poly"]).merged(), f"{cell.name}: a gate")
    if not gates:
        return cell, []

    def across(box, sides):
        left = sides.overlapping(db.Region(db.Box(box.left - 1, box.bottom + 1, box.left, box.top - 1)))
        right = sides.overlapping(db.Region(db.Box(box.right, box.bottom + 1, box.right + 1, box.top - 1)))
        return not left.is_empty() and not right.is_empty()

    if all(across(box, cell.regions["sd"]) for box in gates):
        return cell, gates
    turned = rotated(cell)
    gates = box_polygons((turned.regions["diff"] & turned.regions["poly"]).merged(), f"{cell.name}: a gate")
    if all(across(box, turned.regions["sd"]) for box in gates):
        return turned, gates
    raise LayoutCheckError(f"{cell.name}: gates do not all lie between source and drain on two opposite sides")


def gate_sides(cell, gates):
    """Gate net and the nets of the diffusion left and right of each gate."""
    def one(layer, box, gate):
        found = [net.name for net in cell.nets if not net.on(layer).interacting(db.Region(box)).is_empty()]
        if len(found) != 1:
            raise LayoutCheckError(f"{cell.name}: the gate at {gate.center()} touches {len(found)} nets on {layer}")
        return found[0]

    return [(one("poly", gate, gate),
             one("sd", db.Box(gate.left - 1, gate.bottom + 1, gate.left, gate.top - 1), gate),
             one("sd", db.Box(gate.right, gate.bottom + 1, gate.right + 1, gate.top - 1), gate)) for gate in gates]
