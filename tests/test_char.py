import os
import re
import shutil
from dataclasses import replace
from functools import cache
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from agstix import char, extract, files, liberty, netlist
from agstix.char import MEASURES, MISSING, SETTLED, CellInfo, CharError, Corner
from agstix.cli import main
from agstix.errors import AgstixError

CASES = Path(__file__).parent / "cases" / "char"
LIBRARY = Path(__file__).resolve().parent.parent / "cells" / "library.yaml"
BUILT = Path(__file__).resolve().parent.parent / "build" / "lib"
TYP = Corner("typ", "tt", 1.2, 25.0, "agstix_typ_1p20V_25C")
SLOW = Corner("slow", "ss", 1.08, 125.0, "agstix_slow_1p08V_125C")
INVERTER = CellInfo("agstix_inv_1", 1, "!A", "negative_unate", "inv", "Y", "A", ("Y", "A", "VDD", "VSS"), 5.4432,
                    CASES / "agstix_inv_1.spice")
BUFFER = replace(INVERTER, name="agstix_buf_1", function="A", sense="positive_unate", footprint="buf", output="X",
                 ports=("X", "A", "VDD", "VSS"))
SLEW = 0.0966
DEFAULTS = {"default_max_fanout": 8, "default_max_transition": 2.5074, "default_max_capacitance": 0.3,
            "default_fanout_load": 1}


# canned ngspice output

def figures(cell=INVERTER, vdd=1.2, **changes):
    """One point's figures in seconds, coulombs, volts and amperes, with the output settled at each rail."""
    first, second = char.output_edges(cell.sense)
    rail = {"rise": vdd, "fall": 0.0}
    values = {
        "delay1": 20e-12, "slew1": 30e-12, "supply_charge1": -1e-15, "input_charge1": -3.6e-15,
        "output_end1": rail[first], "supply_end1": -40e-12,
        "delay2": 25e-12, "slew2": 35e-12, "supply_charge2": -5e-15, "input_charge2": 3.5e-15,
        "output_end2": rail[second], "supply_end2": -30e-12,
    }
    values.update(changes)
    return values


def point_line(load_pf, values):
    names = [f"{measure}{edge}" for edge in (1, 2) for measure in MEASURES]
    return "agstix point " + " ".join([f"{load_pf}e-12"] + [f"{values[name]:.6E}" for name in names])


def row_output(loads, cell=INVERTER, vdd=1.2, **changes):
    return "\n".join(["ngspice chatter"] + [point_line(load, figures(cell, vdd, **changes)) for load in loads]) + "\n"


# corners

def test_corners_come_from_the_limits():
    corners = char.load_corners(CASES / "corners.toml")
    assert corners == {"typ": TYP, "slow": SLOW}


def test_the_committed_limits_hold_both_corners():
    corners = char.load_corners()
    assert corners["typ"] == TYP and corners["slow"] == SLOW


@pytest.mark.parametrize("text, message", [
    ("kind = 'cells'\n", "holds no"),
    ("[[corner]]\nname = 'typ'\nprocess = 'tt'\nvdd = 1.2\ntemp = 25\n", "has no lib"),
    ("[[corner]]\nname = 'typ'\nprocess = 'nokit'\nvdd = 1.2\ntemp = 25\nlib = ['a.lib']\n", "process 'nokit'"),
    ("[[corner]]\nname = 'typ'\nprocess = 'tt'\nvdd = 0\ntemp = 25\nlib = ['a.lib']\n", "must be numbers"),
    ("[[corner]]\nname = 'typ'\nprocess = 'tt'\nvdd = 1.2\ntemp = 25\nlib = ['a.lib', 'b.lib']\n", "one Liberty"),
    ("[[corner]\nname = 'typ'\n", "cannot read"),
])
def test_bad_corner_files_are_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CharError, match=message):
        char.load_corners(path)


def test_a_missing_corner_file_is_refused(tmp_path):
    with pytest.raises(CharError, match="is missing"):
        char.load_corners(tmp_path / "none.toml")


def test_corners_are_picked_by_name():
    corners = {"typ": TYP, "slow": SLOW}
    assert char.pick_corners("slow,typ,slow", corners) == [SLOW, TYP]
    with pytest.raises(CharError, match="unknown corner fast"):
        char.pick_corners("typ,fast", corners)
    with pytest.raises(CharError, match="unknown corner"):
        char.pick_corners(" , ", corners)


# cells

def test_the_load_index_scales_by_drive_after_the_first_point():
    assert char.load_index(1) == (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    assert char.load_index(6) == (0.001, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8)


def build_folder(tmp_path, netlist="agstix_inv_1.spice", lef="agstix_inv_1.lef"):
    """A build folder as agstix build and agstix extract leave it, with a stand-in GDS and its digest."""
    (tmp_path / "extracted").mkdir()
    (tmp_path / "views" / "lef").mkdir(parents=True)
    (tmp_path / "gds").mkdir()
    if netlist:
        shutil.copy(CASES / netlist, tmp_path / "extracted" / "agstix_inv_1.spice")
    if lef:
        shutil.copy(CASES / lef, tmp_path / "views" / "lef" / "agstix_inv_1.lef")
    gds = tmp_path / "gds" / "agstix_inv_1.gds"
    gds.write_bytes(b"stand-in layout")
    extract.digest_path("agstix_inv_1", tmp_path).write_text(f"{extract.sha256(gds)}  {gds}\n")
    return tmp_path


def test_cell_info_reads_the_table_the_netlist_and_the_lef(tmp_path):
    cell = char.cell_info("inv_1", build_folder(tmp_path))
    assert (cell.name, cell.drive, cell.function, cell.sense, cell.footprint, cell.output, cell.input) == \
        ("agstix_inv_1", 1, "!A", "negative_unate", "inv", "Y", "A")
    assert cell.ports == ("Y", "A", "VDD", "VSS")
    assert cell.area == pytest.approx(1.44 * 3.78)


def test_a_missing_extracted_netlist_stops_characterisation(tmp_path):
    with pytest.raises(AgstixError, match="run `agstix extract agstix_inv_1`"):
        char.cell_info("inv_1", build_folder(tmp_path, netlist=None))


def test_a_missing_lef_stops_characterisation(tmp_path):
    with pytest.raises(CharError, match="LEF .* is missing"):
        char.cell_info("inv_1", build_folder(tmp_path, lef=None))


@pytest.mark.parametrize("text", ["SIZE 1.44 BY 3.78 ;\nSIZE 1.44 BY 3.78 ;\n", "SIZE wide BY 3.78 ;\n", "SIZE 0 BY 3.78 ;\n"])
def test_a_garbled_lef_size_is_refused(tmp_path, text):
    path = tmp_path / "cell.lef"
    path.write_text(text)
    with pytest.raises(CharError, match=str(path)):
        char.lef_area(path)


# decks

def test_a_row_deck_is_the_same_text_each_time_and_runs_every_load_on_one_thread():
    deck = char.row_deck(INVERTER, TYP, SLEW, INVERTER.loads)
    assert deck == char.row_deck(INVERTER, TYP, SLEW, INVERTER.loads)
    assert "set num_threads=1" in deck
    assert deck.count("\n  tran ") == 1
    assert "foreach load 0.001e-12 0.0234e-12 0.039e-12 0.0648e-12 0.108e-12 0.18e-12 0.3e-12\n" in deck
    assert "mos_tt" in deck and ".temp 25" in deck


def test_the_deck_measures_each_output_edge_in_the_cells_sense():
    inverting = char.row_deck(INVERTER, TYP, SLEW, (0.001,))
    assert "trig v(A) val=$&threshold rise=1 targ v(Y) val=$&threshold fall=1" in inverting
    assert "trig v(A) val=$&threshold fall=1 targ v(Y) val=$&threshold rise=1" in inverting
    following = char.row_deck(BUFFER, TYP, SLEW, (0.001,))
    assert "trig v(A) val=$&threshold rise=1 targ v(X) val=$&threshold rise=1" in following
    assert "trig v(X) val=$&high fall=1 targ v(X) val=$&low fall=1" in following


def test_the_input_ramp_has_the_slew_between_twenty_and_eighty_percent():
    assert char.ramp(0.0966) == pytest.approx(0.161)


# reading a row

def test_a_row_gives_delays_slews_energies_and_capacitances():
    loads = (0.001, 0.0234)
    points = char.read_row(row_output(loads), INVERTER, TYP, SLEW, loads, "case")
    assert [point.load for point in points] == list(loads)
    point = points[1]

    # the inverter's output falls on the rising input, which is the first edge
    assert point.delay == pytest.approx({"fall": 0.020, "rise": 0.025})
    assert point.slew == pytest.approx({"fall": 0.030, "rise": 0.035})
    assert point.capacitance == pytest.approx({"rise": 3.6e-15 / 1.2 * 1e12, "fall": 3.5e-15 / 1.2 * 1e12})

    # supply energy, less leakage over the window, less C V^2 on the rising output
    half = char.window(SLEW, 0.0234, 1) * 1e-9
    fall = 1e-15 * 1.2 - 40e-12 * 1.2 * half
    rise = 5e-15 * 1.2 - 30e-12 * 1.2 * half - 0.0234e-12 * 1.2 ** 2
    assert point.energy == pytest.approx({"fall": fall * 1e12, "rise": rise * 1e12})


def test_a_follower_takes_its_rising_output_from_the_first_edge():
    loads = (0.0234,)
    point, = char.read_row(row_output(loads, cell=BUFFER), BUFFER, TYP, SLEW, loads, "case")
    assert point.delay == pytest.approx({"rise": 0.020, "fall": 0.025})
    half = char.window(SLEW, 0.0234, 1) * 1e-9
    rise = 1e-15 * 1.2 - 40e-12 * 1.2 * half - 0.0234e-12 * 1.2 ** 2
    assert point.energy["rise"] == pytest.approx(rise * 1e12)


def test_a_missing_point_stops_the_row():
    with pytest.raises(CharError, match="printed 1 of the 2 points"):
        char.read_row(row_output((0.001,)), INVERTER, TYP, SLEW, (0.001, 0.0234), "case")


def test_a_measurement_that_did_not_trigger_stops_the_row():
    output = row_output((0.001,), delay2=MISSING)
    with pytest.raises(CharError, match="measured no delay2"):
        char.read_row(output, INVERTER, TYP, SLEW, (0.001,), "case")


@pytest.mark.parametrize("garbled", ["1.0E-11x", "nan", "inf", "-"])
def test_a_garbled_measurement_stops_the_row(garbled):
    line = point_line(0.001, figures()).split()
    line[3] = garbled
    with pytest.raises(CharError, match="case: "):
        char.read_row(" ".join(line) + "\n", INVERTER, TYP, SLEW, (0.001,), "case")


def test_a_short_point_line_stops_the_row():
    line = point_line(0.001, figures()).rsplit(" ", 1)[0]
    with pytest.raises(CharError, match="expected a load and 12 figures"):
        char.read_row(line + "\n", INVERTER, TYP, SLEW, (0.001,), "case")


def test_points_out_of_load_order_stop_the_row():
    output = row_output((0.0234, 0.001))
    with pytest.raises(CharError, match="came where 0.001 pF was due"):
        char.read_row(output, INVERTER, TYP, SLEW, (0.001, 0.0234), "case")


@pytest.mark.parametrize("edge, rail", [(1, 0.0), (2, 1.2)])
def test_an_output_just_past_the_settling_limit_stops_the_row(edge, rail):
    inside = rail + (SETTLED - 0.001) * 1.2 * (1 if rail == 0 else -1)
    outside = rail + (SETTLED + 0.001) * 1.2 * (1 if rail == 0 else -1)
    char.read_row(row_output((0.001,), **{f"output_end{edge}": inside}), INVERTER, TYP, SLEW, (0.001,), "case")
    with pytest.raises(CharError, match="not within 1%"):
        char.read_row(row_output((0.001,), **{f"output_end{edge}": outside}), INVERTER, TYP, SLEW, (0.001,), "case")


def test_input_charge_against_its_edge_stops_the_row():
    with pytest.raises(CharError, match="against its edge"):
        char.read_row(row_output((0.001,), input_charge2=-1e-16), INVERTER, TYP, SLEW, (0.001,), "case")


def test_a_slew_that_is_not_positive_stops_the_row():
    with pytest.raises(CharError, match="slew .* is not positive"):
        char.read_row(row_output((0.001,), slew1=0.0), INVERTER, TYP, SLEW, (0.001,), "case")


# leakage

def states_output(low=(37e-12, 1.2), high=(54e-12, 0.0)):
    return f"agstix state 0 {low[0]:E} {low[1]:E}\nagstix state 1 {high[0]:E} {high[1]:E}\n"


def test_leakage_of_each_state_in_picowatts():
    assert char.read_states(states_output(), INVERTER, TYP, "case") == pytest.approx({0: 37.0, 1: 54.0})


def test_a_missing_state_stops_characterisation():
    with pytest.raises(CharError, match="1 of the 2 input states"):
        char.read_states("agstix state 0 3.7E-11 1.2\n", INVERTER, TYP, "case")


def test_an_output_at_the_wrong_rail_stops_characterisation():
    with pytest.raises(CharError, match="the output is at 1.2 V, not 0 V"):
        char.read_states(states_output(high=(54e-12, 1.2)), INVERTER, TYP, "case")


def test_a_leakage_that_is_not_positive_stops_characterisation():
    with pytest.raises(CharError, match="not a leakage"):
        char.read_states(states_output(low=(-1e-12, 1.2)), INVERTER, TYP, "case")


def test_a_garbled_state_line_stops_characterisation():
    with pytest.raises(CharError, match="cannot read"):
        char.read_states("agstix state 0 leak 1.2\nagstix state 1 5E-11 0\n", INVERTER, TYP, "case")


# the pool

class FakeJob:
    def __init__(self, label, outcome):
        self.label = label
        self.outcome = outcome

    def run(self, ngspice):
        if isinstance(self.outcome, Exception):
            raise self.outcome
        return self.outcome, 0.5


def test_the_pool_returns_every_result_by_job():
    jobs = [FakeJob(f"job {index}", index * 10) for index in range(5)]
    results = char.run_jobs(jobs, 3, report=lambda text: None)
    assert {index: result for index, (result, _) in results.items()} == {index: index * 10 for index in range(5)}


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_the_pool_raises_the_first_failure_in_job_order(order):
    jobs = [FakeJob(f"job {index}", index) for index in range(5)]
    for index in order:
        jobs[index] = FakeJob(f"job {index}", CharError(f"failure {index}"))
    with pytest.raises(CharError, match="failure 1"):
        char.run_jobs(jobs, 1, report=lambda text: None)
    with pytest.raises(CharError, match="failure 1"):
        char.run_jobs(jobs, 5, report=lambda text: None)


# Liberty

def fake_rows(cell):
    rows = []
    for slew_index, slew in enumerate(char.SLEWS):
        row = []
        for load_index, load in enumerate(cell.loads):
            scale = 1 + slew_index + 10 * load_index
            row.append(char.Point(load, {"rise": 0.010 * scale, "fall": 0.011 * scale},
                                  {"rise": 0.020 * scale, "fall": 0.021 * scale},
                                  {"rise": 0.0030 * scale, "fall": -0.0005 * scale},
                                  {"rise": 0.0031 + slew_index * 1e-5, "fall": 0.0029 + load_index * 1e-5}))
        rows.append(row)
    return rows


def test_liberty_reads_back_with_its_tables_units_and_pins():
    group = char.cell_group(INVERTER, fake_rows(INVERTER), {0: 37.0, 1: 55.0})
    text = char.library_text(TYP, [group], "agstix char --corners typ", DEFAULTS)
    assert text.startswith("/* agstix_typ_1p20V_25C") and "generated by `agstix char --corners typ`" in text
    library = parse_liberty(text)
    assert library.args == ["agstix_typ_1p20V_25C"]
    assert library["time_unit"].value == "1ns" and library["leakage_power_unit"].value == "1pW"
    assert library["slew_lower_threshold_pct_rise"] == 20 and library["slew_upper_threshold_pct_fall"] == 80
    assert {name: library[name] for name in char.KIT_DEFAULTS} == DEFAULTS
    assert library["in_place_swap_mode"] == "match_footprint"

    cell = library.get_group("cell", "agstix_inv_1")
    assert cell["area"] == pytest.approx(5.4432)
    assert cell["cell_leakage_power"] == pytest.approx(46.0)
    assert cell["cell_footprint"].value == "inv"
    output = cell.get_group("pin", "Y")
    assert output["function"].value == "!A"
    assert output["max_capacitance"] == pytest.approx(0.3)
    timing = output.get_group("timing")
    assert timing["timing_sense"] == "negative_unate"

    # the reference entry of each table, which differ so that a swapped edge or index shows
    reference = lambda group, name: group.get_group(name).get_array("values")[1][1]
    assert reference(timing, "cell_rise") == pytest.approx(0.010 * 12)
    assert reference(timing, "cell_fall") == pytest.approx(0.011 * 12)
    assert reference(timing, "rise_transition") == pytest.approx(0.020 * 12)
    assert reference(timing, "fall_transition") == pytest.approx(0.021 * 12)
    power = output.get_group("internal_power")
    assert reference(power, "rise_power") == pytest.approx(0.0030 * 12)
    assert reference(power, "fall_power") == pytest.approx(-0.0005 * 12)
    assert list(timing.get_group("cell_rise").get_array("index_2")[0]) == pytest.approx(INVERTER.loads)

    # pin capacitance at the reference slew and the first load
    pin = cell.get_group("pin", "A")
    assert pin["rise_capacitance"] == pytest.approx(0.00311)
    assert pin["fall_capacitance"] == pytest.approx(0.0029)
    assert pin["capacitance"] == pytest.approx((0.00311 + 0.0029) / 2)
    assert pin["max_transition"] == pytest.approx(2.5074)


def test_the_liberty_reader_gives_back_pin_capacitance_and_energy(tmp_path):
    from agstix import liberty
    path = tmp_path / "typ.lib"
    path.write_text(char.library_text(TYP, [char.cell_group(INVERTER, fake_rows(INVERTER), {0: 37.0, 1: 55.0})], "c", DEFAULTS))
    cell = liberty.load(path).cell("agstix_inv_1")
    assert cell.pin("A").capacitance == pytest.approx(
        {"capacitance": (0.00311 + 0.0029) / 2, "rise_capacitance": 0.00311, "fall_capacitance": 0.0029})
    power = cell.power("Y", "A")
    assert power.table("rise_power").value(input_transition_time=0.0966, total_output_net_capacitance=0.3) \
        == pytest.approx(0.0030 * 62)
    assert power.table("fall_power").value(input_transition_time=2.5074, total_output_net_capacitance=0.0234) \
        == pytest.approx(-0.0005 * 17)
    with pytest.raises(AgstixError, match="0 internal_power groups of B to Y"):
        cell.power("Y", "B")


@pytest.mark.parametrize("leakage, mean", [({0: 30.0, 1: 50.0}, 40.0), ({0: 50.0, 1: 30.0}, 40.0)])
def test_leakage_states_keep_their_conditions(leakage, mean):
    cell = parse_liberty(char.library_text(TYP, [char.cell_group(INVERTER, fake_rows(INVERTER), leakage)], "c", DEFAULTS)) \
        .get_group("cell", "agstix_inv_1")
    states = {group["when"].value: group["value"] for group in cell.get_groups("leakage_power")}
    assert states == {"!A": leakage[0], "A": leakage[1]}
    assert cell["cell_leakage_power"] == pytest.approx(mean)


def test_a_library_without_a_default_is_refused():
    group = char.cell_group(INVERTER, fake_rows(INVERTER), {0: 37.0, 1: 55.0})
    defaults = {name: value for name, value in DEFAULTS.items() if name != "default_max_fanout"}
    with pytest.raises(CharError, match="no value for default_max_fanout"):
        char.library_text(TYP, [group], "c", defaults)


# the kit's library defaults and footprints

@cache
def kit_library(corner):
    return parse_liberty(char.kit_liberty(corner).read_text())


@cache
def kit_footprints():
    return liberty.footprints(char.kit_liberty(TYP))


@pytest.mark.parametrize("corner, name", [
    (TYP, "sg13g2_stdcell_typ_1p20V_25C.lib"),
    (SLOW, "sg13g2_stdcell_slow_1p08V_125C.lib"),
    (Corner("fast", "ff", 1.32, -40.0, "agstix_fast_1p32V_m40C"), "sg13g2_stdcell_fast_1p32V_m40C.lib"),
])
def test_the_kit_liberty_is_the_one_of_the_same_process_voltage_and_temperature(corner, name):
    assert char.kit_liberty(corner) == char.KIT_LIBERTY / name
    assert char.kit_liberty(corner).is_file()


def test_the_kit_has_no_liberty_at_a_skewed_process():
    with pytest.raises(CharError, match="no Liberty at process sf"):
        char.kit_liberty(Corner("skew", "sf", 1.2, 25.0, "agstix_skew"))


@pytest.mark.parametrize("corner", [TYP, SLOW], ids=["typ", "slow"])
def test_kit_defaults_are_the_values_of_the_kit_liberty(corner):
    kit = kit_library(corner)
    assert char.kit_defaults(corner) == {name: pytest.approx(kit[name]) for name in char.KIT_DEFAULTS}


def kit_text(**changes):
    """A kit Liberty at typ that holds only the nominal values and the defaults; None leaves a line out."""
    values = {"nom_voltage": "1.2", "nom_temperature": "25", "default_max_fanout": "8",
              "default_max_transition": "2.5074", "default_max_capacitance": "0.3", "default_fanout_load": "1"}
    values.update(changes)
    lines = [f"  {name} : {value};" for name, value in values.items() if value is not None]
    return "library (sg13g2_stdcell_typ_1p20V_25C) {\n" + "\n".join(lines) + "\n}\n"


def fake_kit(tmp_path, text):
    (tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib").write_text(text)
    return tmp_path


def test_a_small_kit_liberty_gives_its_defaults(tmp_path):
    assert char.kit_defaults(TYP, fake_kit(tmp_path, kit_text(default_max_fanout="12"))) == \
        {"default_max_fanout": 12, "default_max_transition": 2.5074, "default_max_capacitance": 0.3,
         "default_fanout_load": 1}


@pytest.mark.parametrize("name", char.KIT_DEFAULTS + ("nom_voltage", "nom_temperature"))
def test_a_default_missing_from_the_kit_liberty_is_refused(tmp_path, name):
    with pytest.raises(AgstixError, match=f"no {name}"):
        char.kit_defaults(TYP, fake_kit(tmp_path, kit_text(**{name: None})))


@pytest.mark.parametrize("text, message", [
    (kit_text(default_max_fanout="eight"), "default_max_fanout is 'eight', not a number"),
    (kit_text(default_max_capacitance="0"), "default_max_capacitance is 0, not above zero"),
    (kit_text(default_fanout_load="-1"), "default_fanout_load is -1, not above zero"),
    (kit_text().replace("}", "  default_max_fanout : 8;\n}"), "default_max_fanout is given 2 times"),
    (kit_text(nom_voltage="1.08"), "nominal 1.08 V and 25 C are not corner typ's 1.2 V and 25 C"),
    (kit_text(nom_temperature="125"), "nominal 1.2 V and 125 C are not corner typ's 1.2 V and 25 C"),
    (kit_text().replace("}", ""), "not parsable as Liberty"),
])
def test_a_garbled_kit_liberty_is_refused(tmp_path, text, message):
    with pytest.raises(AgstixError, match=message):
        char.kit_defaults(TYP, fake_kit(tmp_path, text))


def test_a_missing_kit_liberty_is_refused(tmp_path):
    with pytest.raises(CharError, match="the kit's Liberty .*sg13g2_stdcell_typ_1p20V_25C.lib is missing"):
        char.kit_defaults(TYP, tmp_path)


def test_inverters_and_buffers_share_the_kits_footprints():
    kit = kit_footprints()
    for name, spec in netlist.load_library().items():
        if spec["function"] == "clkbuf":
            continue
        footprint = char.LOGIC[spec["function"]][2]
        partners = [spec["partner"]] + ([spec["lower_partner"]] if spec["lower_partner"] else [])
        assert [kit[partner] for partner in partners] == [footprint] * len(partners), name
    assert {kit[name] for name in kit if name.startswith("sg13g2_inv_")} == {"inv"}
    assert {kit[name] for name in kit if name.startswith("sg13g2_buf_")} == {"buf"}


def test_the_clock_buffer_has_a_footprint_that_no_kit_cell_and_no_other_function_has():
    kit = kit_footprints()
    footprint = char.LOGIC["clkbuf"][2]
    assert footprint not in set(kit.values())
    assert [function for function, logic in char.LOGIC.items() if logic[2] == footprint] == ["clkbuf"]


# whole runs, with ngspice replaced

def test_a_failing_deck_writes_no_liberty(tmp_path, monkeypatch):
    build = build_folder(tmp_path)
    loads = char.load_index(1)
    calls = []

    def fake_ngspice(deck, folder, netlist, ngspice="ngspice"):
        calls.append(folder)
        if "leakage" in deck:
            return states_output()
        return row_output(loads) if len(calls) < 5 else "no points here\n"

    monkeypatch.setattr(char, "run_ngspice", fake_ngspice)
    monkeypatch.setattr(char, "kit_defaults", lambda corner: DEFAULTS)
    with pytest.raises(CharError, match="printed 0 of the 7 points"):
        char.characterise(["inv_1"], [TYP], build, 1, "c", report=lambda text: None)
    assert not (build / "lib").exists()


def both_corners_ngspice(deck, *rest, **options):
    """Rows and leakage states of inv_1 at the supply of the deck's corner."""
    vdd = 1.08 if "mos_ss" in deck else 1.2
    return states_output(low=(37e-12, vdd)) if "leakage" in deck else row_output(char.load_index(1), vdd=vdd)


def test_two_runs_give_the_same_liberty(tmp_path, monkeypatch):
    build = build_folder(tmp_path)
    monkeypatch.setattr(char, "run_ngspice", both_corners_ngspice)
    monkeypatch.setattr(char, "kit_defaults", lambda corner: DEFAULTS)
    first = char.characterise(["inv_1"], [TYP, SLOW], build, 3, "c", report=lambda text: None)
    second = char.characterise(["inv_1"], [TYP, SLOW], build, 1, "c", report=lambda text: None)
    assert first["liberty"] == second["liberty"] and first["decks"] == 16
    written = char.write(first, build, 3)
    assert sorted(path.name for path in written) == ["agstix_slow_1p08V_125C.lib", "agstix_typ_1p20V_25C.lib", "timing.json"]


def written_defaults(text):
    library = parse_liberty(text)
    return {name: library[name] for name in char.KIT_DEFAULTS + ("in_place_swap_mode",)}


def kit_values(corner):
    kit = kit_library(corner)
    return {name: kit[name] for name in char.KIT_DEFAULTS + ("in_place_swap_mode",)}


def test_a_run_writes_the_kits_defaults_of_each_corner(tmp_path, monkeypatch):
    build = build_folder(tmp_path)
    monkeypatch.setattr(char, "run_ngspice", both_corners_ngspice)
    result = char.characterise(["inv_1"], [TYP, SLOW], build, 2, "c", report=lambda text: None)
    for corner, text in result["liberty"].items():
        assert written_defaults(text) == kit_values(corner), corner.name
        assert f"with the library defaults of the kit's {char.kit_liberty(corner).name}" in text


@pytest.mark.parametrize("corner", [TYP, SLOW], ids=["typ", "slow"])
def test_the_built_liberty_has_the_kits_defaults_and_footprints(corner):
    path = BUILT / f"{corner.library}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make char first")
    assert written_defaults(path.read_text()) == kit_values(corner)
    footprints = liberty.footprints(path)
    table = netlist.load_library()
    assert footprints == {name: char.LOGIC[table[name]["function"]][2] for name in footprints}


# real ngspice runs on small hand-written netlists

def probe(tmp_path, netlist):
    return replace(INVERTER, netlist=CASES / netlist), tmp_path / "run"


def test_ngspice_characterises_a_hand_written_inverter(tmp_path):
    cell, folder = probe(tmp_path, "agstix_inv_1.spice")
    first, second = char.measure(cell, TYP, SLEW, (0.001, 0.0234), folder)
    assert 0.01 < first.delay["fall"] < second.delay["fall"] < 0.5
    assert 0.01 < first.delay["rise"] < second.delay["rise"] < 0.5
    assert 2e-3 < first.capacitance["rise"] < 5e-3
    again = char.measure(cell, TYP, SLEW, (0.001, 0.0234), tmp_path / "again")
    assert (first, second) == tuple(again)


def test_an_output_that_never_switches_stops_the_row(tmp_path):
    cell, folder = probe(tmp_path, "stuck.spice")
    with pytest.raises(CharError, match="measured no delay1"):
        char.measure(cell, TYP, SLEW, (0.001,), folder)


def test_an_ngspice_run_that_fails_stops_the_row(tmp_path):
    cell, folder = probe(tmp_path, "unknown_model.spice")
    with pytest.raises(AgstixError, match=str(folder)):
        char.measure(cell, TYP, SLEW, (0.001,), folder)


def test_a_missing_ngspice_stops_the_row(tmp_path):
    cell, folder = probe(tmp_path, "agstix_inv_1.spice")
    with pytest.raises(AgstixError, match="is not on PATH"):
        char.measure(cell, TYP, SLEW, (0.001,), folder, ngspice="ngspice-nokit")


# writing the libraries whole

def library_files(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    typical, slow = folder / "agstix_typ_1p20V_25C.lib", folder / "agstix_slow_1p08V_125C.lib"
    typical.write_bytes(b"earlier typical\n")
    return folder, typical, slow


def new_text(text):
    return lambda temporary: temporary.write_text(text)


def listing(folder):
    return sorted(path.name for path in folder.iterdir())


@pytest.mark.parametrize("slow_first", [False, True], ids=["typical first", "slow first"])
def test_a_folder_where_the_slow_library_goes_keeps_the_typical_one(tmp_path, slow_first):
    folder, typical, slow = library_files(tmp_path)
    slow.mkdir()
    writers = {typical: new_text("new typical\n"), slow: new_text("new slow\n")}
    if slow_first:
        writers = dict(reversed(writers.items()))
    with pytest.raises(AgstixError, match="a folder is in its place"):
        files.write_together(writers)
    assert typical.read_bytes() == b"earlier typical\n"
    assert listing(folder) == [slow.name, typical.name] and listing(slow) == []


@pytest.mark.parametrize("slow_first", [False, True], ids=["typical first", "slow first"])
@pytest.mark.parametrize("earlier_slow", [False, True], ids=["no slow yet", "earlier slow"])
def test_a_failed_move_puts_every_earlier_library_back(tmp_path, monkeypatch, slow_first, earlier_slow):
    folder, typical, slow = library_files(tmp_path)
    if earlier_slow:
        slow.write_bytes(b"earlier slow\n")
    before = {path.name: path.read_bytes() for path in folder.iterdir()}
    replace = os.replace

    def failing(source, target):
        if Path(target) == slow and Path(source).name.endswith(".tmp"):
            raise PermissionError(13, "Permission denied")
        return replace(source, target)

    monkeypatch.setattr(files.os, "replace", failing)
    writers = {typical: new_text("new typical\n"), slow: new_text("new slow\n")}
    if slow_first:
        writers = dict(reversed(writers.items()))
    with pytest.raises(AgstixError, match=f"cannot write {slow}: Permission denied"):
        files.write_together(writers)
    assert {path.name: path.read_bytes() for path in folder.iterdir()} == before


def test_an_interrupted_move_puts_the_earlier_library_back(tmp_path, monkeypatch):
    folder, typical, slow = library_files(tmp_path)
    replace = os.replace

    def interrupted(source, target):
        if Path(target) == slow:
            raise KeyboardInterrupt
        return replace(source, target)

    monkeypatch.setattr(files.os, "replace", interrupted)
    with pytest.raises(KeyboardInterrupt):
        files.write_together({typical: new_text("new typical\n"), slow: new_text("new slow\n")})
    assert listing(folder) == [typical.name] and typical.read_bytes() == b"earlier typical\n"


def test_a_library_that_cannot_be_put_back_is_named_with_its_copy(tmp_path, monkeypatch):
    folder, typical, slow = library_files(tmp_path)
    replace = os.replace

    def failing(source, target):
        if Path(target) == slow or Path(source).name.endswith(".old"):
            raise PermissionError(13, "Permission denied")
        return replace(source, target)

    monkeypatch.setattr(files.os, "replace", failing)
    with pytest.raises(AgstixError, match=f"cannot put back {typical} .*the earlier contents are in .*\\.old") as error:
        files.write_together({typical: new_text("new typical\n"), slow: new_text("new slow\n")})
    copy = Path(re.search(r"are in (\S+)", str(error.value)).group(1))
    assert copy.parent == folder and copy.read_bytes() == b"earlier typical\n"


def test_a_whole_write_replaces_every_library_and_leaves_no_copies(tmp_path):
    folder, typical, slow = library_files(tmp_path)
    files.write_together({typical: new_text("new typical\n"), slow: new_text("new slow\n")})
    assert {path.name: path.read_text() for path in folder.iterdir()} == \
        {typical.name: "new typical\n", slow.name: "new slow\n"}


# merging a run on some cells into each corner's library

TABLE = ["agstix_inv_1", "agstix_inv_6", "agstix_buf_6", "agstix_clkbuf_8"]
EARLIER_COMMAND = "agstix char --corners typ,slow"
COMMAND = "agstix char --corners typ inv_1"


def group(name, leakage, corner=TYP):
    """A cell group that its leakage tells apart from another of the same name."""
    return char.cell_group(replace(INVERTER, name=name), fake_rows(INVERTER), {0: leakage, 1: leakage})


def earlier_library(build, names, corner=TYP, defaults=DEFAULTS, command=EARLIER_COMMAND):
    path = char.liberty_path(build, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(char.library_text(corner, [group(name, 10.0) for name in names], command, defaults))
    return path


def cells_of(text):
    return {group.args[0]: group for group in parse_liberty(text).get_groups("cell")}


def test_a_run_on_one_cell_replaces_it_and_keeps_the_others(tmp_path):
    path = earlier_library(tmp_path, TABLE)
    earlier = char.read_earlier(path, TYP, DEFAULTS)
    text, kept = char.assemble(TYP, {"agstix_inv_1": group("agstix_inv_1", 99.0)}, COMMAND, DEFAULTS, TABLE, earlier)
    assert kept == TABLE[1:]
    cells = cells_of(text)
    assert list(cells) == TABLE
    assert cells["agstix_inv_1"]["cell_leakage_power"] == pytest.approx(99.0)
    before = cells_of(path.read_text())
    assert all(str(cells[name]) == str(before[name]) for name in kept)
    assert f"`{EARLIER_COMMAND}` wrote agstix_inv_6, agstix_buf_6 and agstix_clkbuf_8.\n" in text
    assert f"`{COMMAND}` wrote agstix_inv_1. */\n" in text


@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_merged_cells_go_in_table_order_then_by_name(tmp_path, reverse):
    names = ["agstix_inv_5", "agstix_clkbuf_8", "agstix_inv_3"]
    path = earlier_library(tmp_path, names[::-1] if reverse else names)
    earlier = char.read_earlier(path, TYP, DEFAULTS)
    groups = {name: group(name, 99.0) for name in (["agstix_buf_6", "agstix_inv_1"][::-1 if reverse else 1])}
    text, kept = char.assemble(TYP, groups, COMMAND, DEFAULTS, TABLE, earlier)
    assert list(cells_of(text)) == ["agstix_inv_1", "agstix_buf_6", "agstix_clkbuf_8", "agstix_inv_3", "agstix_inv_5"]
    assert kept == ["agstix_clkbuf_8", "agstix_inv_3", "agstix_inv_5"]


def test_a_merged_library_names_the_command_of_each_cell_when_merged_again(tmp_path):
    path = earlier_library(tmp_path, TABLE)
    text, _ = char.assemble(TYP, {"agstix_inv_1": group("agstix_inv_1", 99.0)}, COMMAND, DEFAULTS, TABLE,
                            char.read_earlier(path, TYP, DEFAULTS))
    path.write_text(text)
    again, kept = char.assemble(TYP, {"agstix_inv_6": group("agstix_inv_6", 77.0)}, "agstix char --corners typ inv_6",
                                DEFAULTS, TABLE, char.read_earlier(path, TYP, DEFAULTS))
    assert kept == ["agstix_inv_1", "agstix_buf_6", "agstix_clkbuf_8"]
    assert again.split(" */\n", 1)[0].splitlines()[3:] == [
        f"   `{COMMAND}` wrote agstix_inv_1.",
        f"   `{EARLIER_COMMAND}` wrote agstix_buf_6 and agstix_clkbuf_8.",
        "   `agstix char --corners typ inv_6` wrote agstix_inv_6."]
    assert "merged from runs" in again.splitlines()[1]


def test_kept_cells_of_a_library_without_our_comment_are_put_to_an_earlier_run(tmp_path):
    path = earlier_library(tmp_path, TABLE)
    path.write_text(path.read_text().split(" */\n", 1)[1])
    text, _ = char.assemble(TYP, {"agstix_inv_1": group("agstix_inv_1", 99.0)}, COMMAND, DEFAULTS, TABLE,
                            char.read_earlier(path, TYP, DEFAULTS))
    assert "   An earlier run wrote agstix_inv_6, agstix_buf_6 and agstix_clkbuf_8.\n" in text


def test_a_run_without_an_earlier_library_writes_its_cells_alone(tmp_path):
    earlier = char.read_earlier(char.liberty_path(tmp_path, TYP), TYP, DEFAULTS)
    assert earlier is None
    groups = {"agstix_inv_1": group("agstix_inv_1", 99.0)}
    text, kept = char.assemble(TYP, groups, COMMAND, DEFAULTS, TABLE, earlier)
    assert kept == [] and text == char.library_text(TYP, list(groups.values()), COMMAND, DEFAULTS)


def slow_as_typical(build):
    path = earlier_library(build, TABLE, corner=SLOW)
    return path.rename(char.liberty_path(build, TYP))


@pytest.mark.parametrize("earlier, message", [
    (lambda build: earlier_library(build, TABLE).write_text("library (agstix_typ_1p20V_25C) {\n  cell (agstix_inv_1"),
     "cannot be read \\(.*not parsable as Liberty"),
    (lambda build: earlier_library(build, TABLE).write_bytes(b"\xff\xfe library"), "cannot be read"),
    (lambda build: earlier_library(build, TABLE).write_text(earlier_library(build, TABLE).read_text().replace(
        "cell_rise (delay_template_7x7)", "cell_rise (delay_template_5x5)", 1)),
     "cannot be read \\(.*cell agstix_inv_1: arc A to Y: cell_rise: its template delay_template_5x5 is not defined"),
    (slow_as_typical, "holds library agstix_slow_1p08V_125C, not agstix_typ_1p20V_25C of corner typ"),
    (lambda build: earlier_library(build, TABLE, defaults={**DEFAULTS, "default_max_fanout": 12}),
     "its default_max_fanout differs from this run's"),
    (lambda build: earlier_library(build, TABLE).write_text(
        earlier_library(build, TABLE).read_text().replace('"0.0186, 0.0966', '"0.02, 0.0966', 1)),
     "its lu_table_template delay_template_7x7 differs from this run's"),
])
def test_an_earlier_library_that_cannot_be_merged_is_refused(tmp_path, earlier, message):
    earlier(tmp_path)
    with pytest.raises(CharError, match=message + ".*; run `agstix char` on every cell of the table, or delete it, "
                                                  "to start afresh$"):
        char.read_earlier(char.liberty_path(tmp_path, TYP), TYP, DEFAULTS)


# merging through the command line, with ngspice replaced

def char_command(build, *cells):
    return main(["--library", str(LIBRARY), "char", "--corners", "typ", "--jobs", "1", "--out", str(build), *cells])


def test_a_run_on_one_cell_prints_the_cells_that_it_keeps(tmp_path, monkeypatch, capsys):
    build = build_folder(tmp_path)
    path = earlier_library(build, TABLE)
    monkeypatch.setattr(char, "run_ngspice", both_corners_ngspice)
    monkeypatch.setattr(char, "kit_defaults", lambda corner: DEFAULTS)
    assert char_command(build, "inv_1") == 0
    out = capsys.readouterr().out
    assert "char: agstix_typ_1p20V_25C.lib keeps agstix_inv_6, agstix_buf_6 and agstix_clkbuf_8 from its earlier run\n" in out
    assert list(cells_of(path.read_text())) == TABLE
    assert "`agstix char --corners typ inv_1` wrote agstix_inv_1. */" in path.read_text()


@pytest.mark.parametrize("earlier", [
    lambda build: earlier_library(build, TABLE).write_text("library (agstix_typ_1p20V_25C) {\n  cell (agstix_inv_1"),
    slow_as_typical,
], ids=["garbled", "slow corner"])
def test_a_library_that_cannot_be_merged_stops_the_run_before_any_deck(tmp_path, monkeypatch, capsys, earlier):
    build = build_folder(tmp_path)
    earlier(build)
    before = {path.name: path.read_bytes() for path in (build / "lib").iterdir()}
    decks = []
    monkeypatch.setattr(char, "run_ngspice", lambda deck, *rest: decks.append(deck))
    monkeypatch.setattr(char, "kit_defaults", lambda corner: DEFAULTS)
    assert char_command(build, "inv_1") == 2
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and error.startswith("agstix: error: ") and "start afresh" in error
    assert decks == []
    assert {path.name: path.read_bytes() for path in (build / "lib").iterdir()} == before
    assert not (build / "char").exists()


def test_a_run_on_every_table_cell_writes_the_library_afresh(tmp_path, monkeypatch):
    build = build_folder(tmp_path)
    earlier_library(build, TABLE + ["agstix_inv_5"]).write_text("garbled")
    monkeypatch.setattr(char, "cell_info", lambda name, build, library: replace(INVERTER, name=name))
    monkeypatch.setattr(extract, "require_current", lambda name, build: None)
    monkeypatch.setattr(char, "run_ngspice", both_corners_ngspice)
    monkeypatch.setattr(char, "kit_defaults", lambda corner: DEFAULTS)
    result = char.characterise(TABLE[::-1], [TYP], build, 2, "c", report=lambda text: None)
    assert result["kept"] == {TYP: []}
    text = result["liberty"][TYP]
    assert list(cells_of(text)) == TABLE and "generated by `c` from" in text
