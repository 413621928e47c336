#!/usr/bin/env python3
"""Prints the figures of `make sim` (benches/sim.sp at one corner) plainly, from its run log:
read access in ns, the write and read cycles' supply current and their mean in uA, errors, and
the corner. Exits 1, with the reason, when the log is missing or a figure is absent, repeated or
not a number: no line is printed for a figure that was not measured.

    python3 scripts/sim_report.py RUN_LOG CORNER
"""
import math
import re
import sys

FIGURES = [  # (name in the log, words, unit)
    ("t_access_ns", "read access, WLN15 (50 %) to Q15 (50 %), row 15 column 15", "ns"),
    ("i_w_ua", "supply current of the write cycle (VDDA + VDD)", "uA"),
    ("i_r_ua", "supply current of the read cycle (VDDA + VDD)", "uA"),
    ("i_avg_ua", "mean of the write and read cycles", "uA"),
    ("errors", "errors (16 outputs and 16 cells of word 15)", ""),
]
CORNER = re.compile(r"^(tt|ss|ff|sf|fs)_(\d)v(\d\d)_(m?)(\d+)c$")


class ReportError(Exception):
    pass


def corner_words(name: str) -> str:
    m = CORNER.match(name)
    if not m:
        raise ReportError(f"corner name {name!r} is not PROCESS_<V>v<VV>_<T>c")
    p, v1, v2, neg, t = m.groups()
    return f"{name} ({p}, {v1}.{v2} V, {'-' if neg else ''}{t} C)"


def figures(log: str) -> dict:
    out = {}
    for name, _, _ in FIGURES:
        hits = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if len(hits) != 1:
            raise ReportError(f"{name}: {len(hits)} lines in the run log, expected 1")
        try:
            v = float(hits[0])
        except ValueError:
            raise ReportError(f"{name}: {hits[0]!r} is not a number") from None
        if not math.isfinite(v):
            raise ReportError(f"{name}: {hits[0]!r} is not finite")
        out[name] = v
    return out


def report(log: str, corner: str) -> str:
    head = f"make sim: benches/sim.sp at {corner_words(corner)}"
    figs = figures(log)
    lines = [head]
    for name, words, unit in FIGURES:
        v = figs[name]
        text = f"{v:.0f}" if name == "errors" else f"{v:.3f} {unit}"
        lines.append(f"  {words}: {text}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as f:
            log = f.read()
        print(report(log, argv[1]))
    except (OSError, ReportError) as e:
        print(f"sim_report: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
