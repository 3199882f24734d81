"""The OTA bias sink on the extracted layout at tt."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/lna.gds"
TARGET_UA = 2.0
TOLERANCE = 0.05


def iota_ua(printed):
    """iota_ua from signoff's dc line at tt; no line, no figure or no finite number fails."""
    line = re.search(r"^dc tt: (.*)$", printed, re.M)
    assert line, f"signoff printed no dc line at tt:\n{printed[-1500:]}"
    figure = re.search(r"\biota_ua=([^,\s]*)", line.group(1))
    assert figure, f"no iota_ua in: {line.group(0)}"
    try:
        value = float(figure.group(1))
    except ValueError:
        value = math.nan
    assert math.isfinite(value), f"iota_ua is not a number: {line.group(0)}"
    return value


def check_iota(printed):
    value = iota_ua(printed)
    assert abs(value - TARGET_UA) <= TOLERANCE * TARGET_UA, f"iota_ua = {value} uA, not {TARGET_UA} uA within 5 %"
    return value


# parsing and the window

def dc_line(iota):
    return f"dc tt: idd_ua=137.02, iota_ua={iota}, sat_margin_mv=94.162, ipd_na=0.043618\n"


@pytest.mark.parametrize("iota", ["1.901", "2.0006", "2.099"])
def test_inside_the_window_passes(iota):
    assert check_iota(dc_line(iota)) == float(iota)


@pytest.mark.parametrize("iota", ["1.899", "2.101", "0"])
def test_past_the_window_fails(iota):
    with pytest.raises(AssertionError, match="not 2.0 uA"):
        check_iota(dc_line(iota))


@pytest.mark.parametrize("printed", [
    "dc tt: idd_ua=137.02, sat_margin_mv=94.162, ipd_na=0.043618\n",
    "dc tt: idd_ua=137.02, iota_ua=2.0x06, sat_margin_mv=94.162\n",
    "dc tt: idd_ua=137.02, iota_ua=, sat_margin_mv=94.162\n",
    "dc tt: idd_ua=137.02, iota_ua=nan, sat_margin_mv=94.162\n",
    "dc ss_hot: idd_ua=128.23, iota_ua=2.0, sat_margin_mv=76.233\n",
    "",
])
def test_missing_or_garbled_figure_fails(printed):
    with pytest.raises(AssertionError):
        check_iota(printed)


# extracted layout

@pytest.mark.layout
def test_ota_bias_is_two_microamps_at_tt():
    assert shutil.which("signoff"), "signoff is not on PATH"
    assert GDS.is_file(), f"{GDS.relative_to(ROOT)} is missing: run make gds"
    run = subprocess.run(["signoff", "sim", "signoff/lna.toml", "dc", "--corner", "tt"], cwd=ROOT,
                         capture_output=True, text=True, timeout=600, env={**os.environ, "OMP_NUM_THREADS": "1"})
    check_iota(run.stdout + run.stderr)
