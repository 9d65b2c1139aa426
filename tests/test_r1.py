import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "xschem"))

import gen_r1
import r1_code
import r1_temp
from myskyclassdcells import budget
from myskyclassdcells.spicetext import logical_lines

CASES = ROOT / "tests" / "cases" / "r1"
FIXED_UNITS = 39
HALF = 1.8


def rows():
    config = tomllib.loads((ROOT / "signoff" / "classd.toml").read_text())
    return {row["name"]: row for row in config["spec"]}


def holds(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def string(fixed=FIXED_UNITS, segments=None):
    """Sensed resistance (ohm) of every code of a string of 1 kohm units, the fixed part and 31 segments."""
    segments = segments or [1.0] * 31
    ohms = [1000.0 * fixed]
    for segment in segments:
        ohms.append(ohms[-1] + 1000.0 * segment)
    return ohms


def code_log(ohms, drops=None):
    """Code lines of tb_r1_code with the sense tap at 1.8 V and FORCE above it by each code's drop (V)."""
    drops = drops or [0.02] * len(ohms)
    return "\n".join(f"r1 code {code} force {HALF + drop:.9g} sense {HALF} current {HALF / ohm:.9g}"
                     for code, (ohm, drop) in enumerate(zip(ohms, drops))) + "\n"


def code_figures(text, vdd=2 * HALF):
    return r1_code.figures(r1_code.read_codes(text), vdd)


def segment_for_step(step_pct, fixed=FIXED_UNITS, others=30):
    """A segment whose step over R_mid is step_pct, among 30 unit segments above the fixed part."""
    rest = 2 * fixed + others
    return step_pct * rest / (100 * r1_code.MID_DIVISOR - step_pct)


def temp_log(ohm=None, drift=None, probe_tc1=1e-3):
    """Lines of tb_r1_temp: each code's resistance (ohm) at 27 C, and drift (fraction) by (celsius, code)."""
    ohm = ohm or {0: 39e3, 15: 54e3, 31: 70e3}
    drift = drift or {}
    lines = []
    for celsius in r1_temp.TEMPERATURES:
        for code in r1_temp.CODES:
            value = ohm[code] * (1 + drift.get((celsius, code), 0.0))
            lines.append(f"r1 at {celsius} C code {code} force 1.82 sense {HALF} current {HALF / value:.12g}")
        lines.append(f"probe at {celsius} C {1000 * (1 + probe_tc1 * (celsius - 27)):.9g}")
    return "\n".join(lines) + "\n"


def temp_figures(text, vdd=2 * HALF):
    return r1_temp.figures(*r1_temp.read_sweep(text, vdd))


def run_script(script, path, vdd="3.6"):
    environment = {"PATH": ""} if vdd is None else {"PATH": "", "SIGNOFF_VDD": vdd}
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), str(path)], capture_output=True,
                          text=True, env=environment)


# schematic

def test_schematic_is_the_generators_output():
    assert (ROOT / "xschem" / "r1.sch").read_text() == gen_r1.schematic(), "xschem/r1.sch is stale: run gen_r1.py"


def contract():
    """Instance name to (cell, nets) of the block netlist that the schematic and the layout share."""
    expected = {"XS": ("r1_string", ["VSS"] + [f"T{n}" for n in range(1, 33)] + ["VSS"])}
    for bit in range(5):
        expected[f"XI{bit}"] = ("r1_inv", [f"TRIMF{bit}", f"TB{bit}", "VDD", "VSS"])
    for prefix, net, cell, root in (("XF", "F", "r1_tg_force", "FORCE"), ("XT", "S", "r1_tg_sense", "SENSE")):
        for level in range(1, 6):
            bit = level - 1
            for j in range(2 ** (5 - level)):
                output = root if level == 5 else f"{net}{level}_{j}"
                for side in (0, 1):
                    source = f"T{2 * j + side + 1}" if level == 1 else f"{net}{level - 1}_{2 * j + side}"
                    gates = [f"TB{bit}", f"TRIMF{bit}"] if side == 0 else [f"TRIMF{bit}", f"TB{bit}"]
                    expected[f"{prefix}{level}_{j}_{side}"] = (cell, [source, output] + gates + ["VDD", "VSS"])
    return expected


def block_netlist(text):
    lines = logical_lines(text)
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt r1 "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    instances = {}
    for line in lines[start + 1:end]:
        words = line.split()
        assert words[0] not in instances, f"{words[0]} is repeated"
        assert not any("=" in word for word in words), f"{words[0]} carries a parameter: {line}"
        instances[words[0]] = (words[-1], words[1:-1])
    return lines[start].split()[2:], instances


def test_contract_counts():
    cells = [cell for cell, _ in contract().values()]
    assert (cells.count("r1_tg_force"), cells.count("r1_tg_sense"), cells.count("r1_inv"),
            cells.count("r1_string")) == (62, 62, 5, 1)


def test_built_netlist_follows_the_contract():
    path = ROOT / "build" / "lvs" / "r1.spice"
    assert path.exists(), "build/lvs/r1.spice is missing: run make driver"
    ports, instances = block_netlist(path.read_text())
    assert ports == gen_r1.PORTS == ["VDD", "VSS", "TRIMF0", "TRIMF1", "TRIMF2", "TRIMF3", "TRIMF4", "FORCE",
                                     "SENSE"]
    assert instances == contract()


def test_netlist_check_finds_a_swapped_gate():
    path = ROOT / "build" / "lvs" / "r1.spice"
    assert path.exists(), "build/lvs/r1.spice is missing: run make driver"
    text = path.read_text().replace("XF3_1_1 F2_3 F3_1 TRIMF2 TB2", "XF3_1_1 F2_3 F3_1 TB2 TRIMF2")
    assert text != path.read_text()
    assert block_netlist(text)[1] != contract()


def test_a_symbol_without_pins_is_refused(tmp_path, monkeypatch):
    (tmp_path / "r1_string.sym").write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\n")
    monkeypatch.setattr(gen_r1, "SYMBOLS", tmp_path)
    with pytest.raises((ValueError, OSError)):
        gen_r1.schematic()


# code bench: figures of an ideal string

def test_ideal_string():
    values = code_figures(code_log(string()))
    mid = (39 + 70) / 2.1
    assert values["r_mid_kohm"] == pytest.approx(mid)
    assert values["code0_ratio"] == pytest.approx(39 / mid)
    assert values["code31_ratio"] == pytest.approx(70 / mid)
    assert values["step_min_pct"] == pytest.approx(100 / mid)
    assert values["step_max_pct"] == pytest.approx(100 / mid)
    assert values["monotonic"] == 1
    assert values["r15_kohm"] == pytest.approx(54)
    assert values["force_drop_v"] == pytest.approx(0.02)
    assert values["kelvin_ratio"] == pytest.approx(1.82 / 1.8)


@pytest.mark.parametrize("step, row, passes", [(2.49, "r1_step_max", True), (2.51, "r1_step_max", False),
                                               (1.51, "r1_step_min", True), (1.49, "r1_step_min", False)])
def test_step_just_past_its_limit_fails_its_row(step, row, passes):
    segments = [1.0] * 31
    segments[17] = segment_for_step(step)
    values = code_figures(code_log(string(segments=segments)))
    figure = rows()[row]["figure"].split(".")[1]
    assert values[figure] == pytest.approx(step, abs=1e-6)
    assert holds(rows()[row], values[figure]) is passes


@pytest.mark.parametrize("fixed, passes", [(40.5, True), (40.7, False)])
def test_code_ratios_just_past_their_limits_fail_their_rows(fixed, passes):
    # code 0 over R_mid is 2.1 F/(2 F + 31), at 0.76 for F = 40.62 units, and code 31's is 2.1 less it
    values = code_figures(code_log(string(fixed=fixed)))
    assert holds(rows()["r1_code0"], values["code0_ratio"]) is passes
    assert holds(rows()["r1_code31"], values["code31_ratio"]) is passes


@pytest.mark.parametrize("segment, passes", [(1e-4, True), (0.0, False), (-0.05, False)])
def test_a_flat_or_falling_step_fails_monotonic(segment, passes):
    segments = [1.0] * 31
    segments[9] = segment
    values = code_figures(code_log(string(segments=segments)))
    assert values["monotonic"] == int(passes)
    assert holds(rows()["r1_monotonic"], values["monotonic"]) is passes


@pytest.mark.parametrize("first, second", [(4, 22), (22, 4)])
def test_least_and_largest_step_in_both_orders(first, second):
    segments = [1.0] * 31
    segments[first], segments[second] = 0.8, 0.9
    values = code_figures(code_log(string(segments=segments)))
    assert values["step_min_code"] == first
    segments[first], segments[second] = 1.3, 1.2
    values = code_figures(code_log(string(segments=segments)))
    assert values["step_max_code"] == first


@pytest.mark.parametrize("low", [0, 6])
def test_force_drop_at_the_largest_current_in_both_orders(low):
    # code 6 is made the lowest resistance in one case, code 0 stays it in the other
    ohms = string()
    other = 6 if low == 0 else 0
    ohms[low], ohms[other] = 30e3, 31e3
    drops = [0.02] * 32
    drops[low], drops[other] = 0.3, 0.25
    values = code_figures(code_log(ohms, drops))
    assert values["force_drop_code"] == low
    assert values["force_drop_v"] == pytest.approx(0.3)
    assert values["current_max_ua"] == pytest.approx(1.8 / 30e3 * 1e6)


@pytest.mark.parametrize("damage", ["missing", "repeated", "number", "nan", "code", "zero", "negative", "short",
                                    "sense"])
def test_garbled_code_log_fails(damage):
    lines = code_log(string()).splitlines()
    if damage == "missing":
        del lines[12]
    elif damage == "repeated":
        lines[12] = lines[11]
    elif damage == "number":
        lines[12] = lines[12].replace("current", "current x")
    elif damage == "nan":
        lines[12] = lines[12].rsplit(" ", 1)[0] + " nan"
    elif damage == "code":
        lines[12] = lines[12].replace("code 12", "code 32")
    elif damage == "zero":
        lines[12] = lines[12].rsplit(" ", 1)[0] + " 0"
    elif damage == "negative":
        lines[12] = lines[12].rsplit(" ", 1)[0] + " -1e-05"
    elif damage == "short":
        lines[12] = lines[12].rsplit(" ", 2)[0]
    else:
        lines[12] = lines[12].replace(f"sense {HALF}", "sense -0.48")
    with pytest.raises(r1_code.BenchError):
        code_figures("\n".join(lines) + "\n")


@pytest.mark.parametrize("offset, passes", [(0.00099, True), (0.00101, False), (-0.00101, False)])
def test_a_sense_tap_off_half_the_supply_fails(offset, passes):
    text = code_log(string())
    if passes:
        assert code_figures(text, 2 * (HALF + offset))["monotonic"] == 1
    else:
        with pytest.raises(r1_code.BenchError, match="not at VDD/2"):
            code_figures(text, 2 * (HALF + offset))


@pytest.mark.parametrize("vdd", [None, "3,6"])
def test_code_script_fails_without_a_supply(tmp_path, vdd):
    (tmp_path / "run.log").write_text(code_log(string()))
    result = run_script("r1_code.py", tmp_path / "run.log", vdd)
    assert result.returncode != 0 and "SIGNOFF_VDD" in result.stderr


def test_code_script_fails_on_a_missing_or_empty_log(tmp_path):
    result = run_script("r1_code.py", tmp_path / "none.log")
    assert result.returncode != 0 and "r1_code:" in result.stderr
    (tmp_path / "empty.log").write_text("")
    result = run_script("r1_code.py", tmp_path / "empty.log")
    assert result.returncode != 0 and "no code 0" in result.stderr


def test_code_script_prints_the_figures(tmp_path):
    (tmp_path / "run.log").write_text(code_log(string()))
    result = run_script("r1_code.py", tmp_path / "run.log")
    assert result.returncode == 0
    assert "monotonic = 1" in result.stdout and "r31_kohm = 70" in result.stdout


# temperature bench

def test_flat_temperature_sweep():
    values = temp_figures(temp_log())
    assert values["drift_pct"] == 0
    assert values["r15_m40c_kohm"] == pytest.approx(54)


@pytest.mark.parametrize("drift, passes", [(0.0399, True), (0.0401, False), (-0.0399, True), (-0.0401, False)])
def test_drift_just_past_its_limit_fails_its_row(drift, passes):
    values = temp_figures(temp_log(drift={(125, 15): drift}))
    assert values["drift_pct"] == pytest.approx(abs(drift) * 100, abs=1e-6)
    assert holds(rows()["r1_drift"], values["drift_pct"]) is passes


@pytest.mark.parametrize("first, second", [((-40, 0), (125, 31)), ((125, 31), (-40, 0))])
def test_worst_drift_in_both_orders(first, second):
    values = temp_figures(temp_log(drift={first: 0.02, second: -0.03}))
    assert values["drift_pct"] == pytest.approx(3.0)
    assert (values["drift_worst_c"], values["drift_worst_code"]) == second


def test_a_probe_that_does_not_follow_the_temperature_fails():
    with pytest.raises(r1_code.BenchError, match="did not run at that temperature"):
        temp_figures(temp_log(probe_tc1=0.0))


@pytest.mark.parametrize("damage", ["temperature", "code", "probe", "number", "repeated", "foreign"])
def test_garbled_temperature_log_fails(damage):
    lines = temp_log().splitlines()
    if damage == "temperature":
        lines = [line for line in lines if " 125 C" not in line]
    elif damage == "code":
        lines = [line for line in lines if "at 27 C code 15" not in line]
    elif damage == "probe":
        lines = [line for line in lines if not line.startswith("probe at -40")]
    elif damage == "number":
        lines[1] = lines[1].replace("force 1.82", "force 1,82")
    elif damage == "repeated":
        lines[1] = lines[0]
    else:
        lines[1] = lines[1].replace("code 15", "code 16")
    with pytest.raises(r1_code.BenchError):
        temp_figures("\n".join(lines) + "\n")


def test_temperature_script_fails_on_a_missing_log(tmp_path):
    result = run_script("r1_temp.py", tmp_path / "none.log")
    assert result.returncode != 0 and "r1_temp:" in result.stderr


# real run and hand calculation

def driver_unit():
    """res_xhigh_po w and l and n-diffusion w and l of r1_string's unit, from cells/driver.toml."""
    cells = tomllib.loads((ROOT / "cells" / "driver.toml").read_text())["cell"]
    cell = next(cell for cell in cells if cell["name"] == "r1_string")
    assert cell["fixed"] == FIXED_UNITS and cell["series"]["device"] == "res_generic_nd__hv"
    return cell["w"], cell["l"], cell["series"]["w"], cell["series"]["l"]


CORNERS = {"tt": (3.6, "typ"), "slow_cold": (2.7, "high"), "fast_hot": (5.5, "low")}


def fixture_figures(corner):
    return code_figures((CASES / f"r1_code_{corner}.txt").read_text(), CORNERS[corner][0])


def unit_ohm(model, res, celsius=27):
    return budget.series_ohm(budget.r1_unit_parts(model, res, *driver_unit(), budget.R1_CONTACTS_OHM), celsius)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_code_rows_hold_on_the_real_runs(corner):
    values = fixture_figures(corner)
    for name in ("r1_monotonic", "r1_step_min", "r1_step_max", "r1_code0", "r1_code31"):
        row = rows()[name]
        assert holds(row, values[row["figure"].split(".")[1]]), name


def test_code_15_at_tt_by_hand():
    # 54 units of res_xhigh_po (2000 ohm a square, (2.68 - 0.0592)/(2.85 - 0.056) squares, and its two heads) in
    # series with n-diffusion (0.95 x 120 ohm a square, 8.84/(0.42 + 2 x 0.0085) squares) and the two contacts of
    # the n-diffusion strip as extracted
    hand = (FIXED_UNITS + 15) * unit_ohm("signoff", "typ")
    assert hand == pytest.approx(257.12e3, rel=1e-4)
    assert fixture_figures("tt")["r15_kohm"] * 1000 == pytest.approx(hand, rel=0.03)


def test_every_step_is_one_unit_at_tt():
    values = fixture_figures("tt")
    unit = unit_ohm("signoff", "typ")
    assert values["step_min_pct"] / 100 * values["r_mid_kohm"] * 1000 == pytest.approx(unit, rel=0.03)
    assert values["step_max_pct"] / 100 * values["r_mid_kohm"] * 1000 == pytest.approx(unit, rel=0.03)


def fixture_drifts(corner):
    text = (CASES / f"r1_temp_{corner}.txt").read_text()
    return temp_figures(text, CORNERS[corner][0])


# signoff's simulator applies no coefficient to the res_xhigh_po body, so the block drifts as its unit does with the
# n-diffusion's coefficient alone, at every code: the Kelvin connection keeps the switches out of the figure
@pytest.mark.parametrize("corner", list(CORNERS))
def test_block_drifts_as_its_unit_in_signoffs_simulator(corner):
    values = fixture_drifts(corner)
    parts = budget.r1_unit_parts("signoff", CORNERS[corner][1], *driver_unit(), budget.R1_CONTACTS_OHM)
    for code in r1_temp.CODES:
        for celsius, label in ((-40, "m40"), (125, "125")):
            hand = 100 * budget.series_drift(parts, celsius)
            assert values[f"drift{code}_{label}c_pct"] == pytest.approx(hand, abs=0.15)


@pytest.mark.xfail(strict=True, reason="listed miss: ngspice leaves out the tc1 and tc2 of the kit's res_xhigh_po body, "
                                       "an equation resistor, so the extracted block drifts +6.48 % (tt), +6.03 % "
                                       "(slow_cold) and +6.98 % (fast_hot) at 125 C against 4 %")
@pytest.mark.parametrize("corner", list(CORNERS))
def test_drift_row_holds_on_the_real_runs(corner):
    assert holds(rows()["r1_drift"], fixture_drifts(corner)["drift_pct"])


# stand-in for the r1_drift row: every code is whole units, so the block drifts as one unit does under the kit's
# coefficients; tests/test_ladder.py runs the unit in the per-device models
@pytest.mark.parametrize("model", ["device", "combined"])
@pytest.mark.parametrize("corner", list(CORNERS))
def test_unit_drift_under_the_kits_coefficients_within_the_row(model, corner):
    parts = budget.r1_unit_parts(model, CORNERS[corner][1], *driver_unit(), budget.R1_CONTACTS_OHM)
    assert 100 * abs(budget.worst_drift(parts)) <= rows()["r1_drift"]["max"]
