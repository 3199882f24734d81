"""Stacked input and cascode slices, as the layout draws them and the netlist counts them."""
import dataclasses

CONTACTED = 0.29
SHARED = 0.21
UNITS = 2

# A side's slices are drawn as UNITS units. In a unit the slices alternate in direction, so that
# neighbours share a contacted strip, and the input node takes both end strips:
#     in | G1 d1 G2 | out | G2 d1 G1 | in | G1 d1 G2 | out | ... | in


@dataclasses.dataclass(frozen=True)
class Junction:
    area: float
    perimeter: float


def _strip(width, finger, share):
    """The part of one diffusion strip that a device takes when share devices touch it."""
    return Junction(width * finger / share, 2 * (finger + width) / share)


def slices_per_unit(count):
    return count // UNITS


def junctions(finger, count):
    """(input source, input drain, cascode source, cascode drain) junctions of each slice in order.

    Magic splits a strip's area and perimeter evenly among the devices on it, and its perimeter
    includes the gate edges, so the netlist counts them the same way.
    """
    per_unit = slices_per_unit(count)
    node = _strip(SHARED, finger, 2)
    output = _strip(CONTACTED, finger, 2)
    found = []
    for index in range(count):
        position = index % per_unit
        end = position == 0 or position == per_unit - 1
        source = _strip(CONTACTED, finger, 1 if end else 2)
        found.append((source, node, node, output))
    return found
