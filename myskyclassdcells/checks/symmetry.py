import argparse
import sys
from dataclasses import dataclass

from ..gallery import GalleryError, read_gallery, top_nets
from ..spicetext import SpiceTextError, numbered_lines, read_text, spice_number
from .geometry_bench import read_intent
from .layout import LayoutCheckError

MIRROR = {"GA": "GB", "GB": "GA", "DA": "DB", "DB": "DA"}
SIDE_A = ("GA", "DA")
RELATIVE_TOLERANCE = 0.05
ABSOLUTE_TOLERANCE_F = 0.5e-15

# nodes of each element letter; a subcircuit instance takes every word before its model
ELEMENT_NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}


@dataclass
class Comparison:
    cell: str
    net: str
    other: str
    mirror_net: str
    mirror_other: str
    value_f: float
    mirror_value_f: float

    @property
    def tolerance_f(self):
        return max(RELATIVE_TOLERANCE * max(self.value_f, self.mirror_value_f), ABSOLUTE_TOLERANCE_F)

    @property
    def ratio(self):
        return abs(self.value_f - self.mirror_value_f) / self.tolerance_f


def element_lines(path):
    try:
        lines = numbered_lines(read_text(path, "extracted netlist"), str(path))
    except SpiceTextError as error:
        raise LayoutCheckError(str(error)) from error
    return [(line.number, line.text.split()) for line in lines if not line.text.startswith(".")]


def read_capacitances(path):
    """Capacitance in F between each two nets, summed over every capacitor, and every net on an element."""
    capacitances, nets = {}, set()
    for number, words in element_lines(path):
        letter = words[0][0].lower()
        if letter == "x":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if any("=" in word for word in words[1:len(nodes) + 2]) or not nodes:
                raise LayoutCheckError(f"{path}:{number}: cannot read the nodes of {' '.join(words)}")
        elif letter in ELEMENT_NODES and len(words) > ELEMENT_NODES[letter]:
            nodes = words[1:ELEMENT_NODES[letter] + 1]
        else:
            raise LayoutCheckError(f"{path}:{number}: cannot read the element line {' '.join(words)}")
        nets.update(nodes)

        if letter != "c":
            continue
        try:
            value = spice_number(words[3], f"{path}:{number}", trailing_letters=True) if len(words) > 3 else None
        except SpiceTextError:
            value = None
        if value is None or not 0 <= value < float("inf"):
            raise LayoutCheckError(f"{path}:{number}: cannot read the capacitor line {' '.join(words)}")
        pair = frozenset(nodes)
        capacitances[pair] = capacitances.get(pair, 0.0) + value
    return capacitances, nets


def pair_nets(name, intent):
    """The netlist net of each port of a pair cell, as the gallery top names it."""
    ports = intent.get("ports")
    if not isinstance(ports, list) or not all(port in ports for port in MIRROR):
        raise LayoutCheckError(f"{name}: the sizing record lists no ports GA, GB, DA and DB")
    return top_nets(name, intent)


def compare_cell(name, nets, capacitances, present):
    """Every side-A coupling of a pair cell against its mirror image."""
    for port, net in nets.items():
        if net not in present:
            raise LayoutCheckError(f"{name}: net {net} of port {port} is on no element of the netlist")

    sides = {nets[port] for port in MIRROR}
    if not any(pair & sides for pair in capacitances):
        raise LayoutCheckError(f"{name}: the netlist holds no capacitor on GA, GB, DA or DB")

    def capacitance(first, second):
        return capacitances.get(frozenset((nets[first], nets[second])), 0.0)

    comparisons = []
    for port in SIDE_A:
        for other in nets:
            mirror, mirror_other = MIRROR[port], MIRROR.get(other, other)
            if other == port or {mirror, mirror_other} == {port, other}:
                continue
            comparisons.append(Comparison(name, nets[port], nets[other], nets[mirror], nets[mirror_other],
                                          capacitance(port, other), capacitance(mirror, mirror_other)))
    return comparisons


def worst(comparisons):
    if not comparisons:
        raise LayoutCheckError("no comparison to judge")
    return max(comparisons, key=lambda comparison: comparison.ratio)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m myskyclassdcells.checks.symmetry")
    parser.add_argument("gallery")
    parser.add_argument("--netlist", required=True, help="flat extracted netlist of the gallery top cell")
    parser.add_argument("--sizing", default="build/sizing/{cell}.json")
    args = parser.parse_args(argv)

    try:
        pairs = [entry["name"] for entry in read_gallery(args.gallery)
                 if entry.get("primitive") == "differential_pair"]
        if not pairs:
            raise LayoutCheckError(f"{args.gallery} holds no differential_pair")
        capacitances, present = read_capacitances(args.netlist)
        cells = []
        for name in pairs:
            nets = pair_nets(name, read_intent(args.sizing.format(cell=name)))
            cells.append(worst(compare_cell(name, nets, capacitances, present)))
    except (GalleryError, LayoutCheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for found in cells:
        print(f"# {found.cell}: {found.net} to {found.other} {found.value_f * 1e15:.3f} fF, "
              f"{found.mirror_net} to {found.mirror_other} {found.mirror_value_f * 1e15:.3f} fF, "
              f"{found.ratio:.3f} of the tolerance of {found.tolerance_f * 1e15:.3f} fF")
    print(f"cap_asymmetry = {worst(cells).ratio:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
