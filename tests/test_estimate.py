"""The per-slice layout estimate: its round trip, the committed file, bad copies and the scaling to 12 slices."""
import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import pytest

from clenza.lna import circuit, estimate, extracted

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design/lna/sizing.toml"
SECOND = ROOT / "tests/cases/lna/estimate/sizing.toml"
COMMITTED = ROOT / estimate.FILE


@pytest.fixture(scope="module")
def fitted(lna_extraction):
    design = circuit.from_sizing(SIZING)
    layout = extracted.load(lna_extraction, design)
    return design, layout, estimate.fit(layout, "design/lna/sizing.toml", design)


@pytest.fixture(scope="module")
def written(fitted, tmp_path_factory):
    path = tmp_path_factory.mktemp("estimate") / "layout_estimate.toml"
    return estimate.write(fitted[2], path, "build/estimate/lna.spice")


def off_pairs(found, wanted, within):
    """Node pairs whose capacitance is not within(found, wanted), with both values in fF."""
    pairs = sorted(set(found) | set(wanted))
    return {pair: (found.get(pair, 0.0) * 1e15, wanted.get(pair, 0.0) * 1e15) for pair in pairs
            if not within(found.get(pair, 0.0), wanted.get(pair, 0.0))}


def listed(off):
    """The four pairs of off that moved the most, relative to the wanted value."""
    worst = sorted(off, key=lambda pair: -abs(off[pair][0] - off[pair][1]) / max(abs(off[pair][1]), 1e-6))[:4]
    return ", ".join(f"{pair[0]}-{pair[1]} {off[pair][0]:.7g} against {off[pair][1]:.7g} fF" for pair in worst)


# round trip

def test_round_trip_keeps_every_capacitance(fitted, written):
    design, layout, _ = fitted
    back = estimate.load(written)(design)
    # approx holds 1e-12 absolute by default, more than any of these capacitances
    off = off_pairs(back.capacitances, layout.capacitances,
                    lambda found, wanted: found == pytest.approx(wanted, rel=1e-6, abs=0))
    assert off == {}, f"{len(off)} of {len(layout.capacitances)} node pairs moved in the round trip: {listed(off)}"


def test_round_trip_keeps_every_path(fitted, written):
    design, layout, _ = fitted
    back = estimate.load(written)(design)
    assert set(back.paths) == set(layout.paths)
    for net, path in layout.paths.items():
        found = back.paths[net]
        assert (found.device, found.terminal) == (path.device, path.terminal)
        assert found.ohms == pytest.approx(path.ohms, rel=1e-6), f"{net}: {found.ohms:.9g} against {path.ohms:.9g} ohm"


# path resistance over instances and fingers

# three instances of two fingers and two of three, so count * fingers is neither count / fingers nor count ** fingers
SPLIT = {"M1P": (3, 2), "M2P": (2, 3)}
# net: device, terminal, ohm fingers and the ohms of the split design by hand
HAND = {
    "inp": ("M1P", "source", 60.0, 10.0),
    "gp": ("M1P", "gate", 90.0, 15.0),
    "outp": ("M2P", "drain", 42.0, 7.0),
    "inn": ("M1N", "source", 80.0, 10.0),
    "gn": ("M1N", "gate", 40.0, 5.0),
    "outn": ("M2N", "drain", 56.0, 7.0),
}


@pytest.fixture(scope="module")
def split():
    design = circuit.from_sizing(SIZING)
    fets = [dataclasses.replace(fet, count=SPLIT[fet.name][0], fingers=SPLIT[fet.name][1]) if fet.name in SPLIT
            else fet for fet in design.fets]
    return dataclasses.replace(design, fets=fets)


def synthetic(paths, mim_units=None):
    units = {"CCN": 1, "CCP": 1, "CDT": 2} if mim_units is None else mim_units
    rows = [estimate.Row(("gp", "inp@M1P"), "M1P", 1e-18, 2e-15),
            estimate.Row(("gn", "gp"), estimate.ROUTING, 0.5e-15, 0.5e-15)]
    return estimate.Estimate(str(estimate.FILE), estimate.generator_version(), "design/lna/sizing.toml", 6, units,
                             paths, rows)


def test_estimate_divides_path_ohms_by_instances_times_fingers(split):
    applied = synthetic({net: entry[:3] for net, entry in HAND.items()})(split)
    for net, (device, terminal, _, ohms) in HAND.items():
        found = applied.paths[net]
        assert (found.device, found.terminal) == (device, terminal)
        assert found.ohms == pytest.approx(ohms, rel=1e-12), net


def test_fit_multiplies_path_ohms_by_instances_times_fingers(split):
    paths = {net: extracted.SeriesPath(net, device, terminal, ohms)
             for net, (device, terminal, _, ohms) in HAND.items()}
    layout = extracted.Layout(split, {}, paths, "lna.spice", {"CCN": 1, "CCP": 1, "CDT": 2})
    fitted = estimate.fit(layout, "design/lna/sizing.toml", split)
    assert fitted.slices == 6
    for net, (device, terminal, ohm_fingers, ohms) in HAND.items():
        assert fitted.paths[net][:2] == (device, terminal)
        assert fitted.paths[net][2] == pytest.approx(ohm_fingers, rel=1e-12), net
        assert fitted(split).paths[net].ohms == pytest.approx(ohms, rel=1e-12), f"{net} after fit and apply"


def test_empty_mim_units_table_is_named(tmp_path):
    paths = {net: entry[:3] for net, entry in HAND.items()}
    path = estimate.write(synthetic(paths), tmp_path / "whole.toml", "lna.spice")
    assert estimate.load(path).mim_units == {"CCN": 1, "CCP": 1, "CDT": 2}

    path = estimate.write(synthetic(paths, mim_units={}), tmp_path / "layout_estimate.toml", "lna.spice")
    assert "[mim_units]\n\n" in path.read_text()
    with pytest.raises(estimate.EstimateError, match=re.escape(f"{path}: the [mim_units] table is empty")):
        estimate.load(path)


# the committed file

def test_committed_estimate_is_the_fit_of_the_layout(fitted):
    design, _, fresh = fitted
    remake = f"{estimate.FILE} is not the fit of the current layout: run `make estimate`"
    try:
        committed = estimate.load(COMMITTED)
    except estimate.EstimateError as error:
        pytest.fail(f"{error}\n{remake}")

    assert committed.mim_units == fresh.mim_units, remake
    assert set(committed.paths) == set(fresh.paths), remake
    for net, (device, terminal, ohm_fingers) in fresh.paths.items():
        found = committed.paths[net]
        assert found[:2] == (device, terminal), f"{net}: {found[:2]}; {remake}"
        assert abs(found[2] - ohm_fingers) <= 0.01 * ohm_fingers, \
            f"{net}: {found[2]:.6g} against {ohm_fingers:.6g} ohm fingers; {remake}"

    def within(found, wanted):
        return abs(found - wanted) <= max(0.01 * abs(wanted), 0.01e-15)

    # Magic lumps some wire capacitors onto other pieces of a net from one extraction to the next
    # (inn to outn@M2N read 1.599 to 1.622 fF on the same GDS), which moves the split along a path
    # but not the net's total, so the pairs are compared with each path's inner node in its net.
    off = off_pairs(merged(committed(design).capacitances), merged(fresh(design).capacitances), within)
    assert off == {}, f"{len(off)} node pairs differ (committed against fitted): {listed(off)}; {remake}"


def merged(capacitances):
    found = {}
    for nodes, farads in capacitances.items():
        first, second = sorted(node.split("@")[0] for node in nodes)
        if first != second:
            found[first, second] = found.get((first, second), 0.0) + farads
    return found


# bad copies

def edited(tmp_path, written, pattern, replacement):
    text = written.read_text()
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
    assert count == 1, f"the written estimate has no match for {pattern!r}"
    path = tmp_path / "layout_estimate.toml"
    path.write_text(changed)
    return path


def refused(path, design=None):
    with pytest.raises(estimate.EstimateError) as caught:
        found = estimate.load(path)
        if design is not None:
            found(design)
    return str(caught.value)


OTHER_GENERATOR = (r'^generator = ".*"$', 'generator = "0000000000000000"')


@pytest.mark.parametrize("pattern, replacement, says", [
    (*OTHER_GENERATOR, ": fitted to layout generator 0000000000000000"),
    (r"^\[mim_units\]\n(?:.+\n)*", "", ": no [mim_units] table"),
    (r"^(\[mim_units\]\n(?:.+\n)*?\w+ = )\d+$", r"\g<1>0", " [mim_units]: CCN is not a count of at least 1"),
    (r'^("gp inn" = )\S+', r"\g<1>-1e-30", " [capacitance.CCP] 'gp inn': not a capacitance of at least 0"),
    (r'^("gp inn" = )\S+', r'\g<1>"big"', " [capacitance.CCP] 'gp inn': not a capacitance of at least 0"),
    (r"^(\[path\.inp\]\n(?:.+\n)*?)ohm_fingers = .*\n", r"\g<1>", " [path.inp]: no ohm_fingers"),
    (r"^(\[path\.inp\]\n(?:.+\n)*?ohm_fingers = ).*$", r"\g<1>0", " [path.inp]: ohm_fingers must be above 0"),
    (r"^\[path\.gn\]\n(?:.+\n)*", "", ": no path on gn"),
], ids=["generator", "no-mim-units", "zero-mim-units", "negative-row", "text-row", "no-ohm-fingers",
        "zero-ohm-fingers", "no-path"])
def test_bad_copy_is_named(tmp_path, written, pattern, replacement, says):
    path = edited(tmp_path, written, pattern, replacement)
    message = refused(path)
    assert message.startswith(str(path)) and says in message, message


@pytest.mark.parametrize("pattern, replacement", [
    (r'^("gp inn" = )\S+', r"\g<1>0"),
    (r"^(\[path\.inp\]\n(?:.+\n)*?ohm_fingers = ).*$", r"\g<1>1e-9"),
], ids=["zero-row", "small-ohm-fingers"])
def test_values_at_the_limit_are_taken(tmp_path, written, fitted, pattern, replacement):
    path = edited(tmp_path, written, pattern, replacement)
    estimate.load(path)(fitted[0])


def test_garbled_line_is_named_with_the_file(tmp_path, written):
    path = edited(tmp_path, written, r"^\[mim_units\]$", "[mim_units")
    number = path.read_text().splitlines().index("[mim_units") + 1
    message = refused(path)
    assert message.startswith(f"{path}: ") and f"line {number}" in message, message


@pytest.mark.parametrize("pattern, replacement, says", [
    (r"\Z", '\n[capacitance.MX9]\n"gp vss" = 1e-17\n', "the design has no element MX9"),
    (r'^"gp inn" = ', '"gp nowhere" = ', "the design has no node nowhere"),
], ids=["element", "node"])
def test_row_the_design_lacks_is_named(tmp_path, written, fitted, pattern, replacement, says):
    path = edited(tmp_path, written, pattern, replacement)
    estimate.load(path)
    assert f"{path}: {says}" in refused(path, fitted[0])


def test_missing_file_is_named(tmp_path):
    path = tmp_path / "layout_estimate.toml"
    assert f"{path}: cannot read the layout estimate" in refused(path)


def test_predict_command_refuses_an_estimate_of_another_generator(tmp_path, written):
    path = edited(tmp_path, written, *OTHER_GENERATOR)
    done = subprocess.run([sys.executable, "-m", "clenza", "predict", "--layout", "estimate", "--estimate", str(path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 2, done.stdout + done.stderr
    assert done.stderr.startswith("clenza predict: ") and "fitted to layout generator" in done.stderr


# scaling to the second sizing

def test_estimate_scales_with_the_slices():
    committed = estimate.load(COMMITTED)
    designs = [circuit.from_sizing(path) for path in (SIZING, SECOND)]
    slices = [next(fet.count * fet.fingers for fet in design.fets if fet.name == "M1P") for design in designs]
    assert slices == [8, 12]
    main, second = (committed(design) for design in designs)

    for net in ("inp", "gp", "outp"):
        assert second.paths[net].ohms == pytest.approx(main.paths[net].ohms * 8 / 12, rel=1e-9), net

    owned = ("gp", "inp@M1P")
    assert {row.element for row in committed.rows if row.nodes == owned} == {"M1P"}
    assert second.capacitances[owned] == pytest.approx(main.capacitances[owned] * 12 / 8, rel=1e-9, abs=0)

    # wiring that no element owns is held
    held = ("gn", "gp")
    assert {row.element for row in committed.rows if row.nodes == held} == {estimate.ROUTING}
    assert second.capacitances[held] == main.capacitances[held]
