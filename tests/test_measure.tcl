source scripts/measure.tcl

# READING TABLES
same read_good {llength [measure::read_columns tests/cases/wrdata_good.txt 5]} 2
near read_value {lindex [measure::read_columns tests/cases/wrdata_good.txt] 1 2} -0.21 1e-12
fails read_missing {measure::read_columns tests/cases/no_such_file.txt}
fails read_garbled {measure::read_columns tests/cases/wrdata_garbled.txt}
fails read_short_row {measure::read_columns tests/cases/wrdata_short_row.txt}
fails read_empty {measure::read_columns tests/cases/wrdata_empty.txt}
fails read_wrong_width {measure::read_columns tests/cases/wrdata_good.txt 7}

# COMPLEX VALUES
near mag_half {measure::mag_db 0.5 0.0} -6.0206 1e-4
near mag_diagonal {measure::mag_db 0.3 -0.4} -6.0206 1e-4
fails mag_zero {measure::mag_db 0.0 0.0}
near phase_up {measure::phase_deg 0.0 1.0} 90.0 1e-9
near phase_down {measure::phase_deg 0.0 -1.0} -90.0 1e-9
near wrap_over {measure::wrap_deg 190.0} -170.0 1e-9
near wrap_under {measure::wrap_deg -190.0} 170.0 1e-9
near wrap_half_turn {measure::wrap_deg 540.0} 180.0 1e-9

# RMS PHASE ERROR
proc phases_with {reference errors} {
    set out [list $reference]
    foreach error $errors { lappend out [expr {$reference + $error}] }
    return $out
}
near phase_rms_constant {measure::phase_rms_deg [phases_with 10.0 [lrepeat 63 2.0]]} 2.0 1e-9
near phase_rms_sign {measure::phase_rms_deg [phases_with 10.0 [lrepeat 63 -2.0]]} 2.0 1e-9
# one state off by 6.3 degrees: sqrt(6.3^2 / 63)
near phase_rms_single {measure::phase_rms_deg [phases_with 0.0 [concat [lrepeat 62 0.0] 6.3]]} [expr {6.3 / sqrt(63.0)}] 1e-9
# states across the +-180 cut are 2 degrees from the reference, not 358
near phase_rms_wrap {measure::phase_rms_deg [concat 179.0 [lrepeat 63 -179.0]]} 2.0 1e-9
fails phase_rms_count {measure::phase_rms_deg [lrepeat 63 0.0]}

# RMS AMPLITUDE ERROR
proc gains_with {step errors} {
    set out {}
    set code 0
    foreach error $errors {
        lappend out [expr {-1.5 - $step * $code - $error}]
        incr code
    }
    return $out
}
near amp_rms_ideal {measure::amp_rms_db [gains_with 0.5 [lrepeat 64 0.0]] 0.5} 0.0 1e-9
near amp_rms_offset {measure::amp_rms_db [gains_with 0.5 [concat 0.0 [lrepeat 63 0.2]]] 0.5} [expr {0.2 * sqrt(63.0 / 64.0)}] 1e-9
near amp_rms_negative {measure::amp_rms_db [gains_with 0.5 [concat 0.0 [lrepeat 63 -0.2]]] 0.5} [expr {0.2 * sqrt(63.0 / 64.0)}] 1e-9
# a step read as 0.25 dB instead of 0.5 dB must show as a large error
near amp_rms_wrong_step {measure::amp_rms_db [gains_with 0.5 [lrepeat 64 0.0]] 0.25} [expr {0.25 * sqrt((63.0 * 64.0 * 127.0 / 6.0) / 64.0)}] 1e-6
fails amp_rms_count {measure::amp_rms_db {0 1 2} 0.5}

# RETURN LOSS, WORST OF SEVERAL
same rl_worst_middle {measure::return_loss_db {-15.0 -9.5 -20.0}} 9.5
same rl_worst_first {measure::return_loss_db {-9.5 -20.0}} 9.5
same rl_worst_last {measure::return_loss_db {-20.0 -9.5}} 9.5
fails rl_empty {measure::return_loss_db {}}

# P1DB
proc compression {slope} {
    set pins {}
    set pouts {}
    for {set pin -10} {$pin <= 8} {incr pin} {
        lappend pins $pin
        lappend pouts [expr {$pin - 8.0 - ($pin > 0 ? $slope * $pin : 0.0)}]
    }
    return [list $pins $pouts]
}
near p1db_exact {measure::p1db_dbm {*}[compression 0.5]} 2.0 1e-9
near p1db_interpolated {measure::p1db_dbm {*}[compression 0.4]} 2.5 1e-9
fails p1db_none {measure::p1db_dbm {*}[compression 0.0]}
fails p1db_lengths {measure::p1db_dbm {0 1 2} {0 1}}
fails p1db_falling {measure::p1db_dbm {0 -1 -2} {0 -1 -3}}

# SETTLING
proc step_response {rising tau} {
    set times {}
    set values {}
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * 1e-11}]
        lappend times $t
        set decay [expr {exp(-$t / $tau)}]
        lappend values [expr {$rising ? 0.5 + 0.012 * (1.0 - $decay) : 0.5 + 0.012 * $decay}]
    }
    return [list $times $values]
}
# 1% of a 12 mV step after a 2 ns time constant: 2 ln(100) = 9.21 ns
near settle_rising {measure::settle_ns {*}[step_response 1 2e-9] 0.00012} 9.21 0.02
near settle_falling {measure::settle_ns {*}[step_response 0 2e-9] 0.00012} 9.21 0.02
near settle_slow {measure::settle_ns {*}[step_response 1 4e-9] 0.00012} 18.42 0.02
fails settle_tolerance {measure::settle_ns {0 1} {0 1} 0.0}
fails settle_lengths {measure::settle_ns {0 1 2} {0 1} 0.1}

# TRIM
same nearest_rising {measure::nearest_code {7.1 7.4 7.7 8.05 8.3} 8.0} 3
same nearest_falling {measure::nearest_code {8.9 8.6 8.3 7.98 7.7} 8.0} 3
fails nearest_empty {measure::nearest_code {} 8.0}
near bit_error_high {measure::bit_error_db 8.6 0.5 8.0} 0.1 1e-9
near bit_error_low {measure::bit_error_db 8.4 0.5 8.0} 0.1 1e-9
