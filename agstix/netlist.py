"""The netlist step reads the cell table, writes each cell's CDL view from its Hdl21 generator and reads CDL back.

Every finger is a whole number of grid steps and the netlist's w is the finger count times that
width, so the drawn total equals the schematic exactly. vlsirtools has no CDL writer, so the CDL
view is Hdl21's SPICE export with a `*.PININFO` line added.
"""

import io
import os
import re
import tempfile
from decimal import Decimal
from pathlib import Path

import yaml

from . import rules as rule_table
from .circuit import MODELS, NMOS, PMOS, Circuit, Device
from .errors import AgstixError
from .template import Template

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_LIBRARY = ROOT / "cells" / "library.yaml"
DEFAULT_RULES = ROOT / "rules" / "sg13g2.yaml"
PREFIX = "agstix_"

# stages of each function
FUNCTIONS = {"inv": 1}
CELL_FIELDS = {"function", "drive", "l", "stages", "sizing", "partner", "lower_partner"}
OPTIONAL_FIELDS = {"lower_partner"}
STAGE_FIELDS = {"wp", "wn", "fingers"}
SIZING = ("starting", "studied")

PIN_DIRECTIONS = ("I", "O", "B")
PIN_LETTERS = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}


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


def _name(where, value):
    if not isinstance(value, str) or not value:
        raise AgstixError(f"{where} must be a name, not {value!r}")
    return value


def _cell(path, name, entry):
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

    stages, count = entry["stages"], FUNCTIONS[function]
    if not isinstance(stages, list) or len(stages) != count:
        raise AgstixError(f"{where}: stages must be a list of {count} for function {function}")
    sized = []
    for index, stage in enumerate(stages, 1):
        at = f"{where} stage {index}"
        if not isinstance(stage, dict) or set(stage) != STAGE_FIELDS:
            raise AgstixError(f"{at} must give exactly {', '.join(sorted(STAGE_FIELDS))}")
        sized.append({
            "wp": _nanometres(f"{at} wp", stage["wp"]),
            "wn": _nanometres(f"{at} wn", stage["wn"]),
            "fingers": _whole(f"{at} fingers", stage["fingers"]),
        })

    return {
        "function": function,
        "drive": _whole(f"{where} drive", entry["drive"]),
        "l": _nanometres(f"{where} l", entry["l"]),
        "stages": sized,
        "sizing": sizing,
        "partner": _name(f"{where} partner", entry["partner"]),
        "lower_partner": _name(f"{where} lower_partner", entry["lower_partner"]) if "lower_partner" in entry else None,
    }


def load_library(path=DEFAULT_LIBRARY) -> dict:
    """The cell table by full cell name, with lengths in nanometres."""
    path = Path(path)
    if not path.is_file():
        raise AgstixError(f"cell table {path} does not exist")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise AgstixError(f"cell table {path} is not readable YAML: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("cells"), dict) or not data["cells"]:
        raise AgstixError(f"cell table {path} has no table of cells under 'cells'")

    library = {}
    for name, entry in data["cells"].items():
        if not isinstance(name, str) or not name.startswith(PREFIX):
            raise AgstixError(f"{path}: cell name {name!r} does not begin with {PREFIX}")
        library[name] = _cell(path, name, entry)
    return library


def _full_name(name: str, library: dict, library_path) -> str:
    full = name if name.startswith(PREFIX) else PREFIX + name
    if full not in library:
        raise AgstixError(f"unknown cell {name}; {library_path} has {', '.join(sorted(library))}")
    return full


def resolve(name: str, library_path=DEFAULT_LIBRARY) -> str:
    """The full cell name for `agstix_inv_6` or its short form `inv_6`."""
    return _full_name(name, load_library(library_path), library_path)


# fingers
def preferred_fingers(wp_nm: int, wn_nm: int, template: Template) -> int:
    """The least finger count at which both rows' fingers fit, made even when above one."""
    counts = []
    for row, total in (("p", wp_nm), ("n", wn_nm)):
        if total <= 0:
            raise AgstixError(f"a {row.upper()} width of {total} nm cannot be folded")
        counts.append(-(-total // template.max_finger(row)))
    fingers = max(counts)

    # An even count puts the output on shared inner drains.
    if fingers > 1 and fingers % 2:
        fingers += 1
    return fingers


def finger_width(total_nm: int, fingers: int, grid: int) -> int:
    """One finger of a total split into equal fingers, rounded to the nearest grid step (halves up)."""
    if fingers < 1 or grid < 1 or total_nm <= 0:
        raise AgstixError(f"{total_nm} nm cannot be split into {fingers} fingers on a {grid} nm grid")
    return (2 * total_nm + fingers * grid) // (2 * fingers * grid) * grid


def check_finger(width_nm: int, row: str, template: Template) -> int:
    """Refuse a finger that is off the grid, narrower than Act.a or wider than its row holds."""
    least, most = template.min_finger(), template.max_finger(row)
    if width_nm % template.grid:
        raise AgstixError(f"a {row.upper()} finger of {width_nm} nm is not a whole multiple of the {template.grid} nm grid")
    if width_nm < least:
        raise AgstixError(f"a {row.upper()} finger of {width_nm} nm is narrower than the kit's minimum of {least} nm (Act.a)")
    if width_nm > most:
        raise AgstixError(f"a {row.upper()} finger of {width_nm} nm is wider than the {most} nm that the {row.upper()} row holds")
    return width_nm


# Hdl21 module
def _stage(stage: dict, length: int, template: Template):
    from cells.inverter import Stage

    fingers = stage["fingers"]
    widths = {}
    for row, total in (("p", stage["wp"]), ("n", stage["wn"])):
        width = finger_width(total, fingers, template.grid)
        widths[row] = fingers * check_finger(width, row, template)
    return Stage(wp=widths["p"], wn=widths["n"], fingers=fingers, l=length)


def module(cell: str, library_path=DEFAULT_LIBRARY, rules_path=DEFAULT_RULES):
    """The Hdl21 module of a cell, with every finger on the grid."""
    from cells.inverter import inverter

    library = load_library(library_path)
    name = _full_name(cell, library, library_path)
    entry = library[name]
    template = Template(rule_table.load(rules_path))
    stages = [_stage(stage, entry["l"], template) for stage in entry["stages"]]
    if entry["function"] == "inv":
        return inverter(name, stages[0])
    raise AgstixError(f"{name}: no generator for function {entry['function']}")


# CDL view
def _source(library_path) -> str:
    path = Path(library_path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def cdl_text(cell: str, library_path=DEFAULT_LIBRARY, rules_path=DEFAULT_RULES) -> str:
    import hdl21 as h

    cell_module = module(cell, library_path, rules_path)
    stream = io.StringIO()
    h.netlist(cell_module, stream, fmt="spice")
    lines = stream.getvalue().splitlines()

    # The export continues the .SUBCKT line over + lines, so PININFO goes after the last of them.
    starts = [index for index, line in enumerate(lines) if line.upper().startswith(".SUBCKT")]
    if len(starts) != 1:
        raise AgstixError(f"{cell_module.name}: the SPICE export holds {len(starts)} subcircuits, not one")
    end = starts[0] + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    header = " ".join(lines[starts[0]:end]).replace("+", " ").split()
    ports = list(cell_module.ports)
    if header != [".SUBCKT", cell_module.name, *ports]:
        raise AgstixError(f"{cell_module.name}: the SPICE export's subcircuit line {' '.join(header)} does not match the module's ports")

    pininfo = "*.PININFO " + " ".join(f"{port}:{PIN_LETTERS[cell_module.ports[port].direction.name]}" for port in ports)
    lines.insert(end, pininfo)
    lines.insert(0, f"* Generated by `agstix netlist` from {_source(library_path)}")
    return "\n".join(lines) + "\n"


def _write_atomic(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


def write_cdl(cell: str, path, library_path=DEFAULT_LIBRARY, rules_path=DEFAULT_RULES) -> Path:
    path = Path(path)
    _write_atomic(path, cdl_text(cell, library_path, rules_path))
    return path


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
