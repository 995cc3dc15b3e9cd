import argparse
import os
import sys
from pathlib import Path

from .errors import AgstixError

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RULES = ROOT / "rules" / "sg13g2.yaml"
DEFAULT_LIBRARY = ROOT / "cells" / "library.yaml"
BUILD = Path("build")


def _rules(args):
    from . import rules
    platform = args.platform or (Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" if os.environ.get("FLOW_HOME") else None)
    rules.write_table(Path(args.kit), Path(args.output), platform)


def _netlist(args):
    from . import netlist
    for name in args.cells:
        cell = netlist.resolve(name, args.library)
        netlist.write_cdl(cell, BUILD / "views" / "cdl" / f"{cell}.cdl", args.library, args.rules)


def _stick(args):
    from . import stick
    text = stick.command(args.function, args.drive, args.library, args.rules)
    if args.show:
        print(text)


def _build(args):
    from . import build
    for name in args.cells:
        build.build(name, library=args.library, rule_table=args.rules, writer=args.writer)


def main(argv=None):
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
    command.add_argument("cells", nargs="+")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("stick", help="fold, order and check the stick diagram of a cell")
    command.add_argument("function", help="inv, buf or clkbuf")
    command.add_argument("--drive", type=int, required=True)
    command.add_argument("--show", action="store_true", help="print the diagram")
    command.set_defaults(run=_stick)

    command = commands.add_parser("build", help="draw cells into build/gds and write their LEF")
    command.add_argument("cells", nargs="+")
    command.add_argument("--writer", choices=("klayout", "gdstk"), default="klayout")
    command.set_defaults(run=_build)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except AgstixError as error:
        print(f"agstix: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
