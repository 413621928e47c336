#!/usr/bin/env python3
"""A stand-in for `ngspice -p DECK` in the tests of rhbd.qcrit_bench: it answers the bench's
commands with measures of a cell pair whose flips are set by thresholds, so that the pipe
protocol, the parsing and the search have known answers without a simulator.

Environment: FAKE_QA, FAKE_QB: the charges (fC) from which cell a (written 1) and cell b (written
0) flip (default: never); FAKE_CRASH_BELOW: exit in the middle of a step whose charge is below
this; FAKE_PROBE: factor on the charge probe (default 1); FAKE_ERROR_AT: print an ngspice error
in a step at this charge; FAKE_WRONG_STATE: cell a holds 0 before the strike."""
import os
import sys

qa = float(os.environ.get("FAKE_QA", "inf"))
qb = float(os.environ.get("FAKE_QB", "inf"))
crash = float(os.environ.get("FAKE_CRASH_BELOW", "-1"))
probe = float(os.environ.get("FAKE_PROBE", "1"))
err_at = float(os.environ.get("FAKE_ERROR_AT", "nan"))
wrong = os.environ.get("FAKE_WRONG_STATE") == "1"

print("Note: No compatibility mode selected!", flush=True)
q = 0.0
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    print(f"ngspice 1 -> {line.strip()}", flush=True)
    if words[0] == "alterparam":
        q = float(words[1].split("=")[1])
    elif words[0] == "tran":
        if q < crash:
            print("doAnalyses: TRAN:  Timestep too small", flush=True)
            sys.exit(1)
        if q == err_at:
            print("Error: simulation interrupted", flush=True)
    elif words[0] == "meas":
        name = words[2]
        if name == "chk_v":
            val = probe * q / 1000.0
        else:
            cell, tag = name[2], name.split("_")[1]
            sign = 1.0 if cell == "a" else -1.0
            if wrong and cell == "a":
                sign = -1.0
            flips = q >= (qa if cell == "a" else qb)
            if tag != "pre" and flips:
                sign = -sign
            val = 0.8 * sign
        print(f"{name}              =  {val:e}", flush=True)
    elif words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "quit":
        sys.exit(0)
