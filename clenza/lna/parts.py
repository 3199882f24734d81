"""The kit's passives and junctions for the elements of the model's circuit."""
from clenza import passives, stack
from clenza.lna import op


class Parts:
    """Corner values of the circuit's resistors, MIM capacitors and junctions."""

    def __init__(self, passives, devices):
        self.passives = passives
        self.devices = devices

    def resistance(self, resistor):
        return self.passives.resistance(resistor.kind, resistor.width, resistor.length)

    def resistor_capacitance(self, resistor):
        return self.passives.resistor_capacitance(resistor.kind, resistor.width, resistor.length)

    def resistor_end_capacitances(self, resistor, voltages):
        """Capacitance from each end to the body, in F, the kit's half of the total at each end.

        A poly resistor's is fixed; the diffusion resistor's body is a junction, so each half is
        taken at that end's own reverse voltage.
        """
        if resistor.kind not in passives.DIFFUSION_KINDS:
            half = self.resistor_capacitance(resistor) / 2
            return half, half
        body = voltages[resistor.body]
        return tuple(self.passives.diffusion_capacitance(resistor.kind, resistor.width, resistor.length,
                                                         voltages[end] - body) / 2
                     for end in resistor.ends)

    def mim(self, capacitor):
        return self.passives.mim(capacitor.width, capacitor.length)

    def junction_correction(self, fet, bias):
        """The netlist's junctions less those the table's unit carries for the same width, in F.

        The table unit is two fingers of its finger width with the drain on the inner strip, and
        its csb and cdb hold that unit's junctions.
        """
        finger = self.devices[op.device_key(fet)].finger
        scale = fet.width * fet.count / (2 * finger)
        strip = stack.CONTACTED
        unit = {"drain": (strip * finger, 2 * (finger + strip)),
                "source": (2 * strip * finger, 4 * (finger + strip))}
        drawn = {"drain": (fet.drain_area, fet.drain_perimeter),
                 "source": (fet.source_area, fet.source_perimeter)}
        if bias.reversed:
            drawn = {"drain": drawn["source"], "source": drawn["drain"]}
        reverse = {"source": bias.vsb, "drain": bias.vds + bias.vsb}
        # the gate edges are the same on both, so only area and perimeter differ
        width = fet.width * fet.count
        correction = {}
        for side in ("source", "drain"):
            area, perimeter = drawn[side]
            unit_area, unit_perimeter = unit[side]
            correction[side] = (
                self.passives.junction(fet.model, side, area, perimeter, reverse[side], width)
                - self.passives.junction(fet.model, side, unit_area * scale, unit_perimeter * scale,
                                         reverse[side], width))
        return correction
