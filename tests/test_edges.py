import re
import shutil
import subprocess
from pathlib import Path

import pytest

from agstix import char, edges, handcheck, liberty, netlist
from agstix.errors import AgstixError
from agstix.handcheck import DIFFERENCE_BAND

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "handcheck"
KIT = CASES / "kit"
CASE_CELLS = ["agstix_case_1", "agstix_case_2"]
CORNERS = [char.load_corners()[name] for name in ("typ", "slow")]
TYPICAL = "agstix_typ_1p20V_25C.lib"
SLOW = "agstix_slow_1p08V_125C.lib"

# rise_power less fall_power at each reference entry of the case Liberty files, in fJ, the way round in
# which the hand figure is positive
CASE_DIFFERENCES = {("agstix_case_1", "typ"): 11.973, ("agstix_case_2", "typ"): 6.176,
                    ("agstix_case_1", "slow"): 9.723, ("agstix_case_2", "slow"): 4.908}


def close(value, rel=1e-9):
    """pytest.approx without its absolute tolerance of 1e-12, which would pass any two capacitances or energies."""
    return pytest.approx(value, rel=rel, abs=0)


def case_build(tmp_path):
    """A build folder of the two case cells, with the case Liberty files of both corners."""
    build = tmp_path / "build"
    for folder in ("lib", "views/cdl", "extracted"):
        (build / folder).mkdir(parents=True)
    for name in (TYPICAL, SLOW):
        shutil.copy(CASES / name, build / "lib" / name)
    for cell in CASE_CELLS:
        shutil.copy(CASES / f"{cell}.cdl", build / "views" / "cdl" / f"{cell}.cdl")
        shutil.copy(CASES / f"{cell}.spice", build / "extracted" / f"{cell}.spice")
    return build


def swap_edges(path: Path, cell: str = None):
    """rise_power and fall_power swapped in one cell of a copied Liberty, or in all of them."""
    text = path.read_text()
    start, end = (text.index(f"cell ({cell})"), text.index("\n  }\n", text.index(f"cell ({cell})"))) if cell else (0, len(text))
    part = text[start:end].replace("rise_power (", "SWAP (").replace("fall_power (", "rise_power (").replace("SWAP (", "fall_power (")
    path.write_text(text[:start] + part + text[end:])


VALUES = re.compile(r"(values \( \\\n)(.*?)(\n\s*\);)", re.S)
NUMBER = re.compile(r"-?[0-9.]+(?:e-?[0-9]+)?")


def scale_values(path: Path, factor: float):
    """Every table value of a copied Liberty times the factor, the energies among them."""
    def scaled(match):
        return match[1] + NUMBER.sub(lambda number: f"{float(number[0]) * factor:.6g}", match[2]) + match[3]

    text = path.read_text()
    path.write_text(VALUES.sub(scaled, text))


def results_by_cell(results):
    return {(result.cell, result.corner): result.row for result in results}


# the case cells

def test_case_library_in_the_characterisers_form_passes_at_both_corners(tmp_path):
    results = edges.run(CASE_CELLS, CORNERS, case_build(tmp_path), KIT)
    rows = results_by_cell(results)
    assert sorted(rows) == sorted(CASE_DIFFERENCES)
    for key, difference in CASE_DIFFERENCES.items():
        assert rows[key].characterised * 1e15 == pytest.approx(difference)
        assert rows[key].measure == pytest.approx(1.1, rel=1e-3) and rows[key].passed
    assert rows[("agstix_case_1", "typ")].label == "rise_power - fall_power"
    assert rows[("agstix_case_2", "typ")].label == "fall_power - rise_power"


def test_the_reference_entry_is_read_by_value():
    library = liberty.load(CASES / TYPICAL)
    rise_power, fall_power, load = edges.reference_energies(library, "agstix_case_2", "X", "A")
    assert (rise_power, fall_power, load) == (close(0.004034e-12), close(0.01021e-12), close(0.0468e-12))


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
@pytest.mark.parametrize("cell", CASE_CELLS)
def test_case_library_is_inside_the_band_only_at_the_reference_entry(cell, corner):
    library = liberty.load(CASES / f"{corner.library}.lib")
    found = library.cell(cell)
    output, = found.outputs
    power = found.power(output.name, "A")
    rise, fall = power.table("rise_power"), power.table("fall_power")
    assert rise.indices == fall.indices and rise.shape == (2, 2)
    hand_model = handcheck.load_model(cell, CASES / f"{cell}.cdl", CASES / f"{cell}.spice", KIT,
                                      handcheck.CORNERS[corner.name])
    hand = handcheck.hand_difference(hand_model)
    inside = {(slew, load) for slew in rise.indices[0] for load in rise.indices[1]
              if handcheck.difference_row(hand, rise.value(**{edges.SLEW: slew, edges.LOAD: load}) * 1e-12,
                                          fall.value(**{edges.SLEW: slew, edges.LOAD: load}) * 1e-12).passed}
    assert inside == {(char.SLEWS[char.REFERENCE[0]], rise.indices[1][1])}


@pytest.mark.parametrize("cell", CASE_CELLS)
def test_a_swap_fails_the_cell_and_leaves_the_other(tmp_path, cell):
    build = case_build(tmp_path)
    swap_edges(build / "lib" / TYPICAL, cell)
    rows = results_by_cell(edges.run(CASE_CELLS, CORNERS, build, KIT))
    swapped = rows[(cell, "typ")]
    assert swapped.measure < 0 and not swapped.passed
    assert all(row.passed for key, row in rows.items() if key != (cell, "typ"))


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_fails_every_case_cell(tmp_path, factor):
    build = case_build(tmp_path)
    for name in (TYPICAL, SLOW):
        scale_values(build / "lib" / name, factor)
    rows = results_by_cell(edges.run(CASE_CELLS, CORNERS, build, KIT))
    for key, difference in CASE_DIFFERENCES.items():
        assert rows[key].characterised * 1e15 == pytest.approx(factor * difference)
        assert not rows[key].passed


@pytest.mark.parametrize("ratio, passed", [
    (DIFFERENCE_BAND[0] * 0.999, False), (DIFFERENCE_BAND[0] * 1.001, True),
    (DIFFERENCE_BAND[1] * 0.999, True), (DIFFERENCE_BAND[1] * 1.001, False),
])
def test_band_edges_through_the_liberty(tmp_path, ratio, passed):
    build = case_build(tmp_path)
    row = results_by_cell(edges.run(["agstix_case_1"], CORNERS[:1], build, KIT))[("agstix_case_1", "typ")]
    scale_values(build / "lib" / TYPICAL, ratio / row.measure)
    moved = results_by_cell(edges.run(["agstix_case_1"], CORNERS[:1], build, KIT))[("agstix_case_1", "typ")]
    assert moved.measure == pytest.approx(ratio, rel=2e-5)
    assert moved.passed is passed


# inputs that stop the check

def test_a_missing_liberty_stops_the_check(tmp_path):
    build = case_build(tmp_path)
    (build / "lib" / SLOW).unlink()
    with pytest.raises(AgstixError, match=f"{SLOW}: no such Liberty file"):
        edges.run(CASE_CELLS, CORNERS, build, KIT)


def test_a_missing_cell_stops_the_check(tmp_path):
    with pytest.raises(AgstixError, match="no cell agstix_case_3"):
        edges.run(["agstix_case_3"], CORNERS, case_build(tmp_path), KIT)


@pytest.mark.parametrize("table", ["rise_power", "fall_power"])
def test_a_missing_table_stops_the_check(tmp_path, table):
    build = case_build(tmp_path)
    path = build / "lib" / TYPICAL
    path.write_text(path.read_text().replace(f"{table} (", "energy_spare (", 1))
    with pytest.raises(AgstixError, match=f"agstix_case_1: internal_power A to Y: no {table} table"):
        edges.run(CASE_CELLS, CORNERS, build, KIT)


def test_a_missing_internal_power_group_stops_the_check(tmp_path):
    build = case_build(tmp_path)
    path = build / "lib" / TYPICAL
    path.write_text(path.read_text().replace("internal_power ()", "spare_power ()", 1))
    with pytest.raises(AgstixError, match="0 internal_power groups of A to Y, not one"):
        edges.run(CASE_CELLS, CORNERS, build, KIT)


def test_a_table_without_the_reference_entry_stops_the_check(tmp_path):
    build = case_build(tmp_path)
    path = build / "lib" / TYPICAL
    path.write_text(path.read_text().replace('"0.001, 0.0468"', '"0.001, 0.05"'))
    with pytest.raises(AgstixError, match="no total_output_net_capacitance entry 0.0468"):
        edges.run(CASE_CELLS, CORNERS, build, KIT)


@pytest.mark.parametrize("old, new", [('"0.01844, 0.00864"', '"0.01844, 0.00x864"'), ('"0.01844, 0.00864"', '"0.01844, nan"'),
                                      ('"0.01844, 0.00864"', '"0.01844"')])
def test_a_garbled_value_stops_the_check(tmp_path, old, new):
    build = case_build(tmp_path)
    path = build / "lib" / TYPICAL
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(AgstixError, match="agstix_case_1: internal_power A to Y: rise_power: "):
        edges.run(CASE_CELLS, CORNERS, build, KIT)


def test_a_missing_extraction_stops_the_check(tmp_path):
    build = case_build(tmp_path)
    (build / "extracted" / "agstix_case_2.spice").unlink()
    with pytest.raises(AgstixError, match="agstix_case_2.spice"):
        edges.run(CASE_CELLS, CORNERS, build, KIT)


# command and make target

def run_main(capsys, build, *cells):
    code = edges.main(["--build", str(build), "--kit", str(KIT), *(cells or CASE_CELLS)])
    return code, capsys.readouterr()


def test_command_prints_every_ratio_and_passes(tmp_path, capsys):
    code, output = run_main(capsys, case_build(tmp_path))
    assert code == 0
    assert output.err == ""
    lines = output.out.splitlines()
    assert len(lines) == 4 and all(line.endswith(", pass") for line in lines)
    assert lines[0] == ("agstix_case_1 at typ: rise_power - fall_power is 11.9730 fJ against 10.8846 fJ by hand, "
                        "ratio 1.100, pass")


def test_command_gives_one_line_per_failing_cell(tmp_path, capsys):
    build = case_build(tmp_path)
    swap_edges(build / "lib" / TYPICAL)
    swap_edges(build / "lib" / SLOW, "agstix_case_2")
    code, output = run_main(capsys, build)
    assert code == 1
    failed = output.err.splitlines()
    assert [line.split(":")[1] for line in failed] == [" agstix_case_1 at typ", " agstix_case_2 at typ",
                                                       " agstix_case_2 at slow"]
    assert all(line.startswith("edges: ") and line.endswith("outside 0.7 to 1.3") for line in failed)


def test_command_stops_on_a_missing_liberty(tmp_path, capsys):
    build = case_build(tmp_path)
    (build / "lib" / TYPICAL).unlink()
    code, output = run_main(capsys, build)
    assert code == 2
    assert output.err.startswith("edges: ") and f"{TYPICAL}: no such Liberty file" in output.err


def make_check_edges(build):
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "check-edges", f"EDGES_BUILD={build}",
                           f"KIT={KIT}", f"CELLS={' '.join(CASE_CELLS)}"], capture_output=True, text=True, timeout=120)


def test_make_target_passes_and_fails_per_cell(tmp_path):
    build = case_build(tmp_path)
    assert make_check_edges(build).returncode == 0
    swap_edges(build / "lib" / SLOW, "agstix_case_1")
    run = make_check_edges(build)
    assert run.returncode != 0
    assert [line for line in run.stderr.splitlines() if line.startswith("edges: ")] == [
        "edges: agstix_case_1 at slow: rise_power - fall_power is -9.7230 fJ against 8.8389 fJ by hand, "
        "ratio -1.100, outside 0.7 to 1.3"]


# the built library, which needs make build

BUILD = ROOT / "build"
BUILT_CELLS = list(netlist.load_library(netlist.DEFAULT_LIBRARY))


def built_copy(tmp_path):
    """A copy of the built Liberty files beside the built CDL and extractions, to plant a change on."""
    needed = [BUILD / "lib" / TYPICAL, BUILD / "lib" / SLOW]
    needed += [BUILD / folder / f"{cell}.{kind}" for cell in BUILT_CELLS
               for folder, kind in (("views/cdl", "cdl"), ("extracted", "spice"))]
    missing = [str(path.relative_to(ROOT)) for path in needed if not path.is_file()]
    if missing:
        pytest.fail(f"this test needs make build; missing {', '.join(missing)}")
    copy = tmp_path / "build"
    shutil.copytree(BUILD / "lib", copy / "lib")
    for folder in ("views/cdl", "extracted"):
        shutil.copytree(BUILD / folder, copy / folder)
    return copy


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", BUILT_CELLS)
def test_built_cell_passes(tmp_path, cell, corner):
    build = built_copy(tmp_path)
    result, = edges.run([cell], [char.load_corners()[corner]], build, handcheck.KIT)
    assert result.passed, edges.line(result)


def test_built_library_swapped_fails_every_cell(tmp_path):
    build = built_copy(tmp_path)
    for name in (TYPICAL, SLOW):
        swap_edges(build / "lib" / name)
    results = edges.run(BUILT_CELLS, CORNERS, build, handcheck.KIT)
    assert len(results) == 2 * len(BUILT_CELLS)
    assert all(result.row.measure < 0 and not result.passed for result in results)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_built_library_doubled_or_halved_fails_every_cell(tmp_path, factor):
    build = built_copy(tmp_path)
    right = results_by_cell(edges.run(BUILT_CELLS, CORNERS, build, handcheck.KIT))
    for name in (TYPICAL, SLOW):
        scale_values(build / "lib" / name, factor)
    scaled = results_by_cell(edges.run(BUILT_CELLS, CORNERS, build, handcheck.KIT))
    assert sorted(scaled) == sorted(right)
    for key, row in scaled.items():
        assert row.measure == pytest.approx(factor * right[key].measure, rel=1e-4)
        assert not row.passed, key


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", BUILT_CELLS)
def test_built_cell_edges_add_up_to_the_cycle(tmp_path, cell, corner):
    build = built_copy(tmp_path)
    model = handcheck.load_model(cell, build / "views" / "cdl" / f"{cell}.cdl", build / "extracted" / f"{cell}.spice",
                                 handcheck.KIT, handcheck.CORNERS[corner])
    load = max(char.load_index(int(cell.rsplit("_", 1)[1]))) * 1e-12
    energies = handcheck.hand_energies(model, load)

    # (C_load + C_output + C_internal) V^2, the cycle figure before the hand model took each edge apart
    nets = [model.output, *model.internal()]
    cycle = (load + sum(model.capacitance(net).total for net in nets)) * model.supply ** 2
    assert energies.rise + energies.fall == close(cycle, rel=1e-12)
