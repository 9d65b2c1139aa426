import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from myskyclassdcells.gallery import read_gallery
from myskyclassdcells.tech import magic_rcfile

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CUT_LAYERS = {"licon": (66, 44), "mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44)}
GALLERY = read_gallery(ROOT / "cells" / "gallery.toml")
CELLS = [cell["name"] for cell in GALLERY]
SWITCHES = [cell["name"] for cell in GALLERY if cell["primitive"] in ("bridge_switch", "switch_in_ring")]
RINGS = [cell["name"] for cell in GALLERY if cell["primitive"] == "guard_ring"]
PAIRS = [cell["name"] for cell in GALLERY if cell["primitive"] == "differential_pair"]
# inputs, which carry no design current, and inner nets of each logic primitive
LOGIC = {"inverter": ({"A"}, []), "nand2": ({"A", "B"}, ["N1"]), "nor2": ({"A", "B"}, ["N1"]),
         "transmission_gate": ({"EN", "ENB"}, []), "sr_latch": ({"S", "R"}, ["N1", "N2"])}


def built(cell, kind):
    path = BUILD / {"gds": "gds", "json": "sizing", "spice": "spice", "sym": "sym", "mag": "mag"}[kind] / f"{cell}.{kind}"
    assert path.exists(), f"{path} is missing: run make primitives first"
    return path


def cuts_in(cell, layer, box=None):
    layout = db.Layout()
    layout.read(str(built(cell, "gds")))
    top = layout.cell(cell)
    assert top is not None, f"no cell {cell} in its GDS"
    index = layout.layer(*CUT_LAYERS[layer])
    region = db.Region(top.begin_shapes_rec(index))
    if box is not None:
        region &= db.Region(db.Box(*box))
    return region.count()


@pytest.mark.parametrize("cell", SWITCHES)
def test_drawn_stripe_cuts_equal_the_sizing(cell):
    sizing = json.loads(built(cell, "json").read_text())
    plan = sizing["fingers"]
    width_nm = round(sizing["w_um"] * 1000)
    half = plan["strap_width_nm"] // 2
    for stripe in (0, 1):
        xc = stripe * plan["pitch_nm"] + plan["sd_width_nm"] // 2
        box = (xc - half, 0, xc + half, width_nm)
        for layer, count in plan["columns"].items():
            assert cuts_in(cell, layer, box) == count["drawn"] >= count["needed"], (cell, stripe, layer)


@pytest.mark.parametrize("cell", RINGS)
def test_drawn_ring_cuts_equal_the_sizing(cell):
    ring = json.loads(built(cell, "json").read_text())["ring"]
    for layer in ("licon", "mcon"):
        assert cuts_in(cell, layer) == ring[layer]["drawn"] >= ring[layer]["needed"], (cell, layer)


@pytest.mark.parametrize("cell", SWITCHES)
def test_drawn_bus_cuts_equal_the_sizing(cell):
    sizing = json.loads(built(cell, "json").read_text())
    outer = sizing["ring_outer_nm"]
    height = sizing["bus"]["height_nm"]
    drain_bus = (outer[0], outer[3], outer[2], outer[3] + height)
    drawn = cuts_in(cell, "via3", drain_bus)
    assert drawn == sizing["bus"]["via3"]["drawn"] >= sizing["bus"]["via3"]["needed"]


@pytest.mark.parametrize("cell", SWITCHES)
def test_one_device_line_per_finger(cell):
    sizing = json.loads(built(cell, "json").read_text())
    lines = built(cell, "spice").read_text().splitlines()
    devices = [line for line in lines if line.startswith("XM")]
    assert len(devices) == [c for c in GALLERY if c["name"] == cell][0]["fingers"]
    assert all(re.search(rf"\bW={sizing['w_um']:g}\b", line) for line in devices)
    assert not any(re.search(r"\bm\s*=", line) for line in lines)


@pytest.mark.parametrize("cell, port", [("ring_ptap", "VSS"), ("ring_nwell", "VDD"), ("ring_nwell_sized", "VDD")])
def test_ring_extracts_to_one_port_net(cell, port, tmp_path):
    shutil.copy(built(cell, "mag"), tmp_path)
    script = f"load {cell}\nextract all\next2spice lvs\next2spice\nquit -noprompt\n"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile())], input=script, text=True,
                   cwd=tmp_path, capture_output=True, timeout=120, check=True)
    spice = (tmp_path / f"{cell}.spice").read_text().splitlines()
    body = [line for line in spice if line.strip() and not line.startswith("*")]
    assert body == [f".subckt {cell} {port}", ".ends"]
    nodes = re.findall(r'^(?:node|substrate) "([^"]+)"', (tmp_path / f"{cell}.ext").read_text(), re.M)
    assert port in nodes and len([node for node in nodes if node != "VSUBS"]) == 1


def test_symbols_committed_for_every_cell():
    for cell in CELLS:
        committed = ROOT / "xschem" / "primitives" / f"{cell}.sym"
        assert committed.read_text() == built(cell, "sym").read_text(), f"{committed} is stale: run make symbols"


def test_symbol_pin_order_matches_subcircuit(tmp_path):
    cell = "bsw_n_small"
    ports = re.search(rf"^\.subckt {cell} (.+)$", built(cell, "spice").read_text(), re.M).group(1).split()
    pins = re.findall(r"^B 5 (\S+) (\S+) \S+ \S+ \{name=(\S+) ", built(cell, "sym").read_text(), re.M)
    assert [name for _, _, name in pins] == ports

    # tie a labelled pin to each symbol pin and let xschem write the netlist
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{built(cell, 'sym')}}} 0 0 0 0 {{name=x1}}"]
    for index, (x0, y0, name) in enumerate(pins):
        x, y = float(x0) + 2.5, float(y0) + 2.5
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=p{index} lab=net_{name.lower()}}}")
    schematic = tmp_path / "probe.sch"
    schematic.write_text("\n".join(lines) + "\n")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-o", str(tmp_path), "--tcl", "set undo_type memory",
                    str(schematic)], cwd=tmp_path, capture_output=True, timeout=120, check=True,
                   env={**os.environ, "HOME": str(home)})
    netlist = (tmp_path / "probe.spice").read_text()
    instance = re.search(r"^x1 (.+)$", netlist, re.M | re.I)
    assert instance, netlist
    assert instance.group(1).split() == [f"net_{port.lower()}" for port in ports] + [cell]


@pytest.mark.parametrize("entry", GALLERY, ids=CELLS)
def test_design_currents_of_the_checks_are_the_gallery_currents(entry):
    # the geometry bench takes its currents from the sizing record, so they must be the gallery's own
    terminals = json.loads(built(entry["name"], "json").read_text())["terminals_ma"]
    current = entry["current_ma"]
    if entry["primitive"] == "guard_ring":
        assert terminals == {"VSS" if entry["kind"] == "ptap" else "VDD": current}
    elif entry["primitive"] == "current_mirror":
        ratio = [int(part) for part in entry["ratio"].split(":")]
        drains = {f"D{k + 1}": pytest.approx(current * value / ratio[0]) for k, value in enumerate(ratio)}
        total = current * sum(ratio) / ratio[0]
        gate = {} if entry.get("diode", True) else {"G": 0}
        assert terminals == {**drains, **gate, "S": pytest.approx(total), "B": pytest.approx(total * 0.01)}
    elif entry["primitive"] == "differential_pair":
        tail = {"GT": 0, "ST": current} if "tail_fingers" in entry else {}
        assert terminals == {"DA": current, "DB": current, "GA": 0, "GB": 0, "S": current, **tail,
                             "B": pytest.approx(current * 0.01)}
    elif entry["primitive"] == "resistor":
        record = json.loads(built(entry["name"], "json").read_text())
        assert record["design_current_ma"] == current
        assert terminals == {**{port: current for port in record["resistors"]["ports"]},
                             "B": pytest.approx(current * 0.01)}
    elif entry["primitive"] == "mim_array":
        capacitors = entry["capacitors"]
        count = len(capacitors.split(":")) if isinstance(capacitors, str) else len(capacitors)
        plates = {f"{side}{'ABCDEFGH'[k]}": current for k in range(count) for side in "TB"}
        assert terminals == {**plates, "VSS": pytest.approx(current * count * 0.01)}
    elif entry["primitive"] in LOGIC:
        inputs, inner = LOGIC[entry["primitive"]]
        record = json.loads(built(entry["name"], "json").read_text())
        nets = set(record["ports"]) | set(inner)
        supplies = {"VDD": pytest.approx(current * 0.01), "VSS": pytest.approx(current * 0.01)} \
            if entry["primitive"] == "transmission_gate" else {}
        assert terminals == {**{net: 0 if net in inputs else current for net in nets}, **supplies}
    else:
        body = entry.get("body_current_ma", current * 0.01)
        assert terminals == {"D": current, "S": current, "G": 0, "B": pytest.approx(body)}


@pytest.mark.parametrize("cell", PAIRS)
def test_both_sides_of_a_pair_have_equal_drain_diffusion(cell):
    from myskyclassdcells.checks.layout import read_cell
    drawn = read_cell(built(cell, "gds"))
    drains = {name: drawn.net(name).on("sd") for name in ("DA", "DB")}
    assert drains["DA"].count() == drains["DB"].count() > 0
    assert drains["DA"].area() == drains["DB"].area()
