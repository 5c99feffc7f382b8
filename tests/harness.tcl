# Small test harness: each case is a script whose result is compared, or which must fail.

namespace eval harness {
    variable passed 0
    variable failed 0
    variable misses {}
}

proc harness::report {name ok detail} {
    variable passed
    variable failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

# Result within tolerance of the expected number.
proc near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} result]} {
        harness::report $name 0 "raised '$result'"
    } elseif {![string is double -strict $result] || abs($result - $expected) > $tolerance} {
        harness::report $name 0 "got $result, expected $expected +- $tolerance"
    } else {
        harness::report $name 1 ""
    }
}

# Result equal to the expected string.
proc same {name script expected} {
    if {[catch {uplevel 1 $script} result]} {
        harness::report $name 0 "raised '$result'"
    } else {
        harness::report $name [expr {$result eq $expected}] "got '$result', expected '$expected'"
    }
}

# Script must raise an error.
proc fails {name script} {
    if {[catch {uplevel 1 $script} result]} {
        harness::report $name 1 ""
    } else {
        harness::report $name 0 "returned '$result' instead of failing"
    }
}

# A known miss: printed and listed, does not count as a failure.
proc miss {name reason} {
    lappend harness::misses "$name: $reason"
    puts "MISS  $name: $reason"
}

proc harness::finish {} {
    variable passed
    variable failed
    variable misses
    if {[llength $misses]} {
        puts "listed misses:"
        foreach line $misses { puts "  $line" }
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed ? 1 : 0}]
}
