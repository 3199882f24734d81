"""The LNA's devices as the netlist writer renders them from the sizing file."""
import dataclasses
import re

from clenza import netlist

PREFIX = "sky130_fd_pr__"


class LayoutError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    values: dict

    def value(self, key):
        if key not in self.values:
            raise LayoutError(f"{self.name}: no {key}= in the netlist")
        return self.values[key]


def _number(text, where):
    # Sizes are plain numbers in um, as the template writes them; a unit suffix would be ambiguous.
    if not re.fullmatch(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?", text.lower()):
        raise LayoutError(f"{where}: cannot read the value {text!r}")
    return float(text)


def parse(text, cell="lna"):
    """The ports and X instances of one subcircuit; sizes stay in the netlist's um."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    ports, instances, inside = None, [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            ports, inside = tuple(words[2:]), True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
            if len(plain) < 2:
                raise LayoutError(f"{words[0]}: no nodes and model in {line!r}")
            model = plain[-1]
            if not model.startswith(PREFIX):
                raise LayoutError(f"{words[0]}: {model} is no kit device")
            values = {key.lower(): _number(value, words[0]) for key, value in pairs}
            instances.append(Instance(words[0], tuple(plain[:-1]), model[len(PREFIX):], values))
        elif inside:
            raise LayoutError(f"cannot draw the line {line!r} of .subckt {cell}")
    if ports is None:
        raise LayoutError(f"the netlist has no .subckt {cell}")
    names = [one.name for one in instances]
    if len(set(names)) != len(names):
        raise LayoutError("the netlist names an instance twice")
    return ports, instances


def read(sizing_path):
    return parse(netlist.render(sizing_path))
