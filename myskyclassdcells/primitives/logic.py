import math
from dataclasses import dataclass, field

from ..geometry import Layout, Rect, centered, half_down, middle, snap_down, snap_up
from ..limits import cuts_needed, load_limits
from ..tech import BODY_CURRENT_SHARE, GRID_NM, PIN_HALF, RISER_ENCLOSURE, RISER_SPACE, RULES, contact_width
from .arrangement import Role
from .base import Device, Instance, PrimitiveError, check_device, check_name, check_number, grid_nm
from .channel_limit import check_channel
from .matched import MatchedRows, RingSize, check_size, draw_matched, matched_record, riser_width, via_area
from .ring import given_width

NMOS = ("nfet_g5v0d10v5",)
PMOS = ("pfet_g5v0d10v5",)
SUPPLY = {"n": "VSS", "p": "VDD"}
DUMMIES = 1

# the n-well of the PMOS ring lies this far above the p-tap ring of the NMOS, which keeps the well clear of the
# p-tap and the two thick-oxide regions apart (hvi.2a)
PART_GAP = 800


@dataclass(frozen=True)
class LogicSizes:
    """Devices and sizes of a logic cell as given, in um, with its design current and ring width."""
    nmos: str
    pmos: str
    wn: float
    ln: float
    fingers_n: int
    wp: float
    lp: float
    fingers_p: int
    current_ma: float
    ring_width: float = None


@dataclass(frozen=True)
class PartSize:
    """The kit's short name, finger width and length in nm and finger count of one part's devices."""
    device: str
    width_nm: int
    length_nm: int
    fingers: int


@dataclass(frozen=True)
class LogicCircuit:
    """A logic cell's devices by part (n, p) with their gate, drain and source nets, each part's rows of
    (device, units) pairs, the ports and inner nets, and the nets (gates) that carry no design current."""
    primitive: str
    ports: list
    roles: dict
    rows: dict
    inner: list = field(default_factory=list)
    passive: tuple = ()


def checked_sizes(sizes):
    """Both parts' sizes in nm, checked as every primitive does, and the ring width in nm."""
    short_n = check_device(sizes.nmos, NMOS, "nmos")
    short_p = check_device(sizes.pmos, PMOS, "pmos")
    check_size(short_n, sizes.wn, sizes.ln, ("wn", "ln"))
    check_size(short_p, sizes.wp, sizes.lp, ("wp", "lp"))
    check_number("fingers_n", sizes.fingers_n, minimum=1, integer=True)
    check_number("fingers_p", sizes.fingers_p, minimum=1, integer=True)
    check_number("current_ma", sizes.current_ma, positive=True)
    ring_nm = given_width("ring_width", sizes.ring_width)
    parts = {"n": PartSize(short_n, grid_nm("wn", sizes.wn), grid_nm("ln", sizes.ln), int(sizes.fingers_n)),
             "p": PartSize(short_p, grid_nm("wp", sizes.wp), grid_nm("lp", sizes.lp), int(sizes.fingers_p))}
    for kind, part in parts.items():
        check_channel(part.device, part.width_nm, part.length_nm, part.fingers, sizes.current_ma,
                      parameter=f"fingers_{kind}")
    return parts, ring_nm


def rect_of(values, dx=0, dy=0):
    return Rect(*values).moved(dx, dy)


def draw_part(kind, size, roles, rows, terminals, ring_ma, ring_nm, limits, shared):
    """One half of a logic cell: its rows in one body ring, from the matched-row generator, with the body
    named for its supply. The track of each shared net that faces the other part is sized for the net's current,
    because the connector lands there."""
    specs = [{"device": size.device, "width_nm": size.width_nm, "length_nm": size.length_nm, "fingers": row,
              "width_parameter": f"w{kind}"} for row in rows]
    currents = {net: terminals[net] for role in roles.values() for net in (role.gate, role.drain, role.source)}
    facing = {net: "top" if kind == "n" else "bottom" for net in shared}
    layout, devices, sizing = draw_matched(MatchedRows(specs, roles, DUMMIES, currents, carried=facing),
                                           RingSize(ring_ma, ring_nm), limits)
    body = SUPPLY[kind]
    renamed = []
    for device in devices:
        name = device.name.replace("XDUMMY", f"XD{kind.upper()}")
        renamed.append(Device(name, device.nets[:3] + (body,), device.model, device.params))
    return {"kind": kind, "layout": layout, "devices": renamed, "sizing": sizing, "body": body,
            "tracks": sizing["tracks_nm"]}


def supply_ties(layout, part, current_ma, limits, dx, dy):
    """met2 from each end of every track of the part's supply out over its ring's sides, with via1 down onto the
    ring, so that the ring carries the supply current to the sources; the pads, left end first."""
    sizing = part["sizing"]
    outer = rect_of(sizing["ring_outer_nm"], dx, dy)
    ring = sizing["body_ring"]["width_nm"]
    tracks = [place for place in part["tracks"] if place["net"] == part["body"]]
    if not tracks:
        return []
    per_pad = math.ceil(cuts_needed(limits, "via1", current_ma) / (2 * len(tracks)))
    rows = max(1, per_pad)
    via_height = contact_width("via1", rows)
    pads = []
    for place in tracks:
        track = rect_of(place["rect_nm"], dx, dy)
        yc = middle(track.y0, track.y1)
        for x0, x1 in ((outer.x0, outer.x0 + ring), (outer.x1 - ring, outer.x1)):
            xc = middle(x0, x1)
            if xc - RULES["via1"].value // 2 < x0 + RULES["met1_via1_end"].value:
                raise PrimitiveError("ring_width", f"a ring of {ring / 1000} um holds no via1 column")
            via = centered(xc, yc, RULES["via1"].value, snap_up(via_height, 10))
            pad = Rect(x0, min(track.y0, via.y0 - RULES["met1_via1_end"].value), x1,
                       max(track.y1, via.y1 + RULES["met1_via1_end"].value))
            if pad.y0 < outer.y0 or pad.y1 > outer.y1:
                raise PrimitiveError("current_ma", f"{current_ma} mA needs more via1 onto the ring than its sides hold")
            layout.paint("metal2", pad)
            layout.paint("metal2", Rect(min(x1, track.x0), track.y0, max(x0, track.x1), track.y1))
            layout.paint("via1", via)
            pads.append(pad)
    return pads


def label_rect(track):
    centre = middle(track.x0, track.x1)
    return Rect(centre - PIN_HALF, track.y0, centre + PIN_HALF, track.y1)


def pin_track(parts, net):
    """The track that holds a net's pin: the topmost track where the net's stripes land, so that the pin lies on the
    wires that carry their current, or the topmost track of a net without stripes."""
    places = [(place, part) for part in parts for place in part["tracks"] if place["net"] == net]
    landing = [item for item in places if item[0]["stripes"]]
    place, part = max(landing or places, key=lambda item: item[0]["rect_nm"][3] + part_offset(item[1])[1])
    return rect_of(place["rect_nm"], *part_offset(part))


def part_offset(part):
    return part.get("offset", (0, 0))


def expand(circuit, part_sizes, current_ma):
    """Roles of the devices with their design current, rows of fingers, and the design current of every net."""
    roles = {kind: {key: Role(key, *nets, current_ma) for key, nets in circuit.roles[kind].items()} for kind in "np"}
    rows = {kind: [[key for key, count in row for _ in range(count * part_sizes[kind].fingers)]
                for row in circuit.rows[kind]] for kind in "np"}
    nets = {net for kind in "np" for role in roles[kind].values() for net in (role.gate, role.drain, role.source)}
    terminals = {net: 0 if net in circuit.passive else current_ma for net in sorted(nets)}
    return roles, rows, terminals


def draw_logic(name, circuit, sizes, part_sizes, ring_nm, limits):
    """One cell of an NMOS part in a p-tap ring below a PMOS part in an n-well ring, with the nets that both parts
    hold joined by met3 over the rows.

    Where the supply feeds sources it is tied to its ring at both ends of each of its tracks and is labelled on
    the tie; a supply that is only a body is labelled on its ring. Inner nets are labelled without a port, so
    that the geometry bench finds them.
    """
    current_ma = sizes.current_ma
    roles, rows, terminals = expand(circuit, part_sizes, current_ma)
    stripes = {role.source for kind in "np" for role in roles[kind].values()} | \
              {role.drain for kind in "np" for role in roles[kind].values()}
    held = [{net for role in roles[kind].values() for net in (role.gate, role.drain, role.source)} for kind in "np"]
    joined = (held[0] & held[1]) - set(SUPPLY.values())
    parts = []
    for kind in "np":
        ring_ma = current_ma if SUPPLY[kind] in stripes else current_ma * BODY_CURRENT_SHARE
        terminals.setdefault(SUPPLY[kind], ring_ma)
        parts.append(draw_part(kind, part_sizes[kind], roles[kind], rows[kind], terminals, ring_ma, ring_nm, limits,
                               joined))
    low, high = parts

    # PMOS part above the NMOS part
    below, above = low["layout"].bbox(), high["layout"].bbox()
    outer_n, outer_p = Rect(*low["sizing"]["ring_outer_nm"]), Rect(*high["sizing"]["ring_outer_nm"])
    dx = half_down((outer_n.x0 + outer_n.x1) - (outer_p.x0 + outer_p.x1))
    dy = below.y1 + PART_GAP - above.y0
    high["offset"] = (dx, dy)
    layout = Layout()
    layout.add(low["layout"], labels=False)
    layout.add(high["layout"], dx, dy, labels=False)

    ties = {}
    for part in parts:
        if part["body"] in stripes:
            ties[part["body"]] = supply_ties(layout, part, terminals[part["body"]], limits, *part_offset(part))

    # met3 connectors between the parts
    shared = [net for net in dict.fromkeys(place["net"] for place in low["tracks"])
              if net not in SUPPLY.values() and any(place["net"] == net for place in high["tracks"])]
    ends = {}
    for net in shared:
        bottom = max((rect_of(p["rect_nm"]) for p in low["tracks"] if p["net"] == net), key=lambda r: r.y1)
        top = min((rect_of(p["rect_nm"], dx, dy) for p in high["tracks"] if p["net"] == net), key=lambda r: r.y0)
        ends[net] = (bottom, top, riser_width(limits, terminals[net], [bottom.height, top.height]))
    spans = [between_risers(part) for part in parts]
    left, right = max(span[0] for span in spans), min(span[1] for span in spans)
    needed = sum(width for _, _, width in ends.values()) + RISER_SPACE * (len(ends) - 1)
    if needed > right - left:
        raise PrimitiveError("fingers_n", f"{len(ends)} nets joined between the risers, "
                                          f"{(right - left) / 1000} um apart, need {needed / 1000} um; "
                                          f"use more fingers")
    x = snap_down((left + right) // 2 - needed // 2, 2 * GRID_NM)
    connectors = {}
    for net, (bottom, top, width) in ends.items():
        centre = x + width // 2
        vias = [via_area("via2", centre, track, width - 2 * RISER_ENCLOSURE, track.height) for track in (bottom, top)]
        for via in vias:
            layout.paint("via2", via)
        layout.paint("metal3", Rect(x, vias[0].y0 - RISER_ENCLOSURE, x + width, vias[1].y1 + RISER_ENCLOSURE))
        connectors[net] = [x, x + width]
        x += width + RISER_SPACE

    # port pins, then inner nets
    ports = list(circuit.ports)
    for net in ports + list(circuit.inner):
        if net in ties and ties[net]:
            layout.label(net, "metal2", ties[net][0])
        elif net in SUPPLY.values():
            part = low if net == low["body"] else high
            outer = rect_of(part["sizing"]["ring_outer_nm"], *part_offset(part))
            ring = part["sizing"]["body_ring"]["width_nm"]
            layout.label(net, "metal1", Rect(outer.x0, outer.y1 - ring, outer.x1, outer.y1))
        else:
            layout.label(net, "metal2", label_rect(pin_track(parts, net)), port=net in ports)

    rings = []
    for part in parts:
        offset = part_offset(part)
        for ring in part["sizing"]["rings"]:
            rings.append(dict(ring, port=part["body"],
                              boxes_nm=[box_nm(rect_of(box, *offset)) for box in ring["boxes_nm"]],
                              outer_nm=box_nm(rect_of(ring["outer_nm"], *offset))))
    every_role = {**roles["n"], **roles["p"]}
    stated = [row for part in parts for row in part_rows(part)]
    sizing = {"primitive": circuit.primitive, "nmos": part_sizes["n"].device, "pmos": part_sizes["p"].device,
              "wn_um": sizes.wn, "ln_um": sizes.ln, "fingers_n": part_sizes["n"].fingers, "wp_um": sizes.wp,
              "lp_um": sizes.lp, "fingers_p": part_sizes["p"].fingers,
              "design_current_ma": current_ma, "terminals_ma": terminals,
              "rings": rings, "derating": limits.derating, "connectors_x_nm": connectors,
              "offset_p_nm": [dx, dy],
              "parts": {part["kind"]: {key: value for key, value in part["sizing"].items() if key != "rings"}
                        for part in parts},
              "matched": matched_record("logic", every_role, stated, [], False, 1)}
    devices = low["devices"] + high["devices"]
    return Instance(name, ports, layout, devices, sizing)


def between_risers(part):
    """The span that a part's rows leave free for met3 between its risers on the left and right, in the cell."""
    rows = part_rows(part)
    longest = max(row["length"] for row in rows)
    clearance = max(row["stripe_plan"]["end_clearance_nm"] for row in rows)
    dx = part_offset(part)[0]
    return dx - clearance + RISER_SPACE, dx + longest + clearance - RISER_SPACE


def part_rows(part):
    return [dict(row, length=len(row["fingers"]) * round(row["l_um"] * 1000)
                 + (len(row["fingers"]) + 1) * row["stripe_plan"]["sd_width_nm"])
            for row in part["sizing"]["rows"]]


def box_nm(rect):
    """A rectangle as the sizing record keeps it, [x0, y0, x1, y1]."""
    return [rect.x0, rect.y0, rect.x1, rect.y1]


def logic_cell(circuit, name, sizes, limits):
    """Checks every input, then draws."""
    check_name(name)
    part_sizes, ring_nm = checked_sizes(sizes)
    return draw_logic(name, circuit, sizes, part_sizes, ring_nm, limits or load_limits())


def inverter(name=None, wn=1, ln=0.5, fingers_n=2, wp=3, lp=0.5, fingers_p=2, current_ma=None,
             nmos="nfet_g5v0d10v5", pmos="pfet_g5v0d10v5", ring_width=None, limits=None):
    """Inverter Y = not A; fingers_n and fingers_p are the fingers of each device."""
    roles = {"n": {"N": ("A", "Y", "VSS")}, "p": {"P": ("A", "Y", "VDD")}}
    rows = {"n": [[("N", 1)]], "p": [[("P", 1)]]}
    circuit = LogicCircuit("inverter", ["A", "Y", "VDD", "VSS"], roles, rows, passive=("A",))
    sizes = LogicSizes(nmos, pmos, wn, ln, fingers_n, wp, lp, fingers_p, current_ma, ring_width)
    return logic_cell(circuit, name, sizes, limits)


def nand2(name=None, wn=2, ln=0.5, fingers_n=1, wp=3, lp=0.5, fingers_p=1, current_ma=None,
          nmos="nfet_g5v0d10v5", pmos="pfet_g5v0d10v5", ring_width=None, limits=None):
    """NAND2 with series NMOS (A at the output) joined at the inner net N1, and parallel PMOS.

    The lower NMOS is stated with VSS as its drain, so that both NMOS share N1 as their source in one row.
    """
    roles = {"n": {"NA": ("A", "Y", "N1"), "NB": ("B", "VSS", "N1")},
             "p": {"PA": ("A", "Y", "VDD"), "PB": ("B", "Y", "VDD")}}
    rows = {"n": [[("NA", 1), ("NB", 1)]], "p": [[("PA", 1), ("PB", 1)]]}
    circuit = LogicCircuit("nand2", ["A", "B", "Y", "VDD", "VSS"], roles, rows, ["N1"], passive=("A", "B"))
    sizes = LogicSizes(nmos, pmos, wn, ln, fingers_n, wp, lp, fingers_p, current_ma, ring_width)
    return logic_cell(circuit, name, sizes, limits)


def nor2(name=None, wn=1, ln=0.5, fingers_n=1, wp=3, lp=0.5, fingers_p=1, current_ma=None,
         nmos="nfet_g5v0d10v5", pmos="pfet_g5v0d10v5", ring_width=None, limits=None):
    """NOR2 with parallel NMOS and series PMOS (A at VDD, B at the output) joined at the inner net N1.

    Each PMOS has 2 x fingers_p fingers, PB's in the middle of the row and PA's at both ends, so that the row ends
    on VDD and not on the output. PB is stated first, so that the output's track lies above the PMOS row, clear of
    the NMOS tracks.
    """
    roles = {"n": {"NA": ("A", "Y", "VSS"), "NB": ("B", "Y", "VSS")},
             "p": {"PB": ("B", "Y", "N1"), "PA": ("A", "VDD", "N1")}}
    rows = {"n": [[("NA", 1), ("NB", 1)]], "p": [[("PA", 1), ("PB", 2), ("PA", 1)]]}
    circuit = LogicCircuit("nor2", ["A", "B", "Y", "VDD", "VSS"], roles, rows, ["N1"], passive=("A", "B"))
    sizes = LogicSizes(nmos, pmos, wn, ln, fingers_n, wp, lp, fingers_p, current_ma, ring_width)
    return logic_cell(circuit, name, sizes, limits)


def transmission_gate(name=None, wn=1, ln=0.5, fingers_n=1, wp=2, lp=0.5, fingers_p=1, current_ma=None,
                      nmos="nfet_g5v0d10v5", pmos="pfet_g5v0d10v5", ring_width=None, limits=None):
    """NMOS (gate EN) and PMOS (gate ENB) in parallel between A and B; VDD and VSS are only their bodies, so the
    rings are sized for the body current (1 % of current_ma)."""
    roles = {"n": {"N": ("EN", "A", "B")}, "p": {"P": ("ENB", "A", "B")}}
    rows = {"n": [[("N", 1)]], "p": [[("P", 1)]]}
    circuit = LogicCircuit("transmission_gate", ["A", "B", "EN", "ENB", "VDD", "VSS"], roles, rows,
                           passive=("EN", "ENB"))
    sizes = LogicSizes(nmos, pmos, wn, ln, fingers_n, wp, lp, fingers_p, current_ma, ring_width)
    return logic_cell(circuit, name, sizes, limits)


def sr_latch(name=None, wn=0.5, ln=0.5, fingers_n=2, wp=1.5, lp=0.5, fingers_p=2, current_ma=None,
             nmos="nfet_g5v0d10v5", pmos="pfet_g5v0d10v5", ring_width=None, limits=None):
    """SR latch of two cross-coupled NOR2, Q = NOR(R, QB) and QB = NOR(S, Q), one NOR2 a row in each part, with
    the inner nets N1 (Q's side) and N2 of the series PMOS."""
    roles = {"n": {"NR": ("R", "Q", "VSS"), "NQB": ("QB", "Q", "VSS"),
                   "NS": ("S", "QB", "VSS"), "NQ": ("Q", "QB", "VSS")},
             "p": {"PR": ("R", "VDD", "N1"), "PQB": ("QB", "Q", "N1"),
                   "PS": ("S", "VDD", "N2"), "PQ": ("Q", "QB", "N2")}}
    rows = {"n": [[("NR", 1), ("NQB", 1)], [("NS", 1), ("NQ", 1)]],
            "p": [[("PR", 1), ("PQB", 1)], [("PS", 1), ("PQ", 1)]]}
    circuit = LogicCircuit("sr_latch", ["S", "R", "Q", "QB", "VDD", "VSS"], roles, rows, ["N1", "N2"],
                           passive=("S", "R"))
    sizes = LogicSizes(nmos, pmos, wn, ln, fingers_n, wp, lp, fingers_p, current_ma, ring_width)
    return logic_cell(circuit, name, sizes, limits)
