source scripts/measure.tcl

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "detector.tcl: SIGNOFF_DIR is not set"
    exit 1
}

# Null to search level, in seconds from the start of the 16 dB search
set windows {{27e-9 45e-9}}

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
