from ..geometry import Layout, Rect, snap_up
from ..limits import cuts_needed, load_limits, stack_width_um
from ..tech import RULES, cut_count
from .base import Instance, check_name, check_number, require, PrimitiveError

KINDS = {
    "ptap": {"tap": "mvpsubdiff", "tapc": "mvpsubdiffcont", "well": None, "port": "VSS"},
    "nwell": {"tap": "mvnsubdiff", "tapc": "mvnsubdiffcont", "well": "nwell", "port": "VDD"},
}
MIN_WIDTH = RULES["licon"].value + 2 * RULES["tap_licon_enclosure"].value
CORNER_GAP = 200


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


def ring_sizing(limits, width, current_ma, strips):
    """Cut counts and stacked li1 and met1 width of a ring that carries current_ma."""
    need_width = stack_width_um(limits, current_ma, ["li1", "met1"]) * 1000
    licons = sum(cut_count("licon", max(rect.width, rect.height)) for rect in strips)
    mcons = sum(cut_count("mcon", max(rect.width, rect.height)) for rect in strips)
    return {
        "current_ma": current_ma,
        "width_nm": width,
        "width_needed_nm": round(need_width),
        "licon": {"needed": cuts_needed(limits, "licon", current_ma), "drawn": licons},
        "mcon": {"needed": cuts_needed(limits, "mcon", current_ma), "drawn": mcons},
    }


def sized_width(limits, current_ma, minimum_nm):
    """Ring width for current_ma on stacked li1 and met1, never below minimum_nm."""
    return max(minimum_nm, snap_up(stack_width_um(limits, current_ma, ["li1", "met1"]) * 1000, 10))


def check_cuts(sizing, parameter):
    for via in ("licon", "mcon"):
        if sizing[via]["needed"] > sizing[via]["drawn"]:
            raise PrimitiveError(parameter, f"{sizing['current_ma']} mA needs {sizing[via]['needed']} {via} "
                                            f"cuts, the ring holds {sizing[via]['drawn']}")


def guard_ring(name=None, kind=None, inner_width=None, inner_height=None, current_ma=None,
               width=MIN_WIDTH / 1000, limits=None):
    """A closed p-tap ring, or an n-tap ring in a closed n-well ring, around a box centred at 0, 0."""
    check_name(name)
    require("kind", kind)
    if kind not in KINDS:
        raise PrimitiveError("kind", f"unknown ring kind {kind!r}, expected one of {', '.join(KINDS)}")
    check_number("inner_width", inner_width, positive=True)
    check_number("inner_height", inner_height, positive=True)
    check_number("current_ma", current_ma, positive=True)
    check_number("width", width, minimum=MIN_WIDTH / 1000)
    limits = limits or load_limits()

    inner_w, inner_h = round(inner_width * 1000), round(inner_height * 1000)
    if inner_w % 10 or inner_h % 10 or inner_w < 2 * CORNER_GAP + 170 or inner_h < 2 * CORNER_GAP + 170:
        raise PrimitiveError("inner_width", "inner box must be at least 0.57 um and on a 10 nm step")
    inner = Rect(-inner_w // 2, -inner_h // 2, inner_w // 2, inner_h // 2)
    width_nm = round(width * 1000)
    if width_nm % 5:
        raise PrimitiveError("width", "off the 5 nm grid")

    layout = Layout()
    strips = draw_tap_ring(layout, inner, width_nm, kind)
    sizing = ring_sizing(limits, width_nm, current_ma, strips)
    if sizing["width_needed_nm"] > width_nm:
        raise PrimitiveError("width", f"{width} um cannot carry {current_ma} mA, "
                                      f"{sizing['width_needed_nm'] / 1000} um is needed")
    check_cuts(sizing, "current_ma")

    port = KINDS[kind]["port"]
    top = band(inner, width_nm)[1]
    layout.label(port, "metal1", top)
    return Instance(name, [port], layout, [], {
        "primitive": "guard_ring", "kind": kind, "guarded_box_nm": [inner.x0, inner.y0, inner.x1, inner.y1],
        "ring": sizing, "derating": limits.derating,
    })
