"""DC operating point of the LNA from the corner tables and the passives."""
import bisect
import dataclasses
import weakref

import numpy as np
from scipy import optimize

from clenza import tables

# quantities the model reads, per um of width where they scale
QUANTITIES = ("id", "gm", "gmb", "gds", "cgs", "cgd", "cgb", "csb", "cdb", "cdg", "csg", "cds", "csd", "sid",
              "vdsat", "gd0", "gamma_alpha")
# Quantities that grow exponentially with Vgs below threshold are interpolated as logarithms. On
# the 30 mV gate step a straight line between two points overstates the current by up to 7 % in
# weak inversion, which moved the constant-gm generator's current by as much.
LOGARITHMIC = ("id", "gm", "gmb", "gds", "sid", "gd0")
GRID_SLACK = 1e-6

# Instances left out of the solve, with the reason. The enable inverter holds enb at vss with no
# current once en is high. The start-up branch is off in the steady state: MSD holds st near vss,
# so MSI's gate sits below its source, and MSU (L 20 um) lies beyond the length grid. Idd leaves
# out MSU's current (0.29 uA at tt in ngspice).
HELD = {"enb": 0.0, "st": 0.0}
LEFT_OUT = {
    "MIP": "enable inverter, off with en high",
    "MIN": "enable inverter, holds enb at vss with no current",
    "MSU": "start-up pull-up, L 20 um beyond the length grid; its current is not in Idd",
    "MSD": "start-up pull-down, carries only the pull-up's current",
    "MSI": "start-up injector, off in the steady state",
}
# a solve whose input pair carries less is the generator's zero-current state, not a bias point
CORE_ON = ("M1P", "M1N")
CORE_CURRENT = 1e-6

# the bench ties the OTA bias output to vdd
BENCH_TIES = {"ibias_ota": "vdd", "en": "vdd"}

# what the residual reads: the current, and gd0 below the first drain point
SOLVED = ("id", "gd0")
PICKED = [QUANTITIES.index(name) for name in SOLVED]
# MINPACK's forward-difference step relative to each unknown, the root of the machine epsilon.
# With the same steps the Jacobian, and so each iterate, is the one hybrd finds for itself.
STEP = float(np.sqrt(np.finfo(float).eps))

# Each loaded table's stacked planes and those of SOLVED alone, kept while the table itself is.
# The tables are shared and read-only, so a Device of the same table reuses them.
_PREPARED = weakref.WeakKeyDictionary()


class OperatingPointError(RuntimeError):
    pass


class Device:
    """One transistor type at one corner, every quantity interpolated at once."""

    def __init__(self, table):
        self.table = table
        self.model = table.device
        self.corner = table.corner["name"]
        self.axes = [np.asarray(axis, dtype=float) for axis in table.axes]
        self.lists = [axis.tolist() for axis in self.axes]
        if table not in _PREPARED:
            stack = self._planes(table)
            solved = np.ascontiguousarray(stack[..., PICKED])
            solved.flags.writeable = False
            _PREPARED[table] = stack, solved
        self.stack, self.solved = _PREPARED[table]
        self.bias_axes = tuple(tuple(axis) for axis in self.lists[1:])
        self.logarithmic = np.array([name in LOGARITHMIC for name in QUANTITIES])
        self.finger = float(table.metadata["finger_width"])
        self.kelvin = table.kelvin

    def _planes(self, table):
        planes = []
        for name in QUANTITIES:
            values = table.values(name)
            if name in LOGARITHMIC:
                if not np.all(values > 0):
                    raise OperatingPointError(f"{self.model} at {self.corner}: {name} is not positive "
                                              f"everywhere in {table.path}")
                values = np.log(values)
            planes.append(values)
        stack = np.stack(planes, axis=-1)
        stack.flags.writeable = False
        return stack

    def check(self, name, length, vgs, vds, vsb):
        """A bias point outside the grid raises, naming the device, the corner and the axis."""
        # the drain axis starts at zero through the zero-bias conductance
        for axis_name, axis, value, low in (("length", self.axes[0], length, None),
                                            ("vgs", self.axes[1], vgs, None),
                                            ("vds", self.axes[2], vds, 0.0),
                                            ("vsb", self.axes[3], vsb, None)):
            low = axis[0] if low is None else low
            if not (low - GRID_SLACK <= value <= axis[-1] + GRID_SLACK):
                raise OperatingPointError(
                    f"{name} ({self.model}) at {self.corner}: {axis_name} {value:.4g} is outside the "
                    f"table's {low:g} to {axis[-1]:g}")

    @staticmethod
    def _cell(axis, value):
        last = len(axis) - 2
        # a NaN goes to the last cell, as np.searchsorted puts it
        index = last if value != value else min(max(bisect.bisect_left(axis, value) - 1, 0), last)
        fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
        return index, min(max(fraction, 0.0), 1.0)

    def at(self, length, vgs, vds, vsb):
        """All quantities at one point, clipped to the grid, as a dict per um."""
        cells = [self._cell(axis, value) for axis, value in zip(self.lists, (length, vgs, vds, vsb))]
        block = self.stack[cells[0][0]:cells[0][0] + 2, cells[1][0]:cells[1][0] + 2,
                           cells[2][0]:cells[2][0] + 2, cells[3][0]:cells[3][0] + 2]
        for _, fraction in cells:
            block = block[0] * (1 - fraction) + block[1] * fraction
        block = np.where(self.logarithmic, np.exp(block), block)
        return dict(zip(QUANTITIES, block))

    def along(self, length):
        """The planes of SOLVED at one length, (vgs, vds, vsb, quantity), for the solver."""
        index, fraction = self._cell(self.lists[0], length)
        block = self.solved[index:index + 2]
        return block[0] * (1 - fraction) + block[1] * fraction

    def point(self, length, vgs, vds, vsb):
        """Quantities per um, with the drain axis carried from zero to its first point."""
        first = self.axes[2][0]
        if vds >= first:
            return self.at(length, vgs, vds, vsb)
        # below the first drain point: Id = vds (gd0 + (Id1 / first - gd0) vds / first)
        values = dict(self.at(length, vgs, first, vsb))
        gd0 = values["gd0"]
        slope = values["id"] / first
        fraction = max(vds, 0.0) / first
        values["id"] = max(vds, 0.0) * (gd0 + (slope - gd0) * fraction)
        values["gds"] = gd0 + 2 * (slope - gd0) * fraction
        values["gm"] *= fraction
        values["gmb"] *= fraction
        return values


@dataclasses.dataclass
class Bias:
    """One transistor element at the operating point."""
    fet: object
    vgs: float
    vds: float
    vsb: float
    reversed: bool
    values: dict       # whole element: A, S, F, A^2/Hz

    @property
    def margin(self):
        return self.vds - self.values["vdsat"]


@dataclasses.dataclass
class OperatingPoint:
    corner: dict
    voltages: dict
    biases: dict
    resistances: dict
    idd: float
    left_out: dict
    iota: float      # current sunk at ibias_ota, A


def device_key(fet):
    """The table that describes a transistor: its model and its finger width."""
    return fet.model, round(fet.width / fet.fingers, 6)


def terminal_values(fet, voltages):
    """(vgs, vds, vsb, reversed) in the device's own sense, magnitudes for a pfet."""
    sign = -1.0 if fet.model.startswith("pfet") else 1.0
    drain, gate, source, body = (voltages[node] for node in fet.nodes)
    reversed_ = sign * (drain - source) < 0
    if reversed_:
        drain, source = source, drain
    return sign * (gate - source), sign * (drain - source), sign * (source - body), reversed_


def element(device, fet, voltages, strict=False, offset=0.0):
    """The element's values at the node voltages; offset raises its threshold magnitude, V."""
    vgs, vds, vsb, reversed_ = terminal_values(fet, voltages)
    vgs -= offset
    if strict:
        device.check(fet.name, fet.length, vgs, vds, vsb)
    per_um = device.point(fet.length, vgs, vds, vsb)
    width = fet.width * fet.count
    values = {name: (value * width if name in tables.PER_WIDTH else value) for name, value in per_um.items()}
    # the ratio from the interpolated noise and gm, so that it matches what the model uses
    if values["gm"] > 0:
        values["gamma_alpha"] = values["sid"] / (4 * tables.BOLTZMANN * device.kelvin * values["gm"])
    return Bias(fet, vgs, vds, vsb, reversed_, values)


def drain_current(bias):
    """Current into the drain terminal from outside, A."""
    sign = -1.0 if bias.fet.model.startswith("pfet") else 1.0
    current = sign * bias.values["id"]
    return -current if bias.reversed else current


class Group:
    """Elements whose tables share the bias axes, with each element's planes at its own length."""

    def __init__(self, positions, axes, planes):
        self.positions = np.array(positions)
        self.first = axes[1][0]
        # Searching the inner points of an axis gives the lower index of each cell, clipped to the
        # grid. The axes and their steps are laid end to end, so one gather serves all three.
        self.inner = [np.array(axis[1:-1]) for axis in axes]
        self.offsets = np.cumsum([0] + [len(axis) for axis in axes[:-1]])[:, None]
        self.lower = np.concatenate(axes)
        self.steps = np.concatenate([np.diff(axis, append=np.inf) for axis in axes])
        # The planes are laid flat with the quantities innermost, so that one gather gives each
        # of the eight grid points around a cell as (quantity, element).
        planes = np.stack(planes)
        self.planes = planes.ravel()
        count, gates, drains, bodies, quantities = planes.shape
        self.strides = np.array([drains * bodies, bodies, 1]) * quantities
        self.starts = np.arange(count) * gates * self.strides[0]
        self.corners = np.array([gate * self.strides[0] + drain * self.strides[1] + body * quantities
                                 for gate in (0, 1) for drain in (0, 1) for body in (0, 1)])
        self.corners = (self.corners[:, None] + np.arange(quantities))[:, :, None]
        self.quantities = quantities
        # element starts repeated for each vector of a batch, by batch size
        self.repeated = {}

    def currents(self, bias, count=1):
        """Drain current per um at each column of bias (rows vgs, vds, vsb), as Device.point gives it.

        The columns hold every element of the group for each of count vectors, one vector after the other.
        """
        if count not in self.repeated:
            self.repeated[count] = np.tile(self.starts, count)
        index = np.array([inner.searchsorted(value) for inner, value in zip(self.inner, bias)])
        laid = index + self.offsets
        fraction = (bias - self.lower[laid]) / self.steps[laid]
        gate, drain, body = np.minimum(np.maximum(fraction, 0.0), 1.0)

        # the eight grid points around each element, reduced in the order Device.at uses
        flat = self.repeated[count] + self.strides @ index
        block = self.planes[flat + self.corners].reshape(2, 2, 2, self.quantities, flat.size)
        block = block[0] * (1 - gate) + block[1] * gate
        block = block[0] * (1 - drain) + block[1] * drain
        block = block[0] * (1 - body) + block[1] * body
        current, gd0 = np.exp(block)

        # below the first drain point, as in Device.point
        vds = bias[1]
        below = vds < self.first
        if below.any():
            slope = current / self.first
            fraction = np.maximum(vds, 0.0) / self.first
            carried = np.maximum(vds, 0.0) * (gd0 + (slope - gd0) * fraction)
            current = np.where(below, carried, current)
        return current


class Solver:
    def __init__(self, circuit, devices, resistances, corner, seeds, offsets=None):
        self.circuit = circuit
        self.devices = devices
        self.resistances = resistances
        self.corner = corner
        self.fixed = {"vdd": corner["vdd"], "vss": 0.0, **HELD}
        for node, tied in BENCH_TIES.items():
            self.fixed[node] = self.fixed[tied]
        self.fets = [fet for fet in circuit.fets if fet.name not in LEFT_OUT]
        for fet in self.fets:
            if device_key(fet) not in devices:
                raise OperatingPointError(f"{fet.name}: no table of {fet.model} with "
                                          f"{device_key(fet)[1]:g} um fingers at {corner['name']}")
        nodes = set()
        for fet in self.fets:
            nodes.update(fet.nodes)
        for resistor in circuit.resistors:
            nodes.update(resistor.ends)
        self.unknown = sorted(nodes - set(self.fixed))
        self.index = {node: position for position, node in enumerate(self.unknown)}
        self.seed = np.array([seeds.get(node, 0.5) * corner["vdd"] for node in self.unknown])
        offsets = offsets or {}
        unknown = set(offsets) - {fet.name for fet in self.fets}
        if unknown:
            raise OperatingPointError(f"threshold offsets for elements the solve does not hold: "
                                      f"{', '.join(sorted(unknown))}")
        self.thresholds = np.array([offsets.get(fet.name, 0.0) for fet in self.fets])
        self._arrange()

    def _arrange(self):
        """Index arrays and per-element planes for the residual, which works on every element at once."""
        # node voltages are the unknowns followed by the fixed nodes
        fixed_nodes = sorted(self.fixed)
        self.fixed_values = np.array([self.fixed[node] for node in fixed_nodes], dtype=float)
        slot = dict(self.index)
        slot.update({node: len(self.unknown) + position for position, node in enumerate(fixed_nodes)})

        self.terminals = np.array([[slot[node] for node in fet.nodes] for fet in self.fets], dtype=int).T
        self.signs = np.array([-1.0 if fet.model.startswith("pfet") else 1.0 for fet in self.fets])
        self.widths = np.array([fet.width * fet.count for fet in self.fets])
        resistors = self.circuit.resistors
        self.ends = np.array([[slot[node] for node in resistor.ends] for resistor in resistors],
                             dtype=int).reshape(len(resistors), 2).T
        self.ohms = np.array([self.resistances[resistor.name] for resistor in resistors], dtype=float)

        # (row, column, sign) of each element's drain and source and each resistor's ends, in order
        ends = [(fet.drain, fet.source) for fet in self.fets] + [resistor.ends for resistor in resistors]
        stamps = [(self.index[node], column, sign) for column, pair in enumerate(ends)
                  for node, sign in zip(pair, (1.0, -1.0)) if node in self.index]
        self.stamp_rows, self.stamp_columns, self.stamp_signs = (np.array(values) for values in zip(*stamps))
        # stamp rows of a batch of vectors laid end to end, by batch size
        self.rows = {}

        # The length of an element is fixed, so its planes are interpolated along length once.
        # Elements whose tables share the bias axes form one group.
        groups = {}
        for position, fet in enumerate(self.fets):
            device = self.devices[device_key(fet)]
            groups.setdefault(device.bias_axes, ([], []))
            groups[device.bias_axes][0].append(position)
            groups[device.bias_axes][1].append(device.along(fet.length))
        self.groups = [Group(positions, axes, planes) for axes, (positions, planes) in groups.items()]

    def voltages(self, vector):
        found = dict(self.fixed)
        found.update(zip(self.unknown, vector))
        return found

    def currents(self, voltages):
        """Current into each element's drain from outside, A, as drain_current gives it, by vector."""
        count = len(voltages)
        drain, gate, source, body = voltages[:, self.terminals].transpose(1, 0, 2)
        signs = self.signs
        # a reversed element has its drain and source swapped, as in terminal_values
        along = signs * (drain - source)
        reversed_ = along < 0
        source = np.where(reversed_, drain, source)
        bias = np.array((signs * (gate - source) - self.thresholds, np.abs(along), signs * (source - body)))

        if len(self.groups) == 1:
            found = self.groups[0].currents(bias.reshape(3, -1), count).reshape(along.shape)
        else:
            found = np.empty(along.shape)
            for group in self.groups:
                part = bias[:, :, group.positions].reshape(3, -1)
                found[:, group.positions] = group.currents(part, count).reshape(count, -1)
        return found * self.widths * np.where(reversed_, -signs, signs)

    def residuals(self, vectors):
        """The residual of each row of vectors, uA."""
        count, size = vectors.shape
        voltages = np.empty((count, size + self.fixed_values.size))
        voltages[:, :size] = vectors
        voltages[:, size:] = self.fixed_values
        resistor_currents = (voltages[:, self.ends[0]] - voltages[:, self.ends[1]]) / self.ohms
        currents = np.concatenate((self.currents(voltages), resistor_currents), axis=1)
        # Each row sums its stamps in the circuit's order, elements first, so that the rounding,
        # and with it the solver's path, is that of an element-by-element sum.
        stamped = currents[:, self.stamp_columns] * self.stamp_signs
        if count not in self.rows:
            self.rows[count] = (self.stamp_rows + size * np.arange(count)[:, None]).ravel()
        return np.bincount(self.rows[count], stamped.ravel(), size * count).reshape(count, size) * 1e6

    def residual(self, vector):
        return self.residuals(np.asarray(vector, dtype=float)[None])[0]

    def jacobian(self, vector):
        """Forward differences with MINPACK's steps, as hybrd takes them, in one batch of vectors."""
        vector = np.asarray(vector, dtype=float)
        steps = STEP * np.abs(vector)
        steps[steps == 0] = STEP
        vectors = np.repeat(vector[None], vector.size + 1, axis=0)
        columns = np.arange(vector.size)
        vectors[columns + 1, columns] = vector + steps
        values = self.residuals(vectors)
        return ((values[1:] - values[0]) / steps[:, None]).T

    def solve(self):
        best = None
        for method, jacobian in (("hybr", self.jacobian), ("lm", None)):
            result = optimize.root(self.residual, self.seed, method=method, jac=jacobian,
                                   options=dict(xtol=1e-12))
            worst = float(np.max(np.abs(self.residual(result.x))))
            if best is None or worst < best[1]:
                best = (result.x, worst)
            if worst < 1e-6:
                break
        vector, worst = best
        if worst >= 1e-6:
            node = self.unknown[int(np.argmax(np.abs(self.residual(vector))))]
            raise OperatingPointError(f"no operating point at {self.corner['name']}: {worst:.3g} uA "
                                      f"left at node {node}")
        return self.voltages(vector)


def check_core_on(biases, corner):
    """The constant-gm loop also balances with no current at all; that state is refused."""
    currents = [biases[name].values["id"] for name in CORE_ON if name in biases]
    if len(currents) < len(CORE_ON) or min(currents) < CORE_CURRENT:
        raise OperatingPointError(f"at {corner['name']} the solve found the generator's zero-current state "
                                  f"(input pair at {min(currents, default=0.0):.3g} A)")


def solve(circuit, devices, resistances, corner, seeds, offsets=None):
    """The operating point; offsets (V, by element) raise the threshold magnitude of single elements."""
    offsets = offsets or {}
    solver = Solver(circuit, devices, resistances, corner, seeds, offsets)
    voltages = solver.solve()
    biases = {fet.name: element(devices[device_key(fet)], fet, voltages, strict=True,
                                offset=offsets.get(fet.name, 0.0)) for fet in solver.fets}
    check_core_on(biases, corner)
    # supply current: what enters every instance on vdd or on a pin the bench ties to it
    supplied = {"vdd"} | {node for node, tied in BENCH_TIES.items() if tied == "vdd"}
    return OperatingPoint(corner, voltages, biases, dict(resistances), entering(biases, supplied),
                          dict(LEFT_OUT), entering(biases, {"ibias_ota"}))


def entering(biases, nodes):
    """Current that enters the transistors from the given nodes, A."""
    total = 0.0
    for bias in biases.values():
        if bias.fet.drain in nodes:
            total += drain_current(bias)
        if bias.fet.source in nodes:
            total -= drain_current(bias)
    return total
