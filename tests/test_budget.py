import json

import pytest

from agstix import budget
from agstix.errors import AgstixError


def run(cores, seconds):
    return {"date": "2026-12-20", "commit": "abc", "cores": cores, "verdict": "OPEN", "faults": 5, "without_faults": 1.5 * seconds,
            "steps": [{"name": "unit tests", "command": "pytest", "seconds": seconds},
                      {"name": "sign-off", "command": "signoff run", "seconds": 2 * seconds}],
            "checks": {"drc": {"status": "pass", "seconds": seconds}, "lvs": {"status": "pass", "seconds": 1.0}},
            "char": {"workers": cores, "decks": 16, "seconds": {"typ": {"agstix_inv_1": seconds / 10},
                                                                "slow": {"agstix_inv_1": seconds / 5}}}}


def write(tmp_path, name, data):
    path = tmp_path / name
    path.write_text(json.dumps(data) if isinstance(data, dict) else data)
    return path


def test_runs_come_widest_first_in_either_order(tmp_path):
    wide, narrow = write(tmp_path, "wide.json", run(8, 10.0)), write(tmp_path, "narrow.json", run(2, 30.0))
    for paths in ([wide, narrow], [narrow, wide]):
        assert [found["cores"] for found in budget._runs(paths)] == [8, 2]


def test_report_gives_each_run_a_column(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "kit_widths", lambda names: {})
    runs = budget._runs([write(tmp_path, "a.json", run(8, 10.0)), write(tmp_path, "b.json", run(2, 30.0))])
    text = budget.report_text(runs, [])
    assert "| Step | Command | 8 cores (s) | 2 cores (s) |" in text
    assert "| unit tests | `pytest` | 10.0 | 30.0 |" in text
    assert "| total | | 30.0 | 90.0 |" in text
    assert "| added by the 5 faults | 5.0 | 15.0 |" in text
    assert "| agstix_inv_1 | typ | 1.0 | 3.0 |" in text and "| agstix_inv_1 | slow | 2.0 | 6.0 |" in text
    assert "8 at a time in the 8-core run, 2 at a time in the 2-core run" in text


def test_a_measurement_without_a_signoff_step_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "kit_widths", lambda names: {})
    other = run(2, 30.0)
    other["steps"] = [step for step in other["steps"] if step["command"] != "signoff run"]
    with pytest.raises(AgstixError, match="no signoff run step"):
        budget.report_text([other], [])


@pytest.mark.parametrize("content, message", [
    ("{not json", "cannot be read"),
    ({"date": "2026-12-20"}, "lacks one of"),
])
def test_a_garbled_measurement_fails(tmp_path, content, message):
    with pytest.raises(AgstixError, match=message):
        budget._runs([write(tmp_path, "bad.json", content)])


def test_a_missing_measurement_fails(tmp_path):
    with pytest.raises(AgstixError, match="cannot be read"):
        budget._runs([tmp_path / "absent.json"])
    with pytest.raises(AgstixError, match="no budget measurement"):
        budget._runs([])


def test_runs_of_different_steps_or_checks_fail(tmp_path, monkeypatch):
    other = run(2, 30.0)
    other["steps"].pop()
    with pytest.raises(AgstixError, match="same steps"):
        budget._runs([write(tmp_path, "a.json", run(8, 10.0)), write(tmp_path, "b.json", other)])
    other = run(2, 30.0)
    del other["checks"]["lvs"]
    monkeypatch.setattr(budget, "kit_widths", lambda names: {})
    runs = budget._runs([write(tmp_path, "a.json", run(8, 10.0)), write(tmp_path, "c.json", other)])
    with pytest.raises(AgstixError, match="other checks"):
        budget.report_text(runs, [])


@pytest.mark.parametrize("char", [
    None,
    {"workers": 2, "seconds": {}},
    {"workers": 2, "seconds": {"typ": {"agstix_inv_1": 0.0}}},
    {"workers": "two", "seconds": {"typ": {"agstix_inv_1": 1.0}}},
])
def test_garbled_characterisation_times_fail(tmp_path, char):
    other = run(2, 30.0)
    other["char"] = char
    with pytest.raises(AgstixError, match="characterisation times"):
        budget._runs([write(tmp_path, "a.json", other)])


def test_runs_of_different_characterised_cells_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "kit_widths", lambda names: {})
    other = run(2, 30.0)
    other["char"]["seconds"]["slow"] = {"agstix_inv_6": 1.0}
    runs = budget._runs([write(tmp_path, "a.json", run(8, 10.0)), write(tmp_path, "b.json", other)])
    with pytest.raises(AgstixError, match="other cells or corners"):
        budget.report_text(runs, [])


def test_a_missing_characterisation_record_fails(tmp_path):
    with pytest.raises(AgstixError, match="cannot be read"):
        budget.read_char(tmp_path / "timing.json")


@pytest.mark.parametrize("order", [("typ", "slow"), ("slow", "typ")])
def test_characterisation_rows_follow_the_corners_of_the_limits(tmp_path, monkeypatch, order):
    monkeypatch.setattr(budget, "kit_widths", lambda names: {})
    measured = run(8, 10.0)
    measured["char"]["seconds"] = {corner: {"agstix_inv_1": 1.0} for corner in order}
    text = budget.report_text(budget._runs([write(tmp_path, "a.json", measured)]), [])
    assert text.index("| agstix_inv_1 | typ |") < text.index("| agstix_inv_1 | slow |")
