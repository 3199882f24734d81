"""The tables' capacitances against a second simulation: gate charge in a transient ramp, and the
junction and intrinsic body capacitances that the BSIM4 instance reports."""
from pathlib import Path

import pytest

from clenza import corners, spice, tables

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/tables/charge.sp"
SLOPE = 0.01 / 1e-9

# a saturated point on the grid, so no interpolation enters
POINTS = {
    "nfet_01v8_lvt": dict(length=0.35, vgs=0.6, vds=0.3, vsb=0.0),
    "pfet_01v8_lvt": dict(length=0.35, vgs=0.75, vds=0.45, vsb=0.25),
}


def run(tmp_path, table, point, ramped):
    sign = -1 if table.device.startswith("pfet") else 1
    finger = table.metadata["finger_width"]
    levels = dict(gate=sign * point["vgs"], drain=sign * point["vds"], source=0.0, body=-sign * point["vsb"])
    values = {name: f"{level:g}" for name, level in levels.items()}
    level = levels[ramped]
    low, high = f"{level - 0.005:g}", f"{level + 0.005:g}"
    values[ramped] = f"pwl(0 {low} 1n {low} 2n {high} 3n {high} 4n {low} 5n {low})"
    folder = tmp_path / f"{table.device}_{ramped}"
    folder.mkdir()
    deck = folder / "charge.sp"
    deck.write_text(DECK.read_text().format(
        library=spice.library(), process=table.corner["process"], temp=f"{table.corner['temp']:g}",
        device=table.device, width=f"{2 * finger:g}", length=f"{point['length']:g}",
        ad=f"{0.29 * finger:.6g}", as_=f"{0.58 * finger:.6g}", pd=f"{2 * (finger + 0.29):.6g}",
        ps=f"{4 * (finger + 0.29):.6g}", **values))
    code, log = spice.run(deck, 120)
    assert code == 0, spice.tail(log)
    lines = (folder / "charge.txt").read_text().split("\n")
    figures = {}
    for line in filter(None, lines):
        name, *numbers = line.split()
        figures[name] = [float(number) for number in numbers]
    assert set(figures) == {"gate_current", "junction", "drain_current", "source_current"}, lines
    return figures


def capacitive(figures, terminal):
    """The displacement current through one terminal's source on the rising ramp."""
    up, down = figures[f"{terminal}_current"]
    return (up - down) / 2


def stored(table, quantity):
    return table.lookup(quantity, **POINTS[table.device]) * table.unit_width


def built(device):
    assert (ROOT / "build/tables/done").is_file(), "no tables in build/tables; run make tables"
    return tables.load(device, "ss_hot", ROOT / "build/tables", ROOT / "signoff/corners.limits.toml")


@pytest.mark.tools
@pytest.mark.parametrize("device", sorted(POINTS))
def test_gate_capacitances_match_the_gate_charge(tmp_path, device):
    table = built(device)

    # i(vg) is the current out of the gate; a rising gate drives current in
    charge = {ramped: run(tmp_path, table, POINTS[device], ramped)["gate_current"][0] / SLOPE
              for ramped in ("source", "drain", "gate")}
    assert stored(table, "cgs") == pytest.approx(charge["source"], rel=0.02, abs=0)
    assert stored(table, "cgd") == pytest.approx(charge["drain"], rel=0.02, abs=0)
    assert stored(table, "cgg") == pytest.approx(-charge["gate"], rel=0.02, abs=0)


@pytest.mark.tools
@pytest.mark.parametrize("device", sorted(POINTS))
def test_transcapacitances_match_the_terminal_charge(tmp_path, device):
    table = built(device)
    ramps = {ramped: run(tmp_path, table, POINTS[device], ramped) for ramped in ("gate", "source", "drain")}

    # i(vd) and i(vs) are the currents out of the drain and the source
    assert stored(table, "cdg") == pytest.approx(capacitive(ramps["gate"], "drain") / SLOPE, rel=0.03, abs=0)
    assert stored(table, "csg") == pytest.approx(capacitive(ramps["gate"], "source") / SLOPE, rel=0.03, abs=0)
    assert stored(table, "cds") == pytest.approx(capacitive(ramps["source"], "drain") / SLOPE, rel=0.03,
                                                 abs=2e-17)
    assert stored(table, "csd") == pytest.approx(capacitive(ramps["drain"], "source") / SLOPE, rel=0.03,
                                                 abs=2e-17)
    # in saturation the drain sees far more of the gate than the gate of the drain
    assert stored(table, "cdg") > 1.5 * stored(table, "cgd")


@pytest.mark.tools
@pytest.mark.parametrize("device", [
    "nfet_01v8_lvt",
    pytest.param("pfet_01v8_lvt", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "cdb from the terminal currents is 2.3 % above the instance's capbd - cdb; the kit's "
        "source and drain resistance (about 58 ohm each for this unit), which the instance's "
        "figures leave out, moves its terminal gm and gd0 by 1.6 and 1.9 % (test_tables_second)"))),
])
def test_body_capacitances_match_the_instance(tmp_path, device):
    table = built(device)

    # the junction plus the intrinsic charge derivative, both as BSIM4 reports them
    capbs, csb, capbd, cdb = run(tmp_path, table, POINTS[device], "source")["junction"]
    assert stored(table, "csb") == pytest.approx(capbs - csb, rel=0.02, abs=0)
    assert stored(table, "cdb") == pytest.approx(capbd - cdb, rel=0.02, abs=0)


def test_deck_and_points_are_on_the_grid():
    assert DECK.read_text().startswith("* gate charge")
    for point in POINTS.values():
        assert point["vgs"] in set(tables.GATE.round(6)) and point["vds"] in set(tables.DRAIN)
        assert point["vsb"] in set(tables.BODY) and point["length"] in tables.LENGTHS["nfet_01v8_lvt"]
    assert {corner["name"] for corner in corners.load(ROOT / "signoff/corners.limits.toml")} >= {"ss_hot"}
