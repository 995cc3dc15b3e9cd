"""Characterisation of the extracted cells in ngspice, written as one Liberty library per corner.

Every cell is simulated on the netlist that `signoff extract` writes, with the kit's models. One deck
runs one row of an arc's tables (one input slew, every load and both edges in a .control loop) and
another the leakage of each input state. A pool of workers runs the decks, each ngspice on one thread
in a folder of its own, and the tables are put together in a fixed order, so two runs give one Liberty.
"""

import json
import math
import os
import re
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from . import extract, liberty, netlist, spice
from .errors import AgstixError, Interrupted
from .files import write_together
from .spice import KIT, MODELS, NUMBER, read_extracted, run_ngspice, tail

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "agstix.limits.toml"

# the kit's slew index (20 % to 80 %) in ns, and its loads for drive 1 after the first, in pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
FIRST_LOAD = 0.001
UNIT_LOADS = (0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# reference point: index entries of 96.6 ps and N x 23.4 fF
REFERENCE = (1, 1)

# thresholds, as a share of the supply
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# Pin capacitance is the charge that the input source delivers at the reference slew into the first
# load, where the output swings wholly within the input edge's window.
CAPACITANCE_POINT = (1, 0)

# Each edge has a window of the full input ramp, a fixed margin and a time per pF of load and unit of
# drive, fitted with room to spare to the slowest output settling at slow; a window that ends before
# the output is within SETTLED of its rail stops the run, because energy would be lost past its end.
START_NS = 0.2
MARGIN_NS = 2.0
SETTLING_NS_PER_PF = 40.0
STEPS_PER_WINDOW = 1000
SETTLED = 0.01

# a measurement that did not trigger keeps this value, which no figure can reach
MISSING = 1e30

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Liberty function, timing sense of the one arc, and footprint of each function of the cell table.
# Inverters and buffers take the kit's footprints, so that a resizer can swap them with the kit's cells.
# The clock buffer has a footprint of its own, because a resizer must never put a data buffer, whose
# rising and falling delays are not held within 5 % of each other, in a clock buffer's place.
LOGIC = {
    "inv": ("!A", "negative_unate", "inv"),
    "buf": ("A", "positive_unate", "buf"),
    "clkbuf": ("A", "positive_unate", "clkbuf"),
}

# library defaults that flows read, taken from the kit's Liberty at the corner's process, voltage and temperature
KIT_LIBERTY = KIT / "libs.ref" / "sg13g2_stdcell" / "lib"
KIT_PROCESSES = {"tt": "typ", "ss": "slow", "ff": "fast"}
KIT_DEFAULTS = ("default_max_fanout", "default_max_transition", "default_max_capacitance", "default_fanout_load")
SWAP_MODE = "match_footprint"


class CharError(AgstixError):
    pass


# corners and cells

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    library: str


def load_corners(path=LIMITS) -> dict:
    """The specification's corners, with the Liberty name that each corner's `lib` entry gives."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise CharError(f"corner file {path} is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CharError(f"{path}: cannot read it: {error}") from None

    corners = {}
    for number, entry in enumerate(data.get("corner", []), 1):
        where = f"{path}: corner {number}"
        try:
            name, process, vdd, temp, libs = (entry[key] for key in ("name", "process", "vdd", "temp", "lib"))
        except KeyError as error:
            raise CharError(f"{where} has no {error.args[0]}") from None
        if process not in PROCESSES:
            raise CharError(f"{where} ({name}): process {process!r} is none of {', '.join(PROCESSES)}")
        if not isinstance(vdd, (int, float)) or not vdd > 0 or not isinstance(temp, (int, float)):
            raise CharError(f"{where} ({name}): vdd {vdd!r} and temp {temp!r} must be numbers, vdd above zero")
        if not isinstance(libs, list) or len(libs) != 1 or not str(libs[0]).endswith(".lib"):
            raise CharError(f"{where} ({name}): lib must name one Liberty file")
        corners[name] = Corner(name, process, float(vdd), float(temp), Path(libs[0]).stem)
    if not corners:
        raise CharError(f"{path} holds no [[corner]]")
    return corners


def pick_corners(text: str, corners: dict) -> list:
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in corners]
    if not names or unknown:
        raise CharError(f"unknown corner {', '.join(unknown) or repr(text)}; the corners are {', '.join(corners)}")
    return [corners[name] for name in dict.fromkeys(names)]


@dataclass(frozen=True)
class CellInfo:
    name: str
    drive: int
    function: str
    sense: str
    footprint: str
    output: str
    input: str
    ports: tuple
    area: float
    netlist: Path

    @property
    def loads(self) -> tuple:
        return load_index(self.drive)


def load_index(drive: int) -> tuple:
    """The kit's load index: 1 fF first, then the drive-1 loads scaled by the drive."""
    return (FIRST_LOAD,) + tuple(float(f"{load * drive:.6g}") for load in UNIT_LOADS)


SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)


def lef_size(path: Path) -> tuple:
    """Width and height of a built LEF abstract, in um."""
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CharError(f"LEF {path} is missing; run `agstix build` first") from None
    found = SIZE.findall(text)
    if len(found) != 1 or not all(NUMBER.fullmatch(value) for value in found[0]):
        raise CharError(f"{path}: expected one SIZE line with two numbers")
    width, height = (float(value) for value in found[0])
    if not width > 0 or not height > 0:
        raise CharError(f"{path}: SIZE {width} BY {height} is not a positive area")
    return width, height


def lef_area(path: Path) -> float:
    width, height = lef_size(path)
    return width * height


def cell_info(name: str, build: Path, library=netlist.DEFAULT_LIBRARY) -> CellInfo:
    spec = netlist.resolve(name, library)
    if spec.function not in LOGIC:
        raise CharError(f"{spec.name}: no logic is known for function {spec.function}")
    function, sense, footprint = LOGIC[spec.function]
    inputs = [net for net in netlist.FUNCTIONS[spec.function] if net in function]
    if len(inputs) != 1:
        raise CharError(f"{spec.name}: characterisation covers cells with one input, and {spec.function} has {len(inputs)}")
    path = build / "extracted" / f"{spec.name}.spice"
    extracted = read_extracted(path, spec.name, ports=("A", "VDD", "VSS"))
    output = extracted.ports[0]
    if output in ("A", "VDD", "VSS"):
        raise CharError(f"{path}: the first port of {spec.name} is {output}, not its output")
    area = lef_area(build / "views" / "lef" / f"{spec.name}.lef")
    return CellInfo(spec.name, spec.drive, function, sense, footprint, output, inputs[0], extracted.ports, area, path)


# the kit's library defaults

def kit_liberty(corner: Corner, folder: Path = KIT_LIBERTY) -> Path:
    """The kit's Liberty of the corner's process, voltage and temperature, such as sg13g2_stdcell_typ_1p20V_25C.lib."""
    if corner.process not in KIT_PROCESSES:
        raise CharError(f"corner {corner.name}: the kit has no Liberty at process {corner.process}")
    voltage = f"{corner.vdd:.2f}".replace(".", "p")
    temperature = f"{corner.temp:g}".replace("-", "m")
    return Path(folder) / f"sg13g2_stdcell_{KIT_PROCESSES[corner.process]}_{voltage}V_{temperature}C.lib"


def kit_defaults(corner: Corner, folder: Path = KIT_LIBERTY) -> dict:
    """The kit's library defaults at the corner, by name; every one must be there as a positive number."""
    path = kit_liberty(corner, folder)
    if not path.is_file():
        raise CharError(f"corner {corner.name}: the kit's Liberty {path} is missing")
    found = liberty.attributes(path, ("nom_voltage", "nom_temperature") + KIT_DEFAULTS)
    for name, value in found.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CharError(f"{path}: {name} is {value!r}, not a number")
    if not math.isclose(found["nom_voltage"], corner.vdd) or not math.isclose(found["nom_temperature"], corner.temp):
        raise CharError(f"{path}: nominal {found['nom_voltage']:g} V and {found['nom_temperature']:g} C "
                        f"are not corner {corner.name}'s {corner.vdd:g} V and {corner.temp:g} C")
    defaults = {name: float(found[name]) for name in KIT_DEFAULTS}
    for name, value in defaults.items():
        if not value > 0:
            raise CharError(f"{path}: {name} is {value:g}, not above zero")
    return defaults


# decks

def ramp(slew: float) -> float:
    """Full swing time of the straight input ramp whose 20 % to 80 % time is the slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def window(slew: float, load: float, drive: int) -> float:
    return ramp(slew) + MARGIN_NS + SETTLING_NS_PER_PF * load / drive


def output_edges(sense: str) -> tuple:
    """The output's edge for a rising, then a falling input."""
    return ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")


MEASURES = ("delay", "slew", "supply_charge", "input_charge", "output_end", "supply_end")

ROW = """\
* agstix char: {cell} at {corner}, input slew {slew} ns, every load, both edges
.lib {models} mos_{process}
.include {netlist}
.temp {temp}
.options method=gear reltol=1e-4
.param vdd={vdd} ramp={ramp}n half=1n load=1f
vdd vdd 0 {vdd}
vss vss 0 0
va {input} 0 pwl(0 0 {start}n 0 {{{start}n+ramp}} {{vdd}} {{{start}n+half}} {{vdd}} {{{start}n+half+ramp}} 0)
xcell {ports} {cell}
cload {output} 0 {{load}}

.control
set num_threads=1
foreach load {loads}
  setplot const
  let start = {start}e-9
  let half = ({window_base} + {settling} * $load / {drive}) * 1e-9
  let middle = start + half
  let finish = start + 2 * half
  let maxstep = half / {steps}
  let stop = finish + 2 * maxstep
  alterparam load = $load
  alterparam half = $&half
  reset
  tran $&maxstep $&stop 0 $&maxstep
{measures}
  echo "agstix point $load {echoes}"
  destroy
end
.endc
.end
"""

STATES = """\
* agstix char: {cell} at {corner}, leakage in each input state
.lib {models} mos_{process}
.include {netlist}
.temp {temp}
.param vdd={vdd}
vdd vdd 0 {vdd}
vss vss 0 0
va {input} 0 dc 0
xcell {ports} {cell}

.control
set num_threads=1
{states}
.endc
.end
"""


def _edge_measures(edge: int, input_edge: str, output_edge: str, output: str, input: str) -> list:
    begin, end = ("start", "middle") if edge == 1 else ("middle", "finish")
    first, second = ("low", "high") if output_edge == "rise" else ("high", "low")
    return [
        f"meas tran delay{edge} trig v({input}) val=$&threshold {input_edge}=1 targ v({output}) val=$&threshold {output_edge}=1",
        f"meas tran slew{edge} trig v({output}) val=$&{first} {output_edge}=1 targ v({output}) val=$&{second} {output_edge}=1",
        f"meas tran supply_charge{edge} integ i(vdd) from=$&{begin} to=$&{end}",
        f"meas tran input_charge{edge} integ i(va) from=$&{begin} to=$&{end}",
        f"meas tran output_end{edge} find v({output}) at=$&{end}",
        f"meas tran supply_end{edge} find i(vdd) at=$&{end}",
    ]


def row_deck(cell: CellInfo, corner: Corner, slew: float, loads: tuple) -> str:
    names = [f"{measure}{edge}" for edge in (1, 2) for measure in MEASURES]
    lines = [f"  let {name} = {MISSING:g}" for name in names]
    lines += [f"  let threshold = {DELAY_THRESHOLD} * {corner.vdd:g}",
              f"  let low = {SLEW_LOW} * {corner.vdd:g}",
              f"  let high = {SLEW_HIGH} * {corner.vdd:g}"]
    rising, falling = output_edges(cell.sense)
    lines += ["  " + line for line in _edge_measures(1, "rise", rising, cell.output, cell.input)]
    lines += ["  " + line for line in _edge_measures(2, "fall", falling, cell.output, cell.input)]
    return ROW.format(
        cell=cell.name, corner=corner.name, slew=f"{slew:g}", models=MODELS, process=corner.process,
        netlist=cell.netlist.name, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", ramp=f"{ramp(slew):.6g}",
        input=cell.input, output=cell.output, start=f"{START_NS:g}", ports=" ".join(cell.ports),
        loads=" ".join(f"{load:.6g}e-12" for load in loads), window_base=f"{ramp(slew) + MARGIN_NS:.6g}",
        settling=f"{SETTLING_NS_PER_PF:g}e12", drive=cell.drive, steps=STEPS_PER_WINDOW,
        measures="\n".join(lines), echoes=" ".join(f"$&{name}" for name in names))


def states_deck(cell: CellInfo, corner: Corner) -> str:
    lines = []
    for level in (0, 1):
        lines += [f"alter va dc = {level * corner.vdd:g}", "op",
                  f"let power = -(i(vdd) * {corner.vdd:g} + i(va) * {level * corner.vdd:g})",
                  f"let output = v({cell.output})",
                  f'echo "agstix state {level} $&power $&output"']
    return STATES.format(
        cell=cell.name, corner=corner.name, models=MODELS, process=corner.process, netlist=cell.netlist.name,
        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", input=cell.input, ports=" ".join(cell.ports),
        states="\n".join(lines))


# reading ngspice's output

@dataclass(frozen=True)
class Point:
    load: float
    delay: dict
    slew: dict
    energy: dict
    capacitance: dict


def _numbers(words: list, where: str, line: str) -> list:
    values = []
    for word in words:
        if not NUMBER.fullmatch(word):
            raise CharError(f"{where}: cannot read {word!r} in {line.strip()!r}")
        value = float(word)
        if not math.isfinite(value):
            raise CharError(f"{where}: {word} is not a finite number in {line.strip()!r}")
        values.append(value)
    return values


def read_row(output: str, cell: CellInfo, corner: Corner, slew: float, loads: tuple, where: str) -> list:
    """The points of one row, in load order, from the lines that the row deck echoes."""
    lines = [line for line in output.splitlines() if line.startswith("agstix point")]
    if len(lines) != len(loads):
        raise CharError(f"{where}: ngspice printed {len(lines)} of the {len(loads)} points:\n{tail(output)}")
    names = [f"{measure}{edge}" for edge in (1, 2) for measure in MEASURES]
    points = []
    for line, load in zip(lines, loads):
        words = line.split()[2:]
        if len(words) != 1 + len(names):
            raise CharError(f"{where}: expected a load and {len(names)} figures in {line.strip()!r}")
        values = _numbers(words, where, line)
        if abs(values[0] - load * 1e-12) > 1e-6 * load * 1e-12:
            raise CharError(f"{where}: a point for load {values[0]:g} F came where {load:g} pF was due")
        figures = dict(zip(names, values[1:]))
        missing = [name for name, value in figures.items() if value >= MISSING / 10]
        if missing:
            raise CharError(f"{where}: at {load:g} pF, ngspice measured no {', '.join(missing)}:\n{tail(output)}")
        points.append(_point(figures, cell, corner, slew, load, where))
    return points


def _point(figures: dict, cell: CellInfo, corner: Corner, slew: float, load: float, where: str) -> Point:
    vdd = corner.vdd
    half = window(slew, load, cell.drive) * 1e-9
    delay, slews, energy = {}, {}, {}
    for edge, output_edge in zip((1, 2), output_edges(cell.sense)):
        end = figures[f"output_end{edge}"]
        rail = vdd if output_edge == "rise" else 0.0
        if abs(end - rail) > SETTLED * vdd:
            raise CharError(f"{where}: at {load:g} pF the output is at {end:.4g} V, not within {SETTLED:.0%} of "
                            f"{rail:g} V, at the end of the {output_edge} window")
        if figures[f"slew{edge}"] <= 0:
            raise CharError(f"{where}: at {load:g} pF the {output_edge} slew {figures[f'slew{edge}']:g} s is not positive")
        delay[output_edge] = figures[f"delay{edge}"] * 1e9
        slews[output_edge] = figures[f"slew{edge}"] * 1e9

        # ngspice counts a source's current into its positive node, so a supply's delivered charge is its negative
        supply = -figures[f"supply_charge{edge}"] * vdd
        leakage = -figures[f"supply_end{edge}"] * vdd * half
        load_energy = load * 1e-12 * vdd ** 2 if output_edge == "rise" else 0.0
        energy[output_edge] = (supply - leakage - load_energy) * 1e12

    rising = -figures["input_charge1"] / vdd * 1e12
    falling = figures["input_charge2"] / vdd * 1e12
    if rising <= 0 or falling <= 0:
        raise CharError(f"{where}: at {load:g} pF the input source delivered charge against its edge "
                        f"({figures['input_charge1']:g} C rising, {figures['input_charge2']:g} C falling)")
    return Point(load, delay, slews, energy, {"rise": rising, "fall": falling})


def read_states(output: str, cell: CellInfo, corner: Corner, where: str) -> dict:
    """Leakage power in pW of each input level, after checking that the output sits at its rail.

    The power is that of every source, so the gate leakage that the input source feeds counts too.
    """
    found = {}
    for line in output.splitlines():
        if not line.startswith("agstix state"):
            continue
        words = line.split()[2:]
        if len(words) != 3:
            raise CharError(f"{where}: expected a level and two figures in {line.strip()!r}")
        level, power, voltage = _numbers(words, where, line)
        if level not in (0, 1) or int(level) in found:
            raise CharError(f"{where}: unexpected state line {line.strip()!r}")
        found[int(level)] = (power, voltage)
    if sorted(found) != [0, 1]:
        raise CharError(f"{where}: ngspice printed {len(found)} of the 2 input states:\n{tail(output)}")

    leakage = {}
    for level, (power, voltage) in sorted(found.items()):
        high = (level == 1) == (cell.sense == "positive_unate")
        rail = corner.vdd if high else 0.0
        if abs(voltage - rail) > SETTLED * corner.vdd:
            raise CharError(f"{where}: with {cell.input} = {level} the output is at {voltage:.4g} V, not {rail:g} V")
        if not power > 0:
            raise CharError(f"{where}: with {cell.input} = {level} the sources deliver {power * 1e12:g} pW, not a leakage")
        leakage[level] = power * 1e12
    return leakage


# runs

@dataclass
class Job:
    corner: Corner
    cell: CellInfo
    slew: float | None
    folder: Path

    @property
    def label(self) -> str:
        what = f"slew {self.slew:g} ns" if self.slew is not None else "leakage"
        return f"{self.corner.name} {self.cell.name} {what}"

    def run(self, ngspice: str = "ngspice"):
        started = time.monotonic()
        if self.slew is None:
            output = run_ngspice(states_deck(self.cell, self.corner), self.folder, self.cell.netlist, ngspice)
            result = read_states(output, self.cell, self.corner, str(self.folder))
        else:
            deck = row_deck(self.cell, self.corner, self.slew, self.cell.loads)
            output = run_ngspice(deck, self.folder, self.cell.netlist, ngspice)
            result = read_row(output, self.cell, self.corner, self.slew, self.cell.loads, str(self.folder))
        return result, time.monotonic() - started


def measure(cell: CellInfo, corner: Corner, slew: float, loads: tuple, folder: Path, ngspice: str = "ngspice") -> list:
    """One row at any loads, on the netlist that `cell.netlist` names: for probes and second extractions."""
    deck = row_deck(cell, corner, slew, tuple(loads))
    output = run_ngspice(deck, folder, cell.netlist, ngspice)
    return read_row(output, cell, corner, slew, tuple(loads), str(folder))


def measure_point(cell: CellInfo, corner: Corner, load: float, folder: Path, ngspice: str = "ngspice") -> Point:
    """The one point at the reference slew and a load, for reports that set two netlists side by side."""
    points = measure(cell, corner, SLEWS[REFERENCE[0]], (load,), folder, ngspice)
    if len(points) != 1:
        raise CharError(f"{cell.name}: {len(points)} points at {corner.name}, not one")
    return points[0]


def jobs_for(cells: list, corners: list, runs: Path) -> list:
    jobs = []
    for corner in corners:
        for cell in cells:
            for index, slew in enumerate(SLEWS):
                jobs.append(Job(corner, cell, slew, runs / corner.name / cell.name / f"slew_{index}"))
            jobs.append(Job(corner, cell, None, runs / corner.name / cell.name / "leakage"))
    return jobs


def available_cores() -> int:
    return len(os.sched_getaffinity(0))


def run_jobs(jobs: list, workers: int, ngspice: str = "ngspice", report=print) -> dict:
    """Every job's result and seconds, keyed by job index; the first failure in job order is raised.

    An interrupt cancels the queued jobs, kills the running ngspice processes and waits for the
    workers before it goes on up, so that no deck runs on or starts after it.
    """
    results, failures = {}, {}
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        pending = {pool.submit(job.run, ngspice): index for index, job in enumerate(jobs)}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                index = pending.pop(future)
                try:
                    results[index] = future.result()
                except AgstixError as error:
                    failures[index] = error
                    continue
                report(f"char: {jobs[index].label} done ({len(results)}/{len(jobs)}, {results[index][1]:.1f} s)")
            if failures:
                for future in pending:
                    future.cancel()
                wait(pending)
                break
    except BaseException:
        spice.stop_runs()
        pool.shutdown(wait=True, cancel_futures=True)
        spice.allow_runs()
        raise
    pool.shutdown(wait=True)
    if failures:
        raise failures[min(failures)]
    return results


# Liberty

def _value(value: float) -> str:
    return f"{value:.6g}"


def _index(values) -> list:
    return [EscapedString(", ".join(_value(value) for value in values))]


def _table(kind: str, template: str, slews: tuple, loads: tuple, rows: list) -> Group:
    return Group(kind, [template], [
        Attribute("index_1", _index(slews)),
        Attribute("index_2", _index(loads)),
        Attribute("values", [EscapedString(", ".join(_value(value) for value in row)) for row in rows]),
    ])


def cell_group(cell: CellInfo, rows: list, leakage: dict) -> Group:
    """rows[slew index][load index] holds the Point of that grid entry."""
    def grid(figure, edge):
        return [[getattr(point, figure)[edge] for point in row] for row in rows]

    timing = Group("timing", [], [
        Attribute("related_pin", EscapedString(cell.input)),
        Attribute("timing_sense", cell.sense),
        Attribute("timing_type", "combinational"),
    ], [
        _table("cell_rise", "delay_template_7x7", SLEWS, cell.loads, grid("delay", "rise")),
        _table("rise_transition", "delay_template_7x7", SLEWS, cell.loads, grid("slew", "rise")),
        _table("cell_fall", "delay_template_7x7", SLEWS, cell.loads, grid("delay", "fall")),
        _table("fall_transition", "delay_template_7x7", SLEWS, cell.loads, grid("slew", "fall")),
    ])
    power = Group("internal_power", [], [Attribute("related_pin", EscapedString(cell.input))], [
        _table("rise_power", "energy_template_7x7", SLEWS, cell.loads, grid("energy", "rise")),
        _table("fall_power", "energy_template_7x7", SLEWS, cell.loads, grid("energy", "fall")),
    ])
    output = Group("pin", [cell.output], [
        Attribute("direction", "output"),
        Attribute("function", EscapedString(cell.function)),
        Attribute("max_capacitance", _value(max(cell.loads))),
    ], [timing, power])

    point = rows[CAPACITANCE_POINT[0]][CAPACITANCE_POINT[1]]
    rising, falling = point.capacitance["rise"], point.capacitance["fall"]
    input_pin = Group("pin", [cell.input], [
        Attribute("direction", "input"),
        Attribute("capacitance", _value((rising + falling) / 2)),
        Attribute("rise_capacitance", _value(rising)),
        Attribute("fall_capacitance", _value(falling)),
        Attribute("max_transition", _value(max(SLEWS))),
    ])

    states = [Group("leakage_power", [], [Attribute("value", _value(leakage[level])),
                                          Attribute("when", EscapedString(cell.input if level else f"!{cell.input}"))])
              for level in (0, 1)]
    return Group("cell", [cell.name], [
        Attribute("area", _value(cell.area)),
        Attribute("cell_footprint", EscapedString(cell.footprint)),
        Attribute("cell_leakage_power", _value(sum(leakage.values()) / len(leakage))),
    ], states + [output, input_pin])


def library_group(corner: Corner, cells: list, defaults: dict) -> Group:
    """The library at a corner; defaults holds a value for each of KIT_DEFAULTS, as kit_defaults reads them."""
    missing = [name for name in KIT_DEFAULTS if name not in defaults]
    if missing:
        raise CharError(f"library {corner.library}: no value for {', '.join(missing)}")
    percent = lambda share: _value(share * 100)
    attributes = [
        ("delay_model", "table_lookup"),
        ("time_unit", EscapedString("1ns")),
        ("voltage_unit", EscapedString("1V")),
        ("current_unit", EscapedString("1uA")),
        ("pulling_resistance_unit", EscapedString("1kohm")),
        ("leakage_power_unit", EscapedString("1pW")),
        ("capacitive_load_unit", ["1", "pf"]),
        *((name, _value(defaults[name])) for name in KIT_DEFAULTS),
        ("in_place_swap_mode", SWAP_MODE),
        ("nom_process", "1"),
        ("nom_voltage", _value(corner.vdd)),
        ("nom_temperature", _value(corner.temp)),
        ("input_threshold_pct_rise", percent(DELAY_THRESHOLD)),
        ("input_threshold_pct_fall", percent(DELAY_THRESHOLD)),
        ("output_threshold_pct_rise", percent(DELAY_THRESHOLD)),
        ("output_threshold_pct_fall", percent(DELAY_THRESHOLD)),
        ("slew_lower_threshold_pct_rise", percent(SLEW_LOW)),
        ("slew_lower_threshold_pct_fall", percent(SLEW_LOW)),
        ("slew_upper_threshold_pct_rise", percent(SLEW_HIGH)),
        ("slew_upper_threshold_pct_fall", percent(SLEW_HIGH)),
        ("slew_derate_from_library", "1"),
        ("default_operating_conditions", corner.library),
    ]
    loads = load_index(1)
    groups = [
        Group("operating_conditions", [corner.library], [
            Attribute("process", "1"), Attribute("voltage", _value(corner.vdd)),
            Attribute("temperature", _value(corner.temp))]),
        Group("lu_table_template", ["delay_template_7x7"], [
            Attribute("variable_1", "input_net_transition"), Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", _index(SLEWS)), Attribute("index_2", _index(loads))]),
        Group("power_lut_template", ["energy_template_7x7"], [
            Attribute("variable_1", "input_transition_time"), Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", _index(SLEWS)), Attribute("index_2", _index(loads))]),
    ]
    return Group("library", [corner.library], [Attribute(key, value) for key, value in attributes], groups + cells)


def listed(names) -> str:
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def header(corner: Corner, writers: list) -> str:
    """The comment above a library, from (command, cell names) pairs. A library that one command wrote
    whole names that command alone; a merged one names the command of each cell, or an earlier run."""
    title = f"/* {corner.library}: agstix cells at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C),\n"
    kit = f"   with the library defaults of the kit's {kit_liberty(corner).name}"
    if len(writers) == 1:
        command, _ = writers[0]
        return title + f"   generated by `{command}` from the extracted netlists in build/extracted/,\n{kit}. */\n"
    lines = [f"   `{command}` wrote {listed(names)}." if command else f"   An earlier run wrote {listed(names)}."
             for command, names in writers]
    return (title + "   merged from runs on the extracted netlists in build/extracted/,\n"
            + f"{kit}.\n" + "\n".join(lines) + " */\n")


def library_text(corner: Corner, cells: list, command: str, defaults: dict) -> str:
    """A library that one command wrote whole."""
    return header(corner, [(command, None)]) + str(library_group(corner, cells, defaults)) + "\n"


# merging into an earlier library

GENERATED = re.compile(r"^   generated by `([^`\n]+)` from ", re.M)
WROTE = re.compile(r"^   `([^`\n]+)` wrote ([^\n]+?)\.\s*$", re.M)
AFRESH = "; run `agstix char` on every cell of the table, or delete it, to start afresh"


@dataclass(frozen=True)
class Earlier:
    """A corner's library as a run on some cells finds it: its cell groups by name, in file order,
    and the command that wrote each cell where its leading comment says so."""
    cells: dict
    writers: dict


def liberty_path(build: Path, corner: Corner) -> Path:
    return build / "lib" / f"{corner.library}.lib"


def _earlier_writers(text: str, names: list) -> dict:
    comment = text[:text.index("*/")] if text.startswith("/*") and "*/" in text else ""
    generated = GENERATED.search(comment)
    if generated:
        return {name: generated.group(1) for name in names}
    found = {}
    for command, cells in WROTE.findall(comment):
        for name in re.split(r", | and ", cells):
            found[name] = command
    return {name: found.get(name) for name in names}


def _entries(group: Group) -> dict:
    """Every attribute, define and group below the library but its cells, by name, as text."""
    found = {}
    for attribute in group.attributes:
        found.setdefault(attribute.name, []).append(str(attribute))
    for define in group.defines:
        found.setdefault(f"define {define.attribute_name}", []).append(str(define))
    for member in group.groups:
        if member.group_name != "cell":
            name = " ".join([member.group_name] + [str(argument) for argument in member.args])
            found.setdefault(name, []).append(str(member))
    return found


def read_earlier(path: Path, corner: Corner, defaults: dict):
    """The library that a run on some cells merges into, or None where there is none yet. It must be
    readable and hold this corner's library with the attributes, templates and operating conditions
    that this run writes, and is refused otherwise."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        text = path.read_text(encoding="utf-8")
        _, parsed = liberty.read(path)
    except (AgstixError, OSError, UnicodeDecodeError) as error:
        reason = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        reason = reason.removeprefix(f"{path}: ")
        raise CharError(f"{path} cannot be read ({reason}), so this run cannot be merged into it{AFRESH}") from None

    name = " ".join(str(argument) for argument in parsed.args)
    if name != corner.library:
        raise CharError(f"{path} holds library {name or '(unnamed)'}, not {corner.library} of corner {corner.name}, "
                        f"so this run cannot be merged into it{AFRESH}")
    # both sides go through the parser, which prints some values otherwise than the groups that we build
    ours, theirs = _entries(parse_liberty(str(library_group(corner, [], defaults)))), _entries(parsed)
    differing = [key for key in dict.fromkeys([*ours, *theirs]) if ours.get(key) != theirs.get(key)]
    if differing:
        more = " and more" if len(differing) > 3 else ""
        verb = "differs" if len(differing) == 1 else "differ"
        raise CharError(f"{path}: its {listed(differing[:3])}{more} {verb} from this run's, "
                        f"so this run cannot be merged into it{AFRESH}")

    cells = {" ".join(str(argument) for argument in group.args): group for group in parsed.get_groups("cell")}
    return Earlier(cells, _earlier_writers(text, list(cells)))


def assemble(corner: Corner, groups: dict, command: str, defaults: dict, order: list, earlier=None) -> tuple:
    """The library text at a corner from this run's cell groups by name and the other cells of the
    earlier library, and the names of those kept. Cells go in the order of the cell table, then any
    others by name."""
    kept = {name: group for name, group in earlier.cells.items() if name not in groups} if earlier else {}
    cells = {**kept, **groups}
    place = {name: index for index, name in enumerate(order)}
    names = sorted(cells, key=lambda name: (place.get(name, len(place)), name))

    writers = {}
    for name in names:
        if name in kept:
            writers.setdefault(earlier.writers.get(name), []).append(name)
    writers = list(writers.items()) + [(command, [name for name in names if name in groups])]
    text = header(corner, writers) + str(library_group(corner, [cells[name] for name in names], defaults)) + "\n"
    return text, [name for name in names if name in kept]


# whole runs

def characterise(names: list, corners: list, build: Path, workers: int, command: str,
                 ngspice: str = "ngspice", report=print, library=netlist.DEFAULT_LIBRARY) -> dict:
    """Liberty text per corner, the cells that each keeps of its earlier library, and the seconds of
    ngspice per corner and cell; nothing is written here. A run that leaves out cells of the table
    merges into each corner's library in build/lib, which is read and judged before any deck runs."""
    for name in names:
        extract.require_current(netlist.resolve(name, library).name, build)
    cells = list({cell.name: cell for cell in (cell_info(name, build, library) for name in names)}.values())
    order = list(netlist.load_library(library))
    defaults = {corner: kit_defaults(corner) for corner in corners}
    whole = set(order) <= {cell.name for cell in cells}
    earlier = {corner: None if whole else read_earlier(liberty_path(build, corner), corner, defaults[corner])
               for corner in corners}

    jobs = jobs_for(cells, corners, build / "char")
    report(f"char: {len(jobs)} decks for {len(cells)} cells at {', '.join(corner.name for corner in corners)}, "
           f"{workers} at a time")
    results = run_jobs(jobs, workers, ngspice, report)

    rows, leakage, seconds = {}, {}, {}
    for index, job in enumerate(jobs):
        key = (job.corner.name, job.cell.name)
        result, spent = results[index]
        seconds.setdefault(job.corner.name, {}).setdefault(job.cell.name, 0.0)
        seconds[job.corner.name][job.cell.name] += spent
        if job.slew is None:
            leakage[key] = result
        else:
            rows.setdefault(key, []).append(result)

    texts, kept = {}, {}
    for corner in corners:
        groups = {cell.name: cell_group(cell, rows[(corner.name, cell.name)], leakage[(corner.name, cell.name)])
                  for cell in cells}
        texts[corner], kept[corner] = assemble(corner, groups, command, defaults[corner], order, earlier[corner])
    return {"liberty": texts, "kept": kept, "seconds": seconds, "decks": len(jobs)}


def write(result: dict, build: Path, workers: int) -> list:
    paths = {liberty_path(build, corner): text for corner, text in result["liberty"].items()}
    timing = {"workers": workers, "decks": result["decks"], "seconds": result["seconds"]}
    paths[build / "char" / "timing.json"] = json.dumps(timing, indent=2, sort_keys=True) + "\n"
    return write_together({path: (lambda temporary, text=text: temporary.write_text(text, encoding="utf-8"))
                           for path, text in paths.items()})


def add_arguments(parser):
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: every cell of the table)")
    parser.add_argument("--corners", default="typ,slow", help="corners of signoff/agstix.limits.toml (default: typ,slow)")
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time (default: the cores this process may use)")
    parser.add_argument("--out", type=Path, default=Path("build"), help="build folder (default: build)")


def run(args):
    corners = pick_corners(args.corners, load_corners())
    names = args.cells or list(netlist.load_library(args.library))
    workers = available_cores() if args.jobs is None else args.jobs
    if workers < 1:
        raise CharError(f"--jobs {workers} must be at least 1")
    command = f"agstix char --corners {','.join(corner.name for corner in corners)}"
    if args.cells:
        command += " " + " ".join(args.cells)
    started = time.monotonic()
    try:
        result = characterise(names, corners, args.out, workers, command, library=args.library)
        written = write(result, args.out, workers)
    except KeyboardInterrupt as error:
        stop = Interrupted.of(error)
        raise Interrupted(f"{stop.message}; {args.out / 'lib'} is unchanged", stop.status) from None
    for path in written:
        print(f"wrote {path}")
    for corner, kept in result["kept"].items():
        if kept:
            print(f"char: {liberty_path(args.out, corner).name} keeps {listed(kept)} from its earlier run")
    print(f"char: {result['decks']} decks in {time.monotonic() - started:.1f} s on {workers} workers")
