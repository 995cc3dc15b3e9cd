from fractions import Fraction
from pathlib import Path

import hdl21 as h
import pytest
import yaml
from ihp_hdl21.pdk_data import IhpMosHvParams, IhpMosParams
from ihp_hdl21.primitives.primitives import HV_NMOS, LV_NMOS, LV_PMOS

import agstix
from agstix import build, netlist, rules, stick, synthesis
from agstix.errors import AgstixError
from cells.buffer import buffer
from cells.inverter import Stage

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "cells" / "library.yaml"
RULES = ROOT / "rules" / "sg13g2.yaml"

µ = h.prefix.µ


def mos(width, length=0.13, **extra):
    return IhpMosParams(w=width * µ, l=length * µ, **extra)


def unit_inverter(name="probe_inv", wp=1.12, wn=0.74, ports=("Y", "A", "VDD", "VSS"), gate=True, **extra):
    cell = h.Module(name=name)
    kinds = {"Y": h.Output, "A": h.Input, "VDD": h.Inout, "VSS": h.Inout}
    for port in ports:
        setattr(cell, port, kinds[port]())
    for net in ("Y", "A", "VDD", "VSS"):
        if net not in ports:
            setattr(cell, net, h.Signal())
    cell.p = LV_PMOS(mos(wp, **extra))(d=cell.Y, g=cell.A, s=cell.VDD, b=cell.VDD)
    if gate:
        cell.n = LV_NMOS(mos(wn, **extra))(d=cell.Y, g=cell.A, s=cell.VSS, b=cell.VSS)
    else:
        cell.n = LV_NMOS(mos(wn, **extra))(d=cell.Y, s=cell.VSS, b=cell.VSS)
    return cell


# the cell object

def test_synth_scales_folds_and_draws(tmp_path):
    cell = agstix.synth(unit_inverter(), drive=6, name="agstix_inv_6")
    assert cell.name == "agstix_inv_6"
    assert cell.width == pytest.approx(3.84)
    assert cell.stick().startswith("agstix_inv_6: 6 columns, 0 diffusion breaks")
    cdl = cell.cdl()
    assert "Mp Y A VDD VDD sg13_lv_pmos m=1 w=6.72u l=130.00n ng=6" in cdl
    assert "Mn Y A VSS VSS sg13_lv_nmos m=1 w=4.44u l=130.00n ng=6" in cdl
    assert "*.PININFO A:I Y:O VDD:B VSS:B" in cdl
    lef = cell.lef()
    assert "MACRO agstix_inv_6" in lef and "SIZE 3.84 BY 3.78 ;" in lef
    gds = cell.write_gds(tmp_path / "cell.gds")
    assert gds.is_file() and list(tmp_path.iterdir()) == [gds]


def test_synth_draws_what_the_table_builds():
    from_module = agstix.synth(unit_inverter(wn=0.66), drive=1, name="agstix_inv_1")
    from_table = build.make(netlist.resolve("inv_1", LIBRARY))
    assert from_module.drawing.boxes == from_table.drawing.boxes
    assert from_module.lef() == from_table.lef()

    # a drive-1 clock buffer scaled by 8 gives the table's 3.20/2.00 then 9.60/6.00 um
    scaled = agstix.synth(buffer("agstix_clkbuf_8", Stage(wp=400, wn=250), Stage(wp=1200, wn=750)), drive=8)
    table = build.make(netlist.resolve("clkbuf_8", LIBRARY))
    assert scaled.drawing.boxes == table.drawing.boxes
    assert scaled.lef() == table.lef()


def test_synth_takes_a_finger_count():
    cell = agstix.synth(unit_inverter(), drive=6, fingers={"A": 8})
    assert "w=6.72u l=130.00n ng=8" in cell.cdl() and cell.stick().startswith("probe_inv: 8 columns")


@pytest.mark.parametrize("drive", [1, 2, 3, 9, 16])
def test_the_drawn_total_is_the_netlist_total(drive):
    cell = agstix.synth(unit_inverter(), drive=drive)
    for device in cell.circuit.devices:
        fingers = [finger.w for row in (cell.diagram.p, cell.diagram.n) for finger in row if finger.device == device.name]
        assert len(fingers) == device.fingers and sum(fingers) == device.w
        assert all(width % 5 == 0 for width in fingers)


# what synth refuses

@pytest.mark.parametrize("drive", [0, -1, 1.5, True, "6"])
def test_a_drive_below_one_or_not_whole_is_refused(drive):
    with pytest.raises(AgstixError, match="not a whole number of at least 1"):
        agstix.synth(unit_inverter(), drive=drive)


def test_a_device_of_another_kind_is_refused():
    cell = unit_inverter()
    cell.extra = HV_NMOS(IhpMosHvParams(w=1 * µ, l=0.45 * µ))(d=cell.Y, g=cell.A, s=cell.VSS, b=cell.VSS)
    with pytest.raises(AgstixError, match="device extra is a sg13_hv_nmos; agstix draws only sg13_lv_nmos and sg13_lv_pmos"):
        agstix.synth(cell)


def test_a_submodule_is_refused():
    inner = unit_inverter("inner")
    cell = unit_inverter()
    cell.sub = inner(Y=cell.Y, A=cell.A, VDD=cell.VDD, VSS=cell.VSS)
    with pytest.raises(AgstixError, match="device sub is a inner"):
        agstix.synth(cell)


@pytest.mark.parametrize("ports, lacking", [
    (("Y", "A", "VDD"), "lacks VSS"),
    (("A", "VDD", "VSS"), "lacks an output"),
    (("Y", "VDD", "VSS"), "lacks an input"),
])
def test_a_module_without_the_four_ports_is_refused(ports, lacking):
    with pytest.raises(AgstixError, match=f"needs one output, an input, VDD and VSS, and this module {lacking}"):
        agstix.synth(unit_inverter(ports=ports))


def test_an_unconnected_gate_is_refused():
    with pytest.raises(AgstixError, match="the gate of device n is left unconnected"):
        agstix.synth(unit_inverter(gate=False))


@pytest.mark.parametrize("wn, drive, message", [
    (0.145, 1, "device n: w = 0.145 um after scaling is outside the kit's range for sg13_lv_nmos, 0.15 um to 1000 um"),
    (0.048, 3, "device n: w = 0.144 um after scaling is outside the kit's range for sg13_lv_nmos, 0.15 um to 1000 um"),
    (0.15, 1, "150 nm is narrower than the 300 nm that holds a contact"),
    (0.3, 1, None),
    (0.1, 3, None),
])
def test_a_width_under_the_kit_minimum_or_a_contact_is_refused(wn, drive, message):
    # one P finger at every drive here, so that the N device is folded into one finger too
    cell = unit_inverter(wp=0.4, wn=wn)
    if message is None:
        assert agstix.synth(cell, drive=drive).circuit.device("Mn").w == 300
    else:
        with pytest.raises(AgstixError, match=message):
            agstix.synth(cell, drive=drive)


def test_a_finger_under_act_a_is_refused():
    with pytest.raises(AgstixError, match="140 nm is narrower than the kit's minimum of 150 nm"):
        agstix.synth(unit_inverter(wp=0.6, wn=0.28), fingers={"A": 2})


def test_a_folded_or_multiplied_device_is_refused():
    with pytest.raises(AgstixError, match="ng=2"):
        agstix.synth(unit_inverter(ng=2))
    with pytest.raises(AgstixError, match="m=2"):
        agstix.synth(unit_inverter(m=2))


def test_a_width_without_a_unit_is_refused():
    cell = unit_inverter()
    cell.q = LV_PMOS(IhpMosParams(w=1.12, l=0.13 * µ))(d=cell.Y, g=cell.A, s=cell.VDD, b=cell.VDD)
    with pytest.raises(AgstixError, match="device q w = .* is not a length with a unit prefix"):
        agstix.synth(cell)


def test_a_bulk_off_its_rail_is_refused():
    cell = unit_inverter()
    cell.q = LV_PMOS(mos(1.12))(d=cell.Y, g=cell.A, s=cell.VDD, b=cell.Y)
    with pytest.raises(AgstixError, match="the bulk of q is on Y; the rows tie it to VDD"):
        agstix.synth(cell)


def test_something_other_than_a_module_is_refused():
    with pytest.raises(AgstixError, match="takes an Hdl21 module"):
        agstix.synth("agstix_inv_1")


# sizes the kit cannot draw

def probe_module(devices, inputs=("A",)):
    """A module of Y, the inputs, VDD and VSS, with devices given as (name, model, drain, gate, source)."""
    cell = h.Module(name="probe")
    cell.Y = h.Output()
    for port in inputs:
        setattr(cell, port, h.Input())
    cell.VDD, cell.VSS = h.Inout(), h.Inout()
    for name, model, drain, gate, source in devices:
        nets = []
        for net in (drain, gate, source):
            if not hasattr(cell, net):
                setattr(cell, net, h.Signal())
            nets.append(getattr(cell, net))
        primitive, bulk = (LV_PMOS, cell.VDD) if model == "p" else (LV_NMOS, cell.VSS)
        setattr(cell, name, primitive(mos(1.12 if model == "p" else 0.74))(d=nets[0], g=nets[1], s=nets[2], b=bulk))
    return cell


def table_with(tmp_path, change):
    data = yaml.safe_load(RULES.read_text())
    change(data["devices"])
    path = tmp_path / "table.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


@pytest.mark.parametrize("length, message", [
    (0.125, "device p: l = 0.125 um is outside the kit's range for sg13_lv_pmos, 0.13 um to 10 um"),
    (10.005, "device p: l = 10.005 um is outside the kit's range for sg13_lv_pmos, 0.13 um to 10 um"),
    (0.13, None),
    (10, None),
])
def test_a_length_outside_the_kit_is_refused(length, message):
    cell = unit_inverter(length=length)
    read = lambda: synthesis.read_module(cell, Fraction(1), "probe_inv", rules.load(RULES))
    if message is None:
        assert {device.l for device in read().devices} == {round(length * 1000)}
    else:
        with pytest.raises(AgstixError, match=message):
            read()


@pytest.mark.parametrize("drive, largest", [(111, 110), (900, 110)])
def test_a_drive_past_the_kit_names_the_largest(drive, largest):
    # at drive 900 the PMOS is 1008 um, past the kit's widest device before it is folded at all
    with pytest.raises(AgstixError, match=f"the largest drive of probe_inv that can be drawn is {largest}$") as refused:
        agstix.synth(unit_inverter(), drive=drive)
    assert ("1008 um after scaling" in str(refused.value)) == (drive == 900)


def test_the_largest_drive_of_a_module_is_drawn():
    cell = agstix.synth(unit_inverter(), drive=110)
    assert cell.circuit.device("Mp").fingers == 100 and cell.stick().startswith("probe_inv: 100 columns, 0 diffusion breaks")


def test_a_module_wider_than_the_kit_at_drive_one_fits_no_drive():
    with pytest.raises(AgstixError, match="w = 1000.005 um after scaling .*; no drive of probe_inv fits the kit"):
        agstix.synth(unit_inverter(wp=1000.005))


def test_a_finger_count_past_the_kit_is_refused_as_given():
    # the N row is the narrower, so the NMOS needs the more fingers and is named
    with pytest.raises(AgstixError, match="the finger count 101 of gate net A is more than the 100 that the kit allows a sg13_lv_nmos"):
        agstix.synth(unit_inverter(wn=1.12), drive=30, fingers={"A": 101})


def test_a_finger_outside_the_kit_range_in_the_table_is_refused(tmp_path):
    narrow = table_with(tmp_path, lambda devices: devices["sg13_lv_pmos"]["max_width"].update(value=0.5))
    with pytest.raises(AgstixError, match="a finger of 1.12 um is outside the kit's range for sg13_lv_pmos, 0.15 um to 0.5 um"):
        agstix.synth(unit_inverter(), rules_path=narrow)


@pytest.mark.parametrize("pmos, nmos, model", [(2, 4, "sg13_lv_pmos"), (4, 2, "sg13_lv_nmos")])
def test_each_model_keeps_its_own_finger_count(tmp_path, pmos, nmos, model):
    # both devices of the inverter take the PMOS's count, 2 fingers at drive 2 and 4 at drive 3
    def change(devices):
        devices["sg13_lv_pmos"]["max_fingers"]["value"] = pmos
        devices["sg13_lv_nmos"]["max_fingers"]["value"] = nmos
    table = table_with(tmp_path, change)
    assert agstix.synth(unit_inverter(), drive=2, rules_path=table).circuit.device("Mp").fingers == 2
    with pytest.raises(AgstixError, match=f"more than the 2 fingers that the kit allows a {model}; "
                                          "the largest drive of probe_inv that can be drawn is 2"):
        agstix.synth(unit_inverter(), drive=3, rules_path=table)


@pytest.mark.parametrize("fits, expected", [
    (range(1, 8), 7),
    (range(1, 2), 1),
    (range(0), None),
    (range(1, 1000), 999),
])
def test_largest_drive_bisects_to_the_last_that_fits(fits, expected):
    asked = []

    def too_large_at(drive):
        asked.append(drive)
        return drive not in fits

    assert synthesis.largest_drive(1000, too_large_at) == expected
    assert len(asked) <= 12


# modules that are not static CMOS

def refused_before_folding(monkeypatch, cell, message):
    monkeypatch.setattr(stick, "fold", lambda *arguments, **options: pytest.fail("a miswired module reached the stick step"))
    with pytest.raises(AgstixError, match=f"^probe: miswired: {message}$"):
        agstix.synth(cell)


def test_an_nmos_on_vdd_is_refused(monkeypatch):
    cell = probe_module([("p", "p", "Y", "A", "VDD"), ("n", "n", "Y", "A", "VDD")])
    refused_before_folding(monkeypatch, cell, "device n has its source on VDD; an NMOS must sit between VSS and its stage output")


def test_swapped_devices_are_refused(monkeypatch):
    cell = probe_module([("p", "p", "Y", "A", "VSS"), ("n", "n", "Y", "A", "VDD")])
    refused_before_folding(monkeypatch, cell, "device p has its source on VSS; a PMOS must sit between VDD and its stage output")
    cell = probe_module([("n", "n", "VDD", "A", "Y"), ("p", "p", "VSS", "A", "Y")])
    refused_before_folding(monkeypatch, cell, "device n has its drain on VDD; an NMOS must sit between VSS and its stage output")


def test_networks_that_meet_on_two_nets_are_refused(monkeypatch):
    cell = probe_module([("p", "p", "Y", "A", "VDD"), ("n", "n", "Y", "A", "VSS"),
                         ("q", "p", "W", "A", "Y"), ("m", "n", "W", "A", "VSS")])
    refused_before_folding(monkeypatch, cell, "the pull-up and pull-down networks of p, n, q, m meet on W and Y; "
                                              "a static CMOS stage has them meet on its output alone")


def test_a_gate_that_nothing_drives_is_refused(monkeypatch):
    cell = probe_module([("p", "p", "Y", "A", "VDD"), ("n", "n", "Y", "floating", "VSS")])
    refused_before_folding(monkeypatch, cell, "device n has its gate on floating, which is neither a cell input nor a stage output")


@pytest.mark.parametrize("devices, inputs, message", [
    ([("p", "p", "Y", "A", "VDD"), ("n", "n", "Y", "A", "Y")], ("A",), "device n has its source and drain both on Y"),
    ([("p", "p", "Y", "A", "VDD"), ("n", "n", "Y", "A", "mid")], ("A",),
     "the stage of p, n has no NMOS on VSS; a static CMOS stage joins its output to VSS through NMOS devices"),
    ([("p", "p", "mid", "A", "Y"), ("n", "n", "Y", "A", "VSS")], ("A",), "the stage of p, n has no PMOS on VDD; .*"),
    ([("p", "p", "inner", "A", "VDD"), ("n", "n", "inner", "A", "VSS")], ("A",), "the cell output Y is not the output of a stage"),
    ([("p", "p", "Y", "A", "VDD"), ("n", "n", "Y", "B", "A")], ("A", "B"),
     "device n has its source on the cell input A; an input may drive gates only"),
    ([("p", "p", "Y", "A", "VDD"), ("n", "n", "Y", "A", "VSS")], ("A", "B"), "the cell input B drives no gate"),
    ([("p", "p", "VDD", "A", "VDD"), ("n", "n", "Y", "A", "VSS")], ("A",), "device p has its source and drain both on VDD"),
])
def test_other_modules_the_drawing_cannot_take_are_refused(monkeypatch, devices, inputs, message):
    refused_before_folding(monkeypatch, probe_module(devices, inputs), message)


@pytest.mark.parametrize("name", ["inv_1", "inv_6", "buf_6", "clkbuf_8"])
def test_the_table_cells_are_static_cmos(name):
    spec = netlist.resolve(name, LIBRARY)
    circuit = synthesis.read_module(netlist.module(spec), spec.scale, spec.name, rules.load(RULES))
    stages = synthesis.check_static_cmos(circuit)
    expected = {"Y": ["Mp", "Mn"]} if spec.function == "inv" else {"inner": ["Mp_first", "Mn_first"], "X": ["Mp_output", "Mn_output"]}
    assert {output: [device.name for device in devices] for output, devices in stages.items()} == expected


@pytest.mark.parametrize("devices, inputs", [
    # NAND2: parallel pull-up, series pull-down through mid
    ([("pa", "p", "Y", "A", "VDD"), ("pb", "p", "Y", "B", "VDD"), ("na", "n", "Y", "A", "mid"), ("nb", "n", "mid", "B", "VSS")], ("A", "B")),
    # AOI21: Y = !(A1 A2 + B)
    ([("pa1", "p", "up", "A1", "VDD"), ("pa2", "p", "up", "A2", "VDD"), ("pb", "p", "Y", "B", "up"),
      ("na1", "n", "Y", "A1", "mid"), ("na2", "n", "mid", "A2", "VSS"), ("nb", "n", "Y", "B", "VSS")], ("A1", "A2", "B")),
])
def test_gates_of_several_inputs_are_static_cmos(devices, inputs):
    circuit = synthesis.read_module(probe_module(devices, inputs), Fraction(1), "probe", rules.load(RULES))
    assert list(synthesis.check_static_cmos(circuit)) == ["Y"]

    # the drawing step takes chains of inverters only, and says so itself
    with pytest.raises(AgstixError, match="do not form an inverting stage"):
        agstix.synth(probe_module(devices, inputs))
