"""The layout's share in the model against the rf bench on the extraction, for the LNA and the held-out sizing."""
import re
import subprocess
from pathlib import Path

import pytest

from clenza.lna import estimate, extracted, predict

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design/lna/sizing.toml"
SECOND = ROOT / "tests/cases/lna/estimate/sizing.toml"
TABLES = ROOT / "build/tables"
CORNERS = ROOT / "signoff/corners.limits.toml"
CORNER = "ss_hot"
FIGURES = ("nf_db", "gain_db", "s11_db")

# predicted shift over the bench's shift; a check of the model, not a gate on the gap
WINDOW = (0.67, 1.5)


def bench(config, schematic, folder):
    """The rf bench's figures at the corner, on the extraction or with --schematic on the schematic."""
    # Each run logs to its own folder: the default build/signoff/lna.sim.rf refuses a second run at once.
    command = ["signoff", "sim", config, "rf", "--corner", CORNER, "--samples", "0", "-j", "1", "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    line = next((line for line in done.stdout.splitlines() if line.startswith(f"rf {CORNER}: ")), None)
    # A missed row (the extracted NF at ss_hot is above 5 dB) exits 1 and still prints the figures.
    assert done.returncode in (0, 1) and line, f"{' '.join(command)} printed no figures:\n{done.stdout}{done.stderr}"
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


def shifts(sizing, layout, config, tmp_path_factory):
    """The layout's shift of each figure: (model, bench)."""
    plain = predict.evaluate(sizing, CORNER, TABLES, CORNERS).summary()
    with_layout = predict.evaluate(sizing, CORNER, TABLES, CORNERS, layout=layout).summary()
    schematic = bench(config, True, tmp_path_factory.mktemp("schematic"))
    layout_bench = bench(config, False, tmp_path_factory.mktemp("extracted"))
    return {figure: (with_layout[figure] - plain[figure], layout_bench[figure] - schematic[figure])
            for figure in FIGURES}


@pytest.fixture(scope="module")
def main_shifts(lna_extraction, tmp_path_factory):
    netlist = extracted.read(lna_extraction)
    return shifts(SIZING, lambda design: extracted.parasitics(netlist, design), "signoff/lna.toml", tmp_path_factory)


@pytest.fixture(scope="module")
def second_shifts(tmp_path_factory):
    done = subprocess.run(["make", "second"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, f"make second failed:\n{done.stdout}{done.stderr}"
    return shifts(SECOND, estimate.load(ROOT / estimate.FILE), "tests/cases/lna/estimate/second.toml",
                  tmp_path_factory)


def check(shifts, figure):
    predicted, simulated = shifts[figure]
    assert simulated != 0, f"{figure}: the bench shows no shift from the layout"
    ratio = predicted / simulated
    assert WINDOW[0] <= ratio <= WINDOW[1], \
        f"{figure} at {CORNER}: model shift {predicted:+.4f}, bench shift {simulated:+.4f}, ratio {ratio:.3f}"


@pytest.mark.parametrize("figure", FIGURES)
def test_extraction_predicts_the_layout_shift(main_shifts, figure):
    check(main_shifts, figure)


@pytest.mark.parametrize("figure", FIGURES)
def test_estimate_predicts_the_second_layout_shift(second_shifts, figure):
    check(second_shifts, figure)
