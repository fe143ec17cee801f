# Magic's RC extraction of the drawn core under another technology file (make battery-wiring)
#
# signoff extract takes no technology file of its own, so the copies with resistances near zero
# are extracted here with Magic's own commands, in the same order and with the same settings as
# signoff's RC extraction. The kit's own file is run through this script too, so that every
# variant of the split comes from the same flow.
#
# Magic carries on after an error and exits with status 0, so every step is run under catch and
# a failure ends Magic with status 1.
crashbackups stop

if {[catch {
    set tech [file normalize $::env(WIRING_TECH)]
    set gds [file normalize $::env(WIRING_GDS)]
    set out [file normalize $::env(WIRING_OUT)]
    file mkdir $out
    cd $out

    # Magic keeps the technology it has when a load fails, and says so without an error.
    if {![file readable $tech]} { error "cannot read $tech" }
    tech load $tech -noprompt
    if {[file normalize [tech filename]] ne $tech} { error "Magic did not load $tech" }
    if {[tech name] ne "sky130A"} { error "$tech is not sky130A" }
    drc off
    gds read $gds
    if {[cellname list exists lnta_core] eq 0} { error "no lnta_core in $gds" }

    # One flat cell, as signoff extracts it. Every label sits in the top cell, so none is lost.
    load lnta_core
    flatten flat
    load flat
    select top cell
    expand

    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extresist simplify off
    port makeall
    extract all
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all
    ext2spice extresist on
    ext2spice -o lnta_core.spice
} message]} {
    puts stderr "wiring extraction failed: $message"
    exit 1
}
if {![file exists [file join $out lnta_core.spice]]} {
    puts stderr "wiring extraction failed: no netlist written"
    exit 1
}
quit -noprompt
