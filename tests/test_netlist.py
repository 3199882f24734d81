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


def edited_slices(tmp_path, **fields):
    """A copy of the sizing file with the same fields set on the input device and the cascode."""
    text = SIZING.read_text()
    for role in ("m1", "m2"):
        head = f"[device.{role}]\n"
        start = text.index(head) + len(head)
        end = text.index("\n[", start)
        body = text[start:end]
        for key, value in fields.items():
            body = re.sub(rf"^{key} = .*$", f"{key} = {value}", body, count=1, flags=re.M)
        text = text[:start] + body + text[end:]
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def test_instance_count_follows_sizing(tmp_path):
    path = edited(tmp_path, "device.mbk", "count", 3)
    assert len(re.findall(r"^XMBK_\d+ ", netlist.render(path), re.M)) == 3
    path = edited_slices(tmp_path, count=12)
    assert len(re.findall(r"^XM1P_\d+ ", netlist.render(path), re.M)) == 12
    assert len(re.findall(r"^XM2N_\d+ ", netlist.render(path), re.M)) == 12


def slice_nodes(text, side):
    """{slice: (input drain, cascode source)} of one side."""
    drains = {int(index): nodes.split()[0] for index, nodes in re.findall(rf"^XM1{side}_(\d+) (.*)$", text, re.M)}
    sources = {int(index): nodes.split()[2] for index, nodes in re.findall(rf"^XM2{side}_(\d+) (.*)$", text, re.M)}
    assert drains.keys() == sources.keys()
    return {index: (drains[index], sources[index]) for index in drains}


@pytest.mark.parametrize("count", [4, 8, 12])
def test_every_slice_has_its_own_cascode_node(tmp_path, count):
    text = netlist.render(edited_slices(tmp_path, count=count))
    seen = set()
    for side in "PN":
        nodes = slice_nodes(text, side)
        assert sorted(nodes) == list(range(count))
        for index, (drain, source) in nodes.items():
            assert drain == source == f"d1{side.lower()}_{index}", (side, index)
            assert drain not in seen
            seen.add(drain)
    assert sum(1 for line in text.splitlines() if re.search(r"\bd1[pn]_\d+\b", line)) == 4 * count


@pytest.mark.parametrize("field, value, says", [
    ("nf", 2, "device.m1.nf: a stacked slice has one finger"),
    ("count", 6, "device.m1.count: the slices are drawn as 2 units a side of an even count"),
    ("count", 2, "device.m1.count: the slices are drawn as 2 units a side of an even count"),
])
def test_slices_that_cannot_be_drawn_are_refused(tmp_path, field, value, says):
    with pytest.raises(sizing.SizingError, match=re.escape(says)):
        netlist.render(edited_slices(tmp_path, **{field: value}))


@pytest.mark.parametrize("key, value, says", [
    ("w", 4.5, "device.m2.w: the cascode finger takes the input finger's width"),
    ("count", 4, "device.m2.count: one cascode finger for each input finger"),
    ("nf", 2, "device.m2.nf: a stacked slice has one finger"),
])
def test_cascode_that_differs_from_its_input_finger_is_refused(tmp_path, key, value, says):
    with pytest.raises(sizing.SizingError, match=re.escape(says)):
        netlist.render(edited(tmp_path, "device.m2", key, value))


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
    ("device.m1", "count", 0, "device.m1.count: must be positive"),
    ("device.mt", "w", 0, "device.mt.w: must be positive"),
    ("device.mt", "l", 0.0, "device.mt.l: must be positive"),
    ("device.mt", "count", 0, "device.mt.count: must be positive"),
    ("device.mt", "count", 2.5, "device.mt.count: must be a whole number"),
    ("resistor.rl", "l", 0, "resistor.rl.l: must be positive"),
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


def test_gain_resistors_share_a_kind():
    # the kit varies each kind's sheet on its own, so a ratio of two kinds spreads at crossed
    # resistor corners (LNA document, Resistor corners crossed)
    resistors = sizing.load(SIZING)["resistors"]
    assert resistors["rl"]["kind"] == resistors["rbias"]["kind"]


@pytest.mark.xfail(strict=True, reason="RD is drawn 1.41 um wide and RTR 0.35 um, so the tail mirror's "
                   "degeneration ratio moves with the corner (listed as clenza:misses:tail_resistor_widths)")
def test_mirror_resistors_share_a_width():
    assert resistor_width("rd") == resistor_width("rtr")


@pytest.mark.parametrize("length, passes", [(0.35, True), (0.345, False)])
def test_lvt_devices_are_at_least_035_um_long(tmp_path, length, passes):
    path = edited(tmp_path, "device.mt", "l", length)
    if passes:
        netlist.render(path)
    else:
        with pytest.raises(sizing.SizingError, match=re.escape("device.mt.l: nfet_01v8_lvt is drawn at 0.35 um")):
            netlist.render(path)


def instance_values(text, name):
    """key=value pairs of one instance, its continuation lines included."""
    joined = re.sub(r"\n\+", " ", text)
    line = re.search(rf"^{re.escape(name)} .*$", joined, re.M)
    assert line, f"{name} not in the netlist"
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", line[0])}


# strips of 0.29 um: (drain, source) counts for nf fingers
@pytest.mark.parametrize("section, name, nf, strips", [
    ("device.mt", "XMTN_0", 2, (1, 2)),
    ("device.mt", "XMTN_0", 3, (2, 2)),
    ("device.mt", "XMTN_0", 4, (2, 3)),
    ("device.mbk", "XMBK_0", 2, (2, 1)),
    ("device.mbk", "XMBK_0", 1, (1, 1)),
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


# Worked by hand for four slices a side in two units of two, 4 um fingers: the input strips at a
# unit's ends belong to one slice (0.29 x 4 um), the output strip between two slices is shared, and
# the uncontacted 0.21 um cascode node is split between its two devices.
def test_slice_junctions_by_hand(tmp_path):
    text = netlist.render(edited_slices(tmp_path, count=4, w=4.0))
    for index in range(4):
        input_device = instance_values(text, f"XM1P_{index}")
        cascode = instance_values(text, f"XM2P_{index}")
        assert input_device["as"] == pytest.approx(1.16) and input_device["ps"] == pytest.approx(8.58)
        assert input_device["ad"] == pytest.approx(0.42) and input_device["pd"] == pytest.approx(4.21)
        assert cascode["as"] == pytest.approx(0.42) and cascode["ps"] == pytest.approx(4.21)
        assert cascode["ad"] == pytest.approx(0.58) and cascode["pd"] == pytest.approx(4.29)
    text = netlist.render(edited_slices(tmp_path, count=8, w=4.0))
    shared = [instance_values(text, f"XM1N_{index}")["as"] for index in range(8)]
    assert shared == pytest.approx([1.16, 0.58, 0.58, 1.16, 1.16, 0.58, 0.58, 1.16])


@pytest.mark.parametrize("width, passes", [(2.88, True), (2.89, True), (2.885, False), (2.8801, False)])
def test_finger_widths_are_on_the_drawing_grid(tmp_path, width, passes):
    path = edited(tmp_path, "device.mota", "w", width)
    if passes:
        netlist.render(path)
    else:
        with pytest.raises(sizing.SizingError, match=re.escape("device.mota.w: finger widths are drawn on a 0.01 um grid")):
            netlist.render(path)


@pytest.mark.parametrize("value, says", [
    (None, "lna.input: not one of nfet, pfet (None)"),
    ('"nokit"', "lna.input: not one of nfet, pfet ('nokit')"),
    ('"pfet"', "device.m1.model: a pfet input pair cannot be nfet_01v8_lvt"),
])
def test_input_type_is_checked(tmp_path, value, says):
    path = edited(tmp_path, "lna", "input", value)
    with pytest.raises(sizing.SizingError, match=re.escape(says)):
        sizing.load(path)


def test_pfet_variant_has_its_own_netlist():
    text = netlist.render(ROOT / "tests/cases/lna/study/pfet.toml")
    assert "pfet_01v8_lvt input pair" in text.splitlines()[0]
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    # source on the input node, body on the core rail, cascode gate and load on ground
    assert lines["XM1P_0"][1:5] == ["d1p", "gp", "inp", "vcore"]
    assert lines["XM2P_0"][1:5] == ["outp", "vss", "d1p", "vcore"]
    assert lines["XRLP"][1:3] == ["outp", "vss"] and lines["XRDP"][1:3] == ["vcore", "tp"]
    assert lines["XMPT_0"][1:5] == ["ntr", "nb", "vss", "vss"]
    assert len([name for name in lines if name.startswith("XM1P_")]) == 14


def with_rbias(tmp_path, kind, w, l):
    """Copy the sizing file with RBIAS of another kind, width and length."""
    text = SIZING.read_text()
    head = "[resistor.rbias]\n"
    start = text.index(head) + len(head)
    end = text.find("\n[", start)
    path = tmp_path / "sizing.toml"
    path.write_text(text[:start] + f'kind = "{kind}"\nw = {w}\nl = {l}\n' + text[end:])
    return path


def test_diffusion_resistor_is_written_with_its_width(tmp_path):
    text = netlist.render(with_rbias(tmp_path, "generic_nd", 1.0, 132.2))
    line = next(line for line in text.splitlines() if line.startswith("XRBIAS "))
    assert line == "XRBIAS rs vss vss sky130_fd_pr__res_generic_nd w=1 l=132.2"
    # the poly resistors keep the width in the model's name
    assert any(line.startswith("XRLP ") and "res_high_po_0p69 l=11.6" in line for line in text.splitlines())


@pytest.mark.parametrize("kind, w, l, field", [
    ("generic_nd", 0.69, 132.2, "resistor.rbias.w"),        # a poly width, not one the tables measure
    ("generic_nd", 1.0, 200.5, "resistor.rbias.l"),         # just past the fit's longest length
    ("generic_nd", 1.0, 4.9, "resistor.rbias.l"),           # just short of its shortest
    ("generic_pd", 1.0, 132.2, "resistor.rbias.kind"),      # a kind that neither the kit list nor the tables hold
    ("high_po", 1.0, 32, "resistor.rbias.w"),               # a diffusion width on a poly resistor
])
def test_bad_diffusion_resistor_names_the_field_and_the_file(tmp_path, kind, w, l, field):
    path = with_rbias(tmp_path, kind, w, l)
    with pytest.raises(sizing.SizingError) as raised:
        netlist.render(path)
    assert field in str(raised.value) and str(path) in str(raised.value)
    result = run_cli("netlist", path, tmp_path / "out.spice")
    assert result.returncode == 2 and field in result.stderr and str(path) in result.stderr


@pytest.mark.parametrize("l", [5.0, 200.0])
def test_diffusion_resistor_at_the_ends_of_the_fit_is_taken(tmp_path, l):
    assert sizing.load(with_rbias(tmp_path, "generic_nd", 2.0, l))["resistors"]["rbias"]["l"] == l
