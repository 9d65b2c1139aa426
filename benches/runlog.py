import math
import os
import sys
from pathlib import Path

# benches run as scripts from the repository root, which is then not on the path that the library is found on
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from myskyclassdcells.spicetext import SpiceTextError, spice_number

# printed in place of a figure with no finite value, so that its row fails rather than the whole bench
NO_VALUE = 1e6
# Rprobe of the temperature benches, 1 kohm at the simulator's tnom of 27 C
REFERENCE_C = 27
PROBE_OHM = 1000.0
PROBE_TC1 = 1e-3
PROBE_TOLERANCE = 1e-5


class BenchError(Exception):
    pass


def number(text, line_number, line):
    try:
        value = spice_number(text, f"line {line_number}")
    except SpiceTextError:
        raise BenchError(f"line {line_number} does not parse: {line!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"line {line_number} is not a finite number: {line!r}")
    return value


def supply():
    try:
        text = os.environ["SIGNOFF_VDD"]
    except KeyError:
        raise BenchError("SIGNOFF_VDD is not set") from None
    try:
        return spice_number(text, "SIGNOFF_VDD")
    except SpiceTextError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {text!r}") from None


def log_path(argv, name="run.log"):
    """The file named on the command line, or the run's own file in SIGNOFF_DIR."""
    if len(argv) > 1:
        return Path(argv[1])
    try:
        return Path(os.environ["SIGNOFF_DIR"]) / name
    except KeyError:
        raise BenchError("SIGNOFF_DIR is not set") from None


def read_columns(text, names, what, header=True):
    """Columns of an ngspice wrdata file by name, each a list of floats, its first line naming them where
    header is true."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"the {what} is empty")
    if header and lines[0] != names:
        raise BenchError(f"the {what}'s header is {' '.join(lines[0])!r}, expected {' '.join(names)!r}")
    columns = {name: [] for name in names}
    first = 2 if header else 1
    for line_number, words in enumerate(lines[first - 1:], first):
        if len(words) != len(names):
            raise BenchError(f"line {line_number} holds {len(words)} values, expected {len(names)}")
        for name, word in zip(names, words):
            columns[name].append(number(word, line_number, " ".join(words)))
    return columns


def check_probe(probes):
    """Raise where the probe's resistance does not follow the temperature that its line states."""
    for celsius, ohm in probes.items():
        expected = PROBE_OHM * (1 + PROBE_TC1 * (celsius - REFERENCE_C))
        if abs(ohm / expected - 1) > PROBE_TOLERANCE:
            raise BenchError(f"the probe reads {ohm:g} ohm at {celsius:g} C, not {expected:g} ohm, so the "
                             f"operating point did not run at that temperature")


def main(prog, argv, figures, name="run.log", no_value=None):
    """Print the figures that figures() makes of the run's file as name = value. Where no_value is given, a
    figure with no finite value prints NO_VALUE and no_value goes to stderr."""
    try:
        values = figures(log_path(argv, name).read_text())
    except (OSError, BenchError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    for figure, value in values.items():
        if no_value is not None and math.isinf(value):
            print(f"{prog}: {figure} has no finite value ({no_value})", file=sys.stderr)
            value = NO_VALUE
        print(f"{figure} = {value:.6g}")
    return 0
