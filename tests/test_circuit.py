"""The circuit reader: continued statements and garbled lines named at their first line."""
import pytest

from clenza.lna import circuit

FINGER = "XM1 a b c d sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1"


def test_continued_statement_is_read_whole():
    text = f"* lna\n.subckt lna a b\n{FINGER}\n+ ad=0.29 as=0.58\n+ pd=2.58 ps=4.58\n.ends lna\n"
    fet, = circuit.parse(text, "nfet").fets
    assert (fet.name, fet.nodes, fet.width, fet.fingers) == ("M1", ("a", "b", "c", "d"), 4.0, 1)
    assert (fet.drain_area, fet.source_area, fet.drain_perimeter, fet.source_perimeter) == (0.29, 0.58, 2.58, 4.58)


@pytest.mark.parametrize("first, second", [
    ("ad=abc as=0.58", "pd=2.58 ps=4.58"),
    ("ad=0.29 as=0.58", "pd=2.58 ps=abc"),
])
def test_error_on_a_continuation_names_the_first_line(first, second):
    # a comment and a blank line above, so the number counts every line of the text
    text = f"* lna\n\n.subckt lna a b\n{FINGER}\n+ {first}\n+ {second}\n.ends lna\n"
    bad = "ad=abc" if "abc" in first else "ps=abc"
    with pytest.raises(circuit.CircuitError, match=f"^line 4: '{bad}' is not a number$"):
        circuit.parse(text, "nfet")


def test_leading_continuation_is_named():
    with pytest.raises(circuit.CircuitError, match="^line 2: continuation with nothing before it$"):
        circuit.parse(f"* lna\n+ {FINGER}\n", "nfet")


def test_subckt_without_a_name_is_named():
    with pytest.raises(circuit.CircuitError, match=r"^line 1: the \.subckt line names no subcircuit$"):
        circuit.parse(".subckt\n.ends\n", "nfet")


@pytest.mark.parametrize("fingers", ["1.5", "0", "-2"])
def test_fingers_that_are_no_whole_count_are_named(fingers):
    text = f".subckt lna a b\n{FINGER.replace('nf=1', f'nf={fingers}')} ad=1 as=1 pd=1 ps=1\n.ends lna\n"
    with pytest.raises(circuit.CircuitError, match=f"^line 2: XM1 has nf={fingers}, not a whole number of fingers$"):
        circuit.parse(text, "nfet")


@pytest.mark.parametrize("after", [f"{FINGER} ad=1 as=1 pd=1 ps=1", ".subckt lna a b"])
def test_anything_after_the_end_of_lna_is_named(after):
    text = f".subckt lna a b\n.ends lna\n{after}\n"
    with pytest.raises(circuit.CircuitError, match=r"^line 3: \S+ after the end of lna$"):
        circuit.parse(text, "nfet")


def test_a_subcircuit_inside_lna_is_named():
    with pytest.raises(circuit.CircuitError, match="^line 2: a second subcircuit inside lna$"):
        circuit.parse(".subckt lna a b\n.subckt lna c d\n.ends\n", "nfet")


def test_the_deck_may_go_on_after_end():
    text = f".subckt lna a b\n{FINGER} ad=1 as=1 pd=1 ps=1\n.ends lna\n.end\nanything\n"
    assert len(circuit.parse(text, "nfet").fets) == 1


def test_diffusion_resistor_is_read_with_its_width():
    text = ".subckt lna a b\nXRBIAS rs vss vss sky130_fd_pr__res_generic_nd w=1 l=132.2\n.ends lna\n"
    (resistor,) = circuit.parse(text, "nfet").resistors
    assert (resistor.name, resistor.kind, resistor.width, resistor.length, resistor.ends, resistor.body) == \
        ("RBIAS", "generic_nd", 1.0, 132.2, ("rs", "vss"), "vss")


@pytest.mark.parametrize("line, says", [
    ("XRBIAS rs vss vss sky130_fd_pr__res_generic_nd l=132.2", "no w"),
    ("XRBIAS rs vss sky130_fd_pr__res_generic_nd w=1 l=132.2", "has 2 nodes, not 3"),
    ("XRBIAS rs vss vss sky130_fd_pr__res_generic_nd w=one l=132.2", "is not a number"),
])
def test_garbled_diffusion_resistor_is_named(line, says):
    with pytest.raises(circuit.CircuitError, match=says):
        circuit.parse(f".subckt lna a b\n{line}\n.ends lna\n", "nfet")
