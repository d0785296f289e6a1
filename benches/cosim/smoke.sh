#!/usr/bin/env bash
# kuscal_cosim smoke test

set -u -o pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"

build=build/cosim
sources=(
    rtl/kuscal_decode.sv
    rtl/kuscal_regfile.sv
    rtl/kuscal_sequencer.sv
    rtl/kuscal_pattern.sv
    rtl/kuscal_ctrl.sv
    benches/cosim/kuscal_cosim.v
    benches/cosim/kuscal_cosim_tb.v
)
failures=0

mkdir -p "$build"

fail() {
    echo "  FAIL: $*"
    failures=$((failures + 1))
}

# Compile
echo "compiling the wrapper with its testbench"
if ! iverilog -g2012 -s kuscal_cosim_tb -o "$build/smoke.vvp" "${sources[@]}"; then
    echo "error: iverilog failed" >&2
    exit 1
fi

# Run the example file
echo "running benches/cosim/example.seq"
log=$build/smoke.log
rm -f "$log"
if ! vvp -n "$build/smoke.vvp" +seq=benches/cosim/example.seq +log="$log" > "$build/smoke.out"; then
    cat "$build/smoke.out"
    echo "error: vvp failed on the example" >&2
    exit 1
fi
cat "$log"

# Check the log
commands=$(grep -Ev '^[[:space:]]*(#|$)' benches/cosim/example.seq | wc -l)
[ "$(grep -c '^start ' "$log")" -eq "$commands" ] || fail "expected $commands start lines"
grep -q '^cal_done [0-9.]* cycles=7190 clip=[01]$' "$log" || fail "cal 3 did not take 7190 cycles"
grep -q '^cal_done [0-9.]* cycles=444 clip=[01]$' "$log" || fail "cal 2 did not take 444 cycles"
[ "$(grep -c '^word ' "$log")" -eq 32 ] || fail "expected two dumps of 16 words"
grep -q '^word 0 32$' "$log" || fail "word 0 is not 32"
grep -q '^code mid 512 [0-9.]* 20$' "$log" || fail "code line for label mid missing"
tail -n 1 "$log" | grep -q '^end [0-9.]*$' || fail "log does not end with an end line"
grep -q 'unknown outputs' "$build/smoke.out" && fail "unknown outputs after time zero"

# Bad command files must stop the run
echo "checking error handling"
printf 'reset 2\ncode 12x 4 bad\n' > "$build/bad_number.seq"
printf 'reset 2\njump 4\n' > "$build/bad_command.seq"
for seq in "$build/bad_number.seq" "$build/bad_command.seq" "$build/no_such_file.seq"; do
    if vvp -n "$build/smoke.vvp" +seq="$seq" +log="$build/bad.log" > "$build/bad.out" 2>&1; then
        fail "$seq was accepted"
    else
        echo "  rejected $(basename "$seq"): $(grep -m 1 'error' "$build/bad.out")"
    fi
done
if vvp -n "$build/smoke.vvp" > "$build/bad.out" 2>&1; then
    fail "a run without a command file was accepted"
else
    echo "  rejected a run without a command file"
fi

echo "smoke failures = $failures"
[ "$failures" -eq 0 ]
