# mixer_4ph drawn with the kit's device generator at fixed coordinates, sourced by mixer_4ph.tcl,
# on the primitives of draw_primitives.tcl

source layout/draw_primitives.tcl

# Switch units
#
# A switch of the schematic is two units of 25 fingers of 9 um. The generator's guard ring is
# the unit's substrate tap, and neighbouring units are placed on its centre lines, ring_x and
# ring_y from the unit's centre, so that each pair shares a side of it. Every other diffusion
# column carries the output, 13 a unit with one end column, and the rest the baseband pin. The
# output band is the half of the unit that faces the other row. Both gate straps are needed,
# because the generator contacts alternate fingers at the top and the bottom.

set unit_w 9.0
set unit_l 0.15
set unit_nf 25
set ring_x 6.57
set ring_y 5.285
set half_band 6.19
set half_plate 5.74

proc unit {cx cy out bb gate out_side out_parity gx1 gx2} {
    global unit_w unit_l unit_nf half_band half_plate
    place nfet_01v8_lvt $cx $cy w $unit_w l $unit_l nf $unit_nf viagl 100 viagr 100

    set pitch [finger_pitch $unit_l]
    set half [expr {$unit_w / 2.0}]
    set x0 [expr {$cx - $unit_nf * $pitch / 2.0}]
    set xn [expr {$cx + $unit_nf * $pitch / 2.0}]
    set upper [list [expr {$cy + 0.15}] [expr {$cy + $half - 0.12}]]
    set lower [list [expr {$cy - $half + 0.12}] [expr {$cy - 0.15}]]
    if {$out_side eq "upper"} {
        set out_band $upper
        set bb_band $lower
    } else {
        set out_band $lower
        set bb_band $upper
    }

    # diffusion columns
    for {set i 0} {$i <= $unit_nf} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        if {$i % 2 == $out_parity} {lassign $out_band y1 y2} else {lassign $bb_band y1 y2}
        via via1 m1 m2 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
    }
    set bx1 [expr {$cx - $half_band}]
    set bx2 [expr {$cx + $half_band}]
    wire m2 $out $bx1 [lindex $out_band 0] $bx2 [lindex $out_band 1]
    wire m2 $bb $bx1 [lindex $bb_band 0] $bx2 [lindex $bb_band 1]

    # Plates over the bands stay 0.4 apart across the unit's centre line, the spacing of wide
    # m3. The output plate is drawn here, and the baseband plate, which runs on out to its
    # track, by the caller from the span returned.
    if {$out_side eq "upper"} {
        set out_plate [list [expr {[lindex $out_band 0] + 0.05}] [lindex $out_band 1]]
        set bb_plate [list [lindex $bb_band 0] [expr {[lindex $bb_band 1] - 0.05}]]
    } else {
        set out_plate [list [lindex $out_band 0] [expr {[lindex $out_band 1] - 0.05}]]
        set bb_plate [list [expr {[lindex $bb_band 0] + 0.05}] [lindex $bb_band 1]]
    }
    wire m3 $out [expr {$cx - $half_plate}] [lindex $out_plate 0] [expr {$cx + $half_plate}] [lindex $out_plate 1]

    # gate straps
    foreach sign {1 -1} {
        set y1 [expr {$cy + $sign * ($half + 0.16)}]
        set y2 [expr {$cy + $sign * ($half + 0.55)}]
        set y3 [expr {$cy + $sign * ($half + 0.75)}]
        rect m1 $x0 $y1 $xn $y2
        set vy1 [expr {min($y1, $y2) + 0.065}]
        set vy2 [expr {max($y1, $y2) - 0.065}]
        via via1 m1 m2 [expr {$x0 + 0.06}] $vy1 [expr {$xn - 0.06}] $vy2 0.0
        wire m2 $gate $gx1 $y1 $gx2 $y3
    }
    return $bb_plate
}

# Array
#
# Two rows of eight units, each row two halves of four with a channel between them. Row 0 is
# 0A 1A 2A 3A 3B 2B 1B 0B and row 1 its reverse, so the two units of every switch sit
# point-symmetric about the array's centre, and each half of the rows is the other mirrored with
# A and B exchanged. A column holds one phase, nA in one row and nB in the other. The rows share
# the ring side between them, and each output band faces the other row. Units right of the
# channel take the output on the other parity of columns, so that their output end column
# mirrors that of the units on the left.

set phase_bb {0A BBIP 0B BBIN 1A BBQP 1B BBQN 2A BBIN 2B BBIP 3A BBQN 3B BBQP}
set rows {
    {0A 1A 2A 3A 3B 2B 1B 0B}
    {0B 1B 2B 3B 3A 2A 1A 0A}
}
set row_y [list $ring_y [expr {-$ring_y}]]

# LO line of each column's gates and strip
set column_lo {LO0 LO1 LO2 LO3 LO3 LO2 LO1 LO0}
set out_sides {lower upper}
set pitch_x [expr {2 * $ring_x}]
set half_columns [expr {$unit_nf * [finger_pitch $unit_l] / 2.0}]
set channel 23.0
set half_channel [expr {$channel / 2.0}]
set column_x {}
for {set column 0} {$column < 8} {incr column} {
    if {$column < 4} {
        lappend column_x [expr {-$half_channel - $ring_x - (3 - $column) * $pitch_x}]
    } else {
        lappend column_x [expr {$half_channel + $ring_x + ($column - 4) * $pitch_x}]
    }
}
set array_right [expr {[lindex $column_x 7] + $ring_x}]
set array_left [expr {-$array_right}]

# Each column's LO strip runs over the ring side away from the channel, so that the strips of
# a phase mirror each other.
proc strip_x {column} {
    global column_x ring_x
    set x [lindex $column_x $column]
    return [expr {$column < 4 ? $x - $ring_x : $x + $ring_x}]
}

load mixer_4ph
box values 0 0 0 0
set places [open $out_dir/mixer_4ph_places.txt w]
set bb_plates {}

foreach row {0 1} names $rows cy $row_y out_side $out_sides {
    foreach name $names cx $column_x column {0 1 2 3 4 5 6 7} {
        set side [string index $name 1]
        set strip [strip_x $column]
        if {$column < 4} {
            set gx1 [expr {$strip - 0.3}]
            set gx2 [expr {$cx + $half_columns}]
            set parity 1
        } else {
            set gx1 [expr {$cx - $half_columns}]
            set gx2 [expr {$strip + 0.3}]
            set parity 0
        }
        set bb [dict get $phase_bb $name]
        set plate [unit $cx $cy OUT$side $bb [lindex $column_lo $column] $out_side $parity $gx1 $gx2]
        lappend bb_plates [list $bb $cx $plate]
        puts $places [format "U%d_%d %s %.3f %.3f %.3f %.3f" $row $column $name \
            [expr {$cx - $ring_x}] [expr {$cy - $ring_y}] [expr {$cx + $ring_x}] [expr {$cy + $ring_y}]]
    }
}

# The gate pieces of the two units of a column meet over the shared ring side.
foreach column {0 1 2 3 4 5 6 7} {
    set cx [lindex $column_x $column]
    set strip [strip_x $column]
    set x1 [expr {$column < 4 ? $strip - 0.3 : $cx - $half_columns}]
    set x2 [expr {$column < 4 ? $cx + $half_columns : $strip + 0.3}]
    wire m2 [lindex $column_lo $column] $x1 -0.05 $x2 0.05
}

# Substrate ties
#
# Every ring side carries m1 from the generator. Strips over the sides join the two rows, and
# rails along the outer ring sides join the strips.
set rail_low [expr {2 * $ring_y - 0.025}]
set rail_high [expr {2 * $ring_y + 0.375}]
set ring_sides {}
for {set column 0} {$column < 8} {incr column} {
    set x [lindex $column_x $column]
    lappend ring_sides [expr {$x - $ring_x}] [expr {$x + $ring_x}]
}
foreach x [lsort -real -unique $ring_sides] {
    wire m1 VSS [expr {$x - 0.115}] -$rail_low [expr {$x + 0.115}] $rail_low
}
foreach sign {1 -1} {
    wire m1 VSS [expr {$array_left - 1.63}] [expr {$sign * $rail_low}] [expr {$array_right + 1.63}] \
        [expr {$sign * $rail_high}]
}

# Output tracks
#
# m4 over each quadrant's output plates: OUTA over the upper left and lower right, OUTB over the
# upper right and lower left. The two cross in the channel, OUTB in m4 and OUTA in m5 over it.
set edge [expr {$array_right + 0.3}]
set out_low 1.0
set out_high 5.0
set cross_b 1.5
set cross_a 3.0
set cross_a_outer 5.0
set cross_a_half 0.9
wire m4 OUTA -$edge $out_low -$cross_a $out_high
wire m4 OUTB $cross_b $out_low $edge $out_high
wire m4 OUTB -$edge -$out_high -$cross_b -$out_low
wire m4 OUTA $cross_a -$out_high $edge -$out_low
wire m4 OUTB -$cross_b -$out_high $cross_b $out_high
wire m5 OUTA -$cross_a_outer -$cross_a_half -$cross_a $out_high
wire m5 OUTA -$cross_a_outer -$cross_a_half $cross_a_outer $cross_a_half
wire m5 OUTA $cross_a -$out_high $cross_a_outer $cross_a_half

# Baseband tracks
#
# Four m4 tracks above row 0 and four below row 1, each across the whole array.
set bb_width 2.5
set bb_gap 0.3
set bb_first [expr {$rail_high + 0.3}]
set upper_bb {BBIP BBIN BBQP BBQN}
set lower_bb {BBIN BBIP BBQN BBQP}
set bb_track [dict create]
foreach net $upper_bb k {0 1 2 3} {
    set y1 [expr {$bb_first + $k * ($bb_width + $bb_gap)}]
    wire m4 $net -$edge $y1 $edge [expr {$y1 + $bb_width}]
    dict set bb_track $net upper [list $y1 [expr {$y1 + $bb_width}]]
}
foreach net $lower_bb k {0 1 2 3} {
    set y2 [expr {-$bb_first - $k * ($bb_width + $bb_gap)}]
    wire m4 $net -$edge [expr {$y2 - $bb_width}] $edge $y2
    dict set bb_track $net lower [list [expr {$y2 - $bb_width}] $y2]
}
set bb_top [expr {$bb_first + 4 * $bb_width + 3 * $bb_gap}]

# each unit's baseband plate runs from its band out to its track
foreach item $bb_plates {
    lassign $item net cx plate
    lassign $plate y1 y2
    if {$y1 > 0} {
        set y2 [lindex [dict get $bb_track $net upper] 1]
    } else {
        set y1 [lindex [dict get $bb_track $net lower] 0]
    }
    wire m3 $net [expr {$cx - $half_plate}] $y1 [expr {$cx + $half_plate}] $y2
}

# LO tracks
#
# Four m4 tracks above the baseband tracks, each across the whole array and labelled on the
# centre line, so that every line is the same and reaches its A and B units alike. VSS shields
# run between the tracks and on either side of the stack, so that every track has the same
# neighbours.
set lo_width 1.0
set shield_width 0.3
set lo_pitch [expr {$lo_width + $shield_width + 0.6}]
set lo_first [expr {$bb_top + 0.3 + $shield_width + 0.3}]
set tie_x [list [expr {$array_right + 0.83}] [expr {$array_right + 1.63}]]
set tie_reach [lindex $tie_x 1]
set lo_track [dict create]
foreach phase {0 1 2 3} {
    set y1 [expr {$lo_first + $phase * $lo_pitch}]
    wire m4 LO$phase -$edge $y1 $edge [expr {$y1 + $lo_width}]
    dict set lo_track $phase [list $y1 [expr {$y1 + $lo_width}]]
}
for {set k 0} {$k <= 4} {incr k} {
    set y1 [expr {$lo_first - 0.3 - $shield_width + $k * $lo_pitch}]
    set y2 [expr {$y1 + $shield_width}]
    wire m4 VSS -$tie_reach $y1 $tie_reach $y2

    # pads for the vias onto the ties, beyond the LO tracks' ends
    foreach {x1 x2} [list -$tie_reach [expr {-[lindex $tie_x 0]}] [lindex $tie_x 0] $tie_reach] {
        wire m4 VSS $x1 [expr {$y1 - 0.25}] $x2 [expr {$y2 + 0.25}]
    }
}
set lo_top [expr {$lo_first + 3 * $lo_pitch + $lo_width}]
set shield_top [expr {$lo_top + 0.3 + $shield_width}]
set gate_bottom [expr {-$ring_y - $unit_w / 2.0 - 0.75}]
foreach column {0 1 2 3 4 5 6 7} {
    set x [strip_x $column]
    wire m3 [lindex $column_lo $column] [expr {$x - 0.3}] $gate_bottom [expr {$x + 0.3}] $lo_top
}

# The shields are tied to the upper rail at both ends of the array, in m3 that runs at a plate's
# distance beside the end LO strips, so that those strips have a neighbour like every other.
foreach sign {1 -1} {
    lassign $tie_x x1 x2
    if {$sign < 0} {lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2}
    rect m1 $x1 [expr {$rail_low - 0.6}] $x2 $rail_high
    via via1 m1 m2 [expr {$x1 + 0.1}] [expr {$rail_low - 0.5}] [expr {$x2 - 0.1}] [expr {$rail_high - 0.1}] 0.1
    wire m2 VSS $x1 [expr {$rail_low - 0.6}] $x2 $rail_high
    wire m3 VSS $x1 $gate_bottom $x2 $shield_top
}

# Baseband straps
#
# Each pin's upper and lower track are joined by an m3 strap in the channel, which goes on up
# past the LO tracks to the pin. The straps mirror each other with P and N exchanged, and the
# output crossing between them keeps clear of them in plan.
set strap_top [expr {$shield_top + 1.2}]
set straps {BBIP -11.7 -8.7 BBQP -8.3 -5.3 BBQN 5.3 8.3 BBIN 8.7 11.7}
foreach {net x1 x2} $straps {
    wire m3 $net $x1 [lindex [dict get $bb_track $net lower] 0] $x2 $strap_top
}

# Regions named in the layout picture
set lower_bb_bottom [lindex [dict get $bb_track [lindex $lower_bb end] lower] 0]
foreach {name x1 y1 x2 y2} [list \
    lo_tracks -$edge [expr {$lo_first - 0.6}] $edge $shield_top \
    upper_bb -$edge $bb_first $edge $bb_top \
    lower_bb -$edge $lower_bb_bottom $edge -$bb_first \
    crossing -$cross_a_outer -$out_high $cross_a_outer $out_high \
    straps [lindex $straps 1] $lower_bb_bottom [lindex $straps end] $strap_top] {
    puts $places [format "%s %s %.3f %.3f %.3f %.3f" $name $name $x1 $y1 $x2 $y2]
}
close $places

# Ports

label_port m4 OUTA -$edge $out_low [expr {-$edge + 1.0}] $out_high
label_port m4 OUTB [expr {$edge - 1.0}] $out_low $edge $out_high
foreach phase {0 1 2 3} {
    lassign [dict get $lo_track $phase] y1 y2
    label_port m4 LO$phase -0.5 $y1 0.5 $y2
}
foreach {net x1 x2} $straps {
    label_port m3 $net $x1 [expr {$strap_top - 1.0}] $x2 $strap_top
}
label_port m1 VSS [expr {$array_left - 0.115}] $rail_low [expr {$array_left + 1.0}] $rail_high

check_wires
join_crossings
gds write $out_dir/mixer_4ph.gds
