import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from clenza.checks import guard_ring

ROOT = Path(__file__).resolve().parents[1]
REAL_GDS = ROOT / "build" / "gds" / "lna.gds"

DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
CAPM = (89, 44)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM2 = (97, 44)
INDUCTOR = (82, 24)
VPP = (82, 64)

# metal layers above met1 with the via that lands on each from below, and the marker layers that
# the kit's KLayout LVS deck cuts out of each (resistor, fuse, inductor, vpp capacitor, MIM top plate)
METALS = {"met2": (MET2, VIA), "met3": (MET3, VIA2), "met4": (MET4, VIA3), "met5": (MET5, VIA4)}
MARKERS = {
    "met2": [(69, 13), (69, 17), INDUCTOR, VPP],
    "met3": [(70, 13), (70, 17), INDUCTOR, VPP, CAPM],
    "met4": [(71, 13), (71, 17), VPP, CAPM2],
    "met5": [(72, 13), VPP],
}

# ring frame in um: outer box and width; the pair sits at x 0..5.5, y 0..2
RING = (-2.0, -2.0, 7.5, 4.0)
RING_WIDTH = 0.5
CUT_Y = 1.0


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def frame(x1, y1, x2, y2, width):
    return [box(x1, y1, x2, y1 + width), box(x1, y2 - width, x2, y2),
            box(x1, y1, x1 + width, y2), box(x2 - width, y1, x2, y2)]


def paint(layout, cell, layer, shapes):
    index = layout.layer(*layer)
    for shape in shapes:
        cell.shapes(index).insert(shape)


def label(layout, cell, layer, text, x, y):
    cell.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))


def device(layout, name, kind):
    """A transistor-like cell: diffusion under its implant, in nwell for p."""
    cell = layout.create_cell(name)
    paint(layout, cell, DIFF, [box(0, 0, 1, 2)])
    paint(layout, cell, NSDM if kind == "n" else PSDM, [box(-0.125, -0.125, 1.125, 2.125)])
    if kind == "p":
        paint(layout, cell, NWELL, [box(-0.5, -0.5, 1.5, 2.5)])
    return cell


def ring_cell(layout, name, kind, outer=RING):
    """Closed tap ring with contacts, li1 and met1 on it, Magic-style."""
    cell = layout.create_cell(name)
    x1, y1, x2, y2 = outer
    strips = frame(x1, y1, x2, y2, RING_WIDTH)
    paint(layout, cell, TAP, strips)
    paint(layout, cell, PSDM if kind == "n" else NSDM, [strip.enlarged(0.125, 0.125) for strip in strips])
    if kind == "p":
        paint(layout, cell, NWELL, [box(x1 - 1, y1 - 1, x2 + 1, y2 + 1)])
    paint(layout, cell, LI1, strips)
    paint(layout, cell, MET1, strips)
    for strip in strips:
        center = strip.center()
        paint(layout, cell, LICON, [box(center.x - 0.085, center.y - 0.085, center.x + 0.085, center.y + 0.085)])
        paint(layout, cell, MCON, [box(center.x - 0.085, center.y - 0.085, center.x + 0.085, center.y + 0.085)])
    return cell


def make_layout(kind="n", net="vss"):
    """Top lna with the pair (two devices, two dummies), its ring, a tail device and a strap to the body label."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna")
    pair = layout.create_cell("lna_pair")
    transistor = device(layout, "fet", kind)
    for x in (0, 1.5, 3, 4.5):
        pair.insert(db.DCellInstArray(transistor.cell_index(), db.DTrans(db.DVector(x, 0))))
    top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans()))
    ring = ring_cell(layout, "lna_pair_ring", kind)
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans()))
    tail = layout.create_cell("lna_tail")
    tail.insert(db.DCellInstArray(transistor.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(tail.cell_index(), db.DTrans(db.DVector(20, 0))))

    # strap: ring met1, via, met2 with the body label, as Magic writes a port
    paint(layout, top, MET1, [box(-2, -4, -1.5, -1.5)])
    paint(layout, top, VIA, [box(-1.9, -3.9, -1.6, -3.6)])
    paint(layout, top, MET2, [box(-2, -4, 3, -3.5)])
    paint(layout, top, (69, 16), [box(2, -4, 3, -3.5)])
    label(layout, top, (69, 5), net, 2.5, -3.75)
    return layout


def write(layout, tmp_path, name="lna.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def run(path, *options):
    return guard_ring.main([str(path), *options])


def cut(layout, cell, layers, width, y=CUT_Y):
    """Cut a horizontal band of the given width (um) through the left side of the cell's shapes."""
    cell.flatten(True)
    left = cell.dbbox().left
    band = db.Region(db.Box(db.DBox(left - 1, y, cell.dbbox().center().x, y + width).to_itype(layout.dbu)))
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        kept = db.Region(cell.shapes(index)) - band
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)


def move_instances(layout, cell, dx, dy=0.0):
    for parent in layout.each_cell():
        for instance in parent.each_inst():
            if instance.cell_index == cell.cell_index():
                instance.transform(db.DTrans(db.DVector(dx, dy)))


def delete_instances(layout, cell):
    for parent in layout.each_cell():
        for instance in list(parent.each_inst()):
            if instance.cell_index == cell.cell_index():
                instance.delete()


# synthetic layouts

def test_good_ring_passes(tmp_path, capsys):
    assert run(write(make_layout(), tmp_path)) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "guard_ring PASS"
    assert any("reaches label vss on met2" in line for line in out)


def test_command_line_exit_codes(tmp_path):
    good = write(make_layout(), tmp_path)
    command = [sys.executable, "-m", "clenza.checks.guard_ring"]
    passed = subprocess.run([*command, str(good)], cwd=ROOT, capture_output=True, text=True)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout.splitlines()[-1] == "guard_ring PASS"
    missing = subprocess.run([*command, str(tmp_path / "none.gds")], cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode != 0
    assert missing.stdout.splitlines()[-1].startswith("guard_ring FAIL: ")


@pytest.mark.parametrize("width_um", [0.001, 0.005, 0.01])
@pytest.mark.parametrize("layers", [[TAP, LICON, LI1, MCON, MET1], [TAP], [LI1], [MET1]],
                         ids=["all", "tap", "li1", "met1"])
def test_cut_ring_fails(tmp_path, capsys, layers, width_um):
    layout = make_layout()
    cut(layout, layout.cell("lna_pair_ring"), layers, width_um)
    assert run(write(layout, tmp_path)) != 0
    out = capsys.readouterr().out
    assert "guard_ring FAIL: " in out
    assert "is open" in out


def test_ring_cell_emptied_fails(tmp_path, capsys):
    layout = make_layout()
    layout.cell("lna_pair_ring").clear()
    assert run(write(layout, tmp_path)) != 0
    assert "no tap 65/44 in lna_pair_ring" in capsys.readouterr().out


def test_ring_removed_fails(tmp_path, capsys):
    layout = make_layout()
    delete_instances(layout, layout.cell("lna_pair_ring"))
    assert run(write(layout, tmp_path)) != 0
    assert "lna_pair_ring" in capsys.readouterr().out.splitlines()[-1]


def test_ring_around_other_device_fails(tmp_path, capsys):
    layout = make_layout()
    move_instances(layout, layout.cell("lna_pair_ring"), 20.0)
    assert run(write(layout, tmp_path)) != 0
    assert "no opening of it holds every diff shape of lna_pair (at most 0 of 4)" in capsys.readouterr().out


def test_pair_moved_out_of_ring_fails(tmp_path, capsys):
    layout = make_layout()
    move_instances(layout, layout.cell("lna_pair"), 0.0, 10.0)
    assert run(write(layout, tmp_path)) != 0
    assert "at most 0 of 4" in capsys.readouterr().out


@pytest.mark.parametrize("overlap_um, passes", [(0.0, True), (0.001, False)])
def test_dummy_at_ring_edge(tmp_path, overlap_um, passes):
    layout = make_layout()
    # the right dummy stretched to the ring's inner edge, then 1 dbu into the tap
    inner_right = RING[2] - RING_WIDTH
    paint(layout, layout.cell("lna_pair"), DIFF, [box(5.5, 0.5, inner_right + overlap_um, 1.5)])
    paint(layout, layout.cell("lna_pair"), NSDM, [box(5.5, 0.5, inner_right + overlap_um, 1.5)])
    assert (run(write(layout, tmp_path)) == 0) == passes


@pytest.mark.parametrize("left_shapes", [1, 3])
def test_pair_split_over_two_openings_fails(tmp_path, capsys, left_shapes):
    layout = make_layout()
    # a tap bar across the ring splits it in two openings; the greater share is reported either way
    bar_x = 1.25 if left_shapes == 1 else 4.25
    paint(layout, layout.cell("lna_pair_ring"), TAP, [box(bar_x - 0.1, RING[1], bar_x + 0.1, RING[3])])
    paint(layout, layout.cell("lna_pair_ring"), PSDM, [box(bar_x - 0.225, RING[1], bar_x + 0.225, RING[3])])
    assert run(write(layout, tmp_path)) != 0
    assert "tap of lna_pair_ring is closed, but no opening of it holds every diff shape of lna_pair " \
           "(at most 3 of 4)" in capsys.readouterr().out


def test_ring_not_connected_fails(tmp_path, capsys):
    layout = make_layout()
    layout.cell("lna").shapes(layout.find_layer(*VIA)).clear()
    assert run(write(layout, tmp_path)) != 0
    assert "does not reach label vss in lna; its net carries no label" in capsys.readouterr().out


def test_ring_on_other_net_fails(tmp_path, capsys):
    assert run(write(make_layout(net="vdd"), tmp_path)) != 0
    assert "does not reach label vss in lna; its net carries vdd" in capsys.readouterr().out


def test_label_off_the_net_fails(tmp_path):
    layout = make_layout(net="other")
    top = layout.cell("lna")
    paint(layout, top, MET2, [box(10, -4, 12, -3.5)])
    label(layout, top, (69, 5), "vss", 11, -3.75)
    assert run(write(layout, tmp_path)) != 0


def test_label_in_subcell_only_fails(tmp_path):
    layout = make_layout(net="other")
    label(layout, layout.cell("lna_pair_ring"), (68, 5), "vss", -1.75, 1.0)
    assert run(write(layout, tmp_path)) != 0


@pytest.mark.parametrize("layer", [(68, 5), (68, 16), (68, 20)])
def test_label_on_ring_metal_passes(tmp_path, layer):
    layout = make_layout(net="other")
    label(layout, layout.cell("lna"), layer, "vss", -1.75, -3.0)
    assert run(write(layout, tmp_path)) == 0


def test_label_up_the_via_stack_passes(tmp_path):
    layout = make_layout(net="other")
    top = layout.cell("lna")
    paint(layout, top, VIA2, [box(0.1, -3.9, 0.4, -3.6)])
    paint(layout, top, MET3, [box(0, -8, 0.5, -3.5)])
    paint(layout, top, VIA3, [box(0.1, -7.9, 0.4, -7.6)])
    paint(layout, top, MET4, [box(0, -8, 4, -7.5)])
    label(layout, top, (71, 5), "vss", 3.5, -7.75)
    assert run(write(layout, tmp_path)) == 0


def tie_up_to(layout, level, marker=None):
    """Take the ring's met2 strap up a via stack to the metal named level, which runs down to the label.

    marker, when given, is painted across that last strap between the stack and the label.
    """
    top = layout.cell("lna")
    names = list(METALS)
    for name in names[1:names.index(level) + 1]:
        metal, via = METALS[name]
        paint(layout, top, via, [box(0.1, -3.9, 0.4, -3.6)])
        paint(layout, top, metal, [box(0, -4, 0.5, -3.5)])
    metal, _ = METALS[level]
    paint(layout, top, metal, [box(0, -12, 0.5, -3.5)])
    label(layout, top, (metal[0], 5), "vss", 0.25, -11.5)
    if marker is not None:
        paint(layout, top, marker, [box(-1, -8, 1.5, -7.5)])
    return layout


@pytest.mark.parametrize("level", list(METALS))
def test_ring_tied_through_upper_metal_passes(tmp_path, level):
    layout = tie_up_to(make_layout(net="other"), level)
    assert run(write(layout, tmp_path)) == 0


@pytest.mark.parametrize("level, marker", [(level, marker) for level in MARKERS for marker in MARKERS[level]])
def test_marker_across_the_tie_fails(tmp_path, capsys, level, marker):
    layout = tie_up_to(make_layout(net="other"), level, marker)
    assert run(write(layout, tmp_path)) != 0
    assert "does not reach label vss" in capsys.readouterr().out


@pytest.mark.parametrize("marker", [(68, 13), VPP])
def test_marker_across_the_met1_strap_fails(tmp_path, capsys, marker):
    layout = make_layout()
    paint(layout, layout.cell("lna"), marker, [box(-2.5, -3.0, -1.0, -2.8)])
    assert run(write(layout, tmp_path)) != 0
    assert "does not reach label vss" in capsys.readouterr().out


def test_ring_contacts_removed_fails(tmp_path, capsys):
    # the tap stays closed, but without licon nothing ties it to the li1 and metal above
    layout = make_layout()
    layout.cell("lna_pair_ring").shapes(layout.find_layer(*LICON)).clear()
    assert run(write(layout, tmp_path)) != 0
    assert "does not reach label vss in lna; its net carries no label" in capsys.readouterr().out


@pytest.mark.parametrize("plate, metal, via, upper", [(CAPM, MET3, VIA3, MET4), (CAPM2, MET4, VIA4, MET5)],
                         ids=["capm", "capm2"])
def test_tie_through_mim_top_plate_passes(tmp_path, plate, metal, via, upper):
    """Two straps of the upper metal, each on its own via to one top plate, are one net."""
    level = "met3" if metal == MET3 else "met4"
    layout = tie_up_to(make_layout(net="other"), level)
    top = layout.cell("lna")
    # the label strap of tie_up_to stays off the plate; the upper metal carries the tie on
    paint(layout, top, via, [box(0.1, -11.9, 0.4, -11.6)])
    paint(layout, top, upper, [box(0, -12, 3.7, -11.5)])
    paint(layout, top, metal, [box(2, -18, 8, -13)])
    paint(layout, top, plate, [box(2.5, -17, 7.5, -14)])
    paint(layout, top, upper, [box(3.2, -15.2, 3.7, -11.5), box(5.8, -15.2, 9, -14.3)])
    label(layout, top, (upper[0], 5), "vdd", 8.5, -14.75)
    # with one via the label's strap hangs on the plate alone; with both the plate joins them
    paint(layout, top, via, [box(3, -15, 3.5, -14.5)])
    assert run(write(layout, tmp_path, "one_via.gds"), "--ring-net", "vdd") != 0
    paint(layout, top, via, [box(6, -15, 6.5, -14.5)])
    assert run(write(layout, tmp_path), "--ring-net", "vdd") == 0


@pytest.mark.parametrize("plate, metal, via, upper", [(CAPM, MET3, VIA3, MET4), (CAPM2, MET4, VIA4, MET5)],
                         ids=["capm", "capm2"])
def test_tie_through_mim_bottom_plate_fails(tmp_path, plate, metal, via, upper):
    """A tie that reaches the bottom plate and leaves through the top plate crosses the capacitor."""
    level = "met3" if metal == MET3 else "met4"
    layout = tie_up_to(make_layout(net="other"), level)
    top = layout.cell("lna")
    # the ring's strap of the lower metal widens into the bottom plate; the label sits over the top plate
    paint(layout, top, metal, [box(0, -18, 6, -12)])
    paint(layout, top, plate, [box(1, -17, 5, -13)])
    paint(layout, top, via, [box(2, -16, 4, -14)])
    paint(layout, top, upper, [box(1.5, -16.5, 4.5, -13.5)])
    label(layout, top, (upper[0], 5), "vdd", 3, -15)
    assert run(write(layout, tmp_path), "--ring-net", "vdd") != 0
    # without the capacitor the same via lands on the lower metal and connects
    top.shapes(layout.find_layer(*plate)).clear()
    assert run(write(layout, tmp_path, "plain.gds"), "--ring-net", "vdd") == 0


def test_mim_plate_does_not_join_nets(tmp_path):
    layout = make_layout(net="other")
    top = layout.cell("lna")
    # ring met2 -> met3 bottom plate; the label sits on met4 over the top plate only
    paint(layout, top, VIA2, [box(0.1, -3.9, 0.4, -3.6)])
    paint(layout, top, MET3, [box(0, -10, 6, -3.5)])
    paint(layout, top, CAPM, [box(1, -9, 5, -5)])
    paint(layout, top, VIA3, [box(2, -8, 4, -6)])
    paint(layout, top, MET4, [box(1.5, -8.5, 4.5, -5.5)])
    label(layout, top, (71, 5), "vss", 3, -7)
    assert run(write(layout, tmp_path)) != 0
    # without the capacitor the same via3 lands on met3 and connects
    top.shapes(layout.find_layer(*CAPM)).clear()
    assert run(write(layout, tmp_path, "plain.gds")) == 0


def test_li1_resistor_does_not_join_nets(tmp_path):
    layout = make_layout(net="other")
    top = layout.cell("lna")
    paint(layout, top, LI1, [box(-1.9, 3.8, -1.6, 8)])
    paint(layout, top, (67, 13), [box(-2, 5, -1.5, 6)])
    paint(layout, top, MCON, [box(-1.835, 7.415, -1.665, 7.585)])
    paint(layout, top, MET1, [box(-2, 7, -1.5, 8)])
    label(layout, top, (68, 5), "vss", -1.75, 7.5)
    assert run(write(layout, tmp_path)) != 0
    # without the resistor marker the same li1 connects
    layout.cell("lna").shapes(layout.find_layer(67, 13)).clear()
    assert run(write(layout, tmp_path, "plain.gds")) == 0


def test_n_tap_ring_around_nfets_fails(tmp_path, capsys):
    layout = make_layout()
    ring = layout.cell("lna_pair_ring")
    ring.shapes(layout.find_layer(*PSDM)).clear()
    paint(layout, ring, NSDM, frame(*RING, RING_WIDTH))
    assert run(write(layout, tmp_path)) != 0
    assert "lna_pair_ring around n+ diffusion is not wholly p+ tap outside nwell" in capsys.readouterr().out


def test_pfet_pair_in_n_tap_ring_passes(tmp_path, capsys):
    assert run(write(make_layout(kind="p", net="vcore"), tmp_path)) == 0
    assert "n+ tap inside nwell around p+ diffusion" in capsys.readouterr().out


def test_pfet_pair_ring_on_vss_fails(tmp_path):
    assert run(write(make_layout(kind="p", net="vcore"), tmp_path), "--ring-net", "vss") != 0


def test_ring_net_option(tmp_path):
    path = write(make_layout(net="vsub"), tmp_path)
    assert run(path) != 0
    assert run(path, "--ring-net", "vsub") == 0


def test_diffusion_without_implant_fails(tmp_path, capsys):
    layout = make_layout()
    layout.cell("fet").shapes(layout.find_layer(*NSDM)).clear()
    assert run(write(layout, tmp_path)) != 0
    assert "is not wholly under nsdm" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "lna.gds"
    path.write_bytes(random.Random(433).randbytes(4096))
    assert run(path) != 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("guard_ring FAIL: ")


def test_truncated_file_fails(tmp_path):
    good = write(make_layout(), tmp_path)
    short = tmp_path / "short.gds"
    short.write_bytes(good.read_bytes()[:len(good.read_bytes()) // 2])
    assert run(short) != 0


def test_missing_file_fails(tmp_path, capsys):
    assert run(tmp_path / "none.gds") != 0
    assert "does not exist" in capsys.readouterr().out


def test_empty_file_fails(tmp_path):
    path = tmp_path / "lna.gds"
    path.write_bytes(b"")
    assert run(path) != 0


@pytest.mark.parametrize("name", ["lna", "lna_pair", "lna_pair_ring"])
def test_missing_cell_fails(tmp_path, capsys, name):
    layout = make_layout()
    layout.rename_cell(layout.cell(name).cell_index(), "nokit_cell")
    assert run(write(layout, tmp_path)) != 0
    assert f"no cell {name}" in capsys.readouterr().out


def test_pair_not_placed_fails(tmp_path, capsys):
    layout = make_layout()
    delete_instances(layout, layout.cell("lna_pair"))
    assert run(write(layout, tmp_path)) != 0
    assert "cell lna_pair is not placed under lna" in capsys.readouterr().out


@pytest.mark.xfail(strict=True, reason="the check finds the input devices by their cell, so one moved "
                   "out of lna_pair and out of the ring is not seen (listed as clenza:misses:guard_ring_moved_device)")
def test_input_device_moved_out_of_pair_cell_fails(tmp_path):
    layout = make_layout()
    pair = layout.cell("lna_pair")
    moved = list(pair.each_inst())[-1]
    cell_index = moved.cell_index
    moved.delete()
    layout.cell("lna").insert(db.DCellInstArray(cell_index, db.DTrans(db.DVector(12.0, 0))))
    assert run(write(layout, tmp_path)) != 0


def test_crash_is_a_failure(tmp_path, capsys, monkeypatch):
    def broken(*args):
        raise ValueError("broken trace")

    monkeypatch.setattr(guard_ring, "trace", broken)
    assert run(write(make_layout(), tmp_path)) != 0
    assert "guard_ring FAIL: check crashed: ValueError: broken trace" in capsys.readouterr().out


# the real layout from make gds

def read_real():
    assert REAL_GDS.is_file(), f"{REAL_GDS.relative_to(ROOT)} is missing: run make gds"
    layout = db.Layout()
    layout.read(str(REAL_GDS))
    return layout


@pytest.mark.layout
def test_real_layout_passes(capsys):
    assert REAL_GDS.is_file(), f"{REAL_GDS.relative_to(ROOT)} is missing: run make gds"
    code = run(REAL_GDS)
    out = capsys.readouterr().out
    assert code == 0, out


@pytest.mark.layout
def test_real_ring_emptied_fails(tmp_path):
    real_layout = read_real()
    real_layout.cell("lna_pair_ring").clear()
    assert run(write(real_layout, tmp_path)) != 0


@pytest.mark.layout
@pytest.mark.parametrize("layers", [[TAP, LICON, LI1, MCON, MET1], [TAP], [LI1], [MET1]],
                         ids=["all", "tap", "li1", "met1"])
def test_real_ring_cut_fails(tmp_path, capsys, layers):
    real_layout = read_real()
    ring = real_layout.cell("lna_pair_ring")
    ring.flatten(True)
    middle = ring.dbbox().center().y
    cut(real_layout, ring, layers, 0.5, middle - 0.25)
    assert run(write(real_layout, tmp_path)) != 0
    assert "is open" in capsys.readouterr().out


@pytest.mark.layout
def test_real_ring_contacts_removed_fails(tmp_path, capsys):
    real_layout = read_real()
    ring = real_layout.cell("lna_pair_ring")
    ring.flatten(True)
    ring.shapes(real_layout.find_layer(*LICON)).clear()
    assert run(write(real_layout, tmp_path)) != 0
    assert "does not reach label vss" in capsys.readouterr().out


@pytest.mark.layout
def test_real_ring_moved_away_fails(tmp_path):
    real_layout = read_real()
    ring = real_layout.cell("lna_pair_ring")
    top = real_layout.cell("lna")
    move_instances(real_layout, ring, top.dbbox().width() + ring.dbbox().width())
    assert run(write(real_layout, tmp_path)) != 0
