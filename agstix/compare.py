"""A cell beside its kit partner at the reference point: delay, output slew, input capacitance and energy.

Both are simulated with the characteriser's deck on the same load, the cell's reference load N x C1,
at the reference slew, on the netlists that `signoff extract` writes. The rows that decide a win are
the same for the sizing study, the spec rows and the proof table.
"""

import argparse
import datetime
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from . import char, extract, netlist, resistance
from .budget import commit
from .errors import AgstixError
from .files import write_text
from .spice import read_extracted, run_ngspice

UNIT_LOAD = char.UNIT_LOADS[0]
REFERENCE_SLEW = char.SLEWS[char.REFERENCE[0]]

# rising and falling delay of a clock cell, as a share of the faster one
CLOCK_SPREAD = 0.05

# the corner at which a win is stated, and the share of the cells that must win there
WIN_CORNER = "typ"
WIN_SHARE = Fraction(2, 3)


class CompareError(AgstixError):
    pass


def reference_load(drive: int) -> float:
    """N x C1 in pF, as the characteriser's load index writes it."""
    return char.load_index(drive)[char.REFERENCE[1]]


# figures of one cell

@dataclass(frozen=True)
class Figures:
    name: str
    drive: int
    corner: str
    vdd: float
    load: float
    delay: dict
    slew: dict
    capacitance: float
    energy: float
    leakage: float

    @property
    def worst_delay(self) -> float:
        return max(self.delay.values())

    @property
    def worst_slew(self) -> float:
        return max(self.slew.values())

    @property
    def spread(self) -> float:
        """Rising against falling delay, as a share of the faster."""
        faster, slower = sorted(self.delay.values())
        return (slower - faster) / faster


def transition_energy(point: char.Point, vdd: float) -> float:
    """Energy per output transition in pJ: half of one output cycle.

    The characteriser's edge energies are what VDD delivers less leakage and less the load's C V^2,
    so the cycle adds that back, and the driver of A pays C_in V^2 on A's rising edge.
    """
    cycle = point.energy["rise"] + point.energy["fall"] + (point.load + point.capacitance["rise"]) * vdd ** 2
    if not cycle > 0:
        raise CompareError(f"an output cycle at {point.load:g} pF takes {cycle:g} pJ, not a positive energy")
    return cycle / 2


def figures(info: char.CellInfo, corner: char.Corner, point: char.Point, leakage: dict) -> Figures:
    if sorted(leakage) != [0, 1]:
        raise CompareError(f"{info.name} at {corner.name}: leakage needs both input states, not {sorted(leakage)}")
    return Figures(info.name, info.drive, corner.name, corner.vdd, point.load, dict(point.delay), dict(point.slew),
                   point.capacitance["rise"], transition_energy(point, corner.vdd), (leakage[0] + leakage[1]) / 2)


def leakage(info: char.CellInfo, corner: char.Corner, folder: Path, ngspice: str = "ngspice",
            header: Path | None = None) -> dict:
    deck = char.states_deck(info, corner)
    output = run_ngspice(deck if header is None else with_header(deck, header), folder, info.netlist, ngspice)
    return char.read_states(output, info, corner, str(folder))


def measure(info: char.CellInfo, corner: char.Corner, folder: Path, load: float | None = None,
            ngspice: str = "ngspice", header: Path | None = None) -> Figures:
    """One cell at the reference slew and at its reference load, or at another load given in pF.

    With a header, signoff's corner header takes the place of the decks' own models and temperature.
    """
    folder = Path(folder)
    load = reference_load(info.drive) if load is None else load
    found = point(info, corner, load, folder / "point", ngspice, header)
    return figures(info, corner, found, leakage(info, corner, folder / "leakage", ngspice, header))


# rows

@dataclass(frozen=True)
class Row:
    name: str
    value: float
    limit: float
    strict: bool = False

    @property
    def met(self) -> bool:
        return self.value < self.limit if self.strict else self.value <= self.limit


def rows(cell: Figures, partner: Figures, clock: bool) -> list:
    """The drive, slew, capacitance and energy rows against the partner, and the clock row for a clock cell.

    Both cells drive the same load, so every figure is compared as it is. Energy must be strictly
    lower, so a cell equal to its partner does not win.
    """
    if cell.corner != partner.corner:
        raise CompareError(f"{cell.name} at {cell.corner} cannot be compared with {partner.name} at {partner.corner}")
    if not math.isclose(cell.load, partner.load, rel_tol=1e-9):
        raise CompareError(f"{cell.name} on {cell.load * 1e3:.1f} fF cannot be compared with {partner.name} on "
                           f"{partner.load * 1e3:.1f} fF; both must drive the same load")
    found = [
        Row("delay", cell.worst_delay / partner.worst_delay, 1.0),
        Row("slew", cell.worst_slew / partner.worst_slew, 1.0),
        Row("capacitance", cell.capacitance / partner.capacitance, 1.0),
        Row("energy", cell.energy / partner.energy, 1.0, strict=True),
    ]
    if clock:
        found.append(Row("clock", cell.spread, CLOCK_SPREAD))
    return found


def wins(cell: Figures, partner: Figures) -> bool:
    """Energy strictly lower and delay no higher on the same load."""
    found = {row.name: row for row in rows(cell, partner, clock=False)}
    return found["energy"].met and found["delay"].met


# kit cells and our cells on a given netlist

# the kit's function that each of ours is compared with; a clock buffer is held to the kit's buffers
KIT_FUNCTIONS = {"inv": "inv", "buf": "buf", "clkbuf": "buf"}
KIT_NAME = re.compile(r"sg13g2_([a-z0-9]+?)_(\d+)")


def kit_cell(name: str, function: str, build: Path) -> char.CellInfo:
    """A kit cell of the function that ours is compared with, on signoff's extraction in build/extracted."""
    if function not in KIT_FUNCTIONS:
        raise CompareError(f"no kit function is known for our function {function}")
    wanted = KIT_FUNCTIONS[function]
    match = KIT_NAME.fullmatch(name)
    if not match or match[1] != wanted:
        raise CompareError(f"{name} is not a kit {wanted} cell, which is what our {function} cells are compared with")
    resistance.kit_area(name)
    return resistance.kit_info(name, wanted, Path(build) / "extracted" / f"{name}.spice")


def netlist_info(name: str, path: Path, library=netlist.DEFAULT_LIBRARY) -> char.CellInfo:
    """One of our cells on any extracted netlist of it, such as the one that signoff hands a bench.

    The area is left unknown, because it is a Liberty figure that the comparison does not use.
    """
    spec = netlist.resolve(name, library)
    if spec.function not in char.LOGIC:
        raise CompareError(f"{spec.name}: no logic is known for function {spec.function}")
    function, sense, footprint = char.LOGIC[spec.function]
    extracted = read_extracted(Path(path), spec.name, ports=("A", "VDD", "VSS"))
    output = extracted.ports[0]
    if output in ("A", "VDD", "VSS"):
        raise CompareError(f"{path}: the first port of {spec.name} is {output}, not its output")
    return char.CellInfo(spec.name, spec.drive, function, sense, footprint, output, "A", extracted.ports,
                         math.nan, Path(path))


# decks with signoff's corner header

def with_header(deck: str, header: Path) -> str:
    """The deck with signoff's header in place of its own model library and temperature.

    The header also sets .param vdd, which the deck sets again to the same value further down.
    """
    lines = deck.splitlines()
    models = [index for index, line in enumerate(lines) if line.lower().startswith(".lib ")]
    temperatures = [index for index, line in enumerate(lines) if line.lower().startswith(".temp ")]
    if len(models) != 1 or len(temperatures) != 1:
        raise CompareError(f"a deck holds {len(models)} .lib and {len(temperatures)} .temp lines, not one of each")
    lines[models[0]] = f".include {header}"
    del lines[temperatures[0]]
    return "\n".join(lines) + "\n"


def point(info: char.CellInfo, corner: char.Corner, load: float, folder: Path, ngspice: str = "ngspice",
          header: Path | None = None) -> char.Point:
    if header is None:
        return char.measure_point(info, corner, load, folder, ngspice)
    deck = with_header(char.row_deck(info, corner, REFERENCE_SLEW, (load,)), header)
    output = run_ngspice(deck, folder, info.netlist, ngspice)
    return char.read_row(output, info, corner, REFERENCE_SLEW, (load,), str(folder))[0]


# a cell beside kit cells at each corner

@dataclass(frozen=True)
class Comparison:
    """One cell at one corner beside its partner, and for a drive between the kit's the lower partner, each
    kit cell driving the cell's own reference load."""

    cell: Figures
    kit: Figures
    lower: Figures | None
    clock: bool

    def rows(self) -> list:
        return rows(self.cell, self.kit, self.clock)

    def lower_rows(self) -> list:
        return rows(self.cell, self.lower, self.clock) if self.lower else []

    @property
    def win(self) -> bool:
        return wins(self.cell, self.kit)


@dataclass(frozen=True)
class Job:
    info: char.CellInfo
    corner: char.Corner
    load: float
    folder: Path
    header: Path | None = None

    @property
    def label(self) -> str:
        return f"{self.corner.name} {self.info.name} at {self.load * 1e3:.1f} fF"

    def run(self, ngspice: str = "ngspice"):
        started = time.monotonic()
        return measure(self.info, self.corner, self.folder, self.load, ngspice, self.header), time.monotonic() - started


def plan(cell: char.CellInfo, kit: char.CellInfo, lower: char.CellInfo | None, corner: char.Corner,
         runs: Path) -> dict:
    """The jobs of one comparison by role, each in a folder named after the netlist and its load."""
    def job(info, load):
        return Job(info, corner, load, Path(runs) / corner.name / cell.name / f"{info.name}_{load * 1e3:.1f}fF")

    own = reference_load(cell.drive)
    found = {"cell": job(cell, own), "kit": job(kit, own)}
    if lower is not None:
        found["lower"] = job(lower, own)
    return found


def run(plans: list, workers: int, ngspice: str = "ngspice", report=None) -> list:
    """Figures by role for each plan. A netlist at one load and corner is simulated once, however many
    plans hold it, and the first failure in plan order is raised."""
    unique = {}
    for found in plans:
        for job in found.values():
            unique.setdefault((job.info.name, job.info.netlist, job.corner.name, job.load), job)
    keys = list(unique)
    results = char.run_jobs([unique[key] for key in keys], workers, ngspice, report or (lambda text: None))
    measured = {key: results[index][0] for index, key in enumerate(keys)}
    return [{role: measured[(job.info.name, job.info.netlist, job.corner.name, job.load)] for role, job in found.items()}
            for found in plans]


def comparison(found: dict, clock: bool) -> Comparison:
    return Comparison(found["cell"], found["kit"], found.get("lower"), clock)


# the cells of one comparison

@dataclass(frozen=True)
class Subjects:
    cell: char.CellInfo
    kit: char.CellInfo
    lower: char.CellInfo | None
    clock: bool


def is_clock(function: str) -> bool:
    return function.startswith("clk")


def subjects(name: str, build: Path, kit: str | None = None, library=netlist.DEFAULT_LIBRARY,
             cell_netlist: Path | None = None, lower: bool = True) -> Subjects:
    """Our cell, and its partner and lower partner from the cell table, or the kit cell given instead."""
    spec = netlist.resolve(name, library)
    if cell_netlist is None:
        extract.require_current(spec.name, build)
    cell = netlist_info(spec.name, cell_netlist or Path(build) / "extracted" / f"{spec.name}.spice", library)
    if kit is not None:
        return Subjects(cell, kit_cell(kit, spec.function, build), None, is_clock(spec.function))
    table = netlist.load_library(library)
    if spec.name not in table:
        raise CompareError(f"{spec.name} is not in the cell table and has no partner; name a kit cell with --kit")
    entry = table[spec.name]
    partner = kit_cell(entry["partner"], spec.function, build)
    second = kit_cell(entry["lower_partner"], spec.function, build) if lower and entry["lower_partner"] else None
    return Subjects(cell, partner, second, is_clock(spec.function))


# plain-text table

ROW_NAMES = {
    "delay": "slower delay",
    "slew": "slower output slew",
    "capacitance": "input capacitance",
    "energy": "energy per transition",
    "clock": "delay spread",
}


def _limit(row: Row) -> str:
    if row.name == "clock":
        return f"<= {row.limit * 100:g} %"
    return f"{'<' if row.strict else '<='} {row.limit:g}"


def _value(row: Row) -> str:
    return f"{row.value * 100:.2f} %" if row.name == "clock" else f"{row.value:.3f}"


def _verdict(row: Row) -> str:
    return f"{_value(row)} {'met' if row.met else 'unmet'}"


def _figure_lines(columns: list) -> list:
    lines = [
        ("load (fF)", lambda found: f"{found.load * 1e3:.1f}"),
        ("energy per transition (fJ)", lambda found: f"{found.energy * 1e3:.2f}"),
        ("leakage (pW)", lambda found: f"{found.leakage:.1f}"),
        ("rising delay (ps)", lambda found: f"{found.delay['rise'] * 1e3:.2f}"),
        ("falling delay (ps)", lambda found: f"{found.delay['fall'] * 1e3:.2f}"),
        ("slower delay (ps)", lambda found: f"{found.worst_delay * 1e3:.2f}"),
        ("slower output slew (ps)", lambda found: f"{found.worst_slew * 1e3:.2f}"),
        ("input capacitance (fF)", lambda found: f"{found.capacitance * 1e3:.3f}"),
        ("delay spread (%)", lambda found: f"{found.spread * 100:.2f}"),
    ]
    table = [["", *(found.name for found in columns)]]
    table += [[label, *(shown(found) for found in columns)] for label, shown in lines]
    return _aligned(table)


def _aligned(table: list) -> list:
    widths = [max(len(row[column]) for row in table) for column in range(len(table[0]))]
    return ["  ".join([row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])]).rstrip()
            for row in table]


def text(comparison: Comparison, kit_label: str) -> str:
    cell, kit = comparison.cell, comparison.kit
    columns = [cell, kit] + ([comparison.lower] if comparison.lower else [])
    lines = [f"{cell.name} at {cell.corner} ({cell.vdd:g} V), input slew {REFERENCE_SLEW * 1e3:g} ps, every cell "
             f"driving {cell.load * 1e3:.1f} fF, the reference load of {cell.name}", ""]
    lines += _figure_lines(columns)

    against = [(f"{kit_label} {kit.name}", comparison.rows())]
    if comparison.lower:
        against.append((f"lower partner {comparison.lower.name}", comparison.lower_rows()))
    table = [["row", "limit", *(label for label, _ in against)]]
    for index, row in enumerate(against[0][1]):
        table.append([ROW_NAMES[row.name], _limit(row), *(_verdict(found[index]) for _, found in against)])
    lines += ["", *_aligned(table)]

    if cell.corner == WIN_CORNER:
        found = {row.name: row for row in comparison.rows()}
        energy, delay = found["energy"], found["delay"]
        verdict = "wins over" if comparison.win else "does not win over"
        lines += ["", f"{cell.name} {verdict} {kit.name} at {cell.corner}: energy {energy.value:.3f} of the kit "
                      f"cell's (must be below 1) and delay {delay.value:.3f} (at most 1)."]
    return "\n".join(lines) + "\n"


# signoff's bench mode

BENCH_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
                   "SIGNOFF_VDD", "SIGNOFF_TEMP")


@dataclass(frozen=True)
class Bench:
    corner: char.Corner
    header: Path
    netlist: Path
    folder: Path


def bench_setting(environment) -> Bench:
    """The corner, header, netlist and run folder that signoff gives a bench command."""
    missing = [name for name in BENCH_VARIABLES if not environment.get(name)]
    if missing:
        raise CompareError(f"bench mode needs {', '.join(missing)} from signoff, and {'it is' if len(missing) == 1 else 'they are'} not set")
    process = environment["SIGNOFF_PROCESS"]
    if process not in char.PROCESSES:
        raise CompareError(f"SIGNOFF_PROCESS {process!r} is none of {', '.join(char.PROCESSES)}")
    try:
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise CompareError(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']!r} and SIGNOFF_TEMP "
                           f"{environment['SIGNOFF_TEMP']!r} must be numbers") from None
    if not (math.isfinite(vdd) and vdd > 0 and math.isfinite(temp)):
        raise CompareError(f"SIGNOFF_VDD {vdd:g} must be above zero and SIGNOFF_TEMP {temp:g} finite")
    setting = Bench(char.Corner(environment["SIGNOFF_CORNER"], process, vdd, temp, ""),
                    Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]),
                    Path(environment["SIGNOFF_DIR"]))
    for name, path in (("SIGNOFF_HEADER", setting.header), ("SIGNOFF_NETLIST", setting.netlist)):
        if not path.is_file():
            raise CompareError(f"{name} names {path}, which is not a file")
    if not setting.folder.is_dir():
        raise CompareError(f"SIGNOFF_DIR names {setting.folder}, which is not a folder")
    return setting


def _number(value: float) -> str:
    return f"{value:.6g}"


def bench_figures(comparison: Comparison) -> list:
    """The figures of the spec rows, then the raw figures of both cells, as (name, value) pairs."""
    found = {row.name: row for row in comparison.rows()}
    pairs = [(f"{name}_ratio", found[name].value) for name in ("delay", "slew", "capacitance", "energy")]
    pairs.append(("energy_lower", 1 if found["energy"].met else 0))
    pairs.append(("win", 1 if comparison.win else 0))
    if comparison.clock:
        pairs.append(("spread_pct", comparison.cell.spread * 100))
    for prefix, figures in (("cell", comparison.cell), ("partner", comparison.kit)):
        pairs += [
            (f"{prefix}_load_fF", figures.load * 1e3),
            (f"{prefix}_delay_rise_ps", figures.delay["rise"] * 1e3),
            (f"{prefix}_delay_fall_ps", figures.delay["fall"] * 1e3),
            (f"{prefix}_delay_ps", figures.worst_delay * 1e3),
            (f"{prefix}_slew_ps", figures.worst_slew * 1e3),
            (f"{prefix}_capacitance_fF", figures.capacitance * 1e3),
            (f"{prefix}_energy_fJ", figures.energy * 1e3),
            (f"{prefix}_leakage_pW", figures.leakage),
        ]
    return pairs


def bench(name: str, build: Path, environment, library=netlist.DEFAULT_LIBRARY, ngspice: str = "ngspice") -> str:
    """Our cell on signoff's netlist and its partner on build/extracted, both under signoff's header and both
    driving the cell's reference load."""
    setting = bench_setting(environment)
    found = subjects(name, build, library=library, cell_netlist=setting.netlist, lower=False)
    own = reference_load(found.cell.drive)
    jobs = {role: Job(info, setting.corner, own, setting.folder / info.name, setting.header)
            for role, info in (("cell", found.cell), ("kit", found.kit))}
    measured = run([jobs], 1, ngspice)[0]
    pairs = bench_figures(comparison(measured, found.clock))
    return "".join(f"{figure} = {_number(value)}\n" for figure, value in pairs)


# the command

def one_line(error: Exception) -> str:
    """The first line of a message; an ngspice failure names its run folder there, where the log is."""
    return str(error).strip().splitlines()[0].rstrip(":")


def add_arguments(parser):
    parser.add_argument("cell", help="a cell such as inv_6 or agstix_inv_6")
    parser.add_argument("--kit", help="a kit cell of the same function, such as sg13g2_inv_4 "
                                      "(default: the partner and lower partner of the cell table)")
    parser.add_argument("--corners", help="corners of signoff/agstix.limits.toml (default: typ,slow)")
    parser.add_argument("--bench", action="store_true",
                        help="signoff's bench mode: corner, header and netlist from the SIGNOFF_ variables, "
                             "figures printed as name = number")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder (default: build)")
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time (default: the cores this process may use)")


def command(args) -> str:
    """The text that `agstix compare` prints."""
    if args.bench:
        if args.kit or args.corners:
            raise CompareError("bench mode compares with the partner at signoff's corner, so it takes neither --kit nor --corners")
        return bench(args.cell, args.build, os.environ, args.library)
    workers = char.available_cores() if args.jobs is None else args.jobs
    if workers < 1:
        raise CompareError(f"--jobs {workers} must be at least 1")
    corners = char.pick_corners(args.corners or "typ,slow", char.load_corners())
    found = subjects(args.cell, args.build, args.kit, args.library)
    plans = [plan(found.cell, found.kit, found.lower, corner, args.build / "compare") for corner in corners]
    label = "kit cell" if args.kit else "partner"
    return "\n".join(text(comparison(measured, found.clock), label) for measured in run(plans, workers))


def main_command(args):
    try:
        output = command(args)
    except AgstixError as error:
        raise CompareError(one_line(error)) from None
    print(output, end="")


# the proof table

def collect(library, build: Path, corners: list, workers: int, report=print) -> list:
    """Every cell of the table beside its partners, as a comparison by corner name for each cell."""
    names = list(netlist.load_library(library))
    found = [subjects(name, build, library=library) for name in names]
    plans = [plan(one.cell, one.kit, one.lower, corner, Path(build) / "compare") for one in found for corner in corners]
    measured = iter(run(plans, workers, report=report))
    return [{corner.name: comparison(next(measured), one.clock) for corner in corners} for one in found]


def _share_words(share: Fraction) -> str:
    return "two thirds" if share == Fraction(2, 3) else f"{float(share):.2f}"


def _ratio(found: list, name: str) -> str:
    return next(f"{row.value:.3f}" for row in found if row.name == name)


def _figures_row(cell: str, figures: Figures) -> str:
    return (f"| {cell} | {figures.name} | {figures.corner} | {figures.load * 1e3:.1f} | {figures.energy * 1e3:.2f} | "
            f"{figures.leakage:.1f} | {figures.delay['rise'] * 1e3:.2f} | {figures.delay['fall'] * 1e3:.2f} | "
            f"{figures.worst_slew * 1e3:.2f} | {figures.capacitance * 1e3:.3f} | {figures.spread * 100:.2f} |")


def render(results: list, run_record: dict) -> str:
    slew = REFERENCE_SLEW * 1e3
    unit = UNIT_LOAD * 1e3
    lines = [
        "# Comparison with the kit",
        "",
        f"Generated by `{run_record['make']}` on {run_record['date']} at commit {run_record['commit']}, which ran "
        f"`{run_record['command']}`. Run it again rather than editing this file.",
        "",
        f"Each cell of the table is simulated beside its kit partner at the reference point, an input slew of {slew:g} ps "
        f"(20 % to 80 %) and a load of N x {unit:g} fF for a cell of drive N, which the kit cell drives as well. Every "
        "netlist is signoff's extraction in `build/extracted/`, the kit cells' as well, and every cell runs in the "
        "characteriser's deck. Delays are taken at 50 % of the supply and slews from 20 % to 80 %, and the slower of "
        "the rising and falling output is compared. The energy per output transition is half of one output cycle, which "
        "is the energy drawn from VDD less leakage plus C_in V^2 for the driver of the input pin.",
        "",
        f"A cell wins where, at {WIN_CORNER}, its energy per output transition is strictly below its partner's and its "
        f"slower delay is no higher. At least {_share_words(WIN_SHARE)} of the cells must win. A cell of a drive "
        "between the kit's also has the next lower kit drive, on the same load, as a second column.",
        "",
        f"## Proof table at {WIN_CORNER}",
        "",
        "The entries are ratios of the cell's figure over the kit cell's.",
        "",
        "| Cell | Partner | Load (fF) | Energy | Delay | Win | Lower partner | Energy against it | Delay against it |",
        "|---|---|---:|---:|---:|---|---|---:|---:|",
    ]
    misses = []
    for result in results:
        found = result.get(WIN_CORNER)
        if found is None:
            raise CompareError(f"the proof table needs the {WIN_CORNER} corner")
        partner = found.rows()
        lower = found.lower_rows()
        if not found.win:
            misses.append(f"- {found.cell.name} does not win over {found.kit.name} on {found.cell.load * 1e3:.1f} fF: "
                          f"energy {_ratio(partner, 'energy')} and delay {_ratio(partner, 'delay')} of the kit cell's.")
        lines.append(
            f"| {found.cell.name} | {found.kit.name} | {found.cell.load * 1e3:.1f} | {_ratio(partner, 'energy')} | "
            f"{_ratio(partner, 'delay')} | {'yes' if found.win else 'no'} | "
            + (f"{found.lower.name} | {_ratio(lower, 'energy')} | {_ratio(lower, 'delay')} |" if lower else "none | | |"))
    winners = len(results) - len(misses)
    share = Fraction(winners, len(results))
    verdict = "meets" if share >= WIN_SHARE else "falls short of"
    lines += ["", f"{winners} of the {len(results)} cells win at {WIN_CORNER}, a share of {float(share):.2f}, which "
                  f"{verdict} the {_share_words(WIN_SHARE)} that the comparison asks for."]
    if misses:
        lines += ["", "Cells that do not win:", "", *misses]

    lines += [
        "",
        "## Rows against the partner",
        "",
        "Each row gives the cell's figure over the partner's on the same load. Delay, slew and input capacitance must "
        f"be at most 1 at both corners, and energy below 1 at {WIN_CORNER}, where the comparison of energy is stated. "
        f"A clock buffer also holds its rising and falling delays within {CLOCK_SPREAD * 100:g} % of the faster one, "
        f"from the same straight {REFERENCE_SLEW * 1e3:g} ps input ramp on both edges. The same rows are signoff's "
        "spec rows.",
        "",
        "| Cell | Partner | Corner | Delay | Slew | Input capacitance | Energy | Delay spread |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        for corner, found in result.items():
            rows_found = {row.name: row for row in found.rows()}
            clock = _verdict(rows_found["clock"]) if "clock" in rows_found else ""
            lines.append(f"| {found.cell.name} | {found.kit.name} | {corner} | "
                         + " | ".join(_verdict(rows_found[name]) for name in ("delay", "slew", "capacitance", "energy"))
                         + f" | {clock} |")

    lines += [
        "",
        "## Figures",
        "",
        "| Cell | Netlist | Corner | Load (fF) | Energy per transition (fJ) | Leakage (pW) | Rising delay (ps) | "
        "Falling delay (ps) | Slower slew (ps) | Input capacitance (fF) | Delay spread (%) |",
        "|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for result in results:
        for found in result.values():
            for figures in (found.cell, found.kit, found.lower):
                if figures is not None:
                    lines.append(_figures_row(found.cell.name, figures))
    return "\n".join(lines) + "\n"


def tree(found: str) -> str:
    """The commit as budget.commit gives it, saying whether the tree was clean."""
    head, _, dirty = found.partition(" with ")
    return f"{head}, with {dirty}" if dirty else f"{head}, with no uncommitted changes"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m agstix.compare")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--library", type=Path, default=netlist.DEFAULT_LIBRARY)
    parser.add_argument("--corners", default="typ,slow", help="corners of the rows (default: typ,slow)")
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time (default: the cores this process may use)")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        workers = char.available_cores() if args.jobs is None else args.jobs
        if workers < 1:
            raise CompareError(f"--jobs {workers} must be at least 1")
        corners = char.pick_corners(args.corners, char.load_corners())
        if WIN_CORNER not in [corner.name for corner in corners]:
            raise CompareError(f"the proof table needs the {WIN_CORNER} corner")
        results = collect(args.library, args.build, corners, workers)
        record = {
            "make": "make compare",
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "commit": tree(commit()),
            "command": " ".join(["python -m agstix.compare", *(argv if argv is not None else sys.argv[1:])]),
        }
        write_text(args.output, render(results, record))
    except AgstixError as error:
        print(f"compare: {one_line(error)}", file=sys.stderr)
        return 2
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
