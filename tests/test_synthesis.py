from pathlib import Path

import hdl21 as h
import pytest
from ihp_hdl21.pdk_data import IhpMosHvParams, IhpMosParams
from ihp_hdl21.primitives.primitives import HV_NMOS, LV_NMOS, LV_PMOS

import agstix
from agstix import build, netlist
from agstix.errors import AgstixError

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "cells" / "library.yaml"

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
    from_module = agstix.synth(unit_inverter(wn=0.66), drive=6, name="agstix_inv_6")
    from_table = build.make(netlist.resolve("inv_6", LIBRARY))
    assert from_module.drawing.boxes == from_table.drawing.boxes
    assert from_module.lef() == from_table.lef()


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
    (0.145, 1, "145 nm is narrower than the kit's minimum of 150 nm"),
    (0.048, 3, "145 nm is narrower than the kit's minimum of 150 nm"),
    (0.15, 1, "150 nm is narrower than the 300 nm that holds a contact"),
    (0.3, 1, None),
    (0.1, 3, None),
])
def test_a_finger_under_act_a_is_refused(wn, drive, message):
    # one P finger at every drive here, so that the N device is folded into one finger too
    cell = unit_inverter(wp=0.4, wn=wn)
    if message is None:
        assert agstix.synth(cell, drive=drive).circuit.device("Mn").w == 300
    else:
        with pytest.raises(AgstixError, match=message):
            agstix.synth(cell, drive=drive)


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
