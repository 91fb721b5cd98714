#!/usr/bin/env bash
# The logic's stock OpenROAD flow (ORFS at $FLOW_HOME, sky130hd) on jormash_dig at 2.56 MHz,
# then its timing at the slow and the fast corner, one Liberty at a time, with the 5% derate.
# Prints: route_violations (DRC after detailed routing), setup_slack_slow_ns, hold_slack_slow_ns,
# setup_slack_fast_ns, hold_slack_fast_ns, flow_seconds. Every output of the flow goes under
# $SIGNOFF_DIR (the sign-off's run folder) or else build/flow; none in the repository.
# Any failed step, missing report or unparsed value: exit non-zero.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
work=$out/orfs
threads=${FLOW_THREADS:-2}

fail() { echo "flow: $*" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold ORFS"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
command -v openroad >/dev/null || fail "openroad is not on PATH"
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib   # the same views as flow/config.mk
fast_lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
[ -f "$slow_lib" ] && [ -f "$fast_lib" ] || fail "missing Liberty under $libs"

# A fresh run: no result of an earlier run is reused.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        JORMASH_ROOT="$root" NUM_CORES="$threads" finish > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log" >&2
    fail "the stock flow failed (log: $out/flow.log)"
fi
seconds=$(( $(date +%s) - start ))

results=$work/results/sky130hd/jormash_dig/base
reports=$work/reports/sky130hd/jormash_dig/base
logs=$work/logs/sky130hd/jormash_dig/base
for f in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [ -s "$f" ] || fail "missing $f"
done

# DRC after detailed routing: the router's last count in its log, and its report.
violations=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$') \
    || fail "no violation count in $logs/5_2_route.log"
if [ -s "$reports/5_route_drc.rpt" ]; then
    listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
    [ "$listed" -le "$violations" ] || violations=$listed
fi
echo "route_violations = $violations"

# Timing, one corner a session.
for corner in slow fast; do
    lib=$slow_lib; [ "$corner" = fast ] && lib=$fast_lib
    JORMASH_ROOT="$root" FLOW_RESULTS="$results" CORNER_NAME=$corner CORNER_LIB="$lib" \
        openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$out/timing_$corner.log" 2>&1 \
        || { tail -n 20 "$out/timing_$corner.log" >&2; fail "timing at $corner failed"; }
    ! grep -E '^\[ERROR|^Error|unconstrained|no clock|combinational loop' "$out/timing_$corner.log" \
        || fail "see $out/timing_$corner.log"
    for name in setup_slack_${corner}_ns hold_slack_${corner}_ns; do
        grep -E "^$name = -?[0-9]+\.[0-9]+$" "$out/timing_$corner.log" \
            || fail "no number for $name in $out/timing_$corner.log"
    done
done
echo "flow_seconds = $seconds"
