#!/bin/sh
# Synthesise one module with the kit's stock ORFS flow and convert it to SPICE.
# usage: flow/synth.sh MODULE SOURCE...   (sources relative to the project's root)
set -eu

module=$1
shift
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/synth
sources=""
for source in "$@"; do
    sources="$sources $root/$source"
done

# yosys-abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

make -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" MODULE="$module" SOURCES="$sources" synth

results=$work/results/ihp-sg13g2/$module/base
cp "$results/1_2_yosys.v" "$work/$module.v"
cp "$work/reports/ihp-sg13g2/$module/base/synth_stat.txt" "$work/$module.stat"
python3 "$root/tools/netlist_spice.py" --top "$module" "$work/$module.v" "$work/$module.spice"

# cell counts
awk -v module="$module" '
    NF == 3 && $3 ~ /^sg13g2_/ { cells += $1; if ($3 ~ /^sg13g2_(s?dfr|s?dfb|dlh|dll)/) flops += $1 }
    /Chip area for module/ { area = $NF }
    END { printf "%s: %d flip-flops and latches, %d other cells, %.0f um2\n", module, flops, cells - flops, area }
' "$work/$module.stat"
