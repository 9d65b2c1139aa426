import math
from dataclasses import dataclass

import klayout.db as db

from ..primitives.arrangement import interleave_errors
from .extraction import channels, gate_sides
from .layout import LayoutCheckError

DUMMY = "dummy"


@dataclass
class Finger:
    box: db.Box
    gate: str
    left: str
    right: str
    device: str = None


@dataclass
class PatternResult:
    cell: str
    rows: list
    pattern_errors: int
    missing_dummies: int
    centroid_error_nm: float = None
    held: bool = True


def read_fingers(cell):
    """Gates with their nets, in rows: gates on one diffusion polygon, rows bottom up, fingers left to right."""
    turned, gates = channels(cell)
    if not gates:
        raise LayoutCheckError(f"{cell.name} has no gate")
    rows = {}
    diffusion = list(turned.regions["diff"].each())
    for gate, (net, left, right) in zip(gates, gate_sides(turned, gates)):
        owner = [index for index, polygon in enumerate(diffusion) if polygon.bbox().contains(gate.center())]
        rows.setdefault(owner[0], []).append(Finger(gate, net, left, right))
    ordered = sorted(rows.values(), key=lambda row: (min(f.box.bottom for f in row), min(f.box.left for f in row)))
    return [sorted(row, key=lambda finger: finger.box.left) for row in ordered]


def assign(finger, devices):
    """The device of a finger from its nets: a finger with one net on both sides cannot conduct and is a dummy."""
    if finger.left == finger.right:
        return DUMMY
    for name, nets in devices.items():
        if finger.gate == nets["gate"] and {finger.left, finger.right} == {nets["drain"], nets["source"]}:
            return name
    return None


def order_errors(found, stated):
    """Fingers whose place in the layout differs from the stated order, row by row."""
    errors = 0
    for index in range(max(len(found), len(stated))):
        drawn = found[index] if index < len(found) else []
        wanted = stated[index] if index < len(stated) else []
        errors += sum(a != b for a, b in zip(drawn, wanted)) + abs(len(drawn) - len(wanted))
    return errors


def centroid(boxes):
    area = sum(box.area() for box in boxes)
    return (sum(box.center().x * box.area() for box in boxes) / area,
            sum(box.center().y * box.area() for box in boxes) / area)


def centroid_error(rows, names):
    """Largest distance in nm between the area centroids of the gates of the named devices."""
    points = {}
    for name in names:
        boxes = [finger.box for row in rows for finger in row if finger.device == name]
        if not boxes:
            raise LayoutCheckError(f"no finger of device {name} was found, so its centroid is not defined")
        points[name] = centroid(boxes)
    return max((math.dist(points[a], points[b]) for a in names for b in names), default=0.0)


def unit_rows(labels, unit_fingers):
    """Rows of units from rows of finger labels: the active fingers cut into units of unit_fingers, a unit
    named for its device, or None where its fingers are of more than one device or too few."""
    rows = []
    for row in labels:
        active = [label for label in row if label != DUMMY]
        units = [active[start:start + unit_fingers] for start in range(0, len(active), unit_fingers)]
        rows.append([unit[0] if len(unit) == unit_fingers and len(set(unit)) == 1 else None for unit in units])
    return rows


def interdigitation_errors(labels, unit_fingers):
    """Units that break the interdigitated rule (arrangement.interleave_errors), each unit that is not one
    device's counting once."""
    rows = unit_rows(labels, unit_fingers)
    broken = sum(unit is None for row in rows for unit in row)
    if broken:
        return broken + interleave_errors([[unit for unit in row if unit is not None] for row in rows])
    return interleave_errors(rows)


def check_pattern(cell, record):
    """Pattern errors, row ends without a dummy and centroid error of one cell against its stated pattern.

    In an interdigitated cell the units that break the interdigitated rule count as pattern errors too.
    """
    try:
        devices, stated, centred = record["devices"], record["rows"], record["centroid_devices"]
        if not isinstance(devices, dict) or not devices or not isinstance(stated, list) or not stated:
            raise TypeError("empty devices or rows")
        if any(not {"gate", "drain", "source"} <= set(nets) for nets in devices.values()):
            raise KeyError("the nets of a device")
        interdigitated = record.get("pattern") == "interdigitated"
        if interdigitated:
            unit_fingers = record["unit_fingers"]
            if isinstance(unit_fingers, bool) or not isinstance(unit_fingers, int) or unit_fingers < 1:
                raise TypeError(f"unit_fingers is not a whole number of fingers: {unit_fingers!r}")
        held = record.get("centroid_held", True)
        if not isinstance(held, bool):
            raise TypeError(f"centroid_held is not true or false: {held!r}")
    except (KeyError, TypeError) as error:
        raise LayoutCheckError(f"{cell.name}: the sizing record states no usable pattern: {error}") from error
    rows = read_fingers(cell)
    for row in rows:
        for finger in row:
            finger.device = assign(finger, devices)
    labels = [[finger.device for finger in row] for row in rows]
    missing = sum((row[0].device != DUMMY) + (row[-1].device != DUMMY) for row in rows)
    errors = order_errors(labels, stated)
    if interdigitated:
        errors += interdigitation_errors(labels, unit_fingers)
    result = PatternResult(cell.name, labels, errors, missing, held=held)
    if centred:
        result.centroid_error_nm = centroid_error(rows, centred)
    return result


def worst_centroid(results):
    """The result of largest centroid error among the cells whose centroid the row holds; ties keep the first."""
    measured = [result for result in results if result.centroid_error_nm is not None and result.held]
    if not measured:
        raise LayoutCheckError("no common-centroid cell was measured")
    most = measured[0]
    for result in measured[1:]:
        if result.centroid_error_nm > most.centroid_error_nm:
            most = result
    return most
