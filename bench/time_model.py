#!/usr/bin/env python3
"""Time of the LNA model at every corner against one rf bench run in ngspice."""
import argparse
import math
import os
import platform
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIZING = Path("design/lna/sizing.toml")
CORNERS = Path("signoff/corners.limits.toml")
REPEATS = 20
BENCH_CORNER = "tt"
BENCH = ["signoff", "sim", "signoff/lna.toml", "rf", "--corner", BENCH_CORNER, "--schematic", "--samples", "0"]
# figures of the bench line that the model also predicts; a run without them is a failure
FIGURES = ("s11_db", "gain_db", "rezin_ohm", "nf_db")
TIMEOUT = 600


class BenchError(RuntimeError):
    pass


def tool_output(command):
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not on PATH")
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command)} stopped with exit code {done.returncode}: {done.stderr.strip()}")
    return done.stdout.strip()


def finite(text):
    try:
        return math.isfinite(float(text))
    except (TypeError, ValueError):
        return False


def machine():
    commit = tool_output(["git", "rev-parse", "--short", "HEAD"])
    dirty = tool_output(["git", "status", "--porcelain"]) != ""
    return dict(nproc=tool_output(["nproc"]), python=platform.python_version(),
                commit=commit + (" (dirty tree)" if dirty else " (clean tree)"))


def time_model(repeats, layout_kind):
    """Corners evaluated, then the first call and the median, least and most of the timed calls, s."""
    from clenza import corners, tables
    from clenza.lna import predict

    keywords = {"layout": predict.layout_source(layout_kind)}
    expected = [corner["name"] for corner in corners.load(CORNERS)]

    def once():
        start = time.perf_counter()
        predictions = predict.every_corner(SIZING, tables.FOLDER, corners_path=CORNERS, **keywords)
        elapsed = time.perf_counter() - start
        names = [prediction.corner["name"] for prediction in predictions]
        if names != expected:
            raise BenchError(f"every_corner answered for {names}, not for {expected}")
        for prediction in predictions:
            figures = prediction.summary()
            missing = [name for name in FIGURES if not math.isfinite(figures.get(name, math.nan))]
            if missing:
                raise BenchError(f"no finite {', '.join(missing)} at {prediction.corner['name']}")
        return elapsed, len(predictions)

    first, count = once()
    times = [once()[0] for _ in range(repeats)]
    return count, first, statistics.median(times), min(times), max(times)


def time_bench():
    """Wall time in seconds of one rf bench run, and the line of figures that it printed."""
    if shutil.which(BENCH[0]) is None:
        raise BenchError(f"{BENCH[0]} is not on PATH")
    start = time.perf_counter()
    try:
        done = subprocess.run(BENCH, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(BENCH)} did not finish in {TIMEOUT} s") from None
    elapsed = time.perf_counter() - start
    line = next((line for line in done.stdout.splitlines() if line.startswith(f"rf {BENCH_CORNER}: ")), None)
    figures = dict(re.findall(r"(\w+)=(\S+?),?(?:\s|$)", line or ""))
    missing = [name for name in FIGURES if not finite(figures.get(name))]
    problems = []
    if done.returncode != 0:
        problems.append(f"stopped with exit code {done.returncode}")
    if missing:
        problems.append(f"printed no {', '.join(missing)}")
    if problems:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-15:])
        raise BenchError(f"{' '.join(BENCH)} {' and '.join(problems)}:\n{tail}")
    return elapsed, line


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time of the LNA model at every corner against one rf bench run.")
    parser.add_argument("--repeats", type=int, default=REPEATS,
                        help=f"timed model evaluations after the warm-up call (default {REPEATS})")
    parser.add_argument("--layout", choices=("none", "estimate", "extracted"), default="estimate",
                        help="the layout's share in the model (default the per-slice estimate, as the sizer holds NF)")
    args = parser.parse_args(argv)
    if args.repeats < 1:
        parser.error("--repeats must be at least 1")

    os.chdir(ROOT)
    sys.path.insert(0, str(ROOT))
    try:
        found = machine()
    except BenchError as error:
        print(f"time_model: {error}", file=sys.stderr)
        return 2
    load = " ".join(f"{value:.2f}" for value in os.getloadavg())

    try:
        count, first, median, least, most = time_model(args.repeats, args.layout)
    except Exception as error:
        print(f"time_model: the model failed, no time taken: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    try:
        wall, line = time_bench()
    except BenchError as error:
        print(f"time_model: the rf bench failed, no time taken: {error}", file=sys.stderr)
        return 1

    print(f"model: every_corner on {SIZING}, {count} corners of {CORNERS}, layout {args.layout}: "
          f"median {median * 1e3:.1f} ms of {args.repeats} runs (least {least * 1e3:.1f}, most {most * 1e3:.1f}), "
          f"first call {first * 1e3:.1f} ms")
    print(f"rf bench: {' '.join(BENCH)}: {wall:.3f} s wall")
    print(f"         {line}")
    print(f"ratio: one rf bench run at {BENCH_CORNER} takes as long as {wall / median:.1f} model runs of "
          f"{count} corners")
    print(f"machine: nproc {found['nproc']}, python {found['python']}, commit {found['commit']}, load before {load}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
