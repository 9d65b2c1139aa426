import pytest

from myskyclassdcells.primitives.arrangement import DUMMY, Role, arrange, spread, stripe_nets, with_dummies
from myskyclassdcells.primitives.base import PrimitiveError
from myskyclassdcells.primitives.current_mirror import current_mirror, read_ratio
from myskyclassdcells.primitives.device import device
from myskyclassdcells.primitives.differential_pair import differential_pair

ROLES = {"A": Role("A", "G", "D1", "S", 1.0), "B": Role("B", "G", "D2", "S", 4.0),
         "T": Role("T", "GT", "S", "ST", 1.0)}


def test_spread_places_the_single_unit_in_the_middle():
    assert spread({"A": 1, "B": 4}) == ["B", "B", "A", "B", "B"]
    assert spread({"A": 2, "B": 3}) == ["B", "A", "B", "A", "B"]


@pytest.mark.parametrize("counts, rows, expected", [
    ({"A": 2, "B": 2}, 1, [["A", "B", "B", "A"]]),
    ({"A": 2, "B": 2}, 2, [["A", "B"], ["B", "A"]]),
    ({"A": 2, "B": 4}, 2, [["B", "A", "B"], ["B", "A", "B"]]),
    ({"A": 1, "B": 4}, 1, [["B", "B", "A", "B", "B"]]),
])
def test_common_centroid_is_point_symmetric(counts, rows, expected):
    assert arrange("common_centroid", counts, rows) == expected


def test_a_single_device_folds_into_rows_of_unequal_length():
    assert arrange("single", {"A": 7}, 3) == [["A"] * 3, ["A"] * 2, ["A"] * 2]


def test_abba_and_cross_quad():
    assert arrange("abba", {"A": 2, "B": 2}, 1) == [["A", "B", "B", "A"]]
    assert arrange("cross_quad", {"A": 4, "B": 4}, 2) == [["A", "A", "B", "B"], ["B", "B", "A", "A"]]


@pytest.mark.parametrize("pattern, counts, rows, parameter", [
    ("common_centroid", {"A": 1, "B": 1}, 1, "ratio"),
    ("common_centroid", {"A": 1, "B": 3}, 1, "ratio"),
    ("common_centroid", {"A": 2, "B": 3}, 2, "rows"),
    ("abba", {"A": 1, "B": 1}, 1, "units"),
    ("cross_quad", {"A": 2, "B": 4}, 2, "units"),
    ("spiral", {"A": 2, "B": 2}, 1, "pattern"),
])
def test_patterns_that_cannot_be_realised(pattern, counts, rows, parameter):
    with pytest.raises(PrimitiveError) as error:
        arrange(pattern, counts, rows)
    assert error.value.parameter == parameter


def test_stripes_share_the_source_between_devices():
    assert stripe_nets(["A", "B", "B", "A"], ROLES) == ["D1", "S", "D2", "S", "D1"]
    assert stripe_nets(["A", "A", "A"], ROLES) == ["S", "D1", "S", "D1"]
    fingers, stripes = with_dummies(["A", "A", "A"], ["S", "D1", "S", "D1"], 2)
    assert fingers == [DUMMY, DUMMY, "A", "A", "A", DUMMY, DUMMY]
    assert stripes == ["S", "S", "S", "D1", "S", "D1", "D1", "D1"]


def test_an_odd_run_between_other_devices_is_refused():
    with pytest.raises(PrimitiveError, match="even number of fingers"):
        stripe_nets(["B", "B", "A", "B", "B"], ROLES)


def test_devices_without_a_common_source_cannot_share_a_row():
    with pytest.raises(PrimitiveError, match="share a row but not a source"):
        stripe_nets(["A", "A", "T", "T"], ROLES)


@pytest.mark.parametrize("text, expected", [("1:4", [1, 4]), (" 2 : 1 : 3 ", [2, 1, 3]), ([1, 1], [1, 1])])
def test_ratio_forms(text, expected):
    assert read_ratio(text) == expected


@pytest.mark.parametrize("text", ["1:", "1/4", "0:4", [4], "one:two", [1, 2.5]])
def test_garbled_ratios_are_refused(text):
    with pytest.raises(PrimitiveError) as error:
        read_ratio(text)
    assert error.value.parameter == "ratio"


def test_mirror_takes_the_least_units_that_the_pattern_realises():
    mirror = current_mirror("m", "nfet_g5v0d10v5", 2, 1, 1, "1:1", "common_centroid", 0.01)
    assert mirror.sizing["units"] == 2
    assert mirror.sizing["matched"]["rows"] == [[DUMMY, "A", "B", "B", "A", DUMMY]]


def test_mirror_refuses_units_that_the_pattern_cannot_realise():
    with pytest.raises(PrimitiveError) as error:
        current_mirror("m", "nfet_g5v0d10v5", 2, 1, 1, "1:1", "common_centroid", 0.01, units=1)
    assert error.value.parameter == "ratio"


def test_mirror_refuses_single_fingers_interdigitated_between_others():
    with pytest.raises(PrimitiveError, match="even number of fingers"):
        current_mirror("m", "nfet_g5v0d10v5", 2, 1, 1, "1:4", "interdigitated", 0.01, units=1)


def test_mirror_pairs_single_finger_units_that_cannot_stand_alone():
    mirror = current_mirror("m", "nfet_g5v0d10v5", 2, 1, 1, "1:4", "interdigitated", 0.01)
    assert mirror.sizing["units"] == 2
    assert mirror.sizing["matched"]["rows"] == [[DUMMY] + list("BBBBAABBBB") + [DUMMY]]


@pytest.mark.parametrize("pattern", ["centroid", None, "ABBA"])
def test_unknown_patterns_are_refused(pattern):
    with pytest.raises(PrimitiveError) as error:
        current_mirror("m", "nfet_g5v0d10v5", 2, 1, 2, "1:4", pattern, 0.01)
    assert error.value.parameter == "pattern"
    with pytest.raises(PrimitiveError) as error:
        differential_pair("p", "nfet_g5v0d10v5", 2, 1, 2, 0.01, pattern)
    assert error.value.parameter == "pattern"


def test_pair_needs_an_even_unit_count():
    with pytest.raises(PrimitiveError) as error:
        differential_pair("p", "nfet_g5v0d10v5", 2, 1, 2, 0.01, "abba", units=3)
    assert error.value.parameter == "units"


@pytest.mark.parametrize("parameters, parameter", [
    ({"device": "nokit__nfet_g5v0d10v5"}, "device"),
    ({"device": "nfet_01v8"}, "device"),
    ({"l": 0.5, "device": "nfet_05v0_nvt"}, "l"),
    ({"w": 0.41}, "w"),
    ({"fingers": 0}, "fingers"),
    ({"current_ma": 0}, "current_ma"),
    ({"dummies": 0}, "dummies"),
    ({"rows": 5, "fingers": 4}, "rows"),
    ({"rows": 9, "fingers": 40}, "rows"),
])
def test_device_refuses_invalid_parameters(parameters, parameter):
    arguments = {"name": "d", "device": "nfet_g5v0d10v5", "w": 2, "l": 1, "fingers": 4, "current_ma": 0.1}
    with pytest.raises(PrimitiveError) as error:
        device(**{**arguments, **parameters})
    assert error.value.parameter == parameter


def test_a_finger_too_wide_for_the_taps_above_and_below_is_refused():
    # holes of 27.3 um and 27.6 um: their middles lie 13.855 um and 14.005 um from the contacts of the taps
    device("d", "nfet_g5v0d10v5", 23.5, 1, 2, 0.1)
    with pytest.raises(PrimitiveError, match="farther than 14.0 um from the body taps"):
        device("d", "nfet_g5v0d10v5", 23.8, 1, 2, 0.1)


@pytest.mark.xfail(strict=True, reason="listed miss: 10 mA is more than 4 fingers of 2 um by 1 um conduct (5.5 mA), "
                                       "so current_ma is refused first")
def test_a_given_ring_width_too_narrow_for_the_body_current_is_refused():
    with pytest.raises(PrimitiveError) as error:
        device("d", "nfet_g5v0d10v5", 2, 1, 4, 10, body_current_ma=5, ring_width=0.5)
    assert error.value.parameter == "ring_width"


def test_a_given_ring_width_too_narrow_at_a_current_the_channel_carries():
    with pytest.raises(PrimitiveError) as error:
        device("d", "nfet_g5v0d10v5", 2, 1, 4, 5, body_current_ma=5, ring_width=0.5)
    assert error.value.parameter == "ring_width"


def test_a_nvt_pair_gets_a_g5v0d10v5_tail():
    pair = differential_pair("p", "nfet_05v0_nvt", 4, 1, 2, 0.01, "abba", tail_fingers=2, tail_l=2)
    assert [row["device"] for row in pair.sizing["rows"]] == ["nfet_g5v0d10v5", "nfet_05v0_nvt"]
    assert pair.ports == ["DA", "DB", "GA", "GB", "S", "GT", "ST", "B"]
    tail = [entry for entry in pair.devices if entry.name.startswith("XMT")]
    assert len(tail) == 2 and all(entry.nets == ("S", "GT", "ST", "B") for entry in tail)


def test_dummies_are_shorted_and_tied_off_to_the_row_source():
    pair = differential_pair("p", "nfet_g5v0d10v5", 2, 1, 1, 0.01, "abba")
    dummies = [entry for entry in pair.devices if entry.name.startswith("XDUMMY")]
    assert [entry.nets for entry in dummies] == [("DA", "S", "DA", "B"), ("DA", "S", "DA", "B")]
