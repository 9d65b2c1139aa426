import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from myskyclassdcells.block import ORIENTATIONS, Block, BlockError
from myskyclassdcells.checks.layout import DRAWN, LABELS, PIN_DATATYPE
from myskyclassdcells.blocksym import block_ports
from myskyclassdcells.netlist import NetlistError, join

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def build(tmp_path):
    for kind in ("gds", "mag"):
        (tmp_path / kind).mkdir()
        shutil.copy(ROOT / "build" / kind / f"dev_n.{kind}", tmp_path / kind)
    return tmp_path


def test_pins_follow_the_orientation(build):
    block = Block("demo", build)
    plain = block.place("dev_n", 0, 0)
    flipped = block.place("dev_n", 0, 40, orientation="v")
    turned = block.place("dev_n", 30, 0, orientation="h")
    for port in ("D", "G", "S"):
        x, y = plain.pin(port).centre
        assert flipped.pin(port).centre == (x, 40000 - y)
        assert turned.pin(port).centre == (30000 - x, y)
    assert plain.pin("G").layer == "metal2"


def test_a_missing_cell_fails(build):
    with pytest.raises(BlockError, match="no layout"):
        Block("demo", build).place("dev_p_min", 0, 0)


# instances before placing
@pytest.mark.parametrize("orientation", ORIENTATIONS)
def test_an_instance_before_placing_equals_the_placed_one(build, orientation):
    block = Block("demo", build)
    before = block.instance("dev_n", 3, 4, orientation, name="mn")
    assert block.placed == []
    placed = block.place("dev_n", 3, 4, orientation, name="mn")
    assert block.placed == [placed]
    assert before.bbox == placed.bbox
    assert before.ports == placed.ports == ["B", "S", "D", "G"]
    for port in placed.ports:
        assert before.pins(port) == placed.pins(port)
    for layer in ("metal1", "metal2", "metal3"):
        assert before.shapes(layer) == placed.shapes(layer)


def test_an_instance_before_placing_adds_nothing_to_the_script(build):
    block = Block("demo", build)
    block.instance("dev_n", 1, 2)
    assert not any(line.startswith(("getcell", "identify")) for line in block.script().splitlines())


def test_the_shapes_hold_their_pins_in_every_orientation(build):
    block = Block("demo", build)
    for orientation in ORIENTATIONS:
        instance = block.instance("dev_n", 3, 4, orientation)
        shapes = {shape.port: shape for shape in instance.shapes("metal2")}
        assert set(shapes) == {"D", "G", "S"}
        for port, shape in shapes.items():
            pin = instance.pin(port).rect
            assert shape.bbox.x0 <= pin.x0 and pin.x1 <= shape.bbox.x1
            assert shape.bbox.y0 <= pin.y0 and pin.y1 <= shape.bbox.y1
            assert all(piece.union(shape.bbox) == shape.bbox for piece in shape.pieces)
        assert [shape.port for shape in instance.shapes("metal1")].count("B") == 1
    with pytest.raises(BlockError, match="not a wiring layer"):
        instance.shapes("poly")


def test_a_missing_instance_fails_naming_it(build):
    with pytest.raises(BlockError, match=r"no layout .*dev_p_min\.mag"):
        Block("demo", build).instance("dev_p_min")
    (build / "gds" / "dev_n.gds").unlink()
    with pytest.raises(BlockError, match=r"no layout .*dev_n\.gds"):
        Block("demo", build).instance("dev_n")


def test_a_garbled_built_view_fails_naming_it(build):
    path = build / "gds" / "dev_n.gds"
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(BlockError, match=r"dev_n: cannot read the layout .*dev_n\.gds"):
        Block("demo", build).instance("dev_n")
    path.write_text("dev_n\n")
    with pytest.raises(BlockError, match=r"dev_n: cannot read the layout .*dev_n\.gds"):
        Block("demo", build).place("dev_n", 0, 0)
    layout = db.Layout()
    layout.create_cell("dev_n")
    layout.write(str(path))
    with pytest.raises(BlockError, match=r"dev_n: .*dev_n\.gds draws nothing"):
        Block("demo", build).instance("dev_n")


def labelled_cell(build, name, labels):
    """A cell of one met2 bar with a pin of each label on it, and an empty .mag beside its GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(*DRAWN["met2"])).insert(db.Box(0, 0, 10000, 1000))
    text, pin = layout.layer(*LABELS["met2"]), layout.layer(LABELS["met2"][0], PIN_DATATYPE)
    for index, label in enumerate(labels):
        x = 1000 + 2000 * index
        top.shapes(pin).insert(db.Box(x - 200, 300, x + 200, 700))
        top.shapes(text).insert(db.Text(label, db.Trans(db.Point(x, 500))))
    layout.write(str(build / "gds" / f"{name}.gds"))
    (build / "mag" / f"{name}.mag").write_text("magic\n")


def test_a_shape_that_holds_the_pins_of_two_ports_fails(build):
    labelled_cell(build, "bar", ["A"])
    assert [shape.port for shape in Block("demo", build).instance("bar").shapes("metal2")] == ["A"]
    labelled_cell(build, "bar", ["A", "B"])
    with pytest.raises(BlockError, match=r"bar\.gds: one metal2 shape holds the pins of A, B"):
        Block("demo", build).instance("bar").shapes("metal2")


# placement scripts
@pytest.mark.parametrize("name", ["bias", "r1"])
def test_a_placement_script_reads_and_writes_the_build_it_is_given(tmp_path, name):
    driver = ROOT / "build" / "driver"
    reference = driver / "blocks" / f"{name}.tcl"
    assert reference.is_file(), "run make driver first"
    for kind in ("gds", "mag"):
        (tmp_path / kind).mkdir()
        for path in (driver / kind).glob(f"{name}_*.{kind}"):
            shutil.copy(path, tmp_path / kind)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, str(ROOT / "layout" / f"{name}.py"), "--build", str(tmp_path)], cwd=tmp_path,
                   env=environment, check=True)
    script = (tmp_path / "blocks" / f"{name}.tcl").read_text()
    assert "build/driver" not in script
    assert script == reference.read_text().replace("build/driver", str(tmp_path))
    assert (tmp_path / "sizing" / f"{name}.json").read_text() == (driver / "sizing" / f"{name}.json").read_text()


def test_the_example_of_the_placement_page_runs(build):
    text = (ROOT / "doc" / "placement.rst").read_text()
    code = text.split(".. code-block:: python\n")[1].split("\n\n``")[0]
    script = build / "pair.py"
    script.write_text("\n".join(line[3:] for line in code.splitlines()).replace("osc_mn", "dev_n") + "\n")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, str(script), "--build", str(build)], env=environment, check=True)
    lines = (build / "blocks" / "pair.tcl").read_text().splitlines()
    assert [line.split()[:2] for line in lines if line.startswith("getcell")] == [["getcell", "dev_n"]] * 2
    assert "label Y c metal2" in lines and lines.count("paint metal2") == 1


# drawing
def test_an_unknown_port_or_orientation_fails(build):
    block = Block("demo", build)
    with pytest.raises(BlockError, match="no port X"):
        block.place("dev_n", 0, 0).pin("X")
    with pytest.raises(BlockError, match="orientation"):
        block.place("dev_n", 0, 0, orientation="90")


def test_a_diagonal_wire_or_a_downward_via_fails(build):
    block = Block("demo", build)
    with pytest.raises(BlockError, match="not Manhattan"):
        block.wire("metal2", [(0, 0), (1000, 1000)], 0.3)
    with pytest.raises(BlockError, match="not above"):
        block.via((0, 0), "metal2", "metal1")


def test_a_via_stack_paints_each_cut_with_both_metals(build):
    block = Block("demo", build)
    block.via((0, 0), "metal1", "metal3")
    layers = [layer for layer, _ in block.layout.shapes]
    assert layers == ["metal1", "metal2", "via1", "metal2", "metal3", "via2"]


def test_the_script_places_then_paints_then_labels(build):
    block = Block("demo", build)
    block.place("dev_n", 1, 2, name="mn")
    block.wire("metal2", [(0, 0), (2000, 0)], 0.3)
    block.port("A", "metal2", (0, 0))
    lines = block.script().splitlines()
    assert lines.index("getcell dev_n 0 child 0 0 parent 1.000um 2.000um") < lines.index("paint metal2")
    assert lines.index("paint metal2") < lines.index("label A c metal2")
    assert any(line.startswith("file delete -force") for line in lines[:4])


def test_a_net_label_names_a_net_and_makes_no_port(build):
    block = Block("demo", build)
    block.wire("metal4", [(0, 0), (2000, 0)], 0.4)
    block.port("A", "metal4", (0, 0))
    block.net_label("n1", "metal4", (2000, 0))
    lines = block.script().splitlines()
    assert lines[lines.index("label A c metal4") + 1] == "port make 1"
    after = lines[lines.index("label n1 c metal4") + 1]
    assert not after.startswith("port make")
    block.write()
    assert '"n1"' not in (build / "sizing" / "demo.json").read_text()


def netlist(tmp_path, text):
    path = tmp_path / "demo.spice"
    path.write_text(text)
    return path


def test_join_appends_each_primitive_once(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "demo_n.spice").write_text(".subckt demo_n D G S B\nXM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2\n.ends demo_n\n")
    path = netlist(tmp_path, ".subckt demo A Y VSS\nx1 Y A VSS VSS demo_n\nx2 Y A VSS VSS demo_n\n.ends\n.end\n")
    text = join(path, [spice])
    assert text.count(".subckt demo_n") == 1
    assert ".end\n" not in text.replace(".ends", "")


def test_join_fails_on_a_missing_subcircuit_or_no_block(tmp_path):
    path = netlist(tmp_path, ".subckt demo A Y VSS\nx1 Y A VSS VSS demo_n\n.ends\n")
    with pytest.raises(NetlistError, match="demo_n"):
        join(path, [tmp_path])
    path = netlist(tmp_path, "x1 Y A VSS VSS demo_n\n")
    with pytest.raises(NetlistError, match="defines no subcircuit"):
        join(path, [tmp_path])


def test_join_fails_on_a_garbled_instance(tmp_path):
    path = netlist(tmp_path, ".subckt demo A\nx1 w=2\n.ends\n")
    with pytest.raises(NetlistError, match="without a subcircuit"):
        join(path, [tmp_path])


def test_block_ports_follow_the_netlist_and_a_missing_block_fails(tmp_path):
    path = netlist(tmp_path, "** sch_path: demo.sch\n.subckt demo Y A VDD\n+ VSS\n.ends\n")
    assert block_ports(path, "demo") == ["Y", "A", "VDD", "VSS"]
    with pytest.raises(NetlistError, match="no subcircuit other"):
        block_ports(path, "other")
