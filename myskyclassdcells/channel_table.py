import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from .primitives.channel_limit import DEFAULT_FILE, DEVICES, ChannelError
from .tech import DEVICE_PREFIX, KIT, MODEL_LIMITS, pdk_root

COMMAND = "python3 -m myskyclassdcells.channel_table --write"
P_CHANNEL = ("pfet_g5v0d10v5",)
CORNER = "ff"
DRIVE_V = 5.5
TEMPERATURES_C = (-40, 27, 125)
# a few widths, and each 10 nm short of a W bin edge of the kit's models, where the current per um can peak
WIDTHS_UM = (0.42, 0.5, 0.6, 0.74, 0.8, 0.99, 1, 2, 2.99, 4.99, 5, 6.99, 9.99, 10, 14.99, 19.99, 20, 50, 100)
LENGTHS_UM = (0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.2, 1.5, 2, 3, 4, 6, 8, 12, 20)
# ngspice refuses a print of too many vectors, so they are printed twenty at a time
PRINT_GROUP = 20
# the kit's ngspice compatibility mode
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
VALUE = re.compile(r"^\s*i\((vd_\d+_\d+)\)\s*=\s*(\S+)\s*$")
MARK = re.compile(r"^\s*temperature_c\s*=\s*(\S+)\s*$")

# In the generator's run the kit's pfet_g5v0d10v5 rises from 0.511 mA/um at L = 0.5 um to 0.646 mA/um at 0.531 um
# (W = 2.99 um) and to 0.658 mA/um at 0.79 um (W = 0.42 um), and again between 3.3 and 3.6 um. Rises there are
# accepted, and every tabulated value is the largest at or above its L, so it bounds them.
KNOWN_RISES = {"pfet_g5v0d10v5": ((0.5, 1.0), (2.0, 4.0))}


def model_library():
    return pdk_root() / KIT / "libs.tech" / "combined" / "sky130.lib.spice"


def lengths_um(device):
    least = MODEL_LIMITS[device]["l"][0] / 1000
    return [length for length in LENGTHS_UM if length >= least]


def deck(device, widths, lengths, temperatures, library=None):
    """Every W and L of one device in parallel, each with its own drain source, at full gate and drain drive."""
    sign = -1 if device in P_CHANNEL else 1
    lines = [f"* {device} drain current at |Vgs| = |Vds| = {DRIVE_V} V, {CORNER}",
             f".lib {library or model_library()} {CORNER}",
             f"Vg g 0 {sign * DRIVE_V}"]
    names = []
    for i, width in enumerate(widths):
        for j, length in enumerate(lengths):
            name = f"vd_{i}_{j}"
            names.append(name)
            lines.append(f"{name} d_{i}_{j} 0 {sign * DRIVE_V}")
            lines.append(f"X{i}_{j} d_{i}_{j} g 0 0 {DEVICE_PREFIX}{device} w={width} l={length}")
    lines.append(".control")
    for temperature in temperatures:
        lines += [f"option temp={temperature}", "op", f"echo temperature_c = {temperature}"]
        lines += ["print " + " ".join(f"i({name})" for name in names[k:k + PRINT_GROUP])
                  for k in range(0, len(names), PRINT_GROUP)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ChannelError(f"cannot run ngspice: {error}") from error
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|could not find|no such|singular|aborted|too many|unknown", line, re.I)]
    if result.returncode or failed:
        raise ChannelError(f"ngspice failed on {folder / name}.sp (exit {result.returncode}): "
                           f"{failed[0] if failed else 'no message'}")
    return result.stdout


def read_currents(output, device, widths, lengths, temperatures):
    """Drain current in mA of every W, L and temperature, from ngspice's printout of one deck."""
    sign = -1 if device in P_CHANNEL else 1
    currents, temperature = {}, None
    for line in output.splitlines():
        mark = MARK.match(line)
        if mark:
            temperature = float(mark.group(1))
            continue
        value = VALUE.match(line)
        if not value:
            continue
        if temperature is None:
            raise ChannelError(f"a current of {device} is printed before its temperature")
        i, j = map(int, value.group(1).split("_")[1:])
        if i >= len(widths) or j >= len(lengths):
            raise ChannelError(f"ngspice printed a current of {device} that the deck does not hold: {line.strip()}")
        try:
            current = -sign * float(value.group(2)) * 1000
        except ValueError as error:
            raise ChannelError(f"unreadable current of {device}: {line.strip()}") from error
        key = (widths[i], lengths[j], temperature)
        if key in currents:
            raise ChannelError(f"{device} at W = {key[0]} um, L = {key[1]} um, {key[2]} C is printed twice")
        if not math.isfinite(current) or current <= 0:
            raise ChannelError(f"{device} at W = {key[0]} um, L = {key[1]} um, {key[2]} C conducts "
                               f"{current} mA the wrong way or not at all")
        currents[key] = current
    missing = [(w, l, t) for w in widths for l in lengths for t in temperatures if (w, l, float(t)) not in currents]
    if missing:
        raise ChannelError(f"ngspice printed no current of {device} at W, L, T = {missing[0]} "
                           f"and {len(missing) - 1} more")
    return currents


def sample_lengths(lengths):
    """Tabulated lengths and, between each two, two geometric steps and the point 10 nm short of the next, where
    a model bin of the kit ends."""
    samples = []
    for shorter, longer in zip(lengths, lengths[1:]):
        ratio = longer / shorter
        samples += [shorter, round(shorter * ratio ** (1 / 3), 3), round(shorter * ratio ** (2 / 3), 3),
                    round(longer - 0.01, 3)]
    return sorted(set(samples + [lengths[-1]]))


def known_rise(device, shorter, longer):
    return any(low <= shorter and longer <= high for low, high in KNOWN_RISES.get(device, ()))


def table_rows(device, currents, lengths, samples):
    """Largest current per um over width, temperature and every sampled L at or above each tabulated L."""
    largest = []
    for length in samples:
        (width, _, temperature), current = max(((key, value) for key, value in currents.items() if key[1] == length),
                                               key=lambda item: item[1] / item[0][0])
        largest.append({"l_um": length, "ma_per_um": current / width, "width_um": width,
                        "temperature_c": temperature})
    for shorter, longer in zip(largest, largest[1:]):
        if longer["ma_per_um"] >= shorter["ma_per_um"] and not known_rise(device, shorter["l_um"], longer["l_um"]):
            raise ChannelError(f"{device} conducts {longer['ma_per_um']:.4g} mA/um at L = {longer['l_um']} um, "
                               f"not less than {shorter['ma_per_um']:.4g} mA/um at L = {shorter['l_um']} um")
    rows = []
    for length in lengths:
        peak = max((row for row in largest if row["l_um"] >= length), key=lambda row: row["ma_per_um"])
        rows.append(dict(peak, l_um=length, largest_at_l_um=peak["l_um"]))
    return rows


def measure(device, folder):
    lengths = lengths_um(device)
    samples = sample_lengths(lengths)
    output = run_deck(deck(device, WIDTHS_UM, samples, TEMPERATURES_C), folder, device)
    return table_rows(device, read_currents(output, device, WIDTHS_UM, samples, TEMPERATURES_C), lengths, samples)


def round_up(value, digits=4):
    scale = 10 ** (digits - 1 - math.floor(math.log10(value)))
    return math.ceil(value * scale - 1e-6) / scale


def table_text(tables, run):
    lines = [f"# Generated by {COMMAND} (run folder {run}); do not edit.",
             f"# Largest drain current per um of channel width at |Vgs| = |Vds| = {DRIVE_V} V, source on the body,",
             f"# process {CORNER} of the kit's combined model library, over the temperatures and finger widths below",
             "# and the lengths sampled at or above each l_um, rounded up to four digits. largest_at_l_um,",
             "# width_um and temperature_c give the sample of the largest value.",
             "",
             f'corner = "{CORNER}"',
             f"drive_v = {DRIVE_V}",
             f"temperatures_c = [{', '.join(map(str, TEMPERATURES_C))}]",
             f"widths_um = [{', '.join(map(str, WIDTHS_UM))}]"]
    for device, rows in tables.items():
        lines += ["", f"[{device}]",
                  "l_um = [" + ", ".join(f"{row['l_um']}" for row in rows) + "]",
                  "ma_per_um = [" + ", ".join(f"{round_up(row['ma_per_um'])}" for row in rows) + "]",
                  "largest_at_l_um = [" + ", ".join(f"{row['largest_at_l_um']}" for row in rows) + "]",
                  "width_um = [" + ", ".join(f"{row['width_um']}" for row in rows) + "]",
                  "temperature_c = [" + ", ".join(f"{row['temperature_c']:g}" for row in rows) + "]"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m myskyclassdcells.channel_table")
    parser.add_argument("--write", action="store_true", help=f"write {DEFAULT_FILE.name}")
    parser.add_argument("--run", default="build/channel_run", help="ngspice run folder")
    parser.add_argument("--output", default=str(DEFAULT_FILE))
    args = parser.parse_args(argv)
    try:
        tables = {device: measure(device, args.run) for device in DEVICES}
    except (ChannelError, EnvironmentError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = table_text(tables, args.run)
    if args.write:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
