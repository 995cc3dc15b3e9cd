"""Drawing: the polygons of a placed cell, and the two GDS writers behind one interface."""

from dataclasses import dataclass
from pathlib import Path

from . import files
from .circuit import Circuit
from .compact import Placement, SUPPLIES
from .errors import AgstixError
from .template import INPUT_TRACK, Band, Template


@dataclass(frozen=True)
class Box:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass
class Drawing:
    name: str
    width: int
    height: int
    boxes: list
    labels: list

    def add(self, layer, x0, y0, x1, y1, net=None):
        if x1 <= x0 or y1 <= y0:
            raise AgstixError(f"{self.name}: empty {layer} box ({x0}, {y0}, {x1}, {y1})")
        self.boxes.append(Box(layer, x0, y0, x1, y1, net))


def _contact_stack(low: int, high: int, contact: int, space: int, grid: int) -> list:
    """Contacts between low and high, centred, at the least pitch."""
    if high - low < contact:
        return []
    count = (high - low - contact) // (contact + space) + 1
    used = count * contact + (count - 1) * space
    start = low + (high - low - used) // 2 // grid * grid
    return [start + index * (contact + space) for index in range(count)]


def draw(placement: Placement, circuit: Circuit, template: Template) -> Drawing:
    rules = template.rules
    width, height = placement.width, template.height
    drawing = Drawing(circuit.name, width, height, [], [])
    contact = rules.nm("Cnt.a")
    contact_space = rules.nm("Cnt.b")
    activ_enclosure = rules.nm("Cnt.c")
    endcap = rules.nm("M1.c1")
    length = placement.gate_length

    # rails, ties and wells
    for y, net in ((0, "VSS"), (height, "VDD")):
        drawing.add("Metal1", 0, y - template.rail_half, width, y + template.rail_half, net)
        drawing.add("Activ", 0, y - template.tie_half, width, y + template.tie_half, net)
        x = rules.kit("tie_contact_offset") - contact // 2
        while x + contact <= width:
            drawing.add("Cont", x, y - contact // 2, x + contact, y + contact // 2, net)
            x += rules.kit("tie_contact_pitch")
    psd_side = rules.kit("psd_side_extension")
    tie_psd = rules.kit("psd_tie_half_height")
    drawing.add("pSD", -psd_side, -tie_psd, width + psd_side, tie_psd)
    drawing.add("pSD", -psd_side, rules.kit("psd_bottom"), width + psd_side, rules.kit("psd_top"))
    well_side = rules.kit("nwell_side_extension")
    drawing.add("NWell", -well_side, rules.kit("nwell_bottom"), width + well_side, height + rules.kit("nwell_top_extension"))
    drawing.add("prBoundary", 0, 0, width, height)

    # device diffusion, a box for each gate channel and each region between or beside them
    bands = {row: [template.activ(row, width) for width in placement.finger_widths[row]] for row in ("p", "n")}
    for column, x in enumerate(placement.gates):
        for row in ("p", "n"):
            band = bands[row][column]
            drawing.add("Activ", x, band.low, x + length, band.high)
    strips = {(strip.row, column): strip for strip in placement.strips for column in range(strip.first, strip.last + 1)}
    for region in placement.regions:
        _draw_region(drawing, region, placement, bands[region.row], strips, rules.nm("Gat.d"))
    n_band = template.activ("n", max(placement.finger_widths["n"]))
    p_band = template.activ("p", max(placement.finger_widths["p"]))
    poly_low = template.n_row.low - rules.nm("Gat.c")
    poly_high = template.p_row.high + rules.nm("Gat.c")
    for x in placement.gates:
        drawing.add("GatPoly", x, poly_low, x + length, poly_high)

    # diffusion contacts and their straps
    n_source_top = template.n_source_top
    p_source_bottom = template.p_source_bottom
    low_bar = template.output_bar("n")
    high_bar = template.output_bar("p")
    input_bar = template.bar(INPUT_TRACK)
    for region in placement.regions:
        if region.contact is None:
            continue
        band = _contact_band(bands[region.row], region)
        x = region.contact
        low, high = band.low + activ_enclosure, band.high - activ_enclosure
        if region.net in SUPPLIES:
            if region.row == "n":
                high = min(high, n_source_top - endcap)
            else:
                low = max(low, p_source_bottom + endcap)
        elif region.row == "n":
            high = min(high, input_bar.low - template.input_clearance - endcap)
        else:
            low = max(low, input_bar.high + template.input_clearance + endcap)
        stack = _contact_stack(low, high, contact, contact_space, template.grid)
        if not stack:
            raise AgstixError(f"{circuit.name}: no room for a contact on {region.net} in the {region.row.upper()} row")
        for y in stack:
            drawing.add("Cont", x, y, x + contact, y + contact, region.net)
        bottom, top = stack[0] - endcap, stack[-1] + contact + endcap
        if region.net == "VSS":
            bottom = 0
        elif region.net == "VDD":
            top = height
        elif region.row == "n":
            bottom, top = min(bottom, low_bar.low), max(top, low_bar.high)
        else:
            bottom, top = min(bottom, high_bar.low), max(top, high_bar.high)
        drawing.add("Metal1", x, bottom, x + contact, top, region.net)

    # stage outputs, inputs and gate poly
    poly_enclosure = rules.nm("Cnt.d")
    pad_low = template.track(INPUT_TRACK) - contact // 2 - poly_enclosure
    pad_high = pad_low + contact + 2 * poly_enclosure
    metal_width = rules.nm("M1.a")
    for stage in placement.stages:
        left, right = stage.bar
        drawing.add("Metal1", left, low_bar.low, right, low_bar.high, stage.output)
        drawing.add("Metal1", left, high_bar.low, right, high_bar.high, stage.output)
        drawing.add("Metal1", stage.connector, low_bar.low, stage.connector + metal_width, high_bar.high, stage.output)

        first = placement.gates[stage.columns[0]]
        last = placement.gates[stage.columns[-1]] + length
        contacts_left = min(stage.gate_contacts) - poly_enclosure
        contacts_right = max(stage.gate_contacts) + contact + poly_enclosure
        drawing.add("GatPoly", min(first, contacts_left), pad_low, max(last, contacts_right), pad_high, stage.input)
        for x in stage.gate_contacts:
            drawing.add("Cont", x, template.track(INPUT_TRACK) - contact // 2, x + contact,
                        template.track(INPUT_TRACK) + contact // 2, stage.input)
        if stage.input_bar:
            drawing.add("Metal1", stage.input_bar[0], input_bar.low, stage.input_bar[1], input_bar.high, stage.input)
    _check_gap(drawing, n_band, p_band, (pad_low, pad_high), (pad_low + poly_enclosure, pad_high - poly_enclosure), rules)

    # pins and labels
    for port in circuit.ports:
        pieces = [box for box in drawing.boxes if box.layer == "Metal1" and box.net == port]
        if not pieces:
            raise AgstixError(f"{circuit.name}: port {port} has no Metal1")
        for box in pieces:
            drawing.add("Metal1.pin", box.x0, box.y0, box.x1, box.y1, port)
        anchor = _label_anchor(port, pieces, template.grid)
        drawing.labels.append(Label("Metal1.text", port, *anchor))
    return drawing


def _contact_band(bands, region) -> Band:
    """The Activ that a region's contacts sit in: where two fingers of unequal width meet, the narrower one."""
    columns = [column for column in (region.left, region.right) if column is not None]
    return min((bands[column] for column in columns), key=lambda band: band.height)


def _draw_region(drawing, region, placement, bands, strips, space):
    """Diffusion between two gates, or between a gate and its strip's end.

    Where the fingers on either side differ in width, the step up to the wider one keeps Gat.d from the
    narrower finger's gate, because that gate's poly runs on past its own Activ.
    """
    gates, length = placement.gates, placement.gate_length
    if region.left is None:
        strip = strips[(region.row, region.right)]
        band = bands[region.right]
        drawing.add("Activ", strip.left, band.low, gates[region.right], band.high, region.net)
        return
    if region.right is None:
        strip = strips[(region.row, region.left)]
        band = bands[region.left]
        drawing.add("Activ", gates[region.left] + length, band.low, strip.right, band.high, region.net)
        return

    low, high = gates[region.left] + length, gates[region.right]
    narrow = _contact_band(bands, region)
    drawing.add("Activ", low, narrow.low, high, narrow.high, region.net)
    left, right = bands[region.left], bands[region.right]
    if left.height == right.height:
        return
    if high - low <= space:
        raise AgstixError(f"{drawing.name}: fingers of unequal width in columns {region.left} and {region.right} "
                          f"stand {high - low} nm apart, too close for a step in the Activ (Gat.d)")
    if left.height > right.height:
        wide, high = left, high - space
    else:
        wide, low = right, low + space
    extra = (wide.low, narrow.low) if wide.low < narrow.low else (narrow.high, wide.high)
    drawing.add("Activ", low, extra[0], high, extra[1], region.net)


def _check_gap(drawing, n_band, p_band, pad, contact, rules):
    """The gate pads lie between the device rows, clear of both by Gat.d, and their contacts by Cnt.e."""
    for (low, high), rule in ((pad, "Gat.d"), (contact, "Cnt.e")):
        if low - n_band.high < rules.nm(rule) or p_band.low - high < rules.nm(rule):
            raise AgstixError(f"{drawing.name}: the gate pads do not fit between the device rows ({rule})")


def _label_anchor(port, pieces, grid):
    """Rails carry their label at the middle; a signal's label sits on its longest bar."""
    box = pieces[0] if port in SUPPLIES else max(pieces, key=lambda box: (box.x1 - box.x0, -box.y0))
    return ((box.x0 + box.x1) // 2 // grid * grid, (box.y0 + box.y1) // 2 // grid * grid)


# writers

def layer_numbers(rules) -> dict:
    return {name: rules.layer(name) for name in ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text",
                                                  "pSD", "NWell", "prBoundary")}


def gds_writer(drawing: Drawing, rules, writer: str = "klayout"):
    """A function that writes the drawing as GDS to the path it is given."""
    if writer not in WRITERS:
        raise AgstixError(f"unknown GDS writer {writer}")
    layers = layer_numbers(rules)
    return lambda path: WRITERS[writer](drawing, str(path), layers)


def write_gds(drawing: Drawing, path: Path, rules, writer: str = "klayout") -> Path:
    return files.write_together({Path(path): gds_writer(drawing, rules, writer)})[0]


def _write_klayout(drawing, path, layers):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(drawing.name)
    index = {name: layout.layer(*number) for name, number in layers.items()}
    for box in drawing.boxes:
        cell.shapes(index[box.layer]).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    for label in drawing.labels:
        cell.shapes(index[label.layer]).insert(db.Text(label.text, db.Trans(label.x, label.y)))
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    # no dates in the header, so that a cell drawn again gives the same bytes and the same digest
    options.gds2_write_timestamps = False
    layout.write(path, options)


def _write_gdstk(drawing, path, layers):
    import gdstk
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(drawing.name)
    for box in drawing.boxes:
        layer, datatype = layers[box.layer]
        cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                 layer=layer, datatype=datatype))
    for label in drawing.labels:
        layer, texttype = layers[label.layer]
        cell.add(gdstk.Label(label.text, (label.x / 1000, label.y / 1000), layer=layer, texttype=texttype))
    library.write_gds(path)


WRITERS = {"klayout": _write_klayout, "gdstk": _write_gdstk}
