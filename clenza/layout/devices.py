"""Geometry of the cells that Magic's sky130 generators draw, in each cell's own um.

The numbers follow the generators in the kit's sky130A.tcl for the options written here (both
gate contacts, full metal, no arrays); tests/test_layout.py compares them with Magic's cells.
"""
import dataclasses
import math
import re

from clenza import sizing
from clenza.layout.schematic import LayoutError
from clenza.stack import CONTACTED, SHARED

GRID = 0.005
MIM_MAX = 30.0
CAPM_CLEAR = 1.34


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclasses.dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    def moved(self, x, y, flip):
        x0, x1 = (x - self.x1, x - self.x0) if flip else (x + self.x0, x + self.x1)
        return Rect(self.layer, x0, y + self.y0, x1, y + self.y1)


@dataclasses.dataclass(frozen=True)
class Pin:
    """Where a terminal's vertical stub starts: via1 at each of ys on metal 1, or a metal 4 lead."""

    terminal: str
    x: float
    ys: tuple
    layer: str = "m1"
    width: float = 0.0


@dataclasses.dataclass
class Device:
    """A device cell: from a kit generator, or painted from body when generator is empty."""

    generator: str
    options: list
    terminals: tuple
    extent: tuple
    pins: list
    paint: list
    body: list = dataclasses.field(default_factory=list)

    @property
    def key(self):
        return (self.generator, tuple(self.options))


def _bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def mos(model, w, l, nf, guard):
    """A transistor of nf fingers of width w, centred on the cell's origin."""
    if not re.fullmatch(r"[np]fet_01v8(_lvt)?", model):
        raise LayoutError(f"no generator is known for {model}")
    pfet = model.startswith("p")
    gate_contact = 0.32 if pfet else 0.275
    half = l / 2 if nf == 1 else max(l, 0.185) / 2
    pitch = 2 * half + 0.29
    strips = [(j - nf / 2) * pitch for j in range(nf + 1)]
    fingers = [(k - (nf - 1) / 2) * pitch for k in range(nf)]
    pad = max(l - 0.16, 0.17) + 0.12
    gate_y = w / 2 + gate_contact
    core = (nf - 1) * pitch + 2 * half + 0.58
    gate_x = strips[0] - 0.6
    via_y = max(w / 2 - 0.18, 0.0)

    # gate bars over both rows of poly contacts, and the stub beside the device
    paint = [Rect("m1", gate_x - 0.18, y - 0.115, fingers[-1] + pad / 2, y + 0.115) for y in (-gate_y, gate_y)]
    pins = [Pin("d" if j % 2 == 0 else "s", x, (via_y,)) for j, x in enumerate(strips)]
    pins.append(Pin("g", gate_x, (-gate_y, gate_y)))
    terminals = ("d", "g", "s", "b")

    if guard:
        ring_x = (core + 0.85) / 2
        ring_y = (w + 2 * (gate_contact + 0.165) + 0.69) / 2
        body_x = strips[-1] + 0.6
        paint.append(Rect("m1", ring_x - 0.3, ring_y - 0.115, body_x + 0.18, ring_y + 0.115))
        pins.append(Pin("b", body_x, (ring_y,)))
        extent = _bounds([(-ring_x - 0.3, -ring_y - 0.3, ring_x + 0.3, ring_y + 0.3),
                          (gate_x - 0.2, 0, body_x + 0.2, 0)])
    else:
        extent = _bounds([(-core / 2 - 0.2, -gate_y - 0.2, core / 2 + 0.2, gate_y + 0.2),
                          (gate_x - 0.2, 0, strips[-1] + 0.2, 0)])

    mark = 1 if guard else 0
    options = [("w", snap(w)), ("l", snap(l)), ("m", 1), ("nf", nf), ("diffcov", 100), ("polycov", 100),
               ("guard", mark), ("glc", mark), ("grc", mark), ("gtc", mark), ("gbc", mark),
               ("tbcov", 100), ("rlcov", 100), ("topc", 1), ("botc", 1), ("poverlap", 0), ("doverlap", 1),
               ("lmin", 0.35 if model == "pfet_01v8_lvt" else 0.15), ("wmin", 0.42), ("full_metal", 1),
               ("viasrc", 100), ("viadrn", 100), ("viagate", 100),
               ("viagb", 0), ("viagr", 0), ("viagl", 0), ("viagt", 100 if guard else 0)]
    return Device(f"sky130::sky130_fd_pr__{model}", options, terminals, extent, pins, paint)


# where each kind's cell puts its ring's centre lines and its end contacts, beyond the body's half
# width (x) and half length (y)
RESISTOR_OFFSETS = {
    "poly": dict(ring_x=0.565, ring_y=2.645, terminal_y=1.04),
    "diffusion": dict(ring_x=0.525, ring_y=1.04, terminal_y=0.27),
}
DIFFUSION_RESISTORS = ("res_generic_nd",)


def resistor(model, w, l):
    """A straight resistor in its own p-tap ring, current along y.

    The poly resistors (res_high_po, res_xhigh_po) come in drawn widths; the n+ diffusion resistor
    res_generic_nd is drawn at the widths that the sizing file allows. Even at its longest (200 um)
    a straight diffusion resistor keeps the block within the area row, so none is drawn as a snake.
    """
    if re.fullmatch(r"res_x?high_po_\dp\d\d", model):
        offsets = RESISTOR_OFFSETS["poly"]
        special = [("n_guard", 0), ("hv_guard", 0)]
    elif model in DIFFUSION_RESISTORS:
        if w not in sizing.DIFFUSION_WIDTHS:
            widths = ", ".join(f"{width:g}" for width in sizing.DIFFUSION_WIDTHS)
            raise LayoutError(f"{model} is drawn at widths {widths} um only, not {w:g}")
        offsets = RESISTOR_OFFSETS["diffusion"]
        special = [("roverlap", 0), ("endcov", 100)]
    else:
        raise LayoutError(f"no generator is known for {model}")
    terminal_y = l / 2 + offsets["terminal_y"]
    ring_y = l / 2 + offsets["ring_y"]
    ring_x = w / 2 + offsets["ring_x"]

    # the lower end is brought over the ring to a stub of its own on the left
    paint = [Rect("m1", -ring_x - 0.18, -terminal_y - 0.13, 0.13, -terminal_y + 0.13)]
    pins = [Pin("a", 0.0, (terminal_y,)), Pin("b", -ring_x, (-terminal_y,)), Pin("body", ring_x, (ring_y,))]
    extent = (-ring_x - 0.235, -ring_y - 0.305, ring_x + 0.235, ring_y + 0.305)
    options = [("w", snap(w)), ("l", snap(l)), ("m", 1), ("nx", 1), ("dummy", 0),
               ("guard", 1), ("glc", 1), ("grc", 1), ("gtc", 1), ("gbc", 1), ("snake", 0),
               ("full_metal", 1), *special, ("vias", 1),
               ("viagb", 0), ("viagt", 100), ("viagl", 0), ("viagr", 0)]
    return Device(f"sky130::sky130_fd_pr__{model}", options, ("a", "b", "body"), extent, pins, paint)


def mim_units(w, l):
    """Equal units in one column for a capacitor, each within the generator's 30 um."""
    # Sides are kept on a 0.01 um grid, so that the generator's centred plate has its edges on the
    # 0.005 um grid without rounding.
    if w <= MIM_MAX and l <= MIM_MAX:
        return 1, round(w, 2), round(l, 2)
    count = math.ceil(w * l / MIM_MAX ** 2)
    side = round(math.sqrt(w * l / count), 2)
    if abs(count * side * side / (w * l) - 1) > 0.005:
        raise LayoutError(f"a {w} x {l} um MIM capacitor cannot be split into {count} equal squares")
    return count, side, side


def capacitor(model, w, l):
    """cap_mim_m3_1 as a column of units; both plates are led up on metal 4."""
    if model != "cap_mim_m3_1":
        raise LayoutError(f"no generator is known for {model}")
    count, unit_w, unit_l = mim_units(w, l)
    # The generator centres the cell on the bottom plate with its contact strip on the right.
    centre = -0.73
    pitch = unit_l + 1.6
    top = (count - 1) / 2 * pitch + unit_l / 2
    strip = centre + unit_w / 2 + 1.4
    pins = [Pin("top", centre, (top - 1.0,), "m4", 0.8), Pin("bottom", strip, (top - 1.0,), "m4", 0.48)]
    # The extent keeps unrelated metal 3 at least 1.34 um from the capm (capm.11); on the right it
    # also holds the bottom plate's contact strip, 1.66 um out.
    extent = tuple(map(snap, (centre - unit_w / 2 - CAPM_CLEAR, -top - CAPM_CLEAR,
                              centre + unit_w / 2 + max(1.66, CAPM_CLEAR), top + CAPM_CLEAR)))
    options = [("w", unit_w), ("l", unit_l), ("nx", 1), ("ny", count), ("dummy", 0), ("square", 0),
               ("dc", 0), ("bconnect", 1), ("tconnect", 1), ("ccov", 100),
               ("lmin", 2.0), ("wmin", 2.0), ("lmax", MIM_MAX), ("wmax", MIM_MAX)]
    return Device(f"sky130::sky130_fd_pr__{model}", options, ("top", "bottom"), extent, pins, [])


def of(instance, guard=True):
    """The drawn device of a netlist instance."""
    model = instance.model
    if re.fullmatch(r"[np]fet_01v8(_lvt)?", model):
        nf = int(instance.value("nf"))
        return mos(model, instance.value("w") / nf, instance.value("l"), nf, guard)
    if model in DIFFUSION_RESISTORS:
        w, l = instance.value("w"), instance.value("l")
        try:
            return resistor(model, w, l)
        except LayoutError as error:
            raise LayoutError(f"{instance.name}: {error}") from None
    if model.startswith("res_"):
        tag = re.fullmatch(r"res_x?high_po_(\d)p(\d\d)", model)
        if not tag:
            raise LayoutError(f"{instance.name}: no width in {model}")
        return resistor(model, float(f"{tag[1]}.{tag[2]}"), instance.value("l"))
    if model.startswith("cap_mim"):
        return capacitor(model, instance.value("w"), instance.value("l"))
    raise LayoutError(f"{instance.name}: no generator is known for {model}")


# rule values of the stacked unit (sky130 periphery rules)
LICON = 0.17
DIFF_AROUND_LICON = 0.06
LI_AROUND_LICON = 0.08
POLY_AROUND_LICON = 0.08
M1_AROUND_MCON = (0.03, 0.06)
GATE_PAD = 0.3
PAD_PITCH = 0.5
GATE_STUB = 0.6
BAR = 0.23
VIA_FROM_EDGE = 0.18


def stacked(model, w, l, count):
    """A unit of count stacked slices painted from the kit's layers, centred on its diffusion.

    The input gates are contacted at both ends on bars at GATE_PAD beyond the diffusion, the
    cascode gates on bars one PAD_PITCH further out, and both bars run to stubs on the left.
    """
    # Magic's poly.7 rule holds a plain nfet's diffusion 0.25 um past its gate, so only the lvt
    # device, which that rule does not list, can share a 0.21 um node
    if model != "nfet_01v8_lvt":
        raise LayoutError(f"stacked slices are drawn for an nfet_01v8_lvt input only, not {model}")
    if count < 2 or count % 2:
        raise LayoutError(f"a stacked unit holds an even number of slices, not {count}")
    gate_layer = "nfetlvt"

    strips, gates, x = [("in", CONTACTED / 2)], [], CONTACTED
    for index in range(count):
        first, second = ("g1", "g2") if index % 2 == 0 else ("g2", "g1")
        gates.append((first, x + l / 2))
        x += l + SHARED
        gates.append((second, x + l / 2))
        x += l
        strips.append(("out" if index % 2 == 0 else "in", x + CONTACTED / 2))
        x += CONTACTED
    centre = x / 2
    strips = [(terminal, snap(at - centre)) for terminal, at in strips]
    gates = [(terminal, snap(at - centre)) for terminal, at in gates]
    left, half = -centre, w / 2

    pad_y = {"g1": half + GATE_PAD, "g2": half + GATE_PAD + PAD_PITCH}
    stub_x = {"g1": left - GATE_STUB, "g2": left - 2 * GATE_STUB}
    body = [Rect("ndiff", left, -half, centre, half)]

    # gates with a contact at each end
    for terminal, at in gates:
        top = pad_y[terminal] + LICON / 2 + POLY_AROUND_LICON
        body.append(Rect("poly", at - l / 2, -top, at + l / 2, top))
    for terminal, at in gates:
        for y in (-pad_y[terminal], pad_y[terminal]):
            contact = (at - l / 2 + POLY_AROUND_LICON, y - LICON / 2, at + l / 2 - POLY_AROUND_LICON, y + LICON / 2)
            body += [Rect("pc", *contact), Rect("li", at - l / 2, contact[1], at + l / 2, contact[3]),
                     Rect("mcon", *contact),
                     Rect("m1", contact[0] - M1_AROUND_MCON[1], y - BAR / 2, contact[2] + M1_AROUND_MCON[1], y + BAR / 2)]

    # source and drain strips, contacted along their length
    reach = half - DIFF_AROUND_LICON
    for _, at in strips:
        contact = (at - LICON / 2, -reach, at + LICON / 2, reach)
        body += [Rect("ndc", *contact), Rect("li", contact[0], -reach - LI_AROUND_LICON, contact[2], reach + LI_AROUND_LICON),
                 Rect("mcon", *contact),
                 Rect("m1", contact[0] - M1_AROUND_MCON[0], -half, contact[2] + M1_AROUND_MCON[0], half)]

    # gate bars out to their stubs
    pins = []
    for terminal in ("g1", "g2"):
        last = max(at for name, at in gates if name == terminal) + l / 2 - POLY_AROUND_LICON + M1_AROUND_MCON[1]
        for y in (-pad_y[terminal], pad_y[terminal]):
            body.append(Rect("m1", stub_x[terminal] - 0.18, y - BAR / 2, last, y + BAR / 2))
        pins.append(Pin(terminal, stub_x[terminal], (-pad_y[terminal], pad_y[terminal])))
    pins += [Pin(terminal, at, (half - VIA_FROM_EDGE,)) for terminal, at in strips]

    # channels last, so that the contacts' diffusion does not paint over them
    body += [Rect(gate_layer, at - l / 2, -half, at + l / 2, half) for _, at in gates]

    reach_y = pad_y["g2"] + BAR / 2 + 0.2
    extent = tuple(map(snap, (stub_x["g2"] - 0.35, -reach_y, centre + 0.2, reach_y)))
    options = [("w", snap(w)), ("l", snap(l)), ("slices", count), ("gate", gate_layer)]
    return Device("", options, ("in", "out", "g1", "g2", "b"), extent, pins, [], body)
