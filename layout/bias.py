from myskyclassdcells.block import Block, BlockError, arguments
from myskyclassdcells.geometry import half_down, middle, snap_up, to_nm

# instance rows from the top
ROWS = [
    [("xmp", "bias_mp_mirror", {"D1": "pb", "D2": "p2", "D3": "IBP0", "D4": "IBP1", "D5": "IBP2", "D6": "IBP3",
                                "D7": "cn", "S": "VDD", "B": "VDD"})],
    [("xmpc", "bias_mp_casc", {"D": "nb", "G": "cp", "S": "p2", "B": "VDD"}),
     ("xmpb", "bias_mp_cbias", {"D": "cp", "G": "cp", "S": "VDD", "B": "VDD"}),
     ("xmsu1", "bias_mp_pullup", {"D": "su1", "G": "cn", "S": "VDD", "B": "VDD"}),
     ("xmsu2", "bias_mp_pullup", {"D": "su2", "G": "cn", "S": "su1", "B": "VDD"}),
     ("xmsu3", "bias_mp_pullup", {"D": "su3", "G": "cn", "S": "su2", "B": "VDD"}),
     ("xmsu4", "bias_mp_pullup", {"D": "x", "G": "cn", "S": "su3", "B": "VDD"})],
    # The halves of MN2 flank the common-centroid row of MN1, so the centroids of MN1 and MN2 coincide.
    [("xmn2a", "bias_mn_k", {"D": "n2", "G": "nb", "S": "nr", "B": "VSS"}),
     ("xmn", "bias_mn_mirror", {"D1": "nb", "D2": "IBN0", "D3": "IBN1", "D4": "cp", "D5": "x", "S": "VSS",
                                "B": "VSS"}),
     ("xmn2b", "bias_mn_k", {"D": "n2", "G": "nb", "S": "nr", "B": "VSS"})],
    [("xr", "bias_res", {"P": "nr", "N": "VSS", "B": "VSS"}),
     ("xmnc", "bias_mn_casc", {"D": "pb", "G": "cn", "S": "n2", "B": "VSS"}),
     ("xmk", "bias_mn_kick", {"D1": "x", "D2": "pb", "D3": "cp", "S": "VSS", "B": "VSS"}),
     ("xmnb", "bias_mn_cbias", {"D": "cn", "G": "cn", "S": "VSS", "B": "VSS"})],
]
CHANNEL_ROW = 2
PORTS = ["VDD", "VSS", "IBP0", "IBP1", "IBP2", "IBP3", "IBN0", "IBN1"]
# nets the benches probe
PROBED = ["pb", "p2", "cp", "nb", "cn", "n2", "nr"]

# Lengths in um. The gap between instances keeps the n-wells of the PMOS rows 4 um apart.
GAP = 4.0
CHANNEL_MARGIN = 3.0
TRUNK_SPACE = 0.8
TRUNK_WIDTH = 0.4
# The supply trunks run the length of the block, 2 um wide so that the block's current drops well under 1 mV.
SUPPLY_WIDTH = 2.0
RISER_WIDTH = 0.4
RISER_PITCH = 1.5


def track_span(item, pin):
    """The x extent of the instance's met2 track under one of its pins."""
    for shape in item.shapes("metal2"):
        box = shape.bbox
        if box.x0 <= pin.x0 and pin.x1 <= box.x1 and box.y0 <= pin.y0 and pin.y1 <= box.y1:
            return box.x0, box.x1
    raise BlockError(f"{item.name} ({item.cell}): no met2 track under the pin at {pin}")


def trunk_width(net):
    return SUPPLY_WIDTH if net in ("VDD", "VSS") else TRUNK_WIDTH


def place_rows(block):
    """Instances placed row by row from the top, each row's top GAP under the row above, the channel between the
    PMOS and NMOS rows."""
    placed, top = {}, 0.0
    nets = {net for row in ROWS for _, _, ports in row for net in ports.values()}
    channel_height = 2 * CHANNEL_MARGIN + sum(trunk_width(net) + TRUNK_SPACE for net in nets) - TRUNK_SPACE
    channel = None
    for index, row in enumerate(ROWS):
        if index == CHANNEL_ROW:
            channel = (top - channel_height, top)
            top -= channel_height
        x, items = 0.0, []
        for name, cell, ports in row:
            box = block.instance(cell).bbox
            y = top - box.y1 / 1000
            item = block.place(cell, x - box.x0 / 1000, y, name=name)
            placed[name] = (item, ports)
            items.append(item)
            x += (box.x1 - box.x0) / 1000 + GAP
        top = min(item.bbox.y0 for item in items) / 1000 - GAP
    return placed, channel


def keepouts(block):
    """The x extent of every met3 shape of every placed instance, which no riser may cross."""
    return [(shape.bbox.x0 - to_nm(0.5), shape.bbox.x1 + to_nm(0.5))
            for item in block.placed for shape in item.shapes("metal3")]


def free_x(low, high, span, taken, blocked, centre):
    """A riser position on the 5 nm grid between low and high for a riser over span (y0, y1), RISER_PITCH from
    every taken riser whose span meets it and outside every blocked interval, nearest to centre."""
    pitch, width = to_nm(RISER_PITCH), to_nm(RISER_WIDTH)
    for x in sorted(range(snap_up(low), high + 1, 250), key=lambda x: abs(x - centre)):
        if any(abs(x - other) < pitch and y0 < span[1] + pitch and span[0] < y1 + pitch for other, y0, y1 in taken):
            continue
        if any(left - width <= x <= right + width for left, right in blocked):
            continue
        return x
    raise BlockError(f"no free riser position between {low} and {high} nm")


def main():
    args = arguments("layout/bias.py")
    block = Block("bias", args.build)
    placed, channel = place_rows(block)
    nets = sorted({net for _, ports in placed.values() for net in ports.values()},
                  key=lambda net: (net not in PORTS, PORTS.index(net) if net in PORTS else 0, net))
    trunk_y, top = {}, channel[1] - CHANNEL_MARGIN
    for net in nets:
        trunk_y[net] = to_nm(top - trunk_width(net) / 2)
        top -= trunk_width(net) + TRUNK_SPACE
    edge = min(item.bbox.x0 for item in block.placed)
    blocked = keepouts(block)

    # risers to the trunks
    taken, spans = [], {net: [] for net in nets}
    for name, (item, ports) in placed.items():
        for port, net in ports.items():
            pin = item.pin(port)
            if pin.layer == "metal1":
                low, high = pin.rect.x0 + to_nm(1.0), pin.rect.x1 - to_nm(1.0)
            else:
                low, high = track_span(item, pin.rect)
                inset = min(to_nm(1.0), (high - low - to_nm(RISER_WIDTH)) // 2)
                low, high = low + inset, high - inset
            y = middle(pin.rect.y0, pin.rect.y1)
            span = (min(y, trunk_y[net]), max(y, trunk_y[net]))
            try:
                x = free_x(low, high, span, taken, blocked, pin.centre[0])
            except BlockError as error:
                raise BlockError(f"{name} {port}: {error}") from None
            taken.append((x,) + span)
            if pin.layer == "metal1":
                block.via((x, y), "metal1", "metal3")
            else:
                block.via((x, y), "metal2", "metal3")
            block.wire("metal3", [(x, y), (x, trunk_y[net])], RISER_WIDTH)
            block.via((x, trunk_y[net]), "metal3", "metal4")
            spans[net].append(x)

    # trunks and ports
    for net, xs in spans.items():
        y, width = trunk_y[net], trunk_width(net)
        start = edge + half_down(to_nm(width)) if net in PORTS else min(xs)
        # A trunk of one riser is drawn 1 um long, which keeps the least area of met4.
        block.wire("metal4", [(start, y), (max(max(xs), start + to_nm(1.0)), y)], width)
        if net in PORTS:
            block.port(net, "metal4", (start, y), width)
        elif net in PROBED:
            block.net_label(net, "metal4", (min(xs), y), width)
    block.write()


if __name__ == "__main__":
    main()
