"""Magic layout of the LNA, drawn from the netlist that the sizing file renders."""
from pathlib import Path

from clenza.layout import floorplan, routing, schematic, script
from clenza.layout.schematic import LayoutError


def plan(sizing_path):
    """(ports, rows, routing) of the layout for a sizing file."""
    ports, instances = schematic.read(sizing_path)
    rows = floorplan.plan(instances)
    return ports, rows, routing.route(rows)


def write(sizing_path, tcl_path, gds_path):
    ports, rows, routed = plan(sizing_path)
    tcl = Path(tcl_path)
    tcl.parent.mkdir(parents=True, exist_ok=True)
    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    tcl.write_text(script.text(rows, routed, list(ports), sizing_path, gds_path))
    return tcl


__all__ = ["LayoutError", "plan", "write"]
