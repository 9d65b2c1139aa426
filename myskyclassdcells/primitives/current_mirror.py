import re

from .arrangement import MAX_MULTIPLE, NAMES, Role, arrange, balanced, expand, stripe_nets
from .base import Instance, PrimitiveError, check_device, check_name, check_number
from .channel_limit import check_channel
from .matched import MatchedRows, RingSize, check_size, draw_matched, matched_record, shared_inputs

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_05v0_nvt")
PATTERNS = ("interdigitated", "common_centroid")


def read_ratio(ratio):
    """A ratio as a list of whole numbers, from [1, 4] or "1:4"."""
    if isinstance(ratio, str):
        if not re.fullmatch(r"\s*\d+(\s*:\s*\d+)+\s*", ratio):
            raise PrimitiveError("ratio", f"not a ratio such as 1:4: {ratio!r}")
        ratio = [int(part) for part in ratio.split(":")]
    if not isinstance(ratio, (list, tuple)) or not 2 <= len(ratio) <= len(NAMES):
        raise PrimitiveError("ratio", f"a ratio of 2 to {len(NAMES)} devices is needed, got {ratio!r}")
    for value in ratio:
        check_number("ratio", value, minimum=1, integer=True)
    return [int(value) for value in ratio]


def realisable(pattern, counts, rows, fingers, roles, dummies):
    """Rows of fingers for these unit counts and the fingers of one placed unit, or the first error that stops
    them.

    Units are placed one by one, or else in adjacent pairs, which gives every run of one device between others
    an even number of fingers. Rows in which the devices have unequal drain diffusion a finger are refused.
    """
    first = None
    for group in (1, 2):
        if any(count % group for count in counts.values()):
            continue
        try:
            units = arrange(pattern, {name: count // group for name, count in counts.items()}, rows)
            fingered = [expand(row, fingers * group) for row in units]
            for row in fingered:
                stripe_nets(row, roles)
            if not balanced(fingered, roles, dummies):
                raise PrimitiveError("fingers", f"{fingers} finger{'s' * (fingers != 1)} a unit end a row on a "
                                                f"drain, which gives the devices unequal drain diffusion a finger")
            return fingered, fingers * group, None
        except PrimitiveError as error:
            first = first or error
    return None, None, first


def current_mirror(name=None, device=None, w=None, l=None, fingers=None, ratio=None, pattern=None,
                   current_ma=None, rows=1, units=None, diode=True, dummies=1, body_current_ma=None,
                   ring_width=None, limits=None):
    """Current mirror of 5 V devices in ratio, interdigitated or common-centroid, in one or two rows.

    Device k has ratio[k] times units units of fingers fingers each; without units the least multiple that the
    pattern can realise is taken. current_ma is the current of the first device, which is diode-connected
    unless diode is false, and the others carry it in proportion to the ratio.
    """
    check_name(name)
    short = check_device(device, DEVICES)
    check_size(short, w, l)
    check_number("fingers", fingers, minimum=1, integer=True)
    ratio = read_ratio(ratio)
    if pattern not in PATTERNS:
        raise PrimitiveError("pattern", f"unknown pattern {pattern!r}, expected one of {', '.join(PATTERNS)}")
    check_number("rows", rows, minimum=1, maximum=2, integer=True)
    check_number("current_ma", current_ma, positive=True)
    if not isinstance(diode, bool):
        raise PrimitiveError("diode", f"not true or false: {diode!r}")
    dummies, body_current_ma, ring_nm, width_nm, length_nm, limits = shared_inputs(
        w, l, dummies, body_current_ma, current_ma * sum(ratio) / ratio[0], ring_width, limits)
    fingers, rows = int(fingers), int(rows)

    gate = "D1" if diode else "G"
    roles = {NAMES[k]: Role(NAMES[k], gate, f"D{k + 1}", "S", current_ma * value / ratio[0])
             for k, value in enumerate(ratio)}
    if units is None:
        errors = []
        for multiple in range(1, MAX_MULTIPLE + 1):
            counts = {NAMES[k]: value * multiple for k, value in enumerate(ratio)}
            fingered, unit_fingers, error = realisable(pattern, counts, rows, fingers, roles, dummies)
            if fingered:
                units = multiple
                break
            errors.append(error)
        else:
            raise PrimitiveError(errors[0].parameter, f"{pattern} cannot realise {':'.join(map(str, ratio))} in "
                                                      f"{rows} rows with {fingers} fingers a unit: {errors[0]}")
    else:
        check_number("units", units, minimum=1, maximum=MAX_MULTIPLE, integer=True)
        units = int(units)
        counts = {NAMES[k]: value * units for k, value in enumerate(ratio)}
        fingered, unit_fingers, error = realisable(pattern, counts, rows, fingers, roles, dummies)
        if error:
            raise error

    for value in ratio:
        check_channel(short, width_nm, length_nm, fingers, current_ma * value / ratio[0], per_step=value * units,
                      note=f" at units = {units}",
                      builds=lambda more: realisable(pattern, counts, rows, more, roles, dummies)[0] is not None)
    currents = {"S": sum(role.current_ma for role in roles.values())}
    currents.update({role.drain: role.current_ma for role in roles.values()})
    if not diode:
        currents["G"] = 0
    rows_spec = [{"device": short, "width_nm": width_nm, "length_nm": length_nm, "fingers": row} for row in fingered]
    layout, devices, sizing = draw_matched(MatchedRows(rows_spec, roles, dummies, currents),
                                           RingSize(body_current_ma, ring_nm), limits)
    held = pattern == "common_centroid"
    sizing.update({"primitive": "current_mirror", "device": short, "w_um": w, "l_um": l, "fingers": fingers,
                   "ratio": ratio, "units": units, "pattern": pattern, "diode": diode,
                   "design_current_ma": current_ma, "terminals_ma": dict(currents, B=body_current_ma),
                   "matched": matched_record(pattern, roles, sizing["rows"], list(roles), held, unit_fingers)})
    ports = [role.drain for role in roles.values()] + ([] if diode else ["G"]) + ["S", "B"]
    return Instance(name, ports, layout, devices, sizing)
