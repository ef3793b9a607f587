#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform_dir=$flow_home/platforms/ihp-sg13g2
cores=${FLOW_CORES:-2}

# The tools keep caches and settings under HOME, so they get one inside build/
export HOME=$work/home
export XDG_CACHE_HOME=$HOME/.cache
export XDG_CONFIG_HOME=$HOME/.config
export XDG_RUNTIME_DIR=$HOME/.runtime

# STOCK FLOW
# Every run starts from nothing, so no figure comes from an older netlist or SDC
rm -rf "$work"
mkdir -p "$HOME"
mkdir -m 700 "$XDG_RUNTIME_DIR"
cd "$work"
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" NUM_CORES="$cores" finish

# ONE CORNER A SESSION
# The flow's final report holds the worst of both corners together, so each
# corner is timed again on its own from the routed database and its SPEF.
results=$work/results/ihp-sg13g2/band_select/base
reports=$work/reports/ihp-sg13g2/band_select/base
logs=$work/logs/ihp-sg13g2/band_select/base
for corner in slow fast; do
    case $corner in
        slow) libraries=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) libraries=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    RESULTS_DIR=$results REPORTS_DIR=$reports CORNER=$corner LIB_FILES=$libraries SDC=$root/flow/band_select.sdc \
        openroad -no_init -exit -threads "$cores" "$root/flow/corner_sta.tcl" > "$logs/6_sta_$corner.log" 2>&1
done
