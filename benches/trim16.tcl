# 16 dB trim search of the whole circuit on transistors, with the 8 dB code preset.

source [file join [file dirname [file normalize [info script]]] calibration.tcl]

calbench::setup
expr {srand($calbench::seed)}

# BIT VALUES AT EVERY CODE
lassign [calbench::bit_values] reference bit8 bit16
set preset8 [measure::nearest_code $bit8 8.0]
set nearest16 [measure::nearest_code $bit16 16.0]

# NOISE AT DET AND TAP
lassign [calbench::node_noise] det_noise tap_noise det_ohm tap_ohm

# SEARCH IN MODE 1
lassign [calbench::calibrate 1 $preset8 4 [list $det_noise $tap_noise $det_ohm $tap_ohm]] \
    trim8 trim16 power decisions
if {$trim8 != $preset8} {
    error "trim16: the logic left trim8 at $trim8, preset was $preset8"
}

puts "Noise injected at det and tap is an estimate from .noise, since devices are silent in a transient."
puts "Decisions, MSB first: [join $decisions { }]"
puts "preset8_code = $preset8"
puts "bit8_db = [format %.4f [lindex $bit8 $preset8]]"
puts "found_code = $trim16"
puts "nearest_code = $nearest16"
puts "found_bit16_db = [format %.4f [lindex $bit16 $trim16]]"
puts "nearest_bit16_db = [format %.4f [lindex $bit16 $nearest16]]"
puts "det_noise_uv = [format %.2f [expr {$det_noise * 1e6}]]"
puts "tap_noise_uv = [format %.2f [expr {$tap_noise * 1e6}]]"
puts "error_db = [format %.4f [expr {abs([lindex $bit16 $trim16] - 16.0)}]]"
