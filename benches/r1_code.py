import re
import sys

import runlog
from runlog import BenchError, number, supply

CODES = 32
# R_mid is the architecture's mid value: the fixed part is 0.75 of it and the whole string 1.35
MID_DIVISOR = 2.1
# the bench holds the sense tap at VDD/2 to within microvolts, so a tap further off is an operating point gone wrong
SENSE_TOLERANCE = 1e-3
LINE = re.compile(r"^r1 code (\S+) force (\S+) sense (\S+) current (\S+)\s*$")


def read_codes(text, prefix="r1 code", pattern=LINE):
    """V(FORCE), V(SENSE) and the FORCE current of every code, by code, from the lines of a run log."""
    found = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped.startswith(prefix):
            continue
        match = pattern.match(stripped)
        if not match:
            raise BenchError(f"line {line_number} is not a code line: {line!r}")
        code = number(match.group(1), line_number, line)
        if code != int(code) or not 0 <= code < CODES:
            raise BenchError(f"line {line_number} names no code of 0 to {CODES - 1}: {line!r}")
        if int(code) in found:
            raise BenchError(f"line {line_number} repeats code {int(code)}")
        found[int(code)] = tuple(number(match.group(group), line_number, line) for group in (2, 3, 4))
    return found


def resistance(force, sense, current, vdd):
    """The sensed resistance (ohm), the sense tap's voltage over the current into FORCE."""
    if not abs(sense - vdd / 2) <= SENSE_TOLERANCE:
        raise BenchError(f"the sense tap sits at {sense:g} V, not at VDD/2 of {vdd / 2:g} V")
    if not current > 0:
        raise BenchError(f"the current into FORCE is {current:g} A, not a current into the string")
    return sense / current


def worst(values, key):
    """The index and value of values (a list) with the greatest key, the first of equal keys."""
    if not values:
        raise BenchError("no value to pick from")
    index = max(range(len(values)), key=lambda i: key(values[i]))
    return index, values[index]


def figures(found, vdd):
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise BenchError(f"no code {', '.join(map(str, missing))} in the log")
    ohms = [resistance(*found[code], vdd) for code in range(CODES)]
    mid = (ohms[0] + ohms[-1]) / MID_DIVISOR
    steps = [(upper - lower) / mid * 100 for lower, upper in zip(ohms, ohms[1:])]
    least_index, least = worst(steps, key=lambda value: -value)
    largest_index, largest = worst(steps, key=lambda value: value)
    strongest, (force, sense, current) = worst([found[code] for code in range(CODES)], key=lambda row: row[2])
    kelvin = [found[code][0] / found[code][1] for code in range(CODES)]
    result = {f"r{code}_kohm": ohms[code] / 1000 for code in range(CODES)}
    result.update({
        "r_mid_kohm": mid / 1000,
        "code0_ratio": ohms[0] / mid,
        "code31_ratio": ohms[-1] / mid,
        "monotonic": 1 if least > 0 else 0,
        "step_min_pct": least,
        "step_min_code": least_index,
        "step_max_pct": largest,
        "step_max_code": largest_index,
        "force_drop_v": force - sense,
        "force_drop_code": strongest,
        "current_max_ua": current * 1e6,
        "kelvin_ratio": kelvin[strongest],
        "kelvin_ratio_max": worst(kelvin, key=lambda value: value)[1],
    })
    return result


def main(argv):
    return runlog.main("r1_code", argv, lambda text: figures(read_codes(text), supply()))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
