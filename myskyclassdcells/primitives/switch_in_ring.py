from ..geometry import Layout, Rect, to_nm
from ..limits import load_limits
from .base import Instance, PrimitiveError, check_number
from .bridge_switch import BODY_CURRENT_SHARE, check_inputs, draw_switch
from .ring import MIN_WIDTH, check_cuts, draw_tap_ring, ring_sizing, sized_width

RING_KINDS = {"nfet_g5v0d10v5": "ptap"}


def switch_in_ring(name=None, device=None, w=None, l=None, fingers=None, current_ma=None,
                   clearance=1.0, ring_width=MIN_WIDTH / 1000, limits=None):
    """A bridge switch inside a guard ring that is tied to its body by a met1 bridge."""
    short, width_nm, length_nm, fingers = check_inputs(name, device, w, l, fingers, current_ma)
    if short not in RING_KINDS:
        raise PrimitiveError("device", f"{short} has no guard ring that may be tied to its body")
    check_number("clearance", clearance, minimum=1.0)
    check_number("ring_width", ring_width, minimum=MIN_WIDTH / 1000)
    limits = limits or load_limits()
    ring_nm = to_nm(ring_width)
    body_current = current_ma * BODY_CURRENT_SHARE

    switch, devices, sizing = draw_switch(short, width_nm, length_nm, fingers, current_ma, body_current,
                                          ring_nm, limits)
    layout = Layout()
    layout.add(switch)
    inner = switch.bbox().grown(to_nm(clearance))
    ring_nm = sized_width(limits, body_current, ring_nm)
    strips = draw_tap_ring(layout, inner, ring_nm, RING_KINDS[short])
    guard = ring_sizing(limits, ring_nm, body_current, strips)
    check_cuts(guard, "current_ma")

    # met1 bridge from the body ring to the guard ring, so both are one net
    body_outer = Rect(*sizing["ring_outer_nm"])
    ymid = (body_outer.y0 + body_outer.y1) // 2 // 10 * 10
    layout.paint("metal1", Rect(inner.x0 - ring_nm // 2, ymid - 500, body_outer.x0 + ring_nm // 2, ymid + 500))

    sizing.update({"primitive": "switch_in_ring", "device": short, "w_um": w, "l_um": l,
                   "guard_ring": guard,
                   "guarded_box_nm": [inner.x0, inner.y0, inner.x1, inner.y1]})
    return Instance(name, ["D", "G", "S", "B"], layout, devices, sizing)
