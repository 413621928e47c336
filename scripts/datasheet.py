#!/usr/bin/env python3
"""Writes the datasheet's figure table (docs/datasheet.md, between its marker lines) from a whole
sign-off run.

usage: scripts/datasheet.py TABLE_MD (--report REPORT_JSON | --verdict WORDS) --commit C --date D
                            [--note TEXT] [--datasheet PATH] [--config PATH]

TABLE_MD is signoff's spec/table.md of a whole `signoff run signoff/sram.toml`
(build/signoff/sram/spec/table.md), REPORT_JSON that run's report.json (build/signoff/sram/
report.json), from which the verdict is read; a run that left checks out (--only, PARTIAL, or a
non-empty not_run) is not a whole run and is refused. --verdict stands in for REPORT_JSON only
for a run whose report is no longer there (the README's recorded run), in the words the run
printed. The table keeps signoff's columns and adds, for each row, the source of its figure:

    model                        the real-number model (bench `model`)
    extracted tile               a deck that simulates the drawn 2x4 tile from its layout,
                                 extracted with its capacitance (tile2x4 has a layout key), the
                                 other blocks from their schematics
    schematic                    a deck or command bench on schematic blocks only
    layout                       a figure measured on the drawn GDS (bench `spacing`)
    RTL, routed netlist          the controller's benches and flow

A row is found in the configuration by its `about` words; a row that the configuration does not
hold, a bench that is not there and not one of the named command benches, or a garbled table
fails (exit 1), and the datasheet is left as it was.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from rhbd import bounds, qcrit_bench  # noqa: E402
BEGIN = "<!-- figures: written by scripts/datasheet.py from a signoff run; do not edit -->"
END = "<!-- end of figures -->"
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VERDICTS = ("PASS", "OPEN", "FAIL")
# benches that are commands with no deck, or not in the configuration yet, by name
COMMAND_SOURCES = {
    "model": "model",
    "spacing": "layout (drawn tile's GDS)",
    "march": "RTL (bench around the model)",
    "reset": "RTL and routed netlist",
    "flow": "routed netlist (OpenROAD)",
}
# figures of a bench that stand on its schematic cells alone, though the bench holds a drawn tile
FIGURE_SOURCES = {
    "strike.flips_6t": "schematic (the 6T reference cells of the strike bench)",
}
EXTRACTED = "extracted tile (2x4 tiles from layout, C only; other blocks schematic)"
SCHEMATIC = "schematic"


class DatasheetError(Exception):
    """Input that cannot give an honest table."""


def load_config(config: Path, root: Path) -> dict:
    """The configuration with its includes merged: {'spec': [...], 'bench': [...], 'cell': [...]}."""
    merged: dict = {"spec": [], "bench": [], "cell": []}
    seen = set()

    def visit(path: Path) -> None:
        path = (root / path) if not path.is_absolute() else path
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as exc:
            raise DatasheetError(f"{path}: {exc}") from None
        inc = data.get("include", [])
        for p in [inc] if isinstance(inc, str) else inc:
            visit(Path(p))
        for key in merged:
            merged[key] += data.get(key, [])

    visit(Path(config))
    return merged


def deck_uses_tile(deck: Path, root: Path) -> bool:
    """True when the deck, or a file it includes from the project, places a tile2x4."""
    pat = re.compile(r"^\s*x\S*\s.*\btile2x4\s*$", re.I | re.M)
    seen, todo = set(), [deck]
    while todo:
        p = todo.pop()
        full = root / p
        if full in seen:
            continue
        seen.add(full)
        try:
            text = full.read_text()
        except OSError as exc:
            raise DatasheetError(f"{p}: {exc}") from None
        if pat.search(text):
            return True
        for m in re.finditer(r"^\s*\.include\s+\"?([^\s\"]+)", text, re.I | re.M):
            inc = m.group(1)
            if not inc.startswith(("/", "$")) and (root / inc).is_file():
                todo.append(Path(inc))
    return False


def sources(cfg: dict, root: Path) -> dict[str, tuple[str, str]]:
    """about words -> (row name, source) for every [[spec]] row of the configuration."""
    drawn = {c["name"] for c in cfg["cell"] if c.get("layout")}
    benches = {b["name"]: b for b in cfg["bench"]}
    out = {}
    for s in cfg["spec"]:
        name, about, figure = s.get("name"), s.get("about"), s.get("figure", "")
        if not name or not about or "." not in figure:
            raise DatasheetError(f"spec row {name!r}: no about or no BENCH.FIGURE")
        bench = figure.split(".", 1)[0]
        if figure in FIGURE_SOURCES:
            src = FIGURE_SOURCES[figure]
        elif bench in COMMAND_SOURCES:
            src = COMMAND_SOURCES[bench]
        elif bench not in benches:
            raise DatasheetError(f"row {name}: bench {bench} is not in the configuration")
        elif "deck" in benches[bench]:
            tile = "tile2x4" in drawn and deck_uses_tile(Path(benches[bench]["deck"]), root)
            src = EXTRACTED if tile else SCHEMATIC
        else:
            cells = benches[bench].get("cell", [])
            cells = [cells] if isinstance(cells, str) else cells
            if any(c in drawn for c in cells):
                raise DatasheetError(f"row {name}: command bench {bench} on a drawn cell")
            src = SCHEMATIC
        if about in out:
            raise DatasheetError(f"two rows with the words {about!r}")
        out[about] = (name, src)
    return out


def parse_table(text: str, bound_marks: bool = False) -> list[list[str]]:
    """Rows of signoff's spec/table.md, each with the 8 cells of its header. bound_marks lets a
    value cell read '> N' (a search bound written by rhbd.bounds)."""
    lines = [ln for ln in text.strip().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"table: {len(lines)} lines, no rows")

    def cells(ln: str) -> list[str]:
        ln = ln.strip()
        if not (ln.startswith("|") and ln.endswith("|")):
            raise DatasheetError(f"table: not a table line: {ln[:60]!r}")
        return [c.strip() for c in ln[1:-1].split("|")]

    if cells(lines[0]) != HEADER:
        raise DatasheetError(f"table: header {cells(lines[0])}, not signoff's {HEADER}")
    if not all(re.fullmatch(r":?-+:?", c) for c in cells(lines[1])) or len(cells(lines[1])) != 8:
        raise DatasheetError("table: second line is not the header's rule")
    rows = []
    for ln in lines[2:]:
        c = cells(ln)
        if len(c) != len(HEADER):
            raise DatasheetError(f"table: {len(c)} cells in {ln[:60]!r}")
        for k in (2, 5, 6):
            num = c[k][2:] if bound_marks and c[k].startswith("> ") else c[k]
            if num and not re.fullmatch(r"-?[0-9.]+(e[-+]?[0-9]+)?", num, re.I):
                raise DatasheetError(f"table: {HEADER[k]} {c[k]!r} is not a number")
        if not c[0] or not c[7]:
            raise DatasheetError(f"table: row without words or status: {ln[:60]!r}")
        rows.append(c)
    return rows


def read_verdict(report: Path) -> str:
    try:
        r = json.loads(Path(report).read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise DatasheetError(f"{report}: {exc}") from None
    verdict = r.get("verdict")
    if verdict not in VERDICTS:
        raise DatasheetError(f"{report}: verdict {verdict!r}: not a whole run's")
    if r.get("not_run"):
        raise DatasheetError(f"{report}: checks not run: {r['not_run']}: not a whole run")
    if r.get("name") != "sram":
        raise DatasheetError(f"{report}: configuration {r.get('name')!r}, not sram")
    return f"SIGNOFF {verdict}"


def block(rows: list[list[str]], src: dict, commit: str, date: str, verdict: str,
          note: str = "") -> str:
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise DatasheetError(f"commit {commit!r}")
    if not re.fullmatch(r"\d{4}-\d\d-\d\d", date):
        raise DatasheetError(f"date {date!r}")
    head = (f"Run: `signoff run signoff/sram.toml` (configuration sram, kind models; the five "
            f"corners; fixed-seed mismatch samples where a row asks), commit {commit}, {date}; "
            f"verdict {verdict}.{' ' + note if note else ''}")
    out = [BEGIN, "", head, "",
           "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |",
           "|---|---|---|---|---|---|---|---|---|"]
    for c in rows:
        if c[0] not in src:
            raise DatasheetError(f"row {c[0]!r} is not in the configuration")
        out.append("| " + " | ".join(c + [src[c[0]][1]]) + " |")
    return "\n".join(out + ["", END])


def replace_block(text: str, new: str) -> str:
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError("datasheet: marker lines missing, doubled or out of order")
    a, b = text.index(BEGIN), text.index(END) + len(END)
    return text[:a] + new + text[b:]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("table")
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--report")
    g.add_argument("--verdict")
    ap.add_argument("--commit", required=True)
    ap.add_argument("--date", required=True)
    ap.add_argument("--note", default="")
    ap.add_argument("--datasheet", default=str(ROOT / "docs" / "datasheet.md"))
    ap.add_argument("--config", default="signoff/sram.toml")
    ap.add_argument("--root", default=str(ROOT))
    a = ap.parse_args(argv)
    try:
        root = Path(a.root)
        verdict = read_verdict(Path(a.report)) if a.report else a.verdict
        if not a.report and not re.match(r"SIGNOFF (PASS|OPEN|FAIL)\b", verdict):
            raise DatasheetError(f"verdict {verdict!r}: not a whole run's")
        cfg = load_config(Path(a.config), root)
        src = sources(cfg, root)
        table = Path(a.table).read_text()
        parse_table(table)      # signoff's table as it was written: numbers only
        # then a critical charge that never bracketed is written as its bound, "> 2000"
        table = bounds.mark_run(table, Path(a.table).parent, cfg["spec"], qcrit_bench.HI_FC)
        rows = parse_table(table, bound_marks=True)
        new = block(rows, src, a.commit, a.date, verdict, a.note)
        path = Path(a.datasheet)
        path.write_text(replace_block(path.read_text(), new))
    except (DatasheetError, bounds.BoundsError, OSError) as exc:
        print(f"datasheet: error: {exc}", file=sys.stderr)
        return 1
    print(f"datasheet: {len(rows)} rows written to {a.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
