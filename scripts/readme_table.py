#!/usr/bin/env python3
"""Writes the README's table of results from a sign-off run's spec/table.md.

usage: scripts/readme_table.py TABLE_MD COMMIT DATE VERDICT

The block between the README's two marker lines is replaced by a line naming the run and the
table as signoff wrote it, except that a critical charge whose search never bracketed is written as
its bound, "> 2000" (rhbd.bounds: it reads each corner's qcrit log beside the table). Run it on the spec/table.md of a whole `signoff run
signoff/sram.toml` (build/signoff/sram/spec/table.md) and commit the README with it.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rhbd import bounds, qcrit_bench  # noqa: E402
import datasheet  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN = "<!-- results: written by scripts/readme_table.py from a signoff run; do not edit -->"
END = "<!-- end of results -->"
CORNERS = "tt_1v20_27c, ss_1v08_125c, ff_1v32_m40c, sf_1v08_125c, fs_1v08_m40c"


def block(table, commit, date, verdict):
    lines = table.strip().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise SystemExit(f"readme_table: {len(lines)} lines, not a signoff spec table")
    head = (f"Run: `signoff run signoff/sram.toml` (configuration sram, kind models; corners "
            f"{CORNERS}; 50 fixed-seed mismatch samples where a row asks), commit {commit}, "
            f"{date}; verdict {verdict}. Sources: the circuit rows simulate transistors, the 2x4 "
            f"tiles from their drawn layout extracted with its capacitance and every other block "
            f"from its schematic; the model's rows compare the real-number model with those "
            f"transistors; the controller's rows come from its RTL and routed netlist, the "
            f"spacing rows from the drawn GDS (docs/datasheet.md names the source of each row).")
    return "\n".join([BEGIN, "", head, ""] + lines + ["", END])


def main(argv):
    if len(argv) != 5:
        raise SystemExit(__doc__)
    with open(argv[1]) as f:
        table = f.read()
    specs = datasheet.load_config(Path("signoff/sram.toml"), Path(ROOT))["spec"]
    table = bounds.mark_run(table, Path(argv[1]).parent, specs, qcrit_bench.HI_FC)
    path = os.path.join(ROOT, "README.md")
    with open(path) as f:
        text = f.read()
    if BEGIN not in text or END not in text:
        raise SystemExit("readme_table: the README has no result markers")
    a, b = text.index(BEGIN), text.index(END) + len(END)
    text = text[:a] + block(table, argv[2], argv[3], argv[4]) + text[b:]
    with open(path, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
