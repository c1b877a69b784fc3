#!/usr/bin/env bash
# intank_seq through the stock ORFS flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=$root/build/flow
orfs=$work/orfs
corners=(slow_1p08V_125C fast_1p32V_m40C)

fail() {
    echo "flow: $1" >&2
    exit 1
}

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the ORFS flow"

rm -rf "$orfs"
mkdir -p "$orfs"

# Flow
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/benches/flow/config.mk" WORK_HOME="$orfs" \
    INTANK_ROOT="$root" NUM_CORES="${NUM_CORES:-2}" > "$work/flow.log" 2>&1 \
    || fail "ORFS failed, see $work/flow.log"

results=$orfs/results/ihp-sg13g2/intank_seq/base
logs=$orfs/logs/ihp-sg13g2/intank_seq/base
[[ -f $results/6_final.odb && -f $results/6_final.spef ]] || fail "no routed block in $results"

# Slack and antennas
FLOW_RESULTS=$results FLOW_CORNERS="${corners[*]}" FLOW_SDC=$root/benches/flow/constraint.sdc \
    openroad -no_init -exit "$root/benches/flow/report.tcl" > "$work/report.log" 2>&1 \
    || fail "timing report failed, see $work/report.log"

# Figures
# The parser checks every line and prints nothing unless all of them read, so its exit status
# is the check of each figure.
python3 "$root/benches/flow/figures.py" "$work/report.log" "$logs/5_2_route.json" "${corners[@]}" \
    || fail "no figures from $work/report.log and $logs/5_2_route.json"
