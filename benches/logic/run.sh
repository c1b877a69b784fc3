#!/usr/bin/env bash
# Logic bench of intank_seq in Icarus and Verilator.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
sources=("$root/rtl/intank_seq.sv" "$root/benches/logic/intank_seq_tb.sv")

fail() {
    echo "logic bench: $1" >&2
    exit 1
}

run_step() {
    local name=$1 log=$2
    shift 2
    "$@" > "$log" 2>&1 || fail "$name failed, see $log"
}

result() {
    local log=$1 name=$2 value
    value=$(awk -v name="$name" '$1 == "RESULT" && $2 == name { found = $3 } END { print found }' "$log")
    [[ $value =~ ^[0-9]+$ ]] || fail "no $name in $log"
    echo "$value"
}

# Icarus
rm -f "$work/icarus.vvp"
run_step "Icarus build" "$work/icarus_build.log" \
    iverilog -g2012 -s intank_seq_tb -o "$work/icarus.vvp" "${sources[@]}"
run_step "Icarus run" "$work/icarus.log" vvp -n "$work/icarus.vvp"

# Verilator
rm -rf "$work/verilator"
run_step "Verilator build" "$work/verilator_build.log" \
    verilator --binary --timing -j 2 --top-module intank_seq_tb -Mdir "$work/verilator" "${sources[@]}"
run_step "Verilator run" "$work/verilator.log" "$work/verilator/Vintank_seq_tb"

icarus_mismatches=$(result "$work/icarus.log" mismatches)
verilator_mismatches=$(result "$work/verilator.log" mismatches)
unknown=$(result "$work/icarus.log" unknown_output_bits)

echo "failures = $((icarus_mismatches + verilator_mismatches))"
echo "unknown_outputs = $unknown"
