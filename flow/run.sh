#!/usr/bin/env bash
# Stock OpenROAD flow on the enrollment sequencer

set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
flow="${FLOW_HOME:?FLOW_HOME is not set}"
liberty="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib"
results="$work/results/sky130hd/awakey_enroll/base"
reports="$work/reports/sky130hd/awakey_enroll/base"
logs="$work/logs/sky130hd/awakey_enroll/base"

export AWAKEY_ROOT="$root"
export AWAKEY_SDC="$root/flow/awakey_enroll.sdc"
export AWAKEY_SLOW_LIB="$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib"
export AWAKEY_FAST_LIB="$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib"
export AWAKEY_RESULTS="$results"
export AWAKEY_REPORTS="$reports"

for tool in make openroad yosys python3; do
    command -v "$tool" > /dev/null || { echo "error: $tool not found"; exit 1; }
done

# Start from an empty flow folder
rm -rf "$work/results" "$work/reports" "$work/logs" "$work/objects"
mkdir -p "$work"
cd "$work"

# Run every stage
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! make -f "$flow/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 "$stage" \
            > "$work/make_$stage.log" 2>&1; then
        tail -n 40 "$work/make_$stage.log"
        echo "error: flow stage $stage failed"
        exit 1
    fi
done

# Check that every stage left its database
for file in 1_synth.odb 2_floorplan.odb 3_place.odb 4_cts.odb 5_route.odb 6_final.odb 6_final.spef 6_final.gds; do
    if [ ! -s "$results/$file" ]; then
        echo "error: the flow left no $file"
        exit 1
    fi
done

# Time both corners and count the cells
rm -f "$reports"/{slow,fast}_{setup,hold}.rpt
if ! openroad -exit -no_init -threads 1 "$root/flow/report.tcl" > "$work/report.log" 2>&1; then
    tail -n 40 "$work/report.log"
    echo "error: the timing report failed"
    exit 1
fi
grep -E "^(flow|\[WARNING|\[ERROR)" "$work/report.log" || true

python3 "$root/flow/figures.py" "$reports" "$work/report.log" "$logs/5_2_route.json"
