"""scripts/datasheet.py: the datasheet's figure table from a sign-off run (tests/cases/datasheet)."""
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet as ds  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"
CONFIG = Path("signoff/demo.toml")


def case_sources():
    return ds.sources(ds.load_config(CONFIG, CASE), CASE)


def test_sources_known_answer():
    src = {name: s for name, s in case_sources().values()}
    assert src == {
        "read_access": ds.EXTRACTED,             # the tile reached through the included array
        "hold_snm": ds.SCHEMATIC,                # one cell12t; a comment naming tile2x4 is no instance
        "strike_6t": ds.FIGURE_SOURCES["strike.flips_6t"],
        "model_access": "model",
        "qn_spacing": ds.COMMAND_SOURCES["spacing"],
        "qcrit_s0": ds.SCHEMATIC,                # command bench on cell12t, not drawn
    }


def test_tile_without_layout_is_schematic(tmp_path):
    cfg = ds.load_config(CONFIG, CASE)
    for c in cfg["cell"]:
        c.pop("layout", None)
    src = {name: s for name, s in ds.sources(cfg, CASE).values()}
    assert src["read_access"] == ds.SCHEMATIC


def test_bench_missing_from_config_fails():
    cfg = ds.load_config(CONFIG, CASE)
    cfg["bench"] = [b for b in cfg["bench"] if b["name"] != "hsnm"]
    with pytest.raises(ds.DatasheetError, match="hsnm"):
        ds.sources(cfg, CASE)


def test_table_rows_and_block():
    rows = ds.parse_table((CASE / "table.md").read_text())
    assert len(rows) == 6 and rows[0][2] == "4.0219" and rows[3][2] == ""
    out = ds.block(rows, case_sources(), "a68e7e7", "2026-12-24", "SIGNOFF FAIL")
    lines = out.splitlines()
    assert lines[0] == ds.BEGIN and lines[-1] == ds.END
    assert "commit a68e7e7, 2026-12-24; verdict SIGNOFF FAIL." in lines[2]
    body = [ln for ln in lines if ln.startswith("| ") and "---" not in ln][1:]
    assert len(body) == 6
    assert body[0].endswith(f"| {ds.EXTRACTED} |") and "| 4.0219 |" in body[0]
    assert body[1].endswith("| schematic |")
    assert body[3].endswith("| model |")


@pytest.mark.parametrize("name", ["table_bad_header.md", "table_short_row.md",
                                  "table_garbled_number.md"])
def test_garbled_table_fails(name):
    with pytest.raises(ds.DatasheetError):
        ds.parse_table((CASE / name).read_text())


def test_empty_table_fails():
    with pytest.raises(ds.DatasheetError):
        ds.parse_table("")


def test_unknown_row_fails():
    rows = ds.parse_table((CASE / "table_unknown_row.md").read_text())
    with pytest.raises(ds.DatasheetError, match="not in the configuration"):
        ds.block(rows, case_sources(), "a68e7e7", "2026-12-24", "SIGNOFF FAIL")


def test_verdict_of_a_whole_run(tmp_path):
    assert ds.read_verdict(CASE / "report.json") == "SIGNOFF FAIL"
    with pytest.raises(ds.DatasheetError):
        ds.read_verdict(CASE / "report_partial.json")
    r = json.loads((CASE / "report.json").read_text())
    for change in ({"not_run": ["spec"]}, {"name": "tile"}, {"verdict": "PARTIAL"}):
        p = tmp_path / "r.json"
        p.write_text(json.dumps(dict(r, **change)))
        with pytest.raises(ds.DatasheetError):
            ds.read_verdict(p)
    with pytest.raises(ds.DatasheetError):
        ds.read_verdict(tmp_path / "missing.json")


def test_markers():
    text = (CASE / "datasheet.md").read_text()
    new = ds.replace_block(text, ds.BEGIN + "\nX\n" + ds.END)
    assert new.startswith("# Datasheet") and "\nX\n" in new and "old table" not in new
    assert new.rstrip().endswith("after")
    for bad in (text.replace(ds.END, ""), text + ds.BEGIN, text.replace(ds.BEGIN, "")):
        with pytest.raises(ds.DatasheetError):
            ds.replace_block(bad, "x")


def run_main(tmp_path, table, *extra):
    sheet = tmp_path / "datasheet.md"
    shutil.copy(CASE / "datasheet.md", sheet)
    rc = ds.main([str(CASE / table), *extra, "--commit", "a68e7e7", "--date", "2026-12-24",
                  "--datasheet", str(sheet), "--config", str(CONFIG), "--root", str(CASE)])
    return rc, sheet.read_text()


def test_main_writes_and_refuses(tmp_path):
    rc, text = run_main(tmp_path, "table.md", "--report", str(CASE / "report.json"))
    assert rc == 0 and "verdict SIGNOFF FAIL" in text and "old table" not in text
    rc, text = run_main(tmp_path, "table_short_row.md", "--report", str(CASE / "report.json"))
    assert rc == 1 and "old table" in text
    rc, text = run_main(tmp_path, "table.md", "--report", str(CASE / "report_partial.json"))
    assert rc == 1 and "old table" in text
    rc, text = run_main(tmp_path, "table.md", "--verdict", "SIGNOFF PARTIAL")
    assert rc == 1 and "old table" in text
    rc, text = run_main(tmp_path, "table.md", "--verdict", "SIGNOFF FAIL: as recorded")
    assert rc == 0 and "verdict SIGNOFF FAIL: as recorded" in text
