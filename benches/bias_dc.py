import sys

import runlog
from runlog import BenchError, read_columns, supply

# Vds - Vdsat (V) of a replica of each device that the cascodes and their bias nodes keep in saturation
MARGINS = {"mnd": "m_mnd", "mn2": "m_mn2", "mnc": "m_mnc", "mp2": "m_mp2", "mpc": "m_mpc", "mpg": "m_mpg"}
COLUMNS = ["v-sweep", "iq", "i(vp0)", "i(vp1)", "i(vp2)", "i(vp3)", "i(vn0)", "i(vn1)"] + list(MARGINS.values())
OUTPUTS = {"ibp0": "i(vp0)", "ibp1": "i(vp1)", "ibp2": "i(vp2)", "ibp3": "i(vp3)", "ibn0": "i(vn0)",
           "ibn1": "i(vn1)"}
LOW_VDD, HIGH_VDD = 2.7, 5.5
# the sweep steps by 50 mV, so a supply more than a tenth of a step from every point is not in it
TOLERANCE = 0.005


def read_sweep(text):
    """Columns of the wrdata file of tb_bias_dc by name, each a list of floats over the swept supply."""
    columns = read_columns(text, COLUMNS, "sweep file")
    if len(columns["v-sweep"]) < 2:
        raise BenchError("the sweep holds fewer than two points")
    return columns


def at(columns, name, vdd):
    """The value of a column at the sweep point of supply vdd."""
    sweep = columns["v-sweep"]
    index = min(range(len(sweep)), key=lambda i: abs(sweep[i] - vdd))
    if abs(sweep[index] - vdd) > TOLERANCE:
        raise BenchError(f"the sweep has no point at {vdd} V (nearest {sweep[index]} V)")
    return columns[name][index]


def change_pct(low, high):
    if not low > 0:
        raise BenchError(f"an output carries {low * 1e6:.4g} uA at {LOW_VDD} V, not a current of its direction")
    return (high - low) / low * 100


def worst(values, key=abs):
    """The value of values (a dict) with the greatest key, and its name."""
    if not values:
        raise BenchError("no value to pick from")
    name = max(values, key=lambda item: key(values[item]))
    return name, values[name]


def figures(columns, vdd):
    result = {"iq_ua": at(columns, "iq", vdd) * 1e6, "iq_2v7_ua": at(columns, "iq", LOW_VDD) * 1e6,
              "iq_5v5_ua": at(columns, "iq", HIGH_VDD) * 1e6}
    currents, changes = {}, {}
    for output, column in OUTPUTS.items():
        current = at(columns, column, vdd)
        low, high = at(columns, column, LOW_VDD), at(columns, column, HIGH_VDD)
        currents[output] = current * 1e6
        changes[output] = change_pct(low, high)
        result[f"{output}_ua"] = current * 1e6
        result[f"{output}_2v7_ua"] = low * 1e6
        result[f"{output}_5v5_ua"] = high * 1e6
        result[f"{output}_dvdd_pct"] = changes[output]
    for kind in ("ibp", "ibn"):
        group = {name: value for name, value in currents.items() if name.startswith(kind)}
        result[f"{kind}_min_ua"] = worst(group, key=lambda value: -value)[1]
        result[f"{kind}_max_ua"] = worst(group, key=lambda value: value)[1]
        result[f"{kind}_dvdd_pct"] = abs(worst({name: value for name, value in changes.items()
                                                if name.startswith(kind)})[1])
    margins = {name: min(columns[column]) for name, column in MARGINS.items()}
    for name, value in margins.items():
        result[f"margin_{name}_v"] = value
    result["casc_margin_v"] = worst(margins, key=lambda value: -value)[1]
    return result


def main(argv):
    return runlog.main("bias_dc", argv, lambda text: figures(read_sweep(text), supply()), "bias_dc.txt")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
