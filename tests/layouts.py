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
