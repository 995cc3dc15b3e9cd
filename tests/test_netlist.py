import math
import os
import re
import shutil
import subprocess
from dataclasses import replace
from fractions import Fraction
from pathlib import Path

import pytest

from agstix import build, cli, netlist, rules, stick, synthesis
from agstix.circuit import NMOS, PMOS, Circuit, Device
from agstix.errors import AgstixError
from agstix.template import Template

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "netlist"
LIBRARY = ROOT / "cells" / "library.yaml"
STARTING = Path(__file__).resolve().parent / "cases" / "library" / "starting.yaml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_CDL = KIT / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"


@pytest.fixture(scope="module")
def template():
    return Template(rules.load(ROOT / "rules" / "sg13g2.yaml"))


@pytest.fixture(scope="module")
def library():
    return netlist.load_library(LIBRARY)


def write_cdl(cell, path, library_path=LIBRARY):
    path.write_text(build.make(netlist.resolve(cell, library_path)).cdl())
    return path


@pytest.fixture(scope="module")
def written(tmp_path_factory, library):
    folder = tmp_path_factory.mktemp("cdl")
    return {cell: write_cdl(cell, folder / f"{cell}.cdl") for cell in library}


# cell table
KIT_FAMILY = {"inv": "inv", "buf": "buf", "clkbuf": "buf"}
OUTPUT = {"inv": "Y", "buf": "X", "clkbuf": "X"}


def test_library_lists_the_first_release(library):
    assert sorted(library) == ["agstix_buf_6", "agstix_clkbuf_8", "agstix_inv_1", "agstix_inv_6"]
    assert library["agstix_inv_1"]["stages"] == [{"wp": 1120, "wn": 660}]
    assert library["agstix_inv_6"]["stages"] == [{"wp": 8880, "wn": 5240}]
    assert library["agstix_buf_6"]["stages"] == [{"wp": 3240, "wn": 2020}, {"wp": 9720, "wn": 6080}]
    assert library["agstix_clkbuf_8"]["stages"] == [{"wp": 3200, "wn": 2000}, {"wp": 9600, "wn": 6000}]
    assert all(entry["l"] == 130 for entry in library.values())


def test_starting_sizes_are_drive_units_of_the_kit_ratio_with_a_quarter_first_stage():
    for entry in netlist.load_library(STARTING).values():
        assert entry["sizing"] == "starting"
        output = entry["stages"][-1]
        assert (output["wp"], output["wn"]) == (entry["drive"] * 1120, entry["drive"] * 740)
        if len(entry["stages"]) == 2:
            first = entry["stages"][0]
            assert (4 * first["wp"], 4 * first["wn"]) == (output["wp"], output["wn"])


def test_partners_are_the_nearest_kit_drive_on_a_log_scale(library):
    text = KIT_CDL.read_text()
    for entry in library.values():
        family = KIT_FAMILY[entry["function"]]
        kit_drives = sorted(int(drive) for drive in re.findall(rf"^\.SUBCKT sg13g2_{family}_(\d+) ", text, re.M))
        assert kit_drives[:4] == [1, 2, 4, 8]
        nearest = min(kit_drives, key=lambda drive: abs(math.log(drive / entry["drive"])))
        assert entry["partner"] == f"sg13g2_{family}_{nearest}"
        lower = [drive for drive in kit_drives if drive < entry["drive"]]
        if entry["drive"] in kit_drives:
            assert entry["lower_partner"] is None
        else:
            assert entry["lower_partner"] == f"sg13g2_{family}_{lower[-1]}"


def test_cdl_finger_counts_follow_the_preferred_rule(written, library, template):
    for name, entry in library.items():
        circuit = netlist.read_cdl(written[name], name, template)
        for gate, stage in zip(netlist.FUNCTIONS[entry["function"]], entry["stages"]):
            counts = {device.fingers for device in circuit.devices if device.gate == gate}
            assert counts == {stick.preferred_fingers([("p", stage["wp"]), ("n", stage["wn"])], template)}, (name, gate)


@pytest.mark.parametrize("case, message", [
    ("library_garbled.yaml", "not readable YAML"),
    ("library_missing_field.yaml", "lacks partner"),
    ("library_text_size.yaml", "wp must be a number"),
])
def test_bad_library_is_refused(case, message):
    with pytest.raises(AgstixError, match=message):
        netlist.load_library(CASES / case)


@pytest.mark.parametrize("field, value, nm", [("l", 0.13, 130), ("l", 10, 10_000), ("wn", 0.15, 150), ("wp", 1000, 1_000_000)])
def test_the_kit_range_takes_its_own_ends(tmp_path, field, value, nm):
    text = (ROOT / "tests" / "cases" / "library" / "l_in_nanometres.yaml").read_text().replace("l: 130", "l: 0.13")
    if field == "l":
        text = text.replace("l: 0.13", f"l: {value}")
    else:
        text = text.replace(f"{field}: {'6.72' if field == 'wp' else '3.96'}", f"{field}: {value}")
    (tmp_path / "library.yaml").write_text(text)
    entry = netlist.load_library(tmp_path / "library.yaml")["agstix_inv_6"]
    assert (entry["l"] if field == "l" else entry["stages"][0][field]) == nm


def test_missing_library_is_refused(tmp_path):
    with pytest.raises(AgstixError, match="does not exist"):
        netlist.load_library(tmp_path / "library.yaml")


# names
def test_resolve_takes_full_and_short_names():
    assert netlist.resolve("agstix_inv_6", LIBRARY).name == "agstix_inv_6"
    assert netlist.resolve("inv_6", LIBRARY).name == "agstix_inv_6"
    assert netlist.resolve("inv_6", LIBRARY).scale == 1
    assert netlist.resolve("inv_6", LIBRARY).row == "agstix_inv_6"


def test_unknown_cell_lists_the_known_cells():
    with pytest.raises(AgstixError, match="unknown cell inv; .* has agstix_buf_6, agstix_clkbuf_8, agstix_inv_1, agstix_inv_6"):
        netlist.resolve("inv", LIBRARY)


@pytest.mark.parametrize("drive, row", [(2, 1), (3, 6), (5, 6), (7, 6), (16, 6)])
def test_other_drives_scale_the_nearest_row_on_a_log_scale(drive, row):
    spec = netlist.resolve(f"inv_{drive}", LIBRARY)
    assert (spec.name, spec.drive, spec.scale) == (f"agstix_inv_{drive}", drive, Fraction(drive, row))
    assert spec.source.endswith(f"agstix_inv_{row} scaled to drive {drive}")
    assert spec.row == f"agstix_inv_{row}"
    assert spec.counts == {}


def test_nearest_drive_takes_the_lower_on_a_tie_in_either_order():
    # 2 lies as far from 1 as from 4 on a log scale
    assert netlist.nearest_drive(2, [1, 4]) == 1
    assert netlist.nearest_drive(2, [4, 1]) == 1
    assert netlist.nearest_drive(3, [1, 4]) == 4
    assert netlist.nearest_drive(3, [4, 1]) == 4


def test_a_listed_row_keeps_its_finger_override():
    spec = netlist.resolve("inv_6", CASES / "library_uneven.yaml")
    assert spec.counts == {"A": 6}
    assert netlist.resolve("inv_7", CASES / "library_uneven.yaml").counts == {}


# fingers
def test_uneven_totals_are_drawn_and_netlisted_alike(tmp_path, template):
    circuit = netlist.read_cdl(write_cdl("inv_6", tmp_path / "inv_6.cdl", CASES / "library_uneven.yaml"),
                               "agstix_inv_6", template)
    assert circuit.device("Mp").w == 5640
    assert circuit.device("Mn").w == 4410


# CDL view
def test_cdl_reads_back_to_the_library(written, library, template):
    for cell, path in written.items():
        circuit = netlist.read_cdl(path, cell, template)
        entry = library[cell]
        output = OUTPUT[entry["function"]]
        assert circuit.name == cell
        assert circuit.ports == (output, "A", "VDD", "VSS")
        assert circuit.directions == {output: "O", "A": "I", "VDD": "B", "VSS": "B"}
        if entry["function"] == "inv":
            stages = [("Mp", "Mn", "A", output)]
        else:
            stages = [("Mp_first", "Mn_first", "A", "inner"), ("Mp_output", "Mn_output", "inner", output)]
        assert len(circuit.devices) == 2 * len(stages)
        for (p_name, n_name, gate, drain), stage in zip(stages, entry["stages"]):
            p, n = circuit.device(p_name), circuit.device(n_name)
            assert (p.model, p.drain, p.gate, p.source, p.bulk) == (PMOS, drain, gate, "VDD", "VDD")
            assert (n.model, n.drain, n.gate, n.source, n.bulk) == (NMOS, drain, gate, "VSS", "VSS")
            assert (p.w, n.w, p.l, n.l) == (stage["wp"], stage["wn"], 130, 130)
        # the output PMOS sets the count: as few fingers as the P row holds, an even number above one
        least = -(-circuit.device(stages[-1][0]).w // template.max_finger("p"))
        assert circuit.device(stages[-1][0]).fingers == (least if least == 1 else least + least % 2)


def test_finger_widths_sum_to_the_netlist_w(written, library, template):
    for cell, path in written.items():
        circuit = netlist.read_cdl(path, cell, template)
        built = build.make(netlist.resolve(cell, LIBRARY))
        for device in circuit.devices:
            drawn = [finger.w for row in (built.diagram.p, built.diagram.n) for finger in row if finger.device == device.name]
            assert len(drawn) == device.fingers and sum(drawn) == device.w, (cell, device.name)


def test_cdl_is_written_in_the_kit_form(written):
    assert written["agstix_inv_6"].read_text().splitlines() == [
        "* Generated by agstix from cells/library.yaml",
        ".SUBCKT agstix_inv_6 Y A VDD VSS",
        "*.PININFO A:I Y:O VDD:B VSS:B",
        "Mp Y A VDD VDD sg13_lv_pmos m=1 w=8.88u l=130.00n ng=8",
        "Mn Y A VSS VSS sg13_lv_nmos m=1 w=5.24u l=130.00n ng=8",
        ".ENDS",
    ]


def kit_subcircuit(text, cell):
    """The .SUBCKT line, the PININFO line and the device lines of one subcircuit."""
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.split()[:2] == [".SUBCKT", cell]))
    end = lines.index(".ENDS", start)
    body = lines[start + 1:end]
    pininfo = [line for line in body if line.startswith("*.PININFO")]
    devices = [line for line in body if not line.startswith("*")]
    assert len(pininfo) == 1 and len(devices) + 1 == len(body), (cell, body)
    return lines[start], pininfo[0], devices


def shape(line):
    """The token pattern of a device line: name letter, four nets, the model, then each key with its number's form."""
    tokens = line.split()
    assert re.fullmatch(r"M\w+", tokens[0]) and all(re.fullmatch(r"\w+", net) for net in tokens[1:5]), line
    return ("M", "net", "net", "net", "net", tokens[5], *(re.sub(r"\d+", "9", token) for token in tokens[6:]))


@pytest.mark.parametrize("cell", ["agstix_inv_1", "agstix_inv_6", "agstix_buf_6", "agstix_clkbuf_8"])
def test_subckt_and_pininfo_have_the_form_of_the_kit_partner(written, library, cell):
    kit_subckt, kit_pininfo, _ = kit_subcircuit(KIT_CDL.read_text(), library[cell]["partner"])
    subckt, pininfo, _ = kit_subcircuit(written[cell].read_text(), cell)
    assert subckt.split()[:2] == [".SUBCKT", cell]
    assert subckt.split()[2:] == kit_subckt.split()[2:]
    assert pininfo == kit_pininfo


def test_device_lines_have_the_form_of_the_kit_buffer(written):
    _, _, kit_devices = kit_subcircuit(KIT_CDL.read_text(), "sg13g2_buf_8")
    kit_shapes = {shape(line) for line in kit_devices}
    assert {shape[6:] for shape in kit_shapes} == {("m=9", "w=9.9u", "l=9.9n", "ng=9")}
    assert {shape[5] for shape in kit_shapes} == {NMOS, PMOS}
    for cell, path in written.items():
        _, _, devices = kit_subcircuit(path.read_text(), cell)
        assert devices and all(shape(line) in kit_shapes for line in devices), (cell, devices)


def test_a_drive_off_the_table_keeps_every_digit_of_the_grid():
    text = build.make(netlist.resolve("buf_3", STARTING)).cdl()
    assert "Mn_first inner A VSS VSS sg13_lv_nmos m=1 w=0.555u l=130.00n ng=1" in text.splitlines()


@pytest.mark.parametrize("nm, text", [(1680, "1.68u"), (555, "0.555u"), (1000, "1.00u"), (11840, "11.84u"), (5, "0.005u")])
def test_widths_are_written_in_micrometres_and_read_back(nm, text):
    assert netlist.microns(nm) == text
    assert netlist._value("case", 1, "w", text) == nm


def folded(spec, template):
    return stick.fold(synthesis.read_module(netlist.module(spec), spec.scale, spec.name, template.rules), template, spec.counts)


def test_every_table_cell_reads_back_to_its_folded_devices(library, template):
    for cell in library:
        devices = folded(netlist.resolve(cell, LIBRARY), template)
        circuit = netlist.read_cdl(netlist.cdl_text(devices, "the test", template.grid), cell, template)
        assert (circuit.name, circuit.ports, circuit.directions) == (cell, devices.ports, devices.directions)
        assert circuit.devices == devices.devices
        assert all(device.name.startswith("M") for device in circuit.devices)


def probe(**change):
    device = Device("Mn", NMOS, "Y", "A", "VSS", "VSS", w=1110, l=130, fingers=2)
    return Circuit("case_inv", ("Y", "A", "VDD", "VSS"), {"Y": "O", "A": "I", "VDD": "B", "VSS": "B"},
                   (replace(device, **change),))


def test_the_writer_takes_a_finger_of_whole_grid_steps(template):
    assert "Mn Y A VSS VSS sg13_lv_nmos m=1 w=1.11u l=130.00n ng=2" in netlist.cdl_text(probe(), "case", template.grid)


@pytest.mark.parametrize("change, message", [
    ({"w": 1112}, "w=1112 nm in 2 fingers, which is not a whole multiple of the 5 nm grid"),
    ({"w": 1115}, "w=1115 nm in 2 fingers, which is not a whole multiple of the 5 nm grid"),
    ({"w": 1110, "fingers": 4}, "w=1110 nm in 4 fingers"),
    ({"w": None}, "has w=None"),
    ({"l": None}, "has l=None"),
    ({"fingers": None}, "has ng=None"),
    ({"fingers": 0}, "has ng=0"),
    ({"name": "xn"}, "named M and its instance name"),
    ({"model": "sg13_hv_nmos"}, "uses the model sg13_hv_nmos"),
])
def test_the_writer_refuses_a_device_off_the_grid_or_without_a_parameter(template, change, message):
    with pytest.raises(AgstixError, match=message):
        netlist.cdl_text(probe(**change), "case", template.grid)


def test_netlist_command_writes_the_build_views(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["netlist", "inv_1", "agstix_inv_6"]) == 0
    assert sorted(path.name for path in (tmp_path / "build" / "views" / "cdl").iterdir()) == ["agstix_inv_1.cdl", "agstix_inv_6.cdl"]


def test_an_override_that_does_not_fit_leaves_the_old_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = tmp_path / "build" / "views" / "cdl" / "agstix_inv_6.cdl"
    path.parent.mkdir(parents=True)
    path.write_text("old\n")
    assert cli.main(["--library", str(CASES / "library_one_finger.yaml"), "netlist", "inv_6"]) == 2
    assert path.read_text() == "old\n"
    assert [entry.name for entry in path.parent.iterdir()] == ["agstix_inv_6.cdl"]


def test_an_override_that_does_not_fit_is_refused():
    with pytest.raises(AgstixError, match="wider than the 1240 nm"):
        build.make(netlist.resolve("inv_6", CASES / "library_one_finger.yaml"))


def test_unknown_cell_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["netlist", "inv_1", "nand_5"]) == 2
    assert not (tmp_path / "build").exists()


# CDL reader
def test_reader_takes_kit_style_lines(template):
    circuit = netlist.read_cdl(CASES / "inverter.cdl", "case_inv", template)
    assert circuit.directions == {"Y": "O", "A": "I", "VDD": "B", "VSS": "B"}
    assert (circuit.device("MP0").w, circuit.device("MN0").w, circuit.device("MN0").l) == (1120, 740, 130)


def test_reader_takes_the_kit_inverter(template):
    circuit = netlist.read_cdl(KIT_CDL, "sg13g2_inv_8", template)
    assert circuit.ports == ("Y", "A", "VDD", "VSS")
    assert (circuit.device("MP0").w, circuit.device("MN0").w, circuit.device("MN0").fingers) == (8960, 5920, 8)


@pytest.mark.parametrize("case, message", [
    ("hv_device.cdl", "unknown device model sg13_hv_nmos"),
    ("narrow_finger.cdl", "140 nm is narrower than the kit's minimum of 150 nm"),
    ("wide_finger.cdl", "2000 nm is wider than the .* nm that the P row holds"),
    ("off_grid_finger.cdl", "fingers of 937.5 nm .* not a whole multiple of the 5 nm grid"),
    ("multiplier.cdl", "m=2"),
    ("pininfo_missing_entry.cdl", "port VSS of case_inv has no \\*.PININFO entry"),
    ("pininfo_absent.cdl", "has no \\*.PININFO line"),
    ("missing_port.cdl", "PININFO names VSS, which is not a port"),
    ("unparsed_line.cdl", "line 6: cannot parse 'R1 Y VSS 1k'"),
    ("garbled_width.cdl", "w=0.74um is not a number"),
    ("no_ends.cdl", "has no .ENDS"),
    ("kit_off_grid_width.cdl", "line 6: MN0 has fingers of 742 nm .* not a whole multiple of the 5 nm grid"),
    ("kit_missing_length.cdl", "line 5: MP0 has no l"),
])
def test_bad_cdl_is_refused(template, case, message):
    with pytest.raises(AgstixError, match=message):
        netlist.read_cdl(CASES / case, "case_inv", template)


def test_missing_cdl_or_subcircuit_is_refused(tmp_path, template):
    with pytest.raises(AgstixError, match="does not exist"):
        netlist.read_cdl(tmp_path / "none.cdl", "case_inv", template)
    with pytest.raises(AgstixError, match="has no subcircuit agstix_inv_1"):
        netlist.read_cdl(CASES / "inverter.cdl", "agstix_inv_1", template)


# simulation
DECK = """* agstix_inv_1 DC operating points
.lib {models} mos_tt
.include agstix_inv_1.cdl
vdd vdd 0 1.2
va a 0 0
x1 y a vdd 0 agstix_inv_1
.control
set num_threads=1
op
let low = v(y)
set output_low = "$&low"
alter va dc = 1.2
op
let high = v(y)
set output_high = "$&high"
echo "agstix output $output_low $output_high"
.endc
.end
"""


def test_kit_ngspice_switches_the_inverter(written, tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    # The kit's models define sg13_lv_nmos and sg13_lv_pmos as subcircuits, so the deck calls each M line
    # as an X line, as the kit's own SPICE view does.
    text = written["agstix_inv_1"].read_text()
    assert len(re.findall(r"^M", text, re.M)) == 2
    (tmp_path / "agstix_inv_1.cdl").write_text(re.sub(r"^M", "XM", text, flags=re.M))
    (tmp_path / "deck.sp").write_text(DECK.format(models=KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"))
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    run = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=120)
    found = re.search(r"^agstix output (\S+) (\S+)$", run.stdout, re.M)
    if run.returncode or not found:
        pytest.fail(f"ngspice did not simulate the inverter (exit {run.returncode}):\n{run.stdout}\n{run.stderr}")
    low_input, high_input = float(found.group(1)), float(found.group(2))
    assert low_input > 1.19
    assert abs(high_input) < 0.01
