#!/usr/bin/env python3
"""The model's datasheet plot, docs/model.png, from the model bench's printed figures.

    python3 model/plot_model.py docs/model.png build/signoff/model_*/spec/model/*/command.log

Each log is one corner's run of the model bench (`signoff sim signoff/sram.toml model --corner C
--out build/signoff/model_C`). Left: read access, transistors against the model. Right: the
model's split at SE against its offset bound. The corner is read from the log's folder name.
"""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIG = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
NEED = ("transistor_t_access_ns", "model_t_access_ns", "model_split_se_mv", "p_os_bound_mv",
        "t_access_err_pct", "march_errors")


def figures(path: Path) -> dict[str, float]:
    got = {}
    for line in path.read_text().splitlines():
        m = FIG.match(line)
        if m:
            got[m.group(1)] = float(m.group(2))
    missing = [n for n in NEED if n not in got]
    if missing:
        raise SystemExit(f"{path}: figures missing: {', '.join(missing)}")
    return got


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    out, logs = Path(argv[0]), [Path(a) for a in argv[1:]]
    runs = sorted(((p.parent.name, figures(p)) for p in logs), key=lambda r: r[0])
    names = [c for c, _ in runs]
    x = range(len(runs))
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8.0, 3.0), dpi=100)
    w = 0.38
    a1.bar([i - w / 2 for i in x], [f["transistor_t_access_ns"] for _, f in runs], w,
           label="transistors")
    a1.bar([i + w / 2 for i in x], [f["model_t_access_ns"] for _, f in runs], w, label="model")
    for i, (_, f) in zip(x, runs):
        a1.text(i, f["transistor_t_access_ns"] + 0.05, f"{f['t_access_err_pct']:.1f} %",
                ha="center", fontsize=7)
    a1.set_ylabel("read access, ns")
    a1.set_xticks(list(x), names, rotation=30, ha="right", fontsize=7)
    a1.legend(fontsize=7)
    a2.bar(list(x), [f["model_split_se_mv"] for _, f in runs], 0.6, label="split at SE")
    a2.plot(list(x), [f["p_os_bound_mv"] for _, f in runs], "k_", markersize=20,
            label="offset bound")
    a2.set_ylabel("mV")
    a2.set_xticks(list(x), names, rotation=30, ha="right", fontsize=7)
    a2.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
