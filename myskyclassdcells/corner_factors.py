import math
from collections import namedtuple

from .modelfiles import (ModelError, card, corner_files, device_file, expression, parameters, rc_model_file,
                         require, value)

Corner = namedtuple("Corner", "name vdd temp_c res cap")

# the body instance of res_xhigh_po names no tnom, so ngspice refers its tc1 and tc2 to its own default TNOM
SIMULATOR_TNOM_C = 27.0


def require_positive(error, **values):
    """Raise error naming the first value that is not a positive finite number."""
    for name, number in values.items():
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) or number <= 0:
            raise error(f"{name} must be a positive finite number, not {number!r}")


def positive(**values):
    require_positive(ModelError, **values)


# resistor bodies
def body_coefficients(device, kit=None):
    """tc1, tc2 and tnom (C) of the resistor body as the kit's ngspice models compute it."""
    if device == "res_high_po":
        path = device_file(device, kit)
        model = card(path, ".model rbody_model")
        return (value(model, "tc1", path, rc_model_file(kit)), value(model, "tc2", path, rc_model_file(kit)),
                value(model, "tnom", path))
    if device == "res_xhigh_po":
        # the body is a behavioural resistor with its own tc1 and tc2; the .model resbody beside it, whose tc1
        # moves with var_mult, is named by no instance
        path = device_file(device, kit)
        body = card(path, "rbody t1 t2")
        tnom = value(body, "tnom", path) if "tnom" in body else SIMULATOR_TNOM_C
        return value(body, "tc1", path), value(body, "tc2", path), tnom
    if device == "res_generic_nd__hv":
        path = rc_model_file(kit)
        model = card(path, ".model sky130_fd_pr__res_generic_nd__hv")
        return value(model, "tc1r", path, path), value(model, "tc2r", path, path), value(model, "tnom", path)
    raise ModelError(f"no body model for resistor {device!r}")


def process_factor(device, corner, width=None, kit=None):
    """Body resistance at the corner's res over the typical body, at one temperature."""
    fixed, varied = corner_files(corner.res, corner.cap, kit)
    if device == "res_high_po":
        path = device_file(device, kit)
        rsh = expression(card(path, ".model rbody_model"), "rsh", path)
        require(rsh, "(1+sky130_fd_pr__res_high_po__var)", path, "the res_high_po body's sheet resistance")
        return 1 + value(parameters(varied), "sky130_fd_pr__res_high_po__var", varied)
    if device == "res_xhigh_po":
        path = device_file(device, kit)
        rbody = expression(parameters(path), "rbody", path)
        require(rbody, "(1+sky130_fd_pr__res_xhigh_po__var_mult)", path, "the res_xhigh_po body")
        return 1 + value(parameters(varied), "sky130_fd_pr__res_xhigh_po__var_mult", varied)
    if device == "res_generic_nd__hv":
        positive(width=width)
        path = rc_model_file(kit)
        model = card(path, ".model sky130_fd_pr__res_generic_nd__hv")
        require(expression(model, "rsh", path), "rdn_hv", path, "the n-diffusion sheet resistance")
        # ngspice narrows the body by 2 dw, so by -(tol_nfom + nfom_dw)
        require(expression(model, "dw", path), "-tol_nfom/2-nfom_dw/2", path, "the n-diffusion width")
        offset = value(parameters(path), "nfom_dw", path) * 1e6
        nominal_fixed = corner_files("typ", "typ", kit)[0]
        width_um = width * 1e6

        def resistance(values_path):
            table = parameters(values_path)
            return (value(table, "rdn_hv", values_path)
                    / (width_um + offset + value(table, "tol_nfom", values_path) * 1e6))
        return resistance(fixed) / resistance(nominal_fixed)
    raise ModelError(f"no body model for resistor {device!r}")


def temperature_factor(tc1, tc2, delta):
    return 1 + tc1 * delta + tc2 * delta ** 2


def resistor_factor(corner, device, width=None, kit=None):
    """Body resistance at the corner over the typical body at the model's tnom. The heads of res_high_po and
    res_xhigh_po (their own tc1 and tc2) and res_xhigh_po's voltage and substrate factors are left out; ngspice
    ignores res_high_po's voltage coefficients p2 to q3."""
    tc1, tc2, tnom = body_coefficients(device, kit)
    return process_factor(device, corner, width, kit) * temperature_factor(tc1, tc2, corner.temp_c - tnom)


def capacitor_factor(corner, width, length, kit=None):
    """cap_mim_m3_1 of the given size at the corner over the same capacitor at typical."""
    positive(width=width, length=length)
    path = device_file("cap_mim_m3_1", kit)
    params = parameters(path)
    require(expression(params, "wc", path), "w+m3_dw*1e6+tol_m3*1e6", path, "the MIM width")
    require(expression(params, "lc", path), "l+m3_dw*1e6+tol_m3*1e6", path, "the MIM length")
    require(expression(params, "carea", path), "camimc*(wc)*(lc)", path, "the MIM area capacitance")
    require(expression(params, "cperim", path), "cpmimc*((wc)+(lc))*2", path, "the MIM perimeter capacitance")
    element = card(path, "c1 c0 a")
    if value(element, "tc1", path) or value(element, "tc2", path):
        raise ModelError(f"{path}: the MIM capacitor now has a temperature coefficient, which the factor omits")
    shrink = value(parameters(rc_model_file(kit)), "m3_dw", rc_model_file(kit)) * 1e6

    def capacitance(files):
        fixed, varied = files
        tolerance = value(parameters(fixed), "tol_m3", fixed) * 1e6
        table = parameters(varied)
        wc = width * 1e6 + shrink + tolerance
        lc = length * 1e6 + shrink + tolerance
        return value(table, "camimc", varied) * wc * lc + value(table, "cpmimc", varied) * 2 * (wc + lc)
    return capacitance(corner_files(corner.res, corner.cap, kit)) / capacitance(corner_files("typ", "typ", kit))


def mim_square_side(capacitance, kit=None):
    """Side of a square cap_mim_m3_1 of the given capacitance at typical, from camimc and cpmimc."""
    positive(capacitance=capacitance)
    fixed, varied = corner_files("typ", "typ", kit)
    table = parameters(varied)
    area, perimeter = value(table, "camimc", varied), value(table, "cpmimc", varied)
    shrink = value(parameters(rc_model_file(kit)), "m3_dw", rc_model_file(kit)) * 1e6
    tolerance = value(parameters(fixed), "tol_m3", fixed) * 1e6
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance)) / (2 * area)
    return (side - shrink - tolerance) * 1e-6


def rc_factor(corner, device, capacitor_width, capacitor_length, resistor_width=None, kit=None):
    return (resistor_factor(corner, device, resistor_width, kit)
            * capacitor_factor(corner, capacitor_width, capacitor_length, kit))


# temperature compensation
def first_order_coefficient(device, temp_c=27.0, kit=None):
    """d R/d T over R of the body at temp_c (1/K)."""
    tc1, tc2, tnom = body_coefficients(device, kit)
    delta = temp_c - tnom
    return (tc1 + 2 * tc2 * delta) / temperature_factor(tc1, tc2, delta)


def compensating_share(negative="res_xhigh_po", positive_device="res_generic_nd__hv", temp_c=27.0, kit=None):
    """Share of the negative-coefficient body in the resistance of a series pair whose first-order temperature
    coefficient at temp_c is zero."""
    falling = first_order_coefficient(negative, temp_c, kit)
    rising = first_order_coefficient(positive_device, temp_c, kit)
    if not falling < 0 < rising:
        raise ModelError(f"{negative} ({falling:.4g}/K) and {positive_device} ({rising:.4g}/K) do not compensate")
    return rising / (rising - falling)


def end_point_share(negative="res_xhigh_po", positive_device="res_generic_nd__hv", cold_c=-40.0, hot_c=125.0,
                    temp_c=27.0, kit=None):
    """Share of the negative-coefficient body, at temp_c, that gives the pair one resistance at cold_c and hot_c."""
    def swing(device):
        tc1, tc2, tnom = body_coefficients(device, kit)
        at = [temperature_factor(tc1, tc2, temp - tnom) for temp in (cold_c, hot_c, temp_c)]
        return (at[1] - at[0]) / at[2]
    falling, rising = swing(negative), swing(positive_device)
    if not falling < 0 < rising:
        raise ModelError(f"{negative} and {positive_device} do not compensate from {cold_c} C to {hot_c} C")
    return rising / (rising - falling)
