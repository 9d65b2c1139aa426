import functools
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
from myskyclassdcells import budget
from myskyclassdcells.budget import SizingError
from myskyclassdcells.modelfiles import ModelError

# the segment lines of the logs of 'signoff sim signoff/primitives.toml ladder --corner tt' and of
# 'signoff sim signoff/primitives.toml r1_tc --corner CORNER', each file's first line naming its run
CASES = ROOT / "tests" / "cases" / "resistor"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
PDK = KIT / "combined"
FIXED_UNITS, MID_UNITS = 39, 55
CORNER_RES = {"tt": "typ", "slow_cold": "high", "fast_hot": "low"}


def factor(celsius, tnom, tc1, tc2):
    delta = celsius - tnom
    return 1 + tc1 * delta + tc2 * delta * delta


def r1_unit():
    """res_xhigh_po w and l and n-diffusion w and l of res_r1_comp's unit, from the gallery."""
    gallery = tomllib.loads((ROOT / "cells" / "gallery.toml").read_text())
    cell = next(cell for cell in gallery["cell"] if cell["name"] == "res_r1_comp")
    assert cell["device"] == "res_xhigh_po" and cell["series"]["device"] == "res_generic_nd__hv"
    return cell["w"], cell["l"], cell["series"]["w"], cell["series"]["l"]


def unit_parts(model, res, contacts=budget.R1_CONTACTS_OHM):
    return budget.r1_unit_parts(model, res, *r1_unit(), contacts)


def unit_ohm(model, res, celsius=27, contacts=budget.R1_CONTACTS_OHM):
    return budget.series_ohm(unit_parts(model, res, contacts), celsius)


def strip_ohm(corner, length):
    sheet, head, _, _ = budget.COMBINED_RESISTORS[CORNER_RES[corner]]
    width = 0.69 - 0.056
    return sheet * (length - 0.0592) / width + 2 * 188.2 / (width + 1.41) * head * factor(27, 25, -4.3e-4, -1.3e-5)


def row(name):
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    return next(spec for spec in config["spec"] if spec["name"] == name)


def target_unit_ohm():
    """The unit midway between the reach rows, code 0 of 39 units and code 31 of 70."""
    return 1000 * (row("r1_reach_low")["max"] / FIXED_UNITS + row("r1_reach_high")["min"] / (FIXED_UNITS + 31)) / 2


def segment_log(segments):
    lines = [f"bin_segment_{index} = {ohm}" for index, ohm in enumerate(segments["bin"])]
    return "\n".join(lines + [f"r1_segment_{index} = {ohm}" for index, ohm in enumerate(segments["r1"])])


IDEAL = {"bin": [1.0, 2.0, 4.0, 8.0, 16.0], "r1": [39.0] + [1.0] * 31}


# hand values against the runs of the benches

def test_unit_resistance_by_hand():
    segments = ladder.read_segments((CASES / "ladder_tt.txt").read_text())
    assert segments["r1"][1] == pytest.approx(unit_ohm("signoff", "typ"), rel=2e-3)
    assert segments["r1"][0] == pytest.approx(FIXED_UNITS * unit_ohm("signoff", "typ"), rel=2e-3)
    assert segments["bin"][0] == pytest.approx(strip_ohm("tt", 4.0), rel=3e-3)


def test_r1_figures_by_hand():
    values = ladder.figures(ladder.read_segments((CASES / "ladder_tt.txt").read_text()))
    unit = unit_ohm("signoff", "typ")
    assert values["r1_mid_kohm"] == pytest.approx(MID_UNITS * unit / 1000, rel=2e-3)
    assert values["r1_code0_over_mid"] == pytest.approx(FIXED_UNITS / MID_UNITS, abs=1e-3)
    assert values["r1_code31_over_mid"] == pytest.approx((FIXED_UNITS + 31) / MID_UNITS, abs=1e-3)
    assert values["r1_code31_kohm"] == pytest.approx((FIXED_UNITS + 31) * unit / 1000, rel=2e-3)


@pytest.mark.parametrize("corner", ["tt", "slow_cold", "fast_hot"])
def test_drift_as_simulated_by_hand(corner):
    values = r1_tc.figures(*r1_tc.read_sweep((CASES / f"r1_tc_{corner}.txt").read_text()))
    parts = unit_parts("signoff", CORNER_RES[corner])
    for key, celsius in (("r1_drift_hot_pct", 125), ("r1_drift_cold_pct", -40)):
        assert values[key] == pytest.approx(100 * budget.series_drift(parts, celsius), abs=0.05)
    assert values["r1_drift_pct"] == pytest.approx(100 * abs(budget.worst_drift(parts)), abs=0.05)


@pytest.mark.xfail(strict=True, reason="listed miss: ngspice leaves out the tc1 and tc2 of the kit's res_xhigh_po "
                                       "body, an equation resistor, so the bench drifts +6.55 % at 125 C where the "
                                       "combined models' coefficients give -1.94 %")
def test_drift_from_model_coefficients():
    values = r1_tc.figures(*r1_tc.read_sweep((CASES / "r1_tc_tt.txt").read_text()))
    hand = 100 * budget.series_drift(unit_parts("combined", "typ"), 125)
    assert values["r1_drift_hot_pct"] == pytest.approx(hand, abs=0.5)


# stand-in for the r1_tc row: every unit of R1 is the same, so every code drifts as one unit does
@pytest.mark.parametrize("model", ["device", "combined"])
@pytest.mark.parametrize("corner", ["tt", "slow_cold", "fast_hot"])
def test_drift_with_model_coefficients_within_budget(model, corner):
    worst = budget.worst_drift(unit_parts(model, CORNER_RES[corner]))
    assert 100 * abs(worst) <= row("r1_tc")["max"]


def test_every_code_drifts_as_the_unit():
    parts = unit_parts("combined", "high")
    sweep = {celsius: [FIXED_UNITS * budget.series_ohm(parts, celsius)]
             + [budget.series_ohm(parts, celsius)] * 31 for celsius in budget.R1_CELSIUS}
    probes = {celsius: 1000 * (1 + 1e-3 * (celsius - 27)) for celsius in sweep}
    values = r1_tc.figures(probes, sweep)
    assert values["r1_drift_pct"] == pytest.approx(100 * abs(budget.worst_drift(parts)), rel=1e-9)


def test_hand_drift_by_coefficient():
    assert factor(125, 27, 1e-3, 0) == pytest.approx(1.098)
    assert factor(-40, 25, 0, 1e-6) == pytest.approx(1.004225)
    assert budget.series_drift([(1000.0, 1e-3, 0.0, 27.0), (1000.0, 0.0, 0.0, 27.0)], 125) == pytest.approx(0.049)
    assert unit_ohm("combined", "typ", 125) < unit_ohm("signoff", "typ", 125)


def test_end_of_the_per_device_strip_by_hand():
    # w 2.85, l 2.68: body 2.68 x 2000 / 2.85 = 1880.70 ohm, end -46.62/2.85^2 + 331.73/2.85 + 20.576 = 131.233 ohm;
    # high resistors, var_mult 5: end + 5 sqrt(2) (17.23/2.85 + 2.318) = +59.140 ohm, body + (5 sqrt(2 x 8.36361^2
    # + (4.12632 x 2.68)^2) - 59.140)/2.85 = (80.962 - 59.140)/2.85 = +7.657 ohm
    body, end, tc1, tc2 = budget.xhigh_base("typ", 2.85, 2.68)
    assert (body, end, tc1, tc2) == (pytest.approx(1880.702, rel=1e-6), pytest.approx(131.2329, rel=1e-6), -1.47e-3,
                                     2.7e-6)
    high = budget.xhigh_base("high", 2.85, 2.68)
    assert high[1] - end == pytest.approx(59.140, rel=1e-4)
    assert high[0] - body == pytest.approx(7.657, rel=1e-3)


# the share of res_xhigh_po, the largest whose worst drift under either coefficient keeps the margin

def share_drift(share):
    width, _, diffusion_width, _ = r1_unit()
    lengths = budget.r1_unit_lengths(share, target_unit_ohm(), width, diffusion_width, budget.R1_CONTACTS_OHM)
    drifts = budget.r1_worst_drifts(width, lengths[0], diffusion_width, lengths[1], budget.R1_CONTACTS_OHM)
    return max(abs(drift) for drift in drifts.values())


def share_of_limit(limit, margin=budget.R1_DRIFT_MARGIN):
    width, _, diffusion_width, _ = r1_unit()
    return budget.r1_share(target_unit_ohm(), width, diffusion_width, budget.R1_CONTACTS_OHM, limit, margin)


@functools.cache
def chosen_share():
    return share_of_limit(row("r1_tc")["max"] / 100)


def test_unit_is_sized_for_the_share():
    width, length, diffusion_width, diffusion_length = r1_unit()
    share, worst = chosen_share()
    assert (share, round(100 * worst, 2)) == (0.4125, 3.74)
    assert budget.r1_unit_lengths(share, target_unit_ohm(), width, diffusion_width, budget.R1_CONTACTS_OHM) == (
        length, diffusion_length)
    parts = unit_parts("signoff", "typ")
    assert budget.series_ohm(parts[:2], 27) / budget.series_ohm(parts, 27) == pytest.approx(share, abs=1e-3)
    drifts = budget.r1_worst_drifts(*r1_unit(), budget.R1_CONTACTS_OHM)
    assert max(abs(drift) for drift in drifts.values()) == pytest.approx(worst, abs=2e-4)


def test_share_one_step_up_breaks_the_margin():
    # 0.415 drifts 3.8015 % under the combined coefficient with high resistors, inside 4 % but not inside 3.8 %
    share, worst = chosen_share()
    above = share_drift(share + 0.0025)
    assert worst <= row("r1_tc")["max"] / 100 - budget.R1_DRIFT_MARGIN < above < row("r1_tc")["max"] / 100


@pytest.mark.parametrize("offset, stays", [(1e-5, True), (-1e-5, False)])
def test_share_at_its_limit(offset, stays):
    share, worst = chosen_share()
    found = share_of_limit(worst + budget.R1_DRIFT_MARGIN + offset)
    if stays:
        assert found == (share, worst)
    else:
        assert found == (share - 0.0025, pytest.approx(share_drift(share - 0.0025), abs=1e-12))
        assert found[1] < worst


@pytest.mark.parametrize("offset, stays", [(-1e-5, True), (1e-5, False)])
def test_share_at_its_margin(offset, stays):
    share, worst = chosen_share()
    limit = row("r1_tc")["max"] / 100
    assert (share_of_limit(limit, limit - worst + offset)[0] == share) is stays


def test_share_too_tight_for_any_unit_is_refused():
    # the least worst drift of any share is 3.454 %, at 0.4025
    assert share_drift(0.4025) == pytest.approx(0.03454, abs=1e-5)
    with pytest.raises(SizingError):
        share_of_limit(0.0365)


@pytest.mark.parametrize("rising", [True, False])
def test_largest_share_within_the_margin_in_either_order(monkeypatch, rising):
    # a made-up drift that grows with the share, or falls with it, the larger of either sign by turns
    def drifts(xhigh_w, xhigh_l, diffusion_w, diffusion_l, contacts_ohm, kit=None):
        drift = 0.1 * xhigh_l if rising else 0.1 * (0.9 - xhigh_l)
        return {("device", "typ"): drift / 2, ("combined", "high"): -drift} if rising else {
            ("device", "typ"): drift, ("combined", "high"): -drift / 2}

    monkeypatch.setattr(budget, "r1_unit_lengths", lambda share, *arguments: (share, 1.0))
    monkeypatch.setattr(budget, "r1_worst_drifts", drifts)
    share, worst = budget.r1_share(4757.6, 2.85, 0.42, 490.0, 0.0422, 0.001)
    assert share == (0.41 if rising else 0.9)
    assert worst == pytest.approx(0.041 if rising else 0.0, abs=1e-12)


def test_contacts_at_the_kit_values_stay_within_the_margin():
    # the kit's licon on n-diffusion, sw_rcn of 182, 296 and 70 ohm with tc1 2.254e-4 and tc2 -1.038e-6 at 30 C,
    # one in each head; the rest of the 490 ohm is the diffusion of the heads (about 100 ohm) and the metal
    licon = {"typ": 182.0, "high": 296.0, "low": 70.0}
    for model in ("device", "combined"):
        for res, ohm in licon.items():
            parts = unit_parts(model, res, contacts=0.0)
            diffusion = parts[2]
            scale = 100.0 / budget.series_ohm([unit_parts(model, "typ", contacts=0.0)[2]], 27)
            kit = parts + [(2 * ohm, 2.254e-4, -1.038e-6, 30.0), (diffusion[0] * scale, *diffusion[1:]),
                           (26.0, 0.0, 0.0, 27.0)]
            assert abs(budget.worst_drift(kit)) <= row("r1_tc")["max"] / 100 - budget.R1_DRIFT_MARGIN


@pytest.mark.parametrize("call", [
    lambda: budget.r1_unit_parts("nokit", "typ", 2.85, 2.61, 0.42, 9.02, 490.0),
    lambda: budget.r1_unit_parts("device", "hot", 2.85, 2.61, 0.42, 9.02, 490.0),
    lambda: budget.r1_unit_parts("device", "typ", 2.85, 2.61, 0.42, 9.02, -1.0),
    lambda: budget.r1_unit_parts("combined", "typ", 2.85, 0.0, 0.42, 9.02, 490.0),
    lambda: budget.r1_unit_parts("combined", "typ", 2.85, 2.61, 0.42, float("nan"), 490.0),
    lambda: budget.r1_unit_lengths(1.0, 4757.6, 2.85, 0.42, 490.0),
    lambda: budget.r1_unit_lengths(0.01, 4757.6, 2.85, 0.42, 490.0),
    lambda: budget.r1_share(4757.6, 2.85, 0.42, 490.0, 0.0),
    lambda: budget.r1_share(4757.6, 2.85, 0.42, 490.0, 0.04, -0.002),
    lambda: budget.r1_share(4757.6, 2.85, 0.42, 490.0, 0.04, 0.04),
    lambda: budget.r1_share(4757.6, 2.85, 0.42, 490.0, 0.04, float("nan")),
    lambda: budget.r1_share(4757.6, 2.85, 0.42, 490.0, 0.04, "0.002"),
])
def test_garbled_unit_is_refused(call):
    with pytest.raises(SizingError):
        call()


def test_changed_kit_equation_is_refused(tmp_path):
    kit = tmp_path / "sky130A"
    folder = kit / "libs.ref" / "sky130_fd_pr" / "spice"
    folder.mkdir(parents=True)
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
    name = "sky130_fd_pr__res_xhigh_po__base.model.spice"
    text = (source / name).read_text()
    assert "331.73/w" in text
    (folder / name).write_text(text.replace("331.73/w", "300.0/w"))
    with pytest.raises(ModelError, match="rcon"):
        budget.xhigh_base("typ", 2.85, 2.61, kit=kit)


@pytest.mark.parametrize("cold, hot, worst", [(0.97, 1.02, -0.03), (0.98, 1.03, 0.03)])
def test_worst_hand_drift_in_either_order(cold, hot, worst):
    # one part that is cold, 1 and hot times its 27 C value at -40 C, 27 C and 125 C
    a = ((hot - 1) / 98 - (cold - 1) / -67) / (98 + 67)
    b = (cold - 1) / -67 - a * -67
    parts = [(1.0, b, a, 27.0)]
    assert budget.worst_drift(parts, (-40, 27, 125)) == pytest.approx(worst)


# the mismatch of a step, from the kit's coefficients

def test_step_sigma_by_hand():
    # body 2000 x 2.6208 / 2.794 = 1876.0 ohm, 4.64e-2 / sqrt(2.85 x 2.68) = 1.6789 %; heads 2 x 188.2 / 4.204 =
    # 89.53 ohm, 6.3e-2 / sqrt(2.85) = 3.7318 %; sqrt(31.497^2 + 3.341^2) = 31.673 ohm over the unit of 1876.0 +
    # 89.53 + 114 x 8.84 / 0.437 (2306.1) + 490 = 4761.6 ohm, 0.6652 %
    assert r1_unit() == (2.85, 2.68, 0.42, 8.84)
    assert budget.r1_unit_sigma(*r1_unit(), budget.R1_CONTACTS_OHM) == pytest.approx(6.652e-3, rel=2e-3)


def test_step_sigma_leaves_the_worst_of_930_steps_within_the_row():
    # 930 steps of 30 samples, each about the mean of its own 31, at 4 sigma: 2 x 930 x 3.2e-5 = 0.06 expected over
    sigma = budget.r1_unit_sigma(*r1_unit(), budget.R1_CONTACTS_OHM) * (30 / 31) ** 0.5
    assert 4 * sigma <= row("r1_dnl_mismatch")["max"]


# one unit in ngspice, with the corner's temperature set as signoff sets it

def combined_header(corner):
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


def simulate_unit(folder, models, corner_celsius, temperatures=(-40, 27, 125)):
    """Resistance of the gallery's unit, its two strips without the contacts, and of a 1 kohm probe with tc1 =
    1e-3, by temperature."""
    width, length, diffusion_width, diffusion_length = r1_unit()
    deck = folder / "unit.sp"
    deck.write_text(f"""* one unit of res_r1_comp over temperature
{models}
.temp {corner_celsius}
Iunit 0 top 10u
Xxhigh top mid 0 sky130_fd_pr__res_xhigh_po_{round(width * 100) // 100}p{round(width * 100) % 100:02d} l={length}
Xnd mid 0 0 sky130_fd_pr__res_generic_nd__hv w={diffusion_width} l={diffusion_length}
Iprobe 0 probe 1m
Rprobe probe 0 1k tc1=1e-3
.control
set num_threads=1
foreach celsius {" ".join(str(celsius) for celsius in temperatures)}
  option temp = $celsius
  op
  let ohm = v(top) / 10u
  let probe = v(probe) / 1m
  echo "unit at $celsius C $&ohm probe $&probe"
end
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:2] == ["unit", "at"]:
            found[int(words[2])] = (float(words[4]), float(words[6]))
    assert sorted(found) == sorted(temperatures), result.stdout
    for celsius, (_, probe) in found.items():
        assert probe == pytest.approx(1000 * (1 + 1e-3 * (celsius - 27)), rel=1e-5)
    return {celsius: ohm for celsius, (ohm, _) in found.items()}


def test_sweep_sets_the_model_temperature(tmp_path):
    found = simulate_unit(tmp_path, combined_header("fast_hot"), 125)
    for celsius, ohm in found.items():
        assert ohm == pytest.approx(unit_ohm("signoff", "low", celsius, contacts=0.0), rel=1e-3)
    assert found[125] / found[27] - 1 == pytest.approx(
        budget.series_drift(unit_parts("signoff", "low", contacts=0.0), 125), abs=2e-4)


# stand-in for the r1_tc row in the kit's per-device models (libs.tech/ngspice), whose res_xhigh_po body carries
# its tc1 and tc2, with the contacts as extracted added in series
@pytest.mark.parametrize("section, res", [("tt", "typ"), ("hh", "high"), ("ll", "low")])
def test_unit_drift_in_the_per_device_models(tmp_path, section, res):
    library = KIT / "ngspice" / "sky130.lib.spice"
    found = simulate_unit(tmp_path, f".lib {library} {section}", 27, budget.R1_CELSIUS)
    contacts = budget.R1_CONTACTS_OHM
    drifts = {celsius: (ohm + contacts) / (found[27] + contacts) - 1 for celsius, ohm in found.items()}
    parts = unit_parts("device", res)
    for celsius, drift in drifts.items():
        assert drift == pytest.approx(budget.series_drift(parts, celsius), abs=5e-4)
    worst = max(drifts.values(), key=abs)
    print(f"per-device models, {section}: {100 * drifts[-40]:+.2f} % at -40 C, {100 * drifts[125]:+.2f} % at "
          f"125 C, worst {100 * worst:+.2f} %")
    assert abs(drifts[125]) > 0.003
    assert 100 * abs(worst) <= row("r1_tc")["max"]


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
    ("r1_segment_7 = 1.0\n", ""),
    ("bin_segment_4 = 16.0", "bin_segment_4 = 16.0x"),
    ("bin_segment_4 = 16.0", "bin_segment_4 = nan"),
    ("bin_segment_4 = 16.0", "bin_segment_4 ="),
    ("bin_segment_4 = 16.0", "bin_segment_5 = 16.0"),
    ("r1_segment_7 = 1.0", "r1_segment_7 = 1.0\nr1_segment_7 = 1.0"),
    ("r1_segment_7 = 1.0", "r2_segment_7 = 1.0"),
    ("r1_segment_7 = 1.0", "r1_segment_seven = 1.0"),
    ("r1_segment_7 = 1.0", "r1_segment_7 1.0"),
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
        label = f"m{-celsius}" if celsius < 0 else f"{celsius}"
        lines.append(f"probe_{label}c_ohm = {ohm}")
        lines += [f"r1_{label}c_segment_{index} = {unit * count}" for index, count in enumerate([39] + [1] * 31)]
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
    text = sweep_log(FLAT).replace("r1_125c_segment_31 = 1.0", "r1_125c_segment_31 = 1.5")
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
    ("probe_27c_ohm = 1000.0\n", ""),
    ("r1_125c_segment_12 = 1.0\n", ""),
    ("r1_125c_segment_12 = 1.0", "r1_125c_segment_12 = 1.0e"),
    ("r1_125c_segment_12 = 1.0", "r1_125c_segment_12.5 = 1.0"),
    ("r1_125c_segment_12 = 1.0", "r1_125c_segment_32 = 1.0"),
    ("r1_125c_segment_12 = 1.0", "r1_125c_segment_12 = 1.0\nr1_125c_segment_12 = 1.0"),
    ("r1_125c_segment_12 = 1.0", "r1_125xc_segment_12 = 1.0"),
    ("r1_125c_segment_12 = 1.0", "r1_-125c_segment_12 = 1.0"),
    ("probe_m40c_ohm = 933.0", "probe_m40c_ohm ="),
    ("probe_m40c_ohm = 933.0", "probe_40c_ohm = 933.0"),
    ("probe_27c_ohm = 1000.0", "probe_27c_ohm = 1000.0\nprobe_27c_ohm = 1000.0"),
])
def test_damaged_sweep_is_refused(change):
    text = sweep_log(FLAT)
    assert change[0] in text
    with pytest.raises(r1_tc.BenchError):
        r1_tc.figures(*r1_tc.read_sweep(text.replace(change[0], change[1], 1)))


def test_sweep_without_its_reference_is_refused():
    with pytest.raises(r1_tc.BenchError):
        r1_tc.read_sweep(sweep_log({-40: 1.0, 125: 1.0}))
