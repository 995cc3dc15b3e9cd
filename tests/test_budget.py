import json

import pytest

from agstix import budget
from agstix.errors import AgstixError


def run(cores, seconds):
    return {"date": "2026-12-20", "commit": "abc", "cores": cores, "verdict": "OPEN", "faults": 5, "without_faults": 1.5 * seconds,
            "steps": [{"name": "unit tests", "command": "pytest", "seconds": seconds},
                      {"name": "sign-off", "command": "signoff run", "seconds": 2 * seconds}],
            "checks": {"drc": {"status": "pass", "seconds": seconds}, "lvs": {"status": "pass", "seconds": 1.0}}}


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
