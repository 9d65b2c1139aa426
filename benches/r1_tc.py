import re
import sys

import runlog
from ladder import CODES, tap_codes
from runlog import REFERENCE_C, BenchError, check_probe, number

COLD_C = -40
HOT_C = 125
SEGMENT = re.compile(r"^r1_(m?)(\w+?)c_segment_(\S+) = (\S+)$")
PROBE = re.compile(r"^probe_(m?)(\w+?)c_ohm = (\S+)$")


def temperature(sign, magnitude, line_number, line):
    """The temperature of a name, m40 being -40 C."""
    value = number(magnitude, line_number, line)
    return -value if sign else value


def read_sweep(text, segments=CODES):
    """Probe resistance and R1 segment resistances in ohm, by temperature, from the 'probe_TEMPc_ohm = OHM' and
    'r1_TEMPc_segment_INDEX = OHM' lines of a run log."""
    probes, found = {}, {}
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("probe_"):
            match = PROBE.match(stripped)
            if not match:
                raise BenchError(f"line {line_number} is not a probe line: {line!r}")
            at = temperature(match.group(1), match.group(2), line_number, line)
            if at in probes:
                raise BenchError(f"line {line_number} repeats the probe at {at:g} C")
            probes[at] = number(match.group(3), line_number, line)
        elif stripped.startswith("r1_"):
            match = SEGMENT.match(stripped)
            if not match:
                raise BenchError(f"line {line_number} is not a segment line: {line!r}")
            at = temperature(match.group(1), match.group(2), line_number, line)
            index = number(match.group(3), line_number, line)
            if index != int(index) or not 0 <= index < segments:
                raise BenchError(f"line {line_number} is out of range: {line!r}")
            segment = found.setdefault(at, {})
            if int(index) in segment:
                raise BenchError(f"line {line_number} repeats segment {int(index)} at {at:g} C")
            segment[int(index)] = number(match.group(4), line_number, line)
    for celsius in (COLD_C, REFERENCE_C, HOT_C):
        if celsius not in found:
            raise BenchError(f"no segment at {celsius} C in the log")
    if set(probes) != set(found):
        raise BenchError(f"the probe ran at {sorted(probes)} C and R1 at {sorted(found)} C")
    for celsius, at in found.items():
        missing = [index for index in range(segments) if index not in at]
        if missing:
            raise BenchError(f"no segment {', '.join(map(str, missing))} at {celsius:g} C in the log")
    return probes, {celsius: [at[index] for index in range(segments)] for celsius, at in found.items()}


def drifts(sweep):
    """R(T)/R(27 C) - 1 of every code, by temperature."""
    reference = tap_codes(sweep[REFERENCE_C])
    return {celsius: [value / base - 1 for value, base in zip(tap_codes(segments), reference)]
            for celsius, segments in sweep.items() if celsius != REFERENCE_C}


def extreme(values):
    """The value of largest magnitude, the first of equal magnitudes."""
    return max(values, key=abs)


def figures(probes, sweep):
    check_probe(probes)
    by_temperature = drifts(sweep)
    return {
        "r1_drift_pct": 100 * abs(extreme([extreme(values) for values in by_temperature.values()])),
        "r1_drift_cold_pct": 100 * extreme(by_temperature[COLD_C]),
        "r1_drift_hot_pct": 100 * extreme(by_temperature[HOT_C]),
        "r1_mid_27c_kohm": tap_codes(sweep[REFERENCE_C])[16] / 1000,
    }


def main(argv):
    return runlog.main("r1_tc", argv, lambda text: figures(*read_sweep(text)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
