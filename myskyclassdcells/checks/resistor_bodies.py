import math
import re
from dataclasses import dataclass

import klayout.db as db

from ..spicetext import SpiceTextError, logical_lines, read_text
from .layout import LayoutCheckError
from .pattern import DUMMY, PatternResult, centroid, order_errors

# marker: kit name, head layer, drawing under it
MARKERS = {"polyres": ("poly.res", "poly", "poly"), "diffres": ("diff.res", "sd", "diff")}
RESISTOR_MODEL = re.compile(r"sky130_fd_pr__res_(?P<family>xhigh_po|high_po|generic_po|generic_nd(?:__hv)?|"
                            r"generic_pd(?:__hv)?)(?:_(?P<whole>\d+)p(?P<fraction>\d+))?")
OTHER_KIT_DEVICE = re.compile(r"sky130_fd_pr__(?:nfet|pfet|cap|diode|pnp|npn)_\w+")
PAIRS = {frozenset(("P", "N")): "R", frozenset(("PA", "NA")): "A", frozenset(("PB", "NB")): "B"}


@dataclass
class DrawnBody:
    box: db.Box
    marker: str
    heads: tuple
    width_nm: int
    length_nm: int
    run: tuple = None

    def where(self):
        return (f"{MARKERS[self.marker][0]} body at ({self.box.left / 1000:.3f}, {self.box.bottom / 1000:.3f}) "
                f"to ({self.box.right / 1000:.3f}, {self.box.top / 1000:.3f}) um")


@dataclass
class Resistor:
    name: str
    nodes: tuple
    model: str
    width_um: float
    length_um: float
    marker: str


@dataclass
class Match:
    body: DrawnBody
    device: Resistor

    @property
    def error_pct(self):
        return 100 * max(abs(self.body.width_nm / (1000 * self.device.width_um) - 1),
                         abs(self.body.length_nm / (1000 * self.device.length_um) - 1))

    def describe(self):
        return (f"{self.device.name}, W {self.body.width_nm / 1000:.3f} um drawn and {self.device.width_um:.3f} um "
                f"stated, L {self.body.length_nm / 1000:.3f} um drawn and {self.device.length_um:.3f} um stated")


@dataclass
class ResistorResult:
    cell: str
    bodies: list
    matches: list

    def worst(self):
        """The match of largest error; ties keep the first."""
        most = self.matches[0]
        for match in self.matches[1:]:
            if match.error_pct > most.error_pct:
                most = match
        return most


def side_probes(box):
    """Boxes one database unit deep outside each side of a box."""
    return {"bottom": db.Box(box.left, box.bottom - 1, box.right, box.bottom),
            "top": db.Box(box.left, box.top, box.right, box.top + 1),
            "left": db.Box(box.left - 1, box.bottom, box.left, box.top),
            "right": db.Box(box.right, box.bottom, box.right + 1, box.top)}


def read_bodies(cell):
    """Every poly.res and diff.res rectangle of a cell, with its W, L and the nets of its two heads."""
    bodies = []
    for marker, (_, head_layer, drawing) in MARKERS.items():
        heads = [(net.name, net.on(head_layer), net.on(head_layer).bbox()) for net in cell.nets
                 if not net.on(head_layer).is_empty()]
        for polygon in cell.regions[marker].each():
            body = DrawnBody(polygon.bbox(), marker, (), 0, 0)
            if not polygon.is_box():
                raise LayoutCheckError(f"{cell.name}: the {body.where()} is not a rectangle")
            if not (db.Region(body.box) - cell.regions[drawing]).is_empty():
                raise LayoutCheckError(f"{cell.name}: the {body.where()} lies partly off {drawing}")
            touched = {}
            for side, probe in side_probes(body.box).items():
                nets = [(name, (region & db.Region(probe)).area()) for name, region, bound in heads
                        if bound.touches(probe)]
                nets = [(name, area) for name, area in nets if area]
                if not nets:
                    continue
                if len(nets) > 1 or nets[0][1] != probe.area():
                    raise LayoutCheckError(f"{cell.name}: the head on the {side} side of the {body.where()} "
                                           f"does not cover that side on one net")
                touched[side] = nets[0][0]
            if set(touched) == {"bottom", "top"}:
                body.heads = (touched["bottom"], touched["top"])
                body.width_nm, body.length_nm = body.box.width(), body.box.height()
            elif set(touched) == {"left", "right"}:
                body.heads = (touched["left"], touched["right"])
                body.width_nm, body.length_nm = body.box.height(), body.box.width()
            else:
                raise LayoutCheckError(f"{cell.name}: the {body.where()} meets {drawing} heads on "
                                       f"{', '.join(touched) or 'no side'}, not on two opposite sides")
            bodies.append(body)
    return bodies


def parse_resistor(words, path, line):
    """A resistor device from the words of an instance line, or None for another kit device."""
    positional = [word for word in words if "=" not in word]
    model = positional[-1] if len(positional) > 1 else ""
    found = RESISTOR_MODEL.fullmatch(model)
    if found is None:
        if OTHER_KIT_DEVICE.fullmatch(model):
            return None
        raise LayoutCheckError(f"{path}: an instance of no kit device that this check knows: {line.strip()}")
    nodes = positional[1:-1]
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            try:
                params[key.lower()] = float(value)
            except ValueError:
                raise LayoutCheckError(f"{path}: {key} is not a number in um: {line.strip()}") from None
    if len(nodes) != 3 or set(params) - {"w", "l"} or "l" not in params:
        raise LayoutCheckError(f"{path}: a resistor line that is not 'name A B body model l= [w=]': "
                               f"{line.strip()}")
    named = float(f"{found['whole']}.{found['fraction']}") if found["whole"] else None
    width = params.get("w", named)
    if width is None or (named is not None and not math.isclose(width, named)):
        raise LayoutCheckError(f"{path}: no single width for {words[0]}: {line.strip()}")
    if width <= 0 or params["l"] <= 0:
        raise LayoutCheckError(f"{path}: a resistor without a positive W and L: {line.strip()}")
    marker = "polyres" if found["family"].endswith("_po") else "diffres"
    return Resistor(words[0], tuple(nodes[:2]), model, width, params["l"], marker)


def read_subcircuit(path, cell):
    """Ports and resistor devices of the subcircuit of a cell."""
    try:
        lines = logical_lines(read_text(path, "subcircuit"), str(path))
    except SpiceTextError as error:
        raise LayoutCheckError(str(error)) from error
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports = words[2:]
        elif head == ".ends":
            inside = False
        elif inside:
            if head[0] != "x":
                raise LayoutCheckError(f"{path}: a line of {cell} that this check cannot read: {line.strip()}")
            device = parse_resistor(words, path, line)
            if device is not None:
                devices.append(device)
    if ports is None:
        raise LayoutCheckError(f"{path} holds no subcircuit {cell}")
    return ports, devices


def match_bodies(cell, bodies, devices, ports):
    """Bodies paired with devices by walking each series chain from a port, dummies as a group by size."""
    ports = list(ports)
    net_of, node_of = {}, {}
    open_bodies = [body for body in bodies if body.heads[0] != body.heads[1]]
    open_devices = [device for device in devices if device.nodes[0] != device.nodes[1]]
    matches = []

    def here(net, node):
        return ([body for body in open_bodies if net in body.heads],
                [device for device in open_devices if node in device.nodes])

    def bind(net, node, body, device):
        if net in ports or node in ports:
            known = net == node
        else:
            known = net_of.setdefault(net, node) == node and node_of.setdefault(node, net) == net
        if not known:
            raise LayoutCheckError(f"{cell}: the {body.where()} leads to {net} in the layout where {device.name} "
                                   f"leads to {node} in the subcircuit")

    def walk(port, body, device):
        net, node, passed, run = port, port, port, []
        while True:
            if body.marker != device.marker:
                raise LayoutCheckError(f"{cell}: the {body.where()} stands where {device.name} is a "
                                       f"{device.model}")
            open_bodies.remove(body)
            open_devices.remove(device)
            net = body.heads[1] if body.heads[0] == net else body.heads[0]
            node = device.nodes[1] if device.nodes[0] == node else device.nodes[0]
            bind(net, node, body, device)
            matches.append(Match(body, device))
            run.append(body)
            if net in ports:
                for each in run:
                    each.run = (passed, net)
                passed, run = net, []
            bodies_here, devices_here = here(net, node)
            if len(bodies_here) == 1 and len(devices_here) == 1:
                body, device = bodies_here[0], devices_here[0]
            elif net in ports or not (bodies_here or devices_here):
                return
            elif not bodies_here:
                raise LayoutCheckError(f"{cell}: {devices_here[0].name} ({' '.join(devices_here[0].nodes)} "
                                       f"{devices_here[0].model}) has no body in the layout, where the walk from "
                                       f"{port} reaches {net}")
            elif not devices_here:
                raise LayoutCheckError(f"{cell}: the {bodies_here[0].where()} has no device in the subcircuit, "
                                       f"where the walk from {port} reaches {node}")
            else:
                raise LayoutCheckError(
                    f"{cell}: the walk from {port} cannot decide at {net} between "
                    f"{', '.join(each.where() for each in bodies_here) or 'no body'} and "
                    f"{', '.join(each.name for each in devices_here) or 'no device'}")

    progress = True
    while progress:
        progress = False
        for port in ports:
            bodies_here, devices_here = here(port, port)
            if len(bodies_here) == 1 and len(devices_here) == 1:
                walk(port, bodies_here[0], devices_here[0])
                progress = True
    for port in ports:
        bodies_here, devices_here = here(port, port)
        if len(bodies_here) > 1 or len(devices_here) > 1:
            raise LayoutCheckError(
                f"{cell}: the walk cannot decide at {port} between "
                f"{', '.join(each.where() for each in bodies_here) or 'no body'} and "
                f"{', '.join(each.name for each in devices_here) or 'no device'}")
    if open_bodies:
        body = open_bodies[0]
        raise LayoutCheckError(f"{cell}: the {body.where()}, between {body.heads[0]} and {body.heads[1]}, "
                               f"has no device in the subcircuit")
    if open_devices:
        device = open_devices[0]
        raise LayoutCheckError(f"{cell}: {device.name} ({' '.join(device.nodes)} {device.model}) has no body "
                               f"in the layout")

    # dummies by node, marker and size
    groups = {}
    for body in bodies:
        if body.heads[0] == body.heads[1]:
            net = body.heads[0]
            node = net if net in ports else net_of.get(net)
            if node is None:
                raise LayoutCheckError(f"{cell}: the {body.where()} has both heads on {net}, which is no port "
                                       f"and which no walk reached")
            body.run = (net, net)
            groups.setdefault((node, body.marker), ([], []))[0].append(body)
    for device in devices:
        if device.nodes[0] == device.nodes[1]:
            groups.setdefault((device.nodes[0], device.marker), ([], []))[1].append(device)
    for (node, marker), (group_bodies, group_devices) in groups.items():
        group_bodies.sort(key=lambda body: (body.width_nm, body.length_nm))
        group_devices.sort(key=lambda device: (device.width_um, device.length_um))
        if len(group_bodies) > len(group_devices):
            raise LayoutCheckError(f"{cell}: the {group_bodies[len(group_devices)].where()} is one of "
                                   f"{len(group_bodies)} {MARKERS[marker][0]} dummies on {node}, where the "
                                   f"subcircuit holds {len(group_devices)}")
        if len(group_devices) > len(group_bodies):
            raise LayoutCheckError(f"{cell}: {group_devices[len(group_bodies)].name} is one of "
                                   f"{len(group_devices)} dummies on {node}, where the layout holds "
                                   f"{len(group_bodies)} {MARKERS[marker][0]} dummies")
        matches += [Match(body, device) for body, device in zip(group_bodies, group_devices)]
    return matches


def check_resistors(cell, subcircuit):
    """Every resistor body of a cell matched with its device, or None for a cell without either."""
    bodies = read_bodies(cell)
    ports, devices = read_subcircuit(subcircuit, cell.name)
    if not bodies and not devices:
        return None
    return ResistorResult(cell.name, bodies, match_bodies(cell.name, bodies, devices, ports))


def worst_resistor(results):
    """The cell and match of largest error over every cell; ties keep the first."""
    most = None
    for result in results:
        match = result.worst()
        if most is None or match.error_pct > most[1].error_pct:
            most = (result.cell, match)
    if most is None:
        raise LayoutCheckError("no gallery cell holds a resistor")
    return most


def owner_of(run, ring_ports):
    """The stated name of the resistor whose run a body lies on: Sk between T(k-1) and Tk, A, B or R between
    their ports, a dummy with both heads on a ring port, and None for anything else."""
    if run is None:
        return None
    if run[0] == run[1]:
        return DUMMY if run[0] in ring_ports else None
    if frozenset(run) in PAIRS:
        return PAIRS[frozenset(run)]
    taps = sorted(int(port[1:]) for port in run if re.fullmatch(r"T\d+", port))
    return f"S{taps[1]}" if len(taps) == 2 and taps[1] == taps[0] + 1 else None


def body_rows(bodies):
    """Bodies in rows, a row holding the bodies whose heights overlap, rows bottom up, bodies left to right."""
    rows = []
    for body in sorted(bodies, key=lambda body: (body.box.bottom, body.box.left)):
        if rows and body.box.bottom < max(each.box.top for each in rows[-1]):
            rows[-1].append(body)
        else:
            rows.append([body])
    return [sorted(row, key=lambda body: body.box.left) for row in rows]


def check_resistor_rows(name, found, intent):
    """Columns out of the stated order, row ends without a dummy and, for a pair, the centroid error of a cell."""
    try:
        record = intent["resistors"]
        stated, held = record["rows"], record["centroid_held"]
        if not isinstance(stated, list) or not stated or not all(isinstance(row, list) for row in stated):
            raise TypeError(f"rows is not a list of rows: {stated!r}")
        if not isinstance(held, bool):
            raise TypeError(f"centroid_held is not true or false: {held!r}")
        ring_ports = {ring["port"] for ring in intent.get("rings", [])}
    except (KeyError, TypeError) as error:
        raise LayoutCheckError(f"{name}: the sizing record states no usable resistor rows: {error}") from error
    if found is None:
        raise LayoutCheckError(f"{name}: the sizing record states resistor rows, and the layout holds no body")
    rows = body_rows(found.bodies)
    labels = [[owner_of(body.run, ring_ports) for body in row] for row in rows]
    missing = sum((row[0] != DUMMY) + (row[-1] != DUMMY) for row in labels)
    result = PatternResult(name, labels, order_errors(labels, stated), missing, held=held)
    if intent.get("pattern") == "pair":
        points = {}
        for side in ("A", "B"):
            boxes = [body.box for row, owners in zip(rows, labels) for body, owner in zip(row, owners)
                     if owner == side]
            if not boxes:
                raise LayoutCheckError(f"{name}: no body of resistor {side} was found, so its centroid is "
                                       f"not defined")
            points[side] = centroid(boxes)
        result.centroid_error_nm = math.dist(points["A"], points["B"])
    return result
