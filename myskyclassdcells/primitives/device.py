from .arrangement import Role, arrange, expand
from .base import Instance, check_device, check_name, check_number
from .channel_limit import check_channel
from .matched import MatchedRows, RingSize, check_size, draw_matched, matched_record, shared_inputs

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_05v0_nvt")


def device(name=None, device=None, w=None, l=None, fingers=None, current_ma=None, rows=1, dummies=1,
           body_current_ma=None, ring_width=None, limits=None):
    """One multi-finger 5 V MOS in one or more rows, with dummies at every row end and a body ring.

    Without ring_width the body ring is drawn as wide as the body current needs, 1 % of current_ma unless
    body_current_ma is given.
    """
    check_name(name)
    short = check_device(device, DEVICES)
    check_size(short, w, l)
    check_number("fingers", fingers, minimum=1, integer=True)
    check_number("rows", rows, minimum=1, maximum=8, integer=True)
    check_number("current_ma", current_ma, positive=True)
    dummies, body_current_ma, ring_nm, width_nm, length_nm, limits = shared_inputs(
        w, l, dummies, body_current_ma, current_ma, ring_width, limits)
    check_channel(short, width_nm, length_nm, int(fingers), current_ma)

    roles = {"A": Role("A", "G", "D", "S", current_ma)}
    units = arrange("single", {"A": int(fingers)}, int(rows))
    rows_spec = [{"device": short, "width_nm": width_nm, "length_nm": length_nm, "fingers": expand(row, 1)}
                 for row in units]
    currents = {"D": current_ma, "S": current_ma, "G": 0}
    layout, devices, sizing = draw_matched(MatchedRows(rows_spec, roles, dummies, currents),
                                           RingSize(body_current_ma, ring_nm), limits)
    sizing.update({"primitive": "device", "device": short, "w_um": w, "l_um": l, "fingers": int(fingers),
                   "design_current_ma": current_ma,
                   "terminals_ma": dict(currents, B=body_current_ma),
                   "matched": matched_record("single", roles, sizing["rows"], [], False, 1)})
    return Instance(name, ["D", "G", "S", "B"], layout, devices, sizing)
