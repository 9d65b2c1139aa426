import argparse
import sys
from pathlib import Path

from .netlist import NetlistError
from .primitives.base import GENERATOR
from .spicetext import SpiceTextError, logical_lines
from .writers.xschem import symbol


def block_ports(netlist, name):
    """The ports of the block's subcircuit in the order of the netlist that xschem wrote from its schematic."""
    for line in logical_lines(Path(netlist).read_text(), netlist):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            if len(words) < 3:
                raise NetlistError(f"{netlist}: the subcircuit {name} has no ports")
            return words[2:]
    raise NetlistError(f"{netlist} defines no subcircuit {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m myskyclassdcells.blocksym")
    parser.add_argument("netlist", help="the block's netlist as xschem wrote it")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    name = Path(args.netlist).stem
    try:
        ports = block_ports(args.netlist, name)
    except (NetlistError, SpiceTextError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(symbol(name, ports, f"{GENERATOR} from xschem/{name}.sch", kind="subcircuit"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
