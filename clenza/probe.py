"""One-point operating points of an exact instance at every corner, to find the sizes ngspice refuses."""
import math
import re
import shutil
from pathlib import Path

from clenza import corners as corner_file
from clenza import spice

FOLDER = Path("build/probe")
TIMEOUT = 120

# what ngspice prints when it refuses an instance: no model bin for its size, or a binned
# parameter out of range at BSIM4's parameter check
REFUSAL = re.compile(r"could not find a valid modelname|Fatal:|is not positive|is negative"
                     r"|parameter checking", re.IGNORECASE)

DECK = """* clenza probe: {device} L {length:g} W {width:g} nf {fingers} at {corner}
.lib {library} {process}
.temp {temp:g}
vg g 0 {gate:g}
vd d 0 {gate:g}
xm1 d g 0 0 sky130_fd_pr__{device} w={width:g} l={length:g} nf={fingers}
.control
set num_threads=1
op
echo "probe $&@m.xm1.msky130_fd_pr__{device}[id]" >> probe.txt
.endc
.end
"""


class ProbeError(RuntimeError):
    pass


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ProbeError(f"{name} must be a positive number ({value!r})")


def probe(device, length, width, fingers, corners, folder=FOLDER):
    """A row per corner: its name, whether ngspice accepted the instance, and what it said."""
    _positive(length, "L")
    _positive(width, "W")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ProbeError(f"nf must be a whole number of at least 1 ({fingers!r})")
    if device not in spice.kit_devices():
        raise ProbeError(f"{device}: not a transistor of the kit's combined library")

    sign = -1 if device.startswith("pfet") else 1
    instance = f"{device}_L{length:g}_W{width:g}_nf{fingers}"
    rows = []
    for corner in corners:
        run_folder = Path(folder) / instance / corner["name"]
        shutil.rmtree(run_folder, ignore_errors=True)
        run_folder.mkdir(parents=True)
        deck = run_folder / "probe.sp"
        deck.write_text(DECK.format(device=device, length=length, width=width, fingers=fingers,
                                    corner=corner["name"], library=spice.library(),
                                    process=corner["process"], temp=corner["temp"],
                                    gate=sign * corner["vdd"] / 2))
        where = f"{instance} at {corner['name']}"
        try:
            code, log = spice.run(deck, TIMEOUT)
        except spice.SpiceError as error:
            raise ProbeError(f"{where}: {error}") from None
        said = [line.strip() for line in log.splitlines() if REFUSAL.search(line)]
        if code != 0:
            if not said:
                raise ProbeError(f"{where}: ngspice stopped with exit code {code} and no refusal "
                                 f"message in {run_folder}\n{spice.tail(log)}")
            rows.append(dict(corner=corner["name"], accepted=False, message="; ".join(dict.fromkeys(said))))
            continue
        current = _current(run_folder / "probe.txt", where)
        rows.append(dict(corner=corner["name"], accepted=True, message=f"id {current:.4g} A"))
    return rows


def _current(path, where):
    if not path.is_file():
        raise ProbeError(f"{where}: ngspice ran but wrote no {path}")
    lines = path.read_text(errors="replace").split("\n")
    lines = [line for line in lines if line.strip()]
    if len(lines) != 1:
        raise ProbeError(f"{where}: expected one line in {path}, found {len(lines)}")
    fields = lines[0].split()
    try:
        if len(fields) != 2 or fields[0] != "probe":
            raise ValueError
        current = float(fields[1])
    except ValueError:
        raise ProbeError(f"{where}: unparsable line in {path}: {lines[0][:120]!r}") from None
    if not math.isfinite(current):
        raise ProbeError(f"{where}: current is not finite in {path}")
    return current


def report(rows):
    width = max(len(row["corner"]) for row in rows)
    return "\n".join(f"{row['corner']:<{width}}  {'accepted' if row['accepted'] else 'refused '}  {row['message']}"
                     for row in rows)


def accepted_everywhere(rows):
    return bool(rows) and all(row["accepted"] for row in rows)


def run(device, length, width, fingers, corners_path=corner_file.CORNERS_FILE, folder=FOLDER):
    return probe(device, length, width, fingers, corner_file.load(corners_path), folder)
