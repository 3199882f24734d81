#!/usr/bin/env python3
# Worked ngspice points for the choice of the LNA input device, nfet or pfet lvt pair.
import copy
import math
import os
import random
import re
import subprocess
import sys
import tomllib
from pathlib import Path

os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
sys.path.insert(0, str(ROOT))
from clenza import sizing  # noqa: E402

RUNS = ROOT / "build" / "lna_study"
COMMAND = "python3 tests/cases/lna/study/run_study.py"
KINDS = ("nfet", "pfet")
CORNERS = ("tt", "ss_hot", "ff_hot")
TONE = 433.92e6
STOP = 3e-6
# The pfet with a 0.35 um cascode and a longer load, and once more with its ff_hot tail current near tt
SHORT_CASCODE = {"m2.l": 0.35, "m2.count": 4, "rl.l": 9}
VARIANTS = (("ss_hot", SHORT_CASCODE), ("ff_hot", SHORT_CASCODE), ("ff_hot", dict(SHORT_CASCODE, **{"mtr.w": 7.5})))
USAGE = f"usage: {COMMAND} [point KIND CORNER ROLE.FIELD=VALUE ... | search KIND TRIALS]"

# ngspice start-up lines as signoff writes them; ngbehavior=hsa makes the kit bin on finger width
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
FAILURE = re.compile(r"fatal|error|singular|timestep too small|not positive|no convergence", re.I)


def limits():
    corners = {c["name"]: c for c in tomllib.loads((ROOT / "signoff/corners.limits.toml").read_text())["corner"]}
    rows = {s["name"]: s for s in tomllib.loads((ROOT / "signoff/lna.limits.toml").read_text())["spec"]}
    return corners, rows


def committed(path):
    """A project file as committed at HEAD, so that work in progress in the tree stays out of the study."""
    return subprocess.run(["git", "show", f"HEAD:{path}"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout


def load_size(kind):
    if kind == "pfet":
        return sizing.load(HERE / "pfet.toml")
    path = RUNS / "inputs" / "sizing.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(committed("design/lna/sizing.toml"))
    return sizing.load(path)


def corner_header(corner, vdd, temp):
    text = (HERE / "corners" / f"{corner}.spice").read_text()
    # The corner files carry their own supply and temperature; they must agree with the locked file.
    if f".param vdd={vdd:.2f}" not in text or f".temp {temp}" not in text:
        raise SystemExit(f"corners/{corner}.spice disagrees with signoff/corners.limits.toml (vdd {vdd}, temp {temp})")
    return kit_paths(corner, text) + ".option seed=1\n"


def kit_paths(corner, text):
    """The corner file with $PDK_ROOT replaced by the environment's, every included file present."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit(f"{COMMAND}: PDK_ROOT is not set")
    included = re.findall(r"^\.include (\S+)$", text, re.M)
    outside = [name for name in included if not name.startswith("$PDK_ROOT/")]
    if not included or outside:
        raise SystemExit(f"corners/{corner}.spice must include the kit as $PDK_ROOT/...: {outside or 'no .include'}")
    text = text.replace("$PDK_ROOT/", root.rstrip("/") + "/")
    for name in included:
        path = Path(name.replace("$PDK_ROOT", root.rstrip("/")))
        if not path.is_file():
            raise SystemExit(f"corners/{corner}.spice: no {path} (PDK_ROOT {root})")
    return text


# Study netlist

def fet(name, role, d, g, s, b, size):
    dev = size["devices"][role]
    names = [name] if dev["count"] == 1 else [f"{name}_{k}" for k in range(dev["count"])]
    text = f"sky130_fd_pr__{dev['model']} w={dev['w'] * dev['nf']:g} l={dev['l']:g} nf={dev['nf']}"
    if size.get("areas"):
        # Junctions of Magic's generator: nf + 1 strips of 0.29 um, alternating between the terminals.
        # The drain takes the outer strips, except on the input device and the tail.
        outer, inner = dev["nf"] // 2 + 1, (dev["nf"] + 1) // 2
        drain, source = (inner, outer) if role in ("m1", "mt") else (outer, inner)
        w = dev["w"]
        text += (f" ad={drain * 0.29 * w:.4g} as={source * 0.29 * w:.4g}"
                 f" pd={drain * 2 * (w + 0.29):.4g} ps={source * 2 * (w + 0.29):.4g}")
    return [f"X{n} {d} {g} {s} {b} {text}" for n in names]


def res(name, role, a, b, size):
    r = size["resistors"][role]
    return [f"X{name} {a} {b} vss sky130_fd_pr__res_{r['kind']}_{r['tag']} l={r['l']:g}"]


def cap(name, role, top, bottom, size):
    c = size["capacitors"][role]
    return [f"X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={c['w']:g} l={c['l']:g}"]


def study_block(kind, size, itr, ivb, held=None):
    """The block with its constant-gm generator replaced by ideal reference currents itr and ivb, or
    with the tail gate and the gate bias held by voltage sources, held = (v_ntr, v_vb)."""
    lines = [".subckt lna inp inn outp outn en ibias_ota vdd vss", "", "* enable inverter and header"]
    lines += fet("MIP", "mip", "enb", "en", "vdd", "vdd", size) + fet("MIN", "min", "enb", "en", "vss", "vss", size)
    lines += fet("MH", "mh", "vcore", "enb", "vdd", "vdd", size)
    if held:
        lines += ["", "* tail gate and gate bias from voltage sources", f"VTR ntr vss {held[0]}", f"VVB vb vss {held[1]}"]
    elif kind == "nfet":
        lines += ["", "* tail reference and gate bias from ideal currents"]
        lines += [f"ITR vcore ntr {itr}"] + fet("MTR", "mtr", "ntr", "ntr", "rtr", "vss", size)
        lines += res("RTR", "rtr", "rtr", "vss", size) + cap("CDT", "cdec", "ntr", "vss", size)
        lines += [f"IVB vcore vb {ivb}"] + fet("MVB", "mvb", "vb", "vb", "vbs", "vss", size)
        lines += res("RVB", "rvb", "vbs", "vss", size)
    else:
        lines += ["", "* tail reference and gate bias from ideal currents"]
        lines += [f"ITR ntr vss {itr}"] + fet("MTR", "mtr", "ntr", "ntr", "rtr", "vcore", size)
        lines += res("RTR", "rtr", "vcore", "rtr", size) + cap("CDT", "cdec", "vcore", "ntr", size)
        lines += [f"IVB vb vss {ivb}"] + fet("MVB", "mvb", "vb", "vb", "vbs", "vcore", size)
        lines += res("RVB", "rvb", "vcore", "vbs", size)
    for side, here, there in (("P", "inp", "inn"), ("N", "inn", "inp")):
        s = side.lower()
        lines += ["", f"* {here} half"]
        if kind == "nfet":
            lines += fet(f"M1{side}", "m1", f"d1{s}", f"g{s}", here, "vss", size)
            lines += fet(f"M2{side}", "m2", f"out{s}", "vcore", f"d1{s}", "vss", size)
            lines += fet(f"MT{side}", "mt", here, "ntr", f"t{s}", "vss", size)
            lines += res(f"RD{side}", "rd", f"t{s}", "vss", size) + res(f"RL{side}", "rl", "vcore", f"out{s}", size)
        else:
            lines += fet(f"M1{side}", "m1", f"d1{s}", f"g{s}", here, "vcore", size)
            lines += fet(f"M2{side}", "m2", f"out{s}", "vss", f"d1{s}", "vcore", size)
            lines += fet(f"MT{side}", "mt", here, "ntr", f"t{s}", "vcore", size)
            lines += res(f"RD{side}", "rd", "vcore", f"t{s}", size) + res(f"RL{side}", "rl", f"out{s}", "vss", size)
        lines += res(f"RB{side}", "rb", f"g{s}", "vb", size) + cap(f"CC{side}", "cc", f"g{s}", there, size)
    return "\n".join(lines + ["", ".ends lna", ""])


def instance(size, role, name):
    return name if size["devices"][role]["count"] == 1 else f"{name}_0"


CORE = (("m1", "M1"), ("m2", "M2"), ("mt", "MT"))


def op_prints(size):
    """Supply current, the core devices' vds and vdsat, and the currents and nodes of the bias."""
    lines = ["print i(vdd)"]
    for role, name in CORE:
        model = "sky130_fd_pr__" + size["devices"][role]["model"]
        for side in "PN":
            device = f"@m.xdut.x{instance(size, role, name + side).lower()}.m{model}"
            lines.append(f"print {device}[vds] {device}[vdsat] {device}[id]")
    lines.append("print v(inp) v(inn) v(outp) v(xdut.d1p) v(xdut.vcore) v(xdut.vb) v(xdut.ntr)")
    return lines


# Runs

def run(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=1800)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    # A refused model instance can leave ngspice running on, so the log is read as well as the exit code.
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode or bad:
        raise RuntimeError(f"{folder}/ngspice.log: {bad[:3] or 'exit ' + str(done.returncode)}")
    values = {}
    for name, value in re.findall(r"^(\S+) = ([-+0-9.eE]+)$", log, re.M):
        values[name] = float(value)
    return values


def rf_bench():
    text = committed("tests/cases/lna/rf.sp").splitlines()
    return text[1:]


def rf_deck(title, header, block, prints):
    bench = rf_bench()
    at = bench.index("op") + 1
    return "\n".join([title, header, block] + bench[:at] + prints + bench[at:]) + "\n"


def bias_of_project(corner, header):
    """The project's netlist in the rf bench: its figures and the currents of its bias generator."""
    netlist = committed("netlist/lna.spice")
    size = load_size("nfet")
    prints = op_prints(size)
    for role, name in (("mpt", "MPT"), ("mpv", "MPV"), ("m2", "M2P"), ("m2", "M2N")):
        model = "sky130_fd_pr__" + size["devices"][role]["model"]
        count = size["devices"][role]["count"]
        for k in range(count):
            label = name if count == 1 else f"{name}_{k}"
            prints.append(f"print @m.xdut.x{label.lower()}.m{model}[id]")
    values = run(RUNS / "project" / corner, rf_deck(f"* project netlist in the rf bench, {corner}", header, netlist, prints))

    def total(name, role):
        model = "sky130_fd_pr__" + size["devices"][role]["model"]
        return sum(abs(v) for k, v in values.items() if k.startswith(f"@m.xdut.x{name}") and model in k and k.endswith("[id]"))
    # everything but the tails and the two references: generator branches, start-up, OTA sink
    rest = -values["i(vdd)"] - total("mpt", "mpt") - total("mpv", "mpv") - total("m2p", "m2") - total("m2n", "m2")
    return {"unit_tr": total("mpt", "mpt") / size["devices"]["mpt"]["count"],
            "unit_vb": total("mpv", "mpv") / size["devices"]["mpv"]["count"],
            "rest": rest, "values": values}


def margins(values, size):
    found = {}
    for role, name in CORE:
        model = "sky130_fd_pr__" + size["devices"][role]["model"]
        for side in "PN":
            device = f"@m.xdut.x{instance(size, role, name + side).lower()}.m{model}"
            found[name + side] = abs(values[f"{device}[vds]"]) - abs(values[f"{device}[vdsat]"])
    least = min(found, key=found.get)
    return least, found[least]


def currents(size, project):
    return (size["devices"]["mpt"]["count"] * project["unit_tr"], size["devices"]["mpv"]["count"] * project["unit_vb"])


def figures(values, size, rest):
    least, margin = margins(values, size)
    mt = size["devices"]["mt"]
    model = "sky130_fd_pr__" + mt["model"]
    tail = abs(values[f"@m.xdut.x{instance(size, 'mt', 'MTP').lower()}.m{model}[id]"]) * mt["count"]
    return {"nf_db": values["nf_db"], "s11_db": values["s11_db"], "gain_db": values["gain_db"],
            "rezin_ohm": values["rezin_ohm"], "idd_ua": (rest - values["i(vdd)"]) * 1e6,
            "margin_mv": margin * 1e3, "binding": least, "tail_ua": tail * 1e6,
            "v_in": values["v(inp)"], "v_out": values["v(outp)"], "v_d1": values["v(xdut.d1p)"],
            "v_core": values["v(xdut.vcore)"], "v_b": values["v(xdut.vb)"], "v_tr": values["v(xdut.ntr)"]}


def point(kind, size, corner, header, project, tag="point"):
    itr, ivb = currents(size, project)
    block = study_block(kind, size, f"{itr:.6g}", f"{ivb:.6g}")
    title = f"* LNA input-device study, {kind} pair, rf bench at {corner} (written by run_study.py)"
    values = run(RUNS / tag / f"{kind}_{corner}", rf_deck(title, header, block, op_prints(size)))
    return figures(values, size, project["rest"])


# Turn-on

def enable_deck(title, header, block):
    lines = [title, "* The enable and the reference currents step on at t = 0 from the disabled operating point.",
             header, block,
             "xdut inp inn outp outn en ibias vdd 0 lna", "vdd vdd 0 {vdd}", "ven en 0 pwl(0 0 1n {vdd})",
             "vota vdd ibias 0", "", "* 1 mV tone from each 500 ohm source through 100 pF, 100 fF loads",
             f"vsp sp 0 dc 0 sin(0 1m {TONE:g})", "esn sn 0 sp 0 -1", "rsp sp ap 500 noisy=0",
             "rsn sn an 500 noisy=0", "ccp ap inp 100p", "ccn an inn 100p", "clp outp 0 100f", "cln outn 0 100f",
             "", ".control", "set wr_singlescale", f"tran 40p {STOP:g} 0 40p",
             "wrdata enable.dat v(outp,outn) v(inp) v(inn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def envelope(folder, final):
    data = np.loadtxt(folder / "enable.dat")
    period = 1 / TONE
    grid = np.arange(0, data[-1, 0], period / 64)
    wave = np.interp(grid, data[:, 0], data[:, 1])
    v_in = np.interp(grid, data[:, 0], data[:, 2])
    window = 4 * 64
    ends, amplitude = [], []
    for first in range(0, len(grid) - window, 64):
        t = grid[first:first + window]
        amplitude.append(2 * abs(np.mean(wave[first:first + window] * np.exp(-2j * np.pi * TONE * t))))
        ends.append(t[-1])
    error_db = 20 * np.log10(np.maximum(amplitude, 1e-12) / final)
    outside = np.nonzero(np.abs(error_db) > 1)[0]
    ton = ends[outside[-1]] if len(outside) else 0.0
    trace = [(t * 1e6, float(np.interp(t, ends, error_db)), float(np.interp(t, grid, v_in)))
             for t in np.arange(0.25e-6, data[-1, 0], 0.25e-6)]
    return {"ton_us": ton * 1e6, "end_db": float(error_db[-1]), "v_in_start": float(v_in[0]),
            "trace": trace}


def tone_gain(label, header, block):
    """Gain from the differential source to the output at the tone, the envelope's final value."""
    bench = rf_bench()
    lines = bench[:bench.index(".control")] + [
        ".control", "op", f"ac lin 1 {TONE:g} {TONE:g}",
        "let h_tone = abs((v(outp) - v(outn)) / (v(sp) - v(sn)))", "print h_tone", ".endc", ".end"]
    title = f"* LNA input-device study, {label}, ac gain at the tone, ss_hot (written by run_study.py)"
    return run(RUNS / "tone" / label, "\n".join([title, header, block] + lines) + "\n")["h_tone"]


def turn_on(label, header, static, stepped, rf):
    title = f"* LNA input-device study, {label}, enable step at ss_hot (written by run_study.py)"
    folder = RUNS / "enable" / label
    run(folder, enable_deck(title, header, stepped))
    result = envelope(folder, tone_gain(label, header, static) * 2e-3)
    result["swing_v"] = rf["v_in"] - result["v_in_start"]
    result["hand_us"] = 100e-12 * result["swing_v"] / (rf["tail_ua"] * 1e-6) * 1e6
    return result


# Report

HEAD = "type corner nf_db s11_db gain_db rezin_ohm idd_ua margin_mv binding tail_ua v_in v_d1 v_out v_b"


def row(kind, corner, r):
    return (f"{kind} {corner} {r['nf_db']:.2f} {r['s11_db']:.2f} {r['gain_db']:.2f} {r['rezin_ohm']:.0f} "
            f"{r['idd_ua']:.1f} {r['margin_mv']:.1f} {r['binding']} {r['tail_ua']:.1f} {r['v_in']:.3f} "
            f"{r['v_d1']:.3f} {r['v_out']:.3f} {r['v_b']:.3f}")


def table(results, projects):
    out = [HEAD] + [row(kind, corner, r) for (kind, corner), r in results.items()]
    out += ["", "project netlist (own bias generator) in the same bench, for comparison with the nfet rows",
            "corner nf_db s11_db gain_db rezin_ohm idd_ua margin_mv binding mpt_ua mpv_ua rest_ua"]
    for corner, p in projects.items():
        r = p["figures"]
        out.append(f"{corner} {r['nf_db']:.2f} {r['s11_db']:.2f} {r['gain_db']:.2f} {r['rezin_ohm']:.0f} "
                   f"{r['idd_ua']:.1f} {r['margin_mv']:.1f} {r['binding']} {p['unit_tr'] * 1e6:.3f} "
                   f"{p['unit_vb'] * 1e6:.3f} {p['rest'] * 1e6:.2f}")
    return out


def verdicts(rows, results):
    out = ["", "binding rows at ss_hot (limit; nfet; pfet)"]
    met = {"nfet": 0, "pfet": 0}
    for name in ("nf_db", "s11_db", "gain_db", "idd_ua"):
        limit = rows[name]
        line = [name, f"max {limit['max']}" if "max" in limit else f"min {limit['min']}"]
        for kind in met:
            value = results[(kind, "ss_hot")][name]
            ok = value <= limit["max"] if "max" in limit else value >= limit["min"]
            met[kind] += ok
            line.append(f"{value:.2f} {'met' if ok else 'missed'}")
        out.append("; ".join(line))
    return out, met


def main():
    corners, rows = limits()
    headers = {c: corner_header(c, corners[c]["vdd"], corners[c]["temp"]) for c in CORNERS}
    sizes = {kind: load_size(kind) for kind in KINDS}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    projects = {}
    for corner in CORNERS:
        projects[corner] = bias_of_project(corner, headers[corner])
        projects[corner]["figures"] = figures(projects[corner]["values"], sizes["nfet"], 0.0)
    results = {}
    for kind, size in sizes.items():
        for corner in CORNERS:
            results[(kind, corner)] = point(kind, size, corner, headers[corner], projects[corner])

    lines = [f"# Written by {COMMAND} at {commit}; do not edit. The figures are those of the block at that commit.",
             "# rf figures from tests/cases/lna/rf.sp (worst of 433.05, 433.92, 434.79 MHz) around the study block:",
             "# the sizing of each type (nfet design/lna/sizing.toml, pfet tests/cases/lna/study/pfet.toml) with its",
             "# constant-gm generator replaced by ideal reference currents. Each is the mpt or mpv count times the",
             "# current of one such mirror instance in netlist/lna.spice at the same corner (mpt_ua, mpv_ua), and",
             "# idd_ua adds that netlist's own generator, start-up and OTA-sink current (rest_ua).",
             "# margin_mv is the least |vds| - |vdsat| of m1, m2 and mt on both sides; binding names that device.",
             "# ngspice: " + "; ".join(SPICEINIT) + "; models from tests/cases/lna/study/corners/.",
             "# design/lna/sizing.toml, netlist/lna.spice and tests/cases/lna/rf.sp as committed at " + commit + ".", ""]
    lines += table(results, projects)
    lines += ["", "the study blocks at ss_hot with junction areas as Magic's generator draws them (ad, as, pd, ps)", HEAD]
    for kind, size in sizes.items():
        r = point(kind, dict(size, areas=True), "ss_hot", headers["ss_hot"], projects["ss_hot"], tag="areas")
        lines.append(row(kind, "ss_hot", r))
    lines += ["", "pfet variants (changes to pfet.toml)", HEAD]
    for corner, changes in VARIANTS:
        r = point("pfet", changed(sizes["pfet"], changes), corner, headers[corner], projects[corner], tag="variants")
        lines.append(row("pfet", corner, r) + " | " + " ".join(f"{k}={v}" for k, v in changes.items()))
    found, met = verdicts(rows, results)
    lines += found

    ss = headers["ss_hot"]
    cases = {}
    for kind, size in sizes.items():
        itr, ivb = currents(size, projects["ss_hot"])
        rf = results[(kind, "ss_hot")]
        static = study_block(kind, size, f"{itr:.6g}", f"{ivb:.6g}")
        held = (f"pwl(0 0 1n {rf['v_tr']:.6g})", f"pwl(0 0 1n {rf['v_b']:.6g})")
        cases[f"{kind}_sources"] = (static, study_block(kind, size, "", "", held), rf)
        cases[f"{kind}_replica"] = (static, study_block(kind, size, f"pwl(0 0 1n {itr:.6g})", f"pwl(0 0 1n {ivb:.6g})"), rf)
    netlist = committed("netlist/lna.spice")
    cases["project"] = (netlist, netlist, projects["ss_hot"]["figures"])
    lines += ["", "turn-on at ss_hot: en stepped from 0 at t = 0, 1 mV tone per side, "
              f"{STOP * 1e6:g} us run, final value from the ac gain at {TONE / 1e6:g} MHz.",
              "sources: tail gate and gate bias held by voltage sources at their enabled values, stepped with en;",
              "replica: the study block's reference currents stepped with en; project: netlist/lna.spice, own generator.",
              "case ton_us end_db v_in_start swing_v hand_us (hand: 100 pF x swing / tail current per side)"]
    ton_limit = rows["ton_us"]["max"]
    starts = {}
    for label, (static, stepped, rf) in cases.items():
        e = starts[label] = turn_on(label, ss, static, stepped, rf)
        settled = abs(e["end_db"]) <= 0.2
        if label.endswith("_sources"):
            met[label.split("_")[0]] += settled and e["ton_us"] <= ton_limit
        lines.append(f"{label} {e['ton_us']:.3f} {e['end_db']:+.2f} {e['v_in_start']:.3f} {e['swing_v']:.3f} "
                     f"{e['hand_us']:.3f}{'' if settled else ' (not settled at the end of the run)'}")
    lines += ["", "envelope error (dB) / v(inp) (V) at t (us)"]
    for label, e in starts.items():
        lines.append(label + " " + " ".join(f"{t:.2f}:{d:+.2f}/{v:.3f}" for t, d, v in e["trace"]))
    lines += ["", f"ton_us max {ton_limit}",
              "binding rows met at ss_hot (nf, s11, gain, idd, ton): " + ", ".join(f"{k} {v} of 5" for k, v in met.items())]
    text = "\n".join(lines) + "\n"
    (HERE / "results.txt").write_text(text)
    print(text)


def changed(size, changes):
    size = copy.deepcopy(size)
    for key, value in changes.items():
        role, field = key.split(".")
        table = next(t for t in (size["devices"], size["resistors"], size["capacitors"]) if role in t)
        table[role][field] = int(value) if field in ("nf", "count") else float(value)
    return size


def one_point(kind, corner, changes):
    corners, _ = limits()
    header = corner_header(corner, corners[corner]["vdd"], corners[corner]["temp"])
    size = changed(load_size(kind), dict(change.split("=") for change in changes))
    r = point(kind, size, corner, header, bias_of_project(corner, header), tag="sweep")
    print(" ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in r.items()))


# Seeded random search of the pfet sizes, used once to find the point in pfet.toml
KNOBS = {"m1.count": [6, 8, 10, 12, 14, 16], "m1.nf": [2, 4], "m2.count": [2, 3, 4, 6, 8], "m2.l": [0.35, 0.5],
         "mt.count": [4, 5, 6, 8], "mt.w": [3.0, 4.0, 5.0], "mpt.count": [2, 3], "rl.l": [3, 4, 5, 6, 7, 8, 10, 12],
         "rd.l": [0.5, 1.0, 2.0], "rvb.l": [40, 60, 80, 100, 120], "cc.w": [32, 40], "cc.l": [32, 40]}


def penalty(results, rows):
    worst = 0.0
    for r in results.values():
        worst += max(0, 50 - r["margin_mv"]) / 10 + max(0, r["idd_ua"] - rows["idd_ua"]["max"]) / 10
        worst += max(0, r["s11_db"] - rows["s11_db"]["max"] + 0.5) + max(0, rows["gain_db"]["min"] + 0.3 - r["gain_db"])
    return worst


def search(kind, trials, seed=1):
    # Random points over the knob box, then two passes that move one knob at a time from the best.
    rng = random.Random(seed)
    corners, rows = limits()
    headers = {c: corner_header(c, corners[c]["vdd"], corners[c]["temp"]) for c in CORNERS}
    projects = {c: bias_of_project(c, headers[c]) for c in CORNERS}
    base = load_size(kind)
    best = [math.inf, None]

    def trial(changes, label):
        try:
            results = {c: point(kind, changed(base, changes), c, headers[c], projects[c], tag="search") for c in CORNERS}
        except RuntimeError as error:
            print(f"{label}: {error}", flush=True)
            return
        score = results["ss_hot"]["nf_db"] + penalty(results, rows)
        if score < best[0]:
            best[:] = [score, dict(changes)]
            ss = results["ss_hot"]
            print(f"{label} score {score:.3f} ss nf {ss['nf_db']:.2f} s11 {ss['s11_db']:.2f} gain {ss['gain_db']:.2f}"
                  f" least gain {min(r['gain_db'] for r in results.values()):.2f}"
                  f" idd {max(r['idd_ua'] for r in results.values()):.0f} margin {min(r['margin_mv'] for r in results.values()):.0f}"
                  f" | {' '.join(f'{k}={v}' for k, v in changes.items())}", flush=True)

    for number in range(trials):
        trial({key: rng.choice(values) for key, values in KNOBS.items()}, f"random {number}")
    for sweep in range(2):
        for key, values in KNOBS.items():
            start = dict(best[1])
            for value in values:
                if value != start[key]:
                    trial(dict(start, **{key: value}), f"pass {sweep} {key}={value}")
    print("best:", " ".join(f"{k}={v}" for k, v in best[1].items()))


if __name__ == "__main__":
    if sys.argv[1:2] == ["point"] and len(sys.argv) >= 4:
        one_point(sys.argv[2], sys.argv[3], sys.argv[4:])
    elif sys.argv[1:2] == ["search"] and len(sys.argv) == 4:
        search(sys.argv[2], int(sys.argv[3]))
    elif len(sys.argv) == 1:
        main()
    else:
        raise SystemExit(USAGE)
