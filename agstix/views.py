"""The LEF abstract, read back from the written GDS so that it describes what was drawn."""

from pathlib import Path

from . import files
from .circuit import Circuit
from .errors import AgstixError

USE = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


def _um(value: int) -> str:
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _rectangles(region) -> list:
    import klayout.db as db
    pieces = []
    for polygon in region.each():
        for trapezoid in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = trapezoid.bbox()
            if trapezoid.num_points() != 4 or db.Polygon(box) != trapezoid:
                raise AgstixError("Metal1 holds a shape that is not made of rectangles")
            pieces.append((box.left, box.bottom, box.right, box.top))
    return sorted(pieces, key=lambda box: (box[1], box[0], box[3], box[2]))


def read_metal(gds: Path, cell_name: str, rules) -> tuple:
    """Metal1 of the drawn cell, split into its connected pieces and named by the labels on them."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise AgstixError(f"{gds} holds no cell {cell_name}")
    metal = layout.find_layer(*rules.layer("Metal1"))
    text = layout.find_layer(*rules.layer("Metal1.text"))
    boundary = layout.find_layer(*rules.layer("prBoundary"))
    if metal is None or text is None or boundary is None:
        raise AgstixError(f"{gds} lacks Metal1, its labels or prBoundary")
    size = db.Region(cell.begin_shapes_rec(boundary)).bbox()
    pieces = db.Region(cell.begin_shapes_rec(metal)).merged()
    labels = [(shape.text.string, shape.text.trans.disp) for shape in cell.shapes(text).each() if shape.is_text()]

    named, unnamed = {}, db.Region()
    for polygon in pieces.each():
        names = {name for name, point in labels if polygon.inside(point)}
        if len(names) > 1:
            raise AgstixError(f"{cell_name}: one piece of Metal1 carries the labels {sorted(names)}")
        if names:
            named.setdefault(names.pop(), db.Region()).insert(polygon)
        else:
            unnamed.insert(polygon)
    return size, named, unnamed


def lef_text(gds: Path, circuit: Circuit, rules, antenna: dict | None = None) -> str:
    size, named, unnamed = read_metal(gds, circuit.name, rules)
    if size.left != 0 or size.bottom != 0:
        raise AgstixError(f"{circuit.name}: prBoundary does not start at the origin")
    missing = [port for port in circuit.ports if port not in named]
    if missing:
        raise AgstixError(f"{circuit.name}: no labelled Metal1 for {', '.join(missing)}")
    strangers = sorted(set(named) - set(circuit.ports))
    if strangers:
        raise AgstixError(f"{circuit.name}: labels {', '.join(strangers)} name no port")
    antenna = antenna or {}

    lines = [
        f"# LEF abstract of {circuit.name}, written by `agstix build` from the drawn GDS.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {circuit.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {circuit.name} 0 0 ;",
        f"  SIZE {_um(size.width())} BY {_um(size.height())} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    for port in circuit.ports:
        lines += [f"  PIN {port}",
                  f"    DIRECTION {DIRECTION[circuit.directions[port]]} ;",
                  f"    USE {USE.get(port, 'SIGNAL')} ;"]
        if port in USE:
            lines.append("    SHAPE ABUTMENT ;")
        for line in antenna.get(port, ()):
            lines.append(f"    {line} ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {' '.join(_um(value) for value in box)} ;" for box in _rectangles(named[port])]
        lines += ["    END", f"  END {port}"]
    if not unnamed.is_empty():
        lines += ["  OBS", "    LAYER Metal1 ;"]
        lines += [f"      RECT {' '.join(_um(value) for value in box)} ;" for box in _rectangles(unnamed)]
        lines.append("  END")
    lines += [f"END {circuit.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds: Path, circuit: Circuit, rules, path: Path, antenna: dict | None = None) -> Path:
    return files.write_text(path, lef_text(gds, circuit, rules, antenna))
