"""The enable bench's reader on stand-in blocks whose turn-on follows by hand, and its refusals."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from clenza.lna import enable

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/lna/enable.sp"
WINDOW = enable.window(DECK.read_text())
PERIOD = WINDOW.period
EDGE = WINDOW.edge
PERIODS = WINDOW.periods
GAIN = 4.0
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

pytestmark = pytest.mark.tools


def stub(control, extra="", pole=None):
    """An lna of 500 ohm inputs whose output is GAIN times the differential input times v(g), with
    node g driven by `control` lines, and optionally through a low-pass of one pole at `pole` Hz;
    in the ac run g sits at its dc value."""
    lines = [".subckt lna inp inn outp outn en ibias vdd vss", "rip inp 0 500", "rin inn 0 500",
             "ex x 0 inp inn 1", "vcm cm 0 0.6", *control,
             f"by 0 y i = {GAIN} * v(x) * v(g){extra}", "ry y 0 1"]
    if pole:
        lines += ["eb b 0 y 0 1", "rf b f 1k", f"cf f 0 {1 / (2 * math.pi * 1e3 * pole):.6e}"]
    node = "f" if pole else "y"
    lines += [f"eop outp cm {node} 0 0.5", f"eon outn cm {node} 0 -0.5"]
    return "\n".join(lines + [".ends", ""])


def step(delay, low=0.1):
    """Gain `low` of the final from the edge until `delay` after it, then the final gain."""
    at = EDGE + delay
    return stub([f"vg g 0 dc 1 pwl(0 {low} {at:.6e} {low} {at + 1e-12:.6e} 1)"])


def charging(tau):
    """Gain following en (1.2 V) through an RC of time constant `tau`."""
    return stub([f"rc en c {tau / 1e-12:.6e}", "cc c 0 1p", f"eg g 0 c 0 {1 / 1.2:.9f}"])


def run_bench(tmp_path, block, replace=(), clean=True):
    """The deck with `block` as its lna, after each (old, new) replacement; figures and log. A clean
    run has no ngspice error."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    text = DECK.read_text().replace("{vdd}", "1.2")
    for old, new in replace:
        assert old in text, f"the deck no longer holds {old!r}"
        text = text.replace(old, new)
    text = text.replace(".end\n", block + ".end\n")
    (tmp_path / DECK.name).write_text(text)
    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and ("rror" not in log or not clean), log[-3000:]
    return {name: float(value) for name, value in FIGURE.findall(run.stdout)}, log


def ton(figures, log):
    assert "ton_us" in figures, f"no ton_us printed:\n{log[-2000:]}"
    return figures["ton_us"] * 1e-6


def refused(figures, log, words):
    assert "ton_us" not in figures, f"ton_us printed although {words}"
    assert words in log, log[-2000:]


# a gain step in the middle of a period: that period is the last outside 1 dB
@pytest.mark.parametrize("period, within", [(429, True), (434, False)], ids=["inside_1us", "past_1us"])
def test_step_gives_the_end_of_its_period(tmp_path, period, within):
    figures, log = run_bench(tmp_path, step((period + 0.5) * PERIOD))
    measured = ton(figures, log)
    assert measured == pytest.approx((period + 1) * PERIOD, abs=1e-12)
    assert (measured <= 1e-6) == within
    assert abs(figures["gain_final_db"] - 20 * math.log10(GAIN)) < 0.01
    assert abs(figures["end_db"]) < 0.05


@pytest.mark.parametrize("level_db", [-1.1, -0.9, 0.9, 1.1])
def test_one_db_either_side(tmp_path, level_db):
    # the period that holds the step averages the two gains, within 1 dB
    figures, log = run_bench(tmp_path, step(500.5 * PERIOD, low=10 ** (level_db / 20)))
    assert ton(figures, log) == pytest.approx(500 * PERIOD if abs(level_db) > 1 else 0, abs=1e-12)


@pytest.mark.parametrize("level_db", [-0.21, -0.19, 0.19, 0.21])
def test_end_within_a_fifth_of_a_db(tmp_path, level_db):
    level = 10 ** (level_db / 20)
    figures, log = run_bench(tmp_path, stub([f"vg g 0 dc 1 pwl(0 {level} 1 {level})"]))
    assert figures["end_db"] == pytest.approx(level_db, abs=0.005)
    if abs(level_db) > 0.2:
        refused(figures, log, "from the ac gain; no ton")
    else:
        assert ton(figures, log) == 0


def dips(first, second):
    """Gain at 0.1 of the final until 200.5 periods after the edge, then dips to `first` over periods
    400.5 to 410.5 and to `second` over 700.5 to 710.5."""
    at = [EDGE + n * PERIOD for n in (200.5, 400.5, 410.5, 700.5, 710.5)]
    points = [(0, 0.1), (at[0], 0.1), (at[0], 1), (at[1], 1), (at[1], first), (at[2], first), (at[2], 1),
              (at[3], 1), (at[3], second), (at[4], second), (at[4], 1)]
    pairs, last = [], -1.0
    for time, value in points:
        time = max(time, last + 1e-12)
        pairs.append(f"{time:.6e} {value}")
        last = time
    return stub([f"vg g 0 dc 1 pwl({' '.join(pairs)})"])


# the last period outside 1 dB, whichever dip is the deeper; the half period at the end of a dip
# to 0.85 lies within 1 dB, and the one at the end of a dip to 0.3 outside it
@pytest.mark.parametrize("first, second, periods", [(0.3, 0.85, 710), (0.85, 0.3, 711)])
def test_last_excursion_sets_ton(tmp_path, first, second, periods):
    figures, log = run_bench(tmp_path, dips(first, second))
    assert ton(figures, log) == pytest.approx(periods * PERIOD, abs=1e-12)


def test_rc_settling_follows_by_hand(tmp_path):
    tau = 400e-9
    figures, log = run_bench(tmp_path, charging(tau))
    # gain 1 - K exp(-t / tau) after a 10 ns ramp centred on the edge, with K = sinh(a) / a
    half = 5e-9 / tau
    hand = tau * math.log(math.sinh(half) / half / (1 - 10 ** (-1 / 20)))
    assert ton(figures, log) == pytest.approx(hand, abs=PERIOD)


def low_pass_db(frequency, pole):
    return -10 * math.log10(1 + (frequency / pole) ** 2)


# Trapezoidal steps of a period over N answer a tone as the circuit does at tan(pi / N) / (pi / N)
# times its frequency: the stage's transient settles to its ac gain there, not at 433.92 MHz.
def test_steps_answer_at_the_grid_frequency(tmp_path):
    pole = 200e6
    figures, log = run_bench(tmp_path, stub([f"vg g 0 dc 1 pwl(0 0.1 {EDGE + 500.5 * PERIOD:.6e} 0.1 "
                                             f"{EDGE + 500.5 * PERIOD + 1e-12:.6e} 1)"], pole=pole))
    angle = math.pi / WINDOW.samples
    grid = WINDOW.tone * math.tan(angle) / angle
    assert figures["gain_final_db"] == pytest.approx(20 * math.log10(GAIN) + low_pass_db(WINDOW.tone, pole), abs=0.005)
    assert figures["gain_grid_db"] == pytest.approx(20 * math.log10(GAIN) + low_pass_db(grid, pole), abs=0.005)
    assert figures["gain_final_db"] - figures["gain_grid_db"] > 0.04
    assert abs(figures["end_db"]) < 0.005
    assert ton(figures, log) == pytest.approx(501 * PERIOD, abs=1e-12)


def test_coarse_step_is_refused(tmp_path):
    # 8 points a period answer at 1.055 times the tone, where the pole takes 0.38 dB more
    block = stub(["vg g 0 dc 1 pwl(0 1 1 1)"], pole=200e6)
    figures, log = run_bench(tmp_path, block, [(f" samples={WINDOW.samples} ", " samples=8 ")])
    refused(figures, log, "the time step moves the gain by more than 0.2 dB; no ton")


def test_envelope_flat_below_the_ac_gain_is_refused(tmp_path):
    # the first look's 1 uF case: flat at -9.5 dB from the edge to the end, full gain in the ac run
    figures, log = run_bench(tmp_path, step(0, low=0.0).replace("pwl(0 0.0", "pwl(0 0.335").replace(" 1)", " 0.335)"))
    refused(figures, log, "from the ac gain; no ton")
    assert figures["end_db"] == pytest.approx(20 * math.log10(0.335), abs=0.05)


def test_envelope_still_drifting_is_refused(tmp_path):
    tau = 3e-6
    figures, log = run_bench(tmp_path, charging(tau))
    refused(figures, log, "from the ac gain; no ton")
    # the end is read over the window's last 128 periods, centred 64 periods before its end
    centre = (PERIODS - 64) * PERIOD
    assert figures["end_db"] == pytest.approx(20 * math.log10(1 - math.exp(-centre / tau)), abs=0.05)


# the end is read over the last 128 periods, so a step just before them still gives its figure
def test_settled_only_before_the_end_reading(tmp_path):
    figures, log = run_bench(tmp_path, step((PERIODS - 128.5) * PERIOD))
    assert ton(figures, log) == pytest.approx((PERIODS - 128) * PERIOD, abs=1e-12)


def test_step_inside_the_end_reading_is_refused(tmp_path):
    figures, log = run_bench(tmp_path, step((PERIODS - 2.5) * PERIOD))
    refused(figures, log, "from the ac gain; no ton")


def test_output_at_another_frequency_is_refused(tmp_path):
    # tone at 400 MHz at the output in the transient, full gain in the ac run
    block = stub(["vg g 0 dc 1 pwl(0 0 1 0)", "vj j 0 dc 0 sin(0 4m 400e6)"], extra=" + v(j)")
    figures, log = run_bench(tmp_path, block)
    refused(figures, log, "from the ac gain; no ton")


def test_run_that_stops_early_is_refused(tmp_path):
    figures, log = run_bench(tmp_path, step(0.5e-6), [("let stop = (before", "let stop = 0.9 * (before")])
    refused(figures, log, "it stops before the window ends; no ton")


def test_missing_tone_is_refused(tmp_path):
    figures, log = run_bench(tmp_path, step(0.5e-6), [("ac 0.5 sin(0 1m {ftone})", "ac 0.5")])
    refused(figures, log, "the source carries no 1 mV tone a side at 433.92 MHz; no ton")


def test_missing_enable_edge_is_refused(tmp_path):
    figures, log = run_bench(tmp_path, step(0.5e-6), [("ven en 0 dc 1.2 pwl(0 0 {tedge - 5n} 0 {tedge + 5n} 1.2)",
                                                       "ven en 0 dc 1.2")])
    refused(figures, log, "en does not rise from 0 to vdd at the edge; no enable source; no ton")


def test_deck_without_an_enable_source_is_refused(tmp_path):
    line = "ven en 0 dc 1.2 pwl(0 0 {tedge - 5n} 0 {tedge + 5n} 1.2)\n"
    figures, log = run_bench(tmp_path, step(0.5e-6), [(line, "")], clean=False)
    refused(figures, log, "en does not rise from 0 to vdd at the edge; no enable source; no ton")


def test_deck_without_a_tone_source_is_refused(tmp_path):
    line = "vsp sp 0 dc 0 ac 0.5 sin(0 1m {ftone})\n"
    figures, log = run_bench(tmp_path, step(0.5e-6), [(line, "")], clean=False)
    refused(figures, log, "the source carries no 1 mV tone a side at 433.92 MHz; no ton")


def test_window_shorter_than_three_limits_is_refused(tmp_path):
    figures, log = run_bench(tmp_path, step(0.5e-6), [(" periods=1302 ", " periods=1290 ")])
    refused(figures, log, "fewer than the 3 us after the edge need; no ton")
