"""Time each CI step on this machine at a given core count, and write the budget report from such runs."""

import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from .errors import AgstixError
from .files import write_text

ROOT = Path(__file__).resolve().parent.parent
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def timed(command: list, cwd: Path = ROOT) -> float:
    start = time.monotonic()
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(command, cwd=cwd, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = time.monotonic() - start
    if result.returncode:
        raise AgstixError(f"{' '.join(command)} failed ({result.returncode}):\n{result.stdout[-2000:]}")
    return seconds


def kit_widths(names: set) -> dict:
    text = KIT_LEF.read_text()
    widths = {}
    for name in names:
        match = re.search(rf"MACRO {re.escape(name)}\n(?:.*\n)*?\s*SIZE ([\d.]+) BY", text)
        if not match:
            raise AgstixError(f"{KIT_LEF} has no size for {name}")
        widths[name] = float(match[1])
    return widths


def lef_width(path: Path) -> float:
    from .char import lef_size
    return lef_size(path)[0]


def commit(folder: Path = ROOT) -> str:
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=folder, capture_output=True, text=True)
    if head.returncode:
        raise AgstixError(f"{folder} is not in a git checkout, so no commit can be named")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=folder, capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def cores() -> int:
    """Cores this process may run on, which taskset narrows and os.cpu_count does not see."""
    return len(os.sched_getaffinity(0))


def measure(cells: list) -> dict:
    """Run every CI step once, in order, and time it."""
    python = str(ROOT / ".venv" / "bin" / "python")
    agstix = [python, "-m", "agstix.cli"]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    platform = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2")

    steps = []
    with tempfile.TemporaryDirectory(prefix="agstix-budget-") as folder:
        venv = Path(folder) / "venv"
        seconds = timed(["/usr/bin/python3.11", "-m", "venv", str(venv)])
        seconds += timed([str(venv / "bin" / "pip"), "install", "--quiet", "--no-cache-dir", "-r", "requirements.txt"])
    steps.append(("setup (.venv from the pinned requirements, no cache)", "make setup", seconds))
    steps.append(("rule table from the kit", "agstix rules", timed([*agstix, "rules", "--kit", kit, "--platform", platform, "-o", "build/rules/sg13g2.yaml"])))
    steps.append((f"netlist, stick, compaction, drawing and LEF of {len(cells)} cells", "agstix build", timed([*agstix, "build", *cells])))
    steps.append((f"extraction of {len(cells)} cells", "agstix extract", timed([*agstix, "extract", *cells])))
    steps.append((f"characterisation of {len(cells)} cells at typ and slow", "agstix char",
                  timed([*agstix, "char", "--corners", "typ,slow", *cells])))
    char = read_char(ROOT / "build" / "char" / "timing.json")
    steps.append(("Verilog models from the typical Liberty", "agstix verilog",
                  timed([*agstix, "verilog", "--lib", "build/lib/agstix_typ_1p20V_25C.lib", "--out", "build"])))
    steps.append(("stick step and its gap check on every cell", "make check-stick", timed(["make", "--no-print-directory", "check-stick"])))
    steps.append(("Via1 room on every signal pin", "make check-pins", timed(["make", "--no-print-directory", "check-pins"])))
    steps.append(("edge difference of every cell at typ and slow", "make check-edges", timed(["make", "--no-print-directory", "check-edges"])))
    steps.append(("unit tests", "pytest", timed([python, "-m", "pytest", "tests"])))
    steps.append(("sign-off", "signoff run", timed(["signoff", "run", "signoff/agstix.toml"])))
    report = json.loads((ROOT / "build" / "signoff" / "agstix" / "report.json").read_text())

    # the same run without its faults, for what they add; signoff runs checks side by side, so the faults
    # check's own time is not what they add to the whole run
    others = ",".join(name for name in report["checks"] if name != "faults")
    without_faults = timed(["signoff", "run", "signoff/agstix.toml", "--only", others])
    steps.append(("inverter and buffer sweep, drives 1 to 16, drawn checks", "make sweep", timed(["make", "--no-print-directory", "sweep"])))
    return {
        "date": datetime.date.today().isoformat(),
        "commit": commit(),
        "cores": cores(),
        "steps": [{"name": name, "command": command, "seconds": round(seconds, 1)} for name, command, seconds in steps],
        "verdict": report["verdict"],
        "faults": len(report["checks"]["faults"]["items"]),
        "without_faults": round(without_faults, 1),
        "char": char,
        "checks": {name: {"status": check["status"], "seconds": check["seconds"]} for name, check in report["checks"].items()},
    }


FIELDS = {"date", "commit", "cores", "steps", "verdict", "checks", "faults", "without_faults", "char"}


def read_char(path: Path) -> dict:
    """The characteriser's record of its workers and of the ngspice seconds of each corner and cell."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise AgstixError(f"characterisation times {path} cannot be read: {error}") from None
    _check_char(record, str(path))
    return record


def _check_char(record, where: str):
    seconds = record.get("seconds") if isinstance(record, dict) else None
    if not isinstance(record, dict) or not isinstance(record.get("workers"), int) or not isinstance(seconds, dict) or not seconds \
            or not all(isinstance(cells, dict) and cells and all(isinstance(value, (int, float)) and value > 0 for value in cells.values())
                       for cells in seconds.values()):
        raise AgstixError(f"characterisation times in {where} need workers and positive seconds for each corner and cell")


def _runs(paths: list) -> list:
    runs = []
    for path in paths:
        try:
            run = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise AgstixError(f"budget measurement {path} cannot be read: {error}") from None
        if not isinstance(run, dict) or not FIELDS <= set(run):
            raise AgstixError(f"budget measurement {path} lacks one of {', '.join(sorted(FIELDS))}")
        runs.append(run)
    if not runs:
        raise AgstixError("no budget measurement to report")
    for path, run in zip(paths, runs):
        _check_char(run["char"], str(path))
    runs.sort(key=lambda run: -run["cores"])
    steps = [[step["name"] for step in run["steps"]] for run in runs]
    if any(names != steps[0] for names in steps):
        raise AgstixError("the budget measurements did not run the same steps")
    return runs


def _signoff_seconds(run: dict) -> float:
    for step in run["steps"]:
        if step["command"] == "signoff run":
            return step["seconds"]
    raise AgstixError(f"the {run['cores']}-core budget measurement has no signoff run step")


def report_text(runs: list, cells: list) -> str:
    columns = " | ".join(f"{run['cores']} cores (s)" for run in runs)
    rule = "|".join("---:" for _ in runs)
    lines = [
        "# Time budget",
        "",
        "<!-- Generated by `make budget` (agstix/budget.py) from runs on this machine; do not edit by hand. -->",
        "",
        "Each column is one run of every step, once and in order, on the cores that the run was given "
        "(the narrower run under `taskset`). The apt packages that `.ci/run` installs are not timed here.",
        "",
    ]
    lines += [f"- {run['cores']} cores: {run['date']}, commit {run['commit']}, signoff verdict {run['verdict']}" for run in runs]
    lines += ["", f"| Step | Command | {columns} |", f"|---|---|{rule}|"]
    for index, step in enumerate(runs[0]["steps"]):
        lines.append(f"| {step['name']} | `{step['command']}` | "
                     + " | ".join(f"{run['steps'][index]['seconds']:.1f}" for run in runs) + " |")
    lines.append("| total | | " + " | ".join(f"{sum(step['seconds'] for step in run['steps']):.1f}" for run in runs) + " |")

    with_faults = [_signoff_seconds(run) for run in runs]
    lines += ["", "## signoff run and its faults", "",
              "Each fault plants a bug in a copy of the project and runs a check there. The run without them takes "
              "`--only` with every other check.", "",
              f"| signoff run | {columns} |", f"|---|{rule}|",
              "| with the faults | " + " | ".join(f"{seconds:.1f}" for seconds in with_faults) + " |",
              "| without them | " + " | ".join(f"{run['without_faults']:.1f}" for run in runs) + " |",
              f"| added by the {runs[0]['faults']} faults | "
              + " | ".join(f"{seconds - run['without_faults']:.1f}" for seconds, run in zip(with_faults, runs)) + " |"]
    lines += ["", "## signoff run by check", "",
              "Times are signoff's own, from its report.json. signoff runs its checks side by side, so they add up to more than the run.",
              "", f"| Check | Status | {columns} |", f"|---|---|{rule}|"]
    names = sorted(runs[0]["checks"], key=lambda name: -runs[0]["checks"][name]["seconds"])
    for run in runs:
        if set(run["checks"]) != set(names):
            raise AgstixError(f"the {run['cores']}-core run of signoff has other checks than the {runs[0]['cores']}-core run")
    for name in names:
        lines.append(f"| {name} | {runs[0]['checks'][name]['status']} | "
                     + " | ".join(f"{run['checks'][name]['seconds']:.1f}" for run in runs) + " |")

    from . import char
    listed = list(char.load_corners())
    corners = sorted(runs[0]["char"]["seconds"], key=lambda name: (listed.index(name) if name in listed else len(listed), name))
    for run in runs:
        if {corner: set(cells) for corner, cells in run["char"]["seconds"].items()} != \
                {corner: set(cells) for corner, cells in runs[0]["char"]["seconds"].items()}:
            raise AgstixError(f"the {run['cores']}-core run characterised other cells or corners than the {runs[0]['cores']}-core run")
    workers = ", ".join(f"{run['char']['workers']} at a time in the {run['cores']}-core run" for run in runs)
    lines += ["", "## Characterisation by cell and corner", "",
              "Each figure is the ngspice time of one cell at one corner, summed over its decks (one for each of the seven "
              f"input slews and one for the leakage states), each on one core. The decks ran {workers}.", "",
              f"| Cell | Corner | {columns} |", f"|---|---|{rule}|"]
    for corner in corners:
        for cell in sorted(runs[0]["char"]["seconds"][corner]):
            lines.append(f"| {cell} | {corner} | " + " | ".join(f"{run['char']['seconds'][corner][cell]:.1f}" for run in runs) + " |")

    from . import netlist, rules
    site = rules.load(ROOT / "rules" / "sg13g2.yaml").kit("site_width") / 1000
    partners = {}
    library = netlist.load_library(ROOT / "cells" / "library.yaml")
    for cell in cells:
        entry = library[cell]
        partners[cell] = [entry["partner"]] + ([entry["lower_partner"]] if entry.get("lower_partner") else [])
    kit = kit_widths({name for names in partners.values() for name in names})
    lines += ["", "## Cell widths", "",
              "Widths are read from the built LEF and from the kit's sg13g2_stdcell.lef.", "",
              "| Cell | Width (um) | Sites | Kit cell | Kit width (um) |", "|---|---:|---:|---|---:|"]
    for cell in cells:
        width = lef_width(ROOT / "build" / "views" / "lef" / f"{cell}.lef")
        for number, partner in enumerate(partners[cell]):
            first = f"{cell} | {width:.2f} | {round(width / site)}" if number == 0 else " | |"
            lines.append(f"| {first} | {partner} | {kit[partner]:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m agstix.budget")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("measure", help="time every CI step on the cores this process may use")
    command.add_argument("--cells", required=True, help="cell names, separated by spaces")
    command.add_argument("-o", "--output", type=Path, required=True)
    command = commands.add_parser("report", help="write the budget report from measurements")
    command.add_argument("runs", nargs="+", type=Path)
    command.add_argument("--cells", required=True, help="cell names, separated by spaces")
    command.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    if args.command == "measure":
        write_text(args.output, json.dumps(measure(args.cells.split()), indent=1) + "\n")
    else:
        write_text(args.output, report_text(_runs(args.runs), args.cells.split()))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    try:
        main()
    except AgstixError as error:
        print(f"budget: error: {error}", file=sys.stderr)
        sys.exit(2)
