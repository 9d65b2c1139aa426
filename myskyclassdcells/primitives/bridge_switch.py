import math

from ..geometry import Layout, Rect, snap_up
from ..limits import cuts_needed, load_limits, stack_width_um
from ..tech import (BODY_CURRENT_SHARE, COLUMN_END, CUT_ARRAYS, DEVICE_PREFIX, LATCHUP_REACH, LI_END, MAGIC,
                    MAX_FINGERS, MODEL_LIMITS, ROW_END_CLEARANCE, RULES, STRAP_END, VIA_ENDS, columns_in,
                    contact_width, cut_count)
from .base import Device, Instance, PrimitiveError, check_device, check_name, check_number, grid_nm
from .channel_limit import check_channel
from .ring import contact_strips, draw_tap_ring, fit_ring, given_width, ring_entry

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
STACK = ["li1", "met1", "met2", "met3", "met4"]
RUN = ["met3", "met4"]
VIAS = ["licon", "mcon", "via1", "via2", "via3"]

# vertical plan below and above the diffusion, in nm
GATE_BAR_GAP = 300
GATE_BAR = RULES["licon"].value + 2 * RULES["poly_licon_enclosure"].value
POLY_TAP_CLEARANCE = 300
MIN_STRAP = 400
MIN_BUS = 1000

# body ring's inner edge below and above the diffusion
BODY_BELOW = GATE_BAR_GAP + GATE_BAR + POLY_TAP_CLEARANCE
BODY_ABOVE = RULES["poly_endcap"].value + POLY_TAP_CLEARANCE


def check_inputs(name, device, w, l, fingers, current_ma):
    check_name(name)
    short = check_device(device, DEVICES)
    bins = MODEL_LIMITS[short]
    check_number("w", w, minimum=bins["w"][0] / 1000, maximum=bins["w"][1] / 1000)
    check_number("l", l, minimum=bins["l"][0] / 1000, maximum=bins["l"][1] / 1000)
    check_number("fingers", fingers, minimum=1, maximum=MAX_FINGERS, integer=True)
    check_number("current_ma", current_ma, positive=True)
    width_nm, length_nm = grid_nm("w", w), grid_nm("l", l)
    check_channel(short, width_nm, length_nm, int(fingers), current_ma)
    return short, width_nm, length_nm, int(fingers)


def size_fingers(limits, width_nm, length_nm, fingers, current_ma):
    """Contact columns, strap width, source and drain width and row-end clearance of one stripe."""
    stripe_current = current_ma * (2 if fingers > 1 else 1) / fingers
    column = width_nm - 2 * COLUMN_END
    shortest = max(contact_width(via, 1) for via in VIAS)
    if column < shortest:
        raise PrimitiveError("w", f"{width_nm / 1000} um fingers are too short for the strap via columns, "
                                  f"at least {(shortest + 2 * COLUMN_END) / 1000} um")
    columns = {}
    for via in VIAS:
        per_column = cut_count(via, column)
        needed = cuts_needed(limits, via, stripe_current)
        count = max(1, math.ceil(needed / per_column))
        columns[via] = {"needed": needed, "columns": count, "drawn": count * per_column,
                        "width_nm": contact_width(via, count)}

    # beyond the diffusion only the met3 and met4 run to the bus carries the stripe current
    li_width = max(columns["licon"]["width_nm"], columns["mcon"]["width_nm"])
    strap = 1000 * max(stack_width_um(limits, stripe_current, STACK, {"li1": li_width / 1000}),
                       stack_width_um(limits, stripe_current, RUN))
    strap = max([snap_up(strap, 10), MIN_STRAP] +
                [snap_up(columns[via]["width_nm"] + 2 * end, 10) for via, end in VIA_ENDS.items()])
    sd_width = snap_up(max(li_width + 2 * RULES["licon_gate_space"].value,
                           strap + RULES["met3_wide_space"].value - length_nm), 10)

    # licon and mcon fill the stripe between the gates and under the strap: at 185 ohm (n) and 585 ohm (p) a
    # cut, the contacts and the diffusion between them and the gate set most of the layout's on-resistance
    between_gates = sd_width - 2 * RULES["licon_gate_space"].value
    room = {"licon": between_gates, "mcon": min(between_gates, strap - 2 * RULES["met1_mcon_end"].value)}
    for via, space in room.items():
        count = max(columns[via]["columns"], columns_in(via, space))
        columns[via].update({"columns": count, "drawn": count * cut_count(via, column),
                             "width_nm": contact_width(via, count)})
    li_width = max(columns["licon"]["width_nm"], columns["mcon"]["width_nm"])

    # at a long channel the strap is wider than the diffusion it sits on and reaches past the row end; the
    # taps may be wide metal, so the wide spacing is kept to them
    clearance = max(ROW_END_CLEARANCE, snap_up((strap - sd_width) / 2 + RULES["met1_wide_space"].value, 10))
    return {"stripe_current_ma": stripe_current, "strap_width_nm": strap, "li_width_nm": li_width,
            "sd_width_nm": sd_width, "pitch_nm": length_nm + sd_width, "tap_clearance_nm": clearance,
            "columns": columns}


def size_bus(limits, current_ma, length_nm):
    width_needed = stack_width_um(limits, current_ma, ["met3", "met4"]) * 1000
    height = max(snap_up(width_needed, 10), MIN_BUS)
    border, size, space = CUT_ARRAYS["via3"]
    across = cut_count("via3", length_nm - 2 * COLUMN_END)
    needed = cuts_needed(limits, "via3", current_ma)
    rows = math.ceil(needed / across)
    array_height = rows * (size + space) - space + 2 * border
    if array_height > height - 2 * COLUMN_END:
        height = snap_up(array_height + 2 * COLUMN_END, 10)
    return {"height_nm": height, "width_needed_nm": snap_up(width_needed, 1),
            "via3": {"needed": needed, "drawn": rows * across}, "via3_rows": rows, "via3_array_height_nm": array_height}


def met1_space(*widths):
    wide = max(widths) >= RULES["wide_metal"].value
    return RULES["met1_wide_space" if wide else "met1_space"].value


def latchup_reach(plan):
    return LATCHUP_REACH - plan["tap_clearance_nm"]


def fits_latchup(plan, width_nm, length_nm):
    """A one-finger group lies within the latch-up distance of the taps at its ends or above and below it."""
    vertical = width_nm + BODY_BELOW + BODY_ABOVE <= 2 * LATCHUP_REACH
    return vertical or length_nm + 2 * plan["sd_width_nm"] <= 2 * latchup_reach(plan)


def finger_groups(fingers, length_nm, plan):
    """Split the row so that no diffusion lies farther than the latch-up distance from a tap."""
    sd = plan["sd_width_nm"]
    per_group = max(1, (2 * latchup_reach(plan) - sd) // (length_nm + sd))
    count = math.ceil(fingers / per_group)
    return [fingers // count + (1 if index < fingers % count else 0) for index in range(count)]


def plan_fingers(limits, width_nm, length_nm, fingers, current_ma):
    """The stripe plan, or an error naming the finger count that the current needs."""
    plan = size_fingers(limits, width_nm, length_nm, fingers, current_ma)
    if fits_latchup(plan, width_nm, length_nm):
        return plan
    for more in range(fingers + 1, MAX_FINGERS + 1):
        if fits_latchup(size_fingers(limits, width_nm, length_nm, more, current_ma), width_nm, length_nm):
            noun = "finger" if fingers == 1 else "fingers"
            raise PrimitiveError("fingers", f"{current_ma} mA in {fingers} {noun} of {width_nm / 1000} um needs "
                                            f"contact columns wider than the latch-up distance to a tap allows, "
                                            f"at least {more} fingers are needed")
    raise PrimitiveError("w", f"{current_ma} mA needs more than {MAX_FINGERS} fingers of {width_nm / 1000} um")


def row_plan(groups, length_nm, plan, tap_width):
    """x origin of each finger group and x extent of each tap column between groups, and the row length."""
    sd, clearance = plan["sd_width_nm"], plan["tap_clearance_nm"]
    origins, taps, x = [], [], 0
    for number, count in enumerate(groups):
        if number:
            taps.append((x + clearance, x + clearance + tap_width))
            x += 2 * clearance + tap_width
        origins.append(x)
        x += count * length_nm + (count + 1) * sd
    return origins, taps, x


def draw_switch(short, width_nm, length_nm, fingers, current_ma, body_current_ma, ring_width_nm, limits):
    """Layout, devices and sizing of the switch; ring_width_nm of None sizes the body ring from its current."""
    names = MAGIC[short]
    kind = "nwell" if names["well"] else "ptap"
    plan = plan_fingers(limits, width_nm, length_nm, fingers, current_ma)
    sd, pitch, strap = plan["sd_width_nm"], plan["pitch_nm"], plan["strap_width_nm"]
    clearance = plan["tap_clearance_nm"]
    groups = finger_groups(fingers, length_nm, plan)
    bar_top = -GATE_BAR_GAP
    bar_bottom = bar_top - GATE_BAR
    margin = RULES["tap_licon_enclosure"].value
    enclosure = RULES["met1_mcon_end"].value
    contact_y = (bar_bottom + RULES["poly_licon_enclosure"].value, bar_top - RULES["poly_licon_enclosure"].value)
    gate_strap_top = contact_y[1] + enclosure

    # a tap column's met1 keeps the wide-metal space to the gate strap, and its contacts stay inside that met1
    def tap_contacts(x0, x1):
        bottom = max(0, gate_strap_top + met1_space(x1 - x0) + RULES["met1_mcon_end"].value)
        return Rect(x0 + margin, bottom, x1 - margin, width_nm)

    # body ring and tap columns
    def body_inner(row_length):
        return Rect(-clearance, -BODY_BELOW, row_length + clearance, width_nm + BODY_ABOVE)

    def body_strips(ring):
        _, taps, row_length = row_plan(groups, length_nm, plan, ring)
        return contact_strips(body_inner(row_length), ring) + [tap_contacts(x0, x1) for x0, x1 in taps]

    ring_width_nm, body = fit_ring(limits, body_current_ma, body_strips, ring_width_nm, "ring_width")
    origins, taps, row_length = row_plan(groups, length_nm, plan, ring_width_nm)
    inner = body_inner(row_length)
    layout = Layout()

    # diffusion, gates and gate bar of each group
    stripes, bars, rows = [], [], []
    for x, count in zip(origins, groups):
        row = count * length_nm + (count + 1) * sd
        rows.append(Rect(x, 0, x + row, width_nm))
        layout.paint(names["diff"], rows[-1])
        for finger in range(count):
            x0 = x + sd + finger * pitch
            layout.paint("poly", Rect(x0, bar_bottom, x0 + length_nm, width_nm + RULES["poly_endcap"].value))
        bar = Rect(x + sd, bar_bottom, x + sd + (count - 1) * pitch + length_nm, bar_top)
        layout.paint("poly", bar)
        bars.append(bar)
        stripes += [(x + index * pitch + sd // 2, "S" if index % 2 == 0 else "D") for index in range(count + 1)]

    # source and drain stripes
    column = (COLUMN_END, width_nm - COLUMN_END)
    half = {via: entry["width_nm"] // 2 for via, entry in plan["columns"].items()}
    li_half = plan["li_width_nm"] // 2
    for xc, _ in stripes:
        layout.paint(names["diffc"], Rect(xc - half["licon"], column[0], xc + half["licon"], column[1]))
        layout.paint("locali", Rect(xc - li_half, LI_END, xc + li_half, width_nm - LI_END))
        layout.paint("viali", Rect(xc - half["mcon"], column[0], xc + half["mcon"], column[1]))
        for metal in ("metal1", "metal2"):
            layout.paint(metal, Rect(xc - strap // 2, STRAP_END, xc + strap // 2, width_nm - STRAP_END))
        layout.paint("via1", Rect(xc - half["via1"], column[0], xc + half["via1"], column[1]))
        layout.paint("via2", Rect(xc - half["via2"], column[0], xc + half["via2"], column[1]))

    # gate strap
    for bar in bars:
        pc = Rect(bar.x0 + RULES["poly_licon_end"].value, contact_y[0], bar.x1 - RULES["poly_licon_end"].value,
                  contact_y[1])
        layout.paint("polycont", pc)
        layout.paint("locali", Rect(bar.x0, pc.y0, bar.x1, pc.y1))
        layout.paint("viali", pc)
    inset = RULES["poly_licon_end"].value - enclosure
    gate_strap = Rect(bars[0].x0 + inset, contact_y[0] - enclosure, bars[-1].x1 - inset, gate_strap_top)
    layout.paint("metal1", gate_strap)
    via_margin = (gate_strap.height - RULES["via1"].value) // 2
    layout.paint("via1", Rect(gate_strap.x0 + RULES["met1_via1_end"].value, gate_strap.y0 + via_margin,
                              gate_strap.x1 - RULES["met1_via1_end"].value, gate_strap.y1 - via_margin))
    layout.paint("metal2", gate_strap)

    # body tie ring and tap columns
    draw_tap_ring(layout, inner, ring_width_nm, kind, well=False)
    for x0, x1 in taps:
        layout.paint(names["tap"], Rect(x0, inner.y0, x1, inner.y1))
        contacts = tap_contacts(x0, x1)
        layout.paint(names["tapc"], contacts)
        layout.paint("locali", Rect(x0, gate_strap_top + RULES["li_space"].value, x1, inner.y1))
        layout.paint("viali", contacts)
        layout.paint("metal1", Rect(x0, gate_strap_top + met1_space(x1 - x0), x1, inner.y1))
    ring_outer = inner.grown(ring_width_nm)

    # source and drain buses
    bus_plan = size_bus(limits, current_ma, ring_outer.width)
    height = bus_plan["height_nm"]
    buses = {"S": Rect(ring_outer.x0, ring_outer.y0 - height, ring_outer.x1, ring_outer.y0),
             "D": Rect(ring_outer.x0, ring_outer.y1, ring_outer.x1, ring_outer.y1 + height)}
    for xc, terminal in stripes:
        if terminal == "S":
            rect = Rect(xc - strap // 2, buses["S"].y0, xc + strap // 2, width_nm - STRAP_END)
        else:
            rect = Rect(xc - strap // 2, STRAP_END, xc + strap // 2, buses["D"].y1)
        layout.paint("metal3", rect)
        layout.paint("metal4", rect)
        layout.paint("via3", Rect(xc - half["via3"], column[0], xc + half["via3"], column[1]))
    array_half = bus_plan["via3_array_height_nm"] // 2
    for bus in buses.values():
        layout.paint("metal3", bus)
        layout.paint("metal4", bus)
        ymid = (bus.y0 + bus.y1) // 2
        layout.paint("via3", Rect(bus.x0 + COLUMN_END, ymid - array_half, bus.x1 - COLUMN_END, ymid + array_half))

    if names["well"]:
        layout.paint(names["well"], ring_outer.grown(RULES["nwell_tap_enclosure"].value))

    layout.label("D", "metal4", buses["D"])
    layout.label("G", "metal2", gate_strap)
    layout.label("S", "metal4", buses["S"])
    layout.label("B", "metal1", Rect(ring_outer.x0, inner.y1, ring_outer.x1, ring_outer.y1))

    devices = []
    for finger in range(fingers):
        devices.append(Device(f"XM{finger + 1}", ("D", "G", "S", "B"), DEVICE_PREFIX + short,
                              {"L": length_nm / 1000, "W": width_nm / 1000}))

    sizing = {"fingers": plan, "bus": bus_plan, "body_ring": body, "derating": limits.derating,
              "design_current_ma": current_ma, "ring_outer_nm": [ring_outer.x0, ring_outer.y0,
                                                                 ring_outer.x1, ring_outer.y1],
              "body_inner_nm": [inner.x0, inner.y0, inner.x1, inner.y1], "finger_groups": groups,
              "tap_columns_nm": [list(tap) for tap in taps],
              "terminals_ma": {"D": current_ma, "G": 0, "S": current_ma, "B": body_current_ma},
              "rings": [ring_entry("body", "ntap" if names["well"] else "ptap", "B", rows, ring_outer)]}
    return layout, devices, sizing


def bridge_switch(name=None, device=None, w=None, l=None, fingers=None, current_ma=None,
                  body_current_ma=None, ring_width=None, limits=None):
    """One row of 5 V fingers with shared source and drain, body tie ring, gate strap and met3/met4 buses.

    body_current_ma defaults to BODY_CURRENT_SHARE of current_ma: the body diodes conduct the load current only during
    the dead time, at most 2 x 6 ns of a 2.84 us carrier period (0.4 %). Without ring_width the body ring is drawn
    as wide as the body current needs.
    """
    short, width_nm, length_nm, fingers = check_inputs(name, device, w, l, fingers, current_ma)
    if body_current_ma is None:
        body_current_ma = current_ma * BODY_CURRENT_SHARE
    check_number("body_current_ma", body_current_ma, positive=True)
    ring_nm = given_width("ring_width", ring_width)
    limits = limits or load_limits()
    layout, devices, sizing = draw_switch(short, width_nm, length_nm, fingers, current_ma, body_current_ma,
                                          ring_nm, limits)
    sizing.update({"primitive": "bridge_switch", "device": short, "w_um": w, "l_um": l})
    return Instance(name, ["D", "G", "S", "B"], layout, devices, sizing)
