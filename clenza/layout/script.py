"""The Magic Tcl script that draws the planned layout and writes its GDS."""
from clenza.layout.devices import snap

VIA_HALF = {1: 0.13, 2: 0.14, 3: 0.16}

HEADER = """\
drc off
locking disable

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {level x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    sky130::via${level}_draw
}

proc prototype {key generator args} {
    global cell
    box 0um 0um 0um 0um
    magic::gencell $generator lna_prototype_$key {*}$args
    set cell($key) [instance list celldef lna_prototype_$key]
    select cell lna_prototype_$key
    delete
    select clear
}

proc place {name key flip x y} {
    global cell
    if {$flip} {
        getcell $cell($key) h child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell($key) child 0 0 parent ${x}um ${y}um
    }
    identify $name
    select clear
}

proc net_label {name layer port x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    if {$port} {
        port make
    }
}
"""


def _n(value):
    return f"{snap(value):.3f}"


def _rect(rect):
    return f"rect {rect.layer} {_n(rect.x0)} {_n(rect.y0)} {_n(rect.x1)} {_n(rect.y1)}"


def _via(via):
    half = VIA_HALF[via.level]
    return f"via {via.level} {_n(via.x - half)} {_n(via.y - half)} {_n(via.x + half)} {_n(via.y + half)}"


def _tcl_word(text):
    return "{" + text + "}" if any(c in text for c in " $[]\"\\;") else text


def options(device):
    """The generator's options of a device, as the prototype proc passes them to magic::gencell."""
    return " ".join(f"{name} {value}" for name, value in device.options)


def text(rows, routed, ports, source, gds_path):
    keys, lines = {}, [f"# Written by clenza layout from {source}; do not edit.", HEADER]
    placements = [one for row in rows for one in row.placements]

    lines.append("# device cells, one for each size")
    lines.append("load lna")
    painted = []
    for one in placements:
        if one.device.key not in keys:
            keys[one.device.key] = len(keys) + 1
            if not one.device.generator:
                painted.append(one.device)
                continue
            lines.append(f"prototype {keys[one.device.key]} {one.device.generator} {options(one.device)}")

    # cells that no generator draws, painted from the kit's layers
    for device in painted:
        name = f"lna_stack_{keys[device.key]}"
        lines += ["", f"load {name}"] + [_rect(rect) for rect in device.body]
        lines.append(f"set cell({keys[device.key]}) {name}")

    lines += ["", "# input pair and its dummies", "load lna_pair"]
    for one in placements:
        if one.cell == "lna_pair":
            lines.append(f"place {one.name} {keys[one.device.key]} {int(one.flip)} {_n(one.x)} {_n(one.y)}")

    lines += ["", "# guard ring of the input pair", "load lna_pair_ring"]
    lines += [_rect(rect) for row in rows for rect in row.ring]

    lines += ["", "# top cell", "load lna", "box 0um 0um 0um 0um",
              "getcell lna_pair child 0 0 parent 0um 0um", "identify pair", "select clear",
              "getcell lna_pair_ring child 0 0 parent 0um 0um", "identify pair_ring", "select clear"]
    for one in placements:
        if one.cell == "lna":
            lines.append(f"place {one.name} {keys[one.device.key]} {int(one.flip)} {_n(one.x)} {_n(one.y)}")

    lines += ["", "# device straps"]
    lines += [_rect(rect) for one in placements for rect in one.paint()]
    lines += ["", "# stubs, tracks and spines"]
    lines += [_rect(rect) for rect in routed.rects]
    lines += ["", "# vias"]
    lines += [_via(via) for via in sorted(routed.vias, key=lambda via: (via.level, via.y, via.x))]

    lines += ["", "# net names, ports first"]
    for net in sorted(routed.labels, key=lambda net: (net not in ports, ports.index(net) if net in ports else 0, net)):
        rect = routed.labels[net]
        lines.append(f"net_label {_tcl_word(net)} met3 {int(net in ports)} {_n(rect.x0)} {_n(rect.y0)} {_n(rect.x1)} {_n(rect.y1)}")

    lines += ["", "select top cell", f"gds write {_tcl_word(str(gds_path))}", "quit -noprompt", ""]
    return "\n".join(lines)
