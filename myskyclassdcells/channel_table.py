import argparse
import functools
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .primitives.base import PrimitiveError
from .tech import DEVICE_PREFIX, KIT, MODEL_LIMITS, pdk_root

DEFAULT_FILE = Path(__file__).parent / "data" / "channel_current.toml"
COMMAND = "python3 -m myskyclassdcells.channel --write"
DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_05v0_nvt")
P_CHANNEL = ("pfet_g5v0d10v5",)
CORNER = "ff"
DRIVE_V = 5.5
TEMPERATURES_C = (-40, 27, 125)
# a few widths, and each 10 nm short of a W bin edge of the kit's models, where the current per um can peak
WIDTHS_UM = (0.42, 0.5, 0.6, 0.74, 0.8, 0.99, 1, 2, 2.99, 4.99, 5, 6.99, 9.99, 10, 14.99, 19.99, 20, 50, 100)
LENGTHS_UM = (0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.2, 1.5, 2, 3, 4, 6, 8, 12, 20)
# ngspice refuses a print of too many vectors, so they are printed twenty at a time
PRINT_GROUP = 20
# the compatibility mode that the kit's ngspice init sets for its models
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
VALUE = re.compile(r"^\s*i\((vd_\d+_\d+)\)\s*=\s*(\S+)\s*$")
MARK = re.compile(r"^\s*temperature_c\s*=\s*(\S+)\s*$")

# In the generator's run the kit's pfet_g5v0d10v5 rises from 0.511 mA/um at L = 0.5 um to 0.646 mA/um at 0.531 um
# (W = 2.99 um) and to 0.658 mA/um at 0.79 um (W = 0.42 um), and again between 3.3 and 3.6 um. Rises there are
# accepted, and every tabulated value is the largest at or above its L, so it bounds them.
KNOWN_RISES = {"pfet_g5v0d10v5": ((0.5, 1.0), (2.0, 4.0))}


class ChannelError(ValueError):
    pass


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


def load_table(path=DEFAULT_FILE):
    """Tabulated L in nm and current per um in mA of every device, shortest L first."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ChannelError(f"cannot read the channel current file {path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise ChannelError(f"the channel current file {path} is not valid TOML: {error}") from error
    table = {}
    for device in DEVICES:
        entry = data.get(device)
        if not isinstance(entry, dict) or "l_um" not in entry or "ma_per_um" not in entry:
            raise ChannelError(f"the channel current file {path} gives no l_um and ma_per_um for {device}")
        lengths, values = entry["l_um"], entry["ma_per_um"]
        if (not isinstance(lengths, list) or not isinstance(values, list) or len(lengths) != len(values)
                or not lengths or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and x > 0
                                          for x in lengths + values)):
            raise ChannelError(f"the channel current file {path} garbles the table of {device}")
        lengths_nm = [round(length * 1000) for length in lengths]
        if any(b <= a for a, b in zip(lengths_nm, lengths_nm[1:])):
            raise ChannelError(f"the lengths of {device} in {path} do not rise")
        if any(b > a for a, b in zip(values, values[1:])):
            raise ChannelError(f"the current per um of {device} in {path} rises with L")
        if (lengths_nm[0], lengths_nm[-1]) != MODEL_LIMITS[device]["l"]:
            raise ChannelError(f"the table of {device} in {path} spans L = {lengths[0]} to {lengths[-1]} um, not the "
                               f"model's {MODEL_LIMITS[device]['l'][0] / 1000} to "
                               f"{MODEL_LIMITS[device]['l'][1] / 1000} um")
        table[device] = (lengths_nm, [float(value) for value in values])
    return table


@functools.cache
def default_table():
    return load_table(DEFAULT_FILE)


def channel_limit_ma(device, w_nm, l_nm, table=None):
    """Upper bound of the drain current of one finger: the current per um at the greatest tabulated L not above
    l_nm, which is the largest that the generator found at that L or above it."""
    table = table or default_table()
    if device not in table:
        raise ChannelError(f"the channel current table has no {device}")
    lengths_nm, values = table[device]
    if l_nm < lengths_nm[0]:
        raise ChannelError(f"L = {l_nm / 1000} um of {device} is below the table's least L of "
                           f"{lengths_nm[0] / 1000} um")
    index = max(i for i, length in enumerate(lengths_nm) if length <= l_nm)
    return values[index] * w_nm / 1000


def check_channel(device, w_nm, l_nm, count, current_ma, per_step=1, parameter="fingers", note="", builds=None,
                  table=None):
    """Refuse a current that count x per_step fingers of w by l cannot conduct, giving the least count that carries
    it and, where builds is given, that builds says can be drawn."""
    finger_ma = channel_limit_ma(device, w_nm, l_nm, table)
    capacity = count * per_step * finger_ma
    if current_ma <= capacity:
        return capacity
    least = max(count + 1, math.ceil(current_ma / (per_step * finger_ma)))
    while least * per_step * finger_ma < current_ma:
        least += 1

    # a unit pattern that an odd finger count cannot realise is realised by the next count up
    if builds is not None:
        least = next((more for more in (least, least + 1) if builds(more)), least)
    fingers = count * per_step
    raise PrimitiveError("current_ma", f"{current_ma} mA is more than {fingers} {device} finger"
                                       f"{'' if fingers == 1 else 's'} of {w_nm / 1000} um by {l_nm / 1000} um "
                                       f"conduct at full gate drive at the fast corner ({capacity:.4g} mA); at "
                                       f"least {parameter} = {least}{note} is needed")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m myskyclassdcells.channel")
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
