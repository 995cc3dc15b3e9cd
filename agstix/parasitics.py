"""A to Y coupling, Y wiring and input capacitance of every drawn inverter beside its kit partners.

Couplings are the Cw capacitors of signoff's extraction in build/extracted/. The input capacitance is
the charge that the source on A delivers over an input edge in ngspice, checked against an AC sweep
of the same netlist. `make parasitics` extracts the cells first and writes build/reports/parasitics.md.
"""

import argparse
import datetime
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import netlist
from .budget import commit
from .errors import AgstixError
from .files import write_text
from .spice import MODELS, NUMBER, Extracted, SpiceError, number, read_extracted, run_ngspice, tail

# tt, 1.2 V, 25 C; the kit's second slew point (20 to 80 %) and its unit load
SUPPLY = 1.2
TEMPERATURE = 25
SLEW = 96.6e-12
SLEW_SPAN = 0.6
UNIT_LOAD = 23.4e-15

# each edge's window runs from the start of its ramp to the start of the next edge
START = 100e-12
WINDOW = 2e-9
SETTLED = 0.01

# AC cross-check: bias points over the supply, and how far it may stray from the edges
AC_STEPS = 240
AC_FREQUENCY = 1e6
AGREEMENT = 0.02

ParasiticsError = SpiceError


# ngspice

def _connections(extracted: Extracted) -> str:
    nodes = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"}
    unknown = [port for port in extracted.ports if port not in nodes]
    if unknown:
        raise ParasiticsError(f"{extracted.path}: no stimulus for ports {', '.join(unknown)}")
    return " ".join(nodes[port] for port in extracted.ports)


TRANSIENT = """\
* {cell}: charge from the source on A over each input edge, Y loaded by {load_fF} fF
.lib {models} mos_tt
.include {netlist}
.temp {temperature}
.options method=gear reltol=1e-4
vdd vdd 0 {supply}
va a 0 pwl(0 0 {rise} 0 {rise_end} {supply} {fall} {supply} {fall_end} 0)
x1 {connections} {cell}
cload y 0 {load}
.control
set num_threads=1
tran 1p {stop}
meas tran charge_rise integ i(va) from={rise} to={fall}
meas tran charge_fall integ i(va) from={fall} to={stop}
meas tran output_after_rise find v(y) at={fall}
meas tran output_after_fall find v(y) at={stop}
echo "agstix transient $&charge_rise $&charge_fall $&output_after_rise $&output_after_fall"
.endc
.end
"""

AC = """\
* {cell}: small-signal input capacitance over the bias of A, Y loaded by {load_fF} fF
.lib {models} mos_tt
.include {netlist}
.temp {temperature}
vdd vdd 0 {supply}
va a 0 dc 0 ac 1
x1 {connections} {cell}
cload y 0 {load}
.control
set num_threads=1
let index = 0
while index <= {steps}
  setplot const
  let bias = {supply} * index / {steps}
  alter va dc = bias
  ac lin 1 {frequency} {frequency}
  let capacitance = -imag(i(va)) / (2 * pi * {frequency})
  echo "agstix ac $&const.bias $&capacitance"
  destroy
  setplot const
  let index = index + 1
end
.endc
.end
"""

TRANSIENT_LINE = re.compile(rf"^agstix transient ({NUMBER.pattern}) ({NUMBER.pattern}) ({NUMBER.pattern}) ({NUMBER.pattern})\s*$", re.M)
AC_LINE = re.compile(r"^agstix ac(.*)$", re.M)


def _deck(template: str, extracted: Extracted, load: float) -> str:
    rise, fall = START, START + WINDOW
    ramp = SLEW / SLEW_SPAN
    return template.format(
        cell=extracted.cell, models=MODELS, netlist=extracted.path.name, temperature=TEMPERATURE,
        supply=SUPPLY, connections=_connections(extracted), load=number(load), load_fF=f"{load * 1e15:g}",
        rise=number(rise), rise_end=number(rise + ramp), fall=number(fall), fall_end=number(fall + ramp),
        stop=number(fall + WINDOW), steps=AC_STEPS, frequency=number(AC_FREQUENCY))


def edge_capacitance(output: str, where: str) -> tuple:
    """Rising and falling input capacitance from the transient run's measurement line."""
    found = TRANSIENT_LINE.findall(output)
    if len(found) != 1:
        raise ParasiticsError(f"ngspice printed no transient measurement in {where}:\n{tail(output)}")
    charge_rise, charge_fall, after_rise, after_fall = (float(value) for value in found[0])

    # Y must have finished its swing inside each window, or part of the charge falls outside it
    if after_rise > SETTLED * SUPPLY or after_fall < (1 - SETTLED) * SUPPLY:
        raise ParasiticsError(f"Y has not settled within {WINDOW * 1e9:g} ns of an input edge in {where} "
                              f"({after_rise:.4g} V after the rising edge, {after_fall:.4g} V after the falling edge)")

    # ngspice counts a source's current into its positive node, so the delivered charge is its negative
    rising = -charge_rise / SUPPLY
    falling = charge_fall / SUPPLY
    if rising <= 0 or falling <= 0:
        raise ParasiticsError(f"the source on A delivered charge against its edge in {where} "
                              f"({charge_rise:.4g} C rising, {charge_fall:.4g} C falling)")
    return rising, falling


def sweep_capacitance(output: str, where: str) -> float:
    """The AC input capacitance integrated over the bias of A, per volt of supply."""
    points = []
    for text in AC_LINE.findall(output):
        words = text.split()
        if len(words) != 2 or not all(NUMBER.fullmatch(word) for word in words):
            raise ParasiticsError(f"ngspice printed an unreadable AC point in {where}: {text.strip()!r}")
        points.append((float(words[0]), float(words[1])))
    biases = [bias for bias, _ in points]
    expected = [SUPPLY * index / AC_STEPS for index in range(AC_STEPS + 1)]
    if len(points) != len(expected) or any(abs(bias - want) > SUPPLY / AC_STEPS / 10 for bias, want in zip(biases, expected)):
        raise ParasiticsError(f"ngspice printed {len(points)} of the {len(expected)} AC points in {where}:\n{tail(output)}")
    charge = sum((low[1] + high[1]) / 2 * (high[0] - low[0]) for low, high in zip(points, points[1:]))
    return charge / SUPPLY


def check_agreement(edges: float, sweep: float, cell: str):
    if not edges > 0 or not sweep > 0 or abs(edges - sweep) > AGREEMENT * sweep:
        raise ParasiticsError(f"{cell}: the input capacitance from the edges ({edges * 1e15:.4f} fF) and from the "
                              f"AC sweep ({sweep * 1e15:.4f} fF) differ by more than {AGREEMENT:.0%}")


# figures of one cell

@dataclass
class Figures:
    cell: str
    drive: int
    load: float
    coupling: float
    wiring: float
    rising: float
    falling: float
    sweep: float

    @property
    def input(self) -> float:
        return (self.rising + self.falling) / 2

    @property
    def coupling_per_drive(self) -> float:
        return self.coupling / self.drive


def kit_drive(name: str) -> int:
    match = re.fullmatch(r"sg13g2_[a-z0-9]+?_(\d+)", name)
    if not match or int(match[1]) < 1:
        raise ParasiticsError(f"the drive of kit cell {name} cannot be read from its name")
    return int(match[1])


def measure(cell: str, drive: int, extracted_folder: Path, runs: Path, ngspice: str = "ngspice") -> Figures:
    extracted = read_extracted(extracted_folder / f"{cell}.spice", cell)
    coupling = extracted.coupling("A", "Y")
    wiring = extracted.wiring("Y")
    load = drive * UNIT_LOAD
    folder = runs / cell
    output = run_ngspice(_deck(TRANSIENT, extracted, load), folder / "transient", extracted.path, ngspice)
    rising, falling = edge_capacitance(output, f"{folder / 'transient'}")
    output = run_ngspice(_deck(AC, extracted, load), folder / "ac", extracted.path, ngspice)
    sweep = sweep_capacitance(output, f"{folder / 'ac'}")
    figures = Figures(cell, drive, load, coupling, wiring, rising, falling, sweep)
    check_agreement(figures.input, sweep, cell)
    return figures


# verdicts

def is_miss(cell: Figures, partner: Figures) -> bool:
    """The cell couples A to Y more per unit of drive than its partner; compared crosswise, without division."""
    return cell.coupling * partner.drive > partner.coupling * cell.drive


def ratio(cell: Figures, partner: Figures) -> float:
    return cell.coupling_per_drive / partner.coupling_per_drive


def largest_ratio(pairs: list) -> tuple:
    """The (cell, partner) pair whose coupling per unit of drive stands highest against the partner's."""
    if not pairs:
        raise ParasiticsError("no cells to compare")
    return max(pairs, key=lambda pair: ratio(*pair))


# report

def _fF(value: float, places: int) -> str:
    return f"{value * 1e15:.{places}f}"


def cell_table(cell: Figures, partner: Figures, lower: Figures | None) -> list:
    columns = [(cell, cell.cell), (partner, f"{partner.cell} (partner)")]
    if lower is not None:
        columns.append((lower, f"{lower.cell} (lower partner)"))
    rows = [
        ("Drive", lambda f: str(f.drive)),
        ("Load on Y (fF)", lambda f: f"{f.load * 1e15:.1f}"),
        ("A to Y coupling (fF)", lambda f: _fF(f.coupling, 4)),
        ("A to Y coupling per unit of drive (fF)", lambda f: _fF(f.coupling_per_drive, 4)),
        ("Y wiring capacitance (fF)", lambda f: _fF(f.wiring, 3)),
        ("Input capacitance, A rising (fF)", lambda f: _fF(f.rising, 3)),
        ("Input capacitance, A falling (fF)", lambda f: _fF(f.falling, 3)),
        ("Input capacitance, mean (fF)", lambda f: _fF(f.input, 3)),
    ]
    lines = ["| Figure | " + " | ".join(title for _, title in columns) + " |",
             "|---|" + "---:|" * len(columns)]
    for label, show in rows:
        lines.append(f"| {label} | " + " | ".join(show(figures) for figures, _ in columns) + " |")
    verdict = "**miss**" if is_miss(cell, partner) else "met"
    lines += ["", f"A to Y coupling per unit of drive is {ratio(cell, partner):.2f} times {partner.cell}'s: {verdict}."]
    return lines


def render(results: list, run: dict) -> str:
    """results: (cell, partner, lower partner or None) figures for every cell of the table."""
    lines = [
        "# Parasitics of the agstix cells beside their kit partners",
        "",
        f"Generated by `make parasitics` on {run['date']} at commit {run['commit']}, "
        f"which ran `{run['extract']}` and then `{run['command']}`. Run it again rather than editing this file.",
        "",
        "Couplings and wiring capacitances are the `Cw` capacitors of signoff's extraction. The wiring capacitance "
        "of Y is the sum of every `Cw` on Y, the coupling to A included. The input capacitance is the charge that the "
        f"source on A delivers over one input edge, divided by {SUPPLY:g} V, in ngspice at tt, {SUPPLY:g} V and "
        f"{TEMPERATURE} C. A is driven by a straight ramp of {SLEW * 1e12:g} ps from 20 % to 80 %, and Y is loaded by "
        f"N x {UNIT_LOAD * 1e15:g} fF, where N is the cell's drive (for a kit cell, the number in its name). "
        f"Each edge's window runs from the start of its ramp to the start of the next edge, {WINDOW * 1e9:g} ns later, "
        "so that the charge which the output's swing draws through the Miller coupling is counted as well.",
        "",
        "A cell misses when its A to Y coupling per unit of drive exceeds that of its partner.",
        "",
        "The report holds the inverters of `cells/library.yaml`. In a buffer, A drives the first stage, and the "
        "coupling that the Miller effect doubles is the one to the inner node, which has no port. The buffers' "
        "input capacitance is to come from characterisation.",
    ]
    for cell, partner, lower in results:
        lines += ["", f"## {cell.cell}", ""] + cell_table(cell, partner, lower)

    misses = [cell.cell for cell, partner, _ in results if is_miss(cell, partner)]
    worst_cell, worst_partner = largest_ratio([(cell, partner) for cell, partner, _ in results])
    lines += ["", "## Summary", "",
              "| Cell | Partner | Coupling per unit of drive against the partner's | Verdict |", "|---|---|---:|---|"]
    for cell, partner, _ in results:
        lines.append(f"| {cell.cell} | {partner.cell} | {ratio(cell, partner):.2f} | {'**miss**' if is_miss(cell, partner) else 'met'} |")
    lines += ["", f"The highest ratio is {worst_cell.cell}'s, {ratio(worst_cell, worst_partner):.2f}. "
              + (f"Misses: {', '.join(misses)}." if misses else "No cell misses.")]

    lines += ["", "## Check of the input capacitance", "",
              "Every input capacitance above is checked against a second method on the same netlist and load. "
              f"An AC analysis at {AC_FREQUENCY / 1e6:g} MHz gives the small-signal input capacitance at "
              f"{AC_STEPS + 1} bias points of A from 0 to {SUPPLY:g} V. Integrated over the bias and divided by "
              f"{SUPPLY:g} V, it is the charge between the same two settled states as an input edge, because the "
              "device models are charge-based. The Miller part follows from the output's small-signal swing. "
              f"The script stops if the two differ by more than {AGREEMENT:.0%}.",
              "",
              "| Cell | From the edges, mean (fF) | From the AC sweep (fF) | Difference |", "|---|---:|---:|---:|"]
    seen = set()
    for group in results:
        for figures in group:
            if figures is None or figures.cell in seen:
                continue
            seen.add(figures.cell)
            difference = (figures.input - figures.sweep) / figures.sweep
            lines.append(f"| {figures.cell} | {_fF(figures.input, 3)} | {_fF(figures.sweep, 3)} | {difference:+.2%} |")
    return "\n".join(lines) + "\n"


def collect(library: dict, extracted: Path, runs: Path, ngspice: str = "ngspice") -> list:
    measured = {}

    def figures(name, drive):
        if name not in measured:
            measured[name] = measure(name, drive, extracted, runs, ngspice)
        return measured[name]

    results = []
    for name, entry in inverters(library).items():
        cell = figures(name, entry["drive"])
        partner = figures(entry["partner"], kit_drive(entry["partner"]))
        lower = figures(entry["lower_partner"], kit_drive(entry["lower_partner"])) if entry["lower_partner"] else None
        results.append((cell, partner, lower))
    return results


def inverters(library: dict) -> dict:
    """The inverter rows of the table; a buffer's input couples to its inner node, which has no port to measure."""
    return {name: entry for name, entry in library.items() if entry["function"] == "inv"}


def names(library: dict) -> list:
    """Every inverter of the table, then every partner once."""
    rows = inverters(library)
    partners = [name for entry in rows.values() for name in (entry["partner"], entry["lower_partner"]) if name]
    return list(rows) + sorted(set(partners))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m agstix.parasitics")
    parser.add_argument("--library", type=Path, default=netlist.DEFAULT_LIBRARY)
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--runs", type=Path, default=Path("build/parasitics"))
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--names", action="store_true", help="print the cells and partners to extract, and stop")
    parser.add_argument("-o", "--output", type=Path)
    args = parser.parse_args(argv)
    if not args.names and args.output is None:
        parser.error("the report needs -o")
    try:
        library = netlist.load_library(args.library)
        if args.names:
            print(" ".join(names(library)))
            return 0
        results = collect(library, args.extracted, args.runs, args.ngspice)
        run = {
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "commit": commit(),
            "extract": f"signoff extract signoff/agstix.toml {' '.join(names(library))}",
            "command": " ".join(["python -m agstix.parasitics", *(argv if argv is not None else sys.argv[1:])]),
        }
        write_text(args.output, render(results, run))
    except AgstixError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 2
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
