# Schedule, control levels, readings, injected noise and decks of the whole-circuit benches.

source benches/calibration.tcl
set ::env(SIGNOFF_VDD) 1.2
set calbench::vdd 1.2

# SCHEDULE: reset at 10 ns, busy from the rising edge at 15 ns, 36 clocks a search
proc step_start {mode index} {
    lindex [lindex [calbench::schedule $mode] 2] $index 1
}
same schedule_mode1_span {lrange [calbench::schedule 1] 0 1} {15.0 375.0}
same schedule_mode0_span {lrange [calbench::schedule 0] 0 1} {15.0 735.0}
same schedule_first_test {step_start 1 3} 145.0
same schedule_first_ref {step_start 1 2} 115.0
same schedule_second_null {step_start 1 4} 175.0
same schedule_second_ref {step_start 1 5} 215.0
same schedule_second_wake {lindex [lindex [calbench::schedule 0] 2 10] 0} wake
same schedule_second_wake_start {step_start 0 10} 375.0
same schedule_steps {llength [lindex [calbench::schedule 0] 2]} 20

# CONTROL LEVELS: att 16 is bit 4 alone, codes are LSB first and active low
same levels_att16 {dict get [calbench::levels 16 4 3 4 4] att4} 1.2
same levels_att16_low {dict get [calbench::levels 16 4 3 4 4] att0} 0
same levels_arm_b_lsb {dict get [calbench::levels 16 4 3 4 4] t8b0_b} 0
same levels_arm_a_msb {dict get [calbench::levels 16 4 3 4 4] t8a2_b} 0
same levels_arm_a_lsb {dict get [calbench::levels 16 4 3 4 4] t8a0_b} 1.2

# READINGS
near value_plain {calbench::value "x\nloss_3 = 1.2500e+00\n" loss_3} 1.25 1e-12
near value_neighbour {calbench::value "loss_13 = 9\nloss_1 = 2\n" loss_1} 2.0 1e-12
near value_echo_exponent {calbench::value "tau_0 = 9.99919E-10\n" tau_0} 9.99919e-10 1e-16
fails value_missing {calbench::value "loss_2 = 1\n" loss_1}
fails value_garbled {calbench::value "loss_1 = nan\n" loss_1}

# SUPPLY DIP: 3 mV low from 5 ns into each Test step to its end, across the latch at 25 ns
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
near supply_at_latch {supply_at 125.5} 1.197 1e-9
near supply_after {supply_at 131.0} 1.2 1e-9

# INJECTED NOISE: seeded, held values with the asked rms
proc held_rms {sigma seed hold} {
    expr {srand($seed)}
    set pwl [calbench::noise_pwl $sigma 40000 $hold]
    regexp {pwl\((.*)\)} $pwl -> body
    set sum 0.0
    set count 0
    foreach {time level} [lrange $body 2 end] {
        incr count
        set sum [expr {$sum + $level * $level}]
    }
    return [expr {sqrt($sum / $count)}]
}
proc pwl_times {pwl} {
    regexp {pwl\((.*)\)} $pwl -> body
    set out {}
    foreach {time level} $body {
        lappend out [string trimright $time n]
    }
    return $out
}
near noise_rms {held_rms 1e-6 7 4.0} 1e-6 0.05e-6
same noise_seeded {expr {[calbench::noise_pwl 1e-6 100 4.0] eq [expr {srand(3)}; calbench::noise_pwl 1e-6 100 4.0]}} 0
same noise_repeats {expr {[expr {srand(3)}; calbench::noise_pwl 1e-6 100 4.0] eq [expr {srand(3)}; calbench::noise_pwl 1e-6 100 4.0]}} 1
same noise_hold_spacing {lrange [pwl_times [calbench::noise_pwl 1e-6 10 2.0]] 1 4} {1.950 2.050 3.950 4.050}
same noise_short_hold_rising {
    set times [pwl_times [calbench::noise_pwl 1e-6 5 0.2]]
    set ok 1
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] { if {$b <= $a} { set ok 0 } }
    set ok
} 1

# NOISE SIZE: sqrt(2 tau / T) restores the node's low-frequency density
near noise_current_hold_tau {calbench::noise_current 100e-6 1e4 2e-9 2.0} 1.41421e-8 1e-12
near noise_current_short_hold {calbench::noise_current 100e-6 1e4 2e-9 0.5} 2.82843e-8 1e-12
near noise_current_large_node {calbench::noise_current 100e-6 2e4 2e-9 2.0} 7.07107e-9 1e-12
fails noise_current_garbled {calbench::noise_current nan 1e4 2e-9 2.0}
fails noise_current_no_resistance {calbench::noise_current 100e-6 0 2e-9 2.0}
near noise_hold_tau {calbench::noise_hold 3e-9} 3.0 1e-9
near noise_hold_least {calbench::noise_hold 1e-11} 0.2 1e-9
near noise_hold_most {calbench::noise_hold 1e-6} 50.0 1e-9
fails noise_hold_negative {calbench::noise_hold -1e-9}
fails noise_hold_garbled {calbench::noise_hold 2e-9x}

# WAKE NODE: the switch on the detector gate whose gate is wake, in the detector alone
set netlist {
.subckt comparator det tap rep hold nulling latch cal_en cmp VDD VSS
XM1 held wake gate VSS sg13_lv_nmos w=1u l=0.13u
.ends comparator
.subckt detector rf det rep wake range cal_en VDD VSS
XM4 load wake gate VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM5 gate wake_b load VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM9 rgate wake rload VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends detector
}
same wake_node_drain {calbench::wake_node $netlist gate} load
same wake_node_source {calbench::wake_node $netlist rgate} rload
fails wake_node_missing {calbench::wake_node $netlist shunt}
fails wake_node_other_cell {calbench::wake_node [string map {detector detector_old} $netlist] gate}

# CODES FROM DECISIONS
same decided_mode1 {calbench::decided_codes {1 0 1}} 5
same decided_mode0 {calbench::decided_codes {0 1 1 1 0 0}} {3 4}
fails decided_partial {calbench::decided_codes {1 0}}
fails decided_garbled {calbench::decided_codes {1 x 0}}

# DECKS
set saved [array get ::env SIGNOFF_*]
set ::env(SIGNOFF_HEADER) /nowhere/header.spice
set ::env(SIGNOFF_NETLIST) /nowhere/cells.spice
set noise {{1e-4 1e4 2e-9} {5e-5 2e4 1e-7}}
proc deck_lines {built pattern} {
    llength [lsearch -all -regexp [split [dict get $built deck] \n] $pattern]
}
set mode1 [calbench::transient_deck 1 3 4 $noise prephase_cal.vvp]
same deck_mode1_decisions {deck_lines $mode1 {^meas tran held_([0-9]+) avg held_diff from=window_\1 to=latch_\1$}} 3
same deck_mode1_stop {dict get $mode1 stop} 380.0
same deck_latch_window {deck_lines $mode1 {^let window_2 = latch_2 - 1e-9$}} 1
same deck_mode1_busy_end {deck_lines $mode1 {^meas tran busy_end }} 1
same deck_hold_in_top {deck_lines $mode1 {^xdut .* cal_en wake nulling hold range latch cmp det rep tap vdd 0 prephase_analog$}} 1
same deck_hold_from_logic {deck_lines $mode1 {^aout \[.* d_nulling d_hold d_range d_latch\] \[.* nulling hold range latch\] dac$}} 1
same deck_no_track {deck_lines $mode1 {track}} 0
same deck_port_caps {deck_lines $mode1 {^(cin rfin_pad rfin|cout rfout rfout_pad) 2p$}} 2
same deck_noise_at_loads {deck_lines $mode1 {^inoise[01] 0 xdut\.xdet\.r?load pwl\(}} 2
same deck_no_noise_at_det {deck_lines $mode1 {^i\S* 0 (det|tap) }} 0
same deck_dip_in_tests {regexp -all {n 1.197} [lindex [split [dict get $mode1 deck] \n] [lsearch -regexp [split [dict get $mode1 deck] \n] {^vdd supply}]]} 6
same deck_cmp_read {deck_lines $mode1 {^meas tran cmp_2 find v\(cmp\) at=375.0n$}} 1
set mode0 [calbench::transient_deck 0 4 4 $noise prephase_cal.vvp]
same deck_mode0_decisions {deck_lines $mode0 {^meas tran held_[0-9]+ }} 6
set first [calbench::transient_deck 0 4 4 $noise prephase_cal.vvp -decisions 1 -reltol 1e-4 -step_ps 1.25]
same deck_first_decision {deck_lines $first {^meas tran held_0 }} 1
same deck_first_stop {dict get $first stop} 176.0
same deck_first_no_busy_end {deck_lines $first {busy_end}} 0
same deck_fine_reltol {deck_lines $first {^\.option reltol=1e-4 method=}} 1
same deck_fine_step {deck_lines $first {^tran 1.25p 176.0n 0 1.25p$}} 1
same deck_cpu_figure {deck_lines $first {^rusage time$}} 1
set slice [calbench::transient_deck 0 4 4 $noise prephase_cal.vvp -slice_ns 10]
same deck_slice_stop {dict get $slice stop} 25.0
same deck_slice_no_decision {deck_lines $slice {^meas tran (held|cmp|latch)_}} 0
same deck_slice_no_codes {deck_lines $slice {busy_end|level_}} 0
fails deck_slice_past_end {calbench::transient_deck 1 3 4 $noise prephase_cal.vvp -slice_ns 400}
fails deck_slice_garbled {calbench::transient_deck 1 3 4 $noise prephase_cal.vvp -slice_ns 1x}
fails deck_too_many_decisions {calbench::transient_deck 1 3 4 $noise prephase_cal.vvp -decisions 4}
fails deck_noise_count {calbench::transient_deck 1 3 4 [lrange $noise 0 0] prephase_cal.vvp}
set noise_deck [calbench::noise_deck {{gate load} {rgate rload} {pload_held pload}}]
same noise_deck_bleeders {llength [regexp -all -inline -line {^rbleed_r?gate xdut\.xdet\.r?gate xdut\.xdet\.r?load 1g$} $noise_deck]} 2
same noise_deck_bias_bleeder {regexp -line {^rbleed_pload_held xdut\.xdet\.pload_held xdut\.xdet\.pload 1g$} $noise_deck} 1
same noise_deck_plots {llength [regexp -all -inline -line {^setplot noise[24]$} $noise_deck]} 2
same noise_deck_sparse {regexp -line {^\.option sparse$} $noise_deck} 1
same noise_deck_trims_code0 {llength [regexp -all -inline -line {^vt(?:8|16)[ab][012]_b t\S+ 0 dc 1.2$} $noise_deck]} 12
same noise_deck_att31 {list [regexp -line {^vatt4 att4 0 dc 1.2$} $noise_deck] [regexp -line {^vatt5 att5 0 dc 0$} $noise_deck]} {1 1}
same noise_deck_nulling_on {regexp -line {^vnulling nulling 0 dc 1.2$} $noise_deck} 1
array set ::env $saved

# SETUP
set saved [array get ::env SIGNOFF_*]
unset -nocomplain ::env(SIGNOFF_DIR)
fails setup_missing {calbench::setup}
array set ::env $saved
