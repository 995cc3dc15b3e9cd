"""Each cell's rise_power less its fall_power at the reference point, read from a built Liberty and set
against the hand figure of agstix.handcheck, which tells a swap of the two edges from the right pair.
`make check-edges` runs it on every cell of the table at typ and slow.
"""

import argparse
import dataclasses
import sys
from dataclasses import dataclass
from pathlib import Path

from . import char, handcheck, liberty, netlist, verilog
from .errors import AgstixError

SLEW = "input_transition_time"
LOAD = "total_output_net_capacitance"
CORNERS = "typ,slow"
BAND = "{:g} to {:g}".format(*handcheck.DIFFERENCE_BAND)


@dataclass(frozen=True)
class Result:
    cell: str
    corner: str
    library: Path
    row: handcheck.Row

    @property
    def passed(self) -> bool:
        return self.row.passed


def reference_energies(library: liberty.Library, cell: str, output: str, related: str) -> tuple:
    """rise_power and fall_power of the arc at the reference point in joules, and the reference load in farads.

    The entries are looked up by value, so a table without them is refused rather than read elsewhere.
    """
    found = library.cell(cell)
    power = found.power(output, related)
    load = char.load_index(verilog.drive(found))[char.REFERENCE[1]]
    entry = {SLEW: char.SLEWS[char.REFERENCE[0]], LOAD: load}

    # energy is in the capacitance unit times the square of the 1V voltage unit
    unit = library.capacitance_unit
    return (power.table("rise_power").value(**entry) * unit, power.table("fall_power").value(**entry) * unit,
            load * unit)


def run(cells: list, corners: list, build: Path, kit: Path) -> list:
    """One result per cell and corner, from build/lib, build/views/cdl and build/extracted."""
    results = []
    for corner in corners:
        path = Path(build) / "lib" / f"{corner.library}.lib"
        library = liberty.load(path)
        for cell in cells:
            # a cell missing from the Liberty stops the check before its netlists are read
            library.cell(cell)
            model = handcheck.load_model(cell, Path(build) / "views" / "cdl" / f"{cell}.cdl",
                                         Path(build) / "extracted" / f"{cell}.spice", kit, handcheck.CORNERS[corner.name])
            rise_power, fall_power, _ = reference_energies(library, cell, model.output, model.input)
            row = handcheck.difference_row(handcheck.hand_difference(model), rise_power, fall_power)
            results.append(Result(cell, corner.name, path, row))
    return results


def report_check(results: list) -> handcheck.Check:
    """Every result as one row of a hand check, for the report's hand-check section."""
    rows = [dataclasses.replace(result.row, label=f"{result.cell} at {result.corner}, {result.row.label}")
            for result in results]
    libraries = " and ".join(dict.fromkeys(str(result.library) for result in results))
    notes = [f"Every cell of the table at each corner, at an input slew of {char.SLEWS[char.REFERENCE[0]] * 1e3:g} ps "
             f"and a load of N x {char.UNIT_LOADS[char.REFERENCE[1] - 1] * 1e3:g} fF, from {libraries}. The hand "
             "figures and the band are those of the edge difference above, and `make check-edges` runs the same "
             "check in CI."]
    return handcheck.Check("Edge difference of every cell", "fJ", 1e15, "Ratio", BAND, rows, notes)


def line(result: Result) -> str:
    row = result.row
    return (f"{result.cell} at {result.corner}: {row.label} is {row.characterised * 1e15:.4f} fJ against "
            f"{row.hand * 1e15:.4f} fJ by hand, ratio {row.measure:.3f}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m agstix.edges",
                                     description="rise_power less fall_power at the reference point against the hand figure.")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--corners", default=CORNERS, help=f"default {CORNERS}")
    parser.add_argument("--kit", type=Path, default=handcheck.KIT)
    parser.add_argument("--library", type=Path, default=netlist.DEFAULT_LIBRARY, help="the cell table")
    parser.add_argument("cells", nargs="*", help="default every cell of the table")
    args = parser.parse_args(argv)

    try:
        names = args.cells or list(netlist.load_library(args.library))
        cells = [name if name.startswith(netlist.PREFIX) else netlist.PREFIX + name for name in names]
        corners = char.pick_corners(args.corners, char.load_corners())
        results = run(cells, corners, args.build, args.kit)
    except AgstixError as error:
        print(f"edges: {error}", file=sys.stderr)
        return 2

    for result in results:
        print(f"{line(result)}, {'pass' if result.passed else 'fail'}")
    failed = [result for result in results if not result.passed]
    for result in failed:
        print(f"edges: {line(result)}, outside {BAND}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
