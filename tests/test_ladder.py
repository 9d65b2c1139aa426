import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ladder
import r1_tc

CASES = ROOT / "tests" / "cases" / "ladder"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# the kit's combined models at each corner: res_xhigh_po sheet (ohm), head factor, n-diffusion sheet before the
# 0.95 of res_generic_nd__hv (ohm), and the active CD (um), which with half of nfom_dw (8.5 nm) widens each side of
# the n-diffusion. The kit adds its poly CD corner in metres to a res_xhigh_po width in microns, so it is left out.
KIT = {"tt": (2000.0, 1.0, 120.0, 0.0),
       "slow_cold": (2300.0, 1.125, 132.0, 0.0225),
       "fast_hot": (1700.0, 0.875, 108.0, -0.0225)}
XHIGH_W, XHIGH_L = 0.69, 0.66
# the cases in tests/cases/ladder come from a run on strips of n-diffusion 9 um long with capacitance alone
ND_W, ND_L = 0.42, 9.0
FIXED_UNITS, MID_UNITS = 39, 55


def factor(celsius, tnom, tc1, tc2):
    delta = celsius - tnom
    return 1 + tc1 * delta + tc2 * delta * delta


def unit_ohm(corner, celsius=27, body_tc=True, nd_length=ND_L):
    """One unit of res_r1_comp by hand, res_xhigh_po_0p69 l=0.66 and res_generic_nd__hv w=0.42 l=nd_length.

    The kit's res_xhigh_po body is an equation resistor, whose model tc1 and tc2 ngspice does not apply, so
    body_tc=False gives the unit as ngspice simulates it. The n-diffusion model's tref is not an ngspice
    parameter, so its coefficients take the simulator's tnom of 27 C.
    """
    sheet, head, nd_sheet, active = KIT[corner]
    width = XHIGH_W - 0.056
    body = sheet * (XHIGH_L - 0.0592) / width
    if body_tc:
        body *= factor(celsius, 25, -1.47e-3 - 5e-7 * sheet, 2.7e-6)
    heads = 2 * 188.2 / (width + 1.41) * head * factor(celsius, 25, -4.3e-4, -1.3e-5)
    diffusion = 0.95 * nd_sheet * nd_length / (ND_W + 2 * (active + 0.0085)) * factor(celsius, 27, 1.405e-3, 4.233e-7)
    return body + heads + diffusion


def strip_ohm(corner, length):
    sheet, head, _, _ = KIT[corner]
    width = XHIGH_W - 0.056
    return sheet * (length - 0.0592) / width + 2 * 188.2 / (width + 1.41) * head * factor(27, 25, -4.3e-4, -1.3e-5)


def row(name):
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    return next(spec for spec in config["spec"] if spec["name"] == name)


def segment_log(segments):
    lines = [f"bin segment {index} {ohm}" for index, ohm in enumerate(segments["bin"])]
    return "\n".join(lines + [f"r1 segment {index} {ohm}" for index, ohm in enumerate(segments["r1"])])


IDEAL = {"bin": [1.0, 2.0, 4.0, 8.0, 16.0], "r1": [39.0] + [1.0] * 31}


# hand values against the tt run of the benches

def test_unit_resistance_by_hand():
    segments = ladder.read_segments((CASES / "ladder_tt.txt").read_text())
    assert segments["r1"][1] == pytest.approx(unit_ohm("tt", body_tc=False), rel=2e-3)
    assert segments["r1"][0] == pytest.approx(FIXED_UNITS * unit_ohm("tt", body_tc=False), rel=2e-3)
    assert segments["bin"][0] == pytest.approx(strip_ohm("tt", 4.0), rel=3e-3)


def test_r1_figures_by_hand():
    values = ladder.figures(ladder.read_segments((CASES / "ladder_tt.txt").read_text()))
    unit = unit_ohm("tt", body_tc=False)
    assert values["r1_mid_kohm"] == pytest.approx(MID_UNITS * unit / 1000, rel=2e-3)
    assert values["r1_code0_over_mid"] == pytest.approx(FIXED_UNITS / MID_UNITS, abs=1e-3)
    assert values["r1_code31_over_mid"] == pytest.approx((FIXED_UNITS + 31) / MID_UNITS, abs=1e-3)
    assert values["r1_code31_kohm"] == pytest.approx((FIXED_UNITS + 31) * unit / 1000, rel=2e-3)


def test_drift_as_simulated_by_hand():
    values = r1_tc.figures(*r1_tc.read_sweep((CASES / "r1_tc_tt.txt").read_text()))
    for key, celsius in (("r1_drift_hot_pct", 125), ("r1_drift_cold_pct", -40)):
        hand = 100 * (unit_ohm("tt", celsius, body_tc=False) / unit_ohm("tt", body_tc=False) - 1)
        assert values[key] == pytest.approx(hand, abs=0.05)


@pytest.mark.xfail(strict=True, reason="listed miss: ngspice leaves out the tc1 and tc2 of the kit's res_xhigh_po "
                                       "body, an equation resistor, so the bench drifts +6.81 % at 125 C where the "
                                       "model's coefficients give -2.41 %")
def test_drift_from_model_coefficients():
    values = r1_tc.figures(*r1_tc.read_sweep((CASES / "r1_tc_tt.txt").read_text()))
    hand = 100 * (unit_ohm("tt", 125) / unit_ohm("tt") - 1)
    assert values["r1_drift_hot_pct"] == pytest.approx(hand, abs=0.5)


# stand-in for the r1_tc row: every unit of R1 is the same, so every code drifts as one unit does
@pytest.mark.parametrize("corner", [
    "tt",
    pytest.param("slow_cold", marks=pytest.mark.xfail(strict=True, reason="listed miss: with the model's body "
                                                      "coefficients the unit drifts -4.75 % at 125 C and +4.24 % at "
                                                      "-40 C with high resistors, over the 4 % budget")),
    "fast_hot"])
def test_drift_with_model_coefficients_within_budget(corner):
    gallery = tomllib.loads((ROOT / "cells" / "gallery.toml").read_text())
    series = next(cell for cell in gallery["cell"] if cell["name"] == "res_r1_comp")["series"]
    assert (series["w"], XHIGH_W, XHIGH_L) == (ND_W, 0.69, 0.66)
    length = series["l"]
    worst = max(abs(unit_ohm(corner, celsius, nd_length=length) / unit_ohm(corner, nd_length=length) - 1)
                for celsius in range(-40, 126, 5))
    assert 100 * worst <= row("r1_tc")["max"]


def test_hand_drift_by_coefficient():
    assert factor(125, 27, 1e-3, 0) == pytest.approx(1.098)
    assert factor(-40, 25, 0, 1e-6) == pytest.approx(1.004225)
    assert unit_ohm("tt", 125) < unit_ohm("tt", 125, body_tc=False)


# one unit in ngspice under the kit's models, with the corner's temperature set as signoff sets it
def header(corner):
    process, resistors, capacitors, rescap = {"tt": ("tt", "nom", "nom", "res_typical__cap_typical"),
                                              "slow_cold": ("ss", "high", "high", "res_high__cap_high"),
                                              "fast_hot": ("ff", "low", "low", "res_low__cap_low")}[corner]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{resistors}.spice",
             f"continuous/parameters_cap_{capacitors}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                              "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice", f"rescap/{rescap}.spice",
              f"rescap/{rescap}__lin.spice"]
    params = [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0),
                                                           ("corner_factor", 1), ("process_mc_factor", 1),
                                                           ("mismatch_factor", 1))]
    return "\n".join(params + [f".include {PDK / name}" for name in files])


def simulate_unit(tmp_path, corner, corner_celsius):
    deck = tmp_path / "unit.sp"
    deck.write_text(f"""* one unit of res_r1_comp over temperature
{header(corner)}
.temp {corner_celsius}
Iunit 0 top 10u
Xxhigh top mid 0 sky130_fd_pr__res_xhigh_po_0p69 l={XHIGH_L}
Xnd mid 0 0 sky130_fd_pr__res_generic_nd__hv w={ND_W} l={ND_L}
Iprobe 0 probe 1m
Rprobe probe 0 1k tc1=1e-3
.control
set num_threads=1
foreach celsius -40 27 125
  option temp = $celsius
  op
  let ohm = v(top) / 10u
  let probe = v(probe) / 1m
  echo "unit at $celsius C $&ohm probe $&probe"
end
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:2] == ["unit", "at"]:
            found[int(words[2])] = (float(words[4]), float(words[6]))
    assert sorted(found) == [-40, 27, 125], result.stdout
    return found


def test_sweep_sets_the_model_temperature(tmp_path):
    found = simulate_unit(tmp_path, "fast_hot", 125)
    for celsius, (ohm, probe) in found.items():
        assert probe == pytest.approx(1000 * (1 + 1e-3 * (celsius - 27)), rel=1e-5)
        assert ohm == pytest.approx(unit_ohm("fast_hot", celsius, body_tc=False), rel=1e-3)
    assert found[125][0] / found[27][0] - 1 == pytest.approx(
        unit_ohm("fast_hot", 125, body_tc=False) / unit_ohm("fast_hot", body_tc=False) - 1, abs=2e-4)


# the codes and steps that benches/ladder.py builds

def test_binary_codes_by_hand():
    assert ladder.binary_codes([1.0, 2.0, 4.0, 8.0, 16.0]) == [float(code) for code in range(32)]
    assert ladder.binary_codes([1.0, 10.0]) == [0.0, 1.0, 10.0, 11.0]
    assert ladder.tap_codes([39.0, 1.0, 1.0]) == [39.0, 40.0, 41.0]


def test_ideal_ladders():
    values = ladder.figures(IDEAL)
    assert values["bin_least_step_lsb"] == pytest.approx(1)
    assert values["bin_dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert values["r1_least_step_lsb"] == pytest.approx(1)
    assert values["r1_code0_over_mid"] == pytest.approx(39 / 55)
    assert values["r1_code31_over_mid"] == pytest.approx(70 / 55)


def short_msb(dnl):
    """Binary ladder whose 16-unit segment is short by the amount that gives this DNL at the 15 to 16 carry."""
    short = 31 * dnl / (30 + dnl)
    return {"bin": [1.0, 2.0, 4.0, 8.0, 16.0 - short], "r1": IDEAL["r1"]}


@pytest.mark.parametrize("name", ["bin_dnl", "bin_dnl_mismatch"])
@pytest.mark.parametrize("margin, passes", [(-1e-4, True), (1e-4, False)])
def test_bin_dnl_at_its_limit(name, margin, passes):
    limit = row(name)["max"]
    values = ladder.figures(short_msb(limit + margin))
    assert values["bin_dnl_lsb"] == pytest.approx(limit + margin, rel=1e-9)
    assert (values["bin_dnl_lsb"] <= limit) is passes


@pytest.mark.parametrize("name", ["r1_dnl", "r1_dnl_mismatch"])
@pytest.mark.parametrize("margin, passes", [(-1e-4, True), (1e-4, False)])
def test_r1_dnl_at_its_limit(name, margin, passes):
    limit = row(name)["max"]
    dnl = limit + margin
    trim = [1.0] * 31
    trim[10] = (30 + 30 * dnl) / (30 - dnl)
    values = ladder.figures({"bin": IDEAL["bin"], "r1": [39.0] + trim})
    assert values["r1_dnl_lsb"] == pytest.approx(dnl, rel=1e-9)
    assert (values["r1_dnl_lsb"] <= limit) is passes


@pytest.mark.parametrize("first, last", [(1.05, 0.97), (0.97, 1.05)])
def test_worst_step_in_either_order(first, last):
    trim = [first] + [1.0] * 29 + [last]
    values = ladder.figures({"bin": IDEAL["bin"], "r1": [39.0] + trim})
    lsb = 31.02 / 31
    assert values["r1_dnl_lsb"] == pytest.approx((1.05 - lsb) / lsb)
    assert values["r1_least_step_lsb"] == pytest.approx(0.97 / lsb)


@pytest.mark.parametrize("suffix", ["", "_mismatch"])
@pytest.mark.parametrize("step, passes", [(-1e-6, False), (0.0, True), (1e-6, True)])
def test_monotonic_at_its_limit(suffix, step, passes):
    binary = [1.0, 2.0, 4.0, 8.0, 15.0 + step]
    values = ladder.figures({"bin": binary, "r1": IDEAL["r1"]})
    assert (values["bin_least_step_lsb"] >= row("bin_monotonic" + suffix)["min"]) is passes
    trim = [1.0] * 31
    trim[5] = step
    values = ladder.figures({"bin": IDEAL["bin"], "r1": [39.0] + trim})
    assert (values["r1_least_step_lsb"] >= row("r1_monotonic" + suffix)["min"]) is passes


@pytest.mark.parametrize("fixed, passes", [(39.0, True), (40.7, False)])
def test_r1_range_at_its_limits(fixed, passes):
    values = ladder.figures({"bin": IDEAL["bin"], "r1": [fixed] + [1.0] * 31})
    assert (values["r1_code0_over_mid"] <= row("r1_range_low")["max"]) is passes
    assert (values["r1_code31_over_mid"] >= row("r1_range_high")["min"]) is passes


@pytest.mark.parametrize("unit_kohm, low, high", [(4.879, True, True), (4.880, False, True),
                                                   (4.635, True, False), (4.636, True, True)])
def test_r1_reach_at_its_limits(unit_kohm, low, high):
    values = ladder.figures({"bin": IDEAL["bin"], "r1": [39 * 1000 * unit_kohm] + [1000 * unit_kohm] * 31})
    assert (values["r1_code0_kohm"] <= row("r1_reach_low")["max"]) is low
    assert (values["r1_code31_kohm"] >= row("r1_reach_high")["min"]) is high


def test_falling_ladder_is_refused():
    with pytest.raises(ladder.BenchError):
        ladder.figures({"bin": [-1.0] * 5, "r1": IDEAL["r1"]})


# reading the ladder bench's log

def test_log_reads_back():
    assert ladder.read_segments(segment_log(IDEAL)) == IDEAL


@pytest.mark.parametrize("change", [
    ("r1 segment 7 1.0\n", ""),
    ("bin segment 4 16.0", "bin segment 4 16.0x"),
    ("bin segment 4 16.0", "bin segment 4 nan"),
    ("bin segment 4 16.0", "bin segment 4"),
    ("bin segment 4 16.0", "bin segment 5 16.0"),
    ("r1 segment 7 1.0", "r1 segment 7 1.0\nr1 segment 7 1.0"),
    ("r1 segment 7 1.0", "r2 segment 7 1.0"),
    ("r1 segment 7 1.0", "r1 segment seven 1.0"),
])
def test_damaged_log_is_refused(change):
    text = segment_log(IDEAL) + "\n"
    assert change[0] in text
    with pytest.raises(ladder.BenchError):
        ladder.read_segments(text.replace(change[0], change[1], 1))


def test_script_fails_on_a_missing_log(tmp_path, capsys):
    assert ladder.main(["ladder.py", str(tmp_path / "run.log")]) == 1
    assert r1_tc.main(["r1_tc.py", str(tmp_path / "run.log")]) == 1
    assert " = " not in capsys.readouterr().out


def test_script_prints_every_figure(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(segment_log(IDEAL))
    assert ladder.main(["ladder.py", str(log)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == set(ladder.figures(IDEAL))


# reading the drift bench's log and picking its worst

def sweep_log(unit_by_celsius, probe=True):
    lines = []
    for celsius, unit in unit_by_celsius.items():
        ohm = round(1000 * (1 + 1e-3 * (celsius - 27)), 6) if probe else 1000.0
        lines.append(f"probe at {celsius} C {ohm}")
        lines += [f"r1 at {celsius} C segment {index} {unit * count}"
                  for index, count in enumerate([39] + [1] * 31)]
    return "\n".join(lines) + "\n"


FLAT = {-40: 1.0, 27: 1.0, 125: 1.0}


def test_sweep_reads_back():
    probes, sweep = r1_tc.read_sweep(sweep_log({-40: 0.97, 27: 1.0, 125: 1.02}))
    values = r1_tc.figures(probes, sweep)
    assert values["r1_drift_cold_pct"] == pytest.approx(-3)
    assert values["r1_drift_hot_pct"] == pytest.approx(2)
    assert values["r1_drift_pct"] == pytest.approx(3)


@pytest.mark.parametrize("cold, hot, worst", [(0.97, 1.02, -3), (0.98, 1.03, 3), (1.03, 0.98, 3),
                                              (1.02, 0.97, -3)])
def test_worst_drift_in_either_order(cold, hot, worst):
    values = r1_tc.figures(*r1_tc.read_sweep(sweep_log({-40: cold, 27: 1.0, 125: hot})))
    assert values["r1_drift_pct"] == pytest.approx(abs(worst))
    assert worst in (pytest.approx(values["r1_drift_cold_pct"]), pytest.approx(values["r1_drift_hot_pct"]))


def test_worst_drift_between_the_ends():
    values = r1_tc.figures(*r1_tc.read_sweep(sweep_log({-40: 1.01, 27: 1.0, 75: 0.95, 125: 1.01})))
    assert values["r1_drift_pct"] == pytest.approx(5)


def test_worst_code_is_found():
    text = sweep_log(FLAT).replace("r1 at 125 C segment 31 1.0", "r1 at 125 C segment 31 1.5")
    values = r1_tc.figures(*r1_tc.read_sweep(text))
    assert values["r1_drift_hot_pct"] == pytest.approx(100 * 0.5 / 70)


@pytest.mark.parametrize("drift, passes", [(0.0399, True), (0.0401, False)])
def test_drift_at_its_limit(drift, passes):
    values = r1_tc.figures(*r1_tc.read_sweep(sweep_log({-40: 1.0, 27: 1.0, 125: 1 + drift})))
    assert (values["r1_drift_pct"] <= row("r1_tc")["max"]) is passes


def test_probe_that_ignores_the_sweep_is_refused():
    with pytest.raises(r1_tc.BenchError):
        r1_tc.figures(*r1_tc.read_sweep(sweep_log(FLAT, probe=False)))


@pytest.mark.parametrize("change", [
    ("probe at 27 C 1000.0\n", ""),
    ("r1 at 125 C segment 12 1.0\n", ""),
    ("r1 at 125 C segment 12 1.0", "r1 at 125 C segment 12 1.0e"),
    ("r1 at 125 C segment 12 1.0", "r1 at 125 C segment 12.5 1.0"),
    ("r1 at 125 C segment 12 1.0", "r1 at 125 C segment 32 1.0"),
    ("r1 at 125 C segment 12 1.0", "r1 at 125 C segment 12 1.0\nr1 at 125 C segment 12 1.0"),
    ("probe at -40 C 933.0", "probe at -40 C"),
    ("probe at 27 C 1000.0", "probe at 27 C 1000.0\nprobe at 27 C 1000.0"),
])
def test_damaged_sweep_is_refused(change):
    text = sweep_log(FLAT)
    assert change[0] in text
    with pytest.raises(r1_tc.BenchError):
        r1_tc.figures(*r1_tc.read_sweep(text.replace(change[0], change[1], 1)))


def test_sweep_without_its_reference_is_refused():
    with pytest.raises(r1_tc.BenchError):
        r1_tc.read_sweep(sweep_log({-40: 1.0, 125: 1.0}))


# stand-in for the r1_tc row in the kit's per-device models, whose res_xhigh_po body carries its tc1 and tc2, at
# typical and high resistors (the section ll, low resistors, gave +0.97 % and +0.99 % in a one-off run)
@pytest.mark.parametrize("section", ["tt", "hh"])
def test_unit_drift_in_the_per_device_models(tmp_path, section):
    gallery = tomllib.loads((ROOT / "cells" / "gallery.toml").read_text())
    cell = next(cell for cell in gallery["cell"] if cell["name"] == "res_r1_comp")
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    deck = f"""* one unit of R1 over temperature
.lib {library} {section}
V1 a 0 1
X1 a m 0 sky130_fd_pr__res_xhigh_po_0p{round(cell['w'] * 100):02d} l={cell['l']}
X2 m 0 0 sky130_fd_pr__res_generic_nd__hv w={cell['series']['w']} l={cell['series']['l']}
.control
set num_threads=1
foreach celsius -40 27 125
 option temp = $celsius
 op
 print -1/i(V1)
end
.endc
.end
"""
    (tmp_path / "unit.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = [float(line.split("=")[1]) for line in run.stdout.splitlines() if line.startswith("-1/i(v1)")]
    assert len(values) == 3, run.stdout + run.stderr
    cold, room, hot = values
    assert 3000 < room < 7000
    assert abs(hot / room - 1) > 0.003
    assert max(abs(cold / room - 1), abs(hot / room - 1)) * 100 <= row("r1_tc")["max"]
