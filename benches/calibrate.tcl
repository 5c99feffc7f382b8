# Full power-up calibration of the whole circuit on transistors, from reset in mode 0.

source [file join [file dirname [file normalize [info script]]] calibration.tcl]

calbench::setup
expr {srand($calbench::seed)}

# BIT VALUES AT EVERY CODE
lassign [calbench::bit_values] reference bit8 bit16
set nearest8 [measure::nearest_code $bit8 8.0]
set nearest16 [measure::nearest_code $bit16 16.0]

# NOISE AT THE LOAD NODES
set noise [calbench::node_noise]

# BOTH SEARCHES IN MODE 0
set result [calbench::transient calibrate_mode0 0 4 4 $noise]
lassign [dict get $result codes] trim8 trim16
set error8 [expr {abs([lindex $bit8 $trim8] - 8.0)}]
set error16 [expr {abs([lindex $bit16 $trim16] - 16.0)}]

puts "Noise injected at the load nodes of detector and replica is an estimate from .noise, since devices are silent in a transient."
puts "Decisions, MSB first: [join [dict get $result decisions] { }]"
puts "held - det at each latch: [calbench::held_text $result]"
puts "reference_loss_db = [format %.3f $reference]"
puts "trim8_code = $trim8"
puts "nearest8_code = $nearest8"
puts "trim16_code = $trim16"
puts "nearest16_code = $nearest16"
puts "bit8_db = [format %.4f [lindex $bit8 $trim8]]"
puts "bit16_db = [format %.4f [lindex $bit16 $trim16]]"
puts "power_mw = [format %.4f [dict get $result power_mw]]"
puts "bit_error_db = [format %.4f [expr {max($error8, $error16)}]]"
