import re
import sys

import runlog
from r1_code import resistance
from runlog import REFERENCE_C, BenchError, check_probe, number, supply

TEMPERATURES = (-40, 27, 125)
CODES = (0, 15, 31)
LINE = re.compile(r"^r1 at (\S+) C code (\S+) force (\S+) sense (\S+) current (\S+)\s*$")
PROBE = re.compile(r"^probe at (\S+) C (\S+)\s*$")


def read_sweep(text, vdd):
    """Probe resistance (ohm) by temperature, and the sensed resistance (ohm) by temperature and code."""
    probes, found = {}, {}
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("probe at"):
            match = PROBE.match(stripped)
            if not match:
                raise BenchError(f"line {line_number} is not a probe line: {line!r}")
            celsius = number(match.group(1), line_number, line)
            if celsius in probes:
                raise BenchError(f"line {line_number} repeats the probe at {celsius:g} C")
            probes[celsius] = number(match.group(2), line_number, line)
        elif stripped.startswith("r1 at"):
            match = LINE.match(stripped)
            if not match:
                raise BenchError(f"line {line_number} is not a code line: {line!r}")
            celsius = number(match.group(1), line_number, line)
            code = number(match.group(2), line_number, line)
            if code not in CODES:
                raise BenchError(f"line {line_number} names no code of {CODES}: {line!r}")
            at = found.setdefault(celsius, {})
            if int(code) in at:
                raise BenchError(f"line {line_number} repeats code {int(code)} at {celsius:g} C")
            at[int(code)] = resistance(*(number(match.group(group), line_number, line) for group in (3, 4, 5)), vdd)
    for celsius in TEMPERATURES:
        if celsius not in found:
            raise BenchError(f"no code at {celsius} C in the log")
        missing = [code for code in CODES if code not in found[celsius]]
        if missing:
            raise BenchError(f"no code {', '.join(map(str, missing))} at {celsius} C in the log")
    if set(probes) != set(found):
        raise BenchError(f"the probe ran at {sorted(probes)} C and R1 at {sorted(found)} C")
    return probes, found


def figures(probes, found):
    check_probe(probes)
    result = {}
    drifts = []
    for celsius in TEMPERATURES:
        label = f"m{-celsius}" if celsius < 0 else f"{celsius}"
        for code in CODES:
            result[f"r{code}_{label}c_kohm"] = found[celsius][code] / 1000
            if celsius != REFERENCE_C:
                drift = (found[celsius][code] / found[REFERENCE_C][code] - 1) * 100
                result[f"drift{code}_{label}c_pct"] = drift
                drifts.append((celsius, code, drift))
    celsius, code, drift = max(drifts, key=lambda item: abs(item[2]))
    result.update({"drift_pct": abs(drift), "drift_worst_c": celsius, "drift_worst_code": code})
    return result


def main(argv):
    return runlog.main("r1_temp", argv, lambda text: figures(*read_sweep(text, supply())))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
