#!/usr/bin/env bash
# kit_mult8 area and corner timing

set -euo pipefail

fail() {
    echo "measure: $*" >&2
    exit 1
}

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/flow/baseline
results=$work/results/ihp-sg13g2/baseline/base
liberty=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Check the routed design and the kit's Liberty
for file in 6_final.odb 6_final.v 6_final.spef; do
    [ -f "$results/$file" ] || fail "no ${results#$root/}/$file; run flow/run.sh baseline first"
done
for tool in openroad sta; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

# Sum the cell and core areas
echo "measure: area of ${results#$root/}/6_final.odb"
ODB=$results/6_final.odb openroad -no_init -exit "$root/flow/baseline/area.tcl" >"$work/area.rpt" 2>&1 \
    || fail "openroad failed on the area; see ${work#$root/}/area.rpt"

# Time the routed netlist at each kit corner
for corner in typ_1p20V_25C slow_1p08V_125C; do
    name=${corner%%_*}
    file=$liberty/sg13g2_stdcell_$corner.lib
    [ -f "$file" ] || fail "the kit has no Liberty $file"
    echo "measure: timing at $corner"
    LIBERTY=$file NETLIST=$results/6_final.v SPEF=$results/6_final.spef SDC=$root/flow/baseline/constraint.sdc \
        sta -no_init -exit "$root/flow/baseline/timing.tcl" >"$work/timing_$name.rpt" 2>&1 \
        || fail "sta failed at $corner; see ${work#$root/}/timing_$name.rpt"
done
sta -version >"$work/sta_version.txt" 2>&1 || fail "sta -version failed"
