"""The model bench (signoff command bench `model`): the real-number model against the transistors.

Run by signoff from the project's root, once a corner, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD set:

    env PYTHONPATH=python python3 -m rhbd.model_bench

1. rhbd.model_params.extract: the block decks at this corner give the model's parameters.
2. The transistors' read access at this corner, simulated here: the whole macro on the
   specification's array model (spice/array_crit.sp: row 15 and column 15 from the drawn tiles,
   the other positions as wordline and bitline loads), spice/sram16x16.sp, the SE setting of
   spice/ses.sp, each Q on a kit inverter and 5 fF, inputs through kit buffers on vdrv, as
   benches/read.sp), with the read bench's definition: WLN15 (50 %)
   to Q15 (50 %) at row 15, column 15, reading 1 after a 0 and 0 after a 1, the worse. Its four
   cycles: write word 15 = all 1, read 15 (Q 0 -> 1, timed), write word 15 = all 0, read 15
   (Q 1 -> 0, timed); the output latches start at 0 (.ic), so each timed read turns Q over, as
   the read bench's six cycles do (write 15, write 14, read 14, read 15, write 15, read 15).
3. The model in Icarus (iverilog -g2012): model/tb_march_model.sv runs March C- over the 16 words
   with the solid backgrounds and the checkerboard, at the SE setting of spice/ses.sp.

Printed: t_access_err_pct = |model - transistors| / transistors x 100 (the model's access at its
pins, tb_t_access_ns, against the macro's t_access_ns), march_errors, and beside them (figures no
row judges) the transistors' t_access_ns, the model's access, every parameter of the model and
the model's supply current. Exits non-zero when a simulation, the Icarus compile or run fails, or
a figure is missing.
"""
from __future__ import annotations

import math
import os
import subprocess
import sys
import time
from pathlib import Path

from rhbd import model_params as mp
from rhbd import wellpass

ROOT = mp.ROOT
MODEL_SV = ROOT / "model" / "sram16x16_rn.sv"
TB_SV = ROOT / "model" / "tb_march_model.sv"
SES_SP = ROOT / "spice" / "ses.sp"
IVERILOG, VVP = "iverilog", "vvp"

# the transistor read: (op, word, data) a cycle; the timed reads are cycles 1 (Q rises) and 3
READ_OPS = (("w", 15, 1), ("r", 15, 1), ("w", 15, 0), ("r", 15, 0))
READ_TIMED = (("t1", 1, "rise"), ("t0", 3, "fall"))


NO_TURN_NS = 1000.0   # transistor access printed when a timed read has not turned Q by the end of
                      # its access phase (as model_params' NO_RESOLVE_NS)
NO_READ_ERR_PCT = 100.0   # access error printed when the transistors did not read: above any limit


class BenchError(RuntimeError):
    """A run that failed or a figure that is missing."""


def err_pct(model: float, transistors: float) -> float:
    """|model - transistors| / transistors x 100; the transistors' figure must be positive."""
    if not (math.isfinite(model) and math.isfinite(transistors)):
        raise BenchError("access error from a figure that is not finite")
    if transistors <= 0:
        raise BenchError(f"transistor access {transistors} ns is not positive")
    return abs(model - transistors) / transistors * 100.0


def access_error(model: float, transistors: float) -> float:
    """The row's figure: err_pct, or NO_READ_ERR_PCT when the transistors' timed read never
    turned Q (no read to agree with: the row fails, whatever the model's figure)."""
    if transistors >= NO_TURN_NS:
        return NO_READ_ERR_PCT
    return err_pct(model, transistors)


def read_deck(header: str, netlist: str) -> str:
    """The macro deck of the transistors' read access (see the module's note)."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import gen_benches as gb                     # the read bench's own stimulus and circuit
    ops = [(op, w, [d] * 16) for op, w, d in READ_OPS]
    t_end = len(ops) * gb.CYCLE
    circuit = [ln.replace(".include spice/", f".include {ROOT}/spice/")
               for ln in gb.macro_circuit("array_crit")]
    L = ["model read: transistors' read access at row 15, column 15 (rhbd.model_bench)\n",
         f".include \"{header}\"\n", f".include \"{netlist}\"\n", gb.MACRO_OPTIONS,
         "* KLU: this deck's figures to the last printed digit in about 20 % less time than\n"
         "* Sparse (dev runs at tt, 2026-12-24: 3m10s against 3m53s)\n",
         ".option klu\n",
         "* supplies\n", "Vdda vdda 0 {vdd}\n", "Vddp vddp 0 {vdd}\n", "Vdrv vdrv 0 {vdrv}\n",
         "* stimulus\n"]
    L += gb.macro_stimulus(ops)
    L += circuit
    L += ["* start: row 15 holds the inverse of what is written first (as the read bench); every\n"
          "* output latch holds 0\n"]
    L += gb.cell_ics(lambda r, c: 0 if r == 15 else 1, tiles_only=True)
    L += [f".ic v(xdut.xsa{b}.qi)=0 v(xdut.xsa{b}.qbi)={{vdd}}\n" for b in range(16)]
    L += [f".tran {gb.TSTEP:g}n {t_end:g}n 0 1n uic\n",
          ".save v(q15) v(xdut.wln15) v(xdut.se) v(vdda)\n",
          ".control\n", "run\n"]
    L += gb.reached(t_end, "model read")
    L += ["if $?stopped\n  quit 1\nend\n", "let half = v(vdda)[0] / 2\n"]
    for name, k, edge in READ_TIMED:
        ts = k * gb.CYCLE + 10.0
        # Q at the end of the access phase: a read that has not turned Q the asked way by then
        # is no read, and its access is NO_TURN_NS (the row fails), not a crash of the bench
        turned = f"{name}_qend gt half" if edge == "rise" else f"{name}_qend lt half"
        L += [f"meas tran {name}_wl when v(xdut.wln15)=half fall=1 from={ts:g}n to={ts + 10:g}n\n",
              f"meas tran {name}_se when v(xdut.se)=half rise=1 from={ts:g}n to={ts + 10:g}n\n",
              f"meas tran {name}_qend find v(q15) at={ts + 9.9:g}n\n",
              f"if {turned}\n",
              f"  meas tran {name}_q when v(q15)=half {edge}=1 from={ts:g}n to={ts + 10:g}n\n",
              f"  let ta{name[1]} = ({name}_q - {name}_wl) * 1e9\n",
              "else\n", f"  let ta{name[1]} = {NO_TURN_NS:g}\n", "end\n"]
    L += ["let t_access_ns = ta1\n", "if ta0 gt ta1\n  let t_access_ns = ta0\nend\n",
          "let se_ns = (t1_se - t1_wl) * 1e9\n",
          'echo "t_access_ns = $&t_access_ns"\n', 'echo "t_access_1_ns = $&ta1"\n',
          'echo "t_access_0_ns = $&ta0"\n', 'echo "se_after_wl_ns = $&se_ns"\n',
          ".endc\n", ".end\n"]
    return wellpass.wrap("".join(L), "xdut.vnw", wellpass.macro_held())


def run_model(params: dict[str, float], ses: int, work: Path) -> dict[str, float]:
    """Compile and run the model's March C- bench; its figures."""
    sim = work / "tb_march_model.vvp"
    try:
        comp = subprocess.run([IVERILOG, "-g2012", "-o", str(sim), str(MODEL_SV), str(TB_SV)],
                              capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise BenchError(f"iverilog: {exc}") from exc
    if comp.returncode != 0:
        raise BenchError("iverilog failed: " + (comp.stdout + comp.stderr).strip())
    args = [VVP, "-n", str(sim), f"+ses={ses}"] + mp.plusargs(params)
    try:
        run = subprocess.run(args, capture_output=True, text=True, timeout=300, cwd=work)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise BenchError(f"vvp: {exc}") from exc
    out = run.stdout + run.stderr
    (work / "tb_march_model.log").write_text(out)
    if run.returncode != 0 or "FATAL" in out.upper():
        raise BenchError("the model's bench failed: " + " | ".join(out.strip().splitlines()[-3:]))
    return parse_model(out)


MODEL_FIGURES = ("march_errors", "march_bits_read", "tb_t_access_ns", "model_t_access_ns",
                 "model_i_avg_ua", "model_split_se_mv", "model_bad_reads", "model_bad_writes")


def model_access(figs: dict[str, float]) -> float:
    """The model's read access: as timed at its pins by the March bench; when no read changed Q
    (every read below the offset bound or unresolved), the model's own equation's value."""
    return figs["tb_t_access_ns"] if figs["tb_t_access_ns"] > 0 else figs["model_t_access_ns"]


def parse_model(out: str) -> dict[str, float]:
    try:
        figs = mp.parse_figures(out, MODEL_FIGURES)
    except mp.ModelParamError as exc:
        raise BenchError(f"the model's bench: {exc}") from exc
    if figs["march_bits_read"] != 3 * 80 * 16:
        raise BenchError(f"the March read {figs['march_bits_read']:g} bits, not 3840")
    return figs


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m rhbd.model_bench (run by signoff)", file=sys.stderr)
        return 2
    t0 = time.monotonic()
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as exc:
        print(f"rhbd.model_bench: error: {exc.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        params = mp.extract(work)
        deck = work / "model_read.sp"
        deck.write_text(read_deck(header, netlist))
        tr = mp.parse_figures(mp.run_deck(deck, work),
                              ("t_access_ns", "t_access_1_ns", "t_access_0_ns", "se_after_wl_ns"))
        ses = mp.ses_setting(SES_SP.read_text())
        model = run_model(params, ses, work)
        t_model = model_access(model)
        pct = access_error(t_model, tr["t_access_ns"])
    except (mp.ModelParamError, BenchError, OSError) as exc:
        print(f"rhbd.model_bench: error: {exc}", file=sys.stderr)
        return 1
    out = {"t_access_err_pct": pct, "march_errors": model["march_errors"],
           "march_bits_read": model["march_bits_read"],
           "transistor_t_access_ns": tr["t_access_ns"],
           "transistor_t_access_1_ns": tr["t_access_1_ns"],
           "transistor_t_access_0_ns": tr["t_access_0_ns"],
           "transistor_se_after_wl_ns": tr["se_after_wl_ns"],
           "model_t_access_ns": t_model,
           "model_t_access_from_pins": 1 if model["tb_t_access_ns"] > 0 else 0,
           "model_split_se_mv": model["model_split_se_mv"],
           "model_i_avg_ua": model["model_i_avg_ua"],
           "model_bad_reads": model["model_bad_reads"],
           "model_bad_writes": model["model_bad_writes"],
           "ses_setting": ses}
    for k in mp.PARAMS:
        out[f"p_{k}"] = params[k]
    for k, v in params.items():
        if k not in mp.PARAMS:
            out[f"x_{k}"] = v
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    print(f"rhbd.model_bench: {time.monotonic() - t0:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
