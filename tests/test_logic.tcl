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
    same logic_bench_ran {expr {$cases >= 20 && [string match "*failures = *" $output]}} 1
}
