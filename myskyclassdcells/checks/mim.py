import math
from dataclasses import dataclass

import klayout.db as db

from .extraction import Item, cut_capacity, narrowest
from .layout import CUTS, PLATE, PLATE_CUT, WIRES, LayoutCheckError
from .pattern import DUMMY, PatternResult

# layers that each cut joins
JOINS = {CUTS[upper]: (lower, upper) for lower, upper in zip(WIRES, WIRES[1:])}
JOINS[PLATE_CUT] = (PLATE, "met4")


@dataclass
class Unit:
    box: db.Box
    top: str
    bottom: str

    @property
    def dummy(self):
        return self.top == self.bottom


def read_units(cell):
    """Every MIM unit of a cell: each capm rectangle, with the net of its top plate and of the met3 under it."""
    units = []
    for polygon in cell.regions[PLATE].each():
        if not polygon.is_box():
            raise LayoutCheckError(f"{cell.name}: a capm shape at {polygon.bbox().center()} is not a rectangle")
        box = polygon.bbox()
        plate = db.Region(box)
        tops = [net.name for net in cell.nets if not net.on(PLATE).interacting(plate).is_empty()]
        bottoms = [net.name for net in cell.nets if (plate - net.on("met3")).is_empty()]
        if len(tops) != 1 or len(bottoms) != 1:
            raise LayoutCheckError(f"{cell.name}: the unit at {box.center()} has {len(tops)} top plate nets and "
                                   f"{len(bottoms)} met3 bottom plates under it, not one of each")
        units.append(Unit(box, tops[0], bottoms[0]))
    return units


def stated_array(cell, record):
    """The stated capacitors, grid and unit size of an array record, or an error that names what is missing."""
    try:
        capacitors, grid, held = record["capacitors"], record["grid"], record.get("centroid_held", True)
        if not isinstance(capacitors, dict) or not capacitors:
            raise TypeError("no capacitors")
        for name, plates in capacitors.items():
            if not isinstance(plates["top"], str) or not isinstance(plates["bottom"], str):
                raise TypeError(f"the plates of {name}")
        if not isinstance(grid, list) or not grid or not all(isinstance(row, list) and row for row in grid):
            raise TypeError("no grid of units")
        if len({len(row) for row in grid}) != 1:
            raise TypeError("rows of the grid differ in length")
        names = set(capacitors) | {DUMMY}
        if any(unit not in names for row in grid for unit in row):
            raise TypeError("the grid names a unit that is neither a stated capacitor nor a dummy")
        if not isinstance(held, bool):
            raise TypeError(f"centroid_held is not true or false: {held!r}")
    except (KeyError, TypeError) as error:
        raise LayoutCheckError(f"{cell.name}: the sizing record states no usable array: {error}") from error
    return capacitors, grid, held


def places(values, tolerance):
    """Sorted values grouped into places: a value within tolerance of the one before it shares its place."""
    result = []
    for value in sorted(values):
        if not result or value - result[-1][-1] > tolerance:
            result.append([])
        result[-1].append(value)
    return {value: index for index, group in enumerate(result) for value in group}


def found_grid(units):
    """Units on the grid of their centres, rows bottom up and columns left to right; None where a place is empty.

    Centres less than half the narrowest unit apart share a row or a column; two units in one place are an
    error.
    """
    tolerance = min(min(unit.box.width(), unit.box.height()) for unit in units) / 2
    columns = places([unit.box.center().x for unit in units], tolerance)
    rows = places([unit.box.center().y for unit in units], tolerance)
    grid = [[None] * (max(columns.values()) + 1) for _ in range(max(rows.values()) + 1)]
    for unit in units:
        row, column = rows[unit.box.center().y], columns[unit.box.center().x]
        if grid[row][column] is not None:
            raise LayoutCheckError(f"two MIM units share the place of the unit at {unit.box.center()}")
        grid[row][column] = unit
    return grid


def check_array(cell, record, units=None):
    """Pattern errors, outer places without a dummy and centroid error of a MIM array against its stated grid.

    Each unit is assigned by its top and bottom plate nets to the stated capacitor that has them, or to the
    dummies where both plates are on one net. Every place whose unit differs from the stated grid, or that one
    grid has and the other lacks, is a pattern error. Every place of the outer ring of the drawn grid that holds
    no dummy is a missing dummy. Each capacitor's centroid is the area-weighted centre of its units, and the
    centroid error is the largest distance between two of the capacitors' centroids and the centre of the array.
    """
    capacitors, stated, held = stated_array(cell, record)
    units = read_units(cell) if units is None else units
    if not units:
        raise LayoutCheckError(f"{cell.name} has no MIM unit")
    owners = {(plates["top"], plates["bottom"]): name for name, plates in capacitors.items()}
    grid = found_grid(units)
    labels = [[None if unit is None else DUMMY if unit.dummy else owners.get((unit.top, unit.bottom))
               for unit in row] for row in grid]

    errors = 0
    for index in range(max(len(labels), len(stated))):
        drawn = labels[index] if index < len(labels) else []
        wanted = stated[index] if index < len(stated) else []
        errors += sum(a != b for a, b in zip(drawn, wanted)) + abs(len(drawn) - len(wanted))
    rows, columns = len(labels), len(labels[0])
    outer = [(r, c) for r in range(rows) for c in range(columns) if r in (0, rows - 1) or c in (0, columns - 1)]
    missing = sum(labels[r][c] != DUMMY for r, c in outer)

    frame = db.Box()
    for unit in units:
        frame += unit.box
    points = [((frame.left + frame.right) / 2, (frame.bottom + frame.top) / 2)]
    for name in capacitors:
        mine = [unit.box for row, names in zip(grid, labels) for unit, label in zip(row, names) if label == name]
        if not mine:
            raise LayoutCheckError(f"{cell.name}: no unit of capacitor {name} was found, so its centroid is not "
                                   f"defined")
        area = sum(box.area() for box in mine)
        points.append((sum((box.left + box.right) / 2 * box.area() for box in mine) / area,
                       sum((box.bottom + box.top) / 2 * box.area() for box in mine) / area))
    error = max(math.dist(a, b) for a in points for b in points)
    return PatternResult(cell.name, labels, errors, missing, error, held)


def dummies_only(units, net):
    """True where every unit that has a plate on net is a dummy with both plates on it, and there is one."""
    touching = [unit for unit in units if net in (unit.top, unit.bottom)]
    return bool(touching) and all(unit.dummy for unit in touching)


def plate_units(units, net):
    """The units of which net is the top or the bottom plate, dummies left out."""
    return [unit for unit in units if not unit.dummy and net in (unit.top, unit.bottom)]


def plate_terminal(limits, cell, net, current, units, items):
    """Current-density items of one plate net, whose wires and cuts must form a tree from its pin to its units.

    Each unit of the net draws its share of the current by area, at its capm shape for a top plate and at the
    met3 under it for a bottom plate. Every cut group between two wires carries what flows beyond it, and every
    wire carries all that flows through it over its narrowest width. capm is the capacitor's own plate and is not
    checked as a wire.
    """
    mine = plate_units(units, net.name)
    if not mine:
        raise LayoutCheckError(f"{cell.name}: {net.name} carries {current} mA but is the plate of no unit")
    nodes = []
    for layer in WIRES + [PLATE]:
        for polygon in net.on(layer).each():
            nodes.append((layer, polygon))
    if any(layer in ("li1", "met1", "met2") for layer, _ in nodes):
        raise LayoutCheckError(f"{cell.name}: plate {net.name} has wires below met3, which no plate path covers")

    def owner(layer, box, what):
        found = [index for index, (node_layer, polygon) in enumerate(nodes)
                 if node_layer == layer and polygon.bbox().contains(box.center())
                 and (db.Region(box) - db.Region(polygon)).is_empty()]
        if len(found) != 1:
            raise LayoutCheckError(f"{cell.name}: the {what} at {box.center()} lies on {len(found)} {layer} wires "
                                   f"of {net.name}, not one")
        return found[0]

    edges = {}
    for cut, (lower, upper) in JOINS.items():
        for polygon in net.on(cut).each():
            box = polygon.bbox()
            key = (owner(lower, box, f"{cut} cut"), owner(upper, box, f"{cut} cut"), cut)
            edges[key] = edges.get(key, 0) + 1
    links = {index: [] for index in range(len(nodes))}
    for (a, b, cut), count in edges.items():
        links[a].append((b, cut, count))
        links[b].append((a, cut, count))

    draw = [0.0] * len(nodes)
    area = sum(unit.box.area() for unit in mine)
    for unit in mine:
        layer = PLATE if unit.top == net.name else "met3"
        draw[owner(layer, unit.box, "unit")] += current * unit.box.area() / area

    pins = [pin for pin in cell.pins if pin.name == net.name]
    sinks = [index for index, (layer, polygon) in enumerate(nodes) for pin in pins
             if layer == pin.layer and polygon.inside(pin.point)]
    if not sinks:
        raise LayoutCheckError(f"{cell.name}: the pin {net.name} lies on no wire of its net")
    if len(edges) != len(nodes) - 1:
        raise LayoutCheckError(f"{cell.name}: the wires and cuts of {net.name} are not a tree from its pin, so the "
                               f"current of each is not defined")

    # currents summed toward the pin
    root = sinks[0]
    parent, order, seen = {root: None}, [root], {root}
    for index in order:
        for other, cut, count in links[index]:
            if other not in seen:
                seen.add(other)
                parent[other] = (index, cut, count)
                order.append(other)
    if len(seen) != len(nodes):
        raise LayoutCheckError(f"{cell.name}: part of {net.name} is not joined to its pin by its own wires and cuts")
    through = list(draw)
    for index in reversed(order[1:]):
        through[parent[index][0]] += through[index]
    for index in order:
        layer, polygon = nodes[index]
        name = f"{layer} at {polygon.bbox().center()}"
        if parent[index] is not None:
            _, cut, count = parent[index]
            items.append(Item(cell.name, net.name, f"{cut} from {name}", through[index],
                              cut_capacity(limits, cut, count)))
        if layer != PLATE and through[index] > 0:
            width = narrowest(db.Region(polygon))
            items.append(Item(cell.name, net.name, f"{name}, {width} nm wide", through[index],
                              limits.wire(layer) * width / 1000))
