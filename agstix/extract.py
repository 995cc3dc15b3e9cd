"""signoff's extraction of drawn cells, with a digest of the GDS that each netlist was made from.

`agstix extract` runs `signoff extract` on one cell at a time through signoff/cell.toml, which takes the
GDS and CDL that `agstix build` wrote, and records the GDS's SHA-256 beside the netlist. The
characteriser compares that digest with the GDS as it is now, so a netlist of an older layout is refused.
"""

import hashlib
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import netlist
from .errors import AgstixError
from .files import write_text

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = "signoff/cell.toml"
DEFAULT_BUILD = Path("build")
DIGEST = re.compile(r"([0-9a-f]{64})  (\S.*)")


class ExtractError(AgstixError):
    pass


def gds_path(name: str, build: Path) -> Path:
    return Path(build) / "gds" / f"{name}.gds"


def netlist_path(name: str, build: Path) -> Path:
    return Path(build) / "extracted" / f"{name}.spice"


def digest_path(name: str, build: Path) -> Path:
    return Path(build) / "extracted" / f"{name}.gds.sha256"


def command(name: str, build: Path) -> str:
    """The command that extracts a cell into a build folder and records its digest."""
    return f"agstix extract {name}" + ("" if Path(build) == DEFAULT_BUILD else f" --out {build}")


def sha256(path: Path) -> str:
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except FileNotFoundError:
        raise ExtractError(f"{path} is missing") from None


# the record beside the netlist

def recorded(name: str, build: Path) -> str:
    """The digest recorded when the cell was last extracted."""
    path = digest_path(name, build)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ExtractError(f"{netlist_path(name, build)} has no record of the GDS it was extracted from; "
                           f"run `{command(name, build)}`") from None
    except UnicodeDecodeError:
        raise ExtractError(f"{path}: cannot read it as a digest line; run `{command(name, build)}`") from None
    match = DIGEST.fullmatch(text.rstrip("\n"))
    if not match or text.count("\n") != 1:
        raise ExtractError(f"{path}: expected one line of a SHA-256 digest and a GDS path; run `{command(name, build)}`")
    return match.group(1)


def require_current(name: str, build: Path) -> None:
    """Stop unless the cell's extracted netlist was made from its GDS as it is now."""
    extracted = netlist_path(name, build)
    if not extracted.is_file():
        raise ExtractError(f"extracted netlist {extracted} is missing; run `{command(name, build)}`")
    gds = gds_path(name, build)
    if not gds.is_file():
        raise ExtractError(f"{gds} is missing; run `agstix build {name}` and then `{command(name, build)}`")
    if recorded(name, build) != sha256(gds):
        raise ExtractError(f"{extracted} was extracted from an older {gds}; run `{command(name, build)}`")


# extraction

def extract(name: str, build: Path, signoff: str = "signoff") -> Path:
    """Extract one drawn cell into BUILD/extracted and record the digest of the GDS it was made from; the record's path."""
    build = Path(build)
    gds = gds_path(name, build)
    cdl = build / "views" / "cdl" / f"{name}.cdl"
    for path in (gds, cdl):
        if not path.is_file():
            raise ExtractError(f"{path} is missing; run `agstix build {name}` first")
    executable = shutil.which(signoff)
    if executable is None:
        raise ExtractError(f"{signoff} is not on PATH; agstix extract runs `signoff extract`")

    # Drop the old record first, so that a failed extraction leaves a netlist that char refuses.
    digest_path(name, build).unlink(missing_ok=True)
    before = sha256(gds)
    folder = build.resolve()
    run = subprocess.run([executable, "extract", CONFIGURATION, "-D", f"cell={name}", "-D", f"build={folder}",
                          "--to", str(folder / "extracted"), "--out", str(folder / "signoff" / f"cell.extract.{name}"),
                          name], cwd=ROOT)
    if run.returncode:
        raise ExtractError(f"signoff extract failed on {name} (exit {run.returncode}); its log is in "
                           f"{build / 'signoff' / f'cell.extract.{name}'}")
    if not netlist_path(name, build).is_file():
        raise ExtractError(f"signoff extract wrote no {netlist_path(name, build)}")
    if sha256(gds) != before:
        raise ExtractError(f"{gds} changed while {name} was extracted; run `{command(name, build)}` again")
    return write_text(digest_path(name, build), f"{before}  {gds}\n")


def add_arguments(parser):
    parser.add_argument("cells", nargs="+", help="names such as inv_6 or agstix_inv_5, drawn by agstix build")
    parser.add_argument("--out", type=Path, default=DEFAULT_BUILD, help="build folder (default: build)")


def run(args):
    names = list(dict.fromkeys(netlist.resolve(name, args.library).name for name in args.cells))
    workers = min(len(names), len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        digests = list(pool.map(lambda name: extract(name, args.out), names))
    for path in digests:
        print(f"recorded {path}")
