import json
import math
import tomllib
from pathlib import Path

import pytest

from myskyclassdcells.checks.switch_ron import ladder, read_resistances, switch_wiring
from myskyclassdcells.limits import LimitsError

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"

# the switches alone, from 'signoff sim signoff/primitives.toml switch_ron --schematic' of 2026-12-21
DEVICES = {"bsw_n_driver": {"tt": 0.8657, "slow_cold": 0.87544, "fast_hot": 0.91656},
           "bsw_p_driver": {"tt": 0.87523, "slow_cold": 0.99468, "fast_hot": 0.79913}}
ROWS = {"bsw_n_driver": "switch_ron_n", "bsw_p_driver": "switch_ron_p"}

# the metal share of the wiring in Magic's rc extraction of the sign-off run of 2026-12-21, at every corner
MAGIC_METAL = {"bsw_n_driver": 0.0145, "bsw_p_driver": 0.0189}
METAL = ("straps over the diffusion", "runs to the buses", "buses")


def sizing(cell):
    return json.loads((ROOT / "build" / "sizing" / f"{cell}.json").read_text())


def limit(row):
    config = tomllib.loads((SIGNOFF / "primitives.toml").read_text())
    return next(spec["max"] for spec in config["spec"] if spec["name"] == row)


def corner_styles():
    corners = tomllib.loads((SIGNOFF / "primitives.limits.toml").read_text())["corner"]
    return {corner["name"]: corner.get("res", "nominal") for corner in corners}


# stand-in for the switch_ron rows, whose rc extraction by Magic rises when licon cuts are added
CASES = [(cell, corner) for cell in DEVICES for corner in ("tt", "slow_cold", "fast_hot")]
MISSES = {("bsw_p_driver", "slow_cold"): "listed miss: 0.995 ohm of devices and 0.125 ohm of wiring at high "
                                          "resistance (840 ohm a licon cut) exceed 1.1 ohm"}


@pytest.mark.parametrize("cell, corner", [
    pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason=MISSES[case])) if case in MISSES else case
    for case in CASES])
def test_on_resistance_with_own_wiring_estimate(cell, corner):
    contacts, sheets = read_resistances(corner_styles()[corner])
    wiring = switch_wiring(sizing(cell), contacts, sheets)["total"]
    assert DEVICES[cell][corner] + wiring <= limit(ROWS[cell])


def test_corners_take_their_resistance_style():
    assert corner_styles() == {"tt": "nominal", "slow_cold": "high", "fast_hot": "low"}


def test_ladder_by_hand():
    assert ladder(1, 6.0, 1.0) == 6.0
    assert ladder(0.5, 6.0, 1.0) == 12.0
    assert ladder(2, 6.0, 1.0) == pytest.approx(1 / (1 / 6 + 1 / 7))
    assert ladder(1.5, 6.0, 1.0) == pytest.approx(1 / (1 / 6 + 1 / 13))


def test_contacts_of_a_small_switch_by_hand():
    # bsw_n_small: 4 fingers of 10 um, one licon column of 29 cuts a stripe, 0.43 um stripes, 185 ohm a cut
    # and 114 ohm a square; an end finger side has the whole column, an inner one half of it
    shunt = 185 / 29
    gap = 114 * (0.43 - 0.17) / 2 / 10
    inner, end = 2 * shunt + gap, shunt + gap
    hand = 1 / (2 / (end + inner) + 2 / (2 * inner))
    contacts, sheets = read_resistances("nominal")
    parts = switch_wiring(sizing("bsw_n_small"), contacts, sheets)
    assert parts["contacts and diffusion"] == pytest.approx(hand, rel=1e-6)
    assert hand == pytest.approx(6.22, abs=0.01)


@pytest.mark.parametrize("cell", DEVICES)
def test_metal_share_against_magic(cell):
    contacts, sheets = read_resistances("nominal")
    parts = switch_wiring(sizing(cell), contacts, sheets)
    ratio = sum(parts[name] for name in METAL) / MAGIC_METAL[cell]
    assert 0.5 < ratio < 2


def test_missing_or_garbled_technology_file(tmp_path):
    with pytest.raises(LimitsError):
        read_resistances("nominal", tmp_path / "none.tech")
    garbled = tmp_path / "garbled.tech"
    garbled.write_text("variants (),(orig),(si)\n resist (allm1)/metal1 125\n")
    with pytest.raises(LimitsError, match="no nominal resistance"):
        read_resistances("nominal", garbled)
    with pytest.raises(LimitsError, match="unknown resistance style"):
        read_resistances("typical")


def test_high_corner_is_not_below_nominal():
    nominal, high, low = (read_resistances(style) for style in ("nominal", "high", "low"))
    for key in nominal[0]:
        assert low[0][key] <= nominal[0][key] <= high[0][key]
    assert math.isclose(nominal[1]["met1"], 0.125)
