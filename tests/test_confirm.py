"""The comparison of the model with the benches: reading signoff's lines, the tolerances and the least margin."""
import pytest

from clenza.lna import confirm, predict

RF = "rf tt: s11_db=-15.38, s11_p_db=-15.4, s11_n_db=-15.4, gain_db=16.0, gain_p_db=16.0, gain_n_db=16.0, " \
     "nf_db=3.93, rezin_ohm=786, rezin_p_ohm=393, rezin_n_ohm=393"
DC = "dc tt: idd_ua=140.1, iota_ua=2.004, sat_margin_mv=96.2, sat_m1p_mv=120.5, sat_m2p_mv=96.2, " \
     "sat_mtp_mv=101.3, sat_m1n_mv=120.5, sat_m2n_mv=96.2, sat_mtn_mv=101.3, ipd_na=0.0436"


# reading signoff's lines

def test_figures_are_read():
    found = confirm.parse(f"running\n{RF}\n{DC}\n", "dc", "tt")
    assert found["iota_ua"] == 2.004 and found["sat_mtn_mv"] == 101.3 and "nf_db" not in found


@pytest.mark.parametrize("printed, says", [
    (RF, "0 lines of dc at tt"),
    (DC.replace("dc tt", "dc ss_hot"), "0 lines of dc at tt"),
    (f"{DC}\n{DC}", "2 lines of dc at tt"),
    (DC.replace("2.004", "2.0x04"), "iota_ua is not a number"),
    (DC.replace("2.004", ""), "iota_ua is not a number"),
    (DC.replace("2.004", "nan"), "iota_ua is not a number"),
    ("dc tt: ", "no figures"),
    ("", "0 lines of dc at tt"),
])
def test_missing_or_garbled_line_fails(printed, says):
    with pytest.raises(confirm.ConfirmError, match=says):
        confirm.parse(printed, "dc", "tt")


def test_both_benches_are_read_at_every_corner(tmp_path, fake_command):
    lines = [RF, DC, RF.replace("rf tt", "rf ss_hot"), DC.replace("dc tt", "dc ss_hot").replace("140.1", "131.5")]
    fake_command("signoff", f"print({chr(10).join(lines)!r}); sys.exit(1)")
    found = confirm.simulate(["tt", "ss_hot"], tmp_path / "out", root=tmp_path)
    assert found["ss_hot"]["idd_ua"] == 131.5 and found["tt"]["idd_ua"] == 140.1
    assert found["tt"]["nf_db"] == 3.93


@pytest.mark.parametrize("body, says", [
    (f"print({RF!r})", "0 lines of dc at tt"),
    (f"print({RF!r}); print({DC!r}); sys.exit(2)", "exited 2"),
])
def test_a_run_that_fails_or_lacks_a_bench_fails(tmp_path, fake_command, body, says):
    fake_command("signoff", body)
    with pytest.raises(confirm.ConfirmError, match=says):
        confirm.simulate(["tt"], tmp_path / "out", root=tmp_path)


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(confirm.ConfirmError, match="signoff is not on PATH"):
        confirm.simulate(["tt"], tmp_path / "out", root=tmp_path)


# tolerances, just inside and just past each, with the model above and below

@pytest.mark.parametrize("figure, kind, model, bench, held", [
    ("nf_db", "row", 4.49, 4.0, True), ("nf_db", "row", 4.51, 4.0, False), ("nf_db", "row", 3.49, 4.0, False),
    ("nf_db", "guard", 4.11, 4.0, True), ("nf_db", "guard", 4.13, 4.0, False), ("nf_db", "guard", 3.87, 4.0, False),
    ("gain_p_db", "row", 14.01, 15.0, True), ("gain_p_db", "row", 13.99, 15.0, False),
    ("gain_n_db", "guard", 15.49, 15.0, True), ("gain_n_db", "guard", 15.51, 15.0, False),
    ("s11_db", "row", -12.1, -15.0, True), ("s11_db", "row", -11.9, -15.0, False),
    ("s11_p_db", "guard", -13.6, -15.0, True), ("s11_p_db", "guard", -16.6, -15.0, False),
    ("idd_ua", "row", 109.9, 100.0, True), ("idd_ua", "row", 110.1, 100.0, False), ("idd_ua", "row", 89.9, 100.0, False),
    ("idd_ua", "guard", 104.9, 100.0, True), ("idd_ua", "guard", 94.9, 100.0, False),
    ("iota_ua", "row", 2.09, 2.0, True), ("iota_ua", "row", 2.11, 2.0, False),
    ("iota_ua", "guard", 1.951, 2.0, True), ("iota_ua", "guard", 2.051, 2.0, False),
    ("sat_margin_mv", "row", 79.5, 60.0, True), ("sat_margin_mv", "row", 39.5, 60.0, False),
    ("sat_margin_mv", "guard", 50.5, 60.0, True), ("sat_margin_mv", "guard", 70.5, 60.0, False),
    ("rezin_ohm", "row", 1099, 1000, True), ("rezin_ohm", "row", 899, 1000, False),
])
def test_tolerance_edges(figure, kind, model, bench, held):
    assert confirm.holds(figure, {figure: model}, {figure: bench}, kind) is held


@pytest.mark.parametrize("model, bench, held", [
    (-18.6, -25.0, True), (-18.4, -25.0, False),     # a deep null: the model below -18.5 dB
    (-30.0, -20.0, True), (-18.4, -20.0, False),
    (-18.5, -19.9, True), (-18.3, -19.9, False),      # above -20 dB: within 1.5 dB
])
def test_deep_s11_is_held_below_a_level(model, bench, held):
    assert confirm.holds("s11_n_db", {"s11_n_db": model}, {"s11_n_db": bench}, "guard") is held


def test_a_figure_without_a_guard_has_no_guard_case():
    with pytest.raises(confirm.ConfirmError, match="rezin_p_ohm: the sizer holds no guard"):
        confirm.holds("rezin_p_ohm", {"rezin_p_ohm": 500}, {"rezin_p_ohm": 500}, "guard")


def test_difference_is_model_less_ngspice():
    assert confirm.difference("nf_db", {"nf_db": 4.2}, {"nf_db": 4.0}) == pytest.approx(0.2)
    assert confirm.difference("idd_ua", {"idd_ua": 95.0}, {"idd_ua": 100.0}) == pytest.approx(-0.05)


# the device that sets the least margin

def margins(**values):
    found = {f"sat_{name}_mv": value for name, value in values.items()}
    found["sat_margin_mv"] = min(values.values())
    return found


@pytest.mark.parametrize("values, least", [
    (dict(m1p=80.0, m1n=80.0, m2p=70.0, m2n=70.0, mtp=90.0, mtn=90.0), "M2P"),
    (dict(m1p=70.0, m1n=70.0, m2p=80.0, m2n=80.0, mtp=90.0, mtn=90.0), "M1P"),
    (dict(m1p=90.0, m1n=90.0, m2p=80.0, m2n=80.0, mtp=70.0, mtn=70.5), "MTP"),
    (dict(m1p=90.0, m1n=90.0, m2p=80.0, m2n=80.0, mtp=70.5, mtn=70.0), "MTN"),
])
def test_least_device_of_the_bench(values, least):
    assert confirm.least_device(margins(**values), predict.CORE) == least


def test_a_bench_without_a_device_row_fails():
    found = margins(m1p=80.0, m1n=80.0, m2p=70.0, m2n=70.0, mtp=90.0, mtn=90.0)
    del found["sat_mtn_mv"]
    with pytest.raises(confirm.ConfirmError, match="no sat_mtn_mv"):
        confirm.least_device(found, predict.CORE)


def test_a_least_margin_of_no_device_fails():
    found = margins(m1p=80.0, m1n=80.0, m2p=70.0, m2n=70.0, mtp=90.0, mtn=90.0)
    found["sat_margin_mv"] = 65.0
    with pytest.raises(confirm.ConfirmError, match="is no device's"):
        confirm.least_device(found, predict.CORE)


@pytest.mark.parametrize("device, role", [("M1P", "M1"), ("M2N", "M2"), ("MTP", "MT"), ("MOTA", "MOTA")])
def test_role_drops_the_side(device, role):
    assert confirm.role(device) == role
