"""Reading and checking design/lna/sizing.toml."""
import math
import tomllib
from pathlib import Path

from clenza import stack

RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
DEVICE_MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8")

DEVICE_ROLES = ("m1", "m2", "mt", "mtr", "mvb", "mbn", "mbk", "mbp", "mpt", "mpv", "mota",
                "msu", "msd", "msi", "mh", "mip", "min")
RESISTOR_ROLES = ("rl", "rb", "rd", "rtr", "rbias", "rvb")
RESISTOR_KINDS = ("xhigh_po", "high_po", "generic_nd")
# The n+ diffusion resistor takes any drawn width; the design uses those that the passives deck
# measures, over the lengths of its fit.
DIFFUSION_KINDS = ("generic_nd",)
DIFFUSION_WIDTHS = (0.5, 1.0, 2.0)
DIFFUSION_LENGTHS = (5.0, 50.0, 200.0)
CAPACITOR_ROLES = ("cc", "cdec")
INPUT_TYPES = ("nfet", "pfet")
LVT_MIN_LENGTH = 0.35


class SizingError(ValueError):
    pass


def _number(table, key, where, integer=False):
    if key not in table:
        raise SizingError(f"{where}.{key}: missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where}.{key}: not a number ({value!r})")
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}.{key}: must be positive ({value!r})")
    if integer and (not isinstance(value, int)):
        raise SizingError(f"{where}.{key}: must be a whole number ({value!r})")
    return value


def check_slices(design):
    """The input and cascode fingers stand in one diffusion, one slice each, as the layout draws them."""
    input_device, cascode = design["devices"]["m1"], design["devices"]["m2"]
    for role, device in (("m1", input_device), ("m2", cascode)):
        if device["nf"] != 1:
            raise SizingError(f"device.{role}.nf: a stacked slice has one finger ({device['nf']!r})")
    if cascode["w"] != input_device["w"]:
        raise SizingError(f"device.m2.w: the cascode finger takes the input finger's width "
                          f"{input_device['w']!r} ({cascode['w']!r})")
    if cascode["count"] != input_device["count"]:
        raise SizingError(f"device.m2.count: one cascode finger for each input finger, "
                          f"{input_device['count']!r} ({cascode['count']!r})")
    if input_device["count"] % (2 * stack.UNITS):
        raise SizingError(f"device.m1.count: the slices are drawn as {stack.UNITS} units a side of an "
                          f"even count, so a multiple of {2 * stack.UNITS} ({input_device['count']!r})")


def load(path):
    """The design of a sizing file; a refusal names the file and the field."""
    path = Path(path)
    try:
        return _load(path)
    except SizingError as error:
        if str(error).startswith(f"{path}:"):
            raise
        raise SizingError(f"{path}: {error}") from None


def _load(path):
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not a TOML file ({error})") from None

    devices, resistors, capacitors = {}, {}, {}
    input_type = data.get("lna", {}).get("input")
    if input_type not in INPUT_TYPES:
        raise SizingError(f"lna.input: not one of {', '.join(INPUT_TYPES)} ({input_type!r})")
    for role in DEVICE_ROLES:
        table = data.get("device", {}).get(role)
        where = f"device.{role}"
        if not isinstance(table, dict):
            raise SizingError(f"{where}: missing")
        model = table.get("model")
        if model not in DEVICE_MODELS:
            raise SizingError(f"{where}.model: not one of {', '.join(DEVICE_MODELS)} ({model!r})")
        devices[role] = dict(model=model, w=_number(table, "w", where), l=_number(table, "l", where),
                             nf=_number(table, "nf", where, integer=True),
                             count=_number(table, "count", where, integer=True))
        # Magic draws a finger centred on its cell, so a width off the 0.01 um grid is rounded and
        # its diffusion can miss the contacts that the layout places
        if abs(devices[role]["w"] * 100 - round(devices[role]["w"] * 100)) > 1e-6:
            raise SizingError(f"{where}.w: finger widths are drawn on a 0.01 um grid ({devices[role]['w']!r})")
        # the tables and the model cover the lvt devices from 0.35 um only
        if model.endswith("_lvt") and devices[role]["l"] < LVT_MIN_LENGTH:
            raise SizingError(f"{where}.l: {model} is drawn at {LVT_MIN_LENGTH} um or longer "
                              f"({devices[role]['l']!r})")
    for role in RESISTOR_ROLES:
        table = data.get("resistor", {}).get(role)
        where = f"resistor.{role}"
        if not isinstance(table, dict):
            raise SizingError(f"{where}: missing")
        kind = table.get("kind")
        if kind not in RESISTOR_KINDS:
            raise SizingError(f"{where}.kind: not one of {', '.join(RESISTOR_KINDS)} ({kind!r})")
        w = _number(table, "w", where)
        length = _number(table, "l", where)
        if kind in DIFFUSION_KINDS:
            if w not in DIFFUSION_WIDTHS:
                raise SizingError(f"{where}.w: res_{kind} is measured at widths {list(DIFFUSION_WIDTHS)} only ({w!r})")
            low, high = DIFFUSION_LENGTHS[0], DIFFUSION_LENGTHS[-1]
            if not low <= length <= high:
                raise SizingError(f"{where}.l: res_{kind} is fitted from {low:g} to {high:g} um only ({length!r})")
            resistors[role] = dict(kind=kind, w=w, l=length, tag=None)
            continue
        if w not in RESISTOR_WIDTHS:
            raise SizingError(f"{where}.w: res_{kind} comes in widths {sorted(RESISTOR_WIDTHS)} only ({w!r})")
        resistors[role] = dict(kind=kind, w=w, l=length, tag=RESISTOR_WIDTHS[w])
    for role in CAPACITOR_ROLES:
        table = data.get("capacitor", {}).get(role)
        where = f"capacitor.{role}"
        if not isinstance(table, dict):
            raise SizingError(f"{where}: missing")
        capacitors[role] = dict(w=_number(table, "w", where), l=_number(table, "l", where))
    if not devices["m1"]["model"].startswith(input_type):
        raise SizingError(f"device.m1.model: a {input_type} input pair cannot be {devices['m1']['model']}")
    return dict(input=input_type, devices=devices, resistors=resistors, capacitors=capacitors,
                source=str(path))
