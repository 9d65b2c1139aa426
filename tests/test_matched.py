import math
import subprocess

import klayout.db as db
import pytest

from myskyclassdcells.primitives.arrangement import (DUMMY, Role, arrange, drain_shares, interleave_errors, spread,
                                                     stripe_nets, with_dummies)
from myskyclassdcells.primitives.base import PrimitiveError
from myskyclassdcells.primitives.current_mirror import current_mirror, read_ratio
from myskyclassdcells.primitives.device import device
from myskyclassdcells.primitives.differential_pair import differential_pair
from myskyclassdcells.tech import CUT_ARRAYS, RULES, magic_rcfile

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


def test_a_dummy_inside_a_row_ends_the_runs_beside_it():
    assert stripe_nets(["A", "A", DUMMY, DUMMY, "A", "A"], ROLES) == ["S", "D1", "S", "S", "S", "D1", "S"]
    with pytest.raises(PrimitiveError, match="dummy inside the row"):
        stripe_nets(["A", DUMMY, "B"], ROLES)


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
    # at 2 units of one finger the row ABBA has stripes DA S DB S DA, which gives A four drain stripes with its
    # dummies against B's one, and single fingers cannot share a source between others, so 4 units in pairs
    mirror = current_mirror("m", "nfet_g5v0d10v5", 2, 1, 1, "1:1", "common_centroid", 0.01)
    assert mirror.sizing["units"] == 4
    assert mirror.sizing["matched"]["rows"] == [[DUMMY] + list("AABBBBAA") + [DUMMY]]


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
    # a gate track of 0.32 um below and source and drain tracks of 0.48 um above: the diffusion starts
    # 0.4 + 0.32 + 0.4 = 1.12 um above the hole's bottom and ends 0.4 + 0.48 + 0.3 + 0.48 + 0.4 = 2.06 um below
    # its top, so its middle lies (1.12 + w + 2.06) / 2 + 0.205 um from the tap contacts, 14 um at w = 24.41 um
    row = device("d", "nfet_g5v0d10v5", 24.41, 1, 2, 0.1).sizing["rows"][0]
    assert row["hole_nm"] == [1120, 1120 + 24410, 1120 + 24410 + 2060]
    with pytest.raises(PrimitiveError, match="w: .*farther than 14.0 um from the body taps.*at most 24.41 um fits"):
        device("d", "nfet_g5v0d10v5", 24.415, 1, 2, 0.1)


def test_the_widest_finger_under_tall_tracks_above():
    # at 10 mA the source and drain tracks are so tall that the hole's middle lies above the diffusion, whose
    # top is then the point farthest from the taps: the old formula, which took the row as centred in its hole,
    # gave a negative width here
    with pytest.raises(PrimitiveError) as error:
        device("d", "nfet_g5v0d10v5", 13, 0.5, 1, 10)
    widest = float(str(error.value).rsplit("at most ", 1)[1].split(" um")[0])
    assert error.value.parameter == "w" and widest > 10
    row = device("d", "nfet_g5v0d10v5", widest, 0.5, 1, 10).sizing["rows"][0]
    bottom, top, height = row["hole_nm"]
    assert height - top > bottom + widest * 1000 and top + 205 <= 14000
    with pytest.raises(PrimitiveError, match=f"at most {widest} um fits"):
        device("d", "nfet_g5v0d10v5", round(widest + 0.005, 3), 0.5, 1, 10)


def test_a_tail_too_wide_for_the_taps_names_tail_w():
    with pytest.raises(PrimitiveError) as error:
        differential_pair("p", "nfet_g5v0d10v5", 1, 0.5, 1, 0.01, "abba", tail_fingers=1, tail_w=30)
    assert error.value.parameter == "tail_w"
    widest = float(str(error.value).rsplit("at most ", 1)[1].split(" um")[0])
    differential_pair("p", "nfet_g5v0d10v5", 1, 0.5, 1, 0.01, "abba", tail_fingers=1, tail_w=widest)
    with pytest.raises(PrimitiveError, match="tail_w: .*at most"):
        differential_pair("p", "nfet_g5v0d10v5", 1, 0.5, 1, 0.01, "abba", tail_fingers=1,
                          tail_w=round(widest + 0.005, 3))
    with pytest.raises(PrimitiveError, match="^w: "):
        differential_pair("p", "nfet_g5v0d10v5", 30, 0.5, 2, 0.01, "abba", tail_fingers=1, tail_w=1)


def test_a_tail_that_takes_w_is_refused_with_the_w_that_fits_both_rows():
    # at w = 25 um the tail row, whose width is w, fits up to 24.73 um and the pair row up to 23.49 um; the tail
    # row was refused first, as tail_w, with a width at which the pair row does not fit
    with pytest.raises(PrimitiveError) as error:
        differential_pair("p", "nfet_g5v0d10v5", 25, 0.5, 1, 0.01, "abba", tail_fingers=1)
    assert error.value.parameter == "w"
    widest = float(str(error.value).rsplit("at most ", 1)[1].split(" um")[0])
    assert widest == 23.49
    differential_pair("p", "nfet_g5v0d10v5", widest, 0.5, 1, 0.01, "abba", tail_fingers=1)
    with pytest.raises(PrimitiveError, match=f"^w: .*at most {widest} um fits"):
        differential_pair("p", "nfet_g5v0d10v5", round(widest + 0.005, 3), 0.5, 1, 0.01, "abba", tail_fingers=1)


@pytest.mark.parametrize("sizes, parameter", [
    ({"tail_w": 0.415}, "tail_w"),
    ({"tail_w": 100.005}, "tail_w"),
    ({"tail_l": 0.495}, "tail_l"),
    ({"tail_l": 20.005}, "tail_l"),
    ({"tail_w": "wide"}, "tail_w"),
    ({"tail_l": 0.5025}, "tail_l"),
])
def test_tail_sizes_out_of_the_model_bins_name_the_tail(sizes, parameter):
    with pytest.raises(PrimitiveError) as error:
        differential_pair("p", "nfet_g5v0d10v5", 2, 1, 2, 0.01, "abba", tail_fingers=2, **sizes)
    assert error.value.parameter == parameter


@pytest.mark.parametrize("fingers", [1, 2])
def test_a_pair_without_units_is_offered_a_finger_count_that_carries_its_current(fingers):
    # a finger of 1 um by 0.5 um carries 0.9524 mA; one finger a unit takes 4 units, 3.81 mA, and 2 fingers take
    # 2 units, 3.81 mA too, so 4.762 mA needs 3 fingers at 4 units; 2 was offered from one finger, at 2 units
    with pytest.raises(PrimitiveError, match="at least fingers = 3 is needed"):
        differential_pair("p", "nfet_g5v0d10v5", 1, 0.5, fingers, 4.762, "abba")
    assert differential_pair("p", "nfet_g5v0d10v5", 1, 0.5, 3, 4.762, "abba").sizing["units"] == 4


def touching(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def via1_gaps(instance):
    """Gaps in nm between via1 contact areas that neither touch nor overlap."""
    areas = [rect for layer, rect in instance.layout.shapes if layer == "via1"]
    gaps = []
    for index, a in enumerate(areas):
        for b in areas[index + 1:]:
            dx, dy = max(b.x0 - a.x1, a.x0 - b.x1, 0), max(b.y0 - a.y1, a.y0 - b.y1, 0)
            if dx or dy:
                gaps.append(math.hypot(dx, dy))
    return gaps


@pytest.mark.parametrize("arguments", [
    ("nfet_g5v0d10v5", 5, 0.5, 1, "1:1", "common_centroid", 1.108),
    ("nfet_05v0_nvt", 9.5, 0.92, 2, "1:1", "common_centroid", 1.718),
])
def test_a_diode_drain_keeps_its_via1_clear_of_the_gate_contacts(arguments):
    # the diode's drain has a gate track below the row; at commit 373e789 a strap of 0.71 um down to it put two
    # via1 columns 5 nm from the gate contacts beside it, and Magic's cuts came 0.115 um apart (via.2 is 0.17 um)
    border, _, space = CUT_ARRAYS["via1"]
    mirror = current_mirror("m", *arguments, dummies=2)
    assert min(via1_gaps(mirror)) >= space - 2 * border


@pytest.mark.parametrize("arguments, rows", [
    (("nfet_g5v0d10v5", 0.84, 1.045, 5, "1:1", "common_centroid", 0.007915), 2),
    (("nfet_05v0_nvt", 4.22, 3.525, 1, "1:1", "interdigitated", 0.01719), 2),
])
def test_every_gate_contact_reaches_a_track_or_a_stripe_on_met1(arguments, rows):
    # in these rows a dummy lies beside a drain of the diode, so its pad must meet that drain's strap above
    mirror = current_mirror("m", *arguments, rows=rows)
    assert any("D1" == gate and finger == DUMMY for row in mirror.sizing["rows"]
               for gate, finger in zip(row["gates"], row["fingers"]))
    shapes = mirror.layout.shapes
    metal = [rect for layer, rect in shapes if layer == "metal1"]
    diffusion = [rect for layer, rect in shapes if layer.endswith("diff") and "sub" not in layer]
    vias = [rect for layer, rect in shapes if layer == "via1"]
    group = list(range(len(metal)))

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    for i, a in enumerate(metal):
        for j in range(i + 1, len(metal)):
            if touching(a, metal[j]):
                group[root(j)] = root(i)
    reaches = {root(i) for i, rect in enumerate(metal)
               if any(touching(rect, via) for via in vias) or any(touching(rect, row) for row in diffusion)}
    for contact in (rect for layer, rect in shapes if layer == "polycont"):
        pads = [i for i, rect in enumerate(metal) if touching(rect, contact)]
        assert pads and all(root(i) in reaches for i in pads)


@pytest.mark.parametrize("arguments, rows", [
    (("nfet_g5v0d10v5", 0.42, 0.5, 2, 0.01), 2),
    (("nfet_05v0_nvt", 0.425, 0.9, 1, 0.01), 1),
])
def test_the_least_finger_keeps_its_thick_oxide_clear_of_the_taps(arguments, rows, tmp_path):
    # Magic widens the thick oxide of a 0.42 um finger and of a 0.41 um ring or tap bar to 0.84 um; at commit
    # 48496f5 that left 0.695 um between the oxide of each row and that of the tap below it (hvi.2a is 0.7 um)
    instance = device("d", *arguments, rows=rows)
    instance.write(str(tmp_path))
    for folder in ("gds", "mag"):
        (tmp_path / folder).mkdir(exist_ok=True)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile()), str(tmp_path / "tcl" / "d.tcl")],
                   stdin=subprocess.DEVNULL, capture_output=True, timeout=120, check=True)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "d.gds"))
    oxide = db.Region(layout.cell("d").begin_shapes_rec(layout.layer(75, 20))).merged()
    assert not oxide.is_empty()
    assert oxide.space_check(RULES["hvi_space"].value).count() == 0


def test_a_given_ring_width_too_narrow_for_the_body_current_is_refused():
    # 4 fingers of 2 um by 1 um conduct 5.5 mA, so 10 mA is refused on its current before the ring width
    with pytest.raises(PrimitiveError) as error:
        device("d", "nfet_g5v0d10v5", 2, 1, 4, 10, body_current_ma=5, ring_width=0.5)
    assert error.value.parameter == "current_ma"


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


def test_dummies_are_tied_to_the_stripes_beside_them():
    # cross-quad rows of one finger a device, DA S DB and DB S DA, end on drains
    pair = differential_pair("p", "nfet_g5v0d10v5", 2, 1, 1, 0.01, "cross_quad")
    dummies = [entry for entry in pair.devices if entry.name.startswith("XDUMMY")]
    assert [entry.nets for entry in dummies] == [("DA", "DA", "DA", "B"), ("DB", "DB", "DB", "B"),
                                                 ("DB", "DB", "DB", "B"), ("DA", "DA", "DA", "B")]
    pair = differential_pair("p", "nfet_g5v0d10v5", 2, 1, 2, 0.01, "abba")
    dummies = [entry for entry in pair.devices if entry.name.startswith("XDUMMY")]
    assert [entry.nets for entry in dummies] == [("S", "S", "S", "B")] * 3


@pytest.mark.parametrize("rows, errors", [
    ([list("ABAB")], 0),
    ([list("ABBA")], 4),
    ([list("AABB")], 4),
    ([list("BBABB")], 0),
    ([list("BABB")], 1),
    ([list("BABBBABB")], 0),
    ([list("AB"), list("BA")], 0),
    ([list("AB"), list("AB")], 4),
    ([list("A"), list("B")], 2),
    ([list("BABB"), list("BBAB")], 0),
])
def test_the_interdigitated_rule(rows, errors):
    assert interleave_errors(rows) == errors


@pytest.mark.parametrize("ratio, rows, expected", [
    ("1:1", 1, ["AABBAABB"]),
    ("1:1", 2, ["AABB", "BBAA"]),
    ("1:3", 1, ["BBAABBBBBBAABBBB"]),
    ("1:3", 2, ["BBAABBBB", "BBBBAABB"]),
    ("1:4", 1, ["BBBBAABBBB"]),
])
def test_an_interdigitated_mirror_without_units_interleaves(ratio, rows, expected):
    mirror = current_mirror("m", "nfet_g5v0d10v5", 4, 4, 2, ratio, "interdigitated", 0.005, rows=rows)
    drawn = ["".join(name for name in row if name != DUMMY) for row in mirror.sizing["matched"]["rows"]]
    assert drawn == expected
    assert mirror.sizing["matched"]["unit_fingers"] == 2 and not mirror.sizing["matched"]["centroid_held"]


def test_two_interdigitated_rows_are_point_symmetric():
    # the second row is the first reversed, so every device's centroid is the middle of the two rows
    mirror = current_mirror("m", "nfet_g5v0d10v5", 2, 2, 2, "2:1:1:2", "interdigitated", 0.005, rows=2)
    first, second = mirror.sizing["matched"]["rows"]
    assert second == first[::-1]


def test_a_ratio_that_no_interdigitation_spreads_is_refused():
    with pytest.raises(PrimitiveError) as error:
        current_mirror("m", "nfet_g5v0d10v5", 2, 2, 2, "1:2:3", "interdigitated", 0.005)
    assert error.value.parameter == "ratio"


def test_drain_shares_by_hand():
    roles = {"A": Role("A", "GA", "DA", "S", 1.0), "B": Role("B", "GB", "DB", "S", 1.0)}
    # DA S DB S DA with a dummy at each end on DA: four DA stripes for two A fingers, one DB for two B
    shares = drain_shares([list("ABBA")], roles, 1)
    assert (shares["A"], shares["B"]) == (2, 0.5)
    assert drain_shares([list("AABBBBAA")], roles, 2) == {"A": 0.5, "B": 0.5}


def test_an_odd_abba_takes_four_units_so_that_both_sides_have_equal_drains():
    pair = differential_pair("p", "nfet_g5v0d10v5", 4, 1, 1, 0.01, "abba")
    assert pair.sizing["units"] == 4
    assert pair.sizing["matched"]["rows"] == [[DUMMY] + list("AABB") + [DUMMY] + list("BBAA") + [DUMMY]]
    stripes = pair.sizing["rows"][0]["stripes"]
    assert stripes.count("DA") == stripes.count("DB") == 2


def test_an_abba_row_has_a_dummy_in_the_middle_so_that_every_source_is_shared_alike():
    # each side then has one finger a half whose source it shares with a dummy, as the row ends give A
    pair = differential_pair("p", "nfet_g5v0d10v5", 4, 1, 2, 0.01, "abba", dummies=2)
    row = pair.sizing["rows"][0]
    assert row["fingers"] == [DUMMY] * 2 + list("AABB") + [DUMMY] * 2 + list("BBAA") + [DUMMY] * 2
    assert row["stripes"] == ["S"] * 3 + ["DA", "S", "DB"] + ["S"] * 3 + ["DB", "S", "DA"] + ["S"] * 3


@pytest.mark.parametrize("fingers, units", [(1, 2), (3, 2), (3, 6)])
def test_an_odd_abba_with_its_units_given_is_refused(fingers, units):
    with pytest.raises(PrimitiveError) as error:
        differential_pair("p", "nfet_g5v0d10v5", 4, 1, fingers, 0.01, "abba", units=units)
    assert error.value.parameter == "fingers"
    differential_pair("p", "nfet_g5v0d10v5", 4, 1, fingers, 0.01, "abba", units=2 * units)


def test_rows_too_tall_for_mirrored_stacks_keep_their_tracks_on_one_side():
    # a 1:4 mirror of 2.76 mA: its 13.8 mA of source needs met2 tracks 17.4 um high, which on both sides of the
    # row would leave any finger out of the taps' reach, so the stripes keep to one side as a single device's do
    mirror = current_mirror("m", "nfet_g5v0d10v5", 2, 1, 1, "1:4", "interdigitated", 2.7583)
    row = mirror.sizing["rows"][0]
    assert row["one_sided"] and row["tracks"] == {"below": ["D1"], "above": ["S", "D2", "D1"]}
    small = current_mirror("m", "nfet_g5v0d10v5", 2, 1, 1, "1:4", "interdigitated", 0.005).sizing["rows"][0]
    assert not small["one_sided"] and small["tracks"]["below"][0] == small["tracks"]["above"][0] == "S"
