"""Turn-on read a second way: the output's peaks in each tone period of the enable bench's own run."""
import argparse
import dataclasses
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/lna.toml"
END_PERIODS = 128
WITHIN_DB = 1.0
END_DB = 0.2
# the bench and this reading must agree within 10 % or 50 ns, whichever is larger
AGREE = 0.1
AGREE_S = 50e-9
WAVE = "second.dat"
TRAN = re.compile(r"^tran .*$", re.M)
PARAMETERS = re.compile(r"^\.param ftone=(\S+) samples=(\d+) before=(\d+) periods=(\d+) ", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
FAILURE = re.compile(r"fatal|error|singular|timestep too small|no convergence", re.I)


class EnableError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Window:
    """The bench's tone and window: points a period, and periods of the tone after the edge, which
    lies `before` periods after the run's start."""
    tone: float
    samples: int
    before: int
    periods: int

    @property
    def period(self):
        return 1 / self.tone

    @property
    def edge(self):
        return self.before / self.tone


def window(text, name="the deck"):
    found = PARAMETERS.findall(text)
    if len(found) != 1:
        raise EnableError(f"{name}: no single '.param ftone=... samples=... before=... periods=...' line")
    tone, samples, before, periods = found[0]
    return Window(float(tone), int(samples), int(before), int(periods))


def load(path):
    """Time, differential output and differential input of a wrdata file of three columns."""
    path = Path(path)
    if not path.is_file():
        raise EnableError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise EnableError(f"{path}: unreadable line ({error})") from None
    if data.shape[1] != 3 or len(data) < 2:
        raise EnableError(f"{path}: {data.shape[1]} columns and {len(data)} rows, not time, output and input")
    if not np.all(np.isfinite(data)):
        raise EnableError(f"{path}: a value that is not a number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise EnableError(f"{path}: time does not rise on every row")
    return data[:, 0], data[:, 1], data[:, 2]


def peak(time, wave, index):
    """The extreme of the parabola through a sample and its two neighbours."""
    t, v = time[index - 1:index + 2], wave[index - 1:index + 2]
    a, b, c = np.polyfit(t - t[1], v, 2)
    if a == 0:
        return v[1]
    vertex = -b / (2 * a)
    if not t[0] - t[1] <= vertex <= t[2] - t[1]:
        return v[1]
    return c - b * b / (4 * a)


def amplitudes(time, wave, window):
    """Half the peak-to-peak swing in each tone period of the window."""
    start, period = window.edge, window.period
    if time[-1] < start + window.periods * period - period / 64:
        raise EnableError(f"the run ends at {time[-1] * 1e6:.4f} us, before the window's end at "
                          f"{(start + window.periods * period) * 1e6:.4f} us")
    found = []
    for k in range(window.periods):
        inside = np.nonzero((time >= start + k * period) & (time < start + (k + 1) * period))[0]
        if len(inside) < 8:
            raise EnableError(f"period {k} after the edge holds {len(inside)} points, fewer than 8")
        top = inside[np.argmax(wave[inside])]
        bottom = inside[np.argmin(wave[inside])]
        if not (0 < top < len(time) - 1 and 0 < bottom < len(time) - 1):
            raise EnableError(f"period {k} after the edge has its peak on the run's first or last point")
        found.append((peak(time, wave, top) - peak(time, wave, bottom)) / 2)
    return np.array(found)


def turn_on(time, wave, pins, gain_db, window):
    """ton from the edge (s) and the end's distance from the final gain (dB), from the peaks of the
    output and of the input pins."""
    gain = amplitudes(time, wave, window) / amplitudes(time, pins, window)
    if np.any(gain <= 0):
        raise EnableError("a period with no swing at the output")
    error_db = 20 * np.log10(gain) - gain_db
    end_db = 20 * math.log10(np.mean(gain[-END_PERIODS:])) - gain_db
    if abs(end_db) > END_DB:
        raise EnableError(f"the peaks at the window's end lie {end_db:+.3f} dB from the ac gain")
    outside = np.nonzero(np.abs(error_db) > WITHIN_DB)[0]
    return (outside[-1] + 1) * window.period if len(outside) else 0.0, end_db


def agrees(bench, second):
    """The bench's ton within 10 % or 50 ns of the second reading, whichever is larger."""
    return abs(bench - second) <= max(AGREE * second, AGREE_S)


def figures(log, names):
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    missing = [name for name in names if name not in found]
    if missing:
        raise EnableError(f"the bench printed no {', '.join(missing)}")
    return found


def rerun(runs, corner, folder):
    """The enable deck that `signoff sim` ran at `corner`, again in `folder` with its output written."""
    source = Path(runs) / "spec" / "enable" / corner
    deck = source / "run.sp"
    if not deck.is_file():
        raise EnableError(f"{deck}: no such file")
    text = deck.read_text()
    lines = TRAN.findall(text)
    if len(lines) != 1:
        raise EnableError(f"{deck}: {len(lines)} tran lines, not one")
    text = text.replace(lines[0], f"{lines[0]}\nset wr_singlescale\nwrdata {WAVE} v(outp, outn) v(inp, inn)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    shutil.copy(Path(runs) / "spice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1200)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode or FAILURE.search(log):
        raise EnableError(f"ngspice failed on {folder / 'run.sp'}; see {folder / 'run.log'}")
    return figures(done.stdout, ("gain_grid_db", "ton_us")), folder / WAVE


def compare(corner, folder, schematic=True, config=CONFIG, root=ROOT):
    """The bench's ton at `corner` and the second reading of the same run: (bench s, second s, end dB)."""
    if shutil.which("signoff") is None or shutil.which("ngspice") is None:
        raise EnableError("signoff and ngspice must be on PATH")
    runs = Path(folder) / "signoff"
    command = ["signoff", "sim", config, "enable", "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(runs)] + (["--schematic"] if schematic else [])
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=1800)
    # a missed row exits 1 and still prints its figures
    if done.returncode not in (0, 1):
        raise EnableError(f"{' '.join(command)} exited {done.returncode}\n{done.stdout}{done.stderr}")
    bench = signoff_ton(done.stdout, corner)
    printed, wave = rerun(runs, corner, Path(folder) / "second")
    # signoff prints five digits
    if abs(printed["ton_us"] - bench) > 1e-4 * abs(bench) + 1e-9:
        raise EnableError(f"the run again read ton {printed['ton_us']} us against signoff's {bench} us")
    time, output, pins = load(wave)
    deck = Path(folder) / "second" / "run.sp"
    # the same final gain as the bench's: the ac gain where the trapezoidal steps answer the tone
    second, end_db = turn_on(time, output, pins, printed["gain_grid_db"], window(deck.read_text(), deck))
    return bench * 1e-6, second, end_db


def signoff_ton(printed, corner):
    """ton_us from the line that `signoff sim` prints for the enable bench at `corner`."""
    lines = [line for line in printed.splitlines() if line.startswith(f"enable {corner}: ")]
    found = re.findall(r"\bton_us=(\S+?)(?:,|$)", lines[0]) if len(lines) == 1 else []
    if len(found) != 1:
        raise EnableError(f"signoff printed no single ton_us of enable at {corner}:\n{printed}")
    try:
        return float(found[0])
    except ValueError:
        raise EnableError(f"signoff printed ton_us={found[0]} at {corner}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clenza.lna.enable",
                                     description="the enable bench's ton against the output's peaks per period")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--extracted", action="store_true", help="the extraction in place of the schematic")
    parser.add_argument("--out", default="build/enable_second")
    arguments = parser.parse_args(argv)
    try:
        bench, second, end_db = compare(arguments.corner, ROOT / arguments.out, not arguments.extracted)
    except EnableError as error:
        sys.exit(f"enable: {error}")
    verdict = "agree" if agrees(bench, second) else "DISAGREE"
    print(f"{arguments.corner}: bench ton {bench * 1e6:.4f} us, peaks {second * 1e6:.4f} us, "
          f"end {end_db:+.3f} dB; {verdict} (10 % or 50 ns)")
    return 0 if verdict == "agree" else 1


if __name__ == "__main__":
    sys.exit(main())
