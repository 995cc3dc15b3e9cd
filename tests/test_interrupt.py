import os
import shutil
import signal
import subprocess
import sys
import time
from functools import cache
from pathlib import Path

import pytest

from agstix import build, char, extract
from agstix.cli import main
from test_char import INVERTER, SLOW, TYP, fake_rows

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
LIBRARY = ROOT / "cells" / "library.yaml"

# generous bounds, each of which fails the test when it runs out
START_SECONDS = 60
STOP_SECONDS = 10


# a build folder with inv_1's netlist and LEF, and earlier libraries and timing

@cache
def kit_defaults(corner):
    return char.kit_defaults(corner)


def out_folder(tmp_path: Path) -> Path:
    out = tmp_path / "out"
    (out / "extracted").mkdir(parents=True)
    (out / "views" / "lef").mkdir(parents=True)
    (out / "lib").mkdir()
    (out / "char").mkdir()
    shutil.copy(CASES / "agstix_inv_1.spice", out / "extracted")
    shutil.copy(CASES / "agstix_inv_1.lef", out / "views" / "lef")
    gds = out / "gds" / "agstix_inv_1.gds"
    gds.parent.mkdir()
    gds.write_bytes(b"stand-in layout")
    extract.digest_path("agstix_inv_1", out).write_text(f"{extract.sha256(gds)}  {gds}\n")
    for corner in (TYP, SLOW):
        group = char.cell_group(INVERTER, fake_rows(INVERTER), {0: 37.0, 1: 55.0})
        text = char.library_text(corner, [group], "tests/test_interrupt.py", kit_defaults(corner))
        char.liberty_path(out, corner).write_text(text)
    (out / "char" / "timing.json").write_text('{"workers": 1}\n')
    return out


def snapshot(folder: Path) -> dict:
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def markers(folder: Path) -> set:
    return {int(path.name) for path in folder.iterdir() if not path.name.startswith(".")}


def alive(pid: int) -> bool:
    """A process that runs or sleeps; a zombie has ended."""
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (FileNotFoundError, ProcessLookupError):
        return False
    return state not in ("Z", "X")


def start_char(tmp_path: Path, out: Path, folder: Path) -> subprocess.Popen:
    """agstix char in a session of its own, as a terminal's foreground job, with the sleeping ngspice first on PATH."""
    programs = tmp_path / "bin"
    programs.mkdir()
    shutil.copy(CASES / "sleeping_ngspice.sh", programs / "ngspice")
    (programs / "ngspice").chmod(0o755)
    environment = dict(os.environ, PATH=f"{programs}{os.pathsep}{os.environ['PATH']}", PYTHONPATH=str(ROOT),
                       AGSTIX_NGSPICE_MARKERS=str(folder))
    command = [sys.executable, "-m", "agstix.cli", "--library", str(LIBRARY), "char", "--corners", "typ,slow",
               "--jobs", "2", "--out", str(out), "inv_1"]
    # a shell without job control starts its background jobs with SIGINT ignored, which Python keeps
    return subprocess.Popen(command, cwd=tmp_path, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True, start_new_session=True,
                            preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))


@pytest.mark.parametrize("target, number, status, word", [
    ("group", signal.SIGINT, 130, "interrupted"),
    ("process", signal.SIGINT, 130, "interrupted"),
    ("process", signal.SIGTERM, 143, "terminated"),
])
def test_an_interrupt_kills_every_ngspice_and_leaves_the_libraries(tmp_path, target, number, status, word):
    out = out_folder(tmp_path)
    before = snapshot(out / "lib") | {"timing.json": (out / "char" / "timing.json").read_bytes()}
    folder = tmp_path / "markers"
    folder.mkdir()
    process = start_char(tmp_path, out, folder)
    try:
        # both workers busy, with fourteen decks queued behind them
        deadline = time.monotonic() + START_SECONDS
        while len(markers(folder)) < 2:
            if process.poll() is not None or time.monotonic() > deadline:
                pytest.fail(f"two ngspice runs did not start: {process.communicate()}")
            time.sleep(0.05)
        started = markers(folder)

        sent = time.monotonic()
        if target == "group":
            os.killpg(process.pid, number)
        else:
            os.kill(process.pid, number)
        try:
            stdout, stderr = process.communicate(timeout=STOP_SECONDS)
        except subprocess.TimeoutExpired:
            pytest.fail(f"agstix char ran on for {STOP_SECONDS} s after the signal")
        stopped = time.monotonic() - sent
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()

    assert process.returncode == status, stderr
    assert stderr.splitlines() == [f"agstix: {word}; {out / 'lib'} is unchanged"], stderr
    assert stopped < STOP_SECONDS
    assert markers(folder) == started
    assert [pid for pid in started if alive(pid)] == []
    assert snapshot(out / "lib") | {"timing.json": (out / "char" / "timing.json").read_bytes()} == before


def test_every_command_stops_on_an_interrupt_with_one_line(tmp_path, monkeypatch, capsys):
    def interrupted(*arguments, **options):
        raise KeyboardInterrupt

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(build, "make", interrupted)
    assert main(["--library", str(LIBRARY), "build", "inv_1"]) == 130
    assert capsys.readouterr().err == "agstix: interrupted\n"
    assert list(tmp_path.iterdir()) == []


class CountedJob:
    def __init__(self, runs: list):
        self.label = "counted"
        self.runs = runs

    def run(self, ngspice):
        self.runs.append(self)
        time.sleep(0.05)
        return None, 0.05


def test_an_interrupt_in_the_pool_cancels_the_queued_jobs():
    runs = []
    jobs = [CountedJob(runs) for _ in range(40)]
    reported = []

    def report(text):
        reported.append(text)
        if len(reported) == 2:
            raise KeyboardInterrupt

    with pytest.raises(KeyboardInterrupt):
        char.run_jobs(jobs, 2, report=report)
    count = len(runs)
    time.sleep(0.2)
    assert count == len(runs) <= 4
    assert not char.spice.STOPPED.is_set()
