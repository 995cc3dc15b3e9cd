"""Delay with wire and contact resistance, for every cell of the table beside its kit partners.

signoff's extraction, which the characteriser uses, holds capacitance only, so a sparse contact column
or a long strap costs delay that no Liberty shows. Magic extracts the cells and their partners a second
time with parasitics = "rc" (signoff/resistance.toml) into build/resistance/, and the characteriser's
deck measures both netlists of each at the cell's reference point.
"""

import dataclasses
import re
from dataclasses import dataclass
from pathlib import Path

from . import char
from .errors import AgstixError
from .spice import KIT, read_netlist

CONFIGURATION = "signoff/resistance.toml"
KIT_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


class ResistanceError(AgstixError):
    pass


# cells and partners

def partners(library: dict) -> dict:
    """Each cell of the table with its partner and, for a drive between the kit's, its lower partner."""
    return {name: [entry["partner"]] + ([entry["lower_partner"]] if entry["lower_partner"] else [])
            for name, entry in library.items()}


def kit_partners(library: dict) -> list:
    """Every partner of the table's cells, once."""
    return sorted({partner for found in partners(library).values() for partner in found})


def kit_drive(name: str) -> int:
    match = re.fullmatch(r"sg13g2_[a-z0-9]+?_(\d+)", name)
    if not match or int(match[1]) < 1:
        raise ResistanceError(f"the drive of kit cell {name} cannot be read from its name")
    return int(match[1])


def kit_area(name: str, lef: Path = KIT_LEF) -> float:
    """Width times height of a kit cell's MACRO in the kit's LEF, in um^2."""
    try:
        text = lef.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ResistanceError(f"the kit's LEF {lef} is missing") from None
    macro = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not macro:
        raise ResistanceError(f"{lef} has no MACRO {name}")
    size = char.SIZE.findall(macro[1])
    if len(size) != 1:
        raise ResistanceError(f"{lef}: MACRO {name} has {len(size)} SIZE lines, not one")
    width, height = (float(value) for value in size[0])
    return width * height


def read(path: Path, cell: str):
    """An extracted netlist of either kind: Magic's Cw capacitors, and Rw resistors where it has them."""
    return read_netlist(path, cell, "Cw", resistor_prefix="Rw", ports=("A", "VDD", "VSS"), capacitors_needed=True,
                        hint=f"signoff extract {CONFIGURATION} --to {Path(path).parent} {cell}")


def kit_info(name: str, function: str, netlist: Path, lef: Path = KIT_LEF) -> char.CellInfo:
    """What the characteriser's deck needs of a kit cell of one of our functions."""
    if function not in char.LOGIC:
        raise ResistanceError(f"{name}: no logic is known for function {function}")
    logic, sense, footprint = char.LOGIC[function]
    extracted = read(netlist, name)
    output = extracted.ports[0]
    if output in ("A", "VDD", "VSS"):
        raise ResistanceError(f"{netlist}: the first port of {name} is {output}, not its output")
    return char.CellInfo(name, kit_drive(name), logic, sense, footprint, output, "A", extracted.ports, kit_area(name, lef), netlist)


def netlists(found: char.CellInfo, resistance: Path) -> tuple:
    """The cell on signoff's extraction and on the one with resistance, each checked for what it must hold."""
    wired = resistance / f"{found.name}.spice"
    if read(found.netlist, found.name).resistors:
        raise ResistanceError(f"{found.netlist}: {found.name} holds resistors, but this should be signoff's "
                              "capacitance-only extraction")
    if not read(wired, found.name).resistors:
        raise ResistanceError(f"{wired}: {found.name} holds no resistor; extract it with {CONFIGURATION}")
    return found, dataclasses.replace(found, netlist=wired)


# measurement

@dataclass
class Row:
    cell: str
    name: str
    corner: str
    load: float
    capacitance: char.Point
    resistance: char.Point

    def added(self, edge: str) -> float:
        """Delay with resistance over delay without, less one."""
        return self.resistance.delay[edge] / self.capacitance.delay[edge] - 1


def collect(library: dict, build: Path, resistance: Path, corners: list, runs: Path) -> list:
    """A row for each cell and each of its partners at the cell's reference load, at every corner."""
    rows = []
    for cell, found in partners(library).items():
        entry = library[cell]
        load = char.load_index(entry["drive"])[char.REFERENCE[1]]
        for name in [cell, *found]:
            if name == cell:
                found_info = char.cell_info(name, build)
            else:
                found_info = kit_info(name, entry["function"], build / "extracted" / f"{name}.spice")
            plain, wired = netlists(found_info, resistance)
            for corner in corners:
                folder = runs / cell / name / corner.name
                rows.append(Row(cell, name, corner.name, load,
                                char.measure_point(plain, corner, load, folder / "c"),
                                char.measure_point(wired, corner, load, folder / "rc")))
    return rows


def worst(rows: list) -> tuple:
    """The (row, edge) to which resistance adds the most delay."""
    if not rows:
        raise ResistanceError("no delays to compare")
    return max(((row, edge) for row in rows for edge in ("rise", "fall")), key=lambda pair: pair[0].added(pair[1]))


# report

def render(rows: list, extract: str) -> str:
    slew = char.SLEWS[char.REFERENCE[0]]
    lines = [
        "## Delay with wire resistance",
        "",
        f"`{extract}` extracts every cell and its kit partners with Magic once more, with parasitics = \"rc\", "
        "into `build/resistance/`. Each signal and supply net is then a network of resistors between the device "
        "terminals, the contacts and the pins, with the same capacitance as signoff's extraction. The characteriser's "
        f"deck measures both netlists of each cell at the cell's reference point, an input slew of {slew * 1e3:g} ps and "
        "a load of N x 23.4 fF, so each partner is loaded as the cell that it is set beside.",
        "",
        "| Cell | Netlist of | Load (fF) | Corner | Rise delay, C (ps) | Fall delay, C (ps) | Rise delay, RC (ps) | "
        "Fall delay, RC (ps) | Added to rise | Added to fall |",
        "|---|---|---:|---|---:|---:|---:|---:|---:|---:|",
    ]
    for row in rows:
        lines.append(f"| {row.cell} | {row.name} | {row.load * 1e3:.1f} | {row.corner} | "
                     + " | ".join(f"{point.delay[edge] * 1e3:.1f}" for point in (row.capacitance, row.resistance)
                                  for edge in ("rise", "fall"))
                     + " | " + " | ".join(f"{row.added(edge):+.1%}" for edge in ("rise", "fall")) + " |")
    row, edge = worst(rows)
    lines += ["", f"Resistance adds the most to {row.name}'s {edge} delay at {row.corner} and {row.load * 1e3:.1f} fF, "
                  f"{row.added(edge):+.1%}."]
    return "\n".join(lines) + "\n"
