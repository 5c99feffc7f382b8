# Decks, runs and readings shared by the trim16 and calibrate command benches.

source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

namespace eval calbench {
    variable root [pwd]
    variable clock_ns 10.0
    variable reset_ns 20.0
    variable edge_ps 100
    variable rf_dbm 0.0
    variable rf_ghz 20.0
    variable supply_step_mv 3.0
    variable noise_hold_ns 4.0
    variable step_ps 2.5
    variable reltol 2e-3
    variable controls {att0 att1 att2 att3 att4 att5 t8a0 t8a1 t8a2 t8b0 t8b1 t8b2
        t16a0 t16a1 t16a2 t16b0 t16b1 t16b2 cal_en wake nulling track range latch}
}

# SETTINGS FROM SIGNOFF

proc calbench::setup {} {
    variable dir
    variable vdd
    variable seed
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "calbench: $name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    # The nominal run has no mismatch sample and an empty SIGNOFF_SEED; its noise takes seed 1
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set seed $::env(SIGNOFF_SEED)
    }
    if {![string is double -strict $vdd] || ![string is integer -strict $seed] || $seed < 1} {
        error "calbench: SIGNOFF_VDD or SIGNOFF_SEED is not a number"
    }
}

# The device netlist is the same text, in the same order, in every deck. A mismatch
# sample then draws its devices alike in the AC, noise and transient runs, provided
# ngspice draws in netlist order from the same seed, which has not been checked here.
proc calbench::dut {} {
    variable root
    set lines [list \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include [file join $root spice ind_q10.spice]" \
        ".include [file join $root spice chain.spice]" \
        ".include [file join $root spice prephase_analog.spice]" \
        "xdut rfin rfout att0 att1 att2 att3 att4 att5 t8a0 t8a1 t8a2 t8b0 t8b1 t8b2 t16a0 t16a1 t16a2 t16b0 t16b1 t16b2 cal_en wake nulling track range latch cmp det rep tap vdd 0 prephase_analog"]
    return [join $lines \n]
}

# RUNNING NGSPICE

proc calbench::run {name deck} {
    variable dir
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    set log [file join $dir $name.log]

    # ngspice lowers the case of .model strings, so d_cosim finds the logic by a
    # relative path from the run folder
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $path -o $log 2>@1} message]
    cd $here
    set text ""
    if {[file exists $log]} {
        set handle [open $log r]
        set text [read $handle]
        close $handle
    }
    if {$failed} {
        error "calbench: ngspice failed on $name: $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [string match -nocase "*simulation interrupted*" $line]
                || [string match -nocase "*timestep too small*" $line]} {
            error "calbench: $name: $line"
        }
    }
    return $text
}

# Value printed by ngspice as 'name = number' (meas and print both write that form).
proc calbench::value {text name} {
    set pattern "(?n)^\\s*[string map {( \\( ) \\) [ \\[ ] \\]} $name]\\s*=\\s*(\\S+)"
    if {![regexp -nocase $pattern $text -> number]} {
        error "calbench: no value for $name"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $number]} {
        error "calbench: $name reads '$number'"
    }
    return $number
}

# STATIC STATES

# Control levels of a state: att word, then the code of each Pi arm.
proc calbench::levels {att t8a t8b t16a t16b} {
    variable vdd
    set out {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend out att$bit [expr {($att >> $bit) & 1 ? $vdd : 0}]
    }
    foreach {prefix code} [list t8a $t8a t8b $t8b t16a $t16a t16b $t16b] {
        for {set bit 0} {$bit < 3} {incr bit} {
            lappend out $prefix$bit [expr {($code >> $bit) & 1 ? $vdd : 0}]
        }
    }
    return $out
}

# Insertion loss at 20 GHz of each state, from the S-parameters of the whole analog top
# with the calibration blocks idle, as in use.
proc calbench::losses {states} {
    variable controls
    variable rf_ghz
    set lines [list "* prephase state losses" [dut]]
    foreach name $controls {
        lappend lines "v$name $name 0 dc 0"
    }
    lappend lines "vdd vdd 0 dc $::env(SIGNOFF_VDD)" \
        "vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50" \
        "vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control"
    set index 0
    foreach state $states {
        foreach {name level} [levels {*}$state] {
            lappend lines "alter v$name dc=$level"
        }
        lappend lines "sp lin 1 ${rf_ghz}e9 ${rf_ghz}e9" \
            "let loss = -db(s_2_1)" \
            "echo loss_$index = \$&loss" \
            "destroy all"
        incr index
    }
    lappend lines ".endc" ".end"
    set text [run losses [join $lines \n]]
    set out {}
    for {set i 0} {$i < $index} {incr i} {
        lappend out [value $text loss_$i]
    }
    return $out
}

# Both Pi bits at every code, both arms alike, against the reference state.
proc calbench::bit_values {} {
    set states [list {0 4 4 4 4}]
    for {set code 0} {$code < 8} {incr code} {
        lappend states [list 16 $code $code 4 4]
    }
    for {set code 0} {$code < 8} {incr code} {
        lappend states [list 32 4 4 $code $code]
    }
    set losses [losses $states]
    set reference [lindex $losses 0]
    set bit8 {}
    set bit16 {}
    foreach loss [lrange $losses 1 8] {
        lappend bit8 [expr {$loss - $reference}]
    }
    foreach loss [lrange $losses 9 16] {
        lappend bit16 [expr {$loss - $reference}]
    }
    return [list $reference $bit8 $bit16]
}

# NOISE ESTIMATE

# Rms noise of det and tap from .noise, and the resistance that each node shows, so a
# seeded current can stand in for it in the transient. With wake low the detector gates
# are held, so 1 GOhm from each gate to its drain gives the operating point of Wake.
# Integration starts at 1 MHz: slower noise is common to the Null, Ref and Test samples
# of one decision and cancels.
proc calbench::node_noise {} {
    variable controls
    variable vdd
    set on {cal_en nulling track}
    set lines [list "* prephase det and tap noise" ".option sparse" [dut]]
    foreach name $controls {
        set level [expr {$name in $on ? $vdd : 0}]
        if {$name eq "att5" || $name eq "att4" || $name eq "att3"} {
            set level $vdd
        }
        lappend lines "v$name $name 0 dc $level"
    }
    lappend lines "vdd vdd 0 dc $vdd" \
        "vrf source 0 dc 0 ac 1" \
        "rrf source rfin 50" \
        "rload rfout 0 50" \
        "rbleed_det xdut.xdet.gate det 1g" \
        "rbleed_rep xdut.xdet.rgate rep 1g" \
        "iprobe_det 0 det dc 0 ac 0" \
        "iprobe_tap 0 tap dc 0 ac 0" \
        ".control" \
        "noise v(det) vrf dec 20 1e6 20e9" \
        "setplot noise2" \
        "echo det_noise = \$&onoise_total" \
        "setplot const" \
        "noise v(tap) vrf dec 20 1e6 20e9" \
        "setplot noise4" \
        "echo tap_noise = \$&onoise_total" \
        "alter iprobe_det ac=1" \
        "ac lin 1 1e6 1e6" \
        "let det_ohm = vm(det)" \
        "echo det_ohm = \$&det_ohm" \
        "alter iprobe_det ac=0" \
        "alter iprobe_tap ac=1" \
        "ac lin 1 1e6 1e6" \
        "let tap_ohm = vm(tap)" \
        "echo tap_ohm = \$&tap_ohm" \
        ".endc" ".end"
    set text [run noise [join $lines \n]]
    return [list [value $text det_noise] [value $text tap_noise] [value $text det_ohm] [value $text tap_ohm]]
}

# Gaussian by Box and Muller from Tcl's seeded generator.
proc calbench::gauss {} {
    set u [expr {max(rand(), 1e-12)}]
    set v [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * $v)}]
}

# Stepwise current whose held values have the rms that gives sigma_v on the node.
proc calbench::noise_pwl {sigma_a stop_ns} {
    variable noise_hold_ns
    set points "0 0"
    set level 0.0
    for {set t $noise_hold_ns} {$t < $stop_ns} {set t [expr {$t + $noise_hold_ns}]} {
        lappend points "[format %.3f [expr {$t - 0.05}]]n [format %.4e $level]"
        set level [expr {$sigma_a * [gauss]}]
        lappend points "[format %.3f [expr {$t + 0.05}]]n [format %.4e $level]"
    }
    return "pwl([join $points { }])"
}

# SCHEDULE

# Start of each step of the sequence, in ns, for a mode. Busy rises at the first
# rising clock edge after reset, and Wake starts there.
proc calbench::schedule {mode} {
    variable clock_ns
    variable reset_ns
    set half [expr {$clock_ns / 2.0}]
    set start [expr {$half + (floor(($reset_ns - $half) / $clock_ns) + 1) * $clock_ns}]
    set searches [expr {$mode == 0 ? 2 : 1}]
    set steps {}
    set t $start
    for {set search 0} {$search < $searches} {incr search} {
        lappend steps [list wake $t]
        set t [expr {$t + 4 * $clock_ns}]
        for {set decision 0} {$decision < 3} {incr decision} {
            lappend steps [list null $t]
            set t [expr {$t + 4 * $clock_ns}]
            lappend steps [list ref $t]
            set t [expr {$t + 4 * $clock_ns}]
            lappend steps [list test $t]
            set t [expr {$t + 2 * $clock_ns}]
        }
    }
    return [list $start $t $steps]
}

# Supply that dips a few millivolts 5 ns into every Test step, between the end of Ref
# and the latch edge, as switch drivers and neighbouring channels do.
proc calbench::supply_pwl {steps stop_ns} {
    variable vdd
    variable supply_step_mv
    set low [expr {$vdd - $supply_step_mv * 1e-3}]
    set points "0 $vdd"
    foreach step $steps {
        lassign $step name t
        if {$name ne "test"} continue
        set dip [expr {$t + 5.0}]
        set back [expr {$t + 20.0}]
        lappend points "${dip}n $vdd" "[expr {$dip + 0.5}]n $low" "${back}n $low" "[expr {$back + 0.5}]n $vdd"
    }
    lappend points "${stop_ns}n $vdd"
    return "pwl([join $points { }])"
}

# TRANSIENT OF THE WHOLE CIRCUIT

# Mode 0 or 1 from reset with the logic in d_cosim; returns the codes that it left and
# the mean supply power while busy. The ports are DC-coupled: with 2 pF at each port the
# switching charge of the bits holds the line off 0 V past the latch, and the held
# detector gate turns that into hundreds of millivolts at det (linekick bench).
proc calbench::calibrate {mode trim8_in trim16_in noise} {
    variable root
    variable dir
    variable vdd
    variable clock_ns
    variable reset_ns
    variable edge_ps
    variable rf_dbm
    variable rf_ghz
    variable step_ps
    variable reltol
    variable controls

    lassign [schedule $mode] start end steps
    set stop [expr {$end + 2 * $clock_ns}]
    set vvp [file join $dir prephase_cal.vvp]
    exec iverilog -g2012 -o $vvp [file join $root rtl prephase_cal.sv]

    lassign $noise det_sigma tap_sigma det_ohm tap_ohm
    set amplitude [expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $rf_dbm / 10.0))}]
    set half [expr {$clock_ns / 2.0}]
    set edge ${edge_ps}p

    # Trapezoidal steps at reltol 2e-3 take a fifth of the time points of the default
    # gear at 1e-4 on this circuit, which keeps the mode 0 run under an hour.
    set lines [list "* prephase power-up calibration, mode $mode" [dut] \
        ".option reltol=$reltol method=trap"]
    lappend lines \
        "vdd supply 0 [supply_pwl $steps $stop]" \
        "rsupply supply vdd 0.5" \
        "vrf source 0 dc 0 sin(0 $amplitude ${rf_ghz}e9)" \
        "rsource source rfin 50" \
        "rload rfout 0 50" \
        "vclk clk 0 pulse(0 $vdd ${half}n $edge $edge [expr {$half - $edge_ps * 1e-3}]n ${clock_ns}n)" \
        "vrst rst_n 0 pwl(0 0 ${reset_ns}n 0 [expr {$reset_ns + $edge_ps * 1e-3}]n $vdd)" \
        "vlow low 0 dc 0" \
        "vhigh high 0 dc $vdd" \
        "idet 0 det [noise_pwl [expr {$det_sigma / $det_ohm}] $stop]" \
        "itap 0 tap [noise_pwl [expr {$tap_sigma / $tap_ohm}] $stop]"

    # logic inputs: clk rst_n mode[1:0] att[5:0] trim8_in[2:0] trim16_in[2:0] cmp
    set inputs [list clk rst_n [expr {$mode & 2 ? "high" : "low"}] [expr {$mode & 1 ? "high" : "low"}]]
    lappend inputs low low low low low low
    foreach code [list $trim8_in $trim16_in] {
        for {set bit 2} {$bit >= 0} {incr bit -1} {
            lappend inputs [expr {($code >> $bit) & 1 ? "high" : "low"}]
        }
    }
    lappend inputs cmp
    set analog_in {}
    set digital_in {}
    set index 0
    foreach net $inputs {
        lappend analog_in $net
        lappend digital_in d_in$index
        incr index
    }

    # logic outputs in declaration order
    set outputs {busy trim8_2 trim8_1 trim8_0 trim16_2 trim16_1 trim16_0
        att5 att4 att3 att2 att1 att0 t8a2 t8a1 t8a0 t8b2 t8b1 t8b0
        t16a2 t16a1 t16a0 t16b2 t16b1 t16b0 cal_en wake nulling track range latch}
    set digital_out [lmap net $outputs {set net d_$net}]

    set threshold [expr {$vdd / 2.0}]
    lappend lines \
        "ain \[[join $analog_in]\] \[[join $digital_in]\] adc" \
        ".model adc adc_bridge(in_low=$threshold in_high=$threshold rise_delay=10p fall_delay=10p)" \
        "alogic \[[join $digital_in]\] \[[join $digital_out]\] logic" \
        ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"[file tail $vvp]\"\]" \
        "aout \[[join $digital_out]\] \[[join $outputs]\] dac" \
        ".model dac dac_bridge(out_low=0 out_high=$vdd t_rise=$edge t_fall=$edge)"

    set sample [expr {$stop - 1.0}]
    lappend lines ".control" \
        "save v(busy) v(trim8_2) v(trim8_1) v(trim8_0) v(trim16_2) v(trim16_1) v(trim16_0) v(latch) v(cmp) v(det) v(tap) i(vdd)" \
        "tran ${step_ps}p ${stop}n 0 ${step_ps}p" \
        "meas tran busy_start when v(busy)=$threshold rise=1" \
        "meas tran busy_end when v(busy)=$threshold fall=1" \
        "meas tran supply_a avg i(vdd) from=${start}n to=${end}n"
    foreach net {trim8_2 trim8_1 trim8_0 trim16_2 trim16_1 trim16_0} {
        lappend lines "meas tran level_$net find v($net) at=${sample}n"
    }
    set decision 0
    foreach step $steps {
        lassign $step name t
        if {$name ne "test"} continue
        set read [expr {$t + 2 * $clock_ns - 1.0}]
        lappend lines "meas tran cmp_$decision find v(cmp) at=${read}n"
        incr decision
    }
    lappend lines ".endc" ".end"

    set text [run calibrate_mode$mode [join $lines \n]]

    set busy_start [expr {[value $text busy_start] * 1e9}]
    set busy_end [expr {[value $text busy_end] * 1e9}]
    # The bridges and the logic add about 1.1 ns to BUSY's edges
    if {abs($busy_start - $start) > 2.0 || abs($busy_end - $end) > 2.0} {
        error "calbench: busy ran from $busy_start to $busy_end ns, expected $start to $end"
    }
    set codes {}
    foreach prefix {trim8 trim16} {
        set code 0
        foreach bit {2 1 0} {
            set level [value $text level_${prefix}_$bit]
            set code [expr {$code * 2 + ($level > $threshold)}]
        }
        lappend codes $code
    }
    set decisions {}
    for {set i 0} {$i < $decision} {incr i} {
        lappend decisions [expr {[value $text cmp_$i] > $threshold}]
    }
    set power_mw [expr {-[value $text supply_a] * $vdd * 1e3}]
    return [list {*}$codes $power_mw $decisions]
}
