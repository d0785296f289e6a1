# Current-source array core

drc off
cellname rename (UNNAMED) kuscal_array
file mkdir build/layout

# Cascode sizes, as in spice/kuscal_array.spice
# The MSB cascode is drawn as four fingers; the lower cells get one cascode
# finger of lower_cascode_width per unit finger.
set cascode_length 0.75
set msb_cascode_width 32
set lower_cascode_width 2

# Source sizes
set msb_length 1.0
set msb_finger 8.0
set unit_length 8.0
set unit_width 2.0

# Drawing rules
# A diffusion strip between a standard and an LVT gate is 0.42 um wide, because
# lvtn.3b keeps the two gates 0.415 um apart. A gate bar stays 0.2 um from a
# tap, so that its contacts clear the tap's implant (licon.9).
set strip_width 0.29
set lvt_strip_width 0.42
set split_width 0.85
set bar_height 0.27
set bar_near 0.2
set bar_far 0.34
set poly_space 0.21
set tap_height 0.3
set tap_gap 0.2
set tap_row_gap 0.3
set jumper_gap 0.47
set ring_margin 0.3

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# MSB pitch, wider only when a long cascode half no longer fits
set msb_pitch [expr {max(3.3, [snap [expr {3 * $strip_width + 2 * $cascode_length + 0.27}]])}]
set msb_vss [expr {$msb_pitch - 2 * $msb_length - $strip_width}]
set msb_cascode_finger [snap [expr {$msb_cascode_width / 4.0}]]
set lower_height [expr {max($unit_width, $lower_cascode_width)}]

# Rows are drawn in local coordinates and placed by base and sense, so the
# top half of the core is the bottom half mirrored about the centre line.
set base 0.0
set sense 1
set track_points [dict create]
set track_x [dict create]
set track_half [dict create]

proc place {new_base new_sense} {
    global base sense
    set base $new_base
    set sense $new_sense
}

proc absolute_y {y} {
    global base sense
    return [expr {$base + $sense * $y}]
}

proc um {value} {
    return [format %.3fum $value]
}

# Paint one rectangle, coordinates given as expressions
proc rect {layer x1 y1 x2 y2} {
    set x1 [expr $x1]
    set x2 [expr $x2]
    set ya [absolute_y [expr $y1]]
    set yb [absolute_y [expr $y2]]
    if {$ya > $yb} {
        lassign [list $yb $ya] ya yb
    }
    if {$x1 > $x2} {
        lassign [list $x2 $x1] x1 x2
    }
    box values [um $x1] [um $ya] [um $x2] [um $yb]
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc via1 {x y} {
    rect via1 $x-0.13 $y-0.13 $x+0.13 $y+0.13
}

proc via2 {x y} {
    rect via2 $x-0.14 $y-0.14 $x+0.14 $y+0.14
}

proc add_track_point {net y} {
    global track_points
    dict lappend track_points $net [absolute_y $y]
}

proc key {x} {
    return [format %.3f $x]
}

proc lookup {table name} {
    if {[dict exists $table $name]} {
        return [dict get $table $name]
    }
    return ""
}

proc half_width {net} {
    global track_half
    if {[dict exists $track_half $net]} {
        return [dict get $track_half $net]
    }
    return 0.17
}

# Contact a diffusion strip up to metal1
# Metal1 spans the row's height plus reach, which may be negative.
proc strip {x1 x2 h inset reach height} {
    rect ndc $x1+$inset 0.06 $x2-$inset $h-0.06
    rect li $x1+0.06 -0.02 $x2-0.06 $h+0.02
    rect mcon $x1+0.06 0.1 $x2-0.06 $h-0.1
    rect m1 $x1 -$reach $x2 $height+$reach
}

# Tie an end dummy gate to the outer strip beside it
# The contact sits level with the gate bar at y, so two mirrored rows that
# share a gap draw the same tie.
proc tie_gate {x1 x2 side w y} {
    if {$side eq "left"} {
        rect poly $x1 $w $x1+0.435 $y+0.135
        rect pc $x1+0.08 $y-0.085 $x1+0.25 $y+0.085
        rect li $x1-0.23 $y-0.085 $x1+0.33 $y+0.085
        rect li $x1-0.23 $w $x1-0.06 $y+0.085
    } else {
        rect poly $x2-0.435 $w $x2 $y+0.135
        rect pc $x2-0.25 $y-0.085 $x2-0.08 $y+0.085
        rect li $x2-0.33 $y-0.085 $x2+0.23 $y+0.085
        rect li $x2+0.06 $w $x2+0.23 $y+0.085
    }
}

# Bring a gate bar up to a metal3 track at one point
proc bar_tap {x y net} {
    rect pc $x-0.085 $y-0.085 $x+0.085 $y+0.085
    rect li $x-0.17 $y-0.12 $x+0.17 $y+0.12
    rect mcon $x-0.085 $y-0.085 $x+0.085 $y+0.085
    rect m1 $x-0.17 $y-0.2 $x+0.17 $y+0.2
    rect via1 $x-0.13 $y-0.13 $x+0.13 $y+0.13
    rect m2 $x-0.17 $y-0.22 $x+0.17 $y+0.22
    rect via2 $x-0.14 $y-0.14 $x+0.14 $y+0.14
    add_track_point $net $y
}

# Strap a gate bar in metal1 along its length and join it to a wide track
proc bar_strap {left right y net} {
    global track_x
    rect pc $left+0.1 $y-0.085 $right-0.1 $y+0.085
    rect li $left+0.02 $y-0.085 $right-0.02 $y+0.085
    rect mcon $left+0.1 $y-0.085 $right-0.1 $y+0.085
    rect m1 $left+0.04 $y-0.145 $right-0.04 $y+0.145
    set x [dict get $track_x $net]
    set half [half_width $net]
    rect via1 $x-$half+0.1 $y-0.13 $x+$half-0.1 $y+0.13
    rect m2 $x-$half $y-0.2 $x+$half $y+0.2
    rect via2 $x-$half+0.1 $y-0.14 $x+$half-0.1 $y+0.14
    add_track_point $net $y
}

# Tie a dummy gate bar to the VSS strip below it
proc bar_tie {x1 x2 h y} {
    set x [expr {($x1 + $x2) / 2.0}]
    rect pc $x-0.085 $y-0.085 $x+0.085 $y+0.085
    rect li $x1+0.06 $h $x2-0.06 $y+0.165
}

proc strip_top {left right} {
    return [::tcl::mathfunc::max {*}[concat $left $right]]
}

# Diffusion of one strip, with a step where its gates differ in width
# The wider part stops 0.075 um short of the narrower gate (poly.4).
proc strip_diffusion {x1 x2 left right} {
    if {$left eq "" && $right eq ""} {
        error "strip at $x1 touches no gate"
    } elseif {$left eq ""} {
        rect ndiff $x1 0 $x2 $right
        return $right
    } elseif {$right eq "" || $left == $right} {
        rect ndiff $x1 0 $x2 $left
        return $left
    }
    rect ndiff $x1 0 $x2 [expr {min($left, $right)}]
    if {$left > $right} {
        rect ndiff $x1 0 $x2-0.075 $left
    } else {
        rect ndiff $x1+0.075 0 $x2 $right
    }
    return [expr {max($left, $right)}]
}

# Draw one row of devices
# items, left to right: {gate x1 x2 width type side} with side top, bottom,
# left or right (an end dummy tied to its outer strip), and {strip x1 x2 net inset}.
# feeds: side -> {tap NET X}, {strap NET} or {tie X}.
proc device_row {height reach pitch items feeds} {
    global track_x ring_left ring_right bar_height bar_near bar_far
    set sides [lmap item $items {
        if {[lindex $item 0] ne "gate"} continue
        lindex $item 5
    }]
    set top_low [expr {$height + ("bottom" in $sides ? $bar_far : $bar_near)}]
    set bottom_high [expr {-("top" in $sides ? $bar_far : $bar_near)}]

    # gates
    set extent [dict create top {1e9 -1e9} bottom {1e9 -1e9}]
    foreach item $items {
        lassign $item kind x1 x2 w type side
        if {$kind ne "gate"} continue
        rect ndiff $x1 0 $x2 $w
        rect $type $x1 0 $x2 $w
        if {$side eq "bottom"} {
            rect poly $x1 $bottom_high $x2 0
        } else {
            rect poly $x1 -0.13 $x2 0
        }
        if {$side eq "top"} {
            rect poly $x1 $w $x2 $top_low
        } else {
            rect poly $x1 $w $x2 $w+0.13
        }
        if {$side in {left right}} {
            tie_gate $x1 $x2 $side $w [expr {$top_low + $bar_height / 2.0}]
        } else {
            lassign [dict get $extent $side] left right
            dict set extent $side [list [expr {min($left, $x1)}] [expr {max($right, $x2)}]]
        }
    }

    # bars and their feeds
    set widths {}
    foreach item $items {
        if {[lindex $item 0] eq "gate"} {
            dict set widths [key [lindex $item 1]] [lindex $item 3]
            dict set widths [key [lindex $item 2]] [lindex $item 3]
        }
    }
    foreach side {top bottom} {
        lassign [dict get $extent $side] left right
        if {$left > $right} continue
        if {$side eq "top"} {
            set y1 $top_low
            set y2 [expr {$top_low + $bar_height}]
        } else {
            set y1 [expr {$bottom_high - $bar_height}]
            set y2 $bottom_high
        }
        rect poly $left $y1 $right $y2
        set y [expr {($y1 + $y2) / 2.0}]
        if {![dict exists $feeds $side]} continue
        set feed [dict get $feeds $side]
        switch [lindex $feed 0] {
            tap {bar_tap [lindex $feed 2] $y [lindex $feed 1]}
            strap {bar_strap $left $right $y [lindex $feed 1]}
            tie {
                set x [lindex $feed 1]
                foreach item $items {
                    lassign $item kind x1 x2
                    if {$kind eq "strip" && $x1 < $x && $x < $x2} {
                        bar_tie $x1 $x2 [strip_top [lookup $widths [key $x1]] [lookup $widths [key $x2]]] $y
                    }
                }
            }
        }
    }

    # strips
    set requests [dict create]
    foreach item $items {
        lassign $item kind x1 x2 net inset
        if {$kind ne "strip"} continue
        set h [strip_diffusion $x1 $x2 [lookup $widths [key $x1]] [lookup $widths [key $x2]]]
        strip $x1 $x2 $h $inset $reach $height
        if {$net ne ""} {
            dict lappend requests $net [expr {($x1 + $x2) / 2.0}]
        }
    }

    # lanes, VSS first, then each net on the lowest free lane
    set first [expr {0.16 - $reach}]
    set count [expr {int(floor(($height + 2 * $reach - 0.32) / $pitch + 1e-6)) + 1}]
    set wanted {}
    dict for {net xs} $requests {
        if {$net eq "VSS"} {
            set ends [list $ring_left $ring_right]
        } elseif {[dict exists $track_x $net]} {
            set ends [list [dict get $track_x $net]]
        } elseif {[llength $xs] > 1} {
            set ends {}
        } else {
            continue
        }
        set all [concat $xs $ends]
        set left [expr {[::tcl::mathfunc::min {*}$all] - 0.2}]
        set right [expr {[::tcl::mathfunc::max {*}$all] + 0.2}]
        lappend wanted [list $net $xs $ends [expr {$net eq "VSS" ? -1e9 : $left}] $right]
    }
    set taken [dict create]
    foreach request [lsort -real -index 3 $wanted] {
        lassign $request net xs ends left right
        for {set lane 0} {$lane < $count} {incr lane} {
            set free 1
            foreach span [lookup $taken $lane] {
                lassign $span a b
                if {$left < $b + 0.3 && $a < $right + 0.3} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        if {$lane == $count} {
            error "no free lane for $net: the row holds $count"
        }
        dict lappend taken $lane [list $left $right]
        set y [expr {$first + $pitch * $lane}]
        foreach x $xs {
            via1 $x $y
        }
        if {$net eq "VSS"} {
            via1 $ring_left $y
            via1 $ring_right $y
        } elseif {$ends ne ""} {
            via2 [lindex $ends 0] $y
            add_track_point $net $y
        }
        set span [concat $xs $ends]
        rect m2 [::tcl::mathfunc::min {*}$span]-0.2 $y-0.14 [::tcl::mathfunc::max {*}$span]+0.2 $y+0.14
    }
}

# Draw a switch pair on its drain track, gate pads on the outer side
proc switch_pair {cell type} {
    global track_x
    set t [dict get $track_x S$cell]
    rect ndiff $t-0.74 0 $t+0.74 4
    foreach {x1 x2 head1 head2 name} [list \
            [expr {$t - 0.45}] [expr {$t - 0.3}] [expr {$t - 0.62}] [expr {$t - 0.3}] GN$cell \
            [expr {$t + 0.3}] [expr {$t + 0.45}] [expr {$t + 0.3}] [expr {$t + 0.62}] GP$cell] {
        rect $type $x1 0 $x2 4
        rect poly $x1 -0.13 $x2 0
        rect poly $x1 4 $x2 4.2
        rect poly $head1 4.2 $head2 4.55
        set middle [expr {($head1 + $head2) / 2.0}]
        rect pc $middle-0.085 4.3 $middle+0.085 4.47
        rect li $middle-0.18 4.27 $middle+0.18 4.5
        rect mcon $middle-0.085 4.3 $middle+0.085 4.47
        tag $name m1 $middle-0.18 4.22 $middle+0.18 4.55
    }
    strip $t-0.74 $t-0.45 4 0.06 -0.04 4
    strip $t-0.3 $t+0.3 4 0.06 -0.04 4
    strip $t+0.45 $t+0.74 4 0.06 -0.04 4
    via2 $t 0.3
    via1 $t 0.75
    rect m2 $t-0.2 0.1 $t+0.2 0.95
    add_track_point S$cell 0.3
    via1 $t-0.595 1.6
    via1 $t+0.595 2.9
}

# Draw a row of switch pairs with its AN and AP lanes
proc switch_row {cells} {
    global track_x ring_left ring_right
    set xs {}
    foreach cell $cells {
        switch_pair $cell [expr {$cell < 15 ? "nfetlvt" : "nmos"}]
        lappend xs [dict get $track_x S$cell]
    }
    set first [::tcl::mathfunc::min {*}$xs]
    set last [::tcl::mathfunc::max {*}$xs]
    rect m2 $first-1.0 1.3 $ring_right+0.2 1.9
    via2 $ring_right 1.6
    add_track_point AN 1.6
    rect m2 $ring_left-0.2 2.6 $last+1.0 3.2
    via2 $ring_left 2.9
    add_track_point AP 2.9
}

# Draw a substrate tap strip across the core
proc tap_strip {y} {
    global ring_left ring_right tap_height
    rect psd $ring_left-0.3 $y $ring_right+0.3 $y+$tap_height
    rect psc $ring_left-0.15 $y+0.065 $ring_right+0.15 $y+$tap_height-0.065
    rect li $ring_left-0.23 $y+0.065 $ring_right+0.23 $y+$tap_height-0.065
}

# MSB source row
# Each half is S G D G with fingers of msb_finger on one diffusion; S is
# msb_vss wide so that the halves land on msb_pitch. cells is empty for the
# outer dummy row.
proc msb_source_row {w cells} {
    global msb_pitch msb_vss msb_length strip_width
    set p $msb_pitch
    set s [expr {$msb_vss / 2.0}]
    set g $msb_length
    set dummy [expr {$cells eq ""}]
    set end_type [expr {$dummy ? "top" : "left"}]
    set items [list [list strip [expr {-$s - $g - $strip_width}] [expr {-$s - $g}] VSS 0.06] \
        [list gate [expr {-$s - $g}] [expr {-$s}] $w nmos $end_type]]
    for {set i 0} {$i <= 15} {incr i} {
        set x [expr {$p * $i}]
        lappend items [list strip [expr {$x - $s}] [expr {$x + $s}] VSS 0.06]
        if {$i == 15} break
        set net [expr {$dummy ? "VSS" : "D[lindex $cells $i]"}]
        lappend items [list gate [expr {$x + $s}] [expr {$x + $s + $g}] $w nmos top]
        lappend items [list strip [expr {$x + $s + $g}] [expr {$x + $s + $g + $strip_width}] $net 0.06]
        lappend items [list gate [expr {$x + $s + $g + $strip_width}] [expr {$x + $p - $s}] $w nmos top]
    }
    set end_type [expr {$dummy ? "top" : "right"}]
    set x [expr {$p * 15 + $s}]
    lappend items [list gate $x [expr {$x + $g}] $w nmos $end_type]
    lappend items [list strip [expr {$x + $g}] [expr {$x + $g + $strip_width}] VSS 0.06]
    if {$dummy} {
        device_row $w -0.04 0.42 $items [list top [list tie [expr {$p * 7}]]]
    } else {
        device_row $w -0.04 0.42 $items [list top [list tap VBM [expr {$p * 7}]]]
    }
}

# MSB cascode row
# Each half is D G S G D, centred on its source half's drain strip, and both D
# strips reach the gap between the rows, where msb_jumpers joins them to it.
proc msb_cascode_row {cells} {
    global msb_pitch msb_cascode_finger cascode_length strip_width
    set items {}
    for {set i 0} {$i < 15} {incr i} {
        set centre [expr {$msb_pitch * ($i + 0.5)}]
        set x [expr {$centre - 1.5 * $strip_width - $cascode_length}]
        foreach {kind size net} [list strip $strip_width "" gate $cascode_length "" \
                strip $strip_width S[lindex $cells $i] gate $cascode_length "" strip $strip_width ""] {
            if {$kind eq "strip"} {
                lappend items [list strip $x [expr {$x + $size}] $net 0.06]
            } else {
                lappend items [list gate $x [expr {$x + $size}] $msb_cascode_finger nfetlvt top]
            }
            set x [expr {$x + $size}]
        }
    }
    device_row $msb_cascode_finger -0.04 0.42 $items [list top {strap VBC}]
}

# Join each MSB half's source drain to its two cascode sources
# The jumper runs in metal1 across the gap between the source and cascode rows.
proc msb_jumpers {source_edge cascode_edge} {
    global msb_pitch strip_width cascode_length
    place 0.0 1
    set middle [expr {($source_edge + $cascode_edge) / 2.0}]
    set into [expr {$source_edge < $cascode_edge ? -0.04 : 0.04}]
    set half [expr {1.5 * $strip_width + $cascode_length}]
    for {set i 0} {$i < 15} {incr i} {
        set centre [expr {$msb_pitch * ($i + 0.5)}]
        set edge [expr {$centre - $half}]
        rect m1 $edge $middle-0.1 $centre+$half $middle+0.1
        rect m1 $centre-$strip_width/2 $source_edge+$into $centre+$strip_width/2 $middle
        foreach x [list $edge [expr {$centre + $half - $strip_width}]] {
            rect m1 $x $middle $x+$strip_width $cascode_edge-$into
        }
    }
}

# Lower row geometry
# VSS, end dummy, VSS, slot a, VSS, slot b, VSS, end dummy, VSS, where a slot is
# Gs D Gc S Gc D Gs: two unit fingers, each in series with its cascode.
# A slot named by two cells has its S strip split between them.
proc lower_row {slot_a slot_b active} {
    global lower_x0 unit_length unit_width lower_cascode_width cascode_length
    global strip_width lvt_strip_width split_width lower_height
    set end_left [expr {$active ? "left" : "top"}]
    set end_right [expr {$active ? "right" : "top"}]
    set cascode_side [expr {$active ? "bottom" : "top"}]
    set x $lower_x0
    set items {}
    set pieces [list strip $strip_width VSS gate $unit_length $end_left strip $strip_width VSS]
    foreach slot [list $slot_a $slot_b] {
        set first [lindex $slot 0]
        set second [lindex $slot end]
        set d1 [expr {$active ? "D$first" : "VSS"}]
        set d2 [expr {$active ? "D$second" : "VSS"}]
        set s1 [expr {$active ? "S$first" : "VSS"}]
        set s2 [expr {$active ? "S$second" : "VSS"}]
        lappend pieces gate $unit_length source strip $lvt_strip_width $d1 gate $cascode_length cascode
        if {[llength $slot] == 2} {
            set part [expr {($split_width - 0.27) / 2.0}]
            lappend pieces strip $part $s1 gap 0.27 "" strip $part $s2
        } else {
            lappend pieces strip $split_width $s1
        }
        lappend pieces gate $cascode_length cascode strip $lvt_strip_width $d2 gate $unit_length source \
            strip $strip_width VSS
    }
    set pieces [lrange $pieces 0 end-3]
    lappend pieces strip $strip_width VSS gate $unit_length $end_right strip $strip_width VSS
    foreach {kind size role} $pieces {
        set x2 [expr {$x + $size}]
        switch $kind {
            strip {
                set inset [expr {$size == $lvt_strip_width ? 0.125 : 0.06}]
                lappend items [list strip $x $x2 $role $inset]
            }
            gate {
                switch $role {
                    source {lappend items [list gate $x $x2 $unit_width nmos top]}
                    cascode {lappend items [list gate $x $x2 $lower_cascode_width nfetlvt $cascode_side]}
                    default {lappend items [list gate $x $x2 $unit_width nmos $role]}
                }
            }
        }
        set x $x2
    }
    if {$active} {
        device_row $lower_height 0.1 0.42 $items [list top [list tap VBL [dict get $::track_x VBL]] bottom {strap VBC}]
    } else {
        device_row $lower_height 0.1 0.42 $items [list top [list tie $::centre_x]]
    }
}

# Draw the core
# Magic leaves with status 0 after an error in a script, so stop with status 1
# to keep make from going on with an older layout.
if {[catch {

    # Lower row width and origin, centred on the MSB rows
    set slot_width [expr {2 * $unit_length + 2 * $lvt_strip_width + 2 * $cascode_length + $split_width}]
    set lower_width [expr {2 * ($unit_length + 2 * $strip_width) + 2 * $slot_width + $strip_width}]
    set centre_x [expr {$msb_pitch * 7.5}]
    set lower_x0 [expr {$centre_x - $lower_width / 2.0}]
    set msb_left [expr {-$msb_vss / 2.0 - $msb_length - $strip_width}]
    set core_left [expr {min($lower_x0, $msb_left)}]
    set ring_left [expr {$core_left - $ring_margin - 0.3}]
    set ring_right [expr {2 * $centre_x - $ring_left}]

    # Assign tracks
    # An even MSB cell has its tracks in its top half's pitch and an odd one in its
    # bottom half's, so each half carries about half of the long lanes. The centre
    # holds VBM, the wide VBC and VBL, so cell 7 and the lower cells use the free
    # slots nearest the centre.
    set p $msb_pitch
    for {set i 0} {$i < 15} {incr i} {
        set position [expr {$i % 2 == 0 ? $i : 14 - $i}]
        dict set track_x S$i [expr {$p * $position + $p / 4.0}]
        dict set track_x D$i [expr {$p * $position + 3 * $p / 4.0}]
    }
    dict set track_x VBM [expr {$p * 7}]
    dict set track_x VBL [expr {$p * 8}]
    dict set track_x VBC $centre_x
    dict set track_half VBC [snap [expr {$p / 2.0 - 0.17 - 0.32}]]
    dict set track_x S7 [expr {$p * 6.5}]
    dict set track_x D7 [expr {$p * 8.5}]
    foreach cell {15 16 17 18 19 20 21 22 23 24 25} slot {5 9 4 10 3 11 2 12 1 13 0} {
        dict set track_x S$cell [expr {$p * ($slot + 0.5)}]
    }
    foreach cell {15 16 17 18 19 20 21 24} slot {6 9 5 10 4 11 3 12} {
        dict set track_x D$cell [expr {$p * $slot}]
    }
    dict set track_x AP $ring_left
    dict set track_x AN $ring_right
    dict set track_half AP 0.3
    dict set track_half AN 0.3

    # Split switch pairs between the rows
    # Alternate cells in track order, so pairs in one row sit 3.3 um apart at least.
    set ordered [lsort -real -index 1 [lmap cell [lsort -integer [lmap key [dict keys $track_x] {
        if {![regexp {^S([0-9]+)$} $key -> cell]} continue
        set cell
    }]] {list $cell [dict get $track_x S$cell]}]]
    set bottom_switches {}
    set top_switches {}
    set index 0
    foreach item $ordered {
        if {$index % 2 == 0} {
            lappend bottom_switches [lindex $item 0]
        } else {
            lappend top_switches [lindex $item 0]
        }
        incr index
    }

    # Vertical plan of the bottom half, outside in
    set switch_base 5.35
    set dummy_base [expr {$switch_base + 0.13 + $poly_space + $bar_height + $bar_near + 2.0}]
    set source_base [expr {$dummy_base + 0.13 + $poly_space + $bar_height + $bar_near + $msb_finger}]
    set cascode_base [expr {$source_base + $jumper_gap}]
    set taps [list [expr {$cascode_base + $msb_cascode_finger + $bar_near + $bar_height + $tap_gap}]]
    set lower_dummy_base [expr {[lindex $taps 0] + $tap_height + $tap_row_gap}]
    set shared_gap [expr {2 * $bar_far + $bar_height}]
    set y [expr {$lower_dummy_base + $lower_height + $bar_near + 2 * $bar_height + $poly_space + $bar_far}]
    set lower_places {}
    for {set r 0} {$r < 8} {incr r} {
        if {$r % 2 == 0} {
            lappend lower_places [list [expr {$y + $lower_height}] -1]
        } else {
            lappend lower_places [list $y 1]
        }
        set y [expr {$y + $lower_height}]
        if {$r == 3} {
            set tap [expr {$y + $bar_far + $bar_height + $tap_gap}]
            lappend taps $tap
            set y [expr {$tap + $tap_height + $tap_gap + $bar_height + $bar_far}]
        } elseif {$r < 7} {
            set y [expr {$y + $shared_gap}]
        }
    }
    set centre_y [expr {$y + $bar_far + $bar_height + $tap_gap + $tap_height / 2.0}]
    lappend taps [expr {$centre_y - $tap_height / 2.0}]
    set top [expr {2 * $centre_y}]

    # Lower rows, bottom to top
    # Rows r and 15 - r hold one ULSB cell; the two centre rows hold the LLSB
    # cells and the dummy unit, with XL2 split point-symmetrically.
    set row_contents {}
    for {set r 0} {$r < 16} {incr r} {
        if {$r < 7} {
            lappend row_contents [list [expr {15 + $r}] [expr {15 + $r}]]
        } elseif {$r == 7} {
            lappend row_contents {24 23}
        } elseif {$r == 8} {
            lappend row_contents {{22 25} 24}
        } else {
            lappend row_contents [list [expr {30 - $r}] [expr {30 - $r}]]
        }
    }

    puts "kuscal_array: lower rows"
    place $lower_dummy_base 1
    lower_row VSS VSS 0
    place [expr {$top - $lower_dummy_base}] -1
    lower_row VSS VSS 0
    for {set r 0} {$r < 16} {incr r} {
        if {$r < 8} {
            lassign [lindex $lower_places $r] row_base row_sense
            place $row_base $row_sense
        } else {
            lassign [lindex $lower_places [expr {15 - $r}]] row_base row_sense
            place [expr {$top - $row_base}] [expr {-$row_sense}]
        }
        lassign [lindex $row_contents $r] slot_a slot_b
        lower_row $slot_a $slot_b 1
    }

    # MSB rows
    # Top position i holds cell i and bottom position 14 - i holds its other half,
    # source and cascode together, so every MSB cell has its centroid at the centre.
    set bottom_cells {14 13 12 11 10 9 8 7 6 5 4 3 2 1 0}
    set top_cells {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14}
    puts "kuscal_array: MSB, cascode and dummy rows"
    place $source_base -1
    msb_source_row $msb_finger $bottom_cells
    place [expr {$top - $source_base}] 1
    msb_source_row $msb_finger $top_cells
    place $cascode_base 1
    msb_cascode_row $bottom_cells
    place [expr {$top - $cascode_base}] -1
    msb_cascode_row $top_cells
    msb_jumpers $source_base $cascode_base
    msb_jumpers [expr {$top - $source_base}] [expr {$top - $cascode_base}]

    # Outer dummy rows
    place $dummy_base -1
    msb_source_row 2 ""
    place [expr {$top - $dummy_base}] 1
    msb_source_row 2 ""

    # Switch rows
    puts "kuscal_array: switch rows"
    place $switch_base -1
    switch_row $bottom_switches
    place [expr {$top - $switch_base}] 1
    switch_row $top_switches

    # Substrate taps and ring
    puts "kuscal_array: taps, tracks and labels"
    place 0.0 1
    foreach y $taps {
        tap_strip $y
        if {abs($y + $tap_height / 2.0 - $centre_y) > 0.01} {
            tap_strip [expr {$top - $y - $tap_height}]
        }
    }
    set outer_left [expr {$ring_left - 0.3}]
    set outer_right [expr {$ring_right + 0.3}]
    foreach {x1 y1 x2 y2} [list $outer_left 0 $outer_right 0.6 $outer_left [expr {$top - 0.6}] $outer_right $top \
            $outer_left 0 [expr {$outer_left + 0.6}] $top [expr {$outer_right - 0.6}] 0 $outer_right $top] {
        rect psd $x1 $y1 $x2 $y2
        rect psc $x1+0.15 $y1+0.15 $x2-0.15 $y2-0.15
        rect li $x1+0.07 $y1+0.07 $x2-0.07 $y2-0.07
        rect mcon $x1+0.215 $y1+0.215 $x2-0.215 $y2-0.215
        rect m1 $x1+0.1 $y1+0.1 $x2-0.1 $y2-0.1
    }

    # Metal3 tracks
    # Each track runs from its lowest via to its highest.
    dict for {net ys} $track_points {
        set x [dict get $track_x $net]
        set half [half_width $net]
        set low [expr {[::tcl::mathfunc::min {*}$ys] - 0.17}]
        set high [expr {[::tcl::mathfunc::max {*}$ys] + 0.17}]
        rect m3 $x-$half $low $x+$half $high
    }

    # Port labels
    tag VSS m1 $ring_left-0.2 $centre_y+2.0 $ring_left+0.2 $centre_y+2.4
    tag AP m3 $ring_left-0.3 $centre_y-0.2 $ring_left+0.3 $centre_y+0.2
    tag AN m3 $ring_right-0.3 $centre_y-0.2 $ring_right+0.3 $centre_y+0.2
    foreach net {VBM VBL VBC} {
        set x [dict get $track_x $net]
        tag $net m3 $x-0.17 $centre_y-0.2 $x+0.17 $centre_y+0.2
    }
    puts [format "kuscal_array: core %.2f x %.2f um, %.0f um^2" [expr {$outer_right - $outer_left}] $top \
        [expr {($outer_right - $outer_left) * $top}]]

} message]} {
    puts stderr "kuscal_array: $message"
    exit 1
}

# Write the layout
puts "kuscal_array: writing build/layout/kuscal_array.gds"
gds write build/layout/kuscal_array.gds
quit -noprompt
