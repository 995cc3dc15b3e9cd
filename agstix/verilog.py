"""Behavioural Verilog models of the characterised cells, one file per cell of the typical Liberty.

A model's ports and logic come from the Liberty's pins and functions, written as gate primitives. Each
timing arc becomes one specify path whose rise and fall delays are the arc's cell_rise and cell_fall at
the reference point, the kit's second slew entry and the cell's drive times the kit's unit load.
"""

import re
from collections import Counter
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from itertools import count
from pathlib import Path

from . import char, files, liberty
from .errors import AgstixError

# the characteriser's reference point, in seconds and farads
REFERENCE_SLEW = char.SLEWS[char.REFERENCE[0]] * 1e-9
UNIT_LOAD = char.UNIT_LOADS[char.REFERENCE[1] - 1] * 1e-12
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
GRID = (7, 7)

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
DRIVE = re.compile(r".*_([0-9]+)")
PRIMITIVES = {"And": "and", "Or": "or", "Xor": "xor"}
INVERTED = {"And": "nand", "Or": "nor", "Xor": "xnor"}
OPERATORS = {"And": " & ", "Or": " | ", "Xor": " ^ "}


class VerilogError(AgstixError):
    pass


@dataclass(frozen=True)
class SpecifyPath:
    related: str
    output: str
    condition: str | None
    rise: int
    fall: int


def drive(cell: liberty.Cell) -> int:
    match = DRIVE.fullmatch(cell.name)
    if not match or int(match.group(1)) < 1:
        raise VerilogError(f"{cell.where}: the name does not end in a drive of 1 or more, as agstix_FUNCTION_DRIVE does")
    return int(match.group(1))


def picoseconds(value: float, time_unit: float) -> int:
    """A Liberty time in whole picoseconds, an exact half rounded up."""
    exact = Decimal(repr(value)) * Decimal(repr(time_unit)) / Decimal("1e-12")
    return int(exact.quantize(Decimal(1), rounding=ROUND_HALF_UP))


# functions

def expression(text: str, inputs: tuple, where: str, what: str = "function"):
    """A Liberty function or when as a sympy expression of the cell's inputs."""
    import sympy
    from lark.exceptions import LarkError
    from liberty.boolean_functions import parse_boolean_function

    try:
        parsed = parse_boolean_function(text)
    except LarkError as error:
        first = str(error).strip().splitlines()[0]
        raise VerilogError(f"{where}: {what} \"{text}\" cannot be turned into Verilog ({first})") from None
    if parsed in (sympy.true, sympy.false):
        raise VerilogError(f"{where}: {what} \"{text}\" is constant")
    unknown = sorted(symbol.name for symbol in parsed.free_symbols if symbol.name not in inputs)
    if unknown:
        raise VerilogError(f"{where}: {what} \"{text}\" names {', '.join(unknown)}, which are not inputs of the cell")
    return parsed


def _kind(node) -> str:
    return type(node).__name__


def gates(functions: dict, taken=()) -> list:
    """Gate primitives that drive each output with its function, after the wires between them.

    Wires are named node_1, node_2 and on, skipping any name in taken, such as the cell's pins.
    """
    lines, wires = [], []
    names = (name for name in (f"node_{number}" for number in count(1)) if name not in taken)

    def operand(node) -> str:
        if _kind(node) == "Symbol":
            return node.name
        wire = next(names)
        wires.append(wire)
        drive_net(wire, node)
        return wire

    def drive_net(net: str, node):
        kind = _kind(node)
        if kind == "Symbol":
            lines.append(f"buf ({net}, {node.name});")
        elif kind == "Not" and _kind(node.args[0]) in INVERTED:
            inner = node.args[0]
            lines.append(f"{INVERTED[_kind(inner)]} ({net}, {', '.join(operand(arg) for arg in inner.args)});")
        elif kind == "Not":
            lines.append(f"not ({net}, {operand(node.args[0])});")
        elif kind in PRIMITIVES:
            lines.append(f"{PRIMITIVES[kind]} ({net}, {', '.join(operand(arg) for arg in node.args)});")
        else:
            raise VerilogError(f"no gate primitive for {kind} in {node}")

    for output, function in functions.items():
        drive_net(output, function)
    return [f"wire {', '.join(wires)};"] + lines if wires else lines


def condition(function) -> str:
    """A specify path condition in Verilog's operators."""
    kind = _kind(function)
    if kind == "Symbol":
        return function.name
    if kind == "Not":
        inner = function.args[0]
        return f"!{condition(inner)}" if _kind(inner) == "Symbol" else f"!({condition(inner)})"
    if kind in OPERATORS:
        return OPERATORS[kind].join(condition(arg) if _kind(arg) in ("Symbol", "Not") else f"({condition(arg)})"
                                    for arg in function.args)
    raise VerilogError(f"no Verilog operator for {kind} in {function}")


# delays

def specify_paths(library: liberty.Library, cell: liberty.Cell) -> list:
    """One specify path per timing arc, at the reference point of the cell's drive."""
    inputs = tuple(pin.name for pin in cell.inputs)
    entries = {SLEW: REFERENCE_SLEW / library.time_unit, LOAD: drive(cell) * UNIT_LOAD / library.capacitance_unit}
    found = []
    for arc in cell.arcs:
        if arc.kind != "combinational":
            raise VerilogError(f"{arc.where}: timing_type {arc.kind} is not modelled, only combinational arcs")
        if arc.related not in inputs:
            raise VerilogError(f"{arc.where}: {arc.related} is not an input of the cell")
        delays = []
        for name in ("cell_rise", "cell_fall"):
            table = arc.table(name)
            if table.shape != GRID:
                shape = " x ".join(str(size) for size in table.shape) or "a scalar"
                raise VerilogError(f"{table.where}: indices are {shape}, not {GRID[0]} x {GRID[1]}")
            delay = picoseconds(table.value(**entries), library.time_unit)
            if delay < 0:
                raise VerilogError(f"{table.where}: the delay at the reference point is negative ({delay} ps)")
            delays.append(delay)
        when = condition(expression(arc.when, inputs, arc.where, "when")) if arc.when else None
        found.append(SpecifyPath(arc.related, arc.output, when, *delays))

    unconditional = Counter((path.related, path.output) for path in found if path.condition is None)
    for (related, output), count in unconditional.items():
        if count > 1:
            raise VerilogError(f"{cell.where}: {count} arcs from {related} to {output} have no when, "
                               f"so they cannot all be specify paths")
    return found


def _specify(path: SpecifyPath, conditional: bool) -> str:
    """One specify line; an unconditional arc beside conditional ones of the same pins is Verilog's ifnone."""
    delays = f"= ({path.rise / 1000:.3f}, {path.fall / 1000:.3f});"
    if path.condition is not None:
        prefix = f"if ({path.condition}) "
    else:
        prefix = "ifnone " if conditional else ""
    return f"{prefix}({path.related} => {path.output}) {delays}"


# models

def model(library: liberty.Library, cell: liberty.Cell, source: str) -> str:
    """The Verilog text of one cell."""
    for name in (cell.name, *(pin.name for pin in cell.pins)):
        if not IDENTIFIER.fullmatch(name):
            raise VerilogError(f"{cell.where}: {name} is not a plain Verilog identifier")
    for pin in cell.pins:
        if pin.direction not in ("input", "output"):
            raise VerilogError(f"{cell.where}: pin {pin.name} is {pin.direction or 'without a direction'}; "
                               f"only inputs and outputs are modelled")
    if not cell.outputs:
        raise VerilogError(f"{cell.where}: no output pin")
    if not cell.arcs:
        raise VerilogError(f"{cell.where}: no timing arc")

    inputs = tuple(pin.name for pin in cell.inputs)
    outputs = tuple(pin.name for pin in cell.outputs)
    functions, labels = {}, []
    for pin in cell.outputs:
        if pin.function is None:
            raise VerilogError(f"{cell.where}: output {pin.name} has no function")
        if not cell.arcs_to(pin.name):
            raise VerilogError(f"{cell.where}: no timing arc to output {pin.name}")
        functions[pin.name] = expression(pin.function, inputs, f"{cell.where}: pin {pin.name}")
        labels.append(f"// {pin.name} = {pin.function}")
    logic = labels + gates(functions, {pin.name for pin in cell.pins})
    timing = specify_paths(library, cell)
    conditional = {(path.related, path.output) for path in timing if path.condition is not None}

    slew = f"{REFERENCE_SLEW * 1e12:g} ps"
    load = f"{drive(cell)} x {UNIT_LOAD * 1e15:g} fF"
    lines = [
        f"// {cell.name}: generated by `agstix verilog` from {source}",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(outputs + inputs)});",
        f"    output {', '.join(outputs)};",
    ]
    if inputs:
        lines.append(f"    input {', '.join(inputs)};")
    lines += ["", *(f"    {line}" for line in logic), "",
              f"    // cell_rise and cell_fall at {slew} and {load}",
              "    specify",
              *(f"        {_specify(path, (path.related, path.output) in conditional)}" for path in timing),
              "    endspecify",
              "endmodule",
              "`endcelldefine",
              ""]
    return "\n".join(lines)


def output_path(out: Path, name: str) -> Path:
    return Path(out) / "views" / "verilog" / f"{name}.v"


def write(liberty_path, out) -> list:
    """Every cell's model under out/views/verilog, all written or none."""
    library = liberty.load(liberty_path)
    if not library.cells:
        raise VerilogError(f"{liberty_path}: no cells")
    texts = {output_path(out, cell.name): model(library, cell, str(liberty_path)) for cell in library.cells.values()}
    return files.write_together({path: (lambda temporary, text=text: temporary.write_text(text, encoding="utf-8"))
                                 for path, text in texts.items()})
