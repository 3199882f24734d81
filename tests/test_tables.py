"""Corner tables: the grid, the build's refusals, reading table.txt, and lookups on the built tables."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from clenza import corners, spice, tables

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build/tables"
CORNERS = ROOT / "signoff/corners.limits.toml"
SIZING = ROOT / "design/lna/sizing.toml"
PARAMETER_COUNT = len(tables.PARAMETERS)


def built():
    assert (BUILT / "done").is_file(), "no tables in build/tables; run make tables"
    return BUILT


# the grid

def test_grid_is_the_plans():
    assert tables.LENGTHS["nfet_01v8_lvt"] == (0.35, 0.5, 1.0, 2.0)
    assert tables.LENGTHS["pfet_01v8_lvt"] == (0.35, 0.5, 1.0, 2.0)
    assert tables.LENGTHS["pfet_01v8"] == (0.25, 0.5)
    assert tables.GATE.size == 43 and tables.GATE[0] == 0 and tables.GATE[-1] == pytest.approx(1.26)
    assert list(tables.DRAIN) == [0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.26]
    assert list(tables.BODY) == [0, 0.25, 0.5, 0.75]


def test_unit_finger_is_the_widest_roles():
    fingers = tables.unit_fingers(SIZING)
    assert fingers == {"nfet_01v8_lvt": 3.0, "pfet_01v8_lvt": 2.0, "pfet_01v8": 5.0}


def test_other_finger_widths_are_those_the_model_solves():
    assert tables.finger_widths(SIZING) == {"nfet_01v8_lvt": [2.4, 4.0], "pfet_01v8_lvt": [],
                                            "pfet_01v8": []}
    # the start-up and inverter roles get none of their own
    assert set(tables.WITHOUT_TABLE) == {"msu", "msd", "msi", "mip", "min"}
    assert tables.file_name("nfet_01v8_lvt", 2.88) == "nfet_01v8_lvt_f2.88.npz"


def test_unit_finger_of_an_unused_device_is_five_um(tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(SIZING.read_text().replace('"pfet_01v8_lvt"', '"nfet_01v8"'))
    fingers = tables.unit_fingers(sizing)
    assert fingers["nfet_01v8_lvt"] == 3.0
    assert fingers["pfet_01v8_lvt"] == tables.DEFAULT_FINGER


@pytest.mark.parametrize("text", ['[device.m1]\nmodel = "nfet_01v8_lvt"\nw = 3.0\n', "[device\n"])
def test_garbled_sizing_stops_the_tables(tmp_path, text):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(text)
    with pytest.raises(tables.TableError, match="sizing"):
        tables.unit_fingers(sizing)


# corners

def test_corners_come_from_the_locked_file():
    names = [corner["name"] for corner in corners.load(CORNERS)]
    assert names == ["tt", "ss_hot", "ff_cold", "ff_hot"]


@pytest.mark.parametrize("text, says", [
    ("# no corners here\n", "no \\[\\[corner\\]\\]"),
    ('[[corner]]\nname = "x"\nprocess = "nokit"\nvdd = 1.2\ntemp = 27\n', "process"),
    ('[[corner]]\nname = "x"\nprocess = "tt"\ntemp = 27\n', "vdd"),
    ('[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.2\ntemp = "hot"\n', "temp"),
    ('[[corner]]\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n', "no name"),
    ('[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n' * 2, "named twice"),
    ("[[corner]\n", "not a TOML file"),
    ('[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\nres = "nokit"\n', "res 'nokit'"),
    ('[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\ncap = "typical"\n', "cap 'typical'"),
])
def test_bad_corner_file_raises(tmp_path, text, says):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(corners.CornerError, match=says):
        corners.load(path)


def test_resistor_and_capacitor_corners_are_read():
    found = {corner["name"]: (corner["res"], corner["cap"]) for corner in corners.load(CORNERS)}
    assert found["tt"] == (None, None)
    assert found["ss_hot"] == ("high", "high")
    assert found["ff_cold"] == ("low", "low")


def test_corner_header_loads_what_signoff_loads():
    ss_hot = corners.find(corners.load(CORNERS), "ss_hot")
    header = spice.corner_header(ss_hot)
    for part in ("parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice",
                 "rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice"):
        assert part in header
    assert ".temp 85\n" in header and ".param vdd=1.14\n" in header
    tt = spice.corner_header(corners.find(corners.load(CORNERS), "tt"))
    assert "parameters_res_nom.spice" in tt and "res_typical__cap_typical.spice" in tt


def test_corner_header_of_a_process_the_kit_lacks_raises():
    corner = dict(corners.find(corners.load(CORNERS), "tt"), name="nokit", process="nokit")
    with pytest.raises(spice.SpiceError, match="corner nokit: no .*parameters_fet_nokit.spice"):
        spice.corner_header(corner)


def test_missing_corner_file_raises(tmp_path):
    with pytest.raises(corners.CornerError, match="no such file"):
        corners.load(tmp_path / "nothing.toml")


# what one ngspice process prints

def table_lines(device="nfet_01v8_lvt", skip=None):
    sign = -1 if device.startswith("pfet") else 1
    lines = []
    for body in tables.BODY:
        for drain in tables.DRAIN:
            for gate in tables.GATE:
                if skip == (body, drain, gate):
                    continue
                values = " ".join(f"{1e-6 * (k + 1):g}" for k in range(PARAMETER_COUNT + 2))
                place = f"{-sign * body:g} {sign * drain:g} {sign * gate:g}"
                lines.append(f"point {place} {values}")
                lines += [f"{name} {place} 1e-15" for name in tables.CAPACITANCES]
        for gate in tables.GATE:
            lines.append(f"zero {-sign * body:g} {sign * gate:g} 1e-4")
    return lines + ["done"]


def parse(tmp_path, lines, device="nfet_01v8_lvt"):
    path = tmp_path / "table.txt"
    path.write_text("\n".join(lines) + "\n")
    return tables.parse(path, device, {"name": "tt"}, 0.35)


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_complete_output_parses(tmp_path, device):
    table = parse(tmp_path, table_lines(device), device)
    assert table["id"].shape == (4, 8, 43)
    assert np.isfinite(table["sid"]).all() and np.isfinite(table["gd0"]).all()
    assert table["cgg"] == pytest.approx(np.full((4, 8, 43), 3e-15), rel=1e-9, abs=0)


def test_missing_point_raises(tmp_path):
    # the point's own line and each of its capacitances
    with pytest.raises(tables.TableError, match=f"{1 + len(tables.CAPACITANCES)} bias points missing"):
        parse(tmp_path, table_lines(skip=(0.5, 0.3, tables.GATE[7])))


def test_missing_capacitance_raises(tmp_path):
    lines = [line for line in table_lines() if not line.startswith("cgd -0.25 0.3 0.6 ")]
    with pytest.raises(tables.TableError, match="1 bias points missing"):
        parse(tmp_path, lines)


def test_missing_end_line_raises(tmp_path):
    with pytest.raises(tables.TableError, match="stopped early"):
        parse(tmp_path, table_lines()[:-1])


@pytest.mark.parametrize("bad", [
    "point 0 0.3 0.6 1e-6",                       # a field left empty by ngspice
    "point 0 0.3 0.6 " + "abc " * (PARAMETER_COUNT + 2),
    "point 0 0.3 0.6 " + "nan " * (PARAMETER_COUNT + 2),
    "warning: something",
    "zero 0 0.33",
    "cgs 0 0.3 0.6",
])
def test_unparsable_line_raises_with_its_place(tmp_path, bad):
    lines = table_lines()
    lines.insert(5, bad)
    with pytest.raises(tables.TableError, match=r"table.txt:6"):
        parse(tmp_path, lines)


def test_point_off_the_grid_raises(tmp_path):
    lines = table_lines()
    fields = lines[0].split()
    fields[2] = "0.07"
    lines[0] = " ".join(fields)
    with pytest.raises(tables.TableError, match="Vds 0.07 is not on the grid"):
        parse(tmp_path, lines)


def test_point_twice_raises(tmp_path):
    lines = table_lines()
    lines.insert(1, lines[0])
    with pytest.raises(tables.TableError, match="twice"):
        parse(tmp_path, lines)


# the build's refusals, with a stand-in ngspice

def build_one(tmp_path, **options):
    arguments = dict(corners_path=CORNERS, sizing_path=SIZING, devices=["nfet_01v8_lvt"], corner_names=["tt"])
    arguments.update(options)
    return tables.build(tmp_path / "tables", **arguments)


def test_crashing_ngspice_stops_the_build_and_leaves_no_table(tmp_path, fake_ngspice):
    (tmp_path / "tables").mkdir()
    (tmp_path / "tables/old").write_text("the previous build")
    fake_ngspice("os.kill(os.getpid(), 11)")
    with pytest.raises(tables.TableError, match="nfet_01v8_lvt at tt, L .* exit code"):
        build_one(tmp_path)
    assert (tmp_path / "tables/old").is_file(), "the previous build was touched"
    assert not list(tmp_path.rglob("*.npz"))


def test_unparsable_output_stops_the_build(tmp_path, fake_ngspice):
    fake_ngspice("open('table.txt', 'w').write('point 0 0.05 0 1e-6 oops\\n')")
    with pytest.raises(tables.TableError, match="unparsable line .*table.txt:1"):
        build_one(tmp_path)
    assert not (tmp_path / "tables").exists()
    assert not list(tmp_path.rglob("*.npz"))


def test_missing_ngspice_stops_the_build(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tables.TableError, match="ngspice is not on PATH"):
        build_one(tmp_path)


def test_device_the_kit_lacks_stops_the_build(tmp_path):
    with pytest.raises(tables.TableError, match="nokit: not a transistor of the kit"):
        build_one(tmp_path, devices=["nokit"])


def test_corner_file_without_a_corner_stops_the_build(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text("# empty\n")
    with pytest.raises(corners.CornerError, match="no \\[\\[corner\\]\\]"):
        build_one(tmp_path, corners_path=path)
    assert not (tmp_path / "tables").exists()


def test_unknown_corner_name_stops_the_build(tmp_path):
    with pytest.raises(corners.CornerError, match="no corner 'nokit'"):
        build_one(tmp_path, corner_names=["nokit"])


# lookups on the built tables

@pytest.fixture(scope="module")
def nfet():
    return tables.load("nfet_01v8_lvt", "ss_hot", built(), CORNERS)


@pytest.mark.tools
def test_every_table_is_built():
    for corner in corners.load(CORNERS):
        for device in tables.LENGTHS:
            table = tables.load(device, corner["name"], built(), CORNERS)
            assert np.isfinite(table.values("id")).all(), f"{device} at {corner['name']}"
            assert table.metadata["corner"]["name"] == corner["name"]


@pytest.mark.tools
def test_every_finger_width_of_the_sizing_has_its_table():
    others = tables.finger_widths(SIZING)
    for corner in corners.load(CORNERS):
        for device, fingers in others.items():
            for finger in fingers:
                table = tables.load(device, corner["name"], built(), CORNERS, finger)
                assert table.metadata["finger_width"] == finger
                assert table.path.name == tables.file_name(device, finger)
    unit = tables.load("nfet_01v8_lvt", "ss_hot", built(), CORNERS, 3.0)
    assert unit.path.name == "nfet_01v8_lvt.npz"


@pytest.mark.tools
def test_finger_width_without_a_table_raises():
    with pytest.raises(tables.TableError, match="nfet_01v8_lvt at ss_hot: no table of 3.5 um fingers"):
        tables.load("nfet_01v8_lvt", "ss_hot", built(), CORNERS, 3.5)


@pytest.mark.tools
def test_table_with_other_fingers_than_its_name_raises(tmp_path):
    folder = tmp_path / "tables"
    (folder / "ss_hot").mkdir(parents=True)
    shutil.copy(built() / "ss_hot/nfet_01v8_lvt.npz", folder / "ss_hot")
    shutil.copy(built() / "ss_hot/nfet_01v8_lvt_f2.4.npz", folder / "ss_hot/nfet_01v8_lvt_f4.npz")
    with pytest.raises(tables.TableError, match="holds 2.4 um fingers, not 4"):
        tables.load("nfet_01v8_lvt", "ss_hot", folder, CORNERS, 4.0)


@pytest.mark.tools
def test_lookup_on_the_grid_is_the_stored_value(nfet):
    grid = nfet.values("gm")
    index = (0, 20, 3, 0)
    point = [nfet.grid(axis)[k] for axis, k in zip(tables.AXES, index)]
    assert nfet.lookup("gm", *point) == pytest.approx(grid[index], rel=1e-9, abs=0)
    assert nfet.lookup("gm", *point) * nfet.unit_width == pytest.approx(nfet.data["gm"][index], rel=1e-9, abs=0)


@pytest.mark.tools
def test_lookup_between_points_lies_between_them(nfet):
    below = nfet.lookup("id", 0.35, 0.6, 0.3)
    above = nfet.lookup("id", 0.35, 0.63, 0.3)
    between = nfet.lookup("id", 0.35, 0.615, 0.3)
    assert below < between < above


@pytest.mark.tools
def test_gamma_uses_the_corners_temperature(nfet):
    index = (0, 20, 3, 0)
    expected = nfet.data["sid"][index] / (4 * tables.BOLTZMANN * (85 + 273.15) * nfet.data["gd0"][index])
    assert nfet.values("gamma")[index] == pytest.approx(expected, rel=1e-12)


@pytest.mark.tools
@pytest.mark.parametrize("axis, value", [
    ("length", 0.349), ("length", 2.001), ("vgs", -0.001), ("vgs", 1.261),
    ("vds", 0.049), ("vds", 1.261), ("vsb", -0.001), ("vsb", 0.751),
])
def test_lookup_just_past_each_edge_raises(nfet, axis, value):
    point = dict(length=0.5, vgs=0.6, vds=0.3, vsb=0.25)
    point[axis] = value
    with pytest.raises(tables.TableError, match=f"nfet_01v8_lvt at ss_hot: {axis} "):
        nfet.lookup("gm", **point)


@pytest.mark.tools
@pytest.mark.parametrize("axis, value", [
    ("length", 0.35), ("length", 2.0), ("vgs", 0.0), ("vgs", 1.26),
    ("vds", 0.05), ("vds", 1.26), ("vsb", 0.0), ("vsb", 0.75),
])
def test_lookup_on_each_edge_answers(nfet, axis, value):
    point = dict(length=0.5, vgs=0.6, vds=0.3, vsb=0.25)
    point[axis] = value
    assert np.isfinite(nfet.lookup("gm", **point))


@pytest.mark.tools
def test_lookup_of_an_array_checks_every_point(nfet):
    assert nfet.lookup("gm", 0.35, [0.5, 0.6], 0.3).shape == (2,)
    with pytest.raises(tables.TableError, match="vgs 1.3"):
        nfet.lookup("gm", 0.35, [0.5, 1.3], 0.3)
    with pytest.raises(tables.TableError, match="vgs is NaN"):
        nfet.lookup("gm", 0.35, float("nan"), 0.3)
    with pytest.raises(tables.TableError, match="no quantity"):
        nfet.lookup("nokit", 0.35, 0.6, 0.3)


@pytest.mark.tools
def test_missing_table_raises(tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        tables.load("nfet_01v8_lvt", "tt", tmp_path, CORNERS)


@pytest.mark.tools
def test_truncated_table_raises(tmp_path):
    source = built() / "tt/nfet_01v8_lvt.npz"
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt/nfet_01v8_lvt.npz").write_bytes(source.read_bytes()[: source.stat().st_size // 2])
    with pytest.raises(tables.TableError, match="not a complete table"):
        tables.load("nfet_01v8_lvt", "tt", tmp_path, CORNERS)


@pytest.mark.tools
@pytest.mark.parametrize("source, says", [("ss_hot/nfet_01v8_lvt.npz", "built for another corner"),
                                          ("tt/pfet_01v8_lvt.npz", "holds 'pfet_01v8_lvt'")])
def test_table_of_another_corner_or_device_raises(tmp_path, source, says):
    (tmp_path / "tt").mkdir()
    shutil.copy(built() / source, tmp_path / "tt/nfet_01v8_lvt.npz")
    with pytest.raises(tables.TableError, match=says):
        tables.load("nfet_01v8_lvt", "tt", tmp_path, CORNERS)


# loaded tables are kept until their file changes

def test_loaded_table_is_read_again_once_its_file_changes(tmp_path):
    source = ROOT / "build/tables/tt/nfet_01v8_lvt.npz"
    assert source.is_file(), "no tables: make tables builds them"
    (tmp_path / "tt").mkdir()
    path = tmp_path / "tt" / source.name
    shutil.copy(source, path)

    first = tables.load("nfet_01v8_lvt", "tt", tmp_path, CORNERS)
    assert tables.load("nfet_01v8_lvt", "tt", tmp_path, CORNERS) is first
    with pytest.raises(ValueError):
        first.data["id"][...] = 0

    # a rebuilt table with twice the current is read, not the kept one
    with np.load(path, allow_pickle=False) as data:
        stored = {name: np.array(data[name]) for name in data.files}
    stored["id"] = stored["id"] * 2
    np.savez(path, **stored)
    second = tables.load("nfet_01v8_lvt", "tt", tmp_path, CORNERS)
    assert second is not first
    assert second.values("id") == pytest.approx(2 * first.values("id"), rel=1e-12, abs=0)

    path.unlink()
    with pytest.raises(tables.TableError, match="no table"):
        tables.load("nfet_01v8_lvt", "tt", tmp_path, CORNERS)
