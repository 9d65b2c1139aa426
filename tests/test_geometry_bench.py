import json
import math
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from layouts import read_case, write_case
from myskyclassdcells.checks.density import check_density, worst
from myskyclassdcells.checks.extraction import Item
from myskyclassdcells.checks.geometry_bench import compare_devices, drawn_devices, main, netlist_devices, placed_cells
from myskyclassdcells.checks.layout import LayoutCheckError, read_cell
from myskyclassdcells.checks.rings import check_ring
from myskyclassdcells.limits import load_limits
from myskyclassdcells.top import compose

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
GALLERY = ROOT / "cells" / "gallery.toml"

# hand values: the LEF's met1 and mcon limits at 90 C, derated by Black's equation to 125 C
LEF_MET1, LEF_MCON = 2.8, 0.36
DERATE = math.exp(0.9 / (2 * 8.617e-5) * (1 / 398.15 - 1 / 363.15))


@pytest.fixture(scope="module")
def limits():
    return load_limits()


def built(name, tmp_path, edit=None):
    case = read_case(name)
    if edit:
        edit(case)
    cell = read_cell(write_case(case, tmp_path / f"{case['cell']}.gds"))
    return cell, case


def ring_problems(name, tmp_path):
    cell, case = built(name, tmp_path)
    return [check_ring(cell, ring).problem for ring in case["rings"]]


# ring rule
def test_closed_ring_passes(tmp_path):
    assert ring_problems("ring_closed", tmp_path) == [""]


def test_ring_with_a_gap_of_one_grid_step_fails(tmp_path):
    assert ring_problems("ring_gap", tmp_path) == ["the ring diffusion has 0 holes around 1 guarded boxes"]


def test_ring_whose_hole_misses_the_box_fails(tmp_path):
    problem, = ring_problems("ring_hole_misses_box", tmp_path)
    assert problem.startswith("no hole of the ring diffusion holds the guarded box")


def test_nwell_ring_with_its_well_cut_fails(tmp_path):
    assert ring_problems("nwell_ring_well_cut", tmp_path) == ["the n-well ring has 0 holes around 1 guarded boxes"]


def test_body_ring_holds_each_group_in_its_own_hole(tmp_path):
    assert ring_problems("two_holes", tmp_path) == [""]

    def merge_boxes(case):
        case["rings"][0]["boxes_nm"] = [[0, 0, 4000, 2000], [0, 3000, 4000, 5000]]
    cell, case = built("two_holes", tmp_path, merge_boxes)
    assert check_ring(cell, case["rings"][0]).problem == "one hole of the ring diffusion holds two guarded boxes"


def test_ring_without_implant_is_open(tmp_path):
    def drop_implant(case):
        case["erase"].append({"layer": "psdm", "at": [10000, 2000, 10625, 3000]})
    cell, case = built("ring_closed", tmp_path, drop_implant)
    assert check_ring(cell, case["rings"][0]).problem == "the ring diffusion has 0 holes around 1 guarded boxes"


def test_garbled_ring_entries_fail(tmp_path):
    cell, case = built("ring_closed", tmp_path)
    for broken in ({**case["rings"][0], "kind": "nokind"}, {**case["rings"][0], "boxes_nm": []},
                   {**case["rings"][0], "outer_nm": [0, 0, 1]}, {**case["rings"][0], "boxes_nm": [[0, 0, 0, 5]]}):
        with pytest.raises(LayoutCheckError):
            check_ring(cell, broken)


# current density
def link_of(width):
    def edit(case):
        case["box"][-1]["at"] = [20000, 1000, 30000, 1000 + width]
    return edit


def hand_link_width(current):
    return current / (LEF_MET1 * DERATE) * 1000


def test_link_margin_by_hand(limits, tmp_path):
    cell, case = built("tie_link", tmp_path)
    items = check_density(limits, cell, case["terminals_ma"])
    link = [item for item in items if item.what == "link 1 met1"]
    assert len(link) == 1
    assert link[0].margin_pct == pytest.approx((LEF_MET1 * DERATE * 1.0 / 1.0 - 1) * 100, abs=0.2)
    assert worst(items) is link[0]


def test_strap_one_grid_step_each_side_of_its_need(limits, tmp_path):
    need = hand_link_width(1.0)
    step = 5
    narrow = math.floor(need / step) * step
    wide = narrow + step
    assert narrow < need < wide
    cell, case = built("tie_link", tmp_path, link_of(narrow))
    assert worst(check_density(limits, cell, case["terminals_ma"])).margin_pct < 0
    cell, case = built("tie_link", tmp_path, link_of(wide))
    assert worst(check_density(limits, cell, case["terminals_ma"])).margin_pct > 0


def test_short_bridge_is_measured_across_its_current(limits, tmp_path):
    # 1 um long between the taps and 2 um wide: the current crosses 2 um of met1, 1.58 mA at 125 C
    cell, case = built("tie_bridge", tmp_path)
    bridge, = [item for item in check_density(limits, cell, {"VSS": 1.5}) if item.what.startswith("link")]
    assert bridge.capacity_ma == pytest.approx(2.0 * LEF_MET1 * DERATE, rel=1e-3)
    assert bridge.margin_pct > 0


def test_via_array_one_cut_short(limits, tmp_path):
    needed = math.ceil(1.0 / (LEF_MCON * DERATE))
    assert needed == 10

    def count(cuts):
        def edit(case):
            case["cuts"][0]["count"] = cuts
        return edit
    cell, case = built("tie_cuts", tmp_path, count(needed))
    least = worst(check_density(limits, cell, case["terminals_ma"]))
    assert least.what == "tap 1 licon" and least.margin_pct > 0
    cell, case = built("tie_cuts", tmp_path, count(needed - 1))
    least = worst(check_density(limits, cell, case["terminals_ma"]))
    assert least.what == "tap 1 licon" and least.margin_pct < 0


def test_worst_in_both_orders():
    low = Item("a", "S", "low", 1.0, 1.1)
    high = Item("a", "D", "high", 1.0, 1.5)
    assert worst([low, high]) is low
    assert worst([high, low]) is low
    with pytest.raises(LayoutCheckError):
        worst([])


def test_terminal_without_a_design_current_fails(limits, tmp_path):
    cell, _ = built("tie_link", tmp_path)
    for terminals in ({}, {"VDD": 1.0}, {"VSS": None}, {"VSS": -1.0}, {"VSS": float("nan")}, None):
        with pytest.raises(LayoutCheckError):
            check_density(limits, cell, terminals)


def test_zero_current_on_diffusion_fails(limits, tmp_path):
    cell, _ = built("tie_link", tmp_path)
    with pytest.raises(LayoutCheckError, match="carries no design current"):
        check_density(limits, cell, {"VSS": 0})


def test_layer_without_a_limit_fails(tmp_path):
    cell, case = built("tie_link", tmp_path)
    limits = load_limits()
    del limits.wire_ma_per_um["li1"]
    with pytest.raises(LayoutCheckError, match="li1"):
        check_density(limits, cell, case["terminals_ma"])


def test_missing_and_garbled_gds(tmp_path):
    with pytest.raises(LayoutCheckError):
        read_cell(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(LayoutCheckError):
        read_cell(garbled)


# gallery cells
def switch_items(limits, cell_name, turn=None, tmp_path=None):
    gds = ROOT / "build" / "gds" / f"{cell_name}.gds"
    if turn is not None:
        layout = db.Layout()
        layout.read(str(gds))
        layout.transform(turn)
        gds = tmp_path / f"{cell_name}.gds"
        layout.write(str(gds))
    intent = json.loads((ROOT / "build" / "sizing" / f"{cell_name}.json").read_text())
    return check_density(limits, read_cell(gds), intent["terminals_ma"])


def test_switch_items_by_hand(limits):
    # met3 and met4 at 6.8 mA/um each (LEF, 90 C), via2 at 0.48 mA a cut, all derated to 125 C
    sizing = json.loads((ROOT / "build" / "sizing" / "bsw_n_small.json").read_text())
    items = {(item.terminal, item.what): item for item in switch_items(limits, "bsw_n_small")}
    bus = items[("S", "bus below the row at 0, met3/met4")]
    assert bus.current_ma == 4
    assert bus.capacity_ma == pytest.approx(2 * 6.8 * DERATE * sizing["bus"]["height_nm"] / 1000, rel=1e-3)
    run = items[("S", "stripe 2 run below the row")]
    assert run.current_ma == pytest.approx(2.0)
    assert run.capacity_ma == pytest.approx(2 * 6.8 * DERATE * sizing["fingers"]["strap_width_nm"] / 1000, rel=1e-3)
    via2 = items[("S", "stripe 2 via2")]
    assert via2.capacity_ma == pytest.approx(sizing["fingers"]["columns"]["via2"]["drawn"] * 0.48 * DERATE, rel=1e-3)
    end = items[("S", "stripe 1 licon")]
    assert end.current_ma == pytest.approx(1.0)


def matched_items(limits, cell_name, edit=None, tmp_path=None):
    gds = ROOT / "build" / "gds" / f"{cell_name}.gds"
    if edit is not None:
        layout = db.Layout()
        layout.read(str(gds))
        edit(layout, layout.top_cell())
        gds = tmp_path / f"{cell_name}.gds"
        layout.write(str(gds))
    intent = json.loads((ROOT / "build" / "sizing" / f"{cell_name}.json").read_text())
    items = check_density(limits, read_cell(gds), intent["terminals_ma"])
    return {(item.terminal, item.what): item for item in items}, intent


def test_dummies_take_none_of_a_device_current(limits):
    # dev_n: 4 fingers at 0.5 mA; stripe 1 lies between the row end and a dummy, stripe 2 between a dummy and
    # one finger, stripe 3 between two fingers
    items, _ = matched_items(limits, "dev_n")
    assert ("S", "stripe 1 licon") not in items
    assert items[("S", "stripe 2 licon")].current_ma == pytest.approx(0.125)
    assert items[("S", "stripe 3 licon")].current_ma == pytest.approx(0.25)


def test_each_row_of_a_folded_device_carries_its_own_share(limits):
    # dev_n_rows: 4 fingers in the lower row and 3 in the upper one, 4 mA in all
    items, _ = matched_items(limits, "dev_n_rows")
    buses = sorted(item.current_ma for (net, what), item in items.items()
                   if net == "D" and what.startswith("bus") and what.endswith("met1/met2/met3"))
    assert buses == [pytest.approx(4 * 3 / 7), pytest.approx(4 * 4 / 7)]
    beside = [item for (net, what), item in items.items() if net == "D" and what.startswith("wires beside")]
    assert len(beside) == 1 and beside[0].current_ma == pytest.approx(4 * 4 / 7)


def test_a_pair_source_carries_the_tail_current_once(limits):
    # either side of pair_n_abba may carry the whole 20 uA, but the source never more than that
    items, intent = matched_items(limits, "pair_n_abba")
    assert intent["terminals_ma"]["S"] == 0.02
    assert max(item.current_ma for (net, _), item in items.items() if net == "S") == pytest.approx(0.02)


def test_stripe_landing_one_via1_short(limits, tmp_path):
    # dev_n_rows: the via1 array where the first drain stripe of the lower row lands on its track
    _, intent = matched_items(limits, "dev_n_rows")
    row = intent["rows"][0]
    plan = row["stripe_plan"]
    xc = row["stripes"].index("D") * plan["pitch_nm"] + plan["sd_width_nm"] // 2
    hole = intent["rings"][0]["boxes_nm"][0]
    needed = math.ceil(plan["stripe_current_ma"] / limits.cut("via1"))

    def keep(count):
        def edit(layout, top):
            via1 = top.shapes(layout.find_layer(68, 44))
            landing = sorted((shape for shape in via1.each()
                              if abs(shape.bbox().center().x - xc) < plan["strap_width_nm"] // 2
                              and hole[1] < shape.bbox().center().y < hole[3]),
                             key=lambda shape: (shape.bbox().bottom, shape.bbox().left))
            assert len(landing) >= needed
            for shape in landing[count:]:
                via1.erase(shape)
        return edit

    # the lower row's first drain stripe comes first among the drain stripes, left to right and bottom up
    name = ("D", "stripe 1 via1 onto met2 above the row")
    items, _ = matched_items(limits, "dev_n_rows", keep(needed), tmp_path)
    assert items[name].current_ma == pytest.approx(plan["stripe_current_ma"])
    assert items[name].margin_pct >= 0
    items, _ = matched_items(limits, "dev_n_rows", keep(needed - 1), tmp_path)
    assert items[name].margin_pct < 0


def riser_necks(width, bridge=None):
    """An edit of dev_n_rows whose two D risers are narrowed beside the upper row to width, or there replaced in
    its middle by a met2 bridge of width bridge with via2 onto the met3 at both ends."""
    intent = json.loads((ROOT / "build" / "sizing" / "dev_n_rows.json").read_text())
    hole = intent["rings"][0]["boxes_nm"][1]
    bottom = hole[1] + intent["rows"][1]["hole_nm"][0]
    top = hole[1] + intent["rows"][1]["hole_nm"][1]

    def edit(layout, cell):
        met2, via2, met3 = (cell.shapes(layout.find_layer(*pair)) for pair in ((69, 20), (69, 44), (70, 20)))
        for x0, x1 in intent["risers"]["D"]:
            neck = db.Region(db.Box(x0, bottom - 100, x1, top + 100))
            kept = db.Region(met3) - neck
            if bridge is None:
                kept += db.Region(db.Box(x0, bottom - 100, x0 + width, top + 100))
            else:
                kept += db.Region(db.Box(x0, bottom - 100, x1, bottom + 1000))
                kept += db.Region(db.Box(x0, top - 1000, x1, top + 100))
                met2.insert(db.Box(x0, bottom + 500, x0 + bridge, top - 500))
                for y in (bottom + 650, top - 850):
                    via2.insert(db.Box(x0 + 100, y, x0 + 300, y + 200))
            met3.clear()
            met3.insert(kept)
    return edit


def test_narrow_riser_beside_a_row_one_grid_step_each_side_of_its_need(limits, tmp_path):
    # the crossing beside the upper row of dev_n_rows carries the lower row's 4/7 of 4 mA in two met3 risers
    name = ("D", "wires beside the row from 17870 to 21870, met3")
    need = 4 * 4 / 7 / (2 * limits.wire("met3")) * 1000
    narrow = math.floor(need / 5) * 5
    for width, holds in ((narrow, False), (narrow + 5, True)):
        items, _ = matched_items(limits, "dev_n_rows", riser_necks(width), tmp_path)
        assert items[name].current_ma == pytest.approx(4 * 4 / 7)
        assert (items[name].margin_pct >= 0) == holds, width


def test_riser_that_steps_down_to_met2_beside_a_row_is_measured(limits, tmp_path):
    # no piece runs the row's height alone, so the pieces joined by via2 are measured, narrowest on the met2
    name = ("D", "wires beside the row from 17870 to 21870, met2/met3")
    need = 4 * 4 / 7 / (2 * limits.wire("met2")) * 1000
    narrow = math.floor(need / 5) * 5
    for width, holds in ((narrow, False), (narrow + 5, True)):
        items, _ = matched_items(limits, "dev_n_rows", riser_necks(None, width), tmp_path)
        assert (items[name].margin_pct >= 0) == holds, width


def test_turned_switch_gives_the_same_margins(limits, tmp_path):
    plain = switch_items(limits, "bsw_n_small")
    for turn in (db.Trans(db.Trans.R90), db.Trans(db.Trans.M0)):
        turned = switch_items(limits, "bsw_n_small", turn, tmp_path)
        assert worst(turned).margin_pct == pytest.approx(worst(plain).margin_pct)
        assert len(turned) == len(plain)


def first_stripe_via2(limits, tmp_path, keep):
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / "bsw_n_small.gds"))
    top = layout.top_cell()
    via2 = top.shapes(layout.find_layer(69, 44))
    column = sorted((shape for shape in via2.each() if shape.bbox().left < 600), key=lambda s: s.bbox().bottom)
    for shape in column[keep:]:
        via2.erase(shape)
    layout.write(str(tmp_path / "bsw_n_small.gds"))
    intent = json.loads((ROOT / "build" / "sizing" / "bsw_n_small.json").read_text())
    return check_density(limits, read_cell(tmp_path / "bsw_n_small.gds"), intent["terminals_ma"])


def test_stripe_via_array_one_cut_short(limits, tmp_path):
    # the end stripe of bsw_n_small carries one finger's current, 1 mA
    needed = math.ceil(1.0 / limits.cut("via2"))
    least = worst(first_stripe_via2(limits, tmp_path, needed))
    assert not (least.what == "stripe 1 via2" and least.margin_pct < 0)
    least = worst(first_stripe_via2(limits, tmp_path, needed - 1))
    assert least.what == "stripe 1 via2" and least.margin_pct < 0


def test_stripe_cut_off_from_its_pin_fails(limits, tmp_path):
    with pytest.raises(LayoutCheckError, match="reaches diffusion and has no pin"):
        first_stripe_via2(limits, tmp_path, 0)


# the bench
TOP = ROOT / "build" / "gds" / "primitives_gallery.gds"


def test_bench_prints_both_figures(capsys):
    assert main([str(GALLERY), "--top", str(TOP)]) == 0
    out = capsys.readouterr().out
    assert "open_rings = 0" in out.splitlines()
    assert "resistor_error_pct = 0.000" in out.splitlines()
    margin = [line for line in out.splitlines() if line.startswith("em_margin_pct = ")]
    assert len(margin) == 1 and float(margin[0].split("=")[1]) >= 0


def test_bench_fails_without_gds(tmp_path, capsys):
    assert main([str(GALLERY), "--top", str(tmp_path / "none.gds")]) == 1
    assert "em_margin_pct" not in capsys.readouterr().out


@pytest.mark.parametrize("limits_file", ["missing.toml", "garbled.toml", "without_li1.toml"])
def test_bench_fails_on_a_bad_limits_file(limits_file, capsys):
    assert main([str(GALLERY), "--top", str(TOP), "--limits", str(CASES / "limits" / limits_file)]) == 1
    assert "em_margin_pct" not in capsys.readouterr().out


def one_cell_top(tmp_path, cells=("ring_ptap",)):
    for cell in cells:
        for folder, suffix in (("gds", "gds"), ("sizing", "json")):
            (tmp_path / folder).mkdir(exist_ok=True)
            shutil.copy(ROOT / "build" / folder / f"{cell}.{suffix}", tmp_path / folder)
    gallery = tmp_path / "gallery.toml"
    gallery.write_text("".join(f'[[cell]]\nname = "{cell}"\n' for cell in cells))
    compose(list(cells), tmp_path, "top")
    return gallery, tmp_path / "gds" / "top.gds"


def test_bench_fails_on_a_garbled_sizing_record(tmp_path, capsys):
    gallery, top = one_cell_top(tmp_path, ("ring_ptap", "pair_n_abba", "res_nd"))
    assert main([str(gallery), "--top", str(top), "--sizing", str(tmp_path / "sizing" / "{cell}.json")]) == 0
    (tmp_path / "sizing" / "ring_ptap.json").write_text("{garbled")
    assert main([str(gallery), "--top", str(top), "--sizing", str(tmp_path / "sizing" / "{cell}.json")]) == 1
    assert "not valid JSON" in capsys.readouterr().err


def test_bench_fails_without_a_matched_cell(tmp_path, capsys):
    gallery, top = one_cell_top(tmp_path)
    assert main([str(gallery), "--top", str(top), "--sizing", str(tmp_path / "sizing" / "{cell}.json")]) == 1
    assert "no cell states a pattern" in capsys.readouterr().err


def test_top_ties_ptap_ports_to_the_substrate(tmp_path):
    one_cell_top(tmp_path)
    text = (tmp_path / "spice" / "top.spice").read_text()
    assert ".subckt top VSS" in text and "Xring_ptap VSS ring_ptap" in text


def placed(tmp_path, edit):
    _, top = one_cell_top(tmp_path)
    layout = db.Layout()
    layout.read(str(top))
    edit(layout, layout.cell("top"))
    layout.write(str(top))
    layout = db.Layout()
    layout.read(str(top))
    return [cell.name for cell in placed_cells(layout, layout.cell("top"), ["ring_ptap"])]


def test_top_placing_a_cell_twice_or_drawing_fails(tmp_path):
    assert placed(tmp_path, lambda layout, top: None) == ["ring_ptap"]

    def twice(layout, top):
        top.insert(db.CellInstArray(layout.cell("ring_ptap").cell_index(), db.Trans(100000, 0)))

    def drawn(layout, top):
        top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    for edit, words in ((twice, "more than once"), (drawn, "draws on")):
        with pytest.raises(LayoutCheckError, match=words):
            placed(tmp_path, edit)


def test_cells_placed_against_each_other_fail(tmp_path):
    _, top = one_cell_top(tmp_path)
    layout = db.Layout()
    layout.read(str(top))
    ring = layout.cell("ring_ptap")
    other = layout.create_cell("other")
    other.shapes(layout.layer(68, 20)).insert(ring.bbox())
    layout.cell("top").insert(db.CellInstArray(other.cell_index(), db.Trans(ring.bbox().width(), 0)))
    with pytest.raises(LayoutCheckError, match="against each other"):
        placed_cells(layout, layout.cell("top"), ["ring_ptap", "other"])


# the extracted netlist
def test_netlist_widths_in_um_and_by_scale():
    plain = netlist_devices(CASES / "geometry" / "netlist_um.spice")
    scaled = netlist_devices(CASES / "geometry" / "netlist_scaled.spice")
    assert plain == scaled == {"n": [3, 30.0], "p": [1, 20.0]}


def test_netlist_without_devices_or_file_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt top A\nR1 A 0 1\n.ends\n")
    for path in (empty, tmp_path / "none.spice"):
        with pytest.raises(LayoutCheckError):
            netlist_devices(path)


def test_a_garbled_width_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt top A\nX1 A A A A sky130_fd_pr__nfet_g5v0d10v5 w=1.2.3u l=0.5u\n.ends\n")
    with pytest.raises(LayoutCheckError, match="not a number"):
        netlist_devices(garbled)


def test_gates_compared_with_the_netlist_in_both_orders():
    same = {"n": [3, 30.0], "p": [1, 20.0]}
    compare_devices(same, {"n": [3, 30.0], "p": [1, 20.0]})
    for first, second in (({"n": [3, 30.0], "p": [1, 20.0]}, {"n": [2, 20.0], "p": [1, 20.0]}),
                          ({"n": [3, 30.0], "p": [1, 20.0]}, {"n": [3, 30.0], "p": [1, 20.5]})):
        for drawn, extracted in ((first, second), (second, first)):
            with pytest.raises(LayoutCheckError):
                compare_devices(drawn, extracted)


def test_drawn_gates_of_a_switch():
    cell = read_cell(ROOT / "build" / "gds" / "bsw_p_small.gds")
    assert drawn_devices(cell) == {"n": [0, 0.0], "p": [4, 40.0]}
