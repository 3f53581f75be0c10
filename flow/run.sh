#!/usr/bin/env bash
# Controller through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:?give an output folder or set SIGNOFF_DIR}}
mkdir -p "$out"
out=$(cd "$out" && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}
platform_dir=$flow_home/platforms/ihp-sg13g2
python=${PYTHON:-python3}
start=$(date +%s)

results=$out/results/ihp-sg13g2/biphase_ctrl/base
reports=$out/reports/ihp-sg13g2/biphase_ctrl/base

# run the stock flow to the routed database
echo "flow: synthesis to routing, work in $out"
flow_make=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root"
    WORK_HOME="$out" NUM_CORES=2)
if ! "${flow_make[@]}" finish > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log"
    echo "flow: OpenROAD flow failed, see $out/flow.log" >&2
    exit 1
fi
echo "flow: routed in $(( $(date +%s) - start )) s"

# check the layout with the kit's DRC deck
echo "flow: KLayout DRC"
if ! "${flow_make[@]}" drc > "$out/drc.log" 2>&1; then
    tail -n 30 "$out/drc.log"
    echo "flow: KLayout DRC failed, see $out/drc.log" >&2
    exit 1
fi

# time each corner in a session of its own
for corner in slow fast; do
    echo "flow: timing at $corner"
    case $corner in
        slow) liberty=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib; factor=1.11 ;;
        fast) liberty=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib; factor=0.89 ;;
    esac
    if ! FLOW_CORNER=$corner FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_LIBERTY=$liberty \
        FLOW_RC_FACTOR=$factor FLOW_RCX_RULES=$platform_dir/rcx_patterns.rules FLOW_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit -threads 2 "$root/flow/timing.tcl" > "$out/timing_$corner.log" 2>&1; then
        tail -n 30 "$out/timing_$corner.log"
        echo "flow: timing at $corner failed, see $out/timing_$corner.log" >&2
        exit 1
    fi
done

# collect the figures
"$python" "$root/tools/flow_figures.py" \
    --timing "$out/timing_slow.log" "$out/timing_fast.log" \
    --route-drc "$reports/5_route_drc.rpt" \
    --klayout-drc "$reports/6_drc.lyrdb"
echo "flow: done in $(( $(date +%s) - start )) s"
