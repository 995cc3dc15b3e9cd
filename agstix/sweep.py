"""The inverter and the buffer drawn at every drive from 1 to 16, and the report of their drawn checks.

A drive that agstix refuses on the way from module to drawing, as the stick step refuses buf_1, is not
drawn. The draw step records every drive, drawn or refused with its message, in sweep.json beside the
views, and the report reads that record.
"""

import argparse
import datetime
import json
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from . import build, netlist, rules
from .budget import commit, kit_widths, lef_width
from .errors import AgstixError
from .files import write_text
from .synthesis import synth

ROOT = Path(__file__).resolve().parent.parent
DRIVES = range(1, 17)
FUNCTIONS = {"inv": "Inverter", "buf": "Buffer"}
# drives of the kit's sg13g2_inv_* and sg13g2_buf_* macros
KIT_DRIVES = {"inv": (1, 2, 4, 8, 16), "buf": (1, 2, 4, 8, 16)}
CHECKS = ("drc", "lvs", "abutment")
RECORD = "sweep.json"
CONFIG = "signoff/sweep.toml"


@dataclass(frozen=True)
class Drive:
    name: str
    function: str
    drive: int
    row: str
    refused: str | None = None

    @property
    def drawn(self) -> bool:
        return self.refused is None


def cells() -> list:
    """Every cell that the sweep tries to draw, in the order of the report."""
    return [f"{netlist.PREFIX}{function}_{drive}" for function in FUNCTIONS for drive in DRIVES]


# drawing

def maker(function: str, drive: int, library, rule_table):
    """The table row that a drive is scaled from, and the call that makes its cell.

    The inverter goes through synth from the drive-1 row. synth scales a module sized for drive 1, and
    the table has no drive-1 buffer row, so the buffer takes build.make on the resolved name instead.
    That scales the nearest buf row by the drive over the row's drive, on the same path from module to cell.
    """
    name = f"{netlist.PREFIX}{function}_{drive}"
    if function == "inv":
        unit = netlist.resolve("inv_1", library)
        if unit.drive != 1 or unit.scale != 1:
            raise AgstixError(f"{library} has no drive-1 inverter row to sweep from")
        return unit.row, lambda: synth(netlist.module(unit), drive, name=name, rules_path=rule_table)
    spec = netlist.resolve(name, library)
    return spec.row, lambda: build.make(spec, rule_table)


def draw_all(out: Path, library=netlist.DEFAULT_LIBRARY, rule_table=netlist.DEFAULT_RULES, drives=DRIVES) -> list:
    """Every function at every drive, each drawn or refused, and the record of them in out."""
    out = Path(out)
    (out / RECORD).unlink(missing_ok=True)
    swept = []
    for function in FUNCTIONS:
        for drive in drives:
            row, make = maker(function, drive, library, rule_table)
            name = f"{netlist.PREFIX}{function}_{drive}"

            # Only agstix's own refusals are caught, so that any other exception still stops the sweep.
            try:
                cell = make()
            except AgstixError as error:
                for path in build.paths(name, out).values():
                    path.unlink(missing_ok=True)
                swept.append(Drive(name, function, drive, row, str(error)))
                continue

            build.write(cell, out)
            swept.append(Drive(name, function, drive, row))
    write_text(out / RECORD, json.dumps({"generated_by": "python -m agstix.sweep draw",
                                         "drives": [asdict(entry) for entry in swept]}, indent=1) + "\n")
    return swept


def read_record(out: Path) -> list:
    """The draw step's record, which must hold every function at every drive in order."""
    path = Path(out) / RECORD
    if not path.is_file():
        raise AgstixError(f"{path} does not exist; run the draw step first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise AgstixError(f"{path} is not JSON: {error}") from None
    entries = data.get("drives") if isinstance(data, dict) else None
    if not isinstance(entries, list):
        raise AgstixError(f"{path} has no list of drives")

    swept = []
    for entry in entries:
        readable = (isinstance(entry, dict) and set(entry) == {"name", "function", "drive", "row", "refused"}
                    and entry["function"] in FUNCTIONS and isinstance(entry["drive"], int)
                    and entry["name"] == f"{netlist.PREFIX}{entry['function']}_{entry['drive']}"
                    and isinstance(entry["row"], str) and entry["row"]
                    and (entry["refused"] is None or (isinstance(entry["refused"], str) and entry["refused"])))
        if not readable:
            raise AgstixError(f"{path} has an unreadable drive: {entry!r}")
        swept.append(Drive(**entry))
    if [entry.name for entry in swept] != cells():
        raise AgstixError(f"{path} does not hold drives 1 to 16 of {' and '.join(FUNCTIONS)} in order; run the draw step again")
    return swept


# signoff's verdicts

def results(report: dict, names: list) -> dict:
    """Each drawn cell's status in each drawn check, from signoff's report.json.

    A cell's lvs status is the worst of its items (the match and the port order). Abutment is judged on
    one array of every cell, so its one status stands for each cell. Signoff must have judged exactly the
    drawn cells, because signoff/sweep.toml lists them by hand.
    """
    found = {}
    checks = report.get("checks")
    if not isinstance(checks, dict):
        raise AgstixError("signoff's report has no checks")
    judged = set()
    for check in CHECKS:
        entry = checks.get(check)
        if not isinstance(entry, dict) or not isinstance(entry.get("items"), list) or not entry["items"]:
            raise AgstixError(f"signoff's report has no items for {check}; run it with --only {','.join(CHECKS)}")
        for item in entry["items"]:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str) or item.get("status") not in ("pass", "fail", "open", "n/a"):
                raise AgstixError(f"signoff's report has an unreadable {check} item: {item!r}")
        if check != "abutment":
            judged |= {item["name"].split("/")[0] for item in entry["items"]}
        for name in names:
            if check == "abutment":
                statuses = [item["status"] for item in entry["items"]]
            else:
                statuses = [item["status"] for item in entry["items"] if item["name"].split("/")[0] == name]
            if not statuses:
                raise AgstixError(f"signoff's report has no {check} item for {name}, which the sweep drew; {CONFIG} must list it")
            found.setdefault(name, {})[check] = worst(statuses)

    undrawn = sorted(judged - set(names))
    if undrawn:
        raise AgstixError(f"signoff judged {', '.join(undrawn)}, which the sweep did not draw; {CONFIG} must list only drawn cells")
    return found


def worst(statuses: list) -> str:
    order = ("fail", "open", "n/a", "pass")
    return min(statuses, key=order.index)


def kit_neighbours(drive: int, kit_drives) -> list:
    """The kit drives next to a drive: itself where the kit has it, or the ones below and above."""
    if drive in kit_drives:
        return [drive]
    return [max(d for d in kit_drives if d < drive), min(d for d in kit_drives if d > drive)]


# report

def _rows(swept: list, function: str) -> str:
    return " and ".join(sorted({entry.row for entry in swept if entry.function == function}))


def _names(entries: list) -> str:
    return ", ".join(entry.name for entry in entries) if entries else "none"


def report_text(report: dict, swept: list, widths: dict, kit: dict, site: int, run: str) -> str:
    drawn = [entry for entry in swept if entry.drawn]
    status = results(report, [entry.name for entry in drawn])
    lines = [
        "# Inverter and buffer sweep",
        "",
        "<!-- Generated by `make sweep` (agstix/sweep.py); do not edit by hand. -->",
        "",
        "`make sweep` draws the inverter and the buffer at every drive from 1 to 16 and runs "
        f"`signoff run {CONFIG} --only drc,lvs,abutment` on the cells it draws. CI runs it as part of `make test`. "
        f"The inverter is drawn through `agstix.synth` from the module of {_rows(swept, 'inv')} in `cells/library.yaml`, "
        "with every width scaled by the drive. "
        "The buffer at drive N is the cell that `agstix build buf_N` makes, on the same path from module to cell, "
        f"from the module of {_rows(swept, 'buf')} with every width scaled by N over that row's drive. "
        "The clock buffer shares the buffer's generator and is not swept apart from it.",
        "",
        f"{run} The verdict of the run was {report.get('verdict', 'missing')}. "
        "Abutment is judged on one array of all the drawn cells, so it has one result for the whole sweep. "
        "A drive that agstix refuses on its way from module to drawing is not drawn or checked, and its row gives the refusal.",
    ]
    for function, title in FUNCTIONS.items():
        entries = [entry for entry in swept if entry.function == function]
        lines += [
            "",
            f"## {title}",
            "",
            "| Drive | Width (um) | Sites | Kit drives beside it (um) | drc | lvs | abutment |",
            "|---:|---:|---:|---|---|---|---|",
        ]
        for entry in entries:
            beside = ", ".join(f"sg13g2_{function}_{d} {kit[f'sg13g2_{function}_{d}']:.2f}"
                               for d in kit_neighbours(entry.drive, KIT_DRIVES[function]))
            if not entry.drawn:
                refusal = entry.refused.replace("|", "\\|")
                lines.append(f"| {entry.drive} | not drawn: {refusal} | - | {beside} | - | - | - |")
                continue
            width = widths[entry.name]
            lines.append(f"| {entry.drive} | {width:.2f} | {round(width * 1000 / site)} | {beside} | "
                         + " | ".join(status[entry.name][check] for check in CHECKS) + " |")
        misses = [entry for entry in entries if entry.drawn and any(status[entry.name][check] != "pass" for check in CHECKS)]
        refused = [entry for entry in entries if not entry.drawn]
        lines += ["", f"Drives that fail a check: {_names(misses)}.", "", f"Drives refused: {_names(refused)}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m agstix.sweep")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("draw", help="draw the inverter and the buffer at drives 1 to 16")
    command.add_argument("--out", type=Path, default=Path("build/sweep"))
    command = commands.add_parser("report", help="write the sweep report from signoff's report.json")
    command.add_argument("--out", type=Path, default=Path("build/sweep"))
    command.add_argument("--signoff", type=Path, default=Path("build/signoff/sweep/report.json"))
    command.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    if args.command == "draw":
        for entry in draw_all(args.out):
            if entry.drawn:
                print(f"{entry.name}: {lef_width(build.paths(entry.name, args.out)['lef']):.2f} um")
            else:
                print(f"{entry.name}: not drawn: {entry.refused}")
        return

    if not args.signoff.is_file():
        raise AgstixError(f"{args.signoff} does not exist; run signoff on {CONFIG} first")
    try:
        report = json.loads(args.signoff.read_text())
    except json.JSONDecodeError as error:
        raise AgstixError(f"{args.signoff} is not JSON: {error}") from None
    swept = read_record(args.out)
    widths = {}
    for entry in swept:
        if entry.drawn:
            lef = build.paths(entry.name, args.out)["lef"]
            if not lef.is_file():
                raise AgstixError(f"{lef} does not exist; run the draw step first")
            widths[entry.name] = lef_width(lef)
    kit = kit_widths({f"sg13g2_{function}_{drive}" for function in FUNCTIONS for drive in KIT_DRIVES[function]})
    site = rules.load(ROOT / "rules" / "sg13g2.yaml").kit("site_width")
    run = f"The figures below are from a run on {datetime.date.today().isoformat()} at commit {commit()}."
    write_text(args.output, report_text(report, swept, widths, kit, site, run))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    try:
        main()
    except AgstixError as error:
        print(f"sweep: error: {error}", file=sys.stderr)
        sys.exit(2)
