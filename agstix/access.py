"""Room for a Via1 on a router Metal2 track on every signal pin of the built cell LEFs.

The Via1 pads and the Metal1 spacing come from the platform's tech LEF, the tracks from its track file
and the site from the kit's cell LEF, and never from our rule table, so that a rule value lowered there
cannot lower this bar as well. `make check-pins` runs it on every cell of the table.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from .errors import AgstixError

ORIENTATIONS = ("N", "FN")
SUPPLY_USES = ("POWER", "GROUND")

# lines without a semicolon that open or close a block
HEADERS = ("END", "LAYER", "VIA", "VIARULE", "SITE", "MACRO", "PIN", "PORT", "OBS", "UNITS", "PROPERTYDEFINITIONS",
           "NONDEFAULTRULE", "SPACING", "BEGINEXT", "ARRAY")
# blocks closed by a bare END, and blocks closed by END and their keyword
UNNAMED = ("PORT", "OBS")
KEYWORD_CLOSED = ("UNITS", "PROPERTYDEFINITIONS", "SPACING", "BEGINEXT")


class AccessError(AgstixError):
    """A tech LEF, track file, site or cell LEF that cannot be read; the check then fails."""


@dataclass(frozen=True)
class Rect:
    left: int
    bottom: int
    right: int
    top: int

    def moved(self, x: int, y: int) -> "Rect":
        return Rect(self.left + x, self.bottom + y, self.right + x, self.top + y)

    def mirrored(self, width: int) -> "Rect":
        return Rect(width - self.right, self.bottom, width - self.left, self.top)

    def inside(self, other: "Rect") -> bool:
        return other.left <= self.left and self.right <= other.right and other.bottom <= self.bottom and self.top <= other.top


def across(left: int, right: int, rect: Rect) -> int:
    """Horizontal distance from the span left to right to a rectangle, zero where they overlap or touch."""
    return max(0, rect.left - right, left - rect.right)


def gap(first: Rect, second: Rect) -> tuple:
    """Horizontal and vertical distance between two rectangles, zero where they overlap or touch."""
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return dx, dy


def covered(pad: Rect, rects: list) -> bool:
    """Whether the union of rects covers the pad, cell by cell of a grid cut at every rect edge."""
    xs = sorted({pad.left, pad.right} | {x for r in rects for x in (r.left, r.right) if pad.left < x < pad.right})
    ys = sorted({pad.bottom, pad.top} | {y for r in rects for y in (r.bottom, r.top) if pad.bottom < y < pad.top})
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            if not any(Rect(left, bottom, right, top).inside(r) for r in rects):
                return False
    return True


# LEF statements

@dataclass
class Block:
    keyword: str
    words: list
    line: int
    statements: list
    blocks: list

    def children(self, keyword: str) -> list:
        return [block for block in self.blocks if block.keyword == keyword]


def _statements(text: str, where: str) -> list:
    """(line, words, closed) for every statement; closed ones end in a semicolon, the others are block lines."""
    statements = []
    pending = None
    for number, line in enumerate(text.split("\n"), 1):
        line = line.split("#", 1)[0]
        pieces = line.split(";")
        for index, piece in enumerate(pieces):
            words = piece.split()
            last = index == len(pieces) - 1
            if pending is not None:
                if words[:1] and words[0].upper() == "END":
                    raise AccessError(f"{where} line {pending[0]}: {pending[1][0]} is not closed by a semicolon")
                pending[1].extend(words)
                if not last:
                    statements.append((*pending, True))
                    pending = None
            elif not words:
                if not last:
                    raise AccessError(f"{where} line {number}: an empty statement")
            elif not last:
                statements.append((number, words, True))
            elif words[0].upper() in HEADERS:
                statements.append((number, words, False))
            else:
                pending = (number, words)
    if pending is not None:
        raise AccessError(f"{where} line {pending[0]}: {pending[1][0]} is not closed by a semicolon")
    return statements


def parse_lef(text: str, where: str) -> Block:
    root = Block("", [], 0, [], [])
    stack = [root]
    for line, words, closed in _statements(text, where):
        keyword = words[0].upper()
        if closed:
            stack[-1].statements.append((line, words))
            continue
        if keyword != "END":
            block = Block(keyword, words[1:], line, [], [])
            stack[-1].blocks.append(block)
            stack.append(block)
            continue
        if len(stack) == 1:
            if words[1:2] and words[1].upper() == "LIBRARY" and len(words) == 2:
                break
            raise AccessError(f"{where} line {line}: {' '.join(words)} closes no block")
        block = stack.pop()
        if block.keyword in UNNAMED:
            expected = []
        elif block.keyword in KEYWORD_CLOSED:
            expected = [block.keyword]
        else:
            expected = block.words[:1]
        if [word.upper() if block.keyword in KEYWORD_CLOSED else word for word in words[1:]] != expected:
            raise AccessError(f"{where} line {line}: {' '.join(words)} does not close {block.keyword} "
                              f"{' '.join(block.words)} of line {block.line}")
    if len(stack) > 1:
        block = stack[-1]
        raise AccessError(f"{where}: {block.keyword} {' '.join(block.words)} of line {block.line} is never closed")
    return root


def _read(path: Path, what: str) -> str:
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise AccessError(f"{what} {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise AccessError(f"{what} {path} cannot be read ({error})") from None


def nanometres(word: str, where: str) -> int:
    """A LEF length in um as whole nanometres; anything finer or not a number is refused."""
    try:
        value = Decimal(word) * 1000
    except InvalidOperation:
        raise AccessError(f"{where}: {word!r} is not a number") from None
    if not value.is_finite() or value != value.to_integral_value():
        raise AccessError(f"{where}: {word} um is not a whole number of nanometres")
    return int(value)


def _rect(words: list, where: str) -> Rect:
    if len(words) != 5:
        raise AccessError(f"{where}: RECT {' '.join(words[1:])} is not four numbers")
    x1, y1, x2, y2 = (nanometres(word, where) for word in words[1:])
    rect = Rect(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    if rect.left == rect.right or rect.bottom == rect.top:
        raise AccessError(f"{where}: RECT {' '.join(words[1:])} has no area")
    return rect


def _layer_shapes(block: Block, where: str) -> dict:
    """The RECTs of a VIA, PORT or OBS by layer; any other shape on a layer is refused."""
    shapes = {}
    layer = None
    for line, words in block.statements:
        keyword = words[0].upper()
        at = f"{where} line {line}"
        if keyword == "LAYER":
            if len(words) != 2:
                raise AccessError(f"{at}: LAYER {' '.join(words[1:])} is not understood")
            layer = words[1]
            shapes.setdefault(layer, [])
        elif keyword == "RECT":
            if layer is None:
                raise AccessError(f"{at}: RECT before any LAYER")
            shapes[layer].append(_rect(words, at))
        elif keyword in ("POLYGON", "PATH", "VIA", "VIARULE", "CUTSIZE", "ITERATE"):
            raise AccessError(f"{at}: {keyword} is not understood; only RECT shapes are read")
    return shapes


# tech LEF

@dataclass(frozen=True)
class Technology:
    grid: int
    spacing: int
    pads: dict


def _spacing_table(words: list, where: str) -> tuple:
    """The first run-length column of a PARALLELRUNLENGTH table and the next run length."""
    if len(words) < 2 or words[1].upper() != "PARALLELRUNLENGTH":
        raise AccessError(f"{where}: SPACINGTABLE {' '.join(words[1:2])} is not understood")
    rest = words[2:]
    if "WIDTH" not in [word.upper() for word in rest]:
        raise AccessError(f"{where}: SPACINGTABLE has no WIDTH row")
    split = [word.upper() for word in rest].index("WIDTH")
    lengths = [nanometres(word, where) for word in rest[:split]]
    rows = []
    row = None
    for word in rest[split:]:
        if word.upper() == "WIDTH":
            row = []
            rows.append(row)
        else:
            row.append(nanometres(word, where))
    if not lengths or lengths != sorted(lengths) or lengths[0] != 0 or any(len(row) != len(lengths) + 1 for row in rows):
        raise AccessError(f"{where}: SPACINGTABLE rows do not match its run lengths")
    following = lengths[1] if len(lengths) > 1 else None
    return max(row[1] for row in rows), following


def read_technology(path: Path) -> Technology:
    where = str(path)
    root = parse_lef(_read(path, "tech LEF"), where)
    grids = [words for line, words in root.statements if words[0].upper() == "MANUFACTURINGGRID"]
    if len(grids) != 1 or len(grids[0]) != 2:
        raise AccessError(f"{where}: expected one MANUFACTURINGGRID with a value")
    grid = nanometres(grids[0][1], f"{where} MANUFACTURINGGRID")
    if grid <= 0:
        raise AccessError(f"{where}: MANUFACTURINGGRID {grids[0][1]} is not positive")

    layers = {}
    for block in root.children("LAYER"):
        if not block.words:
            raise AccessError(f"{where} line {block.line}: LAYER without a name")
        layers[block.words[0]] = block
    for name in ("Metal1", "Via1", "Metal2"):
        if name not in layers:
            raise AccessError(f"{where} has no LAYER {name}")

    # Metal1 spacing
    spacings = []
    following = []
    for line, words in layers["Metal1"].statements:
        keyword = words[0].upper()
        at = f"{where} line {line}"
        if keyword == "SPACING":
            if len(words) != 2:
                raise AccessError(f"{at}: SPACING {' '.join(words[1:])} is not understood")
            spacings.append(nanometres(words[1], at))
        elif keyword == "SPACINGTABLE":
            value, length = _spacing_table(words, at)
            spacings.append(value)
            if length is not None:
                following.append(length)
    if not spacings:
        raise AccessError(f"{where}: LAYER Metal1 gives no SPACING")
    spacing = max(spacings)

    direction = [words[1].upper() for line, words in layers["Metal2"].statements if words[0].upper() == "DIRECTION" and len(words) == 2]
    if direction != ["VERTICAL"]:
        raise AccessError(f"{where}: LAYER Metal2 must be VERTICAL, as the check takes its tracks across x")

    pads = {}
    for block in root.children("VIA"):
        if not block.words:
            raise AccessError(f"{where} line {block.line}: VIA without a name")
        shapes = _layer_shapes(block, f"{where} VIA {block.words[0]}")
        if not shapes.get("Via1"):
            continue
        if not shapes.get("Metal1"):
            raise AccessError(f"{where}: VIA {block.words[0]} has a Via1 cut and no Metal1 RECT")
        pads[block.words[0]] = tuple(shapes["Metal1"])
    if not pads:
        raise AccessError(f"{where} defines no VIA with a cut on Via1")

    # The table's first column holds up to the next run length, so no pad may run along other metal as far.
    longest = max(max(r.right for r in pad) - min(r.left for r in pad) for pad in pads.values())
    longest = max(longest, max(max(r.top for r in pad) - min(r.bottom for r in pad) for pad in pads.values()))
    if following and longest >= min(following):
        raise AccessError(f"{where}: a Via1 pad of {longest} nm reaches the Metal1 spacing table's run length of {min(following)} nm")
    return Technology(grid, spacing, pads)


# tracks and sites

@dataclass(frozen=True)
class Tracks:
    offset: int
    pitch: int


def read_tracks(path: Path, layer: str = "Metal2") -> Tracks:
    """The x offset and pitch of a vertical layer's make_tracks line."""
    where = str(path)
    found = []
    for number, line in enumerate(_read(path, "track file").split("\n"), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] != "make_tracks" or len(words) % 2:
            raise AccessError(f"{where} line {number}: {line.strip()!r} is not understood")
        if words[1] != layer:
            continue
        options = dict(zip(words[2::2], words[3::2]))
        try:
            found.append(Tracks(nanometres(options["-x_offset"], f"{where} line {number}"),
                                nanometres(options["-x_pitch"], f"{where} line {number}")))
        except KeyError as missing:
            raise AccessError(f"{where} line {number}: make_tracks {layer} has no {missing.args[0]}") from None
    if len(found) != 1:
        raise AccessError(f"{where}: expected one make_tracks {layer}, found {len(found)}")
    if found[0].pitch <= 0:
        raise AccessError(f"{where}: the {layer} pitch is not positive")
    return found[0]


def read_site(path: Path, name: str) -> int:
    where = str(path)
    sites = [block for block in parse_lef(_read(path, "site LEF"), where).children("SITE") if block.words[:1] == [name]]
    if len(sites) != 1:
        raise AccessError(f"{where}: expected one SITE {name}, found {len(sites)}")
    sizes = [words for line, words in sites[0].statements if words[0].upper() == "SIZE"]
    if len(sizes) != 1 or len(sizes[0]) != 4 or sizes[0][2].upper() != "BY":
        raise AccessError(f"{where}: SITE {name} has no SIZE w BY h")
    width = nanometres(sizes[0][1], f"{where} SITE {name}")
    if width <= 0:
        raise AccessError(f"{where}: SITE {name} has no width")
    return width


def offsets(tracks: Tracks, site: int) -> list:
    """Where the tracks fall, modulo their pitch, in a cell placed on any site of a row.

    OpenROAD's floorplan starts the rows a whole number of sites from the die's origin, where the
    tracks start as well, so a cell sees pitch / gcd(pitch, site) distinct offsets.
    """
    count = tracks.pitch // math.gcd(tracks.pitch, site)
    return sorted({(tracks.offset - number * site) % tracks.pitch for number in range(count)})


# cell LEF

@dataclass(frozen=True)
class Pin:
    name: str
    use: str
    metal: tuple

    @property
    def signal(self) -> bool:
        return self.use not in SUPPLY_USES


@dataclass(frozen=True)
class Macro:
    name: str
    width: int
    site: str
    pins: tuple
    obstructions: tuple

    def mirrored(self) -> "Macro":
        pins = tuple(Pin(pin.name, pin.use, tuple(r.mirrored(self.width) for r in pin.metal)) for pin in self.pins)
        return Macro(self.name, self.width, self.site, pins, tuple(r.mirrored(self.width) for r in self.obstructions))

    def other_metal(self, pin: Pin) -> list:
        return [r for other in self.pins if other.name != pin.name for r in other.metal] + list(self.obstructions)


def read_macro(path: Path) -> Macro:
    path = Path(path)
    where = str(path)
    root = parse_lef(_read(path, "cell LEF"), where)
    macros = root.children("MACRO")
    if len(macros) != 1 or macros[0].words != [path.stem]:
        raise AccessError(f"{where}: expected one MACRO {path.stem}")
    macro = macros[0]
    values = {}
    for line, words in macro.statements:
        values.setdefault(words[0].upper(), []).append((line, words))
    for keyword in ("SIZE", "SITE"):
        if len(values.get(keyword, [])) != 1:
            raise AccessError(f"{where}: MACRO {path.stem} needs one {keyword}")
    line, size = values["SIZE"][0]
    if len(size) != 4 or size[2].upper() != "BY":
        raise AccessError(f"{where} line {line}: SIZE {' '.join(size[1:])} is not understood")
    width = nanometres(size[1], f"{where} line {line}")
    line, site = values["SITE"][0]
    if len(site) != 2:
        raise AccessError(f"{where} line {line}: SITE {' '.join(site[1:])} is not understood")

    pins = []
    for block in macro.children("PIN"):
        if len(block.words) != 1:
            raise AccessError(f"{where} line {block.line}: PIN {' '.join(block.words)} is not understood")
        uses = [words[1].upper() for line, words in block.statements if words[0].upper() == "USE" and len(words) == 2]
        if len(uses) > 1:
            raise AccessError(f"{where}: PIN {block.words[0]} has more than one USE")
        ports = block.children("PORT")
        if not ports:
            raise AccessError(f"{where}: PIN {block.words[0]} has no PORT")
        metal = [r for port in ports for r in _layer_shapes(port, f"{where} PIN {block.words[0]}").get("Metal1", [])]
        pins.append(Pin(block.words[0], uses[0] if uses else "SIGNAL", tuple(metal)))
    if len({pin.name for pin in pins}) != len(pins):
        raise AccessError(f"{where}: a PIN is given twice")
    if not any(pin.signal for pin in pins):
        raise AccessError(f"{where}: MACRO {path.stem} has no signal pin")
    obstructions = [r for block in macro.children("OBS") for r in _layer_shapes(block, f"{where} OBS").get("Metal1", [])]
    return Macro(path.stem, width, site[1], tuple(pins), tuple(obstructions))


# the check

@dataclass(frozen=True)
class Access:
    via: str
    x: int
    y: int


@dataclass(frozen=True)
class Failure:
    cell: str
    pin: str
    orientation: str
    offset: int
    reason: str

    def __str__(self) -> str:
        return (f"{self.cell} pin {self.pin} {self.orientation} at track offset {self.offset / 1000:.2f} um: "
                f"holds no Via1 on a Metal2 track, because {self.reason}")


def _ceil(value: int, step: int) -> int:
    return -(-value // step) * step


def _clearance(dx: int, spacing: int) -> int:
    """The least vertical gap that keeps a Euclidean spacing at a horizontal gap of dx."""
    need = spacing * spacing - dx * dx
    root = math.isqrt(need)
    return root if root * root == need else root + 1


def _fits(pad: tuple, pin: list, others: list, spacing: int) -> bool:
    for rect in pad:
        if not covered(rect, pin):
            return False
        for other in others:
            dx, dy = gap(rect, other)
            if dx * dx + dy * dy < spacing * spacing:
                return False
    return True


def place(pad: tuple, x: int, pin: list, others: list, technology: Technology, spaced: bool = True):
    """The lowest y on the grid at which the pad, centred on x, fits the pin and clears other metal.

    Where the pad fits at all, the lowest such y lies just above an edge: its bottom on the bottom of a
    pin rect, or one spacing above some other metal. Those are the only places tried.
    """
    grid, spacing = technology.grid, technology.spacing
    shifted = [r.moved(x, 0) for r in pad]
    left, right = min(r.left for r in shifted), max(r.right for r in shifted)
    pin = [r for r in pin if r.left < right and left < r.right]
    if not pin:
        return None
    others = [r for r in others if across(left, right, r) < spacing] if spaced else []
    candidates = {r.bottom - p.bottom for r in pin for p in shifted}
    for other in others:
        for p in shifted:
            dx = across(p.left, p.right, other)
            if dx < spacing:
                candidates.add(other.top + _clearance(dx, spacing) - p.bottom)
    for y in sorted({_ceil(value, grid) for value in candidates}):
        if _fits(tuple(r.moved(0, y) for r in shifted), pin, others, spacing if spaced else 0):
            return y
    return None


def reach(macro: Macro, pin: Pin, offset: int, pitch: int, technology: Technology, spaced: bool = True):
    """The first Via1 that fits the pin on a track of this offset, or None."""
    others = macro.other_metal(pin)
    for x in range(offset, macro.width + 1, pitch):
        for name, pad in technology.pads.items():
            y = place(pad, x, list(pin.metal), others, technology, spaced)
            if y is not None:
                return Access(name, x, y)
    return None


def check_macro(macro: Macro, technology: Technology, tracks: Tracks, site: int) -> list:
    if macro.width % site:
        raise AccessError(f"{macro.name}: a width of {macro.width} nm is not a whole number of {site} nm sites")
    failures = []
    # Detailed placement runs optimize_mirroring and our LEFs allow SYMMETRY X Y, so every cell may also be
    # placed mirrored about its vertical axis (FN). A flip about the horizontal axis moves no pin in x and
    # needs no check of its own.
    for orientation in ORIENTATIONS:
        placed = macro if orientation == "N" else macro.mirrored()
        for pin in placed.pins:
            if not pin.signal:
                continue
            for offset in offsets(tracks, site):
                if reach(placed, pin, offset, tracks.pitch, technology) is not None:
                    continue
                if not pin.metal:
                    reason = "the pin has no Metal1"
                elif reach(placed, pin, offset, tracks.pitch, technology, spaced=False) is None:
                    reason = "no Via1 pad of the tech LEF fits inside the pin's Metal1 on these tracks"
                else:
                    reason = f"every pad that fits comes within the Metal1 spacing of {technology.spacing} nm of other metal"
                failures.append(Failure(macro.name, pin.name, orientation, offset, reason))
    return failures


def check(technology_path: Path, tracks_path: Path, sites_path: Path, cells: list) -> tuple:
    """Failures of every cell LEF, and the count of pin, orientation and offset cases judged."""
    technology = read_technology(technology_path)
    tracks = read_tracks(tracks_path)
    macros = [read_macro(path) for path in cells]
    widths = {}
    failures = []
    judged = 0
    for macro in macros:
        if macro.site not in widths:
            widths[macro.site] = read_site(sites_path, macro.site)
        site = widths[macro.site]
        for value, what in ((tracks.pitch, "Metal2 pitch"), (tracks.offset, "Metal2 offset"), (site, f"site {macro.site}")):
            if value % technology.grid:
                raise AccessError(f"the {what} of {value} nm is off the {technology.grid} nm manufacturing grid")
        failures += check_macro(macro, technology, tracks, site)
        judged += sum(pin.signal for pin in macro.pins) * len(ORIENTATIONS) * len(offsets(tracks, site))
    return failures, judged


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m agstix.access")
    parser.add_argument("--tech-lef", type=Path, required=True, help="the platform's tech LEF")
    parser.add_argument("--tracks", type=Path, required=True, help="the platform's make_tracks.tcl")
    parser.add_argument("--sites", type=Path, required=True, help="the kit's cell LEF, which defines the sites")
    parser.add_argument("cells", type=Path, nargs="+", help="built cell LEFs")
    args = parser.parse_args(argv)
    try:
        failures, judged = check(args.tech_lef, args.tracks, args.sites, args.cells)
    except AgstixError as error:
        print(f"check-pins: {error}", file=sys.stderr)
        return 2
    for failure in failures:
        print(failure)
    cells = len(args.cells)
    if failures:
        print(f"check-pins: {len(failures)} of {judged} pin placements in {cells} cells hold no Via1")
        return 1
    print(f"check-pins: all {judged} pin placements in {cells} cells hold a Via1 on a Metal2 track")
    return 0


if __name__ == "__main__":
    sys.exit(main())
