# 16 dB trim search of the whole circuit on transistors, with the 8 dB code preset.

source [file join [file dirname [file normalize [info script]]] calibration.tcl]

calbench::setup
expr {srand($calbench::seed)}

# BIT VALUES AT EVERY CODE
lassign [calbench::bit_values] reference bit8 bit16
set preset8 [measure::nearest_code $bit8 8.0]
set nearest16 [measure::nearest_code $bit16 16.0]

# NOISE AT THE LOAD NODES
set noise [calbench::node_noise]
lassign $noise load_noise replica_noise

# SEARCH IN MODE 1
set result [calbench::transient calibrate_mode1 1 $preset8 4 $noise]
lassign [dict get $result codes] trim8 trim16
if {$trim8 != $preset8} {
    error "trim16: the logic left trim8 at $trim8, preset was $preset8"
}

puts "Noise injected at the load nodes of detector and replica is an estimate from .noise, since devices are silent in a transient."
puts "Decisions, MSB first: [join [dict get $result decisions] { }]"
puts "held - det at each latch: [calbench::held_text $result]"
puts "preset8_code = $preset8"
puts "bit8_db = [format %.4f [lindex $bit8 $preset8]]"
puts "found_code = $trim16"
puts "nearest_code = $nearest16"
puts "found_bit16_db = [format %.4f [lindex $bit16 $trim16]]"
puts "nearest_bit16_db = [format %.4f [lindex $bit16 $nearest16]]"
puts "load_noise_uv = [format %.2f [expr {[lindex $load_noise 0] * 1e6}]]"
puts "replica_noise_uv = [format %.2f [expr {[lindex $replica_noise 0] * 1e6}]]"
puts "error_db = [format %.4f [expr {abs([lindex $bit16 $trim16] - 16.0)}]]"
