"""Cells from their names to GDS, CDL and LEF under build/, each cell's three views written together."""

from dataclasses import dataclass
from pathlib import Path

from . import draw, files, netlist, rules, stick, synthesis
from .errors import AgstixError


@dataclass
class Built:
    name: str
    cell: synthesis.Cell
    gds: Path
    lef: Path
    cdl: Path

    @property
    def circuit(self):
        return self.cell.circuit

    @property
    def placement(self):
        return self.cell.placement

    @property
    def width(self) -> int:
        """Cell width in nanometres."""
        return self.cell.placement.width


def make(spec: netlist.Spec, rule_table=netlist.DEFAULT_RULES) -> synthesis.Cell:
    """The cell of a resolved name, through the one path from module to cell.

    A drive too large for the kit is refused with the largest drive of its function that the table can draw.
    """
    try:
        return synthesis.synthesise(netlist.module(spec), spec.scale, spec.name, spec.counts, rule_table, spec.source)
    except stick.TooLarge as error:
        if spec.library is None:
            raise
        if spec.scale == 1:
            raise AgstixError(f"{error}; that is the table's own row {spec.row}, whose widths are in micrometres") from None
        table = rules.load(rule_table)

        def too_large_at(drive):
            other = netlist.resolve(f"{spec.function}_{drive}", spec.library, rule_table)
            return synthesis.too_large(netlist.module(other), other.scale, other.name, other.counts, table)

        largest = synthesis.largest_drive(spec.drive, too_large_at)
        if largest is None:
            raise AgstixError(f"{error}; no drive of {spec.function} fits the kit") from None
        raise AgstixError(f"{error}; the largest {spec.function} that can be drawn is {spec.function}_{largest}") from None


def paths(name: str, out: Path) -> dict:
    out = Path(out)
    return {"gds": out / "gds" / f"{name}.gds",
            "cdl": out / "views" / "cdl" / f"{name}.cdl",
            "lef": out / "views" / "lef" / f"{name}.lef"}


def write(cell: synthesis.Cell, out: Path, writer: str = "klayout") -> Built:
    """GDS, CDL and LEF of a cell; where one cannot be written, none of them is."""
    where = paths(cell.name, out)
    write_gds = draw.gds_writer(cell.drawing, cell.table, writer)
    drawn = []

    def gds(temporary):
        write_gds(temporary)
        drawn.append(temporary)

    # the LEF is read back from the GDS just written, which the writers reach first
    def lef(temporary):
        temporary.write_text(cell.lef_from(drawn[0]))

    files.write_together({where["gds"]: gds, where["cdl"]: lambda temporary: temporary.write_text(cell.cdl()),
                          where["lef"]: lef})
    return Built(cell.name, cell, where["gds"], where["lef"], where["cdl"])


def build(name: str, library=netlist.DEFAULT_LIBRARY, rule_table=netlist.DEFAULT_RULES, writer: str = "klayout",
          out: Path = Path("build")) -> Built:
    return write(make(netlist.resolve(name, library), rule_table), out, writer)
