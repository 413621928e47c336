"""Search bounds in a sign-off table: a critical charge that never bracketed is a bound, not a
measurement.

The qcrit bench (rhbd.qcrit_bench) prints N_fc beside N_bracketed for each struck node N. When
nothing flips up to the search's upper bound it prints the bound as N_fc with N_bracketed = 0.
signoff's spec/table.md shows that number in its Worst, Least and Greatest columns as it shows a
measured one; the README's and the datasheet's tables are written from it, so they pass it
through mark_table, which writes each such cell as "> BOUND".

    unbracketed(qcrit_dir)   {node: [corners]} where N_bracketed = 0, read from the command.log
                             of every corner's folder under the run's spec/qcrit/
    qcrit_rows(specs)        {row's about words: node} for the [[spec]] rows (dicts of a loaded
                             configuration) whose figure is qcrit.N_fc
    mark_table(table, rows, unbr, bound)
                             the table with the bound written as "> bound" in those rows' value
                             cells; a value above the bound, or a row whose node never printed its
                             flag, fails

A missing folder, a corner folder without command.log, a log that lacks a flag, or a flag that is
not 0 or 1 fails (BoundsError): such a table cannot be shown honestly.
"""
from __future__ import annotations

import re
from pathlib import Path

_FLAG = re.compile(r"^\s*([a-z0-9]+)_bracketed\s*=\s*(\S+)\s*$")
VALUE_COLUMNS = (2, 5, 6)   # Worst, Least, Greatest in signoff's | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |


class BoundsError(Exception):
    """Input from which the bounds cannot be told."""


def unbracketed(qcrit_dir: Path, nodes: tuple[str, ...]) -> dict[str, list[str]]:
    """For each node, the corners (folder names) where its search did not bracket."""
    qcrit_dir = Path(qcrit_dir)
    runs = sorted(p for p in qcrit_dir.iterdir() if p.is_dir()) if qcrit_dir.is_dir() else []
    if not runs:
        raise BoundsError(f"{qcrit_dir}: no qcrit run folders")
    out: dict[str, list[str]] = {n: [] for n in nodes}
    for run in runs:
        log = run / "command.log"
        if not log.is_file():
            raise BoundsError(f"{log}: missing")
        flags: dict[str, int] = {}
        for line in log.read_text().splitlines():
            m = _FLAG.match(line)
            if not m:
                continue
            if m.group(2) not in ("0", "1"):
                raise BoundsError(f"{log}: {m.group(1)}_bracketed = {m.group(2)}, not 0 or 1")
            flags[m.group(1)] = int(m.group(2))
        for n in nodes:
            if n not in flags:
                raise BoundsError(f"{log}: no {n}_bracketed")
            if flags[n] == 0:
                out[n].append(run.name)
    return out


def qcrit_rows(specs: list[dict]) -> dict[str, str]:
    """{about: node} for every [[spec]] row whose figure is qcrit.<node>_fc."""
    rows = {}
    for row in specs:
        m = re.fullmatch(r"qcrit\.([a-z0-9]+)_fc", row.get("figure", ""))
        if m:
            rows[row["about"]] = m.group(1)
    return rows


def mark_table(table: str, rows: dict[str, str], unbr: dict[str, list[str]], bound: float) -> str:
    """signoff's table with the bound of each unbracketed qcrit row written as '> bound'."""
    out = []
    for line in table.splitlines():
        cells = line.split("|")
        # '| a | b |' splits into ['', ' a ', ' b ', '']
        if len(cells) == 10 and cells[1].strip() in rows:
            node = rows[cells[1].strip()]
            if node not in unbr:
                raise BoundsError(f"row of {node}: no bracketing flags")
            if unbr[node]:
                for k in VALUE_COLUMNS:
                    text = cells[k + 1].strip()
                    try:
                        v = float(text)
                    except ValueError as exc:
                        raise BoundsError(f"row of {node}: value {text!r} is not a number") from exc
                    if v > bound * (1 + 1e-9):
                        raise BoundsError(f"row of {node}: {v:g} is above the bound {bound:g}")
                    if abs(v - bound) <= 1e-9 * bound:
                        cells[k + 1] = f" > {bound:g} "
            line = "|".join(cells)
        out.append(line)
    return "\n".join(out) + ("\n" if table.endswith("\n") else "")


def mark_run(table: str, spec_dir: Path, specs: list[dict], bound: float) -> str:
    """mark_table for a whole run: spec_dir is the run's spec/ folder (the table's own), specs
    the configuration's [[spec]] rows."""
    rows = qcrit_rows(specs)
    if not any(about in table for about in rows):
        return table
    unbr = unbracketed(Path(spec_dir) / "qcrit", tuple(sorted(set(rows.values()))))
    return mark_table(table, rows, unbr, bound)
