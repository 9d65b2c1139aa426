from ..channel import check_channel
from .arrangement import MAX_MULTIPLE, Role, arrange, expand
from .base import Instance, PrimitiveError, check_device, check_name, check_number, grid_nm
from .matched import check_size, draw_matched, matched_record, shared_inputs

DEVICES = ("nfet_g5v0d10v5", "nfet_05v0_nvt", "pfet_g5v0d10v5")
TAIL_DEVICES = {"nfet_g5v0d10v5": "nfet_g5v0d10v5", "nfet_05v0_nvt": "nfet_g5v0d10v5",
                "pfet_g5v0d10v5": "pfet_g5v0d10v5"}
PATTERNS = ("abba", "cross_quad")


def differential_pair(name=None, device=None, w=None, l=None, fingers=None, current_ma=None, pattern=None,
                      units=2, tail_fingers=None, tail_w=None, tail_l=None, dummies=1, body_current_ma=None,
                      ring_width=None, limits=None):
    """Differential pair with a common source, ABBA in one row or cross-quad in two, and an optional tail row.

    Each device has units units of fingers fingers. current_ma is the tail current, which either side may carry
    whole. With tail_fingers a tail device (nfet_g5v0d10v5 under an n-channel pair, pfet_g5v0d10v5 under a
    p-channel one) is drawn in its own row below the pair, of tail_w and tail_l (w and l if not given).
    """
    check_name(name)
    short = check_device(device, DEVICES)
    check_size(short, w, l)
    check_number("fingers", fingers, minimum=1, integer=True)
    check_number("current_ma", current_ma, positive=True)
    if pattern not in PATTERNS:
        raise PrimitiveError("pattern", f"unknown pattern {pattern!r}, expected one of {', '.join(PATTERNS)}")
    check_number("units", units, minimum=2, maximum=2 * MAX_MULTIPLE, integer=True)
    if units % 2:
        raise PrimitiveError("units", f"{pattern} needs an even number of units a device, got {units}")
    dummies, body_current_ma, ring_nm, width_nm, length_nm, limits = shared_inputs(
        w, l, dummies, body_current_ma, current_ma, ring_width, limits)

    roles = {"A": Role("A", "GA", "DA", "S", current_ma), "B": Role("B", "GB", "DB", "S", current_ma)}
    rows = [{"device": short, "width_nm": width_nm, "length_nm": length_nm, "fingers": expand(row, int(fingers))}
            for row in arrange(pattern, {"A": int(units), "B": int(units)}, 2 if pattern == "cross_quad" else 1)]
    currents = {"DA": current_ma, "DB": current_ma, "S": current_ma, "GA": 0, "GB": 0}
    ports = ["DA", "DB", "GA", "GB", "S"]
    tail = None
    if tail_fingers is not None:
        tail = TAIL_DEVICES[short]
        check_number("tail_fingers", tail_fingers, minimum=1, integer=True)
        tail_w = w if tail_w is None else tail_w
        tail_l = l if tail_l is None else tail_l
        check_size(tail, tail_w, tail_l)
        roles["T"] = Role("T", "GT", "S", "ST", current_ma)
        rows.insert(0, {"device": tail, "width_nm": grid_nm("tail_w", tail_w), "length_nm": grid_nm("tail_l", tail_l),
                        "fingers": ["T"] * int(tail_fingers)})
        currents.update({"GT": 0, "ST": current_ma})
        ports += ["GT", "ST"]

    check_channel(short, width_nm, length_nm, int(fingers), current_ma, per_step=int(units))
    if tail:
        check_channel(tail, rows[0]["width_nm"], rows[0]["length_nm"], int(tail_fingers), current_ma,
                      parameter="tail_fingers")
    layout, devices, sizing = draw_matched(rows, roles, dummies, currents, body_current_ma, ring_nm, limits)
    sizing.update({"primitive": "differential_pair", "device": short, "w_um": w, "l_um": l,
                   "fingers": int(fingers), "units": int(units), "pattern": pattern, "tail_device": tail,
                   "design_current_ma": current_ma, "terminals_ma": dict(currents, B=body_current_ma),
                   "matched": matched_record(pattern, roles, sizing["rows"], ["A", "B"])})
    return Instance(name, ports + ["B"], layout, devices, sizing)
