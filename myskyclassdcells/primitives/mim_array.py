import math
import re

from ..geometry import Layout, Rect, half_down, middle, snap_down, snap_up
from ..limits import cuts_needed, load_limits, stack_width_um
from ..tech import BODY_CURRENT_SHARE, DEVICE_PREFIX, MIM_HOLE_MARGIN, PIN_HALF, VIA_ENDS, columns_in, contact_width
from .arrangement import DUMMY, NAMES
from .base import Device, Instance, PrimitiveError, check_device, check_name, check_number, grid_nm, require
from .ring import contact_strips, draw_tap_ring, fit_ring, given_width, ring_entry

PATTERNS = ("array", "common_centroid")
TIE = "VSS"
SHIELD = "shield"
MAX_UNITS = 400
MAX_DUMMIES = 3

# the kit's MIM capacitors: Magic layers and the unit bounds of Magic's own SKY130 device generator
# (sky130_fd_pr__cap_mim_m3_1_defaults in sky130A.tcl), in nm
DEVICES = {
    "cap_mim_m3_1": {"bottom": "metal3", "cap": "mimcap", "contact": "mimcc", "top": "metal4",
                     "least": 2000, "most": 30000},
}

# plan of a unit and its channels, in nm
PLATE_ENCLOSURE = 200
UNRELATED_METAL3 = 1340
CONTACT_INSET = 80
STRAP_CLEARANCE = 400
STRAP_SPACE = 400
CONTACT_METAL4 = 10
STACK_GAP = 300
ARRANGE_PASSES = 200

MIN_WIRE = contact_width("via3", 1) + 2 * VIA_ENDS["via3"]

# Magic writes mimcc cuts on the grid of via3 cuts, and the LEF's via3 limit is stated for them
CUT = "via3"


def check_device_name(device):
    return check_device(device, DEVICES, known=DEVICES)


def read_capacitors(capacitors, units):
    """Unit counts of the capacitors, from a list such as [16] or a ratio such as "1:1" with units a step."""
    require("capacitors", capacitors)
    if isinstance(capacitors, str):
        if not re.fullmatch(r"\s*\d+(\s*:\s*\d+)*\s*", capacitors):
            raise PrimitiveError("capacitors", f"not a ratio such as 1:1: {capacitors!r}")
        if units is None:
            raise PrimitiveError("units", "missing; a ratio needs the unit count of one step")
        check_number("units", units, minimum=1, integer=True)
        counts = [int(part) * int(units) for part in capacitors.split(":")]
    else:
        if units is not None:
            raise PrimitiveError("units", "only a ratio takes units; a list gives the unit counts themselves")
        if not isinstance(capacitors, (list, tuple)):
            raise PrimitiveError("capacitors", f"not a list of unit counts or a ratio: {capacitors!r}")
        counts = list(capacitors)
    if not 1 <= len(counts) <= len(NAMES):
        raise PrimitiveError("capacitors", f"1 to {len(NAMES)} capacitors are needed, got {len(counts)}")
    for count in counts:
        check_number("capacitors", count, minimum=1, integer=True)
    return [int(count) for count in counts]


def read_currents(current_ma, count):
    """Design current of each capacitor's plates, from one value for all or a list of one a capacitor."""
    values = current_ma if isinstance(current_ma, (list, tuple)) else [current_ma] * count
    if len(values) != count:
        raise PrimitiveError("current_ma", f"{len(values)} currents for {count} capacitors")
    for value in values:
        check_number("current_ma", value, positive=True)
    return list(values)


def grid_shape(counts, dummies, pitch_x, pitch_y):
    """Rows and columns of the active units.

    A grid holds every unit, and its empty places are filled by dummies in pairs that a half turn exchanges and
    in the middle place of an odd grid. Of the grids no farther from square on the layout than 2:1, or than the
    squarest grid without empty places where that is farther, the one with the fewest units in all, dummy rings
    included, is taken; on a tie the one nearest to square, then the one of fewer rows.
    """
    def aspect(rows, columns):
        return max(columns * pitch_x / (rows * pitch_y), rows * pitch_y / (columns * pitch_x))

    total = sum(counts)
    odd = sum(count % 2 for count in counts)
    bound = max(2.0, min(aspect(rows, total // rows) for rows in range(1, total + 1) if total % rows == 0))
    shapes = []
    for rows in range(1, total + 1):
        least = -(-total // rows)
        for columns in (least, least + 1):
            places = rows * columns
            if odd + (places - total) % 2 <= places % 2 and aspect(rows, columns) <= bound + 1e-9:
                shapes.append(((rows + 2 * dummies) * (columns + 2 * dummies), aspect(rows, columns), rows, columns))
    if not shapes:
        names = [name for name, count in zip(NAMES, counts) if count % 2]
        raise PrimitiveError("capacitors", f"{' and '.join(names)} have an odd number of units, so their centroids "
                                           f"cannot all be kept at the centre of any grid")
    return min(shapes)[2:]


def empty_places(rows, columns, empty):
    """Places of the dummies that fill a grid, in row-major order: the two ends of the bottom row inwards, and
    on into the rows above, each with the place that a half turn gives it, and the middle place where empty is
    odd."""
    total = rows * columns
    lower = [row * columns + (index // 2 if index % 2 == 0 else columns - 1 - index // 2)
             for row in range(rows) for index in range(columns)]
    chosen = []
    for place in lower:
        if len(chosen) == empty // 2 * 2:
            break
        if place < total - 1 - place and place not in chosen:
            chosen += [place, total - 1 - place]
    if empty % 2:
        chosen.append(total // 2)
    return set(chosen)


def point_symmetric(counts, rows, columns, pitch_x, pitch_y):
    """Rows of capacitor names, bottom row first, in which every capacitor is point-symmetric about the centre.

    Places that the counts leave empty hold dummies (empty_places). The other places are taken in pairs that
    the half turn exchanges, and a capacitor with an odd count takes the middle place of an odd total. Starting
    from one even spread of the pairs along the lower half, two pairs of different capacitors are exchanged while
    that lowers the sum, over every two units of one capacitor, of 1 / d^4 with d their distance on the layout,
    until a pass of every exchange lowers it no more.
    """
    total = rows * columns
    empty = total - sum(counts.values())
    if empty < 0:
        raise PrimitiveError("capacitors", f"{sum(counts.values())} units do not fit {rows} x {columns} places")
    odd = [name for name, count in counts.items() if count % 2] + ["the empty places"] * (empty % 2)
    if len(odd) > total % 2:
        raise PrimitiveError("capacitors", f"{' and '.join(odd)} have an odd number of units, so their centroids "
                                           f"cannot all be kept at the centre of {rows} x {columns} places")
    spots = [(index % columns, index // columns * pitch_y / pitch_x) for index in range(total)]
    weight = [[0.0 if i == j else 1.0 / math.dist(spots[i], spots[j]) ** 4 for j in range(total)]
              for i in range(total)]

    # first spread of the pairs along the lower half
    filled = empty_places(rows, columns, empty)
    label = [DUMMY if index in filled else None for index in range(total)]
    halves = {name: count // 2 for name, count in counts.items() if count // 2}
    pairs = (total - empty) // 2
    wanted = sorted(((j + 0.5) * pairs / half, order, name)
                    for order, (name, half) in enumerate(halves.items()) for j in range(half))
    lower = sorted((index for index in range(total // 2) if index not in filled),
                   key=lambda index: (index // columns, index % columns * (-1) ** (index // columns)))
    for index, (_, _, name) in zip(lower, wanted):
        label[index] = label[total - 1 - index] = name
    if odd and odd[0] in counts:
        label[total // 2] = odd[0]

    field = [dict.fromkeys(counts, 0.0) for _ in range(total)]
    for i in range(total):
        for j in range(total):
            if i != j and label[j] in counts:
                field[i][label[j]] += weight[i][j]

    def change(first, second):
        x, y = label[first[0]], label[second[0]]
        delta = 0.0
        for members, old, new, others in ((first, x, y, second), (second, y, x, first)):
            for i in members:
                delta += (field[i][new] - sum(weight[i][j] for j in others)
                          - field[i][old] + sum(weight[i][j] for j in members if j != i))
        return delta

    def move(members, old, new):
        for m in members:
            label[m] = new
            for i in range(total):
                field[i][old] -= weight[i][m]
                field[i][new] += weight[i][m]

    groups = [(index, total - 1 - index) for index in range(total // 2) if index not in filled]
    for _ in range(ARRANGE_PASSES):
        improved = False
        for a in range(len(groups)):
            for b in range(a + 1, len(groups)):
                first, second = groups[a], groups[b]
                x, y = label[first[0]], label[second[0]]
                if x != y and change(first, second) < -1e-12:
                    move(first, x, y)
                    move(second, y, x)
                    improved = True
        if not improved:
            break
    return [label[row * columns:(row + 1) * columns] for row in range(rows)]


def with_dummy_rings(active, dummies):
    """The active rows inside dummies rings of dummy units."""
    width = len(active[0]) + 2 * dummies
    ring = [[DUMMY] * width for _ in range(dummies)]
    return ring + [[DUMMY] * dummies + row + [DUMMY] * dummies for row in active] + [list(row) for row in ring]


def wire_nm(limits, layer, current_ma):
    return snap_up(stack_width_um(limits, current_ma, [layer]) * 1000, 10)


def landing_width(limits, current_ma, across):
    """Width of a wire that holds the via3 cuts of current_ma where it crosses a wire of width across."""
    columns = columns_in(CUT, across - 2 * VIA_ENDS[CUT])
    rows = max(1, math.ceil(cuts_needed(limits, CUT, current_ma) / columns))
    return contact_width(CUT, rows) + 2 * VIA_ENDS[CUT]


def crossing(via, x0, y0, x1, y1):
    """The contact area of via where two wires cross over x0..x1 by y0..y1."""
    inset = VIA_ENDS[via]
    return Rect(x0 + inset, y0 + inset, x1 - inset, y1 - inset)


def size_wire(limits, layer, current_ma, landings, given, parameter):
    """Width of a strap or bus on layer for current_ma whose via3 landings each carry (current, crossing width);
    a given width is checked instead and refused where it is too narrow."""
    needed = max([MIN_WIRE, wire_nm(limits, layer, current_ma)] +
                 [landing_width(limits, current, across) for current, across in landings])
    if given is None:
        return snap_up(needed, 10)
    if given < needed:
        raise PrimitiveError(parameter, f"{given / 1000} um is too narrow for {current_ma:g} mA on {layer} and its "
                                        f"via3 cuts, {needed / 1000} um is needed")
    return given


def slots(nets, widths, start, step):
    """Spans of side-by-side straps from start, the first net nearest, going in the direction of step."""
    spans, edge = {}, start
    for net in nets:
        far = edge + step * widths[net]
        spans[net] = (min(edge, far), max(edge, far))
        edge = far + step * STRAP_SPACE
    return spans


def net_of(unit, side):
    """The net of a unit's bottom (B) or top (T) plate."""
    return TIE if unit == DUMMY else f"{side}{unit}"


def check_mim(name, capacitors, w, l, pattern, current_ma, units, dummies, device, ring_current_ma, ring_width,
              strap_width):
    """The parameters of a MIM array as the plan takes them: unit sizes, ring and strap widths in nm, the unit
    count and design current of each capacitor."""
    check_name(name)
    short = check_device_name(device)
    kind = DEVICES[short]
    for parameter, value in (("w", w), ("l", l)):
        check_number(parameter, value, minimum=kind["least"] / 1000, maximum=kind["most"] / 1000)
    width_nm, length_nm = grid_nm("w", w), grid_nm("l", l)
    counts = read_capacitors(capacitors, units)
    require("pattern", pattern)
    if pattern not in PATTERNS:
        raise PrimitiveError("pattern", f"unknown pattern {pattern!r}, expected one of {', '.join(PATTERNS)}")
    if pattern == "array" and len(counts) != 1:
        raise PrimitiveError("pattern", f"array holds one capacitor, not {len(counts)}; use common_centroid")
    if pattern == "common_centroid" and len(counts) < 2:
        raise PrimitiveError("pattern", "common_centroid needs two capacitors or more; use array")
    require("current_ma", current_ma)
    currents = read_currents(current_ma, len(counts))
    check_number("dummies", dummies, minimum=1, maximum=MAX_DUMMIES, integer=True)
    if ring_current_ma is None:
        ring_current_ma = sum(currents) * BODY_CURRENT_SHARE
    check_number("ring_current_ma", ring_current_ma, positive=True)
    ring_nm = given_width("ring_width", ring_width)
    strap_nm = None
    if strap_width is not None:
        check_number("strap_width", strap_width, minimum=MIN_WIRE / 1000)
        strap_nm = grid_nm("strap_width", strap_width)
    return {"device": short, "kind": kind, "w": w, "l": l, "width_nm": width_nm, "length_nm": length_nm,
            "names": list(NAMES[:len(counts)]), "counts": counts, "currents": currents, "pattern": pattern,
            "dummies": int(dummies), "ring_current_ma": ring_current_ma, "ring_nm": ring_nm, "strap_nm": strap_nm}


def plan_grid(checked):
    """Rows of unit names, bottom row first, inside the dummy rings."""
    names, counts, dummies = checked["names"], checked["counts"], checked["dummies"]
    total = sum(counts)
    estimate = (checked["width_nm"] + 2 * UNRELATED_METAL3, checked["length_nm"] + 2 * UNRELATED_METAL3)
    if total > MAX_UNITS:
        raise PrimitiveError("capacitors", f"{total} units exceed {MAX_UNITS} units")
    rows, columns = grid_shape(counts, dummies, *estimate)
    if (rows + 2 * dummies) * (columns + 2 * dummies) > MAX_UNITS:
        raise PrimitiveError("capacitors", f"{total} units in {rows} x {columns} with {dummies} dummy ring"
                                           f"{'s' * (dummies > 1)} exceed {MAX_UNITS} units")
    if checked["pattern"] == "array":
        filled = empty_places(rows, columns, rows * columns - total)
        active = [[DUMMY if row * columns + column in filled else names[0] for column in range(columns)]
                  for row in range(rows)]
    else:
        active = point_symmetric(dict(zip(names, counts)), rows, columns, *estimate)
    return with_dummy_rings(active, dummies)


def plan_unit(checked, limits):
    """mimcc cuts and plate tabs of a unit for the largest unit current, and their offsets in the unit."""
    width_nm, length_nm = checked["width_nm"], checked["length_nm"]
    unit_ma = {letter: current / count
               for letter, current, count in zip(checked["names"], checked["currents"], checked["counts"])}
    largest = max(unit_ma.values())
    cuts = cuts_needed(limits, "mimcc", largest)
    across, high = columns_in(CUT, width_nm - 2 * CONTACT_INSET), columns_in(CUT, length_nm - 2 * CONTACT_INSET)
    if across * high < cuts:
        raise PrimitiveError("current_ma", f"{largest:g} mA a unit needs {cuts} mimcc cuts, and a {checked['w']} x "
                                           f"{checked['l']} um unit holds {across * high}")
    contact_columns = min(across, math.ceil(math.sqrt(cuts)))
    contact_rows = math.ceil(cuts / contact_columns)
    landing = cuts_needed(limits, CUT, largest)
    square = max(1, math.ceil(math.sqrt(landing)))
    tab_cuts = contact_width(CUT, max(1, math.ceil(landing / square))) + 2 * VIA_ENDS[CUT]
    bottom_tab = snap_up(max(MIN_WIRE, wire_nm(limits, "met3", largest), tab_cuts), 10)
    top_tab = snap_up(max(MIN_WIRE, wire_nm(limits, "met4", largest), tab_cuts), 10)
    if bottom_tab > length_nm or top_tab > width_nm:
        raise PrimitiveError("current_ma", f"{largest:g} mA a unit needs plate tabs of {bottom_tab / 1000} and "
                                           f"{top_tab / 1000} um, wider than the {checked['w']} x {checked['l']} um "
                                           f"unit")
    contact_w, contact_h = contact_width(CUT, contact_columns), contact_width(CUT, contact_rows)
    return {"unit_ma": unit_ma, "cuts": cuts, "contact_columns": contact_columns, "contact_rows": contact_rows,
            "contact_w": contact_w, "contact_h": contact_h, "bottom_tab": bottom_tab, "top_tab": top_tab,
            "offset_x": half_down(width_nm - contact_w), "offset_y": half_down(length_nm - contact_h),
            "bottom_offset": half_down(length_nm - bottom_tab), "top_offset": half_down(width_nm - top_tab)}


def plan_wires(checked, grid, unit, limits):
    """Nets, currents and widths of the plate straps and buses on both sides (B for the bottom plates, T for the
    top plates)."""
    names, strap_nm = checked["names"], checked["strap_nm"]
    columns = len(grid[0])
    nets = {side: [TIE] + [f"{side}{letter}" for letter in names] for side in "BT"}
    plate_ma = {side: {TIE: 0.0, **{f"{side}{letter}": current for letter, current in zip(names, checked["currents"])}}
                for side in "BT"}
    share = {side: {TIE: 0.0, **{f"{side}{letter}": unit["unit_ma"][letter] for letter in names}} for side in "BT"}
    lines = {"B": [[row[c] for row in grid] for c in range(columns)], "T": grid}
    layers = {"B": ("met4", "met3", unit["bottom_tab"]), "T": ("met3", "met4", unit["top_tab"])}
    strap_ma, straps, buses = {}, {}, {}
    for side in "BT":
        strap_layer, bus_layer, tab = layers[side]
        strap_ma[side] = {net: max(sum(net_of(name, side) == net for name in line) for line in lines[side])
                          * share[side][net] for net in nets[side]}
        straps[side] = {net: size_wire(limits, strap_layer, strap_ma[side][net], [(share[side][net], tab)],
                                       strap_nm, "strap_width") for net in nets[side]}
        buses[side] = {net: size_wire(limits, bus_layer, plate_ma[side][net],
                                      [(strap_ma[side][net], straps[side][net])], strap_nm, "strap_width")
                       for net in nets[side]}
        for net in nets[side]:
            straps[side][net] = size_wire(limits, strap_layer, strap_ma[side][net],
                                          [(share[side][net], tab), (strap_ma[side][net], buses[side][net])],
                                          strap_nm, "strap_width")
        straps[side][SHIELD] = strap_nm or MIN_WIRE
    return {"nets": nets, "plate_ma": plate_ma, "strap_ma": strap_ma, "straps": straps, "buses": buses}


def plan_array(checked, limits):
    """Grid, unit, wires and channels of a MIM array, and the place of every strap and bus, in nm."""
    grid = plan_grid(checked)
    rows, columns = len(grid), len(grid[0])
    unit = plan_unit(checked, limits)
    wires = plan_wires(checked, grid, unit, limits)
    nets, straps, buses = wires["nets"], wires["straps"], wires["buses"]

    # A tie strap lies at both sides of every channel, so that no plate strap has a unit of another capacitor
    # beside it and the capacitors of a pair see the same wiring.
    order = {side: nets[side] + [SHIELD] for side in "BT"}
    spread = {side: sum(straps[side][net] for net in order[side]) + (len(order[side]) - 1) * STRAP_SPACE
              for side in "BT"}
    gap_x = UNRELATED_METAL3 + spread["B"] + STRAP_CLEARANCE
    gap_y = 2 * UNRELATED_METAL3 + spread["T"]
    pitch_x, pitch_y = checked["width_nm"] + gap_x, checked["length_nm"] + gap_y

    # strap slots in each channel, buses beyond the array
    bottom_slots = [slots(order["B"], straps["B"], c * pitch_x - STRAP_CLEARANCE, -1) for c in range(columns)]
    top_slots = [slots(order["T"], straps["T"], r * pitch_y - UNRELATED_METAL3, -1) for r in range(rows)]
    right = (columns - 1) * pitch_x + checked["width_nm"] + UNRELATED_METAL3
    return dict(wires, grid=grid, unit=unit, pitch_x=pitch_x, pitch_y=pitch_y, bottom_slots=bottom_slots,
                top_slots=top_slots, top_buses=slots(nets["T"], buses["T"], right, 1),
                bottom_buses=slots(nets["B"], buses["B"], -gap_y, -1),
                left=min(x0 for x0, _ in bottom_slots[0].values()),
                last=max(x1 for _, x1 in bottom_slots[-1].values()),
                lowest=min(y0 for y0, _ in top_slots[0].values()),
                highest=max(y1 for _, y1 in top_slots[-1].values()))


def draw_units(checked, plan, wires, contacts):
    """Plates, mimcc contact and tabs of every unit, onto the lists of wires and contacts; the devices and the
    units' positions."""
    kind, width_nm, length_nm = checked["kind"], checked["width_nm"], checked["length_nm"]
    unit, grid = plan["unit"], plan["grid"]
    pitch_x, pitch_y = plan["pitch_x"], plan["pitch_y"]
    contact_w, contact_h = unit["contact_w"], unit["contact_h"]
    devices, numbers, positions = [], {}, []
    for r in range(len(grid)):
        for c in range(len(grid[0])):
            cap = Rect(c * pitch_x, r * pitch_y, c * pitch_x + width_nm, r * pitch_y + length_nm)
            name = grid[r][c]
            bottom, top = net_of(name, "B"), net_of(name, "T")

            # plates, contact and tabs
            wires.append((kind["bottom"], cap.grown(PLATE_ENCLOSURE)))
            wires.append((kind["cap"], cap))
            contact = Rect(cap.x0 + unit["offset_x"], cap.y0 + unit["offset_y"], cap.x0 + unit["offset_x"] + contact_w,
                           cap.y0 + unit["offset_y"] + contact_h)
            contacts.append((kind["contact"], contact))
            tab = Rect(plan["left"] + c * pitch_x, cap.y0 + unit["bottom_offset"], cap.x0,
                       cap.y0 + unit["bottom_offset"] + unit["bottom_tab"])
            wires.append(("metal3", tab))
            x0, x1 = plan["bottom_slots"][c][bottom]
            contacts.append(("via3", crossing("via3", x0, tab.y0, x1, tab.y1)))
            tab = Rect(cap.x0 + unit["top_offset"], plan["lowest"] + r * pitch_y,
                       cap.x0 + unit["top_offset"] + unit["top_tab"], contact.y0 + half_down(contact_h))
            wires.append(("metal4", tab))
            pad_x = half_down(max(contact_w + 2 * CONTACT_METAL4, unit["top_tab"]))
            pad_y = half_down(max(contact_h + 2 * CONTACT_METAL4, unit["top_tab"]))
            centre_x = contact.x0 + half_down(contact_w)
            wires.append(("metal4", Rect(centre_x - pad_x, tab.y1 - pad_y, centre_x + pad_x, tab.y1 + pad_y)))
            y0, y1 = plan["top_slots"][r][top]
            contacts.append(("via3", crossing("via3", tab.x0, y0, tab.x1, y1)))

            numbers[name] = numbers.get(name, 0) + 1
            label = "DUMMY" if name == DUMMY else name
            devices.append(Device(f"XC{label}{numbers[name]}", (top, bottom), DEVICE_PREFIX + checked["device"],
                                  {"w": width_nm / 1000, "l": length_nm / 1000}))
            positions.append([cap.x0, cap.y0, cap.x1, cap.y1])
    return devices, positions


def draw_straps(plan, wires, contacts):
    """Plate straps, buses and the tie bus's stack down to the shield, onto the lists of wires and contacts; the
    bus rectangles by side and net, and the via1 of the stack."""
    grid, nets, unit = plan["grid"], plan["nets"], plan["unit"]
    top_buses, bottom_buses = plan["top_buses"], plan["bottom_buses"]
    left, lowest = plan["left"], plan["lowest"]
    top_of_tabs = (len(grid) - 1) * plan["pitch_y"] + unit["bottom_offset"] + unit["bottom_tab"]
    for c in range(len(grid[0])):
        for net in dict.fromkeys([net_of(row[c], "B") for row in grid] + [SHIELD]):
            x0, x1 = plan["bottom_slots"][c][net]
            y0, y1 = bottom_buses[TIE if net == SHIELD else net]
            wires.append(("metal4", Rect(x0, y0, x1, top_of_tabs)))
            contacts.append(("via3", crossing("via3", x0, y0, x1, y1)))
    for r in range(len(grid)):
        for net in dict.fromkeys([net_of(name, "T") for name in grid[r]] + [SHIELD]):
            y0, y1 = plan["top_slots"][r][net]
            x0, x1 = top_buses[TIE if net == SHIELD else net]
            wires.append(("metal3", Rect(0, y0, x1, y1)))
            contacts.append(("via3", crossing("via3", x0, y0, x1, y1)))
    bus_rects = {}
    for net in nets["B"]:
        y0, y1 = bottom_buses[net]
        bus_rects["B", net] = Rect(left, y0, top_buses[TIE][1] if net == TIE else plan["last"], y1)
        wires.append(("metal3", bus_rects["B", net]))
    for net in nets["T"]:
        x0, x1 = top_buses[net]
        bus_rects["T", net] = Rect(x0, bottom_buses[TIE][0] if net == TIE else lowest, x1, plan["highest"])
        wires.append(("metal4", bus_rects["T", net]))
    tie_bus = bus_rects["B", TIE]
    x0, x1 = top_buses[TIE]
    contacts.append(("via3", crossing("via3", x0, tie_bus.y0, x1, tie_bus.y1)))

    # tie bus to the shield
    height = tie_bus.height
    via2 = Rect(left - STACK_GAP - height, tie_bus.y0, left - STACK_GAP, tie_bus.y1)
    via1 = Rect(via2.x0 - STACK_GAP - height, tie_bus.y0, via2.x0 - STACK_GAP, tie_bus.y1)
    wires.append(("metal3", Rect(via2.x0, tie_bus.y0, left, tie_bus.y1)))
    wires.append(("metal2", Rect(via1.x0, tie_bus.y0, via2.x1, tie_bus.y1)))
    contacts.append(("via2", crossing("via2", via2.x0, via2.y0, via2.x1, via2.y1)))
    contacts.append(("via1", crossing("via1", via1.x0, via1.y0, via1.x1, via1.y1)))
    return bus_rects, via1


def mim_array(name=None, capacitors=None, w=None, l=None, pattern=None, current_ma=None, units=None, dummies=1,
              device="cap_mim_m3_1", ring_current_ma=None, ring_width=None, strap_width=None, limits=None):
    """MIM capacitors of equal units in one rectangular array inside dummies rings of dummy units, over a met1
    shield, in a p-tap guard ring.

    capacitors gives each capacitor's unit count ([16]) or a ratio ("1:1") whose step is units units. pattern
    "array" holds one capacitor; "common_centroid" holds several, each point-symmetric about the array's centre.
    Capacitor A has the top plate port TA (met4) and the bottom plate port BA (met3), and so on. The dummies'
    plates, the shield and the ring are tied to VSS. current_ma is the design current of each capacitor's plates,
    one value for all or a list; without ring_current_ma the ring carries 1 % of their sum.
    """
    checked = check_mim(name, capacitors, w, l, pattern, current_ma, units, dummies, device, ring_current_ma,
                        ring_width, strap_width)
    limits = limits or load_limits()
    plan = plan_array(checked, limits)
    grid, nets, unit = plan["grid"], plan["nets"], plan["unit"]

    wires, contacts = [], []
    devices, positions = draw_units(checked, plan, wires, contacts)
    bus_rects, via1 = draw_straps(plan, wires, contacts)

    # shield and guard ring
    extent = Rect(via1.x0, plan["bottom_buses"][nets["B"][-1]][0], plan["top_buses"][nets["T"][-1]][1],
                  (len(grid) - 1) * plan["pitch_y"] + checked["length_nm"] + PLATE_ENCLOSURE)
    inner = extent.grown(MIM_HOLE_MARGIN)
    inner = Rect(snap_down(inner.x0, 10), snap_down(inner.y0, 10), snap_up(inner.x1, 10), snap_up(inner.y1, 10))
    ring_nm, ring = fit_ring(limits, checked["ring_current_ma"], lambda width: contact_strips(inner, width),
                             checked["ring_nm"], "ring_width")
    layout = Layout()
    layout.paint("metal1", inner)
    draw_tap_ring(layout, inner, ring_nm, "ptap", well=False)
    for layer, rect in wires + contacts:
        layout.paint(layer, rect)
    outer = inner.grown(ring_nm)

    names, counts = checked["names"], checked["counts"]
    ports = []
    for letter in names:
        top = bus_rects["T", f"T{letter}"]
        centre = middle(top.y0, top.y1)
        layout.label(f"T{letter}", "metal4", Rect(top.x0, centre - PIN_HALF, top.x1, centre + PIN_HALF))
        bottom = bus_rects["B", f"B{letter}"]
        centre = middle(bottom.x0, bottom.x1)
        layout.label(f"B{letter}", "metal3", Rect(centre - PIN_HALF, bottom.y0, centre + PIN_HALF, bottom.y1))
        ports += [f"T{letter}", f"B{letter}"]
    layout.label(TIE, "metal1", Rect(outer.x0, inner.y1, outer.x1, outer.y1))
    ports.append(TIE)

    plate_ma, strap_ma, straps, buses = plan["plate_ma"], plan["strap_ma"], plan["straps"], plan["buses"]
    terminals = {port: plate_ma[port[0]][port] for port in ports[:-1]}
    terminals[TIE] = checked["ring_current_ma"]
    sizing = {
        "primitive": "mim_array", "device": checked["device"], "w_um": w, "l_um": l,
        "capacitors": dict(zip(names, counts)), "pattern": pattern, "dummies": checked["dummies"],
        "design_current_ma": dict(zip(names, checked["currents"])),
        "terminals_ma": terminals, "derating": limits.derating, "guard_ring": ring,
        "ring_outer_nm": [outer.x0, outer.y0, outer.x1, outer.y1],
        "rings": [ring_entry("guard", "ptap", TIE, [inner], outer)],
        "shield": {"layer": "met1", "box_nm": [inner.x0, inner.y0, inner.x1, inner.y1]},
        "unit": {"mimcc": {"needed": unit["cuts"], "drawn": unit["contact_columns"] * unit["contact_rows"]},
                 "bottom_tab_nm": unit["bottom_tab"], "top_tab_nm": unit["top_tab"],
                 "pitch_nm": [plan["pitch_x"], plan["pitch_y"]]},
        "straps": {net: {"current_ma": strap_ma[side][net], "strap_nm": straps[side][net],
                         "bus_nm": buses[side][net], "bus_current_ma": plate_ma[side][net]}
                   for side in "BT" for net in nets[side][1:]},
        "array": {"pattern": pattern, "unit_nm": [checked["width_nm"], checked["length_nm"]], "centroid_held": True,
                  "capacitors": {letter: {"top": f"T{letter}", "bottom": f"B{letter}", "units": count}
                                 for letter, count in zip(names, counts)},
                  "dummy": TIE, "grid": grid, "positions_nm": positions},
    }
    return Instance(name, ports, layout, devices, sizing)
