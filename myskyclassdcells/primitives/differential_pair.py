from .arrangement import DUMMY, MAX_MULTIPLE, Role, arrange, balanced, drain_shares, expand
from .base import Instance, PrimitiveError, check_device, check_name, check_number, grid_nm
from .channel_limit import channel_limit_ma, check_channel
from .matched import MatchedRows, RingSize, check_size, draw_matched, matched_record, shared_inputs

DEVICES = ("nfet_g5v0d10v5", "nfet_05v0_nvt", "pfet_g5v0d10v5")
TAIL_DEVICES = {"nfet_g5v0d10v5": "nfet_g5v0d10v5", "nfet_05v0_nvt": "nfet_g5v0d10v5",
                "pfet_g5v0d10v5": "pfet_g5v0d10v5"}
PATTERNS = ("abba", "cross_quad")


def pair_rows(pattern, units, fingers, dummies):
    """Rows of fingers of a pair; an ABBA row has dummies in its middle, so that each side has as many fingers
    whose source it shares with a dummy as the other."""
    counts = {"A": units, "B": units}
    rows = [expand(row, fingers) for row in arrange(pattern, counts, 2 if pattern == "cross_quad" else 1)]
    if pattern == "abba":
        middle = len(rows[0]) // 2
        rows = [rows[0][:middle] + [DUMMY] * dummies + rows[0][middle:]]
    return rows


def least_units(pattern, fingers, dummies, roles, counts=range(2, 2 * MAX_MULTIPLE + 1, 2)):
    """The first unit count of counts at which both sides have the same drain diffusion, with its rows, or None
    and the rows of the last count tried."""
    for count in counts:
        fingered = pair_rows(pattern, count, fingers, dummies)
        if balanced(fingered, roles, dummies):
            return count, fingered
    return None, fingered


def differential_pair(name=None, device=None, w=None, l=None, fingers=None, current_ma=None, pattern=None,
                      units=None, tail_fingers=None, tail_w=None, tail_l=None, dummies=1, body_current_ma=None,
                      ring_width=None, limits=None):
    """Differential pair with a common source, ABBA in one row or cross-quad in two, and an optional tail row.

    Each device has units units of fingers fingers; without units the least even count is taken at which both
    sides have the same drain diffusion (2, or 4 where an odd number of fingers would end the row on a drain).
    current_ma is the tail current, which either side may carry whole. With tail_fingers a tail device
    (nfet_g5v0d10v5 under an n-channel pair, pfet_g5v0d10v5 under a p-channel one) is drawn in its own row below
    the pair, of tail_w and tail_l (w and l if not given).
    """
    check_name(name)
    short = check_device(device, DEVICES)
    check_size(short, w, l)
    check_number("fingers", fingers, minimum=1, integer=True)
    check_number("current_ma", current_ma, positive=True)
    if pattern not in PATTERNS:
        raise PrimitiveError("pattern", f"unknown pattern {pattern!r}, expected one of {', '.join(PATTERNS)}")
    if units is not None:
        check_number("units", units, minimum=2, maximum=2 * MAX_MULTIPLE, integer=True)
        if units % 2:
            raise PrimitiveError("units", f"{pattern} needs an even number of units a device, got {units}")
    dummies, body_current_ma, ring_nm, width_nm, length_nm, limits = shared_inputs(
        w, l, dummies, body_current_ma, current_ma, ring_width, limits)

    roles = {"A": Role("A", "GA", "DA", "S", current_ma), "B": Role("B", "GB", "DB", "S", current_ma)}
    count, fingered = least_units(pattern, int(fingers), dummies, roles,
                                  [int(units)] if units is not None else range(2, 2 * MAX_MULTIPLE + 1, 2))
    if count is None:
        shares = drain_shares(fingered, roles, dummies)
        raise PrimitiveError("fingers", f"{pattern} with {fingers} finger{'s' * (fingers != 1)} a unit and "
                                        f"{units} units ends its rows on a drain of A, which gives A "
                                        f"{float(shares['A']):g} drain stripes a finger against B's "
                                        f"{float(shares['B']):g}; use an even number of fingers, or units a "
                                        f"multiple of 4")
    given, units = units, count
    rows = [{"device": short, "width_nm": width_nm, "length_nm": length_nm, "fingers": row} for row in fingered]
    currents = {"DA": current_ma, "DB": current_ma, "S": current_ma, "GA": 0, "GB": 0}
    ports = ["DA", "DB", "GA", "GB", "S"]
    tail = None
    if tail_fingers is not None:
        tail = TAIL_DEVICES[short]
        check_number("tail_fingers", tail_fingers, minimum=1, integer=True)
        names = ("w" if tail_w is None else "tail_w", "l" if tail_l is None else "tail_l")
        tail_w = w if tail_w is None else tail_w
        tail_l = l if tail_l is None else tail_l
        check_size(tail, tail_w, tail_l, names)
        roles["T"] = Role("T", "GT", "S", "ST", current_ma)
        rows.insert(0, {"device": tail, "width_nm": grid_nm(names[0], tail_w), "length_nm": grid_nm(names[1], tail_l),
                        "fingers": ["T"] * int(tail_fingers), "width_parameter": names[0]})
        currents.update({"GT": 0, "ST": current_ma})
        ports += ["GT", "ST"]

    # without given units the unit count follows the finger count (4 for odd ABBA fingers, else 2), so a finger
    # count is offered only if it carries the current at its own unit count
    def carries(more):
        count = least_units(pattern, more, dummies, roles)[0] or 0
        return count * more * channel_limit_ma(short, width_nm, length_nm) >= current_ma

    check_channel(short, width_nm, length_nm, int(fingers), current_ma, per_step=int(units),
                  builds=carries if given is None else
                  lambda more: balanced(pair_rows(pattern, units, more, dummies), roles, dummies))
    if tail:
        check_channel(tail, rows[0]["width_nm"], rows[0]["length_nm"], int(tail_fingers), current_ma,
                      parameter="tail_fingers")
    partners = {"GA": "GB", "GB": "GA", "DA": "DB", "DB": "DA"}
    layout, devices, sizing = draw_matched(MatchedRows(rows, roles, dummies, currents, partners),
                                           RingSize(body_current_ma, ring_nm), limits)
    sizing.update({"primitive": "differential_pair", "device": short, "w_um": w, "l_um": l,
                   "fingers": int(fingers), "units": int(units), "pattern": pattern, "tail_device": tail,
                   "design_current_ma": current_ma, "terminals_ma": dict(currents, B=body_current_ma),
                   "matched": matched_record(pattern, roles, sizing["rows"], ["A", "B"], True, int(fingers))})
    return Instance(name, ports + ["B"], layout, devices, sizing)
