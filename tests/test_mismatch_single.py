"""The kit's threshold mismatch of one nfet_01v8_lvt, read from ngspice's spread against its own coefficient."""
import math
import re
import statistics
from pathlib import Path

import pytest

from clenza import corners, spice
from clenza.lna.circuit import logical_lines

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/models/mismatch_single.sp"
DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
INSTANCE = "XMBN"
COUNT = 200
# MBN is diode-connected at about 0.50 V and 3.6 uA in the LNA at tt
BIAS = 0.50
TIMEOUT = 120
SWITCH_OFF = ".param MC_MM_SWITCH=0"


class OutputError(ValueError):
    pass


def read_figures(text, names):
    """Each name's value from ngspice's 'name = number' lines; a missing, repeated or garbled one fails."""
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        if name in found:
            raise OutputError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise OutputError(f"{name}: {value!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise OutputError(f"{name} is {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise OutputError(f"no {', '.join(missing[:5])}{' ...' if len(missing) > 5 else ''} in the output")
    return [found[name] for name in names]


def mbn_sizes():
    """w, l, nf and the junction areas of the LNA's MBN, exactly as the netlist writes them."""
    text = (ROOT / "netlist/lna.spice").read_text()
    lines = [line for _, line in logical_lines(text) if line.split()[0].upper() == INSTANCE]
    assert len(lines) == 1, f"netlist/lna.spice: {len(lines)} instances {INSTANCE}"
    words = lines[0].split()
    assert DEVICE in words, f"{INSTANCE} is no {DEVICE}: {lines[0]}"
    sizes = {word.split("=")[0]: word.split("=")[1] for word in words if "=" in word}
    assert {"w", "l", "nf", "ad", "as", "pd", "ps"} <= set(sizes), f"{INSTANCE}: {lines[0]}"
    return sizes


def coefficient():
    """The kit's sw_mm_vth0 of the device, in V um."""
    path = spice.library().parent / "continuous/models_global.spice"
    values = re.findall(rf"^\+?\s*sw_mm_vth0_{DEVICE}\s*=\s*(\S+)", path.read_text(errors="replace"), re.M)
    assert len(values) == 1, f"{path}: sw_mm_vth0_{DEVICE} found {len(values)} times"
    return float(values[0])


def simulate(folder, name, mismatch, sizes):
    header = spice.corner_header(corners.find(corners.load(ROOT / "signoff/corners.limits.toml"), "tt"))
    assert header.count(SWITCH_OFF) == 1, "the corner header sets MC_MM_SWITCH in an unexpected way"
    if mismatch:
        header = header.replace(SWITCH_OFF, ".param MC_MM_SWITCH=1")
    size = " ".join(f"{key}={value}" for key, value in sizes.items())
    devices = "\n".join(f"vd{k} d{k} 0 {BIAS}\nxm{k} d{k} d{k} 0 0 {DEVICE} {size}" for k in range(COUNT))
    names = [f"id_{k}" for k in range(COUNT)]
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.read_text().format(
        count=COUNT, header=header.rstrip("\n"), devices=devices, names=" ".join(names),
        currents="\n".join(f"let id_{k} = -i(vd{k})" for k in range(COUNT))))
    code, log = spice.run(deck, TIMEOUT)
    assert code == 0, f"{deck}: ngspice stopped with exit code {code}\n{spice.tail(log)}"
    *currents, gm = read_figures(log, names + ["gm"])
    return currents, gm


@pytest.mark.tools
def test_threshold_spread_matches_the_kit_coefficient(tmp_path):
    sizes = mbn_sizes()
    currents, _ = simulate(tmp_path, "mismatch", True, sizes)
    nominal, gm = simulate(tmp_path, "nominal", False, sizes)

    # every instance draws its own delvto, and none is drawn without the switch
    assert len(set(currents)) == COUNT, f"only {len(set(currents))} distinct currents among {COUNT}"
    assert len(set(nominal)) == 1, "the nominal currents differ"

    measured = statistics.stdev(currents) / gm
    width, length = float(sizes["w"]), float(sizes["l"])
    hand = coefficient() / math.sqrt(width * length)
    print(f"\n{DEVICE} w={sizes['w']} l={sizes['l']} nf={sizes['nf']} at {BIAS} V: Id {nominal[0] * 1e6:.3f} uA, "
          f"gm {gm * 1e6:.2f} uS; threshold sigma from {COUNT} samples (ddof=1) {measured * 1e3:.3f} mV, "
          f"kit coefficient / sqrt(w l) {hand * 1e3:.3f} mV")
    assert measured == pytest.approx(hand, rel=0.2)


# the reader of ngspice's output

def test_reader_takes_printed_values():
    assert read_figures("id_0 = 1.5e-05\nother line\nid_1 = 2e-05\n", ["id_0", "id_1"]) == [1.5e-05, 2e-05]


@pytest.mark.parametrize("text", [
    "",
    "id_0 = 1.5e-05\n",
    "id_0 = 1.5e-05\nid_1 = 2.0e-0x\n",
    "id_0 = 1.5e-05\nid_1 = nan\n",
    "id_0 = 1.5e-05\nid_0 = 1.6e-05\nid_1 = 2e-05\n",
    "id_0 = 1.5e-05\nid_1 2e-05\n",
], ids=["empty", "missing", "garbled", "nan", "twice", "no equals"])
def test_reader_fails_on_bad_output(text):
    with pytest.raises(OutputError):
        read_figures(text, ["id_0", "id_1"])
