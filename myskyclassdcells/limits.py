import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .datafiles import read_toml
from .tech import magic_techfile

BOLTZMANN_EV = 8.617333262e-5
DEFAULT_FILE = Path(__file__).parent / "data" / "current_limits.toml"

# Magic plane names of the extraction rules, by library layer
MAGIC_PLANES = {"li1": ("allli", "locali"), "met1": ("allm1", "metal1"), "met2": ("allm2", "metal2"),
                "met3": ("allm3", "metal3"), "met4": ("allm4", "metal4"), "met5": ("allm5", "metal5")}


class LimitsError(ValueError):
    pass


@dataclass
class CurrentLimits:
    derating: float
    wire_ma_per_um: dict
    cut_ma: dict
    sheet_mohm: dict
    source: str

    def wire(self, layer):
        if layer not in self.wire_ma_per_um:
            raise LimitsError(f"no current limit is stated for layer {layer}")
        return self.wire_ma_per_um[layer]

    def cut(self, layer):
        if layer not in self.cut_ma:
            raise LimitsError(f"no current limit is stated for layer {layer}")
        return self.cut_ma[layer]

    def conductance(self, layer):
        if layer not in self.sheet_mohm:
            raise LimitsError(f"no sheet resistance is known for layer {layer}")
        return 1000.0 / self.sheet_mohm[layer]


def _expand(path):
    expanded = os.path.expandvars(path)
    if "$" in expanded:
        raise LimitsError(f"unresolved variable in {path}")
    return Path(expanded)


def read_lef_limits(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LimitsError(f"cannot read the technology LEF {path}: {error}") from error
    values = {}
    for match in re.finditer(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S):
        found = re.search(r"DCCURRENTDENSITY\s+AVERAGE\s+([0-9.eE+-]+)\s*;", match.group(2))
        if found:
            values[match.group(1)] = float(found.group(1))
    if not values:
        raise LimitsError(f"no DCCURRENTDENSITY AVERAGE found in {path}")
    return values


def read_magic_stack(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LimitsError(f"cannot read the Magic technology file {path}: {error}") from error
    sheet, thickness = {}, {}
    for layer, (group, plane) in MAGIC_PLANES.items():
        found = re.search(rf"^\s*resist\s+\({group}\)/{plane}\s+(\d+)\s*$", text, re.M)
        height = re.search(rf"^\s*height\s+{group}\s+([0-9.]+)\s+([0-9.]+)\s*$", text, re.M)
        if not found or not height:
            raise LimitsError(f"no sheet resistance or thickness for {layer} in {path}")
        sheet[layer] = float(found.group(1))
        thickness[layer] = float(height.group(2))
    return sheet, thickness


def derating_factor(activation_ev, exponent, reference_c, design_c):
    if activation_ev <= 0 or exponent <= 0:
        raise LimitsError("activation energy and current exponent must be positive")
    reference_k, design_k = reference_c + 273.15, design_c + 273.15
    return math.exp(activation_ev / (exponent * BOLTZMANN_EV) * (1 / design_k - 1 / reference_k))


def load_limits(path=DEFAULT_FILE, lef=None, techfile=None):
    data = read_toml(path, LimitsError, "the limits file")

    try:
        derating = derating_factor(float(data["derating"]["activation_energy_ev"]),
                                   float(data["derating"]["current_exponent"]),
                                   float(data["reference_temperature_c"]),
                                   float(data["design_temperature_c"]))
        lef_path = _expand(lef or data["lef"]["path"])
        cut_names, wire_names, stated = data["lef"]["cuts"], data["lef"]["wires"], data["stated"]
    except (KeyError, TypeError, ValueError) as error:
        raise LimitsError(f"the limits file {path} lacks or garbles {error}") from error

    lef_values = read_lef_limits(lef_path)
    sheet, thickness = read_magic_stack(techfile or magic_techfile())

    cuts, wires = {}, {}
    for layer, lef_name in cut_names.items():
        if lef_name not in lef_values:
            raise LimitsError(f"the LEF {lef_path} gives no limit for {lef_name}")
        cuts[layer] = lef_values[lef_name]
    for layer, lef_name in wire_names.items():
        if lef_name not in lef_values:
            raise LimitsError(f"the LEF {lef_path} gives no limit for {lef_name}")
        wires[layer] = lef_values[lef_name]

    for layer, entry in stated.items():
        try:
            if not entry["reason"].strip():
                raise LimitsError(f"the stated limit of {layer} gives no reason")
            if entry["kind"] == "cut":
                cuts[layer] = cuts[entry["same_as"]]
            elif entry["kind"] == "wire":
                base = entry["scaled_from"]
                wires[layer] = wires[base] * thickness[layer] / thickness[base]
            else:
                raise LimitsError(f"unknown kind {entry['kind']!r} for {layer}")
        except KeyError as error:
            raise LimitsError(f"the stated limit of {layer} lacks {error}") from error

    return CurrentLimits(
        derating=derating,
        wire_ma_per_um={layer: value * derating for layer, value in wires.items()},
        cut_ma={layer: value * derating for layer, value in cuts.items()},
        sheet_mohm=sheet,
        source=str(lef_path),
    )


def stack_width_um(limits, current_ma, layers, fixed=None):
    """Width for layers stacked on one strap that share its current by sheet conductance.

    fixed maps a layer to a width that is not free (li1 at its minimum, say);
    the returned width applies to every other layer in layers.
    """
    fixed = fixed or {}
    free = [layer for layer in layers if layer not in fixed]
    need = max(limits.conductance(layer) * current_ma / limits.wire(layer) for layer in layers)
    have = sum(limits.conductance(layer) * width for layer, width in fixed.items())
    return max(0.0, (need - have) / sum(limits.conductance(layer) for layer in free))


def cuts_needed(limits, layer, current_ma):
    return math.ceil(current_ma / limits.cut(layer) - 1e-9)

