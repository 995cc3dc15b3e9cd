import shutil
from pathlib import Path

import pytest

from agstix import char, extract
from agstix.cli import main
from agstix.extract import ExtractError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "extract"
CHAR_CASES = Path(__file__).parent / "cases" / "char"


def extracted_folder(tmp_path):
    """A build folder holding a stand-in GDS of agstix_inv_1, its netlist and the digest of the GDS."""
    for folder in ("gds", "extracted", "views/lef"):
        (tmp_path / folder).mkdir(parents=True)
    gds = tmp_path / "gds" / "agstix_inv_1.gds"
    gds.write_bytes(b"stand-in layout")
    shutil.copy(CHAR_CASES / "agstix_inv_1.spice", tmp_path / "extracted")
    shutil.copy(CHAR_CASES / "agstix_inv_1.lef", tmp_path / "views" / "lef")
    extract.digest_path("agstix_inv_1", tmp_path).write_text(f"{extract.sha256(gds)}  {gds}\n")
    return tmp_path


# the record

def test_a_netlist_of_the_current_gds_passes(tmp_path):
    extract.require_current("agstix_inv_1", extracted_folder(tmp_path))


def test_a_netlist_of_an_older_gds_is_refused_with_the_command_that_refreshes_it(tmp_path):
    build = extracted_folder(tmp_path)
    (build / "gds" / "agstix_inv_1.gds").write_bytes(b"stand-in layout, one finger wider")
    with pytest.raises(ExtractError, match=rf"extracted from an older .*; run `agstix extract agstix_inv_1 --out {build}`"):
        extract.require_current("agstix_inv_1", build)


def test_the_default_build_folder_needs_no_out():
    assert extract.command("agstix_inv_6", Path("build")) == "agstix extract agstix_inv_6"


@pytest.mark.parametrize("text", [
    "",
    "not a digest\n",
    "abc123  build/gds/agstix_inv_1.gds\n",
    "{digest}  build/gds/agstix_inv_1.gds\n{digest}  build/gds/agstix_inv_1.gds\n",
    "{digest}\n",
])
def test_a_garbled_record_is_refused(tmp_path, text):
    build = extracted_folder(tmp_path)
    path = extract.digest_path("agstix_inv_1", build)
    digest = path.read_text().split()[0]
    path.write_text(text.format(digest=digest))
    with pytest.raises(ExtractError, match="expected one line of a SHA-256 digest"):
        extract.require_current("agstix_inv_1", build)


def test_a_record_that_is_not_text_is_refused(tmp_path):
    build = extracted_folder(tmp_path)
    extract.digest_path("agstix_inv_1", build).write_bytes(b"\xff\xfe")
    with pytest.raises(ExtractError, match="cannot read it as a digest line"):
        extract.require_current("agstix_inv_1", build)


@pytest.mark.parametrize("missing, message", [
    ("extracted/agstix_inv_1.gds.sha256", "has no record of the GDS it was extracted from; run `agstix extract"),
    ("extracted/agstix_inv_1.spice", "extracted netlist .* is missing; run `agstix extract"),
    ("gds/agstix_inv_1.gds", "is missing; run `agstix build agstix_inv_1` and then `agstix extract"),
])
def test_a_missing_file_is_refused(tmp_path, missing, message):
    build = extracted_folder(tmp_path)
    (build / missing).unlink()
    with pytest.raises(ExtractError, match=message):
        extract.require_current("agstix_inv_1", build)


def test_char_refuses_a_stale_netlist_before_any_deck_runs(tmp_path, monkeypatch):
    build = extracted_folder(tmp_path)
    (build / "gds" / "agstix_inv_1.gds").write_bytes(b"stand-in layout, one finger wider")

    def no_ngspice(*arguments, **options):
        raise AssertionError("a deck ran")

    monkeypatch.setattr(char, "run_ngspice", no_ngspice)
    with pytest.raises(ExtractError, match="extracted from an older"):
        char.characterise(["inv_1"], list(char.load_corners().values()), build, 1, "c", report=lambda text: None)
    assert not (build / "lib").exists()


# extraction

def built_folder(tmp_path, name="inv_1"):
    assert main(["build", name, "--out", str(tmp_path / "build")]) == 0
    return tmp_path / "build"


def test_a_failed_extraction_leaves_no_record(tmp_path):
    build = built_folder(tmp_path)
    stale = extract.digest_path("agstix_inv_1", build)
    stale.parent.mkdir(parents=True)
    stale.write_text(f"{extract.sha256(build / 'gds' / 'agstix_inv_1.gds')}  old\n")
    with pytest.raises(ExtractError, match=r"signoff extract failed on agstix_inv_1 \(exit 3\)"):
        extract.extract("agstix_inv_1", build, signoff=str(CASES / "failing_signoff"))
    assert not stale.exists()


def test_a_missing_signoff_is_refused(tmp_path):
    build = built_folder(tmp_path)
    with pytest.raises(ExtractError, match="nosuchsignoff is not on PATH"):
        extract.extract("agstix_inv_1", build, signoff="nosuchsignoff")


@pytest.mark.parametrize("missing", ["gds/agstix_inv_1.gds", "views/cdl/agstix_inv_1.cdl"])
def test_an_unbuilt_cell_is_refused(tmp_path, missing):
    build = built_folder(tmp_path)
    (build / missing).unlink()
    with pytest.raises(ExtractError, match="is missing; run `agstix build agstix_inv_1` first"):
        extract.extract("agstix_inv_1", build)


def test_a_drive_outside_the_table_extracts_by_the_hinted_command(tmp_path, capsys):
    build = built_folder(tmp_path, "inv_5")
    assert main(["char", "--out", str(build), "--corners", "typ", "inv_5"]) == 2
    error = capsys.readouterr().err
    assert error.strip().endswith(f"run `agstix extract agstix_inv_5 --out {build}`"), error
    assert main(["extract", "agstix_inv_5", "--out", str(build)]) == 0
    extract.require_current("agstix_inv_5", build)
    assert char.cell_info("inv_5", build).ports == ("Y", "A", "VDD", "VSS")


def test_check_points_to_signoff_in_one_line(capsys):
    assert main(["check"]) == 2
    assert main(["check", "inv_1", "--all"]) == 2
    error = capsys.readouterr().err.splitlines()
    assert error == ["agstix: error: agstix has no check command; checking is `signoff run signoff/agstix.toml`, "
                     "from the project's root"] * 2


def test_a_cell_drawn_again_keeps_its_digest(tmp_path):
    build = built_folder(tmp_path)
    gds = build / "gds" / "agstix_inv_1.gds"
    (build / "extracted").mkdir()
    shutil.copy(CHAR_CASES / "agstix_inv_1.spice", build / "extracted")
    extract.digest_path("agstix_inv_1", build).write_text(f"{extract.sha256(gds)}  {gds}\n")
    first = gds.read_bytes()
    assert main(["build", "inv_1", "--out", str(build)]) == 0
    assert gds.read_bytes() == first
    extract.require_current("agstix_inv_1", build)
