"""The model's figures of one sizing at the corners of the tables."""
import dataclasses
from pathlib import Path

from clenza import corners as corner_file
from clenza import passives, tables
from clenza.lna import circuit as circuit_module
from clenza.lna import model, op, parts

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
        found.update(idd_ua=self.point.idd * 1e6, sat_margin_mv=margins[least] * 1e3, least_margin=least)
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


def evaluate(sizing_path, corner_name, folder=tables.FOLDER, corners_path=corner_file.CORNERS_FILE,
             options=model.Options()):
    design_circuit = circuit_module.from_sizing(sizing_path)
    corner = corner_file.find(corner_file.load(corners_path), corner_name)
    devices = devices_for(design_circuit, corner_name, folder, corners_path)
    corner_parts = parts.Parts(passives.load(corner_name, folder, corners_path), devices)
    resistances = {resistor.name: corner_parts.resistance(resistor) for resistor in design_circuit.resistors}
    point = op.solve(design_circuit, devices, resistances, corner, SEEDS[design_circuit.input_type])
    figures = model.analyse(model.build(design_circuit, point, corner_parts, options))
    return Prediction(corner, point, figures)


def every_corner(sizing_path, folder=tables.FOLDER, corners_path=corner_file.CORNERS_FILE):
    return [evaluate(sizing_path, corner["name"], folder, corners_path)
            for corner in corner_file.load(corners_path)]


def report(predictions, sizing_path):
    lines = [f"clenza predict: {sizing_path}, model on the corner tables (schematic, no layout)", ""]
    lines.append("corner    S11 dB  gain dB  ReZin   NF dB  Idd uA  margin mV (device)")
    for prediction in predictions:
        figures = prediction.summary()
        lines.append(f"{prediction.corner['name']:<8} {figures['s11_db']:7.2f} {figures['gain_db']:8.2f} "
                     f"{figures['rezin_ohm']:6.1f} {figures['nf_db']:7.2f} {figures['idd_ua']:7.1f} "
                     f"{figures['sat_margin_mv']:7.1f} ({figures['least_margin']})")
    lines += ["", "noise terms, shares of F - 1 at the band point of the largest NF:"]
    names = list(model.TERMS)
    widths = [max(len(name), 7) for name in names]
    lines.append("corner    " + "  ".join(f"{name:>{width}}" for name, width in zip(names, widths)))
    for prediction in predictions:
        terms = prediction.summary()["terms"]
        lines.append(f"{prediction.corner['name']:<8}  " +
                     "  ".join(f"{terms[name]:{width}.4f}" for name, width in zip(names, widths)))
    return "\n".join(lines)


def main(sizing_path, folder, corners_path):
    return report(every_corner(Path(sizing_path), folder, corners_path), sizing_path)
