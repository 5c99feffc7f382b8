# Known answers for the detector bench's settling post script on synthetic records.

proc detector_record {dir det_step det_tau tap_step tap_tau {step_time 27e-9}} {
    file mkdir $dir
    set handle [open [file join $dir settle.txt] w]
    for {set index 0} {$index <= 1140} {incr index} {
        set time [expr {$index * 50e-12}]
        set det 0.690
        set tap 0.688
        if {$time > $step_time} {
            set elapsed [expr {$time - $step_time}]
            set det [expr {$det + $det_step * (1.0 - exp(-$elapsed / $det_tau))}]
            set tap [expr {$tap + $tap_step * (1.0 - exp(-$elapsed / $tap_tau))}]
        }
        puts $handle [format "%.6e %.9e %.6e %.9e" $time $det $time $tap]
    }
    close $handle
}

proc detector_post {dir} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file normalize $dir]
    set failed [catch {exec tclsh benches/detector.tcl 2>@1} output]
    array unset ::env SIGNOFF_DIR
    array set ::env $saved
    if {$failed} {
        error "detector.tcl failed: $output"
    }
    return $output
}

proc detector_figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output - value]} {
        error "no $name in '$output'"
    }
    return $value
}

# Blocks of 1 ns from the step: a 2 ns pole leaves block 8 outside 1%, and a 3 ns pole block 12,
# since its last block still lies 0.3% short of the final value.
set falling build/tests/detector_falling
detector_record $falling -0.025 2e-9 -0.022 3e-9
set output [detector_post $falling]
near detector_settle_det_falling {detector_figure $output settle_det_ns} 8.0 0.001
near detector_settle_tap_falling {detector_figure $output settle_tap_ns} 12.0 0.001
near detector_settle_falling {detector_figure $output settle_ns} 12.0 0.001

# The same poles on rising steps, with the slower one on det
set rising build/tests/detector_rising
detector_record $rising 0.025 3e-9 0.022 2e-9
set output [detector_post $rising]
near detector_settle_det_rising {detector_figure $output settle_det_ns} 12.0 0.001
near detector_settle_tap_rising {detector_figure $output settle_tap_ns} 8.0 0.001

# A record without the step must fail rather than read as settled
set flat build/tests/detector_flat
detector_record $flat 0.0 2e-9 0.0 2e-9
fails detector_post_no_step {detector_post $flat}

# A record that stops before the window ends must fail
set short build/tests/detector_short
detector_record $short -0.025 2e-9 -0.022 3e-9
set handle [open [file join $short settle.txt] r]
set rows [lrange [split [read $handle] \n] 0 600]
close $handle
set handle [open [file join $short settle.txt] w]
puts $handle [join $rows \n]
close $handle
fails detector_post_short_record {detector_post $short}
