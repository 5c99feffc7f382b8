source [file join [file dirname [info script]] .. scripts measure.tcl]

# Each row is pin, pin, pin, pout (wrdata writes the scale before each vector).
set rows [measure::read_columns [file join $env(SIGNOFF_DIR) p1db.txt] 4]
set pin {}
set pout {}
foreach row $rows {
    lappend pin [lindex $row 1]
    lappend pout [lindex $row 3]
}
puts [format "in_p1db_dbm = %.3f" [measure::p1db_dbm $pin $pout]]
