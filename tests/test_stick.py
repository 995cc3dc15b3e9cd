import itertools
import re
import sys
import time
from dataclasses import replace
from pathlib import Path

import pytest

from agstix import build, netlist, stick
from agstix.cli import main
from agstix.circuit import NMOS, PMOS, Circuit, Device, Finger, Stick
from agstix.errors import AgstixError
from agstix.rules import load
from agstix.template import Template

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "stick"
LENGTH = 130
CASE_TEMPLATE = Template(load(ROOT / "rules" / "sg13g2.yaml"))


@pytest.fixture(scope="module")
def template():
    return CASE_TEMPLATE


# hand-built circuits

def nmos(name, drain, gate, source, w, fingers=1):
    return Device(name, NMOS, drain, gate, source, "VSS", w, LENGTH, fingers)


def pmos(name, drain, gate, source, w, fingers=1):
    return Device(name, PMOS, drain, gate, source, "VDD", w, LENGTH, fingers)


def inverter(fingers, p_fingers=None):
    p_fingers = p_fingers or fingers
    devices = (pmos("MP", "Y", "A", "VDD", 1120 * p_fingers, p_fingers), nmos("MN", "Y", "A", "VSS", 740 * fingers, fingers))
    return Circuit(f"inv_{fingers}", ("A", "Y", "VDD", "VSS"), {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}, devices)


def buffer(first, second):
    devices = (
        pmos("MP1", "mid", "A", "VDD", 560 * first, first), nmos("MN1", "mid", "A", "VSS", 370 * first, first),
        pmos("MP2", "X", "mid", "VDD", 1120 * second, second), nmos("MN2", "X", "mid", "VSS", 740 * second, second),
    )
    return Circuit(f"buf_{first}_{second}", ("A", "X", "VDD", "VSS"), {"A": "I", "X": "O", "VDD": "B", "VSS": "B"}, devices)


def read_case(name):
    """A gate case in CDL, read by the netlist step's own reader."""
    return netlist.read_cdl(CASES / name, Path(name).stem, CASE_TEMPLATE)


def read_diagram(name, circuit, folding):
    """One column a line: P device, left net, right net, N device, left net, right net."""
    return diagram_of((CASES / name).read_text().splitlines(), circuit, folding)


def diagram_of(lines, circuit, folding):
    rows = {"p": [], "n": []}
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        for row, (device, left, right) in zip(("p", "n"), (fields[:3], fields[3:])):
            gate = circuit.device(device).gate
            rows[row].append(Finger(device, gate, left, right, folding[device][0], LENGTH))
    return Stick(circuit.name, rows["p"], rows["n"])


def single_fingers(circuit):
    return replace(circuit, devices=tuple(replace(device, w=device.w // device.fingers, fingers=1) for device in circuit.devices))


def dual(circuit):
    """The same cell with P and N rows swapped, supplies following."""
    rename = {"VDD": "VSS", "VSS": "VDD"}
    swapped = []
    for device in circuit.devices:
        model, bulk, finger = (NMOS, "VSS", 740) if device.model == PMOS else (PMOS, "VDD", 1120)
        swapped.append(replace(device, model=model, bulk=bulk, w=finger * device.fingers,
                               drain=rename.get(device.drain, device.drain), source=rename.get(device.source, device.source)))
    return replace(circuit, name=f"{circuit.name}_dual", devices=tuple(swapped))


def nets(row):
    return [row[0].left] + [finger.right for finger in row]


def breaks(stick_):
    return sum(a.right != b.left for row in (stick_.p, stick_.n) for a, b in zip(row, row[1:]))


def every_order(circuit, folding):
    """The least breaks by trying every column order, with each row's orientations solved apart."""
    fingers = {row: [device for device in circuit.devices if device.row == row for _ in folding[device.name]] for row in ("p", "n")}

    def row_least(devices):
        ends = {None: 0}
        for device in devices:
            following = {}
            for end, cost in ends.items():
                for left, right in ((device.drain, device.source), (device.source, device.drain)):
                    total = cost + (end is not None and left != end)
                    following[right] = min(following.get(right, total), total)
            ends = following
        return min(ends.values())

    least = None
    for top in set(itertools.permutations(fingers["p"])):
        groups = {}
        for device in fingers["n"]:
            groups.setdefault(device.gate, []).append(device)
        for picks in itertools.product(*(set(itertools.permutations(group)) for group in groups.values())):
            queues = {group[0].gate: list(group) for group in picks}
            bottom = [queues[device.gate].pop(0) for device in top]
            total = row_least(top) + row_least(bottom)
            least = total if least is None else min(least, total)
    return least


# finger widths of a folded circuit

def test_finger_widths_split_into_equal_fingers(template):
    folding = stick.finger_widths(inverter(6), template)
    assert folding == {"MP": [1120] * 6, "MN": [740] * 6}
    assert stick.finger_widths(buffer(3, 5), template)["MN1"] == [370] * 3


@pytest.mark.parametrize("w, fingers", [(6725, 6), (6006, 6), (1002, 1)])
def test_finger_widths_refuse_fingers_off_the_grid(template, w, fingers):
    circuit = replace(inverter(1), devices=(pmos("MP", "Y", "A", "VDD", w, fingers), nmos("MN", "Y", "A", "VSS", 740)))
    with pytest.raises(AgstixError, match="5 nm grid"):
        stick.finger_widths(circuit, template)


@pytest.mark.parametrize("row, fingers, step, fits", [
    ("p", 1, 0, True), ("p", 1, 5, False), ("p", 2, 0, True), ("p", 2, 5, False),
    ("n", 1, 0, True), ("n", 1, 5, False), ("n", 3, 0, True), ("n", 3, 5, False),
])
def test_finger_widths_hold_fingers_under_the_row_height(template, row, fingers, step, fits):
    width = template.max_finger(row) + step
    device = (pmos if row == "p" else nmos)("M", "Y", "A", "VDD" if row == "p" else "VSS", width * fingers, fingers)
    circuit = replace(inverter(1), devices=(device,))
    if fits:
        assert stick.finger_widths(circuit, template)["M"] == [width] * fingers
    else:
        with pytest.raises(AgstixError, match="outside the"):
            stick.finger_widths(circuit, template)


@pytest.mark.parametrize("row, step, fits", [("p", 0, True), ("p", -5, False), ("n", 0, True), ("n", -5, False)])
def test_finger_widths_hold_fingers_over_the_least_width(template, row, step, fits):
    width = template.min_finger() + step
    device = (pmos if row == "p" else nmos)("M", "Y", "A", "VDD" if row == "p" else "VSS", width)
    circuit = replace(inverter(1), devices=(device,))
    if fits:
        assert stick.finger_widths(circuit, template)["M"] == [width]
    else:
        with pytest.raises(AgstixError, match="outside the"):
            stick.finger_widths(circuit, template)


@pytest.mark.parametrize("devices, message", [
    ((), "no devices"),
    ((Device("MX", "sg13_hv_nmos", "Y", "A", "VSS", "VSS", 740, LENGTH),), "neither"),
    ((nmos("MN", "Y", "A", "VSS", 740, 0),), "finger count"),
    ((nmos("MN", "Y", "A", "VSS", 740.0),), "whole number"),
    ((nmos("MN", "Y", "A", "VSS", 740), nmos("MN", "Y", "A", "VSS", 740)), "appears twice"),
])
def test_finger_widths_refuse_bad_devices(template, devices, message):
    with pytest.raises(AgstixError, match=message):
        stick.finger_widths(replace(inverter(1), devices=devices), template)


# finger counts

def test_preferred_fingers_at_and_past_the_row_limits(template):
    p, n, grid = template.max_finger("p"), template.max_finger("n"), template.grid
    assert stick.preferred_fingers([("p", 1120), ("n", 740)], template) == 1
    assert stick.preferred_fingers([("p", p), ("n", n)], template) == 1
    assert stick.preferred_fingers([("p", p + grid), ("n", 740)], template) == 2
    assert stick.preferred_fingers([("p", 1120), ("n", n + grid)], template) == 2


def test_preferred_fingers_takes_the_row_that_needs_more(template):
    p, n = template.max_finger("p"), template.max_finger("n")
    assert stick.preferred_fingers([("p", 3 * p), ("n", 740)], template) == 4
    assert stick.preferred_fingers([("p", 1120), ("n", 5 * n)], template) == 6
    assert stick.preferred_fingers([("p", 5 * p), ("n", 3 * n)], template) == 6
    assert stick.preferred_fingers([("p", 3 * p), ("n", 5 * n)], template) == 6
    assert stick.preferred_fingers([("p", 3 * p), ("n", 2 * n)], template) == 4
    assert stick.preferred_fingers([("p", 2 * p), ("n", 3 * n)], template) == 4


def test_preferred_fingers_refuses_no_width(template):
    with pytest.raises(AgstixError, match="cannot be folded"):
        stick.preferred_fingers([("p", 0), ("n", 740)], template)


# finger widths

@pytest.mark.parametrize("total, fingers, width", [
    (6720, 6, 1120),
    (5625, 6, 940),
    (5628, 6, 940),
    (5620, 6, 935),
    (740, 3, 245),
])
def test_finger_width_rounds_to_the_nearest_grid_step(total, fingers, width):
    assert stick.finger_width(total, fingers, 5) == width


@pytest.mark.parametrize("total, fingers", [(0, 1), (740, 0)])
def test_finger_width_refuses_nothing_to_split(total, fingers):
    with pytest.raises(AgstixError, match="cannot be split"):
        stick.finger_width(total, fingers, 5)


@pytest.mark.parametrize("row", ["p", "n"])
def test_finger_at_its_limits_is_accepted(template, row):
    for width in (template.min_finger(), template.max_finger(row)):
        assert stick.check_finger(width, row, template) == width


@pytest.mark.parametrize("row", ["p", "n"])
def test_finger_one_step_past_its_limits_is_refused(template, row):
    least, most, grid = template.min_finger(), template.max_finger(row), template.grid
    with pytest.raises(AgstixError, match=f"{least - grid} nm is narrower than the kit's minimum of {least} nm"):
        stick.check_finger(least - grid, row, template)
    with pytest.raises(AgstixError, match=f"{most + grid} nm is wider than the {most} nm"):
        stick.check_finger(most + grid, row, template)


def test_finger_off_the_grid_is_refused(template):
    with pytest.raises(AgstixError, match="742 nm is not a whole multiple of the 5 nm grid"):
        stick.check_finger(742, "n", template)



# folding totals into fingers

def unfolded(wp, wn, gate="A"):
    return Circuit("probe", ("Y", gate, "VDD", "VSS"), {"Y": "O", gate: "I", "VDD": "B", "VSS": "B"},
                   (pmos("xp", "Y", gate, "VDD", wp), nmos("xn", "Y", gate, "VSS", wn)))


def test_fold_chooses_the_preferred_count_for_both_rows(template):
    folded = stick.fold(unfolded(6720, 4440), template)
    assert [(device.w, device.fingers) for device in folded.devices] == [(6720, 6), (4440, 6)]
    # the N row needs one finger, the P row three, and both take four
    folded = stick.fold(unfolded(3 * template.max_finger("p"), 1480), template)
    assert [device.fingers for device in folded.devices] == [4, 4]


def test_fold_rounds_each_finger_to_the_grid(template):
    folded = stick.fold(unfolded(5625, 4420), template)
    assert [(device.w, device.fingers) for device in folded.devices] == [(5640, 6), (4410, 6)]


def test_fold_folds_every_stage_of_a_chain_apart(template):
    circuit = replace(buffer(1, 1), devices=tuple(replace(device, w=device.w * 6 if device.gate == "mid" else device.w)
                                                  for device in buffer(1, 1).devices))
    folded = {device.name: device.fingers for device in stick.fold(circuit, template).devices}
    assert folded == {"MP1": 1, "MN1": 1, "MP2": 6, "MN2": 6}


def test_fold_takes_a_count_that_fits(template):
    folded = stick.fold(unfolded(6720, 4440), template, {"A": 8})
    assert [(device.w, device.fingers) for device in folded.devices] == [(6720, 8), (4440, 8)]


@pytest.mark.parametrize("counts, message", [
    ({"A": 1}, "wider than the 1240 nm"),
    ({"A": 46}, "145 nm is narrower than the kit's minimum of 150 nm"),
    ({"A": 16}, "narrower than the 300 nm that holds a contact"),
    ({"B": 2}, "no gate net of the cell"),
    ({"A": 0}, "not a whole number of at least 1"),
])
def test_fold_refuses_a_count_that_does_not_fit(template, counts, message):
    with pytest.raises(AgstixError, match=message):
        stick.fold(unfolded(6720, 4440), template, counts)


@pytest.mark.parametrize("wn, message", [
    (145, "145 nm is narrower than the kit's minimum of 150 nm"),
    (150, "150 nm is narrower than the 300 nm that holds a contact"),
    (295, "295 nm is narrower than the 300 nm that holds a contact"),
    (300, None),
])
def test_fold_refuses_a_finger_under_act_a_or_a_contact(template, wn, message):
    circuit = unfolded(1120, wn)
    if message is None:
        assert stick.fold(circuit, template).device("xn").w == wn
    else:
        with pytest.raises(AgstixError, match=message):
            stick.fold(circuit, template)


@pytest.mark.parametrize("wp, folded", [
    # 100 fingers of 1.24 um, the widest P row, and 5 nm more
    (124_000, 100),
    (124_005, None),
])
def test_fold_keeps_the_kit_finger_count(template, wp, folded):
    circuit = unfolded(wp, 30_000)
    if folded is None:
        with pytest.raises(stick.TooLarge, match="more than the 100 fingers that the kit allows a sg13_lv_pmos"):
            stick.fold(circuit, template)
    else:
        assert stick.fold(circuit, template).device("xp").fingers == folded


@pytest.mark.parametrize("wp, wn, named", [(1120, 200_000, "xn (200000 nm in 210 fingers)"), (200_000, 740, "xp (200000 nm in 162 fingers)")])
def test_fold_names_the_device_that_needs_the_fingers(template, wp, wn, named):
    with pytest.raises(stick.TooLarge, match=re.escape(named)):
        stick.fold(unfolded(wp, wn), template)


def test_fold_refuses_a_given_count_past_the_kit_as_given(template):
    with pytest.raises(AgstixError, match="the finger count 102 of gate net A is more than the 100") as refused:
        stick.fold(unfolded(34_000, 34_000), template, {"A": 102})
    assert not isinstance(refused.value, stick.TooLarge)


def test_fold_refuses_a_folded_device(template):
    with pytest.raises(AgstixError, match="folded already"):
        stick.fold(inverter(2), template)


# ordering

def test_inverter_with_one_finger(template):
    circuit = inverter(1)
    diagram = stick.build_stick(circuit, template)
    assert breaks(diagram) == 0
    assert nets(diagram.p) == ["VDD", "Y"]
    assert nets(diagram.n) == ["VSS", "Y"]
    assert stick.least_breaks(circuit, stick.finger_widths(circuit, template)) == 0


def test_inverter_with_six_fingers_puts_the_output_inside(template):
    diagram = stick.build_stick(inverter(6), template)
    assert breaks(diagram) == 0
    assert nets(diagram.p) == ["VDD", "Y"] * 3 + ["VDD"]
    assert nets(diagram.n) == ["VSS", "Y"] * 3 + ["VSS"]
    assert [finger.w for finger in diagram.p] == [1120] * 6
    assert [finger.w for finger in diagram.n] == [740] * 6


@pytest.mark.parametrize("circuit", [inverter(600), buffer(200, 400)], ids=["inverter", "buffer"])
def test_a_cell_wider_than_the_recursion_limit_is_ordered_and_checked(template, circuit):
    # the searches keep stacks of their own, so a row far past sys.getrecursionlimit() is no harder than a short one
    diagram = stick.build_stick(circuit, template)
    assert diagram.columns == sum(device.fingers for device in circuit.devices if device.model == PMOS)
    assert diagram.columns > sys.getrecursionlimit() // 2
    assert breaks(diagram) == 0


def test_order_refuses_unequal_finger_counts_on_a_gate(template):
    circuit = inverter(1, p_fingers=2)
    folding = stick.finger_widths(circuit, template)
    with pytest.raises(AgstixError, match="gate net A has 2 P fingers and 1 N fingers"):
        stick.order(circuit, folding)
    with pytest.raises(AgstixError, match="gate net A has 2 P fingers and 1 N fingers"):
        stick.least_breaks(circuit, folding)


def test_order_breaks_a_row_with_several_trails(template):
    # the P row is a star of four fingers from X, so it needs two trails
    circuit = Circuit("star", (), {}, (
        pmos("MP1", "a", "G1", "X", 1120), pmos("MP2", "b", "G2", "X", 1120),
        pmos("MP3", "c", "G3", "X", 1120), pmos("MP4", "d", "G4", "X", 1120),
        nmos("MN1", "n0", "G1", "n1", 740), nmos("MN2", "n1", "G2", "n2", 740),
        nmos("MN3", "n2", "G3", "n3", 740), nmos("MN4", "n3", "G4", "n4", 740),
    ))
    for case in (circuit, dual(circuit)):
        folding = stick.finger_widths(case, template)
        diagram = stick.order(case, folding)
        assert stick.check(diagram, case, folding) == 1
        assert stick.odd_degree_bound(case, folding) == 1
        assert every_order(case, folding) == 1


@pytest.mark.parametrize("first, second", [(1, 1), (1, 2), (2, 1), (2, 6), (3, 5)])
def test_buffer_needs_no_break(template, first, second):
    # both rows are two bundles meeting at the supply, with at most two odd nets, and the rows match
    circuit = buffer(first, second)
    folding = stick.finger_widths(circuit, template)
    assert stick.odd_degree_bound(circuit, folding) == 0
    assert stick.least_breaks(circuit, folding) == 0
    assert breaks(stick.build_stick(circuit, template)) == 0


# gap check

def test_check_passes_the_least_and_fails_one_more(template):
    circuit = inverter(6)
    folding = stick.finger_widths(circuit, template)
    diagram = stick.order(circuit, folding)
    assert stick.check(diagram, circuit, folding) == 0

    flipped = Stick(diagram.cell, list(diagram.p), list(diagram.n))
    last = flipped.p[-1]
    flipped.p[-1] = replace(last, left=last.right, right=last.left)
    assert breaks(flipped) == 1
    with pytest.raises(AgstixError, match="has 1 diffusion breaks, but its columns allow as few as 0"):
        stick.check(flipped, circuit, folding)


@pytest.mark.parametrize("drive", [2, 3, 4, 6])
def test_a_buffer_starts_at_its_input_whatever_its_first_stage_folds_to(drive):
    diagram = build.make(netlist.resolve(f"buf_{drive}")).diagram
    assert diagram.p[0].gate == diagram.n[0].gate == "A"
    assert breaks(diagram) == 0


def test_an_order_that_ends_at_the_input_is_mirrored(template):
    circuit = buffer(1, 2)
    folding = stick.finger_widths(circuit, template)
    ordered = stick.order(circuit, folding)
    assert [finger.gate for finger in ordered.p] == ["A", "mid", "mid"]
    assert stick.check(ordered, circuit, folding) == 0


def test_check_passes_buf_6_at_no_break_and_fails_it_at_one():
    built = build.make(netlist.resolve("buf_6"))
    circuit, diagram = built.circuit, built.diagram
    folding = stick.finger_widths(circuit, CASE_TEMPLATE)
    assert stick.check(diagram, circuit, folding) == 0

    # the first stage's last N finger turned round breaks the diffusion on both its sides
    turned = Stick(diagram.cell, list(diagram.p), list(diagram.n))
    column = max(index for index, finger in enumerate(turned.n) if finger.gate == "A")
    finger = turned.n[column]
    turned.n[column] = replace(finger, left=finger.right, right=finger.left)
    assert breaks(turned) == 2
    with pytest.raises(AgstixError, match="has 2 diffusion breaks, but its columns allow as few as 0"):
        stick.check(turned, circuit, folding)


def test_aoi222_needs_one_break_that_the_bound_misses(template):
    circuit = read_case("aoi222.sp")
    folding = stick.finger_widths(circuit, template)
    assert stick.odd_degree_bound(circuit, folding) == 0
    assert stick.least_breaks(circuit, folding) == 1

    single = single_fingers(circuit)
    assert stick.least_breaks(single, stick.finger_widths(single, template)) == 1
    assert every_order(single, stick.finger_widths(single, template)) == 1


def test_aoi222_search_is_fast(template):
    circuit = read_case("aoi222.sp")
    folding = stick.finger_widths(circuit, template)
    start = time.perf_counter()
    stick.least_breaks(circuit, folding)
    assert time.perf_counter() - start < 0.5


def test_aoi222_hand_written_diagrams(template):
    circuit = read_case("aoi222.sp")
    folding = stick.finger_widths(circuit, template)
    one = read_diagram("aoi222_one_break.txt", circuit, folding)
    assert stick.check(one, circuit, folding) == 1

    two = read_diagram("aoi222_two_breaks.txt", circuit, folding)
    with pytest.raises(AgstixError, match="has 2 diffusion breaks, but its columns allow as few as 1"):
        stick.check(two, circuit, folding)

    flipped = Stick(one.cell, list(one.p), list(one.n))
    flipped.n[0] = replace(one.n[0], left=one.n[0].right, right=one.n[0].left)
    with pytest.raises(AgstixError, match="has 2 diffusion breaks"):
        stick.check(flipped, circuit, folding)


def test_least_breaks_ignores_the_order_of_devices_and_rows(template):
    circuit = read_case("aoi222.sp")
    for case in (circuit, replace(circuit, devices=circuit.devices[::-1]), dual(circuit)):
        folding = stick.finger_widths(case, template)
        assert stick.least_breaks(case, folding) == 1
        assert stick.check(stick.order(case, folding), case, folding) == 1


@pytest.mark.xfail(strict=True, reason="the ordering routine finds 1 break in aoi311 where 0 are possible; gates need a stronger order")
def test_aoi311_order_reaches_the_least(template):
    circuit = read_case("aoi311.sp")
    folding = stick.finger_widths(circuit, template)
    assert breaks(stick.order(circuit, folding)) == stick.least_breaks(circuit, folding)


def test_check_refuses_the_aoi311_order(template):
    # Each row has a single trail, but the other row cannot follow it: the P trails take the parallel A
    # fingers in listed order rather than the N stack's, and the N trails put B and C the wrong way round.
    circuit = read_case("aoi311.sp")
    folding = stick.finger_widths(circuit, template)
    assert stick.least_breaks(circuit, folding) == 0
    assert every_order(circuit, folding) == 0
    with pytest.raises(AgstixError, match="has 1 diffusion breaks, but its columns allow as few as 0"):
        stick.check(stick.order(circuit, folding), circuit, folding)

    # the A columns in stack order from VSS, then C before B
    least = diagram_of([
        "MPA2 VDD pa  MNA2 VSS n2",
        "MPA3 pa  VDD MNA3 n2  n1",
        "MPA1 VDD pa  MNA1 n1  Y",
        "MPC  pa  pc  MNC  Y   VSS",
        "MPB  pc  Y   MNB  VSS Y",
    ], circuit, folding)
    assert stick.check(least, circuit, folding) == 0


def test_odd_degree_bound_counts_components_and_odd_nets(template):
    # two separate P fingers, one N trail
    circuit = Circuit("split", (), {}, (
        pmos("MP1", "a", "G1", "b", 1120), pmos("MP2", "c", "G2", "d", 1120),
        nmos("MN1", "Y", "G1", "VSS", 740), nmos("MN2", "VSS", "G2", "Z", 740),
    ))
    for case in (circuit, dual(circuit)):
        folding = stick.finger_widths(case, template)
        assert stick.odd_degree_bound(case, folding) == 1
        assert stick.least_breaks(case, folding) == 1


@pytest.mark.parametrize("circuit", [
    Circuit("nand2", (), {}, (
        pmos("MP1", "Y", "A", "VDD", 2240, 2), pmos("MP2", "Y", "B", "VDD", 2240, 2),
        nmos("MN1", "Y", "A", "m", 1480, 2), nmos("MN2", "m", "B", "VSS", 1480, 2),
    )),
    Circuit("aoi21", (), {}, (
        pmos("MP1", "p", "A1", "VDD", 1120), pmos("MP2", "p", "A2", "VDD", 1120), pmos("MP3", "Y", "B", "p", 1120),
        nmos("MN1", "Y", "A1", "m", 740), nmos("MN2", "m", "A2", "VSS", 740), nmos("MN3", "Y", "B", "VSS", 740),
    )),
    Circuit("mux_like", (), {}, (
        pmos("MP1", "a", "S", "Y", 1120), pmos("MP2", "Y", "S", "b", 1120), pmos("MP3", "b", "T", "VDD", 1120),
        nmos("MN1", "VSS", "S", "c", 740), nmos("MN2", "d", "S", "Y", 740), nmos("MN3", "Y", "T", "c", 740),
    )),
])
def test_least_breaks_agrees_with_every_order(template, circuit):
    folding = stick.finger_widths(circuit, template)
    least = stick.least_breaks(circuit, folding)
    assert least == every_order(circuit, folding)
    assert stick.odd_degree_bound(circuit, folding) <= least
    assert stick.check(stick.order(circuit, folding), circuit, folding) == least


def garble(diagram, how):
    p, n = list(diagram.p), list(diagram.n)
    if how == "unequal rows":
        n.pop()
    elif how == "empty rows":
        p, n = [], []
    elif how == "gates differ":
        n[0], n[4] = n[4], n[0]
    elif how == "wrong nets":
        p[0] = replace(p[0], left="VSS")
    elif how == "wrong gate":
        p[0], n[0] = replace(p[0], gate="Z"), replace(n[0], gate="Z")
    elif how == "unknown device":
        p[0] = replace(p[0], device="MPX")
    elif how == "wrong row":
        p[0], n[0] = n[0], p[0]
    elif how == "wrong width":
        p[0] = replace(p[0], w=p[0].w - 5)
    elif how == "wrong length":
        n[0] = replace(n[0], l=150)
    elif how == "missing column":
        p.pop()
        n.pop()
    elif how == "extra column":
        p.append(p[-1])
        n.append(n[-1])
    elif how == "other cell":
        return Stick("agstix_inv_1", p, n)
    elif how == "not fingers":
        p[0] = ("MPA1", "A1", "pa", "VDD")
    return Stick(diagram.cell, p, n)


@pytest.mark.parametrize("how, message", [
    ("unequal rows", "P row has 12 columns and the N row 11"),
    ("empty rows", "empty row"),
    ("gates differ", "column 0 has P gate A1 over N gate B1"),
    ("wrong nets", "joins VSS and VDD"),
    ("wrong gate", "has gate Z"),
    ("unknown device", "MPX, which is not a device"),
    ("wrong row", "a device of the N row"),
    ("wrong width", "holds fingers"),
    ("wrong length", "has length 150 nm"),
    ("missing column", "holds fingers"),
    ("extra column", "holds fingers"),
    ("other cell", "is of agstix_inv_1"),
    ("not fingers", "something other than two fingers"),
])
def test_check_refuses_garbled_diagrams(template, how, message):
    circuit = read_case("aoi222.sp")
    folding = stick.finger_widths(circuit, template)
    diagram = read_diagram("aoi222_one_break.txt", circuit, folding)
    with pytest.raises(AgstixError, match=message):
        stick.check(garble(diagram, how), circuit, folding)


@pytest.mark.parametrize("folding, message", [
    (None, "folding is missing"),
    ({"MP": [1120] * 6}, "no fingers for MN"),
    ({"MP": [1120] * 6, "MN": [740] * 5}, "5 fingers of 3700 nm"),
    ({"MP": [1120] * 6, "MN": [740] * 6, "MQ": [740]}, "lacks: MQ"),
    ({"MP": [1120] * 6, "MN": [740.0] * 6}, "not positive whole"),
])
def test_gap_check_refuses_a_missing_or_wrong_folding(template, folding, message):
    circuit = inverter(6)
    diagram = stick.build_stick(circuit, template)
    for run in (lambda: stick.check(diagram, circuit, folding), lambda: stick.least_breaks(circuit, folding),
                lambda: stick.odd_degree_bound(circuit, folding)):
        with pytest.raises(AgstixError, match=message):
            run()


def test_check_refuses_a_missing_diagram(template):
    circuit = inverter(1)
    with pytest.raises(AgstixError, match="no stick diagram"):
        stick.check(None, circuit, stick.finger_widths(circuit, template))


def test_case_reader_refuses_a_garbled_case(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "CASES", tmp_path)
    (tmp_path / "cut.sp").write_text(".subckt cut A Y\n*.PININFO A:I Y:O\nMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n")
    with pytest.raises(AgstixError, match="no .ENDS"):
        read_case("cut.sp")
    with pytest.raises(AgstixError, match="does not exist"):
        read_case("absent.sp")


# drawing and command

def test_show_draws_rows_gates_and_breaks(template):
    text = stick.show(stick.build_stick(inverter(6), template))
    lines = text.splitlines()
    assert lines[0] == "inv_6: 6 columns, 0 diffusion breaks, finger widths in um"
    assert lines[1].split() == ["A"] * 6
    assert lines[2].split() == ["P"] + ["VDD", "[1.120]", "Y", "[1.120]"] * 3 + ["VDD"]
    assert lines[3].split() == ["N"] + ["VSS", "[0.740]", "Y", "[0.740]"] * 3 + ["VSS"]

    circuit = read_case("aoi222.sp")
    folding = stick.finger_widths(circuit, template)
    text = stick.show(read_diagram("aoi222_one_break.txt", circuit, folding))
    assert "1 diffusion break," in text
    assert "pa | pb" in text


def test_show_refuses_unequal_rows(template):
    diagram = stick.build_stick(inverter(6), template)
    with pytest.raises(AgstixError, match="rows of 6 and 5 columns"):
        stick.show(Stick(diagram.cell, diagram.p, diagram.n[:-1]))


def test_command_builds_through_the_netlist(capsys):
    assert main(["stick", "inv", "--drive", "6", "--show"]) == 0
    text = capsys.readouterr().out
    assert text.startswith("agstix_inv_6: 8 columns, 0 diffusion breaks")
    assert text.count("[1.110]") == 8 and text.count("[0.655]") == 8


def test_command_refuses_a_function_without_a_generator(capsys):
    assert main(["stick", "nand", "--drive", "2", "--show"]) == 2
    assert "no generator for function nand; there are generators for inv" in capsys.readouterr().err
