"""make on a machine that lacks a tool stops with one line naming it."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAKE = shutil.which("make")


def make_with(tmp_path, tools, pdk_root):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in tools:
        (bin_dir / tool).symlink_to(shutil.which(tool))
    env = {"PATH": str(bin_dir), "HOME": str(tmp_path)}
    if pdk_root is not None:
        env["PDK_ROOT"] = pdk_root
    return subprocess.run([MAKE, "-n"], cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("tools, pdk_root, says", [
    (("ngspice", "magic", "signoff"), None, "PDK_ROOT is not set"),
    (("ngspice", "magic", "signoff"), "/nonexistent/nokit", "no sky130A under PDK_ROOT"),
    (("magic", "signoff"), os.environ.get("PDK_ROOT"), "ngspice is not on PATH"),
    (("ngspice", "signoff"), os.environ.get("PDK_ROOT"), "magic is not on PATH"),
    (("ngspice", "magic"), os.environ.get("PDK_ROOT"), "signoff is not on PATH"),
])
def test_missing_tool_stops_make_with_one_line(tmp_path, tools, pdk_root, says):
    result = make_with(tmp_path, tools, pdk_root)
    lines = (result.stdout + result.stderr).strip().splitlines()
    assert result.returncode != 0
    assert len(lines) == 1 and says in lines[0], lines


def test_complete_machine_passes_the_tool_check(tmp_path):
    result = make_with(tmp_path, ("ngspice", "magic", "signoff"), os.environ.get("PDK_ROOT"))
    assert result.returncode == 0, result.stderr
