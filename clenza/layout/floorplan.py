"""Rows of devices mirrored about x = 0, with the input pair interleaved in its own ring.

Each half's devices are found by name (M1P_0 is role m1 on the inp side); every other device is
shared and sits in the middle of the row for its kind. Sizes and counts come from the netlist.
"""
import dataclasses
import re

from clenza import stack
from clenza.layout import devices
from clenza.layout.devices import Pin, Rect
from clenza.layout.schematic import LayoutError

# core roles that come in P and N twins
SIDED = {
    "m1": r"XM1([PN])(?:_(\d+))?",
    "m2": r"XM2([PN])(?:_(\d+))?",
    "mt": r"XMT([PN])(?:_(\d+))?",
    "rd": r"XRD([PN])(?:_(\d+))?",
    "rl": r"XRL([PN])(?:_(\d+))?",
    "rb": r"XRB([PN])(?:_(\d+))?",
    "cc": r"XCC([PN])(?:_(\d+))?",
}


@dataclasses.dataclass(frozen=True)
class RowSpec:
    name: str
    sides: tuple = ()
    shared: str = ""
    gap: float = 0.5


# bottom to top; the capacitors stay lowest, so that no spine on metal 4 crosses them
ROWS = (
    RowSpec("capacitors", sides=("cc",), shared="capacitor", gap=1.0),
    RowSpec("tails", sides=("mt", "rd")),
    RowSpec("pair", sides=("m1",)),
    RowSpec("loads", sides=("rl",)),
    RowSpec("resistors", sides=("rb",), shared="resistor"),
    RowSpec("nfets", shared="nfet"),
    RowSpec("pfets", shared="pfet", gap=1.4),
)

# The constant-gm loop's devices are drawn as common-centroid groups in the middle of their rows:
# the outer device's instances split in two about the inner's, so that a gradient across the row
# moves both by the same amount.
CENTROID = (("MBK", "MBN"), ("MBP", "MBM"))

# Capacitance on the input (drain of mt) costs noise figure at 433 MHz, and on the output (second
# end of rl) gain. Those terminals take the inner diffusion strips of a transistor, or the upper end
# of a resistor, whose stub is the shortest.
INNER = {"mt": "d", "rl": "b"}
STACKED = ("m1", "m2")

PAIR_GAP = 0.5
RING_MARGIN = 0.6
# widths of the pair ring's layers across its centre line; contacts stop short of the corners
RING_LAYERS = {"tap": 0.29, "contact": 0.17, "li": 0.23, "mcon": 0.17, "m1": 0.29}
RING_HALF = 0.35


@dataclasses.dataclass
class Placement:
    name: str
    device: devices.Device
    nets: dict
    x: float = 0.0
    y: float = 0.0
    flip: bool = False
    cell: str = "lna"
    role: str = ""
    side: str = ""
    members: list = dataclasses.field(default_factory=list)

    @property
    def extent(self):
        x0, y0, x1, y1 = self.device.extent
        if self.flip:
            x0, x1 = -x1, -x0
        return (self.x + x0, self.y + y0, self.x + x1, self.y + y1)

    def pins(self):
        for pin in self.device.pins:
            x = self.x - pin.x if self.flip else self.x + pin.x
            yield self.nets[pin.terminal], dataclasses.replace(pin, x=x, ys=tuple(self.y + y for y in pin.ys))

    def paint(self):
        return [rect.moved(self.x, self.y, self.flip) for rect in self.device.paint]


@dataclasses.dataclass
class Row:
    name: str
    placements: list
    ring: list = dataclasses.field(default_factory=list)
    ring_pins: list = dataclasses.field(default_factory=list)
    y: float = 0.0

    @property
    def extent(self):
        boxes = [one.extent for one in self.placements] + [(r.x0, r.y0, r.x1, r.y1) for r in self.ring]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    def shift(self, dy):
        for one in self.placements:
            one.y += dy
        self.ring = [Rect(r.layer, r.x0, r.y0 + dy, r.x1, r.y1 + dy) for r in self.ring]
        self.ring_pins = [(net, dataclasses.replace(pin, ys=tuple(y + dy for y in pin.ys))) for net, pin in self.ring_pins]
        self.y += dy

    def pins(self):
        for one in self.placements:
            yield from one.pins()
        yield from self.ring_pins


def classify(instance):
    """(role, side, index) of a core device, or (kind, '', 0) of a shared one."""
    for role, pattern in SIDED.items():
        match = re.fullmatch(pattern, instance.name, re.I)
        if match:
            return role, match[1].upper(), int(match[2] or 0)
    if instance.model.startswith("cap_"):
        return "capacitor", "", 0
    if instance.model.startswith("res_"):
        return "resistor", "", 0
    return instance.model[:4], "", 0


def _placement(instance, role="", side="", guard=True):
    device = devices.of(instance, guard=guard)
    if len(instance.nodes) != len(device.terminals):
        raise LayoutError(f"{instance.name} has {len(instance.nodes)} nodes, its device {len(device.terminals)}")
    nets = dict(zip(device.terminals, instance.nodes))
    inner, wanted = ("s" if "s" in nets else "a"), INNER.get(role)
    if wanted and wanted != inner:
        nets[inner], nets[wanted] = nets[wanted], nets[inner]
    return Placement(instance.name, device, nets, role=role, side=side)


def _put(one, left, flip):
    """Place one with its extent's left edge at x = left."""
    x0, _, x1, _ = one.device.extent
    one.flip = flip
    one.x = devices.snap(left + x1 if flip else left - x0)
    one.y = devices.snap(-one.device.extent[1])


def _width(one):
    return one.device.extent[2] - one.device.extent[0]


def _twins(found, role):
    sides = {side: sorted(((index, one) for (r, side_, index), one in found if r == role and side_ == side),
                          key=lambda pair: pair[0]) for side in "PN"}
    if [index for index, _ in sides["P"]] != [index for index, _ in sides["N"]]:
        raise LayoutError(f"role {role}: the P and N halves have different instances")
    pairs = []
    for (_, p), (_, n) in zip(sides["P"], sides["N"]):
        if p.device.key != n.device.key:
            raise LayoutError(f"{p.name} and {n.name} differ, so the halves cannot mirror")
        pairs.append((p, n))
    return pairs


def _base(name):
    return re.sub(r"_\d+$", "", name[1:] if name[:1].upper() == "X" else name).upper()


def centroid_order(centre):
    """The row's shared devices with a common-centroid group in the middle, and its members."""
    for outer, inner in CENTROID:
        outers = [one for one in centre if _base(one.name) == outer]
        inners = [one for one in centre if _base(one.name) == inner]
        if not (outers and inners):
            continue
        half = len(outers) // 2
        group = outers[:half] + inners + outers[half:]
        members = {id(one) for one in group}
        others = [one for one in centre if id(one) not in members]
        middle = len(others) // 2
        return others[:middle] + group + others[middle:], group
    return list(centre), []


def device_row(spec, found):
    centre, group = centroid_order([one for (kind, side, _), one in found if not side and kind == spec.shared])
    total = sum(map(_width, centre)) + spec.gap * max(len(centre) - 1, 0)
    cursor, lefts = -total / 2, []
    for one in centre:
        lefts.append(cursor)
        cursor += _width(one) + spec.gap

    # a group mirrors about its own middle, every other device about x = 0
    middle, members = 0.0, {id(one) for one in group}
    if group:
        start = lefts[next(k for k, one in enumerate(centre) if one is group[0])]
        middle = start + (lefts[next(k for k, one in enumerate(centre) if one is group[-1])] + _width(group[-1]) - start) / 2
    for one, left in zip(centre, lefts):
        _put(one, left, left + _width(one) / 2 > (middle if id(one) in members else 0))
    placements = list(centre)

    cursor = total / 2 + spec.gap if centre else spec.gap / 2
    for role in spec.sides:
        for p, n in _twins(found, role):
            width = _width(p)
            _put(p, -cursor - width, False)
            _put(n, cursor, True)
            placements += [p, n]
            cursor += width + spec.gap
    return Row(spec.name, placements)


def interleave(count_a, count_b):
    """ABBA order of two sets of devices: A at positions 0 and 3 of every four."""
    order, left = [], {"A": count_a, "B": count_b}
    for position in range(count_a + count_b):
        want = "A" if position % 4 in (0, 3) else "B"
        if not left[want]:
            want = "B" if want == "A" else "A"
        order.append(want)
        left[want] -= 1
    return order


def _ring_rects(x0, y0, x1, y1, kind):
    """The pair's guard ring on the centre line (x0, y0)-(x1, y1), in Magic's layer names."""
    names = {"tap": f"{kind}sd", "contact": f"{kind}sc", "li": "li", "mcon": "mcon", "m1": "m1"}
    rects = []
    for layer, width in RING_LAYERS.items():
        half = width / 2
        inset = 0.3 if layer in ("contact", "mcon") else -half
        rects += [Rect(names[layer], x0 - half, y0 + inset, x0 + half, y1 - inset),
                  Rect(names[layer], x1 - half, y0 + inset, x1 + half, y1 - inset),
                  Rect(names[layer], x0 + inset, y0 - half, x1 - inset, y0 + half),
                  Rect(names[layer], x0 + inset, y1 - half, x1 - inset, y1 + half)]
    if kind == "n":
        rects.insert(0, Rect("nwell", x0 - RING_HALF - 0.2, y0 - RING_HALF - 0.2, x1 + RING_HALF + 0.2, y1 + RING_HALF + 0.2))
    return rects


def _units(found, side):
    """The side's stacked units: placements of equal painted cells, each over its own slices."""
    slices = {}
    for (role, side_, index), instance in found:
        if role in STACKED and side_ == side:
            slices.setdefault(index, {})[role] = instance
    if not slices or any(set(pair) != set(STACKED) for pair in slices.values()):
        raise LayoutError(f"side {side}: every slice needs an input device and a cascode (roles m1 and m2)")
    order = [slices[index] for index in sorted(slices)]
    count = len(order)
    if count % stack.UNITS or (count // stack.UNITS) % 2:
        raise LayoutError(f"side {side}: {count} slices cannot make {stack.UNITS} units of an even count")

    first = order[0]
    model, size = first["m1"].model, (first["m1"].value("w"), first["m1"].value("l"))
    _, gate, here, body = first["m1"].nodes
    output, cascode_gate = first["m2"].nodes[0], first["m2"].nodes[1]
    nodes = set()
    for pair in order:
        d1, gate_, here_, body_ = pair["m1"].nodes
        out, cascode_gate_, source, body2 = pair["m2"].nodes
        for one in pair.values():
            if one.model != model or (one.value("w"), one.value("l")) != size or one.value("nf") != 1:
                raise LayoutError(f"{one.name}: every stacked finger must be one {model} finger of w {size[0]} l {size[1]}")
        if (gate_, here_, body_, out, cascode_gate_, body2) != (gate, here, body, output, cascode_gate, body):
            raise LayoutError(f"{pair['m1'].name}, {pair['m2'].name}: the side's slices must share their other nets")
        if source != d1 or d1 in nodes or d1 in (gate, here, output, cascode_gate, body):
            raise LayoutError(f"{pair['m1'].name}, {pair['m2'].name}: each slice needs its own cascode node")
        nodes.add(d1)

    per_unit = count // stack.UNITS
    device = devices.stacked(model, size[0], size[1], per_unit)
    nets = {"in": here, "out": output, "g1": gate, "g2": cascode_gate, "b": body}
    units = []
    for number in range(stack.UNITS):
        members = order[number * per_unit:(number + 1) * per_unit]
        names = [pair[role].name for pair in members for role in STACKED]
        units.append(Placement(f"UNIT_{side}{number}", device, dict(nets), role="slices", side=side, members=names))
    return units, device, model, body


def pair_row(found):
    """Stacked units ABBA, with a dummy at each end, inside one closed tap ring on the body net."""
    a_side, device, model, body = _units(found, "P")
    b_side, twin, _, other_body = _units(found, "N")
    if twin.key != device.key:
        raise LayoutError("the P and N slices differ, so the halves cannot mirror")
    if other_body != body:
        raise LayoutError("the input pair must share one body net for its ring")
    size = dict(device.options)
    dummy = devices.mos(model, size["w"], size["l"], 2, guard=False)

    sequence = [None] + [a_side.pop(0) if kind == "A" else b_side.pop(0) for kind in interleave(len(a_side), len(b_side))] + [None]
    placements = []
    widths = [_width(one) if one else dummy.extent[2] - dummy.extent[0] for one in sequence]
    total = sum(widths) + (len(sequence) - 1) * PAIR_GAP
    left = -total / 2
    for position, one in enumerate(sequence):
        if one is None:
            side = "L" if position == 0 else "R"
            one = Placement(f"DUMMY_{side}", dummy, {t: body for t in dummy.terminals}, role="dummy")
        one.cell = "lna_pair"
        width = widths[position]
        _put(one, left, left + width / 2 > 0)
        placements.append(one)
        left += width + PAIR_GAP

    x0 = min(one.extent[0] for one in placements) - RING_MARGIN - RING_HALF
    x1 = max(one.extent[2] for one in placements) + RING_MARGIN + RING_HALF
    lift = RING_HALF * 2 + RING_MARGIN
    for one in placements:
        one.y += lift
    y0 = min(one.extent[1] for one in placements) - RING_MARGIN - RING_HALF
    y1 = max(one.extent[3] for one in placements) + RING_MARGIN + RING_HALF
    ring = _ring_rects(x0, y0, x1, y1, "p")
    pins = [(body, Pin("ring", x, (y1,))) for x in (x0, x1)]
    return Row("pair", placements, ring, pins)


def plan(instances):
    """Rows from bottom to top, each placed about x = 0 with its lowest extent at y = 0."""
    found = []
    for one in instances:
        role, side, index = classify(one)
        # the stacked slices are drawn as units in the pair row, not one by one
        found.append(((role, side, index), one if role in STACKED else _placement(one, role, side)))
    rows = []
    for spec in ROWS:
        rows.append(pair_row(found) if spec.name == "pair" else device_row(spec, found))
    placed = [name for row in rows for one in row.placements for name in [one.name] + one.members]
    missing = [one.name for _, one in found if one.name not in placed]
    if missing:
        raise LayoutError(f"no row for {', '.join(missing)}")
    return [row for row in rows if row.placements]
