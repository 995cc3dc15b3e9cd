from pathlib import Path

import pytest
import yaml

from agstix.cli import main

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "cells" / "library.yaml"
RULES = ROOT / "rules" / "sg13g2.yaml"


def written(folder: Path) -> list:
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


def test_build_writes_gds_cdl_and_lef(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert main(["--library", str(LIBRARY), "--rules", str(RULES), "build", "inv_1"]) == 0
    assert written(tmp_path) == ["build/gds/agstix_inv_1.gds", "build/views/cdl/agstix_inv_1.cdl",
                                 "build/views/lef/agstix_inv_1.lef"]


def test_unknown_cell_stops_with_a_message_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["--library", str(LIBRARY), "--rules", str(RULES), "build", "inv_5"]) == 2
    assert "unknown cell inv_5" in capsys.readouterr().err
    assert written(tmp_path) == []


def _without(table):
    del table["rules"]["Cnt.f"]


def _worded(table):
    table["rules"]["M1.b"]["value"] = "wide"


def _negative(table):
    table["rules"]["M1.b"]["value"] = -0.5


def _off_grid(table):
    table["rules"]["Act.a"]["value"] = 0.1503


@pytest.mark.parametrize("damage, message", [
    (_without, "rule Cnt.f is missing"),
    (_worded, "not a number"),
    (_negative, "broken.yaml: rule M1.b: value -0.5 um is negative"),
    (_off_grid, "broken.yaml: rule Act.a: value 0.1503 um is not a whole multiple of the 0.005 um grid"),
])
def test_a_damaged_rule_table_stops_the_build(tmp_path, monkeypatch, capsys, damage, message):
    table = yaml.safe_load(RULES.read_text())
    damage(table)
    broken = tmp_path / "broken.yaml"
    broken.write_text(yaml.safe_dump(table))
    monkeypatch.chdir(tmp_path)
    assert main(["--library", str(LIBRARY), "--rules", str(broken), "build", "inv_6"]) == 2
    assert message in capsys.readouterr().err
    assert written(tmp_path) == ["broken.yaml"]


def test_missing_kit_stops_the_rules_step(tmp_path, capsys):
    output = tmp_path / "rules.yaml"
    assert main(["rules", "--kit", str(tmp_path / "nokit"), "--platform", str(tmp_path), "-o", str(output)]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not output.exists()
