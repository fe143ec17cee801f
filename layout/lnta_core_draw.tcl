# lnta_core drawn with the kit's device generators at fixed coordinates, sourced by
# lnta_core.tcl. Every number is in microns. Wires are registered with their net, and a via
# is dropped wherever two wires of the same net cross on adjacent metals.

snap internal
set out_dir build/layout
file mkdir $out_dir

# Drawing primitives

# coordinates snap to the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

set wires {}
set spacing {m1 0.14 m2 0.14 m3 0.3 m4 0.3 m5 1.6}

proc wire {layer net x1 y1 x2 y2} {
    global wires
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer $x1 $y1 $x2 $y2
    lappend wires [list $layer $net $x1 $y1 $x2 $y2]
}

# Cut areas follow the kit's via procedures, with metal kept 0.06 clear on every side.
proc via {cut lower upper x1 y1 x2 y2 {margin 0.06}} {
    rect $lower [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect $upper [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect $cut $x1 $y1 $x2 $y2
}

set cut_of {m2 {via2 m2 m3 0.28 0.1} m3 {via3 m3 m4 0.32 0.1} m4 {via4 m4 m5 1.18 0.2}}

# Join every crossing of same-net wires on adjacent metals, from m2 upwards.
proc join_crossings {{extra {}}} {
    global wires cut_of
    set all [concat $wires $extra]
    dict for {lower spec} $cut_of {
        lassign $spec cut bottom top size inset
        foreach a $all {
            lassign $a la na ax1 ay1 ax2 ay2
            if {$la ne $bottom} continue
            foreach b $all {
                lassign $b lb nb bx1 by1 bx2 by2
                if {$lb ne $top || $na ne $nb} continue
                set x1 [expr {max($ax1, $bx1) + $inset}]
                set y1 [expr {max($ay1, $by1) + $inset}]
                set x2 [expr {min($ax2, $bx2) - $inset}]
                set y2 [expr {min($ay2, $by2) - $inset}]
                if {$x2 - $x1 < $size || $y2 - $y1 < $size} continue
                rect $cut $x1 $y1 $x2 $y2
            }
        }
    }
}

# Stop on two nets drawn closer than their metal's spacing.
proc check_wires {{extra {}}} {
    global wires spacing
    set all [concat $wires $extra]
    set count [llength $all]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $all $i] la na ax1 ay1 ax2 ay2
        set gap [dict get $spacing $la]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $all $j] lb nb bx1 by1 bx2 by2
            if {$la ne $lb || $na eq $nb} continue
            if {$ax1 - $bx2 >= $gap || $bx1 - $ax2 >= $gap} continue
            if {$ay1 - $by2 >= $gap || $by1 - $ay2 >= $gap} continue
            error "$la: $na ($ax1 $ay1 $ax2 $ay2) too close to $nb ($bx1 $by1 $bx2 $by2)"
        }
    }
}

# Register a wire that a kit cell has drawn already.
proc note {layer net x1 y1 x2 y2} {
    global wires
    lappend wires [list $layer $net $x1 $y1 $x2 $y2]
}

proc start_cell {name} {
    global wires
    load $name
    box values 0 0 0 0
    set wires {}
}

proc label_port {layer net x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make
}

# Kit devices

array set generated {}

proc place {device x y args} {
    global generated
    set key "$device $args"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    }
    box values 0 0 0 0
    getcell $generated($key) child 0 0 parent [um $x] [um $y]
}

# The generator draws gates shorter than 0.19 um at the finger pitch of a 0.19 um gate.
proc finger_pitch {l} {
    return [expr {max($l, 0.19) + 0.29}]
}

# MIM capacitor centred on (cx, cy). The kit's cell ties the bottom plate to a narrow m4
# strip down its right side, and no via may sit on the plate's own contacts, so the top
# plate is left in m4 through one of its other three sides.
proc cap {w l cx cy top bottom} {
    place cap_mim_m3_1 $cx $cy w $w l $l
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    note m3 $bottom [expr {$cx - $hw - 0.93}] [expr {$cy - $hl - 0.2}] [expr {$cx + $hw + 0.93}] [expr {$cy + $hl + 0.2}]
    note m4 $top [expr {$cx - $hw - 0.535}] [expr {$cy - $hl + 0.195}] [expr {$cx + $hw - 0.925}] [expr {$cy + $hl - 0.195}]
    note m4 $bottom [expr {$cx + $hw + 0.43}] [expr {$cy - $hl - 0.14}] [expr {$cx + $hw + 0.91}] [expr {$cy + $hl + 0.14}]
}

# Multi-finger MOS centred on (cx, cy), w being the width of one finger as the generator
# takes it. Even diffusion columns join the upper m2 band, odd
# columns the lower one. The gate fingers are contacted top and bottom and strapped in m1,
# and m2 gate pieces above and below take the gate to the strips. A ring net ties the
# guard ring to the band of that net through m1 on its left and right sides.
proc mos {device w l nf cx cy even odd gate bx1 bx2 {ring ""} {gx1 ""} {gx2 ""}} {
    if {$gx1 eq ""} {set gx1 $bx1}
    if {$gx2 eq ""} {set gx2 $bx2}
    set extra {}
    if {$ring ne ""} {set extra {viagl 100 viagr 100}}
    place $device $cx $cy w $w l $l nf $nf {*}$extra

    set pitch [finger_pitch $l]
    set half [expr {$w / 2.0}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set xn [expr {$cx + $nf * $pitch / 2.0}]
    set upper [list [expr {$cy + 0.15}] [expr {$cy + $half - 0.12}]]
    set lower [list [expr {$cy - $half + 0.12}] [expr {$cy - 0.15}]]

    # diffusion columns
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        if {$i % 2 == 0} {lassign $upper y1 y2} else {lassign $lower y1 y2}
        via via1 m1 m2 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
    }
    wire m2 $even $bx1 [lindex $upper 0] $bx2 [lindex $upper 1]
    wire m2 $odd $bx1 [lindex $lower 0] $bx2 [lindex $lower 1]

    # guard ring
    if {$ring ne ""} {
        if {$ring eq $even} {lassign $upper y1 y2} else {lassign $lower y1 y2}
        set rx [expr {$nf * $pitch / 2.0 + 0.57}]
        foreach x [list [expr {$cx - $rx}] [expr {$cx + $rx}]] {
            via via1 m1 m2 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
        }
    }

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
}

# Row of nx poly resistors centred on (cx, cy), each length l running up. tops and bottoms
# give the net of each resistor's upper and lower contact head (one name serves all), and
# neighbouring heads of one net share an m2 pad. A pad that serves every resistor spans
# bx1 to bx2.
proc res {device w l nx cx cy tops bottoms bx1 bx2} {
    place $device $cx $cy w $w l $l nx $nx
    set pitch [expr {$w + 0.48}]
    foreach sign {1 -1} nets [list $tops $bottoms] {
        if {[llength $nets] == 1} {set nets [lrepeat $nx $nets]}
        set y1 [expr {$cy + $sign * ($l / 2.0 + 0.05)}]
        set y2 [expr {$cy + $sign * ($l / 2.0 + 1.9)}]
        set groups {}
        for {set k 0} {$k < $nx} {incr k} {
            set rx [expr {$cx + ($k - ($nx - 1) / 2.0) * $pitch}]
            via via1 m1 m2 [expr {$rx - $w / 2.0 + 0.16}] [expr {min($y1, $y2) + 0.06}] \
                [expr {$rx + $w / 2.0 - 0.16}] [expr {max($y1, $y2) - 0.06}] 0.0
            set net [lindex $nets $k]
            set left [expr {$rx - $w / 2.0 + 0.1}]
            set right [expr {$rx + $w / 2.0 - 0.1}]
            if {$k > 0 && $net eq [lindex $groups end 0]} {
                lset groups end 2 $right
            } else {
                lappend groups [list $net $left $right]
            }
        }
        if {[llength $groups] == 1} {
            lset groups 0 [list [lindex $groups 0 0] $bx1 $bx2]
        }
        foreach group $groups {
            lassign $group net left right
            wire m2 $net $left $y1 $right $y2
        }
    }
}

# Unit slice
#
# One column from the NMOS tail at the bottom to the PMOS tail at the top. m2 bands run
# across the slice, m3 strips run up it in five columns, and the level above crosses the
# strips with m4 tracks. The VDD well is drawn to both edges so that it merges with the
# neighbours' wells.

set slice_width 14.4
set slice_height 76.2
set xc [expr {$slice_width / 2.0}]
set column_of [dict create \
    1 [list [expr {$xc - 6.6}] [expr {$xc - 4.2}]] \
    2 [list [expr {$xc - 3.3}] [expr {$xc - 2.1}]] \
    3 [list [expr {$xc - 1.2}] [expr {$xc + 1.2}]] \
    4 [list [expr {$xc + 2.1}] [expr {$xc + 3.3}]] \
    5 [list [expr {$xc + 4.2}] [expr {$xc + 6.6}]]]

proc strip {column net y1 y2} {
    global column_of
    lassign [dict get $column_of $column] x1 x2
    wire m3 $net $x1 $y1 $x2 $y2
}

set slice_strips {
    1 VSS 0.3 6.0      5 VSS 0.3 6.0
    1 SN 12.3 27.7     5 SN 12.3 27.7
    1 SP 31.0 60.2     5 SP 31.0 60.2
    1 VDD 61.6 76.0    5 VDD 61.6 76.0
    3 TN 1.2 19.0
    3 OUT 23.8 44.0
    3 TP 51.5 72.1
    2 LNN 7.0 29.5
    2 GP 30.3 54.0
    2 ENP 61.7 75.5
    4 ENN 0.3 15.0
    4 GN 16.0 29.5
    4 LNP 55.4 75.5
}

start_cell lnta_slice
set bx1 [expr {$xc - 6.6}]
set bx2 [expr {$xc + 6.6}]

# NMOS side: tail, Rn pair, low-noise switch, input device
mos nfet_01v8 4 0.15 12 $xc 3.17 VSS TN ENN $bx1 $bx2 VSS
res res_high_po_5p73 5.73 2.67 2 $xc 11.105 SN TN $bx1 $bx2
mos nfet_01v8 4 0.15 6 $xc 19.04 SN TN LNN $bx1 $bx2
mos nfet_01v8_lvt 4 0.15 8 $xc 25.78 SN OUT GN $bx1 $bx2

# PMOS input device, its 32 fingers in two rows, in its own SP well
mos pfet_01v8 5.5 0.15 16 $xc 33.815 SP OUT GP $bx1 $bx2 SP
mos pfet_01v8 5.5 0.15 16 $xc 41.545 SP OUT GP $bx1 $bx2 SP
rect nwell [expr {$xc - 4.675}] 29.97 [expr {$xc + 4.675}] 45.39

# PMOS side: Rp pair, low-noise switch, and the tail's 48 fingers in two rows
res res_high_po_5p73 5.73 2.67 2 $xc 50.275 TP SP $bx1 $bx2
mos pfet_01v8 4 0.15 24 $xc 58.255 SP TP LNP $bx1 $bx2
mos pfet_01v8 5 0.15 24 $xc 64.985 VDD TP ENP $bx1 $bx2 VDD
mos pfet_01v8 5 0.15 24 $xc 72.215 VDD TP ENP $bx1 $bx2 VDD
rect nwell 0 55.16 $slice_width 75.81

foreach {column net y1 y2} $slice_strips {
    strip $column $net $y1 $y2
}
check_wires
join_crossings

# Row-end dummy: the slice's devices at four fingers, every terminal on its rail

set dummy_width 5.0
start_cell lnta_dummy
set xd [expr {$dummy_width / 2.0}]
set dummy_left 0.3
set dummy_right [expr {$dummy_width - 0.3}]
mos nfet_01v8 4 0.15 4 $xd 3.17 VSS VSS VSS $dummy_left $dummy_right VSS
mos nfet_01v8 4 0.15 4 $xd 19.04 VSS VSS VSS $dummy_left $dummy_right VSS
mos nfet_01v8_lvt 4 0.15 4 $xd 25.78 VSS VSS VSS $dummy_left $dummy_right VSS
mos pfet_01v8 5.5 0.15 4 $xd 33.815 VDD VDD VDD $dummy_left $dummy_right VDD
mos pfet_01v8 5.5 0.15 4 $xd 41.545 VDD VDD VDD $dummy_left $dummy_right VDD
rect nwell [expr {$xd - 1.795}] 29.97 [expr {$xd + 1.795}] 45.39
mos pfet_01v8 4 0.15 4 $xd 58.255 VDD VDD VDD $dummy_left $dummy_right VDD
mos pfet_01v8 5 0.15 4 $xd 64.985 VDD VDD VDD $dummy_left $dummy_right VDD
mos pfet_01v8 5 0.15 4 $xd 72.215 VDD VDD VDD $dummy_left $dummy_right VDD
rect nwell 0 55.16 $dummy_width 75.81
set dummy_strips [list VSS 0.3 29.5 VDD 30.3 76.0]
foreach {net y1 y2} $dummy_strips {
    wire m3 $net [expr {$xd - 1.0}] $y1 [expr {$xd + 1.0}] $y2
}
check_wires
join_crossings

# Top cell

start_cell lnta_core
set cell_strips {}

# Place a subcell and record its m3 strips under the nets of this level. Nets missing from
# the map stay inside the cell, under a name of their own.
proc place_cell {cell name x y strips netmap} {
    global cell_strips
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    foreach strip $strips {
        lassign $strip layer net x1 y1 x2 y2
        if {[dict exists $netmap $net]} {
            set net [dict get $netmap $net]
        } else {
            set net $name/$net
        }
        lappend cell_strips [list $layer $net [expr {$x1 + $x}] [expr {$y1 + $y}] \
            [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }
}

set slice_wires {}
foreach {column net y1 y2} $slice_strips {
    lassign [dict get $column_of $column] x1 x2
    lappend slice_wires [list m3 $net $x1 $y1 $x2 $y2]
}
set dummy_wires {}
foreach {net y1 y2} $dummy_strips {
    lappend dummy_wires [list m3 $net [expr {$xd - 1.0}] $y1 [expr {$xd + 1.0}] $y2]
}

# Inverter array
#
# Two rows, A0 B0 B1 A1 above B2 A2 A3 B3, each with a dummy at both ends. Group 0 tails
# are always on, so their enables take the rails.

set array_x 31.8
set array_bottom 72.0
set row_pitch 77.2
set row_y [list [expr {$array_bottom + $row_pitch}] $array_bottom]
set array_right [expr {$array_x + 2 * $dummy_width + 4 * $slice_width}]
set array_top [expr {[lindex $row_y 0] + $slice_height}]
set rows {
    {A0 B0 B1 A1}
    {B2 A2 A3 B3}
}
set enables {0 {VSS VDD} 1 {ENP1 ENN1} 2 {ENP2 ENN2} 3 {ENP2 ENN2}}

proc slice_netmap {slice} {
    global enables
    set half [string index $slice 0]
    set unit [string index $slice 1]
    set group [expr {min($unit, 2)}]
    lassign [dict get $enables $unit] enp enn
    return [dict create VDD VDD VSS VSS LNP LNP LNN LNN ENP $enp ENN $enn \
        GN GN$half$group GP GP$half$group OUT OUT$half SP SP$half SN SN$half]
}

set common_tracks {
    VSS 1.0 4.0  LNN 10.0 11.0  SNA 12.5 14.5  SNB 15.0 17.0  OUTA 24.0 26.5  OUTB 27.0 29.5
    SPA 37.0 39.5  SPB 40.0 42.5  LNP 56.0 57.0  VDD 66.0 75.5
}
set row_tracks {
    {VDD 7.0 8.0  ENN1 8.5 9.5  GNA0 17.5 18.5  GNB0 19.0 20.0  GNB1 20.5 21.5  GNA1 22.0 23.0
     GPA0 30.5 31.5  GPB0 32.0 33.0  GPB1 33.5 34.5  GPA1 35.0 36.0  VSS 62.0 63.0  ENP1 63.5 64.5}
    {ENN2 7.0 8.0  GNB2 17.5 18.5  GNA2 19.0 20.0  GPB2 30.5 31.5  GPA2 32.0 33.0  ENP2 62.0 63.0}
}
set battery_nets {SPA SPB SNA SNB}
set track_right [expr {$array_right + 0.4}]
set battery_x [expr {$array_right + 0.6}]
set battery_right [expr {$battery_x + 27.4}]

foreach slices $rows y $row_y tracks $row_tracks {
    set x $array_x
    place_cell lnta_dummy D[lindex $slices 0] $x $y $dummy_wires {VDD VDD VSS VSS}
    set x [expr {$x + $dummy_width}]
    foreach slice $slices {
        place_cell lnta_slice S$slice $x $y $slice_wires [slice_netmap $slice]
        set x [expr {$x + $slice_width}]
    }
    place_cell lnta_dummy D[lindex $slices end] $x $y $dummy_wires {VDD VDD VSS VSS}
    foreach {net y1 y2} [concat $common_tracks $tracks] {
        set right [expr {$net in $battery_nets ? $battery_right : $track_right}]
        wire m4 $net 0.0 [expr {$y + $y1}] $right [expr {$y + $y2}]
    }
}

proc track_y {row net} {
    global row_y common_tracks row_tracks
    set y [lindex $row_y $row]
    foreach {name y1 y2} [concat $common_tracks [lindex $row_tracks $row]] {
        if {$name eq $net} {return [list [expr {$y + $y1}] [expr {$y + $y2}]]}
    }
    error "no track $net in row $row"
}

# Buses left of the array join the rows. The enables and VSS run on down to the
# compensation switches, and VDD to the error amplifier's supply track.
set vss_track {0.5 3.5}
set enp1_track {4.0 5.0}
set enp2_track {5.5 6.5}
set vdd_track {66.5 69.5}
set left_buses [list \
    ENP1 0.5 1.5 [lindex $enp1_track 0] [lindex [track_y 0 ENP1] 1] \
    ENP2 2.1 3.1 [lindex $enp2_track 0] [lindex [track_y 1 ENP2] 1] \
    VSS 3.7 6.7 [lindex $vss_track 0] $array_top \
    VDD 7.3 10.3 [lindex $vdd_track 0] $array_top \
    OUTA 10.9 13.9 $array_bottom $array_top \
    OUTB 14.5 17.5 $array_bottom $array_top \
    LNN 18.1 19.1 $array_bottom $array_top \
    LNP 19.7 20.7 $array_bottom $array_top \
    SPA 21.3 23.3 $array_bottom $array_top \
    SPB 23.9 25.9 $array_bottom $array_top \
    SNA 26.5 28.5 $array_bottom $array_top \
    SNB 29.1 31.1 $array_bottom $array_top]
foreach {net x1 x2 y1 y2} $left_buses {
    wire m3 $net $x1 $y1 $x2 $y2
}

# Battery column
#
# Between the array and the battery capacitors: the Mp pair on the lower row's SP tracks,
# the averaging resistors, and the feed-forward capacitors on the upper row's tracks.

set x_bus [list [expr {$battery_x + 27.8}] [expr {$battery_x + 29.8}]]
set y_bus [list [expr {$battery_x + 30.4}] [expr {$battery_x + 32.4}]]

# Mp pair, matched side by side, each in its own well on its source
set mp_y 99.0
set mp_x [list [expr {$battery_x + 6.0}] [expr {$battery_x + 16.65}]]
set mp_gates [list [expr {[lindex $mp_x 0] - 4.6}] [expr {[lindex $mp_x 1] + 4.6}]]
foreach x $mp_x sp {SPA SPB} drain {MPDA MPDB} {
    mos pfet_01v8_lvt 5 0.35 12 $x $mp_y $sp $drain MPGATE [expr {$x - 4.6}] [expr {$x + 4.6}] $sp {*}$mp_gates
    wire m3 $sp [expr {$x - 3.6}] [expr {$mp_y - 3.25}] [expr {$x - 2.4}] [lindex [track_y 1 $sp] 1]
    wire m3 $drain [expr {$x - 0.6}] [expr {$mp_y - 3.25}] [expr {$x + 0.6}] [expr {$mp_y + 3.25}]
    wire m3 MPGATE [expr {$x + 2.4}] [expr {$mp_y - 3.25}] [expr {$x + 3.4}] [expr {$mp_y + 3.25}]
}

# Averaging resistors, matched side by side
set ravg_x [expr {$battery_x + 10.4}]
set ravg_y 132.0
res res_high_po_1p41 1.41 10 4 $ravg_x $ravg_y {SP SP SNA SNB} {SPA SPB SN SN} 0 0
foreach k {0 1 2 3} net {SPA SPB SNA SNB} {
    set x [expr {$ravg_x + ($k - 1.5) * 1.89}]
    if {$k < 2} {
        set y1 [lindex [track_y 1 $net] 0]
        set y2 [expr {$ravg_y - 5.0}]
    } else {
        set y1 [expr {$ravg_y + 5.0}]
        set y2 [lindex [track_y 0 $net] 1]
    }
    wire m3 $net [expr {$x - 0.565}] $y1 [expr {$x + 0.565}] $y2
}

# Feed-forward capacitors, a pair for each tap. The top plates rise in m4 to a strap above
# the pair that runs to the tap bus.
set cff_x [list [expr {$battery_x + 6.63}] [expr {$battery_x + 20.73}]]
foreach tap {Y X} cy {173.1 198.6} bottoms {{SNA SNB} {SPA SPB}} bus [list $y_bus $x_bus] {
    foreach x $cff_x bottom $bottoms {
        cap 11 11 $x $cy $tap $bottom
        wire m3 $bottom [expr {$x - 3.0}] [lindex [track_y 0 $bottom] 0] [expr {$x + 3.0}] [expr {$cy - 5.5}]
        wire m4 $tap [expr {$x - 3.0}] [expr {$cy + 4.5}] [expr {$x + 3.0}] [expr {$cy + 7.3}]
    }
    wire m4 $tap [expr {[lindex $cff_x 0] - 3.0}] [expr {$cy + 6.1}] [lindex $bus 1] [expr {$cy + 7.3}]
}

# Battery capacitors
#
# One column for each half, four 50 um plates on a common bottom-plate sheet in m3 with
# their top plates joined in m4. A via may not sit on the plates' own contacts, so a tab
# left of each sheet takes an m4 pad for the SN link and an m4 arm from the top plates for
# the SP link. Each link runs in m5 from its net's track in the array, over the other
# column where it has to.

set plate_pitch 51.4
set column_x [list [expr {$battery_x + 33.4}] [expr {$battery_x + 89.9}]]
foreach x0 $column_x sp {SPA SPB} sn {SNA SNB} row {0 1} {
    set cx [expr {$x0 + 4.0 + 25.93}]
    for {set k 0} {$k < 4} {incr k} {
        place cap_mim_m3_1 $cx [expr {$array_bottom + 25.2 + $k * $plate_pitch}] w 50 l 50
    }
    set top [expr {$array_bottom + 3 * $plate_pitch + 50.4}]
    wire m3 $sn $x0 $array_bottom [expr {$cx + 25.93}] $top
    wire m4 $sp [expr {$cx - 25.535}] [expr {$array_bottom + 0.395}] [expr {$cx + 24.075}] [expr {$top - 0.395}]
    set tab [expr {$x0 + 3.8}]
    lassign [track_y $row $sn] y1 y2
    wire m4 $sn [expr {$x0 + 0.2}] $y1 $tab $y2
    wire m5 $sn $array_right $y1 $tab $y2
    lassign [track_y $row $sp] y1 y2
    wire m4 $sp [expr {$x0 + 0.2}] $y1 [expr {$cx - 25.0}] $y2
    wire m5 $sp $array_right $y1 $tab $y2
}

# Devices placed with their own strips: each strip is {net dx1 dx2 y1 y2}, dx from the
# device centre.
proc device {spec strips} {
    lassign $spec type w l nf cx cy even odd gate half ring
    mos $type $w $l $nf $cx $cy $even $odd $gate [expr {$cx - $half}] [expr {$cx + $half}] $ring
    foreach strip $strips {
        lassign $strip net dx1 dx2 y1 y2
        wire m3 $net [expr {$cx + $dx1}] $y1 [expr {$cx + $dx2}] $y2
    }
}

# m4 track over every same-net strip that spans its height, stretched to reach
proc track {net y1 y2 {reach {}}} {
    global wires
    set xs $reach
    foreach w $wires {
        lassign $w layer name x1 sy1 x2 sy2
        if {$layer eq "m3" && $name eq $net && $sy1 <= $y1 && $sy2 >= $y2} {
            lappend xs $x1 $x2
        }
    }
    if {[llength $xs] < 2} {error "track $net at $y1 meets nothing"}
    wire m4 $net [tcl::mathfunc::min {*}$xs] $y1 [tcl::mathfunc::max {*}$xs] $y2
}

# Compensation capacitors and their switches
#
# Four MIMs in a row on a common centre line, each switch under its capacitor. The top
# plates rise in m4 to the EAOUT strap above the row. The enables and VSS come from the
# left buses on tracks along the bottom.

set cap_y 40.0
set switch_y 12.5
set eaout_strap {59.6 61.0}
set comp_caps {
    8.7 13.28 VSS
    12.3 27.14 CCA
    22.4 47.85 CCB
    36.7 80.76 CCC
}
foreach {size x bottom} $comp_caps {
    cap $size $size $x $cap_y EAOUT $bottom
    wire m4 EAOUT [expr {$x - 3.0}] [expr {$cap_y + $size / 2.0 - 0.5}] [expr {$x + 3.0}] [lindex $eaout_strap 1]
}
set plate_bottom [dict create]
foreach {size x bottom} $comp_caps {
    dict set plate_bottom $bottom [expr {$cap_y - $size / 2.0 - 0.2 + 0.35}]
}
wire m3 VSS [expr {[lindex $comp_caps 1] - 1.5}] [lindex $vss_track 0] [expr {[lindex $comp_caps 1] + 1.5}] [dict get $plate_bottom VSS]

device [list nfet_01v8_lvt 4 0.15 1 27.14 $switch_y CCA VSS ENP1 2.0 ""] [list \
    [list CCA -0.5 0.5 [expr {$switch_y - 2.75}] [dict get $plate_bottom CCA]] \
    [list ENP1 -1.9 -1.1 [lindex $enp1_track 0] [expr {$switch_y + 2.75}]] \
    [list VSS 1.1 1.9 [lindex $vss_track 0] [expr {$switch_y + 2.75}]]]
device [list nfet_01v8_lvt 5 0.15 2 47.85 $switch_y CCB VSS ENP2 2.0 ""] [list \
    [list CCB -0.5 0.5 [expr {$switch_y - 3.25}] [dict get $plate_bottom CCB]] \
    [list ENP2 -1.9 -1.1 [lindex $enp2_track 0] [expr {$switch_y + 3.25}]] \
    [list VSS 1.1 1.9 [lindex $vss_track 0] [expr {$switch_y + 3.25}]]]
device [list nfet_01v8_lvt 5 0.15 4 74.0 $switch_y CCC CCD ENP1 2.0 ""] [list \
    [list CCC -0.5 0.5 [expr {$switch_y - 3.25}] [dict get $plate_bottom CCC]] \
    [list ENP1 -1.9 -1.1 [lindex $enp1_track 0] [expr {$switch_y + 3.25}]]]
device [list nfet_01v8_lvt 5 0.15 4 80.0 $switch_y VSS CCD ENP2 2.0 ""] [list \
    [list VSS -0.5 0.5 [lindex $vss_track 0] [expr {$switch_y + 3.25}]] \
    [list ENP2 1.1 1.9 [lindex $enp2_track 0] [expr {$switch_y + 3.25}]]]
wire m2 CCD 76.0 [expr {$switch_y - 2.38}] 78.0 [expr {$switch_y - 0.15}]
track ENP1 {*}$enp1_track 0.5
track ENP2 {*}$enp2_track 2.1

# Error amplifier
#
# Three rows under the battery capacitors: tail and bias devices, the NMOS input pair
# (A B B A) with its cascodes, and the PMOS cascoded mirror load. m4 tracks between the
# rows carry the internal nets. The input taps arrive on buses from the feed-forward
# capacitors, and EAOUT leaves on a riser to the strap over the compensation capacitors.

set ea_x 189.0
set tail_row 12.0
set pair_row 30.0
set load_row 53.5
set tail_gates [list [expr {$tail_row - 2.75}] [expr {$tail_row + 2.75}]]
set pair_gates [list [expr {$pair_row - 5.75}] [expr {$pair_row + 5.75}]]
set load_gates [list [expr {$load_row - 5.75}] [expr {$load_row + 5.75}]]
set ea_tracks {
    IBA 4.0 5.0
    CS 16.0 17.0  VNC 17.5 18.5  X 19.0 20.0  Y 20.5 21.5
    D1 37.0 38.0  D2 38.5 39.5  VNC 40.0 41.0  EAOUT 41.5 43.5  E1 44.0 45.0  VPC 45.5 46.5
}
# lower or upper edge of the k-th track of a net
proc track_edge {net side {k 0}} {
    global ea_tracks vss_track vdd_track
    if {$net eq "VSS"} {return [lindex $vss_track 0]}
    if {$net eq "VDD"} {return [lindex $vdd_track 1]}
    set found {}
    foreach {name y1 y2} $ea_tracks {
        if {$name eq $net} {lappend found [list $y1 $y2]}
    }
    return [lindex $found $k [expr {$side eq "low" ? 0 : 1}]]
}

# tail and bias row
lassign $tail_gates low high
device [list nfet_01v8 4 0.5 4 [expr {$ea_x - 21.0}] $tail_row IBA VSS IBA 2.3 VSS] [list \
    [list IBA -1.9 -0.7 [track_edge IBA low] $high] [list VSS 0.7 1.9 [track_edge VSS low] $high]]
set tail_strips {}
foreach dx {-16.5 -6.0 4.5 15.0} {lappend tail_strips [list VSS $dx [expr {$dx + 1.5}] [track_edge VSS low] $high]}
foreach dx {-11.0 -0.75 9.5} {lappend tail_strips [list CS $dx [expr {$dx + 1.5}] $low [track_edge CS high]]}
foreach dx {-13.5 12.7} {lappend tail_strips [list IBA $dx [expr {$dx + 0.8}] [track_edge IBA low] $high]}
device [list nfet_01v8 4 0.5 44 $ea_x $tail_row VSS CS IBA 18.2 VSS] $tail_strips
device [list nfet_01v8 2 2 1 [expr {$ea_x + 20.55}] $tail_row VNC CS VNC 1.85 ""] [list \
    [list VNC -1.6 -0.8 [expr {$tail_row - 1.75}] [track_edge VNC high 0]] [list CS 0.4 1.2 [expr {$tail_row - 1.75}] [track_edge CS high]]]
device [list nfet_01v8 4 0.5 1 [expr {$ea_x + 25.0}] $tail_row VPC VSS IBA 1.8 ""] [list \
    [list VPC -1.6 -0.8 $low [track_edge VPC high]] [list IBA -0.4 0.4 [track_edge IBA low] $high] [list VSS 0.8 1.6 [track_edge VSS low] $high]]

# input pair and cascodes
lassign $pair_gates low high
device [list nfet_01v8_lvt 10 0.15 4 [expr {$ea_x - 11.3}] $pair_row E1 D1 VNC 1.8 ""] [list \
    [list E1 -1.8 -1.0 $low [track_edge E1 high]] [list D1 -0.4 0.4 $low [track_edge D1 high]] \
    [list VNC 1.0 1.8 [track_edge VNC low 0] [track_edge VNC high 1]]]
foreach dx {-6.9 -2.3 2.3 6.9} drain {D1 D2 D2 D1} gate {Y X X Y} {
    device [list nfet_01v8_lvt 10 0.3 4 [expr {$ea_x + $dx}] $pair_row CS $drain $gate 2.0 ""] [list \
        [list CS -2.0 -1.1 [track_edge CS low] $high] [list $drain -0.45 0.45 $low [track_edge $drain high]] \
        [list $gate 1.1 2.0 [track_edge $gate low] $high]]
}
device [list nfet_01v8_lvt 10 0.15 4 [expr {$ea_x + 11.3}] $pair_row EAOUT D2 VNC 1.8 ""] [list \
    [list EAOUT -1.8 -1.0 $low [track_edge EAOUT high]] [list D2 -0.4 0.4 $low [track_edge D2 high]] \
    [list VNC 1.0 1.8 [track_edge VNC low 0] [track_edge VNC high 1]]]

# PMOS load row in one VDD well
lassign $load_gates low high
foreach side {-1 1} f {F1 F2} cas {E1 EAOUT} {
    device [list pfet_01v8 10 0.5 12 [expr {$ea_x + $side * 14.9}] $load_row VDD $f E1 5.6 VDD] [list \
        [list VDD -4.5 -3.0 $low [track_edge VDD high]] [list VDD 3.0 4.5 $low [track_edge VDD high]] \
        [list E1 -0.5 0.5 [track_edge E1 low] $high]]
    device [list pfet_01v8 10 0.15 6 [expr {$ea_x + $side * 6.7}] $load_row $cas $f VPC 2.2 ""] [list \
        [list $cas -1.8 -0.8 [track_edge $cas low] $high] [list VPC 0.8 1.8 [track_edge VPC low] $high]]
    wire m2 $f [expr {$ea_x + $side * 9.3}] [expr {$load_row - 4.88}] [expr {$ea_x + $side * 8.9}] [expr {$load_row - 0.15}]
}
set low4 [expr {$load_row - 3.5}]
set high4 [expr {$load_row + 3.5}]
device [list pfet_01v8 4 1 1 [expr {$ea_x - 2.1}] $load_row VPC VDD VPC 1.8 ""] [list \
    [list VPC -1.6 -0.6 [track_edge VPC low] $high4] [list VDD 0.6 1.6 $low4 [track_edge VDD high]]]
device [list pfet_01v8 4 1 1 [expr {$ea_x + 2.1}] $load_row VNC VDD VPC 1.8 ""] [list \
    [list VNC -1.8 -1.0 [track_edge VNC low 1] $high4] [list VPC -0.4 0.4 [track_edge VPC low] $high4] \
    [list VDD 1.0 1.8 $low4 [track_edge VDD high]]]
rect nwell [expr {$ea_x - 20.5}] [expr {$load_row - 6.1}] [expr {$ea_x + 20.5}] [expr {$load_row + 6.1}]

# tracks between the rows, the input buses and the EAOUT riser
set riser [list [expr {$ea_x - 24.5}] [expr {$ea_x - 23.0}]]
foreach {net y1 y2} $ea_tracks {
    set reach {}
    if {$net eq "X"} {set reach [lindex $x_bus 0]}
    if {$net eq "Y"} {set reach [lindex $y_bus 0]}
    if {$net eq "EAOUT"} {set reach [lindex $riser 0]}
    track $net $y1 $y2 $reach
}
wire m3 X [lindex $x_bus 0] [track_edge X low] [lindex $x_bus 1] 205.9
wire m3 Y [lindex $y_bus 0] [track_edge Y low] [lindex $y_bus 1] 180.4
wire m4 EAOUT [lindex $riser 0] [track_edge EAOUT low] [lindex $riser 1] [lindex $eaout_strap 1]
wire m4 EAOUT 10.28 [lindex $eaout_strap 0] [lindex $riser 1] [lindex $eaout_strap 1]

# supply tracks
wire m4 VSS 3.7 [lindex $vss_track 0] [expr {$ea_x + 26.5}] [lindex $vss_track 1]
wire m4 VDD 7.3 [lindex $vdd_track 0] [expr {$ea_x + 21.0}] [lindex $vdd_track 1]

# Ports

foreach {net x1 x2 y1 y2} $left_buses {
    label_port m3 $net $x1 [expr {$array_bottom + 1.0}] $x2 [expr {$array_bottom + 2.5}]
}
foreach row {0 1} {
    foreach {net y1 y2} [lindex $row_tracks $row] {
        if {$net in {VDD VSS ENP1 ENP2}} continue
        label_port m4 $net 0.05 [expr {[lindex $row_y $row] + $y1 + 0.1}] 0.45 [expr {[lindex $row_y $row] + $y2 - 0.1}]
    }
}
foreach x $mp_x drain {MPDA MPDB} {
    label_port m3 $drain [expr {$x - 0.6}] [expr {$mp_y - 1.0}] [expr {$x + 0.6}] [expr {$mp_y + 1.0}]
}
set x [lindex $mp_x 0]
label_port m3 MPGATE [expr {$x + 2.4}] [expr {$mp_y - 1.0}] [expr {$x + 3.4}] [expr {$mp_y + 1.0}]
label_port m2 SP [expr {$ravg_x - 3.4}] [expr {$ravg_y + 5.1}] [expr {$ravg_x - 2.0}] [expr {$ravg_y + 6.8}]
label_port m2 SN [expr {$ravg_x + 0.4}] [expr {$ravg_y - 6.8}] [expr {$ravg_x + 3.4}] [expr {$ravg_y - 5.1}]
label_port m3 X [lindex $x_bus 0] 100.0 [lindex $x_bus 1] 102.0
label_port m3 Y [lindex $y_bus 0] 100.0 [lindex $y_bus 1] 102.0
label_port m4 IBA [expr {$ea_x - 22.0}] [track_edge IBA low] [expr {$ea_x - 21.0}] [track_edge IBA high]
label_port m4 EAOUT [lindex $riser 0] 50.0 [lindex $riser 1] 55.0

check_wires $cell_strips
join_crossings $cell_strips
gds write $out_dir/lnta_core.gds
