import argparse
import sys

from .datafiles import read_toml
from .primitives.channel_limit import ChannelError
from .primitives.base import PrimitiveError
from .primitives.bridge_switch import bridge_switch
from .primitives.current_mirror import current_mirror
from .primitives.device import device
from .primitives.logic import inverter, nand2, nor2, sr_latch, transmission_gate
from .primitives.differential_pair import differential_pair
from .primitives.resistor import resistor
from .primitives.mim_array import mim_array
from .primitives.ring import guard_ring
from .primitives.switch_in_ring import switch_in_ring

PRIMITIVES = {"bridge_switch": bridge_switch, "guard_ring": guard_ring, "switch_in_ring": switch_in_ring,
              "device": device, "current_mirror": current_mirror, "differential_pair": differential_pair,
              "resistor": resistor, "mim_array": mim_array, "inverter": inverter, "nand2": nand2, "nor2": nor2,
              "transmission_gate": transmission_gate, "sr_latch": sr_latch}
SUBSTRATE = "VSS"


class GalleryError(ValueError):
    pass


def read_gallery(path):
    data = read_toml(path, GalleryError)
    cells = data.get("cell")
    if not isinstance(cells, list) or not cells:
        raise GalleryError(f"{path} lists no [[cell]]")
    names = [cell.get("name") for cell in cells]
    if len(set(names)) != len(names):
        raise GalleryError(f"{path} names a cell twice")
    return cells


def build_instance(entry):
    entry = dict(entry)
    primitive = entry.pop("primitive", None)
    if primitive not in PRIMITIVES:
        raise GalleryError(f"cell {entry.get('name')!r}: unknown primitive {primitive!r}")
    try:
        return PRIMITIVES[primitive](**entry)
    except TypeError as error:
        raise GalleryError(f"cell {entry.get('name')!r}: {error}") from error


def substrate_ports(intent):
    """Ports that tie the p-substrate: every port of a p-tap ring, which the substrate joins across cells."""
    return {ring["port"] for ring in intent.get("rings", []) if ring.get("kind") == "ptap"}


def top_nets(cell, intent):
    """The net of each port of a cell in the gallery's top cell: SUBSTRATE where the port ties the p-substrate, else
    CELL_PORT."""
    substrate = substrate_ports(intent)
    return {port: SUBSTRATE if port in substrate else f"{cell}_{port}" for port in intent["ports"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m myskyclassdcells.gallery")
    parser.add_argument("gallery")
    parser.add_argument("--build", default="build")
    parser.add_argument("--list", action="store_true", help="print the cell names and write nothing")
    args = parser.parse_args(argv)
    try:
        cells = read_gallery(args.gallery)
        if args.list:
            print(" ".join(cell["name"] for cell in cells))
            return 0
        instances = [build_instance(cell) for cell in cells]
    except (GalleryError, PrimitiveError, ChannelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for instance in instances:
        instance.write(args.build)
    return 0


if __name__ == "__main__":
    sys.exit(main())
