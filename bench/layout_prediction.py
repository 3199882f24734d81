"""Layout predictions beside the extracted rf bench: the LNA's own extraction, and the estimate
against the held-out second sizing's extraction."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from clenza.lna import estimate, predict  # noqa: E402

FIGURES = ("s11_db", "gain_db", "rezin_ohm", "nf_db")
# sizing, sign-off configuration, extraction read by the model, and whether to add the estimate
CASES = {
    "main": ("design/lna/sizing.toml", "signoff/lna.toml", None, False),
    "second": ("tests/cases/lna/estimate/sizing.toml", "tests/cases/lna/estimate/second.toml",
               "build/second/extracted/lna.spice", True),
}


def bench(config, corner, schematic):
    view = "schematic" if schematic else "extracted"
    folder = ROOT / "build/bench/layout_prediction" / f"{Path(config).stem}_{corner}_{view}"
    command = ["signoff", "sim", config, "rf", "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    line = next((line for line in done.stdout.splitlines() if line.startswith(f"rf {corner}: ")), None)
    # a missed row exits 1 and still prints the figures
    if done.returncode not in (0, 1) or line is None:
        raise SystemExit(f"layout_prediction: {' '.join(command)} printed no figures\n{done.stdout}{done.stderr}")
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="default tt and ss_hot")
    parser.add_argument("--extraction", default="build/estimate/lna.spice",
                        help="the main layout's extraction (make estimate writes it)")
    args = parser.parse_args(argv)
    corners = args.corner or ["tt", "ss_hot"]

    # the second layout must exist for its bench; make builds it if it is out of date
    made = subprocess.run(["make", "second"], cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0:
        raise SystemExit(f"layout_prediction: make second failed\n{made.stdout}{made.stderr}")
    layout_estimate = estimate.load(ROOT / estimate.FILE)

    print(f"{'sizing':<7} {'corner':<7} {'source':<22} " + " ".join(f"{name:>10}" for name in FIGURES))
    for case, (sizing_path, config, extraction, estimated) in CASES.items():
        extraction = ROOT / (extraction or args.extraction)
        extracted_layout = predict.layout_source("extracted", extraction_path=extraction)
        for corner in corners:
            rows = [
                ("model, schematic", predict.evaluate(ROOT / sizing_path, corner).summary()),
                ("ngspice, schematic", bench(config, corner, True)),
                ("model, extracted", predict.evaluate(ROOT / sizing_path, corner, layout=extracted_layout).summary()),
            ]
            if estimated:
                rows.append(("model, estimate",
                             predict.evaluate(ROOT / sizing_path, corner, layout=layout_estimate).summary()))
            rows.append(("ngspice, extracted", bench(config, corner, False)))
            for source, figures in rows:
                print(f"{case:<7} {corner:<7} {source:<22} " +
                      " ".join(f"{figures[name]:10.3f}" for name in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
