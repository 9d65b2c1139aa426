from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# GDS layer and datatype of the kit's drawing and label layers
DRAWN = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "polyres": (66, 13), "diffres": (65, 13),
    "capm": (89, 44),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN_DATATYPE = 16

# cut layer below each wiring layer, bottom up
WIRES = ["li1", "met1", "met2", "met3", "met4", "met5"]
CUTS = {"li1": "licon", "met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3", "met5": "via4"}

# a MIM capacitor's top plate (capm) is a conductor of its own, which a via3 cut over it (mimcc) joins to met4
PLATE, PLATE_CUT = "capm", "mimcc"


class LayoutCheckError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    layer: str
    point: db.Point


@dataclass
class Net:
    name: str
    regions: dict = field(default_factory=dict)

    def on(self, layer):
        return self.regions.get(layer, db.Region())


@dataclass
class CellLayout:
    name: str
    regions: dict
    nets: list
    pins: list

    def net(self, name):
        for net in self.nets:
            if net.name == name:
                return net
        raise LayoutCheckError(f"{self.name}: no net carries the pin {name}")


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"cannot read the layout {path}: {error}") from error
    return layout


def top_cell(layout, path):
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutCheckError(f"{path} holds {len(tops)} top cells, expected one")
    return tops[0]


def read_cell(path):
    """The top cell of a GDS, as cell_layout gives it."""
    layout = read_layout(path)
    return cell_layout(layout, top_cell(layout, path))


def cell_layout(layout, top):
    """Merged regions of the drawing layers, nets by connectivity, and the pins of one cell of a layout."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions, extracted = {}, {}
    for name, (number, datatype) in DRAWN.items():
        index = layout.find_layer(number, datatype)
        regions[name] = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        regions[name].merge()
    for name in ("diff", "poly", "tap", "polyres", "diffres", PLATE) + tuple(WIRES) + tuple(CUTS.values()):
        index = layout.find_layer(*DRAWN[name])
        extracted[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
    regions[PLATE_CUT] = regions["via3"] & regions[PLATE]
    regions["via3"] = regions["via3"] - regions[PLATE]
    drawn_via3 = extracted.pop("via3")
    extracted[PLATE_CUT] = drawn_via3 & extracted[PLATE]
    extracted["via3"] = drawn_via3 - extracted[PLATE]
    l2n.register(extracted[PLATE_CUT], PLATE_CUT)
    l2n.register(extracted["via3"], "via3_plain")

    # source and drain diffusion is diffusion outside the gates; a resistor body, under the kit's poly.res or
    # diff.res marker, conducts nothing here, so its two heads are two nets
    extracted["poly"] = extracted["poly"] - extracted["polyres"]
    l2n.register(extracted["poly"], "poly_wire")
    extracted["sd"] = extracted["diff"] - extracted["poly"] - extracted["diffres"]
    l2n.register(extracted["sd"], "sd")
    for name in ("sd", "poly", "tap", PLATE) + tuple(WIRES):
        l2n.connect(extracted[name])
    for lower in ("sd", "poly", "tap"):
        l2n.connect(extracted[lower], extracted["licon"])
    l2n.connect(extracted["licon"], extracted["li1"])
    for upper, lower in zip(WIRES[1:], WIRES):
        l2n.connect(extracted[lower], extracted[CUTS[upper]])
        l2n.connect(extracted[CUTS[upper]], extracted[upper])
    l2n.connect(extracted[PLATE], extracted[PLATE_CUT])
    l2n.connect(extracted[PLATE_CUT], extracted["met4"])

    pins = []
    for layer, (number, datatype) in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        text = l2n.make_text_layer(index, f"{layer}_label")
        l2n.connect(extracted[layer], text)
        for shape in top.shapes(index).each():
            if shape.is_text():
                pins.append(Pin(shape.text.string, layer, shape.text.trans.disp.to_p()))
    l2n.extract_netlist()

    nets = []
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise LayoutCheckError(f"no circuit extracted for {top.name}")
    for net in circuit.each_net():
        shapes = {}
        for name in ("sd", "tap", "poly", PLATE, PLATE_CUT) + tuple(WIRES) + tuple(CUTS.values()):
            region = l2n.shapes_of_net(net, extracted[name], True)
            if not region.is_empty():
                shapes[name] = region.merged()
        nets.append(Net(net.expanded_name(), shapes))
    regions["sd"] = (regions["diff"] - regions["poly"]).merged()
    return CellLayout(top.name, regions, nets, pins)
