import math
import os
import re
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

from agstix import build, cli, netlist, rules, stick
from agstix.circuit import NMOS, PMOS
from agstix.errors import AgstixError
from agstix.template import Template

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "netlist"
LIBRARY = ROOT / "cells" / "library.yaml"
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
    assert library["agstix_inv_1"]["stages"] == [{"wp": 1120, "wn": 740}]
    assert library["agstix_inv_6"]["stages"] == [{"wp": 6720, "wn": 4440}]
    assert library["agstix_buf_6"]["stages"] == [{"wp": 1680, "wn": 1110}, {"wp": 6720, "wn": 4440}]
    assert library["agstix_clkbuf_8"]["stages"] == [{"wp": 2240, "wn": 1480}, {"wp": 8960, "wn": 5920}]
    assert all(entry["l"] == 130 for entry in library.values())


def test_starting_sizes_are_drive_units_of_the_kit_ratio_with_a_quarter_first_stage(library):
    for entry in library.values():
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
    assert circuit.device("xp").w == 5640
    assert circuit.device("xn").w == 4410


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
            stages = [("xp", "xn", "A", output)]
        else:
            stages = [("xp_first", "xn_first", "A", "inner"), ("xp_output", "xn_output", "inner", output)]
        assert len(circuit.devices) == 2 * len(stages)
        for (p_name, n_name, gate, drain), stage in zip(stages, entry["stages"]):
            p, n = circuit.device(p_name), circuit.device(n_name)
            assert (p.model, p.drain, p.gate, p.source, p.bulk) == (PMOS, drain, gate, "VDD", "VDD")
            assert (n.model, n.drain, n.gate, n.source, n.bulk) == (NMOS, drain, gate, "VSS", "VSS")
            assert (p.w, n.w, p.l, n.l) == (stage["wp"], stage["wn"], 130, 130)
        assert circuit.device(stages[-1][0]).fingers == library[cell]["drive"]


def test_finger_widths_sum_to_the_netlist_w(written, library, template):
    for cell, path in written.items():
        circuit = netlist.read_cdl(path, cell, template)
        built = build.make(netlist.resolve(cell, LIBRARY))
        for device in circuit.devices:
            drawn = [finger.w for row in (built.diagram.p, built.diagram.n) for finger in row if finger.device == device.name]
            assert len(drawn) == device.fingers and sum(drawn) == device.w, (cell, device.name)


def test_cdl_has_header_and_pininfo_after_the_subckt(written):
    lines = written["agstix_inv_6"].read_text().splitlines()
    assert lines[0] == "* Generated by agstix from cells/library.yaml"
    start = next(index for index, line in enumerate(lines) if line.startswith(".SUBCKT"))
    assert lines[start:start + 3] == [".SUBCKT agstix_inv_6", "+ Y A VDD VSS ", "*.PININFO Y:O A:I VDD:B VSS:B"]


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
    shutil.copy(written["agstix_inv_1"], tmp_path / "agstix_inv_1.cdl")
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
