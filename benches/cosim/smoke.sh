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
grep -q '^cal_done [0-9.]* cycles=7206 clip=[01]$' "$log" || fail "cal 3 did not take 7206 cycles"
grep -q '^cal_done [0-9.]* cycles=444 clip=[01]$' "$log" || fail "cal 2 did not take 444 cycles"
[ "$(grep -c '^cal_done ' "$log")" -eq 2 ] || fail "expected two cal_done lines, issue waits for none"
[ "$(grep -c '^word ' "$log")" -eq 48 ] || fail "expected three dumps of 16 words"
[ "$(grep -c '^word 0 32$' "$log")" -eq 3 ] || fail "word 0 is not 32 in every dump"

# Compare the dump after issue with the one after the full calibration
dump_value() {
    awk -v dump="$1" -v key="$2" '/^start [0-9.]+ dump/ { n++ } n == dump && $0 ~ "^" key " " { print $NF; exit }' "$log"
}
[ "$(dump_value 1 busy)" = 1 ] || fail "busy was low during the dump after issue"
[ "$(dump_value 2 busy)" = 0 ] || fail "busy was high during the dump after cal"
issued_trim=$(dump_value 1 trim)
issued_word=$(dump_value 1 'word 1')
[ -n "$issued_trim" ] && [ "$issued_trim" = "$(dump_value 2 trim)" ] ||
    fail "trim after issue is '$issued_trim', after cal '$(dump_value 2 trim)'"
[ -n "$issued_word" ] && [ "$issued_word" = "$(dump_value 2 'word 1')" ] ||
    fail "word 1 after issue is '$issued_word', after cal '$(dump_value 2 'word 1')'"
[ "$(dump_value 1 'word 2')" = 32 ] || fail "word 2 was already stored when the issued dump ran"
echo "  issue: trim $issued_trim and word 1 $issued_word read back while busy"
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
