"""Sizing reader and netlist writer."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from clenza import netlist, sizing

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design/lna/sizing.toml"


def edited(tmp_path, section, key, value):
    """Copy the sizing file with one field of one section set to value, or dropped for None."""
    text = SIZING.read_text()
    head = f"[{section}]\n"
    start = text.index(head) + len(head)
    end = text.find("\n[", start)
    body = text[start:] if end < 0 else text[start:end]
    line = re.compile(rf"^{key} = .*\n?", re.M)
    assert line.search(body), f"{section}.{key} not in the sizing file"
    body = line.sub("" if value is None else f"{key} = {value}\n", body, count=1)
    path = tmp_path / "sizing.toml"
    path.write_text(text[:start] + body + ("" if end < 0 else text[end:]))
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "clenza", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_committed_netlist_is_current(monkeypatch):
    monkeypatch.chdir(ROOT)
    source = "design/lna/sizing.toml"
    assert (ROOT / "netlist/lna.spice").read_text() == netlist.render(source)
    assert (ROOT / "tests/cases/lna/dc.sp").read_text() == netlist.render(source, "dc.sp.j2")


def test_netlist_has_no_multiplier_and_every_port():
    text = netlist.render(SIZING)
    assert not re.search(r"\bm\s*=", text)
    assert ".subckt lna inp inn outp outn en ibias_ota vdd vss" in text


def test_instance_count_follows_sizing(tmp_path):
    path = edited(tmp_path, "device.m1", "count", 3)
    names = re.findall(r"^XM1P_\d+ ", netlist.render(path), re.M)
    assert len(names) == 3


def test_only_header_and_inverter_on_ungated_rail():
    on_vdd = [line.split()[0] for line in netlist.render(SIZING).splitlines()
              if line.startswith("X") and " vdd " in f" {line} "]
    assert sorted(on_vdd) == ["XMH", "XMIP"]
    for line in netlist.render(SIZING).splitlines():
        if line.startswith(("XMH ", "XMIP ", "XMIN ")):
            assert "_lvt" not in line and float(re.search(r"l=(\S+)", line).group(1)) >= 0.25


@pytest.mark.parametrize("section, key, value, field", [
    ("device.m2", "w", None, "device.m2.w: missing"),
    ("device.mt", "w", '"wide"', "device.mt.w: not a number"),
    ("device.m1", "nf", 2.5, "device.m1.nf: must be a whole number"),
    ("resistor.rl", "w", 0.7, "resistor.rl.w"),
    ("resistor.rb", "kind", '"nokit_po"', "resistor.rb.kind"),
    ("capacitor.cc", "w", -32.0, "capacitor.cc.w: must be positive"),
])
def test_bad_field_names_the_field(tmp_path, section, key, value, field):
    path = edited(tmp_path, section, key, value)
    with pytest.raises(sizing.SizingError, match=re.escape(field)):
        netlist.render(path)
    result = run_cli("netlist", path, tmp_path / "out.spice")
    assert result.returncode == 2
    assert field in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_role_is_named(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(SIZING.read_text().replace("[device.mota]", "[device.nota]", 1))
    with pytest.raises(sizing.SizingError, match=re.escape("device.mota: missing")):
        netlist.render(path)


def test_garbled_and_missing_sizing_fail(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_bytes(b"[device.m1\n\x00\xff")
    for path in (garbled, tmp_path / "absent.toml"):
        result = run_cli("netlist", path, tmp_path / "out.spice")
        assert result.returncode == 2 and str(path) in result.stderr


def resistor_width(role):
    return sizing.load(SIZING)["resistors"][role]["w"]


def test_gain_resistors_share_a_width():
    # gain follows RL / RBIAS, and res_high_po's corner depends on the drawn width
    assert resistor_width("rl") == resistor_width("rbias")


@pytest.mark.xfail(strict=True, reason="RD is drawn 1.41 um wide and RTR 0.35 um, so the tail mirror's "
                   "degeneration ratio moves with the corner (listed as clenza:misses:tail_resistor_widths)")
def test_mirror_resistors_share_a_width():
    assert resistor_width("rd") == resistor_width("rtr")


@pytest.mark.parametrize("length, passes", [(0.35, True), (0.345, False)])
def test_lvt_devices_are_at_least_035_um_long(tmp_path, length, passes):
    path = edited(tmp_path, "device.m2", "l", length)
    if passes:
        netlist.render(path)
    else:
        with pytest.raises(sizing.SizingError, match=re.escape("device.m2.l: nfet_01v8_lvt is drawn at 0.35 um")):
            netlist.render(path)


def instance_values(text, name):
    """key=value pairs of one instance, its continuation lines included."""
    joined = re.sub(r"\n\+", " ", text)
    line = re.search(rf"^{re.escape(name)} .*$", joined, re.M)
    assert line, f"{name} not in the netlist"
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", line[0])}


# strips of 0.29 um: (drain, source) counts for nf fingers
@pytest.mark.parametrize("section, name, nf, strips", [
    ("device.m1", "XM1P_0", 2, (1, 2)),
    ("device.m1", "XM1P_0", 3, (2, 2)),
    ("device.m1", "XM1P_0", 4, (2, 3)),
    ("device.mt", "XMTN_0", 2, (1, 2)),
    ("device.m2", "XM2P_0", 2, (2, 1)),
    ("device.m2", "XM2P_0", 1, (1, 1)),
    ("device.mbk", "XMBK_0", 2, (2, 1)),
])
def test_junctions_follow_the_drawn_strips(tmp_path, section, name, nf, strips):
    values = instance_values(netlist.render(edited(tmp_path, section, "nf", nf)), name)
    finger = values["w"] / values["nf"]
    drain, source = strips
    assert values["nf"] == nf
    assert values["ad"] == pytest.approx(drain * 0.29 * finger, rel=1e-3)
    assert values["as"] == pytest.approx(source * 0.29 * finger, rel=1e-3)
    assert values["pd"] == pytest.approx(drain * 2 * (finger + 0.29), rel=1e-3)
    assert values["ps"] == pytest.approx(source * 2 * (finger + 0.29), rel=1e-3)


def test_every_transistor_has_junctions():
    text = netlist.render(SIZING)
    names = re.findall(r"^(X\S+) .* sky130_fd_pr__[np]fet", text, re.M)
    assert len(names) >= 20
    for name in names:
        values = instance_values(text, name)
        assert all(values.get(key, 0) > 0 for key in ("ad", "as", "pd", "ps")), name
