#!/bin/bash
# The crossings of the specification's benches ("reach both ends of the temperature range"), run
# once outside CI; their table is docs/crossings.md. One crossing, one or more benches:
#
#   scripts/crossings.sh CROSSING BENCH...
#
#   ss_m40c       slow and cold: ss_1v08_125c at -40 C (1.08 V)
#   ff_1v08_125c  fast and hot at low supply: ff_1v32_m40c at 125 C, 1.08 V (vdd and vdrv)
#   ss_bcs        ss devices with bcs resistors and capacitors (ss_1v08_125c's supply and
#                 temperature): signoff runs the bench at ss_1v08_125c, then its run.sp (or the
#                 qcrit command's header) is run again by hand with res_bcs and cap_bcs
#   ff_wcs        ff devices with wcs resistors and capacitors (ff_1v32_m40c's supply and
#                 temperature), the same way
#
# signoff's --at cannot change the resistor and capacitor sections (an --at res=... becomes a
# plain .param), hence the runs by hand. Nominal runs only (--samples 0 leaves out the rows that
# hold samples, not the bench). Each run's output is in build/crossings/BENCH.CROSSING/; the
# figures a run printed are appended to build/crossings/summary.txt.
set -euo pipefail
cd "$(dirname "$0")/.."
export PYTHONPATH="$PWD/python"
cfg=scripts/crossings.toml
out=build/crossings
mkdir -p "$out"
[ $# -ge 2 ] || { sed -n '2,20p' "$0"; exit 2; }
x=$1; shift

figures() {  # the "name = number" lines of a log, on one line
    grep -E '^[[:space:]]*[A-Za-z_][A-Za-z0-9_]*[[:space:]]*=[[:space:]]*[-+0-9.]' "$1" \
        | sed -E 's/[[:space:]]+/ /g; s/^ //' | paste -sd ';' -
}

by_hand() {  # BENCH BASE_CORNER RES CAP: rerun the base corner's run with other passives
    local b=$1 corner=$2 res=$3 cap=$4 base dir rc=0
    base="$out/$b.$corner"
    dir="$out/$b.$x"
    # signoff sim exits non-zero when a row misses: what counts here is that the run was set up
    signoff sim "$cfg" "$b" --corner "$corner" --samples 0 -j 1 --out "$base" > "$base.txt" 2>&1 \
        || true
    [ -d "$base/spec/$b/$corner" ] \
        || { echo "$b $corner: signoff sim made no run folder (see $base.txt)"; return 1; }
    rm -rf "$dir"; mkdir -p "$dir"
    cp "$base/spec/$b/$corner/"* "$dir/"
    if [ -f "$dir/run.sp" ]; then
        sed -i -E "s/(cornerRES\.lib) res_[a-z]+/\1 $res/; s/(cornerCAP\.lib) cap_[a-z]+/\1 $cap/" \
            "$dir/run.sp"
        grep -q "cornerRES.lib $res" "$dir/run.sp" && grep -q "cornerCAP.lib $cap" "$dir/run.sp" \
            || { echo "$b $x: the model lines were not replaced"; return 1; }
        ( cd "$dir" && SPICE_USERINIT_DIR="$PWD/../$b.$corner/spice" \
            ngspice -b run.sp > run.log 2>&1 ) || rc=$?
        log="$dir/run.log"
    else  # a command bench: its header carries the model lines
        sed -i -E "s/(cornerRES\.lib) res_[a-z]+/\1 $res/; s/(cornerCAP\.lib) cap_[a-z]+/\1 $cap/" \
            "$dir/header.spice"
        grep -q "cornerRES.lib $res" "$dir/header.spice" \
            && grep -q "cornerCAP.lib $cap" "$dir/header.spice" \
            || { echo "$b $x: the model lines were not replaced"; return 1; }
        ( cd "$dir" && SPICE_USERINIT_DIR="$PWD/../$b.$corner/spice" \
            SIGNOFF_HEADER="$PWD/header.spice" SIGNOFF_NETLIST="$PWD/cells.spice" \
            SIGNOFF_DIR="$PWD" python3 -m rhbd.qcrit_bench > run.log 2> run.err ) || rc=$?
        log="$dir/run.log"
    fi
    echo "$b $x (by hand from $corner, $res $cap) exit $rc: $(figures "$log")" | tee -a "$out/summary.txt"
}

for b in "$@"; do
    case $x in
        ss_m40c)
            signoff sim "$cfg" "$b" --corner ss_1v08_125c --at temp=-40 --samples 0 -j 1 \
                --out "$out/$b.$x" > "$out/$b.$x.txt" 2>&1 || true
            echo "$b $x (signoff sim): $(head -1 "$out/$b.$x.txt")" | tee -a "$out/summary.txt" ;;
        ff_1v08_125c)
            signoff sim "$cfg" "$b" --corner ff_1v32_m40c --at temp=125 --at vdd=1.08 \
                --at vdrv=1.08 --samples 0 -j 1 --out "$out/$b.$x" > "$out/$b.$x.txt" 2>&1 || true
            echo "$b $x (signoff sim): $(head -1 "$out/$b.$x.txt")" | tee -a "$out/summary.txt" ;;
        ss_bcs) by_hand "$b" ss_1v08_125c res_bcs cap_bcs ;;
        ff_wcs) by_hand "$b" ff_1v32_m40c res_wcs cap_wcs ;;
        *) echo "unknown crossing $x"; exit 2 ;;
    esac
done
