import re
import tomllib
from pathlib import Path

import pytest

from agstix import netlist

ROOT = Path(__file__).resolve().parent.parent
CHECKS = {"lock", "drc", "abutment", "lvs", "pex", "lef", "original", "routed", "logic", "liberty", "arcs",
          "spec", "rebuilt", "goals", "faults"}
KINDS = {"cell", "corner", "view", "fault", "figure", "block"}


def read_rows(path):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\S+)\s+(\S.*)", line)
        if not match:
            raise ValueError(f"{path}:{number}: a row needs a key and a reason")
        rows.append((match[1], match[2]))
    return rows


def built_items(root):
    """What the configuration builds now, by brief key."""
    configuration = tomllib.loads((root / "signoff" / "agstix.toml").read_text())
    limits = tomllib.loads((root / "signoff" / "agstix.limits.toml").read_text())
    items = {f"cell:{name}" for name in netlist.load_library(root / "cells" / "library.yaml")}
    items |= {f"cell:{name}" for name in configuration.get("library", {}).get("cells", [])}
    items |= {f"fault:{fault.get('name', Path(fault.get('patch', '')).stem)}" for fault in configuration.get("fault", [])}
    for corner in limits.get("corner", []):
        if all((root / lib).is_file() for lib in corner.get("lib", [])):
            items.add(f"corner:{corner['name']}")
    if list((root / "views" / "verilog").glob("*.v")):
        items.add("view:verilog")
    if (root / "reports" / "extraction.md").is_file():
        items.add("figure:extraction")
    cells = list(netlist.load_library(root / "cells" / "library.yaml"))
    if all((root / "reports" / "sizing" / f"{name}.md").is_file() for name in cells):
        items.add("figure:sizing_study")
    if (root / "reports" / "compare.md").is_file():
        items |= {"figure:compare", "figure:per_drive"}
    rows = {spec.get("name", "") for spec in configuration.get("spec", [])}
    if any(row.endswith("_capacitance") for row in rows):
        items.add("figure:input_capacitance")
    if any(row.endswith("_slew") for row in rows):
        items.add("figure:output_slew")
    if all((root / "doc" / "datasheets" / f"{name}.md").is_file() for name in cells):
        items.add("view:datasheets")
    if (root / "block").is_dir():
        items.add("block:clock_fanout")
    return items


def stale_brief_rows(rows, built):
    return [key for key, _ in rows if key.startswith("brief:") and key.removeprefix("brief:") in built]


def test_every_row_has_a_known_key_and_a_reason():
    for key, reason in read_rows(ROOT / "signoff" / "pending"):
        parts = key.split(":")
        if parts[0] == "agstix":
            assert len(parts) in (2, 3) and parts[1] in CHECKS, key
        else:
            assert parts[0] == "brief" and len(parts) == 3 and parts[1] in KINDS, key
        assert len(reason.split()) >= 3, key


def test_no_brief_row_names_what_is_built():
    rows = read_rows(ROOT / "signoff" / "pending")
    assert stale_brief_rows(rows, built_items(ROOT)) == []


def test_a_brief_row_for_a_built_cell_is_caught():
    rows = [("brief:cell:agstix_inv_6", "not drawn yet, says a stale row"), ("brief:cell:agstix_buf_12", "not drawn yet")]
    assert stale_brief_rows(rows, built_items(ROOT)) == ["brief:cell:agstix_inv_6"]


def test_a_brief_row_for_a_built_figure_is_caught():
    rows = [("brief:figure:compare", "not built, says a stale row"), ("brief:figure:nokit_rows", "not built")]
    assert stale_brief_rows(rows, built_items(ROOT)) == ["brief:figure:compare"]


def test_a_garbled_row_is_refused(tmp_path):
    path = tmp_path / "pending"
    path.write_text("brief:cell:agstix_buf_6\n")
    with pytest.raises(ValueError, match="key and a reason"):
        read_rows(path)


def test_a_missing_list_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_rows(tmp_path / "pending")
