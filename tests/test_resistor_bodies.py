import json
import shutil
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from myskyclassdcells.checks.geometry_bench import main
from myskyclassdcells.checks.layout import DRAWN, LABELS, LayoutCheckError, read_cell
from myskyclassdcells.checks.resistor_bodies import (DrawnBody, Match, Resistor, ResistorResult, check_resistor_rows,
                                                     check_resistors, read_subcircuit, worst_resistor)
from myskyclassdcells.top import compose

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "resistor"
BUILD = ROOT / "build"
HEAD = 1000
LIMIT = next(row["max"] for row in tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())["spec"]
             if row["name"] == "resistors")


def case(name):
    return tomllib.loads((CASES / f"{name}.toml").read_text())


def bar_levels(spans):
    """Track level of each net's bar, so that bars whose spans overlap lie on different levels."""
    levels, ends = {}, []
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
        level = next((index for index, end in enumerate(ends) if end < left), len(ends))
        ends[level:level + 1] = [right]
        levels[net] = level
    return levels


def write_strips(data, path):
    """GDS of vertical resistor strips side by side, all in nm: each head has a licon and an li1 stub to a met1
    bar of its net on its own side, and a net with heads on both sides joins its two bars left of the strips."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(data["cell"])

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*DRAWN[layer])).insert(db.Box(x0, y0, x1, y1))

    drawing = "poly" if data["marker"] == "polyres" else "diff"
    pitch = data.get("pitch", 2000)
    heads = {"bottom": {}, "top": {}}
    highest = 0
    for index, strip in enumerate(data["strip"]):
        xc, width, length = index * pitch, strip.get("width", data["width"]), strip.get("length", data["length"])
        x0 = xc - width // 2
        box(drawing, x0, 0, x0 + width, 2 * HEAD + length)
        box(data["marker"], x0, HEAD, x0 + width, HEAD + length)
        for side, (h0, h1) in (("bottom", (0, HEAD)), ("top", (HEAD + length, 2 * HEAD + length))):
            box("licon", xc - 85, (h0 + h1) // 2 - 85, xc + 85, (h0 + h1) // 2 + 85)
            box("li1", x0, h0, x0 + width, h1)
            heads[side].setdefault(strip[side], []).append((xc, h0, h1))
        highest = max(highest, 2 * HEAD + length)
    for extra in data.get("extra", []):
        box(data["marker"], *extra)

    # nets on both sides take the outermost levels, the leftmost outermost
    both = [net for net in heads["bottom"] if net in heads["top"]]
    riser = {net: -pitch - index * 500 for index, net in enumerate(both)}
    bars = {}
    for side in ("bottom", "top"):
        spans = {net: (min([x for x, _, _ in ends] + [riser.get(net, ends[0][0])]) - 200,
                       max(x for x, _, _ in ends) + 200) for net, ends in heads[side].items()}
        levels = bar_levels({net: span for net, span in spans.items() if net not in riser})
        outer = max(levels.values(), default=-1) + 1
        levels.update({net: outer + index for index, net in enumerate(both)})
        for net, (left, right) in spans.items():
            if side == "bottom":
                y1 = -600 - 500 * levels[net]
                y0 = y1 - 230
            else:
                y0 = highest + 600 + 500 * levels[net]
                y1 = y0 + 230
            box("met1", left, y0, right, y1)
            bars.setdefault(net, []).append((left, y0, right, y1))
            for xc, h0, h1 in heads[side][net]:
                if side == "bottom":
                    box("li1", xc - 85, y0, xc + 85, h0 + 100)
                    box("mcon", xc - 85, y0 + 30, xc + 85, y0 + 200)
                else:
                    box("li1", xc - 85, h1 - 100, xc + 85, y1)
                    box("mcon", xc - 85, y1 - 200, xc + 85, y1 - 30)
    for net, x in riser.items():
        box("met1", x - 115, bars[net][0][1], x + 115, bars[net][1][3])
    for net in [net for net in data["ports"] if net in bars]:
        left, y0, right, y1 = bars[net][0]
        top.shapes(layout.layer(*LABELS["met1"])).insert(db.Text(net, db.Trans((left + right) // 2, (y0 + y1) // 2)))
    layout.write(str(path))
    return path


def measure(tmp_path, data):
    gds = write_strips(data, tmp_path / f"{data['cell']}.gds")
    spice = tmp_path / f"{data['cell']}.spice"
    spice.write_text(data["subcircuit"])
    return check_resistors(read_cell(gds), spice)


def rows_of(tmp_path, data):
    return check_resistor_rows(data["cell"], measure(tmp_path, data), data["record"])


def without_line(data, start):
    data["subcircuit"] = "".join(line + "\n" for line in data["subcircuit"].splitlines() if not line.startswith(start))
    return data


# sizes
def test_chain_drawn_as_stated(tmp_path):
    found = measure(tmp_path, case("chain"))
    assert len(found.matches) == 5
    assert found.worst().error_pct == 0
    assert {match.device.name: match.body.box.left for match in found.matches if "DUMMY" not in match.device.name} \
        == {"XR1": 2000 - 345, "XR2": 4000 - 345, "XR3": 6000 - 345}


@pytest.mark.parametrize("dimension, drawn, error", [("length", 4060, 1.5), ("length", 4020, 0.5),
                                                     ("length", 4041, 1.025), ("width", 697, 100 * 7 / 690),
                                                     ("width", 696, 100 * 6 / 690)])
def test_a_body_just_past_and_within_the_limit(tmp_path, dimension, drawn, error):
    data = case("chain")
    data["strip"][2][dimension] = drawn
    worst = measure(tmp_path, data).worst()
    assert worst.device.name == "XR2"
    assert worst.error_pct == pytest.approx(error)
    assert (worst.error_pct > LIMIT) == (error > LIMIT)


@pytest.mark.parametrize("lengths, device", [((4060, 4020), "XR1"), ((4020, 4060), "XR3")])
def test_worst_body_in_both_orders(tmp_path, lengths, device):
    data = case("chain")
    data["strip"][1]["length"], data["strip"][3]["length"] = lengths
    worst = measure(tmp_path, data).worst()
    assert (worst.device.name, worst.error_pct) == (device, pytest.approx(1.5))


def result(cell, error_pct):
    body = DrawnBody(db.Box(0, 0, 690, round(4000 * (1 + error_pct / 100))), "polyres", ("P", "N"), 690,
                     round(4000 * (1 + error_pct / 100)))
    return ResistorResult(cell, [body], [Match(body, Resistor("XR1", ("P", "N"), "m", 0.69, 4.0, "polyres"))])


@pytest.mark.parametrize("order", [(0.5, 1.5), (1.5, 0.5)])
def test_worst_cell_in_both_orders(order):
    cell, match = worst_resistor([result(f"cell{index}", value) for index, value in enumerate(order)])
    assert (cell, match.error_pct) == (f"cell{order.index(1.5)}", pytest.approx(1.5))


def test_a_gallery_without_a_resistor_fails():
    with pytest.raises(LayoutCheckError, match="no gallery cell holds a resistor"):
        worst_resistor([])


def test_a_dummy_drawn_short_is_caught(tmp_path):
    # signoff lvs drops shorted dummies, so only this check sees their size
    data = case("chain")
    data["strip"][4]["length"] = 3000
    worst = measure(tmp_path, data).worst()
    assert worst.device.name.startswith("XRDUMMY") and worst.error_pct == pytest.approx(25)


# missing and garbled input
def test_a_resistor_missing_in_the_layout_fails(tmp_path):
    data = case("chain")
    data["strip"].pop(3)
    with pytest.raises(LayoutCheckError, match="XR3 .* has no body in the layout"):
        measure(tmp_path, data)


def test_a_resistor_missing_in_the_subcircuit_fails(tmp_path):
    with pytest.raises(LayoutCheckError, match=r"poly.res body at \(3.655, 1.000\).* has no device"):
        measure(tmp_path, without_line(case("chain"), "XR2 "))


def test_a_dummy_missing_in_the_subcircuit_fails(tmp_path):
    with pytest.raises(LayoutCheckError, match="one of 2 poly.res dummies on B, where the subcircuit holds 1"):
        measure(tmp_path, without_line(case("chain"), "XRDUMMY5 "))


@pytest.mark.parametrize("line", [
    "XR2 n1 n2 B sky130_fd_pr__res_xhigh_po_0p69 l=4um",
    "XR2 n1 n2 B sky130_fd_pr__res_xhigh_po_0p69",
    "XR2 n1 n2 sky130_fd_pr__res_xhigh_po_0p69 l=4",
    "XR2 n1 n2 B sky130_fd_pr__res_xhigh_po_0p69 l=4 m=2",
    "XR2 n1 n2 B sky130_fd_pr__res_xhigh_po_0p69 w=1.41 l=4",
    "XR2 n1 n2 B sky130_fd_pr__res_xhigh_po l=4",
    "XR2 n1 n2 B sky130_fd_pr__res_xhigh l=4",
    "R2 n1 n2 40k",
])
def test_a_garbled_subcircuit_line_fails(tmp_path, line):
    data = case("chain")
    data["subcircuit"] = data["subcircuit"].replace("XR2 n1 n2 B sky130_fd_pr__res_xhigh_po_0p69 l=4", line)
    with pytest.raises(LayoutCheckError, match="res_chain.spice"):
        measure(tmp_path, data)


def test_a_missing_subcircuit_fails(tmp_path):
    with pytest.raises(LayoutCheckError, match="cannot read the subcircuit"):
        read_subcircuit(tmp_path / "none.spice", "res_chain")
    other = tmp_path / "other.spice"
    other.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(LayoutCheckError, match="holds no subcircuit res_chain"):
        read_subcircuit(other, "res_chain")


def test_a_body_that_is_not_a_rectangle_fails(tmp_path):
    data = case("chain")
    data["extra"] = [[2345, 2000, 2545, 2400]]
    with pytest.raises(LayoutCheckError, match=r"body at \(1.655, 1.000\).* is not a rectangle"):
        measure(tmp_path, data)


# a marker off the poly, and one over the top head of the first unit, which leaves it one head
@pytest.mark.parametrize("extra, problem", [([-1000, 5000, -500, 6000], "lies partly off poly"),
                                            ([1655, 5000, 2345, 6000], "meets poly heads on bottom, not on two")])
def test_a_marker_without_a_resistor_under_it_fails(tmp_path, extra, problem):
    data = case("chain")
    data["extra"] = [extra]
    with pytest.raises(LayoutCheckError, match=problem):
        measure(tmp_path, data)


def test_a_diffusion_body_for_a_poly_device_fails(tmp_path):
    data = case("chain")
    data["marker"] = "diffres"
    with pytest.raises(LayoutCheckError, match="stands where XR1 is a sky130_fd_pr__res_xhigh_po_0p69"):
        measure(tmp_path, data)


def test_a_branch_that_the_walk_cannot_decide_fails(tmp_path):
    data = case("chain")
    data["strip"][2] = data["strip"][3] = {"bottom": "N", "top": "x1"}
    data["subcircuit"] = data["subcircuit"].replace("XR3 n2 N", "XR3 n1 N").replace("XR2 n1 n2", "XR2 n1 N")
    with pytest.raises(LayoutCheckError, match="cannot decide"):
        measure(tmp_path, data)


# rows
def test_rows_read_as_stated(tmp_path):
    data = case("chain")
    found = rows_of(tmp_path, data)
    assert (found.rows, found.pattern_errors, found.missing_dummies) == (data["record"]["resistors"]["rows"], 0, 0)
    assert found.centroid_error_nm is None


def test_a_column_of_the_wrong_owner_is_counted(tmp_path):
    found = rows_of(tmp_path, case("ladder"))
    assert found.rows == [["dummy", "S2", "S1", "S2", "dummy"]]
    assert (found.pattern_errors, found.missing_dummies) == (2, 0)


@pytest.mark.parametrize("stated, errors", [(["dummy", "S2", "S1", "S2"], 0),
                                            (["dummy", "S2", "S1", "S2", "dummy"], 1)])
def test_a_missing_dummy_is_counted(tmp_path, stated, errors):
    data = without_line(case("ladder"), "XRDUMMY5 ")
    data["strip"].pop()
    data["record"]["resistors"]["rows"] = [stated]
    found = rows_of(tmp_path, data)
    assert (found.pattern_errors, found.missing_dummies) == (errors, 1)


def test_pair_centroids(tmp_path):
    data = case("pair")
    found = rows_of(tmp_path, data)
    assert (found.pattern_errors, found.missing_dummies, found.centroid_error_nm, found.held) == (0, 0, 0.0, True)

    # AABB: A's bodies at columns 1 and 2, B's at 3 and 4, so the centroids are 2 pitches of 2400 nm apart
    data["strip"][1:5] = [{"bottom": "PA", "top": "a"}, {"bottom": "NA", "top": "a"},
                          {"bottom": "PB", "top": "b"}, {"bottom": "NB", "top": "b"}]
    found = rows_of(tmp_path, data)
    assert found.rows == [["dummy", "A", "A", "B", "B", "dummy"]]
    assert found.pattern_errors == 2 and found.centroid_error_nm == pytest.approx(4800.0)


def test_an_unusable_record_fails(tmp_path):
    data = case("chain")
    data["record"]["resistors"]["centroid_held"] = "yes"
    with pytest.raises(LayoutCheckError, match="no usable resistor rows"):
        rows_of(tmp_path, data)


# gallery cells
RESISTOR_CELLS = ["res_ladder_bin5", "res_pair_hpo", "res_nd", "res_r1_comp"]


@pytest.mark.parametrize("cell_name", RESISTOR_CELLS)
def test_gallery_cells_drawn_as_stated(cell_name):
    spice = BUILD / "spice" / f"{cell_name}.spice"
    intent = json.loads((BUILD / "sizing" / f"{cell_name}.json").read_text())
    found = check_resistors(read_cell(BUILD / "gds" / f"{cell_name}.gds"), spice)
    assert len(found.matches) == len(found.bodies) == len(read_subcircuit(spice, cell_name)[1])
    assert found.worst().error_pct < 1e-6
    rows = check_resistor_rows(cell_name, found, intent)
    assert (rows.rows, rows.pattern_errors, rows.missing_dummies) == (intent["resistors"]["rows"], 0, 0)
    if intent["pattern"] == "pair":
        assert rows.held and rows.centroid_error_nm == pytest.approx(0, abs=1e-6)


# the bench
def small_top(tmp_path, cells):
    for cell in cells:
        for folder, suffix in (("gds", "gds"), ("sizing", "json"), ("spice", "spice")):
            (tmp_path / folder).mkdir(exist_ok=True)
            shutil.copy(BUILD / folder / f"{cell}.{suffix}", tmp_path / folder)
    gallery = tmp_path / "gallery.toml"
    gallery.write_text("".join(f'[[cell]]\nname = "{cell}"\n' for cell in cells))
    compose(list(cells), tmp_path, "top")
    return [str(gallery), "--top", str(tmp_path / "gds" / "top.gds"), "--sizing",
            str(tmp_path / "sizing" / "{cell}.json"), "--spice", str(tmp_path / "spice" / "{cell}.spice")]


def test_bench_fails_without_a_resistor(tmp_path, capsys):
    assert main(small_top(tmp_path, ["pair_n_abba"])) == 1
    captured = capsys.readouterr()
    assert "no gallery cell holds a resistor" in captured.err and "resistor_error_pct" not in captured.out


def test_bench_prints_the_resistor_figure(tmp_path, capsys):
    assert main(small_top(tmp_path, ["pair_n_abba", "res_nd", "res_pair_hpo"])) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "resistor_error_pct = 0.000" in lines and "pattern_errors = 0" in lines
