import math
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from layouts import write_fingers
from myskyclassdcells.checks.layout import LayoutCheckError, read_cell
from myskyclassdcells.checks.pattern import DUMMY, PatternResult, centroid, check_pattern, worst_centroid

CASES = Path(__file__).parent / "cases" / "pattern"


def case(name):
    return tomllib.loads((CASES / f"{name}.toml").read_text())


def measure(tmp_path, data):
    path = write_fingers(data, tmp_path / f"{data['cell']}.gds")
    return check_pattern(read_cell(path), data["record"])


@pytest.mark.parametrize("name", ["abba", "cross_quad"])
def test_stated_pattern_drawn_as_stated(tmp_path, name):
    result = measure(tmp_path, case(name))
    assert (result.pattern_errors, result.missing_dummies, result.centroid_error_nm) == (0, 0, 0.0)
    assert result.rows == case(name)["record"]["rows"]


def test_two_fingers_with_swapped_gates_are_pattern_errors(tmp_path):
    result = measure(tmp_path, case("abba_swapped"))
    assert result.pattern_errors == 2
    assert result.rows == [[DUMMY, None, None, "B", "A", DUMMY]]


def test_two_units_swapped(tmp_path):
    result = measure(tmp_path, case("abba_units_swapped"))
    assert result.pattern_errors == 4
    # A at active places 2, 3, 6, 7 and B at 0, 1, 4, 5, so the centroids are 2 pitches of 900 nm apart
    assert result.centroid_error_nm == pytest.approx(1800.0)


# one of the two A fingers moved by shift nm moves A's centroid by shift / 2
@pytest.mark.parametrize("shift, error", [(5, 2.5), (10, 5.0), (15, 7.5), (-20, 10.0)])
def test_one_finger_shifted_moves_the_centroid(tmp_path, shift, error):
    data = case("abba")
    data["row"][0]["shift"] = [0, shift, 0, 0, 0, 0]
    result = measure(tmp_path, data)
    assert result.pattern_errors == 0
    assert result.centroid_error_nm == pytest.approx(error)


def test_a_missing_dummy_is_counted(tmp_path):
    result = measure(tmp_path, case("abba_no_right_dummy"))
    assert result.missing_dummies == 1
    assert result.pattern_errors == 1


def test_rows_without_dummies_count_both_ends(tmp_path):
    data = case("cross_quad")
    for row in data["row"]:
        row["gates"] = row["gates"][1:-1]
        row["stripes"] = row["stripes"][1:-1]
    result = measure(tmp_path, data)
    assert result.missing_dummies == 4


def test_centroid_by_hand():
    # boxes 100 x 200 at x 0 and 100 x 400 at x 1000: (50 * 20000 + 1050 * 40000) / 60000 = 716.67
    boxes = [db.Box(0, 0, 100, 200), db.Box(1000, 0, 1100, 400)]
    assert centroid(boxes) == pytest.approx((2150 / 3, (100 * 20000 + 200 * 40000) / 60000))


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_centroid_in_both_orders(order):
    results = [PatternResult(f"cell{index}", [], 0, 0, value) for index, value in enumerate(order)]
    results.append(PatternResult("interdigitated", [], 0, 0, None))
    assert worst_centroid(results).centroid_error_nm == 3.0


def test_worst_centroid_needs_a_measured_cell():
    with pytest.raises(LayoutCheckError, match="no common-centroid cell"):
        worst_centroid([PatternResult("interdigitated", [], 0, 0, None)])


def test_a_device_without_fingers_has_no_centroid(tmp_path):
    data = case("abba")
    data["record"]["centroid_devices"] = ["A", "C"]
    with pytest.raises(LayoutCheckError, match="no finger of device C"):
        measure(tmp_path, data)


@pytest.mark.parametrize("drop", ["rows", "devices", "centroid_devices"])
def test_a_record_without_its_pattern_fails(tmp_path, drop):
    data = case("abba")
    del data["record"][drop]
    with pytest.raises(LayoutCheckError, match="no usable pattern"):
        measure(tmp_path, data)


def test_a_device_without_its_nets_fails(tmp_path):
    data = case("abba")
    del data["record"]["devices"]["B"]["drain"]
    with pytest.raises(LayoutCheckError, match="no usable pattern"):
        measure(tmp_path, data)


def test_missing_and_garbled_layouts_fail(tmp_path):
    with pytest.raises(LayoutCheckError, match="no layout"):
        read_cell(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout" * 10)
    with pytest.raises(LayoutCheckError, match="cannot read"):
        read_cell(garbled)


def test_more_rows_drawn_than_stated_are_errors(tmp_path):
    data = case("cross_quad")
    data["record"]["rows"] = data["record"]["rows"][:1]
    assert measure(tmp_path, data).pattern_errors == 6
    assert math.isclose(measure(tmp_path, case("cross_quad")).centroid_error_nm, 0.0)


def test_interdigitated_units_spread_through_the_row(tmp_path):
    result = measure(tmp_path, case("interdigitated"))
    assert (result.pattern_errors, result.missing_dummies) == (0, 0)
    # A's units at places 0 and 2, B's at 1 and 3 of 1.8 um each: one unit apart, and the centroid is not held
    assert result.centroid_error_nm == pytest.approx(1800.0)
    assert not result.held


def test_two_units_of_one_device_side_by_side_break_interdigitation(tmp_path):
    # stated as drawn, so only the rule counts: A's gaps 3 and 1 and B's 1 and 3 around the row, four units
    result = measure(tmp_path, case("interdigitated_adjacent"))
    assert result.pattern_errors == 4


def test_a_lone_unit_off_the_middle_breaks_interdigitation(tmp_path):
    assert measure(tmp_path, case("interdigitated_lone")).pattern_errors == 1


def test_an_interdigitated_record_without_its_unit_fails(tmp_path):
    data = case("interdigitated")
    del data["record"]["unit_fingers"]
    with pytest.raises(LayoutCheckError, match="no usable pattern"):
        measure(tmp_path, data)
    data = case("interdigitated")
    data["record"]["unit_fingers"] = 0
    with pytest.raises(LayoutCheckError, match="no usable pattern"):
        measure(tmp_path, data)


def test_a_unit_of_two_devices_is_an_error(tmp_path):
    data = case("interdigitated")
    data["record"]["unit_fingers"] = 3
    assert measure(tmp_path, data).pattern_errors > 0


def test_an_interdigitated_centroid_is_not_the_worst_held():
    results = [PatternResult("cc", [], 0, 0, 1.0), PatternResult("id", [], 0, 0, 9000.0, held=False)]
    assert worst_centroid(results).cell == "cc"
    assert worst_centroid(results[::-1]).cell == "cc"
