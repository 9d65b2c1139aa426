from myskyclassdcells.block import Block, arguments


def main():
    args = arguments("layout/demo.py")
    block = Block("demo", args.build)
    n = block.place("demo_n", 0, 0, name="mn")
    p = block.place("demo_p", 0, 16, name="mp")
    right = max(n.bbox.x1, p.bbox.x1)

    # gates and drains joined by met3 risers beside the devices
    for port, name, x in (("G", "A", right + 2000), ("D", "Y", right + 4000)):
        low, high = n.pin(port).centre, p.pin(port).centre
        block.wire("metal2", [low, (x, low[1])], 0.3)
        block.wire("metal2", [high, (x, high[1])], 0.3)
        block.via((x, low[1]), "metal2", "metal3")
        block.via((x, high[1]), "metal2", "metal3")
        block.wire("metal3", [(x, low[1]), (x, high[1])], 0.4)
        block.port(name, "metal3", (x, (low[1] + high[1]) // 2))

    # sources out on met2 to the body ring's left side
    for device, supply in ((n, "VSS"), (p, "VDD")):
        source = device.pin("S").centre
        ring = (device.bbox.x0 + 205, source[1])
        block.wire("metal2", [source, ring], 0.3)
        block.via(ring, "metal1", "metal2")
        block.port(supply, "metal1", device.pin("B").centre, 0.2)
    block.write()


if __name__ == "__main__":
    main()
