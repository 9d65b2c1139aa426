import re
import tomllib
from pathlib import Path

import pytest

from myskyclassdcells.mismatch import (MismatchError, device_areas, mirror_ratio, mirror_ratio_sigma_pct, pair_offset,
                                       read_sizing, spec_limit, threshold_sigma_mv)

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mismatch.sp"

# sigma over 300 samples at tt, from 'signoff sim signoff/primitives.toml mismatch --corner tt --samples 300' of
# 2026-12-22 (UTC) on the netlists of commit 60355ce extracted with wire resistance, the row's own sample count
SIGMA = {"mirror_ratio_n14": 1.41611, "mirror_ratio_p11": 1.388408, "mirror_ratio_n12": 1.282823,
         "mirror_ratio_out2": 3.02434, "mirror_ratio_out3": 2.848196, "mirror_ratio_out4": 2.337007,
         "pair_offset_opamp": 0.4352798, "pair_offset_abba": 1.887584, "pair_offset_crossquad": 1.917301,
         "pair_offset_nvt": 1.904652}

# gm/Id of each reference (1/V), mean of the 30 samples of the sign-off run of 2026-12-22 (UTC); the 300 samples
# above keep it within 0.1 %
GM_OVER_ID = {"mirror_n_1to4": 8.287, "mirror_p_1to1_cc": 8.688, "mirror_n_1to2_cc2": 9.456, "mirror_n_outputs": 11.09}

# row: cell and the output device of a mirror, none for a pair
ROWS = {"mirror_ratio_n14": ("mirror_n_1to4", "B"), "mirror_ratio_p11": ("mirror_p_1to1_cc", "B"),
        "mirror_ratio_n12": ("mirror_n_1to2_cc2", "B"), "mirror_ratio_out2": ("mirror_n_outputs", "B"),
        "mirror_ratio_out3": ("mirror_n_outputs", "C"), "mirror_ratio_out4": ("mirror_n_outputs", "D"),
        "pair_offset_opamp": ("pair_opamp", None), "pair_offset_abba": ("pair_n_abba", None),
        "pair_offset_crossquad": ("pair_n_crossquad", None), "pair_offset_nvt": ("pair_nvt", None)}
BUDGET_ROWS = {"pair_offset_opamp": 0.5}

# the deck's ideal sources and the cell that each one feeds
SOURCES = {"Iref14": "mirror_n_1to4", "Iref11": "mirror_p_1to1_cc", "Iref12": "mirror_n_1to2_cc2",
           "Irefout": "mirror_n_outputs", "Itopamp": "pair_opamp", "Itabba": "pair_n_abba",
           "Itquad": "pair_n_crossquad", "Itnvt": "pair_nvt"}


def sizing(cell):
    return read_sizing(ROOT / "build" / "sizing" / f"{cell}.json")


def hand(row):
    cell, output = ROWS[row]
    if output is None:
        return pair_offset(sizing(cell))
    return mirror_ratio(sizing(cell), GM_OVER_ID[cell], output)


def spec_rows():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    return {spec["name"]: spec for spec in config["spec"]}


# hand calculation
def test_pair_offset_by_hand():
    # pair_opamp: 4 fingers of 20 um x 10 um = 800 um2 a device, 8.2 x sqrt(1/800 + 1/800) = 8.2 x 0.05 = 0.41 mV
    record = sizing("pair_opamp")
    assert device_areas(record) == {"A": 800, "B": 800}
    assert pair_offset(record) == pytest.approx(0.41, rel=1e-9)


def test_mirror_ratio_by_hand():
    # mirror_n_1to4: 2 fingers of 4 um x 4 um = 32 um2 of reference and 8 fingers = 128 um2 of output,
    # 8.2 x sqrt(1/32 + 1/128) = 8.2 x 0.197642 = 1.620667 mV, at gm/Id = 8.3 1/V: 8.3 x 1.620667e-3 x 100 = 1.345154 %
    record = sizing("mirror_n_1to4")
    assert device_areas(record) == {"A": 32, "B": 128}
    assert mirror_ratio(record, 8.3) == pytest.approx(1.345154, rel=1e-6)


def test_coefficients_of_the_three_devices():
    # 12.0 x sqrt(2/100) = 1.697056 mV and 6.0 x sqrt(2/100) = 0.848528 mV
    assert threshold_sigma_mv("pfet_g5v0d10v5", 100, 100) == pytest.approx(1.697056, rel=1e-6)
    assert threshold_sigma_mv("nfet_05v0_nvt", 100, 100) == pytest.approx(0.848528, rel=1e-6)
    assert threshold_sigma_mv("nfet_g5v0d10v5", 100, 100) == pytest.approx(1.159655, rel=1e-6)


def test_limit_is_rounded_up_to_two_figures():
    assert spec_limit(1.0) == 1.3
    assert spec_limit(1.3455) == 1.8
    assert spec_limit(2.278) == 3.0
    assert spec_limit(0.41) == 0.54
    assert spec_limit(10.0) == 13


# refusals
def test_unknown_device_raises():
    with pytest.raises(MismatchError, match="nfet_g5v0d10v6"):
        threshold_sigma_mv("nfet_g5v0d10v6", 10, 10)
    with pytest.raises(MismatchError, match="sky130_fd_pr__pfet_g5v0d10v5"):
        mirror_ratio_sigma_pct("sky130_fd_pr__pfet_g5v0d10v5", 10, 10, 10)


def test_record_of_an_unknown_device_raises():
    record = sizing("pair_n_abba")
    record["device"] = "nfet_05v0_lvt"
    for row in record["rows"]:
        row["device"] = "nfet_05v0_lvt"
    with pytest.raises(MismatchError, match="nfet_05v0_lvt"):
        pair_offset(record)


def test_missing_sizing_record_raises(tmp_path):
    with pytest.raises(MismatchError, match="cannot read"):
        read_sizing(tmp_path / "mirror_n_1to4.json")


def test_unparsed_sizing_record_raises(tmp_path):
    path = tmp_path / "mirror_n_1to4.json"
    path.write_text('{"device": "nfet_g5v0d10v5", "rows": [')
    with pytest.raises(MismatchError, match="the sizing record .* is not valid JSON"):
        read_sizing(path)


@pytest.mark.parametrize("edit", [
    lambda record: record.pop("rows"),
    lambda record: record.pop("w_um"),
    lambda record: record.update(rows="dummy B A B dummy"),
    lambda record: record["rows"][0]["fingers"].remove("B"),
    lambda record: record.update(ratio=[1, 3]),
    lambda record: record["rows"][0].update(l_um=2.0),
], ids=["no rows", "no width", "rows a string", "finger missing", "ratio garbled", "row of another length"])
def test_garbled_sizing_record_raises(edit):
    record = sizing("mirror_n_1to4")
    edit(record)
    with pytest.raises(MismatchError):
        device_areas(record)


def test_gm_over_id_must_be_positive():
    with pytest.raises(MismatchError, match="gm/Id"):
        mirror_ratio(sizing("mirror_n_1to4"), 0)


# against the bench
@pytest.mark.parametrize("row", ROWS)
def test_sigma_of_300_samples_within_30_percent_of_the_hand_value(row):
    assert abs(SIGMA[row] / hand(row) - 1) <= 0.3


@pytest.mark.parametrize("row", ROWS)
def test_row_limits(row):
    spec = spec_rows()[row]
    assert (spec["samples"], spec["statistic"]) == (300, "sigma")
    if row in BUDGET_ROWS:
        assert spec["max"] == BUDGET_ROWS[row]
    else:
        assert spec["max"] == spec_limit(hand(row))
        assert "within 1.3 times the hand calculation" in spec["about"]


def test_deck_currents_are_the_design_currents():
    deck = DECK.read_text()
    for source, cell in SOURCES.items():
        design = sizing(cell)["design_current_ma"] * 1000
        value = re.search(rf"^{source} \S+ \S+ (\S+)u$", deck, re.M)
        assert value, source
        assert float(value.group(1)) == pytest.approx(design)
        sweep = re.search(rf"^dc {source} (\S+)u (\S+)u", deck, re.M)
        if cell.startswith("mirror"):
            assert sweep, source
            assert [float(sweep.group(1)), float(sweep.group(2))] == pytest.approx([0.995 * design, 1.005 * design])
