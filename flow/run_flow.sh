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

fail() {
    echo "error: $*" >&2
    exit 1
}

# Keep the flow's make apart from a calling make
unset MAKEFLAGS MFLAGS MAKELEVEL

[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"
[ -d "$liberty_dir" ] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"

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
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/sta"
mkdir -p "$work/sta"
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
for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# Read the router's count after its last iteration
route_violations=$(sed -nE 's/.*Number of violations = ([0-9]+)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$route_violations" ] || fail "no violation count in $logs/5_2_route.log"
antenna_violations=$(sed -nE 's/.*ANT-0002\] Found ([0-9]+) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$antenna_violations" ] || fail "no antenna count in $logs/5_2_route.log"
echo "flow: $route_violations router violations, $antenna_violations antenna violations"

# Time the result, one corner a session
sta_run() {
    local corner=$1 liberty=$2 mode=$3
    echo "flow: $mode at $corner"
    if ! (cd "$work/sta" && KUSCAL_CORNER=$corner KUSCAL_MODE=$mode \
            KUSCAL_LIBERTY="$liberty_dir/$liberty" KUSCAL_ODB="$results/6_final.odb" \
            KUSCAL_SPEF="$results/6_final.spef" KUSCAL_SDC="$root/flow/constraint.sdc" \
            KUSCAL_ROOT="$root" openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl") \
            > "$work/sta/$corner.log" 2>&1; then
        tail -n 20 "$work/sta/$corner.log" >&2
        fail "$mode at $corner failed, see $work/sta/$corner.log"
    fi
}

sta_run slow sky130_fd_sc_hd__ss_n40C_1v60.lib timing
sta_run fast sky130_fd_sc_hd__ff_100C_1v95.lib timing
sta_run typical sky130_fd_sc_hd__tt_025C_1v80.lib power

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
power=$(read_figure typical power_mw) || exit 1
cells=$(read_figure typical cells) || exit 1
width=$(read_figure typical die_width_um) || exit 1
height=$(read_figure typical die_height_um) || exit 1

echo "flow: slow setup $setup_slow ns, hold $hold_slow ns"
echo "flow: fast setup $setup_fast ns, hold $hold_fast ns"
echo "flow: $cells cells on a die of $width x $height um"
echo "flow: done in $((SECONDS - start)) s"

setup=$(awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { print (a < b ? a : b) }')
hold=$(awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { print (a < b ? a : b) }')

echo "route_violations = $route_violations"
echo "antenna_violations = $antenna_violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "logic_power_mw = $power"
