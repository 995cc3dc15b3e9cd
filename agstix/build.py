"""One cell from its table row to GDS and LEF under build/."""

from dataclasses import dataclass
from pathlib import Path

from . import compact, draw, netlist, rules, stick, views
from .circuit import Circuit
from .template import Template


@dataclass
class Built:
    name: str
    circuit: Circuit
    placement: compact.Placement
    gds: Path
    lef: Path
    cdl: Path

    @property
    def width(self) -> int:
        return self.placement.width


def antenna(circuit: Circuit, placement: compact.Placement, template: Template) -> dict:
    """Gate area on each input and drain diffusion area on each output, in square micrometres."""
    lines = {}
    for port, direction in circuit.directions.items():
        if direction == "I":
            area = sum(device.w * device.l for device in circuit.devices if device.gate == port)
            lines[port] = [f"ANTENNAGATEAREA {area / 1e6:.4f} LAYER Metal1"]
        elif direction == "O":
            area = 0
            for region in placement.regions:
                if region.net != port:
                    continue
                column = region.left if region.left is not None else region.right
                height = placement.finger_widths[region.row][column]
                strip = next(s for s in placement.strips if s.row == region.row and s.first <= column <= s.last)
                low = strip.left if region.left is None else placement.gates[region.left] + placement.gate_length
                high = strip.right if region.right is None else placement.gates[region.right]
                area += (high - low) * height
            lines[port] = [f"ANTENNADIFFAREA {area / 1e6:.4f} LAYER Metal1"]
    return lines


def build(name: str, library: Path, rule_table: Path, writer: str = "klayout", out: Path = Path("build")) -> Built:
    table = rules.load(rule_table)
    template = Template(table)
    cell = netlist.resolve(name, library)

    cdl = out / "views" / "cdl" / f"{cell}.cdl"
    netlist.write_cdl(cell, cdl, library, rule_table)
    circuit = netlist.read_cdl(cdl, cell, template)

    diagram = stick.build_stick(circuit, template)
    placement = compact.place(diagram, circuit, template)
    drawing = draw.draw(placement, circuit, template)

    gds = out / "gds" / f"{cell}.gds"
    draw.write_gds(drawing, gds, table, writer)
    lef = out / "views" / "lef" / f"{cell}.lef"
    views.write_lef(gds, circuit, table, lef, antenna(circuit, placement, template))
    return Built(cell, circuit, placement, gds, lef, cdl)
