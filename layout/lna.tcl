# lna layout

# Place a capacitor flipped
# The flip puts the bottom plate's contact row toward the axis, with the cap's inner edge at caps_u0.
proc cap_at {f caps_u0 y_bottom} {
    set f [at $f 0 0 -1]
    lassign [cell_rect $f [dict get $f bbox]] u0 y0 u1 y1
    return [at $f [expr {$caps_u0 - $u0}] [expr {$y_bottom - $y0}] -1]
}

# Drop a resistor pad to VSS
proc pad_to_vss {pad f} {
    global y_vss
    lassign $pad u0 y0 u1 y1
    paint_rect met1 $u0 $y_vss $u1 $y1
    foreach r [dict get $f ring_bottom] {
        paint_rect met1 {*}[cell_rect $f $r]
    }
}

# Drop a ring to VSS
proc ring_to_vss {f} {
    global y_vss
    set r [cell_rect $f [bbox_of [dict get $f ring_bottom]]]
    lassign [midpoint $r] uc yc
    paint_rect met1 {*}$r
    paint_rect met1 [expr {$uc - 60}] $y_vss [expr {$uc + 60}] $yc
}

# Tie PMOS source and well to VDD
proc source_row_to_vdd {name} {
    global y_vdd
    upvar #0 $name f
    set yb [lindex [dict get $f bus.top] 2]
    foreach u [stripes_u $f 0] {
        paint_wire met2 52 $u $yb $u $y_vdd
        foreach r [dict get $f ring_top] {
            lassign [midpoint [cell_rect $f $r]] - yr
            via 1 $u $yr
        }
    }
}

# Draw one half
# Sign 1 draws half N (x > 0), sign -1 half P (x < 0).
proc draw_half {sign} {
    global side m1 m3 m5 rl rin rbc rbg ccc track_gcg bus_u y_vdd y_ibcas y_ibcg y_ibbst \
        y_cross_p y_cross_n cross_width labels
    set side $sign
    set half [expr {$sign > 0 ? "N" : "P"}]
    foreach name {rin m1 m3 rl m5 rbc rbg ccc} {
        place [set $name]
    }
    wire_mos m1 1
    wire_mos m3 1
    wire_mos m5 0

    # Strap M1's drain row to M3's source row
    set yb [lindex [dict get $m3 bus.bottom] 2]
    set yt [lindex [dict get $m1 bus.top] 2]
    foreach u [stripes_u $m3 0] {
        bus_reach m1 top $u
        paint_wire met2 52 $u $yt $u $yb
    }

    # Drop M5's drain row to X
    # The via sits halfway between two of M3's source straps, whose met2 it would otherwise crowd.
    lassign [dict get $m3 bus.bottom] a0 a1
    lassign [dict get $m5 bus.bottom] b0 b1 y5
    set lo [larger $a0 $b0]
    set hi [smaller $a1 $b1]
    set u_x [expr {($lo + $hi) / 2}]
    set straps [stripes_u $m3 0]
    set best {}
    foreach u $straps v [lrange $straps 1 end] {
        if {$v eq ""} {
            break
        }
        set mid [expr {($u + $v) / 2}]
        if {$mid >= $lo && $mid <= $hi && ($best eq "" || abs($mid - $u_x) < abs($best - $u_x))} {
            set best $mid
        }
    }
    if {$best ne ""} {
        set u_x $best
    }
    bus_reach m3 bottom $u_x
    bus_reach m5 bottom $u_x
    via 2 $u_x $yb
    via 2 $u_x $y5
    paint_wire met3 80 $u_x $yb $u_x $y5

    # Make M1's source row a plate
    set source [bus_plate m1 bottom]

    # Wire RIN from RFIN to VSS
    lassign [wire_res $rin] rfin_pad vss_pad
    pad_to_plate $rfin_pad $source
    pad_to_vss $vss_pad $rin

    # Wire RL from VDD to RFOUT
    lassign [wire_res $rl] vdd_pad rfout_pad
    pad_to_bus $rfout_pad m3 top
    set us [pad_vias $vdd_pad]
    lassign [midpoint $vdd_pad] - ya
    paint_rect met2 [expr {[lindex $us 0] - 26}] $ya [expr {[lindex $us end] + 26}] $y_vdd

    # Tie M5 to VDD
    source_row_to_vdd m5

    # Run M5's gate to IBBST
    set ug [gate_u $m5 in]
    set yg [gate_y $m5]
    stack $ug $yg 1 3
    paint_wire met3 80 $ug $yg $ug $y_ibbst
    via 2 $ug $y_ibbst

    # Spread RFIN over a met3 plate
    # The plate runs from the crossing over RIN to M1's source plate, which it meets through a via2 field,
    # so that both input paths are short and wide. The port sits at the plate's foot.
    lassign $source s0 s1 s2 s3
    set yc [expr {$sign < 0 ? $y_cross_p : $y_cross_n}]
    paint_rect met3 $s0 [expr {$yc - $cross_width / 2}] $s2 $s3
    via_area 2 [expr {$s0 + 10}] [expr {$s1 + 10}] [expr {$s2 - 10}] [expr {$s3 - 10}]
    paint_wire met3 $cross_width $s0 $yc [expr {-$bus_u}] $yc
    lappend labels RFIN$half met3 [expr {$sign * ($s0 + $s2) / 2}] $yc

    # Drop the CCC bottom-plate bus
    # This bus carries the other half's RFIN, so it lands on the other crossing through a via3 field.
    set y_other [expr {$sign < 0 ? $y_cross_n : $y_cross_p}]
    set strip [cell_rect $ccc [dict get $ccc strip]]
    lassign $strip t0 - t2 t3
    paint_rect met4 $t0 [expr {$y_other - $cross_width / 2}] $t2 $t3
    via_area 3 $t0 [expr {$y_other - $cross_width / 2 + 10}] $t2 [expr {$y_other + $cross_width / 2 - 10}]

    # Route GCG to CCC and RBG
    gate_to_plate $m1 $ccc $track_gcg
    set gcg_bias [gate_to_resistor $m1 $rbg]

    # Route GCAS to RBC
    # M3's inner gate column goes to CC, which draw_cc wires later.
    set gcas_bias [gate_to_resistor $m3 $rbc]

    # Raise bias ends to their lines
    foreach {f pad y} [list $rbg $gcg_bias $y_ibcg $rbc $gcas_bias $y_ibcas] {
        lassign [midpoint $pad] up yq
        stack $up $yq 1 3
        paint_wire met3 80 $up $yq $up $y
        via 2 $up $y
        ring_to_vss $f
    }

    # Label RFOUT on M3's drain row
    lassign [dict get $m3 bus.top] r0 r1 yr
    lappend labels RFOUT$half met2 [expr {$sign * ($r0 + $r1) / 2}] $yr
}

# Draw one CC
# Its bottom plate joins CCC's bus, which carries the other half's RFIN.
proc draw_cc {sign} {
    global side m3 ccc cc track_gcas
    set side $sign
    place $cc
    gate_to_plate $m3 $cc $track_gcas
    set ccc_strip [cell_rect $ccc [dict get $ccc strip]]
    set cc_strip [cell_rect $cc [dict get $cc strip]]
    paint_rect met4 [lindex $ccc_strip 0] [lindex $ccc_strip 3] [lindex $ccc_strip 2] [lindex $cc_strip 3]
}

# Create devices
# With gbc 0 a device stacked on another's ring leaves the shared row's tap contacts to the device below.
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
set rr1 [res cg_degeneration viagb 100]
set ccc [cap ccc]
set cc [cap cc]

# Choose gate columns
foreach name {m1 m3} {
    dict set $name gates {in out}
}
dict set m5 gates {in}
dict set mr1 gates {in}
dict set mr5 gates {in}

# Face MR3's gate away from MR1's
# The IBCG and IBCAS jogs in met3 then keep to their own sides of the axis and never cross.
dict set mr3 gates {out}

# Set spacing and rows
set gap [um 1.0]
set y_base 0
set y_cross_p [um -1.6]
set y_cross_n [um -2.6]
set cross_width [um 0.6]
set y_vss [um -4.5]
set rail_width [um 2.0]

# Stack the replicas on the axis
# RR1 at the foot is far the widest replica, so its segment count sets how far apart the caps stand.
set rr1 [ring_at $rr1 0 [expr {$y_base - [lindex [dict get $rr1 bbox] 1] + [lindex [dict get $rr1 ring] 1]}]]
set mr1 [on_ring $rr1 $mr1 0]
set mr3 [on_ring $mr1 $mr3 0]
lassign [extent $mr3] - - - mr3_top
set mr5 [ring_at $mr5 0 [expr {$mr3_top + $gap - [lindex [dict get $mr5 bbox] 1] + [lindex [dict get $mr5 ring] 1]}]]

# Measure the axis column
set axis_half 0
set axis_top 0
foreach name {rr1 mr1 mr3 mr5} {
    lassign [extent [set $name]] u0 - u1 top
    set axis_half [larger $axis_half [larger [expr {-$u0}] $u1]]
    set axis_top [larger $axis_top $top]
}

# Set axis met3 tracks
set track_ibcg [um -0.75]
set track_ibbst 0
set track_ibcas [um 0.75]
set axis_half [larger $axis_half [um 1.2]]

# Stack the caps
set caps_u0 [expr {$axis_half + $gap + [um 0.5]}]
set ccc [cap_at $ccc $caps_u0 $y_base]
lassign [cell_rect $ccc [dict get $ccc bbox]] - - ccc_u1 ccc_top
set cc [cap_at $cc $caps_u0 [expr {$ccc_top + [um 1.5]}]]
lassign [cell_rect $cc [dict get $cc bbox]] - - cc_u1 cc_top
set plate_u1 [larger [lindex [cell_rect $ccc [dict get $ccc plate]] 2] [lindex [cell_rect $cc [dict get $cc plate]] 2]]
set caps_u1 [larger $ccc_u1 $cc_u1]

# Set met4 gate tracks
set track_gcg [expr {[larger $plate_u1 $caps_u1] + [um 0.8]}]
set track_gcas [expr {$track_gcg + [um 1.3]}]
set bus_u [lindex [midpoint [cell_rect $ccc [dict get $ccc strip]]] 0]

# Stack the transistor column
set rin [ring_at $rin 0 [expr {$y_base - [lindex [dict get $rin bbox] 1] + [lindex [dict get $rin ring] 1]}]]
set m1 [on_ring $rin $m1 0]
set m3 [on_ring $m1 $m3 0]

# Seat RL and M5 on M3
set rl_half [expr {([lindex [dict get $rl ring] 2] - [lindex [dict get $rl ring] 0]) / 2}]
set rl [on_ring $m3 $rl [expr {[lindex [cell_rect $m3 [dict get $m3 ring]] 2] - $rl_half}]]
lassign [extent $rl] rl_u0
lassign [cell_rect $m3 [dict get $m3 ring]] - - - m3_ring_top
set m5 [at $m5 0 0]
lassign [extent $m5] - m5_y0 m5_u1
set m5 [at $m5 [expr {$rl_u0 - $gap - $m5_u1}] [expr {$m3_ring_top + $gap - $m5_y0}]]

# Move the column past the tracks
set column_u0 0
set column_u1 0
foreach name {rin m1 m3 rl m5} {
    lassign [extent [set $name]] u0 - u1
    set column_u0 [smaller $column_u0 $u0]
    set column_u1 [larger $column_u1 $u1]
}
set shift [expr {$track_gcas + [um 0.4] + $gap - $column_u0}]
foreach name {rin m1 m3 rl m5} {
    dict set $name origin_u [expr {[dict get [set $name] origin_u] + $shift}]
}
set column_u1 [expr {$column_u1 + $shift}]

# Place the gate bias resistors
# RBC's bottom contact is level with M3's gate and RBG's with M1's, with RBG the outer of the two.
set rb_width [expr {[lindex [dict get $rbc bbox] 2] - [lindex [dict get $rbc bbox] 0]}]
set u_rbc [expr {$column_u1 + $gap + $rb_width / 2}]
set u_rbg [expr {$u_rbc + $rb_width + $gap}]
set rbc [res_bottom_at $rbc $u_rbc [gate_y $m3]]
set rbg [res_bottom_at $rbg $u_rbg [gate_y $m1]]

# Set the top rails
set y_top $axis_top
foreach name {rin m1 m3 rl m5 rbc rbg ccc cc} {
    set y_top [larger $y_top [lindex [extent [set $name]] 3]]
}
set y_vdd [expr {$y_top + $gap + $rail_width / 2}]
set y_ibcas [expr {$y_vdd + $rail_width / 2 + [um 1.0]}]
set y_ibcg [expr {$y_ibcas + [um 1.0]}]
set y_ibbst [expr {$y_ibcg + [um 1.0]}]
set u_edge [expr {$u_rbg + $rb_width / 2}]

# Check room for the met4 routes
if {[gate_y $m3] - [gate_y $m1] < [um 1.4]} {
    error "the cascode and CG gates lie too close for the met4 routes"
}

# Open the cell
load lna
box values 0 0 0 0
select top cell

# Place the replicas
set side 1
foreach name {rr1 mr1 mr3 mr5} {
    place [set $name]
}
wire_mos mr1 1
wire_mos mr3 1
wire_mos mr5 0

# Wire RR1 from SCG to VSS
lassign [wire_res $rr1] scg_pad vss_pad
pad_to_bus $scg_pad mr1 bottom
pad_to_vss $vss_pad $rr1

# Strap MR1's drain row to MR3's source row
set yb [lindex [dict get $mr3 bus.bottom] 2]
set yt [lindex [dict get $mr1 bus.top] 2]
foreach u [stripes_u $mr3 0] {
    bus_reach mr1 top $u
    paint_wire met2 52 $u $yt $u $yb
}

# Jog the replica gates to their tracks
foreach {name face track} [list mr1 in $track_ibcg mr3 out $track_ibcas] {
    set ug [gate_u [set $name] $face]
    set yg [gate_y [set $name]]
    stack $ug $yg 1 3
    paint_wire met3 80 $ug $yg $track $yg
}

# Connect MR5 as a diode
gate_to_bus mr5 bottom in

# Tap the drain rows onto their tracks
foreach {name row track} [list mr3 top $track_ibcg mr5 bottom $track_ibbst] {
    bus_reach $name $row $track
    via 2 $track [lindex [dict get [set $name] bus.$row] 2]
}

# Raise the tracks to the bias lines
# IBCG's track starts at MR1's gate and takes MR3's drain row on its way up.
foreach {track y0 y} [list $track_ibcg [gate_y $mr1] $y_ibcg $track_ibcas [gate_y $mr3] $y_ibcas \
                          $track_ibbst [lindex [dict get $mr5 bus.bottom] 2] $y_ibbst] {
    paint_wire met3 80 $track $y0 $track $y
    via 2 $track $y
}

# Tie MR5 to VDD
source_row_to_vdd mr5

# Draw both halves
set labels {}
draw_half 1
draw_half -1

# Couple GCASP to RFINN
draw_cc -1

# Couple GCASN to RFINP
draw_cc 1

# Draw the rails
set side 1
paint_wire met1 $rail_width [expr {-$u_edge}] $y_vss $u_edge $y_vss
paint_wire met2 $rail_width [expr {-$u_edge}] $y_vdd $u_edge $y_vdd
paint_wire met2 100 [expr {-$u_rbc}] $y_ibcas $u_rbc $y_ibcas
paint_wire met2 100 [expr {-$u_rbg}] $y_ibcg $u_rbg $y_ibcg
set m5_gate_u [gate_u $m5 in]
paint_wire met2 100 [expr {-$m5_gate_u}] $y_ibbst $m5_gate_u $y_ibbst

# Label the ports
# The bias labels sit above the caps' inner edge, clear of the vias.
lappend labels VDD met2 0 $y_vdd VSS met1 0 $y_vss IBCG met2 [expr {-$caps_u0}] $y_ibcg \
    IBCAS met2 [expr {-$caps_u0}] $y_ibcas IBBST met2 [expr {-$caps_u0}] $y_ibbst
set port_order {VDD VSS RFINP RFINN RFOUTP RFOUTN IBCG IBCAS IBBST}
foreach {name layer x y} $labels {
    box values [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    label $name c $layer
    select area label
    port make [expr {[lsearch $port_order $name] + 1}]
    select clear
}
