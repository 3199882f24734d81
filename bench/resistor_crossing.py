#!/usr/bin/env python3
"""The LNA's figures when its poly and n+ diffusion resistors sit at opposite resistor corners.

The kit varies the poly sheet (sw_rp1) and the n+ sheet (sw_rdn) with independent terms, while a
corner of signoff/lna.toml moves both together. This script gives the model a passives file whose
poly resistors, MIM and junctions come from one resistor corner and whose diffusion resistor comes
from the other, and checks one crossing with ngspice's dc bench against the model.
"""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from clenza import corners as corner_file  # noqa: E402
from clenza import passives, spice  # noqa: E402
from clenza.lna import predict  # noqa: E402

FOLDER = ROOT / "build/crossing"
CORNERS = ROOT / "signoff/corners.limits.toml"
RESULTS = ROOT / "bench/resistor_crossing_results.txt"
SIZINGS = {"today (res_high_po)": ROOT / "design/lna/sizing.toml",
           "rbias_nd case (res_generic_nd 1 x 132.2 um)": ROOT / "tests/cases/lna/rbias_nd/sizing.toml"}

# name: (locked corner whose transistor tables serve, poly corner, n+ corner)
CASES = {
    "ss_hot_res_low, n+ high": ("ss_hot", "low", "high"),
    "ss_hot, n+ low": ("ss_hot", "high", "low"),
    "ff_hot_res_high, n+ low": ("ff_hot", "high", "low"),
    "ff_hot, n+ high": ("ff_hot", "low", "high"),
}
# the crossing that ngspice repeats, with the sizing it runs
CHECKED = ("ff_hot_res_high, n+ low", "rbias_nd case (res_generic_nd 1 x 132.2 um)")
CHECK_TOLERANCE_MV = 10.0
SHEET = re.compile(r"^\.param\s+sw_rdn\s*=.*$", re.M)


class CrossingError(RuntimeError):
    pass


def crossed(poly_document, diffusion_document, corner):
    """A passives document with the poly side of one and the diffusion resistor of the other."""
    for name, document in (("poly", poly_document), ("diffusion", diffusion_document)):
        if not isinstance(document, dict) or "diffusion" not in document or "resistors" not in document:
            raise CrossingError(f"the {name} side is not a passives document")
    found = json.loads(json.dumps(poly_document))
    found["diffusion"] = json.loads(json.dumps(diffusion_document["diffusion"]))
    found["corner"] = dict(corner)
    return found


def crossed_parameters(poly_text, diffusion_text):
    """The poly corner's resistor parameter file with the n+ sheet line of the other corner."""
    poly_lines, diffusion_lines = SHEET.findall(poly_text), SHEET.findall(diffusion_text)
    if len(poly_lines) != 1 or len(diffusion_lines) != 1:
        raise CrossingError(f"expected one sw_rdn line in each parameter file, found {len(poly_lines)} "
                            f"and {len(diffusion_lines)}")
    return poly_text.replace(poly_lines[0], diffusion_lines[0])


def measured(corner, res, cache):
    key = (corner["name"], res)
    if key not in cache:
        shifted = dict(corner, res=res, cap=res, name=f"{corner['name']}_{res}")
        cache[key] = passives.measure(shifted, FOLDER / "passives" / shifted["name"])
    return cache[key]


def tables_for(case, corner, cache):
    """A tables folder for one crossing: links to the corner's transistor tables and the crossed passives."""
    base, poly, diffusion = CASES[case]
    folder = FOLDER / "tables" / re.sub(r"\W+", "_", case) / base
    folder.mkdir(parents=True, exist_ok=True)
    for table in (ROOT / "build/tables" / base).glob("*.npz"):
        link = folder / table.name
        if not link.exists():
            link.symlink_to(table)
    if not any(folder.glob("*.npz")):
        raise CrossingError(f"no transistor tables in build/tables/{base}: run make tables")
    document = crossed(measured(corner, poly, cache), measured(corner, diffusion, cache), corner)
    (folder / passives.FILE_NAME).write_text(json.dumps(document))
    return folder.parent


def dc_check(corner, case):
    """ngspice's dc bench at one crossing; returns its printed least margin in mV."""
    base, poly, diffusion = CASES[case]
    combined = spice.library().parent / "continuous"
    text = crossed_parameters((combined / f"parameters_res_{poly}.spice").read_text(),
                              (combined / f"parameters_res_{diffusion}.spice").read_text())
    run = FOLDER / "dc_check"
    run.mkdir(parents=True, exist_ok=True)
    (run / "parameters_res_crossed.spice").write_text(text)
    header = spice.corner_header(dict(corner, res=poly, cap=poly))
    original = f".include {combined / f'parameters_res_{poly}.spice'}"
    if original not in header:
        raise CrossingError(f"the corner header does not include parameters_res_{poly}.spice")
    header = header.replace(original, f".include {run / 'parameters_res_crossed.spice'}")
    netlist = run / "lna.spice"
    done = subprocess.run([sys.executable, "-m", "clenza", "netlist", str(SIZINGS[CHECKED[1]]), str(netlist)],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise CrossingError(f"clenza netlist failed: {done.stderr}")
    bench = (ROOT / "tests/cases/lna/dc.sp").read_text().split("\n", 1)[1]
    deck = run / "dc.sp"
    deck.write_text(f"* lna dc bench at a resistor crossing\n{header}.include {netlist}\n{bench}")
    code, log = spice.run(deck, 300)
    found = re.findall(r"^sat_margin_mv\s*=\s*(\S+)", log, re.M)
    if code != 0 or len(found) != 1:
        raise CrossingError(f"the dc bench at {case} printed no single margin (exit {code})\n{spice.tail(log)}")
    return float(found[0])


def agrees(model_mv, bench_mv):
    """Whether the model's margin lies within the check's tolerance of ngspice's, in either sense."""
    return abs(model_mv - bench_mv) <= CHECK_TOLERANCE_MV


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    locked = {corner["name"]: corner for corner in corner_file.load(CORNERS)}
    cache, lines = {}, [f"bench/resistor_crossing.py at commit {commit or 'unknown'}", "",
                        "model with the per-slice layout estimate; margin in mV, NF, S11 and gain in dB, Idd in uA", ""]
    lines.append(f"{'crossing':26s} {'design':45s} {'NF':>6s} {'S11':>7s} {'gain':>6s} {'Idd':>6s} {'margin':>7s}")
    estimate = predict.layout_source("estimate")
    for case, (base, _, _) in CASES.items():
        folder = tables_for(case, locked[base], cache)
        for label, sizing in SIZINGS.items():
            found = predict.evaluate(sizing, base, folder, CORNERS, layout=estimate).summary()
            lines.append(f"{case:26s} {label:45s} {found['nf_db']:6.2f} {found['s11_db']:7.2f} {found['gain_db']:6.2f} "
                         f"{found['idd_ua']:6.1f} {found['sat_margin_mv']:7.1f} ({found['least_margin']})")

    case, label = CHECKED
    base = CASES[case][0]
    model = predict.evaluate(SIZINGS[label], base, tables_for(case, locked[base], cache), CORNERS).summary()
    bench = dc_check(locked[base], case)
    gap = model["sat_margin_mv"] - bench
    lines += ["", f"second method at {case}, {label}, schematic: model margin {model['sat_margin_mv']:.1f} mV, "
              f"ngspice dc bench {bench:.1f} mV, difference {gap:+.1f} mV (allowed {CHECK_TOLERANCE_MV:g})"]
    text = "\n".join(lines) + "\n"
    RESULTS.write_text(text)
    print(text, end="")
    return 0 if agrees(model["sat_margin_mv"], bench) else 1


if __name__ == "__main__":
    sys.exit(main())
