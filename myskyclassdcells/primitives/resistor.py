import math
from dataclasses import dataclass

from ..geometry import Layout, Rect, centered, half_down, middle, snap_down, snap_up
from ..limits import cuts_needed, load_limits, stack_width_um
from ..tech import (BODY_CURRENT_SHARE, CORNER_GAP, DEVICE_PREFIX, GRID_NM, LATCHUP_REACH, MIN_TAP_WIDTH, MIN_TRACK,
                    PIN_HALF, RESISTOR_HOLE_MARGIN, RULES, TRACK_SPACE, columns_in, contact_width)
from .base import Device, Instance, PrimitiveError, check_device, check_name, check_number, grid_nm, require
from .ring import contact_strips, draw_tap_ring, fit_ring, given_width, ring_entry


@dataclass(frozen=True)
class ResistorDevice:
    """A resistor device of the kit: Magic layers of its body, head and contact, model name, widths and sizes in nm."""
    body: str
    head: str
    contact: str
    model: str
    widths: tuple
    head_nm: int
    marker_nm: int
    min_l_nm: int
    space_nm: int


# poly resistors take the kit's discrete widths, and their l is the body plus 80 nm into each head, where the
# kit's poly.res marker ends; head_nm is the poly contact head (licon.1c slot and its enclosure)
POLY_MARKER = 2 * 80
POLY_BODY_LEAST = 350  # poly.1a
POLY_LEAST_L = snap_up(POLY_BODY_LEAST + POLY_MARKER, GRID_NM)
BODIES = {
    "res_xhigh_po": ResistorDevice("uhrpoly", "xpc", "xpc", "res_xhigh_po_{width}", (350, 690, 1410, 2850, 5730),
                                   2160, POLY_MARKER, POLY_LEAST_L, 400),
    "res_high_po": ResistorDevice("xhrpoly", "xpc", "xpc", "res_high_po_{width}", (350, 690, 1410, 2850, 5730),
                                  2160, POLY_MARKER, POLY_LEAST_L, 400),
    "res_generic_nd__hv": ResistorDevice("mvrdn", "mvndiff", "mvndc", "res_generic_nd__hv", (420, 100000),
                                         0, 0, 2100, 300),
}
LADDERS = ("ladder", "binary", "thermometer")
PATTERNS = LADDERS + ("pair", "single")

# diffusion head: contact 100 nm from the body, diffusion 60 nm past it (licon.5c), li1 80 nm past it (li.5)
DIFF_CONTACT_GAP = 100
DIFF_CONTACT_END = RULES["diff_licon_enclosure"].value
DIFF_HEAD_MIN = 170
# Magic cuts a poly head's licon into slots 190 nm wide, 80 nm inside its edge and 520 nm apart
SLOT_BORDER = 80
SLOT_WIDTH = 190
SLOT_SPACE = 520
POLY_HEAD_INSET = 80
PAD_END = RULES["met1_mcon_end"].value
PAD_SIDE = 30
CHANNEL_GAP = 400
# poly resistor to MV N+ diffusion (rpm.3 + rpm.9 + hvntm.3) is 585 nm
ROW_GAP = 700

# n-diffusion must lie within 15 um of a p-tap (LU.2), so rows of diffusion strips get tap columns between groups
TAP_WIDTH = MIN_TAP_WIDTH
TAP_ENCLOSURE = RULES["tap_licon_enclosure"].value
TAP_CLEARANCE = 1000
MAX_STRIPS = 400


def centered_span(xc, width):
    """Left and right edge of a width about a centre, on the grid, half a grid step left where it must be."""
    x0 = xc - half_down(width)
    return x0, x0 + width


def widest_via1(width):
    """Width of the widest via1 area that a met1 and met2 width encloses, at least one cut."""
    return contact_width("via1", max(1, columns_in("via1", width - 2 * RULES["met1_via1_end"].value)))


def via_track(limits, current_ma, riser_nm):
    """Least met2 track width whose crossing with a riser holds the via1 cuts of the chain current."""
    end = RULES["met1_via1_end"].value
    rows = math.ceil(cuts_needed(limits, "via1", current_ma) / columns_in("via1", riser_nm - 2 * end))
    return snap_up(contact_width("via1", rows) + 2 * end, 10)


def width_tag(width_nm):
    return f"{width_nm // 1000}p{(width_nm % 1000) // 10:02d}"


def check_body(device, parameter_w, parameter_l, w, l):
    """W and kit L of one strip in nm, checked against the device's widths and least length."""
    spec = BODIES[device]
    width = grid_nm(parameter_w, check_number(parameter_w, w, positive=True))
    length = grid_nm(parameter_l, check_number(parameter_l, l, positive=True))
    if spec.marker_nm:
        if width not in spec.widths:
            raise PrimitiveError(parameter_w, f"{w} um is not a width of {device}, which the kit models at "
                                              f"{', '.join(str(x / 1000) for x in spec.widths)} um")
    elif not spec.widths[0] <= width <= spec.widths[1]:
        raise PrimitiveError(parameter_w, f"{w} um is outside {spec.widths[0] / 1000} to {spec.widths[1] / 1000} um")
    if length < spec.min_l_nm:
        raise PrimitiveError(parameter_l, f"{l} um is below the least length {spec.min_l_nm / 1000} um of {device}")
    return width, length


def check_resistor_device(parameter, device):
    return check_device(device, tuple(BODIES), parameter, BODIES)


def model_of(device, width_nm):
    spec = BODIES[device]
    return DEVICE_PREFIX + spec.model.format(width=width_tag(width_nm))


def params_of(device, width_nm, length_nm):
    if BODIES[device].marker_nm:
        return {"l": length_nm / 1000}
    return {"w": width_nm / 1000, "l": length_nm / 1000}


def head_plan(limits, device, width_nm, current_ma, parameter="w"):
    """Head length beyond the body, and the contact, mcon area and met1 pad of one head, in nm.

    A poly head has the kit's fixed length, so a current that its licon slots or mcon cannot carry needs a wider
    strip, and the error names the parameter that sets the strip (`w`, or `series` for the series strip) and gives
    the least width that carries it.
    """
    spec = BODIES[device]
    plan = head_cuts(limits, device, width_nm, current_ma, parameter)
    if plan is not None:
        return plan
    wider = [width for width in spec.widths
             if width > width_nm and head_cuts(limits, device, width, current_ma, parameter)]
    strip = "series strip" if parameter == "series" else "strip"
    setting = "series w" if parameter == "series" else "w"
    hint = f"; {setting} = {wider[0] / 1000} um carries it" if wider else "; no width of the kit carries it"
    raise PrimitiveError(parameter, f"the heads of a {width_nm / 1000} um {device} {strip} cannot carry {current_ma} "
                                    f"mA{hint}")


def head_cuts(limits, device, width_nm, current_ma, parameter="w"):
    """The head plan of head_plan, or None where a poly head's licon slots or mcon cannot carry the current."""
    spec = BODIES[device]
    if spec.marker_nm:
        contact_x = width_nm
        head = spec.head_nm
        contact_y = (POLY_HEAD_INSET, head - POLY_HEAD_INSET)
        slots = max(0, (width_nm - 2 * SLOT_BORDER + SLOT_SPACE) // (SLOT_WIDTH + SLOT_SPACE))
        if slots < cuts_needed(limits, "licon", current_ma):
            return None
    else:
        contact_x = width_nm - 2 * DIFF_CONTACT_END
        rows = max(1, math.ceil(cuts_needed(limits, "licon", current_ma) / max(1, columns_in("licon", contact_x))))
        length = max(DIFF_HEAD_MIN, contact_width("licon", rows))
        head = DIFF_CONTACT_GAP + length + DIFF_CONTACT_END
        contact_y = (DIFF_CONTACT_GAP, DIFF_CONTACT_GAP + length)
    across = columns_in("mcon", contact_x)
    high = columns_in("mcon", contact_y[1] - contact_y[0])
    if not across or not high:
        raise PrimitiveError(parameter, f"{width_nm / 1000} um leaves no room for a contact in the head")
    if across * high < cuts_needed(limits, "mcon", current_ma):
        if spec.marker_nm:
            return None
        high = math.ceil(cuts_needed(limits, "mcon", current_ma) / across)
        length = max(contact_y[1] - contact_y[0], contact_width("mcon", high))
        head = DIFF_CONTACT_GAP + length + DIFF_CONTACT_END
        contact_y = (DIFF_CONTACT_GAP, DIFF_CONTACT_GAP + length)
    mcon = (contact_width("mcon", across), contact_width("mcon", high))
    pad_width = max(mcon[0] + 2 * PAD_SIDE, MIN_TRACK,
                    snap_up(stack_width_um(limits, current_ma, ["met1"]) * 1000, 10))
    return {"head_nm": head, "contact_x_nm": contact_x, "contact_y_nm": list(contact_y), "mcon_nm": list(mcon),
            "pad_width_nm": snap_up(pad_width, 10)}


def chain_units(pattern, units, bits, fixed):
    """Unit counts of the segments of each resistor, by resistor name."""
    if pattern == "binary":
        check_number("bits", bits, minimum=1, maximum=7, integer=True)
        return {"L": [2 ** bit for bit in range(int(bits))]}
    if pattern == "thermometer":
        check_number("bits", bits, minimum=1, maximum=6, integer=True)
        check_number("fixed", fixed, minimum=0, integer=True)
        return {"L": ([int(fixed)] if fixed else []) + [1] * (2 ** int(bits) - 1)}
    require("units", units)
    if not isinstance(units, (list, tuple)) or not units:
        raise PrimitiveError("units", f"a list of unit counts, not {units!r}")
    for count in units:
        check_number("units", count, minimum=1, integer=True)
    units = [int(count) for count in units]
    if pattern == "ladder":
        return {"L": units}
    if pattern == "single":
        if len(units) != 1:
            raise PrimitiveError("units", "a single resistor takes one unit count")
        return {"R": units}
    if len(units) != 2:
        raise PrimitiveError("units", "a pair takes two unit counts")
    return {"A": [units[0]], "B": [units[1]]}


def spread_order(counts):
    """Names spread evenly along a row in proportion to their counts, the first name first on a tie."""
    total = sum(counts.values())
    order, taken = [], {name: 0 for name in counts}
    for index in range(total):
        name = max(counts, key=lambda key: (counts[key] * (index + 1) / total - taken[key], -list(counts).index(key)))
        order.append(name)
        taken[name] += 1
    return order


def pair_order(count_a, count_b):
    """Columns of a pair and whether its centroids coincide: a palindrome, with the odd count in the middle,
    wherever at most one count is odd; otherwise spread evenly, which cannot put the centroids together."""
    if count_a % 2 and count_b % 2:
        return spread_order({"A": count_a, "B": count_b}), False
    half = spread_order({"A": count_a // 2, "B": count_b // 2}) if count_a > 1 or count_b > 1 else []
    centre = ["A"] if count_a % 2 else ["B"] if count_b % 2 else []
    return half + centre + list(reversed(half)), True


def column_plan(rows, columns, pitch):
    """Centre of every column and the tap columns between groups, in nm.

    Where a row is n-diffusion, each group of columns is at most as wide as keeps its middle within the
    latch-up reach of the tap column or ring beside it.
    """
    diffusion = [row for row in rows if not BODIES[row["device"]].marker_nm]
    if not diffusion:
        return [index * pitch for index in range(columns)], []
    widest = max(max(row["width_nm"], row["plan"]["pad_width_nm"]) for row in rows)
    extra = snap_up(max(0, TAP_WIDTH + 2 * TAP_CLEARANCE - (pitch - widest)), 2 * GRID_NM)

    # the middle of a group of n columns lies about (n + 1) pitches, the extra space and the ring's margin
    # across from the taps on its two sides
    group = max(1, (2 * LATCHUP_REACH - extra - 2 * RESISTOR_HOLE_MARGIN - pitch) // pitch)
    centres, taps = [], []
    for index in range(columns):
        if index and index % group == 0:
            taps.append(centered_span(snap_down(centres[-1] + pitch // 2 + extra // 2), TAP_WIDTH))
        centres.append(index * pitch + len(taps) * extra)
    return centres, taps


def assign_tracks(links):
    """Track level of each link in a channel, by interval colouring in the order of their left ends."""
    levels = []
    result = {}
    for key, (left, right) in sorted(links.items(), key=lambda item: (item[1][0], item[1][1], item[0])):
        for level, last in enumerate(levels):
            if last < left:
                levels[level] = right
                result[key] = level
                break
        else:
            result[key] = len(levels)
            levels.append(right)
    return result, len(levels)


def check_resistor(name, device, w, l, pattern, units, bits, fixed, current_ma, series, dummies, body_current_ma,
                   ring_width):
    """The parameters of a resistor as the plan takes them: its rows of strips (the series row first), the unit
    counts of each resistor's segments, its currents and its ring width in nm."""
    check_name(name)
    short = check_resistor_device("device", device)
    width_nm, length_nm = check_body(short, "w", "l", w, l)
    require("pattern", pattern)
    if pattern not in PATTERNS:
        raise PrimitiveError("pattern", f"unknown pattern {pattern!r}, expected one of {', '.join(PATTERNS)}")
    chains = chain_units(pattern, units, bits, fixed)
    check_number("current_ma", current_ma, positive=True)
    check_number("dummies", dummies, minimum=1, maximum=4, integer=True)
    if body_current_ma is None:
        body_current_ma = current_ma * BODY_CURRENT_SHARE
    check_number("body_current_ma", body_current_ma, positive=True)
    ring_nm = given_width("ring_width", ring_width)

    rows = [{"device": short, "width_nm": width_nm, "length_nm": length_nm}]
    if series is not None:
        if not isinstance(series, dict) or set(series) - {"device", "w", "l"}:
            raise PrimitiveError("series", f"a table of device, w and l, not {series!r}")
        second = check_resistor_device("series", series.get("device"))
        second_w, second_l = check_body(second, "series", "series", series.get("w"), series.get("l"))
        rows.insert(0, {"device": second, "width_nm": second_w, "length_nm": second_l})
    strips = sum(sum(counts) for counts in chains.values())
    if strips * len(rows) > MAX_STRIPS:
        raise PrimitiveError("units", f"{strips * len(rows)} strips are more than {MAX_STRIPS}")
    return {"name": name, "device": short, "pattern": pattern, "chains": chains, "rows": rows,
            "series": series is not None, "strips": strips, "current_ma": current_ma, "dummies": int(dummies),
            "body_current_ma": body_current_ma, "ring_nm": ring_nm}


def chain_devices(checked, order, columns):
    """Devices, links and port names of every resistor's chain, and the owner of every column.

    Each resistor's columns are walked in order, alternately up and down, with a named node between segments.
    A link is the channel and the two columns that a node joins.
    """
    rows, pattern, dummies = checked["rows"], checked["pattern"], checked["dummies"]
    devices, links, port_names = [], {}, []
    owners = ["dummy"] * columns
    count = 0
    for resistor_name, segments in checked["chains"].items():
        indexes = [dummies + index for index, owner in enumerate(order) if owner == resistor_name]
        bounds = [0]
        for units_in_segment in segments:
            bounds.append(bounds[-1] + units_in_segment)
        if pattern == "pair":
            names = {0: f"P{resistor_name}", bounds[-1]: f"N{resistor_name}"}
        elif pattern == "single":
            names = {0: "P", bounds[-1]: "N"}
        else:
            names = {bound: f"T{index}" for index, bound in enumerate(bounds)}
        port_names += [names[bound] for bound in sorted(names)]
        for step, column in enumerate(indexes):
            segment = next(index for index, bound in enumerate(bounds[1:]) if step < bound)
            owners[column] = f"S{segment + 1}" if pattern in LADDERS else resistor_name
        node = [names.get(step, f"n{resistor_name}{step}") for step in range(len(indexes) + 1)]
        for step, column in enumerate(indexes):
            going_up = step % 2 == 0
            through = [node[step]] + ([f"m{resistor_name}{step}"] if len(rows) == 2 else []) + [node[step + 1]]
            for part, row in enumerate(rows if going_up else list(reversed(rows))):
                count += 1
                devices.append(Device(f"XR{count}", (through[part], through[part + 1], "B"),
                                      model_of(row["device"], row["width_nm"]),
                                      params_of(row["device"], row["width_nm"], row["length_nm"])))

        # node k joins the end of unit k - 1 and the start of unit k, in the bottom channel for even k
        for step, net in enumerate(node):
            at = indexes[max(0, step - 1):step + 1]
            links[net] = ("bottom" if step % 2 == 0 else "top", min(at), max(at))
    for row in rows:
        for column in list(range(dummies)) + list(range(columns - dummies, columns)):
            count += 1
            devices.append(Device(f"XRDUMMY{count}", ("B", "B", "B"), model_of(row["device"], row["width_nm"]),
                                  params_of(row["device"], row["width_nm"], row["length_nm"])))
    return devices, links, port_names, owners


def plan_rows(checked, limits):
    """Columns, devices and links of a resistor, and the vertical plan of its channels, tracks and rows, in nm."""
    rows, chains, current_ma = checked["rows"], checked["chains"], checked["current_ma"]

    # column order
    if checked["pattern"] == "pair":
        order, held = pair_order(chains["A"][0], chains["B"][0])
    else:
        order, held = [next(iter(chains))] * checked["strips"], False
    for index, row in enumerate(rows):
        parameter = "series" if checked["series"] and index == 0 else "w"
        row["plan"] = head_plan(limits, row["device"], row["width_nm"], current_ma, parameter)
        row["body_nm"] = row["length_nm"] - BODIES[row["device"]].marker_nm
    pitch = max(max(row["width_nm"], row["plan"]["pad_width_nm"]) + BODIES[row["device"]].space_nm for row in rows)
    pitch = snap_up(pitch, 2 * GRID_NM)
    columns = checked["dummies"] * 2 + len(order)
    centres, taps = column_plan(rows, columns, pitch)
    devices, links, port_names, owners = chain_devices(checked, order, columns)

    # vertical plan, bottom up
    channels = {}
    for side in ("bottom", "top"):
        spans = {net: (centres[left], centres[right]) for net, (where, left, right) in links.items() if where == side}
        channels[side] = assign_tracks(spans)
    riser_half = max(max(row["plan"]["pad_width_nm"] for row in rows), MIN_TRACK) // 2
    track_width = max(MIN_TRACK, snap_up(stack_width_um(limits, current_ma, ["met2"]) * 1000, 10),
                      via_track(limits, current_ma, 2 * riser_half))
    track_pitch = track_width + TRACK_SPACE
    channel_height = {side: CHANNEL_GAP + channels[side][1] * track_pitch for side in channels}
    y = channel_height["bottom"]
    placed = []
    for index, row in enumerate(rows):
        head = row["plan"]["head_nm"]
        bottom = y + head
        placed.append({"row": row, "y0": y, "body_y0": bottom, "body_y1": bottom + row["body_nm"],
                       "y1": bottom + row["body_nm"] + head})
        y = placed[-1]["y1"] + (ROW_GAP if index + 1 < len(rows) else 0)
    top_of_rows = y

    # met2 track of each link
    tracks = {}
    for net, (side, left, right) in links.items():
        level = channels[side][0][net]
        if side == "bottom":
            y1 = channel_height["bottom"] - CHANNEL_GAP // 2 - level * track_pitch
            y0 = y1 - track_width
        else:
            y0 = top_of_rows + CHANNEL_GAP // 2 + level * track_pitch
            y1 = y0 + track_width
        tracks[net] = Rect(centres[left] - riser_half, y0, centres[right] + riser_half, y1)
    return {"held": held, "pitch": pitch, "columns": columns, "centres": centres, "taps": taps, "devices": devices,
            "links": links, "port_names": port_names, "owners": owners, "channels": channels, "placed": placed,
            "riser_half": riser_half, "track_width": track_width, "tracks": tracks,
            "height": top_of_rows + channel_height["top"]}


def draw_strips(layout, plan):
    """Bodies, heads, contacts and met1 pads of every strip; the pads by column, end and row, and the bodies."""
    pads, bodies = {}, []
    for level, item in enumerate(plan["placed"]):
        row, spec = item["row"], BODIES[item["row"]["device"]]
        heads = row["plan"]
        for column, xc in enumerate(plan["centres"]):
            x0, x1 = centered_span(xc, row["width_nm"])
            body = Rect(x0, item["body_y0"], x1, item["body_y1"])
            layout.paint(spec.body, body)
            bodies.append({"column": column, "device": row["device"],
                           "box_nm": [body.x0, body.y0, body.x1, body.y1]})
            for end, (h0, h1) in (("bottom", (item["y0"], item["body_y0"])), ("top", (item["body_y1"], item["y1"]))):
                head = Rect(x0, h0, x1, h1)
                near = h1 if end == "bottom" else h0
                sign = -1 if end == "bottom" else 1
                c0, c1 = sorted((near + sign * heads["contact_y_nm"][0], near + sign * heads["contact_y_nm"][1]))
                layout.paint(spec.head, head)
                if not spec.marker_nm:
                    left, right = centered_span(xc, heads["contact_x_nm"])
                    contact = Rect(left, c0, right, c1)
                    layout.paint(spec.contact, contact)
                    layout.paint("locali", Rect(contact.x0, c0 - RULES["li_licon_end"].value,
                                                contact.x1, c1 + RULES["li_licon_end"].value))
                mcon = centered(xc, middle(c0, c1), *heads["mcon_nm"])
                layout.paint("viali", mcon)
                half = heads["pad_width_nm"] // 2
                pad = Rect(xc - half, mcon.y0 - PAD_END, xc + half, mcon.y1 + PAD_END)
                layout.paint("metal1", pad)
                pads[(column, end, level)] = pad
    return pads, bodies


def draw_links(layout, plan, pads):
    """The straps between the two rows of a unit, and the track, risers and via1 of every link."""
    if len(plan["placed"]) == 2:
        for column in range(plan["columns"]):
            low, high = pads[(column, "top", 0)], pads[(column, "bottom", 1)]
            layout.paint("metal1", Rect(low.x0, low.y0, low.x1, high.y1))
    outermost = {"bottom": 0, "top": len(plan["placed"]) - 1}
    riser_half = plan["riser_half"]
    for net, (side, left, right) in plan["links"].items():
        track = plan["tracks"][net]
        layout.paint("metal2", track)
        for column in sorted({left, right}):
            pad = pads[(column, side, outermost[side])]
            xc = plan["centres"][column]
            riser = Rect(xc - riser_half, track.y0, xc + riser_half, pad.y1) if side == "bottom" else \
                Rect(xc - riser_half, pad.y0, xc + riser_half, track.y1)
            layout.paint("metal1", riser)
            layout.paint("via1", centered(xc, middle(track.y0, track.y1), widest_via1(2 * riser_half),
                                          widest_via1(plan["track_width"])))


def draw_ring(layout, checked, plan, pads, limits):
    """The p-tap ring around everything, its tap columns, and the dummies' heads strapped to it on met1; the
    ring's width and sizing, inner edge and holes."""
    tracks, centres, pitch = plan["tracks"], plan["centres"], plan["pitch"]
    columns, dummies = plan["columns"], checked["dummies"]
    left_edge = min(min(rect.x0 for rect in tracks.values()), centres[0] - pitch // 2)
    right_edge = max(max(rect.x1 for rect in tracks.values()), centres[-1] + pitch // 2)
    inner = Rect(snap_down(left_edge - RESISTOR_HOLE_MARGIN, 10), -RESISTOR_HOLE_MARGIN,
                 snap_up(right_edge + RESISTOR_HOLE_MARGIN, 10), snap_up(plan["height"] + RESISTOR_HOLE_MARGIN, 10))
    ring_nm, ring_sizing = fit_ring(limits, checked["body_current_ma"], lambda ring: contact_strips(inner, ring),
                                    checked["ring_nm"], "ring_width")
    draw_tap_ring(layout, inner, ring_nm, "ptap", well=False)
    holes, left = [], inner.x0
    for x0, x1 in plan["taps"]:
        column = Rect(x0, inner.y0, x1, inner.y1)
        contacts = Rect(x0 + TAP_ENCLOSURE, inner.y0 + CORNER_GAP, x1 - TAP_ENCLOSURE, inner.y1 - CORNER_GAP)
        layout.paint("mvpsubdiff", column)
        layout.paint("mvpsubdiffcont", contacts)
        layout.paint("locali", column)
        holes.append(Rect(left, inner.y0, x0, inner.y1))
        left = x1
    holes.append(Rect(left, inner.y0, inner.x1, inner.y1))
    for level in range(len(plan["placed"])):
        for end in ("bottom", "top"):
            for group, edge in ((range(dummies), inner.x0), (range(columns - dummies, columns), inner.x1)):
                ends = [pads[(column, end, level)] for column in group]
                y0, y1 = ends[0].y0, ends[0].y1
                if edge < ends[0].x0:
                    layout.paint("metal1", Rect(edge, y0, ends[-1].x1, y1))
                else:
                    layout.paint("metal1", Rect(ends[0].x0, y0, edge, y1))
    return ring_nm, ring_sizing, inner, holes


def resistor(name=None, device=None, w=None, l=None, pattern=None, units=None, bits=None, fixed=0,
             current_ma=None, series=None, dummies=1, body_current_ma=None, ring_width=None, limits=None):
    """Strips of one resistor device in a row with dummies at both ends, joined in series on met2 tracks.

    A ladder (`ladder` with a list of unit counts, `binary` or `thermometer` with `bits`) has a tap port T0 to
    Tn at each end of each segment, a pair has ports PA, NA, PB, NB, a single resistor P and N, and the p-tap
    ring that ties the dummies and the substrate is B. `series` (device, w, l) adds to every unit a strip of a
    second device in a row below, in series, as a compensating resistor.
    """
    checked = check_resistor(name, device, w, l, pattern, units, bits, fixed, current_ma, series, dummies,
                             body_current_ma, ring_width)
    limits = limits or load_limits()
    plan = plan_rows(checked, limits)

    layout = Layout()
    pads, bodies = draw_strips(layout, plan)
    draw_links(layout, plan, pads)
    ring_nm, ring_sizing, inner, holes = draw_ring(layout, checked, plan, pads, limits)

    # port pins
    ports = []
    for net in plan["port_names"]:
        track = plan["tracks"][net]
        centre = middle(track.x0, track.x1)
        layout.label(net, "metal2", Rect(centre - PIN_HALF, track.y0, centre + PIN_HALF, track.y1))
        ports.append(net)
    outer = inner.grown(ring_nm)
    layout.label("B", "metal1", Rect(outer.x0, inner.y1, outer.x1, outer.y1))
    ports.append("B")

    rows, channels = checked["rows"], plan["channels"]
    terminals = {port: current_ma for port in ports}
    terminals["B"] = checked["body_current_ma"]
    sizing = {
        "primitive": "resistor", "device": checked["device"], "w_um": w, "l_um": l, "pattern": pattern,
        "series": None if series is None else {"device": rows[0]["device"], "w_um": series["w"],
                                               "l_um": series["l"]},
        "segments": {chain: counts for chain, counts in checked["chains"].items()}, "design_current_ma": current_ma,
        "terminals_ma": terminals, "derating": limits.derating,
        "ring": ring_sizing, "ring_outer_nm": [outer.x0, outer.y0, outer.x1, outer.y1],
        "rings": [ring_entry("body", "ptap", "B", holes, outer)], "tap_columns_nm": [list(tap) for tap in plan["taps"]],
        "resistors": {"rows": [list(plan["owners"]) for _ in rows], "ports": plan["port_names"],
                      "centroid_held": plan["held"], "pitch_nm": plan["pitch"], "bodies": bodies,
                      "heads": [row["plan"] for row in rows],
                      "tracks": {net: [side, channels[side][0][net]] for net, (side, _, _) in plan["links"].items()}},
    }
    return Instance(name, ports, layout, plan["devices"], sizing)
