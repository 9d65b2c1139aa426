import math
import os
import re
import sys
from pathlib import Path

BITS = 5
CODES = 2 ** BITS
MID_CODE = 16
# the segment counts of res_ladder_bin5 and res_r1_comp, by the name that benches/ladder.sp prints
SEGMENTS = {"bin": BITS, "r1": CODES}
LINE = re.compile(r"^(\w+) segment (\S+) (\S+)$")
START = re.compile(r"^\w+ segment\b")


class BenchError(Exception):
    pass


def read_segments(text, counts=SEGMENTS):
    """Segment resistances in ohm by string name, from the 'NAME segment INDEX OHM' lines of a run log."""
    found = {name: {} for name in counts}
    for number, line in enumerate(text.splitlines(), 1):
        if not START.match(line.strip()):
            continue
        match = LINE.match(line.strip())
        if not match or match.group(1) not in counts:
            raise BenchError(f"line {number} is not a segment line: {line!r}")
        name, index, value = match.groups()
        try:
            index, ohm = int(index), float(value)
        except ValueError:
            raise BenchError(f"line {number} does not parse: {line!r}") from None
        if not math.isfinite(ohm):
            raise BenchError(f"line {number} is not a finite number: {line!r}")
        if not 0 <= index < counts[name]:
            raise BenchError(f"line {number} is out of range: {line!r}")
        if index in found[name]:
            raise BenchError(f"line {number} repeats {name} segment {index}")
        found[name][index] = ohm
    for name, count in counts.items():
        missing = [index for index in range(count) if index not in found[name]]
        if missing:
            raise BenchError(f"{name}: no segment {', '.join(map(str, missing))} in the log")
    return {name: [found[name][index] for index in range(count)] for name, count in counts.items()}


def binary_codes(segments):
    """Resistance at every code of a binary ladder, segment i being bit i."""
    return [sum(ohm for bit, ohm in enumerate(segments) if code >> bit & 1) for code in range(2 ** len(segments))]


def tap_codes(segments):
    """Resistance at every code of a tapped string, code k ending at the end of segment k."""
    codes, total = [], 0.0
    for ohm in segments:
        total += ohm
        codes.append(total)
    return codes


def steps(codes):
    """Least step and largest step error, both over the mean step (the end-point LSB)."""
    if len(codes) < 2:
        raise BenchError("a ladder needs two codes")
    lsb = (codes[-1] - codes[0]) / (len(codes) - 1)
    if not lsb > 0:
        raise BenchError(f"the ladder falls from its first code to its last ({codes[0]} to {codes[-1]} ohm)")
    differences = [high - low for low, high in zip(codes, codes[1:])]
    return min(differences) / lsb, max(abs(step - lsb) for step in differences) / lsb


def figures(segments):
    binary = binary_codes(segments["bin"])
    r1 = tap_codes(segments["r1"])
    if len(binary) != CODES or len(r1) != CODES:
        raise BenchError(f"expected {CODES} codes of each ladder")
    bin_least, bin_dnl = steps(binary)
    r1_least, r1_dnl = steps(r1)
    mid = r1[MID_CODE]
    return {
        "bin_least_step_lsb": bin_least,
        "bin_dnl_lsb": bin_dnl,
        "r1_least_step_lsb": r1_least,
        "r1_dnl_lsb": r1_dnl,
        "r1_code0_over_mid": r1[0] / mid,
        "r1_code31_over_mid": r1[-1] / mid,
        "r1_mid_kohm": mid / 1000,
        "r1_code0_kohm": r1[0] / 1000,
        "r1_code31_kohm": r1[-1] / 1000,
    }


def main(argv):
    log = Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        values = figures(read_segments(log.read_text()))
    except (OSError, KeyError, BenchError) as error:
        print(f"ladder: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
