"""The bias resistor bench's own code: fronts, the pick, the reversed width term and its inputs."""
import importlib.util
import json
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("resistor_choice", ROOT / "bench/resistor_choice.py")
choice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(choice)

KIT_LINE = '.model rndiff r tc1 = {tc1rsn} tc2 = {tc2rsn} rsh = {sw_rdn} dw = {"-sw_activecd-nfom_dw/2"} tref = 30'


def point(nf, idd=190.0, number=0):
    return dict(number=number, nf_db=nf, idd_ua=idd, feasible=True)


def flat(nf):
    """A front with the same NF at every cap."""
    return {cap: point(nf) for cap in choice.CAPS}


def diffusion(kit, reversed_):
    return {1.0: {"kit": kit, "reversed": reversed_}}


# the pick

def test_diffusion_better_with_both_models_wins():
    kind, width, _ = choice.pick(flat(4.9), diffusion(flat(4.6), flat(4.7)))
    assert (kind, width) == ("generic_nd", 1.0)


def test_poly_better_keeps_the_poly_resistor():
    kind, width, reasons = choice.pick(flat(4.6), diffusion(flat(4.9), flat(4.8)))
    assert (kind, width) == ("high_po", 0.69)
    assert reasons == ["w 1 um: does not win with the kit model, does not win with the reversed model"]


def test_diffusion_better_with_the_kit_but_worse_reversed_does_not_win():
    kind, _, reasons = choice.pick(flat(4.8), diffusion(flat(4.5), flat(5.1)))
    assert kind == "high_po"
    assert reasons == ["w 1 um: wins with the kit model, does not win with the reversed model"]


def test_a_lead_within_the_margin_is_no_win():
    lead = choice.WIN_DB / 2
    assert choice.pick(flat(4.8), diffusion(flat(4.8 - lead), flat(4.8 - lead)))[0] == "high_po"


def test_worse_at_another_cap_is_no_win():
    worse_at_250 = flat(4.5)
    worse_at_250[250.0] = point(5.0)
    assert choice.pick(flat(4.8), diffusion(worse_at_250, flat(4.5)))[0] == "high_po"


def test_the_best_winning_width_is_drawn():
    poly = flat(5.0)
    widths = {0.5: {"kit": flat(4.7), "reversed": flat(4.7)}, 1.0: {"kit": flat(4.5), "reversed": flat(4.8)},
              2.0: {"kit": flat(4.2), "reversed": flat(5.2)}}
    assert choice.pick(poly, widths)[:2] == ("generic_nd", 1.0)


def test_a_missing_model_variant_fails():
    with pytest.raises(choice.ChoiceError, match="no front with the reversed model"):
        choice.pick(flat(4.8), {1.0: {"kit": flat(4.5)}})


# fronts without a feasible trial

def test_front_has_no_point_at_a_cap_that_no_feasible_trial_meets():
    records = [point(4.6, 230.0, 0), point(4.4, 240.0, 1), dict(point(3.0, 150.0, 2), feasible=False)]
    found = choice.front(records)
    assert found[200.0] is None and found[225.0] is None
    assert found[250.0]["number"] == 1
    assert choice.point_text(found[200.0]) == "no feasible trial"


def test_no_feasible_trial_is_neither_a_pass_nor_a_zero():
    empty = {cap: None for cap in choice.CAPS}
    # a poly front with nothing feasible is beaten by any feasible diffusion front
    assert choice.pick(empty, diffusion(flat(4.9), flat(4.9)))[0] == "generic_nd"
    # a diffusion front with nothing feasible never wins, and never reads as 0 dB
    assert choice.pick(flat(4.9), diffusion(empty, empty))[0] == "high_po"
    assert choice.pick(empty, diffusion(empty, empty))[0] == "high_po"
    # nothing at 200 uA where the poly resistor has a point: worse there, so no win
    gap = flat(4.5)
    gap[200.0] = None
    assert choice.pick(flat(4.9), diffusion(gap, flat(4.5)))[0] == "high_po"


def test_front_takes_the_least_nf_within_each_cap():
    records = [point(4.7, 195.0, 0), point(4.5, 220.0, 1), point(4.3, 249.0, 2), point(4.1, 260.0, 3)]
    found = choice.front(records)
    assert [found[cap]["number"] for cap in choice.CAPS] == [0, 1, 2]


# the reversed width term

def test_reversed_dw_at_ss_is_the_hand_figure():
    # kit: dw = -sw_activecd - nfom_dw/2 = -22.5 - 8.5 = -31 nm at ss and -8.5 nm at tt, so the
    # reversed term is 2 (-8.5) + 31 = +14 nm
    assert choice.kit_dw(0.0225, 0.017) == pytest.approx(-0.031)
    assert choice.reversed_dw(0.0225, 0.017) == pytest.approx(0.014)
    assert choice.reversed_dw(0.0, 0.017) == pytest.approx(choice.kit_dw(0.0, 0.017))


def test_the_copy_negates_only_the_corner_part():
    assert choice.reversed_model_line(KIT_LINE) == KIT_LINE.replace('"-sw_activecd-nfom_dw/2"',
                                                                    '"+sw_activecd-nfom_dw/2"')


@pytest.mark.parametrize("line, says", [
    (KIT_LINE.replace("-sw_activecd-nfom_dw/2", "-tol_nfom/2-nfom_dw/2"), "rndiff's dw is"),
    (KIT_LINE.replace(" dw = {\"-sw_activecd-nfom_dw/2\"}", ""), "rndiff's dw is missing"),
    ("* no model here", "0 .model rndiff lines"),
    (KIT_LINE + "\n" + KIT_LINE, "2 .model rndiff lines"),
])
def test_an_unexpected_kit_line_fails(line, says):
    with pytest.raises(choice.ChoiceError, match=says):
        choice.reversed_model_line(line)


def test_the_hand_resistance_at_ss_hot():
    corner = dict(name="ss_hot", process="ss", vdd=1.14, temp=85.0, res="high", cap="high")
    # 132 ohm/sq x 132.2 um over 0.972 um, times 1 + 1.422e-3 x 58 + 6.569e-7 x 58^2
    assert choice.hand_resistance(corner, 1.0, 132.2, 0.014) == pytest.approx(19473.5, abs=0.5)


@pytest.mark.tools
def test_corner_terms_from_the_kit():
    terms = choice.corner_terms()
    assert terms["tt"] == pytest.approx((0.0, -0.0085, -0.0085))
    assert terms["ss"] == pytest.approx((0.0225, -0.031, 0.014))
    assert terms["ff"] == pytest.approx((-0.0225, 0.014, -0.031))


@pytest.mark.tools
def test_the_copy_goes_before_the_kits_resistor_models(tmp_path):
    anchor = f".include {choice.kit_folder() / 'continuous/models_resistors.spice'}"
    deck = "\n".join(["* deck", ".include params.spice", anchor, ".end"])
    assert choice.with_model(deck, tmp_path / "copy.spice").splitlines()[2] == f".include {tmp_path / 'copy.spice'}"
    with pytest.raises(choice.ChoiceError, match="0 times"):
        choice.with_model("* deck\n.end\n", tmp_path / "copy.spice")


# sizing files

def test_sized_text_changes_each_field_once():
    text = "[device.m1]\ncount = 8\n\n[device.m2]\ncount = 8\n\n[resistor.rbias]\nkind = \"high_po\"\nw = 0.69\n"
    changed = choice.sized_text(text, {("device.m1", "count"): 12, ("resistor.rbias", "kind"): "generic_nd",
                                       ("resistor.rbias", "w"): 1.0})
    assert changed == ("[device.m1]\ncount = 12\n\n[device.m2]\ncount = 8\n\n"
                       "[resistor.rbias]\nkind = \"generic_nd\"\nw = 1\n")
    with pytest.raises(choice.ChoiceError, match="no device.mt.count"):
        choice.sized_text(text, {("device.mt", "count"): 4})


# saved runs

def saved(tmp_path, change=None):
    figures = dict(nf_db=4.6, nf_corner="ss_hot", idd_ua=200.0, idd_corner="ff_hot",
                   violations=dict(s11=-1.0, gain=-0.5, margin=-10.0, idd=-50.0, iota=-0.05), feasible=True)
    records = [dict(number=0, values={}, **figures), dict(number=1, values={}, failure="no point", feasible=False)]
    document = dict(case=dict(kind="generic_nd", width=1.0, variant="kit"), trials=2, seed=1, seconds=1.0,
                    tables="build/tables", rbias={}, records=records)
    if change:
        change(document)
    path = tmp_path / "trials.json"
    path.write_text(json.dumps(document))
    return path


def test_a_saved_run_reads_back(tmp_path):
    case, document = choice.load_run(saved(tmp_path))
    assert case == choice.Case("generic_nd", 1.0, "kit")
    assert choice.front(document["records"])[225.0]["number"] == 0


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(choice.ChoiceError, match="no such file"):
        choice.load_run(tmp_path / "trials.json")


def test_a_truncated_run_fails(tmp_path):
    path = saved(tmp_path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(choice.ChoiceError, match="not valid JSON"):
        choice.load_run(path)


@pytest.mark.parametrize("change, says", [
    (lambda document: document["records"].pop(), "1 records for 2 trials"),
    (lambda document: document["records"][0].pop("nf_db"), "garbled"),
    (lambda document: document["records"][0].update(idd_ua=math.inf), "not a finite number"),
    (lambda document: document["records"][0].update(feasible="yes"), "no verdict"),
    (lambda document: document.pop("case"), "garbled"),
])
def test_a_garbled_run_fails(tmp_path, change, says):
    with pytest.raises(choice.ChoiceError, match=says):
        choice.load_run(saved(tmp_path, change))
