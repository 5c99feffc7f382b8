source scripts/measure.tcl

# REF LEVEL AND DECISION NOISE
# Value of "name = value" in the deck's log, which must be a number
proc log_figure {text name} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![regexp $number $value]} {
        error "detector.tcl: no figure $name in the log"
    }
    return $value
}

# E at level dBm from E at two bracketing levels, on the local power law between them.
# A level more than 2 dB outside the bracket is not extrapolated.
proc envelope_at {level low_dbm low_mv high_dbm high_mv} {
    if {$low_mv <= 0.0 || $high_mv <= 0.0 || $high_dbm <= $low_dbm} {
        error "detector.tcl: envelopes $low_mv and $high_mv mV at $low_dbm and $high_dbm dBm"
    }
    if {$level < $low_dbm - 2.0 || $level > $high_dbm + 2.0} {
        error "detector.tcl: Ref level $level dBm outside $low_dbm to $high_dbm dBm"
    }
    set exponent [expr {log($high_mv / $low_mv) / log(10.0 ** (($high_dbm - $low_dbm) / 10.0))}]
    return [expr {$low_mv * 10.0 ** ($exponent * ($level - $low_dbm) / 10.0)}]
}

proc noise_percent {noise_uv envelope_mv} {
    if {$noise_uv <= 0.0 || $envelope_mv <= 0.0} {
        error "detector.tcl: noise $noise_uv uV against $envelope_mv mV"
    }
    return [expr {$noise_uv / ($envelope_mv * 1e3) * 100.0}]
}

# Port level of the Ref state for 0 dBm at RFIN: |S21| of the chain at 20 GHz in state att,
# trims at the power-up code, with the detector as its load and range as in that search.
proc ref_level_dbm {dir att range} {
    set handle [open [file join $dir run.sp] r]
    set header {}
    foreach line [split [read $handle] \n] {
        if {[string match ".include cells.spice*" $line]} break
        lappend header $line
    }
    close $handle
    set root [pwd]
    # The post calls ngspice itself, so the kit's compact models are loaded here
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines [list "Ref state loss" ".control"]
    foreach model {psp103 psp103_nqs r3_cmc} {
        lappend lines "pre_osdi [file join $osdi $model.osdi]"
    }
    lappend lines ".endc" {*}[lrange $header 1 end] ".include cells.spice"

    # The run's cells.spice holds the calibration blocks alone, so the chain's cells come from
    # their schematic netlists, with the subcircuit lines that xschem leaves commented out
    foreach cell {bt05 bt1 bt2 bt4 pi8 pi16 swdrv trimdrv} {
        set handle [open [file join $root build xschem $cell.spice] r]
        foreach line [split [read $handle] \n] {
            if {[regexp {^\*\*(\.subckt|\.ends)(.*)$} $line -> keyword rest]} {
                lappend lines "$keyword$rest"
            } elseif {$line ne ".end"} {
                lappend lines $line
            }
        }
        close $handle
    }
    lappend lines ".include $root/spice/ind_q10.spice" ".include $root/spice/chain.spice" "vvdd vdd 0 {vdd}"
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "vatt$bit att$bit 0 [expr {($att >> $bit) & 1 ? {{vdd}} : 0}]"
    }
    foreach trim {t8a t8b t16a t16b} {
        lappend lines "v${trim}0 ${trim}0_b 0 {vdd}" "v${trim}1 ${trim}1_b 0 {vdd}" "v${trim}2 ${trim}2_b 0 0"
    }
    lappend lines "vrange range 0 [expr {$range ? {{vdd}} : 0}]" \
        "xchain rfin rfout att0 att1 att2 att3 att4 att5" \
        "+ t8a0_b t8a1_b t8a2_b t8b0_b t8b1_b t8b2_b t16a0_b t16a1_b t16a2_b t16b0_b t16b1_b t16b2_b vdd 0 chain" \
        "xdet rfout det rep 0 range 0 vdd 0 detector" \
        "vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50" "vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" "sp lin 1 20e9 20e9" "let gain = db(s_2_1)" "echo \"gain_db = \$&gain\"" ".endc" ".end"
    set deck [file join $dir ref_state_$att.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set log [exec ngspice -b $deck 2>@1]
    return [log_figure $log gain_db]
}

if {[info script] ne $::argv0} return

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "detector.tcl: SIGNOFF_DIR is not set"
    exit 1
}

# Null to search level, in seconds from the start of the 16 dB search
set windows {{65e-9 83e-9}}

# Samples are 50 ps apart, one RF period, and are averaged in blocks of 1 ns to remove the rectified ripple.
set block 20

# wrdata writes a time column before each vector
set rows [measure::read_columns [file join $env(SIGNOFF_DIR) settle.txt] 4]

proc block_average {times values block} {
    set block_times {}
    set block_values {}
    for {set first 0} {$first + $block <= [llength $values]} {incr first $block} {
        set last [expr {$first + $block - 1}]
        set sum 0.0
        foreach value [lrange $values $first $last] {
            set sum [expr {$sum + $value}]
        }
        lappend block_times [lindex $times $first]
        lappend block_values [expr {$sum / $block}]
    }
    return [list $block_times $block_values]
}

set worst_det 0.0
set worst_tap 0.0
foreach window $windows {
    lassign $window start stop
    set times {}
    set det {}
    set tap {}
    foreach row $rows {
        lassign $row time det_value - tap_value
        if {$time < $start - 1e-13 || $time > $stop + 1e-13} continue
        lappend times $time
        lappend det $det_value
        lappend tap $tap_value
    }
    if {[llength $times] < 10 * $block} {
        puts stderr "detector.tcl: [llength $times] samples between $start and $stop s"
        exit 1
    }

    # Tolerance is 1% of each node's own step, from the last value before the step.
    foreach node {det tap} values [list $det $tap] {
        set initial [lindex $values 0]
        lassign [block_average $times $values $block] block_times block_values
        set step [expr {abs([lindex $block_values end] - $initial)}]
        # The null to search step moves det and tap by tens of mV, so a step under 1 mV is a dead record.
        if {$step < 1e-3} {
            puts stderr "detector.tcl: no step between $start and $stop s"
            exit 1
        }
        set settle [measure::settle_ns $block_times $block_values [expr {0.01 * $step}]]
        if {$settle > [set worst_$node]} {
            set worst_$node $settle
        }
    }
}

puts "settle_det_ns = [format %.3f $worst_det]"
puts "settle_tap_ns = [format %.3f $worst_tap]"
puts "settle_ns = [format %.3f [expr {max($worst_det, $worst_tap)}]]"

# Decision noise of each search against E at its own Ref level
set handle [open [file join $env(SIGNOFF_DIR) run.log] r]
set log [read $handle]
close $handle
foreach search {16 8} att {31 15} range {0 1} low {-24 -16} high {-21 -13} {
    set level [ref_level_dbm $env(SIGNOFF_DIR) $att $range]
    set envelope [envelope_at $level $low [log_figure $log e_ref_low${search}_mv] \
        $high [log_figure $log e_ref_high${search}_mv]]
    set percent [noise_percent [log_figure $log decision_noise${search}_uv] $envelope]
    puts "ref_level${search}_dbm = [format %.2f $level]"
    puts "e_ref${search}_mv = [format %.3f $envelope]"
    puts "decision_noise${search}_pct = [format %.3f $percent]"
}
