"""Batch ngspice runs through spicelib, with the kit's compatibility mode."""
import os
import shutil
import subprocess
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


class SpiceError(RuntimeError):
    pass


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise SpiceError(f"no combined sky130 library at {path}")
    return path


def corner_header(corner):
    """Model sections of one corner as signoff loads them: process, resistor and capacitor corner."""
    combined = library().parent
    process = corner["process"]
    res = corner.get("res") or "nom"
    cap = corner.get("cap") or "nom"
    rescap = f"res_{corner.get('res') or 'typical'}__cap_{corner.get('cap') or 'typical'}"
    lines = [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
        ("mismatch_factor", 1))]
    included = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
                f"continuous/parameters_cap_{cap}.spice"]
    included += [f"continuous/models_{part}.spice" for part in
                 ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    included += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for name in included:
        path = combined / name
        if not path.is_file():
            raise SpiceError(f"corner {corner['name']}: no {path}")
        lines.append(f".include {path}")
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n"


def kit_devices():
    """Names of the transistor subcircuits in the kit's combined models, without the prefix."""
    path = library().parent / "continuous/models_fet.spice"
    if not path.is_file():
        raise SpiceError(f"no transistor models at {path}")
    names = set()
    with path.open(errors="replace") as models:
        for line in models:
            if line[:7].lower() == ".subckt":
                name = line.split()[1]
                if name.startswith("sky130_fd_pr__"):
                    names.add(name[len("sky130_fd_pr__"):])
    return names


def simulator():
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on PATH")
    # spicelib's default ngbehavior is kiltpsa; the kit's spinit and signoff use hsa, which bins
    # multi-finger devices on the finger width
    return type("KitNgspice", (NGspiceSimulator,),
                {"spice_exe": [executable], "process_name": "ngspice", "_compatibility_mode": "hsa"})


def run(deck, timeout):
    """Run one deck in its own folder; returns the exit code and ngspice's log and console text.

    A time-out raises, since nothing of the run can be trusted.
    """
    deck = Path(deck).resolve()
    runner = simulator()
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        code = runner.run(deck, timeout=timeout, cwd=deck.parent, exe_log=True)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: ngspice did not finish in {timeout} s") from None
    text = ""
    for suffix in (".log", ".exe.log"):
        path = deck.with_suffix(suffix)
        if path.is_file():
            text += path.read_text(errors="replace")
    return code, text


def tail(text, lines=12):
    return "\n".join([line for line in text.splitlines() if line.strip()][-lines:])
