"""OpenSTA's max fanout check on agstix_clkbuf_8 under the library defaults that `agstix char` writes."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from agstix import char

TYP = char.load_corners()["typ"]
BUILT = Path(__file__).resolve().parent.parent / "build" / "lib" / f"{TYP.library}.lib"

ROW = re.compile(r"^(\S+)\s+(\d+)\s+(\d+)\s+(-?\d+)?\s*\((MET|VIOLATED)\)$")
HEADER = re.compile(r"^Pin\s+Limit\s+Fanout\s+Slack$")


class StaError(Exception):
    pass


# case Liberty and netlists

def cell(name, drive, function, sense, footprint, output):
    return char.CellInfo(name, drive, function, sense, footprint, output, "A", (output, "A", "VDD", "VSS"), 5.0,
                         Path(f"{name}.spice"))


def rows(info):
    point = lambda load: char.Point(load, {"rise": 0.05, "fall": 0.05}, {"rise": 0.04, "fall": 0.04},
                                    {"rise": 0.002, "fall": 0.002}, {"rise": 0.003, "fall": 0.003})
    return [[point(load) for load in info.loads] for _ in char.SLEWS]


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    """A typical Liberty of agstix_clkbuf_8 and agstix_inv_1 with fixed tables and the kit's defaults."""
    cells = [cell("agstix_clkbuf_8", 8, "A", "positive_unate", "clkbuf", "X"),
             cell("agstix_inv_1", 1, "!A", "negative_unate", "inv", "Y")]
    groups = [char.cell_group(info, rows(info), {0: 40.0, 1: 50.0}) for info in cells]
    path = tmp_path_factory.mktemp("fanout") / f"{TYP.library}.lib"
    path.write_text(char.library_text(TYP, groups, "tests/test_fanout.py", char.kit_defaults(TYP)))
    return path


@pytest.fixture(params=["generated", "built"])
def typical(request, generated):
    if request.param == "generated":
        return generated
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is not built; run make char first")
    return BUILT


def fanout_netlist(loads: int) -> str:
    outputs = [f"Y{number}" for number in range(1, loads + 1)]
    lines = [f"module fanout_{loads} (A, {', '.join(outputs)});", "  input A;"]
    lines += [f"  output {output};" for output in outputs]
    lines += ["  wire clock;", "  agstix_clkbuf_8 driver (.A(A), .X(clock));"]
    lines += [f"  agstix_inv_1 load_{number} (.A(clock), .Y({output}));" for number, output in enumerate(outputs, 1)]
    return "\n".join(lines + ["endmodule"]) + "\n"


# OpenSTA

def read_report(text: str) -> list:
    """Rows of a max fanout report as (pin, limit, fanout, status); a line of any other shape is refused."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        return []
    if len(lines) < 3 or lines[0] != "max fanout" or not HEADER.match(lines[1]) or set(lines[2]) != {"-"}:
        raise StaError(f"not a max fanout report:\n{text}")
    found = []
    for line in lines[3:]:
        match = ROW.match(line)
        if not match:
            raise StaError(f"cannot read {line!r} in the max fanout report")
        pin, limit, fanout, _, status = match.groups()
        found.append((pin, int(limit), int(fanout), status))
    return found


def max_fanout(liberty: Path, loads: int, folder: Path, violators: bool) -> list:
    if shutil.which("sta") is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fanout.v").write_text(fanout_netlist(loads))
    option = " -violators" if violators else ""
    (folder / "fanout.tcl").write_text(
        f"read_liberty {liberty}\nread_verilog fanout.v\nlink_design fanout_{loads}\n"
        f"puts agstix-report\nreport_check_types -max_fanout{option}\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "fanout.tcl"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    if run.returncode != 0 or "Error" in output or "agstix-report" not in run.stdout:
        raise StaError(f"sta failed in {folder} ({run.returncode}):\n{output}")
    return read_report(run.stdout.split("agstix-report", 1)[1])


# the limit

def test_nine_loads_on_the_clock_buffer_break_the_kits_fanout_limit(typical, tmp_path):
    assert max_fanout(typical, 9, tmp_path, violators=True) == [("driver/X", 8, 9, "VIOLATED")]


def test_eight_loads_on_the_clock_buffer_meet_the_kits_fanout_limit(typical, tmp_path):
    assert max_fanout(typical, 8, tmp_path / "violators", violators=True) == []
    assert max_fanout(typical, 8, tmp_path / "all", violators=False) == [("driver/X", 8, 8, "MET")]


def test_without_the_library_defaults_no_fanout_check_fires(generated, tmp_path):
    text = generated.read_text()
    stripped = "".join(line for line in text.splitlines(keepends=True)
                       if not line.strip().startswith(char.KIT_DEFAULTS))
    assert stripped != text
    path = tmp_path / "stripped.lib"
    path.write_text(stripped)
    assert max_fanout(path, 9, tmp_path / "run", violators=False) == []


# the report reader

def test_a_garbled_report_is_refused():
    report = "max fanout\n\nPin  Limit Fanout  Slack\n------\ndriver/X  8  nine  (VIOLATED)\n"
    with pytest.raises(StaError, match="cannot read 'driver/X  8  nine  \\(VIOLATED\\)'"):
        read_report(report)
    with pytest.raises(StaError, match="not a max fanout report"):
        read_report("max capacitance\n\nPin  Limit Cap  Slack\n------\n")


def test_a_failing_sta_run_is_an_error(tmp_path):
    with pytest.raises(StaError, match="sta failed"):
        max_fanout(tmp_path / "none.lib", 9, tmp_path / "run", violators=True)
