from pathlib import Path

import pytest

from myskyclassdcells import gallery
from myskyclassdcells.primitives.base import PrimitiveError
from myskyclassdcells.primitives.bridge_switch import bridge_switch
from myskyclassdcells.primitives.ring import guard_ring

CASES = Path(__file__).parent / "cases"

INVALID = {
    "invalid_device": "device",
    "nokit_device": "device",
    "w_below_minimum": "w",
    "l_below_minimum": "l",
    "zero_fingers": "fingers",
    "negative_current": "current_ma",
    "missing_current": "current_ma",
    "current_past_vias": "current_ma",
    "ring_unknown_kind": "kind",
    "ring_missing_current": "current_ma",
    "ring_negative_current": "current_ma",
    "ring_too_narrow": "width",
    "ringed_pfet": "device",
}


@pytest.mark.parametrize("case", sorted(INVALID))
def test_invalid_cell_writes_nothing(case, tmp_path, capsys):
    build = tmp_path / "build"
    assert gallery.main([str(CASES / f"{case}.toml"), "--build", str(build)]) == 1
    assert not build.exists() or not any(build.rglob("*"))
    assert f"error: {INVALID[case]}:" in capsys.readouterr().err


def test_nokit_names_the_kit():
    with pytest.raises(PrimitiveError, match="nokit"):
        bridge_switch("sw", "nokit__nfet_g5v0d10v5", 10, 0.5, 4, 4)


def test_kit_prefix_accepted():
    instance = bridge_switch("sw", "sky130_fd_pr__nfet_g5v0d10v5", 10, 0.5, 4, 4)
    assert instance.devices[0].model == "sky130_fd_pr__nfet_g5v0d10v5"


@pytest.mark.parametrize("w, l, fingers", [(0.42, 0.5, 1), (100.005, 0.5, 1), (10, 20.005, 1), (10, 0.5, 401),
                                           (10, 0.5, 2.5), (10.0025, 0.5, 2)])
def test_geometry_past_limits(w, l, fingers):
    with pytest.raises(PrimitiveError):
        bridge_switch("sw", "nfet_g5v0d10v5", w, l, fingers, 0.1)


def test_edges_inside_limits():
    bridge_switch("sw", "nfet_g5v0d10v5", 0.52, 0.5, 1, 0.01)
    bridge_switch("sw", "pfet_g5v0d10v5", 100, 20, 1, 0.1)


def test_current_just_inside_the_via_columns():
    # a 10 um finger holds 30 via1 cuts a stripe, 2.458 mA at 125 C, so four fingers take 4.915 mA
    bridge_switch("sw", "nfet_g5v0d10v5", 10, 0.5, 4, 4.9)
    with pytest.raises(PrimitiveError, match="via1"):
        bridge_switch("sw", "nfet_g5v0d10v5", 10, 0.5, 4, 4.95)


@pytest.mark.parametrize("value", [None, 0, -1, float("nan"), "4", True])
def test_current_values(value):
    with pytest.raises(PrimitiveError, match="current_ma"):
        bridge_switch("sw", "nfet_g5v0d10v5", 10, 0.5, 4, value)


def test_ring_width_just_past_limit():
    # 0.41 um of stacked li1 and met1 carries 0.327 mA at 125 C
    guard_ring("ring", "ptap", 20, 10, 0.32)
    with pytest.raises(PrimitiveError, match="width"):
        guard_ring("ring", "ptap", 20, 10, 0.33)


def test_unknown_primitive_and_garbled_gallery(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text('[[cell]]\nname = "x"\nprimitive = "inductor"\n')
    assert gallery.main([str(bad), "--build", str(tmp_path / "build")]) == 1
    bad.write_text("[[cell]\nname = ")
    assert gallery.main([str(bad), "--build", str(tmp_path / "build")]) == 1
    assert gallery.main([str(tmp_path / "missing.toml"), "--build", str(tmp_path / "build")]) == 1
    assert not (tmp_path / "build").exists()


def test_ring_cut_check_just_past_limit():
    from myskyclassdcells.primitives.ring import check_cuts
    enough = {"current_ma": 1.0, "licon": {"needed": 10, "drawn": 10}, "mcon": {"needed": 10, "drawn": 11}}
    check_cuts(enough, "current_ma")
    for via in ("licon", "mcon"):
        short = {**enough, via: {"needed": 12, "drawn": 11}}
        with pytest.raises(PrimitiveError, match=f"current_ma: .*{via}"):
            check_cuts(short, "current_ma")
