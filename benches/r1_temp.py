import os
import re
import sys
from pathlib import Path

from r1_code import BenchError, number, resistance, supply

REFERENCE_C = 27
TEMPERATURES = (-40, 27, 125)
CODES = (0, 15, 31)
# Rprobe of tb_r1_temp, 1 kohm at the simulator's tnom of 27 C
PROBE_OHM = 1000.0
PROBE_TC1 = 1e-3
PROBE_TOLERANCE = 1e-5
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


def check_probe(probes):
    """Raise where the probe's resistance does not follow the temperature that its line states."""
    for celsius, ohm in probes.items():
        expected = PROBE_OHM * (1 + PROBE_TC1 * (celsius - REFERENCE_C))
        if abs(ohm / expected - 1) > PROBE_TOLERANCE:
            raise BenchError(f"the probe reads {ohm:g} ohm at {celsius:g} C, not {expected:g} ohm, so the "
                             f"operating point did not run at that temperature")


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
    try:
        log = Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        values = figures(*read_sweep(log.read_text(), supply()))
    except KeyError:
        print("r1_temp: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    except (OSError, BenchError) as error:
        print(f"r1_temp: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
