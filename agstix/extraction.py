"""Wiring capacitance and delay of every cell from two extractions, signoff's Magic netlist and klayout-pex's.

klayout-pex runs its 2.5D engine in CC mode on the built GDS with the IHP SG13G2 support that it ships.
Its LVS matches the layout to the cell's CDL, and its cross-reference names the nets that carry no label,
such as a buffer's inner node. The characteriser measures both netlists at the reference point, and
`make extraction` runs it all and writes build/reports/extraction.md, which `make views` copies.
"""

import argparse
import dataclasses
import datetime
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import char, edges, handcheck, liberty, netlist, resistance, rules
from .budget import commit
from .errors import AgstixError
from .files import write_text
from .spice import Capacitor, Device, Extracted, read_netlist
from .template import Template

ENGINE = ("--2.5D", "--mode", "CC")


class ExtractionError(AgstixError):
    pass


def read_magic(path, cell: str) -> Extracted:
    """signoff's extraction: Cw capacitors between nets, in farads without a unit."""
    return read_netlist(path, cell, "Cw", capacitors_needed=True)


def _unescape(word: str) -> str:
    # KLayout's SPICE writer escapes the $ of an unnamed net ($2 is written \$2)
    return re.sub(r"\\(.)", r"\1", word)


def read_kpex(path, cell: str) -> Extracted:
    """klayout-pex's 2.5D netlist: X$N devices over + lines, and Cext_N capacitors with a scale letter."""
    return read_netlist(path, cell, "Cext_", scaled=True, net=_unescape, capacitors_needed=True)


# the rewrite that ngspice and the report need

def rename(extracted: Extracted, names: dict, ports: tuple) -> Extracted:
    """The netlist with the schematic's net names and port order.

    names maps every layout net name of klayout-pex's netlist to its schematic name. A net that it does not
    map is refused, because it would be left floating or merged wrongly in simulation.
    """
    unmapped = sorted(extracted.nets() - set(names))
    if unmapped:
        raise ExtractionError(f"{extracted.path}: no schematic name for net {', '.join(unmapped)}")
    renamed = sorted(names[port] for port in extracted.ports)
    if renamed != sorted(ports):
        raise ExtractionError(f"{extracted.path}: ports {' '.join(extracted.ports)} do not map to the schematic's "
                              f"{' '.join(ports)}")
    devices = [Device(device.name, tuple(names[net] for net in device.nets), device.model, device.parameters)
               for device in extracted.devices]
    capacitors = [Capacitor(capacitor.name, names[capacitor.first], names[capacitor.second], capacitor.farads)
                  for capacitor in extracted.capacitors]
    return Extracted(extracted.path, extracted.cell, tuple(ports), devices, capacitors)


def spice_text(extracted: Extracted, header: str) -> str:
    """One-line devices and Cw capacitors in farads, in the form of signoff's extraction, which read_magic reads.

    Every device gets pre_layout=0, as in signoff's extraction, because the kit's models otherwise add an
    estimate of the wiring that the extraction already holds.
    """
    lines = [f"* {header}", f".subckt {extracted.cell} {' '.join(extracted.ports)}"]
    for device in extracted.devices:
        parameters = [f"{key}={value}" for key, value in device.parameters if key.lower() != "pre_layout"]
        lines.append(" ".join([device.name, *device.nets, device.model, *parameters, "pre_layout=0"]))
    for index, capacitor in enumerate(extracted.capacitors):
        lines.append(f"Cw{index} {capacitor.first} {capacitor.second} {capacitor.farads:.6g}")
    lines.append(f".ends {extracted.cell}")
    return "\n".join(lines) + "\n"


# klayout-pex's input and run

def schematic_text(circuit, source: str) -> str:
    """The CDL's devices as M lines, one per finger.

    klayout-pex's LVS deck makes devices only of M lines, and it compares finger by finger without
    combining parallel devices, so each finger of w/ng becomes an M line of its own.
    """
    lines = [f"* {circuit.name} for klayout-pex's LVS, one M line per finger, written by "
             f"`python -m agstix.extraction` from {source}",
             f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    for device in circuit.devices:
        width = device.w // device.fingers
        if width * device.fingers != device.w:
            raise ExtractionError(f"{source}: {device.name} has w={device.w} nm, which {device.fingers} fingers do not divide")
        for finger in range(1, device.fingers + 1):
            lines.append(f"M{device.name[1:]}_{finger} {device.drain} {device.gate} {device.source} {device.bulk} "
                         f"{device.model} w={width}n l={device.l}n")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def signal_nets(circuit) -> list:
    """Inputs, outputs, then the inner nets in the order the devices first name them."""
    inputs = [port for port in circuit.ports if circuit.directions[port] == "I"]
    outputs = [port for port in circuit.ports if circuit.directions[port] == "O"]
    inner = []
    for device in circuit.devices:
        for net in (device.drain, device.gate, device.source, device.bulk):
            if net not in circuit.ports and net not in inner:
                inner.append(net)
    return inputs + outputs + inner


def schematic_nets(circuit) -> list:
    return list(circuit.ports) + [net for net in signal_nets(circuit) if net not in circuit.ports]


def lvs_names(lvsdb: Path, circuit) -> dict:
    """Layout net name to schematic net name, from klayout-pex's LVS cross-reference, which must match."""
    import klayout.db as db

    if not lvsdb.is_file():
        raise ExtractionError(f"klayout-pex wrote no LVS database {lvsdb}")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as error:
        raise ExtractionError(f"{lvsdb} cannot be read: {error}") from None
    cross = lvs.xref()
    pairs = [pair for pair in cross.each_circuit_pair() if pair.first() and pair.first().name == circuit.name]
    if len(pairs) != 1:
        raise ExtractionError(f"{lvsdb}: no layout circuit {circuit.name} in the cross-reference")
    if pairs[0].status() != db.NetlistCrossReference.Match:
        raise ExtractionError(f"{lvsdb}: klayout-pex's LVS does not match {circuit.name} to its schematic "
                              f"({pairs[0].status()})")

    # the reader upper-cases schematic names
    spelled = {net.upper(): net for net in schematic_nets(circuit)}
    names = {}
    for pair in cross.each_net_pair(pairs[0]):
        layout, schematic = pair.first(), pair.second()
        if layout is None or schematic is None or schematic.name.upper() not in spelled:
            raise ExtractionError(f"{lvsdb}: net {layout and layout.expanded_name()} of the layout has no schematic "
                                  f"net of {circuit.name}")
        names[layout.expanded_name()] = spelled[schematic.name.upper()]
    return names


@dataclass
class Paths:
    cell: str
    folder: Path

    @property
    def schematic(self) -> Path:
        return self.folder / f"{self.cell}.lvs.cdl"

    @property
    def runs(self) -> Path:
        return self.folder / "kpex"

    @property
    def rewritten(self) -> Path:
        return self.folder / f"{self.cell}.spice"

    def _one(self, pattern: str) -> Path:
        found = sorted(self.runs.glob(pattern))
        if len(found) != 1:
            raise ExtractionError(f"{self.runs}: expected one {pattern}, found {len(found)}; run klayout-pex first")
        return found[0]

    @property
    def netlist(self) -> Path:
        return self._one(f"*/{self.cell}_k25d_pex_netlist.spice")

    @property
    def lvsdb(self) -> Path:
        return self._one(f"*/{self.cell}.lvsdb.gz")


def kpex_version(kpex: str) -> str:
    executable = shutil.which(kpex)
    if executable is None:
        raise ExtractionError(f"klayout-pex ({kpex}) is not there; run make setup-pex")
    run = subprocess.run([executable, "--version"], capture_output=True, text=True)
    match = re.fullmatch(r"kpex (\S+)", run.stdout.strip())
    if run.returncode or not match:
        raise ExtractionError(f"{kpex} --version printed {run.stdout.strip() or run.stderr.strip()!r}")
    return match[1]


def run_kpex(kpex: str, gds: Path, circuit, cdl: Path, paths: Paths):
    executable = shutil.which(kpex)
    if executable is None:
        raise ExtractionError(f"klayout-pex ({kpex}) is not there; run make setup-pex")
    if not gds.is_file():
        raise ExtractionError(f"layout {gds} is missing; run make cells")
    if paths.folder.exists():
        shutil.rmtree(paths.folder)
    paths.folder.mkdir(parents=True)
    write_text(paths.schematic, schematic_text(circuit, str(cdl)))
    command = [executable, "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--schematic", str(paths.schematic),
               "--cell", circuit.name, *ENGINE, "--threads", "1", "--out-dir", str(paths.runs)]
    run = subprocess.run(command, capture_output=True, text=True)
    (paths.folder / "kpex.out").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise ExtractionError(f"klayout-pex failed on {circuit.name} (exit {run.returncode}); see {paths.folder / 'kpex.out'}")


def second_extraction(paths: Paths, circuit, version: str) -> tuple:
    """klayout-pex's netlist as it wrote it, its net names, and the netlist renamed, which is written beside it."""
    raw = read_kpex(paths.netlist, circuit.name)
    names = lvs_names(paths.lvsdb, circuit)
    renamed = rename(raw, names, circuit.ports)
    header = (f"{circuit.name}, extracted by klayout-pex {version} ({' '.join(ENGINE)}) and rewritten by "
              f"`python -m agstix.extraction` from {paths.netlist}")
    write_text(paths.rewritten, spice_text(renamed, header))
    return raw, names, renamed


# figures

@dataclass
class Wiring:
    cell: str
    net: str
    magic: float
    kpex: float

    @property
    def ratio(self) -> float:
        return self.kpex / self.magic


ALL = "all"


def wiring_rows(cell: str, nets: list, magic: Extracted, kpex: Extracted) -> list:
    rows = [Wiring(cell, net, magic.wiring(net), kpex.wiring(net)) for net in nets]
    rows.append(Wiring(cell, ALL, magic.total(), kpex.total()))
    return rows


def widest(rows: list) -> Wiring:
    """The signal net on which the two extractions stand furthest apart, by the size of the log of their ratio."""
    nets = [row for row in rows if row.net != ALL]
    if not nets:
        raise ExtractionError("no signal nets to compare")
    return max(nets, key=lambda row: abs(math.log(row.ratio)))


@dataclass
class Delay:
    cell: str
    corner: str
    magic: char.Point
    kpex: char.Point

    def change(self, edge: str) -> float:
        """klayout-pex's delay of an output edge over Magic's, less one."""
        return self.kpex.delay[edge] / self.magic.delay[edge] - 1


EDGES = ("rise", "fall")


def largest_change(delays: list) -> tuple:
    """The (delay, edge) whose two extractions differ most, in either direction."""
    if not delays:
        raise ExtractionError("no delays to compare")
    return max(((delay, edge) for delay in delays for edge in EDGES), key=lambda pair: abs(pair[0].change(pair[1])))


def reference_point(drive: int) -> tuple:
    """The characteriser's reference slew (ns) and load (pF) for a cell of this drive."""
    slew_index, load_index = char.REFERENCE
    return char.SLEWS[slew_index], char.load_index(drive)[load_index]


def measure_delays(info: char.CellInfo, rewritten: Path, corners: list, runs: Path) -> list:
    """Both netlists at the reference point, at every corner, each ngspice run in a folder of its own."""
    load = reference_point(info.drive)[1]
    second = dataclasses.replace(info, netlist=rewritten)
    delays = []
    for corner in corners:
        points = {}
        for name, cell in (("magic", info), ("kpex", second)):
            points[name] = char.measure_point(cell, corner, load, runs / corner.name / name)
        delays.append(Delay(info.name, corner.name, points["magic"], points["kpex"]))
    return delays


# report

@dataclass
class CellResult:
    cell: str
    drive: int
    kpex_ports: tuple
    renamed: dict
    wiring: list
    delays: list


def _fF(value: float) -> str:
    return f"{value * 1e15:.3f}"


def render(results: list, run: dict, sections: str) -> str:
    lines = [
        "# Second extraction",
        "",
        f"Generated by `{run['make']}` on {run['date']} at commit {run['commit']}, which ran `{run['extract']}` and "
        f"then `{run['command']}` with klayout-pex {run['version']}. Run it again rather than editing this file.",
        "",
        "For the comparison of two extractors, every cell is extracted twice from the same built GDS. The first extraction is signoff's, by Magic, in "
        "`build/extracted/CELL.spice`, and it is the netlist that the characteriser uses. The second is klayout-pex's "
        "2.5D engine in CC mode, run with the IHP SG13G2 technology that klayout-pex ships, into `build/pex/CELL/`. "
        "We use the 2.5D engine in CC mode because it gives capacitors alone, as signoff's extraction does, and is "
        "independent of Magic, while klayout-pex's other engines are Magic itself or field solvers that this machine "
        "does not have.",
        "",
        "## Netlists",
        "",
        "Magic's netlist holds the subcircuit with the schematic's port order and net names, X lines for the "
        "devices and `Cw` lines for the capacitance between pairs of nets, in farads. It has no substrate node of its "
        "own, so capacitance to the substrate is on VSS.",
        "",
        "klayout-pex's netlist holds a subcircuit of the cell's name with its ports in the order of the layout, "
        "`X$N` lines for the devices, continued over `+` lines with w, l, as, ad, ps and pd in metres, and "
        "`Cext_N` lines between pairs of nets in fF. Its substrate node is merged into VSS, and a net without a "
        "label has the layout's name, such as `$2`. Its LVS reads only M lines and does not combine fingers, so "
        "it is given the CDL with one M line per finger, `build/pex/CELL/CELL.lvs.cdl`, and every cell must match.",
        "",
        "For simulation the netlist is rewritten into `build/pex/CELL/CELL.spice`. The ports are put in the "
        "schematic's order, unlabelled nets take their schematic names from klayout-pex's LVS cross-reference, "
        "each device is put on one line, and every device gets `pre_layout=0` as in Magic's netlist, "
        "because the kit's models otherwise add their own estimate of the wiring.",
        "",
        "| Cell | Ports in klayout-pex's order | Nets renamed |",
        "|---|---|---|",
    ]
    for result in results:
        renamed = ", ".join(f"`{layout}` to {schematic}" for layout, schematic in sorted(result.renamed.items())
                            if layout != schematic) or "none"
        lines.append(f"| {result.cell} | {' '.join(result.kpex_ports)} | {renamed} |")

    lines += [
        "",
        "## Wiring capacitance",
        "",
        "The wiring capacitance of a net is the sum of every capacitor on it, to any other net or to the "
        "substrate, so a coupling between two signal nets counts on both. The row `all` is the sum of every "
        "capacitor of the netlist, each counted once, the one between VDD and VSS included.",
        "",
        "| Cell | Net | Magic (fF) | klayout-pex (fF) | klayout-pex / Magic |",
        "|---|---|---:|---:|---:|",
    ]
    for result in results:
        for row in result.wiring:
            lines.append(f"| {row.cell} | {row.net} | {_fF(row.magic)} | {_fF(row.kpex)} | {row.ratio:.2f} |")
    furthest = widest([row for result in results for row in result.wiring])
    lines += ["", f"The two extractions stand furthest apart on {furthest.cell}'s net {furthest.net}, where "
                  f"klayout-pex gives {furthest.ratio:.2f} times Magic's figure."]

    slew, unit = reference_point(1)
    lines += [
        "",
        "## Delay at the reference point",
        "",
        f"The reference point is an input slew of {slew * 1e3:g} ps (20 % to 80 %) and a load of N x "
        f"{unit * 1e3:g} fF, where N is the cell's drive. The characteriser, `agstix.char`, measures each netlist "
        "there in a run of its own, with the same deck for both. Delays are taken at 50 % of the supply and "
        "output slews from 20 % to 80 %, as in the Liberty. The rise and fall are those of the output.",
        "",
        "| Cell | Load (fF) | Corner | Extraction | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | "
        "Fall slew (ps) | Rise delay against Magic | Fall delay against Magic |",
        "|---|---:|---|---|---:|---:|---:|---:|---:|---:|",
    ]
    for result in results:
        load = reference_point(result.drive)[1]
        for delay in result.delays:
            for name, point in (("Magic", delay.magic), ("klayout-pex", delay.kpex)):
                changes = ([f"{delay.change(edge):+.1%}" for edge in EDGES] if point is delay.kpex else ["", ""])
                lines.append(f"| {delay.cell} | {load * 1e3:.1f} | {delay.corner} | {name} | "
                             + " | ".join(f"{point.delay[edge] * 1e3:.1f}" for edge in EDGES) + " | "
                             + " | ".join(f"{point.slew[edge] * 1e3:.1f}" for edge in EDGES) + " | "
                             + " | ".join(changes) + " |")
    delay, edge = largest_change([delay for result in results for delay in result.delays])
    lines += ["", f"The delays of the two extractions differ most for {delay.cell}'s {edge} delay at {delay.corner}, "
                  f"where klayout-pex's netlist gives {delay.change(edge):+.1%} against Magic's."]

    return "\n".join(lines) + "\n\n" + sections


# hand checks of one cell against its characterised Liberty

HAND_CELL = "agstix_inv_1"
HAND_CORNER = "typ"


def hand_checks(build: Path, run: dict, cells: list, corners: list, cell: str = HAND_CELL,
                corner_name: str = HAND_CORNER) -> str:
    """The hand-check section: one cell's pin capacitance and energies from the built Liberty, then the edge
    difference of every cell at every corner."""
    corner = char.load_corners()[corner_name]
    path = build / "lib" / f"{corner.library}.lib"
    library = liberty.load(path)
    info = char.cell_info(cell, build)
    figures = handcheck.characterised(path, cell, info.input, info.output)
    reference_rise, reference_fall, reference_load = edges.reference_energies(library, cell, info.output, info.input)

    cdl = build / "views" / "cdl" / f"{cell}.cdl"
    model = handcheck.load_model(cell, cdl, info.netlist, handcheck.KIT, handcheck.CORNERS[corner_name])
    checks = handcheck.checks_against(model, figures) + [handcheck.difference_check(model, reference_rise, reference_fall)]
    failed = [check.title for check in checks if not check.passed]
    if failed:
        raise ExtractionError(f"{cell} at {corner_name}: the hand check of {', '.join(failed).lower()} fails against {path}")

    # Every cell's difference is listed with its verdict rather than stopping the report, because make
    # check-edges is what fails on it in CI.
    every = edges.report_check(edges.run(cells, corners, build, handcheck.KIT))
    source = (f"{handcheck.against(figures, info.input)}, and their difference at the reference point, "
              f"{figures.slew * 1e3:g} ps and {reference_load * 1e15:g} fF")
    return handcheck.report_section(model, checks + [every], dict(run, cdl=cdl, against=source))


# the command

def collect(cells: list, library_path: Path, kpex: str, version: str, build: Path, template: Template,
            corners: list) -> list:
    library = netlist.load_library(library_path)
    results = []
    for cell in cells:
        if cell not in library:
            raise ExtractionError(f"{cell} is not in the cell table")
        cdl = build / "views" / "cdl" / f"{cell}.cdl"
        circuit = netlist.read_cdl(cdl, cell, template)
        paths = Paths(cell, build / "pex" / cell)
        run_kpex(kpex, build / "gds" / f"{cell}.gds", circuit, cdl, paths)
        raw, names, renamed = second_extraction(paths, circuit, version)
        magic = read_magic(build / "extracted" / f"{cell}.spice", cell)
        info = char.cell_info(cell, build, library_path)
        if info.ports != renamed.ports:
            raise ExtractionError(f"{cell}: Magic's ports {' '.join(info.ports)} and the schematic's "
                                  f"{' '.join(renamed.ports)} differ")
        delays = measure_delays(info, paths.rewritten, corners, paths.folder / "delay")
        results.append(CellResult(cell, library[cell]["drive"], raw.ports, names,
                                  wiring_rows(cell, signal_nets(circuit), magic, renamed), delays))
    return results


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m agstix.extraction")
    parser.add_argument("--kpex", default=".venv-pex/bin/kpex", help="klayout-pex's command (default: .venv-pex/bin/kpex)")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--library", type=Path, default=netlist.DEFAULT_LIBRARY)
    parser.add_argument("--resistance", type=Path, default=Path("build/resistance"),
                        help=f"the extraction of {resistance.CONFIGURATION} (default: build/resistance)")
    parser.add_argument("--rules", type=Path, default=netlist.DEFAULT_RULES)
    parser.add_argument("--corners", default="typ,slow", help="corners of the delays (default: typ,slow)")
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("cells", nargs="*", help="cells to extract (default: every cell of the table)")
    args = parser.parse_args(argv)
    try:
        library = netlist.load_library(args.library)
        cells = args.cells or list(library)
        corners = char.pick_corners(args.corners, char.load_corners())
        version = kpex_version(args.kpex)
        results = collect(cells, args.library, args.kpex, version, args.build, Template(rules.load(args.rules)), corners)
        chosen = {cell: library[cell] for cell in cells}
        partners = resistance.kit_partners(chosen)
        rows = resistance.collect(chosen, args.build, args.resistance, corners, args.build / "resistance_runs")
        run = {
            "make": "make extraction",
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "commit": commit(),
            "extract": f"signoff extract signoff/agstix.toml {' '.join(cells + partners)}",
            "command": " ".join(["python -m agstix.extraction", *(argv if argv is not None else sys.argv[1:])]),
            "version": version,
        }
        wired = resistance.render(rows, f"signoff extract {resistance.CONFIGURATION} --to {args.resistance} "
                                        f"{' '.join(cells + partners)}")
        write_text(args.output, render(results, run, wired + "\n" + hand_checks(args.build, run, cells, corners)))
    except AgstixError as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 2
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
