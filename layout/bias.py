import klayout.db as db

from myskyclassdcells.block import Block, BlockError, arguments

# instance, cell and the block net of each of its ports, in rows from the top; the PMOS rows lie above the
# channel and the NMOS rows below it
ROWS = [
    [("xmp", "bias_mp_mirror", {"D1": "pb", "D2": "p2", "D3": "IBP0", "D4": "IBP1", "D5": "IBP2", "D6": "IBP3",
                                "D7": "cn", "S": "VDD", "B": "VDD"})],
    [("xmpc", "bias_mp_casc", {"D": "nb", "G": "cp", "S": "p2", "B": "VDD"}),
     ("xmpb", "bias_mp_cbias", {"D": "cp", "G": "cp", "S": "VDD", "B": "VDD"}),
     ("xmsu1", "bias_mp_pullup", {"D": "su1", "G": "cn", "S": "VDD", "B": "VDD"}),
     ("xmsu2", "bias_mp_pullup", {"D": "su2", "G": "cn", "S": "su1", "B": "VDD"}),
     ("xmsu3", "bias_mp_pullup", {"D": "su3", "G": "cn", "S": "su2", "B": "VDD"}),
     ("xmsu4", "bias_mp_pullup", {"D": "x", "G": "cn", "S": "su3", "B": "VDD"})],
    # the halves of MN2 flank the common-centroid row of MN1, so the centroids of MN1 and MN2 coincide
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
# inner nets that the benches probe, labelled on their trunks
PROBED = ["pb", "p2", "cp", "nb", "cn", "n2", "nr"]

# um; instances 4 um apart in a row, n-wells of the PMOS rows 4 um apart, the channel 3 um from each row
GAP = 4.0
CHANNEL_MARGIN = 3.0
TRUNK_SPACE = 0.8
TRUNK_WIDTH = 0.4
# the supply trunks run the length of the block, 2 um wide so that the block's current drops well under 1 mV
SUPPLY_WIDTH = 2.0
RISER_WIDTH = 0.4
RISER_PITCH = 1.5

MET2 = (69, 20)
MET3 = (70, 20)


def nm(value):
    return int(round(value * 1000))


def track_span(cell, pin, cache={}):
    """The x extent (nm, in the cell) of the met2 track under a pin of the cell's GDS."""
    if cell not in cache:
        layout = db.Layout()
        layout.read(f"build/driver/gds/{cell}.gds")
        top = layout.top_cell()
        cache[cell] = list(db.Region(top.begin_shapes_rec(layout.find_layer(*MET2))).merged().each())
    for polygon in cache[cell]:
        box = polygon.bbox()
        if box.left <= pin.x0 and pin.x1 <= box.right and box.bottom <= pin.y0 and pin.y1 <= box.top:
            return box.left, box.right
    raise BlockError(f"{cell}: no met2 track under the pin at {pin}")


def trunk_width(net):
    return SUPPLY_WIDTH if net in ("VDD", "VSS") else TRUNK_WIDTH


def place_rows(block):
    """Instances placed row by row from the top, each row's top GAP under the row above, the channel between the
    PMOS and NMOS rows."""
    placed, rows, top = {}, [], 0.0
    nets = {net for row in ROWS for _, _, ports in row for net in ports.values()}
    channel_height = 2 * CHANNEL_MARGIN + sum(trunk_width(net) + TRUNK_SPACE for net in nets) - TRUNK_SPACE
    channel = None
    for index, row in enumerate(ROWS):
        if index == CHANNEL_ROW:
            channel = (top - channel_height, top)
            top -= channel_height
        x, items = 0.0, []
        for name, cell, ports in row:
            probe = block.place(cell, 0, 0, name=f"{name}_probe")
            block.placed.remove(probe)
            box = probe.bbox
            y = top - box.y1 / 1000
            item = block.place(cell, x - box.x0 / 1000, y, name=name)
            placed[name] = (item, ports)
            items.append(item)
            x += (box.x1 - box.x0) / 1000 + GAP
        rows.append(items)
        top = min(item.bbox.y0 for item in items) / 1000 - GAP
    return placed, channel


def keepouts(block):
    """The x extent (nm, in the block) of every met3 shape of every placed instance, which no riser may cross."""
    out = []
    for item in block.placed:
        layout = db.Layout()
        layout.read(f"build/driver/gds/{item.cell}.gds")
        layer = layout.find_layer(*MET3)
        if layer is None:
            continue
        for polygon in db.Region(layout.top_cell().begin_shapes_rec(layer)).merged().each():
            box = polygon.bbox()
            out.append((item.x + box.left - nm(0.5), item.x + box.right + nm(0.5)))
    return out


def free_x(low, high, span, taken, blocked, centre):
    """A riser position on the 5 nm grid between low and high for a riser over span (y0, y1), RISER_PITCH from
    every taken riser whose span meets it and outside every blocked interval, nearest to centre."""
    start = (low + 4) // 5 * 5
    for x in sorted(range(start, high + 1, 250), key=lambda x: abs(x - centre)):
        if any(abs(x - other) < nm(RISER_PITCH) and y0 < span[1] + nm(RISER_PITCH) and span[0] < y1 + nm(RISER_PITCH)
               for other, y0, y1 in taken):
            continue
        if any(start - nm(RISER_WIDTH) <= x <= stop + nm(RISER_WIDTH) for start, stop in blocked):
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
        trunk_y[net] = nm(top - trunk_width(net) / 2)
        top -= trunk_width(net) + TRUNK_SPACE
    edge = min(item.bbox.x0 for item in block.placed)
    blocked = keepouts(block)

    # a met3 riser from every pin to its net's met4 trunk in the channel
    taken, spans = [], {net: [] for net in nets}
    for name, (item, ports) in placed.items():
        for port, net in ports.items():
            pin = item.pin(port)
            if pin.layer == "metal1":
                low, high = pin.rect.x0 + nm(1.0), pin.rect.x1 - nm(1.0)
            else:
                low, high = track_span(item.cell, item._pins[port][0].rect)
                inset = min(nm(1.0), (high - low - nm(RISER_WIDTH)) // 2)
                low, high = item.x + low + inset, item.x + high - inset
            y = (pin.rect.y0 + pin.rect.y1) // 2 // 5 * 5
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

    # trunks, each port's run to the left edge of the block and labelled there
    for net, xs in spans.items():
        y, width = trunk_y[net], trunk_width(net)
        start = edge + nm(width) // 2 // 5 * 5 if net in PORTS else min(xs)
        # a trunk of one riser is drawn 1 um long, which keeps the least area of met4
        block.wire("metal4", [(start, y), (max(max(xs), start + nm(1.0)), y)], width)
        if net in PORTS:
            block.port(net, "metal4", (start, y), width)
        elif net in PROBED:
            block.net_label(net, "metal4", (min(xs), y), width)
    block.write()


if __name__ == "__main__":
    main()
