import random
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from clenza.checks import antenna

ROOT = Path(__file__).resolve().parents[1]
REAL_GDS = ROOT / "build" / "gds" / "lna.gds"

POLY = (66, 20)
POLY_RES = (66, 13)
DIFF = (65, 20)
TAP = (65, 44)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM2 = (97, 44)

# The rule the straps are sized against, from the kit's sky130A.tech: "antenna m1,m2,m3 sidewall 400 2200 400"
# (no diode: the sidewall area of the metal3 that reaches a gate from below, over the gate area, at most 400)
# and "height allm3 2.7861 0.845" (metal3 is 0.845 um thick). Magic's "partial" model charges each metal
# layer alone, with only the shapes that reach the gate through that layer and the ones below it.
LIMIT = 400
MET3_THICKNESS = 0.845
STRAP_NET = "gp"

ENDLIB = bytes.fromhex("00040400")


def run(path, *options):
    return antenna.main([str(path), *options])


def last_line(capsys):
    return capsys.readouterr().out.splitlines()[-1]


def require_real():
    assert REAL_GDS.is_file(), f"{REAL_GDS.relative_to(ROOT)} is missing: run make gds"
    return REAL_GDS


def small_gds(tmp_path, name="lna.gds", cell="lna"):
    """A valid GDS of one cell with one met1 box; the runs that use it stop before Magic reads it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(*MET1)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / name
    layout.write(str(path))
    return path


# the strap on a gate net of the real layout

def merged(layout, top, layer, cut=None):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index)).merged()
    if cut is not None:
        region -= merged(layout, top, cut)
    return region


def grow(regions, links, reached):
    """Extend reached (name: Region) through links (pairs of names) until nothing more joins."""
    more = True
    while more:
        more = False
        for first, second in links:
            for source, target in ((first, second), (second, first)):
                found = regions[target].interacting(reached[source])
                if found.count() > reached[target].count():
                    reached[target] = found
                    more = True
    return reached


def strap_site(layout, top, net):
    """Where a metal3 strap can lengthen the metal3 that reaches the gates of net from below.

    Returns (bar, direction, gate area um2, metal3 perimeter um): bar is a metal3 box of the net joined to
    its gates through metal2 and below, direction the way it can be lengthened past the layout's edge
    without touching any other metal3, via2, via3 or MIM plate.
    """
    dbu = layout.dbu
    regions = {
        "poly": merged(layout, top, POLY, POLY_RES), "licon": merged(layout, top, LICON),
        "li1": merged(layout, top, LI1), "mcon": merged(layout, top, MCON), "met1": merged(layout, top, MET1),
        "via": merged(layout, top, VIA), "met2": merged(layout, top, MET2), "via2": merged(layout, top, VIA2),
        "met3": merged(layout, top, MET3), "via3": merged(layout, top, VIA3), "met4": merged(layout, top, MET4),
        "capm": merged(layout, top, CAPM), "via4": merged(layout, top, VIA4), "met5": merged(layout, top, MET5),
        "capm2": merged(layout, top, CAPM2),
    }
    below = [("poly", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"),
             ("via", "met2"), ("met2", "via2"), ("via2", "met3")]
    # the whole net, from its label: via3 lands on met3 only outside the MIM top plates
    whole = dict(regions, met3=regions["met3"] - regions["capm"], met4=regions["met4"] - regions["capm2"])
    above = [("met3", "via3"), ("capm", "via3"), ("via3", "met4"), ("met4", "via4"), ("capm2", "via4"),
             ("via4", "met5")]
    labels = db.Region()
    for name, layer in (("li1", LI1), ("met1", MET1), ("met2", MET2), ("met3", MET3), ("met4", MET4),
                        ("met5", MET5)):
        for datatype in (5, 16, 20):
            index = layout.find_layer(layer[0], datatype)
            if index is None:
                continue
            for text in db.Texts(top.begin_shapes_rec(index)).each():
                if text.string == net:
                    spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
                    labels += whole[name].interacting(spot)
    assert not labels.is_empty(), f"no label {net} on metal in the real layout"
    reached = {name: db.Region() for name in whole}
    for name in reached:
        reached[name] = whole[name].interacting(labels)
    reached = grow(whole, below + above, reached)
    gates = reached["poly"] & merged(layout, top, DIFF)
    assert not gates.is_empty(), f"net {net} reaches no transistor gate"

    # from the gates up to metal3 only, as Magic charges metal3
    up = {name: db.Region() for name in regions}
    up["poly"] = regions["poly"].interacting(gates)
    up = grow(regions, below, up)
    diffusion = merged(layout, top, DIFF) + merged(layout, top, TAP)
    assert up["licon"].interacting(diffusion).is_empty(), f"net {net} has a diode: the strap sizes assume none"
    assert not up["met3"].is_empty(), f"net {net} reaches no metal3 from its gates"

    edge = top.dbbox()
    blocking = regions["via2"] + regions["via3"] + regions["capm"]
    for polygon in up["met3"].each():
        if not polygon.is_box():
            continue
        bar = polygon.bbox().to_dtype(dbu)
        others = regions["met3"] - db.Region(polygon)
        if bar.width() >= bar.height():
            bands = {"right": db.DBox(bar.right, bar.bottom, edge.right + 1, bar.top),
                     "left": db.DBox(edge.left - 1, bar.bottom, bar.left, bar.top)}
        else:
            bands = {"up": db.DBox(bar.left, bar.top, bar.right, edge.top + 1),
                     "down": db.DBox(bar.left, edge.bottom - 1, bar.right, bar.bottom)}
        for direction, band in bands.items():
            band_region = db.Region(band.to_itype(dbu))
            clear = others.interacting(db.Region(band.enlarged(0.3, 0.3).to_itype(dbu))).is_empty()
            if clear and blocking.interacting(band_region).is_empty():
                return bar, direction, gates.area() * dbu ** 2, up["met3"].perimeter() * dbu
    raise AssertionError(f"no metal3 box of net {net} can be lengthened past the layout's edge in the clear")


def strap_length(ratio, gate_area, perimeter):
    """Length (um) that a strap adds to the metal3 of the net for the given sidewall ratio."""
    return (ratio * gate_area / MET3_THICKNESS - perimeter) / 2


def plant_strap(layout, top, bar, direction, length):
    """A metal3 strap as wide as bar, from its end outwards over length um, joined to it."""
    if direction == "right":
        strap = db.DBox(bar.right - 0.1, bar.bottom, bar.right + length, bar.top)
    elif direction == "left":
        strap = db.DBox(bar.left - length, bar.bottom, bar.left + 0.1, bar.top)
    elif direction == "up":
        strap = db.DBox(bar.left, bar.top - 0.1, bar.right, bar.top + length)
    else:
        strap = db.DBox(bar.left, bar.bottom - length, bar.right, bar.bottom + 0.1)
    top.shapes(layout.layer(*MET3)).insert(strap.to_itype(layout.dbu))
    return strap


@pytest.mark.layout
def test_real_layout_passes():
    require_real()
    result = subprocess.run([sys.executable, "-m", "clenza.checks.antenna", str(REAL_GDS)], cwd=ROOT,
                            capture_output=True, text=True)
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[-1].startswith("antenna PASS: lna of ")


@pytest.mark.layout
@pytest.mark.parametrize("ratio, passes", [(0.9 * LIMIT, True), (1.1 * LIMIT, False)], ids=["under", "over"])
def test_strap_on_input_gate(tmp_path, capsys, ratio, passes):
    layout = db.Layout()
    layout.read(str(require_real()))
    top = layout.cell("lna")
    bar, direction, gate_area, perimeter = strap_site(layout, top, STRAP_NET)
    length = strap_length(ratio, gate_area, perimeter)
    edge = top.dbbox()
    strap = plant_strap(layout, top, bar, direction, length)
    assert not strap.inside(edge), "the strap must reach past the layout's edge"
    path = tmp_path / "strap.gds"
    layout.write(str(path))

    code = run(path)
    out = capsys.readouterr().out.splitlines()
    if passes:
        assert code == 0, "\n".join(out)
        assert out[-1].startswith("antenna PASS: ")
        return
    assert code != 0
    assert out[-1].startswith("antenna FAIL: 1 violation in lna")
    assert len(out) == 2 and out[0].startswith("violation: metal3 ratio ")
    reported = float(out[0].split()[3])
    assert reported == pytest.approx(ratio, rel=0.02), out[0]


@pytest.mark.layout
def test_cell_not_in_layout_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(require_real()))
    layout.rename_cell(layout.cell("lna").cell_index(), "lna_renamed")
    path = tmp_path / "renamed.gds"
    layout.write(str(path))
    assert run(path) != 0
    assert last_line(capsys) == f"antenna FAIL: no cell lna in {path}"


def test_missing_file_fails(tmp_path, capsys):
    assert run(tmp_path / "none.gds") != 0
    assert last_line(capsys) == f"antenna FAIL: {tmp_path / 'none.gds'} does not exist or is not a file"


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "lna.gds"
    path.write_bytes(b"")
    assert run(path) != 0
    assert last_line(capsys) == f"antenna FAIL: {path} is empty"


@pytest.mark.parametrize("kind", ["noise", "header then noise"])
def test_garbled_file_fails(tmp_path, capsys, kind):
    noise = random.Random(433).randbytes(4096)
    data = noise if kind == "noise" else small_gds(tmp_path).read_bytes()[:6] + noise
    path = tmp_path / "garbled.gds"
    path.write_bytes(data)
    assert run(path) != 0
    assert last_line(capsys).startswith(f"antenna FAIL: {path} ")


@pytest.mark.layout
@pytest.mark.parametrize("cut", ["half", "last record", "endlib"])
def test_truncated_copy_fails(tmp_path, capsys, cut):
    data = require_real().read_bytes()
    end = {"half": len(data) // 2, "last record": data.rindex(ENDLIB) - 3, "endlib": data.rindex(ENDLIB)}[cut]
    path = tmp_path / "short.gds"
    path.write_bytes(data[:end])
    assert run(path) != 0
    assert "truncated" in last_line(capsys)


def test_magic_not_on_path_fails(tmp_path, capsys, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    assert run(small_gds(tmp_path)) != 0
    assert last_line(capsys) == "antenna FAIL: magic is not on PATH"


@pytest.mark.parametrize("pdk_root", ["unset", "empty"])
def test_kit_missing_fails(tmp_path, capsys, monkeypatch, pdk_root):
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin" / "magic").write_text("#!/bin/sh\nexit 0\n")
    (tmp_path / "bin" / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    if pdk_root == "empty":
        (tmp_path / "kit").mkdir()
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
        expected = f"antenna FAIL: no {tmp_path / 'kit' / antenna.MAGICRC}"
    else:
        monkeypatch.delenv("PDK_ROOT", raising=False)
        expected = "antenna FAIL: PDK_ROOT is not set"
    assert run(small_gds(tmp_path)) != 0
    assert last_line(capsys) == expected


# a stand-in magic that prints what Magic prints, or less

CLEAN_OUT = [
    "Loading \"antenna.tcl\" from command line.",
    "ANTENNA_UNIT 0.004999999888241291",
    "Reading extract file.",
    "Building flattened netlist.",
    "Running antenna checks.",
    "antennacheck finished.",
    "ANTENNA_FEEDBACK 0",
    "ANTENNA_END",
]
VIOLATION_ERR = [
    "Cell: XM1P_0",
    "Antenna violation detected at plane metal3",
    "Effective antenna ratio 441.183 > limit 400",
    "Gate rect (2031 14080) to (2101 14880)",
    "Antenna rect (-2330 15514) to (582330 15522)",
]
EXT = "device msubckt sky130_fd_pr__nfet_01v8_lvt 29 -400 30 -399 l=70 w=800 \"VSUBS\" \"g\" 140 0\n"


@pytest.fixture
def fake_magic(tmp_path, monkeypatch):
    """A magic on PATH that prints the given stdout and stderr lines in its run folder, then runs code."""
    kit = tmp_path / "kit"
    (kit / antenna.MAGICRC).parent.mkdir(parents=True)
    (kit / antenna.MAGICRC).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(kit))

    def install(out=CLEAN_OUT, err=(), ext=EXT, code=""):
        folder = tmp_path / "bin"
        folder.mkdir()
        script = folder / "magic"
        script.write_text(f"#!{sys.executable}\nimport os, signal, sys, time\n"
                          f"open('lna.ext', 'w').write({ext!r})\n"
                          f"sys.stdout.write({''.join(line + chr(10) for line in out)!r})\n"
                          f"sys.stderr.write({''.join(line + chr(10) for line in err)!r})\n"
                          f"sys.stdout.flush()\n{code}\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", str(folder))
        return small_gds(tmp_path)
    return install


def test_clean_output_passes(fake_magic, capsys):
    assert run(fake_magic()) == 0
    assert last_line(capsys).startswith("antenna PASS: lna of ")


@pytest.mark.parametrize("dropped", ["Running antenna checks.", "antennacheck finished.", "ANTENNA_END",
                                     "ANTENNA_UNIT", "ANTENNA_FEEDBACK"])
def test_output_without_its_end_fails(fake_magic, capsys, dropped):
    out = [line for line in CLEAN_OUT if not line.startswith(dropped)]
    assert run(fake_magic(out=out)) != 0
    assert last_line(capsys).startswith("antenna FAIL: magic's output lacks ")


def test_violation_is_reported(fake_magic, capsys):
    out = [line.replace("FEEDBACK 0", "FEEDBACK 25") for line in CLEAN_OUT]
    path = fake_magic(out=out, err=VIOLATION_ERR)
    assert run(path) != 0
    assert capsys.readouterr().out.splitlines() == [
        "violation: metal3 ratio 441.183 > limit 400, gate net of XM1P_0 (gate at (10.155, 70.400; 10.505, "
        "74.400) um), antenna metal at (-11.650, 77.570; 2911.650, 77.610) um",
        f"antenna FAIL: 1 violation in lna of {path}, worst metal3 ratio 441.183 > limit 400",
    ]


@pytest.mark.parametrize("missing", ["Effective antenna ratio", "Cell: ", "Gate rect"])
def test_unreadable_violation_fails(fake_magic, capsys, missing):
    err = [line for line in VIOLATION_ERR if not line.startswith(missing)]
    assert run(fake_magic(err=err)) != 0
    assert last_line(capsys) == "antenna FAIL: 1 of the 1 violations that magic reported could not be read"


def test_feedback_without_violation_fails(fake_magic, capsys):
    out = [line.replace("FEEDBACK 0", "FEEDBACK 25") for line in CLEAN_OUT]
    assert run(fake_magic(out=out)) != 0
    assert "feedback entries but printed no violation" in last_line(capsys)


def test_read_error_fails(fake_magic, capsys):
    err = ["Error while reading cell \"lna\" (byte position 478829): Unexpected EOF."]
    assert run(fake_magic(err=err)) != 0
    assert last_line(capsys).startswith("antenna FAIL: magic could not read the layout: Error while reading")


def test_cell_missing_in_magic_fails(fake_magic, capsys):
    path = fake_magic(out=["ANTENNA_NO_CELL"])
    assert run(path) != 0
    assert last_line(capsys) == f"antenna FAIL: no cell lna in {path}"


def test_no_transistor_fails(fake_magic, capsys):
    assert run(fake_magic(ext="node \"a\" 0 0 0 0 space\n")) != 0
    assert "extracted no transistor" in last_line(capsys)


@pytest.mark.parametrize("code", ["sys.exit(1)", "os.kill(os.getpid(), signal.SIGSEGV)"], ids=["exit", "crash"])
def test_magic_failure_fails(fake_magic, capsys, code):
    assert run(fake_magic(code=code)) != 0
    assert last_line(capsys).startswith("antenna FAIL: magic exited with code ")


def test_magic_timeout_fails(fake_magic, capsys):
    path = fake_magic(code="time.sleep(60)")
    start = time.monotonic()
    assert run(path, "--timeout", "1") != 0
    assert time.monotonic() - start < 20
    assert last_line(capsys) == "antenna FAIL: magic timed out after 1 s"
