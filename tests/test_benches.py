"""The dc bench's saturation margin against the block's own devices, read in a second run."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORE = ["XM1P_0", "XM2P_0", "XMTP_0", "XM1N_0", "XM2N_0", "XMTN_0"]


def bench_margin():
    run = subprocess.run(["signoff", "sim", "signoff/lna.toml", "dc", "--corner", "tt", "--schematic"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    found = re.search(r"^dc tt: .*\bsat_margin_mv=(\S+?),", run.stdout, re.M)
    assert found, f"signoff printed no sat_margin_mv:\n{run.stdout[-1500:]}{run.stderr[-500:]}"
    return float(found.group(1))


def device_margins(tmp_path):
    """Vds - Vdsat of one instance of each core device, read on the block itself at tt."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = ["* core devices of the lna at tt", f".lib {library} tt", f".include {ROOT / 'netlist/lna.spice'}",
             ".option num_threads=1", "xdut inp inn outp outn en ibias vdd 0 lna", "vdd vdd 0 1.2",
             "ven en 0 1.2", "vota vdd ibias 0", "rsp ap 0 500", "rsn an 0 500", "ccp ap inp 100p",
             "ccn an inn 100p", ".control", "op"]
    for name in CORE:
        device = f"@m.xdut.{name.lower()}.msky130_fd_pr__nfet_01v8_lvt"
        lines.append(f"print {device}[vds] {device}[vdsat]")
    lines += [".endc", ".end", ""]
    (tmp_path / "core.sp").write_text("\n".join(lines))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    run = subprocess.run(["ngspice", "-b", "core.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    margins = {}
    for name in CORE:
        path = re.escape(f"@m.xdut.{name.lower()}.msky130_fd_pr__nfet_01v8_lvt")
        vds = re.search(rf"^{path}\[vds\] = (\S+)$", run.stdout, re.M)
        vdsat = re.search(rf"^{path}\[vdsat\] = (\S+)$", run.stdout, re.M)
        assert vds and vdsat, f"{name} not printed:\n{run.stdout[-1500:]}"
        margins[name] = 1000 * (float(vds.group(1)) - float(vdsat.group(1)))
    return margins


@pytest.mark.tools
def test_sat_margin_matches_the_devices(tmp_path):
    assert shutil.which("signoff") and shutil.which("ngspice")
    margins = device_margins(tmp_path)
    assert min(margins.values()) == pytest.approx(bench_margin(), abs=1.0), margins
