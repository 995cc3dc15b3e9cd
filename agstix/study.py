"""The sizing study: the P/N ratio and, for buffers, the taper that give the least energy per transition.

For every ratio (and taper) the sweep finds the smallest size that meets the drive and slew rows at
typ and slow on the study's estimated netlist, with the partner driving the cell's own reference load,
then keeps the point of least energy at typ that also meets the capacitance and clock rows. The chosen
point is drawn, extracted by signoff and simulated again, and its size is stepped up until its rows
hold on the extracted netlist.
"""

import argparse
import dataclasses
import datetime
import math
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from . import build, char, compare, estimate, netlist, resistance
from .budget import commit
from .errors import AgstixError
from .files import write_text, write_together

CONFIGURATION = "signoff/study.toml"
RUNS = Path("build/study")
REPORTS = Path("reports/sizing")

# sweep axes: P/N ratio of every stage, output over first stage, and output NMOS width per unit of drive in nm
RATIOS = {"inv": tuple(round(1.0 + 0.1 * step, 2) for step in range(21)),
          "buf": tuple(round(1.2 + 0.2 * step, 2) for step in range(8))}
TAPERS = (2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0)
UNITS = tuple(range(500, 1141, 40))
BISECTIONS = 2
GRID = 10

# the chosen point grows by one step of the output NMOS per unit of drive until its rows hold when extracted
STEP_UP = 10
STEP_LIMIT = 12

# the Virginia Tech guideline's Wp/Wn for primitive gates, at the kit's NMOS width per unit of drive
BASELINE_RATIO = 2.0
BASELINE_UNIT = 740


class StudyError(AgstixError):
    pass


class Undrawable(StudyError):
    pass


# points

@dataclass(frozen=True)
class Point:
    ratio: float
    taper: float | None
    unit: int

    def stages(self, drive: int) -> tuple:
        wn = _grid(self.unit * drive)
        output = {"wp": _grid(self.ratio * wn), "wn": wn}
        if self.taper is None:
            return (output,)
        first_wn = _grid(wn / self.taper)
        return ({"wp": _grid(self.ratio * first_wn), "wn": first_wn}, output)

    @property
    def label(self) -> str:
        taper = "" if self.taper is None else f"_t{self.taper:g}"
        return f"r{self.ratio:g}{taper}_u{self.unit}"


def _grid(value: float) -> int:
    return max(GRID, int(round(value / GRID)) * GRID)


@dataclass(frozen=True)
class Target:
    """The cell under study and what it is held to."""

    name: str
    function: str
    drive: int
    length: int
    partner: str
    clock: bool
    partner_figures: dict


def spec(target: Target, stages: tuple, source: str = "the sizing study") -> netlist.Spec:
    return netlist.Spec(target.name, target.function, target.drive, target.length, tuple(stages), Fraction(1), source, target.name)


def drawn_stages(cell) -> tuple:
    """Total widths per stage as drawn, first stage first, which is what the cell table must hold."""
    found = []
    for stage in cell.placement.stages:
        widths = {}
        for device in cell.circuit.devices:
            if device.gate == stage.input:
                widths["w" + device.row] = device.w
        found.append(widths)
    return tuple(found)


# one evaluation

@dataclass(frozen=True)
class Result:
    point: Point
    stages: tuple
    figures: dict

    def rows(self, target: Target) -> dict:
        """Rows by corner, the energy row at typ only, because the comparison is stated at typ."""
        found = {}
        for corner, figures in self.figures.items():
            rows = compare.rows(figures, target.partner_figures[corner], target.clock)
            found[corner] = [row for row in rows if row.name != "energy" or corner == "typ"]
        return found

    def met(self, target: Target, names: tuple) -> bool:
        return all(row.met for rows in self.rows(target).values() for row in rows if row.name in names)

    @property
    def energy(self) -> float:
        return self.figures["typ"].energy


def evaluate(target: Target, point: Point, corners: list, wiring, folder: Path, cache: dict) -> Result:
    """Figures of the point on the estimated netlist, at each corner not yet in the cache."""
    key = point.label
    found = cache.setdefault(key, {"figures": {}})
    if "cell" not in found:
        try:
            cell = build.make(spec(target, point.stages(target.drive)))
        except AgstixError as error:
            raise Undrawable(f"{point.label}: {error}") from None
        path = folder / key / f"{target.name}.spice"
        write_text(path, estimate.spice_text(cell, target.function, wiring))
        found["cell"], found["path"] = cell, path
    cell, path = found["cell"], found["path"]
    for corner in corners:
        if corner.name not in found["figures"]:
            point_figures = char.measure_point(compare.netlist_info(target.name, path), corner,
                                               compare.reference_load(target.drive),
                                               folder / key / corner.name)
            found["figures"][corner.name] = compare.Figures(
                target.name, target.drive, corner.name, corner.vdd, point_figures.load, dict(point_figures.delay),
                dict(point_figures.slew), point_figures.capacitance["rise"],
                compare.transition_energy(point_figures, corner.vdd), math.nan)
    return Result(point, drawn_stages(cell), dict(found["figures"]))


# the sweep of one line: a ratio, and for buffers a taper

SPEED = ("delay", "slew")


@dataclass
class Line:
    ratio: float
    taper: float | None
    curve: list
    chosen: Result | None
    reason: str


def sweep_line(target: Target, ratio: float, taper: float | None, corners: dict, wiring, folder: Path) -> Line:
    typ, slow = corners["typ"], corners["slow"]
    cache = {}
    curve = []
    for unit in UNITS:
        try:
            curve.append(evaluate(target, Point(ratio, taper, unit), [typ], wiring, folder, cache))
        except Undrawable:
            continue

    # a point that the stick step cannot fold counts as too slow, which only happens at the small end
    def fast_enough(unit: int) -> bool:
        try:
            result = evaluate(target, Point(ratio, taper, unit), [typ], wiring, folder, cache)
        except Undrawable:
            return False
        if not result.met(target, SPEED):
            return False
        return evaluate(target, Point(ratio, taper, unit), [typ, slow], wiring, folder, cache).met(target, SPEED)

    first = next((index for index, unit in enumerate(UNITS) if fast_enough(unit)), None)
    if first is None:
        return Line(ratio, taper, curve, None, f"too slow up to {UNITS[-1]} nm of NMOS per unit of drive")
    low, high = (UNITS[first - 1] if first else None), UNITS[first]
    if low is not None:
        for _ in range(BISECTIONS):
            middle = _grid((low + high) / 2)
            if middle in (low, high):
                break
            if fast_enough(middle):
                high = middle
            else:
                low = middle
    chosen = evaluate(target, Point(ratio, taper, high), [typ, slow], wiring, folder, cache)
    unmet = sorted({row.name for rows in chosen.rows(target).values() for row in rows
                    if not row.met and row.name not in ("energy",)})
    if unmet:
        return Line(ratio, taper, curve, chosen, f"{' and '.join(unmet)} unmet at the least size that is fast enough")
    return Line(ratio, taper, curve, chosen, "")


def _sweep_line_job(arguments):
    return sweep_line(*arguments)


# partners and targets

def target(name: str, library: dict, corners: dict, folder: Path, extracted: Path = Path("build/extracted")) -> Target:
    if name not in library:
        raise StudyError(f"unknown cell {name}; the table has {', '.join(library)}")
    entry = library[name]
    partner = entry["partner"]
    kit = resistance.kit_info(partner, entry["function"], extracted / f"{partner}.spice")
    load = compare.reference_load(entry["drive"])
    figures = {corner.name: compare.measure(kit, corner, folder / "partner" / partner / corner.name, load)
               for corner in corners.values()}
    return Target(name, entry["function"], entry["drive"], entry["l"], partner, compare.is_clock(entry["function"]), figures)


def lines_for(function: str) -> list:
    if estimate.family(function) == "inv":
        return [(ratio, None) for ratio in RATIOS["inv"]]
    return [(ratio, taper) for ratio in RATIOS["buf"] for taper in TAPERS]


def sweep(target: Target, corners: dict, wiring, folder: Path, workers: int) -> list:
    jobs = [(target, ratio, taper, corners, wiring, folder / "sweep") for ratio, taper in lines_for(target.function)]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_sweep_line_job, jobs))


def best(lines: list) -> Line:
    """The line whose chosen point meets every row but energy with the least energy at typ."""
    feasible = [line for line in lines if line.chosen is not None and not line.reason]
    if not feasible:
        raise StudyError("no ratio of the sweep meets the drive, slew, capacitance and clock rows")
    return min(feasible, key=lambda line: line.chosen.energy)


# drawn and extracted

def extract(target: Target, stages: tuple, folder: Path) -> tuple:
    """Draw the sizes, extract them with signoff and return the cell and its extracted netlist."""
    cell = build.make(spec(target, stages))
    build.write(cell, folder)
    command = ["signoff", "extract", CONFIGURATION, "-D", f"run={folder}", "--to", str(folder / "extracted"),
               "--out", str(folder / "signoff"), target.name]
    done = subprocess.run(command, capture_output=True, text=True)
    path = folder / "extracted" / f"{target.name}.spice"
    if done.returncode or not path.is_file():
        raise StudyError(f"`{' '.join(command)}` failed:\n{(done.stdout + done.stderr)[-2000:]}")
    return cell, path


def measure_extracted(target: Target, point: Point, stages: tuple, corners: dict, folder: Path) -> Result:
    cell, path = extract(target, stages, folder)
    figures = {corner.name: compare.measure(compare.netlist_info(target.name, path), corner, folder / "runs" / corner.name)
               for corner in corners.values()}
    return Result(point, drawn_stages(cell), figures)


def step_up(target: Target, point: Point, corners: dict, folder: Path) -> tuple:
    """The chosen point, drawn and extracted, grown until every row but energy holds; with each attempt."""
    attempts = []
    for step in range(STEP_LIMIT + 1):
        grown = dataclasses.replace(point, unit=point.unit + step * STEP_UP)
        result = measure_extracted(target, grown, grown.stages(target.drive), corners, folder / f"step_{step}")
        attempts.append(result)
        if all(row.met for rows in result.rows(target).values() for row in rows if row.name != "energy"):
            return result, attempts
    raise StudyError(f"{target.name}: {STEP_LIMIT} steps of {STEP_UP} nm per unit of drive above {point.label} "
                     "still leave a row unmet on the extracted netlist")


def baseline(target: Target, starting: tuple) -> Point:
    """Wp/Wn = 2 at the kit's NMOS width per unit of drive; a buffer keeps its starting taper."""
    taper = None
    if len(starting) == 2:
        taper = round(starting[1]["wn"] / starting[0]["wn"], 2)
    return Point(BASELINE_RATIO, taper, BASELINE_UNIT)


def starting_point(target: Target, starting: tuple) -> Point:
    output = starting[-1]
    taper = round(output["wn"] / starting[0]["wn"], 2) if len(starting) == 2 else None
    return Point(round(output["wp"] / output["wn"], 3), taper, round(output["wn"] / target.drive))


# the table

def _micrometres(nm: int) -> str:
    """Two decimals, or three where the 5 nm grid needs them, as the kit writes widths."""
    text = f"{nm / 1000:.3f}"
    return text[:-1] if text.endswith("0") else text


def table_text(text: str, name: str, stages: tuple) -> str:
    """The cell table with one cell's stages replaced and its sizing marked as the study's."""
    block = re.search(rf"^  {re.escape(name)}:\n(?:(?:    .*|\s*)\n)*", text, re.M)
    if not block:
        raise StudyError(f"the cell table has no block for {name}")
    lines = block[0].splitlines(keepends=True)
    start = next((index for index, line in enumerate(lines) if line.strip() == "stages:"), None)
    if start is None:
        raise StudyError(f"the cell table's block for {name} has no stages")
    end = start + 1
    while end < len(lines) and lines[end].startswith("      - "):
        end += 1
    if end - start - 1 != len(stages):
        raise StudyError(f"the cell table lists {end - start - 1} stages for {name}, the study {len(stages)}")
    written = [f"      - {{wp: {_micrometres(stage['wp'])}, wn: {_micrometres(stage['wn'])}}}\n" for stage in stages]
    lines[start + 1:end] = written
    replaced = "".join(lines)
    replaced, count = re.subn(r"^    sizing: \w+$", "    sizing: studied", replaced, flags=re.M)
    if count != 1:
        raise StudyError(f"the cell table's block for {name} has {count} sizing lines, not one")
    return text[:block.start()] + replaced + text[block.end():]


# report

@dataclass
class Study:
    target: Target
    lines: list
    line: Line
    estimate: Result
    extracted: Result
    attempts: list
    baseline: Result
    baseline_extracted: Result
    starting: Result
    wiring_source: str


def _ps(value: float) -> str:
    return f"{value * 1e3:.1f}"


def _fF(value: float) -> str:
    return f"{value * 1e3:.2f}"


def _stages_text(stages: tuple) -> str:
    return ", then ".join(f"{_micrometres(stage['wp'])}/{_micrometres(stage['wn'])}" for stage in stages)


def _ratio_text(point: Point) -> tuple:
    return f"{point.ratio:.2f}", "" if point.taper is None else f"{point.taper:g}"


def _result_row(label: str, netlist_kind: str, result: Result, target: Target) -> str:
    typ, slow = result.figures["typ"], result.figures["slow"]
    partner = target.partner_figures["typ"]
    saved = 1 - typ.energy / partner.energy
    ratio, taper = _ratio_text(result.point)
    return (f"| {label} | {netlist_kind} | {ratio} | {taper} | {_stages_text(result.stages)} | "
            f"{_ps(typ.delay['rise'])} / {_ps(typ.delay['fall'])} | {_ps(slow.worst_delay)} | {_ps(typ.worst_slew)} | "
            f"{_fF(typ.capacitance)} | {_fF(typ.energy)} | {saved:+.2%} |")


def _partner_row(target: Target) -> str:
    typ, slow = target.partner_figures["typ"], target.partner_figures["slow"]
    return (f"| {target.partner} | extracted | | | | {_ps(typ.delay['rise'])} / {_ps(typ.delay['fall'])} | "
            f"{_ps(slow.worst_delay)} | {_ps(typ.worst_slew)} | {_fF(typ.capacitance)} | {_fF(typ.energy)} | |")


def render(study: Study, run: dict, plot: str) -> str:
    target = study.target
    chosen = study.extracted
    typ = chosen.figures["typ"]
    partner = target.partner_figures["typ"]
    saved = 1 - typ.energy / partner.energy
    ratio, taper = _ratio_text(chosen.point)
    load = compare.reference_load(target.drive)
    steps = len(study.attempts) - 1
    out = [f"# Sizing of {target.name}", "",
           f"Written by `{run['command']}` at commit {run['commit']} on {run['date']}. "
           f"It is the run that every figure here comes from.", ""]
    choice = f"a P/N ratio of {ratio}" + (f" and a taper of {taper}" if taper else "")
    verdict = f"uses {abs(saved):.2%} {'less' if saved > 0 else 'more'}"
    out += ["## Result", "",
            f"The study chose {choice}, which gives stages of {_stages_text(chosen.stages)} um (Wp/Wn) and goes "
            f"into `cells/library.yaml`. On signoff's extraction at typ, {target.name} takes {_fF(typ.energy)} fJ "
            f"per output transition at {load * 1e3:.1f} fF, and {verdict} energy than {target.partner} on the same "
            "load. "
            + ("The extracted cell met its rows at the point that the estimate chose." if not steps else
               f"The extracted cell needed {steps} step{'s' if steps != 1 else ''} of {STEP_UP} nm of NMOS per unit "
               "of drive above the point that the estimate chose to meet its rows."), ""]
    out += ["| Row | Netlist | Wp/Wn | Taper | Stages Wp/Wn (um) | Delay typ rise / fall (ps) | Delay slow (ps) | "
            "Slew typ (ps) | C_in typ (fF) | Energy typ (fJ) | Energy saved |",
            "|---|---|---|---|---|---|---|---|---|---|---|",
            _partner_row(target),
            _result_row("Baseline, Wp/Wn = 2", "estimate", study.baseline, target),
            _result_row("Baseline, Wp/Wn = 2", "extracted", study.baseline_extracted, target),
            _result_row("Starting sizes", "extracted", study.starting, target),
            _result_row("Chosen", "estimate", study.estimate, target),
            _result_row("Chosen", "extracted", study.extracted, target), ""]
    out += ["Delays are the slower of rise and fall where one figure is given. Every row drives "
            f"{load * 1e3:.1f} fF, {target.partner} as well, and energy saved compares the energy per output "
            f"transition with {target.partner}'s at typ. "
            "The baseline is the Wp/Wn = 2 for primitive gates of the Virginia Tech VLSI for Telecommunication "
            "Laboratory's standard cell guideline (Section II, Recommended Settings and Sizes for Standard Cell "
            "Layouts) at the kit's 0.74 um of NMOS per unit of "
            "drive, where a buffer keeps its starting taper.", ""]
    out += ["## Rows of the chosen point", "", "| Corner | Row | Value | Limit | Met |", "|---|---|---|---|---|"]
    for corner, rows in chosen.rows(target).items():
        for row in rows:
            limit = f"below {row.limit:g}" if row.strict else f"at most {row.limit:g}"
            out.append(f"| {corner} | {row.name} | {row.value:.4f} | {limit} | {'yes' if row.met else 'no'} |")
    out += ["", f"Both cells drive {load * 1e3:.1f} fF, and every figure is compared as it is. The energy row is "
            "stated at typ only.", ""]
    out += ["## Sweep", "", f"![Energy per transition against delay at typ]({plot})", "",
            "Each line of the sweep holds one ratio (and taper), and its point is the least output NMOS width per "
            "unit of drive that meets the drive and slew rows at typ and slow, on the estimated netlist.", "",
            "| Wp/Wn | Taper | NMOS per drive (nm) | Delay typ (ps) | Energy typ (fJ) | Energy saved | Note |",
            "|---|---|---|---|---|---|---|"]
    for line in sorted(study.lines, key=lambda line: (line.ratio, line.taper or 0)):
        taper = "" if line.taper is None else f"{line.taper:g}"
        if line.chosen is None:
            out.append(f"| {line.ratio:.2f} | {taper} | | | | | {line.reason} |")
            continue
        figures = line.chosen.figures["typ"]
        line_saved = 1 - figures.energy / partner.energy
        note = line.reason or ("chosen" if line is study.line else "")
        out.append(f"| {line.ratio:.2f} | {taper} | {line.chosen.point.unit} | {_ps(figures.worst_delay)} | "
                   f"{_fF(figures.energy)} | {line_saved:+.2%} | {note} |")
    estimate_typ = study.estimate.figures["typ"]
    out += ["", "## Estimate and extraction", "",
            "The sweep's netlist holds each drawn finger as an `ng=1` device with `pre_layout=0`, its drain and "
            "source diffusion as the compactor places it, and wiring capacitance fitted per stage column to signoff's "
            f"extraction of the inverters and buffers at starting sizes ({study.wiring_source}). At the chosen "
            "point before any step up, estimate and extraction compare as follows at typ.", "",
            "| Figure | Estimate | Extracted |", "|---|---|---|"]
    first = study.attempts[0].figures["typ"]
    out += [f"| Delay rise / fall (ps) | {_ps(estimate_typ.delay['rise'])} / {_ps(estimate_typ.delay['fall'])} | "
            f"{_ps(first.delay['rise'])} / {_ps(first.delay['fall'])} |",
            f"| Input capacitance (fF) | {_fF(estimate_typ.capacitance)} | {_fF(first.capacitance)} |",
            f"| Energy per transition (fJ) | {_fF(estimate_typ.energy)} | {_fF(first.energy)} |", ""]
    return "\n".join(out)


# plot

def plot(study: Study, path: Path):
    """Energy per transition against the slower delay at typ, one curve for each line of the sweep."""
    import matplotlib
    matplotlib.use("Agg")
    matplotlib.rcParams["svg.hashsalt"] = "agstix"
    matplotlib.rcParams["svg.fonttype"] = "none"
    from matplotlib import pyplot

    target = study.target
    chosen = study.line
    panels = [("Each P/N ratio", [line for line in study.lines if line.taper == chosen.taper])]
    if chosen.taper is not None:
        panels.append((f"Each taper at Wp/Wn = {chosen.ratio:.2f}", [line for line in study.lines if line.ratio == chosen.ratio]))
    figure, axes = pyplot.subplots(1, len(panels), figsize=(6.5 * len(panels), 4.6), squeeze=False)
    partner = target.partner_figures["typ"]
    for axis, (title, lines) in zip(axes[0], panels):
        for line in lines:
            delays = [result.figures["typ"].worst_delay * 1e3 for result in line.curve]
            energies = [result.figures["typ"].energy * 1e3 for result in line.curve]
            label = f"Wp/Wn {line.ratio:.2f}" if title.startswith("Each P/N") else f"taper {line.taper:g}"
            axis.plot(delays, energies, linewidth=0.8, marker=".", markersize=3, label=label)
        axis.plot([partner.worst_delay * 1e3], [partner.energy * 1e3], "k*", markersize=11,
                  label=f"{target.partner}")
        for result, style, label in ((study.estimate, "rs", "chosen, estimate"), (study.extracted, "rD", "chosen, extracted"),
                                     (study.baseline, "b^", "baseline, estimate")):
            figures = result.figures["typ"]
            axis.plot([figures.worst_delay * 1e3], [figures.energy * 1e3], style, markersize=7,
                      fillstyle="none", label=label)
        axis.axvline(partner.worst_delay * 1e3, color="grey", linewidth=0.6, linestyle="--")
        axis.set_xlabel("Slower delay at typ (ps)")
        axis.set_ylabel("Energy per transition (fJ)")
        axis.set_title(f"{target.name}: {title}", fontsize=10)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path, format="svg", metadata={"Date": None})
    pyplot.close(figure)


# the study of one cell

def study_cell(name: str, library: dict, corners: dict, wiring, workers: int, folder: Path) -> Study:
    cell_folder = folder / name
    found = target(name, library, corners, cell_folder)
    lines = sweep(found, corners, wiring, cell_folder, workers)
    line = best(lines)
    cache = {}
    both = [corners["typ"], corners["slow"]]
    chosen_estimate = evaluate(found, line.chosen.point, both, wiring, cell_folder / "chosen", cache)
    extracted, attempts = step_up(found, line.chosen.point, corners, cell_folder / "drawn")
    # the starting sizes are rebuilt rather than read from the table, which holds the study's own choice once it has run
    starting = estimate.starting_spec(found.function, found.drive).stages
    base = baseline(found, starting)
    base_estimate = evaluate(found, base, both, wiring, cell_folder / "baseline", cache)
    base_extracted = measure_extracted(found, base, base.stages(found.drive), corners, cell_folder / "baseline_drawn")
    start = measure_extracted(found, starting_point(found, starting), tuple(starting), corners,
                              cell_folder / "starting_drawn")
    return Study(found, lines, line, chosen_estimate, extracted, attempts, base_estimate, base_extracted, start,
                 wiring.source)


# calibration

def calibration(folder: Path, run: str):
    drawn = folder / "calibration"
    specs = estimate.calibration_specs()
    for found in specs:
        build.write(build.make(found), drawn)
    command = ["signoff", "extract", CONFIGURATION, "-D", f"run={drawn}", "--to", str(drawn / "extracted"),
               "--out", str(drawn / "signoff"), *[found.name for found in specs]]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise StudyError(f"`{' '.join(command)}` failed:\n{(done.stdout + done.stderr)[-2000:]}")
    wiring = estimate.calibrate(drawn, drawn / "extracted",
                                f"{len(specs)} cells drawn and extracted by `make study` at commit {run}")
    estimate.save(wiring, folder / "wiring.json")
    return wiring


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m agstix.study")
    parser.add_argument("cells", nargs="*", help="cells of the table (default: all)")
    parser.add_argument("--library", type=Path, default=netlist.DEFAULT_LIBRARY)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--reports", type=Path, default=REPORTS)
    parser.add_argument("--jobs", type=int, default=max(1, char.available_cores() // 2))
    parser.add_argument("--keep-table", action="store_true", help="write the reports but leave the cell table as it is")
    args = parser.parse_args(argv)
    try:
        library = netlist.load_library(args.library)
        names = args.cells or list(library)
        unknown = [name for name in names if name not in library]
        if unknown:
            raise StudyError(f"unknown cells {', '.join(unknown)}; the table has {', '.join(library)}")
        corners = char.load_corners()
        if not {"typ", "slow"} <= set(corners):
            raise StudyError(f"the study needs corners typ and slow, and the limits give {', '.join(corners)}")
        run = {"commit": commit(),
               "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
               "command": " ".join(["python -m agstix.study", *(argv if argv is not None else sys.argv[1:])])}
        wiring = calibration(args.runs, run["commit"])
        studies = []
        for name in names:
            print(f"study: {name}", flush=True)
            studies.append(study_cell(name, library, corners, wiring, args.jobs, args.runs))

        writers = {}
        for study in studies:
            name = study.target.name
            writers[args.reports / f"{name}.md"] = (
                lambda temporary, study=study: temporary.write_text(render(study, run, f"{study.target.name}.svg")))
            writers[args.reports / f"{name}.svg"] = lambda temporary, study=study: plot(study, temporary)
        if not args.keep_table:
            text = args.library.read_text()
            for study in studies:
                text = table_text(text, study.target.name, study.extracted.stages)
            writers[args.library] = lambda temporary: temporary.write_text(text)
        write_together(writers)
    except AgstixError as error:
        print(f"study: {error}", file=sys.stderr)
        return 2
    for study in studies:
        print(f"study: {study.target.name} chose {study.extracted.point.label}, stages {_stages_text(study.extracted.stages)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
