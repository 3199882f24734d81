#!/usr/bin/env python3
# How the iip3 bench's tone spacing, level, settling time and time step move its figure, on the schematic at tt.
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
DECK = ROOT / "tests/cases/lna/iip3.sp"
RUNS = ROOT / "build" / "iip3_study"
OUTPUT = HERE / "iip3_results.txt"
COMMAND = "python3 tests/cases/lna/study/iip3_study.py"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
FAILURE = re.compile(r"fatal|error|singular|timestep too small|no convergence", re.I)
FIGURE = re.compile(r"^(iip3_low_dbm|iip3_high_dbm|iip3_dbm) = (\S+)$", re.M)
TRAN = "tran 100p 3.5u 1u 100p"
WINDOW = "[0,24999]"

# name, spacing (Hz), tone level (dBm), settling time (s), largest step (s)
POINTS = [
    ("bench", 0.4e6, -40, 1e-6, 100e-12),
    ("step 20 ps", 0.4e6, -40, 1e-6, 20e-12),
    ("settle 0.5 us", 0.4e6, -40, 0.5e-6, 100e-12),
    ("settle 2.5 us", 0.4e6, -40, 2.5e-6, 100e-12),
    ("level -45 dBm", 0.4e6, -45, 1e-6, 100e-12),
    ("level -35 dBm", 0.4e6, -35, 1e-6, 100e-12),
    ("level -30 dBm", 0.4e6, -30, 1e-6, 100e-12),
    ("spacing 0.2 MHz", 0.2e6, -40, 1e-6, 100e-12),
    ("spacing 1 MHz", 1e6, -40, 1e-6, 100e-12),
    ("spacing 2 MHz", 2e6, -40, 1e-6, 100e-12),
    ("spacing 4 MHz", 4e6, -40, 1e-6, 100e-12),
    ("spacing 8 MHz", 8e6, -40, 1e-6, 100e-12),
]


def deck(spacing, level, settle, step):
    """The bench with its tones on a grid of `spacing` near 433.92 MHz and a window of one grid period."""
    text = DECK.read_text()
    index = round((433.92e6 - spacing / 2) / spacing)
    first, second = index * spacing, (index + 1) * spacing
    window = 1 / spacing
    for old, new in ((".param ptone=-40 ", f".param ptone={level} "), ("fone=433.6e6 ftwo=434.0e6", f"fone={first:.6e} ftwo={second:.6e}"),
                     (TRAN, f"tran 100p {settle + window:.6e} {settle:.6e} {step:.3e}"),
                     (WINDOW, f"[0,{round(window / 100e-12) - 1}]"), ("25001", f"{round(window / 100e-12) + 1}")):
        if old not in text:
            sys.exit(f"{COMMAND}: {DECK.relative_to(ROOT)} no longer holds '{old}'")
        text = text.replace(old, new)
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    title, body = text.split("\n", 1)
    header = f".lib {library} tt\n.include {ROOT / 'netlist/lna.spice'}\n"
    return f"{title}\n{header}{body}".replace("{vdd}", "1.2")


def run(name, *point):
    folder = RUNS / re.sub(r"\W+", "_", name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "iip3.sp").write_text(deck(*point))
    result = subprocess.run(["ngspice", "-b", "iip3.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / "iip3.log").write_text(log)
    figures = dict(FIGURE.findall(result.stdout))
    if result.returncode or FAILURE.search(log) or len(figures) != 3:
        sys.exit(f"{COMMAND}: run '{name}' failed; see {folder / 'iip3.log'}")
    return [float(figures[key]) for key in ("iip3_low_dbm", "iip3_high_dbm", "iip3_dbm")]


def main():
    if "PDK_ROOT" not in os.environ:
        sys.exit(f"{COMMAND}: PDK_ROOT is not set")
    lines = [f"# Written by {COMMAND}; do not edit.",
             "# tests/cases/lna/iip3.sp on netlist/lna.spice at tt, 1.2 V, 27 C, with one setting changed per row;",
             "# the tones sit on a grid of the spacing next to 433.92 MHz and the window is one grid period.",
             "",
             "point spacing_mhz level_dbm settle_us step_ps iip3_low_dbm iip3_high_dbm iip3_dbm"]
    for name, spacing, level, settle, step in POINTS:
        low, high, worst = run(name, spacing, level, settle, step)
        lines.append(f"{name.replace(' ', '_')} {spacing / 1e6:g} {level} {settle * 1e6:g} {step * 1e12:g} "
                     f"{low:.2f} {high:.2f} {worst:.2f}")
        print(lines[-1], flush=True)
    OUTPUT.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
