import json
import math
import random
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from layouts import read_case, write_case
from myskyclassdcells import gallery
from magic_drc import drc_errors
from myskyclassdcells.checks.density import check_density, worst
from myskyclassdcells.checks.geometry_bench import check_cell
from myskyclassdcells.checks.layout import LayoutCheckError, read_cell
from myskyclassdcells.checks.mim import check_array, found_grid, read_units
from myskyclassdcells.checks.pattern import DUMMY, PatternResult, worst_centroid
from myskyclassdcells.checks.rings import check_ring
from myskyclassdcells.limits import load_limits
from myskyclassdcells.mismatch import (CAPACITANCE_PCT_UM, SIMULATED_PCT_UM, MismatchError, mim_ratio,
                                       mim_ratio_sigma_pct, read_sizing,
                                       spec_limit)
from myskyclassdcells.primitives.base import PrimitiveError
from myskyclassdcells.primitives.mim_array import MAX_UNITS, grid_shape, mim_array, point_symmetric
from myskyclassdcells.tech import magic_rcfile, pdk_root

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "mim"
BUILD = ROOT / "build"
CELLS = ("mim_ramp", "mim_integrator")

# bad cell of each case and the parameter that its error names
INVALID = {
    "nokit_device": "device",
    "unknown_device": "device",
    "w_below_minimum": "w",
    "l_above_maximum": "l",
    "w_off_grid": "w",
    "odd_pair": "capacitors",
    "array_of_two": "pattern",
    "centroid_of_one": "pattern",
    "ratio_without_units": "units",
    "zero_units": "capacitors",
    "missing_current": "current_ma",
    "negative_current": "current_ma",
    "too_many_currents": "current_ma",
    "strap_too_narrow": "strap_width",
    "ring_too_narrow": "ring_width",
    "unknown_pattern": "pattern",
    "too_many_units": "capacitors",
    "current_past_unit": "current_ma",
}

# sigma of the ratio error over 30 samples at tt from the trial sign-off run 'signoff run build/trial/mim/full.toml',
# and over 300 samples from 'signoff sim build/trial/mim/sim.toml mim_ratio --samples 300 --corner tt', 2026-12-22
SIGMA_30, SIGMA_300 = 0.0085211, 0.0068398

# capacitance between the plates (pF) from 'signoff sim build/trial/mim/sim.toml mim_capacitance', 2026-12-22, on
# the extracted cells
CAPACITANCE = {"tt": {"ramp": 16.017, "integrator_a": 20.023, "integrator_b": 20.023},
               "slow_cold": {"ramp": 18.007, "integrator_a": 22.511, "integrator_b": 22.511},
               "fast_hot": {"ramp": 14.138, "integrator_a": 17.675, "integrator_b": 17.675}}
UNITS = {"ramp": 16, "integrator_a": 20, "integrator_b": 20}

# the kit's resistor and capacitor corner files that the locked corners take
RC_FILES = {"tt": "res_typical__cap_typical", "slow_cold": "res_high__cap_high", "fast_hot": "res_low__cap_low"}


@pytest.fixture(scope="module")
def limits():
    return load_limits()


def built(cell, kind):
    folder = {"gds": "gds", "json": "sizing", "spice": "spice"}[kind]
    path = BUILD / folder / f"{cell}.{kind}"
    assert path.exists(), f"{path} is missing: run make primitives first"
    return path


def record(cell):
    return json.loads(built(cell, "json").read_text())


def edited(cell, tmp_path, edit):
    layout = db.Layout()
    layout.read(str(built(cell, "gds")))
    edit(layout, layout.top_cell())
    path = tmp_path / f"{cell}.gds"
    layout.write(str(path))
    return read_cell(path)


def capm_shapes(layout, top):
    return sorted(top.shapes(layout.find_layer(89, 44)).each(), key=lambda shape: (shape.bbox().bottom,
                                                                                   shape.bbox().left))


def magic_build(instance, folder):
    instance.write(folder)
    script = (folder / "tcl" / f"{instance.name}.tcl").read_text().replace(f"{folder}/", "")
    (folder / "mag").mkdir(exist_ok=True)
    (folder / "gds").mkdir(exist_ok=True)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile())], input=script, text=True,
                   cwd=folder, capture_output=True, timeout=300, check=True)
    return folder / "gds" / f"{instance.name}.gds"


# refusals
@pytest.mark.parametrize("case", sorted(INVALID))
def test_invalid_cell_writes_nothing(case, tmp_path, capsys):
    build = tmp_path / "build"
    assert gallery.main([str(CASES / f"{case}.toml"), "--build", str(build)]) == 1
    assert not build.exists() or not any(build.rglob("*"))
    assert f"error: {INVALID[case]}:" in capsys.readouterr().err


def test_nokit_names_the_kit():
    with pytest.raises(PrimitiveError, match="nokit"):
        mim_array("c", [4], 5, 5, "array", 0.01, device="nokit__cap_mim_m3_1")


def test_kit_prefix_accepted():
    instance = mim_array("c", [4], 5, 5, "array", 0.01, device="sky130_fd_pr__cap_mim_m3_1")
    assert instance.devices[0].model == "sky130_fd_pr__cap_mim_m3_1"


@pytest.mark.parametrize("w, l", [(2, 2), (30, 30), (2, 30)])
def test_unit_bounds_inside(w, l):
    mim_array("c", [2], w, l, "array", 0.01)


def test_strap_width_one_step_each_side_of_its_need():
    # 2 mA in 4 units of 20 um, two units a column and a row: a strap carries 1 mA, which needs 8 via3 cuts at
    # 0.1356 mA a cut where it lands on its bus, 3 x 3 in a crossing of 0.06 + 1.12 + 0.06 um, and a bus 2 mA,
    # 1.041 um at 1.921 mA/um; a given strap_width is the width of every strap and bus
    mim_array("c", [4], 20, 20, "array", 2, strap_width=1.18)
    with pytest.raises(PrimitiveError, match="strap_width"):
        mim_array("c", [4], 20, 20, "array", 2, strap_width=1.175)


@pytest.mark.parametrize("current", [None, -1, 0, float("nan"), "1", [0.01, None]])
def test_missing_or_garbled_current(current):
    with pytest.raises(PrimitiveError, match="current_ma"):
        mim_array("c", [2, 2], 5, 5, "common_centroid", current)


@pytest.mark.parametrize("capacitors, units", [("1:x", 2), ("1:1", 0), ([2.5, 2.5], None), ("2", 2.5),
                                               ([2, 2], 2), ({"A": 2}, None), ([], None)])
def test_garbled_capacitors(capacitors, units):
    with pytest.raises(PrimitiveError):
        mim_array("c", capacitors, 5, 5, "common_centroid", 0.01, units=units)


def test_units_past_the_limit():
    mim_array("c", [18 * 18], 2, 2, "array", 0.01)
    assert (18 + 2) ** 2 == MAX_UNITS
    with pytest.raises(PrimitiveError, match="capacitors"):
        mim_array("c", [18 * 18], 2, 2, "array", 0.01, dummies=2)


# arrangement
@pytest.mark.parametrize("counts, rows, columns", [({"A": 8, "B": 8}, 4, 4), ({"A": 20, "B": 20}, 5, 8),
                                                   ({"A": 3, "B": 4}, 1, 7), ({"A": 2, "B": 4, "C": 6}, 3, 4),
                                                   ({"A": 5, "B": 10, "C": 10}, 5, 5)])
def test_every_capacitor_is_point_symmetric(counts, rows, columns):
    grid = point_symmetric(counts, rows, columns, 1.0, 1.0)
    flat = [name for row in grid for name in row]
    assert flat == flat[::-1]
    assert {name: flat.count(name) for name in counts} == counts


# where rows and columns add up to an even number, the half turn keeps the colours of a checkerboard
@pytest.mark.parametrize("rows, columns", [(4, 4), (3, 3), (2, 6), (6, 8), (10, 10), (5, 7)])
def test_two_capacitors_of_equal_count_make_a_checkerboard(rows, columns):
    total = rows * columns
    grid = point_symmetric({"A": total - total // 2, "B": total // 2}, rows, columns, 1.0, 1.0)
    assert all(grid[r][c] != grid[r][c + 1] for r in range(rows) for c in range(columns - 1))
    assert all(grid[r][c] != grid[r + 1][c] for r in range(rows - 1) for c in range(columns))


def test_integrator_units_spread_through_every_row_and_column():
    grid = record("mim_integrator")["array"]["grid"]
    active = [row[1:-1] for row in grid[1:-1]]
    for line in active + [list(column) for column in zip(*active)]:
        assert abs(line.count("A") - line.count("B")) <= 2, line


# near-square grids: the fewest units in all, dummy rings included, with any empty places filled by dummies
@pytest.mark.parametrize("counts, dummies, shape", [
    ([16], 1, (4, 4)), ([20, 20], 1, (5, 8)), ([83], 2, (7, 13)), ([41, 42], 2, (7, 13)), ([40, 42], 2, (7, 12)),
    ([22], 1, (4, 6)), ([7], 1, (3, 3)), ([1], 3, (1, 1)),
])
def test_grid_of_the_fewest_units(counts, dummies, shape):
    assert grid_shape(counts, dummies, 1.0, 1.0) == shape


@pytest.mark.parametrize("pitches, shape", [((10.0, 20.0), (1, 2)), ((20.0, 10.0), (2, 1))])
def test_grid_of_equal_size_nearest_to_square_in_both_orders(pitches, shape):
    assert grid_shape([2], 1, *pitches) == shape


# units of 2 um by 30 um: 4 x 4 would need fewer units but stand 7:1 on the layout, where 2 x 8 stands 1.75:1;
# one unit keeps its own 7:1 rather than take empty places
@pytest.mark.parametrize("counts, pitches, shape", [([16], (4.68, 32.68), (2, 8)), ([16], (32.68, 4.68), (8, 2)),
                                                    ([1], (4.68, 32.68), (1, 1))])
def test_grid_of_long_units_stays_near_square_on_the_layout(counts, pitches, shape):
    assert grid_shape(counts, 1, *pitches) == shape


@pytest.mark.parametrize("counts, rows, columns", [({"A": 83}, 7, 13), ({"A": 41, "B": 42}, 7, 13),
                                                   ({"A": 40, "B": 42}, 7, 12), ({"A": 2, "B": 4}, 3, 3),
                                                   ({"A": 4, "B": 4}, 3, 3)])
def test_empty_places_are_point_symmetric_dummies(counts, rows, columns):
    grid = point_symmetric(counts, rows, columns, 1.0, 1.0)
    flat = [name for row in grid for name in row]
    assert flat == flat[::-1]
    assert {name: flat.count(name) for name in counts} == counts
    assert flat.count(DUMMY) == rows * columns - sum(counts.values())


@pytest.mark.parametrize("counts, rows, columns", [({"A": 3, "B": 4}, 2, 4), ({"A": 3, "B": 3}, 2, 4),
                                                   ({"A": 5}, 2, 3)])
def test_empty_places_that_break_the_symmetry_are_refused(counts, rows, columns):
    with pytest.raises(PrimitiveError, match="centroids cannot all be kept"):
        point_symmetric(counts, rows, columns, 1.0, 1.0)


def test_two_odd_counts_cannot_keep_their_centroids():
    with pytest.raises(PrimitiveError, match="centroids cannot all be kept") as error:
        mim_array("c", [41, 43], 5, 5, "common_centroid", 0.02, dummies=2)
    assert error.value.parameter == "capacitors"


def test_odd_counts_are_refused_by_the_arrangement():
    with pytest.raises(PrimitiveError, match="capacitors"):
        point_symmetric({"A": 3, "B": 3}, 2, 3, 1.0, 1.0)


# views
@pytest.mark.parametrize("cell", CELLS)
def test_one_instance_per_unit_top_plate_first(cell):
    data = record(cell)
    lines = built(cell, "spice").read_text().splitlines()
    units = [line for line in lines if line.startswith("XC")]
    grid = data["array"]["grid"]
    assert len(units) == sum(len(row) for row in grid)
    for name, plates in data["array"]["capacitors"].items():
        mine = [line for line in units if line.split()[0].startswith(f"XC{name}")]
        assert len(mine) == plates["units"] == sum(row.count(name) for row in grid)
        assert all(line.split()[1:3] == [plates["top"], plates["bottom"]] for line in mine)
    dummies = [line for line in units if line.startswith("XCDUMMY")]
    assert len(dummies) == sum(row.count(DUMMY) for row in grid)
    assert all(line.split()[1:3] == ["VSS", "VSS"] for line in dummies)
    assert all(re.search(r"sky130_fd_pr__cap_mim_m3_1 w=22\.2 l=22\.2$", line) for line in units)
    assert not any(re.search(r"\bm\s*=", line) for line in lines)


def test_ramp_and_integrator_records():
    ramp, integrator = record("mim_ramp"), record("mim_integrator")
    assert ramp["ports"] == ["TA", "BA", "VSS"]
    assert integrator["ports"] == ["TA", "BA", "TB", "BB", "VSS"]
    assert ramp["terminals_ma"] == {"TA": 0.02, "BA": 0.02, "VSS": pytest.approx(0.0002)}
    assert [len(ramp["array"]["grid"]), len(ramp["array"]["grid"][0])] == [6, 6]
    assert [len(integrator["array"]["grid"]), len(integrator["array"]["grid"][0])] == [7, 10]
    assert len(integrator["array"]["positions_nm"]) == 70
    assert integrator["shield"]["layer"] == "met1"


# random valid parameters, each built by Magic and measured on its own GDS
def random_parameters(seed, count):
    """Valid parameters drawn at random: at most one capacitor of an odd unit count, up to 2 mA a capacitor."""
    draw = random.Random(seed)
    cases = []
    for _ in range(count):
        common = dict(w=draw.randrange(400, 6001) * 5 / 1000, l=draw.randrange(400, 6001) * 5 / 1000,
                      dummies=draw.randint(1, 2))
        if draw.random() < 0.3:
            cases.append(dict(common, capacitors=[draw.randint(1, 24)], pattern="array",
                              current_ma=round(draw.uniform(0.001, 2), 4)))
            continue
        counts = [draw.randint(1, 12) for _ in range(draw.randint(2, 4))]
        odd = [index for index, count in enumerate(counts) if count % 2]
        for index in odd[1:]:
            counts[index] += 1
        currents = [round(draw.uniform(0.001, 2), 4) for _ in counts]
        cases.append(dict(common, capacitors=counts, pattern="common_centroid", current_ma=currents))
    return cases


@pytest.mark.parametrize("parameters", random_parameters(2026, 4))
def test_random_parameters_pass_the_geometry_checks(parameters, limits, tmp_path):
    try:
        instance = mim_array("mim_random", limits=limits, **parameters)
    except PrimitiveError as error:
        pytest.fail(f"a valid combination was refused: {error}")
    cell = read_cell(magic_build(instance, tmp_path))
    data = instance.sizing
    found = check_array(cell, data["array"])
    assert (found.pattern_errors, found.missing_dummies) == (0, 0)
    assert found.centroid_error_nm < 1e-6
    assert worst(check_density(limits, cell, data["terminals_ma"])).margin_pct >= 0
    assert all(check_ring(cell, ring).closed for ring in data["rings"])


# 83 units, a prime count, in a near-square grid whose empty places hold dummies
@pytest.mark.parametrize("capacitors, pattern", [([83], "array"), ([41, 42], "common_centroid")])
def test_83_units_with_two_dummy_rings_pass(capacitors, pattern, limits, tmp_path):
    instance = mim_array("mim_83", capacitors, 5, 5, pattern, 0.05, dummies=2, limits=limits)
    data = instance.sizing
    grid = data["array"]["grid"]
    assert (len(grid), len(grid[0])) == (11, 17)
    assert sum(row.count(DUMMY) for row in grid) == 11 * 17 - 83
    cell = read_cell(magic_build(instance, tmp_path))
    found = check_array(cell, data["array"])
    assert (found.pattern_errors, found.missing_dummies) == (0, 0)
    assert found.centroid_error_nm < 1e-6
    rings, items = check_cell(limits, cell, data)
    assert all(ring.closed for ring in rings)
    assert worst(items).margin_pct >= 0
    assert drc_errors(tmp_path / "mag" / "mim_83.mag") == {}


# pattern check on the gallery cells
@pytest.mark.parametrize("cell", CELLS)
def test_gallery_arrays_as_stated(cell):
    found = check_array(read_cell(built(cell, "gds")), record(cell)["array"])
    assert (found.pattern_errors, found.missing_dummies, found.centroid_error_nm) == (0, 0, 0.0)
    assert found.rows == record(cell)["array"]["grid"]


def test_two_units_exchanged_in_the_statement_are_two_errors():
    data = record("mim_integrator")["array"]
    grid = data["grid"]
    first = grid[1].index("A")
    second = grid[1].index("B")
    grid[1][first], grid[1][second] = "B", "A"
    assert check_array(read_cell(built("mim_integrator", "gds")), data).pattern_errors == 2


def test_a_dummy_missing_from_the_outer_ring(tmp_path):
    def drop_corner(layout, top):
        top.shapes(layout.find_layer(89, 44)).erase(capm_shapes(layout, top)[0])
    found = check_array(edited("mim_ramp", tmp_path, drop_corner), record("mim_ramp")["array"])
    assert (found.pattern_errors, found.missing_dummies) == (1, 1)


def test_a_unit_of_the_outer_ring_that_is_not_a_dummy():
    data = record("mim_ramp")["array"]
    cell = read_cell(built("mim_ramp", "gds"))
    units = read_units(cell)
    corner = min(units, key=lambda unit: (unit.box.bottom, unit.box.left))
    corner.top, corner.bottom = "TA", "BA"
    found = check_array(cell, data, units)
    assert (found.pattern_errors, found.missing_dummies) == (1, 1)


# one unit of a capacitor's 20 moved by shift nm moves its centroid by shift / 20 from the centre, which the other
# capacitor keeps
@pytest.mark.parametrize("name, shift, error", [("A", 95, 4.75), ("A", 105, 5.25), ("A", -105, 5.25),
                                                ("B", 105, 5.25)])
def test_one_unit_moved_moves_the_centroid(tmp_path, name, shift, error):
    data = record("mim_integrator")["array"]

    def move(layout, top):
        r, c = 3, data["grid"][3].index(name, 2)
        x0, y0, x1, y1 = data["positions_nm"][r * len(data["grid"][0]) + c]
        layer = layout.find_layer(89, 44)
        shape, = [shape for shape in top.shapes(layer).each() if shape.bbox() == db.Box(x0, y0, x1, y1)]
        top.shapes(layer).insert(shape.bbox().moved(shift, 0))
        top.shapes(layer).erase(shape)
    found = check_array(edited("mim_integrator", tmp_path, move), data)
    assert found.pattern_errors == 0
    assert found.centroid_error_nm == pytest.approx(error)


@pytest.mark.parametrize("order", [(1.0, 6.0), (6.0, 1.0)])
def test_worst_centroid_of_arrays_in_both_orders(order):
    results = [PatternResult(f"array{index}", [], 0, 0, value) for index, value in enumerate(order)]
    assert worst_centroid(results).centroid_error_nm == 6.0


@pytest.mark.parametrize("edit", [
    lambda data: data.pop("grid"),
    lambda data: data.pop("capacitors"),
    lambda data: data["capacitors"]["A"].pop("top"),
    lambda data: data.update(grid="dummy A dummy"),
    lambda data: data["grid"][1].append("A"),
    lambda data: data["grid"][1].__setitem__(1, "C"),
    lambda data: data.update(centroid_held="yes"),
], ids=["no grid", "no capacitors", "no top plate", "grid a string", "ragged grid", "unknown unit", "held garbled"])
def test_garbled_array_record_fails(edit):
    data = record("mim_integrator")["array"]
    edit(data)
    with pytest.raises(LayoutCheckError, match="no usable array"):
        check_array(read_cell(built("mim_integrator", "gds")), data)


def test_a_capacitor_without_units_has_no_centroid():
    data = record("mim_ramp")["array"]
    data["capacitors"]["B"] = {"top": "TB", "bottom": "BB", "units": 4}
    with pytest.raises(LayoutCheckError, match="no unit of capacitor B"):
        check_array(read_cell(built("mim_ramp", "gds")), data)


def test_a_unit_without_its_bottom_plate_fails(tmp_path):
    def cut_plate(layout, top):
        box = capm_shapes(layout, top)[7].bbox()
        met3 = top.shapes(layout.find_layer(70, 20))
        region = db.Region(met3) - db.Region(box.enlarged(1000, 1000))
        met3.clear()
        met3.insert(region)
    with pytest.raises(LayoutCheckError, match="bottom plates under it"):
        check_array(edited("mim_ramp", tmp_path, cut_plate), record("mim_ramp")["array"])


def test_a_layout_without_units_fails():
    with pytest.raises(LayoutCheckError, match="no MIM unit"):
        check_array(read_cell(built("ring_ptap", "gds")), record("mim_ramp")["array"])


def test_units_in_one_place_fail():
    cell = read_cell(built("mim_ramp", "gds"))
    units = read_units(cell)
    with pytest.raises(LayoutCheckError, match="share the place"):
        found_grid(units + units[:1])


# connectivity of the plates
def test_a_via3_over_capm_joins_it_to_met4_and_not_to_met3(tmp_path):
    case = read_case("mim_plates")
    cell = read_cell(write_case(case, tmp_path / "plates.gds"))
    top, bottom, joined = cell.net("T"), cell.net("B"), cell.net("J")
    assert not top.on("capm").is_empty() and top.on("mimcc").count() == 1 and top.on("via3").is_empty()
    assert top.on("met3").is_empty()
    assert bottom.on("capm").is_empty() and bottom.on("met4").is_empty()
    assert joined.on("via3").count() == 1 and not joined.on("met3").is_empty()
    unit, = read_units(cell)
    assert (unit.top, unit.bottom) == ("T", "B")


# current density of the plates
def test_plate_items_by_hand(limits):
    # met3 and met4 at 6.8 mA/um (LEF, 90 C) derated to 125 C; the TA bus carries the whole 20 uA
    data = record("mim_integrator")
    items = check_density(limits, read_cell(built("mim_integrator", "gds")), data["terminals_ma"])
    width = data["straps"]["TA"]["bus_nm"]
    bus = [item for item in items if item.terminal == "TA" and item.current_ma == pytest.approx(0.02)
           and item.what.startswith("met4")]
    assert len(bus) == 1
    assert bus[0].capacity_ma == pytest.approx(6.8 * limits.derating * width / 1000, rel=1e-6)
    mimcc = [item for item in items if item.terminal == "TA" and item.what.startswith("mimcc")]
    assert len(mimcc) == 20 and all(item.current_ma == pytest.approx(0.001) for item in mimcc)
    assert all(item.capacity_ma == pytest.approx(limits.cut("via3")) for item in mimcc)


def high_current(limits, tmp_path, keep=None):
    # 0.5 mA a unit needs 4 mimcc cuts at 0.1356 mA a cut
    instance = mim_array("mim_cuts", [4], 10, 10, "array", 2.0, limits=limits)
    assert instance.sizing["unit"]["mimcc"] == {"needed": 4, "drawn": 4}
    gds = magic_build(instance, tmp_path)
    if keep is not None:
        layout = db.Layout()
        layout.read(str(gds))
        top = layout.top_cell()
        box = db.Box(*instance.sizing["array"]["positions_nm"][5])
        via3 = top.shapes(layout.find_layer(70, 44))
        for shape in [shape for shape in via3.each() if box.contains(shape.bbox().center())][keep:]:
            via3.erase(shape)
        layout.write(str(gds))
    return check_density(limits, read_cell(gds), instance.sizing["terminals_ma"])


def test_bus_one_step_narrower_than_its_need(limits, tmp_path):
    # the BA bus carries the whole 8 mA on met3, 4.164 um at 1.921 mA/um, drawn 4.17 um wide
    instance = mim_array("mim_bus", [16], 10, 10, "array", 8.0, limits=limits)
    assert instance.sizing["straps"]["BA"]["bus_nm"] == 4170
    gds = magic_build(instance, tmp_path)
    cell = read_cell(gds)
    assert worst(check_density(limits, cell, instance.sizing["terminals_ma"])).margin_pct >= 0
    bus = max((polygon.bbox() for polygon in cell.net("BA").on("met3").each()), key=lambda box: box.width())
    layout = db.Layout()
    layout.read(str(gds))
    met3 = layout.top_cell().shapes(layout.find_layer(70, 20))
    region = db.Region(met3) - db.Region(db.Box(bus.left, bus.bottom, bus.right, bus.bottom + 10))
    met3.clear()
    met3.insert(region)
    layout.write(str(gds))
    least = worst(check_density(limits, read_cell(gds), instance.sizing["terminals_ma"]))
    assert least.terminal == "BA" and least.current_ma == pytest.approx(8.0) and least.margin_pct < 0


def test_mimcc_one_cut_short(limits, tmp_path):
    least = worst(high_current(limits, tmp_path / "all"))
    assert least.margin_pct >= 0
    least = worst(high_current(limits, tmp_path / "short", keep=3))
    assert least.what.startswith("mimcc") and least.margin_pct < 0


def test_a_mesh_of_plate_wires_fails(limits, tmp_path):
    data = record("mim_ramp")
    straps = sorted((polygon.bbox() for polygon in read_cell(built("mim_ramp", "gds")).net("BA").on("met4").each()),
                    key=lambda box: box.left)

    above = max(y1 for _, _, _, y1 in data["array"]["positions_nm"]) + 2000

    def link(layout, top):
        # two bottom straps of BA carried above the array and joined there on met3 close a loop through the bus
        first, second = straps[0], straps[1]
        for strap in (first, second):
            top.shapes(layout.find_layer(71, 20)).insert(db.Box(strap.left, strap.top, strap.right, above + 1000))
            middle = strap.center().x
            top.shapes(layout.find_layer(70, 44)).insert(db.Box(middle - 100, above + 90, middle + 100, above + 290))
        top.shapes(layout.find_layer(70, 20)).insert(db.Box(first.left, above, second.right, above + 380))
    with pytest.raises(LayoutCheckError, match="not a tree"):
        check_density(limits, edited("mim_ramp", tmp_path, link), data["terminals_ma"])


@pytest.mark.parametrize("terminals", [{"TA": 0.02, "VSS": 0.0002}, {"TA": 0.02, "BA": 0, "VSS": 0.0002},
                                       {"TA": 0.02, "BA": -1, "VSS": 0.0002}])
def test_a_plate_without_a_design_current_fails(limits, terminals):
    with pytest.raises(LayoutCheckError):
        check_density(limits, read_cell(built("mim_ramp", "gds")), terminals)


def test_a_plate_without_its_pin_fails(limits, tmp_path):
    def unlabel(layout, top):
        texts = top.shapes(layout.find_layer(71, 5))
        for shape in [shape for shape in texts.each() if shape.is_text() and shape.text.string == "TA"]:
            texts.erase(shape)
    with pytest.raises(LayoutCheckError, match="TA"):
        check_density(limits, edited("mim_ramp", tmp_path, unlabel), record("mim_ramp")["terminals_ma"])


def test_the_array_ring_is_checked(tmp_path):
    data = record("mim_ramp")
    assert [check_ring(read_cell(built("mim_ramp", "gds")), ring).problem for ring in data["rings"]] == [""]
    x0, y0, x1, y1 = data["ring_outer_nm"]

    def gap(layout, top):
        tap = top.shapes(layout.find_layer(65, 44))
        region = db.Region(tap) - db.Region(db.Box(x0 - 10, (y0 + y1) // 2, x0 + 5000, (y0 + y1) // 2 + 5))
        tap.clear()
        tap.insert(region)
    ring, = data["rings"]
    assert not check_ring(edited("mim_ramp", tmp_path, gap), ring).closed


def test_ratio_deck_drives_the_integrator_by_its_ports():
    deck = (ROOT / "benches" / "mim_ratio.sp").read_text()
    instance = re.search(r"^X\S+ (.+) mim_integrator$", deck, re.M).group(1).split()
    assert instance == ["ta", "ba", "tb", "bb", "0"]
    assert record("mim_integrator")["ports"] == ["TA", "BA", "TB", "BB", "VSS"]


# ratio mismatch against the kit's mismatch term
def test_ratio_sigma_by_hand():
    # 0.47 % um over sqrt(22.35 x 22.35) um is 0.021029 % a unit, and sqrt(1/20 + 1/20) of it 0.006650 %
    assert mim_ratio(record("mim_integrator")) == pytest.approx(0.006650, rel=1e-3)
    assert mim_ratio_sigma_pct("cap_mim_m3_1", 10, 10, 1, 1) == pytest.approx(0.47 / 10.15 * math.sqrt(2))
    assert mim_ratio_sigma_pct("cap_mim_m3_1", 10, 10, 4, 1) == pytest.approx(0.47 / 10.15 * math.sqrt(1.25))
    # the per-device model file's 2.8 % um over sqrt(22.175 x 22.175) um, sqrt(1/20 + 1/20) of 0.126268 %
    assert mim_ratio(record("mim_integrator"), coefficients=CAPACITANCE_PCT_UM) == pytest.approx(0.039930, rel=1e-4)


def test_row_limit_is_the_hand_value_with_margin():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    row, = [spec for spec in config["spec"] if spec["name"] == "mim_ratio_pair"]
    assert (row["samples"], row["statistic"], row["figure"]) == (300, "sigma", "mim_ratio.ratio_error_pct")
    assert row["max"] == spec_limit(mim_ratio(record("mim_integrator"))) == 0.0087


@pytest.mark.parametrize("call", [
    lambda: mim_ratio_sigma_pct("cap_mim_m3_2", 10, 10, 1, 1),
    lambda: mim_ratio_sigma_pct("cap_mim_m3_1", 10, 10, 0, 1),
    lambda: mim_ratio_sigma_pct("cap_mim_m3_1", -0.2, 10, 1, 1),
    lambda: mim_ratio({"device": "cap_mim_m3_1", "w_um": 5, "l_um": 5, "capacitors": {"A": 4}}),
    lambda: mim_ratio("mim_integrator"),
], ids=["unknown device", "no unit", "no area", "one capacitor", "not a record"])
def test_ratio_refusals(call):
    with pytest.raises(MismatchError):
        call()


def test_garbled_mim_sizing_record(tmp_path):
    path = tmp_path / "mim_integrator.json"
    path.write_text('{"device": "cap_mim_m3_1", "capacitors": ')
    with pytest.raises(MismatchError, match="the sizing record .* is not valid JSON"):
        read_sizing(path)


@pytest.mark.xfail(strict=True, reason="listed miss: the kit's model of cap_mim_m3_1 in libs.ref varies a unit by "
                                       "2.8 % um, the continuous models that signoff simulates by 0.47 % um, so "
                                       "the simulated sigma is about a sixth of the libs.ref hand value")
@pytest.mark.parametrize("sigma", [SIGMA_30, SIGMA_300], ids=["30 samples", "300 samples"])
def test_sigma_within_30_percent_of_the_hand_value(sigma):
    assert abs(sigma / mim_ratio(record("mim_integrator"), coefficients=CAPACITANCE_PCT_UM) - 1) <= 0.3


def test_300_samples_within_30_percent_of_the_simulated_models_term():
    # 0.47 % um over sqrt(22.35 x 22.35) um, times sqrt(1/20 + 1/20): 0.006650 %
    hand = mim_ratio(record("mim_integrator"), coefficients=SIMULATED_PCT_UM)
    assert hand == pytest.approx(0.006650, rel=1e-3)
    assert abs(SIGMA_300 / hand - 1) <= 0.3


def test_30_samples_within_30_percent_of_the_simulated_models_term():
    assert abs(SIGMA_30 / mim_ratio(record("mim_integrator"), coefficients=SIMULATED_PCT_UM) - 1) <= 0.3


# absolute capacitance at each corner against camimc and cpmimc
def kit_value(name, text):
    """A parameter of the kit's model files, a length with the suffix u in um."""
    found = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)(u?)", text, re.M)
    assert found, name
    return float(found.group(1))


def hand_capacitance_pf(corner, units):
    folder = pdk_root() / "sky130A" / "libs.tech" / "ngspice"
    linear = (folder / "r+c" / f"{RC_FILES[corner]}__lin.spice").read_text()
    tolerance = kit_value("tol_m3", (folder / "r+c" / f"{RC_FILES[corner]}.spice").read_text())
    offset = kit_value("m3_dw", (folder / "sky130_fd_pr__model__r+c.model.spice").read_text())
    side = 22.2 + offset + tolerance
    return units * (kit_value("camimc", linear) * side * side + kit_value("cpmimc", linear) * 4 * side) * 1e12


def test_hand_capacitance_of_one_unit():
    # tt: 2.0 fF/um2 x 22.175^2 um2 + 0.19 fF/um x 4 x 22.175 um = 983.46 + 16.85 fF
    assert hand_capacitance_pf("tt", 1) == pytest.approx(1.000313, rel=1e-5)


@pytest.mark.parametrize("corner", sorted(CAPACITANCE))
@pytest.mark.parametrize("capacitor", sorted(UNITS))
def test_capacitance_within_1_percent_of_the_hand_value(corner, capacitor):
    assert CAPACITANCE[corner][capacitor] == pytest.approx(hand_capacitance_pf(corner, UNITS[capacitor]), rel=0.01)


@pytest.mark.parametrize("capacitor", sorted(UNITS))
def test_capacitance_follows_the_corners(capacitor):
    values = {corner: CAPACITANCE[corner][capacitor] for corner in CAPACITANCE}
    assert values["fast_hot"] < values["tt"] < values["slow_cold"]
    assert hand_capacitance_pf("fast_hot", 1) < hand_capacitance_pf("tt", 1) < hand_capacitance_pf("slow_cold", 1)
