#!/usr/bin/env bash
# ==============================================================================
# run.sh                        Control logic through the stock flow
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
[ "$(dirname "$work")" != / ] || { echo "run.sh: no work folder under $work" >&2; exit 1; }
# Two cores, the flow's share beside the other benches of a sign-off run
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
results=$work/results/sky130hd/esspel_logic/base
reports=$work/reports/sky130hd/esspel_logic/base

# Stock flow, synthesis to final reports
rm -rf "$work"
mkdir -p "$work"
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "run.sh: the flow stopped, see $work/flow.log" >&2
    exit 1
fi

# Derated timing, one corner a session
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    ESSPEL_CORNER=$corner ESSPEL_LIBERTY=$liberty ESSPEL_RESULTS=$results \
    ESSPEL_SDC=$root/flow/constraint.sdc \
        sta -no_init -no_splash -exit "$root/flow/derated.tcl" > "$reports/derated_$corner.rpt" 2>&1
done
