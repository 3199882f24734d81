#!/usr/bin/env python3
# The model's one-sigma shift of Idd and of the common gain for each bias device, against ngspice.
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
sys.path.insert(0, str(ROOT))
from clenza.lna import predict  # noqa: E402

COMMAND = ".venv/bin/python tests/cases/lna/study/mismatch_shifts.py"
CONFIG = "tests/cases/lna/study/mismatch_shifts.toml"
NETLIST = "netlist/lna.spice"
SIZING = ROOT / "design/lna/sizing.toml"
RESULTS = HERE / "mismatch_shifts_results.txt"
FOLDER = ROOT / "build/mismatch_shifts"
CORNER = "tt"
DEVICES = ("MBP", "MBM", "MBN", "MBK", "MPT", "MTR")
FIGURE = re.compile(r"^(idd_ua|gain_db) = ([-+0-9.eE]+)$")


class StudyError(RuntimeError):
    pass


def shifted(netlist, device, offset):
    """The netlist with a source of offset volts in the gate of every instance of device, raising |Vth|."""
    out, found = [], 0
    for line in netlist.splitlines():
        words = line.split()
        if words and re.fullmatch(rf"X{device}(_\d+)?", words[0]):
            found += 1
            gate, inner = words[2], f"{words[2]}_offset_{words[0].lower()}"
            sign = 1 if "pfet" in line else -1
            out.append(f"V{words[0][1:]}_OFFSET {inner} {gate} {sign * offset:.6g}")
            words[2] = inner
            line = " ".join(words)
        out.append(line)
    if not found:
        raise StudyError(f"{NETLIST} has no instance of {device}")
    return "\n".join(out) + "\n"


def simulate(run, text):
    (FOLDER / run).mkdir(parents=True, exist_ok=True)
    (FOLDER / run / "lna.spice").write_text(text)
    found = {}
    for bench in ("rf", "dc"):
        subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--schematic", "--samples", "0",
                        "-D", f"run={run}"], cwd=ROOT, capture_output=True, text=True)
        log = ROOT / f"build/signoff/lna_shifts.sim.{bench}/spec/{bench}/{CORNER}/run.log"
        if not log.is_file():
            raise StudyError(f"{run}: no {log}")
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    if set(found) != {"idd_ua", "gain_db"}:
        raise StudyError(f"{run}: the benches printed {sorted(found)}, not idd_ua and gain_db")
    return found


def main():
    netlist = (ROOT / NETLIST).read_text()
    spread = predict.spread(SIZING, CORNER)
    sigma = {element.name: element.sigma for element in spread.elements}
    idd, gain = spread.contributions("idd"), spread.contributions("gain_common")
    nominal = simulate("nominal", netlist)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    lines = [f"# Written by {COMMAND} at {commit}; do not edit.",
             f"# Each device's threshold moved by +-1 sigma of the kit's term (a gate source on each of its",
             f"# instances), `signoff sim {CONFIG} rf dc --corner {CORNER} --schematic`; the shift is half the",
             "# difference, in % of the nominal Idd and in dB of the differential gain, beside the model's.",
             "",
             f"{'device':8s}{'sigma mV':>10s}{'Idd model':>11s}{'ngspice':>9s}{'gain model':>12s}{'ngspice':>9s}"]
    for device in DEVICES:
        up = simulate(f"{device.lower()}_up", shifted(netlist, device, sigma[device]))
        down = simulate(f"{device.lower()}_down", shifted(netlist, device, -sigma[device]))
        idd_shift = (up["idd_ua"] - down["idd_ua"]) / 2 / nominal["idd_ua"] * 100
        gain_shift = (up["gain_db"] - down["gain_db"]) / 2
        lines.append(f"{device:8s}{sigma[device] * 1e3:10.3f}{idd[device]:11.3f}{idd_shift:9.3f}"
                     f"{gain[device]:12.4f}{gain_shift:9.4f}")
    text = "\n".join(lines) + "\n"
    RESULTS.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"mismatch_shifts: {error}")
