"""ngspice's figures and NF terms of the LNA rf bench, and the checks that guard them."""
import math
import os
import re
import subprocess

import pytest
from pathlib import Path

from clenza import corners
from clenza.lna import reference

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests/cases/lna/rf.sp"
NETLIST = ROOT / "netlist/lna.spice"
CORNER = corners.find(corners.load(ROOT / "signoff/corners.limits.toml"), "ss_hot")

# h2 that makes every NF term the square of its density
UNIT_H2 = 1 / (4 * reference.BOLTZMANN * reference.REFERENCE_TEMP * reference.SOURCE_OHM)
M1P = "onoise.m.xdut.xm1p_0.msky130_fd_pr__nfet_01v8_lvt"
RLP = "onoise_r.xdut.xrlp.x0.rbody"
FIGURES = "\n".join(f"{name} = 1.0000000000e+00" for name in reference.FIGURES) + "\n"


def noise_table(path, points, extra=()):
    """A noise.txt as wrdata writes it; each point gives the input pair's id and rd, and the load."""
    names = ["frequency", "frequency", "h2", "inoise_spectrum", M1P, M1P + ".id", M1P + ".rd",
             RLP, RLP + "_thermal", *[name for name, _ in extra], "onoise_spectrum"]
    rows = []
    for index, (channel, drain, load) in enumerate(points):
        values = [433e6 + index * 1e6, 433e6 + index * 1e6, UNIT_H2, 1e-9, math.sqrt(channel + drain),
                  math.sqrt(channel), math.sqrt(drain), math.sqrt(load), math.sqrt(load),
                  *[value for _, value in extra], math.sqrt(channel + drain + load)]
        rows.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def nf_db(factor):
    return 10 * math.log10(factor)


# whole runs

@pytest.fixture(scope="module")
def ss_hot(tmp_path_factory):
    return reference.run(NETLIST, CORNER, tmp_path_factory.mktemp("reference"), BENCH)


@pytest.mark.tools
def test_terms_add_up_to_the_benchs_nf(ss_hot):
    assert set(ss_hot.figures) == set(reference.FIGURES)
    assert len(ss_hot.frequencies) == 3
    worst = ss_hot.worst
    assert abs(nf_db(1 + sum(ss_hot.terms[worst].values())) - ss_hot.figures["nf_db"]) < 0.01
    for index in range(3):
        assert 1 + sum(ss_hot.terms[index].values()) <= 1 + sum(ss_hot.terms[worst].values())


@pytest.mark.tools
def test_every_named_term_is_present_and_positive(ss_hot):
    for terms in ss_hot.terms:
        assert list(terms) == list(reference.TERMS)
        # the schematic has no wiring; every other term makes noise
        assert terms["wiring"] == 0
        assert all(value > 0 for name, value in terms.items() if name != "wiring"), terms
    split = ss_hot.split(ss_hot.worst)
    for name in ("input pair", "cascodes", "tails"):
        channel, other = split[name]
        assert channel > 0 and other > 0
    assert split["loads"][0] == 0 and split["loads"][1] > 0


@pytest.mark.tools
def test_nf_agrees_with_signoff(ss_hot):
    done = subprocess.run(["signoff", "sim", "signoff/lna.toml", "rf", "--corner", "ss_hot", "--schematic",
                           "--samples", "0"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    line = re.search(r"^rf ss_hot: (.*)$", done.stdout, re.M)
    assert line, done.stdout + done.stderr
    figures = dict(item.split("=") for item in line[1].split(", "))
    assert abs(float(figures["nf_db"]) - ss_hot.figures["nf_db"]) < 0.001


# the deck

@pytest.mark.tools
def test_deck_writes_the_noise_vectors_after_h2():
    lines = reference.rf_deck(NETLIST, CORNER, BENCH).splitlines()
    assert lines[0] == BENCH.read_text().splitlines()[0]
    assert ".option seed=1" in lines and f".include {NETLIST.resolve()}" in lines
    assert ".temp 85" in lines and ".param vdd=1.14" in lines
    write = lines.index("wrdata noise.txt all")
    assert lines.index("setplot noise1") < lines.index("print nf_db") < write < lines.index(".endc")
    assert lines[write - 2:write] == ["set wr_vecnames", "set wr_singlescale"]
    assert "print s11_db s11_p_db s11_n_db gain_db gain_p_db gain_n_db" in lines


def test_bench_without_setplot_noise1_is_refused(tmp_path):
    bench = tmp_path / "rf.sp"
    bench.write_text(BENCH.read_text().replace("setplot noise1\n", ""))
    with pytest.raises(reference.ReferenceError, match=rf"{bench}: no 'setplot noise1' line"):
        reference.rf_deck(NETLIST, CORNER, bench)


def test_bench_without_endc_after_noise_is_refused(tmp_path):
    bench = tmp_path / "rf.sp"
    bench.write_text("* bench\n.control\nnoise v(o) vs lin 3 1 2\nsetplot noise1\n.end\n")
    with pytest.raises(reference.ReferenceError, match=rf"{bench}: no .endc after"):
        reference.rf_deck(NETLIST, CORNER, bench)


def test_missing_bench_is_refused(tmp_path):
    with pytest.raises(reference.ReferenceError, match="rf.sp: no such file"):
        reference.rf_deck(NETLIST, CORNER, tmp_path / "rf.sp")


# the printed figures

def test_figures_are_read(tmp_path):
    log = tmp_path / "rf.log"
    log.write_text("No. of Data Rows : 3\n" + FIGURES.replace("nf_db = 1.0000000000e+00", "nf_db = 4.78e+00"))
    figures = reference.read_figures(log)
    assert list(figures) == list(reference.FIGURES) and figures["nf_db"] == 4.78


def test_missing_figure_is_refused(tmp_path):
    log = tmp_path / "rf.log"
    log.write_text(FIGURES.replace("gain_n_db = 1.0000000000e+00\n", ""))
    with pytest.raises(reference.ReferenceError, match=rf"{log}: no gain_n_db printed"):
        reference.read_figures(log)


def test_garbled_figure_is_refused(tmp_path):
    log = tmp_path / "rf.log"
    log.write_text(FIGURES.replace("nf_db = 1.0000000000e+00", "nf_db = 4.7x"))
    with pytest.raises(reference.ReferenceError, match=rf"{log}: unparsable figure line 'nf_db = 4.7x'"):
        reference.read_figures(log)


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(reference.ReferenceError, match="rf.log: no such log"):
        reference.read_figures(tmp_path / "rf.log")


# the noise table

def test_terms_are_grouped_and_split(tmp_path):
    path = noise_table(tmp_path / "noise.txt", [(0.4, 0.1, 0.3)])
    result = reference.noise_terms({"nf_db": nf_db(1.8)}, path)
    assert result.terms[0]["input pair"] == pytest.approx(0.5)
    assert result.terms[0]["loads"] == pytest.approx(0.3)
    assert result.terms[0]["cascodes"] == 0
    assert result.split(0)["input pair"] == pytest.approx((0.4, 0.1))
    assert result.split(0)["loads"] == pytest.approx((0.0, 0.3))
    item = result.instances[0]["XM1P_0"]
    assert item.term == "input pair" and set(item.parts) == {"id", "rd"}
    assert result.noise_factor(0) == pytest.approx(1.8)


@pytest.mark.parametrize("points, worst", [
    ([(0.4, 0.1, 0.3), (0.5, 0.1, 0.3)], 1),
    ([(0.5, 0.1, 0.3), (0.4, 0.1, 0.3)], 0),
])
def test_worst_point_is_the_largest_nf_in_either_order(tmp_path, points, worst):
    path = noise_table(tmp_path / "noise.txt", points)
    result = reference.noise_terms({"nf_db": nf_db(1.9)}, path)
    assert result.worst == worst
    assert result.terms[worst]["input pair"] == pytest.approx(0.6)


def test_worst_index_takes_the_first_of_equal_values():
    assert reference.worst_index([1.0, 2.0, 2.0]) == 1
    assert reference.worst_index([2.0, 1.0]) == 0


@pytest.mark.parametrize("offset, passes", [(0.0009, True), (0.0011, False)])
def test_nf_check_against_the_bench(tmp_path, offset, passes):
    path = noise_table(tmp_path / "noise.txt", [(0.4, 0.1, 0.3)])
    figures = {"nf_db": nf_db(1.8) + offset}
    if passes:
        reference.noise_terms(figures, path)
    else:
        with pytest.raises(reference.ReferenceError, match=rf"{path}: 1 \+ sum of terms is 2.5527 dB"):
            reference.noise_terms(figures, path)


@pytest.mark.parametrize("excess, passes", [(0.0009, True), (0.0011, False)])
def test_instances_must_add_up_to_onoise_spectrum(tmp_path, excess, passes):
    # an extra noisy instance worth a fraction of onoise_spectrum^2 on top of the rest
    extra = [("onoise_r.xdut.xrbp.x0.rbody", math.sqrt(excess * 0.8))]
    path = noise_table(tmp_path / "noise.txt", [(0.4, 0.1, 0.3)], extra)
    figures = {"nf_db": nf_db(1.8 + excess * 0.8)}
    if passes:
        assert reference.noise_terms(figures, path).terms[0]["gate bias"] == pytest.approx(excess * 0.8)
    else:
        with pytest.raises(reference.ReferenceError, match=rf"{path}: instance noise adds up to 1.0011"):
            reference.noise_terms(figures, path)


def test_parts_must_add_up_to_their_total(tmp_path):
    path = noise_table(tmp_path / "noise.txt", [(0.4, 0.1, 0.3)])
    text = path.read_text().splitlines()
    names = text[0].split()
    values = text[1].split()
    values[names.index(M1P + ".rd")] = f"{math.sqrt(0.11):.12e}"
    path.write_text(text[0] + "\n" + " ".join(values) + "\n")
    with pytest.raises(reference.ReferenceError, match=rf"{path}: parts of {re.escape(M1P)} do not add up"):
        reference.noise_terms({"nf_db": nf_db(1.8)}, path)


def test_unknown_part_is_counted_and_caught(tmp_path):
    # a part ngspice might add later is taken for a total of its own, so the sum check stops it
    extra = [(M1P + ".ign", math.sqrt(0.05))]
    path = noise_table(tmp_path / "noise.txt", [(0.4, 0.1, 0.3)], extra)
    with pytest.raises(reference.ReferenceError, match=rf"{path}: instance noise adds up to"):
        reference.noise_terms({"nf_db": nf_db(1.8)}, path)


def test_garbled_noise_table_is_refused(tmp_path):
    path = noise_table(tmp_path / "noise.txt", [(0.4, 0.1, 0.3), (0.4, 0.1, 0.3)])
    path.write_text(path.read_text().replace("e-09", "e-0x", 1))
    with pytest.raises(reference.ReferenceError, match=rf"{path}: line 2 is not a row of 10 numbers"):
        reference.noise_terms({"nf_db": nf_db(1.8)}, path)


def test_short_row_is_refused(tmp_path):
    path = noise_table(tmp_path / "noise.txt", [(0.4, 0.1, 0.3)])
    path.write_text(path.read_text().rsplit(" ", 1)[0] + "\n")
    with pytest.raises(reference.ReferenceError, match=rf"{path}: line 2 is not a row of 10 numbers"):
        reference.noise_terms({"nf_db": nf_db(1.8)}, path)


def test_missing_noise_table_is_refused(tmp_path):
    path = tmp_path / "noise.txt"
    with pytest.raises(reference.ReferenceError, match=rf"{path}: ngspice wrote no noise table"):
        reference.noise_terms({"nf_db": 1.0}, path)


def test_missing_h2_is_refused(tmp_path):
    path = noise_table(tmp_path / "noise.txt", [(0.4, 0.1, 0.3)])
    path.write_text(path.read_text().replace(" h2 ", " h3 ", 1))
    with pytest.raises(reference.ReferenceError, match=rf"{path}: no h2 vector"):
        reference.noise_terms({"nf_db": nf_db(1.8)}, path)


def test_unknown_instance_is_refused(tmp_path):
    extra = [("onoise_r.xdut.xrnew.x0.rbody", 0.0)]
    path = noise_table(tmp_path / "noise.txt", [(0.4, 0.1, 0.3)], extra)
    with pytest.raises(reference.ReferenceError, match=rf"{path}: instance XRNEW is in no NF term"):
        reference.noise_terms({"nf_db": nf_db(1.8)}, path)


def test_noise_outside_the_dut_is_refused(tmp_path):
    extra = [("onoise_rsp", 0.0)]
    path = noise_table(tmp_path / "noise.txt", [(0.4, 0.1, 0.3)], extra)
    with pytest.raises(reference.ReferenceError, match=rf"{path}: noise vector onoise_rsp is not of an instance"):
        reference.noise_terms({"nf_db": nf_db(1.8)}, path)


@pytest.mark.parametrize("instance, term", [
    ("XMBN", "bias generator"), ("XMBK_3", "bias generator"), ("XM1N_7", "input pair"),
    ("XMPV_0", "gate bias"), ("XRBIAS", "bias generator"), ("XRDN", "tail degeneration"),
])
def test_base_names_match_exactly(instance, term):
    assert reference.term_of(instance, "noise.txt") == term


@pytest.mark.parametrize("instance", ["XMB", "XMBNX", "XM1", "XRB", "XM1P_A"])
def test_names_near_a_row_are_refused(instance):
    with pytest.raises(reference.ReferenceError, match=f"noise.txt: instance {instance} is in no NF term"):
        reference.term_of(instance, "noise.txt")


# the run through a stand-in ngspice

def test_run_reads_its_own_spiceinit(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", "/elsewhere")
    table = noise_table(tmp_path / "table.txt", [(0.4, 0.1, 0.3)])
    log = FIGURES.replace("nf_db = 1.0000000000e+00", f"nf_db = {nf_db(1.8):.10e}")
    folder = fake_ngspice(
        "assert os.environ['SPICE_USERINIT_DIR'] == os.getcwd()\n"
        "assert 'set ngbehavior=hsa' in open('.spiceinit').read().split('\\n')\n"
        f"open('rf.log', 'w').write({log!r})\n"
        f"open('noise.txt', 'w').write(open({str(table)!r}).read())")
    result = reference.run(NETLIST, CORNER, folder, BENCH)
    assert result.figures["nf_db"] == pytest.approx(nf_db(1.8))
    assert os.environ["SPICE_USERINIT_DIR"] == "/elsewhere"


def test_run_without_noise_table_is_refused(tmp_path, fake_ngspice):
    folder = fake_ngspice(f"open('rf.log', 'w').write({FIGURES!r})")
    with pytest.raises(reference.ReferenceError, match=r"noise.txt: ngspice wrote no noise table"):
        reference.run(NETLIST, CORNER, folder, BENCH)


def test_ngspice_failure_is_refused(tmp_path, fake_ngspice):
    folder = fake_ngspice("print('Error: no such vector h2'); sys.exit(1)")
    with pytest.raises(reference.ReferenceError, match=r"rf.log: ngspice exit code 1, Error: no such vector h2"):
        reference.run(NETLIST, CORNER, folder, BENCH)


def test_error_in_the_log_is_refused_despite_exit_zero(tmp_path, fake_ngspice):
    folder = fake_ngspice(f"open('rf.log', 'w').write({FIGURES!r} + 'Fatal: Pclm is not positive\\n')")
    with pytest.raises(reference.ReferenceError, match=r"exit code 0, Fatal: Pclm is not positive"):
        reference.run(NETLIST, CORNER, folder, BENCH)


def test_part_of_a_part_is_refused(tmp_path):
    extra = [(M1P + ".id.rd", 0.0)]
    path = noise_table(tmp_path / "noise.txt", [(0.4, 0.1, 0.3)], extra)
    with pytest.raises(reference.ReferenceError, match=rf"{path}: noise vector .*\.id\.rd is a part of"):
        reference.noise_terms({"nf_db": nf_db(1.8)}, path)


def test_missing_ngspice_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(reference.ReferenceError, match="ngspice is not on PATH"):
        reference.run(NETLIST, CORNER, tmp_path / "runs", BENCH)
