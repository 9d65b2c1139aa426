import argparse
import math
import re
import sys

import klayout.db as db

from ..datafiles import read_json
from ..gallery import GalleryError, read_gallery
from ..limits import DEFAULT_FILE, LimitsError, load_limits
from ..spicetext import SpiceTextError, assignments, logical_lines, read_text, spice_number
from .density import check_density, worst
from .extraction import channels
from .layout import LABELS, PIN_DATATYPE, LayoutCheckError, cell_layout, read_layout, top_cell
from .mim import check_array
from .pattern import check_pattern, worst_centroid
from .resistor_bodies import check_resistor_rows, check_resistors, worst_resistor
from .rings import check_ring


def read_intent(path):
    data = read_json(path, LayoutCheckError)
    if not isinstance(data, dict):
        raise LayoutCheckError(f"{path} is not a sizing record")
    return data


def placed_cells(layout, top, expected):
    """The gallery cells placed once each in the top, apart from each other, with nothing else drawn there."""
    labels = {layout.find_layer(number, datatype) for number, datatype in LABELS.values()}
    labels |= {layout.find_layer(number, PIN_DATATYPE) for number, _ in LABELS.values()}
    for index in layout.layer_indexes():
        if index not in labels and not top.shapes(index).is_empty():
            raise LayoutCheckError(f"{top.name} draws on {layout.get_info(index)} itself, which no check covers")
    boxes = {}
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name
        if name in boxes or instance.is_regular_array():
            raise LayoutCheckError(f"{top.name} places {name} more than once")
        boxes[name] = instance.bbox()
    if sorted(boxes) != sorted(expected):
        raise LayoutCheckError(f"{top.name} places {', '.join(sorted(boxes)) or 'nothing'}, "
                               f"expected {', '.join(sorted(expected))}")
    names = sorted(boxes)
    for number, first in enumerate(names):
        for second in names[number + 1:]:
            if boxes[first].touches(boxes[second]):
                raise LayoutCheckError(f"{top.name} places {first} and {second} against each other")
    return [layout.cell(name) for name in expected]


def netlist_devices(path):
    """Count and total width in um of the MOS devices of a flat extracted netlist, by n or p."""
    try:
        lines = logical_lines(read_text(path, "extracted netlist"), str(path))
        options = [assignments(line) for line in lines if line.split()[0].lower() == ".option"]
        scales = [spice_number(found["scale"], f"{path}: scale", True) for found in options if "scale" in found]
        scale = scales[0] * 1e6 if scales else 1.0
        devices = {"n": [0, 0.0], "p": [0, 0.0]}
        for line in lines:
            words = line.split()
            if words[0][0].lower() not in "xm":
                continue
            models = [word for word in words if re.search(r"[np]fet", word.lower())]
            if not models:
                continue
            params = assignments(line)
            if "w" not in params:
                raise LayoutCheckError(f"{path}: a device without w: {line}")
            count = spice_number(params.get("m", "1"), f"{path}: {words[0]} m", True)
            width = spice_number(params["w"], f"{path}: {words[0]} w", True) * scale * count
            kind = "p" if "pfet" in models[0].lower() else "n"
            devices[kind][0] += int(count)
            devices[kind][1] += width
    except SpiceTextError as error:
        raise LayoutCheckError(str(error)) from error
    if not any(count for count, _ in devices.values()):
        raise LayoutCheckError(f"{path} holds no MOS device")
    return devices


def drawn_devices(cell):
    """Count and total width in um of the gates of a cell, by n or p, as the density check finds them."""
    turned, gates = channels(cell)
    devices = {"n": [0, 0.0], "p": [0, 0.0]}
    for gate in gates:
        kind = "p" if not (turned.regions["nwell"] & db.Region(gate)).is_empty() else "n"
        devices[kind][0] += 1
        devices[kind][1] += gate.height() / 1000
    return devices


def compare_devices(drawn, extracted):
    for kind in ("n", "p"):
        (count, width), (other_count, other_width) = drawn[kind], extracted[kind]
        if count != other_count or not math.isclose(width, other_width, rel_tol=1e-3, abs_tol=1e-3):
            raise LayoutCheckError(f"the density check found {count} {kind}-channel gates, {width:.3f} um wide, "
                                   f"where the extracted netlist holds {other_count}, {other_width:.3f} um wide")


def check_cell(limits, cell, intent):
    """Ring results and current-density items of one cell."""
    rings = intent.get("rings")
    if not isinstance(rings, list):
        raise LayoutCheckError(f"{cell.name}: the sizing record lists no rings")
    chain = intent.get("design_current_ma") if intent.get("primitive") == "resistor" else None
    return [check_ring(cell, ring) for ring in rings], check_density(limits, cell, intent.get("terminals_ma"), chain)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m myskyclassdcells.checks.geometry_bench")
    parser.add_argument("gallery")
    parser.add_argument("--top", required=True, help="GDS of the top cell that places every gallery cell")
    parser.add_argument("--netlist", help="flat extracted netlist of that top cell, to compare the devices")
    parser.add_argument("--sizing", default="build/sizing/{cell}.json")
    parser.add_argument("--spice", default="build/spice/{cell}.spice", help="subcircuit of each cell")
    parser.add_argument("--limits", default=str(DEFAULT_FILE))
    args = parser.parse_args(argv)

    try:
        limits = load_limits(args.limits)
        names = [entry["name"] for entry in read_gallery(args.gallery)]
        layout = read_layout(args.top)
        top = top_cell(layout, args.top)
        rings, items, patterns = [], [], []
        resistors = []
        drawn = {"n": [0, 0.0], "p": [0, 0.0]}
        for child in placed_cells(layout, top, names):
            cell = cell_layout(layout, child)
            intent = read_intent(args.sizing.format(cell=child.name))
            cell_rings, cell_items = check_cell(limits, cell, intent)
            if "matched" in intent:
                found = check_pattern(cell, intent["matched"])
                patterns.append(found)
                centroid = "" if found.centroid_error_nm is None else \
                    f", centroid error {found.centroid_error_nm:.3f} nm{'' if found.held else ' (not held)'}"
                print(f"# {child.name}: {found.pattern_errors} fingers out of the stated order, "
                      f"{found.missing_dummies} row ends without a dummy{centroid}")
            measured = check_resistors(cell, args.spice.format(cell=child.name))
            if measured is not None:
                resistors.append(measured)
                largest = measured.worst()
                print(f"# {child.name}: {len(measured.matches)} resistor bodies, largest error "
                      f"{largest.error_pct:.3f} % at {largest.describe()}")
            if "resistors" in intent:
                rows = check_resistor_rows(child.name, measured, intent)
                patterns.append(rows)
                centroid = "" if rows.centroid_error_nm is None else \
                    f", centroid error {rows.centroid_error_nm:.3f} nm{'' if rows.held else ' (not held)'}"
                print(f"# {child.name}: {rows.pattern_errors} resistor columns out of the stated order, "
                      f"{rows.missing_dummies} row ends without a dummy{centroid}")
            if "array" in intent:
                found = check_array(cell, intent["array"])
                patterns.append(found)
                print(f"# {child.name}: {found.pattern_errors} units out of the stated grid, {found.missing_dummies} "
                      f"outer places without a dummy, centroid error {found.centroid_error_nm:.3f} nm")
            rings += cell_rings
            items += cell_items
            for kind, (count, width) in drawn_devices(cell).items():
                drawn[kind][0] += count
                drawn[kind][1] += width
            least = worst(cell_items)
            print(f"# {child.name}: {sum(ring.closed for ring in cell_rings)} of {len(cell_rings)} rings closed, "
                  f"{len(cell_items)} path items, least margin {least.margin_pct:.1f} % "
                  f"at {least.terminal} {least.what}")
            for ring in cell_rings:
                if not ring.closed:
                    print(f"# {child.name}: ring {ring.ring} is open: {ring.problem}")
        least = worst(items)
        if not patterns:
            raise LayoutCheckError("no cell states a pattern of matched devices")
        most = worst_centroid(patterns)
        resistor_cell, resistor = worst_resistor(resistors)
        if args.netlist is not None:
            compare_devices(drawn, netlist_devices(args.netlist))
            print(f"# the gates agree with the extracted netlist of {top.name}: "
                  f"{drawn['n'][0]} n and {drawn['p'][0]} p")
        else:
            print("# no extracted netlist given, so the gates were not compared with one")
    except (GalleryError, LimitsError, LayoutCheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"# least margin over all cells: {least.cell} {least.terminal} {least.what}, "
          f"{least.current_ma:.4g} mA against {least.capacity_ma:.4g} mA")
    print(f"# largest centroid error: {most.cell}")
    print(f"# largest resistor error: {resistor_cell} {resistor.describe()}")
    print(f"pattern_errors = {sum(found.pattern_errors for found in patterns)}")
    print(f"centroid_error_nm = {most.centroid_error_nm:.3f}")
    print(f"missing_dummies = {sum(found.missing_dummies for found in patterns)}")
    print(f"open_rings = {sum(not ring.closed for ring in rings)}")
    print(f"em_margin_pct = {least.margin_pct:.3f}")
    print(f"resistor_error_pct = {resistor.error_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
