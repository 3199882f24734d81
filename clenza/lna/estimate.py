"""Per-slice estimate of what the layout adds, fitted to one extraction of the LNA."""
import dataclasses
import hashlib
import math
import tomllib
from pathlib import Path

from clenza import stack
from clenza.lna import circuit as circuit_module
from clenza.lna import extracted, model

FILE = Path("design/lna/layout_estimate.toml")
PACKAGE = Path(__file__).resolve().parents[1]
# the sources whose drawing the estimate was fitted to
GENERATOR = ("layout/*.py", "stack.py", "templates/lna.spice.j2")
FORMAT = 1
ROUTING = "routing"


class EstimateError(ValueError):
    pass


def generator_version():
    """A digest of the layout generator's sources, so that a fit to older drawing is refused."""
    digest = hashlib.sha256()
    for pattern in GENERATOR:
        for path in sorted(PACKAGE.glob(pattern)):
            digest.update(path.relative_to(PACKAGE).as_posix().encode() + b"\0")
            digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()[:16]


def _elements(design):
    """Every element of the design by name, with its terminals other than the body."""
    found = {}
    for fet in design.fets:
        found[fet.name] = (fet, {fet.drain, fet.gate, fet.source})
    for resistor in design.resistors:
        found[resistor.name] = (resistor, set(resistor.ends))
    for capacitor in design.capacitors:
        if capacitor.name in found:
            continue
        found[capacitor.name] = (capacitor, set(capacitor.ends))
    return found


def area(element, design):
    """Drawn area in um2 that an element's share of the wiring scales with."""
    if isinstance(element, circuit_module.Fet):
        return element.width * element.count * (element.length + 2 * stack.CONTACTED)
    if isinstance(element, circuit_module.Resistor):
        return element.width * element.length
    return sum(unit.width * unit.length for unit in design.capacitors if unit.name == element.name)


def _base(node):
    return node.split("@")[0]


def owners(first, second, elements):
    """The elements a node pair's wiring capacitance is laid to.

    To ground: every element with a terminal on the other node. Between two nodes: the elements
    with a terminal on both. Where there is none, the capacitance is the routing's and is held.
    """
    nets = [_base(node) for node in (first, second) if node not in model.GROUNDED]
    found = [name for name, (_, terminals) in elements.items() if all(net in terminals for net in nets)]
    return sorted(found)


@dataclasses.dataclass
class Row:
    nodes: tuple
    element: str
    per_area: float     # F per um2 of the element, or F for the routing
    fitted: float       # F in the fitted extraction


@dataclasses.dataclass
class Estimate:
    path: str
    generator: str
    sizing: str
    slices: int
    mim_units: dict
    paths: dict          # net -> (device, terminal, ohms x fingers)
    rows: list

    def __call__(self, design):
        """The layout's share for a design that has no layout yet."""
        capacitors = []
        for capacitor in design.capacitors:
            units = self.mim_units.get(capacitor.name)
            if units is None:
                raise EstimateError(f"{self.path}: no MIM units for {capacitor.name}")
            side = math.sqrt(capacitor.width * capacitor.length / units)
            capacitors += [circuit_module.Capacitor(capacitor.name, side, side, capacitor.ends)] * units
        layout_circuit = dataclasses.replace(design, capacitors=capacitors)
        elements = _elements(layout_circuit)
        nodes = layout_circuit.nodes() | set(model.GROUNDED)

        capacitances = {}
        for row in self.rows:
            for node in row.nodes:
                if _base(node) not in nodes:
                    raise EstimateError(f"{self.path}: the design has no node {_base(node)} (row {row.nodes})")
            if row.element == ROUTING:
                farads = row.per_area
            elif row.element in elements:
                farads = row.per_area * area(elements[row.element][0], layout_circuit)
            else:
                raise EstimateError(f"{self.path}: the design has no element {row.element}")
            capacitances[row.nodes] = capacitances.get(row.nodes, 0.0) + farads

        paths = {}
        for net, (device, terminal, ohm_fingers) in self.paths.items():
            fet = next((fet for fet in design.fets if fet.name == device), None)
            if fet is None:
                raise EstimateError(f"{self.path}: the design has no {device} for the path on {net}")
            paths[net] = extracted.SeriesPath(net, device, terminal, ohm_fingers / (fet.count * fet.fingers))
        return extracted.Layout(layout_circuit, capacitances, paths, self.path, dict(self.mim_units))


def fit(layout, sizing_path, design):
    """The estimate's table from one extraction's share of the same design."""
    # areas are the design's, as the estimate reads them for a new design
    elements = _elements(design)
    rows = []
    for nodes, farads in sorted(layout.capacitances.items()):
        names = owners(*nodes, elements)
        if not names:
            rows.append(Row(nodes, ROUTING, farads, farads))
            continue
        areas = {name: area(elements[name][0], design) for name in names}
        total = sum(areas.values())
        for name in names:
            share = farads * areas[name] / total
            rows.append(Row(nodes, name, share / areas[name], share))
    by_name = {fet.name: fet for fet in design.fets}
    paths = {net: (path.device, path.terminal, path.ohms * by_name[path.device].count * by_name[path.device].fingers)
             for net, path in layout.paths.items()}
    slices = by_name["M1P"].count * by_name["M1P"].fingers
    return Estimate(str(FILE), generator_version(), str(sizing_path), slices, dict(layout.mim_units), paths, rows)


def text(estimate, extraction):
    lines = [
        "# Layout estimate of the LNA, fitted to one extraction. Generated by `clenza estimate`",
        "# (clenza/lna/estimate.py); remake it with `make estimate`, never by hand.",
        "",
        "[estimate]",
        f"format = {FORMAT}",
        f'generator = "{estimate.generator}"',
        f'sizing = "{estimate.sizing}"',
        f'extraction = "{extraction}"',
        f"slices = {estimate.slices}",
        "",
        "# MIM squares that the layout draws for each capacitor",
        "[mim_units]",
    ]
    lines += [f"{name} = {units}" for name, units in sorted(estimate.mim_units.items())]
    lines += ["", "# series resistance times the fingers that the path reaches"]
    for net, (device, terminal, ohm_fingers) in estimate.paths.items():
        lines += [f"[path.{net}]", f'device = "{device}"', f'terminal = "{terminal}"',
                  f"ohm_fingers = {ohm_fingers:.9g}", ""]
    lines += ["# wiring capacitance by node pair, in F per um2 of the element's drawn area (F for the",
              "# routing, which no element owns); the comments give the fitted fF"]
    by_element = {}
    for row in estimate.rows:
        by_element.setdefault(row.element, []).append(row)
    for element in sorted(by_element):
        lines.append(f"[capacitance.{element}]")
        for row in by_element[element]:
            lines.append(f'"{row.nodes[0]} {row.nodes[1]}" = {row.per_area:.9g}  # {row.fitted * 1e15:.4g}')
        lines.append("")
    return "\n".join(lines)


def write(estimate, path, extraction):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(estimate, extraction))
    return path


def _field(table, key, kind, where):
    if key not in table:
        raise EstimateError(f"{where}: no {key}")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise EstimateError(f"{where}: {key} is not a {kind.__name__}")
    return value


def load(path=FILE):
    """The estimate in path, refused if it was fitted to another version of the layout generator."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise EstimateError(f"{path}: cannot read the layout estimate ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise EstimateError(f"{path}: {error}") from None
    head = data.get("estimate")
    if not isinstance(head, dict):
        raise EstimateError(f"{path}: no [estimate] table")
    if _field(head, "format", int, f"{path} [estimate]") != FORMAT:
        raise EstimateError(f"{path}: format {head['format']}, this reader takes {FORMAT}")
    generator = _field(head, "generator", str, f"{path} [estimate]")
    if generator != generator_version():
        raise EstimateError(f"{path}: fitted to layout generator {generator}, but the generator is now "
                            f"{generator_version()}; remake it with `make estimate`")
    units = data.get("mim_units")
    if not isinstance(units, dict):
        raise EstimateError(f"{path}: no [mim_units] table")
    if not units:
        raise EstimateError(f"{path}: the [mim_units] table is empty")
    for name, count in units.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise EstimateError(f"{path} [mim_units]: {name} is not a count of at least 1")

    paths = {}
    tables = data.get("path")
    if not isinstance(tables, dict):
        raise EstimateError(f"{path}: no [path.NET] tables")
    for net, table in tables.items():
        where = f"{path} [path.{net}]"
        terminal = _field(table, "terminal", str, where)
        if terminal not in ("drain", "gate", "source"):
            raise EstimateError(f"{where}: terminal {terminal!r} is not drain, gate or source")
        ohms = _field(table, "ohm_fingers", float, where)
        if not (math.isfinite(ohms) and ohms > 0):
            raise EstimateError(f"{where}: ohm_fingers must be above 0")
        paths[net] = (_field(table, "device", str, where), terminal, ohms)
    missing = sorted(set(extracted.PATHS) - set(paths))
    if missing:
        raise EstimateError(f"{path}: no path on {', '.join(missing)}")

    rows = []
    tables = data.get("capacitance")
    if not isinstance(tables, dict) or not tables:
        raise EstimateError(f"{path}: no [capacitance.ELEMENT] tables")
    for element, table in tables.items():
        for pair, value in table.items():
            where = f"{path} [capacitance.{element}] {pair!r}"
            nodes = tuple(pair.split())
            if len(nodes) != 2:
                raise EstimateError(f"{where}: not two node names")
            if isinstance(value, int) and not isinstance(value, bool):
                value = float(value)
            if not isinstance(value, float) or not (math.isfinite(value) and value >= 0):
                raise EstimateError(f"{where}: not a capacitance of at least 0")
            rows.append(Row(nodes, element, value, math.nan))
    return Estimate(str(path), generator, _field(head, "sizing", str, f"{path} [estimate]"),
                    _field(head, "slices", int, f"{path} [estimate]"), units, paths, rows)
