#!/bin/sh
# The controller's flow: ORFS (stock Makefile at $FLOW_HOME, platform ihp-sg13g2) on
# rtl/march_cminus.sv with flow/config.mk, from synthesis to the routed, filled and extracted
# design, then flow/report.tcl on its results. Everything is written under OUT (relative paths
# are taken from the current folder); nothing is written into the project or into $FLOW_HOME.
#
#   flow/run.sh OUT [THREADS]
#
# Results: OUT/results/ihp-sg13g2/march_cminus/base/ (6_final.odb, 6_final.v, 6_final.gds,
# 6_final.spef), reports in OUT/reports/..., the figures of flow/report.tcl in OUT/report.log.
set -eu
[ $# -ge 1 ] || { echo "usage: flow/run.sh OUT [THREADS]" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
threads=${2:-2}
flowvars="DESIGN_CONFIG=$root/flow/config.mk MARCH_ROOT=$root WORK_HOME=$out NUM_CORES=$threads"
# shellcheck disable=SC2086
make -C "$FLOW_HOME" $flowvars > "$out/flow.log" 2>&1 || {
    tail -40 "$out/flow.log" >&2; echo "flow/run.sh: the flow failed (log: $out/flow.log)" >&2
    exit 1; }
results=$out/results/ihp-sg13g2/march_cminus/base
# the platform's Liberty of each corner, as the flow's own steps read them
libs() { make -C "$FLOW_HOME" $flowvars --no-print-directory "print-$1" | sed -n "s/^$1: //p"; }
# shellcheck disable=SC2086
SLOW_LIB_FILES=$(libs SLOW_LIB_FILES) FAST_LIB_FILES=$(libs FAST_LIB_FILES) \
MARCH_RESULTS=$results MARCH_SDC=$root/flow/constraint.sdc \
    openroad -exit -no_init -threads "$threads" "$root/flow/report.tcl" > "$out/report.log" 2>&1 || {
    tail -40 "$out/report.log" >&2; echo "flow/run.sh: the report failed" >&2; exit 1; }
grep '^report: ' "$out/report.log"
