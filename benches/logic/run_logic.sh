#!/usr/bin/env bash
# kuscal_ctrl logic testbench

set -u -o pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"

build=${SIGNOFF_DIR:-build/logic}
sources=(
    rtl/kuscal_decode.sv
    rtl/kuscal_regfile.sv
    rtl/kuscal_sequencer.sv
    rtl/kuscal_pattern.sv
    rtl/kuscal_ctrl.sv
    benches/logic/kuscal_ctrl_tb.sv
)

mkdir -p "$build"

# Compile
echo "compiling ${#sources[@]} sources"
if ! iverilog -g2012 -Wall -s kuscal_ctrl_tb -o "$build/kuscal_ctrl_tb.vvp" "${sources[@]}"; then
    echo "error: iverilog failed" >&2
    exit 1
fi

# Run
echo "running $build/kuscal_ctrl_tb.vvp"
vvp -n "$build/kuscal_ctrl_tb.vvp" | tee "$build/kuscal_ctrl_tb.log"
status=${PIPESTATUS[0]}
if [ "$status" -ne 0 ]; then
    echo "error: vvp exited with status $status" >&2
    exit 1
fi

# The counts must be the last two lines
if ! tail -n 2 "$build/kuscal_ctrl_tb.log" | head -n 1 | grep -Eq '^failures = [0-9]+$' ||
   ! tail -n 1 "$build/kuscal_ctrl_tb.log" | grep -Eq '^unknown_outputs = [0-9]+$'; then
    echo "error: the testbench stopped before reporting its counts" >&2
    exit 1
fi
