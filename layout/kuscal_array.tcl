# Current-source array core

drc off
cellname rename (UNNAMED) kuscal_array
file mkdir build/layout

# Rows are drawn in local coordinates and placed by base and sense, so the
# top half of the core is the bottom half mirrored about the centre line.
set base 0.0
set sense 1
set centre_y 48.4
set ring_left -2.9
set ring_right 52.9
set track_points [dict create]
set track_x [dict create]

proc place {new_base new_sense} {
    global base sense
    set base $new_base
    set sense $new_sense
}

proc mirror_base {bottom_base} {
    global centre_y
    return [expr {2 * $centre_y - $bottom_base}]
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

proc lane_y {index} {
    return [expr {0.25 + 0.46 * $index}]
}

proc add_track_point {net y} {
    global track_points
    dict lappend track_points $net [absolute_y $y]
}

# Contact a diffusion strip up to metal1
proc strip {x1 x2 y1 y2} {
    rect ndc $x1+0.06 $y1+0.06 $x2-0.06 $y2-0.06
    rect li $x1+0.06 $y1-0.02 $x2-0.06 $y2+0.02
    rect mcon $x1+0.06 $y1+0.1 $x2-0.06 $y2-0.1
    rect m1 $x1 $y1+0.04 $x2 $y2-0.04
}

# Tie an end dummy gate to the outer strip beside it
proc tie_gate {x1 x2 side w} {
    if {$side eq "left"} {
        rect poly $x1 $w $x1+0.435 $w+0.55
        rect pc $x1+0.05 $w+0.25 $x1+0.22 $w+0.42
        rect li $x1-0.23 $w+0.25 $x1+0.3 $w+0.42
        rect li $x1-0.23 $w $x1-0.06 $w+0.42
    } else {
        rect poly $x2-0.435 $w $x2 $w+0.55
        rect pc $x2-0.22 $w+0.25 $x2-0.05 $w+0.42
        rect li $x2-0.3 $w+0.25 $x2+0.23 $w+0.42
        rect li $x2+0.06 $w $x2+0.23 $w+0.42
    }
}

# Bring a gate bar up to a metal3 track
proc bar_tap {x w net} {
    rect pc $x-0.085 $w+0.415 $x+0.085 $w+0.585
    rect li $x-0.17 $w+0.38 $x+0.17 $w+0.62
    rect mcon $x-0.085 $w+0.415 $x+0.085 $w+0.585
    rect m1 $x-0.17 $w+0.3 $x+0.17 $w+0.7
    rect via1 $x-0.13 $w+0.37 $x+0.13 $w+0.63
    rect m2 $x-0.17 $w+0.28 $x+0.17 $w+0.72
    rect via2 $x-0.14 $w+0.36 $x+0.14 $w+0.64
    add_track_point $net [expr {$w + 0.5}]
}

# Draw one row of fingers with its gate bar above the diffusion
# diffusions: {x1 x2}; gates: {x1 x2 role}, role bias, dummy, left or right;
# strips: {x1 x2 lane net}, net VSS or a drain node
proc device_row {w diffusions gates strips bias_net bias_x tie_x} {
    global track_x ring_left ring_right
    foreach piece $diffusions {
        lassign $piece x1 x2
        rect ndiff $x1 0 $x2 $w
    }

    # gates and bar
    set bar_left 1e9
    set bar_right -1e9
    foreach gate $gates {
        lassign $gate x1 x2 role
        rect nmos $x1 0 $x2 $w
        rect poly $x1 -0.13 $x2 0
        if {$role eq "left" || $role eq "right"} {
            rect poly $x1 $w $x2 $w+0.13
            tie_gate $x1 $x2 $role $w
        } else {
            rect poly $x1 $w $x2 $w+0.3
            set bar_left [expr {min($bar_left, $x1)}]
            set bar_right [expr {max($bar_right, $x2)}]
        }
    }
    rect poly $bar_left $w+0.3 $bar_right $w+0.7
    if {$bias_net ne ""} {
        bar_tap $bias_x $w $bias_net
    }

    # strips and their lanes
    set lanes [dict create]
    foreach item $strips {
        lassign $item x1 x2 lane net
        strip $x1 $x2 0 $w
        set x [expr {($x1 + $x2) / 2.0}]
        via1 $x [lane_y $lane]
        dict lappend lanes [list $lane $net] $x
        if {$tie_x ne "" && abs($x - $tie_x) < 0.01} {
            rect pc $x-0.085 $w+0.415 $x+0.085 $w+0.585
            rect li $x1+0.06 $w $x2-0.06 $w+0.665
        }
    }
    dict for {key xs} $lanes {
        lassign $key lane net
        set y [lane_y $lane]
        if {$net eq "VSS"} {
            lappend xs $ring_left $ring_right
            via1 $ring_left $y
            via1 $ring_right $y
        } else {
            set x [dict get $track_x $net]
            lappend xs $x
            via2 $x $y
            add_track_point $net $y
        }
        set left [expr {[::tcl::mathfunc::min {*}$xs] - 0.2}]
        set right [expr {[::tcl::mathfunc::max {*}$xs] + 0.2}]
        rect m2 $left $y-0.15 $right $y+0.15
    }
}

# Draw a switch pair on its drain track, gate pads on the outer side
proc switch_pair {net} {
    global track_x
    set t [dict get $track_x $net]
    rect ndiff $t-0.74 0 $t+0.74 4
    foreach {x1 x2 head1 head2 name} [list \
            [expr {$t - 0.45}] [expr {$t - 0.3}] [expr {$t - 0.62}] [expr {$t - 0.3}] GN$net \
            [expr {$t + 0.3}] [expr {$t + 0.45}] [expr {$t + 0.3}] [expr {$t + 0.62}] GP$net] {
        rect nmos $x1 0 $x2 4
        rect poly $x1 -0.13 $x2 4.2
        rect poly $head1 4.2 $head2 4.55
        set middle [expr {($head1 + $head2) / 2.0}]
        rect pc $middle-0.085 4.3 $middle+0.085 4.47
        rect li $middle-0.18 4.27 $middle+0.18 4.5
        rect mcon $middle-0.085 4.3 $middle+0.085 4.47
        tag $name m1 $middle-0.18 4.22 $middle+0.18 4.55
    }
    strip $t-0.74 $t-0.45 0 4
    strip $t-0.3 $t+0.3 0 4
    strip $t+0.45 $t+0.74 0 4
    via2 $t 0.3
    via1 $t 0.75
    rect m2 $t-0.2 0.1 $t+0.2 0.95
    add_track_point $net 0.3
    via1 $t-0.595 1.6
    via1 $t+0.595 2.9
}

# Draw a row of switch pairs with its AN and AP lanes
proc switch_row {nets} {
    global track_x ring_left ring_right
    set xs {}
    foreach net $nets {
        switch_pair $net
        lappend xs [dict get $track_x $net]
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
    global ring_left ring_right
    rect psd $ring_left-0.3 $y $ring_right+0.3 $y+0.5
    rect psc $ring_left-0.15 $y+0.12 $ring_right+0.15 $y+0.38
    rect li $ring_left-0.23 $y+0.04 $ring_right+0.23 $y+0.46
}

# Assign drain tracks
# MSB cell i sits on the track just right of its top half's drain strip;
# the lower cells use source columns, and the two columns at the centre carry VBM and VBL.
for {set i 0} {$i < 15} {incr i} {
    dict set track_x $i [expr {3.3 * $i + 2.15}]
}
set column 1
foreach net {15 16 17 18 19 20 21 22 23 24 25} {
    if {$column == 7} {
        set column 9
    }
    dict set track_x $net [expr {3.3 * $column}]
    incr column
}
dict set track_x VBM [expr {3.3 * 7}]
dict set track_x VBL [expr {3.3 * 8}]
dict set track_x AP $ring_left
dict set track_x AN $ring_right

# Split switch pairs between the rows
# Alternate nets in track order, so pairs in one row sit 3.3 um apart at least.
set ordered [lsort -real -index 1 [lmap net [dict keys $track_x] {
    if {![string is integer $net]} continue
    list $net [dict get $track_x $net]
}]]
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

# MSB row geometry
# Each half is S G D G with 8 um fingers on one diffusion; S is 1.01 um wide
# so that the halves land on a 3.3 um pitch.
proc msb_row {w cells lanes} {
    set gates [list {-1.505 -0.505 left} {50.505 51.505 right}]
    set strips [list [list -1.795 -1.505 0 VSS] [list 51.505 51.795 0 VSS]]
    for {set i 0} {$i <= 15} {incr i} {
        set x [expr {3.3 * $i}]
        lappend strips [list [expr {$x - 0.505}] [expr {$x + 0.505}] 0 VSS]
        if {$i == 15} break
        set role [expr {$cells eq "" ? "dummy" : "bias"}]
        lappend gates [list [expr {$x + 0.505}] [expr {$x + 1.505}] $role]
        lappend gates [list [expr {$x + 1.795}] [expr {$x + 2.795}] $role]
        if {$cells eq ""} {
            set net VSS
            set lane 0
        } else {
            set net [lindex $cells $i]
            set lane [lindex $lanes $i]
        }
        lappend strips [list [expr {$x + 1.505}] [expr {$x + 1.795}] $lane $net]
    }
    if {$cells eq ""} {
        set gates [lmap gate $gates {lreplace $gate 2 2 dummy}]
        device_row $w {{-1.795 51.795}} $gates $strips "" 0 23.1
    } else {
        device_row $w {{-1.795 51.795}} $gates $strips VBM 23.1 ""
    }
}

# Lower row geometry
# Two slots of two 2 x 8 um fingers sharing a drain, an end dummy on each side.
# A slot named by two nets is split into two single fingers with their own drains.
proc lower_row {slot_a slot_b lanes active} {
    set gates [list {-0.535 7.465 left} {7.755 15.755 bias} {16.605 24.605 bias} \
        {24.895 32.895 bias} {33.745 41.745 bias} {42.035 50.035 right}]
    set strips [list {-0.825 -0.535 0 VSS} {7.465 7.755 0 VSS} {24.605 24.895 0 VSS} \
        {41.745 42.035 0 VSS} {50.035 50.325 0 VSS}]
    set diffusions {{-0.825 50.325}}
    if {[llength $slot_a] == 2} {
        set diffusions {{-0.825 16.045} {16.315 50.325}}
        lappend strips [list 15.755 16.045 [lindex $lanes 0] [lindex $slot_a 0]]
        lappend strips [list 16.315 16.605 [lindex $lanes 1] [lindex $slot_a 1]]
    } else {
        lappend strips [list 15.755 16.605 [lindex $lanes 0] $slot_a]
    }
    lappend strips [list 32.895 33.745 [lindex $lanes end] $slot_b]
    if {$active} {
        device_row 2 $diffusions $gates $strips VBL 26.4 ""
    } else {
        set gates [lmap gate $gates {lreplace $gate 2 2 dummy}]
        device_row 2 $diffusions $gates $strips "" 0 24.75
    }
}

# Lower rows, bottom to top
# Rows r and 15 - r hold one ULSB cell; the two centre rows hold the LLSB
# cells and the dummy unit, with XL2 split point-symmetrically.
set row_contents {}
for {set r 0} {$r < 16} {incr r} {
    if {$r < 7} {
        lappend row_contents [list [expr {15 + $r}] [expr {15 + $r}] {1 1}]
    } elseif {$r == 7} {
        lappend row_contents {24 23 {1 2}}
    } elseif {$r == 8} {
        lappend row_contents {{22 25} 24 {1 2 3}}
    } else {
        lappend row_contents [list [expr {30 - $r}] [expr {30 - $r}] {1 1}]
    }
}

puts "kuscal_array: lower rows"
set lower_bases {}
for {set k 0} {$k <= 8} {incr k} {
    lappend lower_bases [expr {19.45 + 3.1 * $k + ($k >= 5 ? 0.9 : 0.0)}]
}

for {set k 0} {$k < 18} {incr k} {
    if {$k <= 8} {
        place [lindex $lower_bases $k] 1
    } else {
        place [mirror_base [lindex $lower_bases [expr {17 - $k}]]] -1
    }
    if {$k == 0 || $k == 17} {
        lower_row VSS VSS {0 0} 0
    } else {
        lassign [lindex $row_contents [expr {$k - 1}]] slot_a slot_b lanes
        lower_row $slot_a $slot_b $lanes 1
    }
}

# MSB rows
# Top position i holds cell i and bottom position 14 - i holds its other half,
# so every MSB cell has its centroid at the centre of the core.
set bottom_cells {14 13 12 11 10 9 8 7 6 5 4 3 2 1 0}
set bottom_lanes {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
puts "kuscal_array: MSB and dummy rows"
place 9.5 1
msb_row 8 $bottom_cells $bottom_lanes
place [mirror_base 9.5] -1
msb_row 8 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} [lrepeat 15 1]

# Outer dummy rows
place 8.9 -1
msb_row 2 "" ""
place [mirror_base 8.9] 1
msb_row 2 "" ""

# Switch rows
puts "kuscal_array: switch rows"
place 5.75 -1
switch_row $bottom_switches
place [mirror_base 5.75] 1
switch_row $top_switches

# Substrate taps
puts "kuscal_array: taps, tracks and labels"
place 0.0 1
foreach y [list 18.5 [expr {[lindex $lower_bases 4] + 3.0}] [expr {$centre_y - 0.25}]] {
    tap_strip $y
    tap_strip [expr {2 * $centre_y - $y - 0.5}]
}
set top [expr {2 * $centre_y}]
foreach {x1 y1 x2 y2} [list -3.2 0 53.2 0.6 -3.2 [expr {$top - 0.6}] 53.2 $top \
        -3.2 0 -2.6 $top 52.6 0 53.2 $top] {
    rect psd $x1 $y1 $x2 $y2
    rect psc $x1+0.15 $y1+0.15 $x2-0.15 $y2-0.15
    rect li $x1+0.07 $y1+0.07 $x2-0.07 $y2-0.07
    rect mcon $x1+0.215 $y1+0.215 $x2-0.215 $y2-0.215
    rect m1 $x1+0.1 $y1+0.1 $x2-0.1 $y2-0.1
}

# Metal3 tracks
# Each drain track runs from its lowest via to its highest.
dict for {net ys} $track_points {
    set x [dict get $track_x $net]
    set low [expr {[::tcl::mathfunc::min {*}$ys] - 0.17}]
    set high [expr {[::tcl::mathfunc::max {*}$ys] + 0.17}]
    set half [expr {($net eq "AP" || $net eq "AN") ? 0.3 : 0.17}]
    rect m3 $x-$half $low $x+$half $high
}

# Port labels
tag VSS m1 $ring_left-0.2 $centre_y+2.0 $ring_left+0.2 $centre_y+2.4
tag AP m3 $ring_left-0.3 $centre_y-0.2 $ring_left+0.3 $centre_y+0.2
tag AN m3 $ring_right-0.3 $centre_y-0.2 $ring_right+0.3 $centre_y+0.2
foreach net {VBM VBL} {
    set x [dict get $track_x $net]
    tag $net m3 $x-0.17 $centre_y-0.2 $x+0.17 $centre_y+0.2
}

# Write the layout
puts "kuscal_array: writing build/layout/kuscal_array.gds"
gds write build/layout/kuscal_array.gds
quit -noprompt
