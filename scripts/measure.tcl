# Measurement arithmetic shared by the bench post scripts and the model.

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# INPUT

# Rows of numbers from an ngspice wrdata file or any whitespace table.
proc measure::read_columns {path {columns 0}} {
    if {![file exists $path]} {
        error "measure: $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set row {}
        foreach word $line {
            if {![regexp $number $word]} {
                error "measure: $path has a garbled value '$word'"
            }
            lappend row [expr {double($word)}]
        }
        if {$columns == 0} {
            set columns [llength $row]
        }
        if {[llength $row] != $columns} {
            error "measure: $path has a row of [llength $row] columns, expected $columns"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "measure: $path holds no data"
    }
    return $rows
}

# COMPLEX VALUES

proc measure::mag_db {re im} {
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude <= 0.0} {
        error "measure: zero magnitude has no dB value"
    }
    return [expr {20.0 * log10($magnitude)}]
}

proc measure::phase_deg {re im} {
    variable pi
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

# Into (-180, 180].
proc measure::wrap_deg {x} {
    set y [expr {fmod($x + 180.0, 360.0)}]
    if {$y <= 0.0} {
        set y [expr {$y + 360.0}]
    }
    return [expr {$y - 180.0}]
}

# STATE STATISTICS

proc measure::check_states {values} {
    if {[llength $values] != 64} {
        error "measure: expected 64 states, got [llength $values]"
    }
}

# RMS over codes 1 to 63 of the insertion phase relative to code 0.
proc measure::phase_rms_deg {phases} {
    check_states $phases
    set reference [lindex $phases 0]
    set sum 0.0
    for {set code 1} {$code < 64} {incr code} {
        set error [wrap_deg [expr {[lindex $phases $code] - $reference}]]
        set sum [expr {$sum + $error * $error}]
    }
    return [expr {sqrt($sum / 63.0)}]
}

# RMS over all 64 codes of the relative attenuation less its nominal.
proc measure::amp_rms_db {gains_db step_db} {
    check_states $gains_db
    set reference [lindex $gains_db 0]
    set sum 0.0
    for {set code 0} {$code < 64} {incr code} {
        set error [expr {$reference - [lindex $gains_db $code] - $step_db * $code}]
        set sum [expr {$sum + $error * $error}]
    }
    return [expr {sqrt($sum / 64.0)}]
}

# Worst return loss, positive dB, from reflection magnitudes in dB.
proc measure::return_loss_db {mags_db} {
    if {[llength $mags_db] == 0} {
        error "measure: no reflection values"
    }
    set worst [lindex $mags_db 0]
    foreach value $mags_db {
        if {$value > $worst} {
            set worst $value
        }
    }
    return [expr {-$worst}]
}

# LARGE SIGNAL

# Input power where the gain has fallen 1 dB below that of the lowest input.
proc measure::p1db_dbm {pin_dbm pout_dbm} {
    if {[llength $pin_dbm] < 2 || [llength $pin_dbm] != [llength $pout_dbm]} {
        error "measure: P1dB needs two or more matching power pairs"
    }
    set last_pin [lindex $pin_dbm 0]
    set last_drop 0.0
    set small [expr {[lindex $pout_dbm 0] - $last_pin}]
    foreach pin [lrange $pin_dbm 1 end] pout [lrange $pout_dbm 1 end] {
        if {$pin <= $last_pin} {
            error "measure: input powers must rise"
        }
        set drop [expr {$small - ($pout - $pin)}]
        if {$drop >= 1.0} {
            return [expr {$last_pin + ($pin - $last_pin) * (1.0 - $last_drop) / ($drop - $last_drop)}]
        }
        set last_pin $pin
        set last_drop $drop
    }
    error "measure: no 1 dB compression up to [lindex $pin_dbm end] dBm"
}

# TRANSIENTS

# Time from the first sample to the last one outside +-tolerance of the final value.
proc measure::settle_ns {times values tolerance} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "measure: settling needs two or more matching samples"
    }
    if {$tolerance <= 0.0} {
        error "measure: settling tolerance must be positive"
    }
    set final [lindex $values end]
    set start [lindex $times 0]
    set settled $start
    foreach time $times value $values {
        if {abs($value - $final) > $tolerance} {
            set settled $time
        }
    }
    return [expr {($settled - $start) * 1e9}]
}

# TRIM

# Code whose attenuation lies nearest the nominal.
proc measure::nearest_code {atten_db nominal_db} {
    if {[llength $atten_db] == 0} {
        error "measure: no codes"
    }
    set best 0
    set code 0
    foreach value $atten_db {
        if {abs($value - $nominal_db) < abs([lindex $atten_db $best] - $nominal_db)} {
            set best $code
        }
        incr code
    }
    return $best
}

# Error of a trimmed bit from the losses of its two states.
proc measure::bit_error_db {loss_on_db loss_off_db nominal_db} {
    return [expr {abs($loss_on_db - $loss_off_db - $nominal_db)}]
}
