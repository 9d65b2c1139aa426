import math

from ..geometry import Layout, Rect, centered, snap_up
from ..limits import cuts_needed, load_limits, stack_width_um
from ..tech import DEVICE_PREFIX, MAGIC, MODEL_LIMITS, RULES, columns_in, contact_width, cut_count
from .arrangement import DUMMY, stripe_nets, with_dummies
from .base import Device, PrimitiveError, check_number, grid_nm
from .bridge_switch import BODY_CURRENT_SHARE, COLUMN_END, LATCHUP_MARGIN, LI_END, STRAP_END
from .ring import CORNER_GAP, contact_strips, draw_tap_ring, fit_ring, given_width, ring_entry

# vertical plan of a row, in nm
GATE_GAP = 400
STRIPE_GAP = 400
TRACK_SPACE = 300
MIN_TRACK = RULES["via1"].value + 2 * RULES["met1_via1_end"].value
HOLE_MARGIN = 400
END_CLEARANCE = 500
RISER_SPACE = 400
RISER_ENCLOSURE = 60
MIN_STRAP = RULES["via1"].value
MAX_FINGERS = 400

# gate contact: poly contact, li1 pad along the finger, mcon, met1 pad and via1 onto the gate track
PAD_LI = (RULES["licon"].value, RULES["licon"].value + 2 * RULES["li_licon_end"].value)
PAD_MET1 = MIN_TRACK


def check_size(short, w, l):
    bins = MODEL_LIMITS[short]
    check_number("w", w, minimum=bins["w"][0] / 1000, maximum=bins["w"][1] / 1000)
    check_number("l", l, minimum=bins["l"][0] / 1000, maximum=bins["l"][1] / 1000)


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
            "end_clearance_nm": max(END_CLEARANCE, snap_up((strap - sd_width) / 2 + RULES["met1_wide_space"].value,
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


def draw_matched(rows, roles, dummies, net_currents, body_current_ma, ring_width_nm, limits):
    """Layout, devices and sizing of rows of fingers of matched devices in one body ring.

    Each row gives its device, finger width and length in nm, and its active fingers by device name; the bottom
    row comes first. Every row sits in its own hole of the body ring, with gate tracks below it and source and
    drain tracks above it on met2, and every net with more than one track has a met3 riser left of the rows.
    """
    wells = {MAGIC[row["device"]]["well"] for row in rows}
    if len(wells) > 1:
        raise PrimitiveError("device", "n-channel and p-channel rows cannot share one body ring")
    well = wells.pop()
    kind = "nwell" if well else "ptap"
    per_finger = finger_currents([row["fingers"] for row in rows], roles)

    # fingers, stripes, stripe plan and tracks of every row
    laid = []
    for spec in rows:
        nets = stripe_nets(spec["fingers"], roles)
        fingers, stripes = with_dummies(spec["fingers"], nets, dummies)
        if len(fingers) > MAX_FINGERS:
            raise PrimitiveError("fingers", f"a row of {len(fingers)} fingers is longer than {MAX_FINGERS}")
        dummy_gate = roles[spec["fingers"][0]].source
        gates = [dummy_gate if name == DUMMY else roles[name].gate for name in fingers]
        currents = [stripe_current(fingers, index, per_finger) for index in range(len(stripes))]
        plan = plan_stripes(limits, spec["width_nm"], spec["length_nm"], max(currents))
        row = dict(spec, fingers=fingers, stripes=stripes, gates=gates, currents=currents, plan=plan,
                   length=len(fingers) * spec["length_nm"] + (len(fingers) + 1) * plan["sd_width_nm"], heights={})
        for net in ordered(gates):
            row["heights"][("gate", net)] = MIN_TRACK
        for net in ordered(stripes):
            stripe_ma = max(current for current, name in zip(currents, stripes) if name == net)
            row["heights"][("stripe", net)] = track_height(limits, net_currents[net], plan["strap_width_nm"],
                                                           stripe_ma)
        laid.append(row)

    track_count = {}
    for row in laid:
        for _, net in row["heights"]:
            track_count[net] = track_count.get(net, 0) + 1
    riser_nets = [net for net in ordered(net for row in laid for _, net in row["heights"]) if track_count[net] > 1]
    risers = {}
    for net in riser_nets:
        heights = [height for row in laid for (_, name), height in row["heights"].items() if name == net]
        risers[net] = riser_width(limits, net_currents[net], heights)

    # horizontal plan: rows from x = 0, risers to the left
    clearance = max(row["plan"]["end_clearance_nm"] for row in laid)
    overhang = max(max(0, (row["plan"]["strap_width_nm"] - row["plan"]["sd_width_nm"]) // 2) for row in laid)
    x = -clearance
    riser_x = {}
    for net in riser_nets:
        x -= risers[net]
        riser_x[net] = (x, x + risers[net])
        x -= RISER_SPACE
    longest = max(row["length"] for row in laid)
    track_left = min([-overhang] + [x0 for x0, _ in riser_x.values()]) - 100
    track_right = longest + overhang + 100
    inner_x = (min(-clearance, track_left - HOLE_MARGIN), longest + clearance)

    # vertical plan of each row's hole, and the latch-up reach from the taps below and above it
    margin = RULES["tap_licon_enclosure"].value
    reach = RULES["latchup_tap_distance"].value - LATCHUP_MARGIN
    for row in laid:
        below = sum(h + TRACK_SPACE for (side, _), h in row["heights"].items() if side == "gate") - TRACK_SPACE
        above = sum(h + TRACK_SPACE for (side, _), h in row["heights"].items() if side == "stripe") - TRACK_SPACE
        row["bottom"] = HOLE_MARGIN + below + GATE_GAP
        row["height"] = row["bottom"] + row["width_nm"] + STRIPE_GAP + above + HOLE_MARGIN
        middle = min(max(row["height"] / 2, row["bottom"]), row["bottom"] + row["width_nm"])
        to_contact = margin + RULES["licon"].value / 2
        if min(middle, row["height"] - middle) + to_contact > reach:
            widest = 2 * (reach - to_contact) - (row["height"] - row["width_nm"])
            raise PrimitiveError("w", f"{row['width_nm'] / 1000} um fingers with their tracks leave diffusion "
                                      f"farther than {reach / 1000} um from the body taps above and below the row; "
                                      f"at most {math.floor(widest / 10) / 100} um fits")

    def holes(ring):
        result, y = [], 0
        for row in laid:
            result.append(Rect(inner_x[0], y, inner_x[1], y + row["height"]))
            y += row["height"] + ring
        return result

    def bar_contacts(lower, upper):
        return Rect(lower.x0 + CORNER_GAP, lower.y1 + margin, lower.x1 - CORNER_GAP, upper.y0 - margin)

    def strips(ring):
        boxes = holes(ring)
        inner = Rect(boxes[0].x0, boxes[0].y0, boxes[-1].x1, boxes[-1].y1)
        return contact_strips(inner, ring) + [bar_contacts(lower, upper) for lower, upper in zip(boxes, boxes[1:])]

    ring_width_nm, body = fit_ring(limits, body_current_ma, strips, ring_width_nm, "ring_width")
    boxes = holes(ring_width_nm)
    inner = Rect(boxes[0].x0, boxes[0].y0, boxes[-1].x1, boxes[-1].y1)
    layout = Layout()
    tracks, devices, counters = {}, [], {}

    for row, box in zip(laid, boxes):
        names = MAGIC[row["device"]]
        plan, length_nm, width_nm = row["plan"], row["length_nm"], row["width_nm"]
        sd, pitch, strap = plan["sd_width_nm"], plan["pitch_nm"], plan["strap_width_nm"]
        y0 = box.y0 + row["bottom"]
        y1 = y0 + width_nm
        model = {"L": length_nm / 1000, "W": width_nm / 1000}

        # track rectangles, gate tracks down from the row and stripe tracks up from it
        places = {}
        low, high = y0 - GATE_GAP, y1 + STRIPE_GAP
        for (side, net), height in row["heights"].items():
            if side == "gate":
                rect = Rect(track_left, low - height, track_right, low)
                low -= height + TRACK_SPACE
            else:
                rect = Rect(track_left, high, track_right, high + height)
                high += height + TRACK_SPACE
            tracks.setdefault(net, []).append(rect)
            places[(side, net)] = rect

        # diffusion, gates and gate contacts
        layout.paint(names["diff"], Rect(0, y0, row["length"], y1))
        for index, (name, gate) in enumerate(zip(row["fingers"], row["gates"])):
            x0 = sd + index * pitch
            xc = x0 + length_nm // 10 * 5
            track = places[("gate", gate)]
            yc = (track.y0 + track.y1) // 2
            contact = centered(xc, yc, RULES["licon"].value, RULES["licon"].value)
            layout.paint("poly", Rect(x0, contact.y0 - RULES["poly_licon_end"].value, x0 + length_nm,
                                      y1 + RULES["poly_endcap"].value))
            if names.get("channel"):
                layout.paint(names["channel"], Rect(x0, y0, x0 + length_nm, y1))
            layout.paint("polycont", contact)
            layout.paint("locali", centered(xc, yc, *PAD_LI))
            layout.paint("viali", contact)
            layout.paint("metal1", centered(xc, yc, PAD_MET1, PAD_MET1))
            layout.paint("via1", centered(xc, yc, RULES["via1"].value, RULES["via1"].value))

            counters[name] = counters.get(name, 0) + 1
            if name == DUMMY:
                nets = (row["stripes"][index], gate, row["stripes"][index + 1], "B")
                devices.append(Device(f"XDUMMY{counters[name]}", nets, DEVICE_PREFIX + row["device"], model))
            else:
                role = roles[name]
                devices.append(Device(f"XM{name}{counters[name]}", (role.drain, role.gate, role.source, "B"),
                                      DEVICE_PREFIX + row["device"], model))

        # source and drain stripes with their straps up to their tracks
        for index, net in enumerate(row["stripes"]):
            xc = index * pitch + sd // 2
            track = places[("stripe", net)]
            for layer, key in ((names["diffc"], "licon_width_nm"), ("viali", "mcon_width_nm")):
                half = plan[key] // 2
                layout.paint(layer, Rect(xc - half, y0 + COLUMN_END, xc + half, y1 - COLUMN_END))
            half = plan["li_width_nm"] // 2
            layout.paint("locali", Rect(xc - half, y0 + LI_END, xc + half, y1 - LI_END))
            layout.paint("metal1", Rect(xc - strap // 2, y0 + STRAP_END, xc + strap // 2, track.y1))
            layout.paint("via1", via_area("via1", xc, track, strap,
                                          track.height - 2 * RULES["met1_via1_end"].value))

    # tracks and risers
    for net, rects in tracks.items():
        for rect in rects:
            layout.paint("metal2", rect)
        if net not in riser_x:
            continue
        x0, x1 = riser_x[net]
        layout.paint("metal3", Rect(x0, min(rect.y0 for rect in rects) - RISER_ENCLOSURE, x1,
                                    max(rect.y1 for rect in rects) + RISER_ENCLOSURE))
        for rect in rects:
            layout.paint("via2", via_area("via2", (x0 + x1) // 2, rect, x1 - x0 - 2 * RISER_ENCLOSURE, rect.height))

    # body ring with a tap bar between rows
    names = MAGIC[laid[0]["device"]]
    draw_tap_ring(layout, inner, ring_width_nm, kind, well=False)
    for lower, upper in zip(boxes, boxes[1:]):
        bar = Rect(inner.x0, lower.y1, inner.x1, upper.y0)
        contacts = bar_contacts(lower, upper)
        layout.paint(names["tap"], bar)
        layout.paint(names["tapc"], contacts)
        layout.paint("locali", bar)
        layout.paint("viali", contacts)
        layout.paint("metal1", bar)
    outer = inner.grown(ring_width_nm)
    if well:
        layout.paint(well, outer.grown(RULES["nwell_tap_enclosure"].value))

    for net in ordered(net for row in laid for net in row["stripes"] + row["gates"]):
        layout.label(net, "metal2", max(tracks[net], key=lambda rect: rect.y1))
    layout.label("B", "metal1", Rect(outer.x0, inner.y1, outer.x1, outer.y1))

    sizing = {"body_ring": body, "derating": limits.derating,
              "ring_outer_nm": [outer.x0, outer.y0, outer.x1, outer.y1],
              "rows": [{"device": row["device"], "w_um": row["width_nm"] / 1000, "l_um": row["length_nm"] / 1000,
                        "fingers": row["fingers"], "stripes": row["stripes"], "gates": row["gates"],
                        "stripe_plan": row["plan"]} for row in laid],
              "risers": {net: list(span) for net, span in riser_x.items()},
              "rings": [ring_entry("body", "ntap" if well else "ptap", "B", boxes, outer)]}
    return layout, devices, sizing


def via_area(via, xc, track, width, height):
    """The largest contact area of a via that fits width by height, centred at xc on a track."""
    across, high = columns_in(via, width), columns_in(via, height)
    if not across or not high:
        raise PrimitiveError("current_ma", f"no {via} fits {width} by {height} nm")
    return centered(xc, (track.y0 + track.y1) // 2, contact_width(via, across), contact_width(via, high))


def matched_record(pattern, roles, rows, centred):
    """What the pattern check compares with the layout: the devices' nets and the stated order of fingers."""
    return {"pattern": pattern, "centroid_devices": list(centred),
            "devices": {name: {"gate": role.gate, "drain": role.drain, "source": role.source}
                        for name, role in roles.items()},
            "rows": [row["fingers"] for row in rows]}
