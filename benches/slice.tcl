# CPU of a short slice of the whole circuit at CI's solver settings: reset, then the
# first slice_ns of Wake. Two commits are compared by running this side by side on one
# machine, since the figure moves with the machine's speed and load.

source [file join [file dirname [file normalize [info script]]] calibration.tcl]
source [file join [file dirname [file normalize [info script]]] cpu_report.tcl]

set slice_ns 10.0

calbench::setup
expr {srand($calbench::seed)}

# The injected noise keeps the deck as the long transients run it, at figures that do not
# need a noise run of their own.
set noise [lrepeat [llength $calbench::noise_nodes] {1e-4 1e4 1e-9}]
calbench::transient slice 0 4 4 $noise -slice_ns $slice_ns

set handle [open [file join $calbench::dir slice.log] r]
set seconds [cpureport::log_seconds [read $handle]]
close $handle
if {$seconds eq ""} {
    error "slice: the log has no CPU figure"
}

set texts {}
foreach path [list $::env(SIGNOFF_NETLIST) {*}[lsort [glob [file join $calbench::root spice *.spice]]]] {
    set handle [open $path r]
    lappend texts [read $handle]
    close $handle
}
lassign [cpureport::devices $texts prephase_analog] transistors resistors

puts "machine: [cpureport::machine]"
puts "whole circuit: $transistors transistors, $resistors rppd"
puts "slice_ns = $slice_ns"
puts "slice_cpu_s = [format %.2f $seconds]"
