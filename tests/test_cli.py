import os
import re
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from agstix import views
from agstix.cli import main

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "cells" / "library.yaml"
RULES = ROOT / "rules" / "sg13g2.yaml"
CASES = Path(__file__).resolve().parent / "cases" / "library"


def written(folder: Path) -> list:
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


def run(*arguments):
    return main(["--library", str(LIBRARY), "--rules", str(RULES), *arguments])


def test_build_writes_gds_cdl_and_lef(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert run("build", "inv_1") == 0
    assert written(tmp_path) == ["build/gds/agstix_inv_1.gds", "build/views/cdl/agstix_inv_1.cdl",
                                 "build/views/lef/agstix_inv_1.lef"]


def test_built_views_share_one_file_mode(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    old = os.umask(0o022)
    try:
        assert run("build", "inv_1") == 0
    finally:
        os.umask(old)
    modes = {name: stat.S_IMODE((tmp_path / name).stat().st_mode) for name in written(tmp_path)}
    assert set(modes.values()) == {0o644}, modes


# names

@pytest.mark.parametrize("bad, message", [
    ("inv_0", "drive 0 is below 1; .* lists inv at drives 1, 6"),
    ("inv_-2", "drive -2 is below 1"),
    ("xor_2", "no generator for function xor; there are generators for inv"),
    ("inverter", "unknown cell inverter"),
])
def test_a_bad_name_stops_the_build_before_any_cell_is_written(tmp_path, monkeypatch, capsys, bad, message):
    monkeypatch.chdir(tmp_path)
    assert run("build", "inv_1", bad) == 2
    error = capsys.readouterr().err
    assert error.startswith("agstix: error: ") and "Traceback" not in error
    assert re.search(message, error), error
    assert written(tmp_path) == []


def test_any_drive_of_a_function_can_be_built(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert run("build", "inv_7") == 0
    cdl = (tmp_path / "build" / "views" / "cdl" / "agstix_inv_7.cdl").read_text()
    assert "agstix_inv_6 scaled to drive 7" in cdl
    # 8.88 um times 7/6 in ten fingers of 1.035 um
    assert "Mp Y A VDD VDD sg13_lv_pmos m=1 w=10.35u l=130.00n ng=10" in cdl


def test_stick_shows_a_drive_the_table_does_not_list(capsys):
    assert run("stick", "inv", "--drive", "5", "--show") == 0
    out = capsys.readouterr().out
    assert out.startswith("agstix_inv_5: 6 columns, 0 diffusion breaks")
    # 8.88 um and 5.24 um times 5/6, each in six fingers on the 5 nm grid
    assert out.count("[1.235]") == 6 and out.count("[0.730]") == 6


def test_stick_refuses_a_drive_below_one(capsys):
    assert run("stick", "inv", "--drive", "0", "--show") == 2
    assert "drive 0 is below 1" in capsys.readouterr().err


# sizes the kit cannot draw

def refused_alone(capsys, message):
    """One agstix error line holding the message, and nothing else on stderr."""
    error = capsys.readouterr().err
    assert error.startswith("agstix: error: ") and error.count("\n") == 1 and "Traceback" not in error, error
    assert message in error, error


@pytest.mark.parametrize("case, cell, message", [
    ("l_in_nanometres.yaml", "inv_6",
     "agstix_inv_6: l = 130 um is outside the kit's range for sg13_lv_nmos, 0.13 um to 10 um; the table gives micrometres"),
    ("wp_in_nanometres.yaml", "inv_6",
     "agstix_inv_6 stage 1: wp = 6720 um is outside the kit's range for sg13_lv_pmos, 0.15 um to 1000 um; "
     "the table gives micrometres"),
    ("wn_under_the_kit.yaml", "inv_1", "agstix_inv_1 stage 1: wn = 0.145 um is outside the kit's range for sg13_lv_nmos, 0.15 um to 1000 um"),
    ("wp_over_the_kit.yaml", "buf_6", "agstix_buf_6 stage 2: wp = 1000.005 um is outside the kit's range for sg13_lv_pmos, 0.15 um to 1000 um"),
    ("l_under_the_kit.yaml", "buf_6", "agstix_buf_6: l = 0.125 um is outside the kit's range for sg13_lv_nmos, 0.13 um to 10 um"),
    ("l_over_the_kit.yaml", "inv_1", "agstix_inv_1: l = 10.005 um is outside the kit's range for sg13_lv_nmos, 0.13 um to 10 um"),
])
def test_a_size_outside_the_kit_is_refused_with_its_unit(tmp_path, monkeypatch, capsys, case, cell, message):
    monkeypatch.chdir(tmp_path)
    assert main(["--library", str(CASES / case), "--rules", str(RULES), "build", cell]) == 2
    refused_alone(capsys, message)
    assert written(tmp_path) == []


def test_a_small_width_in_nanometres_is_refused_at_its_own_row(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["--library", str(CASES / "wn_small_in_nanometres.yaml"), "--rules", str(RULES), "build", "inv_1"]) == 2
    refused_alone(capsys, "more than the 100 fingers that the kit allows a sg13_lv_nmos; "
                          "that is the table's own row agstix_inv_1, whose widths are in micrometres")
    assert written(tmp_path) == []


@pytest.mark.parametrize("function, largest", [("inv", 83), ("buf", 76), ("clkbuf", 103)])
def test_the_largest_drive_builds_and_the_next_is_refused_naming_it(tmp_path, monkeypatch, capsys, function, largest):
    # the output PMOS needs its 101st finger one drive past the largest
    monkeypatch.chdir(tmp_path)
    assert run("build", f"{function}_{largest}") == 0
    cdl = (tmp_path / "build" / "views" / "cdl" / f"agstix_{function}_{largest}.cdl").read_text()
    assert max(int(count) for count in re.findall(r"ng=(\d+)", cdl)) == 100
    before = written(tmp_path)

    assert run("build", f"{function}_{largest + 1}") == 2
    refused_alone(capsys, f"more than the 100 fingers that the kit allows a sg13_lv_pmos; "
                          f"the largest {function} that can be drawn is {function}_{largest}")
    assert written(tmp_path) == before


@pytest.mark.parametrize("name", ["inv_366", "buf_293"])
def test_a_drive_far_past_the_largest_is_refused(tmp_path, monkeypatch, capsys, name):
    monkeypatch.chdir(tmp_path)
    assert run("build", name) == 2
    refused_alone(capsys, "that can be drawn is " + {"inv_366": "inv_83", "buf_293": "buf_76"}[name])
    assert written(tmp_path) == []


def test_the_largest_drive_follows_the_kit_finger_count(tmp_path, monkeypatch, capsys):
    table = yaml.safe_load(RULES.read_text())
    table["devices"]["sg13_lv_pmos"]["max_fingers"]["value"] = 8
    fewer = tmp_path / "fewer.yaml"
    fewer.write_text(yaml.safe_dump(table))
    monkeypatch.chdir(tmp_path)

    # 8.88 um of PMOS fits eight fingers of 1.11 um, and 10.36 um takes ten
    assert main(["--library", str(LIBRARY), "--rules", str(fewer), "stick", "inv", "--drive", "6"]) == 0
    assert main(["--library", str(LIBRARY), "--rules", str(fewer), "stick", "inv", "--drive", "7"]) == 2
    refused_alone(capsys, "more than the 8 fingers that the kit allows a sg13_lv_pmos; the largest inv that can be drawn is inv_6")


# outputs that cannot be written

def test_an_output_under_a_file_is_refused_with_nothing_written(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build").write_text("a file where the build folder should be\n")
    assert run("build", "inv_1") == 2
    error = capsys.readouterr().err
    assert "cannot write build/gds/agstix_inv_1.gds" in error and "Traceback" not in error
    assert written(tmp_path) == ["build"]


def test_a_rule_table_under_a_file_is_refused(tmp_path, capsys):
    (tmp_path / "rules").write_text("a file\n")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    platform = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
    assert main(["rules", "--kit", str(kit), "--platform", str(platform), "-o", str(tmp_path / "rules" / "sg13g2.yaml")]) == 2
    error = capsys.readouterr().err
    assert error.startswith("agstix: error: cannot write ") and "cannot make its folder" in error
    assert written(tmp_path) == ["rules"]


def _read_only_build(folder: Path) -> list:
    """The command prefix that runs agstix with folder/build read-only, for root too."""
    (folder / "build").mkdir()
    if os.geteuid() != 0:
        (folder / "build").chmod(0o555)
        return []
    # Root writes through a read-only mode, so the folder is mounted read-only in a mount namespace of its own.
    unshare = shutil.which("unshare")
    if unshare is None:
        pytest.fail("running as root and unshare is missing, so no folder can be made read-only")
    return [unshare, "--mount", "sh", "-c", 'mount --bind build build && mount -o remount,bind,ro build && exec "$@"', "sh"]


def test_a_read_only_build_folder_is_refused_with_nothing_written(tmp_path):
    prefix = _read_only_build(tmp_path)
    command = [*prefix, sys.executable, "-m", "agstix.cli", "--library", str(LIBRARY), "--rules", str(RULES), "build", "inv_1"]
    result = subprocess.run(command, cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                            capture_output=True, text=True, timeout=120)
    (tmp_path / "build").chmod(0o755)
    assert result.returncode == 2, result.stderr
    assert "agstix: error: cannot write build/gds/agstix_inv_1.gds" in result.stderr
    assert "Traceback" not in result.stderr
    assert written(tmp_path) == []


def test_a_failure_between_gds_and_lef_leaves_no_view(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)

    def broken(*arguments, **options):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(views, "lef_text", broken)
    assert run("build", "inv_1") == 2
    assert "cannot write build/views/lef/agstix_inv_1.lef: No space left on device" in capsys.readouterr().err
    assert written(tmp_path) == []


def test_a_failed_build_keeps_the_views_of_the_last_good_one(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert run("build", "inv_1") == 0
    before = {name: (tmp_path / name).read_bytes() for name in written(tmp_path)}

    def broken(*arguments, **options):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(views, "lef_text", broken)
    assert run("build", "inv_1") == 2
    assert {name: (tmp_path / name).read_bytes() for name in written(tmp_path)} == before


# rule tables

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
