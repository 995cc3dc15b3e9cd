import os
from pathlib import Path

import pytest

from agstix import access
from agstix.access import AccessError, Failure, Tracks

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "access"
TECH, TRACKS, SITES = CASES / "tech.lef", CASES / "tracks.tcl", CASES / "sites.lef"
OFFSETS = [0, 60, 120, 180, 240, 300, 360]
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def failures(cell, tech=TECH):
    found, judged = access.check(tech, TRACKS, SITES, [CASES / f"{cell}.lef"])
    assert judged == 2 * len(OFFSETS)
    return {(failure.orientation, failure.offset): failure.reason for failure in found}


def variant(tmp_path, source, name, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# track offsets

def test_a_cell_on_sites_sees_seven_offsets_of_the_metal2_tracks():
    assert access.offsets(Tracks(0, 420), 480) == OFFSETS
    assert access.offsets(access.read_tracks(TRACKS), access.read_site(SITES, "CoreSite")) == OFFSETS


def test_offsets_follow_the_track_offset_and_the_site():
    assert access.offsets(Tracks(30, 420), 480) == [30, 90, 150, 210, 270, 330, 390]
    assert access.offsets(Tracks(0, 420), access.read_site(SITES, "WideSite")) == [0, 60, 120, 180, 240, 300, 360]
    assert access.offsets(Tracks(0, 420), 840) == [0]


# bar length at the worst offset

def test_an_exact_fit_passes_with_the_pad_flush_at_the_bar_end():
    assert failures("exact_fit") == {}
    macro = access.read_macro(CASES / "exact_fit.lef")
    pin = next(pin for pin in macro.pins if pin.name == "A")
    found = access.reach(macro, pin, 240, 420, access.read_technology(TECH))
    assert found == access.Access("Via1_XX", 660, 1680)


def test_a_bar_5_nm_short_fails_at_the_worst_offset_and_its_mirror():
    found = failures("short_bar")
    assert set(found) == {("N", 240), ("FN", 360)}
    assert all("no Via1 pad of the tech LEF fits" in reason for reason in found.values())


def test_a_pad_may_straddle_two_rectangles_of_the_pin():
    assert failures("split_bar") == {}


def test_a_bar_thinner_than_the_pad_fails_everywhere():
    assert set(failures("thin_bar")) == {(orientation, offset) for orientation in ("N", "FN") for offset in OFFSETS}


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_every_via1_pad_is_tried_in_either_order(tmp_path, order):
    tech = TECH
    if order == "reversed":
        text = TECH.read_text()
        xx = text[text.index("Via Via1_XX"):text.index("END Via1_XX") + len("END Via1_XX\n")]
        yy = text[text.index("Via Via1_YY"):text.index("END Via1_YY") + len("END Via1_YY\n")]
        tech = tmp_path / "tech.lef"
        tech.write_text(text.replace(xx, "").replace(yy, yy + "\n" + xx))
        assert list(access.read_technology(tech).pads) == ["Via1_YY", "Via1_XX"]
    # only Via1_XX fits a 0.21 um bar, wherever it is listed
    assert failures("exact_fit", tech) == {}
    assert set(failures("short_bar", tech)) == {("N", 240), ("FN", 360)}


# spacing to other metal

def test_a_pad_that_fits_within_the_spacing_of_a_supply_strap_fails():
    found = failures("crowded_bar")
    assert len(found) == 2 * len(OFFSETS)
    assert all("within the Metal1 spacing of 180 nm" in reason for reason in found.values())


def test_a_supply_strap_at_the_spacing_passes():
    assert failures("spaced_bar") == {}


def test_spacing_is_euclidean_at_a_corner():
    assert set(failures("corner_near")) == {("N", 240), ("FN", 360)}
    assert failures("corner_clear") == {}


@pytest.mark.parametrize("first, second", [("0.18", "0.20"), ("0.20", "0.18")])
def test_the_larger_spacing_of_the_first_run_length_column_is_taken(tmp_path, first, second):
    tech = variant(tmp_path, TECH, "tech.lef", "WIDTH 0.00        0.18    0.18    0.18\n  WIDTH 0.30        0.18",
                   f"WIDTH 0.00        {first}    0.18    0.18\n  WIDTH 0.30        {second}")
    assert access.read_technology(tech).spacing == 200
    assert len(failures("spaced_bar", tech)) == 2 * len(OFFSETS)


def test_the_platform_tech_lef_gives_its_pads_and_spacing():
    technology = access.read_technology(PLATFORM / "lef" / "sg13g2_tech.lef")
    assert technology.grid == 5 and technology.spacing == 180
    assert technology.pads["Via1_XX"] == (access.Rect(-145, -105, 145, 105),)
    assert technology.pads["Via1_YY"] == (access.Rect(-105, -145, 105, 145),)
    assert not any(name.startswith("Via2") for name in technology.pads)


# missing and garbled inputs

@pytest.mark.parametrize("old, new, message", [
    ("END Metal1", "END Metal2", "does not close LAYER Metal1"),
    ("LAYER Via1 ;\n    RECT -0.095", "LAYER Via2 ;\n    RECT -0.095", "defines no VIA with a cut on Via1"),
    ("RECT -0.145 -0.105 0.145 0.105 ;", "RECT -0.145 -0.105 0.145 ;", "is not four numbers"),
    ("RECT -0.145 -0.105 0.145 0.105 ;", "RECT -0.145 -0.105 0.145 0.1o5 ;", "'0.1o5' is not a number"),
    ("  WIDTH 10.0        0.18    0.22    0.60 ;\n", "  WIDTH 10.0        0.18    0.22    0.60\n", "not closed by a semicolon"),
    ("  WIDTH 10.0        0.18    0.22    0.60 ;", "  WIDTH 10.0        0.18    0.22 ;", "rows do not match its run lengths"),
    ("MANUFACTURINGGRID 0.005 ;", "", "expected one MANUFACTURINGGRID"),
    ("PARALLELRUNLENGTH 0.00    1.00", "PARALLELRUNLENGTH 0.00    0.25", "pad of 290 nm reaches the Metal1 spacing table's run length"),
    ("DIRECTION VERTICAL", "DIRECTION HORIZONTAL", "Metal2 must be VERTICAL"),
    ("  LAYER Metal1 ;\n    RECT -0.145 -0.105 0.145 0.105 ;\n", "", "has a Via1 cut and no Metal1 RECT"),
    ("LAYER Metal1 ;\n    RECT -0.145 -0.105", "LAYER Metal1 ;\n    POLYGON -0.145 -0.105", "POLYGON is not understood"),
])
def test_a_garbled_tech_lef_fails(tmp_path, old, new, message):
    tech = variant(tmp_path, TECH, "tech.lef", old, new)
    with pytest.raises(AccessError, match=message):
        access.check(tech, TRACKS, SITES, [CASES / "exact_fit.lef"])


def test_a_tech_lef_without_metal1_spacing_fails(tmp_path):
    text = TECH.read_text()
    table = text[text.index("  SPACINGTABLE"):text.index("END Metal1")]
    tech = variant(tmp_path, TECH, "tech.lef", table, "")
    with pytest.raises(AccessError, match="gives no SPACING"):
        access.read_technology(tech)


@pytest.mark.parametrize("old, new, message", [
    ("-x_pitch 0.42", "-x_pitch 0.42um", "'0.42um' is not a number"),
    ("make_tracks Metal2", "make_tracks Metal4", "expected one make_tracks Metal2, found 0"),
    ("make_tracks Metal3", "make_tracks Metal2", "expected one make_tracks Metal2, found 2"),
    ("-x_offset 0.0 -x_pitch 0.42", "-x_pitch 0.42", "has no -x_offset"),
    ("make_tracks Metal1", "make_track Metal1", "is not understood"),
    ("-x_pitch 0.42", "-x_pitch 0.0", "pitch is not positive"),
    ("-x_pitch 0.42", "-x_pitch 0.4225", "not a whole number of nanometres"),
])
def test_a_garbled_track_file_fails(tmp_path, old, new, message):
    tracks = variant(tmp_path, TRACKS, "tracks.tcl", old, new)
    with pytest.raises(AccessError, match=message):
        access.check(TECH, tracks, SITES, [CASES / "exact_fit.lef"])


@pytest.mark.parametrize("old, new, message", [
    ("SIZE 0.48 BY 3.78", "SIZE 0.48 3.78", "has no SIZE w BY h"),
    ("CoreSite", "OtherSite", "expected one SITE CoreSite, found 0"),
    ("END CoreSite", "END Core", "does not close SITE CoreSite"),
])
def test_a_garbled_site_fails(tmp_path, old, new, message):
    sites = variant(tmp_path, SITES, "sites.lef", old, new)
    with pytest.raises(AccessError, match=message):
        access.check(TECH, TRACKS, sites, [CASES / "exact_fit.lef"])


@pytest.mark.parametrize("old, new, message", [
    ("RECT 0.1 1.575 0.805 1.785 ;", "RECT 0.1 1.575 0.805 ;", "is not four numbers"),
    ("RECT 0.1 1.575 0.805 1.785 ;", "POLYGON 0.1 1.575 0.805 1.785 0.1 1.785 ;", "POLYGON is not understood"),
    ("exact_fit", "other_cell", "expected one MACRO exact_fit"),
    ("  END A\n", "", "END exact_fit does not close PIN A"),
    ("END LIBRARY", "END exact_fit", "END exact_fit closes no block"),
    ("END exact_fit\n", "", "END LIBRARY does not close MACRO exact_fit"),
    ("END exact_fit\n\nEND LIBRARY\n", "", "MACRO exact_fit of line 4 is never closed"),
    ("SIZE 1.44 BY 3.78", "SIZE 1.2 BY 3.78", "not a whole number of 480 nm sites"),
    ("SITE CoreSite ;", "SITE NoSite ;", "expected one SITE NoSite"),
    ("    USE SIGNAL ;\n", "    USE POWER ;\n", "has no signal pin"),
    ("RECT 0.1 1.575 0.805 1.785 ;", "RECT 0.1 1.575 0.1 1.785 ;", "has no area"),
])
def test_a_garbled_cell_lef_fails(tmp_path, old, new, message):
    cell = variant(tmp_path, CASES / "exact_fit.lef", "exact_fit.lef", old, new)
    with pytest.raises(AccessError, match=message):
        access.check(TECH, TRACKS, SITES, [cell])


def test_a_signal_pin_without_metal1_fails_everywhere(tmp_path):
    cell = variant(tmp_path, CASES / "exact_fit.lef", "exact_fit.lef", "LAYER Metal1 ;\n        RECT 0.1", "LAYER Metal2 ;\n        RECT 0.1")
    found, judged = access.check(TECH, TRACKS, SITES, [cell])
    assert len(found) == judged == 14
    assert all(failure.reason == "the pin has no Metal1" for failure in found)


@pytest.mark.parametrize("which", ["tech", "tracks", "sites", "cell"])
def test_a_missing_input_fails(tmp_path, which):
    paths = {"tech": TECH, "tracks": TRACKS, "sites": SITES, "cell": CASES / "exact_fit.lef"}
    paths[which] = tmp_path / "absent"
    with pytest.raises(AccessError, match="is missing"):
        access.check(paths["tech"], paths["tracks"], paths["sites"], [paths["cell"]])


# command line

def test_the_command_prints_one_line_per_failing_pin_and_offset(capsys):
    arguments = ["--tech-lef", str(TECH), "--tracks", str(TRACKS), "--sites", str(SITES)]
    assert access.main(arguments + [str(CASES / "exact_fit.lef"), str(CASES / "split_bar.lef")]) == 0
    assert "all 28 pin placements in 2 cells hold a Via1" in capsys.readouterr().out
    assert access.main(arguments + [str(CASES / "exact_fit.lef"), str(CASES / "short_bar.lef")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == [
        str(Failure("short_bar", "A", "N", 240, "no Via1 pad of the tech LEF fits inside the pin's Metal1 on these tracks")),
        str(Failure("short_bar", "A", "FN", 360, "no Via1 pad of the tech LEF fits inside the pin's Metal1 on these tracks")),
    ]
    assert lines[0].startswith("short_bar pin A N at track offset 0.24 um: holds no Via1 on a Metal2 track")
    assert lines[2] == "check-pins: 2 of 28 pin placements in 2 cells hold no Via1"


def test_the_command_fails_on_a_missing_cell_lef(tmp_path, capsys):
    arguments = ["--tech-lef", str(TECH), "--tracks", str(TRACKS), "--sites", str(SITES), str(tmp_path / "agstix_inv_1.lef")]
    assert access.main(arguments) == 2
    assert "is missing" in capsys.readouterr().err


# the committed views against the platform

def test_every_committed_cell_holds_a_via1_on_every_pin_from_the_platform_files():
    cells = sorted((ROOT / "views" / "lef").glob("agstix_*.lef"))
    assert len(cells) == 4
    found, judged = access.check(PLATFORM / "lef" / "sg13g2_tech.lef", PLATFORM / "make_tracks.tcl", KIT_LEF, cells)
    assert found == [] and judged == 4 * 2 * 2 * len(OFFSETS)
