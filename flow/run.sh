#!/bin/sh
# Both controller modules through the stock ORFS flow to 6_final, side by side, into build/flow.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
threads=${FLOW_THREADS:-2}
sources="$root/rtl/cam_ctrl_core.sv $root/rtl/cam_ctrl_aon.sv"

# yosys-abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

mkdir -p "$work"
rm -f "$work/routed"

route() {
    module=$1
    utilization=$2
    for folder in logs objects reports results; do
        rm -rf "$work/$folder/ihp-sg13g2/$module"
    done
    start=$(date +%s)
    # The stock Makefile is not safe under parallel jobs, so an outer make's job server is not passed on.
    if env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/route.mk" WORK_HOME="$work" \
        MODULE="$module" SOURCES="$sources" UTILIZATION="$utilization" NUM_CORES="$threads" \
        finish > "$work/$module.log" 2>&1; then
        echo "$module: routed in $(( $(date +%s) - start )) s"
    else
        echo "$module: flow failed after $(( $(date +%s) - start )) s, see $work/$module.log" >&2
        return 1
    fi
}

# The always-on half is small, so its core is kept wide enough for its pins.
route cam_ctrl_core 30 &
core=$!
route cam_ctrl_aon 15 &
aon=$!

status=0
wait $core || status=1
wait $aon || status=1
[ $status -eq 0 ] && touch "$work/routed"
exit $status
