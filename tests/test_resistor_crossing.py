"""The resistor-crossing bench's own parts: the crossed passives, the crossed parameter file and its check."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("resistor_crossing", ROOT / "bench/resistor_crossing.py")
crossing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossing)


def document(tag):
    return dict(format=2, corner=dict(name=tag), resistors={"high_po": tag}, diffusion={"generic_nd": tag},
                mim=tag, junctions=tag)


@pytest.mark.parametrize("poly, diffusion", [("high", "low"), ("low", "high")])
def test_crossed_document_takes_each_side_from_its_corner(poly, diffusion):
    found = crossing.crossed(document(poly), document(diffusion), dict(name="ss_hot"))
    assert found["resistors"] == {"high_po": poly} and found["mim"] == poly and found["junctions"] == poly
    assert found["diffusion"] == {"generic_nd": diffusion}
    assert found["corner"] == dict(name="ss_hot")


@pytest.mark.parametrize("broken", [None, {"format": 2}, {"resistors": {}}, "text"])
def test_crossed_document_refuses_what_is_not_passives(broken):
    with pytest.raises(crossing.CrossingError):
        crossing.crossed(broken, document("low"), dict(name="ss_hot"))
    with pytest.raises(crossing.CrossingError):
        crossing.crossed(document("high"), broken, dict(name="ss_hot"))


HIGH = ".param sw_rp1 = {48.2+corner_factor*7.4}\n.param sw_rdn = {120.0+corner_factor*12.0}\n.param x = 1\n"
LOW = ".param sw_rp1 = {48.2+corner_factor*-6.1}\n.param sw_rdn = {120.0+corner_factor*-12.0}\n.param x = 2\n"


@pytest.mark.parametrize("poly, diffusion", [(HIGH, LOW), (LOW, HIGH)])
def test_crossed_parameters_swap_only_the_n_sheet(poly, diffusion):
    text = crossing.crossed_parameters(poly, diffusion)
    lines, poly_lines, diffusion_lines = text.splitlines(), poly.splitlines(), diffusion.splitlines()
    assert lines[0] == poly_lines[0] and lines[2] == poly_lines[2]
    assert lines[1] == diffusion_lines[1]


@pytest.mark.parametrize("poly, diffusion", [
    (HIGH.replace("sw_rdn", "sw_rdp"), LOW),        # no n+ sheet in the poly file
    (HIGH, LOW + ".param sw_rdn = 1\n"),            # two in the other
    ("", LOW),                                      # an empty file
])
def test_crossed_parameters_refuse_a_garbled_file(poly, diffusion):
    with pytest.raises(crossing.CrossingError, match="sw_rdn"):
        crossing.crossed_parameters(poly, diffusion)


@pytest.mark.parametrize("model, bench, holds", [
    (-21.1, -31.1, True), (-31.1, -21.1, True),     # exactly the tolerance, either sense
    (-21.1, -31.2, False), (-31.2, -21.1, False),   # just past it
])
def test_check_holds_the_model_to_the_tolerance(model, bench, holds):
    assert crossing.agrees(model, bench) == holds

