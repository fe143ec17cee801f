# Drawing primitives shared by the layout scripts, sourced by lnta_core_draw.tcl and
# mixer_4ph_draw.tcl. Every number is in microns. Wires are registered with their net, and
# a via is dropped wherever two wires of the same net cross on adjacent metals.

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
        # a hair under the rule, so that sums of decimal coordinates meet it
        set gap [expr {[dict get $spacing $la] - 1e-6}]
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

# The same, mirrored about the cell's vertical centre line
proc place_mirrored {device x y args} {
    global generated
    set key "$device $args"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    }
    box values 0 0 0 0
    getcell $generated($key) h child 0 0 parent [um $x] [um $y]
}

# The generator draws gates shorter than 0.19 um at the finger pitch of a 0.19 um gate.
proc finger_pitch {l} {
    return [expr {max($l, 0.19) + 0.29}]
}
