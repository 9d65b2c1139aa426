import math
import sys
from pathlib import Path

from .datafiles import read_toml
from .corner_factors import (SIMULATOR_TNOM_C, Corner, body_coefficients, capacitor_factor, compensating_share,
                             end_point_share, first_order_coefficient, mim_square_side, process_factor, rc_factor,
                             require_positive, resistor_factor, temperature_factor)
from .mismatch import MismatchError, coefficient
from .modelfiles import FILE_NAMES, ModelError, card, corner_files, expression, model_path, parameters, \
    rc_model_file, require, value

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "classd.limits.toml"

# nominal sizes
CARRIER = 320e3
R1 = 244e3
C_RAMP = 16e-12
RIN = 435e3
RFB = 870e3
C_INT = 20e-12
MIM_UNIT = 1e-12
LOAD = 32.0
TONE = 2.5e3
POWER = 10e-3
BAND = 20e3
DEAD_TIME = 6e-9
OFFSET_SHARES = (("pair", "nfet_g5v0d10v5", 0.5e-3), ("sources", "pfet_g5v0d10v5", 0.4e-3),
                 ("sinks", "nfet_g5v0d10v5", 0.25e-3))


class SizingError(ValueError):
    pass


def positive(**values):
    require_positive(SizingError, **values)


# ramp and carrier
def ramp_slope(vdd, r1, c_ramp):
    positive(vdd=vdd, r1=r1, c_ramp=c_ramp)
    return vdd / (2 * r1 * c_ramp)


def carrier_frequency(current, vdd, c_ramp):
    positive(current=current, vdd=vdd, c_ramp=c_ramp)
    return current / (2 * (vdd / 5) * c_ramp)


def carrier_frequency_of_r1(r1, c_ramp):
    positive(r1=r1, c_ramp=c_ramp)
    return 1.25 / (r1 * c_ramp)


def carrier_slope(vdd, frequency):
    positive(vdd=vdd, frequency=frequency)
    return 4 * (vdd / 10) * frequency


# integrator and stability
def ripple_slope(vdd, vin, rfb, rin, c_int):
    """Slope of one integrator output, with vin the magnitude of the input of that side over VDD/2."""
    positive(vdd=vdd, rfb=rfb, rin=rin, c_int=c_int)
    if isinstance(vin, bool) or not isinstance(vin, (int, float)) or not math.isfinite(vin) or vin < 0:
        raise SizingError(f"vin must be a finite magnitude of at least 0 V, not {vin!r}")
    return (vdd / (2 * rfb) + vin / rin) / c_int


def full_scale_input(vdd, rfb, rin):
    positive(vdd=vdd, rfb=rfb, rin=rin)
    return vdd * rin / rfb


def least_rfb_cint(frequency):
    # at full scale vin/Rin = VDD/Rfb, so the ripple slope is 1.5 VDD/(Rfb C_int) against the carrier's 0.4 VDD f
    return 1.5 / carrier_slope(1.0, frequency)


def stability_margin(rfb_cint, frequency):
    """Carrier slope over the ripple slope at full-scale input, less one."""
    positive(rfb_cint=rfb_cint)
    return rfb_cint / least_rfb_cint(frequency) - 1


def meets_stability(rfb_cint, frequency):
    return stability_margin(rfb_cint, frequency) >= 0


def precharge_period(r2, c):
    positive(r2=r2, c=c)
    return 2 * r2 * c * math.log(20)


def precharge_max_clock(r2, c):
    return 1 / precharge_period(r2, c)


# R1 unit
# res_xhigh_po head and n-diffusion width offsets of the kit's equations (um), the head's coefficients, and the
# combined models' corners: res_xhigh_po sheet (ohm), head factor, n-diffusion sheet before the 0.95 of
# res_generic_nd__hv (ohm) and active CD (um), which with half of nfom_dw widens each side of the n-diffusion.
# The combined models add their poly CD corner in metres to a width in microns, so it is left out.
XHIGH_LENGTH_OFFSET = 0.0592
XHIGH_WIDTH_OFFSET = 0.056
XHIGH_HEAD_OHM_UM = 188.2
XHIGH_HEAD_WIDTH = 1.41
XHIGH_HEAD_TC = (-4.3e-4, -1.3e-5)
COMBINED_RESISTORS = {"typ": (2000.0, 1.0, 120.0, 0.0), "high": (2300.0, 1.125, 132.0, 0.0225),
                      "low": (1700.0, 0.875, 108.0, -0.0225)}
COMBINED_BODY_TC1 = (-1.47e-3, -5e-7)
COMBINED_TNOM_C = 25.0
NFOM_DW_HALF = 0.0085
R1_MODELS = ("device", "combined", "signoff")
R1_CELSIUS = tuple(sorted({*range(-40, 126, 5), 27}))
# the two heads of a unit's n-diffusion strip as Magic extracts them, 245 ohm each, nearly all of it the 185 ohm of
# its one licon; the extraction gives them no coefficient
R1_CONTACTS_OHM = 490.0
# mismatch of the combined models: res_xhigh_po body (um) over the root of w l, and head over the root of w, one
# draw for both heads; n-diffusion has none
XHIGH_BODY_MISMATCH = 4.64e-2
XHIGH_HEAD_MISMATCH = 6.3e-2
# the share's drift is held this far inside the budget for the error of the hand model and the spread of the contacts
R1_DRIFT_MARGIN = 0.002


def xhigh_base(res, w, l, kit=None):
    """Body and end resistance (ohm) and the body's tc1 and tc2 of a res_xhigh_po strip of one of the kit's widths
    (sky130_fd_pr__res_xhigh_po_2p85 and its like) in the per-device files, which draw it from the __base model:
    one end of rcon, and a body whose corner variation follows res_high_po's var_mult."""
    path = model_path(kit, "libs.ref", "sky130_fd_pr", "spice", "sky130_fd_pr__res_xhigh_po__base.model.spice")
    table = parameters(path)
    for name, text in (("rcon", "-46.62/(w*w)+331.73/w+20.576"), ("r0_var", "17.23/w+2.318"),
                       ("r1_var", "11.76/w"), ("rend_var", "sky130_fd_pr__res_high_po__var_mult*sqrt(2)*r0_var"),
                       ("rtot_var", "sky130_fd_pr__res_high_po__var_mult*sqrt(2*pow(r0_var,2)+pow((r1_var*l),2))"),
                       ("rbody", "(l*rsheet+rbody_var)*(1+res_match)/w")):
        require(expression(table, name, path), text, path, f"the res_xhigh_po {name}")
    varied = corner_files(res, res, kit)[1]
    variation = value(parameters(varied), "sky130_fd_pr__res_high_po__var_mult", varied)
    first, second = 17.23 / w + 2.318, 11.76 / w
    end_variation = variation * math.sqrt(2) * first
    total_variation = variation * math.sqrt(2 * first ** 2 + (second * l) ** 2)
    body = (l * value(table, "rsheet", path) + total_variation - end_variation) / w
    element = card(path, "rbody ra r2")
    return (body, -46.62 / (w * w) + 331.73 / w + 20.576 + end_variation, value(element, "tc1", path),
            value(element, "tc2", path))


def r1_unit_parts(model, res, xhigh_w, xhigh_l, diffusion_w, diffusion_l, contacts_ohm, kit=None):
    """One unit of R1 as (ohm at tnom, tc1, tc2, tnom): res_xhigh_po body, its two heads, the n-diffusion body,
    and the two n-diffusion heads as Magic extracts them, which carry no coefficient. Widths and lengths in um.

    model "device" takes the per-device files (libs.tech/ngspice), whose coefficients ngspice applies, and there
    the strip is the width's own subcircuit (xhigh_base), whose end has no coefficient. "combined" takes the
    combined models' coefficient of the body, -1.47e-3 - 5e-7 of the sheet, and "signoff" the combined models as
    ngspice runs them, where the body, a resistor whose value is an equation, has none. ngspice ignores the
    n-diffusion's tref in the combined models, so that part takes the simulator's tnom.
    """
    positive(xhigh_w=xhigh_w, xhigh_l=xhigh_l, diffusion_w=diffusion_w, diffusion_l=diffusion_l)
    if model not in R1_MODELS:
        raise SizingError(f"model is one of {', '.join(R1_MODELS)}, not {model!r}")
    if not contacts_ohm >= 0:
        raise SizingError(f"contacts_ohm is {contacts_ohm}, not 0 or more")
    if res not in COMBINED_RESISTORS:
        raise SizingError(f"res is typ, high or low, not {res!r}")
    width = xhigh_w - XHIGH_WIDTH_OFFSET - 0.0672 * max(0.69 - xhigh_w, 0)
    squares = (xhigh_l - XHIGH_LENGTH_OFFSET) / width
    heads = 2 * XHIGH_HEAD_OHM_UM / (width + XHIGH_HEAD_WIDTH)
    contacts = (contacts_ohm, 0.0, 0.0, SIMULATOR_TNOM_C)
    diffusion_tc1, diffusion_tc2, diffusion_tnom = body_coefficients("res_generic_nd__hv", kit)

    if model == "device":
        corner = Corner(res, 0.0, SIMULATOR_TNOM_C, res, res)
        body, end, tc1, tc2 = xhigh_base(res, xhigh_w, xhigh_l, kit)
        rc_path, typical = rc_model_file(kit), corner_files("typ", "typ", kit)[0]
        diffusion = (value(parameters(typical), "rdn_hv", typical) * diffusion_l
                     / (diffusion_w + value(parameters(rc_path), "nfom_dw", rc_path) * 1e6)
                     * process_factor("res_generic_nd__hv", corner, diffusion_w * 1e-6, kit))
        return [(body, tc1, tc2, SIMULATOR_TNOM_C),
                (end, 0.0, 0.0, SIMULATOR_TNOM_C),
                (diffusion, diffusion_tc1, diffusion_tc2, diffusion_tnom),
                contacts]

    sheet, head, diffusion_sheet, active = COMBINED_RESISTORS[res]
    body_tc = (COMBINED_BODY_TC1[0] + COMBINED_BODY_TC1[1] * sheet, 2.7e-6) if model == "combined" else (0.0, 0.0)
    diffusion = 0.95 * diffusion_sheet * diffusion_l / (diffusion_w + 2 * (active + NFOM_DW_HALF))
    return [(sheet * squares, *body_tc, COMBINED_TNOM_C),
            (heads * head, *XHIGH_HEAD_TC, COMBINED_TNOM_C),
            (diffusion, diffusion_tc1, diffusion_tc2, SIMULATOR_TNOM_C),
            contacts]


def series_ohm(parts, celsius):
    return sum(ohm * temperature_factor(tc1, tc2, celsius - tnom) for ohm, tc1, tc2, tnom in parts)


def series_drift(parts, celsius, reference_c=SIMULATOR_TNOM_C):
    """R(celsius)/R(reference_c) - 1 of resistors in series, each part (ohm at tnom, tc1, tc2, tnom)."""
    return series_ohm(parts, celsius) / series_ohm(parts, reference_c) - 1


def worst_drift(parts, temperatures=R1_CELSIUS):
    """The drift of largest magnitude over the temperatures, the first of equal magnitudes."""
    return max((series_drift(parts, celsius) for celsius in temperatures), key=abs)


def r1_unit_lengths(share, unit_ohm, xhigh_w, diffusion_w, contacts_ohm, kit=None):
    """res_xhigh_po and n-diffusion lengths (um, on a 10 nm step) of a unit of unit_ohm, contacts included, at
    typical resistors and 27 C as signoff simulates it, of which res_xhigh_po (body and heads) is share."""
    positive(share=share, unit_ohm=unit_ohm)
    if not share < 1 or not share * unit_ohm + contacts_ohm < unit_ohm:
        raise SizingError(f"a share of {share} leaves no n-diffusion in a unit of {unit_ohm} ohm")

    def xhigh(length):
        return series_ohm(r1_unit_parts("signoff", "typ", xhigh_w, length, diffusion_w, 1.0, 0.0, kit)[:2],
                          SIMULATOR_TNOM_C)

    def diffusion(length):
        return series_ohm(r1_unit_parts("signoff", "typ", xhigh_w, 1.0, diffusion_w, length, 0.0, kit)[2:3],
                          SIMULATOR_TNOM_C)

    per_um = xhigh(2.0) - xhigh(1.0)
    xhigh_l = 1.0 + (share * unit_ohm - xhigh(1.0)) / per_um
    diffusion_l = (1 - share) * unit_ohm - contacts_ohm
    diffusion_l /= diffusion(1.0)
    if xhigh_l <= XHIGH_LENGTH_OFFSET:
        raise SizingError(f"a share of {share} is less than the heads of a {xhigh_w} um res_xhigh_po strip")
    return round(xhigh_l, 2), round(diffusion_l, 2)


def r1_worst_drifts(xhigh_w, xhigh_l, diffusion_w, diffusion_l, contacts_ohm, models=("device", "combined"),
                    kit=None):
    """Worst drift of a unit over -40 C to 125 C, by model and by res of typ, high and low. Every code of R1 is a
    number of equal units, so every code drifts as one unit does."""
    return {(model, res): worst_drift(r1_unit_parts(model, res, xhigh_w, xhigh_l, diffusion_w, diffusion_l,
                                                    contacts_ohm, kit))
            for model in models for res in COMBINED_RESISTORS}


def r1_unit_sigma(xhigh_w, xhigh_l, diffusion_w, diffusion_l, contacts_ohm, kit=None):
    """Sigma of one unit over the unit at typical resistors and 27 C as signoff simulates it, from the mismatch of
    the res_xhigh_po body and heads alone."""
    parts = r1_unit_parts("signoff", "typ", xhigh_w, xhigh_l, diffusion_w, diffusion_l, contacts_ohm, kit)
    body, heads = parts[:2]
    return (math.hypot(body[0] * XHIGH_BODY_MISMATCH / math.sqrt(xhigh_w * xhigh_l),
                       heads[0] * XHIGH_HEAD_MISMATCH / math.sqrt(xhigh_w))
            / series_ohm(parts, SIMULATOR_TNOM_C))


def r1_share(unit_ohm, xhigh_w, diffusion_w, contacts_ohm, limit, margin=R1_DRIFT_MARGIN, step=0.0025, kit=None):
    """The largest res_xhigh_po share, a whole number of steps, whose worst drift under the per-device and the
    combined coefficients at every res corner stays within limit less margin (ratios), and that drift."""
    positive(limit=limit, step=step)
    if isinstance(margin, bool) or not isinstance(margin, (int, float)) or not 0 <= margin < limit:
        raise SizingError(f"margin is {margin!r}, not 0 or more and less than the limit of {limit}")
    for count in range(int(0.9 / step), 0, -1):
        share = round(count * step, 6)
        try:
            lengths = r1_unit_lengths(share, unit_ohm, xhigh_w, diffusion_w, contacts_ohm, kit)
        except SizingError:
            continue
        drifts = r1_worst_drifts(xhigh_w, lengths[0], diffusion_w, lengths[1], contacts_ohm, kit=kit)
        worst = max(abs(drift) for drift in drifts.values())
        if worst <= limit - margin:
            return share, worst
    raise SizingError(f"no share of res_xhigh_po keeps a unit of {unit_ohm} ohm within {100 * (limit - margin):g} % "
                      f"under both coefficients")


# offset
def threshold_coefficient(device):
    """The kit's threshold mismatch of one device in V m."""
    try:
        return coefficient(device) * 1e-9
    except MismatchError as error:
        raise SizingError(str(error)) from error


def input_sigma(device, area, gm_ratio=1.0):
    """Input-referred offset sigma (V) of two matched devices of the given gate area (m2) each, scaled by their gm
    over the input pair's."""
    positive(area=area, gm_ratio=gm_ratio)
    return gm_ratio * math.sqrt(2) * threshold_coefficient(device) / math.sqrt(area)


def least_area(device, sigma, gm_ratio=1.0):
    positive(sigma=sigma, gm_ratio=gm_ratio)
    return 2 * (gm_ratio * threshold_coefficient(device) / sigma) ** 2


def total_sigma(*sigmas):
    if not sigmas:
        raise SizingError("no offset contribution given")
    for sigma in sigmas:
        positive(sigma=sigma)
    return math.sqrt(sum(sigma ** 2 for sigma in sigmas))


def output_offset(input_offset, rfb, rin):
    positive(input_offset=input_offset, rfb=rfb, rin=rin)
    return (1 + rfb / rin) * input_offset


def output_offset_3sigma(sigma, rfb, rin):
    return 3 * output_offset(sigma, rfb, rin)


# loop gain and distortion
def loop_unity_gain(rfb_cint):
    # PWM gain VDD/(VDD/5) over the integrator's time constant
    positive(rfb_cint=rfb_cint)
    return 5 / (2 * math.pi * rfb_cint)


def unity_gain_bound(carrier):
    positive(carrier=carrier)
    return carrier / math.pi


def deadtime_error(vdd, dead_time, carrier):
    positive(vdd=vdd, dead_time=dead_time, carrier=carrier)
    return 2 * vdd * dead_time * carrier


def deadtime_thd(vdd, dead_time, carrier, power, tone, unity_gain, load=LOAD, band=BAND):
    """THD of the dead-time error, as a ratio, from its odd harmonics in band over the fundamental's peak."""
    positive(power=power, tone=tone, unity_gain=unity_gain, load=load, band=band)
    error = deadtime_error(vdd, dead_time, carrier)
    harmonics = [4 * error / (math.pi * n) / (1 + unity_gain / (n * tone))
                 for n in range(3, int(band / tone) + 1, 2)]
    return math.sqrt(sum(harmonic ** 2 for harmonic in harmonics)) / math.sqrt(2 * power * load)


# corners and the driver's figures
def read_limits(path=LIMITS):
    return read_toml(path, SizingError)


def corners(path=LIMITS):
    found = []
    for entry in read_limits(path).get("corner", []):
        try:
            corner = Corner(entry["name"], float(entry["vdd"]), float(entry["temp"]), entry.get("res", "typ"),
                            entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{path}: a corner lacks or garbles {error}") from error
        if corner.res not in FILE_NAMES or corner.cap not in FILE_NAMES:
            raise SizingError(f"{path}: corner {corner.name} has res {corner.res!r} and cap {corner.cap!r}")
        found.append(corner)
    if not any(corner.name == "tt" and corner.res == corner.cap == "typ" for corner in found):
        raise SizingError(f"{path} states no corner tt with typical resistors and capacitors")
    return found


def lowest_carrier(path=LIMITS):
    rows = [spec for spec in read_limits(path).get("spec", []) if spec.get("name") == "carrier"]
    if len(rows) != 1 or "min" not in rows[0]:
        raise SizingError(f"{path} states no least carrier frequency")
    positive(lowest_carrier_khz=rows[0]["min"])
    return rows[0]["min"] * 1e3


def figures(corner, nominal, lowest, kit=None):
    side = mim_square_side(MIM_UNIT, kit)
    factor = (rc_factor(corner, "res_high_po", side, side, kit=kit)
              / rc_factor(nominal, "res_high_po", side, side, kit=kit))
    xhigh = (rc_factor(corner, "res_xhigh_po", side, side, kit=kit)
             / rc_factor(nominal, "res_xhigh_po", side, side, kit=kit))
    rfb_cint = RFB * C_INT * factor
    unity_gain = loop_unity_gain(rfb_cint)
    total = total_sigma(*(share for _, _, share in OFFSET_SHARES))
    rows = [("vdd_v", corner.vdd), ("temp_c", corner.temp_c),
            ("ramp_slope_v_per_us", ramp_slope(corner.vdd, R1, C_RAMP) * 1e-6),
            ("carrier_khz", carrier_frequency_of_r1(R1, C_RAMP) * 1e-3),
            ("carrier_slope_v_per_us", carrier_slope(corner.vdd, CARRIER) * 1e-6),
            ("rfb_factor", resistor_factor(corner, "res_high_po", kit=kit)
             / resistor_factor(nominal, "res_high_po", kit=kit)),
            ("cint_factor", capacitor_factor(corner, side, side, kit)),
            ("rfb_cint_factor", factor),
            ("rfb_cint_factor_res_xhigh_po", xhigh),
            ("rfb_cint_us", rfb_cint * 1e6),
            ("rfb_cint_min_us", least_rfb_cint(CARRIER) * 1e6),
            ("rfb_cint_min_lowest_carrier_us", least_rfb_cint(lowest) * 1e6),
            ("stability_margin_lowest_carrier_pct", stability_margin(rfb_cint, lowest) * 100),
            ("f_ug_khz", unity_gain * 1e-3),
            ("f_ug_bound_khz", unity_gain_bound(CARRIER) * 1e-3)]
    rows += [(f"offset_{name}_area_min_um2", least_area(device, share) * 1e12) for name, device, share in OFFSET_SHARES]
    rows += [("offset_input_sigma_mv", total * 1e3),
             ("offset_output_3sigma_mv", output_offset_3sigma(total, RFB, RIN) * 1e3),
             ("deadtime_thd_6ns_pct", deadtime_thd(corner.vdd, DEAD_TIME, CARRIER, POWER, TONE, unity_gain) * 100)]
    return rows


def main(limits=LIMITS, kit=None):
    try:
        found = corners(limits)
        nominal = next(corner for corner in found if corner.name == "tt")
        lowest = lowest_carrier(limits)
        lines = [f"lowest_carrier_khz = {lowest * 1e-3:.4g}",
                 f"mim_unit_side_um = {mim_square_side(MIM_UNIT, kit) * 1e6:.4f}",
                 f"res_high_po_tc_per_k = {first_order_coefficient('res_high_po', kit=kit):.4e}",
                 f"res_xhigh_po_tc_per_k = {first_order_coefficient('res_xhigh_po', kit=kit):.4e}",
                 f"res_generic_nd__hv_tc_per_k = {first_order_coefficient('res_generic_nd__hv', kit=kit):.4e}",
                 f"r1_xhigh_share_first_order = {compensating_share(kit=kit):.4f}",
                 f"r1_xhigh_share_end_points = {end_point_share(kit=kit):.4f}"]
        for corner in found:
            lines += [f"{corner.name}.{name} = {number:.4g}" for name, number in figures(corner, nominal, lowest, kit)]
    except (SizingError, ModelError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
