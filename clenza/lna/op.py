"""DC operating point of the LNA from the corner tables and the passives."""
import dataclasses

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


class OperatingPointError(RuntimeError):
    pass


class Device:
    """One transistor type at one corner, every quantity interpolated at once."""

    def __init__(self, table):
        self.table = table
        self.model = table.device
        self.corner = table.corner["name"]
        self.axes = [np.asarray(axis, dtype=float) for axis in table.axes]
        planes = []
        for name in QUANTITIES:
            values = table.values(name)
            if name in LOGARITHMIC:
                if not np.all(values > 0):
                    raise OperatingPointError(f"{self.model} at {self.corner}: {name} is not positive "
                                              f"everywhere in {table.path}")
                values = np.log(values)
            planes.append(values)
        self.stack = np.stack(planes, axis=-1)
        self.logarithmic = np.array([name in LOGARITHMIC for name in QUANTITIES])
        self.finger = float(table.metadata["finger_width"])
        self.kelvin = table.kelvin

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

    def _cell(self, axis, value):
        index = int(np.clip(np.searchsorted(axis, value) - 1, 0, axis.size - 2))
        fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
        return index, min(max(fraction, 0.0), 1.0)

    def at(self, length, vgs, vds, vsb):
        """All quantities at one point, clipped to the grid, as a dict per um."""
        cells = [self._cell(axis, value) for axis, value in zip(self.axes, (length, vgs, vds, vsb))]
        block = self.stack[cells[0][0]:cells[0][0] + 2, cells[1][0]:cells[1][0] + 2,
                           cells[2][0]:cells[2][0] + 2, cells[3][0]:cells[3][0] + 2]
        for _, fraction in cells:
            block = block[0] * (1 - fraction) + block[1] * fraction
        block = np.where(self.logarithmic, np.exp(block), block)
        return dict(zip(QUANTITIES, block))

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


def element(device, fet, voltages, strict=False):
    vgs, vds, vsb, reversed_ = terminal_values(fet, voltages)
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


class Solver:
    def __init__(self, circuit, devices, resistances, corner, seeds):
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

    def voltages(self, vector):
        found = dict(self.fixed)
        found.update(zip(self.unknown, vector))
        return found

    def residual(self, vector):
        voltages = self.voltages(vector)
        leaving = np.zeros(len(self.unknown))
        for fet in self.fets:
            current = drain_current(element(self.devices[device_key(fet)], fet, voltages))
            if fet.drain in self.index:
                leaving[self.index[fet.drain]] += current
            if fet.source in self.index:
                leaving[self.index[fet.source]] -= current
        for resistor in self.circuit.resistors:
            first, second = resistor.ends
            current = (voltages[first] - voltages[second]) / self.resistances[resistor.name]
            if first in self.index:
                leaving[self.index[first]] += current
            if second in self.index:
                leaving[self.index[second]] -= current
        return leaving * 1e6

    def solve(self):
        best = None
        for method in ("hybr", "lm"):
            result = optimize.root(self.residual, self.seed, method=method, options=dict(xtol=1e-12))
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


def solve(circuit, devices, resistances, corner, seeds):
    solver = Solver(circuit, devices, resistances, corner, seeds)
    voltages = solver.solve()
    biases = {fet.name: element(devices[device_key(fet)], fet, voltages, strict=True) for fet in solver.fets}
    check_core_on(biases, corner)
    # supply current: what enters every instance on vdd or on a pin the bench ties to it
    supplied = {"vdd"} | {node for node, tied in BENCH_TIES.items() if tied == "vdd"}
    idd = 0.0
    for bias in biases.values():
        if bias.fet.drain in supplied:
            idd += drain_current(bias)
        if bias.fet.source in supplied:
            idd -= drain_current(bias)
    return OperatingPoint(corner, voltages, biases, dict(resistances), idd, dict(LEFT_OUT))
