from dataclasses import dataclass

import klayout.db as db

from .layout import LayoutCheckError

# ring diffusion by kind: tap under its implant; an n-well ring's well must be a closed ring too
KINDS = {"ptap": ("psdm", False), "ntap": ("nsdm", False), "nwell": ("nsdm", True)}


@dataclass
class RingResult:
    cell: str
    ring: str
    problem: str

    @property
    def closed(self):
        return not self.problem


def box_of(values, where):
    if not isinstance(values, (list, tuple)) or len(values) != 4 or not all(isinstance(v, int) for v in values):
        raise LayoutCheckError(f"{where}: a box is four whole nm, got {values!r}")
    x0, y0, x1, y1 = values
    if x1 <= x0 or y1 <= y0:
        raise LayoutCheckError(f"{where}: empty box {values!r}")
    return db.Box(x0, y0, x1, y1)


def enclosure_problem(region, boxes, outer, what):
    """Why region is not one polygon with one hole around each box, or an empty string."""
    guarded = db.Region()
    for box in boxes:
        guarded.insert(box)
    candidates = region.overlapping(db.Region(outer)).not_inside(guarded)
    polygons = list(candidates.each())
    if len(polygons) != 1:
        return f"the {what} is {len(polygons)} pieces, not one"
    polygon = polygons[0]
    holes = [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]
    if len(holes) != len(boxes):
        return f"the {what} has {len(holes)} holes around {len(boxes)} guarded boxes"
    used = set()
    for box in boxes:
        inside = [index for index, hole in enumerate(holes) if (db.Region(box) - hole).is_empty()]
        if not inside:
            return f"no hole of the {what} holds the guarded box {box}"
        if inside[0] in used:
            return f"one hole of the {what} holds two guarded boxes"
        used.add(inside[0])
    return ""


def check_ring(cell, ring):
    """Ring rule: the merged ring diffusion is one polygon with one hole around each guarded box."""
    where = f"{cell.name} ring {ring.get('name')!r}"
    kind = ring.get("kind")
    if kind not in KINDS:
        raise LayoutCheckError(f"{where}: unknown ring kind {kind!r}")
    boxes = ring.get("boxes_nm")
    if not isinstance(boxes, list) or not boxes:
        raise LayoutCheckError(f"{where}: no guarded box")
    boxes = [box_of(box, where) for box in boxes]
    outer = box_of(ring.get("outer_nm"), where)

    implant, in_well = KINDS[kind]
    diffusion = (cell.regions["tap"] & cell.regions[implant]).merged()
    problem = enclosure_problem(diffusion, boxes, outer, "ring diffusion")
    if not problem and in_well:
        problem = enclosure_problem(cell.regions["nwell"], boxes, outer, "n-well ring")
    return RingResult(cell.name, ring.get("name"), problem)
