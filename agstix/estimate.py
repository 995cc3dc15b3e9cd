"""The study's netlist of a sized cell before it is extracted: its fingers as drawn, and wiring by estimate.

Each finger is one ng=1 device with pre_layout=0, as signoff's extraction writes it, and its drain and
source take the diffusion that the compactor places, split between neighbours as Magic splits it. Wiring
between each pair of nets is a straight line in the gate columns of the stages, fitted to signoff's
extraction of inverters and buffers drawn at starting sizes.
"""

import itertools
import json
import math
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy

from . import build, netlist
from .errors import AgstixError
from .spice import read_netlist

# cells that the wiring fit is drawn from: every drive that the sweep draws, at the kit's ratio
CALIBRATION_DRIVES = {"inv": range(1, 17), "buf": range(2, 17)}
STARTING_UNIT = {"wp": 1120, "wn": 740}
STARTING_LENGTH = 130
STARTING_TAPER = 4


class EstimateError(AgstixError):
    pass


# roles

def roles(function: str, output: str) -> dict:
    """Net name by role: the input, the inner net of a two-stage cell, the output and the rails."""
    found = {"input": "A", "output": output, "VDD": "VDD", "VSS": "VSS"}
    if len(netlist.FUNCTIONS[function]) == 2:
        found["inner"] = netlist.FUNCTIONS[function][1]
    return found


def family(function: str) -> str:
    """Cells of one family share a fit: the clock buffer is drawn by the buffer's generator."""
    return "inv" if len(netlist.FUNCTIONS[function]) == 1 else "buf"


def pairs(function: str) -> list:
    names = sorted(roles(function, "Y"))
    return [pair for pair in itertools.combinations(names, 2)]


def columns(cell) -> list:
    """Gate columns of each stage, first stage first."""
    return [len(stage.columns) for stage in cell.placement.stages]


# starting sizes for the fit

def starting_spec(function: str, drive: int) -> netlist.Spec:
    output = {key: value * drive for key, value in STARTING_UNIT.items()}
    if function == "inv":
        stages = (output,)
    else:
        stages = ({key: value // STARTING_TAPER for key, value in output.items()}, output)
    name = f"{netlist.PREFIX}{function}_{drive}"
    return netlist.Spec(name, function, drive, STARTING_LENGTH, stages, Fraction(1), "starting sizes of the wiring fit", name)


def calibration_specs() -> list:
    return [starting_spec(function, drive) for function, drives in CALIBRATION_DRIVES.items() for drive in drives]


# the fit

@dataclass(frozen=True)
class Wiring:
    """Per family, per pair of roles: a constant and a farad per gate column of each stage."""

    coefficients: dict
    source: str

    def capacitance(self, function: str, counts: list) -> dict:
        fit = self.coefficients.get(family(function))
        if fit is None:
            raise EstimateError(f"the wiring fit {self.source} has no {family(function)} family")
        found = {}
        for pair in pairs(function):
            key = "-".join(pair)
            if key not in fit:
                raise EstimateError(f"the wiring fit {self.source} has no {key} pair for {family(function)}")
            terms = fit[key]
            if len(terms) != len(counts) + 1:
                raise EstimateError(f"the wiring fit {self.source}: {key} has {len(terms)} terms for {len(counts)} stages")
            found[pair] = max(terms[0] + sum(term * count for term, count in zip(terms[1:], counts)), 0.0)
        return found


def pair_capacitance(extracted, names: dict) -> dict:
    """Extracted capacitance between each pair of roles, in farads."""
    by_net = {net: role for role, net in names.items()}
    found = {}
    for capacitor in extracted.capacitors:
        try:
            pair = tuple(sorted((by_net[capacitor.first], by_net[capacitor.second])))
        except KeyError as error:
            raise EstimateError(f"{extracted.path}: capacitor {capacitor.name} ends on net {error.args[0]}, "
                                "which has no role") from None
        found[pair] = found.get(pair, 0.0) + capacitor.farads
    return found


def fit(samples: list, source: str) -> Wiring:
    """Least squares per family and pair over (function, stage columns, pair capacitances) samples."""
    coefficients = {}
    for name in ("inv", "buf"):
        chosen = [sample for sample in samples if family(sample[0]) == name]
        if not chosen:
            raise EstimateError(f"no {name} cells to fit the wiring to")
        stages = len(chosen[0][1])
        if len(chosen) < stages + 2:
            raise EstimateError(f"{len(chosen)} {name} cells are too few to fit {stages + 1} terms")
        matrix = numpy.array([[1.0, *counts] for _, counts, _ in chosen])
        coefficients[name] = {}
        for pair in pairs(chosen[0][0]):
            values = numpy.array([found.get(pair, 0.0) for _, _, found in chosen])
            terms, *_ = numpy.linalg.lstsq(matrix, values, rcond=None)
            coefficients[name]["-".join(pair)] = [float(term) for term in terms]
    return Wiring(coefficients, source)


def calibrate(drawn: Path, extracted: Path, source: str) -> Wiring:
    samples = []
    for spec in calibration_specs():
        cell = build.make(spec)
        output = cell.circuit.ports[0]
        found = read_netlist(extracted / f"{spec.name}.spice", spec.name, "Cw", ports=("A", "VDD", "VSS"),
                             capacitors_needed=True)
        samples.append((spec.function, columns(cell), pair_capacitance(found, roles(spec.function, output))))
    return fit(samples, source)


def save(wiring: Wiring, path: Path):
    path.write_text(json.dumps({"source": wiring.source, "coefficients": wiring.coefficients}, indent=1) + "\n")


def load(path: Path) -> Wiring:
    try:
        data = json.loads(Path(path).read_text())
        wiring = Wiring(data["coefficients"], data["source"])
    except FileNotFoundError:
        raise EstimateError(f"wiring fit {path} is missing; `make study` writes it first") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise EstimateError(f"wiring fit {path} cannot be read: {error}") from None
    check_finite(wiring)
    return wiring


# diffusion

def _regions_by_finger(cell) -> dict:
    """(row, column, side) -> (region width in nm, fingers sharing it)."""
    placement = cell.placement
    gates, length = placement.gates, placement.gate_length
    strips = {row: [strip for strip in placement.strips if strip.row == row] for row in ("p", "n")}
    found = {}
    for region in placement.regions:
        if region.left is not None and region.right is not None:
            width = gates[region.right] - gates[region.left] - length
            found[(region.row, region.left, "right")] = (width, 2)
            found[(region.row, region.right, "left")] = (width, 2)
        elif region.right is not None:
            strip = next(strip for strip in strips[region.row] if strip.first == region.right)
            found[(region.row, region.right, "left")] = (gates[region.right] - strip.left, 1)
        else:
            strip = next(strip for strip in strips[region.row] if strip.last == region.left)
            found[(region.row, region.left, "right")] = (strip.right - gates[region.left] - length, 1)
    return found


def junction(width_nm: int, finger_nm: int, sharing: int) -> tuple:
    """Area in m^2 and perimeter in m of one finger's share of a diffusion region, gate edges counted."""
    width, finger = width_nm * 1e-9, finger_nm * 1e-9
    return width * finger / sharing, (2 * width + 2 * finger) / sharing


def device_lines(cell) -> list:
    regions = _regions_by_finger(cell)
    devices = {device.name: device for device in cell.circuit.devices}
    lines = []
    for row in ("p", "n"):
        for column, finger in enumerate(cell.diagram.row(row)):
            device = devices[finger.device]
            if {finger.left, finger.right} != {device.drain, device.source}:
                raise EstimateError(f"{cell.name}: finger {column} of {device.name} joins {finger.left} and "
                                    f"{finger.right}, not its drain and source")
            sides = {"left": finger.left, "right": finger.right}
            drain_side = "left" if finger.left == device.drain else "right"
            source_side = "right" if drain_side == "left" else "left"
            drain_width, drain_sharing = regions[(row, column, drain_side)]
            source_width, source_sharing = regions[(row, column, source_side)]
            drain_area, drain_perimeter = junction(drain_width, finger.w, drain_sharing)
            source_area, source_perimeter = junction(source_width, finger.w, source_sharing)
            lines.append(" ".join([
                f"X{len(lines)}", sides[drain_side], finger.gate, sides[source_side], device.bulk, device.model,
                f"ad={drain_area * 1e12:.6g}p", f"pd={drain_perimeter * 1e6:.6g}u",
                f"as={source_area * 1e12:.6g}p", f"ps={source_perimeter * 1e6:.6g}u",
                f"w={finger.w / 1000:g}u", f"l={finger.l / 1000:g}u", "pre_layout=0"]))
    return lines


def spice_text(cell, function: str, wiring: Wiring) -> str:
    """A flat subcircuit in the form of signoff's extraction, which the characteriser's deck reads."""
    output = cell.circuit.ports[0]
    names = roles(function, output)
    lines = [f"* {cell.name}, the study's estimate: drawn fingers and diffusion, wiring from {wiring.source}",
             f".subckt {cell.name} {' '.join(cell.circuit.ports)}"]
    lines += device_lines(cell)
    for number, (pair, farads) in enumerate(sorted(wiring.capacitance(function, columns(cell)).items())):
        if farads > 0:
            lines.append(f"Cw{number} {names[pair[0]]} {names[pair[1]]} {farads:.5g}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def check_finite(wiring: Wiring):
    for name, fit_pairs in wiring.coefficients.items():
        for key, terms in fit_pairs.items():
            if not all(isinstance(term, float) and math.isfinite(term) for term in terms):
                raise EstimateError(f"wiring fit {wiring.source}: {name} {key} holds a term that is not a number")
