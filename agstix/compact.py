"""Compaction: x positions of a stick diagram's gates, contacts, diffusion strips and signal metal.

Every spacing is an edge of a constraint graph whose weights come from the rule table, and the
positions are the longest paths from the cell's left side. y positions belong to the template.
"""

from dataclasses import dataclass, field

from .circuit import Circuit, Stick
from .errors import AgstixError
from .template import Template

SUPPLIES = ("VDD", "VSS")


class Graph:
    def __init__(self):
        self.nodes = []
        self.edges = []

    def node(self, name: str) -> str:
        if name not in self.nodes:
            self.nodes.append(name)
        return name

    def at_least(self, later: str, earlier: str, distance: int):
        """later >= earlier + distance"""
        self.node(later)
        self.node(earlier)
        self.edges.append((earlier, later, distance))

    def solve(self, origin: str) -> dict:
        position = {name: None for name in self.nodes}
        position[origin] = 0
        for _ in range(len(self.nodes)):
            changed = False
            for earlier, later, distance in self.edges:
                if position[earlier] is None:
                    continue
                if position[later] is None or position[earlier] + distance > position[later]:
                    position[later] = position[earlier] + distance
                    changed = True
            if not changed:
                break
        else:
            raise AgstixError("the spacing constraints form a loop that cannot be met")
        unplaced = [name for name, value in position.items() if value is None]
        if unplaced:
            raise AgstixError(f"nothing places {', '.join(unplaced)}")
        return position


@dataclass
class Region:
    """Diffusion between two gate columns, or at a strip's end; column indices are None at an open side."""

    row: str
    net: str
    left: int | None
    right: int | None
    contact: int | None = None


@dataclass
class Strip:
    row: str
    first: int
    last: int
    left: int = 0
    right: int = 0


@dataclass
class Stage:
    """An inverting stage: its gate columns, the net on its gates and the net on its drains."""

    input: str
    output: str
    columns: list
    input_is_port: bool
    output_is_port: bool
    bar: tuple = (0, 0)
    connector: int = 0
    input_bar: tuple | None = None
    gate_contacts: list = field(default_factory=list)


@dataclass
class Placement:
    width: int
    gates: list
    gate_length: int
    regions: list
    strips: list
    stages: list
    finger_widths: dict


def _regions(stick: Stick, row: str) -> tuple:
    fingers = stick.row(row)
    regions, strips = [], []
    first = 0
    regions.append(Region(row, fingers[0].left, None, 0))
    for index in range(1, len(fingers)):
        before, after = fingers[index - 1], fingers[index]
        if before.right == after.left:
            regions.append(Region(row, before.right, index - 1, index))
        else:
            regions.append(Region(row, before.right, index - 1, None))
            strips.append(Strip(row, first, index - 1))
            regions.append(Region(row, after.left, None, index))
            first = index
    regions.append(Region(row, fingers[-1].right, len(fingers) - 1, None))
    strips.append(Strip(row, first, len(fingers) - 1))
    return regions, strips


def _needs_contact(region: Region, circuit: Circuit) -> bool:
    """An inner diffusion between two series fingers that nothing else reaches needs no contact."""
    if region.left is None or region.right is None:
        return True
    if region.net in circuit.ports:
        return True
    terminals = sum((device.drain == region.net) + (device.source == region.net) for device in circuit.devices)
    gates = sum(device.gate == region.net for device in circuit.devices)
    return terminals > 2 or gates > 0


def _stages(stick: Stick, circuit: Circuit) -> list:
    stages = []
    for index, finger in enumerate(stick.p):
        if stages and stages[-1].input == finger.gate:
            stages[-1].columns.append(index)
            continue
        if any(stage.input == finger.gate for stage in stages):
            raise AgstixError(f"{circuit.name}: the gate columns of net {finger.gate} are not side by side")
        outputs = set()
        for device in circuit.devices:
            if device.gate == finger.gate:
                outputs |= {device.drain, device.source} - set(SUPPLIES)
        if len(outputs) != 1:
            raise AgstixError(f"{circuit.name}: the devices on gate {finger.gate} do not form an inverting stage; "
                              "the drawing step draws chains of inverter stages")
        output = outputs.pop()
        stages.append(Stage(finger.gate, output, [index], finger.gate in circuit.ports, output in circuit.ports))
    for stage in stages[1:]:
        if stage.input_is_port:
            raise AgstixError(f"{circuit.name}: only the first stage may take a port on its gates")
        if not any(other.output == stage.input for other in stages):
            raise AgstixError(f"{circuit.name}: gate net {stage.input} is driven by no stage")
    if not stages[0].input_is_port:
        raise AgstixError(f"{circuit.name}: the first stage's gate net {stages[0].input} is not a port")
    return stages


def place(stick: Stick, circuit: Circuit, template: Template) -> Placement:
    rules = template.rules
    grid = template.grid
    if not stick.p or len(stick.p) != len(stick.n):
        raise AgstixError(f"{stick.cell}: the stick diagram has no columns or rows of unequal length")
    lengths = {finger.l for finger in stick.p + stick.n}
    if len(lengths) != 1:
        raise AgstixError(f"{stick.cell}: gate lengths differ between fingers ({sorted(lengths)} nm)")
    length = lengths.pop()
    if length < rules.nm("Gat.a"):
        raise AgstixError(f"{stick.cell}: gate length {length} nm is under Gat.a")

    contact = rules.nm("Cnt.a")
    to_gate = rules.nm("Cnt.f")
    activ_enclosure = rules.nm("Cnt.c")
    poly_enclosure = rules.nm("Cnt.d")
    metal_space = rules.nm("M1.b")
    metal_width = rules.nm("M1.a")
    endcap = rules.nm("M1.c1")
    half_length = length // 2
    if length % 2 or half_length % grid:
        raise AgstixError(f"{stick.cell}: gate length {length} nm does not centre on the {grid} nm grid")

    graph = Graph()
    left, right = graph.node("edge.left"), graph.node("edge.right")
    gate = [graph.node(f"gate.{index}") for index in range(stick.columns)]

    # gates and poly
    graph.at_least(gate[0], left, template.poly_margin)
    for index in range(1, stick.columns):
        graph.at_least(gate[index], gate[index - 1], length + rules.nm("Gat.b"))
    graph.at_least(right, gate[-1], length + template.poly_margin)

    # diffusion per row
    regions, strips = [], []
    for row in ("p", "n"):
        row_regions, row_strips = _regions(stick, row)
        for number, region in enumerate(row_regions):
            if not _needs_contact(region, circuit):
                continue
            region.contact = number
            name = f"{row}.contact.{number}"
            if region.left is not None:
                graph.at_least(name, gate[region.left], length + to_gate)
            if region.right is not None:
                graph.at_least(gate[region.right], name, contact + to_gate)
        for number, strip in enumerate(row_strips):
            start, end = f"{row}.strip.{number}.left", f"{row}.strip.{number}.right"
            graph.at_least(start, left, template.activ_margin(row))
            if number:
                graph.at_least(start, f"{row}.strip.{number - 1}.right", rules.nm("Act.b"))
            graph.at_least(gate[strip.first], start, rules.nm("Act.c"))
            graph.at_least(end, gate[strip.last], length + rules.nm("Act.c"))
            graph.at_least(right, end, template.activ_margin(row))
            for region in row_regions:
                if region.contact is None:
                    continue
                name = f"{row}.contact.{region.contact}"
                if region.right == strip.first and region.left is None:
                    graph.at_least(name, start, activ_enclosure)
                if region.left == strip.last and region.right is None:
                    graph.at_least(end, name, contact + activ_enclosure)
        regions += row_regions
        strips += row_strips

    # signal metal of each stage
    stages = _stages(stick, circuit)
    for number, stage in enumerate(stages):
        connector = graph.node(f"stage.{number}.connector")
        bar_left, bar_right = f"stage.{number}.bar.left", f"stage.{number}.bar.right"
        graph.at_least(bar_left, left, template.metal_margin)
        graph.at_least(connector, bar_left, 0)
        graph.at_least(bar_right, connector, metal_width)
        graph.at_least(right, bar_right, template.metal_margin)
        graph.at_least(right, connector, metal_width + template.metal_margin)
        for region in regions:
            if region.contact is not None and region.net == stage.output:
                name = f"{region.row}.contact.{region.contact}"
                graph.at_least(name, bar_left, 0)
                graph.at_least(bar_right, name, contact)
        if stage.output_is_port:
            graph.at_least(bar_right, bar_left, template.access_length)
        if number:
            graph.at_least(bar_left, f"stage.{number - 1}.bar.right", metal_space)
            graph.at_least(connector, f"stage.{number - 1}.connector", metal_width + metal_space)

        first, last = gate[stage.columns[0]], gate[stage.columns[-1]]
        if stage.input_is_port:
            pin_left, pin_right = f"stage.{number}.pin.left", f"stage.{number}.pin.right"
            graph.at_least(pin_left, left, template.metal_margin)
            graph.at_least(pin_right, pin_left, template.access_length)
            graph.at_least(connector, pin_right, template.input_clearance)
            # at least the first gate carries a contact inside the pin bar
            graph.at_least(first, pin_left, endcap + contact // 2 - half_length)
            graph.at_least(pin_right, first, half_length + contact // 2 + endcap)
        else:
            # the driving stage's connector lands on a poly contact left of this stage's gates
            driver = next(index for index, other in enumerate(stages) if other.output == stage.input)
            if driver != number - 1:
                raise AgstixError(f"{circuit.name}: stage on {stage.input} does not follow its driver")
            previous = gate[stages[driver].columns[-1]]
            graph.at_least(f"stage.{driver}.connector", previous, length + rules.nm("Gat.b") + poly_enclosure)
            graph.at_least(first, f"stage.{driver}.connector", 0)

    position = graph.solve(left)
    width = template.sites(position[right])

    # centre the cell in its sites
    shift = (width - position[right]) // 2 // grid * grid
    position = {name: value + shift for name, value in position.items()}

    # diffusion hugs its gates
    gates = [position[name] for name in gate]
    for region in regions:
        if region.contact is None:
            continue
        solved = position[f"{region.row}.contact.{region.contact}"]
        if region.left is None:
            region.contact = gates[region.right] - to_gate - contact
        elif region.right is None:
            region.contact = gates[region.left] + length + to_gate
        else:
            low = gates[region.left] + length + to_gate
            high = gates[region.right] - to_gate - contact
            region.contact = max(solved, low + (high - low) // 2 // grid * grid)
    for strip in strips:
        opening = next(r for r in regions if r.row == strip.row and r.right == strip.first and r.left is None)
        closing = next(r for r in regions if r.row == strip.row and r.left == strip.last and r.right is None)
        strip.left = opening.contact - activ_enclosure
        strip.right = closing.contact + contact + activ_enclosure

    for number, stage in enumerate(stages):
        stage.connector = position[f"stage.{number}.connector"]
        right_end = position[f"stage.{number}.bar.right"]
        covered = [r.contact for r in regions if r.contact is not None and r.net == stage.output] + [stage.connector]
        left_end = min(covered)
        if stage.output_is_port:
            left_end = min(left_end, right_end - template.access_length)
        stage.bar = (max(left_end, position[f"stage.{number}.bar.left"]), right_end)
        if stage.input_is_port:
            pin = (position[f"stage.{number}.pin.left"], position[f"stage.{number}.pin.right"])
            stage.input_bar = pin
            for column in stage.columns:
                centre = gates[column] + half_length
                if pin[0] <= centre - contact // 2 - endcap and centre + contact // 2 + endcap <= pin[1]:
                    stage.gate_contacts.append(centre - contact // 2)
            if not stage.gate_contacts:
                raise AgstixError(f"{circuit.name}: no gate contact fits under the {stage.input} bar")
        else:
            driver = stages[number - 1]
            stage.gate_contacts.append(driver.connector + (metal_width - contact) // 2)

    for value in [width, *gates] + [r.contact for r in regions if r.contact is not None]:
        if value % grid:
            raise AgstixError(f"{stick.cell}: a position of {value} nm is off the {grid} nm grid")
    widths = {row: [finger.w for finger in stick.row(row)] for row in ("p", "n")}
    return Placement(width, gates, length, regions, strips, stages, widths)
