#!/usr/bin/env bash
# ctrl from RTL to a routed layout in the stock flow, then its slack and violations
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=$PWD/build/logic_flow
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work")

rm -rf "$work"
mkdir -p "$work"

# flow, timed in CPU seconds of make and everything under it
if ! /usr/bin/time -o "$work/time.log" -f '%U %S' "${flow[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "logic_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi
read -r user_seconds system_seconds < "$work/time.log"

settings=$("${flow[@]}" -s print-RESULTS_DIR print-LOG_DIR print-SLOW_LIB_FILES print-FAST_LIB_FILES)
setting() { sed -n "s/^$1: //p" <<< "$settings"; }
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)

# One corner to a session, because with both loaded a clock's latency mixes them. The SPEF is
# the flow's own typical extraction at both corners.
worst_setup=
worst_hold=
antenna=
for corner in SLOW FAST; do
    report=$work/timing_${corner,,}.log
    CORNER_LIB=$(setting ${corner}_LIB_FILES) RESULTS=$results CTRL_SDC=$here/ctrl.sdc \
        openroad -no_splash -exit "$here/report.tcl" > "$report" 2>&1
    setup=$(sed -n 's/^setup_slack_ns \([-0-9.e]*\)$/\1/p' "$report")
    hold=$(sed -n 's/^hold_slack_ns \([-0-9.e]*\)$/\1/p' "$report")
    antenna=$(sed -n 's/^antenna_violations \([0-9]*\)$/\1/p' "$report")
    if [[ -z $setup || -z $hold || -z $antenna ]] || grep -q '^\[ERROR' "$report"; then
        echo "logic_flow: no slack or antenna count in $report" >&2
        exit 1
    fi
    worst_setup=$(python3 -c "print(min(float('$setup'), float('${worst_setup:-inf}')))")
    worst_hold=$(python3 -c "print(min(float('$hold'), float('${worst_hold:-inf}')))")
done

# routing DRC from the detailed router's last pass
drc=$(python3 -c "import json, sys; print(int(json.load(open(sys.argv[1]))['detailedroute__route__drc_errors']))" \
    "$logs/5_2_route.json")

printf '# flow CPU seconds: %.0f\n' "$(python3 -c "print($user_seconds + $system_seconds)")"
printf 'setup_slack_ns = %.3f\n' "$worst_setup"
printf 'hold_slack_ns = %.3f\n' "$worst_hold"
echo "violations = $((drc + antenna))"
