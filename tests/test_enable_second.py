"""The second reading of turn-on, from the output's peaks in each period, on waves whose figures
follow by hand, and held to the enable bench at ss_hot on the schematic."""
import math

import numpy as np
import pytest

from clenza.lna import enable

WINDOW = enable.Window(433.92e6, 16, 8, 1302)
PERIOD = WINDOW.period
GAIN_DB = 20 * math.log10(4.0)


def grid(periods=None, jitter=0.3, seed=1):
    """Run times at about the bench's points a period with uneven steps, from 0 to the window's end."""
    periods = WINDOW.before + WINDOW.periods if periods is None else periods
    count = WINDOW.samples
    steps = PERIOD / count * (1 + jitter * (np.random.default_rng(seed).random(periods * count + 64) - 0.5))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= periods * PERIOD + PERIOD / 8]


def waves(gain, time=None):
    """Output and input pins for a gain (a function of time from the edge) of a 1 mV input."""
    time = grid() if time is None else time
    pins = 1e-3 * np.sin(2 * np.pi * WINDOW.tone * time + 0.4)
    return time, 4.0 * gain(time - WINDOW.edge) * pins, pins


def step_at(periods, low):
    return lambda t: np.where(t < periods * PERIOD, low, 1.0)


def test_amplitude_of_a_steady_tone():
    # a parabola through three of 16 points a period finds a peak within 0.1 %
    time, output, _ = waves(lambda t: np.ones_like(t))
    assert enable.amplitudes(time, output, WINDOW) == pytest.approx(4e-3, rel=1e-3)


# the period that holds the step averages to within 1 dB, so the one before it is the last outside
@pytest.mark.parametrize("level_db, periods", [(-1.05, 500), (-0.95, 0), (0.95, 0), (1.05, 500)])
def test_one_db_either_side(level_db, periods):
    time, output, pins = waves(step_at(500.5, 10 ** (level_db / 20)))
    ton, end_db = enable.turn_on(time, output, pins, GAIN_DB, WINDOW)
    assert ton == pytest.approx(periods * PERIOD, abs=1e-15)
    assert abs(end_db) < 1e-3


def test_rc_settling_follows_by_hand():
    tau = 400e-9
    time, output, pins = waves(lambda t: np.where(t < 0, 0.0, 1 - np.exp(-np.maximum(t, 0) / tau)))
    ton, _ = enable.turn_on(time, output, pins, GAIN_DB, WINDOW)
    assert ton == pytest.approx(tau * math.log(1 / (1 - 10 ** (-1 / 20))), abs=PERIOD)


@pytest.mark.parametrize("first, second", [(0.3, 0.8), (0.8, 0.3)])
def test_last_excursion_sets_ton(first, second):
    def gain(t):
        value = np.where(t < 200 * PERIOD, 0.1, 1.0)
        value = np.where((t >= 400 * PERIOD) & (t < 410 * PERIOD), first, value)
        return np.where((t >= 700 * PERIOD) & (t < 710 * PERIOD), second, value)
    ton, _ = enable.turn_on(*waves(gain), GAIN_DB, WINDOW)
    assert ton == pytest.approx(710 * PERIOD, abs=1e-15)


@pytest.mark.parametrize("level_db", [-0.21, -0.19, 0.19, 0.21])
def test_end_within_a_fifth_of_a_db(level_db):
    time, output, pins = waves(lambda t: np.full_like(t, 10 ** (level_db / 20)))
    if abs(level_db) > 0.2:
        with pytest.raises(enable.EnableError, match="from the ac gain"):
            enable.turn_on(time, output, pins, GAIN_DB, WINDOW)
    else:
        ton, end_db = enable.turn_on(time, output, pins, GAIN_DB, WINDOW)
        assert ton == 0 and end_db == pytest.approx(level_db, abs=1e-3)


def test_run_that_stops_early_fails():
    time, output, pins = waves(lambda t: np.ones_like(t), grid(WINDOW.before + WINDOW.periods - 3))
    with pytest.raises(enable.EnableError, match="before the window's end"):
        enable.turn_on(time, output, pins, GAIN_DB, WINDOW)


def test_coarse_run_fails():
    time = np.linspace(0, (WINDOW.before + WINDOW.periods + 0.2) * PERIOD, (WINDOW.before + WINDOW.periods) * 4)
    with pytest.raises(enable.EnableError, match="fewer than 8"):
        enable.turn_on(*waves(lambda t: np.ones_like(t), time), GAIN_DB, WINDOW)


def test_dead_output_fails():
    time, _, pins = waves(lambda t: np.ones_like(t))
    with pytest.raises(enable.EnableError, match="no swing"):
        enable.turn_on(time, np.zeros_like(time), pins, GAIN_DB, WINDOW)


@pytest.mark.parametrize("text, words", [
    ("0 1 2\n1e-9 x 3\n", "unreadable line"),
    ("0 1\n1e-9 2\n", "2 columns"),
    ("0 1 2\n1e-9 nan 3\n", "not a number"),
    ("0 1 2\n0 2 3\n", "time does not rise"),
])
def test_garbled_wave_fails(tmp_path, text, words):
    path = tmp_path / "second.dat"
    path.write_text(text)
    with pytest.raises(enable.EnableError, match=words):
        enable.load(path)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(enable.EnableError, match="no such file"):
        enable.load(tmp_path / "second.dat")


def test_window_from_the_deck():
    text = ".param ftone=433.92e6 samples=16 before=8 periods=1302 tedge={before / ftone}\n"
    assert enable.window(text) == WINDOW
    with pytest.raises(enable.EnableError, match="no single"):
        enable.window(text.replace("periods", "count"))


# 10 % of the second reading, or 50 ns where that is larger, on either side
@pytest.mark.parametrize("bench, second, agree", [
    (1.099e-6, 1e-6, True), (1.101e-6, 1e-6, False), (0.901e-6, 1e-6, True), (0.899e-6, 1e-6, False),
    (0.349e-6, 0.3e-6, True), (0.351e-6, 0.3e-6, False), (0.251e-6, 0.3e-6, True), (0.249e-6, 0.3e-6, False),
])
def test_agreement(bench, second, agree):
    assert enable.agrees(bench, second) == agree


@pytest.mark.parametrize("printed, ton", [
    ("enable ss_hot: gain_final_db=14.52, gain_grid_db=14.424, end_db=-0.0058, ton_us=1.0693\n", 1.0693),
    ("enable ss_hot: ton_us=0.5, end_db=0.01\n", 0.5),
])
def test_ton_from_signoff(printed, ton):
    assert enable.signoff_ton(printed, "ss_hot") == ton


@pytest.mark.parametrize("printed", [
    "enable ss_hot: gain_final_db=14.52, end_db=-0.3\n",
    "enable tt: ton_us=1.0\n",
    "enable ss_hot: ton_us=abc\n",
    "enable ss_hot: ton_us=1.0\nenable ss_hot: ton_us=1.1\n",
])
def test_ton_missing_or_garbled_in_signoff_output_fails(printed):
    with pytest.raises(enable.EnableError):
        enable.signoff_ton(printed, "ss_hot")


@pytest.mark.tools
def test_bench_agrees_with_the_peaks_at_ss_hot(tmp_path):
    bench, second, end_db = enable.compare("ss_hot", tmp_path)
    assert enable.agrees(bench, second), f"bench {bench * 1e6:.4f} us, peaks {second * 1e6:.4f} us"
    assert abs(end_db) <= enable.END_DB
