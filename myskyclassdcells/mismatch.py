import math

from .datafiles import read_json
from .primitives.current_mirror import NAMES

# Threshold mismatch of one device in mV um, from sw_mm_vth0_* in the kit's models_global.spice. The kit's
# models_fet.spice varies only the threshold of these devices, because their deltox lines are commented out.
THRESHOLD_MV_UM = {
    "nfet_g5v0d10v5": 8.2,
    "pfet_g5v0d10v5": 12.0,
    # models_fet.spice gives nfet_05v0_nvt no coefficient of its own and applies the 1.8 V native device's,
    # sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat
    "nfet_05v0_nvt": 6.0,
}


class MismatchError(ValueError):
    pass


def coefficient(device):
    if device not in THRESHOLD_MV_UM:
        raise MismatchError(f"no threshold mismatch coefficient for device {device!r}")
    return THRESHOLD_MV_UM[device]


def threshold_sigma_mv(device, area1, area2):
    """Sigma of the threshold difference of two devices of gate areas area1 and area2 (um2)."""
    if not area1 > 0 or not area2 > 0:
        raise MismatchError(f"gate areas must be positive, not {area1} and {area2} um2")
    return coefficient(device) * math.sqrt(1 / area1 + 1 / area2)


def pair_offset_sigma_mv(device, area):
    return threshold_sigma_mv(device, area, area)


def mirror_ratio_sigma_pct(device, reference_area, output_area, gm_over_id):
    """Sigma of the output current over its ideal share, in %, with gm/Id (1/V) of the operating point."""
    if not gm_over_id > 0:
        raise MismatchError(f"gm/Id must be positive, not {gm_over_id}")
    return gm_over_id * threshold_sigma_mv(device, reference_area, output_area) / 1000 * 100


def read_sizing(path):
    return read_json(path, MismatchError, "the sizing record")


def device_areas(record):
    """Gate area (um2) of each matched device of a sizing record, "A" the first, counted from its rows.

    Each count must be fingers a unit times units times the device's share of the ratio.
    """
    if not isinstance(record, dict):
        raise MismatchError(f"a sizing record is a table, not {type(record).__name__}")
    cell = record.get("cell", "sizing record")
    try:
        device, fingers, units = record["device"], record["fingers"], record["units"]
        width, length, rows = record["w_um"], record["l_um"], record["rows"]
        shares = record.get("ratio", [1, 1])
        counts = {name: 0 for name in NAMES[:len(shares)]}
        for row in rows:
            matched = [name for name in row["fingers"] if name in counts]
            if matched and (row["device"] != device or row["w_um"] != width or row["l_um"] != length):
                raise MismatchError(f"{cell}: a row of matched fingers has another device or size")
            for name in matched:
                counts[name] += 1
    except (KeyError, TypeError) as error:
        raise MismatchError(f"{cell}: the sizing record lacks or garbles {error}") from error

    for name, share in zip(counts, shares):
        if counts[name] != fingers * units * share:
            raise MismatchError(f"{cell}: device {name} has {counts[name]} fingers in its rows, "
                                f"not {fingers} x {units} x {share}")
    return {name: count * width * length for name, count in counts.items()}


def pair_offset(record):
    areas = device_areas(record)
    if areas["A"] != areas["B"]:
        raise MismatchError(f"{record.get('cell')}: the pair's devices differ in area")
    return pair_offset_sigma_mv(record["device"], areas["A"])


def mirror_ratio(record, gm_over_id, output="B", reference="A"):
    areas = device_areas(record)
    if output not in areas or reference not in areas:
        raise MismatchError(f"{record.get('cell')} has no device {output} or {reference}")
    return mirror_ratio_sigma_pct(record["device"], areas[reference], areas[output], gm_over_id)


def spec_limit(hand, margin=1.3):
    """The hand value times the margin, rounded up to two significant figures."""
    value = hand * margin
    step = 10 ** (math.floor(math.log10(value)) - 1)
    return round(math.ceil(value / step - 1e-9) * step, 12)


# Mismatch of one MIM unit as sigma(dC/C) sqrt(wc lc) in % um, and the offset of wc and lc from the drawn w and l in
# um. The kit's sky130_fd_pr__cap_mim_m3_1.model.spice varies each unit by AGAUSS(0,1.0,1)*0.01*2.8/sqrt(wc*lc*mf),
# with wc = w + m3_dw and m3_dw = -0.025 um (sky130_fd_pr__model__r+c.model.spice) at the typical corner.
CAPACITANCE_PCT_UM = {"cap_mim_m3_1": (2.8, -0.025)}

# The continuous models that signoff simulates (libs.tech/combined, models_capacitors.spice) vary each unit by
# AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult), with sw_mm_cmim = 4.7e-3 (models_global.spice) and wc = w + 0.15 um
# (sw_cap_mim_dw of parameters_cap_nom.spice).
SIMULATED_PCT_UM = {"cap_mim_m3_1": (0.47, 0.15)}


def mim_ratio_sigma_pct(device, w, l, units_a, units_b, coefficients=SIMULATED_PCT_UM):
    """Sigma in % of C_A / C_B - 1 for two capacitors of units_a and units_b independent units of w by l um."""
    if device not in coefficients:
        raise MismatchError(f"no capacitance mismatch coefficient for device {device!r}")
    if not units_a >= 1 or not units_b >= 1:
        raise MismatchError(f"unit counts must be at least 1, not {units_a} and {units_b}")
    coefficient, offset = coefficients[device]
    if not w + offset > 0 or not l + offset > 0:
        raise MismatchError(f"a unit of {w} x {l} um has no area")
    return coefficient / math.sqrt((w + offset) * (l + offset)) * math.sqrt(1 / units_a + 1 / units_b)


def mim_ratio(record, first="A", second="B", coefficients=SIMULATED_PCT_UM):
    """The ratio sigma of two capacitors of a MIM array's sizing record."""
    if not isinstance(record, dict):
        raise MismatchError(f"a sizing record is a table, not {type(record).__name__}")
    try:
        device, w, l, counts = record["device"], record["w_um"], record["l_um"], record["capacitors"]
        units_a, units_b = counts[first], counts[second]
    except (KeyError, TypeError) as error:
        raise MismatchError(f"{record.get('cell', 'sizing record')}: the sizing record lacks or garbles {error}") \
            from error
    return mim_ratio_sigma_pct(device, w, l, units_a, units_b, coefficients)
