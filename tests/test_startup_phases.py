"""The start-up phase deck on stand-in blocks whose nodes settle by hand, and its refusals."""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/lna/study/startup.sp"
sys.path.insert(0, str(ROOT / "tests/cases/lna/study"))
import startup_phases  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
PHASES = ("loop_start_us", "tail_start_us", "loop_us", "tail_us", "vb_us", "gate_us", "input_us")
EDGE = 20e-9
# an RC reaches 2 % of its final value ln(50) time constants after its step
SETTLE = math.log(50)

pytestmark = pytest.mark.tools


def stub(taus, rs_extra=""):
    """An lna whose internal nodes rs, ntr, vb and gp follow en through RCs of the given time
    constants (seconds), and whose input nodes charge the deck's 100 pF through 100 ohm."""
    lines = [".subckt lna inp inn outp outn en ibias vdd vss", "rop outp 0 1k", "ron outn 0 1k"]
    for node in ("rs", "ntr", "vb", "gp"):
        lines += [f"r{node} en {node}_rc {taus[node] / 1e-12:.6e}", f"c{node} {node}_rc 0 1p",
                  f"e{node} {node} 0 {node}_rc 0 0.5" + (rs_extra if node == "rs" else "")]
    lines += ["esi si 0 en 0 0.25", "rinp si inp 100", "rinn si inn 100"]
    return "\n".join(lines + [".ends", ""])


def run_deck(tmp_path, block, replace=()):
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
    return {name: float(value) for name, value in FIGURE.findall(run.stdout)}, log


TAUS = {"rs": 50e-9, "ntr": 100e-9, "vb": 200e-9, "gp": 300e-9}


def test_rc_nodes_settle_at_their_hand_figures(tmp_path):
    figures, log = run_deck(tmp_path, stub(TAUS))
    assert set(PHASES) <= set(figures), log[-2000:]
    # the 10 ns edge delays each RC by about half its length
    for name, node in (("loop_us", "rs"), ("tail_us", "ntr"), ("vb_us", "vb"), ("gate_us", "gp")):
        assert figures[name] * 1e-6 == pytest.approx(TAUS[node] * SETTLE, abs=8e-9), name
    assert figures["loop_start_us"] == pytest.approx(figures["loop_us"], abs=1e-3)
    assert figures["tail_start_us"] == pytest.approx(figures["tail_us"], abs=1e-3)
    # the input node jumps to 500/600 of its final value through the 100 pF, then charges with
    # 600 ohm times 100 pF, so it is 2 % away after ln((100 / 600) / 0.02) time constants
    assert figures["input_us"] * 1e-6 == pytest.approx(600 * 100e-12 * math.log(100 / 600 / 0.02), abs=8e-9)


@pytest.mark.parametrize("first, second", [(0.05, 0.03), (0.03, 0.05)], ids=["deeper_first", "deeper_last"])
def test_the_later_of_two_dips_ends_the_loop_phase(tmp_path, first, second):
    # dips of the loop current at 1.0 and 2.0 us, 100 ns long, both past the 2 % band
    extra = (f" * (1 - {first} * (v(en) > 0) * (time > 1.0e-6) * (time < 1.1e-6)"
             f" - {second} * (v(en) > 0) * (time > 2.0e-6) * (time < 2.1e-6))")
    block = stub(TAUS).replace("ers rs 0 rs_rc 0 0.5" + "", f"brs rs 0 v = 0.5 * v(rs_rc){extra}")
    figures, log = run_deck(tmp_path, block)
    assert "loop_us" in figures, log[-2000:]
    assert figures["loop_start_us"] * 1e-6 == pytest.approx(TAUS["rs"] * SETTLE, abs=8e-9)
    assert figures["loop_us"] * 1e-6 == pytest.approx(2.1e-6 - EDGE, abs=2e-9)


def test_a_node_still_moving_at_the_end_prints_no_phase(tmp_path):
    figures, log = run_deck(tmp_path, stub({**TAUS, "vb": 2e-6}))
    assert not set(PHASES) & set(figures)
    assert "still outside its band" in log


def test_an_enable_without_its_edge_prints_no_phase(tmp_path):
    figures, log = run_deck(tmp_path, stub(TAUS), [("ven en 0 dc 1.2 pwl(0 0 {tedge - 5n} 0 {tedge + 5n} 1.2)", "ven en 0 dc 1.2")])
    assert not set(PHASES) & set(figures)
    assert "en does not rise" in log


# the study's reader of run.log

def test_reader_takes_printed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("loop_us = 1.5e-01\nother = 3\nton_us = 1.2e+00\n")
    assert startup_phases.figures(log, ("loop_us", "ton_us")) == {"loop_us": 0.15, "ton_us": 1.2}


@pytest.mark.parametrize("text", ["", "loop_us = 1.5e-01\n", "loop_us = x\nton_us = 1\n"], ids=["empty", "missing", "garbled"])
def test_reader_fails_on_a_missing_figure(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(startup_phases.StudyError, match="no "):
        startup_phases.figures(log, ("loop_us", "ton_us"))


def test_reader_fails_without_a_log(tmp_path):
    with pytest.raises(startup_phases.StudyError, match="no "):
        startup_phases.figures(tmp_path / "run.log", ("loop_us",))
