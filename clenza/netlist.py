"""Writing netlist/lna.spice from the sizing file through the jinja2 template."""
from pathlib import Path

import jinja2

from clenza import sizing, stack

TEMPLATES = Path(__file__).parent / "templates"


def fmt(value):
    return f"{value:.4g}"


# Core devices whose saturation margin the dc bench reads: name, role, drain, gate, source. A node
# in brackets is the replica's own; the others copy a node of the block. The input and cascode
# replicas form one series pair with its own cascode node, because the extraction names no slice's.
REPLICAS = [(f"{role}{side}", role, drain.format(s=side), gate.format(s=side), source.format(s=side))
            for side in ("p", "n")
            for role, drain, gate, source in (
                ("m1", "[d1{s}]", "xdut.g{s}", "in{s}"),
                ("m2", "out{s}", "xdut.vcore", "[d1{s}]"),
                ("mt", "in{s}", "xdut.ntr", "xdut.t{s}"))]


def replicas():
    """Each replica with its own terminal nodes and the block's nodes that they copy."""
    found = []
    for name, role, *terminals in REPLICAS:
        nodes, copies = [], []
        for terminal, node in zip("dgs", terminals):
            if node.startswith("["):
                nodes.append(f"r{node[1:-1]}")
            else:
                nodes.append(f"{name}{terminal}")
                copies.append((nodes[-1], node))
        found.append(dict(name=name, role=role, nodes=nodes, copies=copies))
    return found


# the block's template for each input type; only the nfet pair is drawn as stacked slices
TEMPLATES_BY_INPUT = {"nfet": "lna.spice.j2", "pfet": "lna_pfet.spice.j2"}

# One environment for every render keeps the compiled templates. Its loader checks each template
# file's time stamp on use, so an edited template is compiled again.
ENVIRONMENT = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                 keep_trailing_newline=True)


def render(sizing_path, template_name=None):
    design = sizing.load(sizing_path)
    if template_name is None:
        template_name = TEMPLATES_BY_INPUT[design["input"]]
    if design["input"] == "nfet":
        sizing.check_slices(design)
    template = ENVIRONMENT.get_template(template_name)
    return template.render(fmt=fmt, replicas=replicas(), stacked=stack.junctions, **design)


def write(sizing_path, out_path, template_name=None):
    text = render(sizing_path, template_name)
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
