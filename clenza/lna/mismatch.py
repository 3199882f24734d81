"""Mismatch of the LNA: each device's sigma from the kit's own terms, and its share of the spread."""
import ast
import csv
import dataclasses
import hashlib
import math
import os
import re
from pathlib import Path

import numpy as np

from clenza import passives
from clenza.lna import model, op, parts

# Device groups of the block, by instance base name. Every instance belongs to exactly one.
GROUPS = {
    "constant-gm loop": ("MBN", "MBK", "MBP", "MBM", "RBIAS"),
    "gate bias": ("MPV", "MVB", "RVB"),
    "tail mirror": ("MPT", "MTR", "RTR", "CDT", "MTP", "MTN", "RDP", "RDN"),
    "core": ("M1P", "M1N", "M2P", "M2N", "RLP", "RLN", "RBP", "RBN", "CCP", "CCN"),
    "start-up, OTA sink and enable": ("MSU", "MSD", "MSI", "MOTA", "MH", "MIP", "MIN"),
}
GROUP_OF = {name: group for group, names in GROUPS.items() for name in names}

MODELS = "sky130A/libs.tech/combined/continuous"
FILES = {"global": "models_global.spice", "fet": "models_fet.spice", "resistor": "models_resistors.spice",
         "capacitor": "models_capacitors.spice"}
PREFIX = "sky130_fd_pr__"
CAPACITOR = "cap_mim_m3_1"

# the kit's mismatch draw, and the area under its root, as the kit writes them
DRAW = r"\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*AGAUSS\(0,1\.0,1\)"
FET_TERM = re.compile(r"(sw_mm_vth0_\w+)\s*" + DRAW + r"\s*/\s*sqrt\(l\*w\*mult\)")
BODY_TERM = re.compile(r"(sw_mm_\w+)\s*" + DRAW + r"\s*/\s*sqrt\(w\*l\*mult\)")
HEAD_TERM = re.compile(r"(sw_mm_\w+_head)\s*" + DRAW + r"\s*/\s*sqrt\(w\*mult\)")
CAPACITOR_TERM = re.compile(r"mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*AGAUSS\(0,1\.0,1\)\s*\*\s*(sw_mm_\w+)"
                            r"\s*/\s*sqrt\(wc\*lc\*mult\)")
PARAMETER = re.compile(r"^\+?\s*(\w+)\s*=\s*(\S+)")

# the figures whose spread the model predicts, by the name of Figures.summary or Idd
HALVES = {"gain": ("gain_p_db", "gain_n_db"), "s11": ("s11_p_db", "s11_n_db")}
WINDOW = 0.25


class MismatchError(RuntimeError):
    pass


# the kit's terms

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MismatchError("PDK_ROOT is not set")
    return Path(root) / MODELS


def _text(path):
    if not path.is_file():
        raise MismatchError(f"no kit model file {path}")
    return path.read_text(errors="replace")


def _joined(text):
    """Logical lines without comments, continuations joined."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _subcircuit(path, kind):
    """The logical lines of the kit's subcircuit of kind in path."""
    name = PREFIX + kind
    found, inside = [], False
    for line in _joined(_text(path)):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside = True
        if inside:
            found.append(line)
            if fields[0].lower() == ".ends":
                return found
    raise MismatchError(f"{kind}: no subcircuit {name} in {path}")


def _coefficient(name, kind, folder):
    path = folder / FILES["global"]
    for line in _text(path).splitlines():
        match = PARAMETER.match(line.strip())
        if match and match.group(1) == name:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MismatchError(f"{kind}: the mismatch coefficient {name} in {path} is not a number "
                                    f"({match.group(2)!r})") from None
            if not math.isfinite(value) or value < 0:
                raise MismatchError(f"{kind}: the mismatch coefficient {name} in {path} is {value!r}")
            return value
    raise MismatchError(f"{kind}: no mismatch coefficient {name} in {path}")


def _factor(expression, length, width, kind, path):
    """The value of a delvto factor, with l and w in um."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in ("l", "w"):
            return length if node.id == "l" else width
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Div) and right == 0:
                raise MismatchError(f"{kind}: the delvto factor in {path} divides by zero ({expression})")
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right,
                    ast.Div: left / (right or 1)}[type(node.op)]
        raise MismatchError(f"{kind}: cannot read the delvto factor in {path} ({expression})")
    try:
        return value(ast.parse(expression, mode="eval"))
    except SyntaxError:
        raise MismatchError(f"{kind}: cannot read the delvto factor in {path} ({expression})") from None


@dataclasses.dataclass
class Term:
    """One kind's mismatch terms in the kit; a kind without any has none of them."""
    kind: str
    path: Path
    coefficient: float = 0.0       # V um for a transistor, the relative body term's for a resistor
    head: float = 0.0              # a poly resistor's head term, relative over the root of its width
    factor: str = "1"              # what a transistor's delvto multiplies its term by, in l and w

    @property
    def modelled(self):
        return bool(self.coefficient or self.head)


def _fet_term(kind, folder):
    path = folder / FILES["fet"]
    text = " ".join(_subcircuit(path, kind))
    match = FET_TERM.search(text)
    if not match:
        raise MismatchError(f"{kind}: no threshold mismatch term in {path}")
    delvto = re.search(r"delvto\s*=\s*\{([^}]*)\}", text)
    if not delvto:
        raise MismatchError(f"{kind}: no delvto in {path}")
    coefficient = _coefficient(match.group(1), kind, folder)
    if match.group(0) in delvto.group(1):
        return Term(kind, path, coefficient)

    # the term stands in a parameter that delvto scales by the geometry
    holder = re.search(r"(\w+)\s*=\s*\{[^}]*" + re.escape(match.group(0)), text)
    scaled = holder and re.match(r"^\s*" + holder.group(1) + r"\s*\*(.*)$", delvto.group(1))
    if not scaled:
        raise MismatchError(f"{kind}: the mismatch term in {path} does not reach delvto as a read factor")
    return Term(kind, path, coefficient, factor=scaled.group(1).strip())


def _resistor_term(kind, folder):
    path = folder / FILES["resistor"]
    text = " ".join(_subcircuit(path, kind))
    if "MC_MM_SWITCH" not in text:
        return Term(kind, path)
    body, head = BODY_TERM.search(text), HEAD_TERM.search(text)
    if not body:
        raise MismatchError(f"{kind}: cannot read the body mismatch term in {path}")
    return Term(kind, path, _coefficient(body.group(1), kind, folder),
                _coefficient(head.group(1), kind, folder) if head else 0.0)


def _capacitor_term(folder):
    path = folder / FILES["capacitor"]
    text = " ".join(_subcircuit(path, CAPACITOR))
    match = CAPACITOR_TERM.search(text)
    if not match:
        raise MismatchError(f"{CAPACITOR}: no mismatch term in {path}")
    return Term(CAPACITOR, path, _coefficient(match.group(1), CAPACITOR, folder))


def kit_terms(circuit, folder=None):
    """The kit's term of every kind in the circuit, read from its model files."""
    folder = Path(folder) if folder is not None else kit_folder()
    terms = {}
    for fet in circuit.fets:
        if fet.model not in terms:
            terms[fet.model] = _fet_term(fet.model, folder)
    for resistor in circuit.resistors:
        kind = "res_" + resistor.kind
        if kind not in terms:
            terms[kind] = _resistor_term(kind, folder)
    if circuit.capacitors:
        terms[CAPACITOR] = _capacitor_term(folder)
    return terms


# one sigma of each element

@dataclasses.dataclass
class Element:
    name: str
    kind: str
    sigma: float       # V of threshold for a transistor, relative for a resistor or capacitor
    unit: str
    note: str = ""     # why it moves nothing, if it does not
    part: object = None   # the capacitor itself, where a layout splits one into units of one name


def fet_sigma(fet, term):
    """Threshold sigma of an element of count equal instances, V: the kit's term over the root of
    each instance's L W, and the instances' mean."""
    area = fet.length * fet.width
    if not area > 0:
        raise MismatchError(f"{fet.name} ({fet.model}): zero area (w {fet.width:g} um, l {fet.length:g} um)")
    factor = _factor(term.factor, fet.length, fet.width, fet.model, term.path)
    return factor * term.coefficient / math.sqrt(area) / math.sqrt(fet.count)


def resistor_sigma(resistor, term, corner_parts):
    """Relative sigma of a resistor: the body's term on its share and the head's on the rest."""
    area = resistor.width * resistor.length
    if not area > 0:
        raise MismatchError(f"{resistor.name} (res_{resistor.kind}): zero area "
                            f"(w {resistor.width:g} um, l {resistor.length:g} um)")
    if not term.modelled:
        return 0.0
    total = corner_parts.resistance(resistor)
    fit = corner_parts.passives._resistor(resistor.kind, resistor.width)
    body = min(max(fit["b"] * resistor.length / total, 0.0), 1.0)
    return math.hypot(body * term.coefficient / math.sqrt(area),
                      (1 - body) * term.head / math.sqrt(resistor.width))


def capacitor_sigma(capacitor, term, corner_parts):
    dw = corner_parts.passives.mim_values["dw"]
    area = (capacitor.width + dw) * (capacitor.length + dw)
    if not (capacitor.width > 0 and capacitor.length > 0 and area > 0):
        raise MismatchError(f"{capacitor.name} ({CAPACITOR}): zero area "
                            f"(w {capacitor.width:g} um, l {capacitor.length:g} um)")
    return term.coefficient / math.sqrt(area)


def elements(circuit, terms, corner_parts):
    """Every element of the circuit with its sigma and, where it moves nothing, why."""
    found = []
    for fet in circuit.fets:
        sigma = fet_sigma(fet, terms[fet.model])
        note = op.LEFT_OUT.get(fet.name, "")
        found.append(Element(fet.name, fet.model, sigma, "mV", f"left out of the operating point ({note})"
                             if note else ""))
    for resistor in circuit.resistors:
        term = terms["res_" + resistor.kind]
        sigma = resistor_sigma(resistor, term, corner_parts)
        note = "" if term.modelled else "the kit models it without a mismatch term"
        found.append(Element(resistor.name, "res_" + resistor.kind, sigma, "%", note))
    # the layout's MIM units keep their capacitor's name, and each draws its own offset
    units = {}
    for capacitor in circuit.capacitors:
        units[capacitor.name] = units.get(capacitor.name, 0) + 1
    seen = {}
    for capacitor in circuit.capacitors:
        name = capacitor.name
        if units[name] > 1:
            seen[name] = seen.get(name, -1) + 1
            name = f"{name}_{seen[name]}"
        found.append(Element(name, CAPACITOR, capacitor_sigma(capacitor, terms[CAPACITOR], corner_parts), "%",
                             part=capacitor))
    unknown = sorted({re.sub(r"_\d+$", "", element.name) for element in found} - set(GROUP_OF))
    if unknown:
        raise MismatchError(f"elements in no mismatch group: {', '.join(unknown)}")
    return found


# spread by one-sigma shifts

class ScaledParts(parts.Parts):
    """The corner's parts with one capacitor scaled, found by identity."""

    def __init__(self, base, capacitor, scale):
        super().__init__(base.passives, base.devices)
        self.capacitor, self.scale = capacitor, scale

    def mim(self, capacitor):
        return super().mim(capacitor) * (self.scale if capacitor is self.capacitor else 1.0)


def figures_of(point, network_figures):
    summary = network_figures.summary()
    found = {name: summary[name] for names in HALVES.values() for name in names}
    found["idd_ua"] = point.idd * 1e6
    return found


def quadrature(values):
    return math.sqrt(sum(value * value for value in values))


def largest(contributions, count=3):
    """The count largest of name -> contribution by magnitude, largest first."""
    return sorted(contributions.items(), key=lambda item: (-abs(item[1]), item[0]))[:count]


@dataclasses.dataclass
class Spread:
    corner: str
    nominal: dict
    elements: list
    changes: dict     # element name -> figure -> change for one sigma

    def contributions(self, figure):
        """Element -> change of figure for one sigma of that element. Figures: idd (%), each half's
        (gain_p_db ...), and the common part and difference of gain and s11 (gain_common, gain_difference)."""
        for key, (first, second) in HALVES.items():
            if figure in (f"{key}_common", f"{key}_difference"):
                sign = 1 if figure.endswith("common") else -1
                return {element: (changes[first] + sign * changes[second]) / 2
                        for element, changes in self.changes.items()}
        if figure == "idd":
            return {element: changes["idd_ua"] / self.nominal["idd_ua"] * 100
                    for element, changes in self.changes.items()}
        if figure not in self.nominal:
            raise MismatchError(f"no figure {figure}")
        return {element: changes[figure] for element, changes in self.changes.items()}

    def sigma(self, figure):
        return quadrature(self.contributions(figure).values())

    def groups(self, figure):
        """Group -> its share of the sigma of figure, in quadrature over its elements."""
        contributions = self.contributions(figure)
        return {group: quadrature(value for name, value in contributions.items()
                                  if GROUP_OF.get(re.sub(r"_\d+$", "", name)) == group)
                for group in GROUPS}


FIGURES = ("idd", "gain_p_db", "gain_n_db", "gain_common", "gain_difference", "s11_p_db", "s11_n_db",
           "s11_common", "s11_difference")


def spread(circuit, share, corner, devices, corner_parts, seeds, folder=None):
    """The change of each figure for one sigma of each element, by central differences."""
    terms = kit_terms(circuit, folder)
    found = elements(circuit, terms, corner_parts)
    resistances = {resistor.name: corner_parts.resistance(resistor) for resistor in circuit.resistors}

    def evaluate(offsets=None, scaled=None, capacitor=None, scale=1.0):
        values = dict(resistances)
        values.update(scaled or {})
        point = op.solve(circuit, devices, values, corner, start, offsets)
        used = ScaledParts(corner_parts, capacitor, scale) if capacitor is not None else corner_parts
        return figures_of(point, model.analyse(model.build(circuit, point, used, model.Options(), share)))

    start = seeds
    point = op.solve(circuit, devices, resistances, corner, seeds)
    nominal = figures_of(point, model.analyse(model.build(circuit, point, corner_parts, model.Options(), share)))
    # the shifted solves start from the nominal point
    start = {node: voltage / corner["vdd"] for node, voltage in point.voltages.items()}

    changes = {}
    for element in found:
        if element.note or element.sigma == 0:
            changes[element.name] = {name: 0.0 for name in nominal}
            continue
        shifted = []
        for sign in (1, -1):
            step = sign * element.sigma
            if element.kind == CAPACITOR:
                shifted.append(evaluate(capacitor=element.part, scale=1 + step))
            elif element.kind.startswith("res_"):
                shifted.append(evaluate(scaled={element.name: resistances[element.name] * (1 + step)}))
            else:
                shifted.append(evaluate(offsets={element.name: step}))
        changes[element.name] = {name: (shifted[0][name] - shifted[1][name]) / 2 for name in nominal}
    return Spread(corner["name"], nominal, found, changes)


# the report and the check against samples

LABELS = {"idd": ("Idd", "%"), "gain_p_db": ("gain p", "dB"), "gain_n_db": ("gain n", "dB"),
          "gain_common": ("gain common", "dB"), "gain_difference": ("gain difference", "dB"),
          "s11_p_db": ("S11 p", "dB"), "s11_n_db": ("S11 n", "dB"), "s11_common": ("S11 common", "dB"),
          "s11_difference": ("S11 difference", "dB")}


def report(result):
    """Predicted sigmas, their three largest contributors, the groups, and what moves nothing."""
    lines = [f"mismatch at {result.corner}: one sigma of each element's kit term, summed in quadrature "
             f"(common = (p + n) / 2, difference = (p - n) / 2)", ""]
    lines.append(f"{'figure':<16} {'sigma':>8}  largest contributors")
    for figure in FIGURES:
        label, unit = LABELS[figure]
        top = ", ".join(f"{name} {abs(value):.3f}" for name, value in largest(result.contributions(figure)))
        lines.append(f"{label:<16} {result.sigma(figure):8.3f}  {unit:<3} {top}")
    lines += ["", "shares by group, sigma:"]
    shown = ("idd", "gain_common", "gain_difference", "s11_common", "s11_difference")
    lines.append(f"{'group':<30} " + " ".join(f"{LABELS[figure][0]:>15}" for figure in shown))
    for group in GROUPS:
        lines.append(f"{group:<30} " + " ".join(f"{result.groups(figure)[group]:15.3f}" for figure in shown))
    lines += ["", "element sigmas (threshold mV, resistance or capacitance %):"]
    lines.append("  " + ", ".join(f"{element.name} {element.sigma * (1e3 if element.unit == 'mV' else 100):.3g}"
                                  for element in result.elements))
    silent = [element for element in result.elements if element.note]
    for element in silent:
        lines.append(f"  {element.name} ({element.kind}): no change, {element.note}")
    return "\n".join(lines)


def sample_sigma(values, what):
    values = [float(value) for value in values]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise MismatchError(f"{what}: {len(values)} usable samples, a sigma needs at least two finite values")
    return float(np.std(values, ddof=1))


def compare(predicted, sampled, window=WINDOW):
    """(figure, predicted, sampled, ratio, within) for each sampled figure; a zero or missing
    sample sigma is undecided, so it misses."""
    rows = []
    for figure, measured in sampled.items():
        if figure not in predicted:
            raise MismatchError(f"no prediction for {figure}")
        value = predicted[figure]
        ratio = value / measured if measured > 0 else math.inf
        rows.append((figure, value, measured, ratio, abs(ratio - 1) <= window))
    return rows


# sampled sigmas from sign-off's runs

HALF_ROWS = ("gain_p_db", "gain_n_db", "s11_p_db", "s11_n_db")
HEADER = ["row", "where", "value", "unit", "netlist"]


def read_samples(path, corner="tt", rows=HALF_ROWS):
    """Row -> {sample: value} of each mismatch sample at corner in a spec/values.csv, and the netlist
    it names. Every row needs the same samples."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"no sample values at {path}")
    pattern = re.compile(rf"^{re.escape(corner)} sample (\d+)$")
    found = {row: {} for row in rows}
    netlists = set()
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != HEADER:
            raise MismatchError(f"{path}: the first line is not {','.join(HEADER)}")
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(HEADER):
                raise MismatchError(f"{path} line {number}: {len(fields)} fields, not {len(HEADER)}")
            row, where, value = fields[:3]
            match = pattern.match(where)
            if row not in found or not match:
                continue
            try:
                number_value = float(value)
            except ValueError:
                raise MismatchError(f"{path} line {number}: {row} {where} is not a number ({value!r})") from None
            sample = int(match.group(1))
            if sample in found[row]:
                raise MismatchError(f"{path} line {number}: {row} {where} appears twice")
            found[row][sample] = number_value
            netlists.add(fields[4])
    samples = {row: sorted(values) for row, values in found.items()}
    for row, numbers in samples.items():
        if len(numbers) < 2:
            raise MismatchError(f"{path}: {len(numbers)} samples of {row} at {corner}, a sigma needs at least two")
        if numbers != samples[rows[0]]:
            raise MismatchError(f"{path}: {row} and {rows[0]} hold different samples")
    if len(netlists) != 1:
        raise MismatchError(f"{path}: the samples name netlists {', '.join(sorted(netlists)) or 'none'}")
    return found, netlists.pop()


def read_dc_runs(folder, corner="tt", figure="idd_ua"):
    """Sample -> figure from the run log of each mismatch sample of a dc bench's runs."""
    folder = Path(folder)
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    line = re.compile(rf"^{figure}\s*=\s*(\S+)\s*$", re.M)
    found = {}
    runs = sorted(path for path in folder.iterdir() if pattern.match(path.name)) if folder.is_dir() else []
    if not runs:
        raise MismatchError(f"no {corner} mismatch runs under {folder}")
    for run in runs:
        log = run / "run.log"
        values = line.findall(log.read_text(errors="replace")) if log.is_file() else []
        if len(values) != 1:
            raise MismatchError(f"{log}: {len(values)} lines of {figure}, not one")
        try:
            found[int(pattern.match(run.name).group(1))] = float(values[0])
        except ValueError:
            raise MismatchError(f"{log}: {figure} is not a number ({values[0]!r})") from None
    if len(found) < 2:
        raise MismatchError(f"{folder}: {len(found)} samples, a sigma needs at least two")
    return found


def sampled_sigmas(samples, idd=None):
    """Sample sigma (ddof 1) of each per-half row, and of Idd in % of its mean."""
    found = {row: sample_sigma(values.values(), row) for row, values in samples.items()}
    if idd is not None:
        values = list(idd.values())
        mean = float(np.mean(values))
        if not mean > 0:
            raise MismatchError(f"Idd samples average {mean:g} uA")
        found["idd"] = sample_sigma(values, "Idd") / mean * 100
    return found


def check(result, sampled, netlist, listed=(), window=WINDOW):
    """Lines of the comparison and whether it holds; a miss holds only where pending lists it, and
    a listed miss that no longer misses fails, so that its row is removed."""
    predicted = {figure: result.sigma(figure) for figure in sampled}
    lines = [f"predicted against sampled sigma at {result.corner} ({netlist}), within {window:.0%}:",
             f"{'figure':<12} {'predicted':>10} {'sampled':>10} {'ratio':>7}  verdict"]
    holds = True
    for figure, value, measured, ratio, within in compare(predicted, sampled, window):
        key = f"clenza:misses:mismatch_{netlist}_{figure}"
        if within:
            verdict = "within"
            if key in listed:
                verdict, holds = f"within, but {key} is listed", False
        elif key in listed:
            verdict = f"missed, listed as {key}"
        else:
            verdict, holds = "MISSED", False
        unit = "%" if figure == "idd" else "dB"
        lines.append(f"{figure:<12} {value:8.3f}{unit:>2} {measured:8.3f}{unit:>2} {ratio:7.3f}  {verdict}")
    return lines, holds


def pending_keys(path):
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"no pending list at {path}")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


# the study's one-group runs

STUDY_COLUMNS = ("idd_%", "gain_cm", "gain_diff", "s11_cm", "s11_diff", "gain_p", "gain_n", "s11_p", "s11_n")


def read_study(path, netlist_text):
    """Group -> column -> sampled sigma from the study's results, which must be of this netlist."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no study results")
    lines = path.read_text().splitlines()
    digest = hashlib.sha256(netlist_text.encode()).hexdigest()
    stamp = next((line.split()[-1] for line in lines if re.match(r"^# \S+ sha256 \w+$", line)), None)
    if stamp is None:
        raise MismatchError(f"{path}: no netlist digest")
    if stamp != digest:
        raise MismatchError(f"{path}: made on another netlist (sha256 {stamp[:12]}, now {digest[:12]}); "
                            "run the study again")
    try:
        start = lines.index("sigma")
    except ValueError:
        raise MismatchError(f"{path}: no sigma table") from None
    header = lines[start + 1].split() if start + 1 < len(lines) else []
    if header[1:] != list(STUDY_COLUMNS):
        raise MismatchError(f"{path}: sigma table's columns are {' '.join(header[1:])}")
    found = {}
    for number, line in enumerate(lines[start + 2:], start + 3):
        if not line.strip():
            break
        words = line.split()
        name = " ".join(words[:-len(STUDY_COLUMNS)])
        try:
            values = [float(word) for word in words[-len(STUDY_COLUMNS):]]
        except ValueError:
            raise MismatchError(f"{path}:{number}: not a row of numbers: {line.strip()}") from None
        if len(words) <= len(STUDY_COLUMNS) or not all(math.isfinite(value) for value in values):
            raise MismatchError(f"{path}:{number}: not a row of numbers: {line.strip()}")
        found[name] = dict(zip(STUDY_COLUMNS, values))
    missing = [group for group in GROUPS if group not in found]
    if missing:
        raise MismatchError(f"{path}: no run for {', '.join(missing)}")
    return {group: found[group] for group in GROUPS}


def largest_group(shares):
    """The group with the largest share, from group -> sigma; a tie is undecided and fails."""
    ranked = sorted(shares.items(), key=lambda item: -item[1])
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        raise MismatchError(f"groups {ranked[0][0]} and {ranked[1][0]} tie at {ranked[0][1]:g}")
    return ranked[0][0]
