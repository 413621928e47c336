"""Logic bench of the March C- controller (signoff command bench `march`, row logic_bench).

Run by signoff from the project's root at the corner of its row, with SIGNOFF_HEADER,
SIGNOFF_NETLIST (the blocks that rhbd.model_params simulates) and SIGNOFF_DIR set:

    env PYTHONPATH=python python3 -m rhbd.logic_bench

The macro's real-number model (model/sram16x16_rn.sv) takes its parameters from the block runs of
rhbd.model_params.extract() at that corner. The self-checking bench tests/logic/march_tb.sv puts
the controller (rtl/march_cminus.sv) on the model through the fault-injecting wrapper
tests/logic/fault_wrap.sv and is compiled once with Icarus (iverilog -g2012); vvp runs it once for
each case of tests/cases/march_faults.txt: the fault-free model, which must pass, and stuck-at,
transition and inter-word coupling faults, for each of which the controller must report fail at
the case's word. The bench's monitor also compares every operation on the macro's pins with
March C- (480 operations over three backgrounds).

A case counts as a failure when its result differs from what the case expects: done not risen,
fail wrong, the first failing word wrong, or an operation out of March C-. Printed:

    failures = N     cases whose result is wrong (the row's figure, march.failures)
    cases = M        cases run

and one line a case on stderr. It exits non-zero (no figure) when the model's parameters cannot
be had, a file is missing, Icarus fails, a run stops with an error, or a result line is missing,
garbled or contradicts the bench's own verdict.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "march_cminus.sv"
WRAPPER = ROOT / "tests" / "logic" / "fault_wrap.sv"
BENCH = ROOT / "tests" / "logic" / "march_tb.sv"
MODEL = ROOT / "model" / "sram16x16_rn.sv"
CASES = ROOT / "tests" / "cases" / "march_faults.txt"
SES = ROOT / "spice" / "ses.sp"

FAULTS = ("none", "sa0", "sa1", "tfup", "tfdown", "cfup", "cfdown")
OPS = 480   # March C- (10 operations a word) x 16 words x 3 backgrounds


class BenchError(Exception):
    """The bench cannot give a figure."""


@dataclass(frozen=True)
class Case:
    name: str
    fault: str
    word: int | None
    bit: int | None
    agg: int | None
    expect_addr: int | None     # None: the run must pass

    def plusargs(self) -> list[str]:
        args = [f"+fault={self.fault}"]
        if self.fault != "none":
            args += [f"+fault_word={self.word}", f"+fault_bit={self.bit}"]
        if self.fault in ("cfup", "cfdown"):
            args.append(f"+fault_agg={self.agg}")
        if self.expect_addr is None:
            args.append("+expect_fail=0")
        else:
            args += ["+expect_fail=1", f"+expect_addr={self.expect_addr}"]
        return args


def _field(text: str, lo: int, hi: int, where: str) -> int | None:
    if text == "-":
        return None
    if not re.fullmatch(r"[0-9]+", text) or not lo <= int(text) <= hi:
        raise BenchError(f"{where}: '{text}' is not a number in {lo}..{hi}")
    return int(text)


def read_cases(text: str) -> list[Case]:
    """Cases from the case file's text; raises BenchError on anything garbled."""
    cases: list[Case] = []
    for n, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        f = line.split()
        where = f"case file line {n}"
        if len(f) != 6:
            raise BenchError(f"{where}: {len(f)} fields, 6 expected")
        name, fault = f[0], f[1]
        if fault not in FAULTS:
            raise BenchError(f"{where}: unknown fault '{fault}'")
        word, bit = _field(f[2], 0, 15, where), _field(f[3], 0, 15, where)
        agg, expect = _field(f[4], 0, 15, where), _field(f[5], 0, 15, where)
        coupling = fault in ("cfup", "cfdown")
        if fault == "none":
            if (word, bit, agg, expect) != (None, None, None, None):
                raise BenchError(f"{where}: the fault-free case takes no word, bit or address")
        elif word is None or bit is None or expect is None:
            raise BenchError(f"{where}: a fault needs its word, bit and expected word")
        if coupling and (agg is None or agg == word):
            raise BenchError(f"{where}: a coupling fault needs an aggressor other than its victim")
        if not coupling and agg is not None:
            raise BenchError(f"{where}: only a coupling fault has an aggressor")
        if any(c.name == name for c in cases):
            raise BenchError(f"{where}: case '{name}' twice")
        cases.append(Case(name, fault, word, bit, agg, expect))
    if not any(c.fault == "none" for c in cases):
        raise BenchError("the case file has no fault-free case")
    if not any(c.fault != "none" for c in cases):
        raise BenchError("the case file has no fault")
    return cases


def ses_setting(text: str) -> int:
    """The sense-enable setting tied in the ses_setting subcircuit (spice/ses.sp): SESi on a kit
    tiehi is 1, on a tielo 0; each of SES0..3 must be tied exactly once."""
    bits: dict[int, int] = {}
    for line in text.splitlines():
        m = re.match(r"\s*X\S*\s+SES([0-3])\s+\S+\s+\S+\s+sg13g2_(tiehi|tielo)\s*$", line, re.I)
        if m:
            i = int(m.group(1))
            if i in bits:
                raise BenchError(f"SES{i} is tied twice")
            bits[i] = 1 if m.group(2).lower() == "tiehi" else 0
    if sorted(bits) != [0, 1, 2, 3]:
        raise BenchError(f"the sense-enable setting ties {sorted(bits)}, not SES0..3")
    return sum(v << i for i, v in bits.items())


RESULT = re.compile(r"^RESULT done=(\d) fail=(\d) fail_addr=(\d+) ops=(\d+) seq_errors=(\d+) "
                    r"cycles=(\d+) verdict=(PASS|FAIL)$")


@dataclass(frozen=True)
class Result:
    done: int
    fail: int
    fail_addr: int
    ops: int
    seq_errors: int
    cycles: int
    verdict: str


def parse_result(output: str) -> Result:
    """The one RESULT line of a run; raises BenchError if it is missing, twice or garbled."""
    lines = [ln.strip() for ln in output.splitlines() if ln.startswith("RESULT")]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} RESULT lines in the run's output, 1 expected")
    m = RESULT.match(lines[0])
    if not m:
        raise BenchError(f"garbled result line: {lines[0]}")
    g = m.groups()
    return Result(*(int(x) for x in g[:6]), g[6])


def judge(case: Case, r: Result) -> bool:
    """True when the run is what the case expects. The SV bench's own verdict must agree."""
    if case.expect_addr is None:
        ok = r.done == 1 and r.fail == 0
    else:
        ok = r.done == 1 and r.fail == 1 and r.fail_addr == case.expect_addr
    ok = ok and r.ops == OPS and r.seq_errors == 0
    if ok != (r.verdict == "PASS"):
        raise BenchError(f"case {case.name}: the bench's verdict {r.verdict} contradicts {r}")
    return ok


def compile_bench(sources: list[Path], out: Path) -> Path:
    for s in sources:
        if not s.is_file():
            raise BenchError(f"missing source {s}")
    vvp = out / "march_tb.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-s", "march_tb", "-o", str(vvp),
                        *map(str, sources)], capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f"iverilog failed:\n{p.stdout}{p.stderr}")
    return vvp


def run_case(vvp: Path, plusargs: list[str], case: Case) -> Result:
    p = subprocess.run(["vvp", "-n", str(vvp), *plusargs, *case.plusargs()],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f"case {case.name}: vvp stopped ({p.returncode}):\n{p.stdout}{p.stderr}")
    return parse_result(p.stdout)


def run(model: Path, model_plusargs: list[str], cases: list[Case], ses: int,
        out: Path, rtl: Path = RTL) -> int:
    """Compile the bench with `model`, run every case; return the number of failed cases."""
    out.mkdir(parents=True, exist_ok=True)
    vvp = compile_bench([rtl, WRAPPER, BENCH, model], out)
    failures = 0
    for case in cases:
        r = run_case(vvp, [*model_plusargs, f"+ses={ses}"], case)
        ok = judge(case, r)
        failures += not ok
        want = "pass" if case.expect_addr is None else f"fail at word {case.expect_addr}"
        got = f"fail={r.fail} at word {r.fail_addr}, ops {r.ops}, out of order {r.seq_errors}"
        print(f"rhbd.logic_bench: {case.name}: {'ok' if ok else 'MISSED'} "
              f"(expected {want}; {got})", file=sys.stderr)
    return failures


def main() -> int:
    t0 = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        from rhbd import model_params
        params = model_params.extract(work)
        model_plusargs = model_params.plusargs(params)
        cases = read_cases(CASES.read_text())
        ses = ses_setting(SES.read_text())
        failures = run(MODEL, model_plusargs, cases, ses, work)
    except (BenchError, OSError, ImportError) as exc:
        print(f"rhbd.logic_bench: error: {exc}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"rhbd.logic_bench: {time.monotonic() - t0:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
