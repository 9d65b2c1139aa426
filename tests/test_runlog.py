import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import runlog
from runlog import BenchError


# numbers
@pytest.mark.parametrize("text, value", [("1.5e+03", 1500.0), ("-2.7", -2.7), ("4.2k", 4200.0)])
def test_number_of_a_run_log(text, value):
    assert runlog.number(text, 3, f"x = {text}") == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.0x", "nan", "inf", "1,5", "", "1e999"])
def test_garbled_number_fails_naming_its_line(text):
    with pytest.raises(BenchError, match="line 3"):
        runlog.number(text, 3, f"x = {text}")


# supply and run folder
def test_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.6")
    assert runlog.supply() == 3.6


@pytest.mark.parametrize("value", [None, "3,6", "high"])
def test_missing_or_garbled_supply_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(BenchError, match="SIGNOFF_VDD"):
        runlog.supply()


def test_log_path(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert runlog.log_path(["x.py"]) == tmp_path / "run.log"
    assert runlog.log_path(["x.py"], "sweep.txt") == tmp_path / "sweep.txt"
    assert runlog.log_path(["x.py", "other.log"]) == Path("other.log")
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(BenchError, match="SIGNOFF_DIR"):
        runlog.log_path(["x.py"])


# wrdata columns
def test_columns_by_name():
    columns = runlog.read_columns("time v(a)\n0 1.5\n1e-9 2.5\n", ["time", "v(a)"], "file")
    assert columns == {"time": [0.0, 1e-9], "v(a)": [1.5, 2.5]}
    assert runlog.read_columns("0 1\n1 2\n", ["time", "value"], "file", header=False)["value"] == [1.0, 2.0]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(b)\n0 1\n", "header"),
    ("time v(a)\n0 1\n1 2 3\n", "line 3 holds 3 values"),
    ("time v(a)\n0 1\n1 2x\n", "line 3 does not parse"),
])
def test_garbled_columns_fail(text, message):
    with pytest.raises(BenchError, match=message):
        runlog.read_columns(text, ["time", "v(a)"], "file")


# probe
@pytest.mark.parametrize("error, passes", [(0.99e-5, True), (1.01e-5, False), (-0.99e-5, True), (-1.01e-5, False)])
def test_probe_just_inside_and_past_its_tolerance(error, passes):
    probes = {-40: 933.0, 27: 1000.0, 125: 1098.0 * (1 + error)}
    if passes:
        runlog.check_probe(probes)
    else:
        with pytest.raises(BenchError, match="did not run at that temperature"):
            runlog.check_probe(probes)


# main
def test_main_prints_every_figure(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("a = 1\n")
    assert runlog.main("bench", ["bench.py", str(log)], lambda text: {"first": 1.23456789, "second": 2.0}) == 0
    assert capsys.readouterr().out == "first = 1.23457\nsecond = 2\n"


def test_main_prints_a_figure_without_a_finite_value_as_no_value(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("")
    assert runlog.main("bench", ["bench.py", str(log)], lambda text: {"settle_us": math.inf}, no_value="never") == 0
    printed = capsys.readouterr()
    assert printed.out == "settle_us = 1e+06\n" and "settle_us has no finite value (never)" in printed.err


def test_main_fails_on_a_missing_or_refused_log(tmp_path, capsys):
    assert runlog.main("bench", ["bench.py", str(tmp_path / "absent.log")], lambda text: {}) == 1

    def refuse(text):
        raise BenchError("no segment")
    (tmp_path / "run.log").write_text("")
    assert runlog.main("bench", ["bench.py", str(tmp_path / "run.log")], refuse) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "bench: no segment" in printed.err
