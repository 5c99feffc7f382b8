# Known answers for the detector bench's settling post script on synthetic records.

proc detector_record {dir det_step det_tau tap_step tap_tau {step_time 65e-9}} {
    file mkdir $dir
    set handle [open [file join $dir settle.txt] w]
    for {set index 0} {$index <= 1700} {incr index} {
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

# The records have no run.log, so the post prints the settling figures and then stops at the
# Ref levels; this returns what it printed up to there.
proc detector_post {dir} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file normalize $dir]
    set failed [catch {exec tclsh benches/detector.tcl 2>@1} output]
    array unset ::env SIGNOFF_DIR
    array set ::env $saved
    if {$failed && ![string match "*run.log*" $output]} {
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

# Without the deck's log the post must fail after the settling figures
same detector_post_no_log_fails {list [catch {
    set ::env(SIGNOFF_DIR) [file normalize $falling]
    exec tclsh benches/detector.tcl 2>@1
} output] [regexp {settle_ns = } $output]} {1 1}
array unset ::env SIGNOFF_DIR

# A record that stops before the window ends must fail
set short build/tests/detector_short
detector_record $short -0.025 2e-9 -0.022 3e-9
set handle [open [file join $short settle.txt] r]
set rows [lrange [split [read $handle] \n] 0 1400]
close $handle
set handle [open [file join $short settle.txt] w]
puts $handle [join $rows \n]
close $handle
fails detector_post_short_record {detector_post $short}

# REF LEVEL ARITHMETIC
# The post's procedures alone, without its main body
source benches/detector.tcl

# On a square law E doubles with 3.01 dB, so 1.5 dB over -24 dBm gives 10 mV times 10^0.15
near detector_envelope_square_law {envelope_at -22.5 -24 10.0 -21 [expr {10.0 * 10.0 ** 0.3}]} 14.1254 0.001
near detector_envelope_exponent_one_half {envelope_at -20 -24 10.0 -21 [expr {10.0 * 10.0 ** 0.15}]} 15.8489 0.001
near detector_envelope_below_bracket {envelope_at -25 -24 10.0 -21 [expr {10.0 * 10.0 ** 0.3}]} 7.9433 0.001
fails detector_envelope_far_outside {envelope_at -27 -24 10.0 -21 20.0}
fails detector_envelope_swapped_bracket {envelope_at -22 -21 20.0 -24 10.0}
fails detector_envelope_no_signal {envelope_at -22 -24 0.0 -21 20.0}

near detector_noise_percent {noise_percent 360.0 24.0} 1.5 1e-9
fails detector_noise_percent_no_envelope {noise_percent 360.0 0.0}

near detector_log_figure {log_figure "idd_ua = 301.5\ndecision_noise16_uv = 412.25\n" decision_noise16_uv} 412.25 1e-9
fails detector_log_figure_missing {log_figure "idd_ua = 301.5\n" decision_noise16_uv}
fails detector_log_figure_garbled {log_figure "decision_noise16_uv = nan\n" decision_noise16_uv}
