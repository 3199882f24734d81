"""The model's figures beside the rf and dc benches on the schematic, as `signoff sim` prints them."""
import dataclasses
import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/lna.toml"
BENCHES = ("rf", "dc")


class ConfirmError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Tolerance:
    """How far the model may lie from ngspice on one figure.

    row is the prediction row's tolerance; guard is half the sizer's guard band on that figure, or
    None where the sizer holds no guard on it. A relative tolerance is a fraction of ngspice's value.
    """
    row: float
    guard: float | None
    relative: bool = False

    def allowed(self, simulated, kind):
        value = self.row if kind == "row" else self.guard
        return value * abs(simulated) if self.relative else value


# The rf bench prints the first ten figures and the dc bench the rest. The sizer's guards are NF
# 0.25 dB, S11 3 dB, gain 1 dB, Idd 10 %, the ibias_ota current 5 % and the saturation margin
# 20 mV; a figure with no prediction row of its own is held to the whole guard.
FIGURES = {
    "nf_db": Tolerance(0.5, 0.12),
    "s11_db": Tolerance(3.0, 1.5),
    "s11_p_db": Tolerance(3.0, 1.5),
    "s11_n_db": Tolerance(3.0, 1.5),
    "gain_db": Tolerance(1.0, 0.5),
    "gain_p_db": Tolerance(1.0, 0.5),
    "gain_n_db": Tolerance(1.0, 0.5),
    "rezin_ohm": Tolerance(0.10, None, True),
    "rezin_p_ohm": Tolerance(0.10, None, True),
    "rezin_n_ohm": Tolerance(0.10, None, True),
    "idd_ua": Tolerance(0.10, 0.05, True),
    "iota_ua": Tolerance(0.05, 0.025, True),
    "sat_margin_mv": Tolerance(20.0, 10.0),
}
# Below this, S11 is a deep null whose depth no guard relies on; the guard case then holds the
# model below the same level less half the guard.
DEEP_S11_DB = -20.0
S11_FIGURES = ("s11_db", "s11_p_db", "s11_n_db")

FIGURE = re.compile(r"(\w+)=([^,\s]*)")


def parse(printed, bench, corner):
    """Figures of one bench and corner from signoff's output; a missing line or number fails."""
    lines = [line for line in printed.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise ConfirmError(f"signoff printed {len(lines)} lines of {bench} at {corner}, not one")
    found = {}
    for name, text in FIGURE.findall(lines[0].split(": ", 1)[1]):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ConfirmError(f"{bench} at {corner}: {name} is not a number: {lines[0]}")
        found[name] = value
    if not found:
        raise ConfirmError(f"{bench} at {corner}: no figures in: {lines[0]}")
    return found


def simulate(corners, folder, config=CONFIG, root=ROOT):
    """The rf and dc benches on the schematic at each corner, one run each: {corner: figures}."""
    command = ["signoff", "sim", config, *BENCHES, "--corner", ",".join(corners), "--schematic",
               "--samples", "0", "-j", "2", "--out", str(folder)]
    if shutil.which("signoff") is None:
        raise ConfirmError("signoff is not on PATH")
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=1200)
    # a missed row exits 1 and still prints its figures
    if done.returncode not in (0, 1):
        raise ConfirmError(f"{' '.join(command)} exited {done.returncode}\n{done.stdout}{done.stderr}")
    printed = done.stdout
    try:
        return {corner: {name: value for bench in BENCHES for name, value in parse(printed, bench, corner).items()}
                for corner in corners}
    except ConfirmError as error:
        raise ConfirmError(f"{error}\n{printed}{done.stderr}") from None


def difference(figure, predicted, simulated):
    """Model less ngspice, as a fraction of ngspice's value for a relative figure."""
    gap = predicted[figure] - simulated[figure]
    return gap / abs(simulated[figure]) if FIGURES[figure].relative else gap


def holds(figure, predicted, simulated, kind):
    """Whether the model holds one figure at the row's tolerance (kind "row") or half the guard ("guard")."""
    tolerance = FIGURES[figure]
    if kind == "guard" and tolerance.guard is None:
        raise ConfirmError(f"{figure}: the sizer holds no guard on it")
    model, bench = predicted[figure], simulated[figure]
    if kind == "guard" and figure in S11_FIGURES and bench <= DEEP_S11_DB:
        return model <= DEEP_S11_DB + tolerance.guard
    return abs(model - bench) <= tolerance.allowed(bench, kind)


def role(device):
    """An element's role without its side: M1P and M1N are both M1."""
    return device[:-1] if device[-1:] in ("P", "N") else device


def table(pairs):
    """Model, ngspice and their difference for each figure at each corner, as text."""
    lines = [f"{'figure':<14} {'corner':<8} {'model':>10} {'ngspice':>10} {'difference':>11}"]
    for corner, (predicted, simulated) in pairs.items():
        for figure, tolerance in FIGURES.items():
            gap = difference(figure, predicted, simulated)
            shown = f"{100 * gap:10.2f}%" if tolerance.relative else f"{gap:11.3f}"
            lines.append(f"{figure:<14} {corner:<8} {predicted[figure]:10.3f} {simulated[figure]:10.3f} {shown}")
    return "\n".join(lines)


def least_device(simulated, devices):
    """The device that sets the dc bench's least margin, from its row of each device (sat_m1p_mv, ...)."""
    names = {device: f"sat_{device.lower()}_mv" for device in devices}
    absent = [name for name in names.values() if name not in simulated]
    if absent or "sat_margin_mv" not in simulated:
        raise ConfirmError(f"the dc bench printed no {', '.join(absent or ['sat_margin_mv'])}")
    least = min(devices, key=lambda device: simulated[names[device]])
    if abs(simulated[names[least]] - simulated["sat_margin_mv"]) > 1e-3:
        raise ConfirmError(f"the dc bench's least margin {simulated['sat_margin_mv']} mV is no device's "
                           f"(least {least} at {simulated[names[least]]} mV)")
    return least


def main(argv=None):
    import argparse
    import tempfile

    from clenza.lna import predict

    parser = argparse.ArgumentParser(prog="python -m clenza.lna.confirm", description=__doc__)
    parser.add_argument("sizing", nargs="?", default="design/lna/sizing.toml")
    parser.add_argument("--corner", action="append", help="default tt, ss_hot, ff_cold and ff_hot")
    args = parser.parse_args(argv)
    corners = args.corner or ["tt", "ss_hot", "ff_cold", "ff_hot"]
    with tempfile.TemporaryDirectory(prefix="confirm") as folder:
        simulated = simulate(corners, folder)
    pairs = {corner: (predict.evaluate(Path(args.sizing), corner).summary(), simulated[corner]) for corner in corners}
    print(table(pairs))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
