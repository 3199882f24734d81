"""What the layout adds to the LNA, read from the flat netlist that `signoff extract` writes."""
import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from clenza.lna import circuit as circuit_module
from clenza.lna import model

CELL = "lna"
PINS = ("inp", "inn", "outp", "outn")
GROUND = "vss"
MIM = "cap_mim_m3_1"
WIRE_PREFIX = ("R", "C")

# Series paths of the half circuits: the net, where the signal enters it (a pin or a MIM
# capacitor's terminals), the devices it reaches and the terminal that it reaches them at.
PATHS = {
    "inp": ("pin", "M1P", "source"),
    "inn": ("pin", "M1N", "source"),
    "gp": ("CCP", "M1P", "gate"),
    "gn": ("CCN", "M1N", "gate"),
    "outp": ("pin", "M2P", "drain"),
    "outn": ("pin", "M2N", "drain"),
}
TOLERANCE = 1e-6
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class ExtractedError(ValueError):
    pass


@dataclasses.dataclass
class Finger:
    line: int
    name: str
    model: str
    nodes: tuple        # drain, gate, source, body as written
    width: float
    length: float
    areas: dict         # ad, as, pd, ps


@dataclasses.dataclass
class Netlist:
    path: str
    ports: tuple
    fingers: list
    mims: list          # (line, name, top, bottom, width, length)
    resistors: list     # (line, name, ends, body, kind, length)
    wire_resistors: list   # (line, a, b, ohms)
    wire_capacitors: list  # (line, a, b, farads)


@dataclasses.dataclass
class SeriesPath:
    net: str
    device: str
    terminal: str
    ohms: float


@dataclasses.dataclass
class Layout:
    """The layout's share, on the model's node names: capacitance per node pair, series paths,
    and the circuit with the extraction's junction areas and MIM units."""
    circuit: circuit_module.Circuit
    capacitances: dict     # (node, node) -> F, node pairs sorted, grounded nodes as written
    paths: dict            # net -> SeriesPath
    source: str
    mim_units: dict = dataclasses.field(default_factory=dict)  # capacitor -> units drawn

    def wiring(self):
        return sum(self.capacitances.values())


def net_of(node):
    """inp__label14xt4 -> inp: Magic names every piece of a net after the net."""
    return node.split("__")[0]


def _value(field, where):
    if not NUMBER.match(field):
        raise ExtractedError(f"{where}: {field!r} is not a number")
    value = float(field)
    if not math.isfinite(value) or value < 0:
        raise ExtractedError(f"{where}: {field!r} is not a finite value of at least 0")
    return value


def _parameters(fields, where, needed):
    values = {}
    for field in fields:
        name, equals, text = field.partition("=")
        if not equals:
            raise ExtractedError(f"{where}: cannot read {field!r}")
        values[name.lower()] = _value(text, where)
    missing = [name for name in needed if name not in values]
    if missing:
        raise ExtractedError(f"{where}: no {', '.join(missing)}")
    return values


def read(path, cell=CELL):
    """The extracted netlist of cell, every line read or refused with its place."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractedError(f"{path}: cannot read the extracted netlist ({error.strerror})") from None
    ports, ended = None, False
    fingers, mims, resistors, wire_resistors, wire_capacitors = [], [], [], [], []
    logical = circuit_module.logical_lines(text, lambda number: f"{path}:{number}", ExtractedError)
    for number, line in logical:
        where = f"{path}:{number}"
        fields = line.split()
        head = fields[0]
        if head.lower() == ".subckt":
            if ports is not None:
                raise ExtractedError(f"{where}: a second subcircuit in one extraction")
            if len(fields) < 2:
                raise ExtractedError(f"{where}: the .subckt line names no cell")
            if fields[1] != cell:
                raise ExtractedError(f"{where}: the extraction is of cell {fields[1]!r}, not {cell}")
            ports = tuple(fields[2:])
            continue
        if head.lower() == ".ends":
            ended = True
            continue
        if ports is None or ended:
            raise ExtractedError(f"{where}: {line[:60]!r} stands outside the subcircuit {cell}")
        if head[0] in WIRE_PREFIX:
            if len(fields) != 4:
                raise ExtractedError(f"{where}: a wire element needs two nodes and a value: {line[:60]!r}")
            value = _value(fields[3], where)
            if head[0] == "R":
                if value == 0:
                    raise ExtractedError(f"{where}: {head} is a resistance of zero")
                wire_resistors.append((number, fields[1], fields[2], value))
            else:
                wire_capacitors.append((number, fields[1], fields[2], value))
            continue
        if head[0].upper() != "X":
            raise ExtractedError(f"{where}: cannot parse {line[:60]!r}")
        model_index = next((index for index, field in enumerate(fields)
                            if field.startswith(circuit_module.PREFIX)), None)
        if model_index is None:
            raise ExtractedError(f"{where}: {head} names no {circuit_module.PREFIX} device")
        kind = fields[model_index][len(circuit_module.PREFIX):]
        nodes = tuple(fields[1:model_index])
        rest = fields[model_index + 1:]
        if kind == MIM:
            values = _parameters(rest, where, ("w", "l"))
            if len(nodes) != 2:
                raise ExtractedError(f"{where}: {head} has {len(nodes)} nodes, not 2")
            mims.append((number, head, nodes[0], nodes[1], values["w"], values["l"]))
        elif circuit_module.RESISTOR.match(kind) or circuit_module.DIFFUSION.match(kind):
            values = _parameters(rest, where, ("l",))
            if len(nodes) != 3:
                raise ExtractedError(f"{where}: {head} has {len(nodes)} nodes, not 3")
            resistors.append((number, head, nodes[:2], nodes[2], kind, values["l"]))
        else:
            values = _parameters(rest, where, ("w", "l", "ad", "as", "pd", "ps"))
            if len(nodes) != 4:
                raise ExtractedError(f"{where}: {head} has {len(nodes)} nodes, not 4")
            fingers.append(Finger(number, head, kind, nodes, values["w"], values["l"],
                                  {name: values[name] for name in ("ad", "as", "pd", "ps")}))

    if ports is None:
        raise ExtractedError(f"{path}: no .subckt {cell}")
    if not ended:
        raise ExtractedError(f"{path}: the subcircuit {cell} has no .ends")
    for pin in PINS:
        if pin not in ports:
            raise ExtractedError(f"{path}: the subcircuit {cell} has no port {pin}")
    return Netlist(str(path), ports, fingers, mims, resistors, wire_resistors, wire_capacitors)


class _Binding:
    """Nets of the extraction on the model's nodes; the unnamed ones bind through their devices."""

    def __init__(self, named, labelled, where):
        self.named = named
        # an unnamed net may take only a node that the layout leaves unlabelled
        self.unlabelled = named - labelled
        self.bound = {}
        self.where = where

    def resolve(self, net):
        if net in self.named:
            return net
        return self.bound.get(net)

    def fits(self, net, node):
        found = self.resolve(net)
        if found is not None:
            return found == node
        return node in self.unlabelled

    def bind(self, net, node):
        found = self.resolve(net)
        if found is None:
            self.bound[net] = node
        elif found != node:
            raise ExtractedError(f"{self.where}: net {net} is both {found} and {node}")


def _orientations(fet, finger, binding):
    """(swapped) for each way the finger's nets fit the element, drain and source either way."""
    nets = [net_of(node) for node in finger.nodes]
    found = []
    for swapped in (False, True):
        if swapped and fet.drain == fet.source:
            continue
        nodes = (fet.source, fet.gate, fet.drain, fet.body) if swapped else fet.nodes
        # a net on two terminals must take one node for both
        taken = {}
        if all(binding.fits(net, node) and taken.setdefault(net, node) == node for net, node in zip(nets, nodes)):
            found.append(swapped)
    return found


def _same_size(fet, finger):
    return (fet.model == finger.model and abs(fet.length - finger.length) <= TOLERANCE
            and abs(fet.width / fet.fingers - finger.width) <= TOLERANCE)


def match(netlist, design):
    """Each extracted finger on its element of the design, and every unnamed net on a node.

    A finger whose terminals are all on grounded nets and that fits no element is a dummy.
    """
    named = design.nodes()
    layout_nets = {net_of(node) for finger in netlist.fingers for node in finger.nodes}
    binding = _Binding(named, layout_nets, netlist.path)
    matched = {id(fet): [] for fet in design.fets}
    dummies = []

    def unresolved(finger):
        return sum(binding.resolve(net_of(node)) is None for node in finger.nodes)

    pending = sorted(netlist.fingers, key=unresolved)
    while pending:
        progress = []
        for finger in pending:
            fits = [(fet, swapped) for fet in design.fets if _same_size(fet, finger)
                    for swapped in _orientations(fet, finger, binding)]
            if len(fits) == 1:
                fet, swapped = fits[0]
                drain, gate, source, body = (net_of(node) for node in finger.nodes)
                if swapped:
                    drain, source = source, drain
                for net, node in ((drain, fet.drain), (gate, fet.gate), (source, fet.source), (body, fet.body)):
                    binding.bind(net, node)
                matched[id(fet)].append((finger, swapped))
                progress.append(finger)
            elif not fits and all(binding.resolve(net_of(node)) in model.GROUNDED for node in finger.nodes):
                dummies.append(finger)
                progress.append(finger)
        if not progress:
            finger = pending[0]
            names = sorted({fet.name for fet in design.fets
                            if _same_size(fet, finger) and _orientations(fet, finger, binding)})
            if not names:
                fit = "fits no device of the design"
            elif len(names) == 1:
                fit = f"fits {names[0]} either way round"
            else:
                fit = f"fits {', '.join(names[:-1])} and {names[-1]} alike"
            raise ExtractedError(f"{netlist.path}:{finger.line}: {finger.name} ({finger.model}, w {finger.width:g}, "
                                 f"l {finger.length:g}) on {', '.join(net_of(node) for node in finger.nodes)} {fit}")
        pending = [finger for finger in pending if finger not in progress]

    for fet in design.fets:
        wanted = fet.count * fet.fingers
        if len(matched[id(fet)]) != wanted:
            raise ExtractedError(f"{netlist.path}: {fet.name} has {len(matched[id(fet)])} fingers in the "
                                 f"extraction and {wanted} in the design")
    return binding, matched, dummies


def _junctions(fet, fingers):
    """The element with the extraction's junction areas and perimeters."""
    totals = dict(drain_area=0.0, source_area=0.0, drain_perimeter=0.0, source_perimeter=0.0)
    for finger, swapped in fingers:
        drain, source = (("as", "ps"), ("ad", "pd")) if swapped else (("ad", "pd"), ("as", "ps"))
        totals["drain_area"] += finger.areas[drain[0]]
        totals["drain_perimeter"] += finger.areas[drain[1]]
        totals["source_area"] += finger.areas[source[0]]
        totals["source_perimeter"] += finger.areas[source[1]]
    return dataclasses.replace(fet, **totals)


def _capacitors(netlist, design, binding):
    units = []
    for line, name, top, bottom, width, length in netlist.mims:
        ends = (binding.resolve(net_of(top)), binding.resolve(net_of(bottom)))
        owner = [capacitor for capacitor in design.capacitors if set(capacitor.ends) == set(ends)]
        if len(owner) != 1:
            raise ExtractedError(f"{netlist.path}:{line}: MIM {name} on {ends[0]} and {ends[1]} is no "
                                 f"capacitor of the design")
        units.append((line, owner[0], circuit_module.Capacitor(owner[0].name, width, length, ends), top, bottom))
    for capacitor in design.capacitors:
        if not any(unit[1] is capacitor for unit in units):
            raise ExtractedError(f"{netlist.path}: the extraction has no MIM of {capacitor.name}")
    return units


def _path(netlist, net, entry, terminals):
    """Series resistance from the entry pieces to the terminals, with an equal current into each.

    It is the mean drop per ampere, so it dissipates what the distributed wiring does. Each piece
    of the net gets its share of the way as the fraction of that drop, clipped to 0..1.
    """
    pieces = set(entry) | set(terminals)
    edges = []
    for line, a, b, ohms in netlist.wire_resistors:
        if net_of(a) == net:
            if net_of(b) != net:
                raise ExtractedError(f"{netlist.path}:{line}: a wire resistor joins {net_of(a)} and {net_of(b)}")
            edges.append((a, b, 1 / ohms))
            pieces.update((a, b))
    for line, a, b, farads in netlist.wire_capacitors:
        pieces.update(node for node in (a, b) if net_of(node) == net)
    order = sorted(pieces)
    index = {piece: position for position, piece in enumerate(order)}
    size = len(order)
    laplacian = np.zeros((size, size))
    for a, b, conductance in edges:
        i, j = index[a], index[b]
        laplacian[i, i] += conductance
        laplacian[j, j] += conductance
        laplacian[i, j] -= conductance
        laplacian[j, i] -= conductance
    fixed = sorted({index[piece] for piece in entry})
    free = [position for position in range(size) if position not in set(fixed)]
    current = np.zeros(size)
    for piece in terminals:
        current[index[piece]] -= 1 / len(terminals)
    reduced = laplacian[np.ix_(free, free)]
    voltage = np.zeros(size)
    try:
        solved = np.linalg.solve(reduced, current[free])
    except np.linalg.LinAlgError:
        solved = None
    if solved is None or not np.all(np.isfinite(solved)):
        raise ExtractedError(f"{netlist.path}: net {net} has a piece with no resistive path to its entry")
    voltage[free] = solved
    drop = -float(np.mean([voltage[index[piece]] for piece in terminals]))
    if drop <= 0:
        raise ExtractedError(f"{netlist.path}: net {net} shows no resistance from its entry to its devices")
    fractions = {piece: min(max(-voltage[index[piece]] / drop, 0.0), 1.0) for piece in order}
    return drop, fractions


def parasitics(netlist, design):
    """The layout's share of the design's small-signal circuit, from a read extraction."""
    present = {net_of(node) for finger in netlist.fingers for node in finger.nodes}
    present.update(net_of(node) for _, a, b, _ in netlist.wire_resistors for node in (a, b))
    for net in PATHS:
        if net not in present:
            raise ExtractedError(f"{netlist.path}: no element of the extraction is on the net {net}")
    binding, matched, _ = match(netlist, design)
    by_name = {fet.name: fet for fet in design.fets}
    fets = [_junctions(fet, matched[id(fet)]) for fet in design.fets]
    units = _capacitors(netlist, design, binding)
    layout_circuit = dataclasses.replace(design, fets=fets, capacitors=[unit[2] for unit in units])

    # series paths and where each piece of their nets sits
    paths, positions = {}, {}
    for net, (entry, device, terminal) in PATHS.items():
        if device not in by_name:
            raise ExtractedError(f"{netlist.path}: the design has no {device} for the path on {net}")
        position = {"drain": 0, "gate": 1, "source": 2}[terminal]
        terminals = []
        for finger, swapped in matched[id(by_name[device])]:
            nodes = list(finger.nodes)
            if swapped:
                nodes[0], nodes[2] = nodes[2], nodes[0]
            terminals.append(nodes[position])
        if any(net_of(node) != net for node in terminals):
            raise ExtractedError(f"{netlist.path}: {device}'s {terminal} is not on {net}")
        if entry == "pin":
            starts = [net] if any(net in (a, b) for _, a, b, _ in netlist.wire_resistors) else []
            if not starts:
                raise ExtractedError(f"{netlist.path}: the net {net} has no piece at its pin")
        else:
            starts = [top if net_of(top) == net else bottom
                      for _, owner, _, top, bottom in units if owner.name == entry]
            if not starts:
                raise ExtractedError(f"{netlist.path}: {entry} has no terminal on {net}")
        ohms, fractions = _path(netlist, net, starts, terminals)
        paths[net] = SeriesPath(net, device, terminal, ohms)
        positions[net] = (model.inner_node(net, device), fractions)

    # wiring capacitance on the model's nodes, split along the paths
    capacitances = {}

    def add(a, b, farads):
        if a == b or (a in model.GROUNDED and b in model.GROUNDED):
            return
        key = tuple(sorted((a, b)))
        capacitances[key] = capacitances.get(key, 0.0) + farads

    def shares(piece, line):
        net = net_of(piece)
        node = binding.resolve(net)
        if node is None:
            raise ExtractedError(f"{netlist.path}:{line}: net {net} is on no device of the design")
        if node in positions:
            inner, fractions = positions[node]
            fraction = fractions.get(piece, 0.0)
            return [(inner, fraction), (node, 1 - fraction)]
        return [(node, 1.0)]

    for line, a, b, farads in netlist.wire_capacitors:
        for node_a, share_a in shares(a, line):
            for node_b, share_b in shares(b, line):
                add(node_a, node_b, farads * share_a * share_b)
    mim_units = {}
    for _, capacitor, _, _, _ in units:
        mim_units[capacitor.name] = mim_units.get(capacitor.name, 0) + 1
    return Layout(layout_circuit, capacitances, paths, netlist.path, mim_units)


def load(path, design, cell=CELL):
    return parasitics(read(path, cell), design)
