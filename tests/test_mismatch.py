"""The mismatch spread: the kit's terms, the sums, the sample readers and the 25 % check."""
import math
import re
import shutil
from pathlib import Path

import pytest

from clenza import cli
from clenza.lna import circuit, mismatch, predict

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design/lna/sizing.toml"
TABLES = ROOT / "build/tables"
CORNERS = ROOT / "signoff/corners.limits.toml"
RBIAS_ND = ROOT / "tests/cases/lna/rbias_nd/sizing.toml"


def kit_coefficient(name):
    text = (mismatch.kit_folder() / "models_global.spice").read_text()
    return float(re.search(rf"^\+\s*{name}\s*=\s*(\S+)", text, re.M).group(1))


@pytest.fixture(scope="module")
def design():
    return circuit.from_sizing(SIZING)


@pytest.fixture(scope="module")
def spread():
    return predict.spread(SIZING, "tt", TABLES, CORNERS)


# sums and picks

def spread_of(changes):
    nominal = {name: 0.0 for name in ("gain_p_db", "gain_n_db", "s11_p_db", "s11_n_db")}
    nominal["idd_ua"] = 100.0
    return mismatch.Spread("tt", nominal, [], changes)


def test_quadrature_of_two_contributors_by_hand():
    result = spread_of({
        "MBP": dict(gain_p_db=0.3, gain_n_db=0.3, s11_p_db=0.0, s11_n_db=0.0, idd_ua=6.0),
        "MTP": dict(gain_p_db=0.4, gain_n_db=-0.4, s11_p_db=0.0, s11_n_db=0.0, idd_ua=-8.0)})
    assert result.sigma("gain_p_db") == pytest.approx(0.5)
    assert result.sigma("gain_common") == pytest.approx(0.3)
    assert result.sigma("gain_difference") == pytest.approx(0.4)
    assert result.sigma("idd") == pytest.approx(10.0)
    groups = result.groups("gain_common")
    assert groups["constant-gm loop"] == pytest.approx(0.3) and groups["tail mirror"] == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [(0.2, -0.5), (-0.5, 0.2)])
def test_largest_contributor_in_both_orders(first, second):
    contributions = {"MBN": first, "MTR": second}
    expected = "MBN" if abs(first) > abs(second) else "MTR"
    assert mismatch.largest(contributions)[0][0] == expected
    assert [name for name, _ in mismatch.largest(contributions, 2)][1] != expected


def test_unknown_figure_fails():
    with pytest.raises(mismatch.MismatchError, match="no figure"):
        spread_of({}).contributions("nf_db")


# the 25 % window

@pytest.mark.parametrize("predicted, sampled, within", [
    (1.26, 1.0, False), (1.24, 1.0, True), (0.74, 1.0, False), (0.76, 1.0, True), (0.5, 0.0, False)])
def test_window(predicted, sampled, within):
    [(_, _, _, _, verdict)] = mismatch.compare({"gain_p_db": predicted}, {"gain_p_db": sampled})
    assert verdict is within


def test_listed_miss_holds_and_a_stale_one_fails():
    result = spread_of({"MBP": dict(gain_p_db=0.5, gain_n_db=0.5, s11_p_db=0.0, s11_n_db=0.0, idd_ua=0.0)})
    key = "clenza:misses:mismatch_extracted_gain_p_db"
    assert not mismatch.check(result, {"gain_p_db": 0.3}, "extracted")[1]
    assert mismatch.check(result, {"gain_p_db": 0.3}, "extracted", {key})[1]
    assert mismatch.check(result, {"gain_p_db": 0.5}, "extracted")[1]
    assert not mismatch.check(result, {"gain_p_db": 0.5}, "extracted", {key})[1]


# the kit's terms

def test_threshold_sigma_by_hand(design):
    terms = mismatch.kit_terms(design)
    coefficient = kit_coefficient("sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt")
    mbn = next(fet for fet in design.fets if fet.name == "MBN")
    mbk = next(fet for fet in design.fets if fet.name == "MBK")
    assert mismatch.fet_sigma(mbn, terms[mbn.model]) == pytest.approx(
        coefficient / math.sqrt(mbn.length * mbn.width))
    # the instances of an element draw their own offsets, and the element takes their mean
    assert mismatch.fet_sigma(mbk, terms[mbk.model]) == pytest.approx(
        coefficient / math.sqrt(mbk.length * mbk.width) / math.sqrt(mbk.count))


def test_scaled_term_by_hand(design):
    """nfet_01v8 holds its term in swx_vth, which delvto scales by the geometry."""
    terms = mismatch.kit_terms(design)
    fet = next(fet for fet in design.fets if fet.model == "nfet_01v8")
    l, w = fet.length, fet.width
    scale = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    coefficient = kit_coefficient("sw_mm_vth0_sky130_fd_pr__nfet_01v8")
    assert mismatch.fet_sigma(fet, terms[fet.model]) == pytest.approx(scale * coefficient / math.sqrt(l * w))


def test_resistor_sigma_is_body_and_head(design):
    terms = mismatch.kit_terms(design)
    term = terms["res_high_po"]
    assert term.coefficient == kit_coefficient("sw_mm_sky130_fd_pr__res_high_po")
    assert term.head == kit_coefficient("sw_mm_sky130_fd_pr__res_generic_po_head")


def kit_copy(tmp_path, edit=None):
    folder = tmp_path / "kit"
    shutil.copytree(mismatch.kit_folder(), folder)
    if edit:
        name, old, new = edit
        path = folder / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return folder


def test_removed_transistor_term_fails(design, tmp_path):
    term = "+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    folder = kit_copy(tmp_path, ("models_fet.spice", term, ""))
    with pytest.raises(mismatch.MismatchError, match=r"pfet_01v8_lvt: .*models_fet\.spice"):
        mismatch.kit_terms(design, folder)


def test_coefficient_not_a_number_fails(design, tmp_path):
    folder = kit_copy(tmp_path, ("models_global.spice", "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03",
                                 "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.4x6e-03"))
    with pytest.raises(mismatch.MismatchError, match=r"nfet_01v8_lvt: .*models_global\.spice.*not a number"):
        mismatch.kit_terms(design, folder)


def test_missing_kit_file_fails(design, tmp_path):
    folder = kit_copy(tmp_path)
    (folder / "models_resistors.spice").unlink()
    with pytest.raises(mismatch.MismatchError, match="no kit model file"):
        mismatch.kit_terms(design, folder)


def test_zero_area_fails(design):
    terms = mismatch.kit_terms(design)
    mbn = next(fet for fet in design.fets if fet.name == "MBN")
    flat = circuit.Fet(**{**mbn.__dict__, "width": 0.0})
    with pytest.raises(mismatch.MismatchError, match="MBN .*zero area"):
        mismatch.fet_sigma(flat, terms[mbn.model])


def test_kind_without_a_term_is_printed_not_skipped():
    result = predict.spread(RBIAS_ND, "tt", TABLES, CORNERS)
    rbias = next(element for element in result.elements if element.name == "RBIAS")
    assert rbias.sigma == 0 and "without a mismatch term" in rbias.note
    assert "RBIAS (res_generic_nd): no change, the kit models it without a mismatch term" in mismatch.report(result)


# the design

def test_every_element_has_a_sigma_and_a_group(spread, design):
    names = {element.name for element in spread.elements}
    assert names == {fet.name for fet in design.fets} | {r.name for r in design.resistors} | \
        {c.name for c in design.capacitors}
    assert all(element.sigma > 0 for element in spread.elements)


def test_predict_prints_the_sigmas_and_contributors(capsys):
    assert cli.main(["predict", str(SIZING), "--tables", str(TABLES), "--corners", str(CORNERS)]) == 0
    text = capsys.readouterr().out
    assert "mismatch at tt" in text
    for label in ("Idd", "gain p", "gain n", "gain common", "S11 p", "S11 n"):
        line = next(line for line in text.splitlines() if line.startswith(label + " "))
        assert len(re.findall(r"[A-Z]\w+ \d+\.\d+", line)) == 3, line


# sample readers

def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return path


def sample_rows(count=3, netlist="extracted", skip=None):
    rows = []
    for sample in range(1, count + 1):
        for row in mismatch.HALF_ROWS:
            if (row, sample) != skip:
                rows.append(f"{row},tt sample {sample},{sample * 0.1:.3f},dB,{netlist}")
    return rows


def test_samples_read(tmp_path):
    samples, netlist = mismatch.read_samples(write_values(tmp_path / "values.csv",
                                                          ["s11_db,tt,-15,dB,extracted"] + sample_rows()))
    assert netlist == "extracted" and samples["gain_n_db"] == {1: 0.1, 2: 0.2, 3: 0.3}
    assert mismatch.sampled_sigmas(samples)["gain_p_db"] == pytest.approx(0.1)


@pytest.mark.parametrize("rows, message", [
    (sample_rows()[:-1] + ["s11_n_db,tt sample 3,-1x,dB,extracted"], "not a number"),
    (sample_rows(skip=("gain_n_db", 2)), "different samples"),
    (sample_rows(1), "at least two"),
    (sample_rows() + ["gain_p_db,tt sample 1,0.1,dB,extracted"], "twice"),
    (sample_rows()[:4] + ["gain_p_db,tt sample 2,0.2,dB"], "fields"),
])
def test_garbled_samples_fail(tmp_path, rows, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_samples(write_values(tmp_path / "values.csv", rows))


def test_missing_or_headless_values_fail(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no sample values"):
        mismatch.read_samples(tmp_path / "none.csv")
    path = tmp_path / "values.csv"
    path.write_text("\n".join(sample_rows()))
    with pytest.raises(mismatch.MismatchError, match="first line"):
        mismatch.read_samples(path)


def dc_runs(folder, values):
    for sample, value in values.items():
        run = folder / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"No. of Data Rows : 1\nidd_ua = {value}\niota_ua = 2.0\n")
    return folder


def test_dc_runs_read(tmp_path):
    folder = dc_runs(tmp_path / "dc", {1: "1.4e2", 2: "1.3e2", 3: "1.5e2"})
    (folder / "tt").mkdir()
    found = mismatch.read_dc_runs(folder)
    assert found == {1: 140.0, 2: 130.0, 3: 150.0}
    assert mismatch.sampled_sigmas({"gain_p_db": {1: 0.0, 2: 1.0}}, found)["idd"] == pytest.approx(10 / 140 * 100)


@pytest.mark.parametrize("values, message", [({1: "1.4e2", 2: "x"}, "not a number"), ({1: "1.4e2"}, "at least two")])
def test_garbled_dc_runs_fail(tmp_path, values, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_dc_runs(dc_runs(tmp_path / "dc", values))


def test_dc_run_without_its_line_fails(tmp_path):
    folder = dc_runs(tmp_path / "dc", {1: "1.4e2", 2: "1.3e2"})
    (folder / "tt_sample_2" / "run.log").write_text("Error: no convergence\n")
    with pytest.raises(mismatch.MismatchError, match="0 lines of idd_ua"):
        mismatch.read_dc_runs(folder)
    with pytest.raises(mismatch.MismatchError, match="no tt mismatch runs"):
        mismatch.read_dc_runs(tmp_path / "nothing")


# the study of one group at a time

STUDY = ROOT / "tests/cases/lna/study/mismatch_groups_results.txt"
NETLIST = ROOT / "netlist/lna.spice"


def study_text(netlist_text, rows):
    digest = mismatch.hashlib.sha256(netlist_text.encode()).hexdigest()
    header = "run " + " ".join(mismatch.STUDY_COLUMNS)
    return "\n".join([f"# netlist/lna.spice sha256 {digest}", "", "sigma", header, *rows, ""]) + "\n"


def study_rows(common):
    return [f"{group} 1.0 {value} 0.0 0.5 0.0 {value} {value} 0.5 0.5" for group, value in common.items()]


@pytest.mark.parametrize("first, second", [(0.6, 0.3), (0.3, 0.6)])
def test_study_largest_group_in_both_orders(tmp_path, first, second):
    groups = list(mismatch.GROUPS)
    common = {group: 0.01 for group in groups}
    common[groups[0]], common[groups[2]] = first, second
    path = tmp_path / "study.txt"
    path.write_text(study_text("netlist", study_rows(common)))
    shares = {group: row["gain_cm"] for group, row in mismatch.read_study(path, "netlist").items()}
    assert mismatch.largest_group(shares) == (groups[0] if first > second else groups[2])


def test_study_tie_is_undecided():
    with pytest.raises(mismatch.MismatchError, match="tie"):
        mismatch.largest_group({"a": 0.5, "b": 0.5, "c": 0.1})


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("sha256", "sha1"), "no netlist digest"),
    (lambda text: text.replace("sigma\n", "sigmas\n"), "no sigma table"),
    (lambda text: text.replace(" 0.25 ", " x ", 1), "not a row of numbers"),
    (lambda text: text.replace(" 0.25 ", " nan ", 1), "not a row of numbers"),
    (lambda text: text.replace("gain_cm", "gain_common"), "columns"),
    (lambda text: text[:text.index("sigma") + len("sigma")], "columns"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("core ")), "no run for core"),
])
def test_garbled_study_fails(tmp_path, change, message):
    common = {group: 0.25 for group in mismatch.GROUPS}
    path = tmp_path / "study.txt"
    path.write_text(change(study_text("netlist", study_rows(common))))
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_study(path, "netlist")


def test_study_of_another_netlist_fails(tmp_path):
    path = tmp_path / "study.txt"
    path.write_text(study_text("netlist", study_rows({group: 0.1 for group in mismatch.GROUPS})))
    with pytest.raises(mismatch.MismatchError, match="another netlist"):
        mismatch.read_study(path, "netlist, changed")
    with pytest.raises(mismatch.MismatchError, match="no study results"):
        mismatch.read_study(tmp_path / "none.txt", "netlist")


def test_largest_common_gain_group_is_the_studys(spread):
    study = mismatch.read_study(STUDY, NETLIST.read_text())
    sampled = mismatch.largest_group({group: row["gain_cm"] for group, row in study.items()})
    assert mismatch.largest_group(spread.groups("gain_common")) == sampled


# the shifts study's netlist edit

def test_shift_study_moves_each_instance_in_the_threshold_sense():
    import sys
    sys.path.insert(0, str(ROOT / "tests/cases/lna/study"))
    import mismatch_shifts
    netlist = ("XMBP_0 pb pb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2\n"
               "+ ad=1 as=1\n"
               "XMBP_1 pb pb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2\n"
               "XMBN nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 nf=4\n")
    lines = mismatch_shifts.shifted(netlist, "MBP", 0.002).splitlines()
    assert lines[0] == "VMBP_0_OFFSET pb_offset_xmbp_0 pb 0.002"
    assert lines[1].split()[:3] == ["XMBP_0", "pb", "pb_offset_xmbp_0"] and lines[2] == "+ ad=1 as=1"
    assert lines[3] == "VMBP_1_OFFSET pb_offset_xmbp_1 pb 0.002"
    # an nfet's gate goes down to raise its threshold
    assert mismatch_shifts.shifted(netlist, "MBN", 0.001).splitlines()[-2] == "VMBN_OFFSET nb_offset_xmbn nb -0.001"
    with pytest.raises(mismatch_shifts.StudyError, match="no instance of MTR"):
        mismatch_shifts.shifted(netlist, "MTR", 0.001)
