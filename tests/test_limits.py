import math
from pathlib import Path

import pytest

from myskyclassdcells.limits import (DEFAULT_FILE, LimitsError, cuts_needed, derating_factor, load_limits,
                                     read_lef_limits, stack_width_um)
from myskyclassdcells.primitives.bridge_switch import bridge_switch
from myskyclassdcells.tech import pdk_root

CASES = Path(__file__).parent / "cases" / "limits"
LEF = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# hand values: the LEF's limits at 90 C and the Magic extraction sheet resistances
LEF_MET1, LEF_MET3, LEF_MCON, LEF_VIA1, LEF_VIA2 = 2.8, 6.8, 0.36, 0.29, 0.48
SHEET = {"li1": 12.8, "met1": 0.125, "met3": 0.047}


def hand_derating():
    kelvin_90, kelvin_125 = 363.15, 398.15
    return math.exp(0.9 / (2 * 8.617e-5) * (1 / kelvin_125 - 1 / kelvin_90))


def test_derating_by_hand():
    assert hand_derating() == pytest.approx(0.2825, abs=2e-4)
    assert load_limits().derating == pytest.approx(hand_derating(), rel=1e-3)
    assert derating_factor(0.9, 2, 90, 90) == pytest.approx(1.0)
    assert derating_factor(0.9, 2, 90, 125) < derating_factor(0.7, 2, 90, 125)


def test_lef_values_read():
    values = read_lef_limits(LEF)
    assert values["met1"] == LEF_MET1 and values["met3"] == LEF_MET3
    assert values["mcon"] == LEF_MCON and values["via"] == LEF_VIA1 and values["via2"] == LEF_VIA2


def test_driver_stripe_by_hand():
    # 200 mA over 48 fingers, 8.333 mA in each shared stripe of li1 (0.17 um), met1, met2, met3 and met4
    derate = hand_derating()
    current = 2 * 200 / 48
    g_li, g_m1, g_m3 = (1 / SHEET[layer] for layer in ("li1", "met1", "met3"))
    # over the diffusion met3 is the layer nearest its limit: g3 I / sum(g w) <= J3
    stacked = (g_m3 * current / (LEF_MET3 * derate) - g_li * 0.17) / (2 * g_m1 + 2 * g_m3)
    assert stacked == pytest.approx(1.576, abs=0.002)
    # beyond it the met3 and met4 run to the bus carries the whole stripe current, which needs more
    run = current / (2 * LEF_MET3 * derate)
    assert run == pytest.approx(2.169, abs=0.002)

    sizing = bridge_switch("sw", "nfet_g5v0d10v5", 50, 0.5, 48, 200).sizing["fingers"]
    assert sizing["stripe_current_ma"] == pytest.approx(current)
    assert run * 1000 <= sizing["strap_width_nm"] < run * 1000 + 10
    assert sizing["columns"]["via1"]["needed"] == math.ceil(current / (LEF_VIA1 * derate)) == 102
    assert sizing["columns"]["mcon"]["needed"] == math.ceil(current / (LEF_MCON * derate)) == 82
    assert sizing["columns"]["licon"]["needed"] == 82
    # licon fills the 2.07 um stripe less 0.055 um to each gate, at 0.34 um a column: 6 columns, 0.17 um each
    assert sizing["sd_width_nm"] == 2070
    assert sizing["columns"]["licon"]["columns"] == (2070 - 2 * 55 + 170) // 340 == 6
    # mcon fills the same room under the strap less 0.06 um of met1 each side, at 0.36 um a column
    assert sizing["columns"]["mcon"]["columns"] == (min(2070 - 2 * 55, 2170 - 2 * 60) + 190) // 360 == 5


def test_driver_bus_by_hand():
    derate = hand_derating()
    bus = bridge_switch("sw", "nfet_g5v0d10v5", 50, 0.5, 48, 200).sizing["bus"]
    assert bus["height_nm"] / 1000 == pytest.approx(200 / (2 * LEF_MET3 * derate), abs=0.01)
    # the hand value of Boltzmann's constant has four digits, so allow one cut
    assert abs(bus["via3"]["needed"] - 200 / (LEF_VIA2 * derate)) <= 1
    assert bus["via3"]["drawn"] >= bus["via3"]["needed"]


def test_strap_just_past_limit():
    limits = load_limits()
    layers = ["met1", "met2"]
    width = stack_width_um(limits, 1.0, layers)
    per_layer = 1.0 / 2 / width
    assert per_layer == pytest.approx(limits.wire("met1"))
    assert 1.0 / 2 / (width - 0.005) > limits.wire("met1")


def test_cut_count_rounds_up():
    limits = load_limits()
    assert cuts_needed(limits, "via1", limits.cut("via1") * 3) == 3
    assert cuts_needed(limits, "via1", limits.cut("via1") * 3.01) == 4


def test_missing_limits_file(tmp_path):
    with pytest.raises(LimitsError, match="cannot read"):
        load_limits(tmp_path / "missing.toml")


def test_garbled_limits_file():
    with pytest.raises(LimitsError, match="not valid TOML"):
        load_limits(CASES / "garbled.toml")


def test_limits_file_lacking_a_table(tmp_path):
    lacking = tmp_path / "lacking.toml"
    lacking.write_text(DEFAULT_FILE.read_text().replace("[derating]", "[derate]"))
    with pytest.raises(LimitsError, match="lacks"):
        load_limits(lacking)


def test_layer_without_limit():
    limits = load_limits(CASES / "without_li1.toml")
    with pytest.raises(LimitsError, match="li1"):
        limits.wire("li1")
    with pytest.raises(LimitsError, match="li1"):
        bridge_switch("sw", "nfet_g5v0d10v5", 10, 0.5, 4, 4, limits=limits)


def test_stated_limit_without_reason(tmp_path):
    silent = tmp_path / "silent.toml"
    silent.write_text(DEFAULT_FILE.read_text().replace('reason = """licon', 'why = """licon'))
    with pytest.raises(LimitsError, match="licon"):
        load_limits(silent)


def test_missing_and_garbled_lef(tmp_path):
    with pytest.raises(LimitsError, match="cannot read the technology LEF"):
        load_limits(lef=str(tmp_path / "missing.tlef"))
    with pytest.raises(LimitsError, match="no DCCURRENTDENSITY"):
        load_limits(lef=str(CASES / "lef_without_limits.lef"))


def test_lef_lacking_one_layer(tmp_path):
    partial = tmp_path / "partial.tlef"
    partial.write_text(LEF.read_text().replace("DCCURRENTDENSITY AVERAGE 0.48 ; # mA per via Iavg_max at Tj = 90oC\nEND via2",
                                               "END via2"))
    assert "via2" not in read_lef_limits(partial)
    with pytest.raises(LimitsError, match="via2"):
        load_limits(lef=str(partial))
