"""Data sheets after the C-MOS Bulk Metal Design Handbook, NASA TM-78126, Section IV.B.

A page gives one cell's function, size, devices, pin capacitance and stage sizes, and its delay, output
slew and energy per output transition at every load of the Liberty's index, at the reference slew and
at typ and slow. Figures are read from the views as they stand, never interpolated, and every one names
the file and the run that made it.
"""

import math
import re
import subprocess
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from . import budget, char, compare, liberty, netlist, rules
from .errors import AgstixError
from .files import write_together
from .template import Template

ROOT = Path(__file__).resolve().parent.parent
LIB_DIR = Path("lib")
VIEWS = Path("views")
OUT = Path("doc") / "datasheets"
CORNERS = "typ,slow"
OUTSIDE = "in a folder outside any git checkout"

SLEW = "input_net_transition"
POWER_SLEW = "input_transition_time"
LOAD = "total_output_net_capacitance"
EDGES = ("rise", "fall")
EDGE_WORDS = {"rise": "rising", "fall": "falling"}
TITLES = {"inv": "Inverter", "buf": "Buffer", "clkbuf": "Clock buffer"}
DIRECTIONS = {"I": "input", "O": "output", "B": "supply"}

REFERENCE_SLEW = char.SLEWS[char.REFERENCE[0]]
UNIT_LOAD = char.UNIT_LOADS[char.REFERENCE[1] - 1]

# plot
COLOURS = {"typ": "tab:blue", "slow": "tab:red"}
STYLES = {"rise": "-", "fall": "--"}
SVG_SETTINGS = {"svg.hashsalt": "agstix datasheet", "svg.fonttype": "none"}


class DatasheetError(AgstixError):
    pass


@dataclass(frozen=True)
class Source:
    view: str
    path: Path
    made_by: str
    commit: str
    state: str


@dataclass(frozen=True)
class Corner:
    """One corner's figures at the reference slew, in fF, ps and fJ, one entry per load of the index."""

    name: str
    process: str
    vdd: float
    temperature: float
    source: Source
    capacitance: dict
    loads: tuple
    delay: dict
    slew: dict
    energy: tuple


@dataclass(frozen=True)
class Stage:
    gate: str
    wp: int
    wn: int

    @property
    def ratio(self) -> float:
        return self.wp / self.wn

    @property
    def width(self) -> int:
        return self.wp + self.wn


@dataclass(frozen=True)
class Sheet:
    cell: str
    function: str
    drive: int
    output: str
    inputs: tuple
    equation: str
    truth: tuple
    width: float
    height: float
    sites: int
    site: float
    ports: tuple
    directions: dict
    devices: tuple
    stages: tuple
    sizing: str
    table: Path
    corners: tuple
    sources: tuple
    command: str

    @property
    def fingers(self) -> int:
        return sum(device.fingers for device in self.devices)

    @property
    def taper(self) -> float | None:
        if len(self.stages) < 2:
            return None
        return self.stages[-1].width / self.stages[0].width

    @property
    def commits(self) -> tuple:
        return tuple(dict.fromkeys(source.commit for source in self.sources))

    @property
    def reference_load(self) -> float:
        return compare.reference_load(self.drive) * 1e3


# where each figure comes from

def _git(folder: Path, *arguments) -> subprocess.CompletedProcess:
    return subprocess.run(["git", *arguments], cwd=folder, capture_output=True, text=True)


def commit(folder: Path) -> str:
    """The checkout's HEAD and whether its tracked files differ from it, as a run is named elsewhere."""
    try:
        return f"at commit {budget.commit(folder)}"
    except AgstixError:
        return OUTSIDE


def state(path: Path) -> str:
    """Whether one file read is the committed one."""
    if _git(path.parent, "rev-parse", "HEAD").returncode:
        return "outside any git checkout"
    found = _git(path.parent, "status", "--porcelain", "--ignored=matching", "--untracked-files=all", "--", path.name)
    if found.returncode:
        raise DatasheetError(f"cannot ask git about {path}: {found.stderr.strip()}")
    code = found.stdout[:2]
    if not code:
        return "as committed"
    if code in ("??", "!!"):
        return "not committed"
    return "changed since the commit"


def shown(path: Path) -> str:
    """A path as the page gives it, from the repository's top where it lies inside."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def source(view: str, path: Path, made_by: str) -> Source:
    return Source(view, path, made_by, commit(path.parent), state(path))


def _header(text: str) -> str:
    """The first comment line of a LEF or CDL, without its comment mark."""
    first = text.lstrip().splitlines()[0] if text.strip() else ""
    if not first.startswith(("#", "*")):
        return ""
    return first.lstrip("#* ").strip()


def _made_by(header: str) -> str:
    match = re.search(r"(?:generated|written) by (.+?)\.?$", header, re.I)
    return match.group(1) if match else "not given in its header"


def liberty_command(path: Path, text: str) -> str:
    """The command that wrote a Liberty, from the header comment that `agstix char` puts first."""
    comment = re.match(r"\s*/\*(.*?)\*/", text, re.S)
    found = re.search(r"generated by `([^`]+)`", comment.group(1)) if comment else None
    if not found:
        raise DatasheetError(f"{path}: its header does not say which command generated it, as `agstix char` writes")
    return found.group(1)


# views

def _text(path: Path, what: str) -> str:
    if not path.is_file():
        raise DatasheetError(f"{what} {path} is missing")
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read it ({getattr(error, 'strerror', None) or error})") from None


def read_lef(path: Path, cell: str) -> tuple:
    """Width and height in um, and the LEF's own header line."""
    text = _text(path, "LEF")
    if not re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$", text, re.M):
        raise DatasheetError(f"{path}: no MACRO {cell}")
    width, height = char.lef_size(path)
    return width, height, _header(text)


def read_cdl(path: Path, cell: str, template: Template) -> tuple:
    text = _text(path, "CDL")
    return netlist.read_cdl(path, cell, template), _header(text)


def table_stages(entry: dict, circuit, path: Path) -> tuple:
    """The cell table's stages, each of which the CDL must hold at the same total widths."""
    stages = []
    for gate, sized in zip(netlist.FUNCTIONS[entry["function"]], entry["stages"]):
        stage = Stage(gate, sized["wp"], sized["wn"])
        for row, wanted in (("p", stage.wp), ("n", stage.wn)):
            drawn = sum(device.w for device in circuit.devices if device.gate == gate and device.row == row)
            if drawn != wanted:
                raise DatasheetError(f"{path}: the {row.upper()} devices on {gate} are {drawn / 1000:g} um wide in all, "
                                     f"but the cell table gives {wanted / 1000:g} um")
        stages.append(stage)
    return tuple(stages)


# Liberty

def _unique(found: tuple, where: str, what: str):
    if len(found) != 1:
        raise DatasheetError(f"{where}: {len(found)} {what}, where a data sheet reads one")
    return found[0]


def _row(table: liberty.Table, slew_variable: str, slew: float, loads: tuple) -> tuple:
    """The table's values at the reference slew and each load of its own index; nothing in between is read."""
    if table.variables != (slew_variable, LOAD):
        raise DatasheetError(f"{table.where}: indexed by {', '.join(table.variables)}, not by {slew_variable} and {LOAD}")
    if len(table.indices[1]) != len(loads) or not all(
            math.isclose(entry, load, rel_tol=liberty.MATCH) for entry, load in zip(table.indices[1], loads)):
        raise DatasheetError(f"{table.where}: its load index differs from that of cell_rise")
    return tuple(table.value(**{slew_variable: slew, LOAD: load}) for load in loads)


def read_corner(path: Path, corner: char.Corner, cell: str) -> tuple:
    """One corner's figures of the cell, and the cell's pins and output function as the Liberty gives them."""
    text = _text(path, "Liberty")
    library = liberty.load(path)
    found = library.cell(cell)
    command = liberty_command(path, text)
    vdd = liberty.attributes(path, ("nom_voltage",))["nom_voltage"]
    if not isinstance(vdd, (int, float)) or not math.isclose(vdd, corner.vdd):
        raise DatasheetError(f"{path}: nom_voltage is {vdd!r}, not corner {corner.name}'s {corner.vdd:g} V")

    output = _unique(found.outputs, found.where, "output pins")
    arc = _unique(found.arcs_to(output.name), found.where, f"timing arcs to {output.name}")
    power = found.power(output.name, arc.related)
    if output.function is None:
        raise DatasheetError(f"{found.where}: output {output.name} has no function")

    # tables in the Liberty's units, at the reference slew
    slew = REFERENCE_SLEW * 1e-9 / library.time_unit
    rise = arc.table("cell_rise")
    if rise.variables != (SLEW, LOAD):
        raise DatasheetError(f"{rise.where}: indexed by {', '.join(rise.variables) or 'nothing'}, not by {SLEW} and {LOAD}")
    loads = rise.indices[1]
    rows = {name: _row(arc.table(name), SLEW, slew, loads)
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    rows.update({name: _row(power.table(name), POWER_SLEW, slew, loads) for name in ("rise_power", "fall_power")})

    capacitance = {}
    for pin in found.inputs:
        missing = [key for key in ("capacitance", "rise_capacitance", "fall_capacitance") if key not in pin.capacitance]
        if missing:
            raise DatasheetError(f"{found.where}: pin {pin.name} has no {', '.join(missing)}")
        capacitance[pin.name] = {edge: pin.capacitance[key] * library.capacitance_unit * 1e15
                                 for edge, key in (("rise", "rise_capacitance"), ("fall", "fall_capacitance"),
                                                   ("mean", "capacitance"))}
    if arc.related not in capacitance:
        raise DatasheetError(f"{found.where}: the arc's input {arc.related} is not an input pin")

    # energy per output transition, as agstix.compare defines it, from the values in pF and pJ
    picofarads = library.capacitance_unit / 1e-12
    energy = []
    for index, load in enumerate(loads):
        point = char.Point(load * picofarads, {}, {}, {"rise": rows["rise_power"][index] * picofarads,
                                                      "fall": rows["fall_power"][index] * picofarads},
                           {edge: capacitance[arc.related][edge] * 1e-3 for edge in EDGES})
        try:
            energy.append(compare.transition_energy(point, vdd) * 1e3)
        except compare.CompareError as error:
            raise DatasheetError(f"{found.where}: {error}") from None

    picoseconds = library.time_unit / 1e-12
    figures = Corner(
        corner.name, corner.process, float(vdd), corner.temp, source(f"Liberty, {corner.name}", path, f"`{command}`"),
        capacitance, tuple(load * picofarads * 1e3 for load in loads),
        {edge: tuple(value * picoseconds for value in rows[f"cell_{edge}"]) for edge in EDGES},
        {edge: tuple(value * picoseconds for value in rows[f"{edge}_transition"]) for edge in EDGES},
        tuple(energy))
    return figures, output, tuple(pin.name for pin in found.inputs)


def truth_table(equation: str, inputs: tuple, where: str) -> tuple:
    """Every input combination in counting order, each with the output's value."""
    import sympy
    from . import verilog

    function = verilog.expression(equation, inputs, where)
    symbols = [sympy.Symbol(name) for name in inputs]
    rows = []
    for values in product((0, 1), repeat=len(inputs)):
        result = function.subs({symbol: bool(value) for symbol, value in zip(symbols, values)})
        rows.append(values + (1 if result == sympy.true else 0,))
    return tuple(rows)


# the page's contents

def collect(name: str, lib_dir: Path, views: Path, command: str, library=netlist.DEFAULT_LIBRARY,
            rules_path=netlist.DEFAULT_RULES) -> Sheet:
    table = netlist.load_library(library)
    cell = name if name.startswith(netlist.PREFIX) else netlist.PREFIX + name
    if cell not in table:
        raise DatasheetError(f"unknown cell {name}; {shown(Path(library))} has {', '.join(table)}")
    entry = table[cell]
    if entry["function"] not in TITLES:
        raise DatasheetError(f"{cell}: no data sheet title is known for function {entry['function']}")
    template = Template(rules.load(rules_path))

    # LEF and CDL
    lef_path = Path(views) / "lef" / f"{cell}.lef"
    cdl_path = Path(views) / "cdl" / f"{cell}.cdl"
    width, height, lef_header = read_lef(lef_path, cell)
    sites = width * 1000 / template.site
    if abs(sites - round(sites)) > 1e-6:
        raise DatasheetError(f"{lef_path}: width {width:g} um is not a whole number of {template.site / 1000:g} um sites")
    circuit, cdl_header = read_cdl(cdl_path, cell, template)
    stages = table_stages(entry, circuit, cdl_path)

    # both corners of the Liberty
    corners, pins = [], set()
    for corner in char.pick_corners(CORNERS, char.load_corners()):
        figures, output, inputs = read_corner(Path(lib_dir) / f"{corner.library}.lib", corner, cell)
        corners.append(figures)
        pins.add((output.name, output.function, inputs))
    if len(pins) != 1:
        raise DatasheetError(f"{cell}: the Liberty files of {CORNERS} differ in pins or function")
    (output, equation, inputs), = pins
    signals = {port for port, letter in circuit.directions.items() if letter in "IO"}
    if signals != {output, *inputs} or circuit.directions.get(output) != "O":
        raise DatasheetError(f"{cdl_path}: signal pins {', '.join(sorted(signals))} are not the Liberty's "
                             f"{output} and {', '.join(inputs)}")

    sources = (*(figures.source for figures in corners),
               source("LEF", lef_path, _made_by(lef_header)),
               source("CDL", cdl_path, _made_by(cdl_header)),
               source("Cell table", Path(library), "by hand"))
    return Sheet(cell, entry["function"], entry["drive"], output, inputs, equation,
                 truth_table(equation, inputs, f"{cell}: function {equation}"), width, height, round(sites),
                 template.site / 1000, circuit.ports, dict(circuit.directions), circuit.devices, stages, entry["sizing"],
                 Path(library), tuple(corners), sources, command)


# the page

def _number(value: float, digits: int = 2) -> str:
    return f"{value:.{digits}f}"


def _um(nm: int) -> str:
    return f"{nm / 1000:g}"


def _table(header: tuple, rows: list, right: int = 0) -> list:
    """A Markdown table whose last `right` columns are aligned right."""
    rule = ["---"] * (len(header) - right) + ["---:"] * right
    return ["| " + " | ".join(header) + " |", "|" + "|".join(rule) + "|"] + \
        ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def _commits(sheet: Sheet) -> str:
    return " and ".join(sheet.commits)


def header_line(sheet: Sheet) -> str:
    return (f"<!-- Generated by `{sheet.command}` (agstix/datasheet.py) from files read {_commits(sheet)}; "
            "do not edit by hand. -->")


def timing_rows(corner: Corner) -> list:
    """The rows of a corner's table, in the order and rounding that the plot is checked against."""
    return [(_number(load, 1), _number(corner.delay["rise"][index], 1), _number(corner.delay["fall"][index], 1),
             _number(corner.slew["rise"][index], 1), _number(corner.slew["fall"][index], 1),
             _number(corner.energy[index], 2))
            for index, load in enumerate(corner.loads)]


TIMING_HEADER = ("Load (fF)", "Rising delay (ps)", "Falling delay (ps)", "Rising slew (ps)", "Falling slew (ps)",
                 "Energy per transition (fJ)")


def markdown(sheet: Sheet, plot: str) -> str:
    title = TITLES[sheet.function]
    pins = [f"{port} ({DIRECTIONS[sheet.directions[port]]})" for port in sheet.ports]
    devices = f"{len(sheet.devices)} devices in {sheet.fingers} fingers"
    lines = [f"# {sheet.cell}, {title.lower()} of drive {sheet.drive}", "", header_line(sheet), "",
             "The page follows the layout of the data sheets in Section IV.B of the C-MOS Bulk Metal Design "
             "Handbook, NASA TM-78126. It gives the function, size, devices, pin capacitance and delay against load, "
             "as they do, and adds the stage sizes, the output slew and the energy per output transition.", ""]
    lines += _table(("Figure", "Value"), [
        ("Logic equation", f"`{sheet.output} = {sheet.equation}`"),
        ("Devices", devices),
        ("Pins", ", ".join(pins)),
        ("Cell width", f"{_number(sheet.width)} um ({sheet.sites} sites of {sheet.site:g} um)"),
        ("Cell height", f"{_number(sheet.height)} um"),
        ("Sizes", "starting sizes" if sheet.sizing == "starting" else "chosen by the sizing study"),
    ])

    # function
    lines += ["", "## Function", "",
              f"The output follows `{sheet.output} = {sheet.equation}`, written as the Liberty gives it.", ""]
    lines += _table(sheet.inputs + (sheet.output,), [tuple(map(str, row)) for row in sheet.truth])

    # devices
    lines += ["", "## Devices", "",
              f"The CDL view holds {devices}. Widths are each device's total over its fingers.", ""]
    lines += _table(("Device", "Type", "Drain", "Gate", "Source", "W (um)", "Fingers"),
                    [(device.name, device.model, device.drain, device.gate, device.source, _um(device.w), device.fingers)
                     for device in sheet.devices], right=2)

    # stage sizes
    lines += ["", "## Stage sizes", "",
              f"The sizes are those of `{shown(sheet.table)}`, which the CDL view holds at the same total widths.", ""]
    lines += _table(("Stage", "Gate", "Wp (um)", "Wn (um)", "P/N"),
                    [(number, stage.gate, _um(stage.wp), _um(stage.wn), _number(stage.ratio))
                     for number, stage in enumerate(sheet.stages, 1)], right=3)
    lines.append("")
    if sheet.taper is not None:
        lines += [f"The output stage is {_number(sheet.taper)} times the first stage in total width (Wp + Wn), "
                  "which is the taper.", ""]
    if sheet.sizing == "starting":
        lines.append("These are starting sizes at the kit's own P/N ratio, kept until the sizing study "
                     "replaces them.")
    else:
        lines.append(f"These are the sizes that the sizing study chose, and `reports/sizing/{sheet.cell}.md` gives "
                     "its sweep, its baseline and the run that chose them.")

    # pin capacitance
    lines += ["", "## Pin capacitance", "",
              "Each input's capacitance is the Liberty's, which `agstix char` measures as the charge that the input's "
              "source delivers over an input edge of 96.6 ps at a 1 fF load, divided by VDD. The output has no "
              "capacitance of its own there, because its drains and wiring are part of the delay tables.", ""]
    lines += _table(("Pin", "Corner", "rise_capacitance (fF)", "fall_capacitance (fF)", "capacitance (fF)"),
                    [(pin, corner.name, *(_number(corner.capacitance[pin][edge], 3) for edge in ("rise", "fall", "mean")))
                     for pin in sheet.inputs for corner in sheet.corners], right=3)

    # delay, slew and energy
    reference = f"{sheet.drive} x {UNIT_LOAD * 1e3:g} fF"
    rows = [number for number, load in enumerate(sheet.corners[0].loads, 1)
            if math.isclose(load, sheet.reference_load, rel_tol=liberty.MATCH)]
    where = f"The reference load, {reference}, is row {rows[0]}." if rows else \
        f"The load index does not hold the reference load of {reference}."
    lines += ["", "## Delay, slew and energy against load", "",
              f"Every figure is read at the reference input slew of {REFERENCE_SLEW * 1e3:g} ps, the second entry of "
              f"the slew index, and at each entry of the load index, so nothing is interpolated. {where} Delays run "
              "from 50 % of the input to 50 % of the output, and slews from 20 % to 80 % of the output.", "",
              "The energy per output transition is half the energy of one output cycle, which is the Liberty's "
              "rise_power plus fall_power at that load, plus C_load V^2, plus C_in V^2 with C_in the input's "
              "rise_capacitance. This is how `transition_energy` in `agstix/compare.py` defines it."]
    for corner in sheet.corners:
        lines += ["", f"### {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temperature:g} C)", ""]
        lines += _table(TIMING_HEADER, timing_rows(corner), right=len(TIMING_HEADER))
        lines += ["", f"From `{shown(corner.source.path)}`, generated by {corner.source.made_by}, "
                      f"{corner.source.commit}."]
    lines += ["", f"![Delay and energy per output transition of {sheet.cell} against load]({plot})", "",
              "The plot is drawn from the same figures as the two tables above."]

    # sources
    lines += ["", "## Sources", "",
              f"Every figure above comes from one of these files, read {_commits(sheet)}.", ""]
    lines += _table(("View", "File", "Made by", "State"),
                    [(item.view, f"`{shown(item.path)}`", item.made_by, item.state) for item in sheet.sources])
    return "\n".join(lines) + "\n"


# the plot

def figure(sheet: Sheet):
    """Delay and energy against load at both corners, from the same arrays as the tables."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    drawing = Figure(figsize=(10, 4.2))
    FigureCanvasAgg(drawing)
    delay_axes, energy_axes = drawing.subplots(1, 2)
    for corner in sheet.corners:
        colour = COLOURS.get(corner.name)
        for edge in EDGES:
            line, = delay_axes.plot(corner.loads, corner.delay[edge], STYLES[edge], marker="o", markersize=3,
                                    color=colour, label=f"{corner.name}, {EDGE_WORDS[edge]} output")
            line.set_gid(f"delay_{corner.name}_{edge}")
        line, = energy_axes.plot(corner.loads, corner.energy, "-", marker="o", markersize=3, color=colour,
                                 label=corner.name)
        line.set_gid(f"energy_{corner.name}")

    for axes, label, title in ((delay_axes, "Delay, 50 % to 50 % (ps)", "Delay"),
                               (energy_axes, "Energy per output transition (fJ)", "Energy per output transition")):
        axes.axvline(sheet.reference_load, color="0.6", linestyle=":", linewidth=1, gid="reference_load")
        axes.set_xlabel("Load (fF)")
        axes.set_ylabel(label)
        axes.set_title(title)
        axes.grid(True, linewidth=0.4)
        axes.legend(fontsize=8)

    drawing.suptitle(f"{sheet.cell}, input slew {REFERENCE_SLEW * 1e3:g} ps, reference load dotted")
    names = " and ".join(shown(corner.source.path) for corner in sheet.corners)
    runs = " and ".join(dict.fromkeys(corner.source.made_by for corner in sheet.corners))
    drawing.text(0.01, 0.01, f"Generated by `{sheet.command}` from {names} {_commits(sheet)}.\n"
                             f"The Liberty files were generated by {runs}.", fontsize=7)
    drawing.tight_layout(rect=(0, 0.06, 1, 1))
    return drawing


def plotted(drawing) -> dict:
    """Every data line of a figure by its gid, as (x, y) tuples."""
    return {line.get_gid(): (tuple(line.get_xdata()), tuple(line.get_ydata()))
            for axes in drawing.axes for line in axes.get_lines() if line.get_gid() != "reference_load"}


# writing

def write(sheet: Sheet, out: Path) -> list:
    """CELL.md and CELL.svg, both or neither."""
    import matplotlib

    out = Path(out)
    plot = out / f"{sheet.cell}.svg"
    text = markdown(sheet, plot.name)
    metadata = {"Date": None, "Title": f"{sheet.cell}: delay and energy against load",
                "Creator": "agstix datasheet (agstix/datasheet.py) with Matplotlib",
                "Description": f"Generated by `{sheet.command}` from files read {_commits(sheet)}"}
    with matplotlib.rc_context(SVG_SETTINGS):
        drawing = figure(sheet)
        return write_together({
            out / f"{sheet.cell}.md": lambda temporary: temporary.write_text(text, encoding="utf-8"),
            plot: lambda temporary: drawing.savefig(temporary, format="svg", metadata=metadata),
        })


def command_line(args) -> str:
    words = ["agstix"]
    if Path(args.library).resolve() != netlist.DEFAULT_LIBRARY.resolve():
        words += ["--library", str(args.library)]
    if Path(args.rules).resolve() != netlist.DEFAULT_RULES.resolve():
        words += ["--rules", str(args.rules)]
    words += ["datasheet", args.cell]
    for option, value in (("--lib-dir", args.lib_dir), ("--views", args.views), ("--out", args.out)):
        if value is not None:
            words += [option, str(value)]
    return " ".join(words)


def add_arguments(parser):
    parser.add_argument("cell", help="a cell of the table, such as inv_1 or agstix_inv_1")
    parser.add_argument("--lib-dir", type=Path, help=f"folder of the Liberty files (default: {LIB_DIR})")
    parser.add_argument("--views", type=Path, help=f"folder holding lef/ and cdl/ (default: {VIEWS})")
    parser.add_argument("--out", type=Path, help=f"folder for CELL.md and CELL.svg (default: {OUT})")


def run(args):
    try:
        sheet = collect(args.cell, args.lib_dir or LIB_DIR, args.views or VIEWS, command_line(args),
                        args.library, args.rules)
        for path in write(sheet, args.out or OUT):
            print(f"wrote {path}")
    except AgstixError as error:
        # the command prints one line, and some readers quote a whole parser message
        raise DatasheetError(" ".join(str(error).split())) from None
