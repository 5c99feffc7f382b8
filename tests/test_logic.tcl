# Directed logic checks in Icarus; each PASS or FAIL line of the bench is one case.

file mkdir build/tests
if {[catch {exec iverilog -g2012 -Wall -o build/tests/tb_prephase_cal.vvp rtl/prephase_cal.sv tests/logic/tb_prephase_cal.sv 2>@1} message]} {
    harness::report logic_compile 0 $message
} else {
    set output [exec vvp -n build/tests/tb_prephase_cal.vvp]
    set cases 0
    foreach line [split $output \n] {
        if {[regexp {^(PASS|FAIL) (.*)$} $line -> verdict name]} {
            harness::report "logic: $name" [expr {$verdict eq "PASS"}] "the bench printed FAIL"
            incr cases
        }
    }
    same logic_bench_ran {expr {$cases >= 40 && [regexp {(?n)^failures = 0$} $output]}} 1
}

# SIZE
# Generic cells after yosys synth, against the architecture's 250
proc logic_cells {} {
    set log [exec yosys -q -p "read_slang rtl/prephase_cal.sv; synth -top prephase_cal; tee -o build/tests/prephase_cal_stat.txt stat" 2>@1]
    set handle [open build/tests/prephase_cal_stat.txt r]
    set text [read $handle]
    close $handle
    if {![regexp {(?n)^\s*([0-9]+)\s+cells\s*$} $text -> cells]} {
        error "no cell count in the yosys statistics"
    }
    return $cells
}
same logic_under_250_cells {expr {[logic_cells] < 250}} 1
