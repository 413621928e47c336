"""Flow bench of the March C- controller (signoff command bench `flow`, no corners; rows
flow_setup, flow_hold, flow_route).

    env PYTHONPATH=python python3 -m rhbd.flow_bench

Runs flow/run.sh (ORFS at $FLOW_HOME, platform ihp-sg13g2, flow/config.mk: Liberty corners slow
and fast, a 20 ns clock and a 5 % derate in flow/constraint.sdc) into its own folder,
$SIGNOFF_DIR/orfs (build/flow when run by hand), with 2 threads, and reads:

- flow/report.tcl's lines in report.log: worst setup and hold slack at each Liberty corner on the
  routed design with its extracted parasitics, and the antenna violations of the routed database;
- the detailed router's violations: its final count in logs/.../5_2_route.json
  (detailedroute__route__drc_errors) and the markers in reports/.../5_route_drc.rpt, the greater.

Printed:

    setup_slack_ns = the worst of slow and fast       hold_slack_ns = likewise
    route_violations = detailed-router violations + antenna violations
    setup_slack_ns_slow, setup_slack_ns_fast, hold_slack_ns_slow, hold_slack_ns_fast,
    drc_violations, antenna_violations

It exits non-zero (no figure) when the flow fails or a figure is missing or garbled.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "flow" / "run.sh"
DESIGN = "ihp-sg13g2/march_cminus/base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    """The flow or its reports cannot give a figure."""


def run_flow(out: Path, threads: int = 2) -> Path:
    """Run flow/run.sh into `out`; return the results folder (6_final.*)."""
    p = subprocess.run(["sh", str(RUN), str(out), str(threads)], capture_output=True, text=True)
    if p.returncode != 0:
        raise FlowError(f"flow/run.sh failed ({p.returncode}):\n{p.stdout}{p.stderr}")
    return out / "results" / DESIGN


def parse_report(text: str) -> dict[str, float]:
    """The 'report: name = value' lines of flow/report.tcl; every slack at both corners and the
    antenna count must be there, each once."""
    figs: dict[str, float] = {}
    for line in text.splitlines():
        if not line.startswith("report: "):
            continue
        m = re.fullmatch(r"report: (\w+) = (-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)", line.strip())
        if not m:
            raise FlowError(f"garbled report line: {line.strip()}")
        if m.group(1) in figs:
            raise FlowError(f"{m.group(1)} reported twice")
        figs[m.group(1)] = float(m.group(2))
    need = [f"{k}_slack_ns_{c}" for k in ("setup", "hold") for c in CORNERS]
    need.append("antenna_violations")
    missing = [k for k in need if k not in figs]
    if missing:
        raise FlowError(f"the report lacks {', '.join(missing)}")
    return figs


def drc_markers(text: str) -> int:
    """Violations in the detailed router's DRC report (one 'violation type' line each)."""
    return sum(1 for ln in text.splitlines() if ln.strip().lower().startswith("violation type"))


def drc_metric(text: str) -> int:
    """The detailed router's final violation count from its metrics (JSON)."""
    try:
        data = json.loads(text)
        v = data["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as exc:
        raise FlowError(f"no detailed-router violation count in the route metrics ({exc})")
    if not isinstance(v, int) or v < 0:
        raise FlowError(f"garbled detailed-router violation count {v!r}")
    return v


def figures(report: dict[str, float], drc: int) -> dict[str, float]:
    """The bench's figures: worst slack of the two corners, violations summed."""
    out = {
        "setup_slack_ns": min(report[f"setup_slack_ns_{c}"] for c in CORNERS),
        "hold_slack_ns": min(report[f"hold_slack_ns_{c}"] for c in CORNERS),
        "route_violations": drc + int(report["antenna_violations"]),
    }
    for k in ("setup", "hold"):
        for c in CORNERS:
            out[f"{k}_slack_ns_{c}"] = report[f"{k}_slack_ns_{c}"]
    out["drc_violations"] = drc
    out["antenna_violations"] = int(report["antenna_violations"])
    return out


def read_figures(out: Path) -> dict[str, float]:
    """Figures from a finished flow folder."""
    report = parse_report((out / "report.log").read_text())
    drc = max(drc_metric((out / "logs" / DESIGN / "5_2_route.json").read_text()),
              drc_markers((out / "reports" / DESIGN / "5_route_drc.rpt").read_text()))
    return figures(report, drc)


def main() -> int:
    t0 = time.monotonic()
    sd = os.environ.get("SIGNOFF_DIR")
    out = Path(sd) / "orfs" if sd else ROOT / "build" / "flow"
    try:
        run_flow(out)
        figs = read_figures(out)
    except (FlowError, OSError) as exc:
        print(f"rhbd.flow_bench: error: {exc}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:g}")
    print(f"rhbd.flow_bench: {time.monotonic() - t0:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
