"""Corner lookup tables of the kit's transistors, with the channel noise ngspice reports."""
import json
import math
import os
import shutil
import sys
import zipfile
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import jinja2
import numpy as np
from scipy.interpolate import RegularGridInterpolator

from clenza import corners as corner_file
from clenza import passives, sizing, spice

BOLTZMANN = 1.380649e-23
FOLDER = Path("build/tables")
SIZING = Path("design/lna/sizing.toml")

LENGTHS = {
    "nfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0),
    "pfet_01v8": (0.25, 0.5),
}
GATE_STEP = 0.03
GATE = np.round(np.arange(43) * GATE_STEP, 6)
DRAIN = np.array([0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.26])
BODY = np.array([0.0, 0.25, 0.5, 0.75])
AXES = ("length", "vgs", "vds", "vsb")
FREQUENCY = 433.92e6
DEFAULT_FINGER = 5.0
TIMEOUT = 300
# the project's budget is two cores, whatever the machine shows
JOBS = 2

# operating-point parameters read from the BSIM4 instance, in the order the deck prints them
PARAMETERS = ("id", "gm", "gmbs", "gds", "vth", "vdsat")
# C_xy is the charge derivative -dQx/dVy from the terminal currents; cdg, csg, cds and csd are the
# transcapacitances that make the matrix unsymmetric (Cdg is not Cgd in saturation)
CAPACITANCES = ("cgs", "cgd", "csb", "cdb", "cgb", "cdg", "csg", "cds", "csd")
STORED = ("id", "gm", "gmb", "gds", "vth", "vdsat", "cgg", "cgs", "cgd", "cgb", "csb", "cdb", "cdg", "csg",
          "cds", "csd", "sid", "sflicker", "gd0")
DERIVED = ("gamma", "alpha", "gamma_alpha", "ft", "gm_id")
UNITS = {
    "id": "A", "gm": "S", "gmb": "S", "gds": "S", "vth": "V", "vdsat": "V",
    "cgg": "F", "cgs": "F", "cgd": "F", "cgb": "F", "csb": "F", "cdb": "F",
    "cdg": "F", "csg": "F", "cds": "F", "csd": "F",
    "sid": "A^2/Hz", "sflicker": "A^2/Hz", "gd0": "S",
    "gamma": "1", "alpha": "1", "gamma_alpha": "1", "ft": "Hz", "gm_id": "1/V",
    "length": "um", "vgs": "V", "vds": "V", "vsb": "V", "width": "um",
}
# quantities that scale with the width; lookups give them per um
PER_WIDTH = {"id", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cgb", "csb", "cdb", "cdg", "csg", "cds", "csd",
             "sid", "sflicker", "gd0"}


class TableError(RuntimeError):
    pass


# finger width of the unit

def unit_fingers(sizing_path=SIZING):
    """Finger width for each device's table: that of its widest role in the sizing file."""
    try:
        devices = sizing.load(sizing_path)["devices"]
    except sizing.SizingError as error:
        raise TableError(f"cannot read the sizing: {error}") from None
    widest = {}
    for device in devices.values():
        total = device["w"] * device["nf"] * device["count"]
        if device["model"] in LENGTHS and total > widest.get(device["model"], (0, 0))[0]:
            widest[device["model"]] = (total, float(device["w"]))
    return {device: widest.get(device, (0, DEFAULT_FINGER))[1] for device in LENGTHS}


# Roles that get no table at their own finger width: the start-up branch and the enable inverter,
# which the LNA model leaves out of its operating point.
WITHOUT_TABLE = ("msu", "msd", "msi", "mip", "min")


def finger_widths(sizing_path=SIZING):
    """Each device's finger widths in the sizing besides its unit's, for tables of their own."""
    try:
        devices = sizing.load(sizing_path)["devices"]
    except sizing.SizingError as error:
        raise TableError(f"cannot read the sizing: {error}") from None
    units = unit_fingers(sizing_path)
    found = {device: set() for device in LENGTHS}
    for role, device in devices.items():
        if device["model"] in LENGTHS and role not in WITHOUT_TABLE and device["w"] != units[device["model"]]:
            found[device["model"]].add(float(device["w"]))
    return {device: sorted(widths) for device, widths in found.items()}


def file_name(device, finger=None):
    """DEVICE.npz for the unit's finger width, DEVICE_fW.npz for another."""
    return f"{device}.npz" if finger is None else f"{device}_f{finger:g}.npz"


# the deck of one process

def _deck_text(device, corner, length, finger):
    sign = "-" if device.startswith("pfet") else ""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    # two fingers, drain on the inner strip as the netlist draws the input devices and tails
    strip = 0.29
    return environment.get_template("table.sp.j2").render(
        device=device, corner=corner, length=f"{length:g}", finger=f"{finger:g}",
        width=f"{2 * finger:g}", library=spice.library(),
        ad=f"{strip * finger:.6g}", as_=f"{2 * strip * finger:.6g}",
        pd=f"{2 * (finger + strip):.6g}", ps=f"{4 * (finger + strip):.6g}",
        body_values=" ".join(_signed(-value if sign == "" else value) for value in BODY),
        drain_values=" ".join(_signed(value if sign == "" else -value) for value in DRAIN),
        sign=sign, gate_count=len(GATE), gate_step=f"{GATE_STEP:g}", frequency=f"{FREQUENCY:.8g}",
        parameters=PARAMETERS)


def _signed(value):
    return "0" if value == 0 else f"{value:g}"


# reading what the deck printed

def _index(axis, value, where, name):
    position = np.flatnonzero(np.abs(axis - value) < 1e-6)
    if position.size != 1:
        raise TableError(f"{where}: {name} {value:g} is not on the grid")
    return int(position[0])


def parse(path, device, corner, length):
    """The arrays of one process from its table.txt; any unread or missing point raises."""
    path = Path(path)
    label = f"{device} at {corner['name']}, L {length:g} um"
    if not path.is_file():
        raise TableError(f"{label}: ngspice wrote no {path}")
    shape = (len(BODY), len(DRAIN), len(GATE))
    values = {name: np.full(shape, np.nan) for name in PARAMETERS + ("nid", "nflicker") + CAPACITANCES}
    gd0 = np.full((len(BODY), len(GATE)), np.nan)
    seen, zero_seen, finished = set(), set(), False
    caps_seen = {name: set() for name in CAPACITANCES}

    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path}:{number}"
        fields = line.split()
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise TableError(f"{label}: unparsable line {where}: {line[:120]!r}") from None
        if any(not math.isfinite(value) for value in numbers):
            raise TableError(f"{label}: not a finite number in {where}: {line[:120]!r}")
        if finished:
            raise TableError(f"{label}: line after the end in {where}: {line[:120]!r}")
        if fields[:1] == ["point"] and len(numbers) == 3 + len(PARAMETERS) + 2:
            body, drain, gate = (abs(value) for value in numbers[:3])
            key = (_index(BODY, body, where, "Vsb"), _index(DRAIN, drain, where, "Vds"),
                   _index(GATE, gate, where, "Vgs"))
            if key in seen:
                raise TableError(f"{label}: point printed twice in {where}")
            seen.add(key)
            for name, value in zip(PARAMETERS + ("nid", "nflicker"), numbers[3:]):
                values[name][key] = value
        elif fields[:1] and fields[0] in CAPACITANCES and len(numbers) == 4:
            body, drain, gate = (abs(value) for value in numbers[:3])
            key = (_index(BODY, body, where, "Vsb"), _index(DRAIN, drain, where, "Vds"),
                   _index(GATE, gate, where, "Vgs"))
            if key in caps_seen[fields[0]]:
                raise TableError(f"{label}: {fields[0]} printed twice in {where}")
            caps_seen[fields[0]].add(key)
            values[fields[0]][key] = numbers[3]
        elif fields[:1] == ["zero"] and len(numbers) == 3:
            key = (_index(BODY, abs(numbers[0]), where, "Vsb"), _index(GATE, abs(numbers[1]), where, "Vgs"))
            if key in zero_seen:
                raise TableError(f"{label}: zero-bias point printed twice in {where}")
            zero_seen.add(key)
            gd0[key] = numbers[2]
        elif fields == ["done"]:
            finished = True
        else:
            raise TableError(f"{label}: unparsable line {where}: {line[:120]!r}")

    missing = (math.prod(shape) * (1 + len(CAPACITANCES)) - len(seen) - sum(map(len, caps_seen.values()))
               + gd0.size - len(zero_seen))
    if missing or not finished:
        raise TableError(f"{label}: {missing} bias points missing in {path}"
                         + ("" if finished else " and no end line; ngspice stopped early"))

    # the gate's charge balance gives cgg as the sum of its three capacitances
    table = dict(
        id=np.abs(values["id"]), gm=values["gm"], gmb=values["gmbs"], gds=values["gds"],
        vth=np.abs(values["vth"]), vdsat=np.abs(values["vdsat"]),
        cgg=values["cgs"] + values["cgd"] + values["cgb"], cgs=values["cgs"], cgd=values["cgd"],
        cgb=values["cgb"], csb=values["csb"], cdb=values["cdb"], cdg=values["cdg"], csg=values["csg"],
        cds=values["cds"], csd=values["csd"],
        sid=values["nid"] ** 2, sflicker=values["nflicker"] ** 2,
        gd0=np.broadcast_to(gd0[:, None, :], shape).copy())
    return table


# the build

def _progress(done, total, label):
    width = 30
    filled = width * done // total
    bar = f"tables [{'#' * filled}{'.' * (width - filled)}] {done}/{total} {label}"
    if sys.stderr.isatty():
        print("\r" + bar.ljust(90), end="" if done < total else "\n", file=sys.stderr, flush=True)
    else:
        print(bar, file=sys.stderr, flush=True)


def _job(staging, device, corner, length, finger, name):
    folder = staging / "runs" / corner["name"] / name.removesuffix(".npz") / f"L{length:g}"
    folder.mkdir(parents=True)
    deck = folder / "table.sp"
    deck.write_text(_deck_text(device, corner, length, finger))
    label = f"{device} at {corner['name']}, L {length:g} um"
    try:
        code, log = spice.run(deck, TIMEOUT)
    except spice.SpiceError as error:
        raise TableError(f"{label}: {error}") from None
    if code != 0:
        raise TableError(f"{label}: ngspice stopped with exit code {code} in {folder}\n{spice.tail(log)}")
    return parse(folder / "table.txt", device, corner, length)


def _passives_job(staging, corner):
    try:
        return passives.measure(corner, staging / "runs" / corner["name"] / "passives")
    except passives.PassivesError as error:
        raise TableError(str(error)) from None


def _write(path, device, corner, finger, lengths, parts):
    arrays = {name: np.stack([parts[length][name] for length in lengths]) for name in STORED}
    metadata = dict(device=device, corner=corner, finger_width=finger, fingers=2,
                    unit_width=2 * finger, units=UNITS, frequency=FREQUENCY,
                    library=str(spice.library()), axes=list(AXES))
    partial = path.with_suffix(".partial.npz")
    np.savez(partial, length=np.array(lengths), vgs=GATE, vds=DRAIN, vsb=BODY,
             metadata=np.array(json.dumps(metadata)), **arrays)
    os.replace(partial, path)


def build(folder=FOLDER, corners_path=corner_file.CORNERS_FILE, sizing_path=SIZING, devices=None,
          corner_names=None, jobs=None):
    """Build every table into folder; on any failure nothing of this build is left in place."""
    all_corners = corner_file.load(corners_path)
    chosen = [corner_file.find(all_corners, name) for name in corner_names] if corner_names else all_corners
    devices = list(devices) if devices else list(LENGTHS)
    kit = spice.kit_devices()
    for device in devices:
        if device not in kit:
            raise TableError(f"{device}: not a transistor of the kit's combined library")
        if device not in LENGTHS:
            raise TableError(f"{device}: no table grid for it (grids: {', '.join(LENGTHS)})")
    units = unit_fingers(sizing_path)
    others = finger_widths(sizing_path)
    # (device, finger, file) of every table
    kinds = [(device, units[device], file_name(device)) for device in devices]
    kinds += [(device, finger, file_name(device, finger)) for device in devices for finger in others[device]]
    jobs = jobs or JOBS

    folder = Path(folder)
    staging = folder.with_name(folder.name + ".partial")
    failed = folder.with_name(folder.name + ".failed")
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)

    results = {}
    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {}
            for corner in chosen:
                for device, finger, name in kinds:
                    for length in LENGTHS[device]:
                        job = pool.submit(_job, staging, device, corner, length, finger, name)
                        futures[job] = (name, corner["name"], length)
            # one deck of passives per corner, after its tables
            for corner in chosen:
                futures[pool.submit(_passives_job, staging, corner)] = ("passives", corner["name"], None)
            total = len(futures)
            pending = set(futures)
            while pending:
                done, pending = wait(pending, return_when=FIRST_EXCEPTION)
                for future in done:
                    if future.exception() is not None:
                        for other in pending:
                            other.cancel()
                        raise future.exception()
                    results[futures[future]] = future.result()
                    device, name, length = futures[future]
                    _progress(len(results), total, f"{device} {name}" + ("" if length is None else f" L {length:g}"))
        for corner in chosen:
            (staging / corner["name"]).mkdir(exist_ok=True)
            for device, finger, name in kinds:
                parts = {length: results[(name, corner["name"], length)] for length in LENGTHS[device]}
                _write(staging / corner["name"] / name, device, corner, finger, LENGTHS[device], parts)
            passives.write(staging / corner["name"] / passives.FILE_NAME, results[("passives", corner["name"], None)])
        # the stamp make waits for, written last
        written = [*staging.rglob("*.npz"), *staging.glob(f"*/{passives.FILE_NAME}")]
        listing = sorted(str(path.relative_to(staging)) for path in written)
        (staging / "done").write_text("\n".join(listing) + "\n")
    except BaseException:
        for stray in [*staging.rglob("*.npz"), *staging.glob(f"*/{passives.FILE_NAME}")]:
            stray.unlink()
        shutil.rmtree(failed, ignore_errors=True)
        staging.rename(failed)
        raise

    shutil.rmtree(failed, ignore_errors=True)
    shutil.rmtree(folder, ignore_errors=True)
    staging.rename(folder)
    return folder


# lookups

class Table:
    """One device at one corner; lookups are per um of width for the quantities that scale."""

    def __init__(self, path, device, corner):
        path = Path(path)
        where = f"{device} at {corner['name']}"
        if not path.is_file():
            raise TableError(f"{where}: no table {path} (make tables builds it)")
        try:
            with np.load(path, allow_pickle=False) as data:
                stored = {name: np.array(data[name]) for name in STORED + AXES + ("metadata",)}
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{where}: {path} is not a complete table ({error})") from None
        try:
            metadata = json.loads(str(stored.pop("metadata")))
        except ValueError:
            raise TableError(f"{where}: {path} has garbled metadata") from None
        if metadata.get("device") != device:
            raise TableError(f"{where}: {path} holds {metadata.get('device')!r}, not {device}")
        theirs = metadata.get("corner", {})
        for key in ("name", "process", "vdd", "temp"):
            if theirs.get(key) != corner[key]:
                raise TableError(f"{where}: {path} was built for another corner "
                                 f"({key} {theirs.get(key)!r}, not {corner[key]!r})")
        self.axes = [stored.pop(name) for name in AXES]
        shape = tuple(axis.size for axis in self.axes)
        # stored order is (length, vsb, vds, vgs)
        order = (shape[0], shape[3], shape[2], shape[1])
        for name in STORED:
            if stored[name].shape != order:
                raise TableError(f"{where}: {path}: {name} has shape {stored[name].shape}, not {order}")
        self.device, self.corner, self.metadata, self.path = device, corner, metadata, path
        self.unit_width = float(metadata["unit_width"])
        self.kelvin = corner["temp"] + 273.15
        self.data = {name: np.transpose(stored[name], (0, 3, 2, 1)) for name in STORED}
        self.data.update(self._derived())
        self._interpolators = {}

    def _derived(self):
        data = self.data
        with np.errstate(divide="ignore", invalid="ignore"):
            gamma = data["sid"] / (4 * BOLTZMANN * self.kelvin * data["gd0"])
            alpha = data["gm"] / data["gd0"]
            return dict(gamma=gamma, alpha=alpha, gamma_alpha=gamma / alpha,
                        ft=data["gm"] / (2 * math.pi * data["cgg"]), gm_id=data["gm"] / data["id"])

    def grid(self, axis):
        return self.axes[AXES.index(axis)]

    def values(self, quantity):
        """The quantity on the grid, (length, vgs, vds, vsb), per um where it scales."""
        if quantity not in self.data:
            raise TableError(f"{self.device} at {self.corner['name']}: no quantity {quantity!r}")
        scale = self.unit_width if quantity in PER_WIDTH else 1.0
        return self.data[quantity] / scale

    def lookup(self, quantity, length, vgs, vds, vsb=0.0):
        """Linear interpolation inside the grid; a point outside it raises."""
        values = self.values(quantity)
        point = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (length, vgs, vds, vsb)))
        for axis, name, requested in zip(self.axes, AXES, point):
            if np.isnan(requested).any():
                raise TableError(f"{self.device} at {self.corner['name']}: {name} is NaN")
            low, high = axis.min(), axis.max()
            outside = (requested < low - 1e-9) | (requested > high + 1e-9)
            if outside.any():
                bad = requested[outside].flat[0]
                raise TableError(f"{self.device} at {self.corner['name']}: {name} {bad:g} "
                                 f"{UNITS[name]} is outside the table's {low:g} to {high:g}")
        if quantity not in self._interpolators:
            self._interpolators[quantity] = RegularGridInterpolator(tuple(self.axes), values, method="linear")
        clipped = [np.clip(requested, axis.min(), axis.max()) for axis, requested in zip(self.axes, point)]
        result = self._interpolators[quantity](np.stack(clipped, axis=-1))
        return float(result[0]) if point[0].ndim == 0 else result


# Loaded tables by file, device and corner, each with the file's stamp when it was read. A table
# is read again once its file changes (a rebuild replaces it), so a stale one is never served.
_LOADED = {}


def _stamp(status):
    return status.st_dev, status.st_ino, status.st_mtime_ns, status.st_ctime_ns, status.st_size


def _read(path, device, corner):
    """The Table of a file, shared with every earlier caller while the file is unchanged.

    Callers share the object, so its arrays are made read-only; its metadata, corner and axes
    are shared as well and must not be changed.
    """
    path = Path(path)
    try:
        status = path.stat()
    except OSError:
        return Table(path, device, corner)
    key = (str(path.resolve()), str(path), device, tuple(sorted(corner.items())))
    found = _LOADED.get(key)
    if found is not None and found[0] == _stamp(status):
        return found[1]
    # the stamp is taken before the read, so a file replaced meanwhile is read again next time
    table = Table(path, device, corner)
    for array in [*table.axes, *table.data.values()]:
        array.flags.writeable = False
    _LOADED[key] = (_stamp(status), table)
    return table


# the corner file as last read, by path, with its stamp
_CORNERS = {}


def _corners(path):
    path = Path(path)
    try:
        stamp = _stamp(path.stat())
    except OSError:
        return corner_file.load(path)
    key = str(path.resolve())
    found = _CORNERS.get(key)
    if found is None or found[0] != stamp:
        found = _CORNERS[key] = (stamp, corner_file.load(path))
    return found[1]


def load(device, corner_name, folder=FOLDER, corners_path=corner_file.CORNERS_FILE, finger=None):
    """The device's table at a corner; with finger, the one whose unit has that finger width.

    The table is shared with other callers and read again only when its file changes (see _read).
    """
    corner = corner_file.find(_corners(corners_path), corner_name)
    folder = Path(folder) / corner_name
    if finger is None:
        return _read(folder / file_name(device), device, corner)
    unit = _read(folder / file_name(device), device, corner)
    if abs(float(unit.metadata["finger_width"]) - finger) < 1e-6:
        return unit
    path = folder / file_name(device, finger)
    if not path.is_file():
        raise TableError(f"{device} at {corner_name}: no table of {finger:g} um fingers ({path}); make tables "
                         f"builds one for every finger width of the sizing")
    table = _read(path, device, corner)
    if abs(float(table.metadata["finger_width"]) - finger) > 1e-6:
        raise TableError(f"{device} at {corner_name}: {path} holds {table.metadata['finger_width']!r} um "
                         f"fingers, not {finger:g}")
    return table
