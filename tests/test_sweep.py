import copy

import pytest

from agstix import sweep
from agstix.errors import AgstixError

NAMES = sweep.cells()


def report(status=None):
    """A report.json of a clean sweep, with some items' statuses changed."""
    status = status or {}
    items = {
        "drc": [{"name": name, "status": "pass", "text": "no violation"} for name in NAMES],
        "lvs": [item for name in NAMES for item in ({"name": name, "status": "pass", "text": "2 devices and 4 ports match"},
                                                   {"name": f"{name}/port_order", "status": "pass", "text": "as the LEF's pins"})],
        "abutment": [{"name": "rows_3.78um", "status": "pass", "text": "no violation"}],
    }
    for (check, name), value in status.items():
        for item in items[check]:
            if item["name"] == name:
                item["status"] = value
    return {"verdict": "PARTIAL", "checks": {check: {"status": "pass", "items": entries} for check, entries in items.items()}}


def test_a_clean_sweep_passes_every_drive():
    found = sweep.results(report(), NAMES)
    assert all(found[name] == {"drc": "pass", "lvs": "pass", "abutment": "pass"} for name in NAMES)


def test_a_failing_drive_is_kept_and_listed():
    text = sweep.report_text(report({("drc", "agstix_inv_7"): "fail"}), {name: 1.0 for name in NAMES},
                             {f"sg13g2_inv_{d}": 1.0 for d in sweep.KIT_DRIVES}, 480, "A test run.")
    rows = [line for line in text.splitlines() if line.startswith("| 7 |")]
    assert rows == ["| 7 | 1.00 | 2 | sg13g2_inv_4 1.00, sg13g2_inv_8 1.00 | fail | pass | pass |"]
    assert "Drives that fail a check: agstix_inv_7." in text
    assert len([line for line in text.splitlines() if line.startswith("| ") and line[2].isdigit()]) == 16


@pytest.mark.parametrize("first, second", [("pass", "fail"), ("fail", "pass")])
def test_lvs_takes_the_worse_of_a_cell_s_items_in_either_order(first, second):
    found = sweep.results(report({("lvs", "agstix_inv_3"): first, ("lvs", "agstix_inv_3/port_order"): second}), NAMES)
    assert found["agstix_inv_3"]["lvs"] == "fail"
    assert found["agstix_inv_2"]["lvs"] == "pass"


def test_worst_orders_every_status_either_way():
    for pair in (["pass", "open"], ["open", "pass"]):
        assert sweep.worst(pair) == "open"
    for pair in (["open", "fail"], ["fail", "open"]):
        assert sweep.worst(pair) == "fail"


def test_abutment_stands_for_every_cell():
    found = sweep.results(report({("abutment", "rows_3.78um"): "fail"}), NAMES)
    assert {found[name]["abutment"] for name in NAMES} == {"fail"}


def _drop_check(data):
    del data["checks"]["lvs"]


def _drop_cell(data):
    data["checks"]["drc"]["items"] = [item for item in data["checks"]["drc"]["items"] if item["name"] != "agstix_inv_16"]


def _garble_item(data):
    data["checks"]["drc"]["items"][3] = {"name": "agstix_inv_4", "status": "maybe"}


def _no_checks(data):
    del data["checks"]


@pytest.mark.parametrize("damage, message", [
    (_drop_check, "no items for lvs"),
    (_drop_cell, "no drc item for agstix_inv_16"),
    (_garble_item, "unreadable drc item"),
    (_no_checks, "has no checks"),
])
def test_a_missing_or_garbled_report_fails(damage, message):
    data = copy.deepcopy(report())
    damage(data)
    with pytest.raises(AgstixError, match=message):
        sweep.results(data, NAMES)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(AgstixError, match="does not exist"):
        sweep.main(["report", "--signoff", str(tmp_path / "report.json"), "-o", str(tmp_path / "sweep.md")])
    assert not (tmp_path / "sweep.md").exists()


@pytest.mark.parametrize("drive, beside", [(1, [1]), (3, [2, 4]), (8, [8]), (12, [8, 16]), (16, [16])])
def test_kit_neighbours(drive, beside):
    assert sweep.kit_neighbours(drive) == beside
