import math
import shutil
from pathlib import Path

import pytest

from agstix import char, resistance, spice
from agstix.resistance import ResistanceError, Row

CASES = Path(__file__).resolve().parent / "cases" / "resistance"
CELL = "agstix_probe_1"


def probe(path):
    return char.CellInfo(CELL, 1, "!A", "negative_unate", "inv", "Y", "A", ("Y", "A", "VDD", "VSS"), 1.44 * 3.78, path)


def point(rise, fall):
    return char.Point(0.0234, {"rise": rise, "fall": fall}, {"rise": 0.1, "fall": 0.1}, {}, {})


def row(name, rise, fall, wired_rise, wired_fall):
    return Row("agstix_inv_1", name, "typ", 0.0234, point(rise, fall), point(wired_rise, wired_fall))


# reading

def test_resistors_are_read_where_asked():
    wired = resistance.read(CASES / "rc" / f"{CELL}.spice", CELL)
    assert [(r.first, r.second, r.ohms) for r in wired.resistors] == [("A", "A__gate", 10000.0)]
    assert resistance.read(CASES / f"{CELL}.spice", CELL).resistors == []


def test_a_resistor_is_refused_by_a_reader_that_does_not_ask_for_it():
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.read_extracted(CASES / "rc" / f"{CELL}.spice", CELL)


@pytest.mark.parametrize("case", ["garbled_resistor.spice", "negative_resistor.spice"])
def test_a_garbled_or_negative_resistance_is_refused(case):
    with pytest.raises(spice.SpiceError, match="resistance .* is not a finite positive number"):
        resistance.read(CASES / case, CELL)


def test_each_netlist_must_be_of_its_kind(tmp_path):
    wired = tmp_path / "resistance"
    wired.mkdir()
    shutil.copy(CASES / "rc" / f"{CELL}.spice", wired)
    plain, found = resistance.netlists(probe(CASES / f"{CELL}.spice"), wired)
    assert found.netlist == wired / f"{CELL}.spice" and plain.netlist == CASES / f"{CELL}.spice"

    with pytest.raises(ResistanceError, match="holds resistors, but this should be"):
        resistance.netlists(probe(CASES / "rc" / f"{CELL}.spice"), wired)
    shutil.copy(CASES / f"{CELL}.spice", wired)
    with pytest.raises(ResistanceError, match="holds no resistor; extract it with signoff/resistance.toml"):
        resistance.netlists(probe(CASES / f"{CELL}.spice"), wired)


def test_a_missing_netlist_names_the_extraction(tmp_path):
    with pytest.raises(spice.SpiceError, match=f"is missing; run `signoff extract signoff/resistance.toml --to {tmp_path} "):
        resistance.netlists(probe(CASES / f"{CELL}.spice"), tmp_path)


# partners and the kit's cells

def test_partners_and_the_lower_partner_come_from_the_table():
    library = {"agstix_inv_6": {"partner": "sg13g2_inv_8", "lower_partner": "sg13g2_inv_4"},
               "agstix_clkbuf_8": {"partner": "sg13g2_buf_8", "lower_partner": None},
               "agstix_buf_6": {"partner": "sg13g2_buf_8", "lower_partner": "sg13g2_buf_4"}}
    assert resistance.partners(library)["agstix_inv_6"] == ["sg13g2_inv_8", "sg13g2_inv_4"]
    assert resistance.partners(library)["agstix_clkbuf_8"] == ["sg13g2_buf_8"]
    assert resistance.kit_partners(library) == ["sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_inv_4", "sg13g2_inv_8"]


def test_kit_drive_and_area():
    assert resistance.kit_drive("sg13g2_buf_16") == 16
    assert resistance.kit_area("sg13g2_probe_8", CASES / "kit.lef") == pytest.approx(3.84 * 3.78)
    assert resistance.kit_area("sg13g2_probe_2", CASES / "kit.lef") == pytest.approx(0.96 * 3.78)
    for name in ("sg13g2_inv", "sg13g2_inv_0", "nokit_inv_1"):
        with pytest.raises(ResistanceError, match="cannot be read from its name"):
            resistance.kit_drive(name)


@pytest.mark.parametrize("name, message", [("sg13g2_probe_4", "has 0 SIZE lines"), ("sg13g2_probe_1", "has no MACRO")])
def test_a_kit_cell_without_one_size_is_refused(name, message):
    with pytest.raises(ResistanceError, match=message):
        resistance.kit_area(name, CASES / "kit.lef")


def test_a_missing_kit_lef_is_refused(tmp_path):
    with pytest.raises(ResistanceError, match="is missing"):
        resistance.kit_area("sg13g2_inv_1", tmp_path / "sg13g2_stdcell.lef")


# figures

def test_worst_picks_the_largest_share_in_either_order():
    small = row("agstix_inv_1", 0.100, 0.100, 0.101, 0.1005)
    large = row("sg13g2_inv_1", 0.100, 0.100, 0.100, 0.103)
    for rows in ([small, large], [large, small]):
        found, edge = resistance.worst(rows)
        assert (found.name, edge) == ("sg13g2_inv_1", "fall")
        assert found.added(edge) == pytest.approx(0.03)
    with pytest.raises(ResistanceError, match="no delays"):
        resistance.worst([])


def test_the_report_gives_each_row_and_the_worst():
    text = resistance.render([row("agstix_inv_1", 0.1153, 0.1029, 0.1160, 0.1037),
                              row("sg13g2_inv_1", 0.1154, 0.1030, 0.1157, 0.1035)], "signoff extract ...")
    assert "| agstix_inv_1 | agstix_inv_1 | 23.4 | typ | 115.3 | 102.9 | 116.0 | 103.7 | +0.6% | +0.8% |" in text
    assert "Resistance adds the most to agstix_inv_1's fall delay at typ and 23.4 fF, +0.8%." in text


def test_a_series_resistor_on_the_input_adds_its_time_constant(tmp_path):
    """Hand check: 10 kohm between the pin A and the gates delays the output by about R C_in.

    An RC section lags a ramp that is much slower than its time constant by that constant, and the
    ramp here takes 161 ps against about 31 ps. C_in is the characteriser's charge over swing on the
    netlist without the resistor. The band of 0.8 to 1.25 allows for the gates' capacitance changing
    over the edge, and still fails a factor of 2 or the two netlists exchanged.
    """
    corner = char.load_corners()["typ"]
    load = 0.0234
    plain = char.measure_point(probe(CASES / f"{CELL}.spice"), corner, load, tmp_path / "c")
    wired = char.measure_point(probe(CASES / "rc" / f"{CELL}.spice"), corner, load, tmp_path / "rc")
    capacitance = (plain.capacitance["rise"] + plain.capacitance["fall"]) / 2 * 1e-12
    constant = 10e3 * capacitance
    for edge in ("rise", "fall"):
        added = (wired.delay[edge] - plain.delay[edge]) * 1e-9
        assert 0.8 <= added / constant <= 1.25, (edge, added, constant)


def test_a_kit_cell_is_characterised_as_the_function_of_the_cell_it_stands_beside():
    found = resistance.kit_info("sg13g2_probe_8", "inv", CASES / "sg13g2_probe_8.spice", CASES / "kit.lef")
    assert (found.drive, found.function, found.sense, found.output, found.input) == (8, "!A", "negative_unate", "Y", "A")
    assert found.area == pytest.approx(3.84 * 3.78)
    with pytest.raises(ResistanceError, match="no logic is known for function xor"):
        resistance.kit_info("sg13g2_probe_8", "xor", CASES / "sg13g2_probe_8.spice", CASES / "kit.lef")
