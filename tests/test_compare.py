import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from agstix import char, compare, extract, handcheck, spice
from agstix.cli import main
from agstix.compare import CompareError, Comparison, Figures
from agstix.errors import AgstixError
from test_char import row_output, states_output

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CASES = Path(__file__).parent / "cases" / "compare"
TYP = char.Corner("typ", "tt", 1.2, 25.0, "agstix_typ_1p20V_25C")
FIGURE_LINE = re.compile(r"[a-zA-Z_]+ = [-+]?\d+(\.\d+)?(e[-+]?\d+)?")


def built(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make build first")
    return path


def sample(name="agstix_inv_6", drive=6, energy=0.12, rise=0.11, fall=0.10, slew=0.1, capacitance=0.0175):
    """Figures in the characteriser's units: ns, pF and pJ."""
    return Figures(name, drive, "typ", 1.2, 0.1404, {"rise": rise, "fall": fall}, {"rise": slew, "fall": slew * 0.9},
                   capacitance, energy, 300.0)


def found(rows, name):
    return next(row for row in rows if row.name == name)


# the rows and the win

def test_a_kit_cell_compared_with_itself_does_not_win(tmp_path):
    built(BUILD / "extracted" / "sg13g2_inv_1.spice")
    kit = compare.kit_cell("sg13g2_inv_1", "inv", BUILD)
    first = compare.measure(kit, TYP, tmp_path / "first")
    second = compare.measure(kit, TYP, tmp_path / "second")
    assert first == second
    energy = found(compare.rows(first, second, clock=False), "energy")
    assert energy.value == 1.0 and not energy.met
    assert found(compare.rows(first, second, clock=False), "delay").met
    assert not compare.wins(first, second)


def test_lower_energy_wins_in_either_order():
    lower, higher = sample(energy=0.119), sample(name="sg13g2_inv_6", energy=0.12)
    assert compare.wins(lower, higher)
    assert not compare.wins(higher, lower)


def test_a_drive_between_the_kits_is_compared_as_it_is_on_the_same_load():
    cell = sample(drive=6, energy=0.12, capacitance=0.0170)
    partner = sample(name="sg13g2_inv_8", drive=8, energy=0.125, capacitance=0.0238)
    rows = compare.rows(cell, partner, clock=False)
    assert found(rows, "energy").value == pytest.approx(0.12 / 0.125)
    assert found(rows, "capacitance").value == pytest.approx(0.0170 / 0.0238)
    assert compare.wins(cell, partner)
    assert not compare.wins(cell, dataclasses.replace(partner, energy=0.12))


def test_cells_on_different_loads_are_refused_in_either_order():
    cell = sample(drive=6)
    own = dataclasses.replace(sample(name="sg13g2_inv_8", drive=8), load=0.1872)
    for first, second in ((cell, own), (own, cell)):
        with pytest.raises(CompareError, match="both must drive the same load"):
            compare.rows(first, second, clock=False)


@pytest.mark.parametrize("figure", ["delay", "slew"])
def test_the_slower_edge_decides_in_either_order(figure):
    early_fall = {"delay": {"rise": 0.12, "fall": 0.10}, "slew": {"rise": 0.12, "fall": 0.10}}[figure]
    even = {"rise": 0.11, "fall": 0.11}
    one = dataclasses.replace(sample(), **{figure: early_fall})
    other = dataclasses.replace(sample(name="sg13g2_inv_6"), **{figure: even})
    assert found(compare.rows(one, other, clock=False), figure).value == pytest.approx(0.12 / 0.11)
    assert not found(compare.rows(one, other, clock=False), figure).met
    assert found(compare.rows(other, one, clock=False), figure).met


def test_a_delay_just_past_the_partners_loses():
    partner = sample(name="sg13g2_inv_6", energy=0.13)
    assert compare.wins(sample(rise=0.11), partner)
    assert not compare.wins(sample(rise=0.11 * (1 + 1e-9)), partner)


def test_the_clock_row_holds_the_spread_to_five_percent():
    partner = sample(name="sg13g2_buf_6")
    assert found(compare.rows(sample(rise=0.105, fall=0.1), partner, clock=True), "clock").met
    assert not found(compare.rows(sample(rise=0.10501, fall=0.1), partner, clock=True), "clock").met
    assert not found(compare.rows(sample(rise=0.1, fall=0.10501), partner, clock=True), "clock").met


def test_a_drive_6_cell_that_is_slower_on_its_own_load_does_not_win():
    """agstix_inv_6 at its first sizes beside sg13g2_inv_8 on 140.4 fF at typ: less energy, more delay."""
    cell = sample(drive=6, energy=0.1210, rise=0.1136, fall=0.1090)
    partner = sample(name="sg13g2_inv_8", drive=8, energy=0.1298, rise=0.0982, fall=0.0893)
    losing = Comparison(cell, partner, None, clock=False)
    assert not losing.win
    assert found(losing.rows(), "delay").value == pytest.approx(0.1136 / 0.0982)
    assert found(losing.rows(), "energy").value == pytest.approx(0.1210 / 0.1298)
    faster = dataclasses.replace(cell, delay={"rise": 0.0981, "fall": 0.0950})
    assert Comparison(faster, partner, None, clock=False).win


def test_the_win_needs_both_figures_in_either_order():
    partner = sample(name="sg13g2_inv_6", energy=0.12, rise=0.11)
    cheaper_slower = sample(energy=0.119, rise=0.111)
    dearer_faster = sample(energy=0.121, rise=0.109)
    for cell in (cheaper_slower, dearer_faster):
        assert not Comparison(cell, partner, None, clock=False).win
        assert not Comparison(partner, cell, None, clock=False).win
    assert Comparison(sample(energy=0.119, rise=0.109), partner, None, clock=False).win
    assert not Comparison(partner, sample(energy=0.119, rise=0.109), None, clock=False).win


def test_every_kit_cell_of_a_comparison_drives_the_cells_own_load(tmp_path):
    cell = dataclasses.replace(compare.netlist_info("agstix_inv_1", CASES / "extracted" / "agstix_inv_1.spice"),
                               name="agstix_inv_6", drive=6)
    kits = [dataclasses.replace(cell, name=f"sg13g2_inv_{drive}", drive=drive) for drive in (8, 4)]
    jobs = compare.plan(cell, kits[0], kits[1], TYP, tmp_path)
    assert sorted(jobs) == ["cell", "kit", "lower"]
    assert {job.load for job in jobs.values()} == {compare.reference_load(6)}
    assert compare.reference_load(6) == pytest.approx(0.1404)


# energy per transition against the hand model

def test_energy_per_transition_at_the_largest_load_is_near_the_hand_figure(tmp_path):
    """The hand figure is half of C_load V^2, of the output's and inner nodes' own capacitance times V^2 and of
    C_in V^2 for the input's driver, each capacitance as agstix.handcheck counts it. It leaves out the crowbar
    current, which stays within a few percent of C_load V^2 here."""
    extracted = built(BUILD / "extracted" / "agstix_inv_1.spice")
    cdl = built(BUILD / "views" / "cdl" / "agstix_inv_1.cdl")
    load = max(char.load_index(1))
    measured = compare.measure(compare.netlist_info("agstix_inv_1", extracted), TYP, tmp_path, load=load)

    model = handcheck.load_model("agstix_inv_1", cdl, extracted, handcheck.KIT, handcheck.CORNERS["typ"])
    energies = handcheck.hand_energies(model, load * 1e-12)
    input_energy = model.capacitance(model.input).total * model.supply ** 2
    hand = (energies.rise + energies.fall + input_energy) / 2
    assert measured.energy * 1e-12 == pytest.approx(hand, rel=0.1)

    # C_load V^2 / 2 is nearly all of it at this load, so the cell's own share is also held to the band of the
    # hand check of input capacitance, where a lost C_in V^2 or a lost internal share falls outside
    share = (measured.energy * 1e-12 - energies.load_energy / 2) / (hand - energies.load_energy / 2)
    assert handcheck.CAPACITANCE_BAND[0] <= share <= handcheck.CAPACITANCE_BAND[1], share


# refused inputs

def build_folder(tmp_path, cell="extracted/agstix_inv_1.spice", partner="extracted/sg13g2_inv_1.spice"):
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    for case, name in ((cell, "agstix_inv_1"), (partner, "sg13g2_inv_1")):
        if case:
            shutil.copy(CASES / case, folder / f"{name}.spice")
    gds = tmp_path / "build" / "gds" / "agstix_inv_1.gds"
    gds.parent.mkdir()
    gds.write_bytes(b"stand-in layout")
    extract.digest_path("agstix_inv_1", tmp_path / "build").write_text(f"{extract.sha256(gds)}  {gds}\n")
    return tmp_path / "build"


def one_error_line(capsys) -> str:
    error = capsys.readouterr().err
    assert error.startswith("agstix: error: ") and error.count("\n") == 1 and "Traceback" not in error, error
    return error


def test_a_missing_netlist_stops_the_comparison(tmp_path, capsys):
    build = build_folder(tmp_path, cell=None)
    with pytest.raises(AgstixError, match="agstix_inv_1.spice is missing; run `agstix extract agstix_inv_1 --out"):
        compare.subjects("inv_1", build)
    assert main(["compare", "inv_1", "--build", str(build)]) == 2
    assert "is missing" in one_error_line(capsys)


def test_a_garbled_netlist_stops_the_comparison(tmp_path, capsys):
    build = build_folder(tmp_path, cell="garbled/agstix_inv_1.spice")
    with pytest.raises(spice.SpiceError, match="cannot read"):
        compare.subjects("inv_1", build)
    assert main(["compare", "inv_1", "--build", str(build)]) == 2
    assert "cannot read" in one_error_line(capsys)


def test_a_kit_cell_of_another_function_is_refused(tmp_path):
    with pytest.raises(CompareError, match="not a kit inv cell"):
        compare.kit_cell("sg13g2_buf_8", "inv", tmp_path)
    with pytest.raises(CompareError, match="not a kit buf cell"):
        compare.kit_cell("sg13g2_ebufn_2", "clkbuf", tmp_path)
    with pytest.raises(AgstixError, match="has no MACRO sg13g2_inv_99"):
        compare.kit_cell("sg13g2_inv_99", "inv", tmp_path)


def fake_ngspice(monkeypatch, output):
    """ngspice replaced in both modules that run it, with the point and state lines of the characteriser's tests."""
    decks = []

    def run(deck, folder, netlist, ngspice="ngspice"):
        decks.append(deck)
        return output(deck)

    monkeypatch.setattr(char, "run_ngspice", run)
    monkeypatch.setattr(compare, "run_ngspice", run)
    return decks


def good_output(deck):
    return states_output() if "leakage" in deck else row_output([0.0234])


@pytest.mark.parametrize("output, message", [
    (lambda deck: states_output() if "leakage" in deck else "agstix point 0.0234e-12 one two\n", "expected a load and 12 figures"),
    (lambda deck: states_output() if "leakage" in deck else "ngspice chatter\n", "printed 0 of the 1 points"),
    (lambda deck: "agstix state 0 3.7E-11 1.2\n" if "leakage" in deck else row_output([0.0234]), "printed 1 of the 2 input states"),
], ids=["garbled point", "no point", "one state"])
def test_garbled_or_incomplete_ngspice_output_stops_the_comparison(tmp_path, monkeypatch, capsys, output, message):
    build = build_folder(tmp_path)
    fake_ngspice(monkeypatch, output)
    found = compare.subjects("inv_1", build)
    with pytest.raises(char.CharError, match=message):
        compare.run([compare.plan(found.cell, found.kit, found.lower, TYP, tmp_path / "runs")], 1)
    assert main(["compare", "inv_1", "--build", str(build), "--corners", "typ", "--jobs", "1"]) == 2
    assert message in one_error_line(capsys)


def test_the_command_prints_the_rows_and_the_win(tmp_path, monkeypatch, capsys):
    fake_ngspice(monkeypatch, good_output)
    assert main(["compare", "inv_1", "--build", str(build_folder(tmp_path)), "--corners", "typ", "--jobs", "1"]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"energy per transition +< 1 +1\.000 unmet", printed), printed
    assert "agstix_inv_1 does not win over sg13g2_inv_1 at typ" in printed


# bench mode

def bench_environment(monkeypatch, tmp_path, netlist=CASES / "extracted" / "agstix_inv_1.spice"):
    header = tmp_path / "header.spice"
    header.write_text(f"* typ\n.lib {spice.MODELS} mos_tt\n.temp 25\n.param vdd=1.2\n")
    folder = tmp_path / "run"
    folder.mkdir()
    values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "typ",
              "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25"}
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))
    return header


def test_a_bench_deck_takes_signoffs_header_for_its_models():
    deck = char.row_deck(compare.netlist_info("agstix_inv_1", CASES / "extracted" / "agstix_inv_1.spice"), TYP, 0.0966, (0.0234,))
    changed = compare.with_header(deck, Path("/run/header.spice"))
    assert ".include /run/header.spice" in changed.splitlines()
    assert not re.search(r"^\.(lib|temp) ", changed, re.M)
    with pytest.raises(CompareError, match="0 .lib and 0 .temp lines"):
        compare.with_header(changed, Path("/run/header.spice"))


def test_the_bench_prints_the_figures_of_the_spec_rows(tmp_path, monkeypatch, capsys):
    header = bench_environment(monkeypatch, tmp_path)
    decks = fake_ngspice(monkeypatch, good_output)
    assert main(["compare", "agstix_inv_1", "--bench", "--build", str(build_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert all(FIGURE_LINE.fullmatch(line) for line in lines), lines
    figures = dict(line.split(" = ") for line in lines)
    assert {"delay_ratio", "slew_ratio", "capacitance_ratio", "energy_ratio", "energy_lower", "win"} <= set(figures)
    assert figures["energy_lower"] == "0" and figures["win"] == "0" and "spread_pct" not in figures
    assert figures["cell_load_fF"] == figures["partner_load_fF"] == "23.4"
    assert len(decks) == 4 and all(f".include {header}" in deck for deck in decks)


@pytest.mark.parametrize("variable", compare.BENCH_VARIABLES)
def test_a_bench_without_a_signoff_variable_fails(tmp_path, monkeypatch, capsys, variable):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.delenv(variable)
    assert main(["compare", "agstix_inv_1", "--bench", "--build", str(build_folder(tmp_path))]) == 2
    assert variable in one_error_line(capsys)


def test_a_bench_without_the_partners_netlist_fails(tmp_path, monkeypatch, capsys):
    bench_environment(monkeypatch, tmp_path)
    assert main(["compare", "agstix_inv_1", "--bench", "--build", str(build_folder(tmp_path, partner=None))]) == 2
    assert "sg13g2_inv_1.spice is missing" in one_error_line(capsys)


# the proof table

def test_the_proof_table_counts_the_winners():
    partner = sample(name="sg13g2_inv_8", drive=8, energy=0.122)
    winner = Comparison(sample(energy=0.12), partner, None, clock=False)
    loser = Comparison(sample(energy=0.125), partner, None, clock=False)
    results = [{"typ": winner}, {"typ": loser}]
    text = compare.render(results, {"make": "make compare", "date": "d", "commit": "c", "command": "python -m agstix.compare"})
    assert "1 of the 2 cells win at typ, a share of 0.50" in text
    header = next(line for line in text.splitlines() if line.startswith("| Cell | Partner | Load"))
    column = [cell.strip() for cell in header.split("|")].index("Win")
    verdicts = [line.split("|")[column].strip() for line in text.splitlines() if line.startswith("| agstix_inv_6 | sg13g2_inv_8 | 140.4 |")]
    assert verdicts == ["yes", "no"]


def render_share(wins: int, cells: int) -> str:
    partner = sample(name="sg13g2_inv_6", energy=0.12)
    results = [{"typ": Comparison(sample(name=f"agstix_inv_{index}", energy=0.119 if index < wins else 0.121),
                                  partner, None, clock=False)} for index in range(cells)]
    return compare.render(results, {"make": "make compare", "date": "d", "commit": "c", "command": "python -m agstix.compare"})


def test_the_proof_table_holds_the_share_to_two_thirds():
    assert "2 of the 3 cells win at typ, a share of 0.67, which meets the two thirds" in render_share(2, 3)
    short = render_share(5, 8)
    assert "5 of the 8 cells win at typ, a share of 0.62, which falls short of the two thirds" in short
    assert "Cells that do not win:" in short
    misses = [line for line in short.splitlines() if line.startswith("- ")]
    assert [line.split()[1] for line in misses] == ["agstix_inv_5", "agstix_inv_6", "agstix_inv_7"]
    assert "energy 1.008 and delay 1.000 of the kit cell's" in misses[0]
    assert "Cells that do not win" not in render_share(3, 3)


def test_the_run_says_whether_the_tree_was_clean():
    assert compare.tree("e8d5e03d0f2e") == "e8d5e03d0f2e, with no uncommitted changes"
    assert compare.tree("e8d5e03d0f2e with uncommitted changes") == "e8d5e03d0f2e, with uncommitted changes"
