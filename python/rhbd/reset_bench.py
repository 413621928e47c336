"""Reset test of the March C- controller (signoff command bench `reset`, no corners; row
logic_reset).

    env PYTHONPATH=python python3 -m rhbd.reset_bench

tests/logic/reset_tb.sv holds the controller in its synchronous reset from power-up (every
register unknown, the macro's Q unknown), releases it and checks every output bit for X or Z at
ten checks. It runs twice in Icarus (iverilog -g2012):

- on the RTL, rtl/march_cminus.sv;
- on the routed netlist (6_final.v) with the kit's cell Verilog models
  ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog). Benches share no results, so this bench
  runs the flow (flow/run.sh, as rhbd.flow_bench does) into its own folder, $SIGNOFF_DIR/orfs
  (build/reset/orfs when run by hand).

Printed: unknown_outputs = the output bits ever unknown, RTL plus netlist (the row's figure),
unknown_outputs_rtl, unknown_outputs_netlist; each unknown bit on stderr. It exits non-zero (no
figure) when a compile, a run or the flow fails, or the result line is missing or garbled.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from rhbd.flow_bench import FlowError, run_flow

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "march_cminus.sv"
BENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
CHECKS = 10      # the bench's checks: 2 in reset, 8 after


class ResetError(Exception):
    """The reset test cannot give a figure."""


def kit_models() -> list[Path]:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ResetError("PDK_ROOT is not set")
    d = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    files = [d / "sg13g2_stdcell.v", d / "sg13g2_udp.v"]
    for f in files:
        if not f.is_file():
            raise ResetError(f"missing the kit's cell models {f}")
    return files


def parse_result(output: str) -> tuple[int, list[str]]:
    """(unknown output bits, their names) from a run's output; the count must equal the names
    listed and the run must have made all its checks."""
    res = [ln.strip() for ln in output.splitlines() if ln.startswith("RESULT")]
    if len(res) != 1:
        raise ResetError(f"{len(res)} RESULT lines in the run's output, 1 expected")
    m = re.fullmatch(r"RESULT unknown_outputs=(\d+) checks=(\d+)", res[0])
    if not m:
        raise ResetError(f"garbled result line: {res[0]}")
    n, checks = int(m.group(1)), int(m.group(2))
    if checks != CHECKS:
        raise ResetError(f"the bench made {checks} checks, not {CHECKS}")
    names = [ln.split()[1] for ln in output.splitlines() if ln.startswith("UNKNOWN ")]
    if len(names) != n:
        raise ResetError(f"{n} unknown outputs counted, {len(names)} listed")
    return n, names


def run_bench(sources: list[Path], out: Path, tag: str) -> tuple[int, list[str]]:
    out.mkdir(parents=True, exist_ok=True)
    for s in sources:
        if not s.is_file():
            raise ResetError(f"missing source {s}")
    vvp = out / f"reset_{tag}.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(vvp),
                        *map(str, sources)], capture_output=True, text=True)
    if p.returncode != 0:
        raise ResetError(f"iverilog failed on the {tag}:\n{p.stdout}{p.stderr}")
    p = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    if p.returncode != 0:
        raise ResetError(f"vvp stopped on the {tag} ({p.returncode}):\n{p.stdout}{p.stderr}")
    return parse_result(p.stdout)


def main() -> int:
    t0 = time.monotonic()
    sd = os.environ.get("SIGNOFF_DIR")
    work = Path(sd) if sd else ROOT / "build" / "reset"
    figs = {}
    try:
        models = kit_models()
        for tag, sources in (("rtl", [RTL, BENCH]), ("netlist", None)):
            if sources is None:
                results = run_flow(work / "orfs")
                sources = [results / "6_final.v", *models, BENCH]
            n, names = run_bench(sources, work, tag)
            figs[f"unknown_outputs_{tag}"] = n
            for name in names:
                print(f"rhbd.reset_bench: {tag}: {name} unknown after reset", file=sys.stderr)
    except (ResetError, FlowError, OSError) as exc:
        print(f"rhbd.reset_bench: error: {exc}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {figs['unknown_outputs_rtl'] + figs['unknown_outputs_netlist']}")
    for k, v in figs.items():
        print(f"{k} = {v}")
    print(f"rhbd.reset_bench: {time.monotonic() - t0:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
