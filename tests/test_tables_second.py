"""A second measurement of the tables' S_id, gm, gd0 and gamma at ss_hot, one bias point per device."""
import math
from pathlib import Path

import pytest

from clenza import spice, tables

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases/tables"
BUILT = ROOT / "build/tables"
CORNERS = ROOT / "signoff/corners.limits.toml"
CORNER = "ss_hot"
TOLERANCE = 0.02
# echo prints six digits, which resolves a 10 mV difference of id to about 1e-5
STEP = 0.005
TIMEOUT = 120

# At 2 kohm the drain capacitance changes the drain impedance by under 0.1 % at 433.92 MHz, so the
# conversion to S_id leaves it out.
LOAD = 2000.0

# length (um), |Vgs| and |Vds| on the grid, Vsb 0, each in saturation
POINTS = {
    "nfet_01v8_lvt": (0.35, 0.6, 0.3),
    "pfet_01v8_lvt": (0.35, 0.75, 0.45),
    "pfet_01v8": (0.25, 0.9, 0.45),
}


def built(folder=BUILT):
    if not (folder / "done").is_file():
        pytest.fail(f"no finished tables in {folder}; run make tables", pytrace=False)
    return folder


def read_figures(path, names):
    if not path.is_file():
        pytest.fail(f"ngspice wrote no {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        try:
            name, value = line.split()
            value = float(value)
        except ValueError:
            pytest.fail(f"{path}: unparsable line {line!r}")
        if name in figures:
            pytest.fail(f"{path}: {name} printed twice")
        figures[name] = value
        if not math.isfinite(figures[name]):
            pytest.fail(f"{path}: {name} is not a finite number")
    missing = [name for name in names if name not in figures]
    if missing:
        pytest.fail(f"{path}: no {', '.join(missing)}")
    return figures


def simulate(folder, case, names, **fields):
    folder.mkdir(parents=True)
    deck = folder / case
    deck.write_text((CASES / case).read_text().format(**fields))
    code, log = spice.run(deck, TIMEOUT)
    assert code == 0, f"{deck}: ngspice stopped with exit code {code}\n{spice.tail(log)}"
    return read_figures(folder / "out.txt", names)


def common(table, length, temp):
    # w, l, nf and the junction areas exactly as the table deck writes them
    text = tables._deck_text(table.device, table.corner, length, table.metadata["finger_width"])
    lines = [line for line in text.splitlines() if line.startswith(("xm1 ", "+ "))]
    sizes = " ".join(word for line in lines for word in line.split() if "=" in word)
    assert sizes.startswith("w=") and " ad=" in sizes, f"no unit in the table deck:\n{text[:600]}"
    return dict(sizes=sizes, device=table.device, corner=table.corner["name"], library=spice.library(),
                process=table.corner["process"], temp=f"{temp:g}")


def sign(table):
    return -1 if table.device.startswith("pfet") else 1


def unit(table, quantity, point):
    length, gate, drain = point
    scale = table.unit_width if quantity in tables.PER_WIDTH else 1.0
    return table.lookup(quantity, length, gate, drain, 0.0) * scale


def load_noise(folder, table, point, temp, current):
    """S_id from the total noise voltage at the drain, with the supply set from the given current."""
    length, gate, drain = point
    figures = simulate(folder, "load_noise.sp", ("drain", "id", "gds", "onoise"),
                       **common(table, length, temp), gate=f"{sign(table) * gate:.6g}",
                       supply=f"{sign(table) * (drain + current * LOAD):.6g}", load=LOAD,
                       frequency=f"{tables.FREQUENCY:.8g}")
    figures["drain"] *= sign(table)
    figures["id"] = abs(figures["id"])
    figures["sid"] = figures["onoise"] ** 2 * (1 / LOAD + figures["gds"]) ** 2
    return figures


def slopes(folder, table, point):
    """gm and gd0 as central differences of the current into the drain, in signed volts."""
    length, gate, drain = point
    gate = sign(table) * gate
    names = ("gate_low", "gate_high", "drain_low", "drain_high")
    figures = simulate(folder, "slopes.sp", names, **common(table, length, table.corner["temp"]),
                       step=STEP, gate=f"{gate:.6g}", drain=f"{sign(table) * drain:.6g}",
                       gate_low=f"{gate - STEP:.6g}", gate_high=f"{gate + STEP:.6g}",
                       drain_low=f"{-STEP:g}", drain_high=f"{STEP:g}")
    current = {name: -figures[name] for name in names}
    return dict(gm=(current["gate_high"] - current["gate_low"]) / (2 * STEP),
                gd0=(current["drain_high"] - current["drain_low"]) / (2 * STEP))


@pytest.fixture(scope="module")
def measure(tmp_path_factory):
    done = {}

    def measured(device):
        if device not in done:
            table = tables.load(device, CORNER, built(), CORNERS)
            point = POINTS[device]
            folder = tmp_path_factory.mktemp(device)
            figures = load_noise(folder / "noise", table, point, table.corner["temp"], unit(table, "id", point))
            figures.update(slopes(folder / "slopes", table, point))
            done[device] = table, figures
        return done[device]

    return measured


def test_missing_tables_fail(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="run make tables"):
        built(tmp_path)


@pytest.mark.parametrize("text", ["", "drain 0.3\n", "drain 0.3\nonoise\n", "drain 0.3\nonoise 6.7E-09 V\n",
                                  "drain nan\nonoise 6.7E-09\n", "drain 0.3\ndrain 0.31\nonoise 6.7E-09\n"])
def test_garbled_output_fails(tmp_path, text):
    (tmp_path / "out.txt").write_text(text)
    with pytest.raises(pytest.fail.Exception, match="out.txt"):
        read_figures(tmp_path / "out.txt", ("drain", "onoise"))


def test_output_that_was_never_written_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="wrote no"):
        read_figures(tmp_path / "out.txt", ("drain",))


def agrees(measured, stored):
    return abs(measured / stored - 1) <= TOLERANCE


@pytest.mark.tools
@pytest.mark.parametrize("device", POINTS)
def test_sid_matches_the_noise_across_a_load(measure, device):
    table, figures = measure(device)
    point = POINTS[device]

    # the supply came from the table's id, so the drain lands on the table's Vds
    assert figures["drain"] == pytest.approx(point[2], abs=0.002)
    stored = unit(table, "sid", point)
    assert agrees(figures["sid"], stored), f"S_id {figures['sid']:.5g} across the load, {stored:.5g} in the table"


@pytest.mark.tools
@pytest.mark.parametrize("device", POINTS)
def test_gm_and_gd0_match_finite_differences(measure, device):
    table, figures = measure(device)
    for name in ("gm", "gd0"):
        stored = unit(table, name, POINTS[device])
        assert agrees(figures[name], stored), f"{name} {figures[name]:.5g} from id, {stored:.5g} in the table"


@pytest.mark.tools
@pytest.mark.parametrize("device", [
    "nfet_01v8_lvt",
    pytest.param("pfet_01v8_lvt", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "the kit gives this unit about 58 ohm at source and drain (nrs = nrd = 0.14/w squares), which "
        "the instance's gds, as the table stores it, leaves out, so the terminal gd0 is 1.9 % lower, the "
        "total noise 1.0 % higher, and gamma from the terminals 3.0 % above the table's"))),
    "pfet_01v8",
])
def test_gamma_matches_the_second_measurement(measure, device):
    table, figures = measure(device)
    kelvin = 85 + 273.15
    assert table.kelvin == pytest.approx(kelvin)
    gamma = figures["sid"] / (4 * tables.BOLTZMANN * kelvin * figures["gd0"])
    stored = unit(table, "gamma", POINTS[device])
    assert agrees(gamma, stored), f"gamma {gamma:.4f} from the second measurements, {stored:.4f} in the table"


@pytest.mark.tools
@pytest.mark.parametrize("device", POINTS)
def test_tolerance_catches_a_27_c_table_and_a_factor_of_two(measure, device, tmp_path):
    table, figures = measure(device)
    point = POINTS[device]

    # a second pass puts the drain back on Vds after the 27 C current shift
    first = load_noise(tmp_path / "first", table, point, 27, figures["id"])
    cold = load_noise(tmp_path / "cold", table, point, 27, first["id"])
    assert cold["drain"] == pytest.approx(point[2], abs=0.002)

    # What the S_id comparison would see from a table built at 27 C or off by two. At 27 C the same
    # bias gives 0.59 (nfet_01v8_lvt), 0.76 (pfet_01v8_lvt) and 0.17 (pfet_01v8) of the ss_hot S_id,
    # mostly because the threshold rises when cold.
    stored = unit(table, "sid", point)
    for wrong in (cold["sid"], 2 * stored, stored / 2):
        assert not agrees(figures["sid"], wrong), f"{wrong:.5g} passes against {figures['sid']:.5g}"

    # and gamma converted with 300.15 K instead of the corner's 358.15 K
    gamma = figures["sid"] / (4 * tables.BOLTZMANN * table.kelvin * figures["gd0"])
    assert not agrees(gamma, unit(table, "gamma", point) * table.kelvin / 300.15)
