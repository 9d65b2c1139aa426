from myskyclassdcells.block import Block, BlockError, arguments, via_shapes
from myskyclassdcells.geometry import Rect, half_down, middle, snap_down

LEVELS = 5
TAPS = 2 ** LEVELS
CODES = [f"{kind}{bit}" for bit in range(LEVELS) for kind in ("TRIMF", "TB")]
PORTS = ["VDD", "VSS"] + [f"TRIMF{bit}" for bit in range(LEVELS)] + ["FORCE", "SENSE"]

# tree, side, orientation, code and tree channels
# Both rows of a tree turn their A and B pins to the tree channel between them, so the inner row takes its code
# lines from the tap channel and the outer row from the outer channel.
ROWS = {"R1": ("force", 0, "0", "C_low", "C_mid"), "R2": ("force", 1, "v", "C_top", "C_mid"),
        "S1": ("sense", 0, "v", "S_high", "S_mid"), "S2": ("sense", 1, "0", "S_bot", "S_mid")}
TAP_CHANNELS = {"force": "C_low", "sense": "S_high"}

# Lengths in nm. The gate pitches keep the 2 um between high-voltage n-wells, which leaves room for risers.
FORCE_PITCH = 9500
SENSE_PITCH = 7200
INVERTER_GAP = 2500
SPINE_PITCH = 800
SPINE_WIDTH = 400
SUPPLY_WIDTH = 2000
TRACK_PITCH = 800
TRACK_WIDTH = 400
RISER_WIDTH = 400
CHANNEL_MARGIN = 1500
# A riser may leave its pin's track by this much, so a trunk's track is reserved that far around its pins.
REACH = 4500
STEP = 50
PORT_PITCH = 2500

SPACING = {"metal1": 200, "metal2": 200, "metal3": 300, "metal4": 300}
# cell metals routed around
CELL_METALS = ["metal1", "metal2", "metal3"]


def via_pads(point, lower, upper):
    """The pads of a via stack of single contacts on the routing layers."""
    return [(layer, rect) for layer, rect in via_shapes(point, lower, upper) if layer in SPACING]


class Occupancy:
    """Every drawn shape on the routing layers with its net, so that no new wire comes within the layer's spacing
    of another net."""

    BUCKET = 5000

    def __init__(self):
        self.shapes = {layer: {} for layer in SPACING}

    def buckets(self, rect):
        return range(rect.x0 // self.BUCKET - 1, rect.x1 // self.BUCKET + 2)

    def add(self, layer, rect, net):
        for bucket in self.buckets(rect):
            self.shapes[layer].setdefault(bucket, []).append((rect, net))

    def clash(self, layer, rect, net, strict=False):
        """The net of a shape within the layer's spacing of rect. When strict, a shape of the same net clashes too
        when it neither touches rect nor keeps the spacing, as two risers of one net would."""
        gap = SPACING[layer]
        for bucket in self.buckets(rect):
            for other, owner in self.shapes[layer].get(bucket, ()):
                if other.x0 < rect.x1 + gap and rect.x0 < other.x1 + gap \
                        and other.y0 < rect.y1 + gap and rect.y0 < other.y1 + gap:
                    if owner != net:
                        return owner
                    if strict and not (other.x0 <= rect.x1 and rect.x0 <= other.x1 and other.y0 <= rect.y1
                            and rect.y0 <= other.y1):
                        return owner
        return None

    def near(self, rect, net, layer="metal4"):
        """The shapes of net within the layer's spacing of rect."""
        gap = SPACING[layer]
        found = set()
        for bucket in self.buckets(rect):
            for other, owner in self.shapes[layer].get(bucket, ()):
                if owner == net and other.x0 < rect.x1 + gap and rect.x0 < other.x1 + gap \
                        and other.y0 < rect.y1 + gap and rect.y0 < other.y1 + gap:
                    found.add(other)
        return found


class Router:
    def __init__(self, block):
        self.block = block
        self.occupied = Occupancy()

    def draw(self, layer, rect, net):
        owner = self.occupied.clash(layer, rect, net)
        if owner is not None:
            raise BlockError(f"{net} on {layer} at {rect} comes too near {owner}")
        self.occupied.add(layer, rect, net)
        self.block.rect(layer, rect)

    def via(self, point, lower, upper, net):
        for layer, rect in via_pads(point, lower, upper):
            owner = self.occupied.clash(layer, rect, net)
            if owner is not None:
                raise BlockError(f"{net} via at {point} on {layer} comes too near {owner}")
            self.occupied.add(layer, rect, net)
        self.block.via(point, lower, upper)

    def wire(self, layer, start, end, width, net):
        half = width // 2
        (x0, y0), (x1, y1) = start, end
        self.draw(layer, Rect(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half), net)

    def add_instance(self, item, nets):
        """The instance's own shapes, each on the block net of its port, or on a net of its own."""
        for layer in CELL_METALS:
            for shape in item.shapes(layer):
                owner = shape.port or f"{layer}.{shape.index}"
                for piece in shape.pieces:
                    self.occupied.add(layer, piece, nets.get(owner, f"{item.name}.{owner}"))

    def riser(self, pin, net, track_y, reach=REACH):
        """A met3 riser from a met2 pin to the met4 track at track_y, on the pin's track or on a met2 stub that
        extends it sideways; the riser's x is returned."""
        track = self.track_of(pin, net)
        y = middle(pin.rect.y0, pin.rect.y1)
        centre = pin.centre[0]
        inside = range(track.x0 + 200, track.x1 - 200 + 1, STEP)
        outside = range(centre - reach, centre + reach + 1, STEP)
        candidates = sorted(set(inside) | set(outside),
                            key=lambda x: (not (track.x0 + 200 <= x <= track.x1 - 200), abs(x - centre)))
        low, high = min(y, track_y), max(y, track_y)
        for x in candidates:
            x = snap_down(x)
            pads = via_pads((x, y), "metal2", "metal3") + via_pads((x, track_y), "metal3", "metal4")
            shapes = [(layer, rect) for layer, rect in pads if layer in ("metal2", "metal3")]
            shapes.append(("metal3", Rect(x - RISER_WIDTH // 2, low, x + RISER_WIDTH // 2, high)))
            stub = None
            if x < track.x0:
                stub = Rect(x, track.y0, track.x0, track.y1)
            elif x > track.x1:
                stub = Rect(track.x1, track.y0, x, track.y1)
            if stub:
                shapes.append(("metal2", stub))
            if any(self.occupied.clash(layer, rect, net, strict=True) for layer, rect in shapes):
                continue
            # A via of the same net on the track must sit exactly on this one or clear its cuts.
            landing = next(rect for layer, rect in pads if layer == "metal4")
            if any(other != landing for other in self.occupied.near(landing, net)):
                continue
            if stub:
                self.draw("metal2", stub, net)
            self.via((x, y), "metal2", "metal3", net)
            self.wire("metal3", (x, y), (x, track_y), RISER_WIDTH, net)
            self.via((x, track_y), "metal3", "metal4", net)
            return x
        raise BlockError(f"no free riser for {net} from the pin at {pin.rect}")

    def track_of(self, pin, net):
        """The met2 shape under a pin, which its riser may use anywhere along its length."""
        for bucket in self.occupied.buckets(pin.rect):
            for rect, owner in self.occupied.shapes["metal2"].get(bucket, ()):
                if owner == net and rect.x0 <= pin.rect.x0 and pin.rect.x1 <= rect.x1 \
                        and rect.y0 <= pin.rect.y0 and pin.rect.y1 <= rect.y1:
                    return rect
        raise BlockError(f"no met2 track under the pin of {net} at {pin.rect}")


def tree(prefix, net, cell):
    """The gates of one tree from the taps to the root: (name, cell, level, j, side, ports)."""
    gates = []
    for level in range(1, LEVELS + 1):
        bit = level - 1
        for j in range(2 ** (LEVELS - level)):
            output = ("FORCE" if net == "F" else "SENSE") if level == LEVELS else f"{net}{level}_{j}"
            for side in (0, 1):
                source = f"T{2 * j + 1 + side}" if level == 1 else f"{net}{level - 1}_{2 * j + side}"
                on, off = (f"TB{bit}", f"TRIMF{bit}") if side == 0 else (f"TRIMF{bit}", f"TB{bit}")
                gates.append((f"{prefix}{level}_{j}_{side}", cell, level, j, side,
                              {"A": source, "B": output, "EN": on, "ENB": off, "VDD": "VDD", "VSS": "VSS"}))
    return gates


def columns():
    """The pair columns of a tree from left to right: the root first, then each level down to the leaves."""
    order = []
    for level in range(LEVELS, 0, -1):
        order += [(level, j) for j in range(2 ** (LEVELS - level))]
    return order


def place(block, cell, left, bottom, orientation, name):
    """The instance placed with its bounding box's lower left corner at (left, bottom) nm."""
    box = block.instance(cell, orientation=orientation).bbox
    x, y = snap_down(left - box.x0), snap_down(bottom - box.y0)
    return block.place(cell, x / 1000, y / 1000, orientation, name=name)


class FloorPlan:
    """The block's instances in rows and channels from the bottom up: the sense tree's code channel, row S2, its
    tree channel, row S1, the tap channel, the string, the force tree's tap channel, row R1, its tree channel, row
    R2 and its code channel. The inverters, the code spines and the supply spines stand at the left edge."""

    def __init__(self, build, heights=None):
        self.block = Block("r1", build)
        self.router = Router(self.block)
        heights = heights or {}
        inverter = self.block.instance("r1_inv").bbox
        self.spine_x = {net: inverter.width + 1500 + index * SPINE_PITCH for index, net in enumerate(CODES)}
        self.spine_x["VSS"] = self.spine_x[CODES[-1]] + SPINE_PITCH + SUPPLY_WIDTH // 2
        self.spine_x["VDD"] = self.spine_x["VSS"] + SUPPLY_WIDTH + 1000
        rows_left = self.spine_x["VDD"] + SUPPLY_WIDTH // 2 + 2500

        # leaf columns over the taps
        string = self.block.instance("r1_string")
        taps_centre = middle(string.pin("T1").centre[0], string.pin(f"T{TAPS}").centre[0])
        leaves = 2 ** (LEVELS - 1)
        upper = len(columns()) - leaves
        force_box, sense_box = self.block.instance("r1_tg_force").bbox, self.block.instance("r1_tg_sense").bbox
        centre = rows_left + upper * FORCE_PITCH + half_down((leaves - 1) * FORCE_PITCH + force_box.width)
        lefts = {"force": rows_left,
                 "sense": centre - upper * SENSE_PITCH - half_down((leaves - 1) * SENSE_PITCH + sense_box.width)}

        # rows and channels
        y, self.bottoms = 0, {}
        for key, height in [("S_bot", None), ("S2", sense_box.height), ("S_mid", None), ("S1", sense_box.height),
                            ("S_high", None), ("string", string.bbox.height), ("C_low", None), ("R1", force_box.height),
                            ("C_mid", None), ("R2", force_box.height), ("C_top", None)]:
            self.bottoms[key] = y
            y += height if height is not None else heights.get(key, 0) + 2 * CHANNEL_MARGIN
        self.top = y

        # instances
        self.string = place(self.block, "r1_string", centre - taps_centre + string.bbox.x0, self.bottoms["string"], "0",
                            "XS")
        self.router.add_instance(self.string, {"B": "VSS", "T0": "VSS",
                                               **{f"T{n}": f"T{n}" for n in range(1, TAPS + 1)}})
        self.gates = []
        for prefix, tree_net, cell, pitch, kind in (("XF", "F", "r1_tg_force", FORCE_PITCH, "force"),
                                                    ("XT", "S", "r1_tg_sense", SENSE_PITCH, "sense")):
            order = columns()
            for name, gate_cell, level, j, side, nets in tree(prefix, tree_net, cell):
                row = next(key for key, (row_kind, row_side, _, _, _) in ROWS.items()
                           if row_kind == kind and row_side == side)
                left = lefts[kind] + order.index((level, j)) * pitch
                item = place(self.block, gate_cell, left, self.bottoms[row], ROWS[row][2], name)
                self.router.add_instance(item, nets)
                self.gates.append((item, row, nets))
        self.inverters = []
        step = inverter.height + INVERTER_GAP
        bottom = self.bottoms["string"] + string.bbox.height // 2 - LEVELS * step // 2
        for bit in range(LEVELS):
            nets = {"A": f"TRIMF{bit}", "Y": f"TB{bit}", "VDD": "VDD", "VSS": "VSS"}
            item = place(self.block, "r1_inv", 0, bottom + bit * step, "0", f"XI{bit}")
            self.router.add_instance(item, nets)
            self.inverters.append((item, nets))
        self.edge_ports = {}

    def track_y(self, channel, index):
        return self.bottoms[channel] + CHANNEL_MARGIN + TRACK_PITCH // 2 + index * TRACK_PITCH

    def connections(self):
        """Every gate pin but the supplies with its net and the channel of its net's trunk."""
        found = []
        for item, row, nets in self.gates:
            kind, _, _, code_channel, tree_channel = ROWS[row]
            for port in ("A", "B", "EN", "ENB"):
                net = nets[port]
                if port in ("EN", "ENB"):
                    channel = code_channel
                elif net.startswith("T"):
                    channel = TAP_CHANNELS[kind]
                else:
                    channel = tree_channel
                found.append((item.pin(port), net, channel))
        return found

    def tracks(self):
        """Each trunk's track in its channel by the left-edge rule, and the height of each channel's tracks."""
        spans = {}
        for pin, net, channel in self.connections():
            x = pin.centre[0]
            low, high = spans.get((channel, net), (x, x))
            spans[(channel, net)] = (min(low, x - REACH - 500), max(high, x + REACH + 500))
        for n in range(1, TAPS + 1):
            x = self.string.pin(f"T{n}").centre[0]
            for channel in TAP_CHANNELS.values():
                low, high = spans[(channel, f"T{n}")]
                spans[(channel, f"T{n}")] = (min(low, x - 500), max(high, x + 500))
        for (channel, net), (low, high) in list(spans.items()):
            if net in self.spine_x:
                spans[(channel, net)] = (self.spine_x[net] - 500, high)
            elif net in ("FORCE", "SENSE"):
                spans[(channel, net)] = (0, high)
        tracks, heights = {}, {}
        for channel in sorted({channel for channel, _ in spans}):
            ends = []
            for (key, net), (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
                if key != channel:
                    continue
                index = next((i for i, end in enumerate(ends) if end + 1000 < low), len(ends))
                if index == len(ends):
                    ends.append(high)
                else:
                    ends[index] = high
                tracks[(channel, net)] = index
            heights[channel] = len(ends) * TRACK_PITCH
        return tracks, heights

    def spines(self):
        for net, x in self.spine_x.items():
            width = SUPPLY_WIDTH if net in ("VDD", "VSS") else SPINE_WIDTH
            self.router.wire("metal3", (x, 1000), (x, self.top - 1000), width, net)

    def signals(self, tracks):
        """Risers from the taps and the gate pins to their trunks, the taps first since their x is fixed, then the
        longest; the trunks, joined to the code spines, and FORCE and SENSE run to the edge."""
        router = self.router
        reached = {key: [] for key in tracks}
        for n in range(1, TAPS + 1):
            pin, net = self.string.pin(f"T{n}"), f"T{n}"
            x, y = pin.centre[0], middle(pin.rect.y0, pin.rect.y1)
            low = self.track_y(TAP_CHANNELS["sense"], tracks[(TAP_CHANNELS["sense"], net)])
            high = self.track_y(TAP_CHANNELS["force"], tracks[(TAP_CHANNELS["force"], net)])
            router.via((x, y), "metal2", "metal3", net)
            router.wire("metal3", (x, low), (x, high), RISER_WIDTH, net)
            for channel, end in ((TAP_CHANNELS["sense"], low), (TAP_CHANNELS["force"], high)):
                router.via((x, end), "metal3", "metal4", net)
                reached[(channel, net)].append(x)
        connections = self.connections()
        connections.sort(key=lambda item: -abs(item[0].centre[1] - self.track_y(item[2], tracks[item[2], item[1]])))
        for pin, net, channel in connections:
            reached[(channel, net)].append(router.riser(pin, net, self.track_y(channel, tracks[(channel, net)])))

        for (channel, net), xs in reached.items():
            y = self.track_y(channel, tracks[(channel, net)])
            if net in self.spine_x:
                xs = xs + [self.spine_x[net]]
                router.via((self.spine_x[net], y), "metal3", "metal4", net)
            elif net in ("FORCE", "SENSE"):
                xs = xs + [TRACK_WIDTH // 2]
                self.edge_ports[net] = ((TRACK_WIDTH // 2, y), TRACK_WIDTH)
            # A trunk whose risers all land at one x is drawn 1 um long, which keeps the least area of met4.
            low, high = min(xs), max(xs)
            if high - low < 1000:
                centre = middle(low, high)
                low, high = centre - 500, centre + 500
            router.wire("metal4", (low, y), (high, y), TRACK_WIDTH, net)

    def supplies(self):
        """The rails of every row strapped along the row on met1 to the supply spines, the string's bottom tap and
        guard ring on VSS, and every pin of the inverters on its spine."""
        router, spine_x = self.router, self.spine_x
        for row in ROWS:
            items = [item for item, key, _ in self.gates if key == row]
            for net in ("VDD", "VSS"):
                pins = [item.pin(net) for item in items]
                rail = pins[0].rect
                router.draw("metal1", Rect(spine_x[net] - SUPPLY_WIDTH // 2, rail.y0,
                                           max(pin.rect.x1 for pin in pins), rail.y1), net)
                router.via((spine_x[net], middle(rail.y0, rail.y1)), "metal1", "metal3", net)

        # string
        pin = self.string.pin("T0")
        x, y = pin.centre[0], middle(pin.rect.y0, pin.rect.y1)
        router.via((x, y), "metal2", "metal4", "VSS")
        # A lone via pad is under the least area of met3, so a larger patch of met3 is drawn.
        router.draw("metal3", Rect(x - 220, y - 400, x + 220, y + 400), "VSS")
        router.wire("metal4", (spine_x["VSS"], y), (x, y), TRACK_WIDTH, "VSS")
        router.via((spine_x["VSS"], y), "metal3", "metal4", "VSS")
        # The ring's left side is as wide as its top side, which carries the pin B.
        ring = self.string.pin("B").rect
        ring_y = self.bottoms["string"] + half_down(self.string.bbox.height)
        router.wire("metal1", (spine_x["VSS"], ring_y), (ring.x0 + half_down(ring.height), ring_y), 400, "VSS")
        router.via((spine_x["VSS"], ring_y), "metal1", "metal3", "VSS")

        # inverters
        for item, nets in self.inverters:
            for port, net in nets.items():
                pin = item.pin(port)
                track = router.track_of(pin, net)
                y = middle(pin.rect.y0, pin.rect.y1)
                router.draw("metal2", Rect(track.x1, track.y0, spine_x[net], track.y1), net)
                router.via((spine_x[net], y), "metal2", "metal3", net)

    def ports(self):
        """The supplies and code inputs in met4 from their spines to the left edge, then every port labelled in the
        order of the block's subcircuit."""
        port_y = self.bottoms["string"] + self.string.bbox.height - 2000
        for net in ["VDD", "VSS"] + [f"TRIMF{bit}" for bit in range(LEVELS)]:
            width = 1000 if net in ("VDD", "VSS") else TRACK_WIDTH
            self.router.wire("metal4", (width // 2, port_y), (self.spine_x[net], port_y), width, net)
            self.router.via((self.spine_x[net], port_y), "metal3", "metal4", net)
            self.edge_ports[net] = ((width // 2, port_y), width)
            port_y -= PORT_PITCH
        for net in PORTS:
            point, width = self.edge_ports[net]
            self.block.port(net, "metal4", point, width / 1000)


def main():
    args = arguments("layout/r1.py")
    # The trunks' tracks depend on x alone, so a first plan with empty channels sizes them.
    _, heights = FloorPlan(args.build).tracks()
    plan = FloorPlan(args.build, heights)
    tracks, _ = plan.tracks()
    plan.spines()
    plan.signals(tracks)
    plan.supplies()
    plan.ports()
    plan.block.write()


if __name__ == "__main__":
    main()
