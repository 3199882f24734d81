#!/usr/bin/env python3
# Spread of the LNA's gain, S11 and supply current with the mismatch of one device group at a time.
import csv
import hashlib
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
sys.path.insert(0, str(ROOT))
from clenza.lna.circuit import base_name  # noqa: E402
from clenza.lna.mismatch import GROUPS, GROUP_OF  # noqa: E402

COMMAND = "python3 tests/cases/lna/study/mismatch_groups.py"
CONFIG = "tests/cases/lna/study/mismatch.toml"
REFERENCE = "signoff/lna.toml"
NETLIST = "netlist/lna.spice"
INPUTS = (NETLIST, CONFIG, "tests/cases/lna/study/mismatch_groups.py", "tests/cases/lna/rf.sp",
          "tests/cases/lna/dc.sp", "signoff/lna.limits.toml", "signoff/corners.limits.toml")
STUDY = ROOT / "build" / "mismatch_study"
RESULTS = HERE / "mismatch_groups_results.txt"
CORNER = "tt"
# Sign-off draws 30 samples, but the sample sigma of 30 is itself uncertain by about 13 %, which can
# swap two groups 15 % apart (the loop's first 30 read 0.216 dB, its 300 0.288 dB), so the study
# draws 300 with the same seeds, of which sign-off's 30 are the first.
SAMPLES = 300
SUFFIX = "__nomm"
PREFIX = "sky130_fd_pr__"

# kit files holding the subcircuits the LNA uses, under $PDK_ROOT/sky130A/libs.tech/combined
KIT_FILES = ("continuous/models_fet.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", "rescap/sky130_fd_pr__model__res.model.spice")
WRAPPER = re.compile(r"^sky130_fd_pr__res_high_po_\d+p\d+$")
WRAPPED = "sky130_fd_pr__res_high_po"
SWITCH = re.compile(r"\bMC_MM_SWITCH\b")

GAIN = ("gain_p_db", "gain_n_db")
S11 = ("s11_p_db", "s11_n_db")
IDD = "idd_sample_ua"
ROWS = GAIN + S11 + (IDD,)


class StudyError(RuntimeError):
    pass


def slug(group):
    return re.sub(r"[^a-z0-9]+", "_", group.lower()).strip("_")


# kit subcircuits without mismatch

def combined():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined"
    if not path.is_dir():
        raise StudyError(f"no combined sky130 library at {path}")
    return path


def definitions():
    """Every subcircuit of the kit files as (file, lines), by name."""
    found = {}
    for name in KIT_FILES:
        path = combined() / name
        if not path.is_file():
            raise StudyError(f"no {path}")
        block = None
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if words[:1] and words[0].lower() == ".subckt":
                block = (words[1], [line])
            elif block is not None:
                block[1].append(line)
                if words[:1] and words[0].lower() == ".ends":
                    if block[0] in found:
                        raise StudyError(f"{block[0]} is defined twice, in {found[block[0]][0]} and {path}")
                    found[block[0]] = (path, block[1])
                    block = None
    return found


def renamed(lines, name):
    """The block with its own name on .subckt and .ends given the suffix."""
    out = list(lines)
    for index in (0, -1):
        words = out[index].split()
        if len(words) < 2 or words[1] != name:
            raise StudyError(f"{name}: unexpected line '{out[index]}'")
        out[index] = out[index].replace(name, name + SUFFIX, 1)
    return out


def without_mismatch(name, path, lines):
    """The device's subcircuit with MC_MM_SWITCH replaced by 0 on every line that is not a comment.

    A line with a mismatch coefficient (sw_mm_) but no switch would keep its spread, and a block
    without any switch means that the kit has changed; both stop the study.
    """
    out = []
    switched = 0
    for line in lines:
        if line.lstrip().startswith("*"):
            out.append(line)
            continue
        if "sw_mm_" in line and not SWITCH.search(line):
            raise StudyError(f"{name} in {path}: a mismatch term without MC_MM_SWITCH: {line.strip()}")
        out.append(SWITCH.sub("0", line))
        switched += len(SWITCH.findall(line))
    if not switched:
        raise StudyError(f"{name} in {path}: no mismatch term (MC_MM_SWITCH) to switch off")
    return renamed(out, name)


def wrapper(name, path, lines):
    """A fixed-width res_high_po subcircuit calling the renamed resistor."""
    out = []
    calls = 0
    for line in lines:
        words = line.split()
        if words[:1] and words[0][0].lower() == "x" and WRAPPED in words:
            words[words.index(WRAPPED)] = WRAPPED + SUFFIX
            line = " ".join(words)
            calls += 1
        out.append(line)
    if calls != 1:
        raise StudyError(f"{name} in {path}: expected one call of {WRAPPED}, found {calls}")
    return renamed(out, name)


def devices(netlist):
    """Instance name, base name and kit subcircuit of every instance of the block."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        models = [word for word in words[1:] if word.startswith(PREFIX)]
        if len(models) != 1:
            raise StudyError(f"{NETLIST}: no single kit subcircuit on '{line}'")
        found.append((words[0], base_name(words[0]), models[0]))
    if not found:
        raise StudyError(f"{NETLIST}: no instances")
    return found


def write_models(netlist):
    kit = definitions()
    used = sorted({model for _, _, model in devices(netlist)})
    names = set(used)
    if any(WRAPPER.match(name) for name in used):
        names.add(WRAPPED)
    text = ["* Kit subcircuits of the LNA, renamed with __nomm and with their mismatch switched off"]
    for name in sorted(names):
        if name not in kit:
            raise StudyError(f"{name} is in none of {', '.join(KIT_FILES)}")
        path, lines = kit[name]
        block = wrapper(name, path, lines) if WRAPPER.match(name) else without_mismatch(name, path, lines)
        text += ["", f"* from {path}"] + block
    STUDY.mkdir(parents=True, exist_ok=True)
    (STUDY / "models_nomm.spice").write_text("\n".join(text) + "\n")
    return sorted(names)


# one netlist for each run

def write_netlist(netlist, folder, kept):
    """The block with every instance whose base name is not in kept using the __nomm subcircuit."""
    out = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x" and base_name(words[0]) not in kept:
            model = next(word for word in words[1:] if word.startswith(PREFIX))
            words[words.index(model)] = model + SUFFIX
            line = " ".join(words)
        out.append(line)
    (STUDY / folder).mkdir(parents=True, exist_ok=True)
    (STUDY / folder / "lna.spice").write_text("\n".join(out) + "\n")


def check_groups(netlist):
    bases = {base for _, base, _ in devices(netlist)}
    stray = sorted(bases - set(GROUP_OF))
    if stray:
        raise StudyError(f"{NETLIST}: instances in no group of clenza.lna.mismatch: {', '.join(stray)}")
    missing = sorted(set(GROUP_OF) - bases)
    if missing:
        raise StudyError(f"groups name devices that {NETLIST} lacks: {', '.join(missing)}")


# sign-off runs

def sign_off(config, benches, folder, group=None, constant=()):
    """Run signoff sim and return its values.csv.

    With every instance on the copies, signoff leaves the sampled rows named in constant out of
    values.csv and exits with 1, because all their samples are equal. That verdict is required
    here, and any other failure stops the study.
    """
    out = STUDY / "runs" / folder
    command = ["signoff", "sim", config, *benches, "--corner", CORNER, "--schematic",
               "--samples", str(SAMPLES), "-j", str(len(os.sched_getaffinity(0))), "--out", str(out)]
    if group is not None:
        command += ["-D", f"group={group}"]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    log = STUDY / "logs" / f"{folder}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if constant:
        equal = set(re.findall(rf"^row (\w+), not measured: all {SAMPLES} samples at {CORNER} gave the same",
                               done.stdout, re.M))
        if done.returncode != 1 or equal != set(constant):
            raise StudyError(f"signoff sim for {folder} exited with {done.returncode} and found equal samples "
                             f"for {sorted(equal)}, not exactly {sorted(constant)}, see {log}")
    elif done.returncode != 0:
        raise StudyError(f"signoff sim for {folder} exited with {done.returncode}, see {log}")
    return out / "spec" / "values.csv"


def sampled(path, rows):
    """Each sample's value of the rows from a values.csv of signoff sim, in sample order."""
    if not path.is_file():
        raise StudyError(f"no {path}")
    values = {row: {} for row in rows}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value", "netlist"} <= set(reader.fieldnames or ()):
            raise StudyError(f"{path}: unexpected header {reader.fieldnames}")
        for record in reader:
            if record["row"] not in values:
                continue
            if record["netlist"] != "schematic":
                raise StudyError(f"{path}: {record['row']} on the {record['netlist']} netlist")
            if record["where"] == CORNER:
                continue
            match = re.fullmatch(rf"{CORNER} sample (\d+)", record["where"] or "")
            if not match:
                raise StudyError(f"{path}: {record['row']} at an unexpected place '{record['where']}'")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise StudyError(f"{path}: {record['row']} {record['where']}: '{record['value']}'") from None
            if not math.isfinite(value):
                raise StudyError(f"{path}: {record['row']} {record['where']} is {value}")
            number = int(match.group(1))
            if number in values[record["row"]]:
                raise StudyError(f"{path}: {record['row']} sample {number} twice")
            values[record["row"]][number] = value
    for row, found in values.items():
        if sorted(found) != list(range(1, SAMPLES + 1)):
            raise StudyError(f"{path}: {row} has samples {sorted(found)}, not 1 to {SAMPLES}")
    return {row: [found[number] for number in range(1, SAMPLES + 1)] for row, found in values.items()}


# figures

def spread(values):
    return statistics.fmean(values), statistics.stdev(values)


def figures(values):
    gain_p, gain_n = values["gain_p_db"], values["gain_n_db"]
    s11_p, s11_n = values["s11_p_db"], values["s11_n_db"]
    idd_mean, idd_sigma = spread(values[IDD])
    out = {"idd_ua": (idd_mean, idd_sigma), "idd_pct": 100 * idd_sigma / idd_mean}
    for name, (p, n) in (("gain", (gain_p, gain_n)), ("s11", (s11_p, s11_n))):
        out[f"{name}_common"] = spread([(a + b) / 2 for a, b in zip(p, n)])
        out[f"{name}_difference"] = spread([(a - b) / 2 for a, b in zip(p, n)])
    for row in GAIN + S11:
        out[row] = spread(values[row])
    return out


def committed_state():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip()]
    return commit, changed


def report(commit, changed, models, results, reference_gap, digest):
    state = f"at {commit}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
    lines = [
        f"# Written by {COMMAND} {state}; do not edit.",
        f"# {NETLIST} sha256 {digest}",
        f"# It ran `signoff sim {CONFIG} rf dc --corner {CORNER} --schematic --samples {SAMPLES} "
        f"-D group=NAME` once for each run below, on a copy of {NETLIST} in which the instances",
        "# outside the run's group use the kit's subcircuits renamed with __nomm and with MC_MM_SWITCH "
        "set to 0, copied from the kit at run time:",
        f"# {', '.join(models)}.",
        "# Groups are those of clenza.lna.mismatch, and 'every device' is the netlist unchanged. With every "
        "instance on the copies,",
        f"# signoff found all {SAMPLES} samples of {', '.join(GAIN + S11)} equal and the supply current "
        "was the same in every sample.",
        f"# Check: the per-sample S11 and gain rows of 'every device' equal those of `signoff sim {REFERENCE} "
        f"rf --corner {CORNER} --schematic --samples {SAMPLES}` (largest difference {reference_gap:.3g} dB).",
        f"# sigma is the sample standard deviation (ddof=1) over the {SAMPLES} samples. common = (p + n)/2, "
        "difference = (p - n)/2 of the per-half gain or S11 in dB, each the band's worst.",
        "",
        "sigma",
        f"{'run':<32} {'idd_%':>6} {'gain_cm':>8} {'gain_diff':>9} {'s11_cm':>7} {'s11_diff':>8} "
        f"{'gain_p':>7} {'gain_n':>7} {'s11_p':>6} {'s11_n':>6}",
    ]
    for name, out in results:
        lines.append(
            f"{name:<32} {out['idd_pct']:>6.2f} {out['gain_common'][1]:>8.3f} {out['gain_difference'][1]:>9.3f} "
            f"{out['s11_common'][1]:>7.3f} {out['s11_difference'][1]:>8.3f} {out['gain_p_db'][1]:>7.3f} "
            f"{out['gain_n_db'][1]:>7.3f} {out['s11_p_db'][1]:>6.3f} {out['s11_n_db'][1]:>6.3f}")
    groups = [out for name, out in results if name in GROUPS]
    lines.append(
        f"{'groups, root sum of squares':<32} {math.sqrt(sum(out['idd_pct'] ** 2 for out in groups)):>6.2f} "
        + " ".join(f"{math.sqrt(sum(out[key][1] ** 2 for out in groups)):>{width}.3f}" for key, width in (
            ("gain_common", 8), ("gain_difference", 9), ("s11_common", 7), ("s11_difference", 8),
            ("gain_p_db", 7), ("gain_n_db", 7), ("s11_p_db", 6), ("s11_n_db", 6))))
    lines += [
        "",
        "mean",
        f"{'run':<32} {'idd_ua':>7} {'gain_cm':>8} {'gain_diff':>9} {'s11_cm':>7} {'s11_diff':>8} "
        f"{'gain_p':>7} {'gain_n':>7} {'s11_p':>7} {'s11_n':>7}",
    ]
    for name, out in results:
        lines.append(
            f"{name:<32} {out['idd_ua'][0]:>7.2f} {out['gain_common'][0]:>8.3f} {out['gain_difference'][0]:>9.3f} "
            f"{out['s11_common'][0]:>7.3f} {out['s11_difference'][0]:>8.3f} {out['gain_p_db'][0]:>7.3f} "
            f"{out['gain_n_db'][0]:>7.3f} {out['s11_p_db'][0]:>7.3f} {out['s11_n_db'][0]:>7.3f}")
    return "\n".join(lines) + "\n"


def main():
    netlist = (ROOT / NETLIST).read_text()
    check_groups(netlist)
    models = write_models(netlist)
    commit, changed = committed_state()

    runs = [("every device", "all", set(GROUP_OF))]
    runs += [(group, slug(group), set(names)) for group, names in GROUPS.items()]
    runs += [("no device", "none", set())]

    results = []
    for name, folder, kept in runs[:-1]:
        write_netlist(netlist, folder, kept)
        values = sampled(sign_off(CONFIG, ("rf", "dc"), folder, folder), ROWS)
        if folder == "all":
            reference = sampled(sign_off(REFERENCE, ("rf",), "reference"), GAIN + S11)
            reference_gap = max(abs(a - b) for row in reference for a, b in zip(reference[row], values[row]))
            if reference_gap > 0:
                raise StudyError(f"the study's plain netlist differs from {REFERENCE} by up to {reference_gap:g} dB")
        results.append((name, figures(values)))
        print(f"{name}: done", flush=True)

    # no device: signoff must find every rf sample equal, and the supply current must not move
    name, folder, kept = runs[-1]
    write_netlist(netlist, folder, kept)
    idd = sampled(sign_off(CONFIG, ("rf", "dc"), folder, folder, constant=GAIN + S11), (IDD,))[IDD]
    if max(idd) != min(idd):
        raise StudyError(f"{IDD} spans {min(idd)} to {max(idd)} uA with every instance on the __nomm copies")
    print(f"{name}: done", flush=True)

    digest = hashlib.sha256(netlist.encode()).hexdigest()
    text = report(commit, changed, models, results, reference_gap, digest)
    RESULTS.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"{COMMAND}: {error}")
