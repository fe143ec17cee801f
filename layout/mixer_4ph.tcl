# mixer_4ph layout, run under Magic from the project root (make mixer-layout)
#
# Magic carries on after an error in a script and exits with status 0, so the drawing is
# sourced under catch and a failure ends Magic with status 1.
if {[catch {source layout/mixer_4ph_draw.tcl} message]} {
    puts stderr "mixer_4ph layout failed: $message"
    puts stderr $::errorInfo
    exit 1
}
if {![file exists build/layout/mixer_4ph.gds]} {
    puts stderr "mixer_4ph layout failed: no GDS written"
    exit 1
}
quit -noprompt
