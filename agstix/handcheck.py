"""Hand figures for a cell's input capacitance and switching energy, set beside the characterised ones.

Gate capacitances come from the devices of the cell's CDL and the oxide, overlap and fringe terms of
the kit's PSP 103 model cards at the corner. Junction areas and wiring capacitances come from Magic's
extraction. The characterised numbers are read from a built Liberty, so that a wrong edge, a lost
C_load V^2 or a factor of 2 in the characteriser shows up as a failed check.
"""

import argparse
import ast
import datetime
import math
import operator
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import char, liberty, netlist, rules
from .circuit import NMOS, PMOS
from .errors import AgstixError
from .files import write_text
from .spice import read_extracted, spice_number
from .synthesis import SUPPLIES
from .template import Template

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CORNER_LIBRARY = Path("libs.tech") / "ngspice" / "models" / "cornerMOSlv.lib"

EPSILON_0 = 8.8541878128e-12
UNIT = 1e-6

# the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits instantiate these cards when rfmode=0, their default
CARDS = {NMOS: "sg13g2_lv_nmos_psp", PMOS: "sg13g2_lv_pmos_psp"}

# the rail that the energy of an edge is drawn from, which is also the PMOS bulk
SUPPLY_NET = SUPPLIES[PMOS]

# Magic's extraction gives every finger as a device of its own with pre_layout=0, and the characteriser
# simulates that netlist, so the cards' expressions in ng and pre_layout are evaluated as it sees them.
INSTANCE = {"ng": 1.0, "pre_layout": 0.0, "rfmode": 0.0}
KIT_DEFAULTS = {"ng": 1.0, "pre_layout": 1.0, "rfmode": 0.0}

GATE_PARAMETERS = ("toxo", "epsroxo", "toxovo", "lov", "lap", "dlq", "wot", "dwq", "lvaro", "lvarl", "lvarw",
                   "wvaro", "wvarl", "wvarw", "cfrw", "cgbovl")
JUNCTION_PARAMETERS = ("cjorbot", "cjorsti", "cjorgat", "vbirbot", "vbirsti", "vbirgat", "pbot", "psti", "pgat")

# the geometry and junction equations below are those of these switch settings
SWITCHES = {"swgeo": 1.0, "swjuncap": 3.0, "swjunasym": 0.0}

# tolerances
CAPACITANCE_BAND = (0.7, 1.3)
CYCLE_BAND = (0.9, 1.1)
EDGE_SHARE = 0.1

# The edge difference has the capacitance check's band for the same reason. Gate charge is counted at its
# full value, and the crowbar residue that the two edges leave in their difference is not counted at all.
DIFFERENCE_BAND = (0.7, 1.3)


class HandcheckError(AgstixError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    supply: float
    temperature: float

    @property
    def title(self) -> str:
        return f"{self.name} ({self.section.removeprefix('mos_')}, {self.supply:.2f} V, {self.temperature:g} C)"


CORNERS = {name: Corner(name, f"mos_{corner.process}", corner.vdd, corner.temp)
           for name, corner in char.load_corners().items()}


# expressions of the model files

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow}


def evaluate(text: str, scope: dict, where: str) -> float:
    """A number or an arithmetic expression of names in scope, as the model files write them."""
    try:
        tree = ast.parse(text.strip().strip("'").strip(), mode="eval")
    except SyntaxError:
        raise HandcheckError(f"{where}: cannot read {text!r} as a number or an expression") from None

    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name not in scope:
                raise HandcheckError(f"{where}: {text!r} uses {node.id}, which is not defined")
            return scope[name]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise HandcheckError(f"{where}: cannot evaluate {text!r}")

    try:
        result = value(tree.body)
    except (ZeroDivisionError, OverflowError):
        raise HandcheckError(f"{where}: {text!r} has no finite value") from None
    if not math.isfinite(result):
        raise HandcheckError(f"{where}: {text!r} has no finite value")
    return result


def _lines(path: Path) -> list:
    if not path.is_file():
        raise HandcheckError(f"model file {path} is missing")
    try:
        return path.read_text(encoding="utf-8").splitlines()
    except UnicodeDecodeError as error:
        raise HandcheckError(f"model file {path} is not text: {error}") from None


PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(.+?)\s*$", re.I)
INCLUDE_LINE = re.compile(r"^\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.I)


def read_corner(library: Path, section: str) -> tuple:
    """The .param values and the included files of one .LIB section of the corner library."""
    lines = _lines(library)
    start = [index for index, line in enumerate(lines) if line.split()[:2] and
             [word.lower() for word in line.split()[:2]] == [".lib", section.lower()]]
    if len(start) != 1:
        raise HandcheckError(f"{library}: expected one .LIB {section} section, found {len(start)}")

    parameters, includes = {}, []
    for number, line in enumerate(lines[start[0] + 1:], start[0] + 2):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.lower().split()[0] == ".endl":
            break
        if match := PARAM_LINE.match(text):
            parameters[match[1].lower()] = evaluate(match[2], parameters, f"{library} line {number}")
        elif match := INCLUDE_LINE.match(text):
            includes.append(library.parent / match[1])
        else:
            raise HandcheckError(f"{library} line {number}: cannot read {text!r} in section {section}")
    else:
        raise HandcheckError(f"{library}: section {section} has no .ENDL")
    return parameters, includes


def _card_text(path: Path, name: str, seen: set):
    """The statement of `.model NAME`, continuation lines joined, from the file or the files it includes."""
    if path in seen:
        return None
    seen.add(path)
    lines = _lines(path)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".model" and words[1].lower() == name.lower():
            statement = [line]
            for following in lines[index + 1:]:
                if not following.strip().startswith("+"):
                    break
                statement.append(following.strip()[1:])
            return path, " ".join(statement)
    for line in lines:
        if match := INCLUDE_LINE.match(line.strip()):
            found = _card_text(path.parent / match[1], name, seen)
            if found:
                return found
    return None


CARD_ENTRY = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")


@dataclass
class Card:
    """One PSP model card, its parameters evaluated for the corner and the extracted instances."""

    model: str
    name: str
    path: Path
    values: dict

    def __getitem__(self, parameter: str) -> float:
        return self.values[parameter]


def read_card(includes: list, model: str, name: str, corner_parameters: dict) -> Card:
    found = None
    seen = set()
    for include in includes:
        found = _card_text(include, name, seen)
        if found:
            break
    if found is None:
        raise HandcheckError(f"no file included by the corner section defines model card {name}")
    path, statement = found

    words = statement.split(None, 3)
    entries = {key.lower(): text for key, text in CARD_ENTRY.findall(words[3] if len(words) > 3 else "")}
    scope = dict(corner_parameters, **INSTANCE)
    values = {}
    for parameter in (*GATE_PARAMETERS, *JUNCTION_PARAMETERS, *SWITCHES):
        if parameter not in entries:
            raise HandcheckError(f"{path}: model card {name} has no {parameter}")
        values[parameter] = evaluate(entries[parameter], scope, f"{path}: {name} {parameter}")
    for switch, wanted in SWITCHES.items():
        if values[switch] != wanted:
            raise HandcheckError(f"{path}: {name} sets {switch}={values[switch]:g}; the hand model follows {switch}={wanted:g}")
    for parameter in ("toxo", "toxovo", "epsroxo"):
        if values[parameter] <= 0:
            raise HandcheckError(f"{path}: {name} {parameter} is not positive")
    for grading in ("pbot", "psti", "pgat"):
        if not 0 < values[grading] < 1:
            raise HandcheckError(f"{path}: {name} {grading}={values[grading]:g} is not a grading between 0 and 1")
    return Card(model, name, path, values)


@dataclass
class Models:
    corner: Corner
    library: Path
    cards: dict

    def card(self, model: str) -> Card:
        if model not in self.cards:
            raise HandcheckError(f"no model card for device model {model}")
        return self.cards[model]


def load_models(kit: Path, corner: Corner) -> Models:
    library = Path(kit) / CORNER_LIBRARY
    parameters, includes = read_corner(library, corner.section)
    if not includes:
        raise HandcheckError(f"{library}: section {corner.section} includes no model file")
    return Models(corner, library, {model: read_card(includes, model, name, parameters) for model, name in CARDS.items()})


# device geometry, as PSP 103 scales it for one finger

def _variations(card: Card, width: float, length: float) -> tuple:
    inverse_length, inverse_width = UNIT / length, UNIT / width
    return (card["lvaro"] * (1 + card["lvarl"] * inverse_length) * (1 + card["lvarw"] * inverse_width),
            card["wvaro"] * (1 + card["wvarl"] * inverse_length) * (1 + card["wvarw"] * inverse_width))


@dataclass(frozen=True)
class Finger:
    channel: float
    overlap: float
    fringe: float
    bulk_overlap: float


def finger(card: Card, width: float, length: float) -> Finger:
    """Gate capacitances of one finger of drawn width and length in metres; overlap and fringe per side."""
    c = card
    length_variation, width_variation = _variations(c, width, length)
    effective_length = length + length_variation - 2 * c["lap"] + c["dlq"]
    effective_width = width + width_variation - 2 * c["wot"] + c["dwq"]
    fringe_width = width + width_variation + c["dwq"]
    bulk_length = length + length_variation + c["dlq"]
    for label, value in (("channel length", effective_length), ("channel width", effective_width),
                         ("fringe width", fringe_width), ("gate to bulk length", bulk_length)):
        if value <= 0:
            raise HandcheckError(f"{c.path}: {c.name} gives an effective {label} of {value * 1e9:.3g} nm "
                                 f"for W={width * 1e9:g} nm, L={length * 1e9:g} nm")
    oxide = EPSILON_0 * c["epsroxo"] / c["toxo"]
    return Finger(
        channel=oxide * effective_width * effective_length,
        overlap=EPSILON_0 * c["epsroxo"] * effective_width * c["lov"] / c["toxovo"],
        fringe=c["cfrw"] * fringe_width / UNIT,
        bulk_overlap=c["cgbovl"] * bulk_length / UNIT,
    )


def junction(card: Card, area: float, perimeter: float, width: float, length: float, swing: float) -> float:
    """Charge over swing of one diffusion reverse-biased from 0 to swing, divided by swing, in farads.

    With swjuncap=3 the model takes the gate edge as the finger's effective width and the rest of the
    perimeter as the isolation edge.
    """
    c = card
    _, width_variation = _variations(c, width, length)
    gate_edge = width + width_variation - 2 * c["wot"]
    sidewall = max(perimeter - gate_edge, 0.0)
    total = 0.0
    for zero_bias, built_in, grading in ((c["cjorbot"] * area, c["vbirbot"], c["pbot"]),
                                         (c["cjorsti"] * sidewall, c["vbirsti"], c["psti"]),
                                         (c["cjorgat"] * gate_edge, c["vbirgat"], c["pgat"])):
        total += zero_bias * built_in / ((1 - grading) * swing) * ((1 + swing / built_in) ** (1 - grading) - 1)
    return total


# extracted netlists

@dataclass(frozen=True)
class ExtractedDevice:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    drain_area: float
    drain_perimeter: float
    source_area: float
    source_perimeter: float


@dataclass
class Extraction:
    path: Path
    ports: tuple
    devices: list
    capacitors: list


def _si(text: str, where: str) -> float:
    value = spice_number(text)
    if value is None:
        raise HandcheckError(f"{where}: {text!r} is not a number")
    return value


GEOMETRY = ("w", "l", "ad", "pd", "as", "ps")


def read_extraction(path, cell: str) -> Extraction:
    """Magic's extraction of the cell: devices with their diffusion, and Cw capacitors."""
    netlist = read_extracted(path, cell, ports=())
    devices = []
    for device in netlist.devices:
        where = f"{path}: device {device.name}"
        parameters = {key.lower(): value for key, value in device.parameters}
        if device.model not in CARDS:
            raise HandcheckError(f"{where} uses {device.model}, which the hand model does not know")
        for key, wanted in INSTANCE.items():
            given = _si(parameters[key], where) if key in parameters else KIT_DEFAULTS[key]
            if given != wanted:
                raise HandcheckError(f"{where} has {key}={given:g}, but the hand model evaluates the cards at {key}={wanted:g}")
        if _si(parameters.get("m", "1"), where) != 1:
            raise HandcheckError(f"{where} has m={parameters['m']}; the hand model takes one device a line")
        missing = [key for key in GEOMETRY if key not in parameters]
        if missing:
            raise HandcheckError(f"{where} gives no {', '.join(missing)}")
        geometry = [_si(parameters[key], where) for key in GEOMETRY]
        if not (geometry[0] > 0 and geometry[1] > 0 and min(geometry[2:]) >= 0):
            raise HandcheckError(f"{where} has a width, length, area or perimeter below zero or none")
        devices.append(ExtractedDevice(device.name, *device.nets, device.model, *geometry))
    capacitors = [(capacitor.first, capacitor.second, capacitor.farads) for capacitor in netlist.capacitors]
    return Extraction(netlist.path, netlist.ports, devices, capacitors)


# how each net swings against another

def swings(circuit, input_net: str) -> dict:
    """+1 for nets that swing with the input, -1 against it, 0 for the rails.

    Every net that a device drives takes the opposite sign of that device's gate, so the cell must be a
    chain of inverting stages from its input.
    """
    rails = [port for port in circuit.ports if circuit.directions[port] == "B"]
    sign = {rail: 0 for rail in rails}
    sign[input_net] = 1
    changed = True
    while changed:
        changed = False
        for device in circuit.devices:
            if device.gate not in sign or sign[device.gate] == 0:
                continue
            for net in (device.drain, device.source):
                if net in rails:
                    continue
                if net not in sign:
                    sign[net] = -sign[device.gate]
                    changed = True
                elif sign[net] != -sign[device.gate]:
                    raise HandcheckError(f"{circuit.name}: net {net} is driven both with and against the input; "
                                         "the hand model takes a chain of inverting stages")
    return sign


def factor(own: int, other: int) -> int:
    """Charge per volt of own swing: 1 to a rail, 2 to a net swinging against it (Miller), 0 to one swinging with it."""
    return 1 - own * other


# capacitances of the cell, each with its far terminal

KINDS = ("gate channel", "gate overlap", "gate fringe", "gate to bulk overlap",
         "junctions", "drain overlap", "drain fringe", "wiring")

# a gate's overlap and fringe as seen from the diffusion beside it
SEEN_FROM_DIFFUSION = {"gate overlap": "drain overlap", "gate fringe": "drain fringe"}


@dataclass(frozen=True)
class Part:
    """One terminal of a capacitance: the net it sits on and the net at its far end."""

    kind: str
    net: str
    far: str
    farads: float


@dataclass
class NetCapacitance:
    net: str
    parts: dict = field(default_factory=dict)

    def add(self, kind: str, far: str, multiplier: int, farads: float):
        key = (kind, far, multiplier)
        self.parts[key] = self.parts.get(key, 0.0) + farads

    @property
    def total(self) -> float:
        return sum(multiplier * farads for (_, _, multiplier), farads in self.parts.items())

    def rows(self) -> list:
        return sorted(self.parts.items(), key=lambda item: (KINDS.index(item[0][0]), item[0][1], -item[0][2]))


class HandModel:
    """The CDL devices and the extraction of one cell, with how every net swings against the input."""

    def __init__(self, circuit, extraction: Extraction, models: Models):
        self.circuit, self.extraction, self.models = circuit, extraction, models
        inputs = [port for port in circuit.ports if circuit.directions[port] == "I"]
        outputs = [port for port in circuit.ports if circuit.directions[port] == "O"]
        if len(inputs) != 1:
            raise HandcheckError(f"{circuit.name}: expected one input pin in the CDL's PININFO, found {len(inputs) or 'none'}")
        if len(outputs) != 1:
            raise HandcheckError(f"{circuit.name}: expected one output pin in the CDL's PININFO, found {len(outputs) or 'none'}")
        self.input, self.output = inputs[0], outputs[0]
        if not any(device.gate == self.input for device in circuit.devices):
            raise HandcheckError(f"{circuit.name}: no device has its gate on the input net {self.input}")
        if set(extraction.ports) != set(circuit.ports):
            raise HandcheckError(f"{extraction.path}: ports {' '.join(extraction.ports)} are not those of the CDL's "
                                 f"{circuit.name}, {' '.join(circuit.ports)}")
        if circuit.directions.get(SUPPLY_NET) != "B":
            raise HandcheckError(f"{circuit.name}: the supply {SUPPLY_NET} is not a B pin of the CDL's PININFO")
        self.sign = swings(circuit, self.input)
        if self.output not in self.sign:
            raise HandcheckError(f"{circuit.name}: the output {self.output} is not driven from the input {self.input}")
        for source, devices in ((circuit.name, circuit.devices), (extraction.path, extraction.devices)):
            for device in devices:
                if device.bulk != SUPPLIES[device.model]:
                    raise HandcheckError(f"{source}: device {device.name} has its bulk on {device.bulk}, not on "
                                         f"{SUPPLIES[device.model]}")
        for source, nets in ((circuit.name, {net for device in circuit.devices
                                              for net in (device.drain, device.gate, device.source)}),
                             (extraction.path, {*(net for one, other, _ in extraction.capacitors for net in (one, other)),
                                                *(net for device in extraction.devices
                                                  for net in (device.drain, device.gate, device.source))})):
            for net in sorted(nets):
                if net not in self.sign:
                    raise HandcheckError(f"{source}: net {net} is not a net of the CDL's {circuit.name} "
                                         "driven from its input")
        if self.input not in {net for one, other, _ in extraction.capacitors for net in (one, other)}:
            raise HandcheckError(f"{extraction.path}: no wiring capacitance on the input net {self.input}")

    @property
    def supply(self) -> float:
        return self.models.corner.supply

    def internal(self) -> list:
        return sorted(net for net in self.sign if net not in self.circuit.ports)

    def parts(self) -> list:
        """Every capacitance of the cell once from each of its terminals, the load excluded."""
        found = []

        # A capacitance from a net to itself carries no charge and is left out.
        def add(kind, net, far, farads):
            if net != far:
                found.extend([Part(kind, net, far, farads), Part(SEEN_FROM_DIFFUSION.get(kind, kind), far, net, farads)])

        # Gates, from the CDL. The channel ends on the bulk, which is also the source in an inverting stage.
        for device in self.circuit.devices:
            one = finger(self.models.card(device.model), device.w / device.fingers * 1e-9, device.l * 1e-9)
            add("gate channel", device.gate, device.bulk, device.fingers * one.channel)
            add("gate to bulk overlap", device.gate, device.bulk, device.fingers * one.bulk_overlap)
            for side in (device.drain, device.source):
                add("gate overlap", device.gate, side, device.fingers * one.overlap)
                add("gate fringe", device.gate, side, device.fingers * one.fringe)

        # diffusion and wiring, from the extraction
        for device in self.extraction.devices:
            card = self.models.card(device.model)
            for side, area, perimeter in ((device.drain, device.drain_area, device.drain_perimeter),
                                          (device.source, device.source_area, device.source_perimeter)):
                add("junctions", side, device.bulk, junction(card, area, perimeter, device.width, device.length, self.supply))
        for one, other, farads in self.extraction.capacitors:
            add("wiring", one, other, farads)
        return found

    def capacitance(self, net: str) -> NetCapacitance:
        own = self.sign[net]
        result = NetCapacitance(net)
        for part in self.parts():
            if part.net == net:
                result.add(part.kind, part.far, factor(own, self.sign[part.far]), part.farads)
        return result


def load_model(cell: str, cdl: Path, extracted: Path, kit: Path, corner: Corner, rules_path=netlist.DEFAULT_RULES) -> HandModel:
    template = Template(rules.load(rules_path))
    circuit = netlist.read_cdl(Path(cdl), cell, template)
    return HandModel(circuit, read_extraction(extracted, cell), load_models(kit, corner))


# checks

@dataclass
class Row:
    label: str
    hand: float
    characterised: float
    measure: float
    passed: bool


@dataclass
class Check:
    title: str
    unit: str
    scale: float
    measure: str
    tolerance: str
    rows: list
    notes: list
    tables: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return all(row.passed for row in self.rows)


def _ratio(characterised: float, hand: float) -> float:
    return characterised / hand if hand > 0 else math.nan


def _within(value: float, band: tuple) -> bool:
    return math.isfinite(value) and band[0] <= value <= band[1]


def _band(band: tuple) -> str:
    return f"{band[0]:g} to {band[1]:g}"


def _parts_table(capacitance: NetCapacitance) -> list:
    lines = [f"| Part of {capacitance.net} | Far terminal | Capacitance (fF) | Factor | Counted (fF) |",
             "|---|---|---:|---:|---:|"]
    for (kind, far, multiplier), farads in capacitance.rows():
        lines.append(f"| {kind} | {far} | {farads * 1e15:.4f} | x{multiplier} | {multiplier * farads * 1e15:.4f} |")
    lines.append(f"| sum | | | | {capacitance.total * 1e15:.4f} |")
    return lines


def _parameter_table(model: HandModel) -> list:
    models = model.models
    used = sorted({device.model for device in model.circuit.devices})
    cards = [models.card(name) for name in used]
    lines = ["| Parameter | " + " | ".join(card.name for card in cards) + " |", "|---|" + "---:|" * len(cards)]
    for parameter in (*GATE_PARAMETERS, *JUNCTION_PARAMETERS):
        lines.append(f"| {parameter} | " + " | ".join(f"{card[parameter]:.5g}" for card in cards) + " |")
    derived = (("oxide capacitance (fF/um^2)", lambda card: EPSILON_0 * card["epsroxo"] / card["toxo"] * 1e3),
               ("overlap per side and width (fF/um)", lambda card: EPSILON_0 * card["epsroxo"] * card["lov"] / card["toxovo"] * 1e9),
               ("fringe per side and width (fF/um)", lambda card: card["cfrw"] * 1e15))
    for label, value in derived:
        lines.append(f"| {label} | " + " | ".join(f"{value(card):.4g}" for card in cards) + " |")
    files = sorted({str(card.path) for card in cards})
    return lines + ["", f"The cards are read from {', '.join(files)} with the .param values of section "
                        f"`{models.corner.section}` of {models.library}, and evaluated at "
                        + ", ".join(f"{key}={value:g}" for key, value in INSTANCE.items()) + "."]


def capacitance_check(model: HandModel, rise: float, fall: float) -> Check:
    """The characterised rise_capacitance and fall_capacitance of the input, in farads, against the hand figure."""
    capacitance = model.capacitance(model.input)
    hand = capacitance.total
    rows = []
    for label, value in (("rise_capacitance", rise), ("fall_capacitance", fall), ("capacitance", (rise + fall) / 2)):
        ratio = _ratio(value, hand)
        rows.append(Row(label, hand, value, ratio, _within(ratio, CAPACITANCE_BAND)))
    notes = [
        "The hand figure is the charge over one input swing of every capacitance on the input net, divided by the swing. "
        "The channel of each device on the input counts in full, because over one input edge each device goes from off "
        "to fully inverted with its drain at its source potential.",
        "Overlap, fringe and wiring count once towards a rail, twice towards a net that swings against the input "
        "(the Miller factor, because the stage's output completes its swing within the measured edge) and not at all "
        "towards a net that swings with it. Overlap is taken at its full oxide value, although the model lets the "
        "overlapped diffusion deplete while the gate is below it.",
        f"The ratio is characterised over hand, and the check passes from {_band(CAPACITANCE_BAND)}, because the hand "
        "model counts the channel below threshold and the depleted overlap at full value and so comes out about a fifth "
        "high, while a factor of 2 either way falls well outside.",
    ]
    return Check("Input capacitance", "fF", 1e15, "Ratio", _band(CAPACITANCE_BAND), rows, notes,
                 [_parts_table(capacitance), _parameter_table(model)])


# energy drawn from VDD on each output edge

@dataclass(frozen=True)
class Plate:
    """One terminal of a capacitance with the charge that VDD delivers into it on each output edge, in coulombs."""

    part: Part
    rise: float
    fall: float


def _charge(model: HandModel, part: Part, change: dict) -> float:
    """Charge that VDD delivers into one terminal while every net moves by its change in volts.

    A terminal on VDD takes C times the change of VDD less that of its far net. A terminal on a rising net,
    which a PMOS pulls up from VDD, takes C times its rise less the change of its far net. A falling net is
    pulled down to VSS and the input is driven from outside, so a terminal on either takes nothing from VDD.
    """
    if part.net == SUPPLY_NET:
        return -part.farads * change[part.far]
    if part.net != model.input and change[part.net] > 0:
        return part.farads * (change[part.net] - change[part.far])
    return 0.0


def plates(model: HandModel) -> list:
    """Every terminal of every capacitance of the cell with its charge from VDD on the rising and the falling output."""
    rising = {net: sign * model.sign[model.output] * model.supply for net, sign in model.sign.items()}
    falling = {net: -change for net, change in rising.items()}
    return [Plate(part, _charge(model, part, rising), _charge(model, part, falling)) for part in model.parts()]


@dataclass
class Energies:
    load: float
    supply: float
    output: NetCapacitance
    internal: list
    plates: list

    @property
    def load_energy(self) -> float:
        return self.load * self.supply ** 2

    @property
    def rise(self) -> float:
        return self.load_energy + self.supply * sum(plate.rise for plate in self.plates)

    @property
    def fall(self) -> float:
        return self.supply * sum(plate.fall for plate in self.plates)


def hand_energies(model: HandModel, load: float) -> Energies:
    """Energy drawn from VDD on the rising and the falling output edge, with the load's C V^2 on the rising one."""
    if not math.isfinite(load) or load <= 0:
        raise HandcheckError(f"the load must be a positive capacitance, not {load!r}")
    return Energies(load, model.supply, model.capacitance(model.output),
                    [model.capacitance(net) for net in model.internal()], plates(model))


def _energy_tables(energies: Energies) -> list:
    tables = [_parts_table(energies.output)]
    return tables + [_parts_table(net) for net in energies.internal]


def _plates_table(supply: float, found: list) -> list:
    """Energy from VDD on each edge by terminal, kind and far net, without the terminals that take none."""
    rows = {}
    for plate in found:
        key = (plate.part.net, plate.part.kind, plate.part.far)
        rise, fall = rows.get(key, (0.0, 0.0))
        rows[key] = (rise + plate.rise * supply, fall + plate.fall * supply)
    lines = ["| Terminal on | Part | Far terminal | Rising output (fJ) | Falling output (fJ) |", "|---|---|---|---:|---:|"]
    for (net, kind, far), (rise, fall) in sorted(rows.items(), key=lambda item: (item[0][0], KINDS.index(item[0][1]), item[0][2])):
        if rise or fall:
            lines.append(f"| {net} | {kind} | {far} | {rise * 1e15:.4f} | {fall * 1e15:.4f} |")
    total_rise, total_fall = (sum(energy) for energy in zip(*rows.values()))
    lines.append(f"| sum | | | {total_rise * 1e15:.4f} | {total_fall * 1e15:.4f} |")
    return lines


def cycle_check(model: HandModel, rise_power: float, fall_power: float, load: float) -> Check:
    """Energy per output cycle at the load in farads, from the characterised rise_power and fall_power in joules."""
    energies = hand_energies(model, load)
    hand = energies.rise + energies.fall
    characterised = rise_power + fall_power + energies.load_energy
    ratio = _ratio(characterised, hand)
    notes = [
        f"C_load is {load * 1e12:.4g} pF and V is {energies.supply:.2f} V, so C_load V^2 is "
        f"{energies.load_energy * 1e15:.4g} fJ. The characterised figure is rise_power + fall_power + C_load V^2, "
        "and the hand figure is the sum of the two edges of the next check, which comes to "
        f"(C_load + C_{model.output} + C_internal) V^2.",
        "A net's own capacitance is its junctions, the overlap and fringe of the gates that drive it and its wiring, "
        "with the Miller factor towards nets that swing against it, and for an internal node also the gates that it "
        "drives. A capacitance between the input and VDD gives back on one edge what it draws on the other, so it adds "
        "nothing over the cycle. The hand figure leaves out the short-circuit current and the temperature dependence "
        "of the junctions.",
        f"The ratio is characterised over hand, and the check passes from {_band(CYCLE_BAND)}, because what the hand "
        "figure leaves out stays within a few percent of C_load V^2 at the largest load, while a lost or doubled "
        "C_load V^2 moves the cycle by a factor of 2.",
    ]
    row = Row("energy per output cycle", hand, characterised, ratio, _within(ratio, CYCLE_BAND))
    return Check("Energy per output cycle", "fJ", 1e15, "Ratio", _band(CYCLE_BAND), [row], notes,
                 _energy_tables(energies))


def edge_check(model: HandModel, rise_power: float, fall_power: float, load: float) -> Check:
    """Energy drawn from VDD on each output edge at the load in farads, from rise_power and fall_power in joules."""
    energies = hand_energies(model, load)
    rows = []
    for label, hand, characterised in (("rising output", energies.rise, rise_power + energies.load_energy),
                                       ("falling output", energies.fall, fall_power)):
        share = (characterised - hand) / energies.load_energy
        rows.append(Row(label, hand, characterised, share, math.isfinite(share) and abs(share) <= EDGE_SHARE))
    notes = [
        "The characterised rising output draws rise_power + C_load V^2 from VDD and the falling output draws "
        "fall_power. The hand figure of an edge is V times the charge that VDD delivers into the terminals of every "
        "capacitance of the cell on that edge, and on the rising output also C_load V^2.",
        "A terminal on VDD takes C times the change of VDD less that of its far terminal, so it gives charge back to "
        "VDD when the far net rises and draws charge when it falls. A terminal on a rising net, which a PMOS pulls up "
        "from VDD, takes C times its rise less the change of its far terminal, which is 2 C V towards a net that falls. "
        "A terminal on a falling net, on VSS or on the input takes nothing from VDD. A gate's channel and its overlap "
        "to the bulk end on the device's bulk, its overlap and fringe on the diffusion beside them, a junction on the "
        "bulk and a wiring capacitance on its other net, as the tables of the cycle check list them.",
        f"Each edge passes when it lies within {EDGE_SHARE:g} C_load V^2 of its hand figure, because a swapped edge, "
        "where C_load V^2 is taken from the falling output, moves both edges by the whole of C_load V^2, while what the "
        "hand figures leave out stays within a few percent of it.",
    ]
    return Check("Energy per output edge", "fJ", 1e15, "Difference over C_load V^2", f"within {EDGE_SHARE:g}",
                 rows, notes, [_plates_table(energies.supply, energies.plates)])


def hand_difference(model: HandModel) -> float:
    """rise_power less fall_power by hand, in joules, from the same edge energies as the edge check without the load."""
    return model.supply * sum(plate.rise - plate.fall for plate in plates(model))


def difference_row(hand: float, rise_power: float, fall_power: float) -> Row:
    """The difference taken the way round in which the hand figure is positive, and its ratio against the band."""
    characterised = rise_power - fall_power
    if hand < 0:
        hand, characterised, edges = -hand, -characterised, "fall_power - rise_power"
    else:
        edges = "rise_power - fall_power"
    ratio = _ratio(characterised, hand)
    return Row(edges, hand, characterised, ratio, _within(ratio, DIFFERENCE_BAND))


DIFFERENCE_NOTES = [
    "At the reference point the crowbar current of the two output edges is much the same, so it largely cancels in "
    "the difference of rise_power and fall_power, while the charge of each capacitance stays. The hand figure is the "
    "difference of the two edges' hand figures of the energy per output edge, in which C_load V^2 cancels, and it is "
    "taken the way round in which it is positive.",
    "Every part that ends on VDD moves charge between the edges. A PMOS drain junction draws from VDD as the drain "
    "falls and not as it rises, the input's PMOS gates draw on the rising output of an inverter and give the charge "
    "back on the falling one, and a buffer's output PMOS gives its gate charge back to VDD as the inner node rises "
    "and draws it again as the inner node falls.",
    f"The ratio is characterised over hand, and the check passes from {_band(DIFFERENCE_BAND)}. This is the band of the "
    "input capacitance, chosen for the same reason. The hand figure counts gate charge at its full value and leaves "
    "out the crowbar residue of the two edges. The band spans less than a factor of 2, so a doubled or halved pair of "
    "energies cannot pass where the right pair does, and a swap of rise_power and fall_power reverses the sign.",
]


def difference_check(model: HandModel, rise_power: float, fall_power: float) -> Check:
    """rise_power and fall_power in joules at the reference point, as a difference against the hand figure."""
    row = difference_row(hand_difference(model), rise_power, fall_power)
    return Check("Edge difference at the reference point", "fJ", 1e15, "Ratio", _band(DIFFERENCE_BAND), [row],
                 DIFFERENCE_NOTES)


# the characterised figures

LOAD_VARIABLE = "total_output_net_capacitance"
SLEW_VARIABLE = "input_transition_time"


@dataclass(frozen=True)
class Characterised:
    """A cell's figures in a Liberty, in farads and joules: the input's rise and fall capacitance, and
    rise_power and fall_power at the reference slew and the largest load of the power tables."""
    path: Path
    rise_capacitance: float
    fall_capacitance: float
    rise_power: float
    fall_power: float
    load: float
    slew: float


def characterised(path, cell: str, input_pin: str, output_pin: str) -> Characterised:
    library = liberty.load(path)
    found = library.cell(cell)
    capacitance = found.pin(input_pin).capacitance
    missing = [key for key in ("rise_capacitance", "fall_capacitance") if key not in capacitance]
    if missing:
        raise HandcheckError(f"{found.where}: pin {input_pin} has no {', '.join(missing)}")
    power = found.power(output_pin, input_pin)
    tables = [power.table(name) for name in ("rise_power", "fall_power")]
    loads = {table.indices[table.variables.index(LOAD_VARIABLE)] for table in tables if LOAD_VARIABLE in table.variables}
    if len(loads) != 1:
        raise HandcheckError(f"{found.where}: rise_power and fall_power of {output_pin} do not share one load index")
    slew = char.SLEWS[char.REFERENCE[0]]
    entry = {SLEW_VARIABLE: slew, LOAD_VARIABLE: max(loads.pop())}
    unit = library.capacitance_unit
    rise_power, fall_power = (table.value(**entry) * unit for table in tables)
    return Characterised(Path(path), capacitance["rise_capacitance"] * unit, capacitance["fall_capacitance"] * unit,
                         rise_power, fall_power, entry[LOAD_VARIABLE] * unit, slew)


def against(figures: Characterised, input_pin: str) -> str:
    return (f"the characterised figures of {_shown(figures.path)}, rise and fall capacitance of {input_pin}, and "
            f"rise_power and fall_power at {figures.slew * 1e3:g} ps and {figures.load * 1e15:g} fF")


def checks_against(model: HandModel, figures: Characterised) -> list:
    return [capacitance_check(model, figures.rise_capacitance, figures.fall_capacitance),
            cycle_check(model, figures.rise_power, figures.fall_power, figures.load),
            edge_check(model, figures.rise_power, figures.fall_power, figures.load)]


# report

def _verdict(passed: bool) -> str:
    return "pass" if passed else "**fail**"


def _check_section(check: Check) -> list:
    lines = [f"### {check.title}", "",
             f"| Figure | Hand ({check.unit}) | Characterised ({check.unit}) | {check.measure} | Tolerance | Verdict |",
             "|---|---:|---:|---:|---|---|"]
    for row in check.rows:
        lines.append(f"| {row.label} | {row.hand * check.scale:.4f} | {row.characterised * check.scale:.4f} | "
                     f"{row.measure:.3f} | {check.tolerance} | {_verdict(row.passed)} |")
    lines.append("")
    for note in check.notes:
        lines += [note, ""]
    for table in check.tables:
        lines += table + [""]
    return lines


def report_section(model: HandModel, checks: list, run: dict) -> str:
    """The Markdown section `## Hand checks` of one cell at one corner."""
    lines = ["## Hand checks", "",
             f"Hand figures for {model.circuit.name} at {model.models.corner.title}, made by `{run['command']}` "
             f"on {run['date']} at commit {run['commit']}. The devices are those of {run['cdl']}, and the junctions "
             f"and wiring those of {model.extraction.path}."
             + (f" They are set beside {run['against']}." if run.get("against") else ""), ""]
    for check in checks:
        lines += _check_section(check)
    failed = [check.title.lower() for check in checks if not check.passed]
    lines.append(f"Failed: {', '.join(failed)}." if failed else "Every hand check passes.")
    return "\n".join(lines) + "\n"


# command line

def _shown(path: Path) -> Path:
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def _commit() -> str:
    from .budget import commit
    return commit()


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m agstix.handcheck",
                                     description="Hand checks of input capacitance and switching energy against a built Liberty.")
    parser.add_argument("--cell", required=True, help="such as agstix_inv_1 or inv_1")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--lib", type=Path, help="default build/lib/LIBRARY.lib of the corner")
    parser.add_argument("--cdl", type=Path, help="default views/cdl/CELL.cdl")
    parser.add_argument("--extracted", type=Path, help="default build/extracted/CELL.spice")
    parser.add_argument("--kit", type=Path, default=KIT)
    parser.add_argument("-o", "--output", type=Path, help="also write the section to this file")
    args = parser.parse_args(argv)

    name = args.cell if args.cell.startswith(netlist.PREFIX) else netlist.PREFIX + args.cell
    cdl = args.cdl or ROOT / "views" / "cdl" / f"{name}.cdl"
    extracted = args.extracted or Path("build") / "extracted" / f"{name}.spice"
    try:
        lib = args.lib or Path("build") / "lib" / f"{char.load_corners()[args.corner].library}.lib"
        model = load_model(name, cdl, extracted, args.kit, CORNERS[args.corner])
        figures = characterised(lib, name, model.input, model.output)
        checks = checks_against(model, figures)
        run = {
            "command": " ".join(["python -m agstix.handcheck", *(argv if argv is not None else sys.argv[1:])]),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "commit": _commit(),
            "cdl": _shown(cdl),
            "against": against(figures, model.input),
        }
        text = report_section(model, checks, run)
        if args.output:
            write_text(args.output, text)
    except AgstixError as error:
        print(f"handcheck: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    return 0 if all(check.passed for check in checks) else 1


if __name__ == "__main__":
    sys.exit(main())
