# lnta_core drawn with the kit's device generators at fixed coordinates, sourced by lnta_core.tcl,
# on the primitives of draw_primitives.tcl

source layout/draw_primitives.tcl

# MIM capacitor centred on (cx, cy). The kit's cell ties the bottom plate to a narrow m4
# strip down its right side, and no via may sit on the plate's own contacts, so the top
# plate is left in m4 through one of its other three sides. The strip is noted under a name
# of its own, so that no m5 of its net above drops a via on it.
proc cap {w l cx cy top bottom {mirrored 0}} {
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    note m3 $bottom [expr {$cx - $hw - 0.93}] [expr {$cy - $hl - 0.2}] [expr {$cx + $hw + 0.93}] [expr {$cy + $hl + 0.2}]
    if {$mirrored} {
        place_mirrored cap_mim_m3_1 $cx $cy w $w l $l
        note m4 $top [expr {$cx - $hw + 0.925}] [expr {$cy - $hl + 0.195}] [expr {$cx + $hw + 0.535}] [expr {$cy + $hl - 0.195}]
        note m4 $bottom/contact [expr {$cx - $hw - 0.91}] [expr {$cy - $hl - 0.14}] [expr {$cx - $hw - 0.43}] [expr {$cy + $hl + 0.14}]
    } else {
        place cap_mim_m3_1 $cx $cy w $w l $l
        note m4 $top [expr {$cx - $hw - 0.535}] [expr {$cy - $hl + 0.195}] [expr {$cx + $hw - 0.925}] [expr {$cy + $hl - 0.195}]
        note m4 $bottom/contact [expr {$cx + $hw + 0.43}] [expr {$cy - $hl - 0.14}] [expr {$cx + $hw + 0.91}] [expr {$cy + $hl + 0.14}]
    }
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

# Half-slice
#
# Half of every device of a slice and one resistor of each pair, in one column from the NMOS
# tail at the bottom to the PMOS tail at the top. m2 bands run across it, m3 strips run up it
# in five columns, and the level above crosses the strips with m4 tracks. The VDD well is
# drawn to both edges so that it merges with the neighbours' wells.

# The kit's guard rings of a 12-finger device span 7.07 um, which sets the width.
set slice_width 7.6
set slice_height 76.2
set xc [expr {$slice_width / 2.0}]
set column_of [dict create]
foreach column {1 2 3 4 5} offsets {{-3.3 -2.3} {-1.95 -1.25} {-0.9 0.9} {1.25 1.95} {2.3 3.3}} {
    dict set column_of $column [list [expr {$xc + [lindex $offsets 0]}] [expr {$xc + [lindex $offsets 1]}]]
}

proc strip {column net y1 y2} {
    global column_of
    lassign [dict get $column_of $column] x1 x2
    wire m3 $net $x1 $y1 $x2 $y2
}

set slice_strips {
    1 VSS 0.3 6.0      5 VSS 0.3 6.0
    1 SN 8.8 27.7      5 SN 8.8 27.7
    1 SP 31.0 60.2     5 SP 31.0 60.2
    1 VDD 61.6 76.0    5 VDD 61.6 76.0
    3 TN 1.2 19.0
    3 OUT 23.8 44.0
    3 TP 51.5 72.1
    2 LNN 7.0 29.5
    2 GP 30.3 45.1
    2 ENP 61.7 75.5
    4 ENN 0.3 7.4
    4 GN 23.0 36.6
    4 LNP 55.4 75.5
}

# The row-end dummy is the same half-slice with every NMOS terminal and Rn on VSS and every
# PMOS terminal and Rp on VDD.
set dummy_strips {
    1 VSS 0.3 29.5     5 VSS 0.3 29.5
    1 VDD 30.3 76.0    5 VDD 30.3 76.0
}

proc draw_slice {role} {
    global xc
    set bx1 [expr {$xc - 3.3}]
    set bx2 [expr {$xc + 3.3}]
    foreach name {VSS TN ENN SN LNN OUTN GN SP OUTP GP TP LNP ENP VDD} {
        set $name [dict get $role $name]
    }

    # NMOS side: tail, Rn, low-noise switch, input device
    mos nfet_01v8 4 0.15 6 $xc 3.17 $VSS $TN $ENN $bx1 $bx2 $VSS
    res res_high_po_5p73 5.73 2.67 1 $xc 11.105 $SN $TN $bx1 $bx2
    mos nfet_01v8 4 0.15 3 $xc 19.04 $SN $TN $LNN $bx1 $bx2
    mos nfet_01v8_lvt 4 0.15 4 $xc 25.78 $SN $OUTN $GN $bx1 $bx2

    # PMOS input device, its 16 fingers in two rows, in its own well
    mos pfet_01v8 5.5 0.15 8 $xc 33.815 $SP $OUTP $GP $bx1 $bx2 $SP
    mos pfet_01v8 5.5 0.15 8 $xc 41.545 $SP $OUTP $GP $bx1 $bx2 $SP
    rect nwell [expr {$xc - 2.915}] 29.97 [expr {$xc + 2.915}] 45.39

    # PMOS side: Rp, low-noise switch, and the tail's 24 fingers in two rows
    res res_high_po_5p73 5.73 2.67 1 $xc 50.275 $TP $SP $bx1 $bx2
    mos pfet_01v8 4 0.15 12 $xc 58.255 $SP $TP $LNP $bx1 $bx2
    mos pfet_01v8 5 0.15 12 $xc 64.985 $VDD $TP $ENP $bx1 $bx2 $VDD
    mos pfet_01v8 5 0.15 12 $xc 72.215 $VDD $TP $ENP $bx1 $bx2 $VDD
    rect nwell 0 55.16 [expr {2 * $xc}] 75.81
}

start_cell lnta_slice
draw_slice {VSS VSS TN TN ENN ENN SN SN LNN LNN OUTN OUT GN GN SP SP OUTP OUT GP GP TP TP
    LNP LNP ENP ENP VDD VDD}
foreach {column net y1 y2} $slice_strips {
    strip $column $net $y1 $y2
}
check_wires
join_crossings

start_cell lnta_dummy
draw_slice {VSS VSS TN VSS ENN VSS SN VSS LNN VSS OUTN VSS GN VSS SP VDD OUTP VDD GP VDD TP VDD
    LNP VDD ENP VDD VDD VDD}
foreach {column net y1 y2} $dummy_strips {
    strip $column $net $y1 $y2
}
check_wires
join_crossings

# Top cell

start_cell lnta_core
set cell_strips {}
set places [open $out_dir/lnta_core_places.txt w]

# Place a subcell and record its m3 strips under the nets of this level. Nets missing from
# the map stay inside the cell, under a name of their own.
proc place_cell {cell name label x y strips netmap} {
    global cell_strips places column_of slice_width slice_height
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    puts $places [format "%s %s %.3f %.3f %.3f %.3f" $name $label $x $y \
        [expr {$x + $slice_width}] [expr {$y + $slice_height}]]
    foreach {column net y1 y2} $strips {
        lassign [dict get $column_of $column] x1 x2
        if {[dict exists $netmap $net]} {
            set net [dict get $netmap $net]
        } else {
            set net $name/$net
        }
        lappend cell_strips [list m3 $net [expr {$x1 + $x}] [expr {$y1 + $y}] \
            [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }
}

# Inverter array
#
# Two rows of eight half-slices between row-end dummies. Each half has two half-slices in
# groups 0 and 1 and four in group 2. Row 1 is row 0 reversed, which is also row 0 with the
# halves exchanged, so every group of each half is point-symmetric about the array's centre
# and every width code is common-centroid. Group 0 tails are always on, so their enables
# take the rails.

set array_x 35.0
set array_bottom 72.0
set row_pitch 77.2
set row_y [list [expr {$array_bottom + $row_pitch}] $array_bottom]
set array_right [expr {$array_x + 10 * $slice_width}]
set array_top [expr {[lindex $row_y 0] + $slice_height}]
set rows {
    {A2 B1 A0 B2 A2 B0 A1 B2}
    {B2 A1 B0 A2 B2 A0 B1 A2}
}
set enables {0 {VSS VDD} 1 {ENP1 ENN1} 2 {ENP2 ENN2}}

proc slice_netmap {half group} {
    global enables
    lassign [dict get $enables $group] enp enn
    return [dict create VDD VDD VSS VSS LNP LNP LNN LNN ENP $enp ENN $enn \
        GN GN$half$group GP GP$half$group OUT OUT$half SP SP$half SN SN$half]
}

# Track stack of a row, the first half's nets under _1 and the second's under _2. Row 1
# takes B as its first half, so each net of A sees in one row what its partner in B sees in
# the other.
set track_stack {
    VSS 0.5 3.5  ENN1 4.0 4.8  ENN2 5.2 6.0  VDD 6.4 7.2  LNN 7.6 8.4
    SN_1 8.9 15.9  SN_2 16.3 23.3
    OUT_1 23.8 26.3  OUT_2 26.7 29.2
    GN_10 29.6 30.4  GN_20 30.8 31.6  GN_11 32.0 32.8  GN_21 33.2 34.0  GN_12 34.4 35.2  GN_22 35.6 36.4
    GP_10 36.8 37.6  GP_20 38.0 38.8  GP_11 39.2 40.0  GP_21 40.4 41.2  GP_12 41.6 42.4  GP_22 42.8 43.6
    SP_1 44.0 49.5  SP_2 49.9 55.4
    LNP 55.8 56.6
    VSS 62.0 62.8  ENP1 63.2 64.0  ENP2 64.4 65.2  VDD 65.6 75.5
}
set first_half {A B}
set battery_nets {SPA SPB SNA SNB}

# m5 over the battery tracks, trimmed to m5 spacing, and the wider m5 links that carry them
# out of the array to the plates
set battery_straps {SN_1 8.9 15.1  SN_2 16.7 23.3  SP_1 44.0 48.7  SP_2 50.3 55.4}
set battery_links {SN_1 1.9 15.1  SN_2 16.7 34.0  SP_1 35.6 48.7  SP_2 50.3 74.3}

proc row_nets {row list} {
    global first_half
    set first [lindex $first_half $row]
    set second [expr {$first eq "A" ? "B" : "A"}]
    return [string map [list _1 $first _2 $second] $list]
}

proc track_y {row net} {
    global row_y track_stack
    set y [lindex $row_y $row]
    foreach {name y1 y2} [row_nets $row $track_stack] {
        if {$name eq $net} {return [list [expr {$y + $y1}] [expr {$y + $y2}]]}
    }
    error "no track $net in row $row"
}

set battery_x [expr {$array_right + 0.6}]
set battery_right [expr {$battery_x + 44.0}]

foreach slices $rows y $row_y row {0 1} {
    set x $array_x
    place_cell lnta_dummy D${row}L dummy $x $y $dummy_strips {VDD VDD VSS VSS}
    set x [expr {$x + $slice_width}]
    foreach slice $slices position {0 1 2 3 4 5 6 7} {
        set half [string index $slice 0]
        set group [string index $slice 1]
        place_cell lnta_slice S${slice}_${row}_$position $slice $x $y $slice_strips \
            [slice_netmap $half $group]
        set x [expr {$x + $slice_width}]
    }
    place_cell lnta_dummy D${row}R dummy $x $y $dummy_strips {VDD VDD VSS VSS}
    foreach {net y1 y2} [row_nets $row $battery_straps] {
        wire m5 $net $array_x [expr {$y + $y1}] $array_right [expr {$y + $y2}]
    }
}

# Buses left of the array join the rows. The enables and VSS run on down to the
# compensation switches, and VDD to the error amplifier's supply track. The gate buses come
# in A and B pairs between the two enables, so that the tracks of a pair are of one length.
set vss_track {0.5 3.5}
set enp1_track {4.0 5.0}
set enp2_track {5.5 6.5}
set vdd_track {66.5 69.5}
set left_buses [list \
    ENP1 0.5 1.5 [lindex $enp1_track 0] [lindex [track_y 0 ENP1] 1] \
    ENP2 2.1 3.1 [lindex $enp2_track 0] [lindex [track_y 0 ENP2] 1] \
    VSS 3.7 6.7 [lindex $vss_track 0] $array_top \
    VDD 7.3 10.3 [lindex $vdd_track 0] $array_top \
    OUTA 10.9 13.9 $array_bottom $array_top \
    OUTB 14.5 17.5 $array_bottom $array_top \
    LNN 18.1 19.1 $array_bottom $array_top \
    LNP 19.7 20.7 $array_bottom $array_top]
set x 21.3
foreach net {ENN1 GPA2 GPB2 GPA1 GPB1 GPA0 GPB0 GNA2 GNB2 GNA1 GNB1 GNA0 GNB0 ENN2} {
    lappend left_buses $net $x [expr {$x + 0.6}] [lindex [track_y 1 $net] 0] [lindex [track_y 0 $net] 1]
    set x [expr {$x + 0.95}]
}
foreach {net x1 x2 y1 y2} $left_buses {
    wire m3 $net $x1 $y1 $x2 $y2
}

# Tracks of a row. Each one other than the battery's runs from its bus to the last strip of
# its net in the row and no further, to keep the gate nets light, and a row without a strip
# of the net has no track of it.
proc strip_reach {net y1 y2} {
    global cell_strips
    set reach {}
    foreach strip $cell_strips {
        lassign $strip layer name x1 sy1 x2 sy2
        if {$name eq $net && $sy1 <= $y1 && $sy2 >= $y2} {lappend reach $x2}
    }
    if {$reach eq ""} {return ""}
    return [tcl::mathfunc::max {*}$reach]
}
set bus_x [dict create]
foreach {net x1 x2 y1 y2} $left_buses {
    dict set bus_x $net $x1
}
foreach row {0 1} {
    set y [lindex $row_y $row]
    foreach {net y1 y2} [row_nets $row $track_stack] {
        set y1 [expr {$y + $y1}]
        set y2 [expr {$y + $y2}]
        if {$net in $battery_nets} {
            wire m4 $net $array_x $y1 $battery_right $y2
        } else {
            set reach [strip_reach $net $y1 $y2]
            if {$reach ne ""} {
                wire m4 $net [dict get $bus_x $net] $y1 $reach $y2
            }
        }
    }
}

# Battery column
#
# Between the array and the battery capacitors: the Mp devices between the lower row's SN
# and SP tracks, then the averaging resistors between the rows. The feed-forward capacitors
# sit below the column, clear of the m5 links.

# Mp as A B B A, each Mp split in two, every device in its own well on its source, with a
# two-finger dummy at each end tied to the source of one half each
set mp_y 105.5
set mp_centre [expr {$battery_x + 22.0}]
set mp_pitch 7.4
set mp_gates [list [expr {$mp_centre - 1.5 * $mp_pitch - 2.7}] [expr {$mp_centre + 1.5 * $mp_pitch + 2.7}]]
set mp_x {}
foreach half {A B B A} k {-1.5 -0.5 0.5 1.5} {
    set x [expr {$mp_centre + $k * $mp_pitch}]
    lappend mp_x $x
    mos pfet_01v8_lvt 5 0.35 6 $x $mp_y SP$half MPD$half MPGATE [expr {$x - 2.7}] [expr {$x + 2.7}] SP$half {*}$mp_gates
    wire m3 SP$half [expr {$x - 2.4}] [expr {$mp_y - 3.25}] [expr {$x - 1.4}] [lindex [track_y 1 SP$half] 1]
    wire m3 MPD$half [expr {$x - 0.5}] [expr {$mp_y - 3.25}] [expr {$x + 0.5}] [expr {$mp_y + 3.25}]
}
# The dummies' strips run on down to the X feed-forward capacitors.
set cff_y 36.0
set cff_half 5.5
foreach half {A B} k {-2.5 2.5} {
    set x [expr {$mp_centre + $k * $mp_pitch}]
    mos pfet_01v8_lvt 5 0.35 2 $x $mp_y SP$half SP$half SP$half [expr {$x - 1.4}] [expr {$x + 1.4}] SP$half
    wire m3 SP$half [expr {$x - 0.5}] [expr {$cff_y + $cff_half - 0.5}] [expr {$x + 0.5}] [lindex [track_y 1 SP$half] 1]
}
set x [lindex $mp_x 0]
wire m3 MPGATE [expr {$x + 1.4}] [expr {$mp_y - 3.25}] [expr {$x + 2.2}] [expr {$mp_y + 3.25}]
wire m4 MPDA [expr {[lindex $mp_x 0] - 0.5}] [expr {$mp_y - 2.2}] [expr {[lindex $mp_x 3] + 0.5}] [expr {$mp_y - 1.0}]
wire m4 MPDB [expr {[lindex $mp_x 1] - 0.5}] [expr {$mp_y + 1.0}] [expr {[lindex $mp_x 2] + 0.5}] [expr {$mp_y + 2.2}]

# Averaging resistors as dummy, SPA, SNA, SNB, SPB, dummy. The dummies sit on SP, the SP
# heads are joined by an m4 bar, and each battery end runs up to its track in the upper row,
# clear of the Mp strips below.
set ravg_x [expr {$battery_x + 7.0}]
set ravg_y 142.5
set ravg_pitch 1.89
res res_high_po_1p41 1.41 10 6 $ravg_x $ravg_y {SP SPA SNA SNB SPB SP} {SP SP SN SN SP SP} 0 0
set head_low [list [expr {$ravg_y - 6.9}] [expr {$ravg_y - 5.05}]]
set head_high [list [expr {$ravg_y + 5.05}] [expr {$ravg_y + 6.9}]]
proc ravg_column {k} {
    global ravg_x ravg_pitch
    set x [expr {$ravg_x + ($k - 2.5) * $ravg_pitch}]
    return [list [expr {$x - 0.565}] [expr {$x + 0.565}]]
}
foreach k {0 5} {
    lassign [ravg_column $k] x1 x2
    wire m3 SP $x1 [lindex $head_low 0] $x2 [lindex $head_high 1]
}
foreach k {1 2 3 4} net {SPA SNA SNB SPB} {
    lassign [ravg_column $k] x1 x2
    wire m3 $net $x1 [lindex $head_high 0] $x2 [lindex [track_y 0 $net] 1]
}
wire m4 SP [lindex [ravg_column 0] 0] [expr {[lindex $head_low 0] + 0.05}] [lindex [ravg_column 5] 1] [expr {[lindex $head_low 1] - 0.05}]

# Battery capacitors
#
# One column for each half, four 50 um plates on a common bottom-plate sheet in m3 with
# their top plates joined in m4. Column A is drawn mirrored, so that the two columns turn
# their free sides to each other and each takes its links on a tab in the channel between
# them. A via may not sit on the plates' own contacts, so each tab carries m4 pads for the
# SN links and m4 arms from the top plates for the SP links. Every link runs in m5 from the
# array over both columns, so that both halves' links have the same length and each plate
# sees the same links above it.

set plate_pitch 51.4
set plate_top [expr {$array_bottom + 3 * $plate_pitch + 50.4}]
set column_a [expr {$battery_right + 5.6}]
set cx_a [expr {$column_a + 25.93}]
set column_b [expr {$cx_a + 25.93 + 4.0 + 1.0}]
set cx_b [expr {$column_b + 4.0 + 25.93}]
set links_right [expr {$cx_b + 25.93}]

for {set k 0} {$k < 4} {incr k} {
    set y [expr {$array_bottom + 25.2 + $k * $plate_pitch}]
    place_mirrored cap_mim_m3_1 $cx_a $y w 50 l 50
    place cap_mim_m3_1 $cx_b $y w 50 l 50
}
set top_low [expr {$array_bottom + 0.395}]
set top_high [expr {$plate_top - 0.395}]

# column A, tab on the right
wire m3 SNA $column_a $array_bottom [expr {$cx_a + 29.93}] $plate_top
rect m4 [expr {$cx_a - 24.075}] $top_low [expr {$cx_a + 25.535}] $top_high
# column B, tab on the left
wire m3 SNB $column_b $array_bottom [expr {$cx_b + 25.93}] $plate_top
rect m4 [expr {$cx_b - 25.535}] $top_low [expr {$cx_b + 24.075}] $top_high

set tab_a [list [expr {$cx_a + 26.13}] [expr {$cx_a + 29.53}]]
set arm_a [list [expr {$cx_a + 25.0}] [expr {$cx_a + 29.53}]]
set tab_b [list [expr {$column_b + 0.2}] [expr {$column_b + 3.8}]]
set arm_b [list [expr {$column_b + 0.2}] [expr {$cx_b - 25.0}]]

foreach row {0 1} {
    set y [lindex $row_y $row]
    foreach {net y1 y2} [row_nets $row $battery_links] {
        set y1 [expr {$y + $y1}]
        set y2 [expr {$y + $y2}]
        wire m5 $net $array_right $y1 $links_right $y2
        set half [string index $net 2]
        if {[string match SN* $net]} {
            set span [set tab_[string tolower $half]]
        } else {
            set span [set arm_[string tolower $half]]
        }
        wire m4 $net [lindex $span 0] $y1 [lindex $span 1] $y2
    }
}

# VSS shields in m5 below the links, between the rows and above them, on a spine beyond
# column B. Half A's links meet each other between the rows and half B's lie at the outer
# edges, so without them B's links had the free edges and 3 % more capacitance to VSS.
set spine [list [expr {$links_right + 1.6}] [expr {$links_right + 3.6}]]
set link_low [lindex $battery_links 1]
set link_high [lindex $battery_links end]
set shields [list \
    [expr {[lindex $row_y 1] + $link_low - 3.2}] \
    [expr {[lindex $row_y 1] + $link_high + 1.6}] \
    [expr {[lindex $row_y 0] + $link_high + 1.6}]]
foreach y $shields {
    wire m5 VSS $array_right $y [lindex $spine 1] [expr {$y + 1.6}]
}
wire m5 VSS [lindex $spine 0] [lindex $vss_track 0] [lindex $spine 1] [expr {[lindex $shields end] + 1.6}]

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
# rows carry the internal nets. The input taps arrive on tracks from the feed-forward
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
    CS 15.5 16.5  VNC 17.0 18.0  X 19.5 20.5  Y 21.0 22.0
    D1 37.0 38.0  D2 38.5 39.5  VNC 40.0 41.0  EAOUT 41.5 43.5  E1 44.0 45.0  VPC 45.5 46.5
    F1 61.5 62.5  F2 63.0 64.0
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
#
# The pair is Y X X Y, and each cascode is split in two, as E1 EAOUT about the pair and
# EAOUT E1 beyond it, so that both sides share the pair's centre.
lassign $pair_gates low high
foreach dx {-6.9 -2.3 2.3 6.9} drain {D1 D2 D2 D1} gate {Y X X Y} {
    device [list nfet_01v8_lvt 10 0.3 4 [expr {$ea_x + $dx}] $pair_row CS $drain $gate 2.0 ""] [list \
        [list CS -2.0 -1.1 [track_edge CS low] $high] [list $drain -0.45 0.45 $low [track_edge $drain high]] \
        [list $gate 1.1 2.0 [track_edge $gate low] $high]]
}
foreach dx {-15.5 -11.3 11.3 15.5} drain {E1 EAOUT EAOUT E1} source {D1 D2 D2 D1} {
    device [list nfet_01v8_lvt 10 0.15 2 [expr {$ea_x + $dx}] $pair_row $drain $source VNC 1.8 ""] [list \
        [list $drain -1.6 -0.8 $low [track_edge $drain high]] [list $source -0.4 0.4 $low [track_edge $source high]] \
        [list VNC 0.8 1.6 [track_edge VNC low 0] [track_edge VNC high 1]]]
}

# PMOS load row in one VDD well
#
# Each load and each cascode is split in two and placed F1 F2 F2 F1 about the pair's centre,
# every load half beside the cascode half that it feeds, and the F1 and F2 halves are joined
# by tracks above the row.
lassign $load_gates low high
foreach dx {-21.8 -11.2 11.2 21.8} f {F1 F2 F2 F1} cascode {-16.6 -6.0 6.0 16.6} drain {E1 EAOUT EAOUT E1} {
    device [list pfet_01v8 10 0.5 6 [expr {$ea_x + $dx}] $load_row VDD $f E1 3.3 VDD] [list \
        [list VDD -3.0 -2.2 $low [track_edge VDD high]] [list VDD 2.2 3.0 $low [track_edge VDD high]] \
        [list $f -1.2 -0.4 $low [track_edge $f high]] [list E1 0.4 1.2 [track_edge E1 low] $high]]
    device [list pfet_01v8 10 0.15 3 [expr {$ea_x + $cascode}] $load_row $drain $f VPC 1.5 ""] [list \
        [list $drain -1.3 -0.5 [track_edge $drain low] $high] [list VPC 0.5 1.3 [track_edge VPC low] $high]]
    set gap [expr {$dx < $cascode ? [list [expr {$dx + 3.3}] [expr {$cascode - 1.5}]] : [list [expr {$cascode + 1.5}] [expr {$dx - 3.3}]]}]
    wire m2 $f [expr {$ea_x + [lindex $gap 0]}] [expr {$load_row - 4.88}] [expr {$ea_x + [lindex $gap 1]}] [expr {$load_row - 0.15}]
}
set low4 [expr {$load_row - 3.5}]
set high4 [expr {$load_row + 3.5}]
device [list pfet_01v8 4 1 1 [expr {$ea_x - 2.1}] $load_row VPC VDD VPC 1.8 ""] [list \
    [list VPC -1.6 -0.6 [track_edge VPC low] $high4] [list VDD 0.6 1.6 $low4 [track_edge VDD high]]]
device [list pfet_01v8 4 1 1 [expr {$ea_x + 2.1}] $load_row VNC VDD VPC 1.8 ""] [list \
    [list VNC -1.8 -1.0 [track_edge VNC low 1] $high4] [list VPC -0.4 0.4 [track_edge VPC low] $high4] \
    [list VDD 1.0 1.8 $low4 [track_edge VDD high]]]
rect nwell [expr {$ea_x - 25.6}] [expr {$load_row - 6.1}] [expr {$ea_x + 25.6}] [expr {$load_row + 6.1}]

# Feed-forward capacitors
#
# X Y Y X about Mp's centre line, below the battery column and under no link, with half B's
# pair drawn mirrored so that each tap sees both halves alike. The SP plates rise on the Mp
# dummies' strips and the SN plates on strips of their own, both SN strips crossing both SN
# tracks. The top plates drop in m4 to the X and Y tracks, X under the Y track in m3, and Y
# takes an m3 piece of the same size so that both taps carry the same wire.
# The kit's cell puts its plate 0.73 um off the cell's centre, towards the contact strip, and
# the SP strips beside the Y pair must keep 1.34 um from its plates.
set cff_taps {X SPA -24.5 0 Y SNA -10.35 0 Y SNB 10.35 1 X SPB 24.5 1}
set sn_top [tcl::mathfunc::max {*}[concat [track_y 1 SNA] [track_y 1 SNB]]]
foreach {tap bottom dx mirrored} $cff_taps {
    set x [expr {$mp_centre + $dx}]
    cap 11 11 $x $cff_y $tap $bottom $mirrored
    if {$tap eq "Y"} {
        wire m3 $bottom [expr {$x - 1.0}] [expr {$cff_y + $cff_half - 0.5}] [expr {$x + 1.0}] $sn_top
        wire m4 Y [expr {$x - 3.0}] [track_edge Y low] [expr {$x + 3.0}] [expr {$cff_y - $cff_half + 1.0}]
        wire m3 Y [expr {$x - 1.0}] [track_edge X low] [expr {$x + 1.0}] [expr {[track_edge Y high] + 1.5}]
    } else {
        wire m4 X [expr {$x - 3.0}] [expr {[track_edge Y high] + 0.5}] [expr {$x + 3.0}] [expr {$cff_y - $cff_half + 1.0}]
        wire m3 X [expr {$x - 1.0}] [track_edge X low] [expr {$x + 1.0}] [expr {[track_edge Y high] + 1.5}]
    }
}
set cff_left [expr {$mp_centre + [lindex $cff_taps 2] - 3.0}]

# tracks between the rows, the taps' tracks out to the feed-forward capacitors and the EAOUT
# riser
set riser [list [expr {$ea_x - 24.5}] [expr {$ea_x - 23.0}]]
foreach {net y1 y2} $ea_tracks {
    set reach {}
    if {$net in {X Y}} {set reach $cff_left}
    if {$net eq "EAOUT"} {set reach [lindex $riser 0]}
    track $net $y1 $y2 $reach
}
wire m4 EAOUT [lindex $riser 0] [track_edge EAOUT low] [lindex $riser 1] [lindex $eaout_strap 1]
wire m4 EAOUT 10.28 [lindex $eaout_strap 0] [lindex $riser 1] [lindex $eaout_strap 1]

# supply tracks
wire m4 VSS 3.7 [lindex $vss_track 0] [lindex $spine 1] [lindex $vss_track 1]
wire m4 VDD 7.3 [lindex $vdd_track 0] [expr {$ea_x + 26.0}] [lindex $vdd_track 1]

# Ports

foreach {net x1 x2 y1 y2} $left_buses {
    label_port m3 $net $x1 [expr {$y1 + 0.1}] $x2 [expr {$y1 + 0.7}]
}
foreach net $battery_nets {
    lassign [track_y 0 $net] y1 y2
    label_port m4 $net [expr {$array_x + 0.05}] [expr {$y1 + 0.1}] [expr {$array_x + 0.45}] [expr {$y2 - 0.1}]
}
foreach x [lrange $mp_x 0 1] drain {MPDA MPDB} {
    label_port m3 $drain [expr {$x - 0.5}] [expr {$mp_y - 1.0}] [expr {$x + 0.5}] [expr {$mp_y + 1.0}]
}
set x [lindex $mp_x 0]
label_port m3 MPGATE [expr {$x + 1.4}] [expr {$mp_y - 1.0}] [expr {$x + 2.2}] [expr {$mp_y + 1.0}]
lassign [ravg_column 0] x1 x2
label_port m4 SP $x1 [expr {[lindex $head_low 0] + 0.1}] $x2 [expr {[lindex $head_low 1] - 0.1}]
label_port m2 SN [lindex [ravg_column 2] 0] [expr {[lindex $head_low 0] + 0.1}] [lindex [ravg_column 3] 1] [expr {[lindex $head_low 1] - 0.1}]
label_port m4 X $cff_left [expr {[track_edge X low] + 0.1}] [expr {$cff_left + 1.0}] [expr {[track_edge X high] - 0.1}]
label_port m4 Y $cff_left [expr {[track_edge Y low] + 0.1}] [expr {$cff_left + 1.0}] [expr {[track_edge Y high] - 0.1}]
label_port m4 IBA [expr {$ea_x - 22.0}] [track_edge IBA low] [expr {$ea_x - 21.0}] [track_edge IBA high]
label_port m4 EAOUT [lindex $riser 0] 50.0 [lindex $riser 1] 55.0

# Regions named in the layout picture
foreach {name x1 y1 x2 y2} [list \
    plates_A $column_a $array_bottom [expr {$cx_a + 29.73}] $plate_top \
    plates_B $column_b $array_bottom [expr {$cx_b + 25.93}] $plate_top \
    mp [expr {$mp_centre - 20.0}] [expr {$mp_y - 4.0}] [expr {$mp_centre + 20.0}] [expr {$mp_y + 4.0}] \
    feed_forward [expr {$mp_centre - 30.5}] [expr {$cff_y - 6.0}] [expr {$mp_centre + 30.5}] [expr {$cff_y + 6.0}] \
    amplifier [expr {$ea_x - 26.0}] 0.0 [expr {$ea_x + 26.0}] [expr {$load_row + 6.1}]] {
    puts $places [format "%s %s %.3f %.3f %.3f %.3f" $name $name $x1 $y1 $x2 $y2]
}
close $places

check_wires $cell_strips
join_crossings $cell_strips
gds write $out_dir/lnta_core.gds
