# lnta_core layout, run under Magic from the project root (make layout)
#
# Magic carries on after an error in a script and exits with status 0, so the drawing is
# sourced under catch and a failure ends Magic with status 1.
if {[catch {source layout/lnta_core_draw.tcl} message]} {
    puts stderr "lnta_core layout failed: $message"
    puts stderr $::errorInfo
    exit 1
}
if {![file exists build/layout/lnta_core.gds]} {
    puts stderr "lnta_core layout failed: no GDS written"
    exit 1
}
quit -noprompt
