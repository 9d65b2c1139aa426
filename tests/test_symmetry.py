import shutil
import subprocess
from pathlib import Path

import pytest

from myskyclassdcells.checks.layout import LayoutCheckError
from myskyclassdcells.checks.symmetry import Comparison, main, pair_nets, read_capacitances, worst
from myskyclassdcells.tech import magic_rcfile

CASES = Path(__file__).parent / "cases" / "symmetry"
SIZING = str(CASES / "sizing" / "{cell}.json")


def bench(capsys, netlist, gallery="gallery.toml", sizing=SIZING):
    code = main([str(CASES / gallery), "--netlist", str(CASES / netlist), "--sizing", sizing])
    out, err = capsys.readouterr()
    figures = [line for line in out.splitlines() if line.startswith("cap_asymmetry = ")]
    if code != 0:
        assert not figures and err.startswith("error: ")
        return None, err
    assert len(figures) == 1
    return float(figures[0].split("=")[1]), out


# limits
@pytest.mark.parametrize("netlist, ratio", [("limit_pct_inside.spice", 0.99), ("limit_pct_past.spice", 1.01),
                                            ("limit_abs_inside.spice", 0.98), ("limit_abs_past.spice", 1.02)])
def test_one_comparison_each_side_of_the_limit(capsys, netlist, ratio):
    figure, _ = bench(capsys, netlist)
    assert figure == pytest.approx(ratio, abs=1e-3)
    assert (figure <= 1) == ("inside" in netlist)


# worst of two
@pytest.mark.parametrize("gallery", ["gallery_ab.toml", "gallery_ba.toml"])
@pytest.mark.parametrize("netlist", ["worst_ab.spice", "worst_ba.spice"])
def test_worst_comparison_in_every_order(capsys, gallery, netlist):
    figure, out = bench(capsys, netlist, gallery)
    assert figure == pytest.approx(2.0)
    assert "# pa: pa_DA to pa_S 3.000 fF, pa_DB to pa_S 2.000 fF, 2.000 of the tolerance of 0.500 fF" in out
    assert "# pb: pb_GA to pb_DB 1.500 fF, pb_GB to pb_DA 0.800 fF, 1.400 of the tolerance of 0.500 fF" in out


def test_worst_of_two_comparisons_in_both_orders():
    low = Comparison("pa", "GA", "VSS", "GB", "VSS", 3e-15, 2.6e-15)
    high = Comparison("pa", "DA", "S", "DB", "S", 3e-15, 2e-15)
    assert worst([low, high]) is high
    assert worst([high, low]) is high
    with pytest.raises(LayoutCheckError):
        worst([])


# sums
def test_node_order_and_parallel_capacitors(capsys):
    capacitances, _ = read_capacitances(CASES / "order_and_sum.spice")
    assert capacitances[frozenset(("pa_GA", "VSS"))] == pytest.approx(3e-15)
    assert capacitances[frozenset(("pa_DA", "pa_S"))] == capacitances[frozenset(("pa_S", "pa_DB"))]
    figure, _ = bench(capsys, "order_and_sum.spice")
    assert figure == pytest.approx(0.0)


def test_body_of_a_ptap_ring_is_the_substrate():
    ports = ["DA", "DB", "GA", "GB", "S", "B"]
    assert pair_nets("pa", {"ports": ports, "rings": [{"kind": "ptap", "port": "B"}]})["B"] == "VSS"
    assert pair_nets("pa", {"ports": ports, "rings": [{"kind": "nwell", "port": "B"}]})["B"] == "pa_B"
    with pytest.raises(LayoutCheckError):
        pair_nets("pa", {"ports": ["DA", "GA", "S", "B"], "rings": []})


# broken inputs
@pytest.mark.parametrize("netlist, words", [("missing.spice", "cannot read the extracted netlist"),
                                            ("garbled_capacitor.spice", "cannot read the capacitor line"),
                                            ("capacitor_without_value.spice", "cannot read the capacitor line"),
                                            ("garbled_element.spice", "cannot read the element line"),
                                            ("absent_net.spice", "net pa_DB of port DB is on no element"),
                                            ("no_capacitor.spice", "holds no capacitor on GA, GB, DA or DB")])
def test_bad_netlist_fails(capsys, netlist, words):
    figure, err = bench(capsys, netlist)
    assert figure is None and words in err


def test_gallery_without_a_pair_fails(capsys):
    figure, err = bench(capsys, "limit_pct_inside.spice", "gallery_no_pair.toml")
    assert figure is None and "holds no differential_pair" in err


def test_missing_sizing_record_fails(capsys, tmp_path):
    figure, err = bench(capsys, "limit_pct_inside.spice", sizing=str(tmp_path / "{cell}.json"))
    assert figure is None and "pa.json" in err


# hand calculation
def test_met2_track_against_the_kit_values(tmp_path):
    # metal2 over field, 20 um by 0.32 um; the kit's Magic technology file, extract section, style ngspice():
    # defaultareacap allm2 metal2 17.5 aF/um2 and defaultperimeter allm2 metal2 37.76 aF/um
    length, width = 20.0, 0.32
    hand = (17.5 * length * width + 37.76 * 2 * (length + width)) * 1e-18

    assert shutil.which("magic"), "magic is not on PATH"
    script = (f"load track -silent\nbox values 0 0 {length}um {width}um\npaint metal2\nlabel T c metal2\n"
              "extract all\next2spice cthresh 0\next2spice\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile())], input=script, text=True,
                   cwd=tmp_path, capture_output=True, timeout=120, check=True)
    capacitances, _ = read_capacitances(tmp_path / "track.spice")
    extracted = capacitances[frozenset(("T", "VSUBS"))]
    assert extracted == pytest.approx(hand, rel=0.3)
