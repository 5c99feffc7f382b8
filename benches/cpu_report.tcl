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

# DEVICE COUNT

# Transistors and rppd of one subcircuit, its instances expanded, from SPICE netlist
# texts. An instance counts once whatever its m, because ngspice evaluates a device's
# model once for all its copies. Instances of the kit's other devices count nowhere; an
# instance of a subcircuit that no text defines is an error. xschem writes the leaf cells
# as top-level netlists whose .subckt and .ends lines are commented out with '**'.
proc cpureport::devices {texts top} {
    set bodies [dict create]
    foreach text $texts {
        set text [regsub -all {\n\+} $text " "]
        set inside ""
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} [string tolower [regsub {^\*\*(\.subckt|\.ends)} $line {\1}]]]
            if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
            switch -- [lindex $words 0] {
                .subckt { set inside [lindex $words 1]; dict set bodies $inside {} }
                .ends { set inside "" }
                default {
                    if {$inside ne "" && [string index [lindex $words 0] 0] eq "x"} {
                        set cell ""
                        foreach word [lrange $words 1 end] {
                            if {[string first = $word] >= 0} break
                            set cell $word
                        }
                        dict lappend bodies $inside $cell
                    }
                }
            }
        }
    }
    return [count_cell $bodies [string tolower $top]]
}

proc cpureport::count_cell {bodies cell} {
    if {![dict exists $bodies $cell]} {
        error "cpureport: no subcircuit $cell in the netlists"
    }
    set transistors 0
    set resistors 0
    foreach child [dict get $bodies $cell] {
        switch -- $child {
            sg13_lv_nmos - sg13_lv_pmos { incr transistors }
            rppd { incr resistors }
            cap_cmim - cparasitic {}
            default {
                lassign [count_cell $bodies $child] more_transistors more_resistors
                incr transistors $more_transistors
                incr resistors $more_resistors
            }
        }
    }
    return [list $transistors $resistors]
}

# Cores and processor of this machine, for the CPU figures. A run under signoff may see
# one core through its affinity, so the count is of every core the machine has.
proc cpureport::machine {} {
    set cores [string trim [exec nproc --all]]
    set processor unknown
    if {![catch {open /proc/cpuinfo r} handle]} {
        regexp -line {^model name\s*:\s*(.+)$} [read $handle] -> processor
        close $handle
    }
    return "$cores cores, [string trim $processor]"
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
    puts "machine: [cpureport::machine]"

    # The whole circuit as the long transients simulate it
    set texts {}
    foreach path [concat [lsort [glob -nocomplain build/xschem/*.spice]] [lsort [glob -nocomplain spice/*.spice]]] {
        set handle [open $path r]
        lappend texts [read $handle]
        close $handle
    }
    lassign [cpureport::devices $texts prephase_analog] transistors resistors
    puts "whole circuit: $transistors transistors, $resistors rppd"
}
