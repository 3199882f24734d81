#!/usr/bin/env python3
"""Hand variants of the res_high_po candidate on the model at the locked corners and three crossings."""
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from clenza import corners as corner_file  # noqa: E402
from clenza.lna import predict  # noqa: E402



def _bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / f"bench/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossing = _bench("resistor_crossing")
choice = _bench("resistor_choice")

SIZING = ROOT / "design/lna/sizing.toml"
FOLDER = ROOT / "build/variants"
RESULTS = ROOT / "bench/candidate_variants_results.txt"
CORNERS = ROOT / "signoff/corners.limits.toml"

# the choice's res_high_po front point at 225 uA (trial 3455), as changes to today's sizing
CANDIDATE = {("device.m1", "count"): 8, ("device.m2", "count"): 8, ("device.mt", "count"): 7,
             ("resistor.rl", "l"): 10.69, ("resistor.rbias", "l"): 32.77, ("resistor.rb", "l"): 49.13,
             ("resistor.rd", "l"): 5.16, ("capacitor.cc", "w"): 29.5, ("capacitor.cc", "l"): 29.5}
VARIANTS = {
    "candidate": {},
    "rd 4.59": {("resistor.rd", "l"): 4.59},
    "rd 4.5": {("resistor.rd", "l"): 4.5},
    "rd 4.2": {("resistor.rd", "l"): 4.2},
    "rd 4.5, rl 10.5": {("resistor.rd", "l"): 4.5, ("resistor.rl", "l"): 10.5},
    "rd 4.5, mt 6": {("resistor.rd", "l"): 4.5, ("device.mt", "count"): 6},
    "rd 4.8, mt 8": {("resistor.rd", "l"): 4.8, ("device.mt", "count"): 8},
    "mt 6": {("device.mt", "count"): 6},
    "mt 5": {("device.mt", "count"): 5},
    "rd 5.6": {("resistor.rd", "l"): 5.6},
    "rd 6.06": {("resistor.rd", "l"): 6.06},
    "mt 5, rd 5.6": {("device.mt", "count"): 5, ("resistor.rd", "l"): 5.6},
    "mt 4, rd 4.59": {("device.mt", "count"): 4, ("resistor.rd", "l"): 4.59},
}
# corners of signoff/lna.toml that the locked corners' transistor tables serve, with their resistor corner
CROSSINGS = {"ss_hot_res_low": ("ss_hot", "low"), "ff_hot_res_high": ("ff_hot", "high"),
             "ff_cold_res_high": ("ff_cold", "high")}
# the candidate's margins on the schematic from bench/resistor_choice_results.txt (nine-corner benches)
BENCH_MARGINS = {"ss_hot_res_low": 42.0, "ff_hot_res_high": 52.4}


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    locked = {corner["name"]: corner for corner in corner_file.load(CORNERS)}
    crossing.CASES.update({name: (base, res, res) for name, (base, res) in CROSSINGS.items()})
    cache, folders = {}, {name: (ROOT / "build/tables", name) for name in locked}
    for name, (base, _) in CROSSINGS.items():
        folders[name] = (crossing.tables_for(name, locked[base], cache), base)
    estimate = predict.layout_source("estimate")
    FOLDER.mkdir(parents=True, exist_ok=True)
    lines = [f"bench/candidate_variants.py at commit {commit or 'unknown'}", "",
             "model with the per-slice layout estimate; worst NF and S11, least gain, worst Idd, iota at tt, "
             "least margin (mV) and the margin at each corner", ""]
    checked = None
    for label, changes in VARIANTS.items():
        path = FOLDER / (re.sub(r"\W+", "_", label) + ".toml")
        path.write_text(choice.sized_text(SIZING.read_text(), {**CANDIDATE, **changes}))
        rows = {name: predict.evaluate(path, base, folder, CORNERS, layout=estimate).summary()
                for name, (folder, base) in folders.items()}
        least = min(rows, key=lambda name: rows[name]["sat_margin_mv"])
        lines.append(f"{label:16s} NF {max(r['nf_db'] for r in rows.values()):.2f}  "
                     f"S11 {max(r['s11_db'] for r in rows.values()):.2f}  gain {min(r['gain_db'] for r in rows.values()):.2f}  "
                     f"Idd {max(r['idd_ua'] for r in rows.values()):.1f}  iota {rows['tt']['iota_ua']:.3f}  "
                     f"margin {rows[least]['sat_margin_mv']:.1f} ({rows[least]['least_margin']} at {least})")
        lines.append("    " + "  ".join(f"{name} {row['sat_margin_mv']:.1f}" for name, row in rows.items()))
        if label == "candidate":
            checked = {name: predict.evaluate(path, folders[name][1], folders[name][0], CORNERS).summary()["sat_margin_mv"]
                       for name in BENCH_MARGINS}
    lines += ["", "candidate on the schematic, model against the nine-corner benches: " + ", ".join(
        f"{name} {checked[name]:.1f} against {bench:.1f} mV" for name, bench in BENCH_MARGINS.items())]
    text = "\n".join(lines) + "\n"
    RESULTS.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
