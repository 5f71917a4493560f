#!/usr/bin/env bash
# OpenROAD flow for one design under flow/

set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ $# -eq 1 ] || fail "usage: flow/run.sh DESIGN, where flow/DESIGN/config.mk exists"
design=$1
root=$(cd "$(dirname "$0")/.." && pwd)
config=$root/flow/$design/config.mk
work=$root/build/flow/$design
results=$work/results/ihp-sg13g2/$design/base
flow_home=${FLOW_HOME:-/opt/orfs/flow}
# Count the cores this process may use. nproc also honours OMP_NUM_THREADS, which CI sets to 1 for ngspice,
# so ask it without that variable and give the flow's tools the count in its place.
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

# Check the flow, the tools and the inputs
[ -f "$config" ] || fail "no configuration at flow/$design/config.mk"
[ -f "$flow_home/Makefile" ] || fail "OpenROAD-flow-scripts is not at $flow_home; set FLOW_HOME to its flow folder"
[ -d "$flow_home/platforms/ihp-sg13g2" ] || fail "the flow at $flow_home has no ihp-sg13g2 platform"
for tool in yosys openroad klayout; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
for input in $(sed -n 's/^export ADDITIONAL_\(LEFS\|LIBS\|GDS\) *= *//p' "$config"); do
    file=${input//\$(KNIT_ROOT)/$root}
    [ -f "$file" ] || fail "$design needs ${file#$root/}, which is missing; run make cells first"
done

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
echo "flow: $design on $cores cores in ${work#$root/}"
started=$(date +%s)

# Run each stage and check the file it leaves
for step in synth:1_synth.odb floorplan:2_floorplan.odb place:3_place.odb cts:4_cts.odb route:5_route.odb finish:6_final.gds; do
    stage=${step%%:*}
    result=$results/${step#*:}
    start=$(date +%s)
    echo "flow: $design $stage"
    if ! OMP_NUM_THREADS=$cores make -f "$flow_home/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" FLOW_HOME="$flow_home" \
            NUM_CORES="$cores" "$stage" >"$work/$stage.out" 2>&1; then
        tail -n 15 "$work/$stage.out" >&2
        fail "$design stage $stage failed after $(( $(date +%s) - start )) s; see ${work#$root/}/$stage.out"
    fi
    [ -f "$result" ] || fail "$design stage $stage left no ${result#$root/}"
    echo "flow: $design $stage took $(( $(date +%s) - start )) s"
done

# Check what signoff and the reports read
for file in 6_final.odb 6_final.gds 6_final.v 6_final.spef; do
    [ -f "$results/$file" ] || fail "$design finished without $file"
done
openroad -version >"$work/openroad_version.txt" 2>&1 || fail "openroad -version failed"
echo "flow: $design finished in $(( $(date +%s) - started )) s"
