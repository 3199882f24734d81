"""The corners of the locked corner file, which the tables and the sign-off share."""
import math
import tomllib
from pathlib import Path

CORNERS_FILE = Path("signoff/corners.limits.toml")

# sections of the kit's combined library that a corner may name
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# resistor and capacitor corners; a corner that names none takes the kit's nominal ones
SPREADS = ("high", "low")


class CornerError(ValueError):
    pass


def load(path=CORNERS_FILE):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornerError(f"{path}: not a TOML file ({error})") from None

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]]")
    corners = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: corner {number}"
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CornerError(f"{where}: no name")
        where = f"{path}: corner {name}"
        process = entry.get("process")
        if process not in PROCESSES:
            raise CornerError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
        values = {}
        for key in ("vdd", "temp"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CornerError(f"{where}: {key} missing or not a number ({value!r})")
            values[key] = float(value)
        if values["vdd"] <= 0:
            raise CornerError(f"{where}: vdd must be positive ({values['vdd']!r})")
        if values["temp"] <= -273.15:
            raise CornerError(f"{where}: temp below absolute zero ({values['temp']!r})")
        for key in ("res", "cap"):
            if key in entry and entry[key] not in SPREADS:
                raise CornerError(f"{where}: {key} {entry[key]!r} is not one of {', '.join(SPREADS)}")
        if any(corner["name"] == name for corner in corners):
            raise CornerError(f"{where}: named twice")
        corners.append(dict(name=name, process=process, vdd=values["vdd"], temp=values["temp"],
                            res=entry.get("res"), cap=entry.get("cap")))
    return corners


def find(corners, name):
    for corner in corners:
        if corner["name"] == name:
            return corner
    raise CornerError(f"no corner {name!r} (corners: {', '.join(c['name'] for c in corners)})")
