"""The model against the rf and dc benches on the schematic: every figure at the four locked corners, noise terms at ss_hot."""
from pathlib import Path

import pytest

from clenza import netlist
from clenza.lna import confirm, predict, reference

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design/lna/sizing.toml"
NETLIST = ROOT / "netlist/lna.spice"
TABLES = ROOT / "build/tables"
CORNERS = ROOT / "signoff/corners.limits.toml"
PREDICTED = ("tt", "ss_hot", "ff_cold", "ff_hot")

# Cases within half the sizer's guard that the model misses, by (figure, corner), with the
# figures. Each stands in signoff/pending as a miss.
MISSES = {}


@pytest.fixture(scope="module")
def pairs(tmp_path_factory):
    rendered = netlist.render(SIZING).replace(str(SIZING), "design/lna/sizing.toml")
    assert rendered == NETLIST.read_text(), "netlist/lna.spice is not the sizing's: run make netlist"
    simulated = confirm.simulate(PREDICTED, tmp_path_factory.mktemp("confirm"))
    return {corner: (predict.evaluate(SIZING, corner, TABLES, CORNERS).summary(), simulated[corner])
            for corner in PREDICTED}


def message(figure, corner, predicted, simulated):
    return f"{figure} at {corner}: model {predicted[figure]:.5g}, ngspice {simulated[figure]:.5g}"


ROW_CASES = [pytest.param(corner, figure, id=f"{figure}-{corner}")
             for corner in PREDICTED for figure in confirm.FIGURES]


@pytest.mark.parametrize("corner, figure", ROW_CASES)
def test_prediction_holds(pairs, corner, figure):
    predicted, simulated = pairs[corner]
    assert confirm.holds(figure, predicted, simulated, "row"), message(figure, corner, predicted, simulated)


def guard_case(corner, figure):
    marks = []
    if (figure, corner) in MISSES:
        marks.append(pytest.mark.xfail(strict=True, reason=MISSES[figure, corner]))
    return pytest.param(corner, figure, id=f"{figure}-{corner}", marks=marks)


GUARD_CASES = [guard_case(corner, figure) for corner in PREDICTED
               for figure, tolerance in confirm.FIGURES.items() if tolerance.guard is not None]


@pytest.mark.parametrize("corner, figure", GUARD_CASES)
def test_prediction_within_half_the_guard(pairs, corner, figure):
    predicted, simulated = pairs[corner]
    assert confirm.holds(figure, predicted, simulated, "guard"), message(figure, corner, predicted, simulated)


@pytest.mark.parametrize("corner", PREDICTED)
def test_least_margin_is_the_same_device(pairs, corner):
    # The halves are mirror images, so the role is compared and the side left open.
    predicted, simulated = pairs[corner]
    bench_device = confirm.least_device(simulated, predict.CORE)
    assert confirm.role(predicted["least_margin"]) == confirm.role(bench_device), \
        f"at {corner} the model's least margin is {predicted['least_margin']}, the bench's {bench_device}: " \
        f"model {predicted['margins_mv']}, ngspice {simulated}"


@pytest.fixture(scope="module")
def terms_at_ss_hot(tmp_path_factory):
    corner = predict.corner_file.find(predict.corner_file.load(CORNERS), "ss_hot")
    simulated = reference.run(NETLIST, corner, tmp_path_factory.mktemp("reference"))
    prediction = predict.evaluate(SIZING, "ss_hot", TABLES, CORNERS)
    return prediction, simulated


# The bias generator's noise reaches both outputs alike and cancels (about 1e-28 in ngspice), so
# it has no ratio to hold.
TERMS = ["input pair", "loads", "tails", "cascodes", "tail degeneration", "gate bias"]


@pytest.mark.parametrize("term", TERMS)
def test_term_agrees_with_ngspice(terms_at_ss_hot, term):
    prediction, simulated = terms_at_ss_hot
    index = simulated.worst
    modelled = prediction.figures.terms[index][term]
    measured = simulated.terms[index][term]
    assert modelled == pytest.approx(measured, rel=0.10), f"{term}: model {modelled:.4f}, ngspice {measured:.4f}"
