import math

import klayout.db as db

from ..limits import LimitsError
from .extraction import Item, box_polygons, channels, cut_capacity, gate_sides, narrowest, stack_capacity
from .layout import CUTS, WIRES, LayoutCheckError
from .mim import dummies_only, plate_terminal, plate_units, read_units

FAR = 10 ** 9


def worst(items):
    """The item of least margin; ties keep the first."""
    if not items:
        raise LayoutCheckError("no current path was checked")
    least = items[0]
    for item in items[1:]:
        if item.margin_pct < least.margin_pct:
            least = item
    return least


def extents(region, axis, start, stop):
    """Width of region across axis on every interval of axis between start and stop, as (low, high, width)."""
    low, high = min(start, stop), max(start, stop)
    coordinates = {low, high}
    for polygon in region.each():
        for point in polygon.each_point_hull():
            value = point.y if axis == "y" else point.x
            if low < value < high:
                coordinates.add(value)
        if not polygon.is_rectilinear():
            raise LayoutCheckError("a wire that is not Manhattan cannot be cut into cross-sections")
    ordered = sorted(coordinates)
    result = []
    for a, b in zip(ordered, ordered[1:]):
        slab = db.Box(-FAR, a, FAR, b) if axis == "y" else db.Box(a, -FAR, b, FAR)
        result.append((a, b, (region & db.Region(slab)).area() / (b - a)))
    return result


def least_capacity(limits, layered):
    """Least stacked capacity over every interval where any layer's cross-section changes.

    layered maps each layer to its extents; a layer absent on an interval adds nothing there.
    """
    breaks = sorted({value for cuts in layered.values() for a, b, _ in cuts for value in (a, b)})
    least = math.inf
    for a, b in zip(breaks, breaks[1:]):
        middle = (a + b) / 2
        widths = {layer: next((w for lo, hi, w in cuts if lo <= middle < hi), 0.0) for layer, cuts in layered.items()}
        least = min(least, stack_capacity(limits, widths))
    return least


def touching(gate, stripe):
    """Width that a gate shares with a stripe on its left or right side, in nm."""
    if gate.right != stripe.left and gate.left != stripe.right:
        return 0
    return max(0, min(gate.top, stripe.top) - max(gate.bottom, stripe.bottom))


def stripe_stack(limits, cell, net, stripe, current, name, items):
    """Cuts and stacked straps over one source or drain stripe; returns the wire pieces of the stack."""
    band = db.Region(db.Box(-FAR, stripe.bottom, FAR, stripe.top))
    lower = db.Region(stripe)
    pieces, widths = {}, {}
    for layer in WIRES:
        cuts = net.on(CUTS[layer]).inside(lower)
        if cuts.is_empty():
            if layer == "li1":
                raise LayoutCheckError(f"{cell.name}: {name} has no contact")
            break
        piece = (net.on(layer) & band).overlapping(cuts)
        count = cuts.inside(piece).count()
        items.append(Item(cell.name, net.name, f"{name} {CUTS[layer]}", current,
                          cut_capacity(limits, CUTS[layer], count)))
        pieces[layer] = piece
        widths[layer] = sum(box.width() for box in box_polygons(piece, f"{cell.name}: {name} {layer} strap"))
        lower = piece
    items.append(Item(cell.name, net.name, f"{name} strap over the diffusion", current,
                      stack_capacity(limits, widths)))
    return pieces


def stripe_exits(limits, cell, net, stripe, pieces, current, name, items):
    """Each side of the row where the stripe's straps leave it; every such run carries the stripe current."""
    exits = []
    for side, edge in (("below", stripe.bottom), ("above", stripe.top)):
        runs = {}
        for layer, piece in pieces.items():
            box = piece.bbox()
            whole = net.on(layer).overlapping(piece)
            far = whole.bbox().bottom if side == "below" else whole.bbox().top
            if (far < edge) if side == "below" else (far > edge):
                runs[layer] = whole & db.Region(db.Box(box.left, min(far, edge), box.right, max(far, edge)))
        if not runs:
            continue
        reach = db.Region()
        for run in runs.values():
            reach += run
        span = reach.bbox()
        start, stop = (span.bottom, edge) if side == "below" else (edge, span.top)
        layered = {layer: extents(run, "y", start, stop) for layer, run in runs.items()}
        items.append(Item(cell.name, net.name, f"{name} run {side} the row", current,
                          least_capacity(limits, layered)))

        # cuts onto the layer above
        top = max(runs, key=WIRES.index)
        if top != WIRES[-1]:
            upper = WIRES[WIRES.index(top) + 1]
            landing = runs[top] & net.on(upper)
            if not landing.is_empty():
                cuts = net.on(CUTS[upper]).inside(landing)
                items.append(Item(cell.name, net.name, f"{name} {CUTS[upper]} onto {upper} {side} the row", current,
                                  cut_capacity(limits, CUTS[upper], cuts.count())))
        exits.append((side, edge))
    if not exits:
        raise LayoutCheckError(f"{cell.name}: {name} has no strap that leaves the row")
    return exits


def band_beyond(cell, side, edge):
    """Everything beyond one edge of a row up to the next row of diffusion."""
    if side == "below":
        tops = [polygon.bbox().top for polygon in cell.regions["diff"].each() if polygon.bbox().top < edge]
        return db.Box(-FAR, max(tops, default=-FAR), FAR, edge)
    bottoms = [polygon.bbox().bottom for polygon in cell.regions["diff"].each() if polygon.bbox().bottom > edge]
    return db.Box(-FAR, edge, FAR, min(bottoms, default=FAR))


def bus(limits, cell, net, side, edge, current, items):
    """Wires of a terminal beyond one edge of its row, up to the next row, carry along the row the current of the
    stripes that leave the row there; li1 is only a landing and carries none of it."""
    band = db.Region(band_beyond(cell, side, edge))
    layers = {layer: net.on(layer) & band for layer in WIRES[1:] if not (net.on(layer) & band).is_empty()}
    reach = db.Region()
    for region in layers.values():
        reach += region
    span = reach.bbox()
    layered = {layer: extents(region, "x", span.left, span.right) for layer, region in layers.items()}
    where = f"bus {side} the row at {edge}"
    items.append(Item(cell.name, net.name, f"{where}, {'/'.join(layers)}", current,
                      least_capacity(limits, layered)))
    for lower, upper in zip(WIRES, WIRES[1:]):
        if lower in layers and upper in layers:
            cuts = net.on(CUTS[upper]).inside(layers[lower] & layers[upper])
            items.append(Item(cell.name, net.name, f"{where}, {CUTS[upper]}", current,
                              cut_capacity(limits, CUTS[upper], cuts.count())))
    return layers


def passing(net, layers, bottom, top):
    """The parts of wires beside a row that run its whole height from bottom to top, each part a wire piece or
    pieces on adjacent layers joined by a cut; a piece that ends beside the row carries nothing past it."""
    pieces = [(layer, db.Region(polygon)) for layer, region in layers.items() for polygon in region.merged().each()]
    group = list(range(len(pieces)))

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    for i, (lower, first) in enumerate(pieces):
        for j, (upper, second) in enumerate(pieces):
            if WIRES.index(upper) == WIRES.index(lower) + 1 and \
                    not net.on(CUTS[upper]).interacting(first & second).is_empty():
                group[root(j)] = root(i)
    spans = {}
    for index, (_, piece) in enumerate(pieces):
        box = piece.bbox()
        low, high = spans.get(root(index), (box.bottom, box.top))
        spans[root(index)] = (min(low, box.bottom), max(high, box.top))
    kept = {}
    for index, (layer, piece) in enumerate(pieces):
        if spans[root(index)][0] <= bottom and spans[root(index)][1] >= top:
            kept[layer] = kept.get(layer, db.Region()) + piece
    return kept


def crossings(limits, cell, net, exits, terminal, items):
    """Wires of a terminal that pass a row of diffusion beside it carry the current of the stripes that leave
    rows on the far side from the terminal's pin."""
    pins = [pin.point.y for pin in cell.pins if pin.name == net.name]
    levels = sorted({(polygon.bbox().bottom, polygon.bbox().top) for polygon in cell.regions["diff"].each()})
    for bottom, top in levels:
        beside = db.Region(db.Box(-FAR, bottom, FAR, top))
        for polygon in cell.regions["diff"].each():
            box = polygon.bbox()
            if box.bottom < top and box.top > bottom:
                beside -= db.Region(db.Box(box.left, -FAR, box.right, FAR))
        layers = passing(net, {layer: net.on(layer) & beside for layer in WIRES[1:]}, bottom, top)
        if not layers:
            continue
        if pins and min(pins) >= top:
            current = sum(value for (_, edge), value in exits.items() if edge <= bottom)
        elif pins and max(pins) <= bottom:
            current = sum(value for (_, edge), value in exits.items() if edge >= top)
        else:
            current = sum(exits.values())
        current = min(current, terminal)
        if current > 0:
            layered = {layer: extents(region, "y", bottom, top) for layer, region in layers.items()}
            items.append(Item(cell.name, net.name, f"wires beside the row from {bottom} to {top}, "
                                                   f"{'/'.join(layers)}", current, least_capacity(limits, layered)))


def channel_currents(cell, gates, terminals):
    """Design current of each gate's channel, or None where it follows from the terminal of a net.

    Gates with one gate net between the same two nets are one device. A device with a net that no other device
    touches carries that net's terminal current, shared among its gates by width. A gate with one net on both
    sides is a dummy and carries nothing.
    """
    sides = gate_sides(cell, gates)
    devices = {}
    for index, (gate, left, right) in enumerate(sides):
        if left != right:
            devices.setdefault((gate, frozenset((left, right))), []).append(index)
    owners = {}
    for key in devices:
        for name in key[1]:
            owners.setdefault(name, set()).add(key)
    currents = [0.0 if left == right else None for _, left, right in sides]
    for key, members in devices.items():
        own = [terminals[name] for name in key[1] if owners[name] == {key} and name in terminals]
        if own:
            width = sum(gates[index].height() for index in members)
            for index in members:
                currents[index] = max(own) * gates[index].height() / width
    return currents


def device_terminal(limits, cell, net, gates, channel, current, items):
    stripes = box_polygons(net.on("sd"), f"{cell.name}: a stripe of {net.name}")
    shares = [[touching(gate, stripe) for gate in gates] for stripe in stripes]
    widths = [max(row[index] for row in shares) for index in range(len(gates))]
    total = sum(width for index, width in enumerate(widths) if channel[index] is None)
    if not any(widths[index] and channel[index] != 0 for index in range(len(gates))):
        raise LayoutCheckError(f"{cell.name}: {net.name} touches no gate that conducts")

    def gate_current(index, share):
        if channel[index] is not None:
            return channel[index] * share / gates[index].height()
        return current * share / total

    exits = {}
    order = sorted(range(len(stripes)), key=lambda index: (stripes[index].left, stripes[index].bottom))
    for number, index in enumerate(order, 1):
        stripe = stripes[index]
        # a net carries at most its terminal current, though the devices beside it may each carry that much
        stripe_current = min(current, sum(gate_current(g, share) for g, share in enumerate(shares[index]) if share))
        if stripe_current == 0:
            continue
        name = f"stripe {number}"
        pieces = stripe_stack(limits, cell, net, stripe, stripe_current, name, items)
        for way in stripe_exits(limits, cell, net, stripe, pieces, stripe_current, name, items):
            exits[way] = min(current, exits.get(way, 0.0) + stripe_current)
    found = False
    for (side, edge), through in sorted(exits.items()):
        layers = bus(limits, cell, net, side, edge, through, items)
        for pin in cell.pins:
            if pin.name == net.name and pin.layer in layers:
                spot = db.Region(db.Box(pin.point.x - 1, pin.point.y - 1, pin.point.x + 1, pin.point.y + 1))
                found = found or (spot - layers[pin.layer]).is_empty()
    if not found:
        raise LayoutCheckError(f"{cell.name}: the pin {net.name} is not on the bus of its stripes")
    crossings(limits, cell, net, exits, current, items)


def tie_terminal(limits, cell, net, current, items, units=()):
    # wires above met1 of a tie that only holds dummy MIM units carry none of its current
    for layer in WIRES[2:]:
        if not net.on(layer).is_empty() and not dummies_only(units, net.name):
            raise LayoutCheckError(f"{cell.name}: tie {net.name} has {layer}, which no tie path covers")
    taps = list(net.on("tap").each())
    covered = db.Region()
    for number, polygon in enumerate(sorted(taps, key=lambda p: (p.bbox().left, p.bbox().bottom)), 1):
        tap = db.Region(polygon)
        covered += tap
        name = f"tap {number}"
        li1, met1 = net.on("li1") & tap, net.on("met1") & tap
        licon = net.on("licon").inside(tap & li1)
        mcon = net.on("mcon").inside(li1 & met1)
        items.append(Item(cell.name, net.name, f"{name} licon", current, cut_capacity(limits, "licon", licon.count())))
        items.append(Item(cell.name, net.name, f"{name} mcon", current, cut_capacity(limits, "mcon", mcon.count())))
        items.append(Item(cell.name, net.name, f"{name} li1/met1", current,
                          stack_capacity(limits, {"li1": narrowest(li1), "met1": narrowest(met1)})))
    # wires between taps
    rest = {layer: net.on(layer) - covered for layer in ("li1", "met1")}
    links = (rest["li1"] + rest["met1"]).merged()
    for number, polygon in enumerate(links.each(), 1):
        link = db.Region(polygon)
        axis = link_axis(link, covered)
        widths = {layer: section(region & link, axis) for layer, region in rest.items()}
        items.append(Item(cell.name, net.name, f"link {number} {'/'.join(l for l, w in widths.items() if w)}",
                          current, stack_capacity(limits, widths)))


def resistor_heads(cell, net):
    """Poly or diffusion of a net that touches a resistor body, one region each, left to right."""
    bodies = cell.regions["polyres"] + cell.regions["diffres"]
    heads = [db.Region(polygon) for layer in ("poly", "sd") for polygon in net.on(layer).each()
             if not db.Region(polygon).interacting(bodies).is_empty()]
    return sorted(heads, key=lambda head: (head.bbox().left, head.bbox().bottom))


def resistor_terminal(limits, cell, net, heads, current, items):
    """A resistor chain's node carries the whole chain current through each head's licon and mcon, its met1, the
    via1 onto each met2 track and the track itself."""
    for number, head in enumerate(heads, 1):
        licon = net.on("licon").inside(head)
        mcon = net.on("mcon").inside(head)
        if licon.is_empty() or mcon.is_empty():
            raise LayoutCheckError(f"{cell.name}: head {number} of {net.name} has no licon or no mcon")
        items.append(Item(cell.name, net.name, f"head {number} licon", current,
                          cut_capacity(limits, "licon", licon.count())))
        items.append(Item(cell.name, net.name, f"head {number} mcon", current,
                          cut_capacity(limits, "mcon", mcon.count())))
    met1, met2 = net.on("met1"), net.on("met2")
    if met1.is_empty():
        raise LayoutCheckError(f"{cell.name}: the resistor node {net.name} has no met1")
    items.append(Item(cell.name, net.name, "met1 of the heads", current,
                      stack_capacity(limits, {"met1": narrowest(met1)})))
    for number, polygon in enumerate(sorted(met1.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)), 1):
        landing = db.Region(polygon) & met2
        if landing.is_empty():
            continue
        via1 = net.on("via1").inside(landing)
        items.append(Item(cell.name, net.name, f"via1 onto met2 at met1 piece {number}", current,
                          cut_capacity(limits, "via1", via1.count())))
    if not met2.is_empty():
        items.append(Item(cell.name, net.name, "met2 track", current,
                          stack_capacity(limits, {"met2": narrowest(met2)})))
    for layer in WIRES[3:]:
        if not net.on(layer).is_empty():
            raise LayoutCheckError(f"{cell.name}: the resistor node {net.name} has {layer}, which no path covers")


def link_axis(link, covered):
    """The axis along which a wire between taps carries current: from where it meets one tap to the next."""
    meets = [polygon.bbox().center() for polygon in (link.sized(1) & covered).merged().each()]
    if len(meets) < 2:
        return None
    across = max(point.x for point in meets) - min(point.x for point in meets)
    along = max(point.y for point in meets) - min(point.y for point in meets)
    return "x" if across >= along else "y"


def section(region, axis):
    """Least cross-section of a wire that carries current along axis; its narrowest width if no axis is known."""
    if region.is_empty():
        return 0
    if axis is None:
        return narrowest(region)
    box = region.bbox()
    start, stop = (box.left, box.right) if axis == "x" else (box.bottom, box.top)
    return min(width for _, _, width in extents(region, axis, start, stop))


def check_density(limits, cell, terminals, resistor_ma=None):
    """Current-density items of every path of a cell, or an error where a path cannot be followed.

    Every node of a resistor chain, with a pin or without, carries resistor_ma.
    """
    if not isinstance(terminals, dict) or not terminals:
        raise LayoutCheckError(f"{cell.name}: no design current is given for any terminal")
    for name, value in terminals.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise LayoutCheckError(f"{cell.name}: terminal {name} has no valid design current: {value!r}")
    cell, gates = channels(cell)
    channel = channel_currents(cell, gates, terminals)
    pins = {pin.name for pin in cell.pins}
    if pins - set(terminals):
        raise LayoutCheckError(f"{cell.name}: terminal {min(pins - set(terminals))} has no design current")
    if set(terminals) - pins:
        raise LayoutCheckError(f"{cell.name}: the design current names {min(set(terminals) - pins)}, "
                               f"which no pin carries")

    items = []
    try:
        units = read_units(cell)
        for net in cell.nets:
            heads = resistor_heads(cell, net)
            diffusion = net.on("sd")
            for head in heads:
                diffusion = diffusion - head
            # a tie also holds the heads of dummy resistors, which carry nothing
            if heads and net.on("tap").is_empty():
                if resistor_ma is None or not resistor_ma > 0:
                    raise LayoutCheckError(f"{cell.name}: {net.name} reaches a resistor, whose chain current is not "
                                           f"given")
                if net.name in terminals and terminals[net.name] != resistor_ma:
                    raise LayoutCheckError(f"{cell.name}: the pin {net.name} of a resistor chain carries "
                                           f"{terminals[net.name]} mA, not the chain's {resistor_ma} mA")
                resistor_terminal(limits, cell, net, heads, resistor_ma, items)
                continue
            plates = plate_units(units, net.name)
            carries = not diffusion.is_empty() or not net.on("tap").is_empty()
            if net.name not in terminals:
                if carries:
                    raise LayoutCheckError(f"{cell.name}: net {net.name} reaches diffusion and has no pin")
                if plates:
                    raise LayoutCheckError(f"{cell.name}: net {net.name} is a capacitor plate and has no pin")
                continue
            current = terminals[net.name]
            if current == 0:
                if carries:
                    raise LayoutCheckError(f"{cell.name}: {net.name} reaches diffusion but carries no design current")
                if plates:
                    raise LayoutCheckError(f"{cell.name}: plate {net.name} carries no design current")
                continue
            if not diffusion.is_empty():
                device_terminal(limits, cell, net, gates, channel, current, items)
            elif not net.on("tap").is_empty():
                tie_terminal(limits, cell, net, current, items, units)
            elif plates:
                plate_terminal(limits, cell, net, current, units, items)
            else:
                raise LayoutCheckError(f"{cell.name}: {net.name} carries {current} mA but reaches no diffusion")
    except LimitsError as error:
        raise LayoutCheckError(f"{cell.name}: {error}") from error
    return items
