"""Instance probes: exactly one instance at every corner, in the compatibility mode signoff runs."""
import sys
from pathlib import Path

import pytest

from clenza import cli, corners, probe

ROOT = Path(__file__).resolve().parents[1]
CORNERS = corners.load(ROOT / "signoff/corners.limits.toml")


@pytest.mark.tools
def test_five_um_single_finger_is_accepted_everywhere(tmp_path):
    rows = probe.probe("nfet_01v8_lvt", 1.0, 5.0, 1, CORNERS, tmp_path)
    assert [row["corner"] for row in rows] == ["tt", "ss_hot", "ff_cold", "ff_hot"]
    assert probe.accepted_everywhere(rows), probe.report(rows)
    assert all(row["message"].startswith("id ") for row in rows)


@pytest.mark.tools
def test_four_one_um_fingers_are_accepted_in_the_kits_mode(tmp_path):
    # Plain ngspice refuses L 1 um, W 4 um, nf 4 (Pclm and Dsub out of range, see
    # test_models.test_refused_size_is_reported), but with ngbehavior=hsa, which the kit's spinit
    # and signoff use, ngspice bins on the finger width and accepts it at every corner.
    rows = probe.probe("nfet_01v8_lvt", 1.0, 4.0, 4, CORNERS, tmp_path)
    assert probe.accepted_everywhere(rows), probe.report(rows)


@pytest.mark.tools
def test_quarter_um_fingers_are_refused_with_ngspices_message(tmp_path, capsys):
    code = cli.main(["probe", "nfet_01v8_lvt", "1", "1", "4", "--out", str(tmp_path),
                     "--corners", str(ROOT / "signoff/corners.limits.toml")])
    shown = capsys.readouterr().out
    assert code == 1
    assert shown.count("refused") == 4 and shown.count("could not find a valid modelname") == 4, shown


# a stand-in ngspice for the runs that go wrong

def test_parameter_check_refusal_is_reported(tmp_path, fake_ngspice):
    folder = fake_ngspice("print('Fatal: Pclm = -0.866939 is not positive.'); sys.exit(1)")
    rows = probe.probe("nfet_01v8_lvt", 1.0, 4.0, 4, CORNERS[:2], folder)
    assert not probe.accepted_everywhere(rows)
    assert all("Pclm = -0.866939 is not positive" in row["message"] for row in rows)


def test_refused_at_one_corner_only_is_refused(tmp_path, fake_ngspice):
    folder = fake_ngspice((
        "if open(sys.argv[-1]).read().split('\\n')[1].endswith(' ss'):\n"
        "    print('could not find a valid modelname'); sys.exit(1)\n"
        "open('probe.txt', 'w').write('probe 1e-5\\n')"))
    for order in (CORNERS[:2], CORNERS[1::-1]):
        rows = probe.probe("nfet_01v8_lvt", 1.0, 5.0, 1, order, folder)
        assert [row["accepted"] for row in rows if row["corner"] == "ss_hot"] == [False]
        assert [row["accepted"] for row in rows if row["corner"] == "tt"] == [True]
        assert not probe.accepted_everywhere(rows)


@pytest.mark.parametrize("body, says", [
    ("os.kill(os.getpid(), 11)", "no refusal message"),
    ("sys.exit(0)", "wrote no"),
    ("open('probe.txt', 'w').write('probe\\n')", "unparsable line"),
    ("open('probe.txt', 'w').write('probe 1e-5\\nprobe 2e-5\\n')", "expected one line"),
    ("open('probe.txt', 'w').write('probe nan\\n')", "not finite"),
])
def test_run_that_goes_wrong_is_an_error(tmp_path, fake_ngspice, body, says):
    folder = fake_ngspice(body)
    with pytest.raises(probe.ProbeError, match=says):
        probe.probe("nfet_01v8_lvt", 1.0, 5.0, 1, CORNERS[:1], folder)


def test_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(probe.ProbeError, match="ngspice is not on PATH"):
        probe.probe("nfet_01v8_lvt", 1.0, 5.0, 1, CORNERS[:1], tmp_path)


@pytest.mark.parametrize("arguments, says", [
    (("nokit", 1.0, 5.0, 1), "nokit: not a transistor"),
    (("nfet_01v8_lvt", 0.0, 5.0, 1), "L must be"),
    (("nfet_01v8_lvt", 1.0, float("nan"), 1), "W must be"),
    (("nfet_01v8_lvt", 1.0, 5.0, 0), "nf must be"),
    (("nfet_01v8_lvt", 1.0, 5.0, 1.5), "nf must be"),
])
def test_bad_instance_is_refused_before_any_run(tmp_path, arguments, says):
    with pytest.raises(probe.ProbeError, match=says):
        probe.probe(*arguments, CORNERS, tmp_path)
    assert not any(tmp_path.iterdir())


def test_cli_reports_a_bad_corner_file(tmp_path, capsys):
    path = tmp_path / "corners.toml"
    path.write_text("# empty\n")
    assert cli.main(["probe", "nfet_01v8_lvt", "1", "5", "1", "--corners", str(path)]) == 2
    assert "no [[corner]]" in capsys.readouterr().err

