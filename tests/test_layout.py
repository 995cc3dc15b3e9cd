from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from agstix import compact, draw, netlist, rules, views
from agstix.build import build, make
from agstix.circuit import NMOS, PMOS, Circuit, Device, Finger, Stick
from agstix.errors import AgstixError
from agstix.template import INPUT_TRACK, Template

ROOT = Path(__file__).resolve().parent.parent
TABLE = rules.load(ROOT / "rules" / "sg13g2.yaml")
TEMPLATE = Template(TABLE)
LIBRARY = ROOT / "cells" / "library.yaml"
STARTING = ROOT / "tests" / "cases" / "library" / "starting.yaml"


def inverter(fingers, wp=1120, wn=740, name="probe_inv"):
    circuit = Circuit(name, ("Y", "A", "VDD", "VSS"), {"Y": "O", "A": "I", "VDD": "B", "VSS": "B"},
                      (Device("xp", PMOS, "Y", "A", "VDD", "VDD", wp * fingers, 130, fingers),
                       Device("xn", NMOS, "Y", "A", "VSS", "VSS", wn * fingers, 130, fingers)))
    diagram = Stick(name)
    for index in range(fingers):
        outer_first = index % 2 == 0
        diagram.p.append(Finger("xp", "A", *(("VDD", "Y") if outer_first else ("Y", "VDD")), wp, 130))
        diagram.n.append(Finger("xn", "A", *(("VSS", "Y") if outer_first else ("Y", "VSS")), wn, 130))
    return circuit, diagram


def chain(first, second, name="probe_chain"):
    """Two inverter stages, A to X and X to Y, with equal fingers; the stages share a supply column."""
    circuit = Circuit(name, ("Y", "A", "VDD", "VSS"), {"Y": "O", "A": "I", "VDD": "B", "VSS": "B"},
                      (Device("xp1", PMOS, "X", "A", "VDD", "VDD", 1120 * first, 130, first),
                       Device("xn1", NMOS, "X", "A", "VSS", "VSS", 740 * first, 130, first),
                       Device("xp2", PMOS, "Y", "X", "VDD", "VDD", 1120 * second, 130, second),
                       Device("xn2", NMOS, "Y", "X", "VSS", "VSS", 740 * second, 130, second)))
    diagram = Stick(name)
    for row, supply, device, width in (("p", "VDD", "xp", 1120), ("n", "VSS", "xn", 740)):
        first_nets = [supply if (first - index) % 2 == 0 else "X" for index in range(first + 1)]
        second_nets = [supply if index % 2 == 0 else "Y" for index in range(second + 1)]
        for gate, nets, number in (("A", first_nets, 1), ("X", second_nets, 2)):
            for left, right in zip(nets, nets[1:]):
                diagram.row(row).append(Finger(f"{device}{number}", gate, left, right, width, 130))
    return circuit, diagram


def apart(first, second, distance):
    return (second.x0 - first.x1 >= distance or first.x0 - second.x1 >= distance
            or second.y0 - first.y1 >= distance or first.y0 - second.y1 >= distance)


def shapes_by_layer(path, cell_name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    result = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.shapes(index)).merged()
        texts = sorted((s.text.string, s.text.trans.disp.x, s.text.trans.disp.y) for s in cell.shapes(index).each() if s.is_text())
        if not region.is_empty() or texts:
            result[(info.layer, info.datatype)] = (sorted(str(p) for p in region.each()), texts)
    return result


# compaction graph

def test_longest_path_takes_the_larger_constraint_in_either_order():
    for first, second in ((100, 250), (250, 100)):
        graph = compact.Graph()
        graph.at_least("b", "a", first)
        graph.at_least("b", "a", second)
        graph.at_least("c", "b", 5)
        assert graph.solve("a") == {"a": 0, "b": 250, "c": 255}


def test_longest_path_refuses_a_loop_that_grows():
    graph = compact.Graph()
    graph.at_least("b", "a", 10)
    graph.at_least("a", "b", -5)
    with pytest.raises(AgstixError, match="loop"):
        graph.solve("a")


def test_longest_path_refuses_an_unreached_node():
    graph = compact.Graph()
    graph.at_least("b", "a", 10)
    graph.at_least("d", "c", 10)
    with pytest.raises(AgstixError, match="nothing places"):
        graph.solve("a")


# placed cells

@pytest.mark.parametrize("fingers", [1, 2, 6])
def test_placement_is_on_the_grid_in_whole_sites_and_clear_of_the_sides(fingers):
    circuit, diagram = inverter(fingers)
    placement = compact.place(diagram, circuit, TEMPLATE)
    drawing = draw.draw(placement, circuit, TEMPLATE)
    assert placement.width % TEMPLATE.site == 0
    for box in drawing.boxes:
        for value in (box.x0, box.y0, box.x1, box.y1):
            assert value % TEMPLATE.grid == 0, box
        if box.layer == "Metal1" and box.net not in ("VDD", "VSS"):
            assert box.x0 >= TEMPLATE.metal_margin and box.x1 <= placement.width - TEMPLATE.metal_margin, box
        if box.layer == "Activ" and box.net is None:
            assert box.x0 >= TEMPLATE.activ_margin("n") and box.x1 <= placement.width - TEMPLATE.activ_margin("n"), box


@pytest.mark.parametrize("fingers", [1, 6])
def test_signal_bars_sit_on_tracks_and_hold_an_access_point_anywhere(fingers):
    circuit, diagram = inverter(fingers)
    placement = compact.place(diagram, circuit, TEMPLATE)
    drawing = draw.draw(placement, circuit, TEMPLATE)
    # the input bar on its tech-LEF track, an output bar in either device row
    places = {"A": [TEMPLATE.bar(INPUT_TRACK)], "Y": [TEMPLATE.output_bar("n"), TEMPLATE.output_bar("p")]}
    for net, bands in places.items():
        bars = [box for box in drawing.boxes if box.layer == "Metal1" and box.net == net
                and any((box.y0, box.y1) == (band.low, band.high) for band in bands)]
        assert bars, net
        assert all(box.y1 - box.y0 == TEMPLATE.bar_height for box in bars)
        longest = max(box.x1 - box.x0 for box in bars)
        assert longest >= TEMPLATE.access_length
        # every placement offset along the router's Metal2 grid leaves one track with a whole Via1 on the bar
        pitch = TABLE.kit("router_metal2_pitch")
        via, side = TABLE.nm("V1.a"), TABLE.nm("V1.c1")
        bar = max(bars, key=lambda box: box.x1 - box.x0)
        for offset in range(0, pitch, TEMPLATE.grid):
            tracks = range(offset, placement.width, pitch)
            assert any(bar.x0 + side <= track - via // 2 and track + via - via // 2 + side <= bar.x1 for track in tracks), offset


@pytest.mark.parametrize("cell", [inverter(1), inverter(2), inverter(6), inverter(1, wp=TEMPLATE.max_finger("p"), wn=TEMPLATE.max_finger("n")),
                                  chain(1, 1), chain(1, 2), chain(2, 6), chain(3, 5)],
                         ids=["inv_1", "inv_2", "inv_6", "inv_widest", "chain_1_1", "chain_1_2", "chain_2_6", "chain_3_5"])
def test_every_stage_output_keeps_double_space_from_the_input_bar(cell):
    circuit, diagram = cell
    placement = compact.place(diagram, circuit, TEMPLATE)
    drawing = draw.draw(placement, circuit, TEMPLATE)
    metal = [box for box in drawing.boxes if box.layer == "Metal1"]
    inputs = [box for box in metal if box.net == "A"]
    outputs = [box for box in metal if box.net not in ("A", "VDD", "VSS")]
    assert {box.net for box in outputs} == {stage.output for stage in placement.stages}
    for first in inputs:
        for second in outputs:
            assert apart(first, second, TEMPLATE.input_clearance), (first, second)


def test_a_chain_is_placed_on_the_grid_in_whole_sites_and_clear_of_the_sides():
    circuit, diagram = chain(2, 6)
    placement = compact.place(diagram, circuit, TEMPLATE)
    drawing = draw.draw(placement, circuit, TEMPLATE)
    assert placement.width % TEMPLATE.site == 0
    for box in drawing.boxes:
        assert all(value % TEMPLATE.grid == 0 for value in (box.x0, box.y0, box.x1, box.y1)), box
        if box.layer == "Metal1" and box.net not in ("VDD", "VSS"):
            assert box.x0 >= TEMPLATE.metal_margin and box.x1 <= placement.width - TEMPLATE.metal_margin, box


def test_output_bars_keep_double_space_from_the_input_bar_at_the_limit_and_not_past_it(tmp_path):
    # a wider contact lifts the N output bar; at 0.225 um it stops exactly double M1.b under the input bar
    template = _table_with(tmp_path, "Cnt.a", 0.225)
    assert template.bar(INPUT_TRACK).low - template.output_bar("n").high == template.input_clearance
    template = _table_with(tmp_path, "Cnt.a", 0.23)
    with pytest.raises(AgstixError, match="N output bar leaves no room for a source contact"):
        template.output_bar("n")


def test_the_p_bar_stands_just_past_the_second_source_contact():
    contact, space = TABLE.nm("Cnt.a"), TABLE.nm("Cnt.b")
    assert (TEMPLATE.source_contacts("n"), TEMPLATE.source_contacts("p")) == (1, 2)
    last = TEMPLATE.p_row.high - TABLE.nm("Cnt.c") - 2 * contact - space
    assert TEMPLATE.output_bar("p").high == last - TABLE.nm("M1.c1") - TABLE.nm("M1.b")
    assert TEMPLATE.output_bar("p").low - TEMPLATE.bar(INPUT_TRACK).high >= TEMPLATE.input_clearance


def test_two_p_source_contacts_fit_at_the_limit_and_one_past_it(tmp_path):
    # a wider contact space leaves room for two P source contacts up to 0.325 um, with the bar at double M1.b
    template = _table_with(tmp_path, "Cnt.b", 0.325)
    assert template.source_contacts("p") == 2
    assert template.output_bar("p").low - template.bar(INPUT_TRACK).high == template.input_clearance
    template = _table_with(tmp_path, "Cnt.b", 0.33)
    assert template.source_contacts("p") == 1
    assert template.output_bar("p").low - template.bar(INPUT_TRACK).high > template.input_clearance


@pytest.mark.parametrize("cell, expected", [
    (inverter(1), {("p", "VDD"): {2}, ("p", "Y"): {3}, ("n", "VSS"): {1}, ("n", "Y"): {2}}),
    (inverter(6), {("p", "VDD"): {2}, ("p", "Y"): {3}, ("n", "VSS"): {1}, ("n", "Y"): {2}}),
    (chain(2, 6), {("p", "VDD"): {2}, ("p", "X"): {3}, ("p", "Y"): {3}, ("n", "VSS"): {1}, ("n", "X"): {2}, ("n", "Y"): {2}}),
], ids=["inv_1", "inv_6", "chain_2_6"])
def test_every_diffusion_column_holds_the_contacts_of_the_kit(cell, expected):
    # sg13g2_inv_1 puts two contacts in its 1.12 um P source and three in its drain, one and two in the N row
    circuit, diagram = cell
    drawing = draw.draw(compact.place(diagram, circuit, TEMPLATE), circuit, TEMPLATE)
    columns = {}
    for box in drawing.boxes:
        if box.layer != "Cont":
            continue
        row = "p" if TEMPLATE.p_row.low <= box.y0 and box.y1 <= TEMPLATE.p_row.high else None
        row = "n" if TEMPLATE.n_row.low <= box.y0 and box.y1 <= TEMPLATE.n_row.high else row
        if row:
            columns.setdefault((row, box.net), {}).setdefault(box.x0, 0)
            columns[(row, box.net)][box.x0] += 1
    assert {key: set(counts.values()) for key, counts in columns.items()} == expected


def test_first_gate_carries_a_contact_under_the_input_bar():
    circuit, diagram = inverter(1)
    stage = compact.place(diagram, circuit, TEMPLATE).stages[0]
    assert stage.gate_contacts
    contact, endcap = TABLE.nm("Cnt.a"), TABLE.nm("M1.c1")
    for x in stage.gate_contacts:
        assert stage.input_bar[0] <= x - endcap and x + contact + endcap <= stage.input_bar[1]


def test_a_finger_wider_than_its_row_is_refused():
    circuit, diagram = inverter(1, wp=TEMPLATE.max_finger("p") + TEMPLATE.grid)
    placement = compact.place(diagram, circuit, TEMPLATE)
    with pytest.raises(AgstixError, match="does not fit"):
        draw.draw(placement, circuit, TEMPLATE)


def test_the_widest_finger_a_row_holds_is_drawn():
    circuit, diagram = inverter(1, wp=TEMPLATE.max_finger("p"), wn=TEMPLATE.max_finger("n"))
    draw.draw(compact.place(diagram, circuit, TEMPLATE), circuit, TEMPLATE)


def test_unequal_rows_are_refused():
    circuit, diagram = inverter(2)
    diagram.n.pop()
    with pytest.raises(AgstixError, match="unequal"):
        compact.place(diagram, circuit, TEMPLATE)


def test_a_gate_net_that_is_no_port_cannot_start_the_chain():
    circuit, diagram = inverter(1)
    renamed = Circuit(circuit.name, ("Y", "B", "VDD", "VSS"), {"Y": "O", "B": "I", "VDD": "B", "VSS": "B"}, circuit.devices)
    with pytest.raises(AgstixError, match="not a port"):
        compact.place(diagram, renamed, TEMPLATE)


# fingers of unequal width in one strip

@pytest.fixture(scope="module")
def buffer_cell():
    return make(netlist.resolve("buf_6", STARTING))


def _activ(drawing):
    region = db.Region()
    for box in drawing.boxes:
        if box.layer == "Activ":
            region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return region.merged()


def test_every_gate_crosses_exactly_its_finger_and_the_step_keeps_gat_d(buffer_cell):
    placement, drawing = buffer_cell.placement, buffer_cell.drawing
    assert sorted(set(placement.finger_widths["p"])) == [840, 1120]
    assert sorted(set(placement.finger_widths["n"])) == [555, 740]
    activ, space, length = _activ(drawing), TABLE.nm("Gat.d"), placement.gate_length
    for row in ("p", "n"):
        row_band = TEMPLATE.row_band(row)
        for column, x in enumerate(placement.gates):
            band = TEMPLATE.activ(row, placement.finger_widths[row][column])
            window = db.Region(db.Box(x - space, row_band.low, x + length + space, row_band.high))
            expected = db.Region(db.Box(x - space, band.low, x + length + space, band.high))
            assert ((activ & window) ^ expected).is_empty(), (row, column)


def test_each_row_is_one_strip_of_diffusion(buffer_cell):
    activ = _activ(buffer_cell.drawing)
    for row in ("p", "n"):
        band = TEMPLATE.row_band(row)
        assert (activ & db.Region(db.Box(0, band.low, buffer_cell.placement.width, band.high))).count() == 1, row


def test_contacts_between_unequal_fingers_keep_cnt_c_inside_the_narrower(buffer_cell):
    activ, enclosure = _activ(buffer_cell.drawing), TABLE.nm("Cnt.c")
    inner = activ.sized(-enclosure)
    rows = db.Region(db.Box(0, TEMPLATE.n_row.low, buffer_cell.placement.width, TEMPLATE.p_row.high))
    contacts = [box for box in buffer_cell.drawing.boxes if box.layer == "Cont"]
    in_rows = [box for box in contacts if db.Region(db.Box(box.x0, box.y0, box.x1, box.y1)).inside(rows).count()
               and not (TEMPLATE.n_row.high <= box.y0 and box.y1 <= TEMPLATE.p_row.low)]
    assert in_rows
    for box in in_rows:
        assert not (db.Region(db.Box(box.x0, box.y0, box.x1, box.y1)) - inner).count(), box


@pytest.mark.parametrize("widths", [(840, 1120), (1120, 840)])
def test_a_step_one_grid_step_past_gat_d_is_drawn_and_at_gat_d_refused(widths):
    length, space, grid = 130, TABLE.nm("Gat.d"), TEMPLATE.grid
    bands = [TEMPLATE.activ("p", width) for width in widths]
    region = compact.Region("p", "VDD", 0, 1)

    drawing = draw.Drawing("probe", 0, 0, [], [])
    placement = SimpleNamespace(gates=[0, length + space + grid], gate_length=length)
    draw._draw_region(drawing, region, placement, bands, {}, space)
    narrow, step = drawing.boxes
    assert (narrow.y1 - narrow.y0) == 840 and step.x1 - step.x0 == grid
    assert step.x0 == (length + space if widths[0] < widths[1] else length)

    placement = SimpleNamespace(gates=[0, length + space], gate_length=length)
    with pytest.raises(AgstixError, match="too close for a step in the Activ"):
        draw._draw_region(draw.Drawing("probe", 0, 0, [], []), region, placement, bands, {}, space)


def test_output_diffusion_area_by_hand(buffer_cell):
    # three X drains in each row, each 2 Cnt.f + Cnt.a wide, under 1.12 um and 0.74 um fingers
    span = 2 * TABLE.nm("Cnt.f") + TABLE.nm("Cnt.a")
    expected = 3 * span * (1120 + 740) / 1e6
    assert buffer_cell.lef().count(f"ANTENNADIFFAREA {expected:.4f} LAYER Metal1") == 1


# writers and LEF

def test_both_writers_draw_the_same_polygons(tmp_path):
    circuit, diagram = inverter(6)
    drawing = draw.draw(compact.place(diagram, circuit, TEMPLATE), circuit, TEMPLATE)
    draw.write_gds(drawing, tmp_path / "klayout.gds", TABLE, "klayout")
    draw.write_gds(drawing, tmp_path / "gdstk.gds", TABLE, "gdstk")
    first = shapes_by_layer(tmp_path / "klayout.gds", circuit.name)
    second = shapes_by_layer(tmp_path / "gdstk.gds", circuit.name)
    assert first == second
    assert len(first) >= 8


def test_an_unknown_writer_is_refused_and_leaves_nothing(tmp_path):
    circuit, diagram = inverter(1)
    drawing = draw.draw(compact.place(diagram, circuit, TEMPLATE), circuit, TEMPLATE)
    with pytest.raises(AgstixError, match="unknown GDS writer"):
        draw.write_gds(drawing, tmp_path / "cell.gds", TABLE, "nowriter")
    assert list(tmp_path.iterdir()) == []


def test_lef_lists_pins_in_port_order_and_covers_all_metal(tmp_path):
    built = build("inv_6", LIBRARY, ROOT / "rules" / "sg13g2.yaml", out=tmp_path)
    text = built.lef.read_text()
    order = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert order == ["Y", "A", "VDD", "VSS"]
    assert f"SIZE {built.width / 1000:g} BY 3.78 ;" in text
    assert "OBS" not in text
    # (8.88 + 5.24) um x 0.13 um, as the kit's LEF counts sg13g2_inv_4's 0.9672
    assert "ANTENNAGATEAREA 1.8356 LAYER Metal1" in text


def _relabel(source, target, cell_name, change):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(cell_name)
    text = layout.find_layer(*TABLE.layer("Metal1.text"))
    shapes = list(cell.shapes(text).each())
    change(cell, text, shapes)
    layout.write(str(target))


def test_lef_refuses_a_port_without_its_label(tmp_path):
    built = build("inv_1", LIBRARY, ROOT / "rules" / "sg13g2.yaml", out=tmp_path)
    broken = tmp_path / "broken.gds"
    _relabel(built.gds, broken, built.name,
             lambda cell, layer, shapes: [cell.shapes(layer).erase(s) for s in shapes if s.text.string == "A"])
    with pytest.raises(AgstixError, match="no labelled Metal1 for A"):
        views.write_lef(broken, built.circuit, TABLE, tmp_path / "broken.lef")
    assert not (tmp_path / "broken.lef").exists()


def test_lef_refuses_a_label_that_names_no_port(tmp_path):
    built = build("inv_1", LIBRARY, ROOT / "rules" / "sg13g2.yaml", out=tmp_path)
    broken = tmp_path / "broken.gds"

    def rename(cell, layer, shapes):
        for shape in shapes:
            if shape.text.string == "A":
                shape.text = db.Text("B", shape.text.trans)
        cell.shapes(layer).insert(db.Text("A", db.Trans(5, 5)))

    _relabel(built.gds, broken, built.name, rename)
    with pytest.raises(AgstixError):
        views.write_lef(broken, built.circuit, TABLE, tmp_path / "broken.lef")


def test_lef_puts_unlabelled_metal_under_obs(tmp_path):
    built = build("inv_1", LIBRARY, ROOT / "rules" / "sg13g2.yaml", out=tmp_path)
    layout = db.Layout()
    layout.read(str(built.gds))
    cell = layout.cell(built.name)
    # a loose piece in the free space between the input bar and the P output bar, at the left margin
    space, width = TABLE.nm("M1.b"), TABLE.nm("M1.a")
    low, high = TEMPLATE.bar(INPUT_TRACK).high + space, TEMPLATE.output_bar("p").low - space
    cell.shapes(layout.find_layer(*TABLE.layer("Metal1"))).insert(db.Box(TEMPLATE.metal_margin, low, TEMPLATE.metal_margin + width, high))
    extra = tmp_path / "extra.gds"
    layout.write(str(extra))
    views.write_lef(extra, built.circuit, TABLE, tmp_path / "extra.lef")
    assert "  OBS" in (tmp_path / "extra.lef").read_text()


def test_lef_refuses_a_missing_cell(tmp_path):
    built = build("inv_1", LIBRARY, ROOT / "rules" / "sg13g2.yaml", out=tmp_path)
    other = Circuit("agstix_inv_9", built.circuit.ports, built.circuit.directions, built.circuit.devices)
    with pytest.raises(AgstixError, match="holds no cell"):
        views.write_lef(built.gds, other, TABLE, tmp_path / "other.lef")


def _table_with(tmp_path, rule, value):
    import yaml
    table = yaml.safe_load((ROOT / "rules" / "sg13g2.yaml").read_text())
    table["rules"][rule]["value"] = value
    path = tmp_path / "rules.yaml"
    path.write_text(yaml.safe_dump(table))
    return Template(rules.load(path))


def test_gate_pads_clear_the_widest_rows_at_the_limit_and_not_past_it(tmp_path):
    # the widest N finger ends 90 nm under the pad and 160 nm under its contact
    circuit, diagram = inverter(1, wp=TEMPLATE.max_finger("p"), wn=TEMPLATE.max_finger("n"))
    for rule, limit in (("Gat.d", 0.09), ("Cnt.e", 0.16)):
        template = _table_with(tmp_path, rule, limit)
        draw.draw(compact.place(diagram, circuit, template), circuit, template)
        template = _table_with(tmp_path, rule, limit + 0.005)
        with pytest.raises(AgstixError, match=rf"do not fit between the device rows \({rule}\)"):
            draw.draw(compact.place(diagram, circuit, template), circuit, template)
