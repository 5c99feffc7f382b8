# Runs every test file of the project in one interpreter, from the project root.

source [file join [file dirname [info script]] harness.tcl]

foreach path [lsort [glob -nocomplain [file join [file dirname [info script]] test_*.tcl]]] {
    puts "== [file tail $path]"
    if {[catch {source $path} message]} {
        harness::report [file tail $path] 0 "could not run: $message"
    }
}
harness::finish
