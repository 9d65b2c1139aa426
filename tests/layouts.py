import tomllib
from pathlib import Path

import klayout.db as db

from myskyclassdcells.checks.layout import DRAWN, LABELS

CASES = Path(__file__).parent / "cases" / "geometry"


def read_case(name):
    return tomllib.loads((CASES / f"{name}.toml").read_text())


def cut_array(box, size, space, count=None):
    """Cuts of one size and spacing from the lower left corner of box, row by row, at most count of them."""
    x0, y0, x1, y1 = box
    cuts = []
    y = y0
    while y + size <= y1:
        x = x0
        while x + size <= x1:
            if count is not None and len(cuts) == count:
                return cuts
            cuts.append(db.Box(x, y, x + size, y + size))
            x += size + space
        y += size + space
    return cuts


def write_case(case, path):
    """GDS of a case: boxes, cut arrays, erased boxes and labels, all in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case["cell"])
    regions = {}
    for shape in case.get("box", []):
        regions.setdefault(shape["layer"], db.Region()).insert(db.Box(*shape["at"]))
    for array in case.get("cuts", []):
        for box in cut_array(array["at"], array["size"], array["space"], array.get("count")):
            regions.setdefault(array["layer"], db.Region()).insert(box)
    for shape in case.get("erase", []):
        regions[shape["layer"]] -= db.Region(db.Box(*shape["at"]))
    for layer, region in regions.items():
        top.shapes(layout.layer(*DRAWN[layer])).insert(region)
    for label in case.get("label", []):
        x, y = label["at"]
        top.shapes(layout.layer(*LABELS[label["layer"]])).insert(db.Text(label["text"], db.Trans(x, y)))
    layout.write(str(path))
    return path


def write_fingers(case, path):
    """GDS of rows of fingers: each gate and stripe gets its own li1 with a label of its net, all in nm."""
    length, width, sd = case["length"], case["width"], case["sd"]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case["cell"])
    layers = {name: layout.layer(*DRAWN[name]) for name in ("diff", "poly", "licon", "li1")}
    label_layer = layout.layer(*LABELS["li1"])
    for number, row in enumerate(case["row"]):
        y0 = number * 8000
        shifts = row.get("shift", [0] * len(row["gates"]))
        edges = [(sd + index * (length + sd) + shift, sd + index * (length + sd) + shift + length)
                 for index, shift in enumerate(shifts)]
        right = sd + len(row["gates"]) * (length + sd)
        top.shapes(layers["diff"]).insert(db.Box(0, y0, right, y0 + width))
        for (x0, x1), net in zip(edges, row["gates"]):
            xc = (x0 + x1) // 2
            top.shapes(layers["poly"]).insert(db.Box(x0, y0 - 300, x1, y0 + width + 800))
            top.shapes(layers["licon"]).insert(db.Box(xc - 85, y0 + width + 400, xc + 85, y0 + width + 570))
            top.shapes(layers["li1"]).insert(db.Box(xc - 85, y0 + width + 320, xc + 85, y0 + width + 650))
            top.shapes(label_layer).insert(db.Text(net, db.Trans(xc, y0 + width + 485)))
        bounds = [0] + [edge for pair in edges for edge in pair] + [right]
        for index, net in enumerate(row["stripes"]):
            xc = (bounds[2 * index] + bounds[2 * index + 1]) // 2
            top.shapes(layers["licon"]).insert(db.Box(xc - 85, y0 + 100, xc + 85, y0 + 270))
            top.shapes(layers["li1"]).insert(db.Box(xc - 85, y0 - 1500, xc + 85, y0 + 350))
            top.shapes(label_layer).insert(db.Text(net, db.Trans(xc, y0 - 1000)))
    layout.write(str(path))
    return path
