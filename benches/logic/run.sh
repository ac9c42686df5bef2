#!/usr/bin/env bash
# The logic bench: the sequencer's testbench and reset test in Icarus, in $SIGNOFF_DIR
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
: "${PDK_ROOT:?PDK_ROOT is not set}"
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

sources=("$kit/primitives.v" "$kit/sky130_fd_sc_hd.v"
         "$root/rtl/saith_seq.sv" "$root/model/saith_afe.sv" "$root/model/saith.sv")

# figure LOG NAME: the one integer printed as "NAME = N" in LOG, or exit 1.
figure() {
    local value
    value=$(grep -E "^$2 = [0-9]+$" "$1" | sed -E 's/.* = //') || true
    if [ "$(printf '%s\n' "$value" | grep -c .)" -ne 1 ]; then
        echo "logic: $(basename "$1") has no single '$2 = N' line: the bench did not finish" >&2
        exit 1
    fi
    printf '%s\n' "$value"
}

# run TOP: compile and simulate one bench, log in $out/TOP.log.
run() {
    local top=$1
    if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s "$top" -o "$out/$top.vvp" \
         "${sources[@]}" "$root/benches/logic/$top.sv" > "$out/$top.compile.log" 2>&1; then
        cat "$out/$top.compile.log" >&2
        echo "logic: Icarus could not compile $top" >&2
        exit 1
    fi
    if ! vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1; then
        tail -n 20 "$out/$top.log" >&2
        echo "logic: $top did not run to its end" >&2
        exit 1
    fi
    grep -E '^(FAIL|UNKNOWN|model trips)' "$out/$top.log" | head -n 40 || true
}

run saith_logic_tb
checks=$(figure "$out/saith_logic_tb.log" checks)
failures=$(figure "$out/saith_logic_tb.log" failures)
run saith_reset_tb
samples=$(figure "$out/saith_reset_tb.log" samples)
unknowns=$(figure "$out/saith_reset_tb.log" reset_unknowns)

# A bench with no checks or no reset samples proves nothing.
if [ "$checks" -eq 0 ] || [ "$samples" -eq 0 ]; then
    echo "logic: no checks made ($checks) or no reset samples ($samples)" >&2
    exit 1
fi

echo "reset samples: $samples"
echo "checks = $checks"
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
