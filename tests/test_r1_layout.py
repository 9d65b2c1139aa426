import json
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from myskyclassdcells.block import cell_pins
from myskyclassdcells.checks.layout import LABELS, PIN_DATATYPE, LayoutCheckError

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "driver" / "gds" / "r1.gds"
SIZING = ROOT / "build" / "driver" / "sizing" / "r1.json"
PORTS = ["VDD", "VSS", "TRIMF0", "TRIMF1", "TRIMF2", "TRIMF3", "TRIMF4", "FORCE", "SENSE"]
# port reach to the edge, nm
EDGE = 1000


def contract():
    """Instance name to cell, as the block's contract lists them."""
    instances = {"XS": "r1_string"}
    instances.update({f"XI{bit}": "r1_inv" for bit in range(5)})
    for prefix, cell in (("XF", "r1_tg_force"), ("XT", "r1_tg_sense")):
        for level in range(1, 6):
            for j in range(2 ** (5 - level)):
                for side in (0, 1):
                    instances[f"{prefix}{level}_{j}_{side}"] = cell
    return instances


def instance_faults(path):
    """Every way the placement record of path differs from the contract: a missing, repeated, unknown or wrongly
    celled instance."""
    records = json.loads(Path(path).read_text())["instances"]
    expected = contract()
    counts = Counter(record["name"] for record in records)
    faults = [f"{name} placed {counts[name]} times" for name in expected if counts[name] != 1]
    faults += [f"{name} is not in the contract" for name in counts if name not in expected]
    faults += [f"{record['name']} is a {record['cell']}" for record in records
               if record["name"] in expected and record["cell"] != expected[record["name"]]]
    return faults


def reference_counts(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return Counter(layout.cell(instance.cell_index).name for instance in top.each_inst())


def port_faults(path):
    """Every contract port that has no label on the block or whose pin stays off the cell's boundary."""
    pins, bbox = cell_pins(path)
    faults = []
    for port in PORTS:
        if port not in pins:
            faults.append(f"no port {port}")
            continue
        rect = pins[port][0].rect
        if min(rect.x0 - bbox.left, bbox.right - rect.x1, rect.y0 - bbox.bottom, bbox.top - rect.y1) > EDGE:
            faults.append(f"{port} at {rect} is off the edge")
    return faults


def labelled_block(path, shift_nm=0, drop=None):
    """A block of one met4 bar with every contract port labelled at its left end, shift_nm from the edge."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("r1")
    metal = layout.layer(71, 20)
    top.shapes(metal).insert(db.Box(0, 0, 100000, 40000))
    text, pin = layout.layer(*LABELS["met4"]), layout.layer(LABELS["met4"][0], PIN_DATATYPE)
    for index, port in enumerate(PORTS):
        if port == drop:
            continue
        x, y = shift_nm + 200, 10000 + 2000 * index
        top.shapes(pin).insert(db.Box(x - 200, y - 200, x + 200, y + 200))
        top.shapes(text).insert(db.Text(port, db.Trans(db.Point(x, y))))
    layout.write(str(path))
    return path


# the built block
def test_the_block_is_built():
    assert GDS.is_file(), "run make driver first"
    assert reference_counts(GDS) == Counter({"r1_string": 1, "r1_tg_force": 62, "r1_tg_sense": 62, "r1_inv": 5})


def test_every_port_is_labelled_at_the_edge():
    assert port_faults(GDS) == []


def test_every_instance_is_placed_once():
    assert instance_faults(SIZING) == []


# the checks themselves
def test_a_port_just_inside_the_edge_passes_and_one_past_it_fails(tmp_path):
    assert port_faults(labelled_block(tmp_path / "near.gds", shift_nm=EDGE)) == []
    assert port_faults(labelled_block(tmp_path / "far.gds", shift_nm=EDGE + 5)) != []


def test_a_missing_port_or_layout_fails(tmp_path):
    assert port_faults(labelled_block(tmp_path / "drop.gds", drop="SENSE")) == ["no port SENSE"]
    with pytest.raises(LayoutCheckError):
        port_faults(tmp_path / "none.gds")


def test_a_repeated_missing_or_miscelled_instance_fails(tmp_path):
    records = [{"name": name, "cell": cell} for name, cell in contract().items()]
    path = tmp_path / "r1.json"
    path.write_text(json.dumps({"instances": records}))
    assert instance_faults(path) == []
    for changed, fault in [(records + [records[3]], f"{records[3]['name']} placed 2 times"),
                           (records[:-1], f"{records[-1]['name']} placed 0 times"),
                           (records + [{"name": "XF9_0_0", "cell": "r1_tg_force"}], "XF9_0_0 is not in the contract"),
                           ([dict(records[0], cell="r1_inv")] + records[1:], "XS is a r1_inv")]:
        path.write_text(json.dumps({"instances": changed}))
        assert instance_faults(path) == [fault]


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "r1.json"
    path.write_text('{"instances": [')
    with pytest.raises(json.JSONDecodeError):
        instance_faults(path)
