source scripts/measure.tcl

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "detector.tcl: SIGNOFF_DIR is not set"
    exit 1
}

# Ref steps of the 16 dB and the 8 dB search, in seconds from the start of the run
set windows {{70e-9 130e-9} {240e-9 300e-9}}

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

set worst 0.0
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
    foreach values [list $det $tap] {
        set initial [lindex $values 0]
        lassign [block_average $times $values $block] block_times block_values
        set step [expr {abs([lindex $block_values end] - $initial)}]
        if {$step <= 0.0} {
            puts stderr "detector.tcl: no step between $start and $stop s"
            exit 1
        }
        set settle [measure::settle_ns $block_times $block_values [expr {0.01 * $step}]]
        if {$settle > $worst} {
            set worst $settle
        }
    }
}

puts "settle_ns = [format %.3f $worst]"
