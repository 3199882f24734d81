"""The LNA's elements as the netlist writer gives them, grouped for the model."""
import dataclasses
import re

from clenza import netlist, sizing

PREFIX = "sky130_fd_pr__"
RESISTOR = re.compile(r"^res_(x?high_po)_(\d)p(\d+)$")
# the n+ diffusion resistor carries its width as a parameter
DIFFUSION = re.compile(r"^res_(generic_nd)$")
# a stacked slice's own cascode node; the slices of a side are equal, so the model joins them
SLICE_NODE = re.compile(r"^(d1[pn])_\d+$")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")


class CircuitError(ValueError):
    pass


@dataclasses.dataclass
class Fet:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float            # one instance, all fingers, um
    length: float
    fingers: int
    count: int = 1
    drain_area: float = 0.0   # um2 and um, summed over the instances
    source_area: float = 0.0
    drain_perimeter: float = 0.0
    source_perimeter: float = 0.0

    @property
    def nodes(self):
        return (self.drain, self.gate, self.source, self.body)


@dataclasses.dataclass
class Resistor:
    name: str
    kind: str
    width: float
    length: float
    ends: tuple
    body: str


@dataclasses.dataclass
class Capacitor:
    name: str
    width: float
    length: float
    ends: tuple


@dataclasses.dataclass
class Circuit:
    ports: tuple
    fets: list
    resistors: list
    capacitors: list
    input_type: str

    def nodes(self):
        found = set()
        for fet in self.fets:
            found.update(fet.nodes)
        for element in self.resistors + self.capacitors:
            found.update(element.ends)
        for resistor in self.resistors:
            found.add(resistor.body)
        return found


def base_name(name):
    """XM1P_3 -> M1P: the instance name without X and its copy number."""
    return re.sub(r"_\d+$", "", name[1:] if name[:1].upper() == "X" else name).upper()


def logical_lines(text, place=lambda number: f"line {number}", error=CircuitError):
    """Logical lines of a SPICE text with continuations joined and comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise error(f"{place(number)}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    return joined


def _parameters(fields, number, needed):
    values = {}
    for field in fields:
        match = PARAMETER.match(field)
        if not match:
            raise CircuitError(f"line {number}: cannot read {field!r}")
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise CircuitError(f"line {number}: {field!r} is not a number") from None
    missing = [name for name in needed if name not in values]
    if missing:
        raise CircuitError(f"line {number}: no {', '.join(missing)}")
    return values


def _node(name):
    match = SLICE_NODE.match(name)
    return match.group(1) if match else name


def parse(text, input_type):
    """Elements of the subcircuit lna in text; slices on their own cascode nodes are joined per side."""
    ports, fets, resistors, capacitors = None, [], [], []
    ended = False
    for number, line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".end":
            break
        if ended:
            raise CircuitError(f"line {number}: {fields[0]} after the end of lna")
        if head == ".subckt":
            if ports is not None:
                raise CircuitError(f"line {number}: a second subcircuit inside lna")
            if len(fields) < 2:
                raise CircuitError(f"line {number}: the .subckt line names no subcircuit")
            if fields[1] != "lna":
                raise CircuitError(f"line {number}: subcircuit {fields[1]!r}, not lna")
            ports = tuple(fields[2:])
            continue
        if head == ".ends":
            ended = ports is not None
            continue
        if not head.startswith("x") or ports is None:
            raise CircuitError(f"line {number}: not an instance of the kit inside lna: {line[:60]!r}")
        model = next((field for field in fields if field.startswith(PREFIX)), None)
        if model is None:
            raise CircuitError(f"line {number}: {fields[0]} names no {PREFIX} device")
        at = fields.index(model)
        nodes = [_node(node) for node in fields[1:at]]
        kind = model[len(PREFIX):]
        name = fields[0].upper()
        if kind == "cap_mim_m3_1":
            values = _parameters(fields[at + 1:], number, ("w", "l"))
            if len(nodes) != 2:
                raise CircuitError(f"line {number}: {name} has {len(nodes)} nodes, not 2")
            capacitors.append(Capacitor(base_name(name), values["w"], values["l"], tuple(nodes)))
        elif RESISTOR.match(kind):
            match = RESISTOR.match(kind)
            values = _parameters(fields[at + 1:], number, ("l",))
            if len(nodes) != 3:
                raise CircuitError(f"line {number}: {name} has {len(nodes)} nodes, not 3")
            width = float(f"{match.group(2)}.{match.group(3)}")
            resistors.append(Resistor(base_name(name), match.group(1), width, values["l"], tuple(nodes[:2]), nodes[2]))
        elif DIFFUSION.match(kind):
            values = _parameters(fields[at + 1:], number, ("w", "l"))
            if len(nodes) != 3:
                raise CircuitError(f"line {number}: {name} has {len(nodes)} nodes, not 3")
            resistors.append(Resistor(base_name(name), DIFFUSION.match(kind).group(1), values["w"], values["l"],
                                      tuple(nodes[:2]), nodes[2]))
        else:
            values = _parameters(fields[at + 1:], number, ("w", "l", "nf", "ad", "as", "pd", "ps"))
            if len(nodes) != 4:
                raise CircuitError(f"line {number}: {name} has {len(nodes)} nodes, not 4")
            if values["nf"] < 1 or values["nf"] != int(values["nf"]):
                raise CircuitError(f"line {number}: {name} has nf={values['nf']:g}, not a whole number of fingers")
            fets.append(Fet(name, kind, *nodes, values["w"], values["l"], int(values["nf"]), 1,
                            values["ad"], values["as"], values["pd"], values["ps"]))
    if ports is None:
        raise CircuitError("no .subckt lna")
    return Circuit(ports, _grouped(fets), resistors, capacitors, input_type)


def _grouped(fets):
    """Equal instances on equal nodes as one element with its count and summed junctions."""
    groups = {}
    for fet in fets:
        key = (base_name(fet.name), fet.model, fet.nodes, fet.width, fet.length, fet.fingers)
        if key in groups:
            group = groups[key]
            group.count += 1
            group.drain_area += fet.drain_area
            group.source_area += fet.source_area
            group.drain_perimeter += fet.drain_perimeter
            group.source_perimeter += fet.source_perimeter
        else:
            groups[key] = dataclasses.replace(fet, name=base_name(fet.name))
    return list(groups.values())


def from_sizing(sizing_path):
    """The circuit of a sizing file, through the same netlist writer as the schematic."""
    design = sizing.load(sizing_path)
    return parse(netlist.render(sizing_path), design["input"])
