# CPU figures that .ci/run prints from the run folders signoff leaves.

source benches/cpu_report.tcl

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
}

set root [file normalize build/tests/cpu_runs]
file delete -force $root
write_file $root/prephase/spec/trim16/tt/command.log.cmd "cd somewhere && tclsh benches/trim16.tcl"
write_file $root/prephase/spec/trim16/tt/command.log "error_db = 0.1"
write_file $root/prephase/spec/calibrate/tt/command.log.cmd "cd somewhere && tclsh benches/calibrate.tcl"
write_file $root/prephase/spec/trim16/tt/losses.log "Total analysis time (seconds) = 10.0"
write_file $root/prephase/spec/trim16/tt/calibrate_mode1.log "x\nTotal analysis time (seconds) = 600.5 \ny = 2"
write_file $root/prephase/spec/supply/tt/run.log "Total analysis time (seconds) = 3.0\nsupply_shift_uv = 4\nTotal analysis time (seconds) = 4.5"
write_file $root/prephase/spec/sparam/ss_hot/run.log "il_ref_db = 7.1"

proc seconds_of {bench run} {
    foreach row [cpureport::table $::root] {
        if {[lindex $row 0] eq $bench && [lindex $row 1] eq $run} {
            return [lindex $row 2]
        }
    }
    error "no row for $bench $run"
}
near cpu_command_bench_logs {seconds_of trim16 tt} 610.5 1e-9
near cpu_deck_before_reset_and_end {seconds_of supply tt} 7.5 1e-9
same cpu_missing_is_missing {seconds_of sparam ss_hot} missing
same cpu_command_bench_without_log {seconds_of calibrate tt} missing
same cpu_bench_total {seconds_of trim16 total} "10.2 min, 1 runs, 0 missing"
same cpu_missing_counted {seconds_of sparam total} "0.0 min, 1 runs, 1 missing"
same cpu_log_without_figure {cpureport::log_seconds "Total elapsed time (seconds) = 5"} ""
fails cpu_garbled_figure {cpureport::log_seconds "Total analysis time (seconds) = 1.2.3"}
file delete -force build/tests/cpu_none
file mkdir build/tests/cpu_none
fails cpu_report_no_runs {exec tclsh benches/cpu_report.tcl [file normalize build/tests/cpu_none] 2>@1}
same cpu_report_prints {
    set text [exec tclsh benches/cpu_report.tcl $root]
    regexp {all runs: 10\.3 core-minutes where known, 2 runs missing} $text
} 1

# Device count of the whole circuit
set handle [open tests/cases/devices_two_level.spice r]
set two_level [read $handle]
close $handle
same devices_two_levels {cpureport::devices [list $two_level] pair} {4 1}
same devices_leaf_cell {cpureport::devices [list $two_level] inv} {2 0}
same devices_upper_case_top {cpureport::devices [list $two_level] PAIR} {4 1}
fails devices_unknown_cell {cpureport::devices [list [string map {" inv\n" " nand\n"} $two_level]] pair}
fails devices_missing_top {cpureport::devices [list $two_level] chain}
fails devices_no_text {cpureport::devices {} pair}
same machine_names_cores {regexp {^[0-9]+ cores, \S} [cpureport::machine]} 1
