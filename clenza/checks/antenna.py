"""Magic's antenna check of a layout, with the antenna rules of the kit's sky130A tech file."""
import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from pathlib import Path

MAGICRC = Path("sky130A", "libs.tech", "magic", "sky130A.magicrc")
TIMEOUT = 300  # seconds of wall time for one Magic run; a run that takes longer fails

# the layout is copied into the run folder under this name, so the script needs no path quoting
LAYOUT = "layout.gds"
SCRIPT = """\
# antenna check of one cell, written by clenza.checks.antenna
crashbackups stop
drc off
gds readonly true
gds read {layout}
if {{[lsearch -exact [cellname list allcells] {{{cell}}}] < 0}} {{
    puts "ANTENNA_NO_CELL"
    quit -noprompt
}}
load {{{cell}}}
select top cell
puts "ANTENNA_UNIT [cif scale out]"
extract do local
extract no all
extract all
feedback clear
antennacheck debug
antennacheck
puts "ANTENNA_FEEDBACK [feedback count]"
puts "ANTENNA_END"
quit -noprompt
"""

CELL_NAME = re.compile(r"[A-Za-z0-9_.$-]+")
# In debug mode antennacheck prints a block for each violation to stderr, rectangles in Magic's
# internal units, between "Running antenna checks." and "antennacheck finished." on stdout:
#     Cell: XM1P_0
#     Antenna violation detected at plane metal3
#     Effective antenna ratio 441.183 > limit 400
#     Gate rect (2031 14080) to (2101 14880)
#     Antenna rect (-2330 15514) to (582330 15522)
RECT = r"\((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)"
VIOLATION = re.compile(
    r"^Cell: (?P<cell>\S+)\n"
    r"Antenna violation detected at plane (?P<plane>\S+(?: contact)?)\n"
    r"Effective antenna ratio (?P<ratio>\S+) > limit (?P<limit>\S+)\n"
    rf"Gate rect {RECT}\n"
    rf"Antenna rect {RECT}$", re.M)
VIOLATION_START = re.compile(r"^Antenna violation detected", re.M)
READ_ERROR = re.compile(r"^Error while reading .*$", re.M)
# device classes whose gates antennacheck visits
GATED = {"mosfet", "fet", "asymmetric", "msubckt"}


class CheckError(Exception):
    """A layout that cannot be checked, or a run whose result cannot be read."""


def gds_problem(data):
    """What is wrong with the GDSII record stream, or None: a HEADER first, whole records, an ENDLIB."""
    if not data:
        return "is empty"
    position = 0
    while position + 4 <= len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        kind = data[position + 2]
        if position == 0 and (kind != 0x00 or length != 6):
            return "is not GDSII (no HEADER record at its start)"
        if length < 4 or length % 2:
            return f"has a broken record at byte {position}"
        if position + length > len(data):
            return f"is truncated (it ends inside the record at byte {position})"
        if kind == 0x04:  # ENDLIB
            return None
        position += length
    return "ends before its ENDLIB record (truncated)"


def magic_command():
    magic = shutil.which("magic")
    if magic is None:
        raise CheckError("magic is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    magicrc = Path(pdk_root) / MAGICRC
    if not magicrc.is_file():
        raise CheckError(f"no {magicrc}")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc)]


def run_magic(command, folder, timeout):
    """Run the script in folder; (stdout, stderr). A time-out or a non-zero exit is a CheckError."""
    with open(os.devnull) as nothing:
        process = subprocess.Popen(command, cwd=folder, stdin=nothing, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True, errors="replace", start_new_session=True)
        try:
            out, err = process.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
            raise CheckError(f"magic timed out after {timeout:g} s") from None
    (folder / "magic.out").write_text(out)
    (folder / "magic.err").write_text(err)
    if process.returncode != 0:
        tail = " | ".join((out + err).strip().splitlines()[-3:])
        raise CheckError(f"magic exited with code {process.returncode}: {tail}")
    return out, err


def gated_devices(folder):
    """Count of device lines in the extracted cells whose gates antennacheck visits."""
    count = 0
    for ext in folder.glob("*.ext"):
        for line in ext.read_text(errors="replace").splitlines():
            words = line.split()
            if len(words) > 1 and words[0] == "device" and words[1] in GATED:
                count += 1
    return count


def parse(out, err):
    """Violations from Magic's output, as dicts; a CheckError when the run did not finish or cannot be read."""
    text = out + "\n" + err
    if "ANTENNA_NO_CELL" in out:
        return None
    errors = READ_ERROR.findall(text)
    if errors:
        raise CheckError(f"magic could not read the layout: {errors[0]}")
    for line in ("Running antenna checks.", "antennacheck finished.", "ANTENNA_END"):
        if not re.search(rf"^{re.escape(line)}$", out, re.M):
            raise CheckError(f"magic's output lacks the line {line!r}: the check did not run to its end")
    unit = re.search(r"^ANTENNA_UNIT (\S+)$", out, re.M)
    feedback = re.search(r"^ANTENNA_FEEDBACK (\d+)$", out, re.M)
    if unit is None or feedback is None:
        raise CheckError("magic's output lacks the unit or the feedback count")
    um = float(unit[1])

    violations = []
    for match in VIOLATION.finditer(err):
        numbers = [int(value) * um for value in match.groups()[4:]]
        violations.append(dict(cell=match["cell"], plane=match["plane"], ratio=float(match["ratio"]),
                               limit=float(match["limit"]), gate=numbers[:4], metal=numbers[4:]))
    loose = len(VIOLATION_START.findall(text))
    if loose != len(violations):
        raise CheckError(f"{loose - len(violations)} of the {loose} violations that magic reported could not be read")
    if not violations and int(feedback[1]) > 0:
        raise CheckError(f"magic left {feedback[1]} feedback entries but printed no violation")
    return violations


def box(values):
    x1, y1, x2, y2 = values
    return f"({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f}) um"


def check(path, cell, timeout=TIMEOUT, keep=False):
    """Print one line per violation; the violations, or a CheckError when the check cannot decide."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist or is not a file")
    if not CELL_NAME.fullmatch(cell):
        raise CheckError(f"cell name {cell!r} has characters the check does not pass to Magic")
    data = path.read_bytes()
    problem = gds_problem(data)
    if problem:
        raise CheckError(f"{path} {problem}")
    command = magic_command()

    folder = Path(tempfile.mkdtemp(prefix="antenna-"))
    try:
        (folder / LAYOUT).write_bytes(data)
        (folder / "antenna.tcl").write_text(SCRIPT.format(layout=LAYOUT, cell=cell))
        out, err = run_magic([*command, "antenna.tcl"], folder, timeout)
        violations = parse(out, err)
        if violations is None:
            raise CheckError(f"no cell {cell} in {path}")
        devices = gated_devices(folder)
    finally:
        if keep:
            print(f"run folder: {folder}")
        else:
            shutil.rmtree(folder, ignore_errors=True)
    if devices == 0:
        raise CheckError(f"magic extracted no transistor from {cell}: there is no gate to check")

    for violation in violations:
        print(f"violation: {violation['plane']} ratio {violation['ratio']:g} > limit {violation['limit']:g}, "
              f"gate net of {violation['cell']} (gate at {box(violation['gate'])}), "
              f"antenna metal at {box(violation['metal'])}")
    return violations, devices


def main(argv=None):
    parser = argparse.ArgumentParser(prog="antenna", description="Magic's sky130A antenna check of a layout")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="lna", help="the cell to check (default lna)")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help=f"seconds Magic may take (default {TIMEOUT})")
    parser.add_argument("--keep", action="store_true", help="keep Magic's run folder and print where it is")
    args = parser.parse_args(argv)

    try:
        violations, devices = check(args.gds, args.cell, args.timeout, args.keep)
    except CheckError as error:
        print(f"antenna FAIL: {error}")
        return 1
    except Exception as error:
        print(f"antenna FAIL: check crashed: {type(error).__name__}: {error}")
        return 1
    if violations:
        worst = max(violations, key=lambda violation: violation["ratio"] / violation["limit"])
        print(f"antenna FAIL: {len(violations)} violation{'s' if len(violations) > 1 else ''} in {args.cell} "
              f"of {args.gds}, worst {worst['plane']} ratio {worst['ratio']:g} > limit {worst['limit']:g}")
        return 1
    print(f"antenna PASS: {args.cell} of {args.gds}, {devices} transistor entries extracted, "
          f"no violation of Magic's sky130A antenna rules")
    return 0


if __name__ == "__main__":
    sys.exit(main())
