import json
import math
from pathlib import Path

import pytest

from myskyclassdcells import gallery
from myskyclassdcells.primitives.base import PrimitiveError
from myskyclassdcells.primitives.bridge_switch import bridge_switch
from myskyclassdcells.primitives.ring import guard_ring

CASES = Path(__file__).parent / "cases"

INVALID = {
    "bridge_switch/invalid_device": "device",
    "bridge_switch/nokit_device": "device",
    "bridge_switch/w_below_minimum": "w",
    "bridge_switch/l_below_minimum": "l",
    "bridge_switch/zero_fingers": "fingers",
    "bridge_switch/negative_current": "current_ma",
    "bridge_switch/missing_current": "current_ma",
    "guard_ring/unknown_kind": "kind",
    "guard_ring/missing_current": "current_ma",
    "guard_ring/negative_current": "current_ma",
    "guard_ring/too_narrow": "width",
    "switch_in_ring/ringed_pfet": "device",
    "guard_ring/nwell_box_too_small": "inner_height",
    "switch_in_ring/ring_width_too_narrow": "current_ma",
    "switch_in_ring/ring_width_too_narrow_in_channel": "ring_width",
    "switch_in_ring/fingers_past_latchup": "fingers",
}

# switch_in_ring/ring_width_too_narrow asks 40 mA of 4 fingers of 10 um by 0.5 um, which conduct 38.1 mA, so its
# current is refused before its ring width; ring_width_too_narrow_in_channel tests the ring width at 38 mA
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


def test_current_just_past_one_via_column(tmp_path):
    # a 10 um finger holds 30 via1 cuts a column, 2.458 mA at 125 C, so four fingers take 4.915 mA in one column
    assert gallery.main([str(CASES / "bridge_switch" / "current_past_vias.toml"), "--build", str(tmp_path)]) == 0
    one = json.loads((tmp_path / "sizing" / "one_via1_column.json").read_text())["fingers"]
    two = json.loads((tmp_path / "sizing" / "two_via1_columns.json").read_text())["fingers"]
    assert one["columns"]["via1"] == {"needed": 25, "columns": 1, "drawn": 30, "width_nm": 260}
    assert two["columns"]["via1"] == {"needed": 31, "columns": 2, "drawn": 60, "width_nm": 580}
    assert two["columns"]["mcon"]["columns"] == 1
    # beyond the diffusion met3 and met4 alone carry the stripe current, 2 mA and 2.475 mA at 1.921 mA/um each,
    # so the straps are 0.521 um and 0.644 um on a 10 nm step; two via1 columns need 0.58 + 2 x 0.03 um of met1
    assert one["strap_width_nm"] == 530 and two["strap_width_nm"] == 650


def test_fingers_just_short_for_latchup():
    # 193 mA in few 98.9 um fingers needs source and drain columns too wide for the 15 um latch-up distance
    with pytest.raises(PrimitiveError, match="fingers: .*at least 8 fingers"):
        bridge_switch("sw", "nfet_g5v0d10v5", 98.9, 1.0, 5, 192.926)
    with pytest.raises(PrimitiveError, match="fingers: .*at least 8 fingers"):
        bridge_switch("sw", "nfet_g5v0d10v5", 98.9, 1.0, 7, 192.926)
    plan = bridge_switch("sw", "nfet_g5v0d10v5", 98.9, 1.0, 8, 192.926).sizing["fingers"]
    assert 1000 + 2 * plan["sd_width_nm"] <= 2 * (15000 - 1000 - plan["tap_clearance_nm"])


def test_narrow_fingers_are_held_by_the_taps_above_and_below():
    # taps lie 0.87 um below and 0.43 um above the finger, so up to w = 2 x 14 - 1.3 = 26.7 um every point of
    # it is within the latch-up distance, however wide its source and drain columns; one finger of 26.7 um by
    # 0.5 um conducts 25.4 mA, so 400 mA is refused on its current first, and the plan is tested below
    with pytest.raises(PrimitiveError, match="current_ma"):
        bridge_switch("sw", "nfet_g5v0d10v5", 26.7, 0.5, 1, 400)


def test_narrow_fingers_plan_within_reach_of_the_taps_above_and_below():
    # the same finger and current as above, planned without the channel check
    from myskyclassdcells.limits import load_limits
    from myskyclassdcells.primitives.bridge_switch import plan_fingers
    limits = load_limits()
    plan = plan_fingers(limits, 26700, 500, 1, 400)
    assert 500 + 2 * plan["sd_width_nm"] > 2 * 14000
    with pytest.raises(PrimitiveError, match="fingers"):
        plan_fingers(limits, 26705, 500, 1, 400)


# at L = 1.89 um the strap is wider than the 0.28 um diffusion and reaches past the row end, and at
# 68 mA in three 94.5 um fingers the strap is wider than 3 um, which needs 0.28 um to unrelated met1
@pytest.mark.parametrize("args", [("nfet_g5v0d10v5", 28.47, 1.89, 5, 15.97), ("pfet_g5v0d10v5", 40, 3, 12, 40),
                                  ("nfet_g5v0d10v5", 94.53, 1.3, 3, 68.492)])
def test_strap_overhang_keeps_met1_space_to_the_taps(args):
    instance = bridge_switch("sw", *args)
    sizing = instance.sizing
    straps = [rect for layer, rect in instance.layout.shapes
              if layer == "metal1" and rect.width == sizing["fingers"]["strap_width_nm"]]
    space = 280
    inner = sizing["body_inner_nm"]
    assert min(rect.x0 for rect in straps) - inner[0] >= space
    assert inner[2] - max(rect.x1 for rect in straps) >= space
    for x0, x1 in sizing["tap_columns_nm"]:
        assert min(abs(rect.x1 - x0) for rect in straps if rect.x1 <= x0) >= space
        assert min(abs(rect.x0 - x1) for rect in straps if rect.x0 >= x1) >= space


def test_a_strap_overhang_case_past_the_channel_is_refused_on_its_current():
    # 5 fingers of 12.28 um by 2.66 um conduct 27.6 mA
    with pytest.raises(PrimitiveError, match="current_ma"):
        bridge_switch("sw", "nfet_g5v0d10v5", 12.28, 2.66, 5, 42.991)


def test_long_fingers_get_tap_columns_and_wide_straps_need_more_fingers():
    assert bridge_switch("sw", "pfet_g5v0d10v5", 40, 3, 12, 40).sizing["tap_columns_nm"]
    # two such fingers were drawable while the strap was sized over the diffusion alone; its run to the bus now
    # needs stripes too wide for the latch-up distance
    with pytest.raises(PrimitiveError, match="fingers: .*at least 3 fingers"):
        bridge_switch("sw", "nfet_g5v0d10v5", 94.53, 1.3, 2, 68.492)


def test_off_grid_sizes_name_their_parameter():
    from myskyclassdcells.primitives.switch_in_ring import switch_in_ring
    with pytest.raises(PrimitiveError, match="clearance"):
        switch_in_ring("sw", "nfet_g5v0d10v5", 10, 0.5, 4, 4, clearance=1.0025)
    with pytest.raises(PrimitiveError, match="ring_width"):
        bridge_switch("sw", "nfet_g5v0d10v5", 10, 0.5, 4, 4, ring_width=0.4125)
    with pytest.raises(PrimitiveError, match="inner_width"):
        guard_ring("ring", "ptap", 20.0025, 10, 0.1)


@pytest.mark.parametrize("value", [None, 0, -1, float("nan"), "4", True])
def test_current_values(value):
    with pytest.raises(PrimitiveError, match="current_ma"):
        bridge_switch("sw", "nfet_g5v0d10v5", 10, 0.5, 4, value)


def test_ring_width_just_past_limit():
    # 0.41 um of stacked li1 and met1 carries 0.327 mA at 125 C
    assert guard_ring("ring", "ptap", 20, 10, 0.32).sizing["ring"]["width_nm"] == 410
    guard_ring("ring", "ptap", 20, 10, 0.32, width=0.41)
    with pytest.raises(PrimitiveError, match="width: 0.41 um cannot carry"):
        guard_ring("ring", "ptap", 20, 10, 0.33, width=0.41)
    widened = guard_ring("ring", "ptap", 20, 10, 0.33).sizing["ring"]
    assert widened["width_nm"] == 420 >= widened["width_needed_nm"]


def test_widened_ring_by_hand():
    # 3.203 mA: met1 holds 2.8 mA/um x 0.2825 of it in proportion 8 / (8 + 1 / 12.8) to stacked li1
    derate = math.exp(0.9 / (2 * 8.617e-5) * (1 / 398.15 - 1 / 363.15))
    width = 3.203 * (1 / 0.125) / (1 / 0.125 + 1 / 12.8) / (2.8 * derate)
    assert width == pytest.approx(4.01, abs=0.005)
    ring = guard_ring("ring", "nwell", 20, 10, 3.203).sizing["ring"]
    assert ring["width_nm"] == 4020 and ring["width_needed_nm"] == pytest.approx(width * 1000, abs=1)
    # 4.010 um is the 5 nm grid step below the need, 4.015 um the step above it
    with pytest.raises(PrimitiveError, match="width: 4.01 um cannot carry"):
        guard_ring("ring", "nwell", 20, 10, 3.203, width=4.01)
    guard_ring("ring", "nwell", 20, 10, 3.203, width=4.015)

    # cuts: the whole current through licon and mcon at 0.36 mA x 0.2825 a cut, and 2-D arrays in the strips
    assert ring["licon"]["needed"] == ring["mcon"]["needed"] == math.ceil(3.203 / (0.36 * derate)) == 32
    across = ring["width_nm"] - 2 * 120
    licon = 2 * (20170 // 340) * ((across + 170) // 340) + 2 * ((9600 + 170) // 340) * ((across + 170) // 340)
    mcon = 2 * (20190 // 360) * ((across + 190) // 360) + 2 * ((9600 + 190) // 360) * ((across + 190) // 360)
    assert (ring["licon"]["drawn"], ring["mcon"]["drawn"]) == (licon, mcon) == (1914, 1826)


def test_ring_widened_for_cuts():
    # with a twentieth of the kit's cut limits the cuts, not the wires, set the width of the ring
    from dataclasses import replace
    from myskyclassdcells.limits import load_limits
    limits = load_limits()
    weak = replace(limits, cut_ma={layer: value / 20 for layer, value in limits.cut_ma.items()})
    ring = guard_ring("ring", "ptap", 0.6, 0.6, 1.0, limits=weak).sizing["ring"]
    assert ring["width_nm"] > ring["width_needed_nm"]
    assert ring["licon"]["drawn"] >= ring["licon"]["needed"] == math.ceil(20 / limits.cut("licon"))
    assert ring["mcon"]["drawn"] >= ring["mcon"]["needed"]
    with pytest.raises(PrimitiveError, match="width: .* cuts"):
        guard_ring("ring", "ptap", 0.6, 0.6, 1.0, width=ring["width_nm"] / 1000 - 0.01, limits=weak)


def test_inner_box_limits():
    guard_ring("ring", "ptap", 0.57, 0.57, 0.1)
    guard_ring("ring", "nwell", 2.66, 2.66, 0.1)
    with pytest.raises(PrimitiveError, match="inner_width"):
        guard_ring("ring", "ptap", 0.56, 0.57, 0.1)
    with pytest.raises(PrimitiveError, match="inner_width"):
        guard_ring("ring", "nwell", 2.65, 2.66, 0.1)
    with pytest.raises(PrimitiveError, match="inner_height"):
        guard_ring("ring", "nwell", 2.66, 2.655, 0.1)


def test_body_ring_width_given_and_sized():
    # a body current of 0.4 mA needs 0.51 um of stacked li1 and met1
    with pytest.raises(PrimitiveError, match="ring_width"):
        bridge_switch("sw", "nfet_g5v0d10v5", 10, 0.5, 4, 4, body_current_ma=0.4, ring_width=0.41)
    body = bridge_switch("sw", "nfet_g5v0d10v5", 10, 0.5, 4, 4, body_current_ma=0.4).sizing["body_ring"]
    assert body["width_nm"] == 510 >= body["width_needed_nm"]


def test_ringed_switch_bridge_carries_the_body_current():
    from myskyclassdcells.primitives.switch_in_ring import switch_in_ring
    sizing = switch_in_ring("sw", "nfet_g5v0d10v5", 50, 0.5, 48, 200).sizing
    derate = math.exp(0.9 / (2 * 8.617e-5) * (1 / 398.15 - 1 / 363.15))
    # 2 mA of body current on met1 alone
    assert sizing["bridge_height_nm"] / 1000 == pytest.approx(2 / (2.8 * derate), abs=0.02)
    assert sizing["guard_ring"]["width_nm"] >= sizing["guard_ring"]["width_needed_nm"]


def test_unknown_primitive_and_garbled_gallery(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text('[[cell]]\nname = "x"\nprimitive = "inductor"\n')
    assert gallery.main([str(bad), "--build", str(tmp_path / "build")]) == 1
    bad.write_text("[[cell]\nname = ")
    assert gallery.main([str(bad), "--build", str(tmp_path / "build")]) == 1
    assert gallery.main([str(tmp_path / "missing.toml"), "--build", str(tmp_path / "build")]) == 1
    assert not (tmp_path / "build").exists()


def test_ring_check_just_past_limit():
    from myskyclassdcells.primitives.ring import check_ring
    enough = {"current_ma": 1.0, "width_nm": 1270, "width_needed_nm": 1270,
              "licon": {"needed": 10, "drawn": 10}, "mcon": {"needed": 10, "drawn": 11}}
    check_ring(enough, "current_ma")
    for via in ("licon", "mcon"):
        short = {**enough, via: {"needed": 12, "drawn": 11}}
        with pytest.raises(PrimitiveError, match=f"current_ma: .*{via}"):
            check_ring(short, "current_ma")
    with pytest.raises(PrimitiveError, match="width: 1.27 um cannot carry"):
        check_ring({**enough, "width_needed_nm": 1271}, "width")
