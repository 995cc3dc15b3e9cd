import argparse
import os
import signal
import sys
import threading
from contextlib import contextmanager
from pathlib import Path

from .errors import AgstixError, Interrupted

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RULES = ROOT / "rules" / "sg13g2.yaml"
DEFAULT_LIBRARY = ROOT / "cells" / "library.yaml"
BUILD = Path("build")
TYPICAL_LIBERTY = BUILD / "lib" / "agstix_typ_1p20V_25C.lib"


def _rules(args):
    from . import rules
    platform = args.platform or (Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" if os.environ.get("FLOW_HOME") else None)
    rules.write_table(Path(args.kit), Path(args.output), platform)


def _resolve_all(names, library, rule_table):
    """Every name is resolved before any work, so that a bad one stops the command with nothing written."""
    from . import netlist
    return [netlist.resolve(name, library, rule_table) for name in names]


def _netlist(args):
    from . import build, files
    for spec in _resolve_all(args.cells, args.library, args.rules):
        cell = build.make(spec, args.rules)
        files.write_text(build.paths(cell.name, args.out)["cdl"], cell.cdl())


def _stick(args):
    from . import build
    spec, = _resolve_all([f"{args.function}_{args.drive}"], args.library, args.rules)
    text = build.make(spec, args.rules).stick()
    if args.show:
        print(text, end="")


def _build(args):
    from . import build
    for spec in _resolve_all(args.cells, args.library, args.rules):
        build.write(build.make(spec, args.rules), args.out, args.writer)


def _extract(args):
    from . import extract
    extract.run(args)


def _check(args):
    raise AgstixError("agstix has no check command; checking is `signoff run signoff/agstix.toml`, from the project's root")


def _char(args):
    from . import char
    char.run(args)


def _compare(args):
    from . import compare
    compare.main_command(args)


def _verilog(args):
    from . import verilog
    verilog.write(args.lib, args.out)


def _datasheet(args):
    from . import datasheet
    datasheet.run(args)


def _terminate(number, frame):
    raise Interrupted("terminated", 128 + number)


@contextmanager
def _stopping_on_terminate():
    """SIGTERM stops a command as Ctrl-C does, so that char kills its ngspice runs on either."""
    if threading.current_thread() is not threading.main_thread() or signal.getsignal(signal.SIGTERM) != signal.SIG_DFL:
        yield
        return
    previous = signal.signal(signal.SIGTERM, _terminate)
    try:
        yield
    finally:
        signal.signal(signal.SIGTERM, previous)


def _parser():
    parser = argparse.ArgumentParser(prog="agstix", description="Standard cells for IHP SG13G2 from Hdl21 netlists.")
    parser.add_argument("--library", type=Path, default=DEFAULT_LIBRARY, help="cell table (default: cells/library.yaml)")
    parser.add_argument("--rules", type=Path, default=DEFAULT_RULES, help="rule table (default: rules/sg13g2.yaml)")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("rules", help="read rule values and row values from the kit")
    command.add_argument("--kit", required=True, help="the kit, such as $PDK_ROOT/ihp-sg13g2")
    command.add_argument("--platform", type=Path, help="the flow's ihp-sg13g2 platform (default: $FLOW_HOME/platforms/ihp-sg13g2)")
    command.add_argument("-o", "--output", required=True)
    command.set_defaults(run=_rules)

    command = commands.add_parser("netlist", help="write the CDL view of cells")
    command.add_argument("cells", nargs="+", help="names such as inv_6 or agstix_inv_6; any drive of a function can be named")
    command.add_argument("--out", type=Path, default=BUILD, help="build folder (default: build)")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("stick", help="fold, order and check the stick diagram of a cell")
    command.add_argument("function", help="a function of the cell table, such as inv")
    command.add_argument("--drive", type=int, required=True)
    command.add_argument("--show", action="store_true", help="print the diagram")
    command.set_defaults(run=_stick)

    command = commands.add_parser("build", help="draw cells into build/gds and write their CDL and LEF")
    command.add_argument("cells", nargs="+", help="names such as inv_6 or agstix_inv_6; any drive of a function can be named")
    command.add_argument("--out", type=Path, default=BUILD, help="build folder (default: build)")
    command.add_argument("--writer", choices=("klayout", "gdstk"), default="klayout")
    command.set_defaults(run=_build)

    command = commands.add_parser("extract", help="extract drawn cells with signoff and record the GDS they came from")
    from . import extract
    extract.add_arguments(command)
    command.set_defaults(run=_extract)

    command = commands.add_parser("check", help="where the checks are: signoff run signoff/agstix.toml")
    command.add_argument("rest", nargs=argparse.REMAINDER, help=argparse.SUPPRESS)
    command.set_defaults(run=_check)

    command = commands.add_parser("char", help="characterise the extracted cells into Liberty at each corner")
    from . import char
    char.add_arguments(command)
    command.set_defaults(run=_char)

    command = commands.add_parser("verilog", help="write a behavioural Verilog model of every cell of a Liberty")
    command.add_argument("--lib", type=Path, default=TYPICAL_LIBERTY,
                         help="the typical Liberty (default: build/lib/agstix_typ_1p20V_25C.lib)")
    command.add_argument("--out", type=Path, default=BUILD, help="build folder; models go to its views/verilog (default: build)")
    command.set_defaults(run=_verilog)

    command = commands.add_parser("compare", help="set a cell beside its kit partner at the reference point")
    from . import compare
    compare.add_arguments(command)
    command.set_defaults(run=_compare)

    command = commands.add_parser("datasheet", help="write a cell's data sheet and its plot from the views")
    from . import datasheet
    datasheet.add_arguments(command)
    command.set_defaults(run=_datasheet)
    return parser


def main(argv=None):
    try:
        with _stopping_on_terminate():
            args = _parser().parse_args(argv)
            args.run(args)
    except KeyboardInterrupt as error:
        stop = Interrupted.of(error)
        print(f"agstix: {stop.message}", file=sys.stderr)
        return stop.status
    except AgstixError as error:
        print(f"agstix: error: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"agstix: error: {where}{error.strerror or error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
