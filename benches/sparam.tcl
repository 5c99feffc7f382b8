source [file join [file dirname [info script]] .. scripts measure.tcl]

set dir $env(SIGNOFF_DIR)
set bits {0.5 1 2 4 8 16}
set names {05 1 2 4 8 16}
set cells {bt05 bt1 bt2 bt4 pi8 pi16}

# READ
# Each row is f, S11, S21 and S22, each as f re im.
proc load {path} {
    set rows [measure::read_columns $path 9]
    if {[llength $rows] < 5} {
        error "sparam: $path holds [llength $rows] frequencies, expected at least 5"
    }
    return $rows
}

proc s21_db {rows index} {
    set row [lindex $rows $index]
    return [measure::mag_db [lindex $row 4] [lindex $row 5]]
}

proc s21_deg {rows index} {
    set row [lindex $rows $index]
    return [measure::phase_deg [lindex $row 4] [lindex $row 5]]
}

for {set code 0} {$code < 64} {incr code} {
    set state($code) [load [file join $dir sp_$code]]
}
foreach trim {t8_0 t8_7 t16_0 t16_7} {
    set state($trim) [load [file join $dir sp_$trim]]
}

set frequencies {}
foreach row $state(0) {
    lappend frequencies [lindex $row 0]
}
set count [llength $frequencies]
foreach key [array names state] {
    if {[llength $state($key)] != $count} {
        error "sparam: state $key has [llength $state($key)] frequencies, expected $count"
    }
    foreach row $state($key) frequency $frequencies {
        if {abs([lindex $row 0] - $frequency) > 1.0} {
            error "sparam: state $key is on another frequency grid"
        }
    }
}
set center -1
for {set index 0} {$index < $count} {incr index} {
    if {abs([lindex $frequencies $index] - 20e9) < 1.0} {
        set center $index
    }
}
if {$center < 0} {
    error "sparam: 20 GHz is not among the frequencies"
}

# INSERTION LOSS AND BITS AT 20 GHZ
set reference [s21_db $state(0) $center]
puts [format "il_ref_db = %.4f" [expr {-$reference}]]

set small_error 0.0
foreach bit $bits name $names position {0 1 2 3 4 5} {
    set value [expr {$reference - [s21_db $state([expr {1 << $position}]) $center]}]
    puts [format "bit%s_db = %.4f" $name $value]
    if {$position < 4} {
        set small_error [expr {$small_error + $value - $bit}]
    }
}
puts [format "small_bits_error_db = %.4f" [expr {abs($small_error)}]]

# PHASE
set worst_rms 0.0
for {set index 0} {$index < $count} {incr index} {
    set phases {}
    for {set code 0} {$code < 64} {incr code} {
        lappend phases [s21_deg $state($code) $index]
    }
    set rms [measure::phase_rms_deg $phases]
    if {$rms > $worst_rms} {
        set worst_rms $rms
    }
}
puts [format "phase_rms_deg = %.4f" $worst_rms]

foreach cell $cells position {0 1 2 3 4 5} {
    set worst 0.0
    for {set index 0} {$index < $count} {incr index} {
        set relative [measure::wrap_deg [expr {[s21_deg $state([expr {1 << $position}]) $index] - [s21_deg $state(0) $index]}]]
        if {abs($relative) > $worst} {
            set worst [expr {abs($relative)}]
        }
    }
    puts [format "phase_%s_deg = %.4f" $cell $worst]
}

# RETURN LOSS
set inputs {}
set outputs {}
foreach key [array names state] {
    foreach row $state($key) {
        lappend inputs [measure::mag_db [lindex $row 1] [lindex $row 2]]
        lappend outputs [measure::mag_db [lindex $row 7] [lindex $row 8]]
    }
}
puts [format "rl_in_db = %.4f" [measure::return_loss_db $inputs]]
puts [format "rl_out_db = %.4f" [measure::return_loss_db $outputs]]

# TRIM REACH
# Distance by which the end codes reach past the nominal, least of both Pi cells.
set margin {}
foreach cell {8 16} position {4 5} {
    set low [expr {$reference - [s21_db $state(t${cell}_0) $center]}]
    set high [expr {$reference - [s21_db $state(t${cell}_7) $center]}]
    puts [format "trim%s_low_db = %.4f" $cell $low]
    puts [format "trim%s_high_db = %.4f" $cell $high]
    lappend margin [expr {$cell - $low}] [expr {$high - $cell}]
}
puts [format "trim_margin_db = %.4f" [tcl::mathfunc::min {*}$margin]]
