"""The extracted netlist reader: the LNA's own extraction, bad copies of it and the path resistance by hand."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from clenza.lna import circuit, extracted, model

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design/lna/sizing.toml"


@pytest.fixture(scope="module")
def real(lna_extraction):
    design = circuit.from_sizing(SIZING)
    netlist = extracted.read(lna_extraction)
    return design, netlist, extracted.parasitics(netlist, design)


# the real extraction

def test_every_transistor_gets_its_fingers(real):
    design, netlist, _ = real
    _, matched, dummies = extracted.match(netlist, design)
    counts = {fet.name: (len(matched[id(fet)]), fet.count * fet.fingers) for fet in design.fets}
    assert {name: found for name, (found, wanted) in counts.items() if found != wanted} == {}
    assert sum(found for found, _ in counts.values()) + len(dummies) == len(netlist.fingers)


def test_series_paths_lie_between_zero_and_one_kilohm(real):
    _, _, layout = real
    assert set(layout.paths) == {"inp", "inn", "gp", "gn", "outp", "outn"}
    for net, path in layout.paths.items():
        _, device, terminal = extracted.PATHS[net]
        assert (path.device, path.terminal) == (device, terminal)
        assert 0 < path.ohms < 1000, f"{net}: {path.ohms:.4g} ohm"


@pytest.mark.parametrize("pair", [("gp", "inn"), ("gn", "inp")])
def test_cross_coupling_wiring_is_above_ten_femtofarad(real, pair):
    _, _, layout = real
    farads = layout.capacitances.get(tuple(sorted(pair)), 0.0)
    assert farads > 10e-15, f"{pair[0]} to {pair[1]}: {farads * 1e15:.4g} fF"


def test_capacitances_stay_on_the_design_nodes(real):
    design, _, layout = real
    inner = {model.inner_node(net, device) for net, (_, device, _) in extracted.PATHS.items()}
    nodes = {node for pair in layout.capacitances for node in pair}
    assert nodes - design.nodes() - inner == set()


# bad copies of the real extraction

def lines_of(source):
    return source.read_text().splitlines()


def written(tmp_path, lines):
    path = tmp_path / "lna.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def index_of(lines, test):
    found = next((index for index, line in enumerate(lines) if test(line)), None)
    assert found is not None, "the extraction has no such line"
    return found


def refused(path, design=None):
    with pytest.raises(extracted.ExtractedError) as caught:
        if design is None:
            extracted.read(path)
        else:
            extracted.load(path, design)
    return str(caught.value)


def subckt(lines):
    return index_of(lines, lambda line: line.lower().startswith(".subckt"))


def ends(lines):
    return index_of(lines, lambda line: line.lower().startswith(".ends"))


def test_another_cell_is_named_with_the_file(tmp_path, lna_extraction):
    lines = lines_of(lna_extraction)
    index = subckt(lines)
    fields = lines[index].split()
    assert fields[1] == "lna"
    lines[index] = " ".join([fields[0], "lna_copy"] + fields[2:])
    path = written(tmp_path, lines)
    message = refused(path)
    assert f"{path}:{index + 1}: " in message and "'lna_copy'" in message


@pytest.mark.parametrize("port", ["inp", "outn"])
def test_missing_port_is_named(tmp_path, lna_extraction, port):
    lines = lines_of(lna_extraction)
    index = subckt(lines)
    fields = lines[index].split()
    assert port in fields
    lines[index] = " ".join(field for field in fields if field != port)
    path = written(tmp_path, lines)
    assert f"{path}: the subcircuit lna has no port {port}" in refused(path)


@pytest.mark.parametrize("net", ["inp", "outn"])
def test_port_whose_net_is_gone_is_named(tmp_path, lna_extraction, real, net):
    # the port stays listed, but no element reaches a piece of its net any more
    lines = lines_of(lna_extraction)
    start = subckt(lines) + 1
    pattern = re.compile(rf"(?<!\S){net}(?=__|\s|$)")
    lines[start:] = [pattern.sub("gone", line) for line in lines[start:]]
    path = written(tmp_path, lines)
    with pytest.raises(extracted.ExtractedError) as caught:
        extracted.parasitics(extracted.read(path), real[0])
    assert f"{path}: no element of the extraction is on the net {net}" in str(caught.value)


def test_unknown_element_is_named_at_its_line(tmp_path, lna_extraction):
    lines = lines_of(lna_extraction)
    index = ends(lines)
    lines.insert(index, "L1 a b 1n")
    path = written(tmp_path, lines)
    assert f"{path}:{index + 1}: cannot parse 'L1 a b 1n'" in refused(path)


def test_wire_capacitor_that_is_no_number_is_named_at_its_line(tmp_path, lna_extraction):
    lines = lines_of(lna_extraction)
    index = index_of(lines, lambda line: line.startswith("C"))
    fields = lines[index].split()
    lines[index] = " ".join(fields[:3] + ["abc"])
    path = written(tmp_path, lines)
    assert f"{path}:{index + 1}: 'abc' is not a number" in refused(path)


@pytest.mark.parametrize("value, says", [
    ("0", "{head} is a resistance of zero"),
    ("-1e-9", "'-1e-9' is not a finite value of at least 0"),
    ("1e-9", None),
])
def test_wire_resistor_value_limit(tmp_path, lna_extraction, value, says):
    lines = lines_of(lna_extraction)
    index = index_of(lines, lambda line: line.startswith("R"))
    fields = lines[index].split()
    lines[index] = " ".join(fields[:3] + [value])
    path = written(tmp_path, lines)
    if says is None:
        assert (index + 1, fields[1], fields[2], 1e-9) in extracted.read(path).wire_resistors
    else:
        assert f"{path}:{index + 1}: {says.format(head=fields[0])}" in refused(path)


def test_missing_file_is_named(tmp_path):
    path = tmp_path / "lna.spice"
    assert f"{path}: cannot read the extracted netlist" in refused(path)


def test_empty_file_is_named(tmp_path):
    path = written(tmp_path, [])
    assert f"{path}: no .subckt lna" in refused(path)


def test_missing_ends_is_named(tmp_path, lna_extraction):
    lines = lines_of(lna_extraction)
    del lines[ends(lines)]
    path = written(tmp_path, lines)
    assert f"{path}: the subcircuit lna has no .ends" in refused(path)


def test_missing_input_finger_is_named(tmp_path, real, lna_extraction):
    design = real[0]
    lines = lines_of(lna_extraction)

    def input_finger(line):
        fields = line.split()
        return (line.startswith("X") and len(fields) > 5 and fields[2].startswith("gp__")
                and fields[5] == "sky130_fd_pr__nfet_01v8_lvt" and "w=4" in fields)

    del lines[index_of(lines, input_finger)]
    path = written(tmp_path, lines)
    fet = next(fet for fet in design.fets if fet.name == "M1P")
    wanted = fet.count * fet.fingers
    assert f"{path}: M1P has {wanted - 1} fingers in the extraction and {wanted} in the design" \
        in refused(path, design)


def test_leading_continuation_is_named(tmp_path, lna_extraction):
    path = written(tmp_path, ["+ w=4 l=0.35"] + lines_of(lna_extraction))
    assert f"{path}:1: continuation with nothing before it" in refused(path)


def test_predict_command_names_a_missing_extraction(tmp_path):
    missing = tmp_path / "missing.spice"
    done = subprocess.run([sys.executable, "-m", "clenza", "predict", "--layout", "extracted",
                           "--extraction", str(missing)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 2, done.stdout + done.stderr
    assert done.stderr.startswith("clenza predict: ") and str(missing) in done.stderr


# path resistance by hand

def wires(*resistors):
    """A netlist of wire resistors (a, b, ohms) alone, enough for the path solve."""
    rows = [(number, a, b, ohms) for number, (a, b, ohms) in enumerate(resistors, 1)]
    return extracted.Netlist("hand.spice", extracted.PINS, [], [], [], rows, [])


def test_equal_branches_share_the_current():
    netlist = wires(("x", "x__a", 100.0), ("x", "x__b", 100.0))
    ohms, fractions = extracted._path(netlist, "x", ["x"], ["x__a", "x__b"])
    assert ohms == pytest.approx(50.0)
    assert fractions == pytest.approx({"x": 0.0, "x__a": 1.0, "x__b": 1.0})


@pytest.mark.parametrize("first, second", [(100.0, 300.0), (300.0, 100.0)])
def test_unequal_branches_give_the_mean_drop(first, second):
    # half an ampere into each terminal drops 50 and 150 mV; the far one is clipped to the whole way
    netlist = wires(("x", "x__a", first), ("x", "x__b", second))
    ohms, fractions = extracted._path(netlist, "x", ["x"], ["x__a", "x__b"])
    assert ohms == pytest.approx(100.0)
    near = "x__a" if first < second else "x__b"
    far = "x__b" if first < second else "x__a"
    assert fractions[near] == pytest.approx(0.5) and fractions[far] == 1.0


def test_series_chain_adds_up():
    netlist = wires(("x", "x__m", 10.0), ("x__m", "x__a", 100.0))
    ohms, fractions = extracted._path(netlist, "x", ["x"], ["x__a"])
    assert ohms == pytest.approx(110.0)
    assert fractions == pytest.approx({"x": 0.0, "x__m": 10 / 110, "x__a": 1.0})


def test_isolated_terminal_is_refused():
    netlist = wires(("x", "x__a", 100.0))
    with pytest.raises(extracted.ExtractedError, match="hand.spice: net x has a piece with no resistive path"):
        extracted._path(netlist, "x", ["x"], ["x__a", "x__c"])


def test_wire_resistor_between_two_nets_is_refused():
    netlist = wires(("x", "x__a", 100.0), ("x__a", "y__b", 5.0))
    with pytest.raises(extracted.ExtractedError, match="hand.spice:2: a wire resistor joins x and y"):
        extracted._path(netlist, "x", ["x"], ["x__a"])


# extractions drawn from a design, one line per finger

UNNAMED = ("a_120_n340#", "a_560_n340#", "a_980_n340#")

SMALL = """\
.subckt lna inp inn outp outn vss
XMA p g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1 as=1 pd=1 ps=1
XMB q g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1 as=1 pd=1 ps=1
XRA p outp vss sky130_fd_pr__res_high_po_0p35 l=10
XRB q outn vss sky130_fd_pr__res_high_po_0p35 l=10
.ends lna
"""


def finger_lines(design, rename=None):
    """Every finger of the design's transistors, its nets renamed as the layout leaves them."""
    rename = rename or {}
    lines = []
    for fet in design.fets:
        nets = " ".join(rename.get(node, node) for node in fet.nodes)
        for _ in range(fet.count * fet.fingers):
            lines.append(f"X{len(lines)} {nets} {circuit.PREFIX}{fet.model} ad=0.5 pd=3 as=0.5 ps=3 "
                         f"w={fet.width / fet.fingers:g} l={fet.length:g}")
    return lines


def drawn(tmp_path, design, fingers):
    return written(tmp_path, [f".subckt lna {' '.join(design.ports)}"] + fingers + [".ends lna"])


@pytest.fixture(scope="module")
def design():
    return circuit.from_sizing(SIZING)


def test_drawn_design_matches_every_finger(tmp_path, design):
    netlist = extracted.read(drawn(tmp_path, design, finger_lines(design)))
    binding, matched, dummies = extracted.match(netlist, design)
    assert {fet.name: len(matched[id(fet)]) for fet in design.fets} == \
        {fet.name: fet.count * fet.fingers for fet in design.fets}
    assert dummies == [] and binding.bound == {}


def test_subckt_without_a_name_is_named(tmp_path):
    path = written(tmp_path, [".subckt", ".ends"])
    with pytest.raises(extracted.ExtractedError, match=re.escape(f"{path}:1: the .subckt line names no cell")):
        extracted.read(path)


def test_error_on_a_continuation_names_the_first_line(tmp_path, design):
    head, _ = finger_lines(design)[0].split(" w=")
    path = drawn(tmp_path, design, [head, "+ w=abc", "+ l=0.25"])
    with pytest.raises(extracted.ExtractedError, match=re.escape(f"{path}:2: 'abc' is not a number")):
        extracted.read(path)


@pytest.mark.parametrize("nets, width, dummy", [
    ("vss vss vss vss", 5, True),
    ("outp vss vss vss", 5, False),
    ("outp gp inp vss", 4, False),
])
def test_stray_finger_is_a_dummy_only_on_ground(tmp_path, design, nets, width, dummy):
    # no nfet_01v8_lvt of the design is 5 um a finger; at 4 um M1P and M2P are, on other nets
    fingers = finger_lines(design)
    fingers.append(f"X900 {nets} {circuit.PREFIX}nfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w={width} l=0.35")
    path = drawn(tmp_path, design, fingers)
    netlist = extracted.read(path)
    if dummy:
        assert [finger.name for finger in extracted.match(netlist, design)[2]] == ["X900"]
    else:
        with pytest.raises(extracted.ExtractedError,
                           match=re.escape(f"{path}:{len(fingers) + 1}: X900 (nfet_01v8_lvt, w {width}, l 0.35) "
                                           f"on {nets.replace(' ', ', ')} fits no device of the design")):
            extracted.match(netlist, design)


@pytest.mark.parametrize("order", ["as drawn", "reversed"])
def test_unnamed_drains_bind_through_their_other_devices(tmp_path, design, order):
    # MPT and MPV differ only in their drains; with vb and ntr unlabelled, a finger of either
    # fits both until MVB, MTR and MTP bind the two nets
    rename = {"vb": UNNAMED[0], "ntr": UNNAMED[1]}
    fingers = finger_lines(design, rename)
    if order == "reversed":
        fingers.reverse()
    netlist = extracted.read(drawn(tmp_path, design, fingers))
    by_name = {fet.name: fet for fet in design.fets}
    start = extracted._Binding(design.nodes(), {extracted.net_of(node) for finger in netlist.fingers
                                                for node in finger.nodes}, netlist.path)
    first = next(finger for finger in netlist.fingers
                 if finger.nodes[0] == UNNAMED[0] and finger.model == "pfet_01v8_lvt")
    assert [name for name in ("MPT", "MPV") if extracted._orientations(by_name[name], first, start)] == ["MPT", "MPV"]

    binding, matched, _ = extracted.match(netlist, design)
    assert binding.bound == {UNNAMED[0]: "vb", UNNAMED[1]: "ntr"}
    for name, net in (("MPV", UNNAMED[0]), ("MPT", UNNAMED[1]), ("MVB", UNNAMED[0]), ("MTR", UNNAMED[1])):
        fet = by_name[name]
        assert [(finger.nodes[0], swapped) for finger, swapped in matched[id(fet)]] == \
            [(net, False)] * (fet.count * fet.fingers), name


def test_finger_that_no_bound_net_decides_is_named(tmp_path):
    # MA and MB reach p and q only through resistors, which the match does not read
    design = circuit.parse(SMALL, "nfet")
    path = drawn(tmp_path, design, finger_lines(design, {"p": UNNAMED[0], "q": UNNAMED[1]}))
    with pytest.raises(extracted.ExtractedError,
                       match=re.escape(f"{path}:2: X0 (nfet_01v8_lvt, w 4, l 0.35) on {UNNAMED[0]}, g, vss, vss "
                                       f"fits MA and MB alike")):
        extracted.match(extracted.read(path), design)


def test_finger_whose_drain_and_source_no_bound_net_decides_is_named(tmp_path):
    # MA's drain p and source q are both unlabelled, so its finger fits it either way round
    design = circuit.parse(SMALL.replace("XMA p g vss", "XMA p g q").replace("XMB q g", "XMB outp inp"), "nfet")
    path = drawn(tmp_path, design, finger_lines(design, {"p": UNNAMED[0], "q": UNNAMED[1]}))
    with pytest.raises(extracted.ExtractedError,
                       match=re.escape(f"{path}:2: X0 (nfet_01v8_lvt, w 4, l 0.35) on {UNNAMED[0]}, g, "
                                       f"{UNNAMED[1]}, vss fits MA either way round")):
        extracted.match(extracted.read(path), design)


def test_net_on_two_terminals_takes_one_node(tmp_path):
    # X0's one net on drain and gate fits the diode MA; it would fit MB only as both q and r
    third = "XMC outp r vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=1 as=1 pd=1 ps=1\n"
    design = circuit.parse(SMALL.replace("XMA p g", "XMA p p").replace("XMB q g", "XMB q r")
                           .replace(".ends lna", third + ".ends lna"), "nfet")
    rename = {"p": UNNAMED[0], "q": UNNAMED[1], "r": UNNAMED[2]}
    netlist = extracted.read(drawn(tmp_path, design, finger_lines(design, rename)))
    binding, matched, _ = extracted.match(netlist, design)
    assert binding.bound == {UNNAMED[0]: "p", UNNAMED[1]: "q", UNNAMED[2]: "r"}
    assert {fet.name: [finger.name for finger, _ in matched[id(fet)]] for fet in design.fets} == \
        {"MA": ["X0"], "MB": ["X1"], "MC": ["X2"]}


def test_finger_shorted_across_two_nodes_is_named_at_its_line(tmp_path):
    # drain and gate on one net, where the one device of its size has them on q and r
    design = circuit.parse(SMALL.replace("XMB q g", "XMB q r").replace("w=4", "w=3", 1), "nfet")
    fingers = finger_lines(design, {"p": UNNAMED[0], "q": UNNAMED[1], "r": UNNAMED[1]})
    path = drawn(tmp_path, design, fingers)
    with pytest.raises(extracted.ExtractedError,
                       match=re.escape(f"{path}:3: X1 (nfet_01v8_lvt, w 4, l 0.35) on {UNNAMED[1]}, {UNNAMED[1]}, "
                                       f"vss, vss fits no device of the design")):
        extracted.match(extracted.read(path), design)
