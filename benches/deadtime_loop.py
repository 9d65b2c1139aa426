import math
import operator
import re
import subprocess
import sys
from pathlib import Path

from runlog import ROOT, BenchError, read_columns

DECK = Path(__file__).with_suffix(".sp")
FOLDER = ROOT / "build" / "deadtime_loop"
DATA = "deadtime_loop.dat"
TONE = 2.5e3
FOURIER = re.compile(r"THD:\s*(\S+)\s*%")
FAILED = re.compile(r"\berror\b|aborted|timestep too small|singular|could not find|no such", re.I)


class LoopError(ValueError):
    pass


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file of one vector."""
    try:
        columns = read_columns(Path(path).read_text(), ["time", "value"], f"wrdata file {path}", header=False)
    except (OSError, BenchError) as error:
        raise LoopError(f"cannot read {path}: {error}") from error
    return columns["time"], columns["value"]


def in_band_bins(values, window, low, band):
    """Peak amplitude of every DFT bin of the samples from low to band (Hz), the samples spanning window (s)."""
    count = len(values)
    first, last = max(1, math.ceil(low * window - 1e-9)), math.floor(band * window + 1e-9)
    cosines = [math.cos(2 * math.pi * i / count) for i in range(count)]
    sines = [math.sin(2 * math.pi * i / count) for i in range(count)]
    bins = {}
    for k in range(first, last + 1):
        indices = [k * i % count for i in range(count)]
        real = sum(map(operator.mul, values, (cosines[i] for i in indices)))
        imaginary = sum(map(operator.mul, values, (sines[i] for i in indices)))
        bins[k] = 2 * math.hypot(real, imaginary) / count
    return bins


def thdn(times, values, tone, periods=4, band=20e3, low=20.0, start=None):
    """THD+N as a ratio over exactly `periods` periods of the tone from start (the first sample if not given),
    rectangular window, with only the bins from low to band computed, so nothing above band counts."""
    if len(times) != len(values) or len(times) < 2:
        raise LoopError(f"{len(times)} times and {len(values)} values")
    step = (times[-1] - times[0]) / (len(times) - 1)
    if not step > 0 or any(abs(later - earlier - step) > 0.01 * step for earlier, later in zip(times, times[1:])):
        raise LoopError("the samples are not evenly spaced")
    window = periods / tone
    samples = round(window / step)
    if abs(samples * step - window) > 1e-3 * step:
        raise LoopError(f"{periods} periods of {tone} Hz are not a whole number of {step:.4g} s steps")
    first = 0 if start is None else next((i for i, time in enumerate(times) if time >= start - 0.01 * step), None)
    if first is None or first + samples > len(values):
        raise LoopError(f"fewer than {periods} periods of {tone} Hz after {times[first or 0]:.6g} s")
    bins = in_band_bins(values[first:first + samples], window, low, band)
    if periods not in bins or bins[periods] <= 0:
        raise LoopError(f"the tone at {tone} Hz is not in band or has no amplitude")
    rest = [amplitude for k, amplitude in bins.items() if k != periods]
    return math.sqrt(sum(amplitude ** 2 for amplitude in rest)) / bins[periods]


def deck(dead_time):
    text, count = re.subn(r"^\.param td=\S+$", f".param td={dead_time:.6g}", DECK.read_text(), flags=re.M)
    if count != 1:
        raise LoopError(f"{DECK} has {count} lines '.param td=', not one")
    return text


def deck_vdd():
    match = re.search(r"^\.param vdd=(\S+)", DECK.read_text(), flags=re.M)
    if not match:
        raise LoopError(f"{DECK} states no .param vdd=")
    return float(match[1])


def run(dead_times, folder=FOLDER):
    """THD+N of the loop's load current at each dead time (s), and ngspice's THD of its last period, as ratios,
    one ngspice run a folder, all started at once."""
    started = []
    for dead_time in dead_times:
        where = Path(folder) / f"td_{dead_time * 1e9:g}ns"
        where.mkdir(parents=True, exist_ok=True)
        (where / ".spiceinit").write_text("set num_threads=1\n")
        (where / "deadtime_loop.sp").write_text(deck(dead_time))
        (where / DATA).unlink(missing_ok=True)
        log = open(where / "deadtime_loop.out", "w")
        try:
            started.append((dead_time, where, log, subprocess.Popen(["ngspice", "-b", "deadtime_loop.sp"], cwd=where,
                                                                    stdout=log, stderr=subprocess.STDOUT)))
        except OSError as error:
            log.close()
            raise LoopError(f"cannot run ngspice: {error}") from error
    codes = [process.wait() for _, _, _, process in started]
    results = {}
    for (dead_time, where, log, _), code in zip(started, codes):
        log.close()
        output = (where / "deadtime_loop.out").read_text()
        failed = [line for line in output.splitlines() if FAILED.search(line)]
        if code or failed:
            raise LoopError(f"ngspice failed in {where} (exit {code}): {failed[0] if failed else 'no message'}")
        fourier = FOURIER.findall(output)
        if len(fourier) != 1:
            raise LoopError(f"ngspice printed {len(fourier)} THD figures in {where}, not one")
        results[dead_time] = (thdn(*read_wrdata(where / DATA), TONE), float(fourier[0]) / 100)
    return results


def main(arguments):
    from myskyclassdcells import budget

    try:
        dead_times = [float(argument) * 1e-9 for argument in arguments] or [10e-9]
        results = run(dead_times)
        vdd = deck_vdd()
    except (LoopError, ValueError) as error:
        print(f"deadtime_loop: {error}", file=sys.stderr)
        return 1
    unity_gain = budget.loop_unity_gain(budget.RFB * budget.C_INT)
    for dead_time, (ratio, fourier) in results.items():
        estimate = budget.deadtime_thd(vdd, dead_time, budget.CARRIER, budget.POWER, budget.TONE, unity_gain)
        name = f"td{dead_time * 1e9:g}ns"
        print(f"thdn_{name}_pct = {ratio * 100:.4g}")
        print(f"fourier_thd_{name}_pct = {fourier * 100:.4g}")
        print(f"estimate_{name}_pct = {estimate * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
