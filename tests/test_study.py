import json
import math

import pytest

from agstix import build, compare, estimate, study
from agstix.errors import AgstixError
from agstix.spice import read_netlist, spice_number

CASES = "tests/cases/study"


def figures(name="agstix_case_1", corner="typ", delay=(0.1, 0.1), slew=(0.08, 0.08), capacitance=0.003, energy=0.02,
            drive=1):
    return compare.Figures(name, drive, corner, 1.2, 0.0234, {"rise": delay[0], "fall": delay[1]},
                           {"rise": slew[0], "fall": slew[1]}, capacitance, energy, math.nan)


def target(clock=False, partner_energy=0.02):
    partner = {corner: figures("sg13g2_case_1", corner, energy=partner_energy) for corner in ("typ", "slow")}
    return study.Target("agstix_case_1", "inv", 1, 130, "sg13g2_case_1", clock, partner)


def result(energy, delay=(0.1, 0.1), unit=700, capacitance=0.003):
    found = {corner: figures(corner=corner, energy=energy, delay=delay, capacitance=capacitance) for corner in ("typ", "slow")}
    return study.Result(study.Point(1.7, None, unit), ({"wp": 1120, "wn": 660},), found)


# diffusion as Magic splits it

def test_junction_of_a_shared_and_an_end_region():
    area, perimeter = estimate.junction(380, 1120, 2)
    assert area == pytest.approx(0.2128e-12, rel=1e-9, abs=0)
    assert perimeter == pytest.approx(1.5e-6, rel=1e-9, abs=0)
    area, perimeter = estimate.junction(340, 1120, 1)
    assert area == pytest.approx(0.3808e-12, rel=1e-9, abs=0)
    assert perimeter == pytest.approx(2.92e-6, rel=1e-9, abs=0)


def test_estimated_diffusion_of_the_starting_inverter_is_magics():
    cell = build.make(estimate.starting_spec("inv", 6))
    lines = estimate.device_lines(cell)
    magic = read_netlist(f"{CASES}/agstix_inv_6.spice", "agstix_inv_6", "Cw")

    def by_net(devices):
        found = {}
        for nets, parameters in devices:
            for net, key in ((nets[0], "ad"), (nets[2], "as")):
                found[net] = found.get(net, 0.0) + spice_number(parameters[key])
        return found

    estimated = by_net([(line.split()[1:5], dict(word.split("=") for word in line.split()[6:])) for line in lines])
    extracted = by_net([(device.nets, dict(device.parameters)) for device in magic.devices])
    assert len(lines) == len(magic.devices)
    assert estimated.keys() == extracted.keys()
    for net in extracted:
        assert estimated[net] == pytest.approx(extracted[net], rel=1e-6, abs=0)


# the wiring fit

def samples(slope=2e-16, constant=1e-16):
    found = []
    for count in (1, 2, 4, 6):
        pairs = {pair: constant + slope * count for pair in estimate.pairs("inv")}
        found.append(("inv", [count], pairs))
    for first, output in ((1, 2), (1, 4), (2, 6), (2, 8), (4, 10)):
        pairs = {pair: constant + slope * first + 0.5 * slope * output for pair in estimate.pairs("buf")}
        found.append(("buf", [first, output], pairs))
    return found


def test_fit_recovers_a_straight_line():
    wiring = estimate.fit(samples(), "case")
    inverter = wiring.capacitance("inv", [3])
    assert inverter[("VDD", "input")] == pytest.approx(7e-16, rel=1e-9, abs=0)
    buffer = wiring.capacitance("clkbuf", [2, 4])
    assert buffer[("inner", "output")] == pytest.approx(1e-16 + 4e-16 + 4e-16, rel=1e-9, abs=0)


def test_fit_needs_enough_cells():
    with pytest.raises(AgstixError, match="too few"):
        estimate.fit(samples()[:2] + samples()[4:], "case")


def test_fit_without_a_family_fails():
    with pytest.raises(AgstixError, match="no buf cells"):
        estimate.fit(samples()[:4], "case")


def test_wiring_without_a_pair_fails():
    wiring = estimate.fit(samples(), "case")
    del wiring.coefficients["inv"]["VDD-input"]
    with pytest.raises(AgstixError, match="no VDD-input pair"):
        wiring.capacitance("inv", [2])


def test_negative_estimate_is_clipped_at_zero():
    wiring = estimate.Wiring({"inv": {"-".join(pair): [-1e-16, 1e-17] for pair in estimate.pairs("inv")}}, "case")
    assert all(value == 0.0 for value in wiring.capacitance("inv", [2]).values())


def test_saved_fit_reads_back(tmp_path):
    wiring = estimate.fit(samples(), "case")
    estimate.save(wiring, tmp_path / "wiring.json")
    assert estimate.load(tmp_path / "wiring.json") == wiring


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("{not json", "cannot be read"),
    (json.dumps({"source": "case"}), "cannot be read"),
    (json.dumps({"source": "case", "coefficients": {"inv": {"VDD-VSS": [1e-16, "x"]}}}), "not a number"),
])
def test_broken_fit_file_fails(tmp_path, text, message):
    path = tmp_path / "wiring.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(AgstixError, match=message):
        estimate.load(path)


def test_capacitor_on_a_net_without_role_fails():
    found = read_netlist(f"{CASES}/stray_net.spice", "agstix_inv_1", "Cw")
    with pytest.raises(AgstixError, match="net stray"):
        estimate.pair_capacitance(found, estimate.roles("inv", "Y"))


# points and rows

def test_point_sizes_on_the_grid():
    assert study.Point(1.7, None, 663).stages(6) == ({"wp": 6770, "wn": 3980},)
    first, output = study.Point(2.0, 3.0, 700).stages(6)
    assert output == {"wp": 8400, "wn": 4200}
    assert first == {"wp": 2800, "wn": 1400}


def test_energy_row_only_at_typ():
    rows = result(0.019).rows(target())
    assert "energy" in [row.name for row in rows["typ"]]
    assert "energy" not in [row.name for row in rows["slow"]]


def test_clock_row_only_for_clock_cells():
    assert "clock" not in [row.name for row in result(0.019).rows(target())["typ"]]
    skewed = result(0.019, delay=(0.1, 0.106))
    rows = {row.name: row for row in skewed.rows(target(clock=True))["slow"]}
    assert not rows["clock"].met


def test_equal_energy_does_not_win():
    rows = {row.name: row for row in result(0.02).rows(target())["typ"]}
    assert not rows["energy"].met


# choosing

def line(energy, reason=""):
    return study.Line(1.7, None, [], result(energy), reason)


def test_best_is_the_least_energy_in_either_order():
    low, high = line(0.019), line(0.021)
    assert study.best([low, high]) is low
    assert study.best([high, low]) is low


def test_best_skips_a_line_with_an_unmet_row():
    unmet, met = line(0.018, "capacitance unmet"), line(0.020)
    assert study.best([unmet, met]) is met
    assert study.best([met, unmet]) is met


def test_best_without_a_feasible_line_fails():
    with pytest.raises(AgstixError, match="no ratio"):
        study.best([line(0.018, "slew unmet"), study.Line(1.0, None, [], None, "too slow")])


# the cell table

TABLE = """\
cells:
  agstix_inv_1:
    function: inv
    drive: 1
    l: 0.13
    stages:
      - {wp: 1.12, wn: 0.74}
    # a comment that stays
    sizing: starting
    partner: sg13g2_inv_1

  agstix_buf_6:
    function: buf
    drive: 6
    stages:
      - {wp: 1.68, wn: 1.11}
      - {wp: 6.72, wn: 4.44}
    sizing: starting
"""


def test_table_takes_the_chosen_stages():
    text = study.table_text(TABLE, "agstix_buf_6", ({"wp": 2800, "wn": 1400}, {"wp": 8405, "wn": 4200}))
    assert "      - {wp: 2.80, wn: 1.40}\n      - {wp: 8.405, wn: 4.20}\n    sizing: studied\n" in text
    assert text.startswith(TABLE[:TABLE.index("  agstix_buf_6")])


def test_table_keeps_other_cells_and_comments():
    text = study.table_text(TABLE, "agstix_inv_1", ({"wp": 1120, "wn": 660},))
    assert "      - {wp: 1.12, wn: 0.66}\n    # a comment that stays\n    sizing: studied\n" in text
    assert text.count("sizing: starting") == 1


def test_table_without_the_cell_fails():
    with pytest.raises(AgstixError, match="no block for agstix_inv_6"):
        study.table_text(TABLE, "agstix_inv_6", ({"wp": 1120, "wn": 660},))


def test_table_with_other_stage_count_fails():
    with pytest.raises(AgstixError, match="lists 2 stages"):
        study.table_text(TABLE, "agstix_buf_6", ({"wp": 1120, "wn": 660},))


# the search along one line and the step up, on made-up figures

CORNERS = {"typ": None, "slow": None}


def fake_evaluate(fastest_unit, capacitance=0.003, undrawable_below=0):
    """Delay meets the partner's 0.1 ns from fastest_unit up; sizes under undrawable_below cannot be folded."""
    calls = []

    def evaluate(target_, point, corners, wiring, folder, cache):
        calls.append(point.unit)
        if point.unit < undrawable_below:
            raise study.Undrawable(f"{point.label}: too narrow")
        delay = 0.1 * fastest_unit / point.unit
        found = {corner: figures(corner=corner, delay=(delay, delay), energy=0.019 * point.unit / 700,
                                 capacitance=capacitance) for corner in ("typ", "slow")}
        return study.Result(point, ({"wp": 1120, "wn": point.unit},), found)
    return evaluate, calls


@pytest.mark.parametrize("fastest", [733, 901])
def test_line_finds_the_least_fast_enough_size(monkeypatch, tmp_path, fastest):
    evaluate, _ = fake_evaluate(fastest)
    monkeypatch.setattr(study, "evaluate", evaluate)
    line = study.sweep_line(target(), 1.7, None, CORNERS, None, tmp_path)
    assert line.reason == ""
    assert line.chosen.point.unit >= fastest
    assert line.chosen.point.unit - fastest < 40 / 2 ** study.BISECTIONS + study.GRID


def test_line_too_slow_everywhere_says_so(monkeypatch, tmp_path):
    evaluate, _ = fake_evaluate(study.UNITS[-1] + 1)
    monkeypatch.setattr(study, "evaluate", evaluate)
    line = study.sweep_line(target(), 1.7, None, CORNERS, None, tmp_path)
    assert line.chosen is None and "too slow" in line.reason


def test_line_with_too_much_input_capacitance_is_not_chosen(monkeypatch, tmp_path):
    evaluate, _ = fake_evaluate(733, capacitance=0.0031)
    monkeypatch.setattr(study, "evaluate", evaluate)
    line = study.sweep_line(target(), 1.7, None, CORNERS, None, tmp_path)
    assert line.reason.startswith("capacitance unmet")


def test_line_passes_over_sizes_that_cannot_be_drawn(monkeypatch, tmp_path):
    evaluate, _ = fake_evaluate(540, undrawable_below=620)
    monkeypatch.setattr(study, "evaluate", evaluate)
    line = study.sweep_line(target(), 1.7, None, CORNERS, None, tmp_path)
    assert line.chosen.point.unit >= 620
    assert all(result.point.unit >= 620 for result in line.curve)


def fake_extracted(fast_from_step):
    def measure(target_, point, stages, corners, folder):
        step = int(folder.name.removeprefix("step_"))
        delay = 0.1 if step >= fast_from_step else 0.1001
        found = {corner: figures(corner=corner, delay=(delay, delay), energy=0.019) for corner in ("typ", "slow")}
        return study.Result(point, stages, found)
    return measure


def test_step_up_grows_until_the_rows_hold(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "measure_extracted", fake_extracted(2))
    result, attempts = study.step_up(target(), study.Point(1.7, None, 700), CORNERS, tmp_path)
    assert len(attempts) == 3
    assert result.point.unit == 700 + 2 * study.STEP_UP


def test_step_up_stops_at_its_limit(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "measure_extracted", fake_extracted(study.STEP_LIMIT + 1))
    with pytest.raises(AgstixError, match="still leave a row unmet"):
        study.step_up(target(), study.Point(1.7, None, 700), CORNERS, tmp_path)


def test_starting_sizes_are_the_kit_ratio_with_a_taper_of_four():
    assert estimate.starting_spec("clkbuf", 8).stages == ({"wp": 2240, "wn": 1480}, {"wp": 8960, "wn": 5920})
    assert estimate.starting_spec("inv", 6).stages == ({"wp": 6720, "wn": 4440},)
    assert study.baseline(target(), estimate.starting_spec("buf", 6).stages) == study.Point(2.0, 4.0, 740)


def test_the_table_holds_what_the_sizing_reports_chose():
    from pathlib import Path

    from agstix import netlist
    root = Path(__file__).resolve().parent.parent
    for name, entry in netlist.load_library(root / "cells" / "library.yaml").items():
        assert entry["sizing"] == "studied", name
        report = (root / "reports" / "sizing" / f"{name}.md").read_text()
        chosen = [line for line in report.splitlines() if line.startswith("| Chosen | extracted |")]
        assert len(chosen) == 1, name
        stages = chosen[0].split("|")[5].strip()
        expected = ", then ".join(f"{study._micrometres(stage['wp'])}/{study._micrometres(stage['wn'])}" for stage in entry["stages"])
        assert stages == expected, name


def test_the_partner_is_measured_on_the_cells_own_load(monkeypatch, tmp_path):
    from pathlib import Path

    from agstix import char, netlist
    root = Path(__file__).resolve().parent.parent
    if not (root / "build" / "extracted" / "sg13g2_inv_8.spice").is_file():
        pytest.fail("build/extracted/sg13g2_inv_8.spice is not built; run make build first")
    measured = []

    def measure(info, corner, folder, load=None, *rest, **options):
        measured.append((info.name, corner.name, load))
        return figures(info.name, corner.name)

    monkeypatch.setattr(compare, "measure", measure)
    corners = {name: corner for name, corner in char.load_corners().items() if name in ("typ", "slow")}
    found = study.target("agstix_inv_6", netlist.load_library(root / "cells" / "library.yaml"), corners, tmp_path,
                         root / "build" / "extracted")
    assert found.partner == "sg13g2_inv_8"
    assert measured == [("sg13g2_inv_8", "typ", compare.reference_load(6)), ("sg13g2_inv_8", "slow", compare.reference_load(6))]
    assert compare.reference_load(6) != compare.reference_load(8)
