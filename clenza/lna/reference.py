"""ngspice's own figures and per-device noise of the LNA rf bench, grouped as the model's NF terms."""
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from clenza import corners as corner_file
from clenza import noise, spice
from clenza.lna.model import SOURCE, TERM_OF, TERMS

BENCH = Path("tests/cases/lna/rf.sp")
NETLIST = Path("netlist/lna.spice")
FOLDER = Path("build/reference")
TIMEOUT = 300

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
NOISE_ANCHOR = "setplot noise1"
NOISE_WRITE = ["set wr_vecnames", "set wr_singlescale", "wrdata noise.txt all"]
FIGURES = ("s11_db", "s11_p_db", "s11_n_db", "gain_db", "gain_p_db", "gain_n_db",
           "rezin_ohm", "rezin_p_ohm", "rezin_n_ohm", "nf_db")

# the bench's noise factor: 1000 ohm differential source at 290 K
BOLTZMANN = noise.BOLTZMANN
REFERENCE_TEMP = noise.T0
SOURCE_OHM = 2 * SOURCE

SUM_TOLERANCE = 1e-3
NF_TOLERANCE_DB = 1e-3

DUT = "xdut"
# the model's named terms, keyed here by the instance names ngspice sees
GROUPS = {"X" + name: term for name, term in TERM_OF.items()}

# Parts ngspice writes beside an element's total: BSIM4 as onoise.<element>.<part>, the kit
# resistors' r elements as onoise_<element>_<part>. The channel noise is the transistor's id part.
DEVICE_PARTS = ("id", "1overf", "rd", "rs", "rg", "igs", "igd", "igb", "rbps", "rbpd", "rbpb", "rbsb", "rbdb")
RESISTOR_PARTS = ("thermal", "1overf")
CHANNEL = "id"

FAILURE = re.compile(r"fatal|error|singular|timestep too small|not positive|no convergence", re.I)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class ReferenceError(RuntimeError):
    pass


@dataclass
class Instance:
    """One instance's share of the noise factor at one frequency, with its parts."""
    term: str
    total: float
    parts: dict = field(default_factory=dict)

    @property
    def channel(self):
        return sum(value for name, value in self.parts.items() if name.split(".")[-1] == CHANNEL)

    @property
    def other(self):
        return self.total - self.channel


@dataclass
class Reference:
    figures: dict
    frequencies: list
    terms: list
    instances: list
    worst: int

    def split(self, index):
        """Channel noise (.id) and the other parts of each term at one band point."""
        split = {name: [0.0, 0.0] for name in TERMS}
        for item in self.instances[index].values():
            split[item.term][0] += item.channel
            split[item.term][1] += item.other
        return {name: tuple(values) for name, values in split.items()}

    def noise_factor(self, index):
        return 1 + sum(self.terms[index].values())


# deck

def rf_deck(netlist_path, corner, bench=BENCH):
    bench = Path(bench)
    try:
        lines = bench.read_text().splitlines()
    except FileNotFoundError:
        raise ReferenceError(f"{bench}: no such file") from None
    stripped = [line.strip() for line in lines]
    if NOISE_ANCHOR not in stripped:
        raise ReferenceError(f"{bench}: no '{NOISE_ANCHOR}' line to write the noise vectors after")
    anchor = stripped.index(NOISE_ANCHOR)
    if ".endc" not in stripped[anchor:]:
        raise ReferenceError(f"{bench}: no .endc after '{NOISE_ANCHOR}'")
    end = stripped.index(".endc", anchor)

    netlist = Path(netlist_path).resolve()
    if not netlist.is_file():
        raise ReferenceError(f"{netlist}: no such netlist")
    try:
        header = spice.corner_header(corner)
    except spice.SpiceError as error:
        raise ReferenceError(str(error)) from None

    # The write goes just before .endc, after the bench's own h2 and nf_db, so that h2 is written too.
    body = lines[1:end] + NOISE_WRITE + lines[end:]
    return "\n".join([lines[0], header.rstrip("\n"), ".option seed=1", f".include {netlist}"] + body) + "\n"


# run

def run(netlist_path, corner, folder, bench=BENCH):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "rf.sp"
    deck.write_text(rf_deck(netlist_path, corner, bench))
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    for name in ("noise.txt", "rf.log", "rf.exe.log"):
        (folder / name).unlink(missing_ok=True)

    # SPICE_USERINIT_DIR outranks the .spiceinit of the working folder, so it is pointed at the run
    # folder for the call and restored after it.
    saved = os.environ.get("SPICE_USERINIT_DIR")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    try:
        code, log = spice.run(deck, TIMEOUT)
    except spice.SpiceError as error:
        raise ReferenceError(str(error)) from None
    finally:
        if saved is None:
            os.environ.pop("SPICE_USERINIT_DIR", None)
        else:
            os.environ["SPICE_USERINIT_DIR"] = saved

    # A refused model instance can leave ngspice running on, so the log is read as well as the exit code.
    bad = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if code != 0 or bad:
        raise ReferenceError(f"{folder / 'rf.log'}: ngspice exit code {code}, "
                             f"{'; '.join(bad[:3]) or 'no error line'}\n{spice.tail(log)}")

    figures = read_figures(folder / "rf.log")
    return noise_terms(figures, folder / "noise.txt")


def read_figures(path):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise ReferenceError(f"{path}: no such log") from None
    figures = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line)
        if not found or found[1] not in FIGURES:
            continue
        try:
            value = float(found[2])
        except ValueError:
            raise ReferenceError(f"{path}: unparsable figure line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ReferenceError(f"{path}: {found[1]} is not finite ({found[2]})")
        if figures.get(found[1], value) != value:
            raise ReferenceError(f"{path}: {found[1]} printed twice with different values")
        figures[found[1]] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ReferenceError(f"{path}: no {', '.join(missing)} printed")
    return {name: figures[name] for name in FIGURES}


# noise table

def read_noise(path):
    """The frequency scale and every vector of the noise table, by name."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise ReferenceError(f"{path}: ngspice wrote no noise table") from None
    lines = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if len(lines) < 2:
        raise ReferenceError(f"{path}: expected a header line and at least one row")
    names = lines[0][1].split()
    if len(set(names[1:])) != len(names) - 1:
        raise ReferenceError(f"{path}: a vector name appears twice in the header")
    columns = [[] for _ in names]
    for number, line in lines[1:]:
        fields = line.split()
        try:
            if len(fields) != len(names):
                raise ValueError
            values = [float(text) for text in fields]
        except ValueError:
            raise ReferenceError(f"{path}: line {number} is not a row of {len(names)} numbers: "
                                 f"{line.strip()[:80]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ReferenceError(f"{path}: line {number} has a value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    scale = columns[0]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise ReferenceError(f"{path}: frequencies do not rise")
    return scale, dict(zip(names[1:], columns[1:]))


def split_parts(names, path):
    """Each element's total vector with its part vectors, by the element's name."""
    noise = {name for name in names if name.startswith("onoise") and name != "onoise_spectrum"}
    owners = {name: _part_of(name, noise) for name in sorted(noise)}
    elements = {name: [] for name, (total, _) in owners.items() if total is None}
    for name, (total, part) in owners.items():
        if total is None:
            continue
        if total not in elements:
            raise ReferenceError(f"{path}: noise vector {name} is a part of {total}, itself a part")
        elements[total].append((part, name))
    return elements


def _part_of(name, noise):
    for separator, parts in ((".", DEVICE_PARTS), ("_", RESISTOR_PARTS)):
        head, cut, part = name.rpartition(separator)
        if cut and part in parts and head in noise:
            return head, part
    return None, None


def instance_of(element, path):
    """The DUT instance an element vector belongs to, e.g. onoise.m.xdut.xm1n_0.m... is XM1N_0."""
    names = element[len("onoise"):].lstrip("._").split(".")
    if len(names) < 3 or names[1] != DUT:
        raise ReferenceError(f"{path}: noise vector {element} is not of an instance inside {DUT}")
    return names[2].upper()


def term_of(instance, path):
    base = re.sub(r"_\d+$", "", instance)
    if base not in GROUPS:
        raise ReferenceError(f"{path}: instance {instance} is in no NF term of the model")
    return GROUPS[base]


def worst_index(values):
    """Index of the largest value; the first one on a tie."""
    if not values:
        raise ReferenceError("no band points")
    return max(range(len(values)), key=lambda index: (values[index], -index))


def noise_terms(figures, path):
    path = Path(path)
    frequencies, vectors = read_noise(path)
    for name in ("onoise_spectrum", "h2"):
        if name not in vectors:
            raise ReferenceError(f"{path}: no {name} vector")
    if any(value <= 0 for value in vectors["h2"]):
        raise ReferenceError(f"{path}: h2 is not positive")

    elements = split_parts(vectors, path)
    if not elements:
        raise ReferenceError(f"{path}: no per-device noise vectors")
    owners = {element: instance_of(element, path) for element in elements}
    groups = {instance: term_of(instance, path) for instance in owners.values()}
    leaves = {}
    for element, instance in owners.items():
        leaves.setdefault(instance, []).append(element)

    terms, instances, factors = [], [], []
    for index, frequency in enumerate(frequencies):
        scale = 4 * BOLTZMANN * REFERENCE_TEMP * SOURCE_OHM * vectors["h2"][index]
        at = {}
        for instance, owned in sorted(leaves.items()):
            item = Instance(groups[instance], 0.0)
            for element in owned:
                total = vectors[element][index] ** 2
                parts = {part: vectors[name][index] ** 2 for part, name in elements[element]}
                if parts and abs(sum(parts.values()) - total) > SUM_TOLERANCE * total:
                    raise ReferenceError(f"{path}: parts of {element} do not add up to its total at "
                                         f"{frequency:.6g} Hz")
                item.total += total / scale
                leaf = element.rsplit(".", 1)[-1]
                for part, value in parts.items():
                    key = part if len(owned) == 1 else f"{leaf}.{part}"
                    item.parts[key] = value / scale
            at[instance] = item

        output = vectors["onoise_spectrum"][index] ** 2 / scale
        summed = sum(item.total for item in at.values())
        if abs(summed - output) > SUM_TOLERANCE * output:
            raise ReferenceError(f"{path}: instance noise adds up to {summed / output:.6f} of onoise_spectrum^2 "
                                 f"at {frequency:.6g} Hz")
        instances.append(at)
        terms.append({name: sum(item.total for item in at.values() if item.term == name) for name in TERMS})
        factors.append(1 + output)

    worst = worst_index(factors)
    ours = 10 * math.log10(1 + sum(terms[worst].values()))
    if abs(ours - figures["nf_db"]) > NF_TOLERANCE_DB:
        raise ReferenceError(f"{path}: 1 + sum of terms is {ours:.4f} dB at {frequencies[worst]:.6g} Hz, "
                             f"the bench's nf_db is {figures['nf_db']:.4f} dB")
    return Reference(figures, list(frequencies), terms, instances, worst)


# report

def table(result):
    index = result.worst
    factor = result.noise_factor(index)
    split = result.split(index)
    lines = [f"worst band point {result.frequencies[index] / 1e6:.2f} MHz: "
             f"F {factor:.4f}, NF {10 * math.log10(factor):.4f} dB",
             f"{'term':<18} {'F term':>10} {'channel':>10} {'other':>10} {'share':>7}"]
    for name in TERMS:
        value = result.terms[index][name]
        channel, other = split[name]
        lines.append(f"{name:<18} {value:10.4g} {channel:10.4g} {other:10.4g} {value / (factor - 1):7.1%}")
    lines.append(f"{'1 + sum':<18} {factor:10.4g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clenza.lna.reference",
                                     description="ngspice's figures and NF terms of the LNA rf bench")
    parser.add_argument("corner")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--out", default=str(FOLDER))
    parser.add_argument("--corners", default=str(corner_file.CORNERS_FILE))
    args = parser.parse_args(argv)
    try:
        corner = corner_file.find(corner_file.load(args.corners), args.corner)
        result = run(args.netlist, corner, Path(args.out) / args.corner)
    except (corner_file.CornerError, ReferenceError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 2
    print(f"rf {args.corner}: " + ", ".join(f"{name}={value:.5g}" for name, value in result.figures.items()))
    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
