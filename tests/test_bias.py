import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bias_dc
import bias_startup
from myskyclassdcells import mismatch

CASE = ROOT / "tests" / "cases" / "bias" / "bias_dc_tt.txt"
# sheet resistance of res_high_po in the kit's combined models at typical resistors (ohm)
HIGH_PO_SHEET = 325.0


def rows():
    config = tomllib.loads((ROOT / "signoff" / "classd.toml").read_text())
    return {row["name"]: row for row in config["spec"]}


def holds(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def sweep_text(currents=None, iq=8e-6, changes=None, margins=None):
    """A sweep file of tb_bias_dc from 2.7 V to 5.5 V in 50 mV steps, each output rising linearly by its change
    in % from its current at 2.7 V, and each saturation margin rising from its value (V) at 2.7 V by 0.1 V a
    volt."""
    currents = currents or {name: 2e-6 for name in bias_dc.OUTPUTS}
    changes = changes or {name: 2.0 for name in bias_dc.OUTPUTS}
    margins = margins or {name: 0.2 for name in bias_dc.MARGINS}
    lines = [" ".join(bias_dc.COLUMNS)]
    for step in range(57):
        vdd = 2.7 + 0.05 * step
        share = (vdd - 2.7) / 2.8
        values = [vdd, iq] + [currents[name] * (1 + changes[name] / 100 * share) for name in bias_dc.OUTPUTS]
        values += [margins[name] + 0.1 * (vdd - 2.7) for name in bias_dc.MARGINS]
        lines.append(" ".join(f"{value:.10e}" for value in values))
    return "\n".join(lines) + "\n"


def dc_figures(text, vdd=3.6):
    return bias_dc.figures(bias_dc.read_sweep(text), vdd)


def run_script(script, path, env=None):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), str(path)], capture_output=True,
                          text=True, env=env)


# dc bench
def test_dc_figures_of_a_flat_sweep():
    values = dc_figures(sweep_text())
    assert values["ibp0_2v7_ua"] == pytest.approx(2.0)
    assert values["ibp0_5v5_ua"] == pytest.approx(2.04)
    assert values["ibp_dvdd_pct"] == pytest.approx(2.0)
    assert values["iq_ua"] == pytest.approx(8.0)


@pytest.mark.parametrize("order", [("ibp0", "ibp3"), ("ibp3", "ibp0")])
def test_dc_worst_change_in_both_orders(order):
    changes = {name: 1.0 for name in bias_dc.OUTPUTS}
    changes[order[0]], changes[order[1]] = 3.0, -5.0
    assert dc_figures(sweep_text(changes=changes))["ibp_dvdd_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("order", [("ibn0", "ibn1"), ("ibn1", "ibn0")])
def test_dc_least_and_greatest_current_in_both_orders(order):
    currents = {name: 2e-6 for name in bias_dc.OUTPUTS}
    currents[order[0]], currents[order[1]] = 1.5e-6, 2.5e-6
    values = dc_figures(sweep_text(currents=currents))
    assert values["ibn_min_ua"] == pytest.approx(1.5 * (1 + 0.02 * 0.9 / 2.8))
    assert values["ibn_max_ua"] == pytest.approx(2.5 * (1 + 0.02 * 0.9 / 2.8))


@pytest.mark.parametrize("change, passes", [(5.99, True), (6.01, False)])
def test_dc_change_just_past_its_limit_fails_its_row(change, passes):
    changes = {name: 1.0 for name in bias_dc.OUTPUTS}
    changes["ibn1"] = change
    value = dc_figures(sweep_text(changes=changes))["ibn_dvdd_pct"]
    assert holds(rows()["bias_ibn_vdd"], value) is passes


@pytest.mark.parametrize("iq, row, passes", [(19.99e-6, "bias_iq", True), (20.01e-6, "bias_iq", False),
                                             (14.99e-6, "bias_iq_tt", True), (15.01e-6, "bias_iq_tt", False)])
def test_dc_own_current_just_past_its_limit_fails_its_row(iq, row, passes):
    assert holds(rows()[row], dc_figures(sweep_text(iq=iq))["iq_ua"]) is passes


@pytest.mark.parametrize("current, row, passes", [(1.01e-6, "bias_ibp_low", True), (0.99e-6, "bias_ibp_low", False),
                                                  (4.19e-6, "bias_ibp_high", True), (4.21e-6, "bias_ibp_high", False)])
def test_dc_current_just_past_its_band_fails_its_row(current, row, passes):
    currents = {name: 2e-6 for name in bias_dc.OUTPUTS}
    currents["ibp2"] = current
    changes = {name: 0.0 for name in bias_dc.OUTPUTS}
    values = dc_figures(sweep_text(currents=currents, changes=changes))
    figure = rows()[row]["figure"].split(".")[1]
    assert holds(rows()[row], values[figure]) is passes


@pytest.mark.parametrize("order", [("mp2", "mnd"), ("mnd", "mp2")])
def test_dc_least_margin_in_both_orders(order):
    margins = {name: 0.3 for name in bias_dc.MARGINS}
    margins[order[0]], margins[order[1]] = 0.12, 0.05
    values = dc_figures(sweep_text(margins=margins))
    assert values["casc_margin_v"] == pytest.approx(0.05)
    assert values[f"margin_{order[0]}_v"] == pytest.approx(0.12)


@pytest.mark.parametrize("margin, passes", [(0.001, True), (-0.001, False)])
def test_dc_margin_just_past_its_limit_fails_its_row(margin, passes):
    margins = {name: 0.3 for name in bias_dc.MARGINS}
    margins["mn2"] = margin
    assert holds(rows()["bias_casc_margin"], dc_figures(sweep_text(margins=margins))["casc_margin_v"]) is passes


def test_dc_margin_is_the_least_over_the_sweep():
    text = sweep_text().splitlines()
    words = text[30].split()
    words[bias_dc.COLUMNS.index("m_mpc")] = "-2.0e-02"
    text[30] = " ".join(words)
    assert dc_figures("\n".join(text) + "\n")["casc_margin_v"] == pytest.approx(-0.02)


def test_dc_missing_file_fails(tmp_path):
    result = run_script("bias_dc.py", tmp_path / "none.txt", env={"SIGNOFF_VDD": "3.6", "PATH": ""})
    assert result.returncode != 0 and "bias_dc:" in result.stderr


@pytest.mark.parametrize("damage", ["header", "margin", "number", "short", "empty", "nan"])
def test_dc_garbled_file_fails(tmp_path, damage):
    lines = sweep_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("i(vn1)", "i(vn2)")
    elif damage == "margin":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    elif damage == "number":
        lines[5] = lines[5].replace("e-06", "x-06", 1)
    elif damage == "short":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif damage == "empty":
        lines = []
    else:
        lines[5] = " ".join(lines[5].split()[:-1] + ["nan"])
    path = tmp_path / "bias_dc.txt"
    path.write_text("\n".join(lines) + "\n")
    result = run_script("bias_dc.py", path, env={"SIGNOFF_VDD": "3.6", "PATH": ""})
    assert result.returncode != 0 and "bias_dc:" in result.stderr


def test_dc_supply_outside_the_sweep_or_unset_fails(tmp_path):
    path = tmp_path / "bias_dc.txt"
    path.write_text(sweep_text())
    assert run_script("bias_dc.py", path, env={"SIGNOFF_VDD": "5.8", "PATH": ""}).returncode != 0
    assert run_script("bias_dc.py", path, env={"PATH": ""}).returncode != 0


def test_dc_output_of_the_wrong_direction_fails():
    currents = {name: 2e-6 for name in bias_dc.OUTPUTS}
    currents["ibn0"] = -2e-6
    with pytest.raises(bias_dc.BenchError):
        dc_figures(sweep_text(currents=currents))


# start-up bench
def wave_text(settle=None, final=None, reference=2e-6, end_us=40.0, peaks=None):
    """A waveform file of tb_bias_startup: every ramped output rises linearly to its reference value at its
    settling time (us), and stays there, except for a peak of the given multiple of its final value at 5 us."""
    settle = settle or {}
    peaks = peaks or {}
    lines = [" ".join(bias_startup.COLUMNS)]
    for step in range(int(end_us * 10) + 1):
        time = step / 10
        values = [time * 1e-6]
        for column in bias_startup.COLUMNS[1:]:
            if column in ("i(vp3)", "i(vn3)", "i(vp4)", "i(vn4)"):
                values.append(reference)
                continue
            reach = settle.get(column, 12.0)
            target = (final or {}).get(column, reference)
            if step == 50 and column in peaks:
                values.append(target * peaks[column])
                continue
            values.append(target * min(1.0, time / reach))
        lines.append(" ".join(f"{value:.10e}" for value in values))
    return "\n".join(lines) + "\n"


def startup_figures(text):
    return bias_startup.figures(bias_startup.read_waves(text))


def test_startup_of_a_clean_ramp():
    values = startup_figures(wave_text())
    assert values["started"] == 1
    assert values["settle_2v7_us"] == pytest.approx(11.5, abs=0.11)


@pytest.mark.parametrize("reach, started", [(29.0, 1), (32.0, 0)])
def test_startup_just_past_its_window_fails_its_row(reach, started):
    # a linear rise enters the 5 % band at 0.95 of its reach
    values = startup_figures(wave_text(settle={"i(vn2)": reach}))
    assert values["start_5v5"] == started
    assert holds(rows()["bias_startup"], values["started"]) is bool(started)


@pytest.mark.parametrize("order", [("i(vp1)", "i(vn1)"), ("i(vn1)", "i(vp1)")])
def test_startup_latest_output_in_both_orders(order):
    values = startup_figures(wave_text(settle={order[0]: 14.0, order[1]: 24.0}))
    assert values["settle_2v7_us"] == pytest.approx(0.95 * 24.0, abs=0.11)


def test_startup_peaks_of_a_clean_ramp():
    values = startup_figures(wave_text(peaks={"i(vp5)": 3.0}))
    assert values["peak_ratio"] == pytest.approx(1.0)
    assert values["peak_fast_ua"] == pytest.approx(6.0)
    assert values["peak_fast_ratio"] == pytest.approx(3.0)


@pytest.mark.parametrize("peak, passes", [(1.99, True), (2.01, False)])
def test_startup_peak_just_past_its_limit_fails_its_row(peak, passes):
    values = startup_figures(wave_text(peaks={"i(vn2)": peak}))
    assert holds(rows()["bias_startup_peak"], values["peak_ratio"]) is passes


@pytest.mark.parametrize("order", [("i(vp1)", "i(vn2)"), ("i(vn2)", "i(vp1)")])
def test_startup_greatest_peak_in_both_orders(order):
    values = startup_figures(wave_text(peaks={order[0]: 1.4, order[1]: 1.8}))
    assert values["peak_ratio"] == pytest.approx(1.8)


def test_startup_peak_against_a_held_copy_at_zero_fails(tmp_path):
    text = wave_text(reference=1e-9)
    path = tmp_path / "bias_startup.txt"
    path.write_text(text)
    result = run_script("bias_startup.py", path)
    assert "peak_ratio = 1e+06" in result.stdout
    assert not holds(rows()["bias_startup_peak"], 1e6)


def test_startup_resting_at_zero_fails():
    values = startup_figures(wave_text(final={"i(vp1)": 1e-9}))
    assert values["start_2v7"] == 0 and values["started"] == 0


def test_startup_against_a_reference_at_zero_fails():
    values = startup_figures(wave_text(reference=1e-9))
    assert values["started"] == 0


def test_startup_missing_file_fails(tmp_path):
    result = run_script("bias_startup.py", tmp_path / "none.txt")
    assert result.returncode != 0 and "bias_startup:" in result.stderr


@pytest.mark.parametrize("damage", ["header", "fast", "number", "short", "time", "cut"])
def test_startup_garbled_file_fails(tmp_path, damage):
    text = wave_text(end_us=25.0) if damage == "cut" else wave_text()
    lines = text.splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("time", "t")
    elif damage == "fast":
        lines = [" ".join(line.split()[:-2]) for line in lines]
    elif damage == "number":
        lines[3] = lines[3].replace("e-06", "x-06", 1)
    elif damage == "short":
        lines[3] = " ".join(lines[3].split()[:-1])
    elif damage == "time":
        lines[3], lines[4] = lines[4], lines[3]
    path = tmp_path / "bias_startup.txt"
    path.write_text("\n".join(lines) + "\n")
    result = run_script("bias_startup.py", path)
    assert result.returncode != 0 and "bias_startup:" in result.stderr


# hand calculation
def fixture_figures():
    values = {}
    for line in CASE.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def drawn_resistor_ohm():
    cells = {cell["name"]: cell for cell in tomllib.loads((ROOT / "cells" / "driver.toml").read_text())["cell"]}
    resistor = cells["bias_res"]
    assert resistor["device"] == "res_high_po" and resistor["pattern"] == "single"
    return HIGH_PO_SHEET * resistor["l"] / resistor["w"] * resistor["units"][0]


def test_tt_current_against_the_drawn_resistor_and_the_simulated_gate_voltages():
    # Vgs of MN1 less Vgs of MN2 across the drawn resistor; the factor 1.25 catches a resistor or a current off by
    # a factor of 2, and leaves room for the resistor's heads and the kit's width correction
    values = fixture_figures()
    vgs1 = values["vnb_v"]
    vgs2 = values["vnb_v"] - values["vnr_v"]
    hand_ua = (vgs1 - vgs2) / drawn_resistor_ohm() * 1e6
    ratio = values["ibp0_ua"] / hand_ua
    assert 1 / 1.25 < ratio < 1.25, (hand_ua, values["ibp0_ua"])


# mismatch rows
# from a scratch ngspice run on the schematic netlist at tt and 3.6 V: the change of the current for 1 mV between
# the gates of MN1 and MN2 (%), for 1 % of R (%), and gm/Id of MP1's and MN1's fingers (1/V)
CURRENT_PCT_PER_MV = 1.39
CURRENT_PER_RESISTOR = 1.44
GM_ID_P = 5.53
GM_ID_N = 9.79
# res_high_po sheet mismatch of the kit's models_global.spice, times the root of a strip's area in um
HIGH_PO_MISMATCH = 2.06e-2


def gate_area(cell, device_units=1):
    cells = {cell["name"]: cell for cell in tomllib.loads((ROOT / "cells" / "driver.toml").read_text())["cell"]}
    entry = cells[cell]
    return entry["w"] * entry["l"] * entry["fingers"] * entry.get("units", 1) * device_units


def hand_sigmas_pct():
    mn1 = gate_area("bias_mn_mirror")
    mn2 = 2 * gate_area("bias_mn_k")
    mp = gate_area("bias_mp_mirror", 4)
    assert mn2 == pytest.approx(4 * mn1)
    core = CURRENT_PCT_PER_MV * mismatch.threshold_sigma_mv("nfet_g5v0d10v5", mn1, mn2)
    ratio_p = GM_ID_P * mismatch.threshold_sigma_mv("pfet_g5v0d10v5", mp, mp) / 10
    through_core = CURRENT_PCT_PER_MV * ratio_p / GM_ID_N * 10
    cells = {cell["name"]: cell for cell in tomllib.loads((ROOT / "cells" / "driver.toml").read_text())["cell"]}
    resistor = cells["bias_res"]
    strip = HIGH_PO_MISMATCH / math.sqrt(resistor["w"] * resistor["l"]) * 100
    resistor_pct = CURRENT_PER_RESISTOR * strip / math.sqrt(resistor["units"][0])
    out_n = GM_ID_N * mismatch.threshold_sigma_mv("nfet_g5v0d10v5", mn1, mn1) / 10
    ibp = math.hypot(core, through_core, resistor_pct, ratio_p)
    ibn = math.hypot(core, through_core + ratio_p, resistor_pct, out_n)
    return ibp, ibn


def test_mismatch_rows_are_the_hand_values_with_their_margin():
    ibp, ibn = hand_sigmas_pct()
    assert ibp == pytest.approx(1.76, abs=0.01) and ibn == pytest.approx(2.39, abs=0.01)
    assert rows()["bias_ibp_mismatch"]["max"] == pytest.approx(mismatch.spec_limit(ibp) / 100)
    assert rows()["bias_ibn_mismatch"]["max"] == pytest.approx(mismatch.spec_limit(ibn) / 100)
    for name in ("bias_ibp_mismatch", "bias_ibn_mismatch"):
        assert rows()[name]["samples"] == 30 and rows()[name]["statistic"] == "sigma/mean"
