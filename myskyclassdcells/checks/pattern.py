import math
from dataclasses import dataclass

import klayout.db as db

from .density import channels, gate_sides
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


def check_pattern(cell, record):
    """Pattern errors, row ends without a dummy and centroid error of one cell against its stated pattern."""
    try:
        devices, stated, centred = record["devices"], record["rows"], record["centroid_devices"]
        if not isinstance(devices, dict) or not devices or not isinstance(stated, list) or not stated:
            raise TypeError("empty devices or rows")
        if any(not {"gate", "drain", "source"} <= set(nets) for nets in devices.values()):
            raise KeyError("the nets of a device")
    except (KeyError, TypeError) as error:
        raise LayoutCheckError(f"{cell.name}: the sizing record states no usable pattern: {error}") from error
    rows = read_fingers(cell)
    for row in rows:
        for finger in row:
            finger.device = assign(finger, devices)
    labels = [[finger.device for finger in row] for row in rows]
    missing = sum((row[0].device != DUMMY) + (row[-1].device != DUMMY) for row in rows)
    result = PatternResult(cell.name, labels, order_errors(labels, stated), missing)
    if centred:
        result.centroid_error_nm = centroid_error(rows, centred)
    return result


def worst_centroid(results):
    """The result of largest centroid error among those of common-centroid cells; ties keep the first."""
    measured = [result for result in results if result.centroid_error_nm is not None]
    if not measured:
        raise LayoutCheckError("no common-centroid cell was measured")
    most = measured[0]
    for result in measured[1:]:
        if result.centroid_error_nm > most.centroid_error_nm:
            most = result
    return most
