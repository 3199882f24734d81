"""The model against the rf bench on the schematic: band figures at three corners, noise terms at ss_hot."""
import re
import subprocess
from pathlib import Path

import pytest

from clenza import netlist
from clenza.lna import predict, reference

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design/lna/sizing.toml"
NETLIST = ROOT / "netlist/lna.spice"
TABLES = ROOT / "build/tables"
CORNERS = ROOT / "signoff/corners.limits.toml"
PREDICTED = ("tt", "ss_hot", "ff_cold")

# (figure, tolerance, relative) of the prediction rows
TOLERANCES = {"nf_db": (0.5, False), "gain_db": (1.0, False), "rezin_ohm": (0.10, True),
              "rezin_p_ohm": (0.10, True), "rezin_n_ohm": (0.10, True)}


def bench(corner):
    """The rf bench's figures at one corner, as `signoff sim` prints them for the schematic."""
    done = subprocess.run(["signoff", "sim", "signoff/lna.toml", "rf", "--corner", corner, "--schematic",
                           "--samples", "0"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    line = next((line for line in done.stdout.splitlines() if line.startswith(f"rf {corner}: ")), None)
    assert done.returncode == 0 and line, f"signoff sim rf at {corner} printed no figures:\n{done.stdout}{done.stderr}"
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


@pytest.fixture(scope="module")
def pairs():
    rendered = netlist.render(SIZING).replace(str(SIZING), "design/lna/sizing.toml")
    assert rendered == NETLIST.read_text(), "netlist/lna.spice is not the sizing's: run make netlist"
    return {corner: (predict.evaluate(SIZING, corner, TABLES, CORNERS).summary(), bench(corner))
            for corner in PREDICTED}


CASES = [pytest.param(corner, figure, id=f"{figure}-{corner}") for corner in PREDICTED for figure in TOLERANCES]


@pytest.mark.parametrize("corner, figure", CASES)
def test_prediction_holds(pairs, corner, figure):
    predicted, simulated = pairs[corner]
    tolerance, relative = TOLERANCES[figure]
    allowed = tolerance * abs(simulated[figure]) if relative else tolerance
    assert abs(predicted[figure] - simulated[figure]) <= allowed, \
        f"{figure} at {corner}: model {predicted[figure]:.4g}, ngspice {simulated[figure]:.4g}"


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
