"""The model's operating point on a sizing whose cascodes are deep in triode."""
from pathlib import Path

import pytest

from clenza.lna import op, predict

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "tests/cases/lna/op_miss/sizing.toml"
TABLES = ROOT / "build/tables"
CORNERS = ROOT / "signoff/corners.limits.toml"

# ngspice's dc bench on the schematic, from
# `signoff sim tests/cases/lna/op_miss/op_miss.toml rf dc --corner ss_hot,tt --schematic --samples 0`
BENCH = {"tt": (196.11, -243.02), "ss_hot": (174.02, -290.15)}


def solved(corner):
    found = predict.evaluate(SIZING, corner, TABLES, CORNERS).summary()
    idd, margin = BENCH[corner]
    assert found["idd_ua"] == pytest.approx(idd, rel=0.05)
    assert abs(found["sat_margin_mv"] - margin) <= 20


def test_model_solves_it_at_tt():
    solved("tt")


@pytest.mark.xfail(strict=True, raises=op.OperatingPointError,
                   reason="the solver leaves 0.07 uA at node ntr at ss_hot where ngspice finds a point "
                          "(listed as clenza:misses:model_no_operating_point)")
def test_model_solves_it_at_ss_hot():
    solved("ss_hot")
