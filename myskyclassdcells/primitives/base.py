import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from ..geometry import Layout, to_nm
from ..tech import DEVICE_PREFIX, MODEL_LIMITS
from ..writers.magic import magic_script
from ..writers.spice import subcircuit
from ..writers.xschem import symbol

GENERATOR = "myskyclassdcells (make primitives)"


class PrimitiveError(ValueError):
    def __init__(self, parameter, message):
        super().__init__(f"{parameter}: {message}")
        self.parameter = parameter


@dataclass
class Device:
    name: str
    nets: tuple
    model: str
    params: dict


@dataclass
class Instance:
    name: str
    ports: list
    layout: Layout
    devices: list
    sizing: dict = field(default_factory=dict)

    def views(self, mag_dir="build/mag", gds_dir="build/gds"):
        return {
            "tcl": magic_script(self.name, self.layout, mag_dir, gds_dir, GENERATOR),
            "spice": subcircuit(self.name, self.ports, self.devices, GENERATOR),
            "sym": symbol(self.name, self.ports, GENERATOR),
            "json": json.dumps({"cell": self.name, "ports": self.ports, **self.sizing},
                               indent=2, sort_keys=True) + "\n",
        }

    def write(self, build="build"):
        views = self.views(f"{build}/mag", f"{build}/gds")
        targets = {"tcl": "tcl", "spice": "spice", "sym": "sym", "json": "sizing"}
        for kind, folder in targets.items():
            path = Path(build) / folder / f"{self.name}.{kind}"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(views[kind])


def require(parameter, value):
    if value is None:
        raise PrimitiveError(parameter, "missing")
    return value


def check_number(parameter, value, minimum=None, maximum=None, positive=False, integer=False):
    require(parameter, value)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PrimitiveError(parameter, f"not a number: {value!r}")
    if integer and int(value) != value:
        raise PrimitiveError(parameter, f"not a whole number: {value!r}")
    if positive and value <= 0:
        raise PrimitiveError(parameter, f"must be positive, got {value}")
    if minimum is not None and value < minimum:
        raise PrimitiveError(parameter, f"{value} is below the minimum {minimum}")
    if maximum is not None and value > maximum:
        raise PrimitiveError(parameter, f"{value} is above the maximum {maximum}")
    return value


def grid_nm(parameter, value):
    """A size in um as whole nm on the layout grid, or an error naming the parameter."""
    try:
        return to_nm(value)
    except ValueError as error:
        raise PrimitiveError(parameter, str(error)) from error


def check_device(device, allowed, parameter="device", known=MODEL_LIMITS):
    """The kit's short name of a device that known holds and allowed admits, with or without the kit's prefix."""
    require(parameter, device)
    if not isinstance(device, str):
        raise PrimitiveError(parameter, f"not a name: {device!r}")
    short = device
    if device.startswith(DEVICE_PREFIX):
        short = device[len(DEVICE_PREFIX):]
    elif "__" in device and device not in known:
        kit = device.split("__", 1)[0]
        raise PrimitiveError(parameter, f"{device} belongs to kit {kit!r}, which is not on this machine")
    if short not in known:
        raise PrimitiveError(parameter, f"unknown device {device!r}")
    if short not in allowed:
        raise PrimitiveError(parameter, f"{short} is not one of {', '.join(allowed)}")
    return short


def check_name(name):
    require("name", name)
    if not isinstance(name, str) or not name.replace("_", "").isalnum() or not name[0].isalpha():
        raise PrimitiveError("name", f"not a cell name: {name!r}")
    return name
