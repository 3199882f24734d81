"""Per-corner values of the kit's poly and diffusion resistors, MIM capacitor and transistor junctions."""
import argparse
import json
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import jinja2
import numpy as np

from clenza import corners as corner_file
from clenza import sizing, spice

FOLDER = Path("build/tables")
FILE_NAME = "passives.json"
FORMAT = 2
FREQUENCY = 433.92e6
TIMEOUT = 120
# the project's budget is two cores, whatever the machine shows
JOBS = 2

# resistors
KINDS = ("high_po", "xhigh_po")
RESISTOR_LENGTHS = (2.0, 10.0, 50.0)
# R is taken at zero bias with 1 mV across, so the kit's voltage factors are left out. Only
# res_xhigh_po has one in this kit (res_high_po's is commented out); by the kit's formula 0.5 V
# across a 4.59 um res_xhigh_po_1p41 lowers R by 0.10 %, and ngspice agrees.
SENSE_VOLTAGE = 1e-3
# the capacitance to body is a line through the outer lengths, checked on the middle one
LINE_TOLERANCE = 1e-4

# diffusion resistors: the kit's res_generic_nd takes any width, and its body is a junction, so its
# capacitance to body is measured at each reverse voltage of the junctions' grid
DIFFUSION_KINDS = sizing.DIFFUSION_KINDS
DIFFUSION_WIDTHS = sizing.DIFFUSION_WIDTHS
DIFFUSION_LENGTHS = sizing.DIFFUSION_LENGTHS

# MIM capacitor: two squares give ca and dw, the rectangle checks them
MIM_SQUARES = (5.0, 40.0)
MIM_CHECK = (10.0, 30.0)
MIM_TOLERANCE = 1e-4

# junctions: one two-finger device per geometry, drain on the inner strip as Magic draws it
JUNCTION_LENGTHS = {"nfet_01v8_lvt": 0.35, "pfet_01v8_lvt": 0.35, "pfet_01v8": 0.25, "nfet_01v8": 0.25}
SIDES = ("source", "drain")
REVERSE = np.round(np.arange(14) * 0.1, 6)
FINGER = 5.0
FINGERS = 2
STRIP = 0.29
AREA_STEP = 5.0
PERIMETER_STEP = 10.0
GEOMETRIES = ("base", "area", "perimeter")
# slopes from the ac currents and from BSIM4's capbs/capbd must agree this well
SLOPE_TOLERANCE = 0.01
VOLTAGE_SLACK = 1e-9

UNITS = {"a": "ohm", "b": "ohm/um", "c": "ohm um", "capacitance_offset": "F", "capacitance_per_um": "F/um",
         "ca": "F/um^2", "dw": "um", "reverse_v": "V", "cj": "F/um^2", "cjsw": "F/um", "cgate_edge": "F/um"}

# fields of each kind of line that the deck prints, the kind included
FIELDS = {"resistor": 5, "rcap": 5, "dres": 5, "dcap": 6, "mim": 4, "junction": 8}


class PassivesError(RuntimeError):
    pass


# the deck of one corner

def junction_geometry(geometry):
    """Areas (um^2) and perimeters (um) of source and drain for one of GEOMETRIES."""
    drain_area = STRIP * FINGER
    drain_perimeter = 2 * (FINGER + STRIP)
    area = AREA_STEP if geometry == "area" else 0.0
    perimeter = PERIMETER_STEP if geometry == "perimeter" else 0.0
    return dict(source=(2 * drain_area + area, 2 * drain_perimeter + perimeter),
                drain=(drain_area + area, drain_perimeter + perimeter))


def deck_text(corner):
    resistors = [dict(name=f"{kind}_{tag}_{index}", kind=kind, tag=tag, length=f"{length:g}")
                 for kind in KINDS for tag in sizing.RESISTOR_WIDTHS.values()
                 for index, length in enumerate(RESISTOR_LENGTHS)]
    diffusions = [dict(name=f"{kind}_{index}_{number}", kind=kind, w=f"{width:g}", length=f"{length:g}")
                  for kind in DIFFUSION_KINDS for index, width in enumerate(DIFFUSION_WIDTHS)
                  for number, length in enumerate(DIFFUSION_LENGTHS)]
    sizes = [(side, side) for side in MIM_SQUARES] + [MIM_CHECK]
    mims = [dict(name=str(index), w=f"{w:g}", l=f"{l:g}") for index, (w, l) in enumerate(sizes)]
    junctions = []
    for model, length in JUNCTION_LENGTHS.items():
        for geometry in GEOMETRIES:
            shape = junction_geometry(geometry)
            junctions.append(dict(
                name=f"{model}_{geometry}", model=model, geometry=geometry, length=f"{length:g}",
                width=f"{FINGERS * FINGER:g}", fingers=FINGERS, body="bp" if model.startswith("pfet") else "bn",
                as_=f"{shape['source'][0]:.6g}", ps=f"{shape['source'][1]:.6g}",
                ad=f"{shape['drain'][0]:.6g}", pd=f"{shape['drain'][1]:.6g}"))
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("passives.sp.j2").render(
        corner=corner, header=spice.corner_header(corner).rstrip("\n"), sense=f"{SENSE_VOLTAGE:g}",
        resistors=resistors, diffusions=diffusions, mims=mims, junctions=junctions, frequency=f"{FREQUENCY:.8g}",
        reverse=" ".join(f"{value:g}" for value in REVERSE))


# reading what the deck printed

def _expected_keys():
    keys = set()
    for kind in KINDS:
        for tag in sizing.RESISTOR_WIDTHS.values():
            for length in RESISTOR_LENGTHS:
                keys.add(("resistor", kind, tag, length))
                keys.add(("rcap", kind, tag, length))
    for kind in DIFFUSION_KINDS:
        for width in DIFFUSION_WIDTHS:
            for length in DIFFUSION_LENGTHS:
                keys.add(("dres", kind, width, length))
                keys.update(("dcap", kind, width, length, index) for index in range(REVERSE.size))
    for w, l in [(side, side) for side in MIM_SQUARES] + [MIM_CHECK]:
        keys.add(("mim", w, l))
    for model in JUNCTION_LENGTHS:
        for geometry in GEOMETRIES:
            for index in range(REVERSE.size):
                keys.add(("junction", model, geometry, index))
    return keys


def _numbers(fields, where, line):
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise PassivesError(f"unparsable line {where}: {line[:120]!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise PassivesError(f"not a finite number in {where}: {line[:120]!r}")
    return values


def _key(fields, where, line):
    """The measurement a line holds and its values; anything unexpected raises."""
    kind = fields[0] if fields else ""
    if kind in FIELDS and len(fields) != FIELDS[kind]:
        raise PassivesError(f"{kind} line of {len(fields)} fields, not {FIELDS[kind]}, in {where}: {line[:120]!r}")
    if kind in ("resistor", "rcap"):
        if fields[1] in KINDS and fields[2] in sizing.RESISTOR_WIDTHS.values():
            length, value = _numbers(fields[3:], where, line)
            return (kind, fields[1], fields[2], length), [value]
    elif kind in ("dres", "dcap"):
        if fields[1] in DIFFUSION_KINDS:
            width, length, *values = _numbers(fields[2:], where, line)
            if kind == "dres":
                return (kind, fields[1], width, length), values
            return (kind, fields[1], width, length, _grid_index(values[0], where)), values[1:]
    elif kind == "mim":
        w, l, value = _numbers(fields[1:], where, line)
        return ("mim", w, l), [value]
    elif kind == "junction":
        if fields[1] in JUNCTION_LENGTHS and fields[2] in GEOMETRIES:
            reverse, *values = _numbers(fields[3:], where, line)
            return ("junction", fields[1], fields[2], _grid_index(reverse, where)), values
    raise PassivesError(f"unparsable line {where}: {line[:120]!r}")


def _grid_index(reverse, where):
    index = np.flatnonzero(np.abs(REVERSE - reverse) < 1e-6)
    if index.size != 1:
        raise PassivesError(f"reverse voltage {reverse:g} is not on the grid in {where}")
    return int(index[0])


def parse(path, corner):
    """The fitted values of one corner from its passives.txt; a missing or extra line raises."""
    path = Path(path)
    label = f"passives at {corner['name']}"
    if not path.is_file():
        raise PassivesError(f"{label}: ngspice wrote no {path}")
    measured, finished = {}, False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path}:{number}"
        fields = line.split()
        if finished:
            raise PassivesError(f"{label}: line after the end in {where}: {line[:120]!r}")
        if fields == ["done"]:
            finished = True
            continue
        try:
            key, values = _key(fields, where, line)
        except PassivesError as error:
            raise PassivesError(f"{label}: {error}") from None
        if key in measured:
            raise PassivesError(f"{label}: measurement printed twice in {where}")
        measured[key] = values
    missing = _expected_keys() - set(measured)
    if missing or not finished:
        raise PassivesError(f"{label}: {len(missing)} measurements missing in {path}"
                            + ("" if finished else " and no end line; ngspice stopped early"))
    return dict(resistors=_resistors(measured, label), diffusion=_diffusions(measured, label),
                mim=_mim(measured, label), junctions=_junctions(measured, label))


def _resistors(measured, label):
    result = {}
    lengths = np.array(RESISTOR_LENGTHS)
    for kind in KINDS:
        result[kind] = {}
        for tag in sizing.RESISTOR_WIDTHS.values():
            name = f"res_{kind}_{tag}"
            ohms = np.array([measured[("resistor", kind, tag, length)][0] for length in RESISTOR_LENGTHS])
            farads = np.array([measured[("rcap", kind, tag, length)][0] for length in RESISTOR_LENGTHS])
            if (ohms <= 0).any() or (farads <= 0).any():
                raise PassivesError(f"{label}: {name} measured a resistance or capacitance that is not positive")

            # R(l) = a + b l + c/l through the three lengths
            a, b, c = np.linalg.solve(np.stack([np.ones(3), lengths, 1 / lengths], axis=1), ohms)

            slope = (farads[2] - farads[0]) / (lengths[2] - lengths[0])
            offset = farads[0] - slope * lengths[0]
            line = offset + slope * lengths[1]
            if abs(farads[1] - line) > LINE_TOLERANCE * farads[1]:
                raise PassivesError(f"{label}: {name} has {farads[1]:.6g} F to body at l {lengths[1]:g} um, "
                                    f"not the {line:.6g} F of the line through {lengths[0]:g} and "
                                    f"{lengths[2]:g} um")
            result[kind][tag] = dict(a=float(a), b=float(b), c=float(c), capacitance_offset=float(offset),
                                     capacitance_per_um=float(slope))
    return result


def _diffusions(measured, label):
    result = {}
    lengths = np.array(DIFFUSION_LENGTHS)
    for kind in DIFFUSION_KINDS:
        result[kind] = {}
        for width in DIFFUSION_WIDTHS:
            name = f"res_{kind} w {width:g} um"
            ohms = np.array([measured[("dres", kind, width, length)][0] for length in DIFFUSION_LENGTHS])
            farads = np.array([[measured[("dcap", kind, width, length, index)][0] for length in DIFFUSION_LENGTHS]
                               for index in range(REVERSE.size)])
            if (ohms <= 0).any() or (farads <= 0).any():
                raise PassivesError(f"{label}: {name} measured a resistance or capacitance that is not positive")
            a, b, c = np.linalg.solve(np.stack([np.ones(3), lengths, 1 / lengths], axis=1), ohms)

            # the capacitance to body is a line in the length at every reverse voltage
            slopes = (farads[:, 2] - farads[:, 0]) / (lengths[2] - lengths[0])
            offsets = farads[:, 0] - slopes * lengths[0]
            lines = offsets + slopes * lengths[1]
            worst = int(np.argmax(np.abs(farads[:, 1] - lines) / farads[:, 1]))
            if abs(farads[worst, 1] - lines[worst]) > LINE_TOLERANCE * farads[worst, 1]:
                raise PassivesError(f"{label}: {name} has {farads[worst, 1]:.6g} F to body at l {lengths[1]:g} um "
                                    f"and {REVERSE[worst]:g} V, not the {lines[worst]:.6g} F of the line through "
                                    f"{lengths[0]:g} and {lengths[2]:g} um")
            result[kind][f"{width:g}"] = dict(a=float(a), b=float(b), c=float(c),
                                              reverse_v=[float(value) for value in REVERSE],
                                              capacitance_offset=[float(value) for value in offsets],
                                              capacitance_per_um=[float(value) for value in slopes])
    return result


def _mim(measured, label):
    (small, large), (w, l) = MIM_SQUARES, MIM_CHECK
    farads = [measured[("mim", side, side)][0] for side in MIM_SQUARES]
    checked = measured[("mim", w, l)][0]
    if min(farads + [checked]) <= 0:
        raise PassivesError(f"{label}: a MIM capacitance is not positive")

    # the root of C is linear in the side of a square
    root_ca = (math.sqrt(farads[1]) - math.sqrt(farads[0])) / (large - small)
    dw = math.sqrt(farads[0]) / root_ca - small
    ca = root_ca ** 2
    expected = ca * (w + dw) * (l + dw)
    if abs(checked - expected) > MIM_TOLERANCE * checked:
        raise PassivesError(f"{label}: MIM {w:g} x {l:g} um measured {checked:.6g} F, not the "
                            f"{expected:.6g} F that ca and dw from the squares give")
    return dict(ca=ca, dw=dw)


def _junctions(measured, label):
    result = {}
    gate_edge = FINGERS * FINGER
    for model in JUNCTION_LENGTHS:
        entry = {"reverse_v": [float(value) for value in REVERSE]}
        for column, side in enumerate(SIDES):
            base_area, base_perimeter = junction_geometry("base")[side]
            slopes = {}
            # columns: ac current of source and drain, then capbs and capbd
            for source, offset in (("ac", 0), ("bsim4", 2)):
                values = {geometry: np.array([measured[("junction", model, geometry, index)][column + offset]
                                              for index in range(REVERSE.size)]) for geometry in GEOMETRIES}
                slopes[source] = ((values["area"] - values["base"]) / AREA_STEP,
                                  (values["perimeter"] - values["base"]) / PERIMETER_STEP, values["base"])
            cj, cjsw, _ = slopes["ac"]
            bsim_cj, bsim_cjsw, bsim_base = slopes["bsim4"]
            where = f"{label}: {model} {side}"
            if (cj <= 0).any() or (cjsw <= 0).any():
                raise PassivesError(f"{where}: a capacitance per area or perimeter is not positive")
            for name, ours, theirs in (("cj", cj, bsim_cj), ("cjsw", cjsw, bsim_cjsw)):
                worst = int(np.argmax(np.abs(ours - theirs) / np.abs(theirs)))
                if abs(ours[worst] - theirs[worst]) > SLOPE_TOLERANCE * abs(theirs[worst]):
                    raise PassivesError(f"{where}: {name} at {REVERSE[worst]:g} V is {ours[worst]:.6g} from the "
                                        f"ac currents but {theirs[worst]:.6g} from BSIM4's junction")

            # BSIM4 takes the gate edge out of the perimeter and charges it at its own rate
            edge = (bsim_base - bsim_cj * base_area - bsim_cjsw * base_perimeter) / gate_edge
            entry[side] = dict(cj=[float(value) for value in cj], cjsw=[float(value) for value in cjsw],
                               cgate_edge=[float(value) for value in edge])
        result[model] = entry
    return result


# measuring and writing

def measure(corner, folder):
    """Run the deck of one corner in folder (made afresh) and return its document."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    deck = folder / "passives.sp"
    label = f"passives at {corner['name']}"
    try:
        deck.write_text(deck_text(corner))
        code, log = spice.run(deck, TIMEOUT)
    except spice.SpiceError as error:
        raise PassivesError(f"{label}: {error}") from None
    if code != 0:
        raise PassivesError(f"{label}: ngspice stopped with exit code {code} in {folder}\n{spice.tail(log)}")
    values = parse(folder / "passives.txt", corner)
    return dict(format=FORMAT, corner=dict(corner), library=str(spice.library()), frequency=FREQUENCY,
                units=UNITS, **values)


def write(path, document):
    path = Path(path)
    partial = path.with_suffix(".partial.json")
    partial.write_text(json.dumps(document, indent=1) + "\n")
    os.replace(partial, path)


def build(folder=FOLDER, corners_path=corner_file.CORNERS_FILE, corner_names=None, jobs=None):
    """Measure the chosen corners into an existing tables folder, each file written whole."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PassivesError(f"no tables folder {folder} (make tables builds it)")
    try:
        everything = corner_file.load(corners_path)
        chosen = [corner_file.find(everything, name) for name in corner_names] if corner_names else everything
    except corner_file.CornerError as error:
        raise PassivesError(str(error)) from None
    written = []
    with ThreadPoolExecutor(max_workers=min(jobs or JOBS, JOBS)) as pool:
        futures = {pool.submit(measure, corner, folder / "runs" / corner["name"] / "passives"): corner
                   for corner in chosen}
        for future in as_completed(futures):
            corner = futures[future]
            document = future.result()
            (folder / corner["name"]).mkdir(exist_ok=True)
            write(folder / corner["name"] / FILE_NAME, document)
            written.append(folder / corner["name"] / FILE_NAME)
    return written


# reading

def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


class Passives:
    """One corner's values; lengths in um, results in ohm and F."""

    def __init__(self, document, corner, path):
        self.path, self.corner = Path(path), corner
        self._check(document)
        self.document = document
        self.resistors = document["resistors"]
        self.diffusion = document["diffusion"]
        self.mim_values = document["mim"]
        self.junctions = document["junctions"]

    def _fail(self, what):
        raise PassivesError(f"{self.path}: {what}")

    def _check(self, document):
        if not isinstance(document, dict):
            self._fail("not a passives file")
        if document.get("format") != FORMAT:
            self._fail(f"format {document.get('format')!r}, not {FORMAT}")
        theirs = document.get("corner")
        if not isinstance(theirs, dict):
            self._fail("missing entry corner")
        for key in ("name", "process", "vdd", "temp", "res", "cap"):
            if key not in theirs:
                self._fail(f"missing entry corner.{key}")
            if theirs[key] != self.corner[key]:
                self._fail(f"built for another corner ({key} {theirs[key]!r}, not {self.corner[key]!r})")
        if not isinstance(document.get("library"), str):
            self._fail("missing entry library")

        def entry(*keys):
            value = document
            for key in keys:
                value = value.get(key) if isinstance(value, dict) else None
            return value

        for kind in KINDS:
            for tag in sizing.RESISTOR_WIDTHS.values():
                for name in ("a", "b", "c", "capacitance_offset", "capacitance_per_um"):
                    if not _number(entry("resistors", kind, tag, name)):
                        self._fail(f"missing entry resistors.{kind}.{tag}.{name}")
        for kind in DIFFUSION_KINDS:
            for width in DIFFUSION_WIDTHS:
                where = f"diffusion.{kind}.{width:g}"
                for name in ("a", "b", "c"):
                    if not _number(entry("diffusion", kind, f"{width:g}", name)):
                        self._fail(f"missing entry {where}.{name}")
                grid = entry("diffusion", kind, f"{width:g}", "reverse_v")
                if (not isinstance(grid, list) or len(grid) < 2 or not all(map(_number, grid))
                        or any(high <= low for low, high in zip(grid, grid[1:]))):
                    self._fail(f"missing or garbled entry {where}.reverse_v")
                for name in ("capacitance_offset", "capacitance_per_um"):
                    values = entry("diffusion", kind, f"{width:g}", name)
                    if not isinstance(values, list) or len(values) != len(grid) or not all(map(_number, values)):
                        self._fail(f"missing or garbled entry {where}.{name}")
        for name in ("ca", "dw"):
            if not _number(entry("mim", name)):
                self._fail(f"missing entry mim.{name}")
        for model in JUNCTION_LENGTHS:
            grid = entry("junctions", model, "reverse_v")
            if (not isinstance(grid, list) or len(grid) < 2 or not all(map(_number, grid))
                    or any(high <= low for low, high in zip(grid, grid[1:]))):
                self._fail(f"missing or garbled entry junctions.{model}.reverse_v")
            for side in SIDES:
                for name in ("cj", "cjsw", "cgate_edge"):
                    values = entry("junctions", model, side, name)
                    if not isinstance(values, list) or len(values) != len(grid) or not all(map(_number, values)):
                        self._fail(f"missing or garbled entry junctions.{model}.{side}.{name}")

    def _resistor(self, kind, width):
        if kind not in KINDS:
            self._fail(f"no resistor kind {kind!r} (kinds: {', '.join(KINDS)})")
        tags = sizing.RESISTOR_WIDTHS
        if isinstance(width, str) and width in tags.values():
            return self.resistors[kind][width]
        if _number(width):
            for value, tag in tags.items():
                if abs(width - value) < 1e-9:
                    return self.resistors[kind][tag]
        self._fail(f"res_{kind} has no width {width!r} (widths {', '.join(f'{value:g}' for value in tags)} um)")

    def _length(self, value, what):
        if not _number(value) or value <= 0:
            self._fail(f"{what} must be a positive number of um ({value!r})")
        return float(value)

    def _diffusion(self, kind, width, length):
        if kind not in DIFFUSION_KINDS:
            self._fail(f"no resistor kind {kind!r} (kinds: {', '.join(KINDS + DIFFUSION_KINDS)})")
        found = [value for value in DIFFUSION_WIDTHS if _number(width) and abs(width - value) < 1e-9]
        if not found:
            self._fail(f"res_{kind} was measured at widths {', '.join(f'{value:g}' for value in DIFFUSION_WIDTHS)} um "
                       f"only, not {width!r}")
        length = self._length(length, f"res_{kind} length")
        low, high = DIFFUSION_LENGTHS[0], DIFFUSION_LENGTHS[-1]
        if not low - 1e-9 <= length <= high + 1e-9:
            self._fail(f"res_{kind} length {length:g} um lies outside the fit's {low:g} to {high:g} um")
        return self.diffusion[kind][f"{found[0]:g}"], length

    def resistance(self, kind, width, length):
        """Zero-bias resistance of res_KIND of a drawn width (0.69 or "0p69") and length."""
        if kind in DIFFUSION_KINDS:
            entry, length = self._diffusion(kind, width, length)
            return entry["a"] + entry["b"] * length + entry["c"] / length
        entry = self._resistor(kind, width)
        length = self._length(length, f"res_{kind} length")
        return entry["a"] + entry["b"] * length + entry["c"] / length

    def resistor_capacitance(self, kind, width, length):
        """Total capacitance to the body terminal; the kit puts half at each end."""
        entry = self._resistor(kind, width)
        length = self._length(length, f"res_{kind} length")
        return entry["capacitance_offset"] + entry["capacitance_per_um"] * length

    def diffusion_capacitance(self, kind, width, length, reverse_v):
        """Total capacitance of res_KIND to its body at a reverse voltage, by linear interpolation;
        the kit puts half at each end."""
        entry, length = self._diffusion(kind, width, length)
        grid = np.array(entry["reverse_v"])
        if not _number(reverse_v) or not grid[0] - VOLTAGE_SLACK <= reverse_v <= grid[-1] + VOLTAGE_SLACK:
            self._fail(f"res_{kind} at {reverse_v!r} V: reverse voltage outside the measured {grid[0]:g} to "
                       f"{grid[-1]:g} V")
        voltage = min(max(reverse_v, grid[0]), grid[-1])
        return float(np.interp(voltage, grid, entry["capacitance_offset"])
                     + np.interp(voltage, grid, entry["capacitance_per_um"]) * length)

    def mim(self, w, l):
        w, l = self._length(w, "MIM w"), self._length(l, "MIM l")
        dw = self.mim_values["dw"]
        return self.mim_values["ca"] * (w + dw) * (l + dw)

    def junction(self, model, side, area_um2, perimeter_um, reverse_v, gate_width_um=0.0):
        """Junction capacitance of one side at a reverse voltage, by linear interpolation.

        The perimeter is the one the netlist writes, gate edge included. BSIM4 charges the gate
        edge at its own, higher rate; pass the device's total width as gate_width_um to add it.
        """
        where = f"{model} {side} at {reverse_v!r} V"
        if model not in self.junctions:
            self._fail(f"{where}: no junctions of {model!r} (models: {', '.join(self.junctions)})")
        if side not in SIDES:
            self._fail(f"{where}: side must be one of {', '.join(SIDES)}")
        for name, value in (("area", area_um2), ("perimeter", perimeter_um), ("gate width", gate_width_um)):
            if not _number(value) or value < 0:
                self._fail(f"{where}: {name} must be a number of at least 0 ({value!r})")
        if perimeter_um < gate_width_um:
            self._fail(f"{where}: perimeter {perimeter_um:g} um is shorter than the gate edge {gate_width_um:g} um")
        entry = self.junctions[model]
        grid = np.array(entry["reverse_v"])
        if not _number(reverse_v) or not grid[0] - VOLTAGE_SLACK <= reverse_v <= grid[-1] + VOLTAGE_SLACK:
            self._fail(f"{where}: reverse voltage outside the measured {grid[0]:g} to {grid[-1]:g} V")
        voltage = min(max(reverse_v, grid[0]), grid[-1])
        values = {name: float(np.interp(voltage, grid, entry[side][name])) for name in ("cj", "cjsw", "cgate_edge")}
        return values["cj"] * area_um2 + values["cjsw"] * perimeter_um + values["cgate_edge"] * gate_width_um


def load(corner_name, folder=FOLDER, corners_path=corner_file.CORNERS_FILE):
    try:
        corner = corner_file.find(corner_file.load(corners_path), corner_name)
    except corner_file.CornerError as error:
        raise PassivesError(str(error)) from None
    path = Path(folder) / corner_name / FILE_NAME
    if not path.is_file():
        raise PassivesError(f"{path}: no such file (make tables or python -m clenza.passives writes it)")
    try:
        document = json.loads(path.read_text())
    except (UnicodeDecodeError, ValueError) as error:
        raise PassivesError(f"{path}: not valid JSON ({error})") from None
    return Passives(document, corner, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clenza.passives",
                                     description="measure the passives into an existing tables folder")
    parser.add_argument("--out", default=str(FOLDER))
    parser.add_argument("--corners", default=str(corner_file.CORNERS_FILE))
    parser.add_argument("--corner", action="append", help="one corner only (repeatable)")
    args = parser.parse_args(argv)
    try:
        for path in build(args.out, args.corners, args.corner):
            print(f"clenza passives: wrote {path}")
    except (PassivesError, spice.SpiceError) as error:
        print(f"clenza passives: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
