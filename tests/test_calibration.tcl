# Schedule, control levels, readings and injected noise of the whole-circuit benches.

source benches/calibration.tcl
set ::env(SIGNOFF_VDD) 1.2
set calbench::vdd 1.2

# SCHEDULE: reset at 20 ns, busy from the rising edge at 25 ns
proc step_start {mode index} {
    lindex [lindex [calbench::schedule $mode] 2] $index 1
}
same schedule_mode1_span {lrange [calbench::schedule 1] 0 1} {25.0 365.0}
same schedule_mode0_span {lrange [calbench::schedule 0] 0 1} {25.0 705.0}
same schedule_first_test {step_start 1 3} 145.0
same schedule_second_wake {lindex [lindex [calbench::schedule 0] 2 10] 0} wake
same schedule_steps {llength [lindex [calbench::schedule 0] 2]} 20

# CONTROL LEVELS: att 16 is bit 4 alone, codes are LSB first
same levels_att16 {dict get [calbench::levels 16 4 3 4 4] att4} 1.2
same levels_att16_low {dict get [calbench::levels 16 4 3 4 4] att0} 0
same levels_arm_b_lsb {dict get [calbench::levels 16 4 3 4 4] t8b0} 1.2
same levels_arm_a_msb {dict get [calbench::levels 16 4 3 4 4] t8a2} 1.2
same levels_arm_a_lsb {dict get [calbench::levels 16 4 3 4 4] t8a0} 0

# READINGS
near value_plain {calbench::value "x\nloss_3 = 1.2500e+00\n" loss_3} 1.25 1e-12
near value_neighbour {calbench::value "loss_13 = 9\nloss_1 = 2\n" loss_1} 2.0 1e-12
fails value_missing {calbench::value "loss_2 = 1\n" loss_1}
fails value_garbled {calbench::value "loss_1 = nan\n" loss_1}

# SUPPLY DIP: 3 mV low from 5 ns into each Test step to its end
proc supply_at {t} {
    set pwl [calbench::supply_pwl {{test 100.0}} 300]
    regexp {pwl\((.*)\)} $pwl -> body
    set last 1.2
    foreach {time level} $body {
        set time [string trimright $time n]
        if {$time > $t} break
        set last $level
    }
    return $last
}
near supply_before {supply_at 104.0} 1.2 1e-9
near supply_dipped {supply_at 110.0} 1.197 1e-9
near supply_after {supply_at 121.0} 1.2 1e-9

# INJECTED NOISE: seeded, held values with the asked rms
proc held_rms {sigma seed} {
    expr {srand($seed)}
    set pwl [calbench::noise_pwl $sigma 40000]
    regexp {pwl\((.*)\)} $pwl -> body
    set sum 0.0
    set count 0
    foreach {time level} [lrange $body 2 end] {
        incr count
        set sum [expr {$sum + $level * $level}]
    }
    return [expr {sqrt($sum / $count)}]
}
near noise_rms {held_rms 1e-6 7} 1e-6 0.05e-6
same noise_seeded {expr {[calbench::noise_pwl 1e-6 100] eq [expr {srand(3)}; calbench::noise_pwl 1e-6 100]}} 0
same noise_repeats {expr {[expr {srand(3)}; calbench::noise_pwl 1e-6 100] eq [expr {srand(3)}; calbench::noise_pwl 1e-6 100]}} 1

# SETUP
set saved [array get ::env SIGNOFF_*]
unset -nocomplain ::env(SIGNOFF_DIR)
fails setup_missing {calbench::setup}
array set ::env $saved
