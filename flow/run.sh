#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$run"
run=$(cd "$run" && pwd)

# abc hangs under a long TMPDIR
export TMPDIR=/tmp

# Make starts in the run folder and every stage writes under it, so that
# nothing lands in the kit or the source tree.
orfs() {
    make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$run" \
        DESIGN_CONFIG="$root/flow/config.mk" FLOW_VARIANT=base "$@"
}

fail() {
    echo "error: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts"
[ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME=$FLOW_HOME holds no Makefile of OpenROAD-flow-scripts"

# stock flow to the finished layout
cd "$run"
rm -rf logs objects reports results
if ! orfs finish > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    fail "the flow stopped, see $run/flow.log"
fi

# timing on the routed layout, each corner from its own Liberty
cat > timing.tcl <<'TCL'
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
puts "worst setup [sta::worst_slack -max -corner slow]"
puts "worst hold [sta::worst_slack -min -corner fast]"
TCL
orfs run RUN_SCRIPT="$run/timing.tcl" RUN_LOG_NAME_STEM=6_timing > timing.log 2>&1 \
    || fail "the timing session stopped, see $run/timing.log"

# figures
route_metrics=logs/sky130hd/conversion_control/base/5_2_route.json
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$route_metrics") || fail "no routing violation count in $route_metrics"
setup=$(sed -n 's/^worst setup //p' timing.log)
hold=$(sed -n 's/^worst hold //p' timing.log)

[[ $drc =~ ^[0-9]+$ ]] || fail "routing violation count '$drc' is not a count"
for slack in "$setup" "$hold"; do
    # an unconstrained design reports an infinite slack
    awk -v x="$slack" 'BEGIN { exit !(x ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ && x > -1000 && x < 1000) }' \
        || fail "slack '$slack' in $run/timing.log is not a number"
done

echo "drc_errors = $drc"
printf 'setup_slack_ns = %.3f\n' "$setup"
printf 'hold_slack_ns = %.3f\n' "$hold"
