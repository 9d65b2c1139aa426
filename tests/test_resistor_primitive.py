import json
import random
import subprocess
from pathlib import Path

import pytest

from myskyclassdcells.checks.density import check_density, worst
from myskyclassdcells.checks.geometry_bench import check_cell
from myskyclassdcells.checks.layout import LayoutCheckError, read_cell
from myskyclassdcells.limits import load_limits
from myskyclassdcells.primitives.base import PrimitiveError
from myskyclassdcells.primitives.resistor import BODIES, assign_tracks, pair_order, resistor
from myskyclassdcells.tech import magic_rcfile
from magic_drc import DrcError, build_cell, drc_errors

BUILD = Path(__file__).parent.parent / "build"
CASES = Path(__file__).parent / "cases" / "resistor"


def build(**parameters):
    values = dict(name="r", device="res_xhigh_po", w=0.69, l=4, pattern="single", units=[2], current_ma=0.01)
    values.update(parameters)
    return resistor(**values)


@pytest.mark.parametrize("parameters, name", [
    ({"device": "res_low_po"}, "device"),
    ({"device": "nokit__res_xhigh_po"}, "device"),
    ({"device": "nokit__res_generic_nd__hv"}, "device"),
    ({"device": None}, "device"),
    ({"w": 0.5}, "w"),
    ({"w": 0.7}, "w"),
    ({"device": "res_generic_nd__hv", "w": 0.415, "l": 10}, "w"),
    ({"device": "res_generic_nd__hv", "w": 0.4225, "l": 10}, "w"),
    ({"l": 0.495}, "l"),
    ({"device": "res_generic_nd__hv", "w": 0.42, "l": 2.095}, "l"),
    ({"pattern": "snake"}, "pattern"),
    ({"current_ma": None}, "current_ma"),
    ({"current_ma": -0.01}, "current_ma"),
    ({"current_ma": 0}, "current_ma"),
    ({"units": [0]}, "units"),
    ({"units": "two"}, "units"),
    ({"units": [1, 2]}, "units"),
    ({"pattern": "pair", "units": [1, 2, 3]}, "units"),
    ({"pattern": "binary", "bits": 0}, "bits"),
    ({"pattern": "binary", "bits": 8}, "bits"),
    ({"pattern": "thermometer", "bits": 2, "fixed": -1}, "fixed"),
    ({"series": {"device": "res_generic_nd__hv", "w": 0.42}}, "series"),
    ({"series": {"device": "res_generic_nd__hv", "w": 0.42, "l": 9, "m": 2}}, "series"),
    ({"series": {"device": "nokit__res_generic_nd__hv", "w": 0.42, "l": 9}}, "series"),
    ({"dummies": 0}, "dummies"),
    ({"pattern": "ladder", "units": [200, 201]}, "units"),
    ({"current_ma": 0.2}, "w"),
])
def test_invalid_input_names_the_parameter(parameters, name):
    with pytest.raises(PrimitiveError) as error:
        build(**parameters)
    assert error.value.parameter == name


def test_kit_prefix_accepted():
    instance = build(device="sky130_fd_pr__res_generic_nd__hv", w=0.42, l=10)
    assert instance.devices[0].model == "sky130_fd_pr__res_generic_nd__hv"
    assert instance.devices[0].params == {"w": 0.42, "l": 10}


def test_poly_model_takes_the_width_in_its_name():
    instance = build(device="res_high_po", w=5.73, current_ma=0.5)
    assert instance.devices[0].model == "sky130_fd_pr__res_high_po_5p73"
    assert instance.devices[0].params == {"l": 4}


def test_head_current_hint_gives_a_width_that_carries_it():
    with pytest.raises(PrimitiveError, match="1.41 um carries it"):
        build(w=0.69, current_ma=0.15)
    build(w=1.41, current_ma=0.15)


def test_head_current_past_every_width():
    with pytest.raises(PrimitiveError, match="no width of the kit"):
        build(w=0.69, current_ma=5)


# a series strip whose heads cannot carry the current is named as the series strip, whatever the main strip's w
@pytest.mark.parametrize("w", [0.69, 1.41])
def test_series_head_current_names_the_series_strip(w):
    with pytest.raises(PrimitiveError) as error:
        build(w=w, l=4, current_ma=0.15, series={"device": "res_xhigh_po", "w": 0.69, "l": 2})
    assert error.value.parameter == "series"
    assert "series strip" in str(error.value) and "series w = 1.41 um carries it" in str(error.value)
    build(w=1.41, l=4, current_ma=0.15, series={"device": "res_xhigh_po", "w": 1.41, "l": 2})


# least length of a poly strip: poly.1a gives the body 0.35 um, and the kit's l takes 80 nm of each head
@pytest.mark.parametrize("device", ["res_high_po", "res_xhigh_po"])
def test_least_poly_length_is_legal(device):
    assert BODIES[device].min_l_nm == 510
    build(device=device, l=0.51)
    with pytest.raises(PrimitiveError, match="below the least length 0.51 um") as error:
        build(device=device, l=0.505)
    assert error.value.parameter == "l"


@pytest.mark.parametrize("parameters", [
    dict(device="res_high_po", w=5.73, pattern="ladder", units=[3, 5, 2, 1, 15, 2], current_ma=0.2349),
    dict(device="res_xhigh_po", w=0.35, pattern="pair", units=[2, 2], current_ma=0.001),
], ids=["res_high_po", "res_xhigh_po"])
def test_least_poly_length_passes_magic_drc(parameters, tmp_path):
    instance = build(name="least_l", l=0.51, **parameters)
    assert drc_errors(build_cell(instance, tmp_path)) == {}


def test_magic_drc_finds_a_narrow_body(tmp_path):
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile())],
                   input=(CASES / "narrow_body.tcl").read_text(), text=True, cwd=tmp_path, capture_output=True,
                   check=True, timeout=120)
    assert drc_errors(tmp_path / "narrow_body.mag") == {"xhrpoly resistor width < 0.35um (P+ poly.1a)": 1}


def test_magic_drc_of_a_missing_or_garbled_cell_fails(tmp_path):
    with pytest.raises(DrcError):
        drc_errors(tmp_path / "missing.mag")
    (tmp_path / "garbled.mag").write_text("magic\ntech nokit\n<< metal9 >>\nrect a b\n")
    with pytest.raises(DrcError):
        drc_errors(tmp_path / "garbled.mag")
    (tmp_path / "empty.mag").write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n")
    with pytest.raises(DrcError, match="no shape"):
        drc_errors(tmp_path / "empty.mag")


def chain(instance, start, stop):
    """Devices on the shortest path from one port to another through the subcircuit's nets."""
    by_net = {}
    for device in instance.devices:
        if device.nets[0] != device.nets[1]:
            for net in device.nets[:2]:
                by_net.setdefault(net, []).append(device)
    paths, frontier = {start: []}, [start]
    while frontier and stop not in paths:
        following = []
        for net in frontier:
            for device in by_net.get(net, []):
                other = device.nets[1] if device.nets[0] == net else device.nets[0]
                if other not in paths:
                    paths[other] = paths[net] + [device]
                    following.append(other)
        frontier = following
    assert stop in paths, f"no path from {start} to {stop}"
    return paths[stop]


def test_binary_ladder_segments():
    instance = build(pattern="binary", bits=5, units=None, current_ma=0.01)
    assert instance.ports == ["T0", "T1", "T2", "T3", "T4", "T5", "B"]
    assert [len(chain(instance, f"T{k}", f"T{k + 1}")) for k in range(5)] == [1, 2, 4, 8, 16]
    dummies = [device for device in instance.devices if device.nets == ("B", "B", "B")]
    assert len(dummies) == 2
    assert instance.sizing["resistors"]["rows"][0][:4] == ["dummy", "S1", "S2", "S2"]


def test_thermometer_with_fixed_part_and_series_row():
    instance = build(pattern="thermometer", bits=2, fixed=3, units=None, l=0.66,
                     series={"device": "res_generic_nd__hv", "w": 0.42, "l": 9}, dummies=2)
    assert instance.ports == ["T0", "T1", "T2", "T3", "T4", "B"]
    assert len(chain(instance, "T0", "T1")) == 6
    for k in range(1, 4):
        models = [device.model for device in chain(instance, f"T{k}", f"T{k + 1}")]
        assert sorted(models) == ["sky130_fd_pr__res_generic_nd__hv", "sky130_fd_pr__res_xhigh_po_0p69"]
    assert len([device for device in instance.devices if device.nets == ("B", "B", "B")]) == 8
    assert len(instance.sizing["resistors"]["rows"]) == 2


@pytest.mark.parametrize("units", [(4, 4), (3, 6), (6, 3), (1, 2), (2, 5), (16, 16)])
def test_pair_centroids_coincide_where_held(units):
    order, held = pair_order(*units)
    assert held
    assert (order.count("A"), order.count("B")) == units
    centre = {name: sum(i for i, owner in enumerate(order) if owner == name) / order.count(name) for name in "AB"}
    assert centre["A"] == centre["B"]


@pytest.mark.parametrize("units", [(5, 5), (1, 1), (3, 7)])
def test_pair_of_two_odd_counts_is_not_held(units):
    order, held = pair_order(*units)
    assert not held
    assert (order.count("A"), order.count("B")) == units


def test_pair_ports_and_chains():
    instance = build(pattern="pair", units=[3, 6])
    assert instance.ports == ["PA", "NA", "PB", "NB", "B"]
    assert len(chain(instance, "PA", "NA")) == 3
    assert len(chain(instance, "PB", "NB")) == 6


def test_tracks_of_overlapping_links_differ():
    levels, count = assign_tracks({"a": (0, 3), "b": (1, 2), "c": (4, 7), "d": (5, 6)})
    assert count == 2
    assert levels["a"] == levels["c"] != levels["b"] == levels["d"]
    levels, count = assign_tracks({"b": (1, 2), "a": (0, 3)})
    assert count == 2 and levels["a"] != levels["b"]


def test_links_that_only_meet_share_a_track():
    levels, count = assign_tracks({"a": (0, 1), "b": (2, 3), "c": (4, 5)})
    assert count == 1


def test_odd_half_width_stays_on_the_grid():
    instance = build(device="res_generic_nd__hv", w=0.425, l=10, units=[3])
    for _, rect in instance.layout.shapes:
        assert all(value % 5 == 0 for value in (rect.x0, rect.y0, rect.x1, rect.y1))


def random_parameters(rng):
    device = rng.choice(list(BODIES))
    spec = BODIES[device]
    width = rng.choice(spec.widths) / 1000 if spec.marker_nm else rng.randrange(84, 400) * 5 / 1000
    parameters = dict(name="r", device=device, w=width,
                      l=round(rng.randrange(spec.min_l_nm // 5, 5000) * 5 / 1000, 3),
                      pattern=rng.choice(["ladder", "binary", "thermometer", "pair", "single"]),
                      current_ma=round(10 ** rng.uniform(-4, -0.7), 6), dummies=rng.randint(1, 3))
    pattern = parameters["pattern"]
    if pattern in ("binary", "thermometer"):
        parameters["bits"] = rng.randint(1, 4)
        parameters["fixed"] = rng.randint(0, 3) if pattern == "thermometer" else 0
    else:
        parameters["units"] = [rng.randint(1, 6) for _ in range({"ladder": rng.randint(1, 4), "pair": 2,
                                                                  "single": 1}[pattern])]
    return parameters


def test_random_parameters_build_or_ask_for_a_wider_strip():
    rng = random.Random(5)
    built = 0
    for _ in range(60):
        parameters = random_parameters(rng)
        try:
            instance = resistor(**parameters)
        except PrimitiveError as error:
            assert error.parameter == "w" and "carries it" in str(error) or "no width" in str(error)
            continue
        built += 1
        strips = sum(len(row) for row in instance.sizing["resistors"]["rows"])
        assert len(instance.devices) == strips
    assert built >= 40


# density of the gallery's binary ladder just inside and just past its least capacity
def ladder_cell():
    path = BUILD / "gds" / "res_ladder_bin5.gds"
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make primitives")
    return read_cell(path), json.loads((BUILD / "sizing" / "res_ladder_bin5.json").read_text())


def test_chain_current_just_inside_and_past_the_least_capacity():
    limits = load_limits()
    cell, record = ladder_cell()
    terminals = dict(record["terminals_ma"])
    least = worst(check_density(limits, cell, terminals, record["design_current_ma"]))
    assert least.margin_pct > 0
    for scale, holds in ((0.99, True), (1.01, False)):
        current = least.capacity_ma * scale
        scaled = {name: (current if name != "B" else value) for name, value in terminals.items()}
        margin = worst(check_density(limits, cell, scaled, current)).margin_pct
        assert (margin >= 0) == holds


def test_chain_current_missing_fails():
    cell, record = ladder_cell()
    with pytest.raises(LayoutCheckError, match="chain current"):
        check_density(load_limits(), cell, record["terminals_ma"], None)


def test_pin_current_other_than_the_chain_fails():
    cell, record = ladder_cell()
    terminals = dict(record["terminals_ma"], T3=record["design_current_ma"] * 2)
    with pytest.raises(LayoutCheckError, match="T3"):
        check_density(load_limits(), cell, terminals, record["design_current_ma"])


# a thermometer of n-diffusion strips whose link ends carry 0.7 mA onto their met2 tracks
def test_link_vias_carry_the_chain_current(tmp_path):
    instance = resistor(name="res_thermo_nd", device="res_generic_nd__hv", w=0.42, l=37.35, pattern="thermometer",
                        bits=6, fixed=2, body_current_ma=0.006952, current_ma=0.7011)
    build_cell(instance, tmp_path)
    rings, items = check_cell(load_limits(), read_cell(tmp_path / "gds" / "res_thermo_nd.gds"), instance.sizing)
    assert all(ring.closed for ring in rings)
    least = worst(items)
    assert least.margin_pct >= 0, least


def test_random_cells_drawn_by_magic_pass_the_ring_rule_and_the_density_check(tmp_path):
    rng = random.Random(11)
    limits = load_limits()
    drawn = 0
    while drawn < 4:
        parameters = random_parameters(rng)
        parameters["name"] = f"random{drawn}"
        try:
            instance = resistor(**parameters)
        except PrimitiveError:
            continue
        instance.write(str(tmp_path))
        for folder in ("gds", "mag"):
            (tmp_path / folder).mkdir(exist_ok=True)
        script = (tmp_path / "tcl" / f"{instance.name}.tcl").read_text()
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile())], input=script, text=True,
                       capture_output=True, check=True, cwd=tmp_path, timeout=300)
        cell = read_cell(tmp_path / "gds" / f"{instance.name}.gds")
        rings, items = check_cell(limits, cell, instance.sizing)
        assert all(ring.closed for ring in rings), parameters
        assert worst(items).margin_pct >= 0, parameters
        drawn += 1
