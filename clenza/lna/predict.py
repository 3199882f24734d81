"""The model's figures of one sizing at the corners of the tables."""
import dataclasses
from pathlib import Path

from clenza import corners as corner_file
from clenza import passives, tables
from clenza.lna import circuit as circuit_module
from clenza.lna import estimate, extracted, mismatch, model, op, parts

# Seeds of the node voltages as fractions of vdd; they keep the constant-gm generator off its
# zero-current state.
SEEDS = {
    "nfet": dict(vcore=0.98, nb=0.45, pb=0.45, rs=0.05, ntr=0.55, rtr=0.07, vb=0.7, vbs=0.2,
                 gp=0.7, gn=0.7, inp=0.2, inn=0.2, d1p=0.45, d1n=0.45, outp=0.7, outn=0.7,
                 tp=0.06, tn=0.06),
    "pfet": dict(vcore=0.98, nb=0.45, pb=0.45, rs=0.05, ntr=0.45, rtr=0.93, vb=0.3, vbs=0.8,
                 gp=0.3, gn=0.3, inp=0.8, inn=0.8, d1p=0.5, d1n=0.5, outp=0.3, outn=0.3,
                 tp=0.93, tn=0.93),
}
CORE = ("M1P", "M1N", "M2P", "M2N", "MTP", "MTN")
# sign-off's mismatch samples run at the typical corner
MISMATCH_CORNER = "tt"


class PredictError(RuntimeError):
    pass


@dataclasses.dataclass
class Prediction:
    corner: dict
    point: op.OperatingPoint
    figures: model.Figures

    def summary(self):
        found = self.figures.summary()
        margins = {name: self.point.biases[name].margin for name in CORE}
        least = min(margins, key=margins.get)
        found.update(idd_ua=self.point.idd * 1e6, iota_ua=self.point.iota * 1e6, sat_margin_mv=margins[least] * 1e3,
                     least_margin=least, margins_mv={name: margin * 1e3 for name, margin in margins.items()})
        return found


def devices_for(design_circuit, corner_name, folder, corners_path):
    """A table for each model and finger width of the transistors that the model solves."""
    keys = sorted({op.device_key(fet) for fet in design_circuit.fets if fet.name not in op.LEFT_OUT})
    found = {}
    for model_name, finger in keys:
        if model_name not in tables.LENGTHS:
            raise PredictError(f"{model_name}: the tables have no such device "
                               f"(they hold {', '.join(tables.LENGTHS)})")
        found[model_name, finger] = op.Device(tables.load(model_name, corner_name, folder, corners_path, finger))
    return found


def _at_corner(design_circuit, share, corner, folder, corners_path, options):
    devices = devices_for(design_circuit, corner["name"], folder, corners_path)
    corner_parts = parts.Parts(passives.load(corner["name"], folder, corners_path), devices)
    resistances = {resistor.name: corner_parts.resistance(resistor) for resistor in design_circuit.resistors}
    point = op.solve(design_circuit, devices, resistances, corner, SEEDS[design_circuit.input_type])
    figures = model.analyse(model.build(design_circuit, point, corner_parts, options, share))
    return Prediction(corner, point, figures)


def _circuit(sizing_path, layout):
    """The design's circuit and the layout's share; with a share, its circuit carries the layout's
    junctions and MIM units."""
    design_circuit = circuit_module.from_sizing(sizing_path)
    share = layout(design_circuit) if layout is not None else None
    return (share.circuit if share is not None else design_circuit), share


def evaluate(sizing_path, corner_name, folder=tables.FOLDER, corners_path=corner_file.CORNERS_FILE,
             options=model.Options(), layout=None):
    """One corner's prediction; layout, if given, maps the design's circuit to the layout's share
    (an extraction or the estimate)."""
    design_circuit, share = _circuit(sizing_path, layout)
    corner = corner_file.find(corner_file.load(corners_path), corner_name)
    return _at_corner(design_circuit, share, corner, folder, corners_path, options)


def every_corner(sizing_path, folder=tables.FOLDER, corners_path=corner_file.CORNERS_FILE, layout=None):
    """Every corner of the corner file, with the circuit and the layout's share made once."""
    design_circuit, share = _circuit(sizing_path, layout)
    return [_at_corner(design_circuit, share, corner, folder, corners_path, model.Options())
            for corner in corner_file.load(corners_path)]


def spread(sizing_path, corner_name="tt", folder=tables.FOLDER, corners_path=corner_file.CORNERS_FILE,
           layout=None, kit=None):
    """The mismatch spread at one corner: each element shifted by one sigma of its kit term."""
    design_circuit, share = _circuit(sizing_path, layout)
    corner = corner_file.find(corner_file.load(corners_path), corner_name)
    devices = devices_for(design_circuit, corner["name"], folder, corners_path)
    corner_parts = parts.Parts(passives.load(corner["name"], folder, corners_path), devices)
    return mismatch.spread(design_circuit, share, corner, devices, corner_parts,
                           SEEDS[design_circuit.input_type], kit)


# heading, figure and decimals of each column of the report
COLUMNS = [("S11 dB", "s11_db", 2), ("S11 p", "s11_p_db", 2), ("S11 n", "s11_n_db", 2), ("gain dB", "gain_db", 2),
           ("gain p", "gain_p_db", 2), ("gain n", "gain_n_db", 2), ("ReZin", "rezin_ohm", 1), ("NF dB", "nf_db", 2),
           ("Idd uA", "idd_ua", 1), ("Iota uA", "iota_ua", 3), ("margin mV", "sat_margin_mv", 1)]

LAYOUTS = {
    "none": "schematic, no layout",
    "estimate": "with the per-slice layout estimate",
    "extracted": "with the extracted layout's parasitics",
}


def layout_source(kind, estimate_path=estimate.FILE, extraction_path="build/extracted/lna.spice"):
    """What evaluate takes as its layout for each kind: nothing, the estimate or an extraction."""
    if kind == "none":
        return None
    if kind == "estimate":
        return estimate.load(estimate_path)
    if kind == "extracted":
        netlist = extracted.read(extraction_path)
        return lambda design: extracted.parasitics(netlist, design)
    raise PredictError(f"no layout kind {kind!r} (none, estimate or extracted)")


def report(predictions, sizing_path, kind="none"):
    lines = [f"clenza predict: {sizing_path}, model on the corner tables ({LAYOUTS[kind]})", ""]
    lines.append("corner   " + " ".join(f"{heading:>9}" for heading, _, _ in COLUMNS) + "  (device)")
    for prediction in predictions:
        figures = prediction.summary()
        lines.append(f"{prediction.corner['name']:<8} " +
                     " ".join(f"{figures[key]:9.{digits}f}" for _, key, digits in COLUMNS) +
                     f"  ({figures['least_margin']})")
    lines += ["", "noise terms, shares of F - 1 at the band point of the largest NF:"]
    names = list(model.TERMS)
    widths = [max(len(name), 7) for name in names]
    lines.append("corner    " + "  ".join(f"{name:>{width}}" for name, width in zip(names, widths)))
    for prediction in predictions:
        terms = prediction.summary()["terms"]
        lines.append(f"{prediction.corner['name']:<8}  " +
                     "  ".join(f"{terms[name]:{width}.4f}" for name, width in zip(names, widths)))
    return "\n".join(lines)


def main(sizing_path, folder, corners_path, kind="none", estimate_path=estimate.FILE,
         extraction_path="build/extracted/lna.spice"):
    layout = layout_source(kind, estimate_path, extraction_path)
    text = report(every_corner(Path(sizing_path), folder, corners_path, layout), sizing_path, kind)
    names = [corner["name"] for corner in corner_file.load(corners_path)]
    if MISMATCH_CORNER not in names:
        raise PredictError(f"no corner {MISMATCH_CORNER} in {corners_path} for the mismatch spread")
    return text + "\n\n" + mismatch.report(spread(Path(sizing_path), MISMATCH_CORNER, folder, corners_path, layout))
