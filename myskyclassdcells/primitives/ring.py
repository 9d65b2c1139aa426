from ..geometry import Layout, Rect, snap_up
from ..limits import cuts_needed, load_limits, stack_width_um
from ..tech import CORNER_GAP, MIN_TAP_WIDTH, RULES, cuts_in
from .base import Instance, check_name, check_number, grid_nm, require, PrimitiveError

KINDS = {
    "ptap": {"tap": "mvpsubdiff", "tapc": "mvpsubdiffcont", "well": None, "port": "VSS"},
    "nwell": {"tap": "mvnsubdiff", "tapc": "mvnsubdiffcont", "well": "nwell", "port": "VDD"},
}

# an n-well ring's hole is the inner box less the well's enclosure of the tap, and must meet the well spacing
MIN_INNER = {"ptap": 2 * CORNER_GAP + RULES["licon"].value,
             "nwell": 2 * RULES["nwell_tap_enclosure"].value + RULES["mv_nwell_space"].value}
WIDTH_STEP = 10


def band(inner, width):
    """Four rectangles of a closed ring of the given width around inner."""
    outer = inner.grown(width)
    return [
        Rect(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


def contact_strips(inner, width):
    margin = RULES["tap_licon_enclosure"].value
    outer = inner.grown(width)
    return [
        Rect(inner.x0, outer.y0 + margin, inner.x1, inner.y0 - margin),
        Rect(inner.x0, inner.y1 + margin, inner.x1, outer.y1 - margin),
        Rect(outer.x0 + margin, inner.y0 + CORNER_GAP, inner.x0 - margin, inner.y1 - CORNER_GAP),
        Rect(inner.x1 + margin, inner.y0 + CORNER_GAP, outer.x1 - margin, inner.y1 - CORNER_GAP),
    ]


def draw_tap_ring(layout, inner, width, kind, well=True):
    names = KINDS[kind]
    if well and names["well"]:
        for rect in band(inner.grown(-RULES["nwell_tap_enclosure"].value),
                         width + 2 * RULES["nwell_tap_enclosure"].value):
            layout.paint(names["well"], rect)
    for rect in band(inner, width):
        layout.paint(names["tap"], rect)
    strips = contact_strips(inner, width)
    for rect in strips:
        layout.paint(names["tapc"], rect)
    for rect in band(inner, width):
        layout.paint("locali", rect)
    for rect in strips:
        layout.paint("viali", rect)
    for rect in band(inner, width):
        layout.paint("metal1", rect)
    return strips


def width_needed(limits, current_ma):
    """Stacked li1 and met1 width that carries current_ma, in whole nm."""
    return snap_up(stack_width_um(limits, current_ma, ["li1", "met1"]) * 1000, 1)


def ring_sizing(limits, width, current_ma, strips):
    """Cut counts and stacked li1 and met1 width of a ring that carries current_ma."""
    return {
        "current_ma": current_ma,
        "width_nm": width,
        "width_needed_nm": width_needed(limits, current_ma),
        "licon": {"needed": cuts_needed(limits, "licon", current_ma),
                  "drawn": sum(cuts_in("licon", rect) for rect in strips)},
        "mcon": {"needed": cuts_needed(limits, "mcon", current_ma),
                 "drawn": sum(cuts_in("mcon", rect) for rect in strips)},
    }


def shortfall(sizing):
    """What a ring's width or cuts lack for its current, or None."""
    if sizing["width_needed_nm"] > sizing["width_nm"]:
        return (f"{sizing['width_nm'] / 1000} um cannot carry {sizing['current_ma']} mA, "
                f"{sizing['width_needed_nm'] / 1000} um is needed")
    for via in ("licon", "mcon"):
        if sizing[via]["needed"] > sizing[via]["drawn"]:
            return (f"{sizing['current_ma']} mA needs {sizing[via]['needed']} {via} cuts, "
                    f"the ring holds {sizing[via]['drawn']}")
    return None


def check_ring(sizing, parameter):
    problem = shortfall(sizing)
    if problem:
        raise PrimitiveError(parameter, problem)


def fit_ring(limits, current_ma, strips_of, width_nm=None, parameter="width"):
    """Width and sizing of a ring that carries current_ma.

    strips_of(width) gives the ring's contact strips at that width. Without width_nm the narrowest ring
    that carries the current in its wires and cuts is taken; a given width_nm that cannot carry it raises.
    """
    if width_nm is not None:
        sizing = ring_sizing(limits, width_nm, current_ma, strips_of(width_nm))
        check_ring(sizing, parameter)
        return width_nm, sizing
    width = max(MIN_TAP_WIDTH, snap_up(width_needed(limits, current_ma), WIDTH_STEP))
    while True:
        sizing = ring_sizing(limits, width, current_ma, strips_of(width))
        if shortfall(sizing) is None:
            return width, sizing
        width += WIDTH_STEP


def given_width(parameter, value):
    """A ring width given by the caller, in nm, or None where the ring is to be sized from its current."""
    if value is None:
        return None
    check_number(parameter, value, minimum=MIN_TAP_WIDTH / 1000)
    return grid_nm(parameter, value)


def ring_entry(name, kind, port, boxes, outer):
    """What the ring rule checks: the ring's kind and port, the boxes that its holes must hold, and its outer edge."""
    return {"name": name, "kind": kind, "port": port,
            "boxes_nm": [[box.x0, box.y0, box.x1, box.y1] for box in boxes],
            "outer_nm": [outer.x0, outer.y0, outer.x1, outer.y1]}


def guarded_box(inner, kind):
    """The box that a ring guards: its inner edge, or for an n-well ring the hole of its well."""
    return inner.grown(-RULES["nwell_tap_enclosure"].value) if KINDS[kind]["well"] else inner


def guard_ring(name=None, kind=None, inner_width=None, inner_height=None, current_ma=None, width=None,
               limits=None):
    """A closed p-tap ring, or an n-tap ring in a closed n-well ring, around a box centred at 0, 0.

    Without width the ring is drawn as wide as its current needs.
    """
    check_name(name)
    require("kind", kind)
    if kind not in KINDS:
        raise PrimitiveError("kind", f"unknown ring kind {kind!r}, expected one of {', '.join(KINDS)}")
    check_number("inner_width", inner_width, positive=True)
    check_number("inner_height", inner_height, positive=True)
    check_number("current_ma", current_ma, positive=True)
    width_nm = given_width("width", width)
    limits = limits or load_limits()

    sides = []
    for parameter, value in (("inner_width", inner_width), ("inner_height", inner_height)):
        nm = grid_nm(parameter, value)
        if nm % 10 or nm < MIN_INNER[kind]:
            raise PrimitiveError(parameter, f"{value} um: the inner box of a {kind} ring must be at least "
                                            f"{MIN_INNER[kind] / 1000} um and on a 10 nm step")
        sides.append(nm)
    inner = Rect(-sides[0] // 2, -sides[1] // 2, sides[0] // 2, sides[1] // 2)
    width_nm, sizing = fit_ring(limits, current_ma, lambda ring: contact_strips(inner, ring), width_nm)

    layout = Layout()
    draw_tap_ring(layout, inner, width_nm, kind)
    port = KINDS[kind]["port"]
    top = band(inner, width_nm)[1]
    layout.label(port, "metal1", top)
    box = guarded_box(inner, kind)
    return Instance(name, [port], layout, [], {
        "primitive": "guard_ring", "kind": kind, "guarded_box_nm": [box.x0, box.y0, box.x1, box.y1],
        "ring": sizing, "derating": limits.derating, "terminals_ma": {port: current_ma},
        "rings": [ring_entry("guard", kind, port, [box], inner.grown(width_nm))],
    })
