"""Why every resistor of the LNA is res_high_po: what ngspice makes of the kit's res_xhigh_po."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent / "cases/models/res_noise.sp"


@pytest.mark.tools
def test_res_xhigh_po_body_is_noiseless_and_turns_negative(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), library
    shutil.copy(DECK, tmp_path / DECK.name)
    (tmp_path / "corner.spice").write_text(f".lib {library} tt\n")
    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}
    for name in ("r_xhigh", "r_high", "ratio_xhigh", "ratio_high", "i30_xhigh_ua"):
        assert name in figures, f"{name} not printed:\n{run.stdout[-2000:]}"

    # equal resistors, so the noise ratios compare like with like
    assert figures["r_xhigh"] == pytest.approx(figures["r_high"], rel=0.01)
    assert figures["ratio_high"] == pytest.approx(1.0, abs=0.02)

    # only the two heads of res_xhigh_po are noisy, about 2.5 % of its value
    assert figures["ratio_xhigh"] < 0.1

    # the voltage factor of its body goes negative, so 30 V drives current backwards
    assert figures["i30_xhigh_ua"] < 0
