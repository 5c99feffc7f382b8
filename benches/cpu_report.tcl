# CPU time of every bench run that signoff left under a build folder, from ngspice's own figure.

namespace eval cpureport {}

# Sum of the 'Total analysis time' lines of one ngspice log. ngspice's figure is CPU time,
# and it grows through one circuit until a reset, so every deck prints it once before
# each reset and once at its end. Empty when the log has none.
proc cpureport::log_seconds {text} {
    set total ""
    foreach {line number} [regexp -all -inline -line {^\s*Total analysis time \(seconds\) = (\S+)\s*$} $text] {
        if {![string is double -strict $number] || $number < 0.0} {
            error "cpureport: garbled CPU figure '$number'"
        }
        set total [expr {($total eq "" ? 0.0 : $total) + $number}]
    }
    return $total
}

# Sum over the logs of one run folder: the deck's own log and those of the decks that a
# command bench ran there. Empty when none has a figure.
proc cpureport::run_seconds {folder} {
    set total ""
    foreach path [lsort [glob -nocomplain -directory $folder *.log]] {
        set handle [open $path r]
        set seconds [log_seconds [read $handle]]
        close $handle
        if {$seconds ne ""} {
            set total [expr {($total eq "" ? 0.0 : $total) + $seconds}]
        }
    }
    return $total
}

# Run folders below root: every folder that holds the log or the command line of a run.
# signoff names them run.log for a deck and command.log for a command bench.
proc cpureport::runs {root} {
    set out {}
    foreach path [lsort [glob -nocomplain -directory $root -type d *]] {
        if {[llength [glob -nocomplain -directory $path run.log run.log.cmd command.log command.log.cmd]]} {
            lappend out $path
        }
        lappend out {*}[runs $path]
    }
    return $out
}

# Rows of bench, run and seconds (or 'missing'), then one total row for each bench.
proc cpureport::table {root} {
    set rows {}
    set totals [dict create]
    foreach folder [runs $root] {
        set bench [file tail [file dirname $folder]]
        set run [file tail $folder]
        set seconds [run_seconds $folder]
        if {$seconds eq ""} {
            lappend rows [list $bench $run missing]
            dict lappend totals $bench missing
        } else {
            lappend rows [list $bench $run [format %.1f $seconds]]
            dict lappend totals $bench $seconds
        }
    }
    dict for {bench values} $totals {
        set sum 0.0
        set missing 0
        foreach value $values {
            if {$value eq "missing"} { incr missing } else { set sum [expr {$sum + $value}] }
        }
        lappend rows [list $bench total "[format %.1f [expr {$sum / 60.0}]] min, [llength $values] runs, $missing missing"]
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || ![file isdirectory [lindex $argv 0]]} {
        puts stderr "usage: tclsh benches/cpu_report.tcl BUILD_FOLDER"
        exit 2
    }
    set rows [cpureport::table [lindex $argv 0]]
    if {[llength $rows] == 0} {
        puts "CPU: no bench runs under [lindex $argv 0], every figure missing"
        exit 1
    }
    set sum 0.0
    set missing 0
    foreach row $rows {
        lassign $row bench run seconds
        if {$run eq "total"} continue
        if {$seconds eq "missing"} { incr missing } else { set sum [expr {$sum + $seconds}] }
    }
    puts "CPU time of each bench run, ngspice's own figure in seconds"
    foreach row $rows {
        puts [format "%-14s %-20s %s" {*}$row]
    }
    puts [format "all runs: %.1f core-minutes where known, %d runs missing" [expr {$sum / 60.0}] $missing]
}
