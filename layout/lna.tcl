# lna layout

set sizes_path [expr {[info exists env(LNA_SIZES)] ? $env(LNA_SIZES) : "design/lna.sizes.toml"}]
set gds_path [expr {[info exists env(LNA_GDS)] ? $env(LNA_GDS) : "build/gds/lna.gds"}]

# Sizes

# A comment starts at a # outside a string.
proc toml_strip {line} {
    set quoted 0
    for {set i 0} {$i < [string length $line]} {incr i} {
        set c [string index $line $i]
        if {$c eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$c eq "#" && !$quoted} {
            return [string range $line 0 [expr {$i - 1}]]
        }
    }
    return $line
}

# Flat TOML: [section] headers and key = number, "string" or boolean. Keys become section.key.
proc toml_read {path} {
    if {[catch {open $path r} fh]} {
        error "lna.tcl: cannot read sizes file $path"
    }
    set text [read $fh]
    close $fh
    set data [dict create]
    set section ""
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim [toml_strip $line]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line -> section]} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key value]} {
            error "lna.tcl: $path:$number: cannot read '$line'"
        }
        set value [string trim $value]
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {$value in {true false}} {
        } elseif {![string is double -strict $value]} {
            error "lna.tcl: $path:$number: '$value' is no number, string or boolean"
        }
        dict set data [expr {$section eq "" ? $key : "$section.$key"}] $value
    }
    return $data
}

set sizes [toml_read $sizes_path]

proc size {section key} {
    global sizes sizes_path
    if {![dict exists $sizes $section.$key]} {
        error "lna.tcl: $sizes_path has no $key in \[$section\]"
    }
    return [dict get $sizes $section.$key]
}

# Units and painting
# All geometry is in Magic internal units (0.005 um). The half being drawn has side sign S:
# a point at distance u from the axis lies at x = S * u.

set S 1
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lna_layout_[pid]]
file mkdir $scratch
addpath $scratch

proc iu {um} { return [expr {int(round($um * 200.0))}] }
proc min2 {a b} { expr {$a < $b ? $a : $b} }
proc max2 {a b} { expr {$a > $b ? $a : $b} }

# Paint a rectangle given in the half's coordinates (u, y).
proc P {layer u0 y0 u1 y1} {
    global S
    set x0 [expr {$S * $u0}]
    set x1 [expr {$S * $u1}]
    box values [min2 $x0 $x1] [min2 $y0 $y1] [max2 $x0 $x1] [max2 $y0 $y1]
    paint $layer
}

# A wire of width w from (u0, y0) to (u1, y1), horizontal or vertical.
proc W {layer w u0 y0 u1 y1} {
    set h [expr {$w / 2}]
    if {$y0 == $y1} {
        P $layer [expr {[min2 $u0 $u1] - $h}] [expr {$y0 - $h}] [expr {[max2 $u0 $u1] + $h}] [expr {$y0 + $h}]
    } else {
        P $layer [expr {$u0 - $h}] [expr {[min2 $y0 $y1] - $h}] [expr {$u0 + $h}] [expr {[max2 $y0 $y1] + $h}]
    }
}

# One via centered at (u, y), drawn by the kit's via procs (which add the metal enclosures).
# level 1: met1-met2, 2: met2-met3, 3: met3-met4.
proc V {level u y} {
    global S
    set half [lindex {0 26 28 32} $level]
    set x [expr {$S * $u}]
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${level}_draw
}

# Vias from level "from" up to level "to" (metal numbers) at one point, with square landing pads.
proc stack {u y from to} {
    for {set m $from} {$m < $to} {incr m} {
        V $m $u $y
    }
    for {set m [expr {$from + 1}]} {$m < $to} {incr m} {
        P met$m [expr {$u - 50}] [expr {$y - 50}] [expr {$u + 50}] [expr {$y + 50}]
    }
}

# Generated cells

set made [dict create]

# Generate a device (once per parameter set) and read its shapes back: {layer {rect ...}}.
proc generate {device args} {
    global made scratch
    set key [list $device {*}$args]
    if {[dict exists $made $key]} {
        return [dict get $made $key]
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
    dict set made $key $result
    return $result
}

proc bbox_of {rects} {
    set b [lindex $rects 0]
    foreach r $rects {
        set b [list [min2 [lindex $b 0] [lindex $r 0]] [min2 [lindex $b 1] [lindex $r 1]] \
                   [max2 [lindex $b 2] [lindex $r 2]] [max2 [lindex $b 3] [lindex $r 3]]]
    }
    return $b
}

proc grow {r dx dy} {
    lassign $r x0 y0 x1 y1
    return [list [expr {$x0 - $dx}] [expr {$y0 - $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Common features of a generated cell: its name, bounding box and guard ring (outer edge of the
# local-interconnect ring), in the cell's own coordinates.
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

# Contacts (viali) inside the guard ring, and the ring's own met1 (from viagt/viagb) above and below.
proc inner_contacts {f} {
    lassign [dict get $f ring] rx0 ry0 rx1 ry1
    set inside {}
    set ringtop {}
    set ringbot {}
    foreach r [dict get $f shapes viali] {
        lassign $r x0 y0 x1 y1
        if {$x0 >= $rx0 + 34 && $x1 <= $rx1 - 34 && $y0 >= $ry0 + 34 && $y1 <= $ry1 - 34} {
            lappend inside $r
        } elseif {$y0 >= $ry1 - 34} {
            lappend ringtop [grow $r 12 6]
        } elseif {$y1 <= $ry0 + 34} {
            lappend ringbot [grow $r 12 6]
        }
    }
    return [list $inside $ringtop $ringbot]
}

# A transistor: stripes {x y0 y1} (met1 of each source or drain, left to right) and the met1 rows of
# the gate contacts at the top and bottom.
proc mos {section args} {
    set model [size $section model]
    set f [features [generate sky130_fd_pr__$model w [size $section w] l [size $section l] \
                         nf [size $section nf] {*}$args]]
    lassign [inner_contacts $f] inside ringtop ringbot
    set stripes {}
    set top {}
    set bottom {}
    foreach r $inside {
        lassign $r x0 y0 x1 y1
        set yc [expr {($y0 + $y1) / 2}]
        if {abs($yc) <= 20 && $y1 - $y0 > $x1 - $x0} {
            lappend stripes [list [expr {($x0 + $x1) / 2}] [expr {$y0 - 12}] [expr {$y1 + 12}]]
        } elseif {$yc > 0} {
            lappend top [grow $r 12 6]
        } else {
            lappend bottom [grow $r 12 6]
        }
    }
    set stripes [lsort -integer -index 0 $stripes]
    if {[llength $stripes] != [size $section nf] + 1 || $top eq {} || $bottom eq {}} {
        error "lna.tcl: the generated $section transistor has a shape this script does not know"
    }
    set ys [lindex $stripes 0]
    if {[lindex $ys 2] - [lindex $ys 1] < 172} {
        error "lna.tcl: \[$section\] fingers under 0.86 um leave no room for two met2 rows"
    }
    dict set f kind mos
    dict set f stripes $stripes
    dict set f tbar [bbox_of $top]
    dict set f bbar [bbox_of $bottom]
    dict set f ringtop $ringtop
    return $f
}

# A resistor of nseg equal segments (odd, so that its ends lie top and bottom): top and bottom
# contact met1 of each segment, left to right.
proc res {section args} {
    set model [size $section model]
    set length [size $section l]
    set nseg [expr {int(ceil($length / 20.0 - 1e-9))}]
    if {$nseg < 1} {
        set nseg 1
    }
    if {$nseg % 2 == 0} {
        incr nseg
    }
    set piece [format %.2f [expr {$length / $nseg}]]
    set f [features [generate sky130_fd_pr__$model l $piece nx $nseg {*}$args]]
    lassign [inner_contacts $f] inside ringtop ringbot
    set top {}
    set bottom {}
    foreach r $inside {
        lassign $r x0 y0 x1 y1
        if {$y0 + $y1 > 0} {
            lappend top [grow $r 6 12]
        } else {
            lappend bottom [grow $r 6 12]
        }
    }
    if {[llength $top] != $nseg || [llength $bottom] != $nseg} {
        error "lna.tcl: the generated $section resistor has a shape this script does not know"
    }
    dict set f kind res
    dict set f top [lsort -integer -index 0 $top]
    dict set f bottom [lsort -integer -index 0 $bottom]
    dict set f ringbot $ringbot
    return $f
}

# A MIM capacitor: its top plate's met4 and the met4 over the bottom plate's contact row.
proc cap {section} {
    set f [features [generate sky130_fd_pr__[size $section model] w [size $section w] l [size $section l]]]
    set shapes [dict get $f shapes]
    dict set f kind cap
    dict set f plate [grow [bbox_of [dict get $shapes mimcapcontact]] 1 1]
    dict set f strip [grow [bbox_of [dict get $shapes via3]] 16 16]
    return $f
}

# Placement
# A placed device is its features with an origin (uo, yo) and flip fl: a cell point (x, y) lands
# at u = uo + fl * x, y = yo + y.

proc at {f uo yo {fl 1}} {
    dict set f uo $uo
    dict set f yo $yo
    dict set f fl $fl
    return $f
}

proc U {f x} { expr {[dict get $f uo] + [dict get $f fl] * $x} }
proc Y {f y} { expr {[dict get $f yo] + $y} }

# A cell rectangle in the half's coordinates, ordered.
proc R {f r} {
    lassign $r x0 y0 x1 y1
    set u0 [U $f $x0]
    set u1 [U $f $x1]
    return [list [min2 $u0 $u1] [Y $f $y0] [max2 $u0 $u1] [Y $f $y1]]
}

# Put the instance down in the top cell.
proc place {f} {
    global S
    box values [expr {$S * [dict get $f uo]}] [dict get $f yo] [expr {$S * [dict get $f uo]}] [dict get $f yo]
    if {$S * [dict get $f fl] < 0} {
        getcell [dict get $f cell] child 0 0 h
    } else {
        getcell [dict get $f cell] child 0 0
    }
}

# The origin that puts the ring's center at u and the ring's bottom edge at y.
proc ring_at {f u y} {
    lassign [dict get $f ring] x0 y0 x1 y1
    return [at $f [expr {$u - ($x0 + $x1) / 2}] [expr {$y - $y0}]]
}

# Stack g on f so that g's bottom ring row is f's top ring row (shared taps).
proc on_ring {f g {u {}}} {
    lassign [R $f [dict get $f ring]] u0 y0 u1 y1
    if {$u eq {}} {
        set u [expr {($u0 + $u1) / 2}]
    }
    return [ring_at $g $u [expr {$y1 - 34}]]
}

# Extent in the half's coordinates, with the gate columns that a transistor will get.
proc extent {f} {
    set b [R $f [dict get $f bbox]]
    if {[dict get $f kind] eq "mos"} {
        foreach side [dict get $f gates] {
            set b [bbox_of [list $b [gate_column $f $side]]]
        }
    }
    return $b
}

# Transistor wiring
# Each source and drain stripe gets a via at the top or the bottom of its met1; a met2 bus over each
# row joins them. The gate contact rows get met1 bars that run out to met1 columns just outside
# the guard ring, on the inner side (toward the axis) and or the outer side.

proc gate_column {f side} {
    lassign [dict get $f ring] rx0 ry0 rx1 ry1
    set y0 [lindex [dict get $f bbar] 1]
    set y1 [lindex [dict get $f tbar] 3]
    # inner side is toward smaller u
    if {($side eq "in") == ([dict get $f fl] > 0)} {
        return [R $f [list [expr {$rx0 - 110}] $y0 [expr {$rx0 - 30}] $y1]]
    }
    return [R $f [list [expr {$rx1 + 30}] $y0 [expr {$rx1 + 110}] $y1]]
}

# u of the center of a gate column, and the gate's center height
proc gate_u {f side} {
    lassign [gate_column $f $side] u0 y0 u1 y1
    return [expr {($u0 + $u1) / 2}]
}
proc gate_y {f} { Y $f 0 }

# Stripe u positions with the parity (0 or 1) of their index in the cell.
proc stripes_u {f parity} {
    set us {}
    set i 0
    foreach s [dict get $f stripes] {
        if {$i % 2 == $parity} {
            lappend us [U $f [lindex $s 0]]
        }
        incr i
    }
    return [lsort -integer $us]
}

# Via row heights: top and bottom of the stripes
proc row_y {f row} {
    set s [lindex [dict get $f stripes] 0]
    if {$row eq "top"} {
        return [Y $f [expr {[lindex $s 2] - 26}]]
    }
    return [Y $f [expr {[lindex $s 1] + 26}]]
}

# Draw the transistor's own wiring. toppar: the stripe parity whose vias sit on the top row.
# Records the buses as {u0 u1 y} under "bus.top" and "bus.bot".
proc wire_mos {fvar toppar} {
    upvar $fvar f
    foreach row {top bot} parity [list $toppar [expr {1 - $toppar}]] {
        set y [row_y $f [expr {$row eq "top" ? "top" : "bottom"}]]
        set us [stripes_u $f $parity]
        foreach u $us {
            V 1 $u $y
        }
        set u0 [expr {[lindex $us 0] - 30}]
        set u1 [expr {[lindex $us end] + 30}]
        P met2 $u0 [expr {$y - 36}] $u1 [expr {$y + 36}]
        dict set f bus.$row [list $u0 $u1 $y]
    }
    # gate bars and columns
    set cols {}
    foreach side [dict get $f gates] {
        lappend cols [gate_column $f $side]
    }
    foreach bar [list [R $f [dict get $f tbar]] [R $f [dict get $f bbar]]] {
        lassign $bar u0 y0 u1 y1
        foreach c $cols {
            set u0 [min2 $u0 [lindex $c 0]]
            set u1 [max2 $u1 [lindex $c 2]]
        }
        P met1 $u0 $y0 $u1 $y1
    }
    foreach c $cols {
        P met1 {*}$c
    }
}

# Make a bus reach u (met2 along its row).
proc bus_reach {fvar row u} {
    upvar $fvar f
    lassign [dict get $f bus.$row] u0 u1 y
    if {$u - 30 < $u0} {
        set u0 [expr {$u - 30}]
    }
    if {$u + 30 > $u1} {
        set u1 [expr {$u + 30}]
    }
    P met2 $u0 [expr {$y - 36}] $u1 [expr {$y + 36}]
    dict set f bus.$row [list $u0 $u1 $y]
}

# Join the gate to a bus (a diode-connected replica): met2 from the bus to the gate column.
proc gate_to_bus {fvar row side} {
    upvar $fvar f
    set u [gate_u $f $side]
    set y [lindex [dict get $f bus.$row] 2]
    V 1 $u $y
    bus_reach f $row $u
}

# Resistor wiring

# Join the segments in series (bottom 0-1, top 1-2, ...) with met1; return the end pads A (top of
# the first segment) and B (bottom of the last), in the half's coordinates.
proc wire_res {f} {
    set top [dict get $f top]
    set bottom [dict get $f bottom]
    set n [llength $top]
    for {set k 0} {$k < $n - 1} {incr k} {
        set row [expr {$k % 2 == 0 ? $bottom : $top}]
        set a [R $f [lindex $row $k]]
        set b [R $f [lindex $row [expr {$k + 1}]]]
        P met1 [min2 [lindex $a 0] [lindex $b 0]] [lindex $a 1] [max2 [lindex $a 2] [lindex $b 2]] [lindex $a 3]
    }
    return [list [R $f [lindex $top 0]] [R $f [lindex $bottom end]]]
}

proc center {r} {
    lassign $r u0 y0 u1 y1
    return [list [expr {($u0 + $u1) / 2}] [expr {($y0 + $y1) / 2}]]
}

# Vias up to met2 along a contact pad; returns their u positions.
proc pad_vias {pad} {
    lassign $pad u0 y0 u1 y1
    lassign [center $pad] uc yc
    set n [expr {max(1, int(($u1 - $u0 - 20) / 120))}]
    set us {}
    for {set i 0} {$i < $n} {incr i} {
        set u [expr {$uc + int(round(($i - ($n - 1) / 2.0) * 120))}]
        V 1 $u $yc
        lappend us $u
    }
    return $us
}

# A pad joined by met2 to a bus row of a transistor (straight up or down).
proc pad_to_bus {pad fvar row} {
    upvar $fvar f
    set us [pad_vias $pad]
    lassign [center $pad] uc yc
    set y [lindex [dict get $f bus.$row] 2]
    set u0 [expr {[lindex $us 0] - 26}]
    set u1 [expr {[lindex $us end] + 26}]
    P met2 $u0 [min2 $y $yc] $u1 [max2 $y $yc]
    bus_reach f $row $u0
    bus_reach f $row $u1
}

# A VSS pad of a resistor: met1 down through the ring's bottom met1 to the VSS rail.
proc pad_to_vss {pad f} {
    global y_vss
    lassign $pad u0 y0 u1 y1
    P met1 $u0 $y_vss $u1 $y1
    foreach r [dict get $f ringbot] {
        P met1 {*}[R $f $r]
    }
}

# A ring's bottom met1 down to the VSS rail.
proc ring_to_vss {f} {
    global y_vss
    set r [R $f [bbox_of [dict get $f ringbot]]]
    lassign [center $r] uc yc
    P met1 {*}$r
    P met1 [expr {$uc - 60}] $y_vss [expr {$uc + 60}] $yc
}

# Devices

# gbc 0: a cell stacked on another's guard ring leaves the shared row's tap contacts to the cell below
set m1 [mos cg gbc 0]
set m3 [mos cascode gbc 0]
set m5 [mos boost viagt 100]
set mr1 [mos cg_replica gbc 0]
set mr3 [mos cascode_replica gbc 0]
set mr5 [mos boost_replica viagt 100]
set rl [res load gbc 0]
set rin [res input viagb 100]
set rbg [res gate_bias viagb 100]
set rbc $rbg
set rr1 [res cg_degeneration viagb 100 gbc 0]
set rr3 [res cascode_degeneration viagb 100]
set ccc [cap ccc]
set cc [cap cc]

foreach name {m1 m3} {
    dict set $name gates {in out}
}
dict set m5 gates {in}
foreach name {mr1 mr3 mr5} {
    dict set $name gates {in}
}

# Spacing between unrelated devices, and wire widths
set G [iu 1.0]
set y0 0
set y_cross_p [iu -1.6]
set y_cross_n [iu -2.6]
set y_vss [iu -4.0]

# Axis column (replicas)

set rr3 [ring_at $rr3 0 [expr {$y0 - [lindex [dict get $rr3 bbox] 1] + [lindex [dict get $rr3 ring] 1]}]]
set mr3 [on_ring $rr3 $mr3 0]
set rr1 [on_ring $mr3 $rr1 0]
set mr1 [on_ring $rr1 $mr1 0]
lassign [extent $mr1] - - - top1
set mr5 [ring_at $mr5 0 [expr {$top1 + $G - [lindex [dict get $mr5 bbox] 1] + [lindex [dict get $mr5 ring] 1]}]]

set axis_half 0
set axis_top 0
foreach name {rr3 mr3 rr1 mr1 mr5} {
    lassign [extent [set $name]] u0 - u1 t
    set axis_half [max2 $axis_half [max2 [expr {-$u0}] $u1]]
    set axis_top [max2 $axis_top $t]
}
# met3 tracks on the axis for the three bias nets
set t_ibcg [iu -0.75]
set t_ibbst 0
set t_ibcas [iu 0.75]
set axis_half [max2 $axis_half [iu 1.2]]

# Caps (half coordinates)
# Caps are flipped so that the bottom plate's contact row faces the axis.

set uc0 [expr {$axis_half + $G + [iu 0.5]}]
proc cap_at {f uc0 ybottom} {
    set f [at $f 0 0 -1]
    lassign [R $f [dict get $f bbox]] u0 y0 u1 y1
    return [at $f [expr {$uc0 - $u0}] [expr {$ybottom - $y0}] -1]
}
set ccc [cap_at $ccc $uc0 $y0]
lassign [R $ccc [dict get $ccc bbox]] - - ccc_u1 ccc_top
set cc [cap_at $cc $uc0 [expr {$ccc_top + [iu 1.5]}]]
lassign [R $cc [dict get $cc bbox]] - - cc_u1 cc_top
set plate_u1 [max2 [lindex [R $ccc [dict get $ccc plate]] 2] [lindex [R $cc [dict get $cc plate]] 2]]
set caps_u1 [max2 $ccc_u1 $cc_u1]
# met4 tracks between the caps and the transistors: GCG nearer the caps, GCAS beyond it
set t_gcg [expr {[max2 $plate_u1 $caps_u1] + [iu 0.8]}]
set t_gcas [expr {$t_gcg + [iu 1.3]}]
set bus_u [lindex [center [R $ccc [dict get $ccc strip]]] 0]

# Transistor column
# Built around u = 0, then moved out past the met4 tracks.

set rin [ring_at $rin 0 [expr {$y0 - [lindex [dict get $rin bbox] 1] + [lindex [dict get $rin ring] 1]}]]
set m1 [on_ring $rin $m1 0]
set m3 [on_ring $m1 $m3 0]
# RL sits on M3's ring, flush with its outer side; M5 beside it, inward
set rl_half [expr {([lindex [dict get $rl ring] 2] - [lindex [dict get $rl ring] 0]) / 2}]
set rl [on_ring $m3 $rl [expr {[lindex [R $m3 [dict get $m3 ring]] 2] - $rl_half}]]
lassign [extent $rl] rl_u0
lassign [R $m3 [dict get $m3 ring]] - - - m3_ring_top
set m5 [at $m5 0 0]
lassign [extent $m5] e0 e1 e2 e3
set m5 [at $m5 [expr {$rl_u0 - $G - $e2}] [expr {$m3_ring_top + $G - $e1}]]

set col_u0 0
set col_u1 0
set col_top 0
foreach name {rin m1 m3 rl m5} {
    lassign [extent [set $name]] u0 - u1 t
    set col_u0 [min2 $col_u0 $u0]
    set col_u1 [max2 $col_u1 $u1]
    set col_top [max2 $col_top $t]
}
set shift [expr {$t_gcas + [iu 0.4] + $G - $col_u0}]
foreach name {rin m1 m3 rl m5} {
    dict set $name uo [expr {[dict get [set $name] uo] + $shift}]
}
set col_u1 [expr {$col_u1 + $shift}]

# Gate bias resistors
# RBC's bottom contact level with M3's gate, RBG's with M1's, RBG the outer of the two.

proc res_bottom_at {f u y} {
    set f [at $f 0 0]
    lassign [center [R $f [lindex [dict get $f bottom] end]]] - yc
    lassign [dict get $f ring] x0 - x1
    return [at $f [expr {$u - ($x0 + $x1) / 2}] [expr {$y - $yc}]]
}
set rb_w [expr {[lindex [dict get $rbc bbox] 2] - [lindex [dict get $rbc bbox] 0]}]
set u_rbc [expr {$col_u1 + $G + $rb_w / 2}]
set u_rbg [expr {$u_rbc + $rb_w + $G}]
set rbc [res_bottom_at $rbc $u_rbc [gate_y $m3]]
set rbg [res_bottom_at $rbg $u_rbg [gate_y $m1]]

# Top rails

set y_top 0
foreach name {rin m1 m3 rl m5 rbc rbg ccc cc} {
    set y_top [max2 $y_top [lindex [extent [set $name]] 3]]
}
set y_top [max2 $y_top $axis_top]
set y_vdd [expr {$y_top + $G + [iu 0.5]}]
set y_ibcas [expr {$y_vdd + [iu 1.5]}]
set y_ibcg [expr {$y_ibcas + [iu 1.0]}]
set y_ibbst [expr {$y_ibcg + [iu 1.0]}]
set u_edge [expr {$u_rbg + $rb_w / 2}]

if {[gate_y $m3] - [gate_y $m1] < [iu 1.4]} {
    error "lna.tcl: the cascode and CG gates lie too close for the met4 routes"
}

# Draw

load lna
box values 0 0 0 0
select top cell

# The replicas, on the axis
set S 1
foreach name {rr3 mr3 rr1 mr1 mr5} {
    place [set $name]
}
wire_mos mr1 1
wire_mos mr3 1
wire_mos mr5 0
# RR3: SCAS to MR3's source row, VSS at its bottom end
lassign [wire_res $rr3] a b
pad_to_bus $a mr3 bot
pad_to_vss $b $rr3
# RR1: SCG to MR1's source row, VSS through the shared ring
lassign [wire_res $rr1] a b
pad_to_bus $a mr1 bot
lassign $b u0 y0b u1 y1b
foreach r [dict get $rr1 ringbot] {
    set r [R $rr1 $r]
    P met1 {*}$r
    P met1 $u0 [lindex $r 1] $u1 $y1b
}
# diode connections and the bias tracks
gate_to_bus mr1 top in
gate_to_bus mr3 top in
gate_to_bus mr5 bot in
foreach {name row track y} [list mr1 top $t_ibcg $y_ibcg mr3 top $t_ibcas $y_ibcas mr5 bot $t_ibbst $y_ibbst] {
    bus_reach $name $row $track
    set yb [lindex [dict get [set $name] bus.$row] 2]
    V 2 $track $yb
    W met3 80 $track $yb $track $y
    V 2 $track $y
}
# Tie a PMOS source row and its well ring up to VDD
proc source_row_to_vdd {name} {
    global y_vdd
    set f [set ::$name]
    set yb [lindex [dict get $f bus.top] 2]
    foreach u [stripes_u $f 0] {
        W met2 52 $u $yb $u $y_vdd
        foreach r [dict get $f ringtop] {
            lassign [center [R $f $r]] - yr
            V 1 $u $yr
        }
    }
}

# MR5's source row and ring to VDD
source_row_to_vdd mr5

# One half: side 1 is half N (x > 0), side -1 half P (x < 0)
proc draw_half {side} {
    global S m1 m3 m5 rl rin rbc rbg ccc t_gcg bus_u y0 y_vdd y_vss y_ibcas y_ibcg y_ibbst \
        y_cross_p y_cross_n u_edge labels
    set S $side
    set me [expr {$side > 0 ? "N" : "P"}]
    set other [expr {$side > 0 ? "P" : "N"}]
    foreach name {rin m1 m3 rl m5 rbc rbg ccc} {
        place [set $name]
    }
    wire_mos m1 1
    wire_mos m3 1
    wire_mos m5 0

    # X: M1's drain row to M3's source row (met2 straps), M5's drain row down to it (met3)
    set yb [lindex [dict get $m3 bus.bot] 2]
    set yt [lindex [dict get $m1 bus.top] 2]
    foreach u [stripes_u $m3 0] {
        bus_reach m1 top $u
        W met2 52 $u $yt $u $yb
    }
    lassign [dict get $m3 bus.bot] a0 a1
    lassign [dict get $m5 bus.bot] b0 b1 y5
    set ux [expr {([max2 $a0 $b0] + [min2 $a1 $b1]) / 2}]
    bus_reach m3 bot $ux
    bus_reach m5 bot $ux
    V 2 $ux $yb
    V 2 $ux $y5
    W met3 80 $ux $yb $ux $y5

    # RIN: RFIN to M1's source row, VSS below
    lassign [wire_res $rin] a b
    pad_to_bus $a m1 bot
    pad_to_vss $b $rin
    # RL: RFOUT to M3's drain row, VDD above
    lassign [wire_res $rl] a b
    pad_to_bus $b m3 top
    set us [pad_vias $a]
    lassign [center $a] - ya
    P met2 [expr {[lindex $us 0] - 26}] $ya [expr {[lindex $us end] + 26}] $y_vdd
    # M5's source row and ring to VDD
    source_row_to_vdd m5
    # M5's gate to IBBST
    set ug [gate_u $m5 in]
    set yg [gate_y $m5]
    stack $ug $yg 1 3
    W met3 80 $ug $yg $ug $y_ibbst
    V 2 $ug $y_ibbst

    # RFIN of this half: down from M1's source row to its crossing
    set ud [lindex [stripes_u $m1 0] 0]
    set yc [expr {$side < 0 ? $y_cross_p : $y_cross_n}]
    set ys [lindex [dict get $m1 bus.bot] 2]
    V 2 $ud $ys
    W met3 80 $ud $ys $ud $yc
    V 2 $ud $yc
    W met2 100 $ud $yc [expr {-$bus_u}] $yc
    lappend labels RFIN$me met2 [expr {$side * ($ud - 300)}] $yc

    # CCC's bottom plate (RFIN of the other half) on a met4 bus down to the other crossing
    set yo [expr {$side < 0 ? $y_cross_n : $y_cross_p}]
    set s1 [R $ccc [dict get $ccc strip]]
    P met4 [lindex $s1 0] $yo [lindex $s1 2] [lindex $s1 3]
    stack $bus_u $yo 2 4

    # GCG: M1's inner gate column to CCC's top plate (met4), outer column to RBG (met2)
    gate_to_plate [gate_u $m1 in] [gate_y $m1] $ccc $t_gcg
    set a [gate_to_resistor $m1 $rbg]

    # GCAS: M3's outer gate column to RBC (the inner one goes to CC, drawn with CC below)
    set ac [gate_to_resistor $m3 $rbc]

    # RBG and RBC: bias ends up to their lines, rings to VSS
    foreach {f pad y} [list $rbg $a $y_ibcg $rbc $ac $y_ibcas] {
        lassign [center $pad] up yq
        stack $up $yq 1 3
        W met3 80 $up $yq $up $y
        V 2 $up $y
        ring_to_vss $f
    }

    # RFOUT label on M3's drain row
    lassign [dict get $m3 bus.top] r0 r1 yr
    lappend labels RFOUT$me met2 [expr {$side * ($r0 + $r1) / 2}] $yr
}

# Wire a transistor's outer gate column to the gate end of its bias resistor; return the bias end
proc gate_to_resistor {m f} {
    set y [gate_y $m]
    set uo [gate_u $m out]
    V 1 $uo $y
    lassign [wire_res $f] bias gate
    lassign [center $gate] ub
    V 1 $ub $y
    W met2 80 $uo $y $ub $y
    return $bias
}

# Route a gate column at (u, y) up to met4 and along a trunk to a capacitor's top plate
proc gate_to_plate {u y f trunk} {
    stack $u $y 1 4
    lassign [R $f [dict get $f plate]] p0 p1 p2 p3
    set yp [max2 [expr {$p1 + 100}] [min2 $y [expr {$p3 - 100}]]]
    W met4 160 $u $y $trunk $y
    W met4 160 $trunk $y $trunk $yp
    W met4 160 $trunk $yp [expr {$p2 - 200}] $yp
}

# A cascode-gate coupling capacitor CC: its top plate to M3's inner gate column over a met4 route
# (GCAS of this half), its bottom plate onto CCC's bottom-plate bus (RFIN of the other half).
proc draw_cc {side} {
    global S m3 ccc cc t_gcas
    set S $side
    place $cc
    gate_to_plate [gate_u $m3 in] [gate_y $m3] $cc $t_gcas
    set s1 [R $ccc [dict get $ccc strip]]
    set s2 [R $cc [dict get $cc strip]]
    P met4 [lindex $s1 0] [lindex $s1 3] [lindex $s1 2] [lindex $s2 3]
}

set labels {}
draw_half 1
draw_half -1

# XCCP: cascode-gate coupling capacitor of half P, GCASP to RFINN
draw_cc -1

# XCCN: cascode-gate coupling capacitor of half N, GCASN to RFINP
draw_cc 1

# Rails and labels
set S 1
W met1 200 [expr {-$u_edge}] $y_vss $u_edge $y_vss
W met2 200 [expr {-$u_edge}] $y_vdd $u_edge $y_vdd
W met2 100 [expr {-$u_rbc}] $y_ibcas $u_rbc $y_ibcas
W met2 100 [expr {-$u_rbg}] $y_ibcg $u_rbg $y_ibcg
set ug5 [gate_u $m5 in]
W met2 100 [expr {-$ug5}] $y_ibbst $ug5 $y_ibbst
# bias labels above the caps' inner edge, clear of the vias
lappend labels VDD met2 0 $y_vdd VSS met1 0 $y_vss IBCG met2 [expr {-$uc0}] $y_ibcg \
    IBCAS met2 [expr {-$uc0}] $y_ibcas IBBST met2 [expr {-$uc0}] $y_ibbst

set order {VDD VSS RFINP RFINN RFOUTP RFOUTN IBCG IBCAS IBBST}
foreach {name layer x y} $labels {
    box values [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    label $name c $layer
    select area label
    port make [expr {[lsearch $order $name] + 1}]
    select clear
}

# Write
select top cell
box values 0 0 0 0
file mkdir [file dirname $gds_path]
gds write $gds_path
file delete -force $scratch
puts "lna.tcl: wrote $gds_path"
quit -noprompt
