"""The LNA model: hand checks on reduced circuits, the pfet variant and bad inputs."""
import math
import subprocess
import sys
import shutil
from pathlib import Path

import numpy as np
import pytest

from clenza import corners, passives, sizing, tables
from clenza.lna import circuit, model, op, parts, predict

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design/lna/sizing.toml"
PFET = ROOT / "tests/cases/lna/study/pfet.toml"
TABLES = ROOT / "build/tables"
CORNERS = ROOT / "signoff/corners.limits.toml"

# plain common gate of the notes: gate at AC ground, ideal cascode and tails, no capacitance
PLAIN = dict(cross_coupling=False, ideal_cascode=True, capacitance=False, tails=False,
             noisy=("input pair",), matched_input=True)


def evaluate(path=SIZING, corner="ss_hot", folder=TABLES, **options):
    return predict.evaluate(path, corner, folder, CORNERS, model.Options(**options))


def input_ratio(prediction):
    """gamma/alpha and gm/(gm + gmb) of the input pair from its own table values."""
    values = prediction.point.biases["M1P"].values
    kelvin = prediction.corner["temp"] + 273.15
    gamma_alpha = values["sid"] / (4 * tables.BOLTZMANN * kelvin * values["gm"])
    return gamma_alpha, values["gm"] / (values["gm"] + values["gmb"])


# hand checks

@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_plain_common_gate_gives_one_plus_gamma_over_alpha(corner):
    prediction = evaluate(corner=corner, body_effect=False, temperature=model.T0, **PLAIN)
    gamma_alpha, _ = input_ratio(prediction)
    assert prediction.figures.factor[1] == pytest.approx(1 + gamma_alpha, rel=0.01)
    assert prediction.summary()["rezin_p_ohm"] == pytest.approx(500, rel=0.01)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_body_effect_and_temperature_scale_the_pair_term(corner):
    prediction = evaluate(corner=corner, **PLAIN)
    gamma_alpha, share = input_ratio(prediction)
    kelvin = prediction.corner["temp"] + 273.15
    expected = 1 + kelvin / model.T0 * gamma_alpha * share
    assert prediction.figures.factor[1] == pytest.approx(expected, rel=0.01)
    # the body effect takes a visible part, so the check tells the two forms apart
    assert abs(expected - (1 + kelvin / model.T0 * gamma_alpha)) > 0.05


def test_terms_add_up_to_the_noise_factor():
    prediction = evaluate()
    for factor, terms in zip(prediction.figures.factor, prediction.figures.terms):
        assert 1 + sum(terms.values()) == pytest.approx(factor, rel=1e-9)
        assert set(terms) == set(model.TERMS)
        # the schematic has no wiring; every other term makes noise
        assert terms["wiring"] == 0
        assert all(value > 0 for name, value in terms.items() if name != "wiring")


def test_cross_coupling_lowers_the_pair_term():
    plain = evaluate(cross_coupling=False).summary()["terms"]["input pair"]
    crossed = evaluate().summary()["terms"]["input pair"]
    assert crossed < 0.75 * plain


def test_worst_band_point_is_reported():
    prediction = evaluate()
    summary = prediction.summary()
    assert summary["nf_db"] == pytest.approx(10 * math.log10(max(prediction.figures.factor)))
    assert summary["gain_db"] == pytest.approx(min(20 * math.log10(abs(g)) for g in prediction.figures.gain))



# picks over the band points and the devices

def figures(zin_d, zin_p, zin_n, factor=(2.0, 2.1, 2.05)):
    """Band figures with the given real impedances and gains of one."""
    points = len(zin_d)
    ones = np.ones(points, dtype=complex)
    return model.Figures(model.BAND[:points], np.array(zin_p, dtype=complex), np.array(zin_n, dtype=complex),
                         np.array(zin_d, dtype=complex), ones, ones, ones, np.array(factor),
                         [dict.fromkeys(model.TERMS, 0.0)] * points, [{}] * points)


@pytest.mark.parametrize("zin_d, zin_p, zin_n, expected", [
    # farthest above the reference, in both orders
    ([1100, 950, 1010], [560, 470, 505], [505, 540, 480], (1100, 560, 540)),
    ([950, 1100, 1010], [470, 560, 505], [540, 505, 480], (1100, 560, 540)),
    # farthest below it, in both orders
    ([1050, 880, 1010], [540, 430, 505], [455, 520, 510], (880, 430, 455)),
    ([880, 1050, 1010], [430, 540, 505], [520, 455, 510], (880, 430, 455)),
])
def test_rezin_is_the_band_point_farthest_from_the_match(zin_d, zin_p, zin_n, expected):
    summary = figures(zin_d, zin_p, zin_n).summary()
    assert (summary["rezin_ohm"], summary["rezin_p_ohm"], summary["rezin_n_ohm"]) == expected


class Margin:
    def __init__(self, margin):
        self.margin = margin


@pytest.mark.parametrize("least", ["M1N", "M2P", "MTN"])
def test_least_margin_names_its_device(least):
    # every other device 10 to 50 mV above the least, in the order of predict.CORE
    margins = {name: 0.06 + 0.01 * index for index, name in enumerate(name for name in predict.CORE if name != least)}
    margins[least] = 0.05
    point = op.OperatingPoint({"name": "tt"}, {}, {name: Margin(value) for name, value in margins.items()}, {},
                              140e-6, {}, 2e-6)
    summary = predict.Prediction({"name": "tt"}, point, figures([990] * 3, [495] * 3, [495] * 3)).summary()
    assert summary["least_margin"] == least and summary["sat_margin_mv"] == pytest.approx(50.0)
    assert summary["idd_ua"] == pytest.approx(140.0) and summary["iota_ua"] == pytest.approx(2.0)

@pytest.fixture(scope="module")
def pfet_tables(tmp_path_factory):
    """Tables at tt for the pfet variant's own finger widths."""
    folder = tmp_path_factory.mktemp("pfet") / "tables"
    return tables.build(folder, CORNERS, PFET, corner_names=["tt"])


def test_pfet_variant_solves(pfet_tables):
    prediction = evaluate(PFET, "tt", pfet_tables)
    summary = prediction.summary()
    assert prediction.point.biases["M1P"].fet.model == "pfet_01v8_lvt"
    assert prediction.point.voltages["inp"] > prediction.point.voltages["d1p"] > prediction.point.voltages["outp"]
    assert 300 < summary["rezin_p_ohm"] < 800 and 1 < 10 ** (summary["nf_db"] / 10) < 4


def test_every_instance_has_a_term():
    design = circuit.from_sizing(SIZING)
    names = [fet.name for fet in design.fets] + [element.name for element in design.resistors]
    assert [name for name in names if name not in model.TERM_OF] == []


# bad inputs

def copy_tables(tmp_path, corner="ss_hot"):
    folder = tmp_path / "tables"
    shutil.copytree(TABLES / corner, folder / corner)
    return folder


def test_missing_finger_table_is_named(tmp_path):
    folder = copy_tables(tmp_path)
    (folder / "ss_hot/nfet_01v8_lvt_f4.npz").unlink()
    with pytest.raises(tables.TableError, match="nfet_01v8_lvt at ss_hot: no table of 4 um fingers"):
        evaluate(folder=folder)


def test_missing_table_is_named(tmp_path):
    folder = copy_tables(tmp_path)
    (folder / "ss_hot/pfet_01v8_lvt.npz").unlink()
    with pytest.raises(tables.TableError, match="pfet_01v8_lvt at ss_hot: no table"):
        evaluate(folder=folder)


def test_truncated_table_is_named(tmp_path):
    folder = copy_tables(tmp_path)
    path = folder / "ss_hot/nfet_01v8_lvt.npz"
    path.write_bytes(path.read_bytes()[:5000])
    with pytest.raises(tables.TableError, match="nfet_01v8_lvt at ss_hot: .* is not a complete table"):
        evaluate(folder=folder)


def test_table_of_another_corner_is_named(tmp_path):
    folder = copy_tables(tmp_path)
    shutil.copy(TABLES / "tt/nfet_01v8_lvt.npz", folder / "ss_hot/nfet_01v8_lvt.npz")
    with pytest.raises(tables.TableError, match="was built for another corner"):
        evaluate(folder=folder)


def test_pfet_sizing_on_nfet_tables_is_named(tmp_path, pfet_tables):
    folder = tmp_path / "tables"
    shutil.copytree(pfet_tables / "tt", folder / "tt")
    shutil.copy(pfet_tables / "tt/nfet_01v8_lvt.npz", folder / "tt/pfet_01v8_lvt.npz")
    with pytest.raises(tables.TableError, match="holds 'nfet_01v8_lvt', not pfet_01v8_lvt"):
        evaluate(PFET, "tt", folder=folder)


def edited(tmp_path, old, new):
    text = SIZING.read_text()
    assert old in text
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, says", [
    ("[device.mt]\nmodel = \"nfet_01v8_lvt\"\nw = 3.0", "[device.mt]\nmodel = \"nfet_01v8_lvt\"\n",
     "device.mt.w: missing"),
    ("[resistor.rl]\nkind = \"high_po\"\nw = 0.69\nl = 11.6", "[resistor.rl]\nkind = \"high_po\"\nw = 0.69\nl = \"long\"",
     "resistor.rl.l: not a number"),
])
def test_bad_sizing_is_named(tmp_path, old, new, says):
    with pytest.raises(sizing.SizingError, match=says):
        evaluate(edited(tmp_path, old, new))


def test_model_the_tables_lack_is_named(tmp_path):
    path = edited(tmp_path, "[device.mtr]\nmodel = \"nfet_01v8_lvt\"", "[device.mtr]\nmodel = \"nfet_01v8\"")
    with pytest.raises(predict.PredictError, match="nfet_01v8: the tables have no such device"):
        evaluate(path)


def test_bias_point_off_the_grid_is_named(tmp_path):
    # input fingers 3 um long lie beyond the length grid's 2 um
    path = edited(tmp_path, "[device.m1]\nmodel = \"nfet_01v8_lvt\"\nw = 4.0\nl = 0.35",
                  "[device.m1]\nmodel = \"nfet_01v8_lvt\"\nw = 4.0\nl = 3.0")
    with pytest.raises(op.OperatingPointError, match=r"M1P \(nfet_01v8_lvt\) at ss_hot: length 3 is outside"):
        evaluate(path)


@pytest.mark.parametrize("axis, point", [
    ("vgs", (0.35, 1.27, 0.3, 0.0)), ("vds", (0.35, 0.6, -0.01, 0.0)), ("vds", (0.35, 0.6, 1.27, 0.0)),
    ("vsb", (0.35, 0.6, 0.3, 0.76)), ("vsb", (0.35, 0.6, 0.3, -0.01)), ("length", (0.34, 0.6, 0.3, 0.0)),
])
def test_each_grid_edge_is_checked(axis, point):
    device = op.Device(tables.load("nfet_01v8_lvt", "ss_hot", TABLES, CORNERS))
    with pytest.raises(op.OperatingPointError, match=f"M9 \\(nfet_01v8_lvt\\) at ss_hot: {axis} "):
        device.check("M9", *point)
    inside = [min(max(value, low), high) for value, low, high in
              zip(point, (0.35, 0.0, 0.0, 0.0), (2.0, 1.26, 1.26, 0.75))]
    device.check("M9", *inside)


@pytest.mark.parametrize("text, says", [
    ("XM1 a b c d sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1\n", "not an instance of the kit inside lna"),
    (".subckt lna a b\nXM1 a b c d sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1 as=1 pd=1\n", "no ps"),
    (".subckt lna a b\nXM1 a b c d sky130_fd_pr__nfet_01v8_lvt w=four l=0.35 nf=1\n", "'w=four' is not a number"),
    (".subckt other a b\n.ends\n", "subcircuit 'other', not lna"),
    ("* nothing\n", "no .subckt lna"),
])
def test_garbled_netlist_is_named(text, says):
    with pytest.raises(circuit.CircuitError, match=says):
        circuit.parse(text, "nfet")


def test_predict_command_prints_every_corner():
    done = subprocess.run([sys.executable, "-m", "clenza", "predict"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    rows = [line.split()[0] for line in done.stdout.splitlines()[3:7]]
    assert rows == ["tt", "ss_hot", "ff_cold", "ff_hot"]
    assert "input pair" in done.stdout and "tail degeneration" in done.stdout


def test_predict_command_names_a_bad_tables_folder(tmp_path):
    done = subprocess.run([sys.executable, "-m", "clenza", "predict", "--tables", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stderr.startswith("clenza predict: ") and "no table" in done.stderr


def test_charge_matrix_conserves_charge_and_keeps_each_measured_entry():
    values = dict(cgs=5.0, cgd=1.0, cgb=0.7, csb=2.0, cdb=1.2, cdg=2.5, csg=3.1, cds=-1.7, csd=-0.1)
    matrix = model.charge_matrix(values)
    for index in range(4):
        assert sum(matrix[index]) == pytest.approx(0, abs=1e-12)
        assert sum(row[index] for row in matrix) == pytest.approx(0, abs=1e-12)
    # rows and columns in the order drain, gate, source, body
    assert matrix[0][1] == -2.5 and matrix[1][0] == -1.0
    assert matrix[2][1] == -3.1 and matrix[1][2] == -5.0
    assert matrix[0][2] == 1.7 and matrix[2][0] == 0.1


def test_symmetric_charges_give_two_terminal_capacitors():
    values = dict(cgs=5.0, cgd=1.0, cgb=0.7, csb=2.0, cdb=1.2, cdg=1.0, csg=5.0, cds=0.0, csd=0.0)
    matrix = model.charge_matrix(values)
    assert all(matrix[row][column] == pytest.approx(matrix[column][row]) for row in range(4) for column in range(4))
    assert matrix[3][3] == pytest.approx(0.7 + 2.0 + 1.2)


def test_zero_current_state_is_refused(monkeypatch):
    # the constant-gm loop also balances with every node at ground and no current anywhere
    def grounded(self):
        return self.voltages([self.corner["vdd"] if node == "vcore" else 0.0 for node in self.unknown])
    monkeypatch.setattr(op.Solver, "solve", grounded)
    with pytest.raises(op.OperatingPointError, match="at ss_hot the solve found the generator's zero-current state"):
        evaluate()


def test_solve_that_does_not_converge_is_named(monkeypatch):
    monkeypatch.setattr(op.Solver, "residual", lambda self, vector: vector * 0 + 1.0)
    with pytest.raises(op.OperatingPointError, match="no operating point at ss_hot: 1 uA left at node"):
        evaluate()


@pytest.mark.parametrize("currents, refused", [
    ((1.01e-6, 5e-5), False), ((5e-5, 1.01e-6), False),
    ((0.99e-6, 5e-5), True), ((5e-5, 0.99e-6), True), ((5e-5,), True),
])
def test_core_current_floor(currents, refused):
    biases = {name: op.Bias(None, 0, 0, 0, False, {"id": current}) for name, current in zip(op.CORE_ON, currents)}
    corner = {"name": "ss_hot"}
    if refused:
        with pytest.raises(op.OperatingPointError, match="zero-current state"):
            op.check_core_on(biases, corner)
    else:
        op.check_core_on(biases, corner)


# the batched residual against an element-by-element sum

def element_residual(solver, vector):
    """What the solver's residual must equal: each element's current summed one by one, uA."""
    voltages = solver.voltages(vector)
    leaving = np.zeros(len(solver.unknown))
    for fet in solver.fets:
        current = op.drain_current(op.element(solver.devices[op.device_key(fet)], fet, voltages))
        if fet.drain in solver.index:
            leaving[solver.index[fet.drain]] += current
        if fet.source in solver.index:
            leaving[solver.index[fet.source]] -= current
    for resistor in solver.circuit.resistors:
        first, second = resistor.ends
        current = (voltages[first] - voltages[second]) / solver.resistances[resistor.name]
        if first in solver.index:
            leaving[solver.index[first]] += current
        if second in solver.index:
            leaving[solver.index[second]] -= current
    return leaving * 1e6


@pytest.fixture(scope="module", params=["tt", "ss_hot"])
def solver(request):
    design = circuit.from_sizing(SIZING)
    corner = corners.find(corners.load(CORNERS), request.param)
    devices = predict.devices_for(design, request.param, TABLES, CORNERS)
    corner_parts = parts.Parts(passives.load(request.param, TABLES, CORNERS), devices)
    resistances = {resistor.name: corner_parts.resistance(resistor) for resistor in design.resistors}
    return op.Solver(design, devices, resistances, corner, predict.SEEDS["nfet"])


def test_batched_residual_is_the_element_sum(solver):
    # the seed, the solution and voltages that reverse devices and fall below the first drain point
    solution = np.array([solver.solve()[node] for node in solver.unknown])
    generator = np.random.default_rng(7)
    vectors = [solver.seed, solution] + [generator.uniform(-0.3, 1.5, solution.size) for _ in range(20)]
    for vector in vectors:
        wanted = element_residual(solver, vector)
        assert solver.residual(vector) == pytest.approx(wanted, rel=1e-12, abs=1e-12)


def test_batched_jacobian_is_the_forward_difference(solver):
    vector = solver.seed
    base = solver.residual(vector)
    jacobian = solver.jacobian(vector)
    for column in range(vector.size):
        step = op.STEP * abs(vector[column]) or op.STEP
        moved = vector.copy()
        moved[column] += step
        wanted = (solver.residual(moved) - base) / step
        assert jacobian[:, column] == pytest.approx(wanted, rel=1e-9, abs=1e-9)
