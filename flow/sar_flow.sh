#!/usr/bin/env bash
# the calibration logic through the stock flow, then slack at its slow and fast Liberty
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
rm -rf "$work" && mkdir -p "$work"
cd "$work"

export PROJECT_ROOT=$root TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="${NUM_CORES:-2}" \
    WORK_HOME="$work" > flow.log 2>&1 || { tail -30 flow.log; exit 1; }

results=$work/results/sky130hd/cal_sar/base
reports=$work/reports/sky130hd/cal_sar/base
logs=$work/logs/sky130hd/cal_sar/base
test -f "$results/6_final.odb" && test -f "$results/6_final.spef"

# violations left by the detailed router
count=$(grep -Eo "Number of violations = [0-9]+" "$logs/5_2_route.log" | tail -1 | grep -Eo "[0-9]+$")
test -n "$count"
echo "route_violations = $count"

export RESULTS=$results
for corner in slow fast; do
    case $corner in
        slow) lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    CORNER_LIB=$lib openroad -no_init -exit "$root/flow/slack.tcl" > "sta_$corner.log" 2>&1
    setup=$(sed -n 's/^worst slack max \(-\?[0-9.]*\)$/\1/p' "sta_$corner.log")
    hold=$(sed -n 's/^worst slack min \(-\?[0-9.]*\)$/\1/p' "sta_$corner.log")
    test -n "$setup" && test -n "$hold" || { cat "sta_$corner.log"; exit 1; }
    echo "setup_slack_${corner}_ns = $setup"
    echo "hold_slack_${corner}_ns = $hold"
done
