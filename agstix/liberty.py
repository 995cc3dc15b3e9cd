"""Liberty read through liberty-parser into cells, pins, timing arcs and their tables."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import AgstixError

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
CAPACITANCE_UNITS = {"f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}

CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")

# an index entry matches a wanted value to this share, since Liberty prints about six digits
MATCH = 1e-6


class LibertyError(AgstixError):
    pass


def _text(value) -> str:
    return str(getattr(value, "value", value)).strip()


def _one(group, key: str, where, default=None):
    """An attribute that a group may hold once; liberty-parser asserts on a second one."""
    values = group.get_attributes(key)
    if len(values) > 1:
        raise LibertyError(f"{where}: {key} is given {len(values)} times")
    return values[0] if values else default


def _numbers(value, where: str, what: str) -> tuple:
    text = _text(value)
    try:
        numbers = tuple(float(item) for item in text.split(","))
    except ValueError:
        raise LibertyError(f"{where}: {what} is not a list of numbers: \"{text}\"") from None
    if not all(math.isfinite(number) for number in numbers):
        raise LibertyError(f"{where}: {what} holds a value that is not finite: \"{text}\"")
    return numbers


@dataclass(frozen=True)
class Table:
    where: str
    variables: tuple
    indices: tuple
    values: tuple

    @property
    def shape(self) -> tuple:
        return tuple(len(index) for index in self.indices)

    def value(self, **entries) -> float:
        """The value at the index entries given by variable, such as input_net_transition=0.0966."""
        if sorted(entries) != sorted(self.variables):
            raise LibertyError(f"{self.where}: indexed by {', '.join(self.variables) or 'nothing'}, "
                               f"not by {', '.join(entries)}")
        places = []
        for variable, index in zip(self.variables, self.indices):
            wanted = entries[variable]
            place = [number for number, entry in enumerate(index) if math.isclose(entry, wanted, rel_tol=MATCH)]
            if not place:
                listed = ", ".join(f"{entry:g}" for entry in index)
                raise LibertyError(f"{self.where}: no {variable} entry {wanted:g} in its index ({listed})")
            places.append(place[0])
        if len(places) == 1:
            return self.values[0][places[0]]
        row, column = places
        return self.values[row][column]


@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    kind: str
    sense: str | None
    when: str | None
    tables: dict = field(compare=False)
    where: str = ""

    def table(self, name: str) -> Table:
        return _named_table(self, name)


@dataclass(frozen=True)
class Power:
    output: str
    related: str
    tables: dict = field(compare=False)
    where: str = ""

    def table(self, name: str) -> Table:
        return _named_table(self, name)


def _named_table(group, name: str) -> Table:
    if name not in group.tables:
        raise LibertyError(f"{group.where}: no {name} table")
    return group.tables[name]


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str | None
    capacitance: dict = field(default_factory=dict, compare=False)


@dataclass(frozen=True)
class Cell:
    name: str
    where: str
    pins: tuple
    arcs: tuple
    powers: tuple = ()

    def pin(self, name: str) -> Pin:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise LibertyError(f"{self.where}: no pin {name}")

    @property
    def outputs(self) -> tuple:
        return tuple(pin for pin in self.pins if pin.direction == "output")

    @property
    def inputs(self) -> tuple:
        return tuple(pin for pin in self.pins if pin.direction == "input")

    def arcs_to(self, output: str) -> tuple:
        return tuple(arc for arc in self.arcs if arc.output == output)

    def power(self, output: str, related: str) -> Power:
        found = [power for power in self.powers if power.output == output and power.related == related]
        if len(found) != 1:
            raise LibertyError(f"{self.where}: {len(found)} internal_power groups of {related} to {output}, not one")
        return found[0]


@dataclass(frozen=True)
class Library:
    path: Path
    name: str
    time_unit: float
    capacitance_unit: float
    cells: dict

    def cell(self, name: str) -> Cell:
        if name not in self.cells:
            raise LibertyError(f"{self.path}: no cell {name}")
        return self.cells[name]


# units

def _time_unit(group, path: Path) -> float:
    text = _text(_one(group, "time_unit", path, ""))
    match = re.fullmatch(r"(1|10|100)\s*([a-z]+)", text.lower())
    if not match or match.group(2) not in TIME_UNITS:
        raise LibertyError(f"{path}: time_unit is \"{text}\", not a power of ten of a second such as 1ns")
    return int(match.group(1)) * TIME_UNITS[match.group(2)]


def _capacitance_unit(group, path: Path) -> float:
    value = _one(group, "capacitive_load_unit", path)
    parts = [_text(part).lower() for part in value] if isinstance(value, list) else []
    if len(parts) != 2 or parts[1] not in CAPACITANCE_UNITS:
        raise LibertyError(f"{path}: capacitive_load_unit is {value}, not a number and a unit such as (1,pf)")
    try:
        scale = float(parts[0])
    except ValueError:
        raise LibertyError(f"{path}: capacitive_load_unit is {value}, not a number and a unit such as (1,pf)") from None
    return scale * CAPACITANCE_UNITS[parts[1]]


# tables

def _templates(library, path: Path) -> dict:
    templates = {}
    for group in library.get_groups("lu_table_template") + library.get_groups("power_lut_template"):
        values = (_one(group, f"variable_{number}", f"{path}: template {_text(group.args[0])}") for number in (1, 2, 3))
        variables = tuple(_text(value) for value in values if value is not None)
        templates[_text(group.args[0])] = (group, variables)
    return templates


def _table(group, templates: dict, where: str) -> Table:
    name = _text(group.args[0]) if group.args else ""
    if name == "scalar":
        template, variables = None, ()
    elif name in templates:
        template, variables = templates[name]
    else:
        raise LibertyError(f"{where}: its template {name or '(none)'} is not defined in the library")

    if len(variables) > 2:
        raise LibertyError(f"{where}: tables of more than two variables are not read")
    indices = []
    for number, variable in enumerate(variables, start=1):
        key = f"index_{number}"
        value = _one(group, key, where)
        if value is None and template is not None:
            value = _one(template, key, where)
        if not isinstance(value, list) or len(value) != 1:
            raise LibertyError(f"{where}: no {key} for {variable}")
        indices.append(_numbers(value[0], where, key))

    rows = _one(group, "values", where)
    if not isinstance(rows, list) or not rows:
        raise LibertyError(f"{where}: no values")
    values = tuple(_numbers(row, where, "a row of values") for row in rows)
    expected = (len(indices[0]), len(indices[1])) if len(indices) == 2 else (1, len(indices[0]) if indices else 1)
    ragged = len({len(row) for row in values}) > 1
    if ragged or (len(values), len(values[0])) != expected:
        found = "rows of unequal length" if ragged else f"{len(values)} x {len(values[0])}"
        raise LibertyError(f"{where}: values are {found}, but its indices call for {expected[0]} x {expected[1]}")
    return Table(where, variables, tuple(indices), values)


# cells

def _cell(group, templates: dict, path: Path) -> Cell:
    name = _text(group.args[0]) if group.args else ""
    where = f"{path}: cell {name}"
    for kind in ("bus", "bundle"):
        if group.get_groups(kind):
            raise LibertyError(f"{where}: {kind} groups are not read")

    pins, arcs, powers = [], [], []
    for pin_group in group.get_groups("pin"):
        names = [_text(argument) for argument in pin_group.args]
        direction = _text(_one(pin_group, "direction", where, "")).lower()
        function = _one(pin_group, "function", where)
        capacitance = {}
        for key in CAPACITANCES:
            value = _one(pin_group, key, where)
            if value is not None:
                capacitance[key], = _numbers(value, where, key)
        for pin_name in names:
            pins.append(Pin(pin_name, direction, _text(function) if function is not None else None, capacitance))
            for power in pin_group.get_groups("internal_power"):
                # a pin's own energy, as on an input, has no related pin
                related = _text(_one(power, "related_pin", where, "")).split() or [""]
                for related_pin in related:
                    power_where = f"{where}: internal_power {related_pin} to {pin_name}"
                    tables = {table.group_name: _table(table, templates, f"{power_where}: {table.group_name}")
                              for table in power.groups if table.get_attributes("values")}
                    powers.append(Power(pin_name, related_pin, tables, power_where))
            for timing in pin_group.get_groups("timing"):
                related = _text(_one(timing, "related_pin", where, "")).split()
                if not related:
                    raise LibertyError(f"{where}: a timing group of pin {pin_name} has no related_pin")
                kind = _text(_one(timing, "timing_type", where, "combinational"))
                sense = _one(timing, "timing_sense", where)
                when = _one(timing, "when", where)
                for related_pin in related:
                    arc_where = f"{where}: arc {related_pin} to {pin_name}"
                    tables = {table.group_name: _table(table, templates, f"{arc_where}: {table.group_name}")
                              for table in timing.groups if table.get_attributes("values")}
                    arcs.append(Arc(pin_name, related_pin, kind, _text(sense) if sense is not None else None,
                                    _text(when) if when is not None else None, tables, arc_where))
    return Cell(name, where, tuple(pins), tuple(arcs), tuple(powers))


def _parse(path: Path):
    from liberty.parser import parse_liberty
    from liberty.tokenized import ParserError

    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read it ({getattr(error, 'strerror', None) or error})") from None
    try:
        library = parse_liberty(text)
    except (ParserError, ValueError, AssertionError, IndexError) as error:
        raise LibertyError(f"{path}: not parsable as Liberty ({error})") from None
    if library.group_name != "library":
        raise LibertyError(f"{path}: the top group is {library.group_name}, not library")
    return library


def attributes(path, names) -> dict:
    """Library-level attributes by name, each of which the file must give exactly once."""
    path = Path(path)
    library = _parse(path)
    found = {}
    for name in names:
        value = _one(library, name, path)
        if value is None:
            raise LibertyError(f"{path}: no {name}")
        found[name] = getattr(value, "value", value)
    return found


def footprints(path) -> dict:
    """Each cell's cell_footprint, or None where a cell has none."""
    path = Path(path)
    found = {}
    for group in _parse(path).get_groups("cell"):
        name = _text(group.args[0]) if group.args else ""
        footprint = _one(group, "cell_footprint", f"{path}: cell {name}")
        found[name] = _text(footprint) if footprint is not None else None
    return found


def read(path) -> tuple:
    """The checked Library and liberty-parser's own library group, for a writer that keeps some of its groups."""
    path = Path(path)
    library = _parse(path)
    templates = _templates(library, path)
    cells = {}
    for group in library.get_groups("cell"):
        cell = _cell(group, templates, path)
        if cell.name in cells:
            raise LibertyError(f"{cell.where}: defined twice")
        cells[cell.name] = cell
    checked = Library(path, _text(library.args[0]) if library.args else "", _time_unit(library, path),
                      _capacitance_unit(library, path), cells)
    return checked, library


def load(path) -> Library:
    """Every cell of a Liberty file, with its pins, arcs and tables read and their shapes checked."""
    return read(path)[0]
