import math

from ..geometry import Layout, Rect, snap_up, to_nm
from ..limits import cuts_needed, load_limits, stack_width_um
from ..tech import CUT_ARRAYS, DEVICE_PREFIX, MAGIC, MODEL_LIMITS, RULES, cut_count
from .base import Device, Instance, PrimitiveError, check_device, check_name, check_number
from .ring import MIN_WIDTH, check_cuts, draw_tap_ring, ring_sizing, sized_width

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
STACK = ["li1", "met1", "met2", "met3", "met4"]
VIAS = ["licon", "mcon", "via1", "via2", "via3"]
MAX_FINGERS = 400

# vertical plan below and above the diffusion, in nm; contact columns stop COLUMN_END inside the diffusion
COLUMN_END = 100
LI_END = COLUMN_END - RULES["li_licon_end"].value
STRAP_END = COLUMN_END - RULES["met1_mcon_end"].value
GATE_BAR_GAP = 300
GATE_BAR = RULES["licon"].value + 2 * RULES["poly_licon_enclosure"].value
TAP_CLEARANCE = 500
POLY_TAP_CLEARANCE = 300
MIN_STRAP = 400
MIN_BUS = 1000
LATCHUP_MARGIN = 1000
BODY_CURRENT_SHARE = 0.01


def _contact_widths():
    return {"licon": RULES["licon"].value, "mcon": RULES["mcon"].value, "via1": RULES["via1"].value,
            "via2": RULES["via2"].value, "via3": RULES["via3"].value}


def check_inputs(name, device, w, l, fingers, current_ma):
    check_name(name)
    short = check_device(device, DEVICES)
    bins = MODEL_LIMITS[short]
    check_number("w", w, minimum=bins["w"][0] / 1000, maximum=bins["w"][1] / 1000)
    check_number("l", l, minimum=bins["l"][0] / 1000, maximum=bins["l"][1] / 1000)
    check_number("fingers", fingers, minimum=1, maximum=MAX_FINGERS, integer=True)
    check_number("current_ma", current_ma, positive=True)
    sizes = []
    for parameter, value in (("w", w), ("l", l)):
        try:
            sizes.append(to_nm(value))
        except ValueError as error:
            raise PrimitiveError(parameter, str(error)) from error
    return short, sizes[0], sizes[1], int(fingers)


def size_fingers(limits, width_nm, length_nm, fingers, current_ma):
    stripe_current = current_ma * (2 if fingers > 1 else 1) / fingers
    strap = stack_width_um(limits, stripe_current, STACK, {"li1": RULES["li_width"].value / 1000}) * 1000
    strap = max(snap_up(strap, 10), MIN_STRAP)
    sd_width = max(2 * RULES["licon_gate_space"].value + RULES["licon"].value,
                   strap + RULES["met3_wide_space"].value - length_nm)
    sd_width = snap_up(sd_width, 10)

    column = width_nm - 2 * COLUMN_END
    if column < max(_contact_widths().values()):
        raise PrimitiveError("w", f"{width_nm / 1000} um fingers are too short for the strap via columns, "
                                  f"at least {(max(_contact_widths().values()) + 2 * COLUMN_END) / 1000} um")
    columns = {}
    for via in VIAS:
        columns[via] = {"needed": cuts_needed(limits, via, stripe_current), "drawn": cut_count(via, column)}
        if columns[via]["needed"] > columns[via]["drawn"]:
            raise PrimitiveError("current_ma", f"{current_ma} mA over {fingers} fingers needs "
                                               f"{columns[via]['needed']} {via} cuts a stripe, "
                                               f"a {width_nm / 1000} um finger holds {columns[via]['drawn']}")
    return {"stripe_current_ma": stripe_current, "strap_width_nm": strap, "sd_width_nm": sd_width,
            "pitch_nm": length_nm + sd_width, "columns": columns}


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
    return {"height_nm": height, "width_needed_nm": round(width_needed),
            "via3": {"needed": needed, "drawn": rows * across}, "via3_rows": rows, "via3_array_height_nm": array_height}


def finger_groups(fingers, length_nm, sd_width):
    """Split the row so that no diffusion lies farther than the latch-up distance from a tap."""
    reach = RULES["latchup_tap_distance"].value - LATCHUP_MARGIN - TAP_CLEARANCE
    per_group = max(1, (2 * reach - sd_width) // (length_nm + sd_width))
    count = math.ceil(fingers / per_group)
    return [fingers // count + (1 if index < fingers % count else 0) for index in range(count)]


def draw_switch(short, width_nm, length_nm, fingers, current_ma, body_current_ma, ring_width_nm, limits):
    names = MAGIC[short]
    kind = "nwell" if names["well"] else "ptap"
    plan = size_fingers(limits, width_nm, length_nm, fingers, current_ma)
    sd, pitch, strap = plan["sd_width_nm"], plan["pitch_nm"], plan["strap_width_nm"]
    groups = finger_groups(fingers, length_nm, sd)
    ring_width_nm = sized_width(limits, body_current_ma, ring_width_nm)
    tap_width = ring_width_nm
    bar_top = -GATE_BAR_GAP
    bar_bottom = bar_top - GATE_BAR
    layout = Layout()

    # diffusion, gates and gate bar of each group
    stripes, bars, taps = [], [], []
    x = 0
    for number, count in enumerate(groups):
        if number:
            taps.append(Rect(x + TAP_CLEARANCE, 0, x + TAP_CLEARANCE + tap_width, width_nm))
            x += 2 * TAP_CLEARANCE + tap_width
        row = count * length_nm + (count + 1) * sd
        layout.paint(names["diff"], Rect(x, 0, x + row, width_nm))
        for finger in range(count):
            x0 = x + sd + finger * pitch
            layout.paint("poly", Rect(x0, bar_bottom, x0 + length_nm, width_nm + RULES["poly_endcap"].value))
        bar = Rect(x + sd, bar_bottom, x + sd + (count - 1) * pitch + length_nm, bar_top)
        layout.paint("poly", bar)
        bars.append(bar)
        stripes += [(x + index * pitch + sd // 2, "S" if index % 2 == 0 else "D") for index in range(count + 1)]
        x += row
    row_length = x

    # source and drain stripes, stacked li1 to met4
    column = (COLUMN_END, width_nm - COLUMN_END)
    half = {via: width // 2 for via, width in _contact_widths().items()}
    for xc, _ in stripes:
        layout.paint(names["diffc"], Rect(xc - half["licon"], column[0], xc + half["licon"], column[1]))
        layout.paint("locali", Rect(xc - half["licon"], LI_END, xc + half["licon"], width_nm - LI_END))
        layout.paint("viali", Rect(xc - half["mcon"], column[0], xc + half["mcon"], column[1]))
        for metal in ("metal1", "metal2"):
            layout.paint(metal, Rect(xc - strap // 2, STRAP_END, xc + strap // 2, width_nm - STRAP_END))
        layout.paint("via1", Rect(xc - half["via1"], column[0], xc + half["via1"], column[1]))
        layout.paint("via2", Rect(xc - half["via2"], column[0], xc + half["via2"], column[1]))

    # gate strap: poly contacts and li1 on each bar, met1 and met2 across the row
    for bar in bars:
        pc = Rect(bar.x0 + RULES["poly_licon_end"].value, bar_bottom + RULES["poly_licon_enclosure"].value,
                  bar.x1 - RULES["poly_licon_end"].value, bar_top - RULES["poly_licon_enclosure"].value)
        layout.paint("polycont", pc)
        layout.paint("locali", Rect(bar.x0, pc.y0, bar.x1, pc.y1))
        layout.paint("viali", pc)
    enclosure = RULES["met1_mcon_end"].value
    inset = RULES["poly_licon_end"].value - enclosure
    gate_strap = Rect(bars[0].x0 + inset, pc.y0 - enclosure, bars[-1].x1 - inset, pc.y1 + enclosure)
    layout.paint("metal1", gate_strap)
    margin = (gate_strap.height - RULES["via1"].value) // 2
    layout.paint("via1", Rect(gate_strap.x0 + RULES["met1_via1_end"].value, gate_strap.y0 + margin,
                              gate_strap.x1 - RULES["met1_via1_end"].value, gate_strap.y1 - margin))
    layout.paint("metal2", gate_strap)

    # body tie ring, with tap columns between groups that join its top side above the gate strap
    inner = Rect(-TAP_CLEARANCE, bar_bottom - POLY_TAP_CLEARANCE, row_length + TAP_CLEARANCE,
                 width_nm + RULES["poly_endcap"].value + POLY_TAP_CLEARANCE)
    strips = draw_tap_ring(layout, inner, ring_width_nm, kind, well=False)
    margin = RULES["tap_licon_enclosure"].value
    for tap in taps:
        layout.paint(names["tap"], Rect(tap.x0, inner.y0, tap.x1, inner.y1))
        contacts = Rect(tap.x0 + margin, tap.y0, tap.x1 - margin, tap.y1)
        layout.paint(names["tapc"], contacts)
        layout.paint("locali", Rect(tap.x0, gate_strap.y1 + RULES["li_space"].value, tap.x1, inner.y1))
        layout.paint("viali", contacts)
        layout.paint("metal1", Rect(tap.x0, gate_strap.y1 + RULES["met1_space"].value, tap.x1, inner.y1))
        strips.append(contacts)
    body = ring_sizing(limits, ring_width_nm, body_current_ma, strips)
    check_cuts(body, "body_current_ma")
    ring_outer = inner.grown(ring_width_nm)

    # source bus below, drain bus above, each on met3 and met4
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
    for bus in buses.values():
        layout.paint("metal3", bus)
        layout.paint("metal4", bus)
        ymid = (bus.y0 + bus.y1) // 2
        half = bus_plan["via3_array_height_nm"] // 2
        layout.paint("via3", Rect(bus.x0 + COLUMN_END, ymid - half, bus.x1 - COLUMN_END, ymid + half))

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
              "tap_columns_nm": [[tap.x0, tap.x1] for tap in taps]}
    return layout, devices, sizing


def bridge_switch(name=None, device=None, w=None, l=None, fingers=None, current_ma=None,
                  body_current_ma=None, ring_width=MIN_WIDTH / 1000, limits=None):
    """One row of 5 V fingers with shared source and drain, body tie ring, gate strap and met3/met4 buses.

    body_current_ma defaults to BODY_CURRENT_SHARE of current_ma: the body diodes conduct the load current only during
    the dead time, at most 2 x 6 ns of a 2.84 us carrier period (0.4 %).
    """
    short, width_nm, length_nm, fingers = check_inputs(name, device, w, l, fingers, current_ma)
    if body_current_ma is None:
        body_current_ma = current_ma * BODY_CURRENT_SHARE
    check_number("body_current_ma", body_current_ma, positive=True)
    check_number("ring_width", ring_width, minimum=MIN_WIDTH / 1000)
    limits = limits or load_limits()
    layout, devices, sizing = draw_switch(short, width_nm, length_nm, fingers, current_ma, body_current_ma,
                                          to_nm(ring_width), limits)
    sizing.update({"primitive": "bridge_switch", "device": short, "w_um": w, "l_um": l})
    return Instance(name, ["D", "G", "S", "B"], layout, devices, sizing)
