import itertools
import sys
import time
from dataclasses import replace
from pathlib import Path

import pytest

from agstix import netlist, stick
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


# folding

def test_fold_splits_into_equal_fingers(template):
    folding = stick.fold(inverter(6), template)
    assert folding == {"MP": [1120] * 6, "MN": [740] * 6}
    assert stick.fold(buffer(3, 5), template)["MN1"] == [370] * 3


@pytest.mark.parametrize("w, fingers", [(6725, 6), (6006, 6), (1002, 1)])
def test_fold_refuses_fingers_off_the_grid(template, w, fingers):
    circuit = replace(inverter(1), devices=(pmos("MP", "Y", "A", "VDD", w, fingers), nmos("MN", "Y", "A", "VSS", 740)))
    with pytest.raises(AgstixError, match="5 nm grid"):
        stick.fold(circuit, template)


@pytest.mark.parametrize("row, fingers, step, fits", [
    ("p", 1, 0, True), ("p", 1, 5, False), ("p", 2, 0, True), ("p", 2, 5, False),
    ("n", 1, 0, True), ("n", 1, 5, False), ("n", 3, 0, True), ("n", 3, 5, False),
])
def test_fold_holds_fingers_under_the_row_height(template, row, fingers, step, fits):
    width = template.max_finger(row) + step
    device = (pmos if row == "p" else nmos)("M", "Y", "A", "VDD" if row == "p" else "VSS", width * fingers, fingers)
    circuit = replace(inverter(1), devices=(device,))
    if fits:
        assert stick.fold(circuit, template)["M"] == [width] * fingers
    else:
        with pytest.raises(AgstixError, match="outside the"):
            stick.fold(circuit, template)


@pytest.mark.parametrize("row, step, fits", [("p", 0, True), ("p", -5, False), ("n", 0, True), ("n", -5, False)])
def test_fold_holds_fingers_over_the_least_width(template, row, step, fits):
    width = template.min_finger() + step
    device = (pmos if row == "p" else nmos)("M", "Y", "A", "VDD" if row == "p" else "VSS", width)
    circuit = replace(inverter(1), devices=(device,))
    if fits:
        assert stick.fold(circuit, template)["M"] == [width]
    else:
        with pytest.raises(AgstixError, match="outside the"):
            stick.fold(circuit, template)


@pytest.mark.parametrize("devices, message", [
    ((), "no devices"),
    ((Device("MX", "sg13_hv_nmos", "Y", "A", "VSS", "VSS", 740, LENGTH),), "neither"),
    ((nmos("MN", "Y", "A", "VSS", 740, 0),), "finger count"),
    ((nmos("MN", "Y", "A", "VSS", 740.0),), "whole number"),
    ((nmos("MN", "Y", "A", "VSS", 740), nmos("MN", "Y", "A", "VSS", 740)), "appears twice"),
])
def test_fold_refuses_bad_devices(template, devices, message):
    with pytest.raises(AgstixError, match=message):
        stick.fold(replace(inverter(1), devices=devices), template)


# ordering

def test_inverter_with_one_finger(template):
    circuit = inverter(1)
    diagram = stick.build_stick(circuit, template)
    assert breaks(diagram) == 0
    assert nets(diagram.p) == ["VDD", "Y"]
    assert nets(diagram.n) == ["VSS", "Y"]
    assert stick.least_breaks(circuit, stick.fold(circuit, template)) == 0


def test_inverter_with_six_fingers_puts_the_output_inside(template):
    diagram = stick.build_stick(inverter(6), template)
    assert breaks(diagram) == 0
    assert nets(diagram.p) == ["VDD", "Y"] * 3 + ["VDD"]
    assert nets(diagram.n) == ["VSS", "Y"] * 3 + ["VSS"]
    assert [finger.w for finger in diagram.p] == [1120] * 6
    assert [finger.w for finger in diagram.n] == [740] * 6


def test_order_refuses_unequal_finger_counts_on_a_gate(template):
    circuit = inverter(1, p_fingers=2)
    folding = stick.fold(circuit, template)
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
        folding = stick.fold(case, template)
        diagram = stick.order(case, folding)
        assert stick.check(diagram, case, folding) == 1
        assert stick.odd_degree_bound(case, folding) == 1
        assert every_order(case, folding) == 1


@pytest.mark.parametrize("first, second", [(1, 1), (1, 2), (2, 1), (2, 6), (3, 5)])
def test_buffer_needs_no_break(template, first, second):
    # both rows are two bundles meeting at the supply, with at most two odd nets, and the rows match
    circuit = buffer(first, second)
    folding = stick.fold(circuit, template)
    assert stick.odd_degree_bound(circuit, folding) == 0
    assert stick.least_breaks(circuit, folding) == 0
    assert breaks(stick.build_stick(circuit, template)) == 0


# gap check

def test_check_passes_the_least_and_fails_one_more(template):
    circuit = inverter(6)
    folding = stick.fold(circuit, template)
    diagram = stick.order(circuit, folding)
    assert stick.check(diagram, circuit, folding) == 0

    flipped = Stick(diagram.cell, list(diagram.p), list(diagram.n))
    last = flipped.p[-1]
    flipped.p[-1] = replace(last, left=last.right, right=last.left)
    assert breaks(flipped) == 1
    with pytest.raises(AgstixError, match="has 1 diffusion breaks, but its columns allow as few as 0"):
        stick.check(flipped, circuit, folding)


def test_aoi222_needs_one_break_that_the_bound_misses(template):
    circuit = read_case("aoi222.sp")
    folding = stick.fold(circuit, template)
    assert stick.odd_degree_bound(circuit, folding) == 0
    assert stick.least_breaks(circuit, folding) == 1

    single = single_fingers(circuit)
    assert stick.least_breaks(single, stick.fold(single, template)) == 1
    assert every_order(single, stick.fold(single, template)) == 1


def test_aoi222_search_is_fast(template):
    circuit = read_case("aoi222.sp")
    folding = stick.fold(circuit, template)
    start = time.perf_counter()
    stick.least_breaks(circuit, folding)
    assert time.perf_counter() - start < 0.5


def test_aoi222_hand_written_diagrams(template):
    circuit = read_case("aoi222.sp")
    folding = stick.fold(circuit, template)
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
        folding = stick.fold(case, template)
        assert stick.least_breaks(case, folding) == 1
        assert stick.check(stick.order(case, folding), case, folding) == 1


@pytest.mark.xfail(strict=True, reason="the ordering routine finds 1 break in aoi311 where 0 are possible; gates need a stronger order")
def test_aoi311_order_reaches_the_least(template):
    circuit = read_case("aoi311.sp")
    folding = stick.fold(circuit, template)
    assert breaks(stick.order(circuit, folding)) == stick.least_breaks(circuit, folding)


def test_check_refuses_the_aoi311_order(template):
    # Each row has a single trail, but the other row cannot follow it: the P trails take the parallel A
    # fingers in listed order rather than the N stack's, and the N trails put B and C the wrong way round.
    circuit = read_case("aoi311.sp")
    folding = stick.fold(circuit, template)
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
        folding = stick.fold(case, template)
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
    folding = stick.fold(circuit, template)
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
    folding = stick.fold(circuit, template)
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
        stick.check(None, circuit, stick.fold(circuit, template))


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
    folding = stick.fold(circuit, template)
    text = stick.show(read_diagram("aoi222_one_break.txt", circuit, folding))
    assert "1 diffusion break," in text
    assert "pa | pb" in text


def test_show_refuses_unequal_rows(template):
    diagram = stick.build_stick(inverter(6), template)
    with pytest.raises(AgstixError, match="rows of 6 and 5 columns"):
        stick.show(Stick(diagram.cell, diagram.p, diagram.n[:-1]))


def test_command_builds_through_the_netlist():
    text = stick.command("inv", 6, ROOT / "cells" / "library.yaml", ROOT / "rules" / "sg13g2.yaml")
    assert text.startswith("agstix_inv_6: 6 columns, 0 diffusion breaks")
    assert text.count("[1.120]") == 6 and text.count("[0.740]") == 6


def test_command_refuses_an_unknown_cell():
    with pytest.raises(AgstixError, match="unknown cell agstix_inv_5"):
        stick.command("inv", 5, ROOT / "cells" / "library.yaml", ROOT / "rules" / "sg13g2.yaml")
