"""Extracted netlists and batch ngspice runs, shared by the characteriser and the reports."""

import math
import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path

from .errors import AgstixError

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class SpiceError(AgstixError):
    pass


# extracted netlists

# the kit's low-voltage devices, the only ones that an extracted cell may hold
DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

SCALED = re.compile(rf"({NUMBER.pattern})(meg|[tgkmunpfa])?", re.IGNORECASE)
SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text: str) -> float | None:
    """A SPICE number with an optional scale letter, or None."""
    match = SCALED.fullmatch(text)
    if not match:
        return None
    scale = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALES[scale]


@dataclass
class Device:
    name: str
    nets: tuple
    model: str
    parameters: list


@dataclass
class Capacitor:
    name: str
    first: str
    second: str
    farads: float


@dataclass
class Resistor:
    name: str
    first: str
    second: str
    ohms: float


@dataclass
class Extracted:
    path: Path
    cell: str
    ports: tuple
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)

    def nets(self) -> set:
        found = set(self.ports)
        for device in self.devices:
            found.update(device.nets)
        for capacitor in self.capacitors:
            found.update((capacitor.first, capacitor.second))
        return found

    def coupling(self, first: str, second: str) -> float:
        values = [capacitor.farads for capacitor in self.capacitors if {capacitor.first, capacitor.second} == {first, second}]
        if not values:
            raise SpiceError(f"{self.path}: no coupling entry between {first} and {second}")
        return sum(values)

    def wiring(self, net: str) -> float:
        """Every capacitor on the net, to whatever lies at its other end."""
        values = [capacitor.farads for capacitor in self.capacitors if net in (capacitor.first, capacitor.second)]
        if not values:
            raise SpiceError(f"{self.path}: no wiring capacitance on {net}")
        return sum(values)

    def total(self) -> float:
        return sum(capacitor.farads for capacitor in self.capacitors)


def _statements(path: Path, cell: str, hint: str | None = None) -> list:
    """(line number, words) of every statement, + continuations joined and comment lines dropped."""
    if not path.is_file():
        if hint is None:
            hint = f"agstix extract {cell}" if cell.startswith("agstix_") else f"signoff extract signoff/agstix.toml {cell}"
        raise SpiceError(f"extracted netlist {path} is missing; run `{hint}`")
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except UnicodeDecodeError as error:
        raise SpiceError(f"{path} is not UTF-8 text: {error}") from None
    statements = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not statements:
                raise SpiceError(f"{path} line {number}: a continuation line follows no statement")
            statements[-1][1].extend(line.strip()[1:].split())
            continue
        statements.append((number, words))
    return statements


def _farads(where: str, text: str, scaled: bool) -> float:
    value = spice_number(text) if scaled else (float(text) if NUMBER.fullmatch(text) else None)
    if value is None:
        raise SpiceError(f"{where}: capacitance {text!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise SpiceError(f"{where}: capacitance {text} is not a finite positive value")
    return value


def _ohms(where: str, text: str) -> float:
    value = spice_number(text)
    if value is None or not math.isfinite(value) or value <= 0:
        raise SpiceError(f"{where}: resistance {text!r} is not a finite positive number")
    return value


def _device(where: str, words: list, net) -> Device:
    parameters = [word.split("=", 1) for word in words[6:]]
    if any(len(pair) != 2 or not pair[0] or spice_number(pair[1]) is None for pair in parameters):
        raise SpiceError(f"{where}: device {words[0]} has a parameter that is not name=number: {' '.join(words[6:])}")
    return Device(words[0], tuple(net(word) for word in words[1:5]), words[5], parameters)


def read_netlist(path, cell: str, capacitor_prefix: str = "C", scaled: bool = False, net=str,
                 ports=(), capacitors_needed: bool = False, resistor_prefix: str | None = None,
                 hint: str | None = None) -> Extracted:
    """One flat subcircuit of the kit's MOS devices and two-terminal capacitors; anything else is refused.

    Magic's form, which signoff extract writes, has capacitances in farads without a scale letter;
    `scaled` accepts one, and `net` maps each net name as it is read. Resistors are read only where
    `resistor_prefix` names them, as in an extraction with parasitics = "rc". `hint` is the command that
    writes a missing netlist.
    """
    path = Path(path)
    extracted, ended = None, False
    for number, words in _statements(path, cell, hint):
        where = f"{path} line {number}"
        keyword = words[0].lower()
        if ended:
            raise SpiceError(f"{where}: text after .ends")
        if keyword == ".subckt":
            if extracted is not None or len(words) < 3 or words[1] != cell:
                raise SpiceError(f"{where}: expected one .subckt {cell} with its ports")
            extracted = Extracted(path, cell, tuple(net(word) for word in words[2:]))
        elif extracted is None:
            raise SpiceError(f"{where}: {words[0]} before .subckt {cell}")
        elif keyword == ".ends":
            if words[1:] not in ([], [cell]):
                raise SpiceError(f"{where}: .ends names {' '.join(words[1:])}, not {cell}")
            ended = True
        elif keyword.startswith("x") and len(words) >= 6 and words[5] in DEVICE_MODELS:
            extracted.devices.append(_device(where, words, net))
        elif keyword.startswith(capacitor_prefix.lower()) and len(words) == 4:
            extracted.capacitors.append(Capacitor(words[0], net(words[1]), net(words[2]), _farads(where, words[3], scaled)))
        elif resistor_prefix and keyword.startswith(resistor_prefix.lower()) and len(words) == 4:
            extracted.resistors.append(Resistor(words[0], net(words[1]), net(words[2]), _ohms(where, words[3])))
        else:
            raise SpiceError(f"{where}: cannot read {' '.join(words)!r}")

    if extracted is None or not ended:
        raise SpiceError(f"{path}: no complete .subckt {cell} ... .ends")
    missing = [port for port in ports if port not in extracted.ports]
    if missing:
        raise SpiceError(f"{path}: subcircuit {cell} lacks ports {', '.join(missing)}")
    if not extracted.devices:
        raise SpiceError(f"{path}: subcircuit {cell} holds no devices")
    if capacitors_needed and not extracted.capacitors:
        raise SpiceError(f"{path}: subcircuit {cell} holds no capacitor")
    return extracted


def read_extracted(path, cell: str, ports=("A", "Y", "VDD", "VSS")) -> Extracted:
    """signoff's extraction of one cell, with the ports that the caller needs."""
    return read_netlist(path, cell, ports=ports)


# ngspice

def number(value: float) -> str:
    return f"{value:.6g}"


def tail(text: str, lines: int = 15) -> str:
    return "\n".join(text.strip().splitlines()[-lines:])


# Every ngspice process is kept in RUNNING while it runs, so that an interrupt can kill and reap them
# all from the main thread. Once stop_runs() has been called, no further run starts until allow_runs().
RUNNING = set()
RUNNING_LOCK = threading.Lock()
STOPPED = threading.Event()


class Stopped(SpiceError):
    pass


def stop_runs():
    """Start no more ngspice runs, and kill and reap the running ones."""
    with RUNNING_LOCK:
        STOPPED.set()
        processes = list(RUNNING)
    for process in processes:
        process.kill()
    for process in processes:
        process.wait()


def allow_runs():
    STOPPED.clear()


def _start(command: list, **options) -> subprocess.Popen:
    with RUNNING_LOCK:
        if STOPPED.is_set():
            raise Stopped("ngspice runs were stopped")
        process = subprocess.Popen(command, **options)
        RUNNING.add(process)
    return process


def run_ngspice(deck: str, folder: Path, netlist_path: Path, ngspice: str = "ngspice") -> str:
    """One batch run in a fresh folder of its own, on one thread; the standard output.

    No time limit is set: every deck ends at a fixed simulated time, and a wall-clock limit would
    depend on how loaded the machine is.
    """
    if STOPPED.is_set():
        raise Stopped("ngspice runs were stopped")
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
    process = _start([executable, "-b", "deck.sp"], cwd=folder, env=environment,
                     stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        stdout, stderr = process.communicate()
    except BaseException:
        # an interrupt in the thread that waits, as where a report runs one deck from the main thread
        process.kill()
        process.wait()
        raise
    finally:
        with RUNNING_LOCK:
            RUNNING.discard(process)
    if STOPPED.is_set():
        raise Stopped(f"ngspice in {folder} was stopped")
    (folder / "ngspice.out").write_text(stdout + stderr)
    if process.returncode:
        raise SpiceError(f"ngspice failed in {folder} (exit {process.returncode}):\n{tail(stdout + stderr)}")
    return stdout
