"""What ngspice makes of the kit's resistors: why none of the LNA is res_xhigh_po, and the noise of res_generic_nd."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from clenza.layout import schematic

DECK = Path(__file__).resolve().parent / "cases/models/res_noise.sp"


def compatibility(folder, hsa=True):
    """The kit's spinit, like signoff, runs ngspice with ngbehavior=hsa; a .spiceinit sets it here."""
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n" if hsa else "\n")


@pytest.mark.tools
def test_res_xhigh_po_body_is_noiseless_and_turns_negative(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), library
    shutil.copy(DECK, tmp_path / DECK.name)
    compatibility(tmp_path)
    (tmp_path / "corner.spice").write_text(f".lib {library} tt\n")
    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}
    for name in ("r_xhigh", "r_high", "ratio_xhigh", "ratio_high", "i30_xhigh_ua"):
        assert name in figures, f"{name} not printed:\n{run.stdout[-2000:]}"

    # equal resistors, so the noise ratios compare like with like
    assert figures["r_xhigh"] == pytest.approx(figures["r_high"], rel=0.01)
    assert figures["ratio_high"] == pytest.approx(1.0, abs=0.02)

    # only the two heads of res_xhigh_po are noisy, about 2.5 % of its value
    assert figures["ratio_xhigh"] < 0.1

    # the voltage factor of its body goes negative, so 30 V drives current backwards
    assert figures["i30_xhigh_ua"] < 0


@pytest.mark.tools
def test_res_generic_nd_noise_is_4ktr_with_its_junctions(tmp_path):
    deck = DECK.with_name("res_generic_nd_noise.sp")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    shutil.copy(deck, tmp_path / deck.name)
    compatibility(tmp_path)
    (tmp_path / "corner.spice").write_text(f".lib {library} tt\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}
    for name in ("r_zero", "r_reverse", "ratio_zero", "ratio_reverse"):
        assert name in figures, f"{name} not printed:\n{run.stdout[-2000:]}"

    # the body adds no noise of its own: the whole resistor is noisy, at zero bias and at 1 V reverse
    assert figures["ratio_zero"] == pytest.approx(1.0, abs=0.01)
    assert figures["ratio_reverse"] == pytest.approx(1.0, abs=0.01)
    assert figures["r_reverse"] == pytest.approx(figures["r_zero"], rel=0.01)


def corners():
    import tomllib
    text = (Path(__file__).resolve().parents[1] / "signoff/corners.limits.toml").read_text()
    return [(corner["name"], corner["process"], corner["temp"]) for corner in tomllib.loads(text)["corner"]]


def netlist_instances():
    _, instances = schematic.parse((Path(__file__).resolve().parents[1] / "netlist/lna.spice").read_text())
    return instances


def transistor_sizes():
    sizes = {(f"sky130_fd_pr__{one.model}", f"{one.value('w'):g}", f"{one.value('l'):g}", int(one.value("nf")))
             for one in netlist_instances() if re.fullmatch(r"[np]fet_01v8(_lvt)?", one.model)}
    assert len(sizes) >= 10, "the netlist's transistors were not read"
    return sorted(sizes)


def operating_points(tmp_path, process, temp, sizes, hsa=True):
    """One op of every size at Vgs = Vds = 0.6 V (0 V and -0.6 V for p); ngspice's output."""
    compatibility(tmp_path, hsa)
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), library
    lines = [f"* instance probe at {process}, {temp} C", f".lib {library} {process}", f".temp {temp}",
             ".option num_threads=1", "vh h 0 0.6", "vl l 0 -0.6"]
    for index, (model, w, l, nf) in enumerate(sizes):
        node = "l" if "pfet" in model else "h"
        lines.append(f"x{index} {node} {node} 0 0 {model} w={w} l={l} nf={nf}")
    lines += [".control", "op", "print v(h)", ".endc", ".end", ""]
    (tmp_path / "probe.sp").write_text("\n".join(lines))
    run = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    return run.stdout + run.stderr


@pytest.mark.tools
@pytest.mark.parametrize("hsa", [True, False], ids=["hsa", "plain"])
@pytest.mark.parametrize("name, process, temp", corners())
def test_every_transistor_size_has_a_model(tmp_path, name, process, temp, hsa):
    # accepted in both modes, so that a deck run without the kit's spinit sees the same circuit
    out = operating_points(tmp_path, process, temp, transistor_sizes(), hsa)
    assert "Fatal" not in out and "rror" not in out, f"{name}: {out[-1500:]}"
    assert re.search(r"^v\(h\) = 6\.0+e-01$", out, re.M), f"{name}: no operating point\n{out[-1500:]}"


@pytest.mark.tools
def test_refused_size_is_reported(tmp_path):
    # 2 um fingers at L = 1 um: without hsa ngspice bins on the total width and Pclm goes negative
    size = [("sky130_fd_pr__nfet_01v8_lvt", "4", "1", "2")]
    plain = operating_points(tmp_path, "tt", 27, size, hsa=False)
    assert "Pclm" in plain and "Fatal" in plain
    assert not re.search(r"^v\(h\) = ", plain, re.M)
    assert re.search(r"^v\(h\) = 6\.0+e-01$", operating_points(tmp_path, "tt", 27, size), re.M)


def resistor_cells():
    cells = sorted({(f"sky130_fd_pr__{one.model}", f"{one.value('l'):g}")
                    for one in netlist_instances() if one.model.startswith("res_")})
    assert len(cells) >= 3, "the netlist's resistors were not read"
    return cells


def noise_ratios(tmp_path, library, cells):
    """Thermal noise of each resistor cell, one end grounded, as a share of 4kTR at 27 C."""
    lines = ["* resistor noise against 4kTR", f".lib {library} tt", ".option num_threads=1",
             "vs s 0 dc 0 ac 1"]
    for index, (cell, length) in enumerate(cells):
        lines += [f"x{index} n{index} 0 0 {cell} l={length}", f"i{index} 0 n{index} dc 1n",
                  f"rf{index} s n{index} 1e12 noisy=0"]
    lines += [".control", "op"]
    for index in range(len(cells)):
        lines += [f"noise v(n{index}) vs lin 1 433.92e6 433.92e6 1",
                  f"let ratio{index} = onoise_spectrum^2 / (4 * 1.380649e-23 * 300.15 * op1.v(n{index}) / 1e-9)",
                  f"print ratio{index}"]
    lines += [".endc", ".end", ""]
    (tmp_path / "noise.sp").write_text("\n".join(lines))
    compatibility(tmp_path)
    run = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    ratios = dict(re.findall(r"^ratio(\d+) = (\S+)$", run.stdout, re.M))
    assert len(ratios) == len(cells), f"not every ratio was printed:\n{run.stdout[-1500:]}{run.stderr[-500:]}"
    return [float(ratios[str(index)]) for index in range(len(cells))]


@pytest.mark.tools
def test_every_resistor_of_the_netlist_is_noisy(tmp_path):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    cells = resistor_cells()
    for (cell, length), ratio in zip(cells, noise_ratios(tmp_path, library, cells)):
        assert ratio == pytest.approx(1.0, abs=0.02), f"{cell} l={length}: {ratio} of 4kTR"


@pytest.mark.tools
def test_ngspice_library_has_noiseless_resistors(tmp_path):
    # the kit's libs.tech/ngspice library drops res_high_po noise as well, so benches use combined
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/sky130.lib.spice"
    cells = resistor_cells()
    assert max(noise_ratios(tmp_path, library, cells)) < 0.5
