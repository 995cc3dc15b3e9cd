"""From an Hdl21 module to a drawn cell, the one path that every command takes.

The module's devices are read, held to static CMOS and to the kit's sizes, and their widths scaled by
the drive. The stick step folds them into fingers, the CDL is written from the folded devices and read
back, and the cell that this CDL describes is ordered, compacted and drawn. The GDS and LEF are written
only on request.
"""

import tempfile
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from . import compact, draw, netlist, rules, stick, views
from .circuit import NMOS, PMOS, Circuit, Device
from .errors import AgstixError
from .template import Template

SUPPLIES = {NMOS: "VSS", PMOS: "VDD"}
KINDS = {NMOS: "NMOS", PMOS: "PMOS"}
ARTICLES = {NMOS: "an", PMOS: "a"}
DIRECTIONS = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}
TERMINALS = ("d", "g", "s", "b")


@dataclass
class Cell:
    name: str
    circuit: Circuit
    diagram: object
    placement: compact.Placement
    drawing: draw.Drawing
    table: rules.RuleTable
    netlist: str

    @property
    def width(self) -> float:
        """Cell width in micrometres."""
        return self.placement.width / 1000

    def cdl(self) -> str:
        """The LVS reference, with each device's fingers as ng."""
        return self.netlist

    def stick(self) -> str:
        return stick.show(self.diagram)

    def write_gds(self, path, writer: str = "klayout") -> Path:
        path = Path(path)
        draw.write_gds(self.drawing, path, self.table, writer)
        return path

    def lef(self) -> str:
        with tempfile.TemporaryDirectory(prefix="agstix-lef-") as folder:
            gds = self.write_gds(Path(folder) / f"{self.name}.gds")
            return self.lef_from(gds)

    def lef_from(self, gds: Path) -> str:
        """The LEF of this cell, read back from its written GDS."""
        return views.lef_text(gds, self.circuit, self.table, antenna(self.circuit, self.drawing))


def antenna(circuit: Circuit, drawing: draw.Drawing) -> dict:
    """Gate area on each input and drain diffusion area on each output, in square micrometres."""
    lines = {}
    for port, direction in circuit.directions.items():
        if direction == "I":
            area = sum(device.w * device.l for device in circuit.devices if device.gate == port)
            lines[port] = [f"ANTENNAGATEAREA {area / 1e6:.4f} LAYER Metal1"]
        elif direction == "O":
            area = sum((box.x1 - box.x0) * (box.y1 - box.y0) for box in drawing.boxes if box.layer == "Activ" and box.net == port)
            lines[port] = [f"ANTENNADIFFAREA {area / 1e6:.4f} LAYER Metal1"]
    return lines


# reading the module

def _nanometres(where: str, value) -> Fraction:
    import hdl21 as h

    if not isinstance(value, h.Prefixed) or value.prefix == h.Prefix.UNIT:
        raise AgstixError(f"{where} = {value!r} is not a length with a unit prefix; give it as, for example, 1.12 * h.prefix.µ")
    return Fraction(str(value.number)) * Fraction(10) ** (value.prefix.value + 9)


def _count(where: str, value) -> Fraction:
    import hdl21 as h

    if not isinstance(value, h.Prefixed) or value.prefix != h.Prefix.UNIT:
        raise AgstixError(f"{where} = {value!r} is not a plain count")
    return Fraction(str(value.number))


def _whole_nanometres(length: Fraction) -> int:
    return int(length * 2 + 1) // 2


def _within_kit(where: str, device: Device, table: rules.RuleTable):
    """Refuse a length or a scaled total width outside the kit's range for the device's model."""
    kit = table.device(device.model)
    if not kit.min_length <= device.l <= kit.max_length:
        raise AgstixError(f"{where}: l = {netlist.micrometres(device.l)} um is outside the kit's range for {device.model}, "
                          f"{netlist.micrometres(kit.min_length)} um to {netlist.micrometres(kit.max_length)} um")
    span = (f"the kit's range for {device.model}, {netlist.micrometres(kit.min_width)} um to {netlist.micrometres(kit.max_total)} um "
            f"in up to {kit.max_fingers} fingers of at most {netlist.micrometres(kit.max_width)} um")
    if device.w < kit.min_width:
        raise AgstixError(f"{where}: w = {netlist.micrometres(device.w)} um after scaling is outside {span}")
    if device.w > kit.max_total:
        raise stick.TooLarge(f"{where}: w = {netlist.micrometres(device.w)} um after scaling is outside {span}")


def check_static_cmos(circuit: Circuit, labels: dict | None = None) -> dict:
    """The stages of a static CMOS cell by output net, each a list of devices; a cell that is not one is refused.

    Devices are grouped into stages through the source and drain nets that are not supplies. Each stage
    needs a PMOS on VDD and an NMOS on VSS, and its pull-up and pull-down networks meet on exactly one net,
    its output. `labels` gives the name to print for a device, such as its instance name in a module.
    """
    labels = labels or {}

    def label(device):
        return labels.get(device.name, device.name)

    def refuse(text):
        raise AgstixError(f"{circuit.name}: miswired: {text}")

    inputs = {port for port, direction in circuit.directions.items() if direction == "I"}
    outputs = [port for port, direction in circuit.directions.items() if direction == "O"]
    supplies = set(SUPPLIES.values())

    # each device between its own supply and a stage net
    for device in circuit.devices:
        own = SUPPLIES[device.model]
        other = (supplies - {own}).pop()
        if device.drain == device.source:
            refuse(f"device {label(device)} has its source and drain both on {device.source}")
        for terminal, net in (("source", device.source), ("drain", device.drain)):
            if net == other:
                refuse(f"device {label(device)} has its {terminal} on {other}; "
                       f"{ARTICLES[device.model]} {KINDS[device.model]} must sit between {own} and its stage output")
            if net in inputs:
                refuse(f"device {label(device)} has its {terminal} on the cell input {net}; an input may drive gates only")

    # channel-connected stages, in the order of their first device
    stage_of = {}
    for device in circuit.devices:
        nets = {device.drain, device.source} - supplies
        merged = [device]
        for stage in {id(stage_of[net]): stage_of[net] for net in nets if net in stage_of}.values():
            merged += stage
        for member in merged:
            for net in {member.drain, member.source} - supplies:
                stage_of[net] = merged
    order = {device.name: index for index, device in enumerate(circuit.devices)}
    distinct = {id(stage): stage for stage in stage_of.values()}.values()
    stages = sorted((sorted(stage, key=lambda device: order[device.name]) for stage in distinct),
                    key=lambda stage: order[stage[0].name])

    found = {}
    for stage in stages:
        names = ", ".join(label(device) for device in stage)
        networks = {model: [device for device in stage if device.model == model] for model in (PMOS, NMOS)}
        for model, members in networks.items():
            supply = SUPPLIES[model]
            if not any(supply in (device.drain, device.source) for device in members):
                refuse(f"the stage of {names} has no {KINDS[model]} on {supply}; "
                       f"a static CMOS stage joins its output to {supply} through {KINDS[model]} devices")
        up, down = ({net for device in networks[model] for net in (device.drain, device.source)} - supplies
                    for model in (PMOS, NMOS))
        # both networks lie in one channel-connected stage, so they share a net at least
        shared = sorted(up & down)
        if len(shared) > 1:
            refuse(f"the pull-up and pull-down networks of {names} meet on {' and '.join(shared)}; "
                   "a static CMOS stage has them meet on its output alone")
        found[shared[0]] = stage

    # every gate on a cell input or a stage output, and the cell output driven by a stage
    for device in circuit.devices:
        if device.gate not in inputs and device.gate not in found:
            refuse(f"device {label(device)} has its gate on {device.gate}, which is neither a cell input nor a stage output")
    for port in outputs:
        if port not in found:
            refuse(f"the cell output {port} is not the output of a stage")
    for port in sorted(inputs):
        if not any(device.gate == port for device in circuit.devices):
            refuse(f"the cell input {port} drives no gate")
    return found


def read_module(cell_module, scale: Fraction, name: str, table: rules.RuleTable) -> Circuit:
    """The devices of a module as one unfolded transistor each, widths scaled and rounded to the nanometre.

    A module that is not static CMOS, or a device outside the kit's range once scaled, is refused.
    """
    import hdl21 as h
    from ihp_hdl21.primitives.primitives import LV_NMOS, LV_PMOS

    if not isinstance(cell_module, h.Module):
        raise AgstixError(f"synth takes an Hdl21 module, not {type(cell_module).__name__}")
    if cell_module.instarrays or cell_module.instbundles:
        raise AgstixError(f"{name}: instance arrays and bundles are not read; give each device as one instance")

    # ports
    ports, directions = [], {}
    for port, signal in cell_module.ports.items():
        direction = DIRECTIONS.get(signal.direction.name)
        if direction is None or signal.width != 1:
            raise AgstixError(f"{name}: port {port} is not a one-bit input, output or inout")
        ports.append(port)
        directions[port] = direction
    outputs = [port for port in ports if directions[port] == "O"]
    inputs = [port for port in ports if directions[port] == "I"]
    lacking = [what for what, present in (("an output", len(outputs) == 1), ("an input", inputs),
                                          ("VDD", "VDD" in ports), ("VSS", "VSS" in ports)) if not present]
    if lacking:
        raise AgstixError(f"{name}: a cell needs one output, an input, VDD and VSS, and this module lacks "
                          f"{', '.join(lacking)} (its ports are {', '.join(ports) or 'none'})")
    for supply in ("VDD", "VSS"):
        if directions[supply] != "B":
            raise AgstixError(f"{name}: port {supply} must be an inout")

    # devices
    models = {id(LV_NMOS): NMOS, id(LV_PMOS): PMOS}
    devices = []
    for instance_name, instance in cell_module.instances.items():
        called = instance.of
        model = models.get(id(getattr(called, "module", None)))
        if model is None:
            kind = getattr(getattr(called, "module", called), "name", type(called).__name__)
            raise AgstixError(f"{name}: device {instance_name} is a {kind}; agstix draws only {NMOS} and {PMOS}")
        nets = {}
        for terminal in TERMINALS:
            signal = instance.conns.get(terminal)
            if signal is None:
                what = "gate" if terminal == "g" else f"terminal {terminal}"
                raise AgstixError(f"{name}: the {what} of device {instance_name} is left unconnected")
            if not isinstance(signal, h.Signal) or signal.width != 1:
                raise AgstixError(f"{name}: terminal {terminal} of device {instance_name} is not a one-bit signal")
            nets[terminal] = signal.name
        if nets["b"] != SUPPLIES[model]:
            raise AgstixError(f"{name}: the bulk of {instance_name} is on {nets['b']}; the rows tie it to {SUPPLIES[model]}")

        params = called.params
        where = f"{name}: device {instance_name}"
        if _count(f"{where} ng", params.ng) != 1 or _count(f"{where} m", params.m) != 1:
            raise AgstixError(f"{where} has ng={params.ng} and m={params.m}; give its total width as one device "
                              "with ng=1 and m=1, because the stick step chooses the fingers")
        width = _nanometres(f"{where} w", params.w) * scale
        length = _nanometres(f"{where} l", params.l)
        if length.denominator != 1:
            raise AgstixError(f"{where}: l = {float(length)} nm is not a whole number of nanometres")
        devices.append(Device(name=f"M{instance_name}", model=model, drain=nets["d"], gate=nets["g"],
                              source=nets["s"], bulk=nets["b"], w=_whole_nanometres(width), l=int(length)))
    if not devices:
        raise AgstixError(f"{name}: the module has no devices")
    circuit = Circuit(name=name, ports=tuple(ports), directions=directions, devices=tuple(devices))

    # the drawing assumes static CMOS stages, so nothing else may reach the stick step
    check_static_cmos(circuit, {device.name: device.name[1:] for device in devices})
    for device in devices:
        _within_kit(f"{name}: device {device.name[1:]}", device, table)
    return circuit


def too_large(cell_module, scale: Fraction, name: str, counts: dict | None, table: rules.RuleTable) -> bool:
    """Whether a module's devices at this scale are wider than the kit allows, once folded.

    Any other refusal answers False, because only the upper bound decides the largest drive.
    """
    try:
        stick.fold(read_module(cell_module, scale, name, table), Template(table), counts)
    except stick.TooLarge:
        return True
    except AgstixError:
        return False
    return False


def largest_drive(refused: int, too_large_at) -> int | None:
    """The largest drive below a refused one that `too_large_at` passes, by bisection; None where drive 1 fails.

    The fingers grow with the drive, so the drives that fit form one run from drive 1 up.
    """
    if too_large_at(1):
        return None
    low, high = 1, refused
    while high - low > 1:
        middle = (low + high) // 2
        if too_large_at(middle):
            high = middle
        else:
            low = middle
    return low


# the path

def synthesise(cell_module, scale: Fraction, name: str, counts: dict | None = None,
               rules_path=netlist.DEFAULT_RULES, source: str | None = None) -> Cell:
    table = rules.load(rules_path)
    template = Template(table)

    unfolded = read_module(cell_module, Fraction(scale), name, table)
    folded = stick.fold(unfolded, template, counts)
    text = netlist.cdl_text(folded, source or f"the Hdl21 module {cell_module.name}", template.grid)

    # draw what the CDL says, so that layout and schematic cannot part
    circuit = netlist.read_cdl(text, name, template)
    if (circuit.ports, circuit.directions, circuit.devices) != (folded.ports, folded.directions, folded.devices):
        raise AgstixError(f"{name}: the written CDL does not read back to the folded devices")

    diagram = stick.build_stick(circuit, template)
    placement = compact.place(diagram, circuit, template)
    drawing = draw.draw(placement, circuit, template)
    return Cell(name, circuit, diagram, placement, drawing, table, text)


def synth(cell_module, drive: int = 1, *, name: str | None = None, fingers: dict | None = None,
          rules_path=netlist.DEFAULT_RULES) -> Cell:
    """Draw a cell from an Hdl21 module sized for drive 1, every width scaled by the drive.

    `fingers` sets the finger count of a gate net, such as {"A": 4}, in place of the stick step's choice.
    """
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise AgstixError(f"drive {drive!r} is not a whole number of at least 1")
    if not hasattr(cell_module, "name"):
        raise AgstixError(f"synth takes an Hdl21 module, not {type(cell_module).__name__}")
    name = name or cell_module.name
    try:
        return synthesise(cell_module, Fraction(drive), name, fingers, rules_path,
                          f"the Hdl21 module {cell_module.name} at drive {drive}")
    except stick.TooLarge as error:
        table = rules.load(rules_path)
        largest = largest_drive(drive, lambda other: too_large(cell_module, Fraction(other), name, fingers, table))
        if largest is None:
            raise AgstixError(f"{error}; no drive of {cell_module.name} fits the kit") from None
        raise AgstixError(f"{error}; the largest drive of {cell_module.name} that can be drawn is {largest}") from None
