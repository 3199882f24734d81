"""Writing netlist/lna.spice from the sizing file through the jinja2 template."""
from pathlib import Path

import jinja2

from clenza import sizing

TEMPLATES = Path(__file__).parent / "templates"


def fmt(value):
    return f"{value:.4g}"


# core devices whose saturation margin the dc bench reads: name, role, drain, gate, source
REPLICAS = [(f"{role}{side}", role, drain.format(s=side), gate.format(s=side), source.format(s=side))
            for side, there in (("p", "n"), ("n", "p"))
            for role, drain, gate, source in (
                ("m1", "xdut.d1{s}", "xdut.g{s}", "in{s}"),
                ("m2", "out{s}", "xdut.vcore", "xdut.d1{s}"),
                ("mt", "in{s}", "xdut.ntr", "xdut.t{s}"))]


def render(sizing_path, template_name="lna.spice.j2"):
    design = sizing.load(sizing_path)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = environment.get_template(template_name)
    return template.render(fmt=fmt, replicas=REPLICAS, **design)


def write(sizing_path, out_path, template_name="lna.spice.j2"):
    text = render(sizing_path, template_name)
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
