"""The iip3 bench on stand-in blocks whose IIP3, noise figure and SFDR follow in closed form, and on
the LNA's schematic against a cubic fitted to its one-tone compression."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/lna/iip3.sp"
TONE_DECK = ROOT / "tests/cases/lna/tone.sp"
PTONE = -40.0
TONES = {"low": 433.0e6, "f1": 433.5e6, "f2": 434.0e6, "high": 434.5e6}
GAIN = 4.0
CUBIC = 21.333333
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
BENCH_TRAN = "tran 250p 2.5u 0.5u 250p"

pytestmark = pytest.mark.tools


def stub(cubic=CUBIC, tank=None, dead=False):
    """An lna of 500 ohm inputs and output GAIN x - cubic x^3 of the differential input x, optionally
    through a parallel tank of Q 50 tuned to `tank` Hz, or with outputs that never move."""
    drive = f"{GAIN} * v(x) - {cubic} * v(x) * v(x) * v(x)"
    lines = [".subckt lna inp inn outp outn en ibias vdd vss", "rip inp 0 500", "rin inn 0 500",
             "ex x 0 inp inn 1", "vcm cm 0 0.6"]
    if dead:
        lines += ["ep outp cm 0 0 0", "en outn cm 0 0 0"]
    elif tank:
        omega = 2 * math.pi * tank
        inductance = 1 / (50 * omega)
        lines += [f"by 0 y i = {drive}", "ry y 0 1", f"ly y 0 {inductance:.6e}",
                  f"cy y 0 {1 / (omega ** 2 * inductance):.6e}", "ep outp cm y 0 0.5", "en outn cm y 0 -0.5"]
    else:
        lines += [f"by 0 y i = {drive}", "ry y 0 1", "ep outp cm y 0 0.5", "en outn cm y 0 -0.5"]
    return "\n".join(lines + [".ends", ""])


def schematic():
    """The LNA's schematic at tt, in place of the block that signoff supplies."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return f".lib {library} tt\n.include {ROOT / 'netlist/lna.spice'}\n"


def run_bench(tmp_path, block, deck=DECK, tran=None):
    """The deck with `block` as its lna, and optionally another tran line in place of the bench's."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    text = deck.read_text().replace("{vdd}", "1.2").replace(".end\n", block + ".end\n")
    if tran:
        assert f"{BENCH_TRAN}\n" in text
        text = text.replace(f"{BENCH_TRAN}\n", tran + "\n")
    (tmp_path / deck.name).write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return {name: value for name, value in FIGURE.findall(run.stdout)}, run.stdout + run.stderr


def number(figures, name, log):
    assert name in figures, f"{name} not printed:\n{log[-2000:]}"
    return float(figures[name])


def response(frequency, tank):
    if not tank:
        return 1.0
    return abs(1 / complex(1, 50 * (frequency / tank - tank / frequency)))


def expected_iip3(tank=None, cubic=CUBIC):
    """Each product against its neighbouring tone, from the cubic's two-tone amplitudes at the pins."""
    amplitude = math.sqrt(2 * 10 ** (PTONE / 10))
    fundamental = GAIN * amplitude - 9 / 4 * cubic * amplitude ** 3
    product = 3 / 4 * cubic * amplitude ** 3
    sides = {}
    for side, tone in (("low", "f1"), ("high", "f2")):
        ratio = fundamental * response(TONES[tone], tank) / (product * response(TONES[side], tank))
        sides[side] = PTONE + 10 * math.log10(ratio)
    return sides


# The bench's 250 ps steps read this block up to 0.18 dB low: linear interpolation between the
# simulator's steps leaves errors in the products' bins, which lie 62 dB below the tones here
# against 46 dB in the LNA. 10 ps steps read it within 0.01 dB.
@pytest.mark.parametrize("tran, within", [(None, 0.25), ("tran 250p 2.5u 0.5u 10p", 0.01)],
                         ids=["bench_steps", "steps_10ps"])
def test_cubic_block_matches_the_hand_figures(tmp_path, tran, within):
    figures, log = run_bench(tmp_path, stub(), tran=tran)
    expected = expected_iip3()
    assert number(figures, "iip3_low_dbm", log) == pytest.approx(expected["low"], abs=within)
    assert number(figures, "iip3_high_dbm", log) == pytest.approx(expected["high"], abs=within)
    iip3 = number(figures, "iip3_dbm", log)
    assert iip3 == pytest.approx(-9.04, abs=within)

    # two noisy 500 ohm terminations at 27 C against a 290 K source: F = 1 + 300.15 / 290
    nf = number(figures, "nf_db", log)
    assert nf == pytest.approx(10 * math.log10(1 + 300.15 / 290), abs=0.01)
    floor = -174 + 10 * math.log10(200e3) + nf
    assert number(figures, "sfdr_db", log) == pytest.approx(2 * (iip3 - floor) / 3 - 10, abs=0.01)


@pytest.mark.parametrize("side", ["low", "high"])
def test_the_worse_product_sets_the_figure(tmp_path, side):
    # The tank sits 0.8 MHz beyond the product on that side, where its skirt is steep. Its slope
    # makes the 100 ps steps of the flat LNA's run err by tenths of a dB here, so this run takes 10 ps.
    tank = TONES[side] + (-0.8e6 if side == "low" else 0.8e6)
    figures, log = run_bench(tmp_path, stub(tank=tank), tran="tran 250p 2.5u 0.5u 10p")
    expected = expected_iip3(tank)
    other = "high" if side == "low" else "low"
    assert expected[side] < expected[other] - 0.2
    assert number(figures, f"iip3_{side}_dbm", log) == pytest.approx(expected[side], abs=0.02)
    assert number(figures, f"iip3_{other}_dbm", log) == pytest.approx(expected[other], abs=0.02)
    assert number(figures, "iip3_dbm", log) == pytest.approx(expected[side], abs=0.02)


def test_four_times_the_cubic_costs_six_db(tmp_path):
    figures, log = run_bench(tmp_path, stub(cubic=4 * CUBIC))
    expected = expected_iip3(cubic=4 * CUBIC)
    assert expected["low"] == pytest.approx(-15.09, abs=0.02)
    assert number(figures, "iip3_dbm", log) == pytest.approx(expected["low"], abs=0.08)


def test_dead_block_prints_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, stub(dead=True))
    for name in ("iip3_dbm", "sfdr_db"):
        value = figures.get(name)
        assert value is None or not math.isfinite(float(value)), f"{name} = {value} from a dead block"


@pytest.mark.parametrize("tran", ["tran 250p 2.4u 0.5u 250p", "tran 250p 2.6u 0.5u 250p"])
def test_window_of_the_wrong_length_prints_no_figure(tmp_path, tran):
    figures, log = run_bench(tmp_path, stub(), tran=tran)
    assert "not 8001; no figures" in log
    assert not {"iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "sfdr_db"} & set(figures)


def test_one_tone_fit_of_the_cubic_block(tmp_path):
    figures, log = run_bench(tmp_path, stub(), deck=TONE_DECK)
    amplitude = math.sqrt(2e-3)
    compression = -3 / 4 * CUBIC / GAIN * amplitude ** 2
    assert number(figures, "compression", log) == pytest.approx(compression, rel=0.02)
    assert number(figures, "iip3_fit_dbm", log) == pytest.approx(-9.03, abs=0.05)


def test_lna_two_tone_iip3_agrees_with_its_one_tone_fit(tmp_path):
    """At tt on the schematic: the bench's figure against the cubic fitted to the one-tone compression.
    They differ because one tone moves the bias only by its rectified DC, not at the 500 kHz beat
    (0.64 dB when this was written); a factor of 2 in power, or a product read as a tone, is 3 dB
    or more."""
    for name in ("two", "one"):
        (tmp_path / name).mkdir()
    bench, log = run_bench(tmp_path / "two", schematic())
    fit, fit_log = run_bench(tmp_path / "one", schematic(), deck=TONE_DECK)
    two_tone = number(bench, "iip3_dbm", log)
    one_tone = number(fit, "iip3_fit_dbm", fit_log)
    assert -25 < two_tone < 0, two_tone
    assert two_tone == pytest.approx(one_tone, abs=1.0)
