"""Band figures and named noise terms of the LNA by nodal analysis at the operating point."""
import dataclasses
import math

import numpy as np

from clenza import noise

BOLTZMANN = noise.BOLTZMANN
T0 = noise.T0
BAND = (433.05e6, 433.92e6, 434.79e6)
SOURCE = 500.0
COUPLING = 100e-12
LOAD = 100e-15

def wire_name(net):
    """The noise source of a layout path's series resistance."""
    return f"W_{net.upper()}"


def inner_node(net, device):
    """The node behind a layout path's series resistance, where the path's devices sit."""
    return f"{net}@{device}"


# named terms of F - 1, by instance base name; every instance of the block must have a row
TERMS = {
    "input pair": ("M1P", "M1N"),
    "cascodes": ("M2P", "M2N"),
    "tails": ("MTP", "MTN"),
    "tail degeneration": ("RDP", "RDN"),
    "gate bias": ("RBP", "RBN", "MPV", "MVB", "RVB"),
    "loads": ("RLP", "RLN"),
    "bias generator": ("MBN", "MBK", "RBIAS", "MBP", "MBM", "MSU", "MSD", "MSI", "MPT", "MTR", "RTR",
                       "MOTA", "MH", "MIP", "MIN"),
    "wiring": tuple(wire_name(net) for net in ("inp", "inn", "gp", "gn", "outp", "outn")),
}
TERM_OF = {name: term for term, names in TERMS.items() for name in names}
# nodes that are AC ground in the bench: supplies, pins tied to them, and held nodes
GROUNDED = ("vdd", "vss", "en", "ibias_ota", "enb", "st")


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass
class Options:
    """Switches that reduce the circuit for the hand checks; the defaults give the full model."""
    cross_coupling: bool = True     # False: each input device's gate at AC ground
    ideal_cascode: bool = False     # input drain current straight into the load, no cascode
    capacitance: bool = True        # False: every capacitor and device capacitance left out
    body_effect: bool = True        # False: gmb = 0
    tails: bool = True              # False: ideal tail current sources
    noisy: tuple = tuple(TERMS)     # terms whose sources make noise
    temperature: float = None       # kelvin of every source; None: the corner's
    matched_input: bool = False     # scale the input pair so that gm + gmb is 1 / 500 ohm per side


@dataclasses.dataclass
class Figures:
    frequencies: tuple
    zin_p: np.ndarray
    zin_n: np.ndarray
    zin_d: np.ndarray
    gain: np.ndarray           # differential, output pins over input pins
    gain_p: np.ndarray
    gain_n: np.ndarray
    factor: np.ndarray         # noise factor at each band point
    terms: list                # per band point: term -> share of F - 1
    sources: list              # per band point: instance -> share of F - 1

    def s11_db(self, impedance, reference):
        return 20 * np.log10(np.abs((impedance - reference) / (impedance + reference)))

    def summary(self):
        worst = int(np.argmax(self.factor))

        def farthest(impedance, reference):
            real = np.real(impedance)
            return float(real[int(np.argmax(np.abs(real - reference)))])
        return dict(
            s11_db=float(np.max(self.s11_db(self.zin_d, 2 * SOURCE))),
            s11_p_db=float(np.max(self.s11_db(self.zin_p, SOURCE))),
            s11_n_db=float(np.max(self.s11_db(self.zin_n, SOURCE))),
            gain_db=float(np.min(20 * np.log10(np.abs(self.gain)))),
            gain_p_db=float(np.min(20 * np.log10(np.abs(self.gain_p)))),
            gain_n_db=float(np.min(20 * np.log10(np.abs(self.gain_n)))),
            rezin_ohm=farthest(self.zin_d, 2 * SOURCE),
            rezin_p_ohm=farthest(self.zin_p, SOURCE),
            rezin_n_ohm=farthest(self.zin_n, SOURCE),
            nf_db=float(10 * math.log10(self.factor[worst])),
            terms=dict(self.terms[worst]),
            worst_frequency=self.frequencies[worst])


class Network:
    """Admittance stamps, device transconductances and noise currents on named nodes."""

    def __init__(self):
        self.nodes = {}
        self.conductances = []     # (a, b, siemens)
        self.capacitances = []     # (a, b, farad)
        self.matrix_entries = []   # (row, column, farad) of the devices' capacitance matrices
        self.transconductances = []  # (out+, out-, in+, in-, siemens): current out+ -> out- inside
        self.sources = []          # (name, a, b, A^2/Hz) noise current from a to b inside

    def node(self, name):
        if name in GROUNDED:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def conductance(self, a, b, value):
        self.conductances.append((self.node(a), self.node(b), value))

    def capacitance(self, a, b, value):
        self.capacitances.append((self.node(a), self.node(b), value))

    def capacitance_matrix(self, nodes, matrix):
        """Charge derivatives among a device's terminals: current into nodes[i] is j omega sum M[i][k] v[k]."""
        indices = [self.node(name) for name in nodes]
        for row, row_index in enumerate(indices):
            for column, column_index in enumerate(indices):
                if row_index is not None and column_index is not None and matrix[row][column]:
                    self.matrix_entries.append((row_index, column_index, matrix[row][column]))

    def transconductance(self, out_plus, out_minus, in_plus, in_minus, value):
        self.transconductances.append((self.node(out_plus), self.node(out_minus), self.node(in_plus),
                                       self.node(in_minus), value))

    def noise(self, name, a, b, density):
        self.sources.append((name, self.node(a), self.node(b), density))

    def matrix(self, frequency):
        size = len(self.nodes)
        matrix = np.zeros((size, size), dtype=complex)
        omega = 2 * math.pi * frequency

        def stamp(a, b, value):
            if a is not None:
                matrix[a, a] += value
            if b is not None:
                matrix[b, b] += value
            if a is not None and b is not None:
                matrix[a, b] -= value
                matrix[b, a] -= value
        for a, b, value in self.conductances:
            stamp(a, b, value)
        for a, b, value in self.capacitances:
            stamp(a, b, 1j * omega * value)
        for row, column, value in self.matrix_entries:
            matrix[row, column] += 1j * omega * value
        for out_plus, out_minus, in_plus, in_minus, value in self.transconductances:
            for row, row_sign in ((out_plus, 1), (out_minus, -1)):
                if row is None:
                    continue
                for column, column_sign in ((in_plus, 1), (in_minus, -1)):
                    if column is not None:
                        matrix[row, column] += row_sign * column_sign * value
        return matrix


def charge_matrix(values):
    """The device's 4 x 4 capacitance matrix over drain, gate, source and body.

    Each row holds the measured C_xy off the diagonal (negated) and their sum on it; the body row
    follows from charge conservation, each column summing to zero.
    """
    measured = {"d": {"g": "cdg", "s": "cds", "b": "cdb"},
                "g": {"d": "cgd", "s": "cgs", "b": "cgb"},
                "s": {"d": "csd", "g": "csg", "b": "csb"}}
    terminals = "dgsb"
    matrix = [[0.0] * 4 for _ in terminals]
    for row, name in enumerate("dgs"):
        for column, other in enumerate(terminals):
            if other != name:
                matrix[row][column] = -values[measured[name][other]]
        matrix[row][row] = -sum(matrix[row][column] for column in range(4) if column != row)
    for column in range(4):
        matrix[3][column] = -sum(matrix[row][column] for row in range(3))
    return matrix


def build(circuit, point, parts, options=Options(), layout=None):
    """The small-signal network of the block in its rf bench, with the layout's share if given.

    layout carries capacitance per node pair and a series resistance on each path; the path's
    devices then sit on an inner node behind it.
    """
    kelvin = options.temperature or point.corner["temp"] + 273.15
    corner_kelvin = point.corner["temp"] + 273.15
    network = Network()

    def noisy(name):
        return TERM_OF.get(name) in options.noisy

    # bench: Norton sources of 500 ohm, 100 pF to the pins, 100 fF loads
    for pin, node in (("inp", "ap"), ("inn", "an")):
        network.conductance(node, "vss", 1 / SOURCE)
        if options.capacitance:
            network.capacitance(node, pin, COUPLING)
        else:
            network.conductance(node, pin, 1e3)
    for pin in ("outp", "outn"):
        if options.capacitance:
            network.capacitance(pin, "vss", LOAD)

    behind = {}
    if layout is not None:
        for net, path in layout.paths.items():
            behind[path.device, net] = inner_node(net, path.device)

    inputs = {"M1P", "M1N"}
    cascodes = {"M2P", "M2N"}
    tails = {"MTP", "MTN"}
    for name, bias in point.biases.items():
        fet = bias.fet
        if options.ideal_cascode and name in cascodes:
            continue
        if not options.tails and name in tails:
            continue
        values = dict(bias.values)
        drain, gate, source, body = fet.drain, fet.gate, fet.source, fet.body
        if bias.reversed:
            drain, source = source, drain
        if options.ideal_cascode and name in inputs:
            drain = {"M1P": "outp", "M1N": "outn"}[name]
        if not options.cross_coupling and name in inputs:
            gate = "vss"
        drain, gate, source = (behind.get((name, node), node) for node in (drain, gate, source))
        gmb = values["gmb"] if options.body_effect else 0.0
        gm = values["gm"]
        sid = values["sid"]
        if options.matched_input and name in inputs:
            scale = (1 / SOURCE) / (gm + gmb)
            gm, gmb, sid = gm * scale, gmb * scale, sid * scale
        gds = values["gds"]
        if options.ideal_cascode and name in inputs:
            gds = 0.0
        network.transconductance(drain, source, gate, source, gm)
        network.transconductance(drain, source, body, source, gmb)
        network.conductance(drain, source, gds)
        if options.capacitance:
            network.capacitance_matrix((drain, gate, source, body), charge_matrix(values))
            junction = parts.junction_correction(fet, bias)
            network.capacitance(source, body, junction["source"])
            network.capacitance(drain, body, junction["drain"])
        if noisy(name):
            network.noise(name, drain, source, sid * kelvin / corner_kelvin)

    for resistor in circuit.resistors:
        if not options.tails and resistor.name in ("RDP", "RDN"):
            continue
        ohms = point.resistances[resistor.name]
        first, second = resistor.ends
        network.conductance(first, second, 1 / ohms)
        if options.capacitance:
            at_first, at_second = parts.resistor_end_capacitances(resistor, point.voltages)
            network.capacitance(first, resistor.body, at_first)
            network.capacitance(second, resistor.body, at_second)
        if noisy(resistor.name):
            network.noise(resistor.name, first, second, 4 * BOLTZMANN * kelvin / ohms)

    for capacitor in circuit.capacitors:
        if not options.capacitance:
            continue
        if not options.cross_coupling and capacitor.name in ("CCP", "CCN"):
            continue
        network.capacitance(*capacitor.ends, parts.mim(capacitor))

    if layout is not None:
        for net, path in layout.paths.items():
            inner = behind[path.device, net]
            network.conductance(net, inner, 1 / path.ohms)
            if noisy(wire_name(net)):
                network.noise(wire_name(net), net, inner, 4 * BOLTZMANN * kelvin / path.ohms)
        if options.capacitance:
            for (first, second), farads in layout.capacitances.items():
                network.capacitance(first, second, farads)
    return network


def analyse(network, frequencies=BAND):
    """Impedances, gains and noise shares of the network at each frequency."""
    index = network.nodes
    for node in ("ap", "an", "inp", "inn", "outp", "outn"):
        if node not in index:
            raise ModelError(f"the network has no node {node}")
    zin_p, zin_n, zin_d, gain, gain_p, gain_n, factor, terms, sources = ([] for _ in range(9))
    for frequency in frequencies:
        matrix = network.matrix(frequency)

        # signal: 0.5 V and -0.5 V behind 500 ohm, a differential emf of 1 V
        drive = np.zeros(len(index), dtype=complex)
        drive[index["ap"]] = 0.5 / SOURCE
        drive[index["an"]] = -0.5 / SOURCE
        voltage = np.linalg.solve(matrix, drive)
        v = {node: voltage[position] for node, position in index.items()}
        current_p = (0.5 - v["ap"]) / SOURCE
        current_n = (-0.5 - v["an"]) / SOURCE
        zin_p.append(v["ap"] / current_p)
        zin_n.append(v["an"] / current_n)
        zin_d.append((v["ap"] - v["an"]) / ((current_p - current_n) / 2))
        out = v["outp"] - v["outn"]
        gain.append(out / (v["inp"] - v["inn"]))
        gain_p.append(v["outp"] / v["inp"])
        gain_n.append(v["outn"] / v["inn"])

        # noise: one adjoint solve gives every source's transfer to outp - outn
        selector = np.zeros(len(index), dtype=complex)
        selector[index["outp"]] = 1
        selector[index["outn"]] = -1
        adjoint = np.linalg.solve(matrix.T, selector)
        reference = 4 * BOLTZMANN * T0 * 2 * SOURCE * abs(out) ** 2
        shares = {}
        for name, a, b, density in network.sources:
            # a current from a to b inside the element leaves node a and enters node b
            transfer = (adjoint[b] if b is not None else 0) - (adjoint[a] if a is not None else 0)
            shares[name] = shares.get(name, 0.0) + density * abs(transfer) ** 2 / reference
        named = {term: sum(shares.get(name, 0.0) for name in names) for term, names in TERMS.items()}
        unnamed = set(shares) - set(TERM_OF)
        if unnamed:
            raise ModelError(f"noise sources without a term: {', '.join(sorted(unnamed))}")
        factor.append(1 + sum(shares.values()))
        terms.append(named)
        sources.append(shares)
    return Figures(tuple(frequencies), *(np.array(values) for values in
                                         (zin_p, zin_n, zin_d, gain, gain_p, gain_n, factor)), terms, sources)
