# kuscal_ctrl timing and power at one corner

set mode $::env(KUSCAL_MODE)
set spef $::env(KUSCAL_SPEF)

proc read_parasitics {spef} {
    sta::set_path_divider [lindex [exec grep -m1 DIVIDER $spef] 1]
    read_spef $spef
    sta::set_path_divider /
}

proc figure {name value {format %.4f}} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "$name has no finite value ($value)"
    }
    puts "$name = [format $format $value]"
}

# Load the routed layout and its parasitics
puts "loading $::env(KUSCAL_CORNER)"
read_liberty $::env(KUSCAL_LIBERTY)
read_db $::env(KUSCAL_ODB)
read_parasitics $spef

# Constrain against the built tree
set ::clock_tree_built 1
set here [pwd]
cd $::env(KUSCAL_ROOT)
source $::env(KUSCAL_SDC)
cd $here
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
sta::set_recovery_removal_checks_enabled 1

# Read the parasitics again. A load that the SDC sets after the first read is
# otherwise left out of the reduced nets.
read_parasitics $spef

if {$mode eq "timing"} {
    # Report paths and limits
    check_setup -verbose
    report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
    report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
    report_check_types -max_slew -max_capacitance -max_fanout -violators

    # Worst slack
    figure setup_ns [worst_slack -max]
    figure hold_ns [worst_slack -min]
} elseif {$mode eq "power"} {
    # Set activity
    # Code bits toggle on half the cycles, as for random conversion data, and
    # every other input on a tenth.
    set_power_activity -input -activity 0.1 -duty 0.5
    set_power_activity -input_ports [get_ports {code[*]}] -activity 0.5 -duty 0.5

    # Report power
    with_output_to_variable report { report_power -digits 6 }
    puts $report
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $report -> total]} {
        error "no total in the power report"
    }
    figure power_mw [expr {$total * 1e3}]

    # Count cells and measure the die
    set block [ord::get_db_block]
    set cells 0
    foreach inst [$block getInsts] {
        if {![regexp {__(fill|decap|tapvpwrvgnd)_} [[$inst getMaster] getName]]} {
            incr cells
        }
    }
    set microns [$block getDbUnitsPerMicron]
    set die [$block getDieArea]
    figure cells $cells %d
    figure die_width_um [expr {double([$die dx]) / $microns}] %.2f
    figure die_height_um [expr {double([$die dy]) / $microns}] %.2f
} else {
    error "unknown mode $mode"
}
