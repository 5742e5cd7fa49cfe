#!/bin/sh
# The logic through the stock OpenROAD flow, then sign-off timing at each standard-cell corner
set -eu
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
platform=$FLOW_HOME/platforms/ihp-sg13g2
mkdir -p "$work"
cd "$work"

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" KOUVEL_ROOT="$root" \
        NUM_CORES=1 > flow.log 2>&1; then
    tail -n 40 flow.log
    echo "the flow failed" >&2
    exit 1
fi
results=results/ihp-sg13g2/kouvel_logic/base
logs=logs/ihp-sg13g2/kouvel_logic/base

# the detailed router's count after its last iteration
violations=$(sed -n 's/.*Number of violations = *\([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
if [ -z "$violations" ]; then
    echo "no violation count in $logs/5_2_route.log" >&2
    exit 1
fi
echo "route_violations = $violations"

for corner in slow fast; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! STA_CORNER=$corner STA_LIB=$lib STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef \
            STA_SDC=$root/flow/constraint.sdc openroad -exit -no_init "$root/flow/sta.tcl" \
            > "sta_$corner.log" 2>&1; then
        tail -n 20 "sta_$corner.log"
        echo "timing at the $corner corner failed" >&2
        exit 1
    fi
    grep -E '^(setup|hold)_slack_[a-z]+_ns = ' "sta_$corner.log"
done
sed -n 's/^derate_pct_slow = /derate_pct = /p' sta_slow.log
