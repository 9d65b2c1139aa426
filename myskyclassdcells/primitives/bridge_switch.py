import math
from dataclasses import dataclass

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

# gate bar and gate strap, below the diffusion
BAR_TOP = -GATE_BAR_GAP
BAR_BOTTOM = BAR_TOP - GATE_BAR
BAR_CONTACT = (BAR_BOTTOM + RULES["poly_licon_enclosure"].value, BAR_TOP - RULES["poly_licon_enclosure"].value)
GATE_STRAP_TOP = BAR_CONTACT[1] + RULES["met1_mcon_end"].value


@dataclass(frozen=True)
class SwitchSize:
    """The kit's short name, finger width and length in nm, finger count and design current of a switch."""
    device: str
    width_nm: int
    length_nm: int
    fingers: int
    current_ma: float


def check_switch(name, device, w, l, fingers, current_ma):
    check_name(name)
    short = check_device(device, DEVICES)
    bins = MODEL_LIMITS[short]
    check_number("w", w, minimum=bins["w"][0] / 1000, maximum=bins["w"][1] / 1000)
    check_number("l", l, minimum=bins["l"][0] / 1000, maximum=bins["l"][1] / 1000)
    check_number("fingers", fingers, minimum=1, maximum=MAX_FINGERS, integer=True)
    check_number("current_ma", current_ma, positive=True)
    width_nm, length_nm = grid_nm("w", w), grid_nm("l", l)
    check_channel(short, width_nm, length_nm, int(fingers), current_ma)
    return SwitchSize(short, width_nm, length_nm, int(fingers), current_ma)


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


def tap_contacts(x0, x1, width_nm):
    """Contacts of a tap column, inside its met1, which keeps the wide-metal space to the gate strap."""
    margin = RULES["tap_licon_enclosure"].value
    bottom = max(0, GATE_STRAP_TOP + met1_space(x1 - x0) + RULES["met1_mcon_end"].value)
    return Rect(x0 + margin, bottom, x1 - margin, width_nm)


def plan_switch(size, body_current_ma, ring_width_nm, limits):
    """Stripe plan, finger groups, body ring and tap columns, diffusions, gate bars, stripes, gate strap and
    buses of the switch, in nm."""
    width_nm, length_nm = size.width_nm, size.length_nm
    plan = plan_fingers(limits, width_nm, length_nm, size.fingers, size.current_ma)
    sd, pitch, clearance = plan["sd_width_nm"], plan["pitch_nm"], plan["tap_clearance_nm"]
    groups = finger_groups(size.fingers, length_nm, plan)

    def body_inner(row_length):
        return Rect(-clearance, -BODY_BELOW, row_length + clearance, width_nm + BODY_ABOVE)

    def body_strips(ring):
        _, taps, row_length = row_plan(groups, length_nm, plan, ring)
        return contact_strips(body_inner(row_length), ring) + [tap_contacts(x0, x1, width_nm) for x0, x1 in taps]

    ring_width_nm, body = fit_ring(limits, body_current_ma, body_strips, ring_width_nm, "ring_width")
    origins, taps, row_length = row_plan(groups, length_nm, plan, ring_width_nm)
    inner = body_inner(row_length)
    outer = inner.grown(ring_width_nm)
    diffusions, bars, stripes = [], [], []
    for x, count in zip(origins, groups):
        diffusions.append(Rect(x, 0, x + count * length_nm + (count + 1) * sd, width_nm))
        bars.append(Rect(x + sd, BAR_BOTTOM, x + sd + (count - 1) * pitch + length_nm, BAR_TOP))
        stripes += [(x + index * pitch + sd // 2, "S" if index % 2 == 0 else "D") for index in range(count + 1)]
    inset = RULES["poly_licon_end"].value - RULES["met1_mcon_end"].value
    gate_strap = Rect(bars[0].x0 + inset, BAR_CONTACT[0] - RULES["met1_mcon_end"].value, bars[-1].x1 - inset,
                      GATE_STRAP_TOP)
    bus = size_bus(limits, size.current_ma, outer.width)
    buses = {"S": Rect(outer.x0, outer.y0 - bus["height_nm"], outer.x1, outer.y0),
             "D": Rect(outer.x0, outer.y1, outer.x1, outer.y1 + bus["height_nm"])}
    return {"fingers": plan, "groups": groups, "origins": origins, "taps": taps, "ring_width_nm": ring_width_nm,
            "body_ring": body, "inner": inner, "outer": outer, "diffusions": diffusions, "bars": bars,
            "stripes": stripes, "gate_strap": gate_strap, "bus": bus, "buses": buses}


def draw_gates(layout, names, size, plan):
    """Diffusion, gate fingers and poly gate bar of each finger group."""
    sd, pitch = plan["fingers"]["sd_width_nm"], plan["fingers"]["pitch_nm"]
    for diffusion, bar, count in zip(plan["diffusions"], plan["bars"], plan["groups"]):
        layout.paint(names["diff"], diffusion)
        for finger in range(count):
            x0 = diffusion.x0 + sd + finger * pitch
            layout.paint("poly", Rect(x0, BAR_BOTTOM, x0 + size.length_nm,
                                      size.width_nm + RULES["poly_endcap"].value))
        layout.paint("poly", bar)


def stripe_column(plan, via, xc, width_nm):
    half = plan["fingers"]["columns"][via]["width_nm"] // 2
    return Rect(xc - half, COLUMN_END, xc + half, width_nm - COLUMN_END)


def draw_stripes(layout, names, size, plan):
    """Contacts, li1 and met1 and met2 straps of every source and drain stripe."""
    width_nm, strap = size.width_nm, plan["fingers"]["strap_width_nm"]
    li_half = plan["fingers"]["li_width_nm"] // 2
    for xc, _ in plan["stripes"]:
        layout.paint(names["diffc"], stripe_column(plan, "licon", xc, width_nm))
        layout.paint("locali", Rect(xc - li_half, LI_END, xc + li_half, width_nm - LI_END))
        layout.paint("viali", stripe_column(plan, "mcon", xc, width_nm))
        for metal in ("metal1", "metal2"):
            layout.paint(metal, Rect(xc - strap // 2, STRAP_END, xc + strap // 2, width_nm - STRAP_END))
        layout.paint("via1", stripe_column(plan, "via1", xc, width_nm))
        layout.paint("via2", stripe_column(plan, "via2", xc, width_nm))


def draw_gate_strap(layout, plan):
    """Poly contacts along every gate bar and the met1 and met2 gate strap over them."""
    for bar in plan["bars"]:
        pc = Rect(bar.x0 + RULES["poly_licon_end"].value, BAR_CONTACT[0], bar.x1 - RULES["poly_licon_end"].value,
                  BAR_CONTACT[1])
        layout.paint("polycont", pc)
        layout.paint("locali", Rect(bar.x0, pc.y0, bar.x1, pc.y1))
        layout.paint("viali", pc)
    gate_strap = plan["gate_strap"]
    layout.paint("metal1", gate_strap)
    via_margin = (gate_strap.height - RULES["via1"].value) // 2
    layout.paint("via1", Rect(gate_strap.x0 + RULES["met1_via1_end"].value, gate_strap.y0 + via_margin,
                              gate_strap.x1 - RULES["met1_via1_end"].value, gate_strap.y1 - via_margin))
    layout.paint("metal2", gate_strap)


def draw_body(layout, names, size, plan):
    """The body tie ring and its tap columns between finger groups."""
    inner = plan["inner"]
    draw_tap_ring(layout, inner, plan["ring_width_nm"], "nwell" if names["well"] else "ptap", well=False)
    for x0, x1 in plan["taps"]:
        layout.paint(names["tap"], Rect(x0, inner.y0, x1, inner.y1))
        contacts = tap_contacts(x0, x1, size.width_nm)
        layout.paint(names["tapc"], contacts)
        layout.paint("locali", Rect(x0, GATE_STRAP_TOP + RULES["li_space"].value, x1, inner.y1))
        layout.paint("viali", contacts)
        layout.paint("metal1", Rect(x0, GATE_STRAP_TOP + met1_space(x1 - x0), x1, inner.y1))


def draw_buses(layout, size, plan):
    """Each stripe's met3 and met4 run out to its bus, source below and drain above, and the buses."""
    strap, buses = plan["fingers"]["strap_width_nm"], plan["buses"]
    for xc, terminal in plan["stripes"]:
        if terminal == "S":
            rect = Rect(xc - strap // 2, buses["S"].y0, xc + strap // 2, size.width_nm - STRAP_END)
        else:
            rect = Rect(xc - strap // 2, STRAP_END, xc + strap // 2, buses["D"].y1)
        layout.paint("metal3", rect)
        layout.paint("metal4", rect)
        layout.paint("via3", stripe_column(plan, "via3", xc, size.width_nm))
    array_half = plan["bus"]["via3_array_height_nm"] // 2
    for bus in buses.values():
        layout.paint("metal3", bus)
        layout.paint("metal4", bus)
        ymid = (bus.y0 + bus.y1) // 2
        layout.paint("via3", Rect(bus.x0 + COLUMN_END, ymid - array_half, bus.x1 - COLUMN_END, ymid + array_half))


def draw_switch(size, body_current_ma, ring_width_nm, limits):
    """Layout, devices and sizing of the switch; ring_width_nm of None sizes the body ring from its current."""
    names = MAGIC[size.device]
    plan = plan_switch(size, body_current_ma, ring_width_nm, limits)
    layout = Layout()
    draw_gates(layout, names, size, plan)
    draw_stripes(layout, names, size, plan)
    draw_gate_strap(layout, plan)
    draw_body(layout, names, size, plan)
    draw_buses(layout, size, plan)
    inner, outer = plan["inner"], plan["outer"]
    if names["well"]:
        layout.paint(names["well"], outer.grown(RULES["nwell_tap_enclosure"].value))

    layout.label("D", "metal4", plan["buses"]["D"])
    layout.label("G", "metal2", plan["gate_strap"])
    layout.label("S", "metal4", plan["buses"]["S"])
    layout.label("B", "metal1", Rect(outer.x0, inner.y1, outer.x1, outer.y1))

    model = {"L": size.length_nm / 1000, "W": size.width_nm / 1000}
    devices = [Device(f"XM{finger + 1}", ("D", "G", "S", "B"), DEVICE_PREFIX + size.device, model)
               for finger in range(size.fingers)]
    current_ma = size.current_ma
    sizing = {"fingers": plan["fingers"], "bus": plan["bus"], "body_ring": plan["body_ring"],
              "derating": limits.derating, "design_current_ma": current_ma,
              "ring_outer_nm": [outer.x0, outer.y0, outer.x1, outer.y1],
              "body_inner_nm": [inner.x0, inner.y0, inner.x1, inner.y1], "finger_groups": plan["groups"],
              "tap_columns_nm": [list(tap) for tap in plan["taps"]],
              "terminals_ma": {"D": current_ma, "G": 0, "S": current_ma, "B": body_current_ma},
              "rings": [ring_entry("body", "ntap" if names["well"] else "ptap", "B", plan["diffusions"], outer)]}
    return layout, devices, sizing


def bridge_switch(name=None, device=None, w=None, l=None, fingers=None, current_ma=None,
                  body_current_ma=None, ring_width=None, limits=None):
    """One row of 5 V fingers with shared source and drain, body tie ring, gate strap and met3/met4 buses.

    body_current_ma defaults to BODY_CURRENT_SHARE of current_ma: the body diodes conduct the load current only during
    the dead time, at most 2 x 6 ns of a 2.84 us carrier period (0.4 %). Without ring_width the body ring is drawn
    as wide as the body current needs.
    """
    size = check_switch(name, device, w, l, fingers, current_ma)
    if body_current_ma is None:
        body_current_ma = current_ma * BODY_CURRENT_SHARE
    check_number("body_current_ma", body_current_ma, positive=True)
    ring_nm = given_width("ring_width", ring_width)
    limits = limits or load_limits()
    layout, devices, sizing = draw_switch(size, body_current_ma, ring_nm, limits)
    sizing.update({"primitive": "bridge_switch", "device": size.device, "w_um": w, "l_um": l})
    return Instance(name, ["D", "G", "S", "B"], layout, devices, sizing)
