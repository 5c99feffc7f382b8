# First decision of the calibrate transient at CI's solver settings, and again with half
# the time step at reltol 1e-4 or a tenth of CI's reltol, whichever is tighter.

source [file join [file dirname [file normalize [info script]]] calibration.tcl]

# A tenth of half a trim step, 0.41 mV at 12 mV of envelope
set limit_uv 41.0

calbench::setup
set noise [calbench::node_noise]

# Both runs draw the same injected noise
expr {srand($calbench::seed)}
set usual [calbench::transient accuracy_ci 0 4 4 $noise -decisions 1]
expr {srand($calbench::seed)}
set fine_reltol [expr {min(1e-4, $calbench::reltol / 10.0)}]
set fine_step_ps [expr {$calbench::step_ps / 2.0}]
set fine [calbench::transient accuracy_fine 0 4 4 $noise -decisions 1 \
    -reltol $fine_reltol -step_ps $fine_step_ps]

set usual_uv [expr {[lindex [dict get $usual held_v] 0] * 1e6}]
set fine_uv [expr {[lindex [dict get $fine held_v] 0] * 1e6}]
set change_uv [expr {abs($usual_uv - $fine_uv)}]

puts "CI: reltol $calbench::reltol, $calbench::method, step $calbench::step_ps ps. Fine: reltol $fine_reltol, step $fine_step_ps ps."
puts "Decision at the first latch: CI [dict get $usual decisions], fine [dict get $fine decisions]"
puts "held_ci_uv = [format %.2f $usual_uv]"
puts "held_fine_uv = [format %.2f $fine_uv]"
puts "held_change_uv = [format %.2f $change_uv]"
puts "agree = [expr {$change_uv <= $limit_uv && [dict get $usual decisions] eq [dict get $fine decisions]}]"
