"""The LNA with its bias resistor as res_generic_nd: drawn clean, and the model against its benches."""
import subprocess
from pathlib import Path

import pytest

from clenza import netlist
from clenza.lna import confirm, predict

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "tests/cases/lna/rbias_nd/sizing.toml"
CONFIG = "tests/cases/lna/rbias_nd/rbias_nd.toml"
TABLES = ROOT / "build/tables"
CORNERS = ROOT / "signoff/corners.limits.toml"
CORNERS_RUN = ("tt", "ss_hot")


@pytest.fixture(scope="module")
def built():
    done = subprocess.run(["make", "rbias_nd"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, f"make rbias_nd failed:\n{done.stdout}{done.stderr}"
    return done


def test_the_diffusion_resistor_is_in_the_netlist(built):
    text = (ROOT / "build/rbias_nd/lna.spice").read_text()
    assert "XRBIAS rs vss vss sky130_fd_pr__res_generic_nd w=1 l=132.2" in text.splitlines()
    assert text == netlist.render(SIZING).replace(str(SIZING), "tests/cases/lna/rbias_nd/sizing.toml")


def test_drawn_checks_are_clean(built):
    done = subprocess.run(["signoff", "run", CONFIG, "--only", "drawn", "--out", "build/signoff/rbias_nd"],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)
    printed = done.stdout + done.stderr
    for check in ("drc", "lvs", "pex"):
        assert any(line.split()[:2] == ["PASS", check] for line in printed.splitlines()), printed


@pytest.fixture(scope="module")
def pairs(built, tmp_path_factory):
    simulated = confirm.simulate(CORNERS_RUN, tmp_path_factory.mktemp("rbias_nd"), config=CONFIG)
    return {corner: (predict.evaluate(SIZING, corner, TABLES, CORNERS).summary(), simulated[corner])
            for corner in CORNERS_RUN}


@pytest.mark.parametrize("corner, figure", [(corner, figure) for corner in CORNERS_RUN for figure in confirm.FIGURES])
def test_model_holds_the_diffusion_resistor(pairs, corner, figure):
    predicted, simulated = pairs[corner]
    assert confirm.holds(figure, predicted, simulated, "row"), \
        f"{figure} at {corner}: model {predicted[figure]:.5g}, ngspice {simulated[figure]:.5g}"
