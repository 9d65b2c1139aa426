import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from myskyclassdcells import budget, corner_factors, mismatch, modelfiles
from myskyclassdcells.budget import SizingError
from myskyclassdcells.corner_factors import Corner
from myskyclassdcells.modelfiles import ModelError
from myskyclassdcells.tech import pdk_root

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import deadtime_loop
from deadtime_loop import LoopError, read_wrdata, thdn

ROOT = Path(__file__).resolve().parent.parent
KIT = pdk_root() / "sky130A"
NGSPICE = KIT / "libs.tech" / "ngspice"
REFERENCE = KIT / "libs.ref" / "sky130_fd_pr" / "spice"
COMBINED = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
TT = Corner("tt", 3.6, 27.0, "typ", "typ")
SLOW_COLD = Corner("slow_cold", 2.7, -40.0, "high", "high")
FAST_HOT = Corner("fast_hot", 5.5, 125.0, "low", "low")
KIT_FILES = ["libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice", "libs.tech/ngspice/r+c",
             "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po.model.spice",
             "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice",
             "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice"]

# a one-off ngspice run of the kit's models at tt, res_xhigh_po w=0.69 l=10 and res_generic_nd__hv w=0.42 l=10:
# ohm at -40 C, 27 C and 125 C
XHIGH_RUN = {-40: 34.99e3, 27: 31.53e3, 125: 27.79e3}
DIFFUSION_RUN = {-40: 2.358e3, 27: 2.598e3, 125: 2.967e3}


def spice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^\s*error|could not find|no such", output, re.I | re.M), output
    return {name: float(number) for name, number in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


def corner_models(res, cap):
    name = f"res_{modelfiles.FILE_NAMES[res]}__cap_{modelfiles.FILE_NAMES[cap]}"
    return (f".option scale=1.0u\n.param mc_mm_switch=0 mc_pr_switch=0\n"
            f".include {NGSPICE}/r+c/{name}.spice\n.include {NGSPICE}/r+c/{name}__lin.spice\n"
            f".include {NGSPICE}/parasitics/sky130_fd_pr__model__parasitic__res_po.model.spice\n")


def copied_kit(folder):
    for part in KIT_FILES:
        source, target = KIT / part, folder / part
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy(source, target)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ramp, carrier and integrator
def test_ramp_slope_by_hand():
    # 3.6 / (2 x 244e3 x 16e-12) = 3.6 / 7.808e-6 = 461066 V/s
    assert budget.ramp_slope(3.6, 244e3, 16e-12) == pytest.approx(461065.6, rel=1e-6)


def test_carrier_of_the_nominal_r1_and_c_ramp():
    # 1.25 / (244e3 x 16e-12) = 1.25 / 3.904e-6 = 320184 Hz; I = 3.6 / (2 x 244e3) = 7.377 uA, and
    # 7.377e-6 / (2 x 0.72 x 16e-12) gives the same
    assert budget.carrier_frequency_of_r1(244e3, 16e-12) == pytest.approx(320184.4, rel=1e-6)
    assert budget.carrier_frequency(3.6 / (2 * 244e3), 3.6, 16e-12) == pytest.approx(320184.4, rel=1e-6)
    assert budget.carrier_frequency(5.5 / (2 * 244e3), 5.5, 16e-12) == pytest.approx(320184.4, rel=1e-6)


def test_carrier_slope_by_hand():
    # 4 x 0.36 x 320e3 = 460800 V/s, the same as 2 x 0.72 x 320e3
    assert budget.carrier_slope(3.6, 320e3) == pytest.approx(460800, rel=1e-12)
    assert budget.carrier_slope(3.6, 320e3) == pytest.approx(budget.ramp_slope(3.6, 1.25 / (320e3 * 16e-12), 16e-12))


def test_ripple_slope_by_hand():
    # (3.6 / (2 x 870e3) + 0.2 / 435e3) / 20e-12 = (2.068966e-6 + 0.459770e-6) / 20e-12 = 126437 V/s
    assert budget.ripple_slope(3.6, 0.2, 870e3, 435e3, 20e-12) == pytest.approx(126436.8, rel=1e-6)
    assert budget.ripple_slope(3.6, 0, 870e3, 435e3, 20e-12) == pytest.approx(103448.3, rel=1e-6)


def test_least_rfb_cint_at_the_two_carriers():
    # 1.5 VDD/(Rfb C) = 0.4 VDD f, so Rfb C = 3.75 / f: 11.719 us at 320 kHz and 13.021 us at 288 kHz
    assert budget.least_rfb_cint(320e3) == pytest.approx(11.71875e-6, rel=1e-12)
    assert budget.least_rfb_cint(288e3) == pytest.approx(13.02083e-6, rel=1e-6)


def test_full_scale_ripple_equals_the_carrier_slope_at_the_bound():
    rfb, rin = 870e3, 435e3
    c_int = budget.least_rfb_cint(320e3) / rfb
    full_scale = budget.full_scale_input(3.6, rfb, rin)
    assert full_scale * rfb / rin == pytest.approx(3.6)
    assert budget.ripple_slope(3.6, full_scale, rfb, rin, c_int) == pytest.approx(budget.carrier_slope(3.6, 320e3))


@pytest.mark.parametrize("frequency", [320e3, 288e3])
def test_stability_just_met_and_just_missed(frequency):
    least = budget.least_rfb_cint(frequency)
    assert budget.meets_stability(least * (1 + 1e-9), frequency)
    assert not budget.meets_stability(least * (1 - 1e-9), frequency)
    assert budget.stability_margin(least * 1.01, frequency) == pytest.approx(0.01)
    assert budget.stability_margin(least * 0.99, frequency) == pytest.approx(-0.01)


def test_stability_margin_of_the_nominal_rfb_cint():
    # 17.4 / 11.71875 - 1 = 0.48480
    assert budget.stability_margin(17.4e-6, 320e3) == pytest.approx(0.484800, rel=1e-5)


def test_precharge_of_the_paper_recomputed():
    # 2 x 23.4e3 x 25e-12 x ln 20 = 1.17e-6 x 2.995732 = 3.5050 us, so at most 285.3 kHz, not the printed 1.725 us
    # and 580 kHz
    assert budget.precharge_period(23.4e3, 25e-12) == pytest.approx(3.50501e-6, rel=1e-5)
    assert budget.precharge_max_clock(23.4e3, 25e-12) == pytest.approx(285.306e3, rel=1e-5)
    assert budget.precharge_period(23.4e3, 25e-12) > 2 * 1.725e-6


# corners
@pytest.mark.parametrize("path", [budget.LIMITS, ROOT / "signoff" / "primitives.limits.toml"])
def test_corners_as_the_project_states_them(path):
    assert budget.corners(path) == [TT, SLOW_COLD, FAST_HOT]


def test_lowest_carrier_of_the_specification():
    assert budget.lowest_carrier() == 288e3


# values read from the kit: res_high_po body tc1 0.514e-3, tc2 1.22e-6, tnom 30 C, rsh times 1 +- 0.125; cap_mim_m3_1
# camimc 2.00, 2.231 and 1.778 fF/um2, cpmimc 0.19, 0.35 and 0.03 fF/um, width m3_dw = -0.025 um plus tol_m3 = 0,
# -0.0455 and +0.0455 um (typical, high, low)
def test_values_read_from_the_kit():
    assert corner_factors.body_coefficients("res_high_po") == (0.514e-3, 1.22e-6, 30.0)
    assert corner_factors.process_factor("res_high_po", FAST_HOT) == pytest.approx(0.875, rel=1e-12)
    assert corner_factors.process_factor("res_high_po", SLOW_COLD) == pytest.approx(1.125, rel=1e-12)
    assert corner_factors.body_coefficients("res_xhigh_po") == (-1.47e-3, 2.7e-6, 27.0)
    assert corner_factors.process_factor("res_xhigh_po", FAST_HOT) == pytest.approx(0.85, rel=1e-12)
    assert corner_factors.body_coefficients("res_generic_nd__hv") == (1.405e-3, 4.233e-7, 30.0)


# fast_hot, R: 0.875 x (1 + 0.514e-3 x 95 + 1.22e-6 x 95^2) = 0.875 x 1.0598405 = 0.9273604
# C of 20 um x 20 um: wc = 20 - 0.025 + 0.0455 = 20.0205 um, 1.778 x 20.0205^2 + 0.03 x 4 x 20.0205 = 715.0612 fF,
# typical wc = 19.975 um, 2.00 x 19.975^2 + 0.19 x 4 x 19.975 = 813.1823 fF, so 0.8793369
# RC: 0.9273604 x 0.8793369 = 0.8154623; over tt (0.998469 for R at 27 C): 0.8167127
# slow_cold, R: 1.125 x (1 - 0.514e-3 x 70 + 1.22e-6 x 70^2) = 1.125 x 0.969998 = 1.0912478
# C: wc = 19.9295 um, 2.231 x 19.9295^2 + 0.35 x 4 x 19.9295 = 914.0210 fF, over 813.1823 fF = 1.1240051
# RC: 1.0912478 x 1.1240051 = 1.2265680; over tt: 1.2284488
@pytest.mark.parametrize("corner, resistor, capacitor, product, over_tt", [
    (FAST_HOT, 0.9273604, 0.8793369, 0.8154623, 0.8167127),
    (SLOW_COLD, 1.0912478, 1.1240051, 1.2265680, 1.2284488),
])
def test_rc_factor_by_hand(corner, resistor, capacitor, product, over_tt):
    assert corner_factors.resistor_factor(corner, "res_high_po") == pytest.approx(resistor, rel=1e-6)
    assert corner_factors.capacitor_factor(corner, 20e-6, 20e-6) == pytest.approx(capacitor, rel=1e-6)
    assert corner_factors.rc_factor(corner, "res_high_po", 20e-6, 20e-6) == pytest.approx(product, rel=1e-6)
    typical = corner_factors.rc_factor(TT, "res_high_po", 20e-6, 20e-6)
    assert corner_factors.rc_factor(corner, "res_high_po", 20e-6, 20e-6) / typical == pytest.approx(over_tt, rel=1e-6)


def test_rc_factor_of_res_xhigh_po_at_fast_hot_by_hand():
    # 0.85 x (1 - 1.47e-3 x 98 + 2.7e-6 x 98^2) = 0.85 x 0.8818708 = 0.7495902, tnom 27 C so 1 at tt
    assert corner_factors.resistor_factor(FAST_HOT, "res_xhigh_po") == pytest.approx(0.7495902, rel=1e-6)
    assert corner_factors.resistor_factor(TT, "res_xhigh_po") == 1


def test_diffusion_factor_by_hand():
    # w = 0.42 um: typical 114 / (0.42 + 0.017) = 260.8696, high 122.4 / (0.42 + 0.017 - 0.0483) = 314.8958 ohm a um,
    # so 1.2071006; at -40 C times 1 - 1.405e-3 x 70 + 4.233e-7 x 70^2 = 0.9037242, so 1.0908860
    assert corner_factors.process_factor("res_generic_nd__hv", SLOW_COLD, 0.42e-6) == pytest.approx(1.2071006, rel=1e-6)
    assert corner_factors.resistor_factor(SLOW_COLD, "res_generic_nd__hv", 0.42e-6) == pytest.approx(1.0908860, rel=1e-6)


@pytest.mark.parametrize("corner", [FAST_HOT, SLOW_COLD])
def test_res_high_po_factor_against_ngspice(tmp_path, corner):
    # one body of 1000 squares, whose head is 0.09 % of it, at the corner and at typical and 30 C (the model's tnom)
    decks = {}
    for name, res, temp in (("corner", corner.res, corner.temp_c), ("typical", "typ", 30.0)):
        decks[name] = spice(tmp_path / name, "r", f"* res_high_po at a corner\n{corner_models(res, res)}"
                            f".include {REFERENCE}/sky130_fd_pr__res_high_po.model.spice\n"
                            f"V1 a 0 0.1\nX1 a 0 0 sky130_fd_pr__res_high_po w=1 l=1000\n"
                            f".control\noption temp={temp}\nop\nlet r = -0.1 / i(V1)\necho \"r = $&r\"\n.endc\n.end\n")
    ratio = decks["corner"]["r"] / decks["typical"]["r"]
    assert ratio == pytest.approx(corner_factors.resistor_factor(corner, "res_high_po"), rel=3e-4)


@pytest.mark.parametrize("corner", [FAST_HOT, SLOW_COLD])
def test_capacitor_factor_against_ngspice(tmp_path, corner):
    # current of 20 um x 20 um at 1 MHz and 1 V, where the plate resistance is far below 1/(2 pi f C)
    values = {}
    for name, cap in (("corner", corner.cap), ("typical", "typ")):
        values[name] = spice(tmp_path / name, "c", f"* cap_mim_m3_1 at a corner\n{corner_models(cap, cap)}"
                             f".include {REFERENCE}/sky130_fd_pr__cap_mim_m3_1.model.spice\n"
                             f"V1 a 0 dc 0 ac 1\nX1 a 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n"
                             f".control\nac lin 1 1meg 1meg\nlet c = mag(i(V1)) / (2 * pi * 1e6)\n"
                             f"echo \"c = $&c\"\n.endc\n.end\n")["c"]
    assert values["typical"] == pytest.approx(813.1823e-15, rel=1e-4)
    assert values["corner"] / values["typical"] == pytest.approx(corner_factors.capacitor_factor(corner, 20e-6, 20e-6),
                                                                 rel=1e-4)


def test_mim_unit_of_one_picofarad():
    # side s of wc: 2.00 s^2 + 0.76 s = 1000 fF gives s = 22.1715 um, drawn 0.025 um wider
    assert corner_factors.mim_square_side(1e-12) == pytest.approx(22.1965e-6, rel=1e-5)


# compensation of R1
def slope_at_27(run):
    (t0, r0), (t1, r1), (t2, r2) = sorted(run.items())
    slope = (r0 * (t1 - t2) / ((t0 - t1) * (t0 - t2)) + r1 * (2 * t1 - t0 - t2) / ((t1 - t0) * (t1 - t2))
             + r2 * (t1 - t0) / ((t2 - t0) * (t2 - t1)))
    return slope / r1


def test_compensating_share_against_the_one_off_run():
    # the quadratic through the run's three points has -1.4643e-3/K (res_xhigh_po) and 1.4074e-3/K
    # (res_generic_nd__hv) at 27 C, so a share of 0.4901; the files give -1.47e-3 and 1.4084e-3, 0.4893
    falling, rising = slope_at_27(XHIGH_RUN), slope_at_27(DIFFUSION_RUN)
    assert falling == pytest.approx(-1.4643e-3, rel=1e-3) and rising == pytest.approx(1.4074e-3, rel=1e-3)
    assert corner_factors.first_order_coefficient("res_xhigh_po") == pytest.approx(-1.47e-3, rel=1e-9)
    assert corner_factors.first_order_coefficient("res_generic_nd__hv") == pytest.approx(1.408391e-3, rel=1e-6)
    assert corner_factors.compensating_share() == pytest.approx(rising / (rising - falling), abs=0.005)
    assert corner_factors.compensating_share() == pytest.approx(0.4893, abs=5e-4)


def test_end_point_share_against_the_one_off_run():
    # (27.79 - 34.99) / 31.53 = -0.22835 and (2.967 - 2.358) / 2.598 = 0.23441, so 0.23441 / 0.46276 = 0.5065
    falling = (XHIGH_RUN[125] - XHIGH_RUN[-40]) / XHIGH_RUN[27]
    rising = (DIFFUSION_RUN[125] - DIFFUSION_RUN[-40]) / DIFFUSION_RUN[27]
    assert corner_factors.end_point_share() == pytest.approx(rising / (rising - falling), abs=0.005)


def pair_run(folder, models, diffusion):
    text = (f"* res_xhigh_po and res_generic_nd__hv over temperature\n{models}"
            f"V1 a 0 0.1\nX1 a 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=10\nV2 b 0 0.1\n{diffusion}\n.control\n")
    for temp in (-40, 27, 125):
        name = f"{temp}".replace("-", "m")
        text += (f"option temp={temp}\nop\nlet x = -0.1 / i(V1)\nlet n = -0.1 / i(V2)\n"
                 f"echo \"x{name} = $&x\"\necho \"n{name} = $&n\"\n")
    values = spice(folder, "pair", text + ".endc\n.end\n")
    share = corner_factors.end_point_share()
    return {temp: share * values[f"x{name}"] / values["x27"] + (1 - share) * values[f"n{name}"] / values["n27"]
            for temp, name in ((-40, "m40"), (27, "27"), (125, "125"))}


def test_compensated_pair_in_the_ngspice_library(tmp_path):
    # the files' end-point share gives about +1.0 % at both ends, the second-order rest; the diffusion is the
    # resistor element of the kit's subcircuit without its junction diodes, whose model needs the MOS corner files
    models = corner_models("typ", "typ") + f".include {REFERENCE}/sky130_fd_pr__res_xhigh_po.model.spice\n"
    pair = pair_run(tmp_path, models, "R2 b 0 sky130_fd_pr__res_generic_nd__hv w=0.42 l=10")
    assert pair[-40] == pytest.approx(pair[125], rel=1e-3)
    assert abs(pair[125] - 1) < 0.011


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: signoff loads libs.tech/combined, where the body of res_xhigh_po is a "
                   "behavioural resistor whose model's tc1 ngspice does not apply, so the body has no temperature "
                   "coefficient and the pair drifts with the diffusion's")
def test_compensated_pair_in_the_library_that_signoff_loads(tmp_path):
    # the carrier budget of the architecture's section Carrier accuracy allows 4 % from -40 C to 125 C
    pair = pair_run(tmp_path, f".lib {COMBINED} tt\n", "X2 b 0 0 sky130_fd_pr__res_generic_nd__hv w=0.42 l=10")
    assert abs(pair[-40] - 1) <= 0.04 and abs(pair[125] - 1) <= 0.04


# offset
def test_threshold_coefficients_come_from_mismatch():
    for device in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        assert budget.threshold_coefficient(device) == mismatch.THRESHOLD_MV_UM[device] * 1e-9


def test_offset_split_by_hand():
    # 2 x (8.2e-9 / 0.5e-3)^2 = 5.3792e-10 m2 = 537.92 um2; sqrt(2) x 8.2e-9 / sqrt(160e-12) = 0.916788 mV
    assert budget.least_area("nfet_g5v0d10v5", 0.5e-3) == pytest.approx(537.92e-12, rel=1e-9)
    assert budget.input_sigma("nfet_g5v0d10v5", 160e-12) == pytest.approx(0.916788e-3, rel=1e-6)
    # PMOS sources at half the pair's gm: 2 x (0.5 x 12e-9 / 0.4e-3)^2 = 450 um2, and back to 0.4 mV
    assert budget.least_area("pfet_g5v0d10v5", 0.4e-3, 0.5) == pytest.approx(450e-12, rel=1e-9)
    assert budget.input_sigma("pfet_g5v0d10v5", 450e-12, 0.5) == pytest.approx(0.4e-3, rel=1e-9)
    # NMOS sinks at 0.3 of the pair's gm: 2 x (0.3 x 8.2e-9 / 0.25e-3)^2 = 193.651 um2
    assert budget.least_area("nfet_g5v0d10v5", 0.25e-3, 0.3) == pytest.approx(193.6512e-12, rel=1e-6)
    # sqrt(0.5^2 + 0.4^2 + 0.25^2) = 0.687386 mV, at the output 3 x 3 x 0.687386 = 6.18648 mV
    total = budget.total_sigma(0.5e-3, 0.4e-3, 0.25e-3)
    assert total == pytest.approx(0.687386e-3, rel=1e-6)
    assert budget.total_sigma(0.25e-3, 0.4e-3, 0.5e-3) == total
    assert budget.output_offset(total, 870e3, 435e3) == pytest.approx(2.062159e-3, rel=1e-6)
    assert budget.output_offset_3sigma(total, 870e3, 435e3) == pytest.approx(6.186477e-3, rel=1e-6)


# loop gain and dead time
def test_loop_unity_gain_by_hand():
    # 5 / (2 pi x 17.4e-6) = 45.734 kHz, at 1.22 and 0.80 of it 37.49 and 57.17 kHz; 320 kHz / pi = 101.86 kHz
    assert budget.loop_unity_gain(17.4e-6) == pytest.approx(45734.2, rel=1e-5)
    assert budget.loop_unity_gain(17.4e-6 * 1.22) == pytest.approx(37487.0, rel=1e-5)
    assert budget.loop_unity_gain(17.4e-6 * 0.80) == pytest.approx(57167.7, rel=1e-5)
    assert budget.unity_gain_bound(320e3) == pytest.approx(101859.2, rel=1e-6)


def test_deadtime_estimate_by_hand():
    # E = 2 x 3.6 x 10e-9 x 320e3 = 23.04 mV; 4 E/(pi n) over 1 + 46/(2.5 n): n = 3: 9.7785 / 7.1333 = 1.37082 mV,
    # n = 5: 5.8671 / 4.68 = 1.25366 mV, n = 7: 4.19079 / 3.62857 = 1.15494 mV; root-sum-square 2.18740 mV over
    # sqrt(2 x 10e-3 x 32) = 0.8 V is 0.27343 %
    assert budget.deadtime_error(3.6, 10e-9, 320e3) == pytest.approx(23.04e-3, rel=1e-12)
    assert budget.deadtime_thd(3.6, 10e-9, 320e3, 10e-3, 2.5e3, 46e3) == pytest.approx(2.73425e-3, rel=1e-5)


def test_deadtime_estimate_counts_only_harmonics_in_band():
    # a band of 22.5 kHz adds n = 9: 4 x 23.04 / (9 pi) = 3.25949 mV over 1 + 46/22.5 = 3.04444, 1.07064 mV
    wider = budget.deadtime_thd(3.6, 10e-9, 320e3, 10e-3, 2.5e3, 46e3, band=22.5e3)
    assert wider == pytest.approx(math.sqrt(2.18739e-3 ** 2 + 1.07064e-3 ** 2) / 0.8, rel=1e-5)
    assert budget.deadtime_thd(3.6, 10e-9, 320e3, 10e-3, 2.5e3, 46e3, band=22.4e3) == pytest.approx(2.73425e-3,
                                                                                                    rel=1e-5)


# THD+N post-processing
def synthetic(step=50e-9, periods=4.0, amplitude=25e-3):
    # a 2.5 kHz sine with 0.1 % third, 0.05 % fifth and 0.02 % at 20 kHz, which count, and a 10 % tone at
    # 20.625 kHz and a 40 % carrier at 640 kHz, which must not
    count = round(periods / 2.5e3 / step) + 1
    times = [i * step for i in range(count)]
    parts = ((1.0, 2.5e3), (1e-3, 7.5e3), (5e-4, 12.5e3), (2e-4, 20e3), (0.1, 20.625e3), (0.4, 640e3))
    values = [sum(amplitude * share * math.sin(2 * math.pi * frequency * time + 0.3) for share, frequency in parts)
              for time in times]
    return times, values


def test_thdn_of_a_known_waveform():
    times, values = synthetic()
    assert thdn(times, values, 2.5e3) == pytest.approx(math.sqrt(1e-3 ** 2 + 5e-4 ** 2 + 2e-4 ** 2), rel=1e-6)


def test_thdn_takes_four_periods_from_the_start():
    times, values = synthetic(periods=5.0)
    later = [time + 1e-3 for time in times]
    assert thdn(later, values, 2.5e3, start=1e-3 + 0.4e-3) == pytest.approx(1.135782e-3, rel=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda times, values: (times[:-400], values[:-400]), "fewer than 4 periods"),
    (lambda times, values: (times[:5] + [times[5] + 5e-9] + times[6:], values), "not evenly spaced"),
    (lambda times, values: ([time * 1.00001 for time in times], values), "not a whole number"),
    (lambda times, values: (times, [0.0] * len(values)), "no amplitude"),
    (lambda times, values: (times, values[:-1]), "times and"),
])
def test_thdn_refuses_bad_samples(change, message):
    with pytest.raises(LoopError, match=message):
        thdn(*change(*synthetic()), 2.5e3)


def test_wrdata_garbled_or_missing(tmp_path):
    path = tmp_path / "deadtime_loop.dat"
    path.write_text(" 0.0 1.0\n 1e-8 2,0\n")
    with pytest.raises(LoopError, match="line 2"):
        read_wrdata(path)
    with pytest.raises(LoopError, match="cannot read"):
        read_wrdata(tmp_path / "missing.dat")


def test_deck_without_its_dead_time_line(tmp_path, monkeypatch):
    deck = tmp_path / "deadtime_loop.sp"
    deck.write_text(deadtime_loop.DECK.read_text().replace(".param td=10n\n", ""))
    monkeypatch.setattr(deadtime_loop, "DECK", deck)
    with pytest.raises(LoopError, match="not one"):
        deadtime_loop.deck(10e-9)


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    began = time.monotonic()
    results = deadtime_loop.run([10e-9, 6e-9], tmp_path_factory.mktemp("deadtime_loop"))
    print(f"behavioural loop, two runs at once: {time.monotonic() - began:.1f} s")
    return results


# The estimate leaves out the carrier ripple of the load current and the 15 pF at each output, and taking the
# loop's attenuation as |1 + f_UG/(j f)| instead of 1 + f_UG/f would raise it by 21 %. The loop itself moved by
# 1.3 % from 2 ns to 1 ns of maximum step (0.2784 % and 0.2821 %). A tolerance of 25 % still fails a factor of 2
# (-50 % or +100 %).
def test_deadtime_estimate_against_the_loop_at_10_ns(loop):
    estimate = budget.deadtime_thd(3.6, 10e-9, 320e3, 10e-3, 2.5e3, budget.loop_unity_gain(870e3 * 20e-12))
    assert loop[10e-9][0] == pytest.approx(estimate, rel=0.25)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: at 6 ns the estimate (0.165 %) is 37 % above the loop (0.1205 %); the loop's "
                   "THD+N is not linear in the dead time as the estimate is (0.062 % at 4 ns, 0.278 % at 10 ns, "
                   "0.996 % at 25 ns), so the two meet near 10 ns only")
def test_deadtime_estimate_against_the_loop_at_6_ns(loop):
    estimate = budget.deadtime_thd(3.6, 6e-9, 320e3, 10e-3, 2.5e3, budget.loop_unity_gain(870e3 * 20e-12))
    assert loop[6e-9][0] == pytest.approx(estimate, rel=0.25)


@pytest.mark.parametrize("dead_time", [10e-9, 6e-9])
def test_loop_thdn_against_ngspice_fourier(loop, dead_time):
    # four periods with the noise bins against the harmonics of the last period alone
    assert loop[dead_time][0] == pytest.approx(loop[dead_time][1], rel=0.1)


def test_loop_distortion_grows_with_dead_time(loop):
    assert loop[10e-9][0] > 1.5 * loop[6e-9][0]


# the entry point
def test_entry_point_prints_every_corner():
    result = subprocess.run([sys.executable, "-m", "myskyclassdcells.budget"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert all(re.fullmatch(r"[\w.]+", name) for name in figures)
    for corner in ("tt", "slow_cold", "fast_hot"):
        for name in ("ramp_slope_v_per_us", "carrier_khz", "rfb_cint_us", "rfb_cint_min_us", "f_ug_khz",
                     "offset_pair_area_min_um2", "offset_input_sigma_mv", "deadtime_thd_6ns_pct"):
            assert f"{corner}.{name}" in figures
    assert float(figures["tt.f_ug_khz"]) == pytest.approx(45.73, abs=0.01)
    assert float(figures["tt.rfb_cint_us"]) == pytest.approx(17.4, abs=1e-3)


def test_entry_point_fails_without_the_kit(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path / "nokit")}
    result = subprocess.run([sys.executable, "-m", "myskyclassdcells.budget"], cwd=ROOT, capture_output=True,
                            text=True, env=environment)
    assert result.returncode == 1 and "cannot read the model file" in result.stderr and not result.stdout


def test_main_fails_on_missing_limits(tmp_path, capsys):
    assert budget.main(limits=tmp_path / "classd.limits.toml") == 1
    assert "cannot read" in capsys.readouterr().err


# refusals
@pytest.mark.parametrize("bad", [None, 0, -1.0, math.nan, math.inf, True, "3.6"])
@pytest.mark.parametrize("function, arguments", [
    (budget.ramp_slope, (3.6, 244e3, 16e-12)),
    (budget.carrier_frequency, (7.4e-6, 3.6, 16e-12)),
    (budget.carrier_frequency_of_r1, (244e3, 16e-12)),
    (budget.carrier_slope, (3.6, 320e3)),
    (budget.ripple_slope, (3.6, 0.2, 870e3, 435e3, 20e-12)),
    (budget.full_scale_input, (3.6, 870e3, 435e3)),
    (budget.least_rfb_cint, (320e3,)),
    (budget.stability_margin, (17.4e-6, 320e3)),
    (budget.precharge_period, (23.4e3, 25e-12)),
    (budget.input_sigma, ("nfet_g5v0d10v5", 160e-12, 1.0)),
    (budget.least_area, ("nfet_g5v0d10v5", 0.5e-3, 1.0)),
    (budget.total_sigma, (0.5e-3, 0.4e-3)),
    (budget.output_offset, (1e-3, 870e3, 435e3)),
    (budget.loop_unity_gain, (17.4e-6,)),
    (budget.unity_gain_bound, (320e3,)),
    (budget.deadtime_thd, (3.6, 10e-9, 320e3, 10e-3, 2.5e3, 46e3)),
])
def test_non_positive_or_missing_inputs_raise(function, arguments, bad):
    for i, argument in enumerate(arguments):
        if isinstance(argument, str):
            continue
        if function is budget.ripple_slope and i == 1 and bad == 0:
            continue
        changed = list(arguments)
        changed[i] = bad
        with pytest.raises(SizingError):
            function(*changed)


def test_zero_input_is_a_valid_ripple_input_and_a_negative_one_is_not():
    assert budget.ripple_slope(3.6, 0, 870e3, 435e3, 20e-12) > 0
    with pytest.raises(SizingError, match="vin"):
        budget.ripple_slope(3.6, -0.1, 870e3, 435e3, 20e-12)


def test_unknown_devices_raise():
    with pytest.raises(SizingError, match="nfet_g5v0d10v6"):
        budget.least_area("nfet_g5v0d10v6", 0.5e-3)
    with pytest.raises(ModelError, match="res_generic_po"):
        corner_factors.resistor_factor(TT, "res_generic_po")
    with pytest.raises(ModelError, match="width"):
        corner_factors.resistor_factor(TT, "res_generic_nd__hv")
    with pytest.raises(ModelError, match="typ, high or low"):
        corner_factors.resistor_factor(Corner("hot", 3.6, 125.0, "hot", "low"), "res_high_po")
    with pytest.raises(ModelError, match="do not compensate"):
        corner_factors.compensating_share("res_high_po")


def test_missing_kit_raises(tmp_path):
    for call in (lambda kit: corner_factors.resistor_factor(FAST_HOT, "res_high_po", kit=kit),
                 lambda kit: corner_factors.resistor_factor(FAST_HOT, "res_xhigh_po", kit=kit),
                 lambda kit: corner_factors.capacitor_factor(FAST_HOT, 20e-6, 20e-6, kit=kit),
                 lambda kit: corner_factors.compensating_share(kit=kit)):
        with pytest.raises(ModelError, match="cannot read the model file"):
            call(tmp_path / "nokit")


def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ModelError, match="PDK_ROOT"):
        corner_factors.resistor_factor(FAST_HOT, "res_high_po")


def test_copied_kit_gives_the_same_factors(tmp_path):
    kit = copied_kit(tmp_path)
    assert corner_factors.rc_factor(FAST_HOT, "res_high_po", 20e-6, 20e-6, kit=kit) == \
        corner_factors.rc_factor(FAST_HOT, "res_high_po", 20e-6, 20e-6)


@pytest.mark.parametrize("part, old, new, message, call", [
    ("libs.tech/ngspice/r+c/res_low__cap_low__lin.spice", "sky130_fd_pr__res_high_po__var = -0.125",
     "sky130_fd_pr__res_high_po__var = -O.125", "not a number",
     lambda kit: corner_factors.resistor_factor(FAST_HOT, "res_high_po", kit=kit)),
    ("libs.tech/ngspice/r+c/res_low__cap_low__lin.spice", "camimc=  1.778e-15", "camimc=  1.778e-15x",
     "not a number", lambda kit: corner_factors.capacitor_factor(FAST_HOT, 20e-6, 20e-6, kit=kit)),
    ("libs.tech/ngspice/r+c/res_low__cap_low__lin.spice", "+ camimc=  1.778e-15", "+ camimc",
     "no parameter camimc", lambda kit: corner_factors.capacitor_factor(FAST_HOT, 20e-6, 20e-6, kit=kit)),
    ("libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice", ".param   tc1rpolybody= .514e-3", "",
     "no parameter tc1rpolybody", lambda kit: corner_factors.resistor_factor(FAST_HOT, "res_high_po", kit=kit)),
    ("libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice", ".param   tc2rsn_h= 4.233e-7",
     ".param   tc2rsn_h= 4.233e-7e", "not a number", lambda kit: corner_factors.compensating_share(kit=kit)),
    ("libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice", "+ tc1 = -1.47e-3", "+ tc1 = ",
     "not a number|no parameter", lambda kit: corner_factors.resistor_factor(FAST_HOT, "res_xhigh_po", kit=kit)),
    ("libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po.model.spice",
     "rsh = {rsheet*(1+sky130_fd_pr__res_high_po__var)*(1+res_match)}", "rsh = {rsheet*(1+res_match)}",
     "no longer computed", lambda kit: corner_factors.resistor_factor(FAST_HOT, "res_high_po", kit=kit)),
    ("libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice", "tc1 = 0 tc2 = 0.0",
     "tc1 = 1e-4 tc2 = 0.0", "temperature coefficient",
     lambda kit: corner_factors.capacitor_factor(FAST_HOT, 20e-6, 20e-6, kit=kit)),
])
def test_garbled_or_changed_model_files_raise(tmp_path, part, old, new, message, call):
    kit = copied_kit(tmp_path)
    edit(kit / part, old, new)
    with pytest.raises(ModelError, match=message):
        call(kit)


def test_missing_corner_file_raises(tmp_path):
    kit = copied_kit(tmp_path)
    (kit / "libs.tech/ngspice/r+c/res_high__cap_high__lin.spice").unlink()
    with pytest.raises(ModelError, match="cannot read the model file"):
        corner_factors.resistor_factor(SLOW_COLD, "res_high_po", kit=kit)


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = \"tt\"\nvdd = 3.6\n", "lacks or garbles"),
    ("[[corner]]\nname = \"tt\"\nvdd = \"high\"\ntemp = 27\n", "lacks or garbles"),
    ("[[corner]]\nname = \"tt\"\nvdd = 3.6\ntemp = 27\nres = \"hot\"\ncap = \"low\"\n", "has res"),
    ("[[corner]]\nname = \"slow_cold\"\nvdd = 2.7\ntemp = -40\nres = \"high\"\ncap = \"high\"\n", "no corner tt"),
    ("[[corner]\nname = \"tt\"\n", "is not valid TOML"),
])
def test_garbled_corners_raise(tmp_path, text, message):
    path = tmp_path / "classd.limits.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        budget.corners(path)


def test_missing_carrier_row_raises(tmp_path):
    path = tmp_path / "classd.limits.toml"
    path.write_text("[[spec]]\nname = \"carrier\"\nmax = 352\n")
    with pytest.raises(SizingError, match="least carrier"):
        budget.lowest_carrier(path)
