import math
import sys

import runlog
from runlog import BenchError, read_columns

COLUMNS = ["time", "i(vp1)", "i(vn1)", "i(vp2)", "i(vn2)", "i(vp3)", "i(vn3)", "i(vp4)", "i(vn4)", "i(vp5)",
           "i(vn5)"]
# each ramp's outputs against those of a copy held at the ramp's final supply from the start
RAMPS = {"2v7": (("i(vp1)", "i(vp3)"), ("i(vn1)", "i(vn3)")),
         "5v5": (("i(vp2)", "i(vp4)"), ("i(vn2)", "i(vn4)"))}
# the supply ramped to 5.5 V in 100 ns, whose peak is a figure of its own
FAST = (("i(vp5)", "i(vp4)"), ("i(vn5)", "i(vn4)"))
RAMP_END_US = 10.0
WINDOW_US = 20.0
BAND = 0.05
# below this the reference copy rests in its zero-current state, and no settling is measured against it
FLOOR_A = 0.3e-6


def read_waves(text):
    """Columns of the wrdata file of tb_bias_startup by name, with time in us."""
    columns = read_columns(text, COLUMNS, "waveform file")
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
    return runlog.main("bias_startup", argv, lambda text: figures(read_waves(text)), "bias_startup.txt",
                       "a ramp that never settled, or a held copy at zero")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
