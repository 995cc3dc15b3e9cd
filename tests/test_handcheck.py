import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from agstix import handcheck, netlist, rules
from agstix.errors import AgstixError
from agstix.handcheck import CAPACITANCE_BAND, CORNERS, CYCLE_BAND, DIFFERENCE_BAND, EDGE_SHARE, HandcheckError
from agstix.template import Template

CASES = Path(__file__).resolve().parent / "cases" / "handcheck"
KIT = CASES / "kit"
MODELS = Path("libs.tech") / "ngspice" / "models"
EPSILON_0 = 8.8541878128e-12
SUPPLY = 1.2
LOAD = 0.3e-12
REFERENCE_LOAD = 0.0234e-12

# junction charge over a 1.2 V swing per farad of zero-bias capacitance, for vbir = 1 V and p = 0.5
JUNCTION = (math.sqrt(1 + SUPPLY) - 1) / (0.5 * SUPPLY)


def close(value, rel=1e-9):
    """pytest.approx without its absolute tolerance of 1e-12, which would pass any two capacitances or energies."""
    return pytest.approx(value, rel=rel, abs=0)


def model(cell="agstix_case_1", corner="typ", kit=KIT, cdl=None, extracted=None):
    return handcheck.load_model(cell, cdl or CASES / f"{cell}.cdl", extracted or CASES / f"{cell}.spice",
                                kit, CORNERS[corner])


def nmos_finger():
    """W = 0.5 um, L = 0.13 um: channel 90 nm long, overlap 20 nm at pre_layout = 0, fringe 1e-16 F/um at ng = 1."""
    oxide = EPSILON_0 * 4 / 2e-9
    return oxide * 0.5e-6 * 90e-9, EPSILON_0 * 4 * 0.5e-6 * 20e-9 / 2e-9, 1e-16 * 0.5, 0.0


def pmos_finger():
    """W = 1 um, L = 0.13 um, with the length variation 2e-8 (1 - 0.1 um / 0.13 um)."""
    variation = 2e-8 * (1 - 0.1 / 0.13)
    oxide = EPSILON_0 * 4 / 2.5e-9
    channel = oxide * 995e-9 * (130e-9 + variation - 20e-9 - 30e-9)
    overlap = EPSILON_0 * 4 * 995e-9 * 10e-9 / 2.5e-9
    return channel, overlap, 2e-16 * 1.005, 1e-17 * (130e-9 + variation - 30e-9) / 1e-6


def copy_kit(tmp_path):
    kit = tmp_path / "kit"
    shutil.copytree(KIT, kit)
    return kit


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# hand figures

def test_input_capacitance_of_the_case_inverter():
    n_channel, n_overlap, n_fringe, _ = nmos_finger()
    p_channel, p_overlap, p_fringe, p_bulk = pmos_finger()

    # overlap and fringe once to the rail and twice to Y, for one N finger and two P fingers
    expected = (n_channel + 3 * (n_overlap + n_fringe)
                + 2 * (p_channel + 3 * (p_overlap + p_fringe) + p_bulk)
                + 1e-16 + 1e-16 + 2 * 5e-17)
    assert model().capacitance("A").total == close(expected)


def case_inverter_parts():
    """Y's own capacitance, and the parts of Y and of A that end on VDD, of the case inverter by hand."""
    _, n_overlap, n_fringe, _ = nmos_finger()
    p_channel, p_overlap, p_fringe, p_bulk = pmos_finger()
    n_junction = JUNCTION * 1e-3 * 0.2e-12
    p_junction = JUNCTION * (2e-3 * 0.5e-12 + 1e-10 * (3e-6 - 0.99e-6))
    output = n_junction + p_junction + 2 * (n_overlap + n_fringe) + 4 * (p_overlap + p_fringe) + 2e-16 + 1e-16 + 2 * 5e-17
    output_to_supply = p_junction + 1e-16
    input_to_supply = 2 * (p_channel + p_bulk + p_overlap + p_fringe) + 1e-16
    return output, output_to_supply, input_to_supply


def test_output_capacitance_and_edge_energies_of_the_case_inverter():
    output, output_to_supply, input_to_supply = case_inverter_parts()
    energies = handcheck.hand_energies(model(), LOAD)
    assert energies.output.total == close(output)

    # the PMOS drain junction and Y's wiring to VDD draw as Y falls; A's PMOS gates give back as A rises
    assert energies.rise == close((LOAD + output - output_to_supply + input_to_supply) * SUPPLY ** 2)
    assert energies.fall == close((output_to_supply - input_to_supply) * SUPPLY ** 2)
    assert energies.fall < 0


def test_the_cdl_view_form_gives_the_same_figures(tmp_path):
    template = Template(rules.load(netlist.DEFAULT_RULES))
    circuit = netlist.read_cdl(CASES / "agstix_case_1.cdl", "agstix_case_1", template)
    kit_form = replace(circuit, devices=tuple(replace(device, name="M" + device.name[1:]) for device in circuit.devices))
    cdl = tmp_path / "agstix_case_1.cdl"
    cdl.write_text(netlist.cdl_text(kit_form, "the test", template.grid))
    assert cdl.read_text().count("\nM") == 2

    written, case = handcheck.hand_energies(model(cdl=cdl), LOAD), handcheck.hand_energies(model(), LOAD)
    assert model(cdl=cdl).capacitance("A").total == model().capacitance("A").total
    assert (written.output.total, written.rise, written.fall) == (case.output.total, case.rise, case.fall)


def test_each_part_has_its_far_terminal():
    hand = model()
    assert {(kind, far, multiplier) for kind, far, multiplier in hand.capacitance("A").parts} == {
        ("gate channel", "VDD", 1), ("gate channel", "VSS", 1), ("gate to bulk overlap", "VDD", 1),
        ("gate to bulk overlap", "VSS", 1), ("gate overlap", "Y", 2), ("gate overlap", "VDD", 1),
        ("gate overlap", "VSS", 1), ("gate fringe", "Y", 2), ("gate fringe", "VDD", 1), ("gate fringe", "VSS", 1),
        ("wiring", "VDD", 1), ("wiring", "VSS", 1), ("wiring", "Y", 2)}
    assert {(kind, far, multiplier) for kind, far, multiplier in hand.capacitance("Y").parts} == {
        ("junctions", "VDD", 1), ("junctions", "VSS", 1), ("drain overlap", "A", 2), ("drain fringe", "A", 2),
        ("wiring", "VSS", 1), ("wiring", "VDD", 1), ("wiring", "A", 2)}

    # every capacitance is seen from both of its terminals, with one value
    parts = hand.parts()
    assert sorted((part.net, part.far, part.farads) for part in parts) == sorted((part.far, part.net, part.farads) for part in parts)


def test_buffer_edges_with_the_parts_that_end_on_vdd():
    hand = model("agstix_case_2")
    assert hand.sign == {"A": 1, "inner": -1, "X": 1, "VDD": 0, "VSS": 0}

    # A and X swing together, so their coupling adds nothing to the input
    wiring = {multiplier: farads for (kind, _, multiplier), farads in hand.capacitance("A").parts.items() if kind == "wiring"}
    assert wiring == {1: close(1e-16), 2: close(5e-17), 0: close(1e-18)}

    energies = handcheck.hand_energies(hand, LOAD)
    inner, output = hand.capacitance("inner").total, energies.output.total
    to_supply = {net: sum(farads for (_, far, _), farads in hand.capacitance(net).parts.items() if far == "VDD")
                 for net in ("A", "inner", "X")}
    assert min(to_supply.values()) > 0

    # the output PMOS's gate gives its charge back to VDD as inner rises, and draws it as inner falls
    assert energies.rise == close((LOAD + output - to_supply["X"] + to_supply["inner"] - to_supply["A"]) * SUPPLY ** 2,
                                  rel=1e-12)
    assert energies.fall == close((inner + to_supply["X"] - to_supply["inner"] + to_supply["A"]) * SUPPLY ** 2, rel=1e-12)


def cycle_by_nets(hand_model, load):
    """(C_load + C_output + C_internal) V^2, the cycle figure that the hand model gave before it took each edge apart."""
    nets = [hand_model.output, *hand_model.internal()]
    return (load + sum(hand_model.capacitance(net).total for net in nets)) * hand_model.supply ** 2


# the cycle figures of the case cells at LOAD, from the node sums that the hand model used before
CASE_CYCLES = {("agstix_case_1", "typ"): 4.3682452831570283e-13, ("agstix_case_1", "slow"): 3.538881812284349e-13,
               ("agstix_case_2", "typ"): 4.449465743545686e-13, ("agstix_case_2", "slow"): 3.6044285388355573e-13}


@pytest.mark.parametrize("cell, corner", sorted(CASE_CYCLES))
def test_the_two_edges_add_up_to_the_cycle(cell, corner):
    hand_model = model(cell, corner)
    energies = handcheck.hand_energies(hand_model, LOAD)
    assert energies.rise + energies.fall == close(CASE_CYCLES[(cell, corner)], rel=1e-12)
    assert energies.rise + energies.fall == close(cycle_by_nets(hand_model, LOAD), rel=1e-12)


def test_slow_corner_takes_its_section_and_supply():
    slow = model(corner="slow")
    nmos = slow.models.card("sg13_lv_nmos")
    assert nmos["toxo"] == close(2.2e-9)
    assert nmos["cjorbot"] == close(1.2e-3)
    assert nmos["lov"] == close(20e-9)
    assert slow.supply == 1.08


# tolerances

def capacitance_rows(hand_model, rise, fall):
    return {row.label: row.passed for row in handcheck.capacitance_check(hand_model, rise, fall).rows}


@pytest.mark.parametrize("ratio, passed", [
    (CAPACITANCE_BAND[0] * 1.001, True), (CAPACITANCE_BAND[0] * 0.999, False),
    (CAPACITANCE_BAND[1] * 0.999, True), (CAPACITANCE_BAND[1] * 1.001, False),
])
def test_capacitance_band_edges(ratio, passed):
    hand_model = model()
    hand = hand_model.capacitance("A").total
    rows = capacitance_rows(hand_model, ratio * hand, ratio * hand)
    assert rows == {"rise_capacitance": passed, "fall_capacitance": passed, "capacitance": passed}


def test_capacitance_factor_of_two_fails_either_way():
    hand_model = model()
    hand = hand_model.capacitance("A").total
    assert not handcheck.capacitance_check(hand_model, 2 * hand, 2 * hand).passed
    assert not handcheck.capacitance_check(hand_model, hand / 2, hand / 2).passed


def test_one_edge_outside_fails_in_either_order():
    hand_model = model()
    hand = hand_model.capacitance("A").total
    inside, outside = hand, 1.5 * hand
    assert capacitance_rows(hand_model, inside, outside) == {"rise_capacitance": True, "fall_capacitance": False,
                                                             "capacitance": True}
    assert capacitance_rows(hand_model, outside, inside) == {"rise_capacitance": False, "fall_capacitance": True,
                                                             "capacitance": True}
    assert not handcheck.capacitance_check(hand_model, inside, outside).passed
    assert not handcheck.capacitance_check(hand_model, outside, inside).passed


def test_capacitance_that_is_not_a_positive_number_fails():
    hand_model = model()
    assert not handcheck.capacitance_check(hand_model, 0.0, 0.0).passed
    assert not handcheck.capacitance_check(hand_model, math.nan, math.nan).passed


@pytest.mark.parametrize("ratio, passed", [
    (CYCLE_BAND[0] * 1.001, True), (CYCLE_BAND[0] * 0.999, False),
    (CYCLE_BAND[1] * 0.999, True), (CYCLE_BAND[1] * 1.001, False),
])
def test_cycle_band_edges(ratio, passed):
    hand_model = model()
    energies = handcheck.hand_energies(hand_model, LOAD)
    cycle = ratio * (energies.rise + energies.fall)
    rise_power = cycle - energies.load_energy
    assert handcheck.cycle_check(hand_model, rise_power, 0.0, LOAD).passed is passed


def test_lost_or_doubled_load_energy_fails_the_cycle():
    hand_model = model()
    energies = handcheck.hand_energies(hand_model, LOAD)
    rise_power = energies.rise - energies.load_energy
    assert handcheck.cycle_check(hand_model, rise_power, 0.0, LOAD).passed
    assert not handcheck.cycle_check(hand_model, rise_power - energies.load_energy, 0.0, LOAD).passed
    assert not handcheck.cycle_check(hand_model, rise_power + energies.load_energy, 0.0, LOAD).passed


@pytest.mark.parametrize("edge", ["rising output", "falling output"])
@pytest.mark.parametrize("share, passed", [
    (EDGE_SHARE * 0.999, True), (EDGE_SHARE * 1.001, False),
    (-EDGE_SHARE * 0.999, True), (-EDGE_SHARE * 1.001, False),
])
def test_edge_limits(edge, share, passed):
    hand_model = model()
    energies = handcheck.hand_energies(hand_model, LOAD)
    rise_power, fall_power = energies.rise - energies.load_energy, energies.fall
    if edge == "rising output":
        rise_power += share * energies.load_energy
    else:
        fall_power += share * energies.load_energy
    rows = {row.label: row.passed for row in handcheck.edge_check(hand_model, rise_power, fall_power, LOAD).rows}
    other = "falling output" if edge == "rising output" else "rising output"
    assert rows == {edge: passed, other: True}


@pytest.mark.parametrize("cell", ["agstix_case_1", "agstix_case_2"])
def test_swapped_edges_fail_where_the_cycle_passes(cell):
    hand_model = model(cell)
    energies = handcheck.hand_energies(hand_model, LOAD)

    # the load's C V^2 is drawn on the rising output; a swap takes it from the falling one
    rise_power, fall_power = energies.rise - energies.load_energy, energies.fall
    swapped_rise, swapped_fall = energies.fall - energies.load_energy, energies.rise
    assert handcheck.edge_check(hand_model, rise_power, fall_power, LOAD).passed
    assert handcheck.cycle_check(hand_model, swapped_rise, swapped_fall, LOAD).passed
    rows = handcheck.edge_check(hand_model, swapped_rise, swapped_fall, LOAD).rows
    assert [row.passed for row in rows] == [False, False]


# edge difference at the reference point

def test_inverter_difference():
    output, output_to_supply, input_to_supply = case_inverter_parts()
    expected = (output - 2 * output_to_supply + 2 * input_to_supply) * SUPPLY ** 2
    hand_model = model()
    assert handcheck.hand_difference(hand_model) == close(expected)
    row, = handcheck.difference_check(hand_model, expected, 0.0).rows
    assert (row.label, row.measure, row.passed) == ("rise_power - fall_power", pytest.approx(1.0), True)


def test_buffer_difference():
    hand_model = model("agstix_case_2")
    to_supply = {net: sum(farads for (_, far, _), farads in hand_model.capacitance(net).parts.items() if far == "VDD")
                 for net in ("A", "inner", "X")}
    expected = (hand_model.capacitance("inner").total - hand_model.capacitance("X").total
                + 2 * (to_supply["X"] - to_supply["inner"] + to_supply["A"])) * SUPPLY ** 2
    assert expected > 0
    assert handcheck.hand_difference(hand_model) == close(-expected, rel=1e-12)
    row, = handcheck.difference_check(hand_model, 0.0, expected).rows
    assert (row.label, row.measure, row.passed) == ("fall_power - rise_power", pytest.approx(1.0), True)


@pytest.mark.parametrize("cell", ["agstix_case_1", "agstix_case_2"])
@pytest.mark.parametrize("load", [LOAD, REFERENCE_LOAD])
def test_difference_is_that_of_the_edge_energies(cell, load):
    hand_model = model(cell)
    energies = handcheck.hand_energies(hand_model, load)
    assert handcheck.hand_difference(hand_model) == close(energies.rise - energies.load_energy - energies.fall)


def energy_pair(hand_model, ratio):
    """rise_power and fall_power whose difference is ratio times the hand figure, on a fall_power of a third of it."""
    hand = handcheck.hand_difference(hand_model)
    fall = abs(hand) / 3
    return fall + ratio * hand, fall


def difference_passes(hand_model, rise_power, fall_power):
    return handcheck.difference_check(hand_model, rise_power, fall_power).passed


@pytest.mark.parametrize("cell", ["agstix_case_1", "agstix_case_2"])
@pytest.mark.parametrize("ratio, passed", [
    (DIFFERENCE_BAND[0] * 0.999, False), (DIFFERENCE_BAND[0] * 1.001, True),
    (DIFFERENCE_BAND[1] * 0.999, True), (DIFFERENCE_BAND[1] * 1.001, False),
])
def test_difference_band_edges(cell, ratio, passed):
    hand_model = model(cell)
    assert difference_passes(hand_model, *energy_pair(hand_model, ratio)) is passed


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", ["agstix_case_1", "agstix_case_2"])
def test_difference_fails_a_swap_and_a_factor_of_two(cell, corner):
    hand_model = model(cell, corner)
    rise_power, fall_power = energy_pair(hand_model, 1.1)
    assert difference_passes(hand_model, rise_power, fall_power)

    swapped, = handcheck.difference_check(hand_model, fall_power, rise_power).rows
    assert swapped.measure == pytest.approx(-1.1) and not swapped.passed
    assert not difference_passes(hand_model, 2 * rise_power, 2 * fall_power)
    assert not difference_passes(hand_model, rise_power / 2, fall_power / 2)


def test_band_is_that_of_the_input_capacitance_and_narrower_than_a_factor_of_two():
    assert DIFFERENCE_BAND == CAPACITANCE_BAND == (0.7, 1.3)
    assert 0 < DIFFERENCE_BAND[0] < DIFFERENCE_BAND[1] < 2 * DIFFERENCE_BAND[0]


def test_difference_without_a_hand_figure_or_a_number_fails():
    assert not handcheck.difference_row(0.0, 1e-15, 0.0).passed
    assert not handcheck.difference_row(1e-15, math.nan, 0.0).passed
    assert not handcheck.difference_row(-1e-15, 0.0, math.inf).passed


def test_load_must_be_positive():
    with pytest.raises(HandcheckError, match="positive"):
        handcheck.hand_energies(model(), 0.0)


# model files

def test_missing_model_parameter(tmp_path):
    kit = copy_kit(tmp_path)
    edit(kit / MODELS / "case_moslv_parm.lib", "lov           =  '2.5e-08 -((1-pre_layout)*5e-09 )'", "")
    with pytest.raises(HandcheckError, match="sg13g2_lv_nmos_psp has no lov"):
        model(kit=kit)


@pytest.mark.parametrize("name", ["case_moslv_mod.lib", "case_moslv_parm.lib"])
def test_missing_model_file(tmp_path, name):
    kit = copy_kit(tmp_path)
    (kit / MODELS / name).unlink()
    with pytest.raises(HandcheckError, match=f"{name} is missing"):
        model(kit=kit)


def test_missing_model_card(tmp_path):
    kit = copy_kit(tmp_path)
    edit(kit / MODELS / "case_moslv_parm.lib", ".model sg13g2_lv_pmos_psp", ".model sg13g2_lv_pmos_other")
    with pytest.raises(HandcheckError, match="no file included by the corner section defines model card sg13g2_lv_pmos_psp"):
        model(kit=kit)


def test_missing_kit(tmp_path):
    with pytest.raises(HandcheckError, match="cornerMOSlv.lib is missing"):
        model(kit=tmp_path / "nokit")


def test_missing_corner_section(tmp_path):
    kit = copy_kit(tmp_path)
    edit(kit / MODELS / "cornerMOSlv.lib", ".LIB mos_ss", ".LIB mos_sf")
    with pytest.raises(HandcheckError, match="expected one .LIB mos_ss section"):
        model(corner="slow", kit=kit)


def test_undefined_name_in_a_card(tmp_path):
    kit = copy_kit(tmp_path)
    edit(kit / MODELS / "cornerMOSlv.lib", "  .param case_toxo    = 1.0\n", "")
    with pytest.raises(HandcheckError, match="uses case_toxo, which is not defined"):
        model(kit=kit)


def test_garbled_card_value(tmp_path):
    kit = copy_kit(tmp_path)
    edit(kit / MODELS / "case_moslv_parm.lib", "cgbovl        =  1e-17", "cgbovl        =  'max(1e-17,0)'")
    with pytest.raises(HandcheckError, match="cannot evaluate"):
        model(kit=kit)


def test_other_junction_switch_is_refused(tmp_path):
    kit = copy_kit(tmp_path)
    edit(kit / MODELS / "case_moslv_parm.lib", "swjuncap      =  3.0", "swjuncap      =  2.0")
    with pytest.raises(HandcheckError, match="swjuncap=2"):
        model(kit=kit)


# netlists

def test_garbled_cdl(tmp_path):
    cdl = tmp_path / "agstix_case_1.cdl"
    cdl.write_text((CASES / "agstix_case_1.cdl").read_text().replace("w='500n'", "w='5x0n'"))
    with pytest.raises(AgstixError, match="is not a number"):
        model(cdl=cdl)


def test_cdl_without_an_input_pin(tmp_path):
    cdl = tmp_path / "agstix_case_1.cdl"
    cdl.write_text((CASES / "agstix_case_1.cdl").read_text().replace("A:I", "A:B"))
    with pytest.raises(HandcheckError, match="expected one input pin"):
        model(cdl=cdl)


def test_input_that_gates_no_device(tmp_path):
    cdl = tmp_path / "agstix_case_1.cdl"
    text = (CASES / "agstix_case_1.cdl").read_text()
    cdl.write_text(text.replace("+ Y A VDD VSS", "+ Y A B VDD VSS").replace("A:I", "A:B B:I"))
    with pytest.raises(HandcheckError, match="no device has its gate on the input net B"):
        model(cdl=cdl)


@pytest.mark.parametrize("netlist, old, new", [
    ("agstix_case_1.cdl", "+ Y A VSS VSS", "+ Y A VSS VDD"),
    ("agstix_case_1.spice", "X1 VDD A Y VDD sg13_lv_pmos", "X1 VDD A Y VSS sg13_lv_pmos"),
])
def test_bulk_off_its_rail(tmp_path, netlist, old, new):
    path = tmp_path / netlist
    edit(shutil.copy(CASES / netlist, path), old, new)
    with pytest.raises(HandcheckError, match="has its bulk on V.., not on V"):
        model(**{"cdl" if netlist.endswith(".cdl") else "extracted": path})


def test_supply_that_is_not_a_pin(tmp_path):
    cdl, extracted = tmp_path / "agstix_case_1.cdl", tmp_path / "agstix_case_1.spice"
    for path in (cdl, extracted):
        path.write_text((CASES / path.name).read_text().replace("VDD", "VCC"))
    with pytest.raises(HandcheckError, match="the supply VDD is not a B pin"):
        model(cdl=cdl, extracted=extracted)


def test_cdl_device_off_the_input_chain(tmp_path):
    cdl = tmp_path / "agstix_case_1.cdl"
    text = (CASES / "agstix_case_1.cdl").read_text()
    cdl.write_text(text.replace(".ENDS", "xq\n+ spare B VDD VDD\n+ sg13_lv_pmos\n+ w='1000n' l='130n' ng='1' m='1'\n\n.ENDS"))
    with pytest.raises(HandcheckError, match="net B is not a net of the CDL's agstix_case_1 driven from its input"):
        model(cdl=cdl)


def test_extraction_without_the_input_net(tmp_path):
    extracted = tmp_path / "agstix_case_1.spice"
    text = (CASES / "agstix_case_1.spice").read_text()
    extracted.write_text("\n".join(line for line in text.splitlines() if not line.startswith("Cw") or " A " not in line) + "\n")
    with pytest.raises(HandcheckError, match="no wiring capacitance on the input net A"):
        model(extracted=extracted)


def test_garbled_extraction(tmp_path):
    extracted = tmp_path / "agstix_case_1.spice"
    extracted.write_text((CASES / "agstix_case_1.spice").read_text().replace("Cw4 VDD Y 1e-16", "Cw4 VDD Y"))
    with pytest.raises(AgstixError, match="cannot read"):
        model(extracted=extracted)


def test_missing_extraction(tmp_path):
    with pytest.raises(AgstixError, match="is missing"):
        model(extracted=tmp_path / "agstix_case_1.spice")


def test_extraction_at_the_kit_default_pre_layout(tmp_path):
    extracted = tmp_path / "agstix_case_1.spice"
    extracted.write_text((CASES / "agstix_case_1.spice").read_text().replace("X2 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u l=0.13u pre_layout=0",
                                                                            "X2 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u l=0.13u"))
    with pytest.raises(HandcheckError, match="pre_layout=1"):
        model(extracted=extracted)


def test_extraction_net_unknown_to_the_cdl(tmp_path):
    extracted = tmp_path / "agstix_case_1.spice"
    extracted.write_text((CASES / "agstix_case_1.spice").read_text().replace("Cw4 VDD Y", "Cw4 VDD stray"))
    with pytest.raises(HandcheckError, match="net stray"):
        model(extracted=extracted)


def test_extraction_with_other_ports(tmp_path):
    extracted = tmp_path / "agstix_case_1.spice"
    extracted.write_text((CASES / "agstix_case_1.spice").read_text().replace(".subckt agstix_case_1 Y A VDD VSS",
                                                                            ".subckt agstix_case_1 Y A VDD"))
    with pytest.raises(HandcheckError, match="are not those of the CDL"):
        model(extracted=extracted)


# report and command line

def case_liberty(folder: Path, capacitance, energy, loads=(0.001, 0.3), rise_capacitance=True) -> Path:
    """A typical Liberty of agstix_case_1 with the given pin capacitances and energies at 96.6 ps and the last load."""
    def table(kind, value):
        return (f'{kind} (energy_template_2x2) {{ index_1 ("0.0186, 0.0966"); index_2 ("{loads[0]:g}, {loads[1]:g}"); '
                f'values ("9, 9", "9, {value:.9g}"); }}')

    pin = f"rise_capacitance : {capacitance[0]:.9g}; " if rise_capacitance else ""
    text = f"""library (agstix_typ_1p20V_25C) {{
  time_unit : "1ns"; voltage_unit : "1V"; capacitive_load_unit (1, pf);
  power_lut_template (energy_template_2x2) {{
    variable_1 : input_transition_time; variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.3");
  }}
  cell (agstix_case_1) {{
    pin (A) {{ direction : input; capacitance : 0.003; {pin}fall_capacitance : {capacitance[1]:.9g}; }}
    pin (Y) {{ direction : output; function : "!A";
      internal_power () {{ related_pin : "A"; {table("rise_power", energy[0])} {table("fall_power", energy[1])} }}
    }}
  }}
}}
"""
    path = folder / "agstix_typ_1p20V_25C.lib"
    path.write_text(text)
    return path


def run_main(capsys, tmp_path, capacitance, energy, **options):
    lib = case_liberty(tmp_path, capacitance, energy, **options)
    code = handcheck.main(["--cell", "agstix_case_1", "--corner", "typ", "--kit", str(KIT), "--lib", str(lib),
                           "--cdl", str(CASES / "agstix_case_1.cdl"), "--extracted", str(CASES / "agstix_case_1.spice")])
    return code, capsys.readouterr()


def passing_numbers():
    hand_model = model()
    hand = hand_model.capacitance("A").total * 1e12
    energies = handcheck.hand_energies(hand_model, LOAD)
    return (hand, hand), ((energies.rise - energies.load_energy) * 1e12, energies.fall * 1e12)


def test_command_passes_and_prints_the_section(capsys, tmp_path):
    capacitance, energy = passing_numbers()
    code, output = run_main(capsys, tmp_path, capacitance, energy)
    assert code == 0
    assert output.out.startswith("## Hand checks\n")
    for title in ("### Input capacitance", "### Energy per output cycle", "### Energy per output edge"):
        assert title in output.out
    assert "**fail**" not in output.out
    assert "Every hand check passes." in output.out

    # each part with its far terminal, and the VDD energy of each terminal on each edge
    assert "| Part of Y | Far terminal | Capacitance (fF) | Factor | Counted (fF) |" in output.out
    assert "| Terminal on | Part | Far terminal | Rising output (fJ) | Falling output (fJ) |" in output.out
    junction = [line for line in output.out.splitlines() if line.startswith("| VDD | junctions | Y |")]
    assert len(junction) == 1 and float(junction[0].split("|")[4]) == -float(junction[0].split("|")[5]) < 0


def test_command_fails_on_a_swapped_edge(capsys, tmp_path):
    capacitance, (rise, fall) = passing_numbers()
    load_energy = LOAD * SUPPLY ** 2 * 1e12
    code, output = run_main(capsys, tmp_path, capacitance, (fall - load_energy, rise + load_energy))
    assert code == 1
    assert "Failed: energy per output edge." in output.out


def test_command_stops_on_a_missing_file(capsys, tmp_path):
    lib = case_liberty(tmp_path, *passing_numbers())
    code = handcheck.main(["--cell", "agstix_case_1", "--corner", "typ", "--kit", str(tmp_path / "nokit"), "--lib", str(lib),
                           "--cdl", str(CASES / "agstix_case_1.cdl"), "--extracted", str(CASES / "agstix_case_1.spice")])
    assert code == 2
    assert "cornerMOSlv.lib is missing" in capsys.readouterr().err


def test_command_reads_the_five_figures_from_the_liberty(capsys, tmp_path):
    capacitance, energy = passing_numbers()
    code, output = run_main(capsys, tmp_path, capacitance, energy)
    figures = handcheck.characterised(tmp_path / "agstix_typ_1p20V_25C.lib", "agstix_case_1", "A", "Y")
    assert (figures.rise_capacitance, figures.fall_capacitance) == pytest.approx(
        tuple(value * 1e-12 for value in capacitance), rel=1e-8, abs=0)
    assert (figures.rise_power, figures.fall_power) == pytest.approx(tuple(value * 1e-12 for value in energy), rel=1e-8, abs=0)
    assert figures.load == pytest.approx(LOAD, rel=1e-12, abs=0) and figures.slew == 0.0966
    assert "rise_power and fall_power at 96.6 ps and 300 fF" in output.out


def test_the_largest_load_is_read_from_the_table(capsys, tmp_path):
    capacitance, energy = passing_numbers()
    code, output = run_main(capsys, tmp_path, capacitance, energy, loads=(0.001, 0.15))
    assert "at 96.6 ps and 150 fF" in output.out
    figures = handcheck.characterised(tmp_path / "agstix_typ_1p20V_25C.lib", "agstix_case_1", "A", "Y")
    assert figures.load == pytest.approx(0.15e-12, rel=1e-12, abs=0)


def test_a_liberty_without_a_figure_stops_the_command(capsys, tmp_path):
    capacitance, energy = passing_numbers()
    code, output = run_main(capsys, tmp_path, capacitance, energy, rise_capacitance=False)
    assert code == 2 and "pin A has no rise_capacitance" in output.err and output.out == ""


def test_a_missing_or_garbled_liberty_stops_the_command(capsys, tmp_path):
    arguments = ["--cell", "agstix_case_1", "--corner", "typ", "--kit", str(KIT),
                 "--cdl", str(CASES / "agstix_case_1.cdl"), "--extracted", str(CASES / "agstix_case_1.spice")]
    assert handcheck.main([*arguments, "--lib", str(tmp_path / "none.lib")]) == 2
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (agstix_typ_1p20V_25C) {\n  cell (agstix_case_1) {\n")
    assert handcheck.main([*arguments, "--lib", str(garbled)]) == 2
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 2 and all(line.startswith("handcheck: ") for line in errors), errors
