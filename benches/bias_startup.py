import math
import os
import sys
from pathlib import Path

COLUMNS = ["time", "i(vp1)", "i(vn1)", "i(vp2)", "i(vn2)", "i(vp3)", "i(vn3)", "i(vp4)", "i(vn4)", "i(vp5)",
           "i(vn5)"]
# each ramp's outputs against those of a copy held at the ramp's final supply from the start
RAMPS = {"27": (("i(vp1)", "i(vp3)"), ("i(vn1)", "i(vn3)")),
         "55": (("i(vp2)", "i(vp4)"), ("i(vn2)", "i(vn4)"))}
# the supply ramped to 5.5 V in 100 ns, whose peak is a figure of its own
FAST = (("i(vp5)", "i(vp4)"), ("i(vn5)", "i(vn4)"))
RAMP_END_US = 10.0
WINDOW_US = 20.0
BAND = 0.05
# below this the reference copy rests in its zero-current state, and no settling is measured against it
FLOOR_A = 0.3e-6


class BenchError(Exception):
    pass


def read_waves(text):
    """Columns of the wrdata file of tb_bias_startup by name, with time in us."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the waveform file is empty")
    if lines[0] != COLUMNS:
        raise BenchError(f"the waveform file's header is {' '.join(lines[0])!r}, expected {' '.join(COLUMNS)!r}")
    columns = {name: [] for name in COLUMNS}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(COLUMNS):
            raise BenchError(f"line {number} holds {len(words)} values, expected {len(COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"line {number} does not parse: {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"line {number} is not finite: {' '.join(words)!r}")
        for name, value in zip(COLUMNS, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("the waveform's time does not rise")
    if times[-1] * 1e6 < RAMP_END_US + WINDOW_US:
        raise BenchError(f"the waveform ends at {times[-1] * 1e6:.3g} us, before the ramp's end and the window")
    columns["time"] = [time * 1e6 for time in times]
    return columns


def settle_us(times, wave, reference):
    """The time after which wave stays within BAND of reference to the end of the run, in us from the ramp's
    start; a wave outside the band at the last point has not settled (inf)."""
    for index in range(len(wave) - 1, -1, -1):
        if abs(wave[index] - reference) > BAND * abs(reference):
            return math.inf if index == len(wave) - 1 else times[index + 1]
    return times[0]


def ramp_figures(columns, outputs):
    """Whether the ramp's outputs settled within the window after the ramp's end, and the later settling time."""
    times = columns["time"]
    started, latest = 1, -math.inf
    for ramped, held in outputs:
        reference = columns[held][-1]
        if abs(reference) < FLOOR_A:
            started, latest = 0, math.inf
            continue
        time = settle_us(times, columns[ramped], reference)
        latest = max(latest, time)
        if time > RAMP_END_US + WINDOW_US:
            started = 0
    return started, latest


def peak_figures(columns, outputs):
    """The greatest peak of the ramp's outputs over the run, in uA and over the held copy's value."""
    peaks, ratios = {}, {}
    for ramped, held in outputs:
        reference = columns[held][-1]
        peaks[ramped] = max(columns[ramped])
        ratios[ramped] = peaks[ramped] / reference if abs(reference) >= FLOOR_A else math.inf
    worst = max(ratios, key=lambda name: ratios[name])
    return peaks[worst] * 1e6, ratios[worst]


def figures(columns):
    result = {}
    for name, outputs in RAMPS.items():
        started, time = ramp_figures(columns, outputs)
        result[f"start_{name}"] = started
        result[f"settle_{name}_us"] = time
        result[f"peak_{name}_ua"], result[f"peak_{name}_ratio"] = peak_figures(columns, outputs)
    result["started"] = min(result[f"start_{name}"] for name in RAMPS)
    result["peak_ratio"] = max(result[f"peak_{name}_ratio"] for name in RAMPS)
    result["start_fast"], result["settle_fast_us"] = ramp_figures(columns, FAST)
    result["peak_fast_ua"], result["peak_fast_ratio"] = peak_figures(columns, FAST)
    return result


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "bias_startup.txt"
    try:
        values = figures(read_waves(path.read_text()))
    except (OSError, BenchError) as error:
        print(f"bias_startup: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if math.isinf(value):
            print(f"bias_startup: {name} has no finite value (a ramp that never settled, or a held copy at zero)",
                  file=sys.stderr)
            value = 1e6
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
