#!/usr/bin/env python3
# Start-up phases of the LNA on the schematic at the slow corners, beside the enable bench's ton.
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
COMMAND = "python3 tests/cases/lna/study/startup_phases.py"
CONFIG = "tests/cases/lna/study/startup.toml"
INPUTS = ("netlist/lna.spice", CONFIG, "tests/cases/lna/study/startup.sp", "tests/cases/lna/enable.sp",
          "tests/cases/lna/study/startup_phases.py")
RESULTS = HERE / "startup_phases_results.txt"
CORNERS = ("ss_cold", "ff_cold_res_high")
PHASES = ("loop_start_us", "tail_start_us", "loop_us", "tail_us", "vb_us", "gate_us", "input_us")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class StudyError(RuntimeError):
    pass


def figures(log, names):
    """The named figures that ngspice printed in run.log; a missing one is an error."""
    if not log.is_file():
        raise StudyError(f"no {log}")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{log}: no {', '.join(missing)}")
    return found


def run(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic"]
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return ROOT / f"build/signoff/lna_startup.sim.{bench}/spec/{bench}/{corner}/run.log"


def committed_state():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip()]
    return commit, changed


def main():
    corners = sys.argv[1:] or list(CORNERS)
    commit, changed = committed_state()
    state = f"at {commit}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
    lines = [f"# Written by {COMMAND} {state}; do not edit.",
             f"# Each phase is the last time after the enable edge that its node lies more than 2 % from",
             f"# its final value (startup.sp); ton is the enable bench's. Schematic, `signoff sim {CONFIG}`.",
             "# loop: v(rs), the loop current; tail: v(ntr); vb: the cascode gate bias; gate: v(gp);",
             "# input: v(inp), the input node behind its 100 pF capacitor.",
             "# start: the first time the node lies within 2 % of its final value.",
             "",
             f"{'corner':18s}" + "".join(f"{name.replace('_us', ''):>12s}" for name in PHASES + ("ton_us",))]
    for corner in corners:
        phases = figures(run("startup", corner), PHASES)
        ton = figures(run("enable", corner), ("ton_us",))
        values = [phases[name] for name in PHASES] + [ton["ton_us"]]
        lines.append(f"{corner:18s}" + "".join(f"{value:12.3f}" for value in values))
    text = "\n".join(lines) + "\n"
    RESULTS.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"startup_phases: {error}")
