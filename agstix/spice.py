"""Extracted netlists and batch ngspice runs, shared by the characteriser and the reports."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .errors import AgstixError

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class SpiceError(AgstixError):
    pass


# extracted netlists

@dataclass
class Extracted:
    path: Path
    cell: str
    ports: tuple
    devices: int
    capacitors: list

    def coupling(self, first: str, second: str) -> float:
        values = [farads for _, one, other, farads in self.capacitors if {one, other} == {first, second}]
        if not values:
            raise SpiceError(f"{self.path}: no coupling entry between {first} and {second}")
        return sum(values)

    def wiring(self, net: str) -> float:
        values = [farads for _, one, other, farads in self.capacitors if net in (one, other)]
        if not values:
            raise SpiceError(f"{self.path}: no wiring capacitance on {net}")
        return sum(values)


def _farads(path, number, text):
    if not NUMBER.fullmatch(text):
        raise SpiceError(f"{path} line {number}: capacitance {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise SpiceError(f"{path} line {number}: capacitance {text} is not a finite positive value")
    return value


def read_extracted(path, cell: str, ports=("A", "Y", "VDD", "VSS")) -> Extracted:
    """One flat subcircuit as signoff extracts it: devices and Cw capacitors, nothing else."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"extracted netlist {path} is missing; run `signoff extract signoff/agstix.toml {cell}`")
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except UnicodeDecodeError as error:
        raise SpiceError(f"{path} is not UTF-8 text: {error}") from None

    found, devices, capacitors, ended = None, 0, [], False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if ended:
            raise SpiceError(f"{path} line {number}: text after .ends")
        keyword = words[0].lower()
        if keyword == ".subckt":
            if found is not None or len(words) < 3 or words[1] != cell:
                raise SpiceError(f"{path} line {number}: expected one .subckt {cell} with its ports")
            found = tuple(words[2:])
        elif found is None:
            raise SpiceError(f"{path} line {number}: {words[0]} before .subckt {cell}")
        elif keyword == ".ends":
            if words[1:] not in ([], [cell]):
                raise SpiceError(f"{path} line {number}: .ends names {' '.join(words[1:])}, not {cell}")
            ended = True
        elif keyword.startswith("x") and len(words) >= 6 and all("=" in word for word in words[6:]):
            devices += 1
        elif keyword.startswith("c") and len(words) == 4:
            capacitors.append((words[0], words[1], words[2], _farads(path, number, words[3])))
        else:
            raise SpiceError(f"{path} line {number}: cannot read {line.strip()!r}")

    if found is None or not ended:
        raise SpiceError(f"{path}: no complete .subckt {cell} ... .ends")
    missing = [port for port in ports if port not in found]
    if missing:
        raise SpiceError(f"{path}: subcircuit {cell} lacks ports {', '.join(missing)}")
    if not devices:
        raise SpiceError(f"{path}: subcircuit {cell} holds no devices")
    return Extracted(path, cell, found, devices, capacitors)


# ngspice

def number(value: float) -> str:
    return f"{value:.6g}"


def tail(text: str, lines: int = 15) -> str:
    return "\n".join(text.strip().splitlines()[-lines:])


def run_ngspice(deck: str, folder: Path, netlist_path: Path, ngspice: str = "ngspice") -> str:
    """One batch run in a fresh folder of its own, on one thread; the standard output.

    No time limit is set: every deck ends at a fixed simulated time, and a wall-clock limit would
    depend on how loaded the machine is.
    """
    executable = shutil.which(ngspice)
    if executable is None:
        raise SpiceError(f"ngspice ({ngspice}) is not on PATH")
    if not SPICEINIT.is_file():
        raise SpiceError(f"the kit's {SPICEINIT} is missing")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    shutil.copy(netlist_path, folder / netlist_path.name)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run([executable, "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "ngspice.out").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise SpiceError(f"ngspice failed in {folder} (exit {run.returncode}):\n{tail(run.stdout + run.stderr)}")
    return run.stdout
