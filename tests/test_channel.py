import re
import subprocess
from pathlib import Path

import pytest

from myskyclassdcells import channel_table
from myskyclassdcells.channel_table import table_rows
from myskyclassdcells.primitives import channel_limit
from myskyclassdcells.primitives.base import PrimitiveError
from myskyclassdcells.primitives.bridge_switch import bridge_switch
from myskyclassdcells.primitives.channel_limit import ChannelError, channel_limit_ma, check_channel, load_table
from myskyclassdcells.primitives.current_mirror import current_mirror
from myskyclassdcells.primitives.device import device
from myskyclassdcells.primitives.differential_pair import differential_pair
from myskyclassdcells.primitives.switch_in_ring import switch_in_ring

CASES = Path(__file__).parent / "cases" / "channel"
NFET = "nfet_g5v0d10v5"


def refused(build, *args, **kwargs):
    with pytest.raises(PrimitiveError) as error:
        build(*args, **kwargs)
    assert error.value.parameter == "current_ma"
    return str(error.value)


# the draw that found the fault: 221.5 mA / (0.88 um x 0.6576 mA/um of the committed table) = 382.8 fingers
def test_the_random_draw_is_refused():
    message = refused(bridge_switch, "sw", "pfet_g5v0d10v5", 0.88, 0.5, 3, 221.5)
    assert message.startswith("current_ma: ") and "fingers = 383 is" in message
    refused(bridge_switch, "sw", "pfet_g5v0d10v5", 0.88, 0.5, 382, 221.5)
    assert len(bridge_switch("sw", "pfet_g5v0d10v5", 0.88, 0.5, 383, 221.5).devices) == 383


# mA/um of the committed table: nfet 0.9524 and pfet 0.6576 at L = 0.5 um, nfet 0.6896 at 1 um, nvt 0.9253 at
# 0.9 um
@pytest.mark.parametrize("build, args, inside, outside, least", [
    (bridge_switch, ("sw", NFET, 10, 0.5, 4), 38.0959, 38.097, "fingers = 5"),
    (switch_in_ring, ("sw", NFET, 10, 0.5, 4), 38.0959, 38.097, "fingers = 5"),
    (device, ("d", NFET, 2, 1, 4), 5.5167, 5.5169, "fingers = 5"),
    (device, ("d", "pfet_g5v0d10v5", 2, 0.5, 2), 2.6303, 2.6305, "fingers = 3"),
    (device, ("d", "nfet_05v0_nvt", 2, 0.9, 2), 3.7011, 3.7013, "fingers = 3"),
])
def test_single_devices_just_inside_and_outside(build, args, inside, outside, least):
    build(*args, inside)
    message = refused(build, *args, outside)
    assert f"at least {least} is needed" in message
    count = int(least.split(" = ")[1])
    build(*args[:-1], count, outside)


# 1:4 of single-finger units is placed in unit pairs, so A has 2 fingers for the reference and B 8 for four times
# it: at L = 1 um a finger of 2 um carries 1.3792 mA, at L = 20 um 2 x 0.06062 = 0.12124 mA; the large current
# keeps its tracks on one side of the row
@pytest.mark.parametrize("length, inside, outside", [(1, 2.7583, 2.7585), (20, 0.2424, 0.2426)])
def test_mirror_just_inside_and_outside(length, inside, outside):
    arguments = ("m", NFET, 2, length, 1, "1:4", "interdigitated")
    assert current_mirror(*arguments, inside).sizing["units"] == 2
    message = refused(current_mirror, *arguments, outside)
    assert "at least fingers = 2 at units = 2 is needed" in message
    current_mirror("m", NFET, 2, length, 2, "1:4", "interdigitated", outside, units=2)


# A has 4 units of 2 fingers, 11.03 mA at L = 1 um and 0.970 mA at L = 20 um; the currents need 3 fingers a unit,
# but then the lone unit of B between the A units is an odd run, so 4 are given
@pytest.mark.parametrize("length, current", [(1, 12), (20, 1.2)])
def test_mirror_count_skips_what_the_pattern_cannot_realise(length, current):
    arguments = ("m", NFET, 2, length, 2, "4:1", "interdigitated", current)
    message = refused(current_mirror, *arguments, units=1)
    assert "at least fingers = 4 at units = 1 is needed" in message
    with pytest.raises(PrimitiveError, match="even number of fingers"):
        current_mirror("m", NFET, 2, length, 3, "4:1", "interdigitated", current, units=1)
    current_mirror("m", NFET, 2, length, 4, "4:1", "interdigitated", current, units=1)


def test_pair_sides_just_inside_and_outside():
    # 2 units of 2 fingers of 2 um by 20 um a side carry 4 x 0.12124 = 0.48496 mA; 3 fingers a unit would end
    # the ABBA row on A's drain, so 4 are given
    arguments = ("p", NFET, 2, 20, 2)
    differential_pair(*arguments, 0.4849, "abba", units=2)
    message = refused(differential_pair, *arguments, 0.4851, "abba", units=2)
    assert "at least fingers = 4 is needed" in message
    differential_pair("p", NFET, 2, 20, 4, 0.4851, "abba", units=2)
    # without units one finger a unit takes 4 units, the same width
    assert differential_pair("p", NFET, 2, 20, 1, 0.4849, "abba").sizing["units"] == 4
    refused(differential_pair, "p", NFET, 2, 20, 1, 0.4851, "abba")


def test_pair_tail_just_inside_and_outside():
    # sides of 2 x 2 fingers carry 5.5168 mA, a tail of 2 fingers of 2 um by 4 um at 0.2597 mA/um 1.0388 mA
    tail = {"tail_fingers": 2, "tail_w": 2, "tail_l": 4}
    differential_pair("p", NFET, 2, 1, 2, 1.0387, "abba", **tail)
    message = refused(differential_pair, "p", NFET, 2, 1, 2, 1.0389, "abba", **tail)
    assert "at least tail_fingers = 3 is needed" in message
    differential_pair("p", NFET, 2, 1, 2, 1.0389, "abba", **dict(tail, tail_fingers=3))


def test_pair_names_the_sides_when_the_tail_is_wide_enough():
    message = refused(differential_pair, "p", NFET, 2, 20, 2, 0.4851, "abba", units=2, tail_fingers=20, tail_w=2,
                      tail_l=4)
    assert "at least fingers = 4 is needed" in message


def test_least_count_at_an_exact_multiple():
    table = load_table(CASES / "table.toml")
    # one finger of 2 um at L = 1 um carries 1.0 mA
    assert check_channel(NFET, 2000, 1000, 3, 3.0, table=table) == pytest.approx(3.0)
    with pytest.raises(PrimitiveError, match="at least fingers = 5 is needed"):
        check_channel(NFET, 2000, 1000, 3, 5.0, table=table)
    with pytest.raises(PrimitiveError, match="at least fingers = 6 is needed"):
        check_channel(NFET, 2000, 1000, 3, 5.001, table=table)
    with pytest.raises(PrimitiveError, match="at least tail_fingers = 3 is needed"):
        check_channel(NFET, 2000, 1000, 1, 5.0, per_step=2, parameter="tail_fingers", table=table)


def test_lookup_takes_the_greatest_tabulated_length_not_above():
    table = load_table(CASES / "table.toml")
    for length, per_um in ((500, 1.0), (750, 1.0), (995, 1.0), (1000, 0.5), (19995, 0.5), (20000, 0.1)):
        assert channel_limit_ma(NFET, 1000, length, table) == pytest.approx(per_um)
    assert channel_limit_ma("nfet_05v0_nvt", 3000, 1500, table) == pytest.approx(2.4)
    assert channel_limit_ma(NFET, 1000, 750) == pytest.approx(0.7997)


def test_lookup_outside_the_table_fails():
    table = load_table(CASES / "table.toml")
    with pytest.raises(ChannelError, match="below the table's least L"):
        channel_limit_ma(NFET, 1000, 495, table)
    with pytest.raises(ChannelError, match="below the table's least L"):
        channel_limit_ma("nfet_05v0_nvt", 1000, 895, table)
    with pytest.raises(ChannelError, match="has no nfet_01v8"):
        channel_limit_ma("nfet_01v8", 1000, 1000, table)


@pytest.mark.parametrize("name, message", [
    ("missing.toml", "cannot read"),
    ("garbled.toml", "not valid TOML"),
    ("incomplete.toml", "no l_um and ma_per_um for nfet_05v0_nvt"),
    ("unequal.toml", "garbles the table of nfet_g5v0d10v5"),
    ("short_range.toml", "spans L = 0.6 to 20 um"),
    ("rising.toml", "rises with L"),
])
def test_bad_data_files_fail(name, message):
    with pytest.raises(ChannelError, match=message):
        load_table(CASES / name)


def test_committed_table_loads_and_says_how_it_was_made():
    lines = channel_limit.DEFAULT_FILE.read_text().splitlines()
    assert lines[0].startswith(f"# Generated by {channel_table.COMMAND}")
    assert set(load_table()) == set(channel_limit.DEVICES)


def currents_of(values):
    """Currents keyed (W, L, T) from per-um values keyed (W, L, T)."""
    return {key: per_um * key[0] for key, per_um in values.items()}


@pytest.mark.parametrize("narrow, wide, width", [(1.0, 0.9, 0.42), (0.9, 1.0, 5)])
def test_largest_over_width_in_both_orders(narrow, wide, width):
    values = {(0.42, 0.5, -40.0): narrow, (5, 0.5, -40.0): wide, (0.42, 20, -40.0): 0.1, (5, 20, -40.0): 0.1}
    rows = table_rows(NFET, currents_of(values), [0.5, 20], [0.5, 20])
    assert rows[0]["ma_per_um"] == pytest.approx(1.0) and rows[0]["width_um"] == width


@pytest.mark.parametrize("cold, hot, temperature", [(1.0, 0.9, -40.0), (0.9, 1.0, 125.0)])
def test_largest_over_temperature_in_both_orders(cold, hot, temperature):
    values = {(1, 0.5, -40.0): cold, (1, 0.5, 125.0): hot, (1, 20, -40.0): 0.1, (1, 20, 125.0): 0.1}
    rows = table_rows(NFET, currents_of(values), [0.5, 20], [0.5, 20])
    assert rows[0]["ma_per_um"] == pytest.approx(1.0) and rows[0]["temperature_c"] == temperature


def test_a_known_rise_is_bounded_and_another_stops_the_generator():
    values = {(1, 0.5, -40.0): 0.5, (1, 0.79, -40.0): 0.6, (1, 0.8, -40.0): 0.4, (1, 20, -40.0): 0.1}
    rows = table_rows("pfet_g5v0d10v5", currents_of(values), [0.5, 0.8, 20], [0.5, 0.79, 0.8, 20])
    assert [row["ma_per_um"] for row in rows] == pytest.approx([0.6, 0.4, 0.1])
    assert rows[0]["largest_at_l_um"] == 0.79
    with pytest.raises(ChannelError, match="not less than"):
        table_rows(NFET, currents_of(values), [0.5, 0.8, 20], [0.5, 0.79, 0.8, 20])
    flat = {**values, (1, 20, -40.0): 0.4}
    with pytest.raises(ChannelError, match="at L = 20 um, not less than"):
        table_rows("pfet_g5v0d10v5", currents_of(flat), [0.5, 0.8, 20], [0.5, 0.79, 0.8, 20])


def test_lengths_are_sampled_short_of_each_tabulated_length():
    samples = channel_table.sample_lengths([0.5, 0.6, 0.8])
    assert samples[0] == 0.5 and samples[-1] == 0.8 and 0.59 in samples and 0.79 in samples and 0.6 in samples
    assert len(samples) == 9


PRINTOUT = "temperature_c = 27\ni(vd_0_0) = -1.0e-03\ni(vd_0_1) = -5.0e-04\n"


def test_printout_is_read():
    currents = channel_table.read_currents(PRINTOUT, NFET, [1], [0.5, 1], [27])
    assert currents == {(1, 0.5, 27.0): pytest.approx(1.0), (1, 1, 27.0): pytest.approx(0.5)}


@pytest.mark.parametrize("text, message", [
    (PRINTOUT.replace("-5.0e-04", "-5.0e-0x4"), "unreadable"),
    (PRINTOUT.replace("-5.0e-04", "5.0e-04"), "the wrong way"),
    (PRINTOUT.replace("i(vd_0_1) = -5.0e-04\n", ""), "printed no current"),
    (PRINTOUT + "i(vd_0_1) = -5.0e-04\n", "printed twice"),
    (PRINTOUT.replace("temperature_c = 27\n", ""), "before its temperature"),
    (PRINTOUT + "i(vd_0_2) = -5.0e-04\n", "does not hold"),
])
def test_garbled_printout_fails(text, message):
    with pytest.raises(ChannelError, match=message):
        channel_table.read_currents(text, NFET, [1], [0.5, 1], [27])


def test_a_failed_simulation_stops_the_generator(tmp_path):
    bad = channel_table.deck(NFET, [1], [0.5], [27], library=tmp_path / "missing.lib.spice")
    with pytest.raises(ChannelError, match="ngspice failed"):
        channel_table.run_deck(bad, tmp_path, "bad")


def test_no_ngspice_stops_the_generator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    output = tmp_path / "table.toml"
    assert channel_table.main(["--write", "--run", str(tmp_path / "run"), "--output", str(output)]) == 1
    assert not output.exists()
    with pytest.raises(ChannelError, match="cannot run ngspice"):
        channel_table.run_deck("* empty\n.end\n", tmp_path, "empty")


def simulate(tmp_path, device, instances, temperature, sign=1):
    """Total drain current in mA of instances (W, L) in parallel, from a deck of the test's own."""
    lines = [f"* {device} at full drive, ff, {temperature} C",
             f".lib {channel_table.model_library()} ff",
             f".temp {temperature}",
             f"Vg g 0 {sign * 5.5}",
             f"Vd d 0 {sign * 5.5}"]
    lines += [f"X{k} d g 0 0 sky130_fd_pr__{device} w={w} l={l}" for k, (w, l) in enumerate(instances)]
    lines += [".control", "op", f"let id_ma = {-sign} * i(Vd) * 1000", 'echo "id_ma = $&id_ma"', ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (tmp_path / "bench.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"^id_ma = (\S+)$", result.stdout, re.M)
    assert result.returncode == 0 and found, result.stdout[-2000:] + result.stderr[-2000:]
    return float(found.group(1))


def test_second_simulation_between_tabulated_lengths(tmp_path):
    simulated = simulate(tmp_path, NFET, [(2, 0.75)] * 4, 27)
    bound = 4 * channel_limit_ma(NFET, 2000, 750)
    assert simulated <= bound <= 1.5 * simulated


# two points of a survey of the pfet model on a denser grid of widths than the generator's
@pytest.mark.xfail(strict=True, reason="listed miss: the kit's pfet_g5v0d10v5 conducts 6.8 mA/um at W = 3.05 um, "
                                       "L = 0.5 um and 0.276 mA/um at W = 2.74 um, L = 2 um (-40 C, ff), above "
                                       "the table's 0.6576 and 0.1733 mA/um")
def test_pfet_model_peaks_between_the_generator_widths(tmp_path):
    over = {}
    for width, length in ((3.05, 0.5), (2.74, 2)):
        simulated = simulate(tmp_path, "pfet_g5v0d10v5", [(width, length)], -40, sign=-1)
        bound = channel_limit_ma("pfet_g5v0d10v5", round(width * 1000), round(length * 1000))
        over[(width, length)] = simulated / bound
    assert max(over.values()) <= 1, over


def test_a_broken_table_stops_the_gallery_with_its_message(tmp_path, monkeypatch, capsys):
    from myskyclassdcells import gallery

    def broken():
        raise ChannelError("the channel current file is not valid TOML")

    monkeypatch.setattr(channel_limit, "default_table", broken)
    case = CASES / "gallery.toml"
    assert gallery.main([str(case), "--build", str(tmp_path / "build")]) == 1
    assert "not valid TOML" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()
