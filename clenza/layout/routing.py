"""Channel routing that is correct by construction.

Every pin gets a vertical metal 2 stub (metal 4 for a capacitor plate) up into the channel above
its row, where each net has one horizontal metal 3 track; a via joins a stub only to its own net's
track. A net that has tracks in several channels gets one vertical metal 4 spine through them.
"""
import collections
import dataclasses
import math
import statistics

from clenza.layout.devices import Rect, snap
from clenza.layout.schematic import LayoutError

STUB = 0.3
TRACK = 0.4
TRACK_PITCH = 0.8
TRACK_GAP = 0.45
TRACK_END = 0.4
SPINE = 0.4
SPINE_PITCH = 1.0
SPINE_CLEAR = 0.4
CLEAR = 1.0

# Nets whose tracks must not run side by side: coupling from an input node to its own side's gate
# cancels part of the cross-coupling and costs noise figure.
APART = ({"gp", "inp"}, {"gn", "inn"})


@dataclasses.dataclass(frozen=True)
class Via:
    level: int
    x: float
    y: float


@dataclasses.dataclass
class Routed:
    rects: list
    vias: list
    labels: dict
    tracks: dict
    spines: dict


def _spread(wanted, blocked):
    """Spine positions at least a pitch apart, off the blocked intervals, near the wanted ones."""
    placed, last = {}, -math.inf
    for net, x in sorted(wanted.items(), key=lambda pair: (pair[1], pair[0])):
        x = max(x, last + SPINE_PITCH)
        moved = True
        while moved:
            moved = False
            for low, high in blocked:
                if low - SPINE / 2 - SPINE_CLEAR < x < high + SPINE / 2 + SPINE_CLEAR:
                    x, moved = high + SPINE / 2 + SPINE_CLEAR, True
        placed[net] = snap(x)
        last = x
    return placed


def _pack(intervals):
    """Left-edge track assignment: {net: line}, lines counted from the bottom of the channel."""
    ends, lines = [], {}
    for net, (low, high) in sorted(intervals.items(), key=lambda item: (item[1][0], item[0])):
        for line, end in enumerate(ends):
            if end + TRACK_GAP <= low:
                ends[line], lines[net] = high, line
                break
        else:
            lines[net] = len(ends)
            ends.append(high)
    return lines, len(ends)


def _separate(lines, count):
    """The lines reordered so that no two nets of an APART pair lie on neighbouring lines."""
    groups = [{net for net, line in lines.items() if line == index} for index in range(count)]

    def clash(one, other):
        return any(len(pair & one) == 1 and len(pair & other) == 1 and pair <= one | other for pair in APART)

    order = []
    left = list(range(count))
    while left:
        pick = next((index for index in left if not order or not clash(groups[order[-1]], groups[index])), left[0])
        order.append(pick)
        left.remove(pick)
    position = {old: new for new, old in enumerate(order)}
    return {net: position[line] for net, line in lines.items()}


def route(rows):
    """Stack the rows with their channels and wire every net; rows are moved in y."""
    pins = [list(row.pins()) for row in rows]
    where = collections.defaultdict(set)
    for index, row_pins in enumerate(pins):
        for net, _ in row_pins:
            where[net].add(index)
    xs = collections.defaultdict(list)
    for row_pins in pins:
        for net, pin in row_pins:
            xs[net].append(pin.x)
    blocked = [(pin.x - pin.width / 2, pin.x + pin.width / 2) for row_pins in pins for _, pin in row_pins if pin.layer == "m4"]
    spines = _spread({net: statistics.median(xs[net]) for net, rows_in in where.items() if len(rows_in) > 1}, blocked)

    # tracks per channel
    layouts = []
    for row_pins in pins:
        spans = collections.defaultdict(list)
        for net, pin in row_pins:
            spans[net].append(pin.x)
        for net in spans:
            if net in spines:
                spans[net].append(spines[net])
        intervals = {net: (snap(min(x) - TRACK_END), snap(max(x) + TRACK_END)) for net, x in spans.items()}
        lines, count = _pack(intervals)
        lines = _separate(lines, count)
        layouts.append((intervals, lines, count))

    # rows and channels from the bottom up
    cursor, channels = 0.0, []
    for row, (intervals, lines, count) in zip(rows, layouts):
        row.shift(snap(cursor - row.extent[1]))
        first = row.extent[3] + CLEAR
        channels.append({net: (snap(first + line * TRACK_PITCH), *intervals[net]) for net, line in lines.items()})
        cursor = first + max(count - 1, 0) * TRACK_PITCH + CLEAR
    tracks = collections.defaultdict(list)
    for channel in channels:
        for net, track in channel.items():
            tracks[net].append(track)

    rects, vias = [], []
    for row, channel in zip(rows, channels):
        for net, pin in row.pins():
            track_y = channel[net][0]
            if pin.layer == "m4":
                rects.append(Rect("m4", pin.x - pin.width / 2, pin.ys[0], pin.x + pin.width / 2, track_y + 0.2))
                vias.append(Via(3, pin.x, track_y))
                continue
            rects.append(Rect("m2", pin.x - STUB / 2, min(pin.ys) - 0.18, pin.x + STUB / 2, track_y + 0.19))
            vias += [Via(1, pin.x, y) for y in pin.ys]
            vias.append(Via(2, pin.x, track_y))
    for net, lines in tracks.items():
        for y, low, high in lines:
            rects.append(Rect("m3", low, y - TRACK / 2, high, y + TRACK / 2))
    for net, x in spines.items():
        heights = [y for y, _, _ in tracks[net]]
        rects.append(Rect("m4", x - SPINE / 2, min(heights) - 0.2, x + SPINE / 2, max(heights) + 0.2))
        vias += [Via(3, x, y) for y in heights]
    labels = {}
    for net, lines in tracks.items():
        y, low, high = min(lines)
        labels[net] = Rect("m3", low, y - TRACK / 2, high, y + TRACK / 2)
    return Routed(rects, vias, labels, dict(tracks), spines)

