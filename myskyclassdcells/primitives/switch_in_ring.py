from ..geometry import Layout, Rect, half_down, middle, snap_up
from ..limits import load_limits, stack_width_um
from ..tech import BODY_CURRENT_SHARE
from .base import Instance, PrimitiveError, check_number, grid_nm
from .bridge_switch import check_switch, draw_switch
from .ring import contact_strips, draw_tap_ring, fit_ring, given_width, ring_entry

RING_KINDS = {"nfet_g5v0d10v5": "ptap"}
MIN_BRIDGE = 1000


def switch_in_ring(name=None, device=None, w=None, l=None, fingers=None, current_ma=None,
                   clearance=1.0, ring_width=None, limits=None):
    """A bridge switch inside a guard ring that is tied to its body by a met1 bridge.

    Without ring_width the body ring, the guard ring and the bridge are drawn as wide as the body current needs.
    """
    size = check_switch(name, device, w, l, fingers, current_ma)
    short = size.device
    if short not in RING_KINDS:
        raise PrimitiveError("device", f"{short} has no guard ring that may be tied to its body")
    check_number("clearance", clearance, minimum=1.0)
    clearance_nm = grid_nm("clearance", clearance)
    ring_nm = given_width("ring_width", ring_width)
    limits = limits or load_limits()
    body_current = current_ma * BODY_CURRENT_SHARE

    switch, devices, sizing = draw_switch(size, body_current, ring_nm, limits)
    layout = Layout()
    layout.add(switch)
    inner = switch.bbox().grown(clearance_nm)
    guard_nm, guard = fit_ring(limits, body_current, lambda ring: contact_strips(inner, ring), ring_nm,
                               "ring_width")
    draw_tap_ring(layout, inner, guard_nm, RING_KINDS[short])

    # met1 bridge between the rings
    body_outer = Rect(*sizing["ring_outer_nm"])
    body_nm = sizing["body_ring"]["width_nm"]
    height = max(MIN_BRIDGE, snap_up(stack_width_um(limits, body_current, ["met1"]) * 1000, 20))
    ymid = middle(body_outer.y0, body_outer.y1, 10)
    bridge = Rect(inner.x0 - half_down(guard_nm), ymid - height // 2,
                  body_outer.x0 + half_down(body_nm), ymid + height // 2)
    layout.paint("metal1", bridge)

    sizing.update({"primitive": "switch_in_ring", "device": short, "w_um": w, "l_um": l,
                   "guard_ring": guard, "bridge_height_nm": height,
                   "guarded_box_nm": [inner.x0, inner.y0, inner.x1, inner.y1]})
    sizing["rings"].append(ring_entry("guard", RING_KINDS[short], "B", [inner], inner.grown(guard_nm)))
    return Instance(name, ["D", "G", "S", "B"], layout, devices, sizing)
