"""Guard-ring check of the LNA input pair, read from the GDS with KLayout."""
import argparse
import sys
from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VPP = (82, 64)
INDUCTOR = (82, 24)

# Conductors of the body-net trace, each with the marker layers cut out of it. The resistor, fuse,
# inductor and MIM markers are cut as the kit's KLayout LVS deck cuts them, so that a resistor body
# or a capacitor plate never joins the nets on its two sides.
CONDUCTORS = [
    ("tap", TAP, []),
    ("licon", LICON, []),
    ("li1", LI1, [(67, 13), VPP]),
    ("mcon", MCON, []),
    ("met1", MET1, [(68, 13), VPP]),
    ("via", (68, 44), []),
    ("met2", (69, 20), [(69, 13), (69, 17), INDUCTOR, VPP]),
    ("via2", (69, 44), []),
    ("met3", (70, 20), [(70, 13), (70, 17), INDUCTOR, VPP, (89, 44)]),
    ("capm", (89, 44), []),
    ("via3", (70, 44), []),
    ("met4", (71, 20), [(71, 13), (71, 17), VPP, (97, 44)]),
    ("capm2", (97, 44), []),
    ("via4", (71, 44), []),
    ("met5", (72, 20), [(72, 13), VPP]),
]
CONNECTIONS = [
    ("tap", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"),
    ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
    ("met3", "via3"), ("capm", "via3"), ("via3", "met4"),
    ("met4", "via4"), ("capm2", "via4"), ("via4", "met5"),
]

# Magic writes port and net labels on the label purpose (5) with pin shapes on 16; other tools put
# the text on the pin or drawing layer, so all three are read.
LABELLED = ["li1", "met1", "met2", "met3", "met4", "met5"]
LABEL_DATATYPES = (5, 16, 20)

# body net when --ring-net is not given, by the type of the pair's diffusion
BODY_NET = {"n": "vss", "p": "vcore"}


class CheckError(Exception):
    """A layout that cannot be checked at all."""


class Report:
    def __init__(self):
        self.failures = []

    def ok(self, message):
        print(f"ok: {message}")

    def fail(self, message):
        print(f"fail: {message}")
        self.failures.append(message)


def region_under(layout, top, cell, layer):
    """Merged shapes of one layer in cell and its subcells, in the coordinates of top."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    iterator = db.RecursiveShapeIterator(layout, top, index)
    if cell.cell_index() != top.cell_index():
        iterator.unselect_cells([top.cell_index()])
        iterator.select_cells([cell.cell_index()])
    return db.Region(iterator).merged()


def top_texts(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Texts()
    iterator = db.RecursiveShapeIterator(layout, top, index)
    iterator.max_depth = 0
    return db.Texts(iterator)


def um(layout, box):
    box = box.to_dtype(layout.dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist or is not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} cannot be read: {error}") from error
    return layout


def placed_cell(layout, top, name):
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"no cell {name} in the layout")
    if cell.cell_index() not in top.called_cells():
        raise CheckError(f"cell {name} is not placed under {top.name}")
    return cell


def opening_count(ring, diff):
    """Largest number of diff shapes that lie wholly inside one opening of the ring."""
    most = 0
    for hole in ring.holes().each():
        most = max(most, diff.inside(db.Region(hole)).count())
    return most


def encloses(ring, diff):
    return any((diff - db.Region(hole)).is_empty() for hole in ring.holes().each())


def diffusion_type(diff, nsdm, psdm):
    if (diff - nsdm).is_empty():
        return "n"
    if (diff - psdm).is_empty():
        return "p"
    return None


def trace(layout, top, seed):
    """Conductor regions connected to the seed tap, by name."""
    regions = {}
    for name, layer, cuts in CONDUCTORS:
        region = region_under(layout, top, top, layer)
        for cut in cuts:
            region -= region_under(layout, top, top, cut)
        regions[name] = region.merged()

    reached = {name: db.Region() for name in regions}
    reached["tap"] = regions["tap"].interacting(seed)
    grown = True
    while grown:
        grown = False
        for first, second in CONNECTIONS:
            for source, target in ((first, second), (second, first)):
                # reached from this source joined to what other sources reached before
                more = (reached[target] + regions[target].interacting(reached[source])).merged()
                if more.count() > reached[target].count():
                    reached[target] = more
                    grown = True
    return reached


def labels_on(layout, top, reached):
    """Top-cell labels that sit on the traced conductors: (text, conductor, x, y) in um."""
    found = []
    for name, layer, _ in CONDUCTORS:
        if name not in LABELLED:
            continue
        for datatype in LABEL_DATATYPES:
            texts = top_texts(layout, top, (layer[0], datatype))
            for text in texts.interacting(reached[name]).each():
                found.append((text.string, name, text.x * layout.dbu, text.y * layout.dbu))
    return found


def check(path, top_name, pair_name, ring_name, ring_net, report):
    layout = read_layout(path)
    top = layout.cell(top_name)
    if top is None:
        raise CheckError(f"no cell {top_name} in {path}")
    pair = placed_cell(layout, top, pair_name)
    ring_cell = placed_cell(layout, top, ring_name)
    report.ok(f"read {path}, cells {pair_name} and {ring_name} placed under {top_name}")

    # pair diffusion and ring layers
    diff = region_under(layout, top, pair, DIFF)
    if diff.is_empty():
        raise CheckError(f"no diff {DIFF[0]}/{DIFF[1]} in {pair_name}")
    tap = region_under(layout, top, ring_cell, TAP)
    if tap.is_empty():
        raise CheckError(f"no tap {TAP[0]}/{TAP[1]} in {ring_name}")
    li1 = region_under(layout, top, ring_cell, LI1)
    met1 = region_under(layout, top, ring_cell, MET1)
    shapes = diff.count()
    report.ok(f"{pair_name} has {shapes} diff shapes in {um(layout, diff.bbox())}")

    # closed ring of tap, li1 and met1
    for label, ring in (("tap", tap), ("li1 on the tap", tap & li1), ("met1 on li1 and tap", tap & li1 & met1)):
        if ring.is_empty():
            report.fail(f"{ring_name} has no {label}")
        elif encloses(ring, diff):
            report.ok(f"{label} of {ring_name} is closed around every diff shape of {pair_name}")
        elif ring.holes().is_empty():
            report.fail(f"{label} of {ring_name} is open (no enclosed opening in {um(layout, ring.bbox())})")
        else:
            report.fail(f"{label} of {ring_name} is closed, but no opening of it holds every diff shape of "
                        f"{pair_name} (at most {opening_count(ring, diff)} of {shapes})")

    # tap type against the pair's diffusion
    nsdm = region_under(layout, top, top, NSDM)
    psdm = region_under(layout, top, top, PSDM)
    nwell = region_under(layout, top, top, NWELL)
    kind = diffusion_type(diff, nsdm, psdm)
    if kind is None:
        report.fail(f"diff of {pair_name} is not wholly under nsdm {NSDM[0]}/{NSDM[1]} "
                    f"or wholly under psdm {PSDM[0]}/{PSDM[1]}")
    elif kind == "n":
        if (tap - psdm).is_empty() and (tap & nwell).is_empty():
            report.ok(f"{ring_name} is p+ tap outside nwell around n+ diffusion")
        else:
            report.fail(f"{ring_name} around n+ diffusion is not wholly p+ tap outside nwell")
    else:
        if (tap - nsdm).is_empty() and (tap - nwell).is_empty():
            report.ok(f"{ring_name} is n+ tap inside nwell around p+ diffusion")
        else:
            report.fail(f"{ring_name} around p+ diffusion is not wholly n+ tap inside nwell")

    # body net through contacts and metal
    if ring_net is None:
        ring_net = BODY_NET.get(kind)
    if ring_net is None:
        report.fail("no body net: give --ring-net when the pair's diffusion type is unknown")
        return
    labels = labels_on(layout, top, trace(layout, top, tap))
    names = sorted({text for text, _, _, _ in labels})
    body = [label for label in labels if label[0] == ring_net]
    if body:
        text, conductor, x, y = body[0]
        others = [name for name in names if name != ring_net]
        also = f" (its net also carries {', '.join(others)})" if others else ""
        report.ok(f"{ring_name} reaches label {ring_net} on {conductor} at ({x:.3f}, {y:.3f}) um{also}")
    elif names:
        report.fail(f"{ring_name} does not reach label {ring_net} in {top_name}; its net carries {', '.join(names)}")
    else:
        report.fail(f"{ring_name} does not reach label {ring_net} in {top_name}; its net carries no label")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="guard_ring", description="check the tap guard ring of the LNA input pair")
    parser.add_argument("gds")
    parser.add_argument("--top", default="lna")
    parser.add_argument("--devices", default="lna_pair", help="cell holding the input pair and its dummies")
    parser.add_argument("--ring", default="lna_pair_ring", help="cell holding the guard ring")
    parser.add_argument("--ring-net", help="label of the body net (default vss around n+ diffusion, "
                                           "vcore around p+ diffusion)")
    args = parser.parse_args(argv)

    report = Report()
    try:
        check(args.gds, args.top, args.devices, args.ring, args.ring_net, report)
    except CheckError as error:
        report.fail(str(error))
    except Exception as error:
        report.fail(f"check crashed: {type(error).__name__}: {error}")

    if report.failures:
        print(f"guard_ring FAIL: {report.failures[0]}" +
              (f" (and {len(report.failures) - 1} more)" if len(report.failures) > 1 else ""))
        return 1
    print("guard_ring PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
