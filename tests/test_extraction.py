import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from agstix import char, extraction, netlist, rules, spice
from agstix.circuit import Circuit, Device
from agstix.errors import AgstixError
from agstix.extraction import CellResult, Delay, ExtractionError, Wiring
from agstix.template import Template

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "extraction"
MAGIC, KPEX = "agstix_probe_1", "agstix_probe_2"
NAMES = {"VDD": "VDD", "X": "X", "A": "A", "VSS": "VSS", "$2": "inner"}
DEFAULTS = {"default_max_fanout": 8, "default_max_transition": 2.5074, "default_max_capacitance": 0.3,
            "default_fanout_load": 1}


def buffer():
    return netlist.read_cdl(CASES / "agstix_probe_2.cdl", KPEX, Template(rules.load(netlist.DEFAULT_RULES)))


# Magic's netlist

def test_magic_wiring_sums_every_capacitor_on_a_net():
    magic = extraction.read_magic(CASES / "magic.spice", MAGIC)
    assert magic.ports == ("Y", "A", "VDD", "VSS")
    assert len(magic.devices) == 2
    assert magic.wiring("A") == pytest.approx(1e-16 + 1.5e-16 + 5e-17, rel=1e-6, abs=0)
    assert magic.wiring("Y") == pytest.approx(5e-17 + 1.2e-16 + 2.4e-16, rel=1e-6, abs=0)
    assert magic.total() == pytest.approx(7.6e-16, rel=1e-6, abs=0)


def test_a_net_without_capacitors_is_refused():
    magic = extraction.read_magic(CASES / "magic.spice", MAGIC)
    with pytest.raises(AgstixError, match="no wiring capacitance on inner"):
        magic.wiring("inner")


# klayout-pex's netlist

def test_kpex_netlist_is_read_over_continuations_with_scaled_values():
    kpex = extraction.read_kpex(CASES / "kpex.spice", KPEX)
    assert kpex.ports == ("VDD", "X", "A", "VSS")
    assert [device.nets for device in kpex.devices][0] == ("$2", "A", "VSS", "VSS")
    assert dict(kpex.devices[0].parameters)["pd"] == "9.35e-07"
    assert kpex.wiring("$2") == pytest.approx(1.1e-15, rel=1e-6, abs=0)
    assert kpex.wiring("A") == pytest.approx(2e-16 + 1e-16 + 1.5e-16, rel=1e-6, abs=0)
    assert kpex.wiring("X") == pytest.approx(5e-16 + 3e-16, rel=1e-6, abs=0)
    assert kpex.total() == pytest.approx(1.9e-15, rel=1e-6, abs=0)


def test_spice_numbers_take_a_scale_letter():
    assert spice.spice_number("0.0759071f") == pytest.approx(7.59071e-17, rel=1e-6, abs=0)
    assert spice.spice_number("150a") == pytest.approx(1.5e-16, rel=1e-6, abs=0)
    assert spice.spice_number("2MEG") == pytest.approx(2e6)
    assert spice.spice_number("0.5ff") is None
    assert spice.spice_number("f") is None


# refusals

@pytest.mark.parametrize("reader, case, cell, message", [
    (extraction.read_magic, "magic_garbled.spice", MAGIC, r"magic_garbled.spice line 8: cannot read 'Cw3 VDD VSS 1e-16 m=1'"),
    (extraction.read_kpex, "kpex_garbled.spice", KPEX, r"kpex_garbled.spice line 16: capacitance '0.5ff' is not a number"),
    (extraction.read_kpex, "kpex_resistor.spice", KPEX, r"kpex_resistor.spice line 9: cannot read 'R1 X VSS 100'"),
    (extraction.read_magic, "magic_empty.spice", MAGIC, r"magic_empty.spice: subcircuit agstix_probe_1 holds no capacitor"),
    (extraction.read_kpex, "kpex_empty.spice", KPEX, r"kpex_empty.spice: subcircuit agstix_probe_2 holds no capacitor"),
    (extraction.read_magic, "no_such.spice", MAGIC, r"netlist .*no_such.spice is missing"),
    (extraction.read_kpex, "no_such.spice", KPEX, r"netlist .*no_such.spice is missing"),
    (extraction.read_magic, "kpex.spice", MAGIC, r"kpex.spice line 5: expected one .subckt agstix_probe_1"),
])
def test_a_netlist_that_cannot_be_read_is_refused(reader, case, cell, message):
    with pytest.raises(AgstixError, match=message):
        reader(CASES / case, cell)


def test_magic_values_carry_no_unit(tmp_path):
    path = tmp_path / "magic.spice"
    path.write_text((CASES / "magic.spice").read_text().replace("Cw2 A Y 5e-17", "Cw2 A Y 0.05f"))
    with pytest.raises(AgstixError, match="capacitance '0.05f' is not a number"):
        extraction.read_magic(path, MAGIC)


# the rewrite

def test_rename_takes_the_schematic_names_and_port_order():
    renamed = extraction.rename(extraction.read_kpex(CASES / "kpex.spice", KPEX), NAMES, ("X", "A", "VDD", "VSS"))
    assert renamed.ports == ("X", "A", "VDD", "VSS")
    assert renamed.devices[1].nets == ("X", "inner", "VSS", "VSS")
    assert renamed.wiring("inner") == pytest.approx(1.1e-15, rel=1e-6, abs=0)


def test_an_unnamed_net_is_refused():
    names = {net: name for net, name in NAMES.items() if net != "$2"}
    with pytest.raises(ExtractionError, match=r"no schematic name for net \$2"):
        extraction.rename(extraction.read_kpex(CASES / "kpex.spice", KPEX), names, ("X", "A", "VDD", "VSS"))


def test_ports_that_do_not_map_to_the_schematic_are_refused():
    with pytest.raises(ExtractionError, match="do not map to the schematic's Y A VDD VSS"):
        extraction.rename(extraction.read_kpex(CASES / "kpex.spice", KPEX), NAMES, ("Y", "A", "VDD", "VSS"))


def test_the_rewritten_netlist_reads_back_as_signoff_form(tmp_path):
    renamed = extraction.rename(extraction.read_kpex(CASES / "kpex.spice", KPEX), NAMES, ("X", "A", "VDD", "VSS"))
    path = tmp_path / f"{KPEX}.spice"
    path.write_text(extraction.spice_text(renamed, "test"))
    text = path.read_text()
    assert "\\$" not in text and " $2" not in text
    assert "X$2 X inner VSS VSS sg13_lv_nmos" in text
    assert text.count("pre_layout=0") == 4
    again = extraction.read_magic(path, KPEX)
    assert again.ports == ("X", "A", "VDD", "VSS")
    for net in ("A", "X", "inner"):
        assert again.wiring(net) == pytest.approx(renamed.wiring(net), rel=1e-6, abs=0)
    assert again.total() == pytest.approx(renamed.total(), rel=1e-6, abs=0)


# klayout-pex's schematic

def test_every_finger_becomes_an_m_line():
    text = extraction.schematic_text(buffer(), "probe")
    lines = [line for line in text.splitlines() if line.startswith("M")]
    assert len(lines) == 6
    assert "Mp_first_2 inner A VDD VDD sg13_lv_pmos w=840n l=130n" in lines
    assert "Mn_output_1 X inner VSS VSS sg13_lv_nmos w=740n l=130n" in lines
    assert ".subckt agstix_probe_2 X A VDD VSS" in text


def test_the_cdl_view_gives_the_same_finger_lines(tmp_path):
    template = Template(rules.load(netlist.DEFAULT_RULES))
    probe = buffer()
    kit_form = replace(probe, devices=tuple(replace(device, name="M" + device.name[1:]) for device in probe.devices))
    view = netlist.read_cdl(netlist.cdl_text(kit_form, "the test", template.grid), KPEX, template)
    assert [device.name for device in view.devices] == ["Mp_first", "Mn_first", "Mp_output", "Mn_output"]
    assert extraction.schematic_text(view, "probe") == extraction.schematic_text(probe, "probe")


def test_a_width_that_its_fingers_do_not_divide_is_refused():
    device = Device("xp", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", w=1125, l=130, fingers=2)
    circuit = Circuit("agstix_probe_3", ("Y", "A", "VDD", "VSS"), {}, (device,))
    with pytest.raises(ExtractionError, match="w=1125 nm, which 2 fingers do not divide"):
        extraction.schematic_text(circuit, "probe")


def test_signal_nets_are_inputs_outputs_then_inner_nets():
    assert extraction.signal_nets(buffer()) == ["A", "X", "inner"]


# the widest disagreement

def rows(first, second):
    return [Wiring("agstix_probe_1", "A", 1e-15, first * 1e-15), Wiring("agstix_probe_1", "Y", 1e-15, second * 1e-15)]


@pytest.mark.parametrize("first, second, net", [
    (0.8, 1.3, "Y"), (1.3, 0.8, "A"),
    (0.7, 1.3, "A"), (1.3, 0.7, "Y"),
])
def test_widest_is_the_net_furthest_from_agreement_in_either_order(first, second, net):
    assert extraction.widest(rows(first, second)).net == net


def test_the_all_row_is_not_a_net_to_compare():
    compared = rows(0.9, 0.95) + [Wiring("agstix_probe_1", extraction.ALL, 1e-15, 0.5e-15)]
    assert extraction.widest(compared).net == "A"
    with pytest.raises(ExtractionError, match="no signal nets"):
        extraction.widest(compared[2:])


# delays

def point(rise, fall):
    return char.Point(0.0234, {"rise": rise, "fall": fall}, {"rise": 0.1, "fall": 0.08}, {}, {})


def test_the_reference_point_is_the_characterisers():
    assert extraction.reference_point(1) == (0.0966, pytest.approx(0.0234))
    assert extraction.reference_point(6) == (0.0966, pytest.approx(0.1404))


def test_a_delay_change_is_against_magic():
    delay = Delay("agstix_probe_1", "typ", point(0.100, 0.200), point(0.095, 0.210))
    assert delay.change("rise") == pytest.approx(-0.05)
    assert delay.change("fall") == pytest.approx(0.05)


@pytest.mark.parametrize("first, second, chosen", [
    ((0.098, 0.1), (0.1, 0.103), (1, "fall")),
    ((0.1, 0.103), (0.098, 0.1), (0, "fall")),
    ((0.096, 0.1), (0.1, 0.103), (0, "rise")),
    ((0.1, 0.103), (0.096, 0.1), (1, "rise")),
])
def test_largest_change_in_either_order_and_direction(first, second, chosen):
    delays = [Delay("agstix_probe_1", "typ", point(0.1, 0.1), point(*first)),
              Delay("agstix_probe_1", "slow", point(0.1, 0.1), point(*second))]
    delay, edge = extraction.largest_change(delays)
    assert (delays.index(delay), edge) == chosen


def test_no_delays_are_refused():
    with pytest.raises(ExtractionError, match="no delays"):
        extraction.largest_change([])


def info(tmp_path):
    return char.CellInfo("agstix_probe_1", 1, "!A", "negative_unate", "inv", "Y", "A", ("Y", "A", "VDD", "VSS"), 1.0,
                         tmp_path / "magic" / "agstix_probe_1.spice")


def test_each_extraction_is_measured_on_its_own_netlist(tmp_path, monkeypatch):
    measured = []

    def measure(cell, corner, slew, loads, folder, ngspice="ngspice"):
        measured.append((cell.netlist, corner.name, slew, loads, folder))
        return [point(0.1, 0.1)]

    monkeypatch.setattr(char, "measure", measure)
    corners = [char.Corner("typ", "tt", 1.2, 25, "typ"), char.Corner("slow", "ss", 1.08, 125, "slow")]
    rewritten = tmp_path / "kpex" / "agstix_probe_1.spice"
    delays = extraction.measure_delays(info(tmp_path), rewritten, corners, tmp_path / "runs")
    assert [delay.corner for delay in delays] == ["typ", "slow"]
    assert [entry[0] for entry in measured] == [info(tmp_path).netlist, rewritten] * 2
    assert len({entry[4] for entry in measured}) == 4
    assert all(entry[2] == 0.0966 and entry[3] == (pytest.approx(0.0234),) for entry in measured)


def test_a_run_that_gives_other_than_one_point_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(char, "measure", lambda *args: [point(0.1, 0.1)] * 2)
    with pytest.raises(char.CharError, match="agstix_probe_1: 2 points at typ, not one"):
        extraction.measure_delays(info(tmp_path), tmp_path / "kpex.spice", [char.Corner("typ", "tt", 1.2, 25, "typ")],
                                  tmp_path / "runs")


# the report

def test_the_report_names_its_run_and_keeps_the_hand_check_section():
    wiring = rows(0.8, 0.9)
    delays = [Delay("agstix_probe_1", "typ", point(0.1, 0.1), point(0.099, 0.1))]
    result = CellResult("agstix_probe_1", 1, ("VDD", "Y", "A", "VSS"), {"$2": "inner", "A": "A"}, wiring, delays)
    run = {"make": "make extraction", "date": "DATE", "commit": "COMMIT", "extract": "EXTRACT", "command": "COMMAND",
           "version": "VERSION"}
    text = extraction.render([result], run, "## Hand checks\n\nHAND\n")
    assert text.endswith("## Hand checks\n\nHAND\n")
    assert "Generated by `make extraction` on DATE at commit COMMIT" in text
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert headings == ["## Netlists", "## Wiring capacitance", "## Delay at the reference point", "## Hand checks"]
    assert "| agstix_probe_1 | VDD Y A VSS | `$2` to inner |" in text
    assert "| agstix_probe_1 | 23.4 | typ | klayout-pex | 99.0 | 100.0 | 100.0 | 80.0 | -1.0% | +0.0% |" in text


# klayout-pex itself

def test_a_missing_kpex_is_refused():
    with pytest.raises(ExtractionError, match="klayout-pex .*/nonexistent/kpex.* is not there; run make setup-pex"):
        extraction.kpex_version("/nonexistent/kpex")


def test_setup_pex_stops_at_once_without_its_python(tmp_path):
    venv = tmp_path / "venv-pex"
    run = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "setup-pex", "PYTHON312=/nonexistent",
                          f"VENV_PEX={venv}"], capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert run.stderr.splitlines()[0] == "setup-pex: /nonexistent is missing; set PYTHON312 to a Python 3.12 interpreter"
    assert not venv.exists()



# hand checks joined to the built Liberty

CHAR_CASES = Path(__file__).parent / "cases" / "char"
ROOT = Path(__file__).resolve().parent.parent


def hand_build(tmp_path, capacitance, rise_power, fall_power, slow=None):
    """A build folder of agstix_inv_1 whose typical Liberty holds the given figures at every grid entry, and
    whose slow Liberty holds the rise_power and fall_power of slow, or the typical ones."""
    for folder, name, source in (("extracted", "agstix_inv_1.spice", CHAR_CASES / "agstix_inv_1.spice"),
                                 ("views/lef", "agstix_inv_1.lef", CHAR_CASES / "agstix_inv_1.lef"),
                                 ("views/cdl", "agstix_inv_1.cdl", ROOT / "views" / "cdl" / "agstix_inv_1.cdl")):
        (tmp_path / folder).mkdir(parents=True, exist_ok=True)
        shutil.copy(source, tmp_path / folder / name)
    cell = char.cell_info("agstix_inv_1", tmp_path)
    (tmp_path / "lib").mkdir()
    for name, energies in (("typ", (rise_power, fall_power)), ("slow", slow or (rise_power, fall_power))):
        point = char.Point(0.0, {"rise": 0.1, "fall": 0.1}, {"rise": 0.1, "fall": 0.1},
                           {"rise": energies[0], "fall": energies[1]}, {"rise": capacitance, "fall": capacitance})
        rows = [[point] * len(cell.loads) for _ in char.SLEWS]
        corner = char.load_corners()[name]
        (tmp_path / "lib" / f"{corner.library}.lib").write_text(
            char.library_text(corner, [char.cell_group(cell, rows, {0: 40.0, 1: 50.0})], "case", DEFAULTS))
    return tmp_path


RUN = {"command": "COMMAND", "date": "DATE", "commit": "COMMIT"}
HAND_CORNERS = [char.load_corners()[name] for name in ("typ", "slow")]


def hand_checks(build):
    return extraction.hand_checks(build, RUN, ["agstix_inv_1"], HAND_CORNERS)


def test_hand_checks_read_the_built_liberty_and_pass_on_plausible_figures(tmp_path):
    text = hand_checks(hand_build(tmp_path, 0.0030, 0.0042, -0.0004))
    assert text.startswith("## Hand checks")
    assert "rise_power and fall_power at 96.6 ps and 300 fF" in text
    assert "their difference at the reference point, 96.6 ps and 23.4 fF" in text
    for title in ("### Edge difference at the reference point", "### Edge difference of every cell"):
        assert title in text
    assert "| agstix_inv_1 at slow, rise_power - fall_power |" in text
    assert "Every hand check passes." in text


@pytest.mark.parametrize("capacitance, rise_power, fall_power, failed", [
    (0.0060, 0.0042, -0.0004, "input capacitance"),
    (0.0015, 0.0042, -0.0004, "input capacitance"),
    (0.0030, 0.0042 + 0.432, -0.0004, "energy"),
    (0.0030, -0.432, 0.432, "edge"),
    (0.0030, -0.0004, 0.0042, "edge difference at the reference point"),
    (0.0030, 0.0084, -0.0008, "edge difference at the reference point"),
    (0.0030, 0.0021, -0.0002, "edge difference at the reference point"),
])
def test_hand_checks_stop_the_report_on_a_factor_of_two_or_a_swapped_edge(tmp_path, capacitance, rise_power, fall_power, failed):
    with pytest.raises(AgstixError, match=f"hand check of .*{failed}"):
        hand_checks(hand_build(tmp_path, capacitance, rise_power, fall_power))


def test_a_swap_passes_every_hand_check_but_the_edge_difference(tmp_path):
    with pytest.raises(AgstixError, match=r"hand check of edge difference at the reference point fails"):
        hand_checks(hand_build(tmp_path, 0.0030, -0.0004, 0.0042))


def test_every_cell_lists_a_failing_corner_without_stopping_the_report(tmp_path):
    text = hand_checks(hand_build(tmp_path, 0.0030, 0.0042, -0.0004, slow=(-0.0004, 0.0042)))
    rows = [line for line in text.splitlines() if line.startswith("| agstix_inv_1 at ")]
    assert [row.endswith("| pass |") for row in rows] == [True, False]
    assert rows[1].startswith("| agstix_inv_1 at slow, rise_power - fall_power |") and rows[1].endswith("| **fail** |")
    assert text.rstrip().endswith("Failed: edge difference of every cell.")


def test_hand_checks_need_the_built_liberty(tmp_path):
    build = hand_build(tmp_path, 0.0030, 0.0042, -0.0004)
    for path in (build / "lib").iterdir():
        path.unlink()
    with pytest.raises(AgstixError, match="agstix_typ_1p20V_25C.lib"):
        hand_checks(build)


def test_every_cell_needs_the_liberty_of_each_corner(tmp_path):
    build = hand_build(tmp_path, 0.0030, 0.0042, -0.0004)
    (build / "lib" / "agstix_slow_1p08V_125C.lib").unlink()
    with pytest.raises(AgstixError, match="agstix_slow_1p08V_125C.lib: no such Liberty file"):
        hand_checks(build)
