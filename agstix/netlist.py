"""The netlist step reads the cell table, makes each cell's Hdl21 module, writes CDL and reads CDL back.

The cell table gives each device's total width. The stick step folds it into fingers of whole grid
steps, and the CDL view is written from the folded devices in the kit's form, one M line per device
with its fingers as ng, so the drawn total equals the schematic exactly. The reader also takes the
X lines of Hdl21's SPICE export.
"""

import math
import re
from dataclasses import dataclass
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

import yaml

from . import rules
from .circuit import MODELS, NMOS, PMOS, Circuit, Device
from .errors import AgstixError
from .stick import check_finger
from .template import Template

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_LIBRARY = ROOT / "cells" / "library.yaml"
DEFAULT_RULES = ROOT / "rules" / "sg13g2.yaml"
PREFIX = "agstix_"

# gate net of each stage, by function
FUNCTIONS = {"inv": ("A",), "buf": ("A", "inner"), "clkbuf": ("A", "inner")}
CELL_FIELDS = {"function", "drive", "l", "stages", "sizing", "partner", "lower_partner"}
OPTIONAL_FIELDS = {"lower_partner"}
STAGE_FIELDS = {"wp", "wn"}
OPTIONAL_STAGE_FIELDS = {"fingers"}
SIZING = ("starting", "studied")

PIN_DIRECTIONS = ("I", "O", "B")


# cell table
def _whole(where, value, minimum=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < minimum:
        raise AgstixError(f"{where} must be a whole number of at least {minimum}, not {value!r}")
    return value


def _nanometres(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise AgstixError(f"{where} must be a number of micrometres, not {value!r}")
    nm = value * 1000
    if nm <= 0 or abs(nm - round(nm)) > 1e-6:
        raise AgstixError(f"{where} of {value} um is not a positive whole number of nanometres")
    return round(nm)


def micrometres(nanometres: int) -> str:
    return f"{Decimal(nanometres) / 1000:f}"


def _within_kit(where, key, value, nanometres, kit, smallest, largest):
    """Refuse a table length or width outside the kit's range, naming the table's unit, since a slip of unit lands there."""
    if not smallest <= nanometres <= largest:
        raise AgstixError(f"{where}: {key} = {value} um is outside the kit's range for {kit.model}, "
                          f"{micrometres(smallest)} um to {micrometres(largest)} um; the table gives micrometres")


def _name(where, value):
    if not isinstance(value, str) or not value:
        raise AgstixError(f"{where} must be a name, not {value!r}")
    return value


def _cell(path, name, entry, table):
    where = f"{path}: {name}"
    if not isinstance(entry, dict):
        raise AgstixError(f"{where} is not a table of fields")
    missing = sorted(CELL_FIELDS - OPTIONAL_FIELDS - set(entry))
    if missing:
        raise AgstixError(f"{where} lacks {', '.join(missing)}")
    unknown = sorted(set(entry) - CELL_FIELDS)
    if unknown:
        raise AgstixError(f"{where} has unknown fields {', '.join(unknown)}")

    function = entry["function"]
    if function not in FUNCTIONS:
        raise AgstixError(f"{where}: function {function!r} is not one of {', '.join(FUNCTIONS)}")
    sizing = entry["sizing"]
    if sizing not in SIZING:
        raise AgstixError(f"{where}: sizing {sizing!r} is not one of {', '.join(SIZING)}")

    stages, count = entry["stages"], len(FUNCTIONS[function])
    if not isinstance(stages, list) or len(stages) != count:
        raise AgstixError(f"{where}: stages must be a list of {count} for function {function}")
    sized = []
    for index, stage in enumerate(stages, 1):
        at = f"{where} stage {index}"
        if not isinstance(stage, dict) or not STAGE_FIELDS <= set(stage) <= STAGE_FIELDS | OPTIONAL_STAGE_FIELDS:
            raise AgstixError(f"{at} must give {' and '.join(sorted(STAGE_FIELDS))}, and may give fingers")
        sized.append({
            "wp": _nanometres(f"{at} wp", stage["wp"]),
            "wn": _nanometres(f"{at} wn", stage["wn"]),
        })
        if "fingers" in stage:
            sized[-1]["fingers"] = _whole(f"{at} fingers", stage["fingers"])

    # the kit's range, a device's total width being up to its most fingers at the widest
    length = _nanometres(f"{where} l", entry["l"])
    for model in (NMOS, PMOS):
        kit = table.device(model)
        _within_kit(where, "l", entry["l"], length, kit, kit.min_length, kit.max_length)
    for index, stage in enumerate(sized):
        for key, model in (("wp", PMOS), ("wn", NMOS)):
            kit = table.device(model)
            _within_kit(f"{where} stage {index + 1}", key, stages[index][key], stage[key], kit, kit.min_width, kit.max_total)

    return {
        "function": function,
        "drive": _whole(f"{where} drive", entry["drive"]),
        "l": length,
        "stages": sized,
        "sizing": sizing,
        "partner": _name(f"{where} partner", entry["partner"]),
        "lower_partner": _name(f"{where} lower_partner", entry["lower_partner"]) if "lower_partner" in entry else None,
    }


def load_library(path=DEFAULT_LIBRARY, rule_table=DEFAULT_RULES) -> dict:
    """The cell table by full cell name, with lengths in nanometres, each held to the kit's range in the rule table."""
    path = Path(path)
    if not path.is_file():
        raise AgstixError(f"cell table {path} does not exist")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise AgstixError(f"cell table {path} is not readable YAML: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("cells"), dict) or not data["cells"]:
        raise AgstixError(f"cell table {path} has no table of cells under 'cells'")

    table = rules.load(rule_table)
    library = {}
    for name, entry in data["cells"].items():
        if not isinstance(name, str) or not name.startswith(PREFIX):
            raise AgstixError(f"{path}: cell name {name!r} does not begin with {PREFIX}")
        library[name] = _cell(path, name, entry, table)
    return library


@dataclass(frozen=True)
class Spec:
    """A cell to build: its generator's sizes, the scale to apply, and where they come from."""

    name: str
    function: str
    drive: int
    l: int
    stages: tuple
    scale: Fraction
    source: str
    row: str
    library: Path | None = None

    @property
    def counts(self) -> dict:
        """Finger counts that the table sets, by gate net; none for a drive scaled from another row."""
        if self.scale != 1:
            return {}
        return {FUNCTIONS[self.function][index]: stage["fingers"]
                for index, stage in enumerate(self.stages) if "fingers" in stage}


def _source(library_path) -> str:
    path = Path(library_path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def _split(name: str):
    """Function and drive of agstix_FUNCTION_DRIVE or FUNCTION_DRIVE, or None."""
    short = name.removeprefix(PREFIX)
    function, _, drive = short.rpartition("_")
    if not function or not re.fullmatch(r"-?\d+", drive):
        return None
    return function, int(drive)


def nearest_drive(drive: int, listed) -> int:
    """The listed drive nearest on a log scale, the lower one on a tie."""
    return min(sorted(listed), key=lambda other: abs(math.log(other / drive)))


def resolve(name: str, library_path=DEFAULT_LIBRARY, rule_table=DEFAULT_RULES) -> Spec:
    """The cell `agstix_inv_6` or `inv_6`: its table row, or for any other drive the nearest row scaled."""
    library = load_library(library_path, rule_table)
    full = name if name.startswith(PREFIX) else PREFIX + name
    source = _source(library_path)
    if full in library:
        entry = library[full]
        return Spec(full, entry["function"], entry["drive"], entry["l"], tuple(entry["stages"]), Fraction(1), source, full,
                    Path(library_path))

    split = _split(name)
    if split is None:
        raise AgstixError(f"unknown cell {name}; {source} has {', '.join(sorted(library))}, "
                          "and other drives are named like inv_5")
    function, drive = split
    if function not in FUNCTIONS:
        raise AgstixError(f"unknown cell {name}: there is no generator for function {function}; "
                          f"there are generators for {', '.join(FUNCTIONS)}")
    listed = {entry["drive"]: cell for cell, entry in library.items() if entry["function"] == function}
    if drive < 1:
        raise AgstixError(f"unknown cell {name}: drive {drive} is below 1; "
                          f"{source} lists {function} at drives {', '.join(map(str, sorted(listed)))}")
    if not listed:
        raise AgstixError(f"unknown cell {name}: {source} has no row of function {function} to scale from")
    row = listed[nearest_drive(drive, listed)]
    entry = library[row]
    return Spec(PREFIX + f"{function}_{drive}", function, drive, entry["l"], tuple(entry["stages"]),
                Fraction(drive, entry["drive"]), f"{source}, {row} scaled to drive {drive}", row, Path(library_path))


def module(spec: Spec):
    """The Hdl21 module of a cell at its table row's sizes, before any scaling or folding."""
    if spec.function == "inv":
        from cells.inverter import Stage, inverter
        stage = spec.stages[0]
        return inverter(spec.name, Stage(wp=stage["wp"], wn=stage["wn"], l=spec.l))
    if spec.function in ("buf", "clkbuf"):
        from cells.buffer import buffer
        from cells.inverter import Stage
        first, output = (Stage(wp=stage["wp"], wn=stage["wn"], l=spec.l) for stage in spec.stages)
        return buffer(spec.name, first, output)
    raise AgstixError(f"{spec.name}: no generator for function {spec.function}")


# CDL view
def microns(nm: int) -> str:
    """A width in the kit's form, in micrometres with at least two decimals: 1.68u, 0.555u."""
    text = f"{Decimal(nm) / 1000:.3f}"
    return (text[:-1] if text.endswith("0") else text) + "u"


def _device_line(cell: str, device: Device, grid: int) -> str:
    where = f"{cell}: device {device.name}"
    if not device.name.startswith("M") or len(device.name) < 2:
        raise AgstixError(f"{where}: a device of the CDL view is named M and its instance name")
    if device.model not in MODELS:
        raise AgstixError(f"{where} uses the model {device.model}; the CDL view holds only {NMOS} and {PMOS}")
    for key, value in (("w", device.w), ("l", device.l), ("ng", device.fingers)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise AgstixError(f"{where} has {key}={value!r}; w and l must be whole nanometres and ng a whole count")
    finger, remainder = divmod(device.w, device.fingers)
    if remainder or finger % grid:
        raise AgstixError(f"{where} has w={device.w} nm in {device.fingers} fingers, "
                          f"which is not a whole multiple of the {grid} nm grid in each finger")
    return (f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
            f"m=1 w={microns(device.w)} l={device.l}.00n ng={device.fingers}")


def cdl_text(circuit: Circuit, source: str, grid: int) -> str:
    """The CDL view of a folded circuit in the kit's form, with its fingers as ng."""
    # The kit lists inputs, outputs and then inouts in PININFO, each group in port order.
    order = sorted(circuit.ports, key=lambda port: PIN_DIRECTIONS.index(circuit.directions[port]))
    lines = [f"* Generated by agstix from {source}",
             f".SUBCKT {circuit.name} {' '.join(circuit.ports)}",
             "*.PININFO " + " ".join(f"{port}:{circuit.directions[port]}" for port in order)]
    lines += [_device_line(circuit.name, device, grid) for device in circuit.devices]
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


# CDL reader
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(u|n)?", re.IGNORECASE)
LENGTH_SCALE = {None: Decimal(10) ** 9, "u": Decimal(1000), "n": Decimal(1)}
DEVICE_PARAMETERS = ("w", "l", "ng", "m")


def _statements(text: str, source: str) -> list:
    """Logical lines as (line number, text), continuations joined and comments other than PININFO dropped."""
    statements = []
    last = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if last is None:
                raise AgstixError(f"{source}: line {number}: a continuation line follows no statement")
            statements[last][1] += " " + line[1:]
            continue
        if line.startswith("*"):
            if line.upper().startswith("*.PININFO"):
                statements.append([number, line])
            continue
        statements.append([number, line])
        last = len(statements) - 1
    return statements


def _value(source, number, key, text):
    text = text.strip()
    if len(text) >= 2 and text[0] == text[-1] and text[0] in "'\"":
        text = text[1:-1].strip()
    match = NUMBER.fullmatch(text)
    if not match:
        raise AgstixError(f"{source}: line {number}: {key}={text} is not a number with a u or n suffix or in metres")
    value = Decimal(match.group(1))
    suffix = match.group(2).lower() if match.group(2) else None

    if key in ("w", "l"):
        nm = value * LENGTH_SCALE[suffix]
        if nm <= 0 or nm != nm.to_integral_value():
            raise AgstixError(f"{source}: line {number}: {key}={text} is not a positive whole number of nanometres")
        return int(nm)
    if suffix or value < 1 or value != value.to_integral_value():
        raise AgstixError(f"{source}: line {number}: {key}={text} is not a whole count")
    return int(value)


def _device(source, number, statement, template) -> Device:
    tokens = re.sub(r"\s*=\s*", "=", statement).split()
    name = tokens[0]
    positional = [token for token in tokens[1:] if "=" not in token]
    assignments = [token for token in tokens[1:] if "=" in token]
    if len(positional) != 5 or tokens[1:6] != positional:
        raise AgstixError(f"{source}: line {number}: cannot parse device line {statement!r}; "
                          "expected name, drain, gate, source, bulk, model and then parameters")
    drain, gate, source_net, bulk, model = positional

    model = model.lower()
    if model not in MODELS:
        raise AgstixError(f"{source}: line {number}: {name} uses the unknown device model {model}; "
                          f"only {NMOS} and {PMOS} are read")

    values = {}
    for assignment in assignments:
        key, _, text = assignment.partition("=")
        key = key.lower()
        if key not in DEVICE_PARAMETERS:
            raise AgstixError(f"{source}: line {number}: {name} has the unknown parameter {key}")
        if key in values:
            raise AgstixError(f"{source}: line {number}: {name} gives {key} twice")
        values[key] = _value(source, number, key, text)
    for key in ("w", "l"):
        if key not in values:
            raise AgstixError(f"{source}: line {number}: {name} has no {key}")
    fingers = values.get("ng", 1)
    if values.get("m", 1) != 1:
        raise AgstixError(f"{source}: line {number}: {name} has m={values['m']}; fingers must be given as ng with m=1")

    row = "p" if model == PMOS else "n"
    finger = Decimal(values["w"]) / fingers
    if finger != finger.to_integral_value() or int(finger) % template.grid:
        raise AgstixError(f"{source}: line {number}: {name} has fingers of {float(finger):g} nm "
                          f"(w={values['w']} nm over ng={fingers}), not a whole multiple of the {template.grid} nm grid")
    try:
        check_finger(int(finger), row, template)
    except AgstixError as error:
        raise AgstixError(f"{source}: line {number}: {name}: {error}") from None

    return Device(name=name, model=model, drain=drain, gate=gate, source=source_net, bulk=bulk,
                  w=values["w"], l=values["l"], fingers=fingers)


def _pininfo(source, number, statement, directions):
    for entry in statement.split()[1:]:
        port, colon, letter = entry.partition(":")
        if not colon or not port or letter.upper() not in PIN_DIRECTIONS:
            raise AgstixError(f"{source}: line {number}: cannot parse PININFO entry {entry!r}; expected NAME:I, NAME:O or NAME:B")
        if port in directions:
            raise AgstixError(f"{source}: line {number}: PININFO gives {port} twice")
        directions[port] = letter.upper()


def _opens(statement: str, cell: str) -> bool:
    words = statement.split()
    return len(words) > 1 and words[0].upper() == ".SUBCKT" and words[1].lower() == cell.lower()


def read_cdl(path_or_text, cell: str, template: Template) -> Circuit:
    """One subcircuit of a CDL or SPICE file, or of text holding one, with lengths in nanometres.

    Port directions keep the PININFO letters I, O and B. A Path, or a string without a line break,
    names a file, and any other string is the netlist itself.
    """
    if isinstance(path_or_text, Path) or (isinstance(path_or_text, str) and "\n" not in path_or_text):
        path = Path(path_or_text)
        if not path.is_file():
            raise AgstixError(f"CDL file {path} does not exist")
        source, text = str(path), path.read_text()
    else:
        source, text = "CDL text", path_or_text

    # the subcircuit's statements
    statements = _statements(text, source)
    openings = [index for index, (_, statement) in enumerate(statements) if _opens(statement, cell)]
    if not openings:
        raise AgstixError(f"{source} has no subcircuit {cell}")
    if len(openings) > 1:
        raise AgstixError(f"{source}: subcircuit {cell} is defined twice")
    start, subckt = statements[openings[0]]
    body = []
    for number, statement in statements[openings[0] + 1:]:
        keyword = statement.split()[0].upper()
        if keyword == ".ENDS":
            break
        if keyword == ".SUBCKT":
            raise AgstixError(f"{source}: line {number}: a subcircuit starts inside {cell}, which has no .ENDS before it")
        body.append((number, statement))
    else:
        raise AgstixError(f"{source}: subcircuit {cell} from line {start} has no .ENDS")

    ports = tuple(subckt.split()[2:])
    if not ports or any("=" in port or ":" in port for port in ports):
        raise AgstixError(f"{source}: line {start}: cannot parse the ports of {cell}: {' '.join(ports) or 'none'}")
    if len(set(ports)) != len(ports):
        raise AgstixError(f"{source}: line {start}: {cell} names a port twice")

    # devices and pin directions
    devices = []
    directions = {}
    for number, statement in body:
        first = statement[0].upper()
        if statement.upper().startswith("*.PININFO"):
            _pininfo(source, number, statement, directions)
        elif first in "XM":
            devices.append(_device(source, number, statement, template))
        else:
            raise AgstixError(f"{source}: line {number}: cannot parse {statement!r}; only X and M device lines and *.PININFO are read")

    if not devices:
        raise AgstixError(f"{source}: subcircuit {cell} has no devices")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise AgstixError(f"{source}: subcircuit {cell} names a device twice")
    if not directions:
        raise AgstixError(f"{source}: subcircuit {cell} has no *.PININFO line")
    for port in ports:
        if port not in directions:
            raise AgstixError(f"{source}: port {port} of {cell} has no *.PININFO entry")
    for port in directions:
        if port not in ports:
            raise AgstixError(f"{source}: *.PININFO names {port}, which is not a port of {cell}")

    return Circuit(name=subckt.split()[1], ports=ports, directions={port: directions[port] for port in ports},
                   devices=tuple(devices))
