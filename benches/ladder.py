import re
import sys

import runlog
from runlog import BenchError, number

BITS = 5
CODES = 2 ** BITS
MID_CODE = 16
# the segment counts of res_ladder_bin5 and res_r1_comp, by the name that benches/ladder.sp prints
SEGMENTS = {"bin": BITS, "r1": CODES}
LINE = re.compile(r"^([a-z0-9]+)_segment_(\S+) = (\S+)$")
START = re.compile(r"^[a-z0-9]+_segment_")


def read_segments(text, counts=SEGMENTS):
    """Segment resistances in ohm by string name, from the 'NAME_segment_INDEX = OHM' lines of a run log."""
    found = {name: {} for name in counts}
    for line_number, line in enumerate(text.splitlines(), 1):
        if not START.match(line.strip()):
            continue
        match = LINE.match(line.strip())
        if not match or match.group(1) not in counts:
            raise BenchError(f"line {line_number} is not a segment line: {line!r}")
        name, index, value = match.groups()
        index, ohm = number(index, line_number, line), number(value, line_number, line)
        if index != int(index) or not 0 <= index < counts[name]:
            raise BenchError(f"line {line_number} is out of range: {line!r}")
        index = int(index)
        if index in found[name]:
            raise BenchError(f"line {line_number} repeats {name} segment {index}")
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
    return runlog.main("ladder", argv, lambda text: figures(read_segments(text)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
