#!/usr/bin/env bash
# kuscal_ctrl flow

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
log="$work/flow.log"
design=sky130hd/kuscal_ctrl/base
liberty_dir="${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib"
models_dir="${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"

fail() {
    echo "error: $*" >&2
    exit 1
}

# Keep the flow's make apart from a calling make
unset MAKEFLAGS MFLAGS MAKELEVEL

[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"
[ -d "$liberty_dir" ] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"
[ -f "$models_dir/sky130_fd_sc_hd.v" ] || fail "no sky130_fd_sc_hd Verilog models under PDK_ROOT"

# Take the sources from rtl/rtl.mk
sources=$(make --no-print-directory -s -f rtl/rtl.mk -f - print-sources <<'EOF'
print-sources:
	@echo $(RTL_SOURCES)
EOF
) || fail "cannot read RTL_SOURCES from rtl/rtl.mk"
[ -n "$sources" ] || fail "rtl/rtl.mk lists no sources"
KUSCAL_SOURCES=""
for source in $sources; do
    KUSCAL_SOURCES="$KUSCAL_SOURCES $root/$source"
done
export KUSCAL_SOURCES

# Start from empty folders
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/sta" "$work/activity"
mkdir -p "$work/sta" "$work/activity"
: > "$log"

# Run the stock flow, a stage at a time on two cores
start=$SECONDS
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    stage_start=$SECONDS
    if ! (cd "$work" && make --no-print-directory -f "$FLOW_HOME/Makefile" \
            DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$stage") \
            >> "$log" 2>&1; then
        tail -n 40 "$log" >&2
        fail "stage $stage failed, see $log"
    fi
    echo "flow: $stage done in $((SECONDS - stage_start)) s"
done

results="$work/results/$design"
logs="$work/logs/$design"
for file in 6_final.odb 6_final.spef 6_final.v; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# Read the router's count after its last iteration
route_violations=$(sed -nE 's/.*Number of violations = ([0-9]+)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$route_violations" ] || fail "no violation count in $logs/5_2_route.log"
antenna_violations=$(sed -nE 's/.*ANT-0002\] Found ([0-9]+) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$antenna_violations" ] || fail "no antenna count in $logs/5_2_route.log"
echo "flow: $route_violations router violations, $antenna_violations antenna violations"

# Write the tone codes and their bit rates
activity="$work/activity"
python3 - "$activity/tone.hex" <<'EOF' || fail "cannot write the tone codes"
import sys

import numpy as np

from model.measure import coherent_tone_codes

codes = coherent_tone_codes(128, 13)
np.savetxt(sys.argv[1], codes, fmt="%03x")

bits = (codes[:, None] >> np.arange(9, -1, -1)) & 1
rates = (bits != np.roll(bits, 1, axis=0)).mean(axis=0)
print("flow: tone code bits 9 to 0 toggle on", " ".join(f"{rate:.3f}" for rate in rates), "of cycles")
EOF

# Simulate the routed netlist in each window
# The kit's functional models give every flop 1 ns to Q and the gates none,
# so the toggle counts hold no glitches.
echo "flow: activity from a zero-delay simulation of 6_final.v with the kit's functional models"
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s kuscal_power_tb -o "$activity/kuscal_power_tb.vvp" \
        flow/kuscal_power_tb.sv "$results/6_final.v" "$models_dir/primitives.v" \
        "$models_dir/sky130_fd_sc_hd.v" > "$activity/compile.log" 2>&1; then
    tail -n 20 "$activity/compile.log" >&2
    fail "cannot compile the routed netlist, see $activity/compile.log"
fi

read_window() {
    local value
    value=$(sed -nE "s/^$2 = ([0-9]+)$/\1/p" "$activity/$1.log" | tail -n 1)
    [ -n "$value" ] || fail "no $2 in $activity/$1.log"
    echo "$value"
}

for window in tone cal; do
    if ! vvp -n "$activity/kuscal_power_tb.vvp" +window=$window +dump="$activity/$window.vcd" \
            +codes="$activity/tone.hex" > "$activity/$window.log" 2>&1; then
        tail -n 20 "$activity/$window.log" >&2
        fail "the $window window failed, see $activity/$window.log"
    fi
    [ -s "$activity/$window.vcd" ] || fail "the $window window wrote no VCD"
    unknown=$(read_window $window unknown_outputs) || exit 1
    [ "$unknown" -eq 0 ] || fail "$unknown unknown output bits after the $window window"
done

tone_cycles=$(read_window tone cycles) || exit 1
cal_cycles=$(read_window cal cycles) || exit 1
comparisons=$(read_window cal comparisons) || exit 1
echo "flow: tone of 128 samples at bin 13 for $tone_cycles cycles, on the words command 3 stored"
echo "flow: command 3 for $cal_cycles cycles, $comparisons comparisons with random CMP decisions"

# Time the result, one corner a session, and take power from each window
sta_run() {
    local name=$1 liberty=$2 mode=$3
    echo "flow: $mode, $name"
    if ! (cd "$work/sta" && KUSCAL_MODE=$mode \
            KUSCAL_LIBERTY="$liberty_dir/$liberty" KUSCAL_ODB="$results/6_final.odb" \
            KUSCAL_SPEF="$results/6_final.spef" KUSCAL_SDC="$root/flow/constraint.sdc" \
            KUSCAL_VCD="$activity/$name.vcd" KUSCAL_SCOPE=kuscal_power_tb/dut \
            KUSCAL_ROOT="$root" openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl") \
            > "$work/sta/$name.log" 2>&1; then
        tail -n 20 "$work/sta/$name.log" >&2
        fail "$mode, $name failed, see $work/sta/$name.log"
    fi
}

sta_run slow sky130_fd_sc_hd__ss_n40C_1v60.lib timing
sta_run fast sky130_fd_sc_hd__ff_100C_1v95.lib timing
sta_run tone sky130_fd_sc_hd__tt_025C_1v80.lib power
sta_run cal sky130_fd_sc_hd__tt_025C_1v80.lib power

# Collect the figures
read_figure() {
    local value
    value=$(sed -nE "s/^$2 = (-?[0-9]+(\.[0-9]+)?)$/\1/p" "$work/sta/$1.log" | tail -n 1)
    [ -n "$value" ] || fail "no $2 in $work/sta/$1.log"
    echo "$value"
}

setup_slow=$(read_figure slow setup_ns) || exit 1
hold_slow=$(read_figure slow hold_ns) || exit 1
setup_fast=$(read_figure fast setup_ns) || exit 1
hold_fast=$(read_figure fast hold_ns) || exit 1
power_tone=$(read_figure tone power_mw) || exit 1
power_cal=$(read_figure cal power_mw) || exit 1
cells=$(read_figure tone cells) || exit 1
width=$(read_figure tone die_width_um) || exit 1
height=$(read_figure tone die_height_um) || exit 1

echo "flow: slow setup $setup_slow ns, hold $hold_slow ns"
echo "flow: fast setup $setup_fast ns, hold $hold_fast ns"
echo "flow: $cells cells on a die of $width x $height um"
echo "flow: power at tt and 100 MHz, $power_tone mW on the tone, $power_cal mW calibrating"
echo "flow: done in $((SECONDS - start)) s"

setup=$(awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { print (a < b ? a : b) }')
hold=$(awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { print (a < b ? a : b) }')
power=$(awk -v a="$power_tone" -v b="$power_cal" 'BEGIN { print (a > b ? a : b) }')

echo "route_violations = $route_violations"
echo "antenna_violations = $antenna_violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "logic_power_tone_mw = $power_tone"
echo "logic_power_cal_mw = $power_cal"
echo "logic_power_mw = $power"
