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
