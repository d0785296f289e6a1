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
puts "loading [file tail $::env(KUSCAL_LIBERTY)]"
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
    # Annotate every pin from the simulated window
    # A warning here is taken as an error, because it can mean that the clock
    # in the dump is off the SDC period and every activity is scaled with it.
    with_output_to_variable reading { read_vcd -scope $::env(KUSCAL_SCOPE) $::env(KUSCAL_VCD) }
    puts $reading
    if {[regexp -nocase {warning} $reading]} {
        error "read_vcd warned on $::env(KUSCAL_VCD)"
    }
    with_output_to_variable annotation { report_activity_annotation }
    puts $annotation
    if {![regexp -line {^unannotated\s+(\d+)\s*$} $annotation -> unannotated]} {
        error "no count of unannotated pins in the activity report"
    }
    if {![regexp -line {^vcd\s+(\d+)\s*$} $annotation -> annotated]} {
        set annotated 0
    }
    if {$annotated == 0 || $unannotated != 0} {
        error "$unannotated of [expr {$annotated + $unannotated}] pins have no activity from $::env(KUSCAL_VCD)"
    }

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
