# The resolution arithmetic of benches/comparator.sp, run in ngspice on figures with known answers.

proc resolution_block {} {
    set handle [open benches/comparator.sp]
    set text [read $handle]
    close $handle
    set start [string first "\n* RESOLUTION\n" $text]
    set stop [string first "\n* FIGURES\n" $text]
    if {$start < 0 || $stop < $start} {
        error "no RESOLUTION block in benches/comparator.sp"
    }
    return [string range $text $start $stop]
}

# Runs the block with the given figures and returns {resolve_16 resolve_8 resolved} in uV.
proc comparator_resolution {figures} {
    file mkdir build/tests
    set deck build/tests/comparator_resolution.sp
    set lines [list "comparator resolution arithmetic" "vone one 0 1" "rone one 0 1" ".control" "op"]
    dict for {name value} $figures {
        lappend lines "set $name = \"$value\""
    }
    lappend lines [resolution_block]
    lappend lines {echo result = $&resolve_16_uv $&resolve_8_uv $&resolved} ".endc" ".end"
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    catch {exec ngspice -b $deck 2>@1} output
    if {[regexp -line {^Error} $output] || ![regexp -line {^result = (\S+) (\S+) (\S+)} $output -> a b c]} {
        error "ngspice did not give the resolution: $output"
    }
    return [list $a $b $c]
}

set figures {
    slope16 100 trip16 100e-6 step_high16 1.2e-3 step_low16 -1.0e-3
    decision_high16 1 decision_low16 0 ok16 1
    slope8 80 trip8 -50e-6 step_high8 2e-3 step_low8 -2e-3
    decision_high8 1 decision_low8 0 ok8 1
    latch_offset 5e-3 hysteresis 1e-3
}

# 16 dB: 100 + 5000 / 100 + 1000 / 200 uV; 8 dB: |-50 + 5000 / 80| + 1000 / 160 uV
near comparator_known_16 {lindex [comparator_resolution $figures] 0} 155.0 1e-3
near comparator_known_8 {lindex [comparator_resolution $figures] 1} 18.75 1e-3
near comparator_worst {lindex [comparator_resolution $figures] 2} 155.0 1e-3

# the latch offset keeps its sign, which moves the worst search to the 8 dB one
set negative_offset_figures [dict replace $figures latch_offset -5e-3]
near comparator_sign_16 {lindex [comparator_resolution $negative_offset_figures] 0} 55.0 1e-3
near comparator_sign_worst {lindex [comparator_resolution $negative_offset_figures] 2} 118.75 1e-3

# a decision on the wrong side of the trip point, or cmp left high, fails its search
set wrong_figures [dict replace $figures decision_low16 1]
near comparator_wrong_side {lindex [comparator_resolution $wrong_figures] 2} 1e4 1e-3
set stuck_figures [dict replace $figures ok8 0]
near comparator_cmp_stuck {lindex [comparator_resolution $stuck_figures] 1} 1e4 1e-3

# a figure the bench did not produce must stop the arithmetic
fails comparator_missing_offset {comparator_resolution [dict remove $figures latch_offset]}
