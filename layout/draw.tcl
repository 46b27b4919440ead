# Drawing library

# Set up the scratch folder
# Keep the generated device cells' folder in scratch, because layout/build.tcl deletes it on every exit.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] layout_[pid]]
file mkdir $scratch
addpath $scratch

# Cache generated cells
set device_cells [dict create]

# Start on the right half
# Geometry is in Magic internal units (0.005 um). A point at distance u from the axis lands at x = side * u.
set side 1

# Read one size
proc size {section key} {
    global sizes
    if {![info exists sizes] || ![dict exists $sizes $section $key]} {
        error "the sizes have no $key in \[$section\]"
    }
    return [dict get $sizes $section $key]
}

# Arithmetic
proc um {value} { return [expr {int(round($value * 200.0))}] }
proc smaller {a b} { expr {$a < $b ? $a : $b} }
proc larger {a b} { expr {$a > $b ? $a : $b} }

# Rectangle helpers
proc bbox_of {rects} {
    set b [lindex $rects 0]
    foreach r $rects {
        set b [list [smaller [lindex $b 0] [lindex $r 0]] [smaller [lindex $b 1] [lindex $r 1]] \
                   [larger [lindex $b 2] [lindex $r 2]] [larger [lindex $b 3] [lindex $r 3]]]
    }
    return $b
}

proc enlarge {r dx dy} {
    lassign $r x0 y0 x1 y1
    return [list [expr {$x0 - $dx}] [expr {$y0 - $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc midpoint {r} {
    lassign $r u0 y0 u1 y1
    return [list [expr {($u0 + $u1) / 2}] [expr {($y0 + $y1) / 2}]]
}

# Set the box from two corners
proc paint_box {x0 y0 x1 y1} {
    box values [smaller $x0 $x1] [smaller $y0 $y1] [larger $x0 $x1] [larger $y0 $y1]
}

# Paint a rectangle at (u, y)
proc paint_rect {layer u0 y0 u1 y1} {
    global side
    paint_box [expr {$side * $u0}] $y0 [expr {$side * $u1}] $y1
    paint $layer
}

# Paint a straight wire
proc paint_wire {layer width u0 y0 u1 y1} {
    set h [expr {$width / 2}]
    if {$y0 == $y1} {
        paint_rect $layer [expr {[smaller $u0 $u1] - $h}] [expr {$y0 - $h}] [expr {[larger $u0 $u1] + $h}] [expr {$y0 + $h}]
    } else {
        paint_rect $layer [expr {$u0 - $h}] [expr {[smaller $y0 $y1] - $h}] [expr {$u0 + $h}] [expr {[larger $y0 $y1] + $h}]
    }
}

# Draw a via field
# The kit's via procedure fills the box with cuts and adds the metal enclosures. It only warns on a box
# under its minimum size, so the size is checked here.
proc via_area {level u0 y0 u1 y1} {
    global side
    set least [lindex {0 52 56 64} $level]
    if {abs($u1 - $u0) < $least || abs($y1 - $y0) < $least} {
        error "a via$level field must be at least [expr {$least / 200.0}] um a side"
    }
    paint_box [expr {$side * $u0}] $y0 [expr {$side * $u1}] $y1
    sky130::via${level}_draw
}

# Draw one via
# Each box is the kit's minimum via size.
proc via {level u y} {
    set half [lindex {0 26 28 32} $level]
    via_area $level [expr {$u - $half}] [expr {$y - $half}] [expr {$u + $half}] [expr {$y + $half}]
}

# Stack vias between metals
proc stack {u y from to} {
    for {set m $from} {$m < $to} {incr m} {
        via $m $u $y
    }
    for {set m [expr {$from + 1}]} {$m < $to} {incr m} {
        paint_rect met$m [expr {$u - 50}] [expr {$y - 50}] [expr {$u + 50}] [expr {$y + 50}]
    }
}

# Generate a device cell
# Read the shapes back from the saved .mag file, as the generator returns only the cell name.
proc generate {device args} {
    global device_cells scratch
    set key [list $device {*}$args]
    if {[dict exists $device_cells $key]} {
        return [dict get $device_cells $key]
    }
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    load $cell
    save [file join $scratch $cell]
    set fh [open [file join $scratch $cell.mag] r]
    set shapes [dict create]
    set layer ""
    foreach line [split [read $fh] "\n"] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend shapes $layer [list $x0 $y0 $x1 $y1]
        }
    }
    close $fh
    set result [list $cell $shapes]
    dict set device_cells $key $result
    return $result
}

# Find cell name, box and ring
# The ring is the outer edge of the local-interconnect guard ring, in the cell's own coordinates.
proc features {generated} {
    lassign $generated cell shapes
    set all {}
    dict for {layer rects} $shapes {
        if {$layer ne "checkpaint"} {
            lappend all {*}$rects
        }
    }
    set f [dict create cell $cell bbox [bbox_of $all] shapes $shapes]
    if {[dict exists $shapes locali]} {
        dict set f ring [bbox_of [dict get $shapes locali]]
    }
    return $f
}

# Sort contacts by ring position
proc inner_contacts {f} {
    lassign [dict get $f ring] rx0 ry0 rx1 ry1
    set inside {}
    set ring_top {}
    set ring_bottom {}
    foreach r [dict get $f shapes viali] {
        lassign $r x0 y0 x1 y1
        if {$x0 >= $rx0 + 34 && $x1 <= $rx1 - 34 && $y0 >= $ry0 + 34 && $y1 <= $ry1 - 34} {
            lappend inside $r
        } elseif {$y0 >= $ry1 - 34} {
            lappend ring_top [enlarge $r 12 6]
        } elseif {$y1 <= $ry0 + 34} {
            lappend ring_bottom [enlarge $r 12 6]
        }
    }
    return [list $inside $ring_top $ring_bottom]
}

# Generate a transistor
proc mos {section args} {
    set model [size $section model]
    set f [features [generate sky130_fd_pr__$model w [size $section w] l [size $section l] \
                         nf [size $section nf] {*}$args]]
    lassign [inner_contacts $f] inside ring_top ring_bottom
    set stripes {}
    set top {}
    set bottom {}
    foreach r $inside {
        lassign $r x0 y0 x1 y1
        set yc [expr {($y0 + $y1) / 2}]
        if {abs($yc) <= 20 && $y1 - $y0 > $x1 - $x0} {
            lappend stripes [list [expr {($x0 + $x1) / 2}] [expr {$y0 - 12}] [expr {$y1 + 12}]]
        } elseif {$yc > 0} {
            lappend top [enlarge $r 12 6]
        } else {
            lappend bottom [enlarge $r 12 6]
        }
    }
    set stripes [lsort -integer -index 0 $stripes]
    if {[llength $stripes] != [size $section nf] + 1 || $top eq {} || $bottom eq {}} {
        error "the generated $section transistor has a shape this library does not know"
    }
    set first [lindex $stripes 0]
    if {[lindex $first 2] - [lindex $first 1] < 172} {
        error "\[$section\] fingers under 0.86 um leave no room for two met2 rows"
    }
    dict set f kind mos
    dict set f section $section
    dict set f stripes $stripes
    dict set f top_bar [bbox_of $top]
    dict set f bottom_bar [bbox_of $bottom]
    dict set f ring_top $ring_top
    return $f
}

# Generate a resistor
# Split a resistor longer than 20 um into an odd number of equal segments, so that its ends lie top and bottom.
proc res {section args} {
    set model [size $section model]
    set length [size $section l]
    set segments [expr {int(ceil($length / 20.0 - 1e-9))}]
    if {$segments < 1} {
        set segments 1
    }
    if {$segments % 2 == 0} {
        incr segments
    }
    set piece [format %.2f [expr {$length / $segments}]]
    set f [features [generate sky130_fd_pr__$model l $piece nx $segments {*}$args]]
    lassign [inner_contacts $f] inside ring_top ring_bottom
    set top {}
    set bottom {}
    foreach r $inside {
        lassign $r x0 y0 x1 y1
        if {$y0 + $y1 > 0} {
            lappend top [enlarge $r 6 12]
        } else {
            lappend bottom [enlarge $r 6 12]
        }
    }
    if {[llength $top] != $segments || [llength $bottom] != $segments} {
        error "the generated $section resistor has a shape this library does not know"
    }
    dict set f kind res
    dict set f top [lsort -integer -index 0 $top]
    dict set f bottom [lsort -integer -index 0 $bottom]
    dict set f ring_bottom $ring_bottom
    return $f
}

# Generate a MIM capacitor
# The generator stacks the units in a column and joins their plates.
proc cap {section} {
    set f [features [generate sky130_fd_pr__[size $section model] w [size $section w] l [size $section l] \
        ny [size $section units]]]
    set shapes [dict get $f shapes]
    dict set f kind cap
    dict set f plate [enlarge [bbox_of [dict get $shapes mimcapcontact]] 1 1]
    dict set f strip [enlarge [bbox_of [dict get $shapes via3]] 16 16]
    return $f
}

# Set a device's origin
# A cell point (x, y) lands at u = origin_u + flip * x and at origin_y + y.
proc at {f origin_u origin_y {flip 1}} {
    dict set f origin_u $origin_u
    dict set f origin_y $origin_y
    dict set f flip $flip
    return $f
}

# Map cell coordinates
proc cell_u {f x} { expr {[dict get $f origin_u] + [dict get $f flip] * $x} }
proc cell_y {f y} { expr {[dict get $f origin_y] + $y} }

proc cell_rect {f r} {
    lassign $r x0 y0 x1 y1
    set u0 [cell_u $f $x0]
    set u1 [cell_u $f $x1]
    return [list [smaller $u0 $u1] [cell_y $f $y0] [larger $u0 $u1] [cell_y $f $y1]]
}

# Place a device instance
proc place {f} {
    global side
    set x [expr {$side * [dict get $f origin_u]}]
    box values $x [dict get $f origin_y] $x [dict get $f origin_y]
    if {$side * [dict get $f flip] < 0} {
        getcell [dict get $f cell] child 0 0 h
    } else {
        getcell [dict get $f cell] child 0 0
    }
}

# Seat a ring at (u, y)
proc ring_at {f u y} {
    lassign [dict get $f ring] x0 y0 x1 y1
    return [at $f [expr {$u - ($x0 + $x1) / 2}] [expr {$y - $y0}]]
}

# Stack a device on a ring
# The upper device's bottom ring row overlaps the lower device's top row, so the two share taps.
proc on_ring {f g {u {}}} {
    lassign [cell_rect $f [dict get $f ring]] u0 y0 u1 y1
    if {$u eq {}} {
        set u [expr {($u0 + $u1) / 2}]
    }
    return [ring_at $g $u [expr {$y1 - 34}]]
}

# Seat a resistor's bottom end
proc res_bottom_at {f u y} {
    set f [at $f 0 0]
    lassign [midpoint [cell_rect $f [lindex [dict get $f bottom] end]]] - yc
    lassign [dict get $f ring] x0 - x1
    return [at $f [expr {$u - ($x0 + $x1) / 2}] [expr {$y - $yc}]]
}

# Measure a placed device
# A transistor's extent takes in the gate columns that it will get.
proc extent {f} {
    set b [cell_rect $f [dict get $f bbox]]
    if {[dict get $f kind] eq "mos"} {
        foreach face [dict get $f gates] {
            set b [bbox_of [list $b [gate_column $f $face]]]
        }
    }
    return $b
}

# Locate a gate column
# Columns sit just outside the guard ring, face "in" toward the axis and "out" away from it.
proc gate_column {f face} {
    lassign [dict get $f ring] rx0 ry0 rx1 ry1
    set y0 [lindex [dict get $f bottom_bar] 1]
    set y1 [lindex [dict get $f top_bar] 3]
    if {($face eq "in") == ([dict get $f flip] > 0)} {
        return [cell_rect $f [list [expr {$rx0 - 110}] $y0 [expr {$rx0 - 30}] $y1]]
    }
    return [cell_rect $f [list [expr {$rx1 + 30}] $y0 [expr {$rx1 + 110}] $y1]]
}

proc gate_u {f face} {
    lassign [gate_column $f $face] u0 y0 u1 y1
    return [expr {($u0 + $u1) / 2}]
}

proc gate_y {f} { cell_y $f 0 }

# List stripes of one parity
proc stripes_u {f parity} {
    set us {}
    set i 0
    foreach stripe [dict get $f stripes] {
        if {$i % 2 == $parity} {
            lappend us [cell_u $f [lindex $stripe 0]]
        }
        incr i
    }
    return [lsort -integer $us]
}

# Find a via row height
proc row_y {f row} {
    set stripe [lindex [dict get $f stripes] 0]
    if {$row eq "top"} {
        return [cell_y $f [expr {[lindex $stripe 2] - 26}]]
    }
    return [cell_y $f [expr {[lindex $stripe 1] + 26}]]
}

# Wire a transistor
# Stripes of top_parity take their vias on the top row. The buses are kept on the handle as bus.top and bus.bottom.
proc wire_mos {name top_parity} {
    upvar $name f
    foreach row {top bottom} parity [list $top_parity [expr {1 - $top_parity}]] {
        set y [row_y $f $row]
        set us [stripes_u $f $parity]
        foreach u $us {
            via 1 $u $y
        }
        set u0 [expr {[lindex $us 0] - 30}]
        set u1 [expr {[lindex $us end] + 30}]
        paint_rect met2 $u0 [expr {$y - 36}] $u1 [expr {$y + 36}]
        dict set f bus.$row [list $u0 $u1 $y]
        dict set f parity.$row $parity
    }

    # Draw gate bars and columns
    set columns {}
    foreach face [dict get $f gates] {
        lappend columns [gate_column $f $face]
    }
    foreach bar [list [cell_rect $f [dict get $f top_bar]] [cell_rect $f [dict get $f bottom_bar]]] {
        lassign $bar u0 y0 u1 y1
        foreach column $columns {
            set u0 [smaller $u0 [lindex $column 0]]
            set u1 [larger $u1 [lindex $column 2]]
        }
        paint_rect met1 $u0 $y0 $u1 $y1
    }
    foreach column $columns {
        paint_rect met1 {*}$column
    }
}

# Widen a bus into a plate
# The plate reaches from its row to 0.5 um short of the device's middle, and at least 0.48 um tall so that
# via fields fit. Each stripe under it takes a column of via1 cuts, and the plate is kept on the handle as
# plate.ROW.
proc bus_plate {name row} {
    upvar $name f
    lassign [dict get $f bus.$row] u0 u1 y
    set other [lindex [dict get $f bus.[expr {$row eq "bottom" ? "top" : "bottom"}]] 2]
    set ym [gate_y $f]
    if {$row eq "bottom"} {
        set y0 [expr {$y - 36}]
        set y1 [larger [expr {$ym - 100}] [expr {$y0 + 96}]]
        set gap [expr {$other - 36 - $y1}]
    } else {
        set y1 [expr {$y + 36}]
        set y0 [smaller [expr {$ym + 100}] [expr {$y1 - 96}]]
        set gap [expr {$y0 - $other - 36}]
    }
    if {$gap < 28} {
        error "\[[dict get $f section]\] fingers are too short for a $row plate"
    }
    paint_rect met2 $u0 $y0 $u1 $y1
    foreach u [stripes_u $f [dict get $f parity.$row]] {
        via_area 1 [expr {$u - 26}] [expr {$y0 + 10}] [expr {$u + 26}] [expr {$y1 - 10}]
    }
    dict set f plate.$row [list $u0 $y0 $u1 $y1]
    return [list $u0 $y0 $u1 $y1]
}

# Extend a bus to u
proc bus_reach {name row u} {
    upvar $name f
    lassign [dict get $f bus.$row] u0 u1 y
    if {$u - 30 < $u0} {
        set u0 [expr {$u - 30}]
    }
    if {$u + 30 > $u1} {
        set u1 [expr {$u + 30}]
    }
    paint_rect met2 $u0 [expr {$y - 36}] $u1 [expr {$y + 36}]
    dict set f bus.$row [list $u0 $u1 $y]
}

# Tie a gate column to a bus
proc gate_to_bus {name row face} {
    upvar $name f
    set u [gate_u $f $face]
    set y [lindex [dict get $f bus.$row] 2]
    via 1 $u $y
    bus_reach f $row $u
}

# Wire resistor segments in series
# Returns the first segment's top pad and the last segment's bottom pad.
proc wire_res {f} {
    set top [dict get $f top]
    set bottom [dict get $f bottom]
    set n [llength $top]
    for {set k 0} {$k < $n - 1} {incr k} {
        set row [expr {$k % 2 == 0 ? $bottom : $top}]
        set a [cell_rect $f [lindex $row $k]]
        set b [cell_rect $f [lindex $row [expr {$k + 1}]]]
        paint_rect met1 [smaller [lindex $a 0] [lindex $b 0]] [lindex $a 1] [larger [lindex $a 2] [lindex $b 2]] [lindex $a 3]
    }
    return [list [cell_rect $f [lindex $top 0]] [cell_rect $f [lindex $bottom end]]]
}

# Put vias on a pad
# A via1 field covers a pad wide enough for one, and a single via sits in the middle of a narrower pad.
# Returns the first and last via centres across the pad, which met2 over the vias spans with 0.13 um to spare.
proc pad_vias {pad} {
    lassign $pad u0 y0 u1 y1
    lassign [midpoint $pad] uc yc
    if {$u1 - $u0 - 20 < 52 || $y1 - $y0 < 52} {
        via 1 $uc $yc
        return [list $uc $uc]
    }
    via_area 1 [expr {$u0 + 10}] $y0 [expr {$u1 - 10}] $y1
    return [list [expr {$u0 + 36}] [expr {$u1 - 36}]]
}

# Join a pad to a bus
proc pad_to_bus {pad name row} {
    upvar $name f
    set us [pad_vias $pad]
    lassign [midpoint $pad] uc yc
    set y [lindex [dict get $f bus.$row] 2]
    set u0 [expr {[lindex $us 0] - 26}]
    set u1 [expr {[lindex $us end] + 26}]
    paint_rect met2 $u0 [smaller $y $yc] $u1 [larger $y $yc]
    bus_reach f $row $u0
    bus_reach f $row $u1
}

# Join a pad to a plate
# A via1 field covers the pad, and met2 with a via2 field runs from it to the plate's edge, under met3
# that the caller draws.
proc pad_to_plate {pad plate} {
    lassign $pad u0 y0 u1 y1
    lassign $plate - plate_y0 - plate_y1
    pad_vias $pad
    set yb [expr {$y1 < $plate_y0 ? $plate_y0 : $plate_y1}]
    paint_rect met2 $u0 $y0 $u1 $yb
    via_area 2 [expr {$u0 + 10}] [expr {$y0 + 10}] [expr {$u1 - 10}] [expr {$yb - 10}]
}

# Join a gate to its bias resistor
# Returns the resistor's bias end.
proc gate_to_resistor {m f} {
    set y [gate_y $m]
    set u_out [gate_u $m out]
    via 1 $u_out $y
    lassign [wire_res $f] bias gate
    lassign [midpoint $gate] u_gate
    via 1 $u_gate $y
    paint_wire met2 80 $u_out $y $u_gate $y
    return $bias
}

# Route a gate to a plate
# Via fields climb the transistor's inner gate column from met1 to met4 over its whole height, so that the
# gate is not fed through one cut a level; a met4 route then runs to the trunk and along it to the plate.
proc gate_to_plate {m f trunk} {
    lassign [gate_column $m in] - y0 - y1
    set u [gate_u $m in]
    set y [gate_y $m]
    foreach level {1 2 3} half {26 28 32} {
        via_area $level [expr {$u - $half}] [expr {$y0 + 40}] [expr {$u + $half}] [expr {$y1 - 40}]
    }
    lassign [cell_rect $f [dict get $f plate]] p0 p1 p2 p3
    set yp [larger [expr {$p1 + 100}] [smaller $y [expr {$p3 - 100}]]]
    paint_wire met4 160 $u $y $trunk $y
    paint_wire met4 160 $trunk $y $trunk $yp
    paint_wire met4 160 $trunk $yp [expr {$p2 - 200}] $yp
}
