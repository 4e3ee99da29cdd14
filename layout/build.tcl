# ----------------------------------------------------------------------------
# build.tcl   Runs the core's layout script and fails on any error
# ----------------------------------------------------------------------------

# Magic exits with status 0 after an error in a script given on its command
# line, so the script is sourced here and an error ends Magic with status 1.

if {[catch {source [file join [file dirname [file normalize [info script]]] recalsense_core.tcl]} message]} {
    puts stderr "layout: $message"
    exit 1
}
