import shutil
from pathlib import Path

import pytest

from agstix import parasitics
from agstix.parasitics import AGREEMENT, SETTLED, SUPPLY, Figures, ParasiticsError

CASES = Path(__file__).resolve().parent / "cases" / "parasitics"
LIBRARY = CASES / "library.yaml"
CELL, PARTNER = "agstix_probe_1", "sg13g2_probe_1"


def figures(cell, drive, coupling):
    return Figures(cell, drive, drive * 23.4e-15, coupling, 5e-16, 3e-15, 3e-15, 3e-15)


def extracted_folder(tmp_path, case="agstix_probe_1.spice"):
    folder = tmp_path / "extracted"
    folder.mkdir()
    shutil.copy(CASES / case, folder / f"{CELL}.spice")
    shutil.copy(CASES / f"{PARTNER}.spice", folder / f"{PARTNER}.spice")
    return folder


def run_main(tmp_path, folder):
    report = tmp_path / "parasitics.md"
    code = parasitics.main(["--library", str(LIBRARY), "--extracted", str(folder), "--runs", str(tmp_path / "runs"),
                            "-o", str(report)])
    return code, report


# extracted netlists

def test_coupling_and_wiring_sum_every_entry_in_either_order():
    netlist = parasitics.read_extracted(CASES / "split_coupling.spice", CELL)
    assert netlist.coupling("A", "Y") == pytest.approx(9e-17, rel=1e-6, abs=0)
    assert netlist.coupling("Y", "A") == pytest.approx(9e-17, rel=1e-6, abs=0)
    assert netlist.wiring("Y") == pytest.approx(5e-17 + 1.5e-16 + 2e-16 + 4e-17, rel=1e-6, abs=0)


@pytest.mark.parametrize("case, message", [
    ("garbled_value.spice", "capacitance '9e-17f' is not a number"),
    ("unparsed_line.spice", "cannot read 'R0 A Y 100'"),
    ("no_ends.spice", "no complete .subckt"),
])
def test_a_garbled_netlist_is_refused(case, message):
    with pytest.raises(ParasiticsError, match=message):
        parasitics.read_extracted(CASES / case, CELL)


def test_a_netlist_of_another_cell_is_refused():
    with pytest.raises(ParasiticsError, match=f"expected one .subckt {PARTNER}"):
        parasitics.read_extracted(CASES / "agstix_probe_1.spice", PARTNER)


def test_a_missing_coupling_entry_is_refused():
    netlist = parasitics.read_extracted(CASES / "no_coupling.spice", CELL)
    with pytest.raises(ParasiticsError, match="no coupling entry between A and Y"):
        netlist.coupling("A", "Y")


def test_kit_drive_is_the_number_in_the_name():
    assert parasitics.kit_drive("sg13g2_inv_8") == 8
    assert parasitics.kit_drive("sg13g2_buf_16") == 16
    with pytest.raises(ParasiticsError, match="cannot be read"):
        parasitics.kit_drive("sg13g2_inv")


# measurement lines

def transient_line(after_rise=1e-6, after_fall=SUPPLY, rise=-3.6e-15, fall=3.6e-15):
    return f"noise\nagstix transient {rise:.6e} {fall:.6e} {after_rise:.6e} {after_fall:.6e}\nmore noise\n"


def test_edge_capacitance_is_the_delivered_charge_per_volt():
    rising, falling = parasitics.edge_capacitance(transient_line(rise=-3.6e-15, fall=3.0e-15), "probe")
    assert rising == pytest.approx(3.0e-15, rel=1e-6, abs=0)
    assert falling == pytest.approx(2.5e-15, rel=1e-6, abs=0)


def test_no_transient_measurement_is_refused():
    for output in ("", "agstix transient 0 \n"):
        with pytest.raises(ParasiticsError, match="no transient measurement"):
            parasitics.edge_capacitance(output, "probe")


def test_charge_against_the_edge_is_refused():
    with pytest.raises(ParasiticsError, match="against its edge"):
        parasitics.edge_capacitance(transient_line(rise=3.6e-15), "probe")


def test_output_settles_at_the_limit_and_not_past_it():
    limit = SETTLED * SUPPLY
    parasitics.edge_capacitance(transient_line(after_rise=limit * 0.999), "probe")
    parasitics.edge_capacitance(transient_line(after_fall=SUPPLY - limit * 0.999), "probe")
    with pytest.raises(ParasiticsError, match="not settled"):
        parasitics.edge_capacitance(transient_line(after_rise=limit * 1.001), "probe")
    with pytest.raises(ParasiticsError, match="not settled"):
        parasitics.edge_capacitance(transient_line(after_fall=SUPPLY - limit * 1.001), "probe")


def ac_lines(steps=parasitics.AC_STEPS, capacitance=3e-15):
    return "".join(f"agstix ac {SUPPLY * index / steps:.6g} {capacitance:.6e}\n" for index in range(steps + 1))


def test_sweep_integrates_over_the_bias():
    assert parasitics.sweep_capacitance(ac_lines(capacitance=3e-15), "probe") == pytest.approx(3e-15, rel=1e-6, abs=0)


def test_a_short_or_unreadable_sweep_is_refused():
    with pytest.raises(ParasiticsError, match="AC points"):
        parasitics.sweep_capacitance(ac_lines(steps=parasitics.AC_STEPS - 1), "probe")
    with pytest.raises(ParasiticsError, match="unreadable AC point"):
        parasitics.sweep_capacitance(ac_lines() + "agstix ac 0.6\n", "probe")


def test_edges_and_sweep_agree_at_the_limit_and_not_past_it():
    sweep = 3e-15
    for side in (1, -1):
        parasitics.check_agreement(sweep * (1 + side * AGREEMENT * 0.999), sweep, "probe")
        with pytest.raises(ParasiticsError, match="differ by more than"):
            parasitics.check_agreement(sweep * (1 + side * AGREEMENT * 1.001), sweep, "probe")


# verdicts

def test_miss_just_past_the_partners_coupling_per_unit_of_drive_and_not_below():
    partner = figures("sg13g2_inv_8", 8, 8e-17)
    assert parasitics.is_miss(figures("agstix_inv_6", 6, 6e-17 * (1 + 1e-9)), partner)
    assert not parasitics.is_miss(figures("agstix_inv_6", 6, 6e-17 * (1 - 1e-9)), partner)


def test_largest_ratio_is_found_in_either_order():
    low = (figures("agstix_inv_1", 1, 6e-17), figures("sg13g2_inv_1", 1, 7e-17))
    high = (figures("agstix_inv_6", 6, 3e-16), figures("sg13g2_inv_8", 8, 3e-16))
    assert parasitics.largest_ratio([low, high]) is high
    assert parasitics.largest_ratio([high, low]) is high


# whole runs

def test_a_run_writes_a_report_that_marks_the_miss(tmp_path):
    code, report = run_main(tmp_path, extracted_folder(tmp_path))
    assert code == 0
    text = report.read_text()
    assert text.startswith("# Parasitics")
    assert "Generated by `make parasitics` on " in text and " at commit " in text
    assert "| Drive | 1 | 1 |" in text
    assert "| A to Y coupling per unit of drive (fF) | 0.0900 | 0.0700 |" in text
    assert f"1.29 times {PARTNER}'s: **miss**." in text
    assert f"Misses: {CELL}." in text
    # both cells are plain inverters with the kit's sizes, so their input capacitance is near sg13g2_inv_1's
    row = next(line for line in text.splitlines() if line.startswith("| Input capacitance, mean (fF)"))
    values = [float(value) for value in row.strip("|").split("|")[1:]]
    assert all(2.5 < value < 4.0 for value in values)


@pytest.mark.parametrize("case, message", [
    (None, f"{CELL}.spice is missing"),
    ("garbled_value.spice", "is not a number"),
    ("no_coupling.spice", "no coupling entry between A and Y"),
    ("unknown_model.spice", "cannot read 'X0 Y A VDD VDD nokit_pmos"),
])
def test_a_failed_input_stops_the_run_and_writes_no_report(tmp_path, capsys, case, message):
    folder = extracted_folder(tmp_path)
    if case is None:
        (folder / f"{CELL}.spice").unlink()
    else:
        shutil.copy(CASES / case, folder / f"{CELL}.spice")
    code, report = run_main(tmp_path, folder)
    assert code == 2
    assert message in capsys.readouterr().err
    assert not report.exists()


def test_ngspice_without_a_measurement_stops_the_run_and_writes_no_report(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(parasitics, "run_ngspice", lambda *args: "ngspice ran, and measured nothing\n")
    code, report = run_main(tmp_path, extracted_folder(tmp_path))
    assert code == 2
    assert "no transient measurement" in capsys.readouterr().err
    assert not report.exists()


def test_a_missing_ngspice_stops_the_run(tmp_path, capsys):
    report = tmp_path / "parasitics.md"
    code = parasitics.main(["--library", str(LIBRARY), "--extracted", str(extracted_folder(tmp_path)),
                            "--runs", str(tmp_path / "runs"), "--ngspice", "nongspice", "-o", str(report)])
    assert code == 2
    assert "nongspice" in capsys.readouterr().err
    assert not report.exists()


def test_names_lists_cells_then_partners(capsys):
    assert parasitics.main(["--library", str(LIBRARY), "--names"]) == 0
    assert capsys.readouterr().out.split() == [CELL, PARTNER]


def test_names_leave_out_buffer_rows(capsys):
    assert parasitics.main(["--library", str(CASES / "library_with_buffer.yaml"), "--names"]) == 0
    assert capsys.readouterr().out.split() == [CELL, PARTNER]
