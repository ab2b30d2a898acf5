#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/orfs
else
    work=$root/build/flow
fi
cores=${FLOW_CORES:-2}
case $cores in
    1|2|3|4) ;;
    *) echo "FLOW_CORES must be 1 to 4, not '$cores'"; exit 1 ;;
esac

# tools and sources
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME does not hold OpenROAD-flow-scripts"; exit 1; }
command -v openroad >/dev/null || { echo "openroad is not on PATH"; exit 1; }
[ -f "$root/rtl/kd1s_logic.sv" ] || { echo "rtl/kd1s_logic.sv is missing"; exit 1; }

# every report read below must come from this run
rm -rf "$work"
mkdir -p "$work"

echo "flow: kd1s_logic on ihp-sg13g2 with $cores cores in $work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish \
        > "$work/make.log" 2>&1; then
    tail -n 20 "$work/make.log"
    echo "the flow failed: see $work/make.log"
    exit 1
fi

results=$work/results/ihp-sg13g2/kd1s_logic/base
logs=$work/logs/ihp-sg13g2/kd1s_logic/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

# one timer per corner
# The final report merges both corners, so each corner is timed alone with its own Liberty and parasitics.
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    cat > "$work/sta_$corner.tcl" <<TCL
read_liberty $liberty
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
puts "setup:"
report_checks -path_delay max -format slack_only -digits 3
puts "hold:"
report_checks -path_delay min -format slack_only -digits 3
TCL
    if ! openroad -no_init -exit "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1; then
        tail -n 20 "$work/sta_$corner.log"
        echo "timing at the $corner corner failed: see $work/sta_$corner.log"
        exit 1
    fi
done

cd "$root"
python3 -m measure.flowreport "$logs" "$work/sta_slow.log" "$work/sta_fast.log"
