#!/usr/bin/env python3
# How the iip3 bench's tone spacing, level, settling time and time step move its figure and its cost.
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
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

# name, spacing (Hz), tone level (dBm), settling time (s), grid (s), largest step (s); "reference"
# is the bench as it stood before its cut, and "bench" runs the committed deck unchanged
REFERENCE = ("reference", 0.4e6, -40, 1e-6, 100e-12, 100e-12)
BENCH = ("bench", None, None, None, None, None)
SCHEMATIC = [
    REFERENCE,
    BENCH,
    ("step 20 ps", 0.4e6, -40, 1e-6, 100e-12, 20e-12),
    ("settle 0.5 us", 0.4e6, -40, 0.5e-6, 100e-12, 100e-12),
    ("settle 2.5 us", 0.4e6, -40, 2.5e-6, 100e-12, 100e-12),
    ("level -45 dBm", 0.4e6, -45, 1e-6, 100e-12, 100e-12),
    ("level -35 dBm", 0.4e6, -35, 1e-6, 100e-12, 100e-12),
    ("level -30 dBm", 0.4e6, -30, 1e-6, 100e-12, 100e-12),
    ("spacing 0.2 MHz", 0.2e6, -40, 1e-6, 100e-12, 100e-12),
    ("spacing 1 MHz", 1e6, -40, 1e-6, 100e-12, 100e-12),
    ("spacing 2 MHz", 2e6, -40, 1e-6, 100e-12, 100e-12),
    ("spacing 4 MHz", 4e6, -40, 1e-6, 100e-12, 100e-12),
    ("spacing 8 MHz", 8e6, -40, 1e-6, 100e-12, 100e-12),
    ("step 200 ps", 0.4e6, -40, 1e-6, 200e-12, 200e-12),
    ("cut 0.4 MHz 0.5 us 200 ps", 0.4e6, -40, 0.5e-6, 200e-12, 200e-12),
    ("cut 0.5 MHz 0.5 us 200 ps", 0.5e6, -40, 0.5e-6, 200e-12, 200e-12),
    ("cut 0.5 MHz 0.5 us 250 ps", 0.5e6, -40, 0.5e-6, 250e-12, 250e-12),
    ("cut 1 MHz 0.5 us 100 ps", 1e6, -40, 0.5e-6, 100e-12, 100e-12),
    ("cut 1 MHz 0.5 us 200 ps", 1e6, -40, 0.5e-6, 200e-12, 200e-12),
    ("cut 1 MHz 0.25 us 200 ps", 1e6, -40, 0.25e-6, 200e-12, 200e-12),
    ("cut 1 MHz 0.5 us 250 ps", 1e6, -40, 0.5e-6, 250e-12, 250e-12),
]
# the cuts again on the extraction at ss_hot, where the spacing moves the figure most
EXTRACTED = [
    REFERENCE,
    BENCH,
    ("settle 0.5 us", 0.4e6, -40, 0.5e-6, 100e-12, 100e-12),
    ("step 200 ps", 0.4e6, -40, 1e-6, 200e-12, 200e-12),
    ("step 50 ps", 0.4e6, -40, 1e-6, 100e-12, 50e-12),
    ("cut 0.4 MHz 0.5 us 200 ps", 0.4e6, -40, 0.5e-6, 200e-12, 200e-12),
    ("cut 0.4 MHz 0.5 us 250 ps", 0.4e6, -40, 0.5e-6, 250e-12, 250e-12),
    ("cut 0.4 MHz 0.25 us 250 ps", 0.4e6, -40, 0.25e-6, 250e-12, 250e-12),
    ("cut 0.5 MHz 1 us 100 ps", 0.5e6, -40, 1e-6, 100e-12, 100e-12),
    ("cut 0.5 MHz 0.5 us 200 ps", 0.5e6, -40, 0.5e-6, 200e-12, 200e-12),
    ("cut 0.5 MHz 0.5 us 250 ps", 0.5e6, -40, 0.5e-6, 250e-12, 250e-12),
    ("cut 0.5 MHz 0.25 us 250 ps", 0.5e6, -40, 0.25e-6, 250e-12, 250e-12),
    ("cut 0.8 MHz 0.5 us 250 ps", 0.8e6, -40, 0.5e-6, 250e-12, 250e-12),
    ("cut 1 MHz 0.5 us 200 ps", 1e6, -40, 0.5e-6, 200e-12, 200e-12),
]
SETTINGS = [(re.compile(r"^\.param ptone=\S+ ", re.M), ".param ptone={level} "),
            (re.compile(r"fone=\S+ ftwo=\S+"), "fone={first:.6e} ftwo={second:.6e}"),
            (re.compile(r"^tran .*$", re.M), "tran {grid:.3e} {stop:.6e} {settle:.6e} {step:.3e}"),
            (re.compile(r"\[0,\d+\]"), "[0,{last}]"),
            (re.compile(r"(?<=points <> )\d+|(?<=points, not )\d+"), "{count}")]
SUFFIX = {"p": 1e-12, "n": 1e-9, "u": 1e-6}


def seconds(text):
    return float(text[:-1]) * SUFFIX[text[-1]] if text[-1] in SUFFIX else float(text)


def bench_settings(text):
    """Spacing, level, settling, grid and largest step as the committed deck holds them."""
    level = float(re.search(r"^\.param ptone=(\S+) ", text, re.M).group(1))
    first, second = (float(value) for value in re.search(r"fone=(\S+) ftwo=(\S+)", text).groups())
    grid, _, settle, step = (seconds(value) for value in re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", text, re.M).groups())
    return second - first, level, settle, grid, step


def bench(point):
    """The bench's body with its tones on a grid of the spacing near 433.92 MHz and a window of one
    grid period."""
    text = DECK.read_text()
    spacing, level, settle, grid, step = point
    index = round((433.92e6 - spacing / 2) / spacing)
    window = 1 / spacing
    if abs(window / grid - round(window / grid)) > 1e-6:
        sys.exit(f"{COMMAND}: a {window * 1e6:g} us window holds no whole count of {grid * 1e12:g} ps points")
    values = {"level": level, "first": index * spacing, "second": (index + 1) * spacing, "grid": grid,
              "stop": settle + window, "settle": settle, "step": step, "last": round(window / grid) - 1,
              "count": round(window / grid) + 1}
    for pattern, new in SETTINGS:
        text, found = pattern.subn(new.format(**values), text)
        if not found:
            sys.exit(f"{COMMAND}: {DECK.relative_to(ROOT)} no longer holds '{pattern.pattern}'")
    return text


def schematic_header():
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return f".lib {library} tt\n.param vdd=1.2\n.include {ROOT / 'netlist/lna.spice'}\n"


def extracted_header(netlist):
    """The study's ss_hot corner file with the kit's paths, and the extraction."""
    root = os.environ["PDK_ROOT"].rstrip("/")
    text = (HERE / "corners" / "ss_hot.spice").read_text().replace("$PDK_ROOT/", root + "/")
    for name in re.findall(r"^\.include (\S+)$", text, re.M):
        if not Path(name).is_file():
            sys.exit(f"{COMMAND}: corners/ss_hot.spice includes {name}, which is not there")
    return f"{text}.option seed=1\n.include {netlist}\n"


def extract():
    folder = RUNS / "extracted"
    command = ["signoff", "extract", "signoff/lna.toml", "lna", "--to", str(folder), "--out", str(RUNS / "extract_logs")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    if done.returncode or not (folder / "lna.spice").is_file():
        sys.exit(f"{COMMAND}: {' '.join(command)} failed (make gds first)\n{done.stdout}{done.stderr}")
    return folder / "lna.spice"


def run(folder, header, point):
    """IIP3 of each side and the worse, and the run's wall time in seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    title, body = bench(point).split("\n", 1)
    (folder / "iip3.sp").write_text(f"{title}\n{header}{body}")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "iip3.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    elapsed = time.monotonic() - start
    log = result.stdout + result.stderr
    (folder / "iip3.log").write_text(log)
    figures = dict(FIGURE.findall(result.stdout))
    if result.returncode or FAILURE.search(log) or len(figures) != 3:
        sys.exit(f"{COMMAND}: {folder.name} failed; see {folder / 'iip3.log'}")
    return [float(figures[key]) for key in ("iip3_low_dbm", "iip3_high_dbm", "iip3_dbm")], elapsed


def table(part, header, points, jobs):
    settings = [bench_settings(DECK.read_text()) if point[1] is None else point[1:] for point in points]
    folders = [RUNS / part / re.sub(r"\W+", "_", point[0]) for point in points]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(run, folders, [header] * len(points), settings))
    lines = []
    for (name, *_), (spacing, level, settle, grid, step), ((low, high, worst), elapsed) in zip(points, settings, results):
        count = round((settle + 1 / spacing) / step)
        lines.append(f"{name.replace(' ', '_')} {spacing / 1e6:g} {level:g} {settle * 1e6:g} {grid * 1e12:g} "
                     f"{step * 1e12:g} {count} {elapsed:.0f} {low:.2f} {high:.2f} {worst:.2f}")
        print(f"{part} {lines[-1]}", flush=True)
    return lines


def main():
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (each times itself)")
    jobs = parser.parse_args().jobs
    if "PDK_ROOT" not in os.environ:
        sys.exit(f"{COMMAND}: PDK_ROOT is not set")
    columns = "point spacing_mhz level_dbm settle_us grid_ps step_ps points seconds iip3_low_dbm iip3_high_dbm iip3_dbm"
    lines = [f"# Written by {COMMAND} --jobs {jobs}; do not edit.",
             "# tests/cases/lna/iip3.sp with the settings of each row; the tones sit on a grid of the spacing",
             "# next to 433.92 MHz and the window is one grid period. 'reference' is the bench before its cut",
             "# and 'bench' the committed deck. points is the count of largest steps over the run, which sets",
             "# its cost, and seconds the run's wall time on one thread of the machine that wrote this file,",
             f"# {jobs} runs at once.",
             "",
             "schematic netlist/lna.spice at tt, 1.2 V, 27 C",
             columns]
    lines += table("schematic", schematic_header(), SCHEMATIC, jobs)
    lines += ["", "extraction of build/gds/lna.gds (signoff extract) at ss_hot, 1.14 V, 85 C", columns]
    lines += table("extracted", extracted_header(extract()), EXTRACTED, jobs)
    OUTPUT.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
