# Bench post scripts must fail when their run folder holds no data or garbled data.

file mkdir build/tests/empty_run build/tests/garbled_run
foreach post {sparam p1db detector} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file normalize build/tests/empty_run]
    same "${post}_post_missing_data" {expr {[catch {exec tclsh benches/$post.tcl 2>@1}] != 0}} 1
    array unset ::env SIGNOFF_DIR
    array set ::env $saved
}
foreach post {sparam p1db detector} {
    set dir [file normalize build/tests/garbled_run]
    foreach name [glob -nocomplain -directory $dir *] { file delete $name }
    foreach name {sp_0 p1db.txt settle.txt} {
        set handle [open [file join $dir $name] w]
        puts $handle "1.0 2.0 x3 4.0 5.0 6.0 7.0 8.0 9.0"
        close $handle
    }
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $dir
    same "${post}_post_garbled_data" {expr {[catch {exec tclsh benches/$post.tcl 2>@1}] != 0}} 1
    array unset ::env SIGNOFF_DIR
    array set ::env $saved
}
