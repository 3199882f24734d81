"""Layout generator: Tcl from the sizing file, mirrored halves, and the built GDS."""
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from clenza import cli, layout, sizing, stack
from clenza.layout import devices, floorplan, routing, schematic, script

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design/lna/sizing.toml"
RBIAS_ND = ROOT / "tests/cases/lna/rbias_nd/sizing.toml"
GDS = ROOT / "build/gds/lna.gds"
PORTS = "inp inn outp outn en ibias_ota vdd vss".split()

M1, M3, M4, CAPM, TAP = (68, 20), (70, 20), (71, 20), (89, 44), (65, 44)
DIFF, DIFF_RESISTOR = (65, 20), (65, 13)
LABELS = {(68, 5): M1, (69, 5): (69, 20), (70, 5): M3, (71, 5): M4, (72, 5): (72, 20)}
VIA1_HALF = 0.13


def edited(tmp_path, section, key, value, source=SIZING):
    """A copy of a sizing file with one key of one section set to value."""
    text = source.read_text()
    start = text.index(f"[{section}]\n")
    end = text.find("\n[", start + 1)
    end = len(text) if end < 0 else end
    body, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text[start:end], count=1, flags=re.M)
    assert count == 1, f"{section}.{key} not in the sizing file"
    path = tmp_path / "sizing.toml"
    path.write_text(text[:start] + body + text[end:])
    return path


def run_layout(sizing_path, folder):
    return subprocess.run([sys.executable, "-m", "clenza", "layout", str(sizing_path), str(folder / "lna.tcl"),
                           "--gds", str(folder / "lna.gds")], cwd=ROOT, capture_output=True, text=True)


def placed(tcl_text):
    return re.findall(r"^place (\S+) ", tcl_text, re.M)


# Tcl from the sizing file

def test_tcl_places_every_instance_and_the_dummies(tmp_path):
    result = run_layout(SIZING, tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "lna.tcl").read_text()
    _, instances = schematic.read(SIZING)
    stacked = [one.name for one in instances if re.fullmatch(r"XM[12][PN]_\d+", one.name)]
    units = [f"UNIT_{side}{number}" for side in "PN" for number in range(2)]
    assert len(stacked) == 32
    others = [one.name for one in instances if one.name not in stacked]
    assert sorted(placed(text)) == sorted(others + units + ["DUMMY_L", "DUMMY_R"])
    assert f"gds write {tmp_path / 'lna.gds'}" in text

    # devices come from the kit's generators, but for the stacked slices, which are painted in cells
    # of their own; elsewhere the script paints only wiring and the ring
    lines = text.splitlines()
    assert all(line.split()[2].startswith("sky130::sky130_fd_pr__") for line in lines if line.startswith("prototype "))
    cell, painted = None, {}
    for line in lines:
        if line.startswith("load "):
            cell = line.split()[1]
        elif line.startswith("rect "):
            painted.setdefault(cell.startswith("lna_stack_"), set()).add(line.split()[1])
    assert painted[False] <= {"m1", "m2", "m3", "m4", "li", "mcon", "psd", "psc", "nsd", "nsc", "nwell"}
    assert painted[True] == {"ndiff", "poly", "nfetlvt", "ndc", "pc", "li", "mcon", "m1"}


@pytest.mark.parametrize("section, count, change", [("device.mt", 3, -2), ("device.mt", 5, 2), ("device.mbk", 4, -2)])
def test_tcl_follows_a_count(tmp_path, section, count, change):
    counts = []
    for folder, sizing_path in ((tmp_path / "before", SIZING), (tmp_path / "after", edited(tmp_path, section, "count", count))):
        result = run_layout(sizing_path, folder)
        assert result.returncode == 0, result.stderr
        counts.append(len(placed((folder / "lna.tcl").read_text())))
    assert counts[1] - counts[0] == change


def test_sizing_error_stops_the_layout(tmp_path):
    path = edited(tmp_path, "device.m2", "w", -4.5)
    result = run_layout(path, tmp_path)
    assert result.returncode == 2
    assert f"clenza layout: {path}: device.m2.w: must be positive" in result.stderr
    assert not (tmp_path / "lna.tcl").exists()


def test_unknown_model_in_the_sizing_stops_the_layout(tmp_path):
    path = edited(tmp_path, "device.mh", "model", '"nokit_pfet"')
    result = run_layout(path, tmp_path)
    assert result.returncode == 2
    assert f"clenza layout: {path}: device.mh.model: not one of" in result.stderr


NETLIST = """.subckt lna a b vss
XM1 a b vss vss sky130_fd_pr__{model} w=2 l=0.5 nf=1
.ends lna
"""


@pytest.mark.parametrize("model, says", [
    ("nfet_g5v0d10v5", "XM1: no generator is known for nfet_g5v0d10v5"),
    ("res_generic_po", "XM1: no width in res_generic_po"),
])
def test_model_without_generator_stops_the_layout(tmp_path, monkeypatch, capsys, model, says):
    monkeypatch.setattr(schematic.netlist, "render", lambda path: NETLIST.format(model=model))
    code = cli.main(["layout", str(SIZING), str(tmp_path / "lna.tcl"), "--gds", str(tmp_path / "lna.gds")])
    assert code == 2
    assert f"clenza layout: {says}" in capsys.readouterr().err
    assert not (tmp_path / "lna.tcl").exists()


@pytest.mark.parametrize("text, says", [
    (NETLIST.replace("sky130_fd_pr__{model}", "nokit_nfet"), "nokit_nfet is no kit device"),
    (NETLIST.replace("w=2", "w=2u"), "cannot read the value '2u'"),
    (NETLIST.replace("lna a b", "other a b"), "the netlist has no .subckt lna"),
    (NETLIST.replace(".ends", "XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1\n.ends"), "names an instance twice"),
])
def test_garbled_netlist_is_refused(text, says):
    with pytest.raises(schematic.LayoutError, match=re.escape(says)):
        schematic.parse(text.format(model="nfet_01v8"))


def test_mim_units_stay_within_the_generator():
    assert devices.mim_units(20, 20) == (1, 20.0, 20.0)
    assert devices.mim_units(32, 32) == (2, 22.63, 22.63)
    count, side, _ = devices.mim_units(30.01, 30)
    assert count == 2 and side <= devices.MIM_MAX


# mirrored halves

def test_sided_devices_mirror_their_twins():
    _, rows, _ = layout.plan(SIZING)
    sided = {one.name: one for row in rows for one in row.placements if one.side and row.name != "pair"}
    assert sided
    for name, p in sided.items():
        if p.side != "P":
            continue
        n = sided[re.sub(r"P(_\d+)?$", lambda match: "N" + (match[1] or ""), name)]
        assert (n.x, n.y, n.flip) == (-p.x, p.y, not p.flip), name
        assert n.device.key == p.device.key
        assert sorted((-pin.x, pin.ys) for _, pin in p.pins()) == sorted((pin.x, pin.ys) for _, pin in n.pins())


def test_input_pair_is_symmetric_about_the_axis():
    _, rows, _ = layout.plan(SIZING)
    (pair,) = [row for row in rows if row.name == "pair"]
    where = {(one.x, one.y, one.flip): one for one in pair.placements}
    for one in pair.placements:
        assert (-one.x, one.y, not one.flip) in where, one.name
    xs = {side: [one.x for one in pair.placements if one.side == side] for side in "PN"}
    assert len(xs["P"]) == len(xs["N"]) > 0
    assert abs(sum(xs["P"])) < 1e-6 and abs(sum(xs["N"])) < 1e-6
    ends = sorted(pair.placements, key=lambda one: one.x)
    assert [ends[0].name, ends[-1].name] == ["DUMMY_L", "DUMMY_R"]
    assert set(ends[0].nets.values()) == set(ends[-1].nets.values()) == {"vss"}
    assert all(one.cell == "lna_pair" for one in pair.placements)


def test_interleave_is_abba():
    assert "".join(floorplan.interleave(4, 4)) == "ABBAABBA"
    assert "".join(floorplan.interleave(3, 3)) == "ABBAAB"


def test_halves_that_differ_are_refused():
    _, instances = schematic.read(SIZING)
    changed = [schematic.Instance(one.name, one.nodes, one.model, {**one.values, "l": 0.5})
               if one.name == "XMTN_1" else one for one in instances]
    with pytest.raises(schematic.LayoutError, match="XMTP_1 and XMTN_1 differ"):
        floorplan.plan(changed)


@pytest.mark.parametrize("name, change, says", [
    ("XM2N_1", {"l": 0.5}, "XM2N_1: every stacked finger must be one nfet_01v8_lvt finger"),
    ("XM1P_3", {"nf": 2}, "XM1P_3: every stacked finger must be one nfet_01v8_lvt finger"),
])
def test_stacked_fingers_that_differ_are_refused(name, change, says):
    _, instances = schematic.read(SIZING)
    changed = [schematic.Instance(one.name, one.nodes, one.model, {**one.values, **change})
               if one.name == name else one for one in instances]
    with pytest.raises(schematic.LayoutError, match=re.escape(says)):
        floorplan.plan(changed)


@pytest.mark.parametrize("name, position, node, says", [
    ("XM2P_5", 2, "d1p_4", "each slice needs its own cascode node"),
    ("XM1N_2", 0, "inn", "each slice needs its own cascode node"),
    ("XM1P_0", 1, "gn", "the side's slices must share their other nets"),
])
def test_slices_without_their_own_node_are_refused(name, position, node, says):
    _, instances = schematic.read(SIZING)
    changed = []
    for one in instances:
        if one.name == name:
            nodes = list(one.nodes)
            nodes[position] = node
            one = schematic.Instance(one.name, tuple(nodes), one.model, one.values)
        changed.append(one)
    with pytest.raises(schematic.LayoutError, match=re.escape(says)):
        floorplan.plan(changed)


def test_netlist_junctions_match_the_drawn_strips():
    # the template writes ad, as, pd and ps from its own idea of which net takes the inner strips
    _, rows, _ = layout.plan(SIZING)
    _, instances = schematic.read(SIZING)
    by_name = {one.name: one for one in instances if "fet" in one.model}
    placed = [one for row in rows for one in row.placements if one.name in by_name]
    units = [one for row in rows for one in row.placements if one.members]
    assert len(placed) + sum(len(one.members) for one in units) == len(by_name)

    # a unit's strips against the sums of its slices' junctions
    for unit in units:
        members = [by_name[name] for name in unit.members]
        finger = members[0].value("w")
        strips = [pin.terminal for pin in unit.device.pins if pin.terminal in ("in", "out")]
        inputs = [one for one in members if one.name.startswith("XM1")]
        cascodes = [one for one in members if one.name.startswith("XM2")]
        assert sum(one.value("as") for one in inputs) == pytest.approx(strips.count("in") * 0.29 * finger)
        assert sum(one.value("ad") for one in cascodes) == pytest.approx(strips.count("out") * 0.29 * finger)
        assert sum(one.value("ad") for one in inputs) + sum(one.value("as") for one in cascodes) == \
            pytest.approx(len(inputs) * 0.21 * finger)
    for one in placed:
        instance = by_name[one.name]
        finger = instance.value("w") / instance.value("nf")
        strips = [one.nets[pin.terminal] for pin in one.device.pins if pin.terminal in "ds"]
        for net, area, perimeter in ((instance.nodes[0], "ad", "pd"), (instance.nodes[2], "as", "ps")):
            count = strips.count(net)
            assert instance.value(area) == pytest.approx(count * 0.29 * finger, rel=1e-3), (one.name, area)
            assert instance.value(perimeter) == pytest.approx(count * 2 * (finger + 0.29), rel=1e-3), (one.name, perimeter)


# the built GDS

def _read_gds():
    assert GDS.is_file(), f"{GDS.relative_to(ROOT)} is missing: run make gds"
    gds = db.Layout()
    gds.read(str(GDS))
    return gds


def _region(gds, cell, layer):
    return db.Region(cell.begin_shapes_rec(gds.layer(*layer))).merged()


def _box(x0, y0, x1, y1):
    return db.Region(db.DBox(x0, y0, x1, y1).to_itype(0.001))


def _covers(region, x0, y0, x1, y1):
    part = _box(x0, y0, x1, y1)
    return (part - region).is_empty()


def _centred_on(region, x, y):
    """Whether the piece of region under (x, y) is centred on x."""
    pieces = [piece.bbox().to_dtype(0.001) for piece in region.interacting(_box(x - 0.001, y - 0.001, x + 0.001, y + 0.001)).each()]
    return len(pieces) == 1 and abs(pieces[0].center().x - x) < 0.003


def _cells_by_kind(kind):
    """{device key: (device, GDS cell name)} of every drawn device of one generator kind."""
    gds = _read_gds()
    _, rows, _ = layout.plan(SIZING)
    instances = {}
    for parent in ("lna", "lna_pair"):
        for instance in gds.cell(parent).each_inst():
            move = instance.dcplx_trans
            instances[(parent, round(move.disp.x, 3), round(move.disp.y, 3))] = (instance.cell.name, move.is_mirror())
    found = {}
    for one in (one for row in rows for one in row.placements):
        if kind not in one.device.generator or one.device.key in found:
            continue
        key = (one.cell, round(one.x, 3), round(one.y, 3))
        assert key in instances, f"{one.name} is not placed in the GDS at {key}: rebuild with make gds"
        name, mirrored = instances[key]
        assert mirrored == one.flip, one.name
        found[one.device.key] = (one.device, name)
    assert found, f"no {kind} in the plan"
    return gds, found


def _inside_extent(device, cell):
    box = cell.dbbox()
    x0, y0, x1, y1 = device.extent
    slack = 1e-6
    return x0 - slack <= box.left and y0 - slack <= box.bottom and box.right <= x1 + slack and box.top <= y1 + slack


@pytest.mark.layout
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_transistor_geometry_matches_magic(kind):
    gds, found = _cells_by_kind(kind)
    for device, name in found.values():
        cell = gds.cell(name)
        metal = _region(gds, cell, M1)
        assert _inside_extent(device, cell), name
        strips = sorted(pin.x for pin in device.pins if pin.terminal in "ds")
        for pin in (pin for pin in device.pins if pin.terminal in "ds"):
            (y,) = pin.ys
            assert _centred_on(metal, pin.x, y), (name, pin)

        # every finger has a gate contact under a bar, centred between two strips; where the
        # fingers are tight, the generator puts them alternately above and below
        (gate,) = [pin for pin in device.pins if pin.terminal == "g"]
        fingers = [(a + b) / 2 for a, b in zip(strips, strips[1:])]
        bars = [rect for rect in device.paint if any(abs((rect.y0 + rect.y1) / 2 - y) < 1e-6 for y in gate.ys)]
        assert len(bars) == 2
        for bar in bars:
            assert bar.x0 <= gate.x - VIA1_HALF and bar.x1 >= fingers[-1]
        for x in fingers:
            contacts = [bar for bar in bars if _covers(metal, x - 0.05, bar.y0 + 0.065, x + 0.05, bar.y1 - 0.065)]
            assert contacts, (name, x)

        # the strap to the body pin lands on the guard ring's metal
        body = [pin for pin in device.pins if pin.terminal == "b"]
        if body:
            (y,) = body[0].ys
            strap = [rect for rect in device.paint if abs((rect.y0 + rect.y1) / 2 - y) < 1e-6]
            assert len(strap) == 1
            assert not (metal & _box(strap[0].x0, strap[0].y0, strap[0].x1, strap[0].y1)).is_empty(), name
            assert _covers(metal, -0.05, y - 0.05, 0.05, y + 0.05), name


def _check_resistor(gds, cell, device, name):
    """The device's pins, strap and extent against a resistor cell that Magic drew."""
    metal = _region(gds, cell, M1)
    assert _inside_extent(device, cell), name
    pins = {pin.terminal: pin for pin in device.pins}
    (top,) = pins["a"].ys
    assert _centred_on(metal, 0, top) and _centred_on(metal, 0, -top), name
    (strap,) = device.paint
    assert strap.x0 <= pins["b"].x - VIA1_HALF and strap.y0 < -top < strap.y1 and strap.x1 > 0, name
    assert _covers(metal, -0.05, strap.y0, 0.05, strap.y1), name
    (ring_y,) = pins["body"].ys
    ring = pins["body"]
    assert not (metal & _box(ring.x - VIA1_HALF, ring_y - 0.05, ring.x, ring_y + 0.05)).is_empty(), name
    taps = _region(gds, cell, TAP)
    assert _covers(taps, ring.x - 0.05, 0, ring.x + 0.05, 0.1), name


@pytest.mark.layout
def test_resistor_geometry_matches_magic():
    gds, found = _cells_by_kind("res_")
    for device, name in found.values():
        _check_resistor(gds, gds.cell(name), device, name)


@pytest.mark.layout
def test_capacitor_geometry_matches_magic():
    gds, found = _cells_by_kind("cap_mim")
    for device, name in found.values():
        cell = gds.cell(name)
        options = dict(device.options)
        plates = sorted((plate.bbox().to_dtype(0.001) for plate in _region(gds, cell, CAPM).each()),
                        key=lambda box: box.bottom)
        assert len(plates) == options["ny"], name
        for plate in plates:
            assert plate.width() == pytest.approx(options["w"], abs=1e-6)
            assert plate.height() == pytest.approx(options["l"], abs=1e-6)
            assert plate.center().x == pytest.approx(-0.73, abs=1e-6)
        x0, y0, x1, y1 = device.extent
        assert x0 <= plates[0].left - 1.34 and plates[0].right + 1.34 <= x1, name
        assert y0 <= plates[0].bottom - 1.34 and plates[-1].top + 1.34 <= y1, name
        assert _inside_extent(device, cell), name
        top_metal = list(_region(gds, cell, M4).each())
        owners = []
        for pin in device.pins:
            (y,) = pin.ys
            probe = _box(pin.x - pin.width / 2, y - 0.1, pin.x + pin.width / 2, y + 0.1)
            owners.append([index for index, piece in enumerate(top_metal) if (probe - db.Region(piece)).is_empty()])
        assert all(len(owner) == 1 for owner in owners) and owners[0] != owners[1], name


@pytest.mark.layout
def test_every_port_and_net_is_labelled_on_metal_in_the_top_cell():
    gds = _read_gds()
    top = gds.cell("lna")
    labels = {}
    for label_layer, drawing in LABELS.items():
        metal = _region(gds, top, drawing)
        for shape in top.shapes(gds.layer(*label_layer)).each():
            if shape.is_text():
                point = shape.text.to_dtype(gds.dbu)
                on_metal = _covers(metal, point.x - 0.005, point.y - 0.005, point.x + 0.005, point.y + 0.005)
                labels.setdefault(shape.text_string, []).append(on_metal)
    ports, instances = schematic.read(SIZING)
    assert list(ports) == PORTS
    nets = set(ports) | {node for one in instances for node in one.nodes}
    # the cascode nodes are bare diffusion between two gates, with no metal to label
    nets = {net for net in nets if not re.fullmatch(r"d1[pn]_\d+", net)}
    missing = sorted(net for net in nets if not any(labels.get(net, [])))
    assert not missing, f"not labelled on metal in lna: {missing}"


@pytest.mark.layout
def test_cascode_nodes_are_bare_narrow_strips():
    gds = _read_gds()
    cells = [cell for cell in gds.each_cell() if cell.name.startswith("lna_stack_")]
    assert len(cells) == 1
    cell = cells[0]
    diff, poly = _region(gds, cell, (65, 20)), _region(gds, cell, (66, 20))
    licon, li, metal = _region(gds, cell, (66, 44)), _region(gds, cell, (67, 20)), _region(gds, cell, M1)
    assert diff.count() == 1
    strips = list((diff - poly).each())
    contacted = [one for one in strips if not (db.Region(one) & licon).is_empty()]
    bare = [one for one in strips if (db.Region(one) & licon).is_empty()]
    slices = sizing.load(SIZING)["devices"]["m1"]["count"] // stack.UNITS
    assert len(bare) == slices and len(contacted) == slices + 1
    for one in bare:
        box = one.bbox().to_dtype(gds.dbu)
        assert box.width() == pytest.approx(0.21, abs=1e-6)
        assert (db.Region(one) & (li + metal)).is_empty()


@pytest.mark.parametrize("first, second", [("gp", "inp"), ("inp", "gp"), ("inn", "gn")])
def test_a_gate_track_never_runs_beside_its_own_input(first, second):
    lines = {first: 0, second: 1, "vss": 2, "outp": 3}
    moved = routing._separate(lines, 4)
    assert sorted(moved.values()) == [0, 1, 2, 3]
    assert abs(moved[first] - moved[second]) > 1
    assert routing._separate({"vss": 0, "outp": 1}, 2) == {"vss": 0, "outp": 1}


def test_the_pair_channel_keeps_gates_and_inputs_apart():
    _, _, routed = layout.plan(SIZING)
    for gate, here in (("gp", "inp"), ("gn", "inn")):
        for y, low, high in routed.tracks[gate]:
            for y2, low2, high2 in routed.tracks[here]:
                if low < high2 and low2 < high:
                    assert abs(y - y2) > routing.TRACK_PITCH + 1e-6, (gate, here, y, y2)


@pytest.mark.parametrize("model", ["nfet_01v8", "pfet_01v8_lvt"])
def test_stacked_slices_of_another_device_are_refused(model):
    with pytest.raises(schematic.LayoutError, match=re.escape(f"nfet_01v8_lvt input only, not {model}")):
        devices.stacked(model, 4.0, 0.35, 4)


# the n+ diffusion resistor

@pytest.mark.parametrize("w", sizing.DIFFUSION_WIDTHS)
def test_diffusion_resistor_pins_and_extent(w):
    device = devices.resistor("res_generic_nd", w, 132.2)
    half_w, half_l = w / 2, 66.1
    pins = {pin.terminal: (pin.x, pin.ys) for pin in device.pins}
    assert device.terminals == ("a", "b", "body")
    assert pins["a"] == (0.0, pytest.approx((half_l + 0.27,)))
    assert pins["b"] == (pytest.approx(-half_w - 0.525), pytest.approx((-half_l - 0.27,)))
    assert pins["body"] == (pytest.approx(half_w + 0.525), pytest.approx((half_l + 1.04,)))
    assert device.extent == pytest.approx((-half_w - 0.76, -half_l - 1.345, half_w + 0.76, half_l + 1.345))
    options = dict(device.options)
    assert (options["w"], options["l"], options["snake"], options["guard"]) == (w, 132.2, 0, 1)


@pytest.mark.parametrize("model, w, says", [
    ("res_generic_nd", 0.75, "res_generic_nd is drawn at widths 0.5, 1, 2 um only, not 0.75"),
    ("res_generic_pd", 1.0, "no generator is known for res_generic_pd"),
])
def test_diffusion_resistor_of_unknown_width_or_model_is_refused(model, w, says):
    with pytest.raises(schematic.LayoutError, match=re.escape(says)):
        devices.resistor(model, w, 20.0)


def test_diffusion_resistor_of_unknown_width_stops_the_layout(tmp_path, monkeypatch, capsys):
    text = ".subckt lna a b vss\nXR1 a b vss sky130_fd_pr__res_generic_nd w=0.75 l=20\n.ends lna\n"
    monkeypatch.setattr(schematic.netlist, "render", lambda path: text)
    code = cli.main(["layout", str(SIZING), str(tmp_path / "lna.tcl"), "--gds", str(tmp_path / "lna.gds")])
    assert code == 2
    assert "clenza layout: XR1: res_generic_nd is drawn at widths 0.5, 1, 2 um only, not 0.75" in capsys.readouterr().err
    assert not (tmp_path / "lna.tcl").exists()


def test_rbias_nd_case_draws_xrbias_with_the_diffusion_generator(tmp_path):
    result = run_layout(RBIAS_ND, tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "lna.tcl").read_text()
    prototypes = {key: line for key, line in re.findall(r"^prototype (\d+) (.*)$", text, re.M)}
    keys = dict(re.findall(r"^place (\S+) (\d+) ", text, re.M))
    line = prototypes[keys["XRBIAS"]]
    assert line.startswith("sky130::sky130_fd_pr__res_generic_nd w 1.0 l 132.2 ")
    assert " guard 1 " in line and " snake 0 " in line

    # the other resistors keep their poly generators
    others = [name for name in keys if name.startswith("XR") and name != "XRBIAS"]
    assert others and all(prototypes[keys[name]].startswith("sky130::sky130_fd_pr__res_high_po_") for name in others)

    _, rows, _ = layout.plan(RBIAS_ND)
    (placement,) = [one for row in rows for one in row.placements if one.name == "XRBIAS"]
    assert placement.nets == {"a": "rs", "b": "vss", "body": "vss"}


def test_a_straight_diffusion_resistor_at_its_longest_keeps_the_area_row(tmp_path):
    limits = tomllib.loads((ROOT / "signoff/lna.limits.toml").read_text())
    (area,) = [row["max"] for row in limits["spec"] if row["name"] == "area_um2"]
    longest = sizing.DIFFUSION_LENGTHS[-1]
    _, rows, routed = layout.plan(edited(tmp_path, "resistor.rbias", "l", longest, source=RBIAS_ND))
    (placement,) = [one for row in rows for one in row.placements if one.name == "XRBIAS"]
    assert dict(placement.device.options)["l"] == longest
    boxes = [row.extent for row in rows] + [(rect.x0, rect.y0, rect.x1, rect.y1) for rect in routed.rects]
    width = max(box[2] for box in boxes) - min(box[0] for box in boxes)
    height = max(box[3] for box in boxes) - min(box[1] for box in boxes)
    assert width * height <= area


def _magic(folder, lines):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    (folder / "draw.tcl").write_text("\n".join(lines + ["quit -noprompt", ""]))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", f"{pdk}/sky130A/libs.tech/magic/sky130A.magicrc",
                           "draw.tcl"], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]


@pytest.mark.tools
def test_diffusion_resistor_geometry_matches_magic(tmp_path):
    sizes = [(w, l) for w in sizing.DIFFUSION_WIDTHS for l in (sizing.DIFFUSION_LENGTHS[0], sizing.DIFFUSION_LENGTHS[-1])]
    lines = [script.HEADER]
    for index, (w, l) in enumerate(sizes):
        device = devices.resistor("res_generic_nd", w, l)
        lines += [f"load nd_{index}", f"prototype {index} {device.generator} {script.options(device)}",
                  f"load $cell({index})", f"gds write nd_{index}.gds",
                  "extract all", "ext2spice lvs", f"ext2spice -o nd_{index}.spice"]
    _magic(tmp_path, lines)

    for index, (w, l) in enumerate(sizes):
        name = f"res_generic_nd w {w} l {l}"
        device = devices.resistor("res_generic_nd", w, l)
        gds = db.Layout()
        gds.read(str(tmp_path / f"nd_{index}.gds"))
        cell = gds.top_cell()
        _check_resistor(gds, cell, device, name)

        # the body is exactly w by l, inside a closed ring of tap
        (body,) = [piece.bbox().to_dtype(gds.dbu) for piece in _region(gds, cell, DIFF_RESISTOR).each()]
        assert (body.left, body.bottom, body.right, body.top) == pytest.approx((-w / 2, -l / 2, w / 2, l / 2)), name
        (ring,) = list(_region(gds, cell, TAP).each())
        assert ring.holes() == 1, name
        hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
        assert (_region(gds, cell, DIFF) - hole).is_empty(), name

        # Magic extracts the w and l that the netlist writes
        found = re.findall(r"sky130_fd_pr__res_generic_nd w=(\S+) l=(\S+)", (tmp_path / f"nd_{index}.spice").read_text())
        assert [(float(a), float(b)) for a, b in found] == [(w, l)], name


def _centre(one):
    x0, _, x1, _ = one.extent
    return (x0 + x1) / 2


@pytest.mark.parametrize("outer, inner, counts", [("MBK", "MBN", (6, 1)), ("MBP", "MBM", (2, 2))])
def test_loop_devices_share_a_centroid(tmp_path, outer, inner, counts):
    path = edited(tmp_path, "device.mbk", "count", 6)
    path = edited(tmp_path, "device.mbp", "count", 2, source=path)
    _, rows, _ = layout.plan(path)
    placements = [one for row in rows for one in row.placements]
    outers = [one for one in placements if re.fullmatch(rf"X{outer}(_\d+)?", one.name)]
    inners = [one for one in placements if re.fullmatch(rf"X{inner}(_\d+)?", one.name)]
    assert (len(outers), len(inners)) == counts

    # contiguous, the inner device in the middle, and both centroids on one point
    row = next(row for row in rows if outers[0] in row.placements)
    order = [one.name for one in sorted(row.placements, key=_centre)]
    names = [one.name for one in sorted(outers + inners, key=_centre)]
    start = order.index(names[0])
    assert order[start:start + len(names)] == names
    half = len(outers) // 2
    assert names[half:half + len(inners)] == [one.name for one in inners]
    middle = sum(map(_centre, inners)) / len(inners)
    assert abs(sum(map(_centre, outers)) / len(outers) - middle) < 0.01
    for one in outers + inners:
        mirror = [other for other in outers + inners if abs(_centre(other) + _centre(one) - 2 * middle) < 0.01]
        assert mirror and (mirror[0] is one or mirror[0].flip != one.flip), one.name


def test_a_row_without_the_loop_keeps_its_order():
    centre = [floorplan.Placement(name, None, {}) for name in ("XMTR", "XMVB", "XMOTA")]
    assert floorplan.centroid_order(centre) == (centre, [])
