"""Passives per corner: hand checks against the kit, a direct junction run, and the reader's refusals."""
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from clenza import corners, passives, sizing, spice, tables

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ROOT / "signoff/corners.limits.toml"
SIZING = ROOT / "design/lna/sizing.toml"
OMEGA = 2 * np.pi * passives.FREQUENCY


def corner(name):
    return corners.find(corners.load(CORNERS), name)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    passives.build(folder, CORNERS, ["tt", "ss_hot", "ff_cold", "ff_hot"])
    return folder


@pytest.fixture
def copy(built, tmp_path):
    """The ss_hot file in a folder of its own, as parsed JSON and a writer for edits."""
    (tmp_path / "ss_hot").mkdir()
    path = tmp_path / "ss_hot" / passives.FILE_NAME
    shutil.copy(built / "ss_hot" / passives.FILE_NAME, path)

    def edit(change):
        document = json.loads(path.read_text())
        change(document)
        path.write_text(json.dumps(document))
    return tmp_path, path, edit


# hand checks against the kit

@pytest.mark.tools
def test_high_po_0p69_at_tt_is_the_kits_formula(built):
    # models_resistors.spice, res_high_po: rhead_ps 345.8312 over weff + 0.1558, and the body at
    # sw_sky130_fd_pr__res_high_po_rs (325, parameters_res_nom.spice) over weff = w - 0.001 with
    # leff = l + 0.247. Its tc1 0.514e-3 and tc2 0.122e-5 are taken from the model's own tnom of 30 C.
    weff = 0.69 - 0.001
    head = 345.8312 / (weff + 0.1558)
    body = 325 * (11.6 + 0.247) / weff * (1 + 0.514e-3 * (27 - 30) + 0.122e-5 * (27 - 30) ** 2)
    assert passives.load("tt", built, CORNERS).resistance("high_po", 0.69, 11.6) == pytest.approx(head + body, rel=0.01)


@pytest.mark.tools
def test_mim_at_tt_is_the_kits_formula(built):
    # parameters_cap_nom.spice: sw_cap_mim_ca 2e-15 F per um^2, sw_cap_mim_dw 1.5e-7 m
    assert passives.load("tt", built, CORNERS).mim(32, 32) == pytest.approx(2e-15 * (32 + 0.15) ** 2, rel=0.01)


@pytest.mark.tools
def test_resistor_capacitance_is_the_kits_formula(built):
    # models_capacitors.spice, cap_p2ps: crpf_precision 1.06e-4 fF per um^2 on weff x (l + 2.08), twice at m 0.5
    expected = (11.6 + 2.08) * (0.69 - 0.001) * 1.06e-4 * 1e-12
    assert passives.load("tt", built, CORNERS).resistor_capacitance("high_po", "0p69", 11.6) == pytest.approx(
        expected, rel=0.01)


# ngspice applies rndiff's tc1 and tc2 from its own tnom of 27 C: the kit's tref of 30 C is not one
# of its resistor model's parameters
@pytest.mark.tools
@pytest.mark.parametrize("name, sheet, activecd", [("tt", 120.0, 0.0), ("ss_hot", 132.0, 22.5e-3),
                                                   ("ff_hot", 108.0, -22.5e-3)])
def test_generic_nd_is_the_kits_formula(built, name, sheet, activecd):
    # models_resistors.spice, rndiff: rsh sw_rdn (120 and 10 % more or less at res high and low,
    # parameters_res_*.spice) over weff = w - 2 dw with dw = -sw_activecd - nfom_dw / 2 (nfom_dw
    # 0.017 um, sw_activecd 22.5 nm at ss and -22.5 nm at ff), so the slow corner widens it
    temperature = corner(name)["temp"] - 27
    width = 1.0 + 2 * activecd + 0.017
    expected = sheet * 132.2 / width * (1 + 1.422e-3 * temperature + 6.569e-7 * temperature ** 2)
    assert passives.load(name, built, CORNERS).resistance("generic_nd", 1.0, 132.2) == pytest.approx(expected, rel=1e-3)


@pytest.mark.tools
def test_generic_nd_body_capacitance_matches_a_direct_run(built, tmp_path):
    # one res_generic_nd at 0.6 V above its body, between the grid's lengths
    header = spice.corner_header(corner("ss_hot"))
    deck = "\n".join(["* res_generic_nd to body", header, "vt t 0 dc 0.6 ac 1",
                      "xr t t 0 sky130_fd_pr__res_generic_nd w=1 l=132.2", ".control", "set num_threads=1",
                      f"ac lin 1 {passives.FREQUENCY} {passives.FREQUENCY}",
                      f"let cbody = -imag(i(vt)) / {OMEGA}", "print cbody", ".endc", ".end", ""])
    (tmp_path / "body.sp").write_text(deck)
    code, log = spice.run(tmp_path / "body.sp", 60)
    assert code == 0, log[-2000:]
    direct = float(next(line.split("=")[1] for line in log.splitlines() if line.startswith("cbody")))
    measured = passives.load("ss_hot", built, CORNERS).diffusion_capacitance("generic_nd", 1.0, 132.2, 0.6)
    assert measured == pytest.approx(direct, rel=1e-3)


# one junction from a direct ngspice run

@pytest.mark.tools
def test_junction_matches_a_direct_run(built, tmp_path):
    # two 4 um fingers with the source on the inner strip, so source and drain differ
    deck = tmp_path / "junction.sp"
    deck.write_text(f"""* clenza test: one nfet_01v8_lvt junction at ss_hot
{spice.corner_header(corner("ss_hot"))}
vs s 0 0
vd d 0 0
vb b 0 dc -0.3 ac 1
xm d 0 s b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 as=1.16 ps=8.58 ad=2.32 pd=17.16
.control
set num_threads=1
ac lin 1 {passives.FREQUENCY:.8g} {passives.FREQUENCY:.8g}
let csource = imag(i(vs))/{OMEGA!r}
let cdrain = imag(i(vd))/{OMEGA!r}
echo "$&csource $&cdrain $&@m.xm.msky130_fd_pr__nfet_01v8_lvt[capbs] $&@m.xm.msky130_fd_pr__nfet_01v8_lvt[capbd]" > junction.txt
.endc
.end
""")
    code, log = spice.run(deck, 60)
    assert code == 0, spice.tail(log)
    ac_source, ac_drain, bsim_source, bsim_drain = map(float, (tmp_path / "junction.txt").read_text().split())

    reader = passives.load("ss_hot", built, CORNERS)
    source = reader.junction("nfet_01v8_lvt", "source", 1.16, 8.58, 0.3, gate_width_um=8)
    drain = reader.junction("nfet_01v8_lvt", "drain", 2.32, 17.16, 0.3, gate_width_um=8)
    assert source == pytest.approx(bsim_source, rel=0.02)
    assert drain == pytest.approx(bsim_drain, rel=0.02)
    # the terminal currents add the channel's small share at Vgs = 0
    assert source == pytest.approx(ac_source, rel=0.05)
    assert drain == pytest.approx(ac_drain, rel=0.05)


@pytest.mark.tools
def test_gate_edge_is_charged_above_the_sidewall(built):
    reader = passives.load("ss_hot", built, CORNERS)
    plain = reader.junction("nfet_01v8_lvt", "source", 1.16, 8.58, 0.3)
    edged = reader.junction("nfet_01v8_lvt", "source", 1.16, 8.58, 0.3, gate_width_um=4)
    assert edged > 1.2 * plain


# corner sense

@pytest.mark.tools
def test_high_res_corner_is_above_nominal_above_low(built):
    values = {name: passives.load(name, built, CORNERS).resistance("high_po", 0.69, 11.6)
              for name in ("ss_hot", "tt", "ff_cold")}
    assert values["ss_hot"] > values["tt"] > values["ff_cold"]


@pytest.mark.tools
def test_junction_falls_with_reverse_voltage_and_interpolates(built):
    reader = passives.load("ss_hot", built, CORNERS)
    low, middle, high = (reader.junction("pfet_01v8", "drain", 1.45, 10.58, value) for value in (0.2, 0.25, 0.3))
    assert low > middle > high
    assert middle == pytest.approx((low + high) / 2, rel=1e-12)


# the reader's refusals

@pytest.mark.tools
@pytest.mark.parametrize("text, says", [
    ("{\"format\": 1, \"corner\": ", "not valid JSON"),
    ("\x00\x01garbled", "not valid JSON"),
])
def test_garbled_file_raises(copy, text, says):
    folder, path, _ = copy
    path.write_text(text)
    with pytest.raises(passives.PassivesError, match=f"ss_hot/passives.json: {says}"):
        passives.load("ss_hot", folder, CORNERS)


@pytest.mark.tools
def test_truncated_file_raises(copy):
    folder, path, _ = copy
    path.write_text(path.read_text()[: path.stat().st_size // 2])
    with pytest.raises(passives.PassivesError, match="ss_hot/passives.json: not valid JSON"):
        passives.load("ss_hot", folder, CORNERS)


def test_missing_file_raises(tmp_path):
    with pytest.raises(passives.PassivesError, match="ss_hot/passives.json: no such file"):
        passives.load("ss_hot", tmp_path, CORNERS)


def test_unknown_corner_raises(tmp_path):
    with pytest.raises(passives.PassivesError, match="no corner 'nokit'"):
        passives.load("nokit", tmp_path, CORNERS)


def _drop(*keys):
    def change(document):
        for key in keys[:-1]:
            document = document[key]
        del document[keys[-1]]
    return change


@pytest.mark.tools
@pytest.mark.parametrize("change, says", [
    (lambda document: document["corner"].update(temp=27.0), "built for another corner \\(temp 27.0, not 85.0\\)"),
    (lambda document: document["corner"].update(res=None), "built for another corner \\(res None, not 'high'\\)"),
    (_drop("corner", "cap"), "missing entry corner.cap"),
    (lambda document: document.update(format=0), f"format 0, not {passives.FORMAT}"),
    (_drop("diffusion"), "missing entry diffusion.generic_nd.0.5.a"),
    (_drop("diffusion", "generic_nd", "1", "c"), "missing entry diffusion.generic_nd.1.c"),
    (lambda document: document["diffusion"]["generic_nd"]["2"]["capacitance_per_um"].pop(),
     "entry diffusion.generic_nd.2.capacitance_per_um"),
    (_drop("resistors", "xhigh_po", "0p69"), "missing entry resistors.xhigh_po.0p69.a"),
    (_drop("resistors", "high_po", "5p73", "capacitance_per_um"), "missing entry resistors.high_po.5p73.capacitance_per_um"),
    (_drop("mim", "dw"), "missing entry mim.dw"),
    (_drop("junctions", "nfet_01v8"), "entry junctions.nfet_01v8.reverse_v"),
    (lambda document: document["junctions"]["pfet_01v8"]["drain"]["cjsw"].pop(),
     "entry junctions.pfet_01v8.drain.cjsw"),
    (lambda document: document["junctions"]["pfet_01v8"]["source"]["cj"].__setitem__(3, "x"),
     "entry junctions.pfet_01v8.source.cj"),
])
def test_wrong_or_incomplete_file_raises(copy, change, says):
    folder, _, edit = copy
    edit(change)
    with pytest.raises(passives.PassivesError, match=f"ss_hot/passives.json: .*{says}"):
        passives.load("ss_hot", folder, CORNERS)


@pytest.mark.tools
@pytest.mark.parametrize("call, says", [
    (lambda reader: reader.resistance("nokit", 0.69, 10), "no resistor kind 'nokit'"),
    (lambda reader: reader.resistance("high_po", 0.7, 10), "res_high_po has no width 0.7"),
    (lambda reader: reader.resistor_capacitance("xhigh_po", "0p7", 10), "res_xhigh_po has no width '0p7'"),
    (lambda reader: reader.resistance("high_po", 0.69, 0), "length must be a positive number"),
    (lambda reader: reader.resistance("generic_nd", 0.7, 100), "res_generic_nd was measured at widths 0.5, 1, 2 um only"),
    (lambda reader: reader.resistance("generic_nd", 1, 4.9), "res_generic_nd length 4.9 um lies outside the fit's 5 to 200 um"),
    (lambda reader: reader.diffusion_capacitance("generic_nd", 1, 201, 0.3), "length 201 um lies outside"),
    (lambda reader: reader.diffusion_capacitance("generic_nd", 1, 100, 1.300001), "reverse voltage outside"),
    (lambda reader: reader.diffusion_capacitance("nokit", 1, 100, 0.3), "no resistor kind 'nokit'"),
    (lambda reader: reader.mim(32, -1), "MIM l must be a positive number"),
    (lambda reader: reader.junction("nokit", "source", 1, 10, 0.3), "nokit source at 0.3 V: no junctions of 'nokit'"),
    (lambda reader: reader.junction("nfet_01v8_lvt", "gate", 1, 10, 0.3), "nfet_01v8_lvt gate at 0.3 V: side"),
    (lambda reader: reader.junction("nfet_01v8_lvt", "source", 1, 10, -1e-6),
     "nfet_01v8_lvt source at -1e-06 V: reverse voltage outside"),
    (lambda reader: reader.junction("pfet_01v8_lvt", "drain", 1, 10, 1.300001),
     "pfet_01v8_lvt drain at 1.300001 V: reverse voltage outside"),
    (lambda reader: reader.junction("nfet_01v8_lvt", "source", 1, 3, 0.3, gate_width_um=4),
     "perimeter 3 um is shorter than the gate edge 4 um"),
])
def test_bad_lookup_raises(built, call, says):
    with pytest.raises(passives.PassivesError, match=says):
        call(passives.load("ss_hot", built, CORNERS))


@pytest.mark.tools
def test_lookup_on_each_grid_end_answers(built):
    reader = passives.load("ss_hot", built, CORNERS)
    for voltage in (0.0, 1.3):
        assert reader.junction("pfet_01v8_lvt", "drain", 1.45, 10.58, voltage) > 0
    assert reader.resistance("xhigh_po", "5p73", 30) == reader.resistance("xhigh_po", 5.73, 30)


# the lookup's sum, on a synthetic file

def _rates(voltage, scale):
    """cj (F/um^2), cjsw and cgate_edge (F/um) of one model and side, falling with reverse voltage."""
    fall = 1 - 0.2 * np.asarray(voltage)
    return scale * 1e-15 * fall, scale * 0.1e-15 * fall ** 2, scale * 0.3e-15 * fall ** 3


@pytest.fixture
def synthetic(tmp_path):
    """A passives file for ss_hot whose junctions of pfet_01v8 drain are the hand values below."""
    grid = [0.0, 0.5, 1.0]
    junctions = {}
    for number, model in enumerate(passives.JUNCTION_LENGTHS):
        entry = {"reverse_v": grid}
        for side in passives.SIDES:
            cj, cjsw, edge = _rates(grid, 2 + number + (side == "source"))
            entry[side] = dict(cj=list(cj), cjsw=list(cjsw), cgate_edge=list(edge))
        junctions[model] = entry
    junctions["pfet_01v8"]["drain"] = dict(cj=[1.0e-15, 0.8e-15, 0.5e-15], cjsw=[0.1e-15, 0.09e-15, 0.07e-15],
                                           cgate_edge=[0.3e-15, 0.25e-15, 0.2e-15])
    resistor = dict(a=50.0, b=400.0, c=20.0, capacitance_offset=1e-16, capacitance_per_um=1e-17)
    diffusion = dict(a=1.0, b=120.0, c=2.0, reverse_v=grid, capacitance_offset=[4e-16, 3e-16, 2e-16],
                     capacitance_per_um=[1.5e-15, 1.2e-15, 1.0e-15])
    document = dict(format=passives.FORMAT, corner=dict(corner("ss_hot")), library="sky130.lib.spice",
                    frequency=passives.FREQUENCY, units=passives.UNITS,
                    resistors={kind: {tag: dict(resistor) for tag in sizing.RESISTOR_WIDTHS.values()}
                               for kind in passives.KINDS},
                    diffusion={kind: {f"{width:g}": dict(diffusion) for width in passives.DIFFUSION_WIDTHS}
                               for kind in passives.DIFFUSION_KINDS},
                    mim=dict(ca=2e-15, dw=0.15), junctions=junctions)
    (tmp_path / "ss_hot").mkdir()
    (tmp_path / "ss_hot" / passives.FILE_NAME).write_text(json.dumps(document))
    return tmp_path


@pytest.mark.parametrize("voltage, expected", [
    # 0.9 fF/um^2 x 2 um^2 + 0.095 fF/um x 7 um + 0.275 fF/um x 3 um, halfway between 0 and 0.5 V
    (0.25, 3.29e-15),
    # 0.8 x 2 + 0.09 x 7 + 0.25 x 3 fF, on the grid
    (0.5, 2.98e-15),
])
def test_junction_is_the_sum_of_area_sidewall_and_gate_edge(synthetic, voltage, expected):
    reader = passives.load("ss_hot", synthetic, CORNERS)
    found = reader.junction("pfet_01v8", "drain", 2.0, 7.0, voltage, gate_width_um=3.0)
    assert found == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("voltage, expected", [
    # (3.5e-16 + 1.35e-15 x 100) F halfway between 0 and 0.5 V, then on the grid at 1 V
    (0.25, 1.3535e-13), (1.0, 1.002e-13)])
def test_diffusion_capacitance_is_offset_and_length_interpolated(synthetic, voltage, expected):
    reader = passives.load("ss_hot", synthetic, CORNERS)
    assert reader.diffusion_capacitance("generic_nd", 1, 100, voltage) == pytest.approx(expected, rel=1e-9)
    # 1 + 120 x 100 + 2 / 100 ohm
    assert reader.resistance("generic_nd", 2, 100) == pytest.approx(12001.02, rel=1e-12)


@pytest.mark.parametrize("first, second", [(0.25, 1.0), (1.0, 0.25)])
def test_diffusion_resistor_ends_take_their_own_reverse_voltage(synthetic, first, second):
    from clenza.lna import circuit, parts
    reader = parts.Parts(passives.load("ss_hot", synthetic, CORNERS), devices={})
    resistor = circuit.Resistor("RBIAS", "generic_nd", 1.0, 100.0, ("a", "b"), "body")
    # the body sits at 0.1 V, so the ends see 0.25 and 1.0 V of reverse bias in either order
    voltages = {"a": first + 0.1, "b": second + 0.1, "body": 0.1}
    at_first, at_second = reader.resistor_end_capacitances(resistor, voltages)
    expected = {0.25: 1.3535e-13 / 2, 1.0: 1.002e-13 / 2}
    assert at_first == pytest.approx(expected[first], rel=1e-9)
    assert at_second == pytest.approx(expected[second], rel=1e-9)
    # a poly resistor puts its fixed total half at each end whatever the voltages
    poly = circuit.Resistor("RL", "high_po", 0.69, 10.0, ("a", "b"), "body")
    assert reader.resistor_end_capacitances(poly, voltages) == pytest.approx((1e-16, 1e-16), rel=1e-12)


def test_diffusion_resistor_end_off_the_grid_fails(synthetic):
    from clenza.lna import circuit, parts
    reader = parts.Parts(passives.load("ss_hot", synthetic, CORNERS), devices={})
    resistor = circuit.Resistor("RBIAS", "generic_nd", 1.0, 100.0, ("a", "b"), "body")
    # an end below its body forward-biases the junction, which the grid does not hold
    with pytest.raises(passives.PassivesError, match="reverse voltage outside"):
        reader.resistor_end_capacitances(resistor, {"a": -0.2, "b": 0.5, "body": 0.0})


def test_junction_fit_gives_back_the_rates_it_was_made_of():
    gate_edge = passives.FINGERS * passives.FINGER
    truth, measured = {}, {}
    for number, model in enumerate(passives.JUNCTION_LENGTHS):
        for side in passives.SIDES:
            truth[model, side] = _rates(passives.REVERSE, 2 + number + 0.5 * (side == "drain"))
        for geometry in passives.GEOMETRIES:
            shape = passives.junction_geometry(geometry)
            farads = []
            for side in passives.SIDES:
                cj, cjsw, edge = truth[model, side]
                area, perimeter = shape[side]
                farads.append(cj * area + cjsw * perimeter + edge * gate_edge)
            # the ac currents and BSIM4's capbs and capbd agree exactly here
            for index in range(passives.REVERSE.size):
                measured["junction", model, geometry, index] = [column[index] for column in farads * 2]

    fitted = passives._junctions(measured, "passives at ss_hot")
    for (model, side), rates in truth.items():
        for name, wanted in zip(("cj", "cjsw", "cgate_edge"), rates):
            assert fitted[model][side][name] == pytest.approx(list(wanted), rel=1e-9, abs=0), \
                f"{model} {side} {name}"


# the measurement's own checks, on edited ngspice output

@pytest.fixture
def output(built, tmp_path):
    lines = (built / "runs/ss_hot/passives/passives.txt").read_text().splitlines()

    def parse(edited):
        path = tmp_path / "passives.txt"
        path.write_text("\n".join(edited) + "\n")
        return passives.parse(path, corner("ss_hot"))
    return lines, parse


def _scaled(lines, prefix, column, factor):
    """The lines with one field of the line starting with prefix scaled."""
    result = list(lines)
    index = next(k for k, line in enumerate(lines) if line.startswith(prefix))
    fields = result[index].split()
    fields[column] = repr(float(fields[column]) * factor)
    result[index] = " ".join(fields)
    return result


@pytest.mark.tools
def test_unedited_output_parses(output):
    lines, parse = output
    assert parse(lines)["mim"]["dw"] == pytest.approx(0.245, rel=1e-3)


@pytest.mark.tools
@pytest.mark.parametrize("edit, says", [
    (lambda lines: lines[:-1], "no end line"),
    (lambda lines: [line for line in lines if not line.startswith("mim 40 40")], "1 measurements missing"),
    (lambda lines: lines[:3] + ["rcap high_po 0p69 2 oops"] + lines[3:], "unparsable line .*passives.txt:4"),
    (lambda lines: lines[:3] + ["warning: something"] + lines[3:], "unparsable line .*passives.txt:4"),
    (lambda lines: lines[:3] + ["mim 5 5 nan"] + lines[3:], "not a finite number"),
    (lambda lines: lines[:3] + ["mim 5 5"] + lines[3:], "mim line of 3 fields, not 4, in .*passives.txt:4"),
    (lambda lines: lines[:3] + ["mim 5 5 5.2e-14 1"] + lines[3:], "mim line of 5 fields, not 4, in .*passives.txt:4"),
    (lambda lines: lines[:3] + ["junction nfet_01v8 base 0.7 1e-15 1e-15 1e-15"] + lines[3:],
     "junction line of 7 fields, not 8, in .*passives.txt:4"),
    (lambda lines: lines[:1] + lines, "printed twice"),
    (lambda lines: lines + ["mim 5 5 1e-12"], "line after the end"),
    (lambda lines: lines[:3] + ["dres generic_nd 1 50"] + lines[3:], "dres line of 4 fields, not 5, in .*passives.txt:4"),
    (lambda lines: lines[:3] + ["dcap generic_nd 1 50 0.6 1e-13 2"] + lines[3:],
     "dcap line of 7 fields, not 6, in .*passives.txt:4"),
    (lambda lines: [line for line in lines if not line.startswith("dcap generic_nd 2 200 1.3 ")],
     "1 measurements missing"),
    (lambda lines: [line.replace("dcap generic_nd 0.5 5 0.7 ", "dcap generic_nd 0.5 5 0.75 ") for line in lines],
     "reverse voltage 0.75 is not on the grid"),
    (lambda lines: [line.replace("junction nfet_01v8 base 0.7 ", "junction nfet_01v8 base 0.75 ")
                    for line in lines], "reverse voltage 0.75 is not on the grid"),
])
def test_bad_output_raises(output, edit, says):
    lines, parse = output
    with pytest.raises(passives.PassivesError, match=f"passives at ss_hot: .*{says}"):
        parse(edit(lines))


@pytest.mark.tools
@pytest.mark.parametrize("factor, fails", [(1 + 0.9 * passives.MIM_TOLERANCE, False),
                                           (1 + 1.2 * passives.MIM_TOLERANCE, True),
                                           (1 - 1.2 * passives.MIM_TOLERANCE, True)])
def test_mim_off_its_fit_raises(output, factor, fails):
    lines, parse = output
    edited = _scaled(lines, "mim 10 30 ", 3, factor)
    if fails:
        with pytest.raises(passives.PassivesError, match="MIM 10 x 30 um measured"):
            parse(edited)
    else:
        parse(edited)


@pytest.mark.tools
@pytest.mark.parametrize("factor, fails", [(1 + 0.9 * passives.LINE_TOLERANCE, False),
                                           (1 + 1.2 * passives.LINE_TOLERANCE, True),
                                           (1 - 1.2 * passives.LINE_TOLERANCE, True)])
def test_resistor_capacitance_off_its_line_raises(output, factor, fails):
    lines, parse = output
    edited = _scaled(lines, "rcap xhigh_po 2p85 10 ", 4, factor)
    if fails:
        with pytest.raises(passives.PassivesError, match="res_xhigh_po_2p85 has .* F to body at l 10 um"):
            parse(edited)
    else:
        parse(edited)


@pytest.mark.tools
@pytest.mark.parametrize("factor, fails", [(1 + 0.9 * passives.LINE_TOLERANCE, False),
                                           (1 + 1.2 * passives.LINE_TOLERANCE, True),
                                           (1 - 1.2 * passives.LINE_TOLERANCE, True)])
def test_diffusion_capacitance_off_its_line_raises(output, factor, fails):
    lines, parse = output
    edited = _scaled(lines, "dcap generic_nd 1 50 0.6 ", 5, factor)
    if fails:
        with pytest.raises(passives.PassivesError, match="res_generic_nd w 1 um has .* F to body at l 50 um and 0.6 V"):
            parse(edited)
    else:
        parse(edited)


@pytest.mark.tools
@pytest.mark.parametrize("voltage", ["0", "1.3"])
@pytest.mark.parametrize("share, fails", [(0.8, False), (1.2, True), (-1.2, True)])
def test_ac_and_bsim4_slopes_must_agree(output, voltage, share, fails):
    # move BSIM4's area slope of the nfet_01v8 source away from the ac one by share of the tolerance
    lines, parse = output
    rows = {line.split()[2]: line.split() for line in lines
            if line.startswith("junction nfet_01v8 ") and line.split()[3] == voltage}
    ac_slope = (float(rows["area"][4]) - float(rows["base"][4])) / passives.AREA_STEP
    ratio = 1 + share * passives.SLOPE_TOLERANCE
    target = float(rows["base"][6]) + passives.AREA_STEP * ac_slope * ratio
    edited = _scaled(lines, f"junction nfet_01v8 area {voltage} ", 6, target / float(rows["area"][6]))
    if fails:
        with pytest.raises(passives.PassivesError, match=f"nfet_01v8 source: cj at {voltage} V"):
            parse(edited)
    else:
        parse(edited)


# the table build writes them too

def _fake_table(staging, device, corner, length, finger, name):
    return {name: np.ones((tables.BODY.size, tables.DRAIN.size, tables.GATE.size)) for name in tables.STORED}


@pytest.mark.tools
def test_table_build_writes_the_passives(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "_job", _fake_table)
    folder = tables.build(tmp_path / "tables", CORNERS, SIZING, ["nfet_01v8_lvt"], ["tt"])
    assert "tt/passives.json" in (folder / "done").read_text().split()
    assert passives.load("tt", folder, CORNERS).mim(32, 32) > 0


@pytest.mark.tools
def test_failed_passives_leave_no_table(tmp_path, monkeypatch):
    def fail(corner, folder):
        raise passives.PassivesError(f"passives at {corner['name']}: ngspice stopped with exit code 1")
    monkeypatch.setattr(tables, "_job", _fake_table)
    monkeypatch.setattr(passives, "measure", fail)
    with pytest.raises(tables.TableError, match="passives at tt: ngspice stopped"):
        tables.build(tmp_path / "tables", CORNERS, SIZING, ["nfet_01v8_lvt"], ["tt"])
    assert not (tmp_path / "tables").exists()
    assert not list(tmp_path.rglob("*.npz")) and not list(tmp_path.rglob("*.json"))


def test_passives_need_an_existing_tables_folder(tmp_path):
    with pytest.raises(passives.PassivesError, match="no tables folder"):
        passives.build(tmp_path / "nothing", CORNERS)
    assert passives.main(["--out", str(tmp_path / "nothing")]) == 2
