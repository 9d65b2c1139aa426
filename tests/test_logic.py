import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from myskyclassdcells import gallery
from myskyclassdcells.checks.density import check_density, worst
from myskyclassdcells.checks.layout import read_cell
from myskyclassdcells.limits import load_limits
from myskyclassdcells.primitives.base import PrimitiveError
from myskyclassdcells.primitives.logic import inverter, nand2, nor2, sr_latch, transmission_gate
from myskyclassdcells.primitives.matched import outer_track
from myskyclassdcells.tech import magic_rcfile

PRIMITIVES = {"inverter": inverter, "nand2": nand2, "nor2": nor2, "transmission_gate": transmission_gate,
              "sr_latch": sr_latch}

# parameters past a limit, and the parameter that the error must name
INVALID = {
    "wn_below_minimum": ({"wn": 0.41}, "wn"),
    "wp_below_minimum": ({"wp": 0.41}, "wp"),
    "ln_below_minimum": ({"ln": 0.495}, "ln"),
    "lp_below_minimum": ({"lp": 0.495}, "lp"),
    "zero_fingers_n": ({"fingers_n": 0}, "fingers_n"),
    "zero_fingers_p": ({"fingers_p": 0}, "fingers_p"),
    "nokit_nmos": ({"nmos": "nokit__nfet"}, "nmos"),
    "nokit_pmos": ({"pmos": "nokit__pfet"}, "pmos"),
    "thin_nmos": ({"nmos": "nfet_05v0_nvt"}, "nmos"),
    "swapped_pmos": ({"pmos": "nfet_g5v0d10v5"}, "pmos"),
    "missing_current": ({"current_ma": None}, "current_ma"),
    "negative_current": ({"current_ma": -0.1}, "current_ma"),
    "current_past_the_channel": ({"current_ma": 50.0}, "current_ma"),
    "ring_too_narrow": ({"ring_width": 0.4}, "ring_width"),
}

# devices of each primitive other than dummies: gate, the two channel nets, body and kind
DEVICES = {
    "inverter": (["A", "Y", "VDD", "VSS"], [("A", {"Y", "VSS"}, "VSS", "n"), ("A", {"Y", "VDD"}, "VDD", "p")]),
    "nand2": (["A", "B", "Y", "VDD", "VSS"], [("A", {"Y", "N1"}, "VSS", "n"), ("B", {"N1", "VSS"}, "VSS", "n"),
                                              ("A", {"Y", "VDD"}, "VDD", "p"), ("B", {"Y", "VDD"}, "VDD", "p")]),
    "nor2": (["A", "B", "Y", "VDD", "VSS"], [("A", {"Y", "VSS"}, "VSS", "n"), ("B", {"Y", "VSS"}, "VSS", "n"),
                                             ("A", {"VDD", "N1"}, "VDD", "p"), ("B", {"N1", "Y"}, "VDD", "p")]),
    "transmission_gate": (["A", "B", "EN", "ENB", "VDD", "VSS"], [("EN", {"A", "B"}, "VSS", "n"),
                                                                  ("ENB", {"A", "B"}, "VDD", "p")]),
    "sr_latch": (["S", "R", "Q", "QB", "VDD", "VSS"],
                 [("R", {"Q", "VSS"}, "VSS", "n"), ("QB", {"Q", "VSS"}, "VSS", "n"),
                  ("S", {"QB", "VSS"}, "VSS", "n"), ("Q", {"QB", "VSS"}, "VSS", "n"),
                  ("R", {"VDD", "N1"}, "VDD", "p"), ("QB", {"N1", "Q"}, "VDD", "p"),
                  ("S", {"VDD", "N2"}, "VDD", "p"), ("Q", {"N2", "QB"}, "VDD", "p")]),
}


def toml_value(value):
    return f'"{value}"' if isinstance(value, str) else repr(value)


@pytest.mark.parametrize("case", sorted(INVALID))
@pytest.mark.parametrize("primitive", sorted(PRIMITIVES))
def test_invalid_logic_cell_writes_nothing(primitive, case, tmp_path, capsys):
    changes, parameter = INVALID[case]
    entry = {"name": "cell", "primitive": primitive, "current_ma": 0.2, **changes}
    lines = ["[[cell]]"] + [f"{key} = {toml_value(value)}" for key, value in entry.items() if value is not None]
    (tmp_path / "cell.toml").write_text("\n".join(lines) + "\n")
    build = tmp_path / "build"
    assert gallery.main([str(tmp_path / "cell.toml"), "--build", str(build)]) == 1
    assert not build.exists() or not any(build.rglob("*"))
    assert f"error: {parameter}:" in capsys.readouterr().err


@pytest.mark.parametrize("primitive", sorted(PRIMITIVES))
def test_nokit_names_the_kit(primitive):
    with pytest.raises(PrimitiveError, match="nokit"):
        PRIMITIVES[primitive]("cell", nmos="nokit__nfet", current_ma=0.2)


@pytest.mark.parametrize("primitive", sorted(PRIMITIVES))
def test_subcircuit_holds_the_devices_and_ports(primitive):
    ports, expected = DEVICES[primitive]
    instance = PRIMITIVES[primitive]("cell", current_ma=0.2, fingers_n=2, fingers_p=2)
    text = instance.views()["spice"]
    assert re.search(r"^\.subckt cell (.+)$", text, re.M).group(1).split() == ports
    models = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
    found = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        name, drain, gate, source, body, model, *params = line.split()
        assert "m=" not in line.lower()
        kind = "n" if model == models["n"] else "p"
        assert model == models[kind], line
        sizes = dict(param.split("=") for param in params)
        record = instance.sizing
        assert (float(sizes["W"]), float(sizes["L"])) == (record[f"w{kind}_um"], record[f"l{kind}_um"]), line
        if name.startswith("XD"):
            assert drain == gate == source, line
            continue
        found.append((gate, {drain, source}, body, kind))
    # each device has fingers_n or fingers_p fingers, and the NOR2's PMOS twice that
    fingers = {"n": 2, "p": 4 if primitive == "nor2" else 2}
    for device in expected:
        assert found.count(device) == fingers[device[3]], (device, found)
    assert len(found) == sum(fingers[device[3]] for device in expected)


@pytest.mark.parametrize("primitive", sorted(PRIMITIVES))
def test_ports_labelled_once_and_inner_nets_without_a_port(primitive):
    ports, _ = DEVICES[primitive]
    instance = PRIMITIVES[primitive]("cell", current_ma=0.2)
    labels = instance.layout.labels
    assert [label.text for label in labels if label.port is not None] == ports
    assert all(label.layer in ("metal1", "metal2") for label in labels)
    inner = [label.text for label in labels if label.port is None]
    assert inner == {"nand2": ["N1"], "nor2": ["N1"], "sr_latch": ["N1", "N2"]}.get(primitive, [])


def test_ring_drawn_for_the_supply_current():
    # the inverter's rings carry its supply current, the transmission gate's only their body current
    gate = inverter("inv", current_ma=1.5).sizing
    switch = transmission_gate("tg", current_ma=1.5, fingers_n=2, fingers_p=2).sizing
    assert gate["parts"]["n"]["body_ring"]["current_ma"] == 1.5
    assert switch["parts"]["n"]["body_ring"]["current_ma"] == pytest.approx(0.015)
    assert gate["parts"]["n"]["body_ring"]["width_nm"] > switch["parts"]["n"]["body_ring"]["width_nm"]


# cells of the random draw over the logic families and of the gallery, by their arguments
DRAWN = {
    "latch_at_3mA": (sr_latch, {"fingers_n": 7, "wp": 0.78, "fingers_p": 16, "current_ma": 3.333}),
    "tg_at_3mA": (transmission_gate, {"fingers_n": 3, "wp": 2.44, "fingers_p": 2, "current_ma": 2.857}),
    "logic_nor2": (nor2, {"current_ma": 0.5}),
}
ROOT = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).resolve().parent / "faults"


def drawn_instance(case, package=None):
    """The instance of a case, from the package or from a copy of it given by its parent folder."""
    primitive, arguments = DRAWN[case]
    if package is None:
        return primitive("cell", **arguments)
    script = (f"import json\nfrom myskyclassdcells.primitives import logic\n"
              f"instance = logic.{primitive.__name__}('cell', **json.loads({json.dumps(arguments)!r}))\n"
              f"instance.write('build')\n")
    subprocess.run([sys.executable, "-c", script], cwd=package, env={**os.environ, "PYTHONPATH": str(package)},
                   capture_output=True, timeout=120, check=True)
    return None


def drawn(case, folder, package=None):
    """The sizing record of a case and its cell as Magic writes it."""
    instance = drawn_instance(case, package)
    if instance is not None:
        instance.write(str(folder))
    for name in ("gds", "mag"):
        (folder / name).mkdir(exist_ok=True)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile()), str(folder / "tcl" / "cell.tcl")],
                   cwd=folder.parent, stdin=subprocess.DEVNULL, capture_output=True, timeout=300, check=True)
    sizing = json.loads((folder / "sizing" / "cell.json").read_text())
    return sizing, read_cell(folder / "gds" / "cell.gds")


def connector_ends(instance):
    """Net, current and met2 track height under each via2 at the ends of every met3 connector."""
    tracks = []
    for kind in "np":
        dx, dy = instance.sizing["offset_p_nm"] if kind == "p" else (0, 0)
        for place in instance.sizing["parts"][kind]["tracks_nm"]:
            x0, y0, x1, y1 = place["rect_nm"]
            tracks.append((place["net"], (x0 + dx, y0 + dy, x1 + dx, y1 + dy)))
    ends = []
    for net, (left, right) in instance.sizing["connectors_x_nm"].items():
        for layer, rect in instance.layout.shapes:
            if layer != "via2" or not left <= rect.x0 < rect.x1 <= right:
                continue
            under = [box for name, box in tracks
                     if box[0] <= rect.x0 and rect.x1 <= box[2] and box[1] <= rect.y0 and rect.y1 <= box[3]]
            assert len(under) == 1 and (net, under[0]) in tracks, (net, rect)
            ends.append((net, instance.sizing["terminals_ma"][net], under[0][3] - under[0][1]))
    return ends


@pytest.mark.parametrize("case, carrying", [("latch_at_3mA", {"Q", "QB"}), ("logic_nor2", {"Y"}),
                                            ("tg_at_3mA", {"A", "B"})])
def test_connectors_land_on_tracks_sized_for_their_current(case, carrying):
    # Q's connector landed on its NMOS gate track and QB's on gate tracks at both ends, 0.32 um of met2 for
    # 3.3 mA; the gallery's NOR2 landed Y on its NMOS track above the row, where no stripe lands, for 0.5 mA
    instance = drawn_instance(case)
    limits = load_limits()
    ends = connector_ends(instance)
    assert {net for net, current, _ in ends if current} == carrying
    for net, current, height in ends:
        assert height / 1000 * limits.wire("met2") >= current, (net, height)


@pytest.mark.parametrize("stacks, net, end, expected", [
    ({"below": ["S", "Y", "S"], "above": ["S", "Y", "S"]}, "S", "top", ("above", 2)),
    ({"below": ["S", "Y", "S"], "above": ["S", "Y", "S"]}, "S", "bottom", ("below", 2)),
    ({"below": ["S", "Y", "S"], "above": ["X"]}, "S", "top", ("below", 0)),
    ({"below": ["X"], "above": ["S", "Y", "S"]}, "S", "bottom", ("above", 0)),
    ({"below": ["Y", "S"], "above": ["X", "Y"]}, "Y", "top", ("above", 1)),
    ({"below": ["Y", "S"], "above": ["X", "Y"]}, "Y", "bottom", ("below", 0)),
])
def test_outermost_track_of_a_net(stacks, net, end, expected):
    # tracks run outwards from the row on both sides, nearest first
    assert outer_track(stacks, net, end) == expected


def test_outermost_track_of_a_net_that_the_row_lacks_fails():
    with pytest.raises(ValueError):
        outer_track({"below": ["S"], "above": ["S"]}, "Y", "top")


@pytest.mark.parametrize("case", sorted(DRAWN))
def test_drawn_cell_meets_its_current_limits(case, tmp_path):
    # the latch failed on Q's bus below the PMOS rows (0.253 mA against 2.135 mA), the transmission gate on the
    # 110 nm of its end stripes' straps past the diffusion, which the crossing beside the row read as no wire
    sizing, cell = drawn(case, tmp_path / "build")
    least = worst(check_density(load_limits(), cell, sizing["terminals_ma"]))
    assert least.margin_pct >= 0, (least.terminal, least.what, least.current_ma, least.capacity_ma)


@pytest.mark.xfail(strict=True, reason="the density check adds up the parallel tracks of a net between two rows, "
                                       "so a 0.32 um gate track (0.253 mA) that alone carries a connector's current "
                                       "to the risers is not seen: with the planted bug QB of the 3.3 mA latch "
                                       "shows +68.2 % and Y of logic_nor2 (0.5 mA) +35.0 % at their least items")
@pytest.mark.parametrize("case, net", [("latch_at_3mA", "QB"), ("logic_nor2", "Y")])
def test_density_check_sees_a_connector_on_a_gate_track(case, net, tmp_path):
    package = tmp_path / "copy"
    shutil.copytree(ROOT / "myskyclassdcells", package / "myskyclassdcells")
    with open(FAULTS / "connector_on_gate_track.patch") as patch:
        subprocess.run(["patch", "-s", "-p1"], cwd=package, stdin=patch, check=True)
    sizing, cell = drawn(case, package / "build", package)
    heights = [place["rect_nm"][3] - place["rect_nm"][1] for kind in "np"
               for place in sizing["parts"][kind]["tracks_nm"] if place["net"] == net]
    assert min(heights) == 320
    items = [item for item in check_density(load_limits(), cell, sizing["terminals_ma"]) if item.terminal == net]
    assert worst(items).margin_pct < 0, (worst(items).what, worst(items).margin_pct)


# the benches' own arithmetic, run by ngspice on stand-ins of known behaviour in place of the extracted cells
BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).resolve().parent / "cases" / "logic"
FIGURE = re.compile(r"^([a-z_]+)\s+=\s+(\S+)", re.M)

INVERTER = """.subckt logic_inv A Y VDD VSS
Bo VSS Y I = ((v(A,VSS) < v(VDD,VSS) / 2 ? v(VDD,VSS) : 0) - v(Y,VSS)) / (v(A,VSS) < v(VDD,VSS) / 2 ? {rise} : {fall})
.ends
"""

LATCH = """.subckt logic_latch S R Q QB VDD VSS
Eq Q VSS VDD VSS {level}
Rqb QB VSS 1k
.ends
"""


def run_bench(deck, stand_in, tmp_path):
    lines = (BENCHES / deck).read_text().splitlines()
    text = "\n".join([lines[0], ".param vdd=3.6", stand_in] + lines[1:]) + "\n"
    (tmp_path / deck).write_text(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return {name: value for name, value in FIGURE.findall(result.stdout)}


def read_figures(path):
    figures = {name: float(value) for name, value in FIGURE.findall(path.read_text())}
    for name in ("in_ma", "ip_ma", "cout_ff", "tphl_ns", "tplh_ns", "tpd_ns", "tphl_hand_ns", "tplh_hand_ns"):
        assert name in figures, f"{path} holds no {name}"
    return figures


@pytest.mark.parametrize("rise, fall", [(2000, 1000), (1000, 2000)])
def test_inverter_bench_takes_the_larger_delay(rise, fall, tmp_path):
    figures = run_bench("logic_inv.sp", INVERTER.format(rise=rise, fall=fall), tmp_path)
    tphl, tplh = float(figures["tphl_ns"]), float(figures["tplh_ns"])
    assert (tplh > tphl) == (rise > fall)
    assert float(figures["tpd_ns"]) == pytest.approx(max(tphl, tplh), rel=1e-6)
    # a resistor into 50 fF crosses half the supply after R C ln 2
    assert max(tphl, tplh) == pytest.approx(max(rise, fall) * 50e-15 * math.log(2) * 1e9, rel=0.03)
    assert float(figures["in_ma"]) == pytest.approx(3.6 / fall * 1e3, rel=1e-6)
    assert float(figures["ip_ma"]) == pytest.approx(3.6 / rise * 1e3, rel=1e-6)


@pytest.mark.parametrize("level, expected", [(0.89, "0"), (0.91, "1")])
def test_latch_bench_high_level_just_past_its_limit(level, expected, tmp_path):
    figures = run_bench("logic_latch.sp", LATCH.format(level=level), tmp_path)
    assert figures["set_ok"] == figures["hold_high_ok"] == expected
    assert figures["reset_ok"] == figures["hold_low_ok"] == "0"


@pytest.mark.parametrize("level, expected", [(0.11, "0"), (0.09, "1")])
def test_latch_bench_low_level_just_past_its_limit(level, expected, tmp_path):
    figures = run_bench("logic_latch.sp", LATCH.replace("Rqb QB VSS 1k", "Rqb QB VDD 1k").format(level=level),
                        tmp_path)
    assert figures["hold_low_ok"] == expected
    assert figures["reset_ok"] == expected
    assert figures["set_ok"] == figures["hold_high_ok"] == "0"


def test_inverter_delay_near_the_hand_estimate():
    # C V / (2 I) with C the 50 fF load and the extracted output capacitance, I the saturation current at VDD
    figures = read_figures(CASES / "logic_inv_tt.txt")
    load = (50 + figures["cout_ff"]) * 1e-15
    for edge, current in (("tphl", figures["in_ma"]), ("tplh", figures["ip_ma"])):
        hand = load * 3.6 / (2 * current * 1e-3) * 1e9
        assert figures[f"{edge}_hand_ns"] == pytest.approx(hand, rel=1e-4)
        assert 1 / 1.5 <= figures[f"{edge}_ns"] / hand <= 1.5, edge
    assert figures["tpd_ns"] == max(figures["tphl_ns"], figures["tplh_ns"])


def test_fixture_without_a_figure_fails(tmp_path):
    garbled = tmp_path / "figures.txt"
    garbled.write_text((CASES / "logic_inv_tt.txt").read_text().replace("cout_ff", "cout"))
    with pytest.raises(AssertionError, match="cout_ff"):
        read_figures(garbled)
