import copy
import json
from pathlib import Path

import pytest

from agstix import build, netlist, sweep
from agstix.errors import AgstixError

STARTING = Path(__file__).parent / "cases" / "library" / "starting.yaml"
REFUSAL = "agstix_buf_1: Mp_first (280 nm in 1 fingers): a finger of 280 nm is narrower than the 300 nm that holds a contact"


def swept(refused=("agstix_buf_1",)):
    """The record of a sweep with the named drives refused."""
    rows = {"inv": "agstix_inv_1", "buf": "agstix_buf_6"}
    return [sweep.Drive(f"agstix_{function}_{drive}", function, drive, rows[function],
                        REFUSAL if f"agstix_{function}_{drive}" in refused else None)
            for function in sweep.FUNCTIONS for drive in sweep.DRIVES]


DRAWN = [entry.name for entry in swept() if entry.drawn]
KIT = {f"sg13g2_{function}_{d}": 1.0 for function in sweep.FUNCTIONS for d in sweep.KIT_DRIVES[function]}


def report(status=None, names=DRAWN):
    """A report.json of a clean sweep of the named cells, with some items' statuses changed."""
    status = status or {}
    items = {
        "drc": [{"name": name, "status": "pass", "text": "no violation"} for name in names],
        "lvs": [item for name in names for item in ({"name": name, "status": "pass", "text": "2 devices and 4 ports match"},
                                                   {"name": f"{name}/port_order", "status": "pass", "text": "as the LEF's pins"})],
        "abutment": [{"name": "rows_3.78um", "status": "pass", "text": "no violation"}],
    }
    for (check, name), value in status.items():
        for item in items[check]:
            if item["name"] == name:
                item["status"] = value
    return {"verdict": "PARTIAL", "checks": {check: {"status": "pass", "items": entries} for check, entries in items.items()}}


def text_of(data, record=None):
    record = record or swept()
    return sweep.report_text(data, record, {entry.name: 1.0 for entry in record if entry.drawn}, KIT, 480, "A test run.")


def rows(text, heading):
    section = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]
    return [line for line in section.splitlines() if line.startswith("| ") and line[2].isdigit()]


# results from signoff's report

def test_a_clean_sweep_passes_every_drawn_drive():
    found = sweep.results(report(), DRAWN)
    assert set(found) == set(DRAWN)
    assert all(found[name] == {"drc": "pass", "lvs": "pass", "abutment": "pass"} for name in DRAWN)


def test_a_failing_drive_is_kept_and_listed():
    text = text_of(report({("drc", "agstix_inv_7"): "fail"}))
    assert [line for line in rows(text, "Inverter") if line.startswith("| 7 |")] == [
        "| 7 | 1.00 | 2 | sg13g2_inv_4 1.00, sg13g2_inv_8 1.00 | fail | pass | pass |"]
    assert "Drives that fail a check: agstix_inv_7." in text
    assert len(rows(text, "Inverter")) == len(rows(text, "Buffer")) == 16


def test_a_failing_buffer_is_listed_under_the_buffer():
    text = text_of(report({("lvs", "agstix_buf_12/port_order"): "fail"}))
    assert "| 12 | 1.00 | 2 | sg13g2_buf_8 1.00, sg13g2_buf_16 1.00 | pass | fail | pass |" in rows(text, "Buffer")
    buffer = text.split("## Buffer\n", 1)[1]
    assert "Drives that fail a check: agstix_buf_12." in buffer
    assert "Drives that fail a check: none." in text.split("## Buffer\n", 1)[0]


@pytest.mark.parametrize("first, second", [("pass", "fail"), ("fail", "pass")])
def test_lvs_takes_the_worse_of_a_cell_s_items_in_either_order(first, second):
    found = sweep.results(report({("lvs", "agstix_buf_3"): first, ("lvs", "agstix_buf_3/port_order"): second}), DRAWN)
    assert found["agstix_buf_3"]["lvs"] == "fail"
    assert found["agstix_buf_2"]["lvs"] == "pass"


def test_worst_orders_every_status_either_way():
    for pair in (["pass", "open"], ["open", "pass"]):
        assert sweep.worst(pair) == "open"
    for pair in (["open", "fail"], ["fail", "open"]):
        assert sweep.worst(pair) == "fail"
    for pair in (["pass", "n/a"], ["n/a", "pass"]):
        assert sweep.worst(pair) == "n/a"
    for pair in (["n/a", "open"], ["open", "n/a"]):
        assert sweep.worst(pair) == "open"


def test_abutment_stands_for_every_cell():
    found = sweep.results(report({("abutment", "rows_3.78um"): "fail"}), DRAWN)
    assert {found[name]["abutment"] for name in DRAWN} == {"fail"}


@pytest.mark.parametrize("first, second", [("pass", "open"), ("open", "pass")])
def test_abutment_takes_the_worse_of_its_arrays_in_either_order(first, second):
    data = report()
    data["checks"]["abutment"]["items"] = [{"name": "rows_3.78um", "status": first, "text": ""},
                                           {"name": "rows_flipped", "status": second, "text": ""}]
    assert {entry["abutment"] for entry in sweep.results(data, DRAWN).values()} == {"open"}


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
    (_drop_cell, "no drc item for agstix_inv_16, which the sweep drew; signoff/sweep.toml must list it"),
    (_garble_item, "unreadable drc item"),
    (_no_checks, "has no checks"),
])
def test_a_missing_or_garbled_report_fails(damage, message):
    data = copy.deepcopy(report())
    damage(data)
    with pytest.raises(AgstixError, match=message):
        sweep.results(data, DRAWN)


def test_a_drawn_cell_missing_from_signoff_fails():
    judged = [name for name in DRAWN if name != "agstix_buf_9"]
    with pytest.raises(AgstixError, match="no drc item for agstix_buf_9, which the sweep drew"):
        sweep.results(report(names=judged), DRAWN)


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_a_cell_that_signoff_judged_and_the_sweep_did_not_draw_fails(check):
    data = report()
    data["checks"][check]["items"].append({"name": "agstix_buf_1", "status": "fail", "text": "no layout"})
    with pytest.raises(AgstixError, match="signoff judged agstix_buf_1, which the sweep did not draw"):
        sweep.results(data, DRAWN)


def test_a_refused_drive_that_signoff_judged_fails_the_report():
    with pytest.raises(AgstixError, match="signoff judged agstix_buf_1"):
        text_of(report(names=sweep.cells()))


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(AgstixError, match="does not exist"):
        sweep.main(["report", "--signoff", str(tmp_path / "report.json"), "-o", str(tmp_path / "sweep.md")])
    assert not (tmp_path / "sweep.md").exists()


@pytest.mark.parametrize("function", ["inv", "buf"])
@pytest.mark.parametrize("drive, beside", [(1, [1]), (3, [2, 4]), (8, [8]), (12, [8, 16]), (16, [16])])
def test_kit_neighbours(function, drive, beside):
    assert sweep.kit_neighbours(drive, sweep.KIT_DRIVES[function]) == beside


# refusals

def test_a_refused_drive_is_listed_with_its_message():
    text = text_of(report())
    assert rows(text, "Buffer")[0] == f"| 1 | not drawn: {REFUSAL} | - | sg13g2_buf_1 1.00 | - | - | - |"
    assert "Drives refused: agstix_buf_1." in text.split("## Buffer\n", 1)[1]
    assert "Drives refused: none." in text.split("## Buffer\n", 1)[0]
    assert "Drives that fail a check: none." in text.split("## Buffer\n", 1)[1]


def test_a_refusal_cannot_break_its_table_row():
    record = [sweep.Drive(entry.name, entry.function, entry.drive, entry.row, "a | b") if not entry.drawn else entry
              for entry in swept()]
    assert rows(text_of(report(), record), "Buffer")[0].startswith("| 1 | not drawn: a \\| b | - |")


def test_the_report_names_the_rows_it_scales_from():
    text = text_of(report())
    assert "from the module of agstix_inv_1 in `cells/library.yaml`" in text
    assert "from the module of agstix_buf_6 with every width scaled by N over that row's drive" in text


def test_a_refused_drive_does_not_stop_the_others(tmp_path):
    # the starting table's buf_6 folds to a P finger too narrow for a contact at drive 1
    record = sweep.draw_all(tmp_path, STARTING, drives=(1, 2))
    assert [(entry.name, entry.drawn) for entry in record] == [
        ("agstix_inv_1", True), ("agstix_inv_2", True), ("agstix_buf_1", False), ("agstix_buf_2", True)]
    assert "narrower than the 300 nm that holds a contact" in record[2].refused
    assert [entry.row for entry in record] == ["agstix_inv_1", "agstix_inv_1", "agstix_buf_6", "agstix_buf_6"]
    for entry in record:
        assert all(path.is_file() == entry.drawn for path in build.paths(entry.name, tmp_path).values())
    saved = json.loads((tmp_path / sweep.RECORD).read_text())["drives"]
    assert [item["refused"] is None for item in saved] == [True, True, False, True]


def test_a_refused_drive_keeps_no_views_from_an_earlier_run(tmp_path):
    for path in build.paths("agstix_buf_1", tmp_path).values():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("earlier")
    sweep.draw_all(tmp_path, STARTING, drives=(1,))
    assert not any(path.exists() for path in build.paths("agstix_buf_1", tmp_path).values())


def test_an_unexpected_exception_is_not_a_refusal(tmp_path, monkeypatch):
    def broken(spec, rule_table=netlist.DEFAULT_RULES):
        raise ZeroDivisionError("a fault in the drawing code")

    monkeypatch.setattr(sweep.build, "make", broken)
    with pytest.raises(ZeroDivisionError):
        sweep.draw_all(tmp_path, drives=(2,))
    assert not (tmp_path / sweep.RECORD).exists()


def test_a_table_without_a_buffer_row_is_not_a_refusal(tmp_path):
    library = tmp_path / "library.yaml"
    text = netlist.DEFAULT_LIBRARY.read_text()
    library.write_text(text[:text.index("  agstix_buf_6:")])
    with pytest.raises(AgstixError, match="no row of function buf"):
        sweep.draw_all(tmp_path / "sweep", library=library, drives=(2,))


# the draw step's record

def _write(tmp_path, data):
    (tmp_path / sweep.RECORD).write_text(json.dumps(data))


def test_the_record_reads_back(tmp_path):
    _write(tmp_path, {"drives": [entry.__dict__ for entry in swept()]})
    assert sweep.read_record(tmp_path) == swept()


@pytest.mark.parametrize("damage, message", [
    (lambda drives: drives.pop(), "does not hold drives 1 to 16"),
    (lambda drives: drives.reverse(), "does not hold drives 1 to 16"),
    (lambda drives: drives[0].update(refused=""), "unreadable drive"),
    (lambda drives: drives[0].update(name="agstix_inv_2"), "unreadable drive"),
    (lambda drives: drives[0].pop("row"), "unreadable drive"),
    (lambda drives: drives[0].update(function="nand"), "unreadable drive"),
])
def test_a_garbled_record_fails(tmp_path, damage, message):
    drives = [dict(entry.__dict__) for entry in swept()]
    damage(drives)
    _write(tmp_path, {"drives": drives})
    with pytest.raises(AgstixError, match=message):
        sweep.read_record(tmp_path)


def test_a_missing_or_unparsed_record_fails(tmp_path):
    with pytest.raises(AgstixError, match="does not exist"):
        sweep.read_record(tmp_path)
    (tmp_path / sweep.RECORD).write_text("{")
    with pytest.raises(AgstixError, match="is not JSON"):
        sweep.read_record(tmp_path)
    _write(tmp_path, {"cells": []})
    with pytest.raises(AgstixError, match="no list of drives"):
        sweep.read_record(tmp_path)
