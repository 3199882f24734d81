"""The bias resistor's kind: res_high_po against res_generic_nd, from seeded searches on the model."""
import os

# one thread per process, set before numpy loads
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

import argparse
import dataclasses
import json
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
import warnings
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from clenza import corners as corner_file  # noqa: E402
from clenza import passives, sizing, spice, tables  # noqa: E402
from clenza.lna import circuit, confirm, estimate, extracted, op, predict  # noqa: E402

SCRIPT = "bench/resistor_choice.py"
SIZING = ROOT / "design/lna/sizing.toml"
TABLES = ROOT / "build/tables"
CORNERS = ROOT / "signoff/corners.limits.toml"
SIGNOFF = ROOT / "signoff/lna.toml"
CHOICE = ROOT / "build/choice"
RESULTS = ROOT / "bench/resistor_choice_results.txt"

SEED = 433
TRIALS = 4000
STARTUP = 100
JOBS = 4

# rows, bare
NF_MAX = 5.0
S11_MAX = -10.0
GAIN_MIN = 12.0
IDD_MAX = 250.0
MARGIN_MIN = 50.0
IOTA_UA = 2.0
IOTA_SPREAD = 0.05
CAPS = (200.0, 225.0, 250.0)
DECIDING_CAP = 225.0

S11_FIGURES = ("s11_db", "s11_p_db", "s11_n_db")
GAIN_FIGURES = ("gain_db", "gain_p_db", "gain_n_db")
KEPT = S11_FIGURES + GAIN_FIGURES + ("nf_db", "idd_ua", "iota_ua", "sat_margin_mv")
FAILURES = (sizing.SizingError, corner_file.CornerError, tables.TableError, passives.PassivesError,
            circuit.CircuitError, op.OperatingPointError, predict.PredictError, extracted.ExtractedError,
            estimate.EstimateError)

# search space: finger widths and lengths stay on the tables' own
SLICES = (4, 8, 12, 16)
TAIL_COUNT = (3, 10)
RL_LENGTH = (5.0, 25.0)
RB_LENGTH = (10.0, 50.0)
RD_LENGTH = (2.0, 12.0)
CC_SIDE = (16.0, 32.0)
# rbias spans this fraction either side of the length that gives today's RBIAS at tt, because the
# iota row pins its resistance at tt to about 2.5 %
RBIAS_SPAN = 0.08
LENGTH_STEP = 0.01
CC_STEP = 0.5

PRESENT_KIND = ("high_po", 0.69)
DIFFUSION_WIDTHS = (0.5, 1.0, 2.0)
VARIANTS = ("kit", "reversed")

# "Wins": the diffusion front wins over the poly front when its NF at 225 uA is lower by more
# than WIN_DB (or only it has a feasible trial there), and at no cap is it worse, that is higher
# by more than WIN_DB, or without a feasible trial where the poly front has one. WIN_DB is the
# model's NF tolerance against ngspice that the sizer's guard leans on (half its 0.25 dB guard,
# clenza/lna/confirm.py), so a smaller edge is not taken as a win.
WIN_DB = 0.12

# nine corners of the sign-off run
LOCKED = ("tt", "ss_hot", "ff_cold", "ff_hot")
CORE = ("M1P", "M2P", "MTP", "M1N", "M2N", "MTN")
BENCHES = ("rf", "dc", "enable")
TABLE_COLUMNS = [("NF", "nf_db", 2), ("S11", "s11_db", 2), ("S11 p", "s11_p_db", 2), ("S11 n", "s11_n_db", 2),
                 ("gain", "gain_db", 2), ("gain p", "gain_p_db", 2), ("gain n", "gain_n_db", 2),
                 ("Idd", "idd_ua", 1), ("iota", "iota_ua", 3), ("margin", "sat_margin_mv", 1),
                 ("ton", "ton_us", 3)]


class ChoiceError(RuntimeError):
    pass


# the reversed width term
#
# The combined library that the tables and signoff load defines res_generic_nd as the subcircuit of
# continuous/models_resistors.spice, whose resistor takes the model line
#     .model rndiff r tc1 = {tc1rsn} tc2 = {tc2rsn} rsh = {sw_rdn} dw = {"-sw_activecd-nfom_dw/2"} tref = 30
# The line with dw = {"-tol_nfom/2-nfom_dw/2"} in libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice
# is not loaded by it. Over the kit's corner files:
#     nfom_dw      0.017 um at every corner (models_resistors.spice)
#     sw_activecd  0 at tt, +22.5 nm at ss, -22.5 nm at ff (parameters_fet_*.spice)
#     tol_nfom     0 in res_typical, -48.3 nm in res_high__cap_high, +48.3 nm in res_low__cap_low
# so rndiff's dw is -8.5 nm at tt, -31 nm at ss and +14 nm at ff, and the resistor's width w - 2 dw
# grows at ss while the FET channels, whose wint takes +sw_activecd, narrow.
# The copy negates the corner-dependent part of dw about its tt value:
#     dw_reversed = 2 dw(tt) - dw = -nfom_dw/2 + sw_activecd
# which is -8.5 nm at tt, +14 nm at ss and -31 nm at ff.
KIT_DW = '"-sw_activecd-nfom_dw/2"'
# ngspice does not find sw_activecd directly after the opening quote, so the sign is written out
REVERSED_DW = '"+sw_activecd-nfom_dw/2"'
MODEL_LINE = re.compile(r"^\.model\s+rndiff\s+r\s.*$", re.MULTILINE)
DW_TERM = re.compile(r'\bdw\s*=\s*\{("[^"]*")\}')
ACTIVECD = re.compile(r"^\.param\s+sw_activecd\s*=\s*\{0\.0\+corner_factor\*([-+0-9.eE]+)\}", re.MULTILINE)
NFOM_DW = re.compile(r"^\+\s*nfom_dw\s*=\s*([-+0-9.eE]+)u\s*$", re.MULTILINE)


def kit_folder():
    return spice.library().parent


def kit_model_line(text):
    """rndiff's line from the text of models_resistors.spice, refused unless its dw is the one above."""
    lines = MODEL_LINE.findall(text)
    if len(lines) != 1:
        raise ChoiceError(f"models_resistors.spice has {len(lines)} .model rndiff lines, not one")
    terms = DW_TERM.findall(lines[0])
    if terms != [KIT_DW]:
        raise ChoiceError(f"rndiff's dw is {terms or 'missing'}, not {{{KIT_DW}}}: {lines[0]}")
    return lines[0]


def reversed_model_line(line):
    return DW_TERM.sub(lambda match: "dw = {" + REVERSED_DW + "}", kit_model_line(line))


def activecd_um(text):
    """sw_activecd of one parameters_fet_<process>.spice at corner_factor 1, in um."""
    found = ACTIVECD.findall(text)
    if len(found) != 1:
        raise ChoiceError(f"{len(found)} sw_activecd lines of the expected form, not one")
    return float(found[0]) * 1e6


def nfom_dw_um(text):
    found = NFOM_DW.findall(text)
    if len(found) != 1:
        raise ChoiceError(f"{len(found)} nfom_dw lines in models_resistors.spice, not one")
    return float(found[0])


def kit_dw(activecd, nfom_dw):
    return -activecd - nfom_dw / 2


def reversed_dw(activecd, nfom_dw, activecd_tt=0.0):
    return 2 * kit_dw(activecd_tt, nfom_dw) - kit_dw(activecd, nfom_dw)


def corner_terms(processes=("tt", "ss", "ff")):
    """(sw_activecd, kit dw, reversed dw) in um for each process, from the kit's own files."""
    folder = kit_folder() / "continuous"
    nfom_dw = nfom_dw_um((folder / "models_resistors.spice").read_text())
    activecd = {process: activecd_um((folder / f"parameters_fet_{process}.spice").read_text())
                for process in set(processes) | {"tt"}}
    return {process: (activecd[process], kit_dw(activecd[process], nfom_dw),
                      reversed_dw(activecd[process], nfom_dw, activecd["tt"])) for process in processes}


def with_model(deck, model_path):
    """The deck with the copy included just before the kit's resistor models.

    ngspice keeps the first .model of a name and passes over a later one without a word, so the
    copy must come first; it must also come after the parameter files that it names.
    """
    anchor = f".include {kit_folder() / 'continuous/models_resistors.spice'}"
    lines = deck.splitlines()
    if lines.count(anchor) != 1:
        raise ChoiceError(f"the deck includes the kit's resistor models {lines.count(anchor)} times, not once")
    index = lines.index(anchor)
    return "\n".join(lines[:index] + [f".include {model_path}"] + lines[index:]) + "\n"


def write_model_copy(folder):
    folder.mkdir(parents=True, exist_ok=True)
    kit_line = kit_model_line((kit_folder() / "continuous/models_resistors.spice").read_text())
    path = folder / "rndiff_reversed.spice"
    path.write_text("* rndiff with its corner width term negated about tt, for bench/resistor_choice.py\n"
                    + reversed_model_line(kit_line) + "\n")
    return path, kit_line


def measure_reversed(corner, folder, model_path):
    """One corner's passives document from the passives deck with the copy of rndiff."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("passives.txt", "passives.log", "passives.exe.log"):
        (folder / stale).unlink(missing_ok=True)
    deck = folder / "passives.sp"
    deck.write_text(with_model(passives.deck_text(corner), model_path))
    code, log = spice.run(deck, passives.TIMEOUT)
    if code != 0:
        raise ChoiceError(f"reversed passives at {corner['name']}: ngspice stopped with {code}\n{spice.tail(log)}")
    values = passives.parse(folder / "passives.txt", corner)
    return dict(format=passives.FORMAT, corner=dict(corner), library=str(spice.library()),
                frequency=passives.FREQUENCY, units=passives.UNITS, diffusion_model=model_path.read_text(),
                **values)


def _close(first, second, where):
    """Raises unless two parsed documents agree to 1e-9 everywhere."""
    if isinstance(first, dict):
        if set(first) != set(second):
            raise ChoiceError(f"{where}: keys differ")
        for key in first:
            _close(first[key], second[key], f"{where}.{key}")
    elif isinstance(first, list):
        if len(first) != len(second):
            raise ChoiceError(f"{where}: lengths differ")
        for index, (one, other) in enumerate(zip(first, second)):
            _close(one, other, f"{where}[{index}]")
    elif not math.isclose(first, second, rel_tol=1e-9, abs_tol=0.0):
        raise ChoiceError(f"{where}: {first!r} against the kit's {second!r}")


def reversed_tables(folder, model_path, corner_names, jobs):
    """A tables folder whose device tables link to build/tables and whose passives are reversed."""
    everything = corner_file.load(CORNERS)
    chosen = [corner_file.find(everything, name) for name in corner_names]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        documents = list(pool.map(measure_reversed, chosen, [folder / "runs" / corner["name"] for corner in chosen],
                                  [model_path] * len(chosen)))
    for corner, document in zip(chosen, documents):
        kit = json.loads((TABLES / corner["name"] / passives.FILE_NAME).read_text())
        # only the diffusion resistor may move, and at tt not even that
        for part in ("resistors", "mim", "junctions"):
            _close(document[part], kit[part], f"{corner['name']} {part}")
        if corner["process"] == "tt":
            _close(document["diffusion"], kit["diffusion"], f"{corner['name']} diffusion")
        target = folder / corner["name"]
        target.mkdir(parents=True, exist_ok=True)
        for table in sorted((TABLES / corner["name"]).glob("*.npz")):
            link = target / table.name
            link.unlink(missing_ok=True)
            link.symlink_to(table.resolve())
        passives.write(target / passives.FILE_NAME, document)
    return folder


def hand_resistance(corner, width, length, dw):
    """res_generic_nd by hand: sw_rdn (120 ohm, 10 % up at res high and down at res low) over
    w - 2 dw, with tc1rsn 1.422e-3 and tc2rsn 6.569e-7 from ngspice's own 27 C."""
    sheet = 120.0 * {"high": 1.1, "low": 0.9, None: 1.0}[corner.get("res")]
    rise = corner["temp"] - 27.0
    return sheet * length / (width - 2 * dw) * (1 + 1.422e-3 * rise + 6.569e-7 * rise ** 2)


def direct_check(folder, model_path, corner_name="ss_hot", width=1.0, length=132.2):
    """One res_generic_nd in a bare deck, with the kit and with the copy: (kit ohm, copy ohm, hand ohm)."""
    corner = corner_file.find(corner_file.load(CORNERS), corner_name)
    header = spice.corner_header(corner)
    found = {}
    for variant in VARIANTS:
        deck = "\n".join([f"* res_generic_nd at {corner_name}, {variant} width term", header.rstrip("\n"),
                          "vr t 0 dc 1e-3", f"xr t 0 0 sky130_fd_pr__res_generic_nd w={width:g} l={length:g}",
                          ".control", "set num_threads=1", "op", "let ohms = -1e-3/i(vr)", "print ohms",
                          ".endc", ".end", ""])
        if variant == "reversed":
            deck = with_model(deck, model_path)
        path = folder / f"direct_{variant}.sp"
        path.write_text(deck)
        code, log = spice.run(path, 60)
        values = [line.split("=")[1] for line in log.splitlines() if line.startswith("ohms =")]
        if code != 0 or len(values) != 1:
            raise ChoiceError(f"{path}: ngspice exited {code} and printed {len(values)} resistances\n{spice.tail(log)}")
        found[variant] = float(values[0])
    _, _, dw = corner_terms([corner["process"]])[corner["process"]]
    return found["kit"], found["reversed"], hand_resistance(corner, width, length, dw)


# sizing files

def sized_text(text, changes):
    """The sizing file's text with ("table.name", key) -> value changed; every change must land once."""
    table, landed, lines = None, set(), []
    for line in text.splitlines():
        header = re.match(r"^\[([\w.]+)\]\s*$", line)
        if header:
            table = header.group(1)
        entry = re.match(r"^(\w+)\s*=", line)
        if entry and (table, entry.group(1)) in changes:
            key = (table, entry.group(1))
            if key in landed:
                raise ChoiceError(f"{table}.{key[1]} appears twice in the sizing")
            value = changes[key]
            line = f"{key[1]} = " + (f'"{value}"' if isinstance(value, str) else f"{value:g}")
            landed.add(key)
        lines.append(line)
    missing = set(changes) - landed
    if missing:
        raise ChoiceError(f"the sizing has no {', '.join(sorted(f'{t}.{k}' for t, k in missing))}")
    return "\n".join(lines) + "\n"


def changes_of(values, kind, width):
    return {("device.m1", "count"): values["slices"], ("device.m2", "count"): values["slices"],
            ("device.mt", "count"): values["tail_count"], ("resistor.rl", "l"): values["rl_l"],
            ("resistor.rbias", "kind"): kind, ("resistor.rbias", "w"): width,
            ("resistor.rbias", "l"): values["rbias_l"], ("resistor.rb", "l"): values["rb_l"],
            ("resistor.rd", "l"): values["rd_l"], ("capacitor.cc", "w"): values["cc_side"],
            ("capacitor.cc", "l"): values["cc_side"]}


def fragment(values, kind, width):
    """The trial's own fields as TOML."""
    return "\n".join([
        f"[device.m1]  # and [device.m2]\ncount = {values['slices']}",
        f"[device.mt]\ncount = {values['tail_count']}",
        f"[resistor.rl]\nl = {values['rl_l']:g}",
        f"[resistor.rbias]\nkind = \"{kind}\"\nw = {width:g}\nl = {values['rbias_l']:g}",
        f"[resistor.rb]\nl = {values['rb_l']:g}",
        f"[resistor.rd]\nl = {values['rd_l']:g}",
        f"[capacitor.cc]\nw = {values['cc_side']:g}\nl = {values['cc_side']:g}"])


# one search

@dataclasses.dataclass(frozen=True)
class Case:
    kind: str
    width: float
    variant: str

    @property
    def name(self):
        return f"{self.kind}_w{self.width:g}_{self.variant}"

    @property
    def label(self):
        return f"res_{self.kind} w {self.width:g} um, {self.variant} model"


def cases():
    found = [Case(*PRESENT_KIND, "kit")]
    found += [Case("generic_nd", width, variant) for width in DIFFUSION_WIDTHS for variant in VARIANTS]
    return found


def tables_folder(case):
    return CHOICE / "tables_reversed" if case.variant == "reversed" else TABLES


def _resistance(reader, kind, width, length):
    entry = reader.diffusion[kind][f"{width:g}"] if kind in passives.DIFFUSION_KINDS \
        else reader.resistors[kind][sizing.RESISTOR_WIDTHS[width]]
    return entry["a"] + entry["b"] * length + entry["c"] / length


def rbias_range(case, folder):
    """The rbias lengths searched, the length that matches today's RBIAS at tt, and that resistance."""
    present = sizing.load(SIZING)["resistors"]["rbias"]
    reader = passives.load("tt", folder, CORNERS)
    target = _resistance(reader, present["kind"], present["w"], present["l"])
    low, high = 1.0, 2000.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if _resistance(reader, case.kind, case.width, middle) < target else (low, middle)
    matched = (low + high) / 2
    if case.kind in passives.DIFFUSION_KINDS:
        shortest, longest = sizing.DIFFUSION_LENGTHS[0], sizing.DIFFUSION_LENGTHS[-1]
    else:
        shortest, longest = passives.RESISTOR_LENGTHS[0], passives.RESISTOR_LENGTHS[-1]
    start, stop = max(shortest, matched * (1 - RBIAS_SPAN)), min(longest, matched * (1 + RBIAS_SPAN))
    # a width that cannot reach the resistance within its fitted lengths is still searched, at its
    # longest lengths, and its front comes out empty
    if start >= stop:
        start = stop * (1 - RBIAS_SPAN)
    return round(start, 2), round(stop, 2), matched, target


def suggest(trial, rbias_lengths):
    return dict(slices=trial.suggest_categorical("slices", SLICES),
                tail_count=trial.suggest_int("tail_count", *TAIL_COUNT),
                rl_l=trial.suggest_float("rl_l", *RL_LENGTH, step=LENGTH_STEP),
                rbias_l=trial.suggest_float("rbias_l", *rbias_lengths, step=LENGTH_STEP),
                rb_l=trial.suggest_float("rb_l", *RB_LENGTH, step=LENGTH_STEP),
                rd_l=trial.suggest_float("rd_l", *RD_LENGTH, step=LENGTH_STEP),
                cc_side=trial.suggest_float("cc_side", *CC_SIDE, step=CC_STEP))


def judge(figures):
    """Worst NF and Idd over the corners, and each row's violation (at most 0 holds)."""
    worst_nf = max(figures, key=lambda name: figures[name]["nf_db"])
    worst_idd = max(figures, key=lambda name: figures[name]["idd_ua"])
    every = list(figures.values())
    violations = dict(
        s11=max(value[key] for value in every for key in S11_FIGURES) - S11_MAX,
        gain=GAIN_MIN - min(value[key] for value in every for key in GAIN_FIGURES),
        margin=MARGIN_MIN - min(value["sat_margin_mv"] for value in every),
        idd=figures[worst_idd]["idd_ua"] - IDD_MAX,
        iota=abs(figures["tt"]["iota_ua"] - IOTA_UA) - IOTA_SPREAD * IOTA_UA)
    return dict(nf_db=figures[worst_nf]["nf_db"], nf_corner=worst_nf, idd_ua=figures[worst_idd]["idd_ua"],
                idd_corner=worst_idd, violations=violations,
                feasible=all(value <= 0 for value in violations.values()))


def run_case(case, trials=TRIALS, seed=SEED):
    """One seeded search; writes every trial's sizing and the records to build/choice/<case>/."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
    started = time.perf_counter()
    folder = CHOICE / case.name
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "trials").mkdir(parents=True)
    tables_path = tables_folder(case)
    start, stop, matched, target = rbias_range(case, tables_path)
    layout = predict.layout_source("estimate", ROOT / estimate.FILE)
    base = SIZING.read_text()
    records = []

    def objective(trial):
        values = suggest(trial, (start, stop))
        path = folder / "trials" / f"{trial.number:05d}.toml"
        path.write_text(f"# trial {trial.number} of {case.name}, written by {SCRIPT}\n"
                        + sized_text(base, changes_of(values, case.kind, case.width)))
        record = dict(number=trial.number, values=values, sizing=str(path.relative_to(ROOT)))
        try:
            predictions = predict.every_corner(path, tables_path, CORNERS, layout)
        except FAILURES as error:
            record.update(failure=str(error).splitlines()[0][:200], feasible=False)
            records.append(record)
            for row in ("s11", "gain", "margin", "idd", "iota"):
                trial.set_constraint(row, 1e3)
            return 99.0, 9999.0
        figures = {prediction.corner["name"]: {key: float(prediction.summary()[key]) for key in KEPT}
                   for prediction in predictions}
        record.update(judge(figures), figures=figures)
        records.append(record)
        for row, value in record["violations"].items():
            trial.set_constraint(row, value)
        return record["nf_db"], record["idd_ua"]

    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, n_startup_trials=STARTUP)
    study = optuna.create_study(directions=["minimize", "minimize"], sampler=sampler)
    study.optimize(objective, n_trials=trials)
    document = dict(case=dataclasses.asdict(case), trials=trials, seed=seed, seconds=time.perf_counter() - started,
                    tables=str(tables_path.relative_to(ROOT)), rbias=dict(start=start, stop=stop,
                    matched_um=matched, target_ohm=target), records=records)
    (folder / "trials.json").write_text(json.dumps(document) + "\n")
    return document


def load_run(path):
    """A search's saved document; anything missing or not a finite number raises."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        raise ChoiceError(f"{path}: no such file (run {SCRIPT} without --reuse)") from None
    except (UnicodeDecodeError, ValueError) as error:
        raise ChoiceError(f"{path}: not valid JSON ({error})") from None
    try:
        case = Case(**document["case"])
        records = document["records"]
        if not isinstance(records, list) or len(records) != document["trials"]:
            raise ChoiceError(f"{path}: {len(records) if isinstance(records, list) else 'no'} records "
                              f"for {document['trials']} trials")
        for record in records:
            if not isinstance(record["feasible"], bool):
                raise ChoiceError(f"{path}: trial {record['number']} has no verdict")
            if "failure" in record:
                continue
            numbers = [record["nf_db"], record["idd_ua"], *record["violations"].values()]
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
                raise ChoiceError(f"{path}: trial {record['number']} has a figure that is not a finite number")
    except (KeyError, TypeError) as error:
        raise ChoiceError(f"{path}: garbled ({error!r} missing or malformed)") from None
    return case, document


# fronts and the pick

def front(records, caps=CAPS):
    """The feasible trial of least worst-corner NF at each Idd cap, or None where no trial is feasible."""
    found = {}
    for cap in caps:
        eligible = [record for record in records if record["feasible"] and record["idd_ua"] <= cap]
        found[cap] = min(eligible, key=lambda record: (record["nf_db"], record["idd_ua"], record["number"])) \
            if eligible else None
    return found


def better(first, second):
    """first's point beats second's at one cap."""
    if first is None:
        return False
    return second is None or first["nf_db"] < second["nf_db"] - WIN_DB


def worse(first, second):
    if second is None:
        return False
    return first is None or first["nf_db"] > second["nf_db"] + WIN_DB


def wins(diffusion, poly, caps=CAPS, deciding=DECIDING_CAP):
    return better(diffusion[deciding], poly[deciding]) and not any(worse(diffusion[cap], poly[cap]) for cap in caps)


def pick(poly, diffusion):
    """The kind to draw from the fronts: poly is one front, diffusion maps each width to
    {"kit": front, "reversed": front}. Returns (kind, width, reasons)."""
    reasons, winners = [], []
    for width, variants in sorted(diffusion.items()):
        missing = [variant for variant in VARIANTS if variant not in variants]
        if missing:
            raise ChoiceError(f"res_generic_nd w {width:g} um: no front with the {' or the '.join(missing)} model")
        verdicts = {variant: wins(variants[variant], poly) for variant in VARIANTS}
        reasons.append(f"w {width:g} um: " + ", ".join(f"{'wins' if verdict else 'does not win'} with the "
                                                       f"{variant} model" for variant, verdict in verdicts.items()))
        if all(verdicts.values()):
            winners.append(width)
    if not winners:
        return PRESENT_KIND[0], PRESENT_KIND[1], reasons
    best = min(winners, key=lambda width: diffusion[width]["kit"][DECIDING_CAP]["nf_db"])
    return "generic_nd", best, reasons


# the nine corners on the schematic

def extra_corners():
    return tomllib.loads(SIGNOFF.read_text())["corner"]


def config_text(name, schematic):
    document = tomllib.loads(SIGNOFF.read_text())
    margin = [row for row in document["spec"] if row["name"] == "sat_margin_mv"]
    if len(margin) != 1:
        raise ChoiceError(f"{SIGNOFF}: {len(margin)} sat_margin_mv rows, not one")
    lines = [f"# {name} on its schematic at nine corners, written by {SCRIPT}.",
             'include = "signoff/lna.limits.toml"', "", "[library]", 'cells = ["lna"]',
             f'layout = "{schematic.parent.relative_to(ROOT)}/{{cell}}.gds"',
             f'schematic = "{schematic.parent.relative_to(ROOT)}/{{cell}}.spice"', "", "[[cell]]", 'name = "lna"',
             'ports = "inp inn outp outn en ibias_ota vdd vss"', 'parasitics = "rc"']
    for bench in BENCHES:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "tests/cases/lna/{bench}.sp"']
    lines += ["", "[[spec]]"] + [f"{key} = {json.dumps(value)}" for key, value in margin[0].items()]
    for corner in extra_corners():
        lines += ["", "[[corner]]"] + [f"{key} = {json.dumps(value)}" for key, value in corner.items()]
    return "\n".join(lines) + "\n"


def nine_corners(name, sizing_path, jobs):
    """rf, dc and enable figures of one sizing on its schematic: {corner: figures}."""
    folder = CHOICE / "signoff" / name
    folder.mkdir(parents=True, exist_ok=True)
    schematic, dc_bench = folder / "lna.spice", folder / "dc.sp"
    made = subprocess.run([sys.executable, "-m", "clenza", "netlist", str(sizing_path), str(schematic),
                           "--dc-bench", str(dc_bench)], cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0:
        raise ChoiceError(f"clenza netlist {sizing_path} failed\n{made.stdout}{made.stderr}")
    # the dc bench's replicas are one instance of each core device, so the committed bench serves
    # every candidate whose instances match today's
    ours, committed = ([line for line in path.read_text().splitlines() if not line.startswith("* Written by")]
                       for path in (dc_bench, ROOT / "tests/cases/lna/dc.sp"))
    if ours != committed:
        raise ChoiceError(f"{dc_bench}: the candidate's dc bench differs from tests/cases/lna/dc.sp")
    config = folder / "config.toml"
    config.write_text(config_text(name, schematic))
    corners = list(LOCKED) + [corner["name"] for corner in extra_corners()]
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *BENCHES, "--corner", ",".join(corners),
               "--schematic", "--samples", "0", "-j", str(jobs), "--out", str((folder / "runs").relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    (folder / "signoff.txt").write_text(done.stdout + done.stderr)
    # a missed row exits 1 and still prints its figures
    if done.returncode not in (0, 1):
        raise ChoiceError(f"{' '.join(command)} exited {done.returncode}\n{done.stdout}{done.stderr}")
    try:
        return {corner: {key: value for bench in BENCHES
                         for key, value in confirm.parse(done.stdout, bench, corner).items()} for corner in corners}
    except confirm.ConfirmError as error:
        raise ChoiceError(f"{error}\n{done.stdout}{done.stderr}") from None


def missed(figures, corner):
    """The rows that one corner's figures miss."""
    found = [key for key in ("nf_db",) if figures[key] > NF_MAX]
    found += [key for key in S11_FIGURES if figures[key] > S11_MAX]
    found += [key for key in GAIN_FIGURES if figures[key] < GAIN_MIN]
    found += ["idd_ua"] if figures["idd_ua"] > IDD_MAX else []
    found += ["sat_margin_mv"] if figures["sat_margin_mv"] < MARGIN_MIN else []
    found += ["ton_us"] if figures["ton_us"] > 1.0 else []
    if corner == "tt" and abs(figures["iota_ua"] - IOTA_UA) > IOTA_SPREAD * IOTA_UA:
        found.append("iota_ua")
    return found


# the report

LABEL = 39
def commit_line():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise ChoiceError(f"git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "clenza", "design", "signoff", "tests/cases/lna", SCRIPT],
                             cwd=ROOT, capture_output=True, text=True).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip()]
    text = f"{SCRIPT} at commit {head.stdout.strip()}"
    return text + (f", with uncommitted changes in {', '.join(changed)}" if changed else "")


def point_text(record):
    if record is None:
        return "no feasible trial"
    verdict = "" if record["nf_db"] <= NF_MAX else ", misses NF"
    return f"{record['nf_db']:.2f} dB ({record['idd_ua']:.1f} uA{verdict})"


def front_lines(runs):
    lines = [f"{'case':<{LABEL}}  " + "  ".join(f"{f'Idd <= {cap:g} uA':>30}" for cap in CAPS)]
    for case, document in runs:
        points = front(document["records"])
        lines.append(f"{case.label:<{LABEL}}  " + "  ".join(f"{point_text(points[cap]):>30}" for cap in CAPS))
    return lines


def values_lines(runs):
    lines = [f"{'case':<{LABEL}} {'cap':>4} {'trial':>6} {'slices':>6} {'mt':>3} {'rl':>6} {'rbias':>7} {'rb':>6} "
             f"{'rd':>6} {'cc':>5} {'NF at':>8} {'S11':>7} {'gain':>6} {'margin':>7} {'iota tt':>8}"]
    for case, document in runs:
        for cap, record in front(document["records"]).items():
            if record is None:
                lines.append(f"{case.label:<{LABEL}} {cap:4g}  none")
                continue
            values, every = record["values"], record["figures"].values()
            lines.append(
                f"{case.label:<{LABEL}} {cap:4g} {record['number']:6d} {values['slices']:6d} {values['tail_count']:3d} "
                f"{values['rl_l']:6.2f} {values['rbias_l']:7.2f} {values['rb_l']:6.2f} {values['rd_l']:6.2f} "
                f"{values['cc_side']:5.1f} {record['nf_corner']:>8} "
                f"{max(v[k] for v in every for k in S11_FIGURES):7.2f} "
                f"{min(v[k] for v in every for k in GAIN_FIGURES):6.2f} "
                f"{min(v['sat_margin_mv'] for v in every):7.1f} {record['figures']['tt']['iota_ua']:8.3f}")
    return lines


def corner_table(named):
    """Every row at every corner for each named set of bench figures, with the device of least margin."""
    corners = list(next(iter(named.values())))
    width = max(len(name) for name in named)
    lines = [f"{'corner':<16} {'design':<{width}} " + " ".join(f"{heading:>7}" for heading, _, _ in TABLE_COLUMNS)
             + "  least  missed"]
    for corner in corners:
        for name, figures in named.items():
            row = figures[corner]
            lines.append(f"{corner:<16} {name:<{width}} " +
                         " ".join(f"{row[key]:7.{digits}f}" for _, key, digits in TABLE_COLUMNS) +
                         f"  {confirm.least_device(row, CORE):<5}  " + (", ".join(missed(row, corner)) or "-"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--jobs", type=int, default=JOBS, help="processes at once")
    parser.add_argument("--reuse", action="store_true", help="read the searches' saved trials instead of running them")
    parser.add_argument("--out", default=str(RESULTS))
    args = parser.parse_args(argv)
    started = time.perf_counter()
    lines = [commit_line(), ""]
    print(lines[0], flush=True)

    # reversed width term
    terms = corner_terms()
    model_path, kit_line = write_model_copy(CHOICE / "model")
    phase = time.perf_counter()
    if not args.reuse:
        reversed_tables(CHOICE / "tables_reversed", model_path, LOCKED, args.jobs)
    kit_ohm, copy_ohm, hand_ohm = direct_check(CHOICE / "model", model_path)
    passives_seconds = time.perf_counter() - phase
    ss_hot = corner_file.find(corner_file.load(CORNERS), "ss_hot")
    kit_hand = hand_resistance(ss_hot, 1.0, 132.2, terms["ss"][1])
    lines += ["Reversed width term of res_generic_nd", f"  kit line: {kit_line}",
              f"  copy:     {reversed_model_line(kit_line)}"]
    lines += [f"  {process}: sw_activecd {1e3 * activecd:+.1f} nm, dw kit {1e3 * dw:+.1f} nm, "
              f"reversed {1e3 * back:+.1f} nm" for process, (activecd, dw, back) in terms.items()]
    lines += [f"  direct ngspice run, w 1 x l 132.2 um at ss_hot: kit {kit_ohm:.1f} ohm (hand {kit_hand:.1f}), "
              f"copy {copy_ohm:.1f} ohm (hand {hand_ohm:.1f})"]
    if not math.isclose(copy_ohm, hand_ohm, rel_tol=1e-3) or not math.isclose(kit_ohm, kit_hand, rel_tol=1e-3):
        raise ChoiceError(lines[-1] + "\nngspice did not take the copy of rndiff, or the hand figure is wrong")
    reader = {variant: passives.load("ss_hot", folder, CORNERS) for variant, folder in
              (("kit", TABLES), ("reversed", CHOICE / "tables_reversed"))}
    for width in DIFFUSION_WIDTHS:
        spread = {variant: reader[variant].resistance("generic_nd", width, 100.0)
                  / passives.load("tt", TABLES, CORNERS).resistance("generic_nd", width, 100.0) for variant in VARIANTS}
        lines.append(f"  w {width:g} um at ss_hot over tt: kit {spread['kit']:.3f}, reversed {spread['reversed']:.3f}")
    lines += [f"  ({passives_seconds:.0f} s with the passives decks)", ""]

    # searches
    phase = time.perf_counter()
    every = cases()
    if args.reuse:
        runs = [load_run(CHOICE / case.name / "trials.json") for case in every]
    else:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            documents = list(pool.map(run_case, every, [args.trials] * len(every)))
        runs = [(case, document) for case, document in zip(every, documents)]
    search_seconds = time.perf_counter() - phase
    counts = {document["trials"] for _, document in runs}
    if len(counts) != 1:
        raise ChoiceError(f"the saved searches ran {sorted(counts)} trials, not one count")
    lines += [f"Searches: optuna TPE, seed {SEED}, {counts.pop()} trials each ({STARTUP} random first), "
              f"{args.jobs} processes, the model with the layout estimate at {', '.join(LOCKED)}"
              + (" (read back from build/choice)" if args.reuse else ""),
              f"  rows: S11 (and each side) <= {S11_MAX:g} dB, gain (and each half) >= {GAIN_MIN:g} dB, "
              f"margin >= {MARGIN_MIN:g} mV, Idd <= {IDD_MAX:g} uA at every corner, iota within "
              f"{100 * IOTA_SPREAD:g} % of {IOTA_UA:g} uA at tt; NF <= {NF_MAX:g} dB is the objective's row",
              f"{'case':<{LABEL}} {'feasible':>8} {'failed':>6} {'seconds':>7}  rbias lengths (um)"]
    for case, document in runs:
        records = document["records"]
        rbias = document["rbias"]
        lines.append(f"{case.label:<{LABEL}} {sum(r['feasible'] for r in records):8d} "
                     f"{sum('failure' in r for r in records):6d} {document['seconds']:7.0f}  "
                     f"{rbias['start']:g} to {rbias['stop']:g} (today's {rbias['target_ohm']:.0f} ohm at tt "
                     f"needs {rbias['matched_um']:.1f})")
    lines += ["", "Fronts: least worst-corner NF at worst-corner Idd at most the cap", *front_lines(runs), "",
              "Front sizings (lengths in um; NF at is the corner of the worst NF)", *values_lines(runs), ""]

    # pick
    fronts = {(case.kind, case.width, case.variant): front(document["records"]) for case, document in runs}
    poly = fronts[(*PRESENT_KIND, "kit")]
    diffusion = {width: {variant: fronts[("generic_nd", width, variant)] for variant in VARIANTS}
                 for width in DIFFUSION_WIDTHS}
    kind, width, reasons = pick(poly, diffusion)
    lines += [f"Pick: res_{kind} w {width:g} um", *[f"  {reason}" for reason in reasons],
              f"  (a win is an NF lower by more than {WIN_DB:g} dB at {DECIDING_CAP:g} uA and at no cap higher by "
              f"more than {WIN_DB:g} dB or without a feasible trial)", ""]

    # candidates at nine corners
    phase = time.perf_counter()
    chosen_nd = width if kind == "generic_nd" else min(
        (w for w in DIFFUSION_WIDTHS if diffusion[w]["kit"][DECIDING_CAP] is not None),
        key=lambda w: diffusion[w]["kit"][DECIDING_CAP]["nf_db"], default=None)
    candidates = {"present": (SIZING, None)}
    if poly[DECIDING_CAP] is None:
        lines.append(f"res_high_po has no feasible trial at {DECIDING_CAP:g} uA: no candidate to simulate")
    else:
        candidates["high_po"] = (ROOT / poly[DECIDING_CAP]["sizing"], poly[DECIDING_CAP])
    if chosen_nd is None:
        lines.append(f"res_generic_nd has no feasible trial at {DECIDING_CAP:g} uA at any width: no candidate")
    else:
        candidates[f"generic_nd w{chosen_nd:g}"] = (ROOT / diffusion[chosen_nd]["kit"][DECIDING_CAP]["sizing"],
                                                   diffusion[chosen_nd]["kit"][DECIDING_CAP])
    for name, (path, record) in candidates.items():
        if record is not None:
            case_kind, case_width = ("high_po", 0.69) if name == "high_po" else ("generic_nd", chosen_nd)
            lines += [f"Candidate {name} ({path.relative_to(ROOT)}, model worst NF {record['nf_db']:.2f} dB at "
                      f"{record['nf_corner']}, worst Idd {record['idd_ua']:.1f} uA):",
                      fragment(record["values"], case_kind, case_width), ""]
    simulated = {name: nine_corners(name.replace(" ", "_"), path, args.jobs) for name, (path, _) in candidates.items()}
    signoff_seconds = time.perf_counter() - phase
    lines += ["Nine corners on the schematic (signoff sim rf dc enable --schematic --samples 0, the kit's model);",
              "NF, S11, gain in dB, Idd and iota in uA, margin in mV, ton in us",
              *corner_table(simulated), ""]
    total = time.perf_counter() - started
    lines += [f"Wall time: {total:.0f} s ({passives_seconds:.0f} s reversed passives, {search_seconds:.0f} s searches, "
              f"{signoff_seconds:.0f} s nine-corner benches), {args.jobs} processes, nproc {os.cpu_count()}, "
              f"allowed cores {len(os.sched_getaffinity(0))}"]

    text = "\n".join(lines) + "\n"
    Path(args.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ChoiceError, passives.PassivesError, spice.SpiceError, corner_file.CornerError) as error:
        print(f"resistor_choice: {error}", file=sys.stderr)
        sys.exit(2)
