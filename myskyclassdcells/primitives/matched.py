import math
from dataclasses import dataclass, field

from ..geometry import Layout, Rect, centered, half_down, middle, snap_up
from ..limits import cuts_needed, load_limits, stack_width_um
from ..tech import (BODY_CURRENT_SHARE, COLUMN_END, CORNER_GAP, DEVICE_PREFIX, GRID_NM, LATCHUP_REACH, LI_END, MAGIC,
                    MATCHED_HOLE_MARGIN, MAX_FINGERS, MIN_TAP_WIDTH, MIN_TRACK, MODEL_LIMITS, PIN_HALF,
                    RISER_ENCLOSURE, RISER_SPACE, ROW_END_CLEARANCE, RULES, STRAP_END, TRACK_SPACE, columns_in,
                    contact_width, cut_count)
from .arrangement import DUMMY, stripe_nets, with_dummies
from .base import Device, PrimitiveError, check_number, grid_nm
from .ring import contact_strips, draw_tap_ring, fit_ring, given_width, ring_entry

# vertical plan of a row, in nm
GATE_GAP = 400
STRIPE_GAP = 400
MIN_STRAP = RULES["via1"].value

# Magic writes thick oxide (hvi) 185 nm around MV diffusion and tap and widens a shape narrower than 840 nm to
# 840 nm, so a finger and a ring or tap bar at their least widths bring their oxides closer than hvi.2a allows
HVI_ENCLOSURE = 185
HVI_MIN_WIDTH = 840

# gate contact pads
PAD_LI = (RULES["licon"].value, RULES["licon"].value + 2 * RULES["li_licon_end"].value)
PAD_MET1 = MIN_TRACK


def check_size(short, w, l, names=("w", "l")):
    bins = MODEL_LIMITS[short]
    check_number(names[0], w, minimum=bins["w"][0] / 1000, maximum=bins["w"][1] / 1000)
    check_number(names[1], l, minimum=bins["l"][0] / 1000, maximum=bins["l"][1] / 1000)


def shared_inputs(w, l, dummies, body_current_ma, design_current_ma, ring_width, limits):
    """Dummies, body current, ring width, W and L in nm, and the current limits, as every matched primitive
    takes them; the body current defaults to BODY_CURRENT_SHARE of the design current."""
    check_number("dummies", dummies, minimum=1, maximum=4, integer=True)
    if body_current_ma is None:
        body_current_ma = design_current_ma * BODY_CURRENT_SHARE
    check_number("body_current_ma", body_current_ma, positive=True)
    return (int(dummies), body_current_ma, given_width("ring_width", ring_width), grid_nm("w", w), grid_nm("l", l),
            limits or load_limits())


def finger_currents(rows, roles):
    """Design current of one active finger of each device."""
    counts = {}
    for row in rows:
        for name in row:
            if name != DUMMY:
                counts[name] = counts.get(name, 0) + 1
    return {name: roles[name].current_ma / count for name, count in counts.items()}


def stripe_current(fingers, index, per_finger):
    """Current of one stripe: that of the active fingers on either side that have it as drain or source."""
    total = 0.0
    for finger in (index - 1, index):
        if 0 <= finger < len(fingers) and fingers[finger] != DUMMY:
            total += per_finger[fingers[finger]]
    return total


def plan_stripes(limits, width_nm, length_nm, current_ma):
    """Contact columns, strap and stripe width, the same for every stripe of the instance."""
    column = width_nm - 2 * COLUMN_END
    columns = {}
    for via in ("licon", "mcon"):
        per_column = cut_count(via, column)
        if per_column == 0:
            raise PrimitiveError("w", f"{width_nm / 1000} um is too narrow for a contact column")
        needed = cuts_needed(limits, via, current_ma)
        columns[via] = max(1, math.ceil(needed / per_column))
    widths = {via: contact_width(via, count) for via, count in columns.items()}
    li_width = max(widths.values())
    strap = max(MIN_STRAP, widths["mcon"] + 2 * RULES["met1_via1_end"].value,
                snap_up(stack_width_um(limits, current_ma, ["met1"]) * 1000, 10))
    strap = snap_up(strap, 10)
    wide = strap >= RULES["wide_metal"].value
    space = RULES["met1_wide_space" if wide else "met1_space"].value
    sd_width = snap_up(max(li_width + 2 * RULES["licon_gate_space"].value, strap + space - length_nm), 10)
    return {"stripe_current_ma": current_ma, "licon_columns": columns["licon"], "mcon_columns": columns["mcon"],
            "licon_width_nm": widths["licon"], "mcon_width_nm": widths["mcon"], "li_width_nm": li_width,
            "strap_width_nm": strap, "sd_width_nm": sd_width, "pitch_nm": length_nm + sd_width,
            "end_clearance_nm": max(ROW_END_CLEARANCE, snap_up((strap - sd_width) / 2 + RULES["met1_wide_space"].value,
                                                           10))}


def track_height(limits, current_ma, strap, stripe_ma):
    """A met2 track wide enough for its net's current and for the via1 rows that one stripe needs."""
    height = max(MIN_TRACK, snap_up(stack_width_um(limits, current_ma, ["met2"]) * 1000, 10))
    if stripe_ma:
        across = columns_in("via1", strap)
        rows = math.ceil(cuts_needed(limits, "via1", stripe_ma) / across)
        height = max(height, snap_up(contact_width("via1", rows) + 2 * RULES["met1_via1_end"].value, 10))
    return height


def riser_width(limits, current_ma, heights):
    """A met3 riser wide enough for its net's current, with enough via2 at its shortest track."""
    width = max(RULES["via2"].value + 2 * RISER_ENCLOSURE,
                snap_up(stack_width_um(limits, current_ma, ["met3"]) * 1000, 10))
    rows = columns_in("via2", min(heights))
    needed = cuts_needed(limits, "via2", current_ma)
    if rows == 0:
        raise PrimitiveError("current_ma", "a track is too narrow for a via2")
    width = max(width, contact_width("via2", math.ceil(needed / rows)) + 2 * RISER_ENCLOSURE)
    return snap_up(width, 10)


def ordered(names):
    return list(dict.fromkeys(names))


def other_side(side):
    return "above" if side == "below" else "below"


def track_sides(fingers, roles, shielded, one_sided=False):
    """Nets of the tracks below and above one row, nearest first, the side of each active finger's gate, and the
    sides on which each stripe net's straps land.

    A row of one device keeps its gates below and its stripes above. In a row of several devices the source has
    a track on both sides, each device's drain track lies on one side and its gate track on the other, the
    sides alternating from device to device, and gate tracks lie beyond the stripe tracks, so that no strap
    passes a gate contact. A pair's two sides thus see mirrored stacks, and in two rows the cell is its own
    mirror image about the line between the rows, with A and B exchanged. Where shielded, a second source track
    lies beyond the gate tracks on both sides, so that no gate track faces the tracks of another row. One-sided,
    the row keeps its gates below and its stripes above, as a row of one device does.
    """
    active = [name for name in roles if name in fingers]
    if len(active) == 1 or one_sided:
        gates = ordered(roles[name].gate for name in fingers if name != DUMMY)
        stripes = ordered(net for net in stripe_nets(fingers, roles))
        return ({"below": gates, "above": stripes}, {name: "below" for name in active},
                {net: ("above",) for net in stripes})
    drain_side = {name: ("above", "below")[index % 2] for index, name in enumerate(active)}
    gate_side = {name: other_side(side) for name, side in drain_side.items()}
    stacks = {}
    for side in ("below", "above"):
        nets = [roles[active[0]].source] + [roles[name].drain for name in active if drain_side[name] == side]
        nets += [roles[name].gate for name in active if gate_side[name] == side]
        stacks[side] = ordered(nets) + [roles[active[0]].source] * shielded
    landing = {roles[active[0]].source: ("below", "above")}
    landing.update({roles[name].drain: (drain_side[name],) for name in active})
    return stacks, gate_side, landing


def outer_track(stacks, net, end):
    """Side and position of the topmost or bottommost track of a net beside one row."""
    outward, inward = ("above", "below") if end == "top" else ("below", "above")
    if net in stacks[outward]:
        return outward, len(stacks[outward]) - 1 - stacks[outward][::-1].index(net)
    return inward, stacks[inward].index(net)


def plan_row(limits, spec, roles, dummies, per_finger, net_currents, shielded, width_nm, one_sided=False,
             carried=None):
    """Fingers, stripes, stripe plan, tracks and vertical plan of one row at a finger width.

    carried maps a net to the end of the row ("top" or "bottom") whose outermost track of that net must carry the
    net's current, as where another part's wire lands on it.
    """
    nets = stripe_nets(spec["fingers"], roles)
    fingers, stripes = with_dummies(spec["fingers"], nets, dummies)
    if len(fingers) > MAX_FINGERS:
        raise PrimitiveError("fingers", f"a row of {len(fingers)} fingers is longer than {MAX_FINGERS}")
    currents = [stripe_current(fingers, index, per_finger) for index in range(len(stripes))]
    plan = plan_stripes(limits, width_nm, spec["length_nm"], max(currents))
    stacks, gate_side, landing = track_sides(spec["fingers"], roles, shielded, one_sided)
    sized = {outer_track(stacks, net, end) for net, end in (carried or {}).items()}
    heights = {}
    for side, names in stacks.items():
        heights[side] = []
        for position, net in enumerate(names):
            if side in landing.get(net, ()) and net not in names[:position]:
                stripe_ma = max(current for current, name in zip(currents, stripes) if name == net)
                heights[side].append(track_height(limits, net_currents[net], plan["strap_width_nm"], stripe_ma))
            elif (side, position) in sized:
                heights[side].append(track_height(limits, net_currents[net], plan["strap_width_nm"], 0))
            else:
                heights[side].append(MIN_TRACK)
    gates, contacts = [], []
    halfway = len(fingers) / 2
    for index, name in enumerate(fingers):
        if name == DUMMY:
            net = stripes[index]
            sides = landing[net]
            side = sides[0] if len(sides) == 1 else ("below" if index < halfway else "above")
            gates.append(net)
            contacts.append(side)
        else:
            gates.append(roles[name].gate)
            contacts.append(gate_side[name])
    below = sum(height + TRACK_SPACE for height in heights["below"]) - TRACK_SPACE
    above = sum(height + TRACK_SPACE for height in heights["above"]) - TRACK_SPACE
    bottom = MATCHED_HOLE_MARGIN + below + GATE_GAP
    if not MAGIC[spec["device"]]["well"]:
        oxide = 2 * HVI_ENCLOSURE + RULES["hvi_space"].value + oxide_growth(MIN_TAP_WIDTH) + oxide_growth(width_nm)
        bottom = max(bottom, oxide)
    return dict(spec, width_nm=width_nm, one_sided=one_sided, fingers=fingers, stripes=stripes, gates=gates,
                contacts=contacts, currents=currents, plan=plan, stacks=stacks, heights=heights, landing=landing,
                bottom=bottom, height=bottom + width_nm + STRIPE_GAP + above + MATCHED_HOLE_MARGIN,
                length=len(fingers) * spec["length_nm"] + (len(fingers) + 1) * plan["sd_width_nm"])


def oxide_growth(width_nm):
    """How far Magic widens the thick oxide of a diffusion or tap strip of this width on each side, in nm."""
    return snap_up(max(0, HVI_MIN_WIDTH - 2 * HVI_ENCLOSURE - width_nm) / 2)


def farthest_from_taps(row):
    """Distance from the tap contacts below and above a row's hole to the point of its diffusion farthest from
    both, in nm: the diffusion runs from bottom to bottom + w in a hole of height h."""
    bottom, width, top = row["bottom"], row["width_nm"], row["height"] - row["bottom"] - row["width_nm"]
    to_contact = RULES["tap_licon_enclosure"].value + RULES["licon"].value / 2
    return min(bottom + width, top + width, (bottom + width + top) / 2) + to_contact


@dataclass(frozen=True)
class MatchedRows:
    """Rows of fingers of matched devices as the generator takes them.

    Each row gives its device, finger width and length in nm, its active fingers by device name, and optionally
    the parameter that set its width (w if not given); the bottom row comes first. roles gives each device's
    gate, drain and source, net_currents the design current of every net. partners maps each net of a pair to
    its other side's, whose riser takes its place on the right. carried maps a net to the end of the rows ("top"
    or "bottom") whose outermost track of that net is sized for the net's current, for a wire that lands there
    from outside the ring.
    """
    rows: list
    roles: dict
    dummies: int
    net_currents: dict
    partners: dict = field(default_factory=dict)
    carried: dict = field(default_factory=dict)


@dataclass(frozen=True)
class RingSize:
    """Design current of a body ring in mA and its width in nm, None to size it from the current."""
    current_ma: float
    width_nm: int = None


def check_rows(rows):
    """The well of the rows, which must be all n-channel or all p-channel."""
    wells = {MAGIC[row["device"]]["well"] for row in rows}
    if len(wells) > 1:
        raise PrimitiveError("device", "n-channel and p-channel rows cannot share one body ring")
    return wells.pop()


def row_ends(matched):
    """Carried nets by row number: a net's top end lies in the highest row that holds it, its bottom end in the
    lowest."""
    roles = matched.roles
    holders = [{net for name in set(spec["fingers"]) - {DUMMY}
                for net in (roles[name].gate, roles[name].drain, roles[name].source)} for spec in matched.rows]
    ends = {}
    for net, end in matched.carried.items():
        found = [index for index, nets in enumerate(holders) if net in nets]
        if found:
            ends.setdefault(found[-1] if end == "top" else found[0], {})[net] = end
    return ends


def widest_in_reach(plan, spec):
    """The widest finger on the grid whose row plan keeps all diffusion within latch-up reach of the taps."""
    reach = LATCHUP_REACH
    least = MODEL_LIMITS[spec["device"]]["w"][0]
    low, high = least // GRID_NM, spec["width_nm"] // GRID_NM
    if farthest_from_taps(plan(low * GRID_NM)) > reach:
        raise PrimitiveError(spec.get("width_parameter", "w"),
                             f"even {least / 1000} um fingers with their tracks leave diffusion farther than "
                             f"{reach / 1000} um from the body taps above and below the row")
    while high - low > 1:
        step = (low + high) // 2
        low, high = (step, high) if farthest_from_taps(plan(step * GRID_NM)) <= reach else (low, step)
    return low * GRID_NM


def plan_rows(matched, limits):
    """Plans of every row within latch-up reach, a row of several devices made one-sided where two-sided it
    reaches too far. Rows whose width one parameter sets are refused together, with the least of their widest
    fingers."""
    roles, reach = matched.roles, LATCHUP_REACH
    per_finger = finger_currents([spec["fingers"] for spec in matched.rows], roles)
    several = [len(set(spec["fingers"]) - {DUMMY}) > 1 for spec in matched.rows]
    ends = row_ends(matched)
    laid, refused = [], {}
    for number, (spec, mixed) in enumerate(zip(matched.rows, several)):
        shielded = mixed and not all(several)

        def plan(width, spec=spec, shielded=shielded, mixed=mixed, carried=ends.get(number)):
            row = plan_row(limits, spec, roles, matched.dummies, per_finger, matched.net_currents, shielded, width,
                           carried=carried)
            if farthest_from_taps(row) > reach and mixed:
                return plan_row(limits, spec, roles, matched.dummies, per_finger, matched.net_currents, shielded,
                                width, True, carried)
            return row

        row = plan(spec["width_nm"])
        if farthest_from_taps(row) > reach:
            parameter = spec.get("width_parameter", "w")
            fits = widest_in_reach(plan, spec)
            refused[parameter] = (spec["width_nm"], min(fits, refused.get(parameter, (0, fits))[1]))
        laid.append(row)
    if refused:
        parameter, (width, widest) = next(iter(refused.items()))
        raise PrimitiveError(parameter, f"{width / 1000} um fingers with their tracks leave diffusion farther than "
                                        f"{reach / 1000} um from the body taps above and below the row; at most "
                                        f"{widest / 1000} um fits")
    return laid


def plan_risers(laid, net_currents, limits):
    """Width of the met3 riser of every net with tracks in more than one place, nets in the order of their first
    track."""
    entries = [(net, height) for row in laid for side in ("below", "above")
               for net, height in zip(row["stacks"][side], row["heights"][side])]
    track_count = {}
    for net, _ in entries:
        track_count[net] = track_count.get(net, 0) + 1
    return {net: riser_width(limits, net_currents[net], [height for name, height in entries if name == net])
            for net in ordered(net for net, _ in entries) if track_count[net] > 1}


def plan_columns(laid, risers, partners):
    """x spans of the risers on both sides of the rows, of the tracks and of the holes, and the longest row."""
    clearance = max(row["plan"]["end_clearance_nm"] for row in laid)
    overhang = max(max(0, (row["plan"]["strap_width_nm"] - row["plan"]["sd_width_nm"]) // 2) for row in laid)
    longest = max(row["length"] for row in laid)
    riser_x = {net: [] for net in risers}
    right_order = [partners.get(net, net) for net in risers]
    if sorted(right_order) != sorted(risers):
        right_order = list(risers)
    left, right = -clearance, longest + clearance
    for net in risers:
        riser_x[net].append((left - risers[net], left))
        left -= risers[net] + RISER_SPACE
    for net in right_order:
        riser_x[net].append((right, right + risers[net]))
        right += risers[net] + RISER_SPACE
    spans = [span for pair in riser_x.values() for span in pair]
    track_x = (min([-overhang] + [x0 for x0, _ in spans]) - 100,
               max([longest + overhang] + [x1 for _, x1 in spans]) + 100)
    inner_x = (min(-clearance, track_x[0] - MATCHED_HOLE_MARGIN),
               max(longest + clearance, track_x[1] + MATCHED_HOLE_MARGIN))
    return {"longest": longest, "riser_x": riser_x, "track_x": track_x, "inner_x": inner_x}


def row_holes(laid, inner_x, ring_width_nm):
    holes, y = [], 0
    for row in laid:
        holes.append(Rect(inner_x[0], y, inner_x[1], y + row["height"]))
        y += row["height"] + ring_width_nm
    return holes


def spanned(holes):
    return Rect(holes[0].x0, holes[0].y0, holes[-1].x1, holes[-1].y1)


def bar_contacts(lower, upper):
    margin = RULES["tap_licon_enclosure"].value
    return Rect(lower.x0 + CORNER_GAP, lower.y1 + margin, lower.x1 - CORNER_GAP, upper.y0 - margin)


def plan_matched(matched, ring, limits):
    """Rows, risers, columns, body ring width and holes of the rows in one body ring, in nm."""
    laid = plan_rows(matched, limits)
    columns = plan_columns(laid, plan_risers(laid, matched.net_currents, limits), matched.partners)

    def strips(width):
        holes = row_holes(laid, columns["inner_x"], width)
        return contact_strips(spanned(holes), width) + [bar_contacts(lower, upper)
                                                        for lower, upper in zip(holes, holes[1:])]

    ring_width_nm, body = fit_ring(limits, ring.current_ma, strips, ring.width_nm, "ring_width")
    return dict(columns, rows=laid, ring_width_nm=ring_width_nm, body_ring=body,
                holes=row_holes(laid, columns["inner_x"], ring_width_nm))


def row_tracks(row, y0, track_x):
    """Side, net and rectangle of every track below and above a row whose diffusion starts at y0, nearest
    first."""
    found = []
    for side, start, step in (("below", y0 - GATE_GAP, -1), ("above", y0 + row["width_nm"] + STRIPE_GAP, 1)):
        edge = start
        for net, height in zip(row["stacks"][side], row["heights"][side]):
            rect = Rect(track_x[0], edge - height, track_x[1], edge) if step < 0 else \
                Rect(track_x[0], edge, track_x[1], edge + height)
            edge += step * (height + TRACK_SPACE)
            found.append((side, net, rect))
    return found


def draw_gate(layout, row, x0, y0, side, track):
    """One finger's gate from the diffusion at y0 to its contact on its gate track below or above the row; the
    contact's centre."""
    names, length_nm = MAGIC[row["device"]], row["length_nm"]
    y1 = y0 + row["width_nm"]
    xc, yc = x0 + half_down(length_nm), (track.y0 + track.y1) // 2
    contact = centered(xc, yc, RULES["licon"].value, RULES["licon"].value)
    if side == "below":
        poly = Rect(x0, contact.y0 - RULES["poly_licon_end"].value, x0 + length_nm, y1 + RULES["poly_endcap"].value)
    else:
        poly = Rect(x0, y0 - RULES["poly_endcap"].value, x0 + length_nm, contact.y1 + RULES["poly_licon_end"].value)
    layout.paint("poly", poly)
    if names.get("channel"):
        layout.paint(names["channel"], Rect(x0, y0, x0 + length_nm, y1))
    layout.paint("polycont", contact)
    layout.paint("locali", centered(xc, yc, *PAD_LI))
    layout.paint("viali", contact)
    return xc, yc


def draw_fingers(layout, matched, row, origin, places, counters):
    """Gates of one row's fingers, a dummy's tied on met1 to the stripes beside it; the devices."""
    shift, y0 = origin
    length_nm = row["length_nm"]
    sd, pitch, strap = row["plan"]["sd_width_nm"], row["plan"]["pitch_nm"], row["plan"]["strap_width_nm"]
    model = {"L": length_nm / 1000, "W": row["width_nm"] / 1000}
    devices = []
    for index, (name, gate, side) in enumerate(zip(row["fingers"], row["gates"], row["contacts"])):
        x0 = shift + sd + index * pitch
        xc, yc = draw_gate(layout, row, x0, y0, side, places[(side, gate)])
        counters[name] = counters.get(name, 0) + 1
        if name == DUMMY:
            left, right = x0 - sd // 2, x0 + length_nm + sd // 2
            layout.paint("metal1", Rect(left - strap // 2, yc - PAD_MET1 // 2, right + strap // 2,
                                        yc + PAD_MET1 // 2))
            nets = (row["stripes"][index], gate, row["stripes"][index + 1], "B")
            devices.append(Device(f"XDUMMY{counters[name]}", nets, DEVICE_PREFIX + row["device"], model))
        else:
            layout.paint("metal1", centered(xc, yc, PAD_MET1, PAD_MET1))
            layout.paint("via1", centered(xc, yc, RULES["via1"].value, RULES["via1"].value))
            role = matched.roles[name]
            devices.append(Device(f"XM{name}{counters[name]}", (role.drain, role.gate, role.source, "B"),
                                  DEVICE_PREFIX + row["device"], model))
    return devices


def draw_stripes(layout, row, origin, places):
    """Source and drain stripes of one row and their met1 straps out to their tracks."""
    names, plan = MAGIC[row["device"]], row["plan"]
    shift, y0 = origin
    y1 = y0 + row["width_nm"]
    strap = plan["strap_width_nm"]
    for index, net in enumerate(row["stripes"]):
        xc = shift + index * plan["pitch_nm"] + plan["sd_width_nm"] // 2
        for layer, key in ((names["diffc"], "licon_width_nm"), ("viali", "mcon_width_nm")):
            half = plan[key] // 2
            layout.paint(layer, Rect(xc - half, y0 + COLUMN_END, xc + half, y1 - COLUMN_END))
        half = plan["li_width_nm"] // 2
        layout.paint("locali", Rect(xc - half, y0 + LI_END, xc + half, y1 - LI_END))
        low, high = y0 + STRAP_END, y1 - STRAP_END
        for side in row["landing"][net]:
            track = places[(side, net)]
            if side == "below":
                low = track.y0
            else:
                high = track.y1
            layout.paint("via1", via_area("via1", xc, track, strap, track.height - 2 * RULES["met1_via1_end"].value))
        layout.paint("metal1", Rect(xc - strap // 2, low, xc + strap // 2, high))


def draw_rows(layout, matched, plan):
    """Diffusion, gates and stripes of every row; the met2 tracks of each net, every track's place and the
    devices."""
    tracks, track_places, devices, counters = {}, [], [], {}
    for number, (row, hole) in enumerate(zip(plan["rows"], plan["holes"])):
        origin = (half_down(plan["longest"] - row["length"]), hole.y0 + row["bottom"])
        places = {}
        for side, net, rect in row_tracks(row, origin[1], plan["track_x"]):
            tracks.setdefault(net, []).append(rect)
            places.setdefault((side, net), rect)
            track_places.append({"net": net, "row": number, "side": side,
                                 "stripes": side in row["landing"].get(net, ()),
                                 "rect_nm": [rect.x0, rect.y0, rect.x1, rect.y1]})
        layout.paint(MAGIC[row["device"]]["diff"], Rect(origin[0], origin[1], origin[0] + row["length"],
                                                        origin[1] + row["width_nm"]))
        devices += draw_fingers(layout, matched, row, origin, places, counters)
        draw_stripes(layout, row, origin, places)
    return tracks, track_places, devices


def draw_risers(layout, tracks, riser_x):
    """The met2 tracks, and each net's met3 risers across all tracks with via2 onto those of its net."""
    lowest = min(rect.y0 for rects in tracks.values() for rect in rects) - RISER_ENCLOSURE
    highest = max(rect.y1 for rects in tracks.values() for rect in rects) + RISER_ENCLOSURE
    for net, rects in tracks.items():
        for rect in rects:
            layout.paint("metal2", rect)
        for x0, x1 in riser_x.get(net, []):
            layout.paint("metal3", Rect(x0, lowest, x1, highest))
            for rect in rects:
                layout.paint("via2", via_area("via2", (x0 + x1) // 2, rect, x1 - x0 - 2 * RISER_ENCLOSURE,
                                              rect.height))


def draw_body(layout, plan, well):
    """The body ring with a tap bar between rows, and the n-well of a p-channel ring; the ring's outer edge."""
    names = MAGIC[plan["rows"][0]["device"]]
    holes, width = plan["holes"], plan["ring_width_nm"]
    inner = spanned(holes)
    draw_tap_ring(layout, inner, width, "nwell" if well else "ptap", well=False)
    for lower, upper in zip(holes, holes[1:]):
        bar = Rect(inner.x0, lower.y1, inner.x1, upper.y0)
        contacts = bar_contacts(lower, upper)
        layout.paint(names["tap"], bar)
        layout.paint(names["tapc"], contacts)
        layout.paint("locali", bar)
        layout.paint("viali", contacts)
        layout.paint("metal1", bar)
    outer = inner.grown(width)
    if well:
        layout.paint(well, outer.grown(RULES["nwell_tap_enclosure"].value))
    return outer


def matched_sizing(plan, track_places, outer, well, limits):
    return {"body_ring": plan["body_ring"], "derating": limits.derating,
            "ring_outer_nm": [outer.x0, outer.y0, outer.x1, outer.y1],
            "rows": [{"device": row["device"], "w_um": row["width_nm"] / 1000, "l_um": row["length_nm"] / 1000,
                      "fingers": row["fingers"], "stripes": row["stripes"], "gates": row["gates"],
                      "tracks": row["stacks"], "one_sided": row["one_sided"], "stripe_plan": row["plan"],
                      "hole_nm": [row["bottom"], row["bottom"] + row["width_nm"], row["height"]]}
                     for row in plan["rows"]],
            "risers": {net: [list(span) for span in spans] for net, spans in plan["riser_x"].items()},
            "tracks_nm": track_places,
            "rings": [ring_entry("body", "ntap" if well else "ptap", "B", plan["holes"], outer)]}


def draw_matched(matched, ring, limits):
    """Layout, devices and sizing of rows of fingers of matched devices in one body ring.

    Every row sits in its own hole of the body ring between met2 tracks below and above it (track_sides), and a
    dummy's gate is tied to the stripes beside it. Every net with tracks in more than one place has a met3 riser
    on each side of the rows, running the whole height of the tracks so that every riser crosses every track.
    Each net's pin is at the middle of its topmost track.
    """
    well = check_rows(matched.rows)
    plan = plan_matched(matched, ring, limits)
    layout = Layout()
    tracks, track_places, devices = draw_rows(layout, matched, plan)
    draw_risers(layout, tracks, plan["riser_x"])
    outer = draw_body(layout, plan, well)

    # pins
    pin_x = middle(*plan["track_x"])
    for net in ordered(net for row in plan["rows"] for net in row["stripes"] + row["gates"]):
        top = max(tracks[net], key=lambda rect: rect.y1)
        layout.label(net, "metal2", Rect(pin_x - PIN_HALF, top.y0, pin_x + PIN_HALF, top.y1))
    inner = spanned(plan["holes"])
    layout.label("B", "metal1", Rect(outer.x0, inner.y1, outer.x1, outer.y1))
    return layout, devices, matched_sizing(plan, track_places, outer, well, limits)


def via_area(via, xc, track, width, height):
    """The largest contact area of a via that fits width by height, centred at xc on a track."""
    across, high = columns_in(via, width), columns_in(via, height)
    if not across or not high:
        raise PrimitiveError("current_ma", f"no {via} fits {width} by {height} nm")
    return centered(xc, (track.y0 + track.y1) // 2, contact_width(via, across), contact_width(via, high))


def matched_record(pattern, roles, rows, centred, held, unit_fingers):
    """What the pattern check compares with the layout: the devices' nets, the stated order of fingers, the
    devices whose centroids are measured, whether the centroid row holds them, and the fingers of one unit."""
    return {"pattern": pattern, "centroid_devices": list(centred), "centroid_held": held,
            "unit_fingers": unit_fingers,
            "devices": {name: {"gate": role.gate, "drain": role.drain, "source": role.source}
                        for name, role in roles.items()},
            "rows": [row["fingers"] for row in rows]}
