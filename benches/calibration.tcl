# Decks, runs and readings shared by the trim16, calibrate and accuracy command benches.

source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

namespace eval calbench {
    variable root [pwd]
    variable clock_ns 10.0
    variable reset_ns 10.0
    variable edge_ps 100
    variable rf_dbm 0.0
    variable rf_ghz 20.0
    variable coupling 2p
    variable supply_step_mv 3.0
    variable noise_hold_ns {0.2 50.0}    ;# least and most hold time of the injected noise

    # The held detector gates carry milliamperes of 20 GHz displacement current, and the
    # Newton residual that reltol allows can be pumped into them as charge. Driven from
    # a behavioural source the detector alone drifted 19 mV in 110 ns at reltol 2e-3 and
    # 8 uV at 1e-5. Driven by the chain (circuit of commit 87e02a0), the first decision of
    # calibrate at tt put -4937.6 uV on the preamplifier's input at the latch at 2e-3,
    # -4943.7 uV at 1e-4 and -4977.7 uV at 1e-5 with a 2.5 ps cap, within a tenth of half a
    # trim step (41 uV), so the long transients keep 2e-3. On commit 411a653 the accuracy
    # bench reads -6240.1 uV at these settings and -6274.6 uV at half the step and 1e-4.
    # A 5 ps cap takes about two thirds of the CPU, but there the same decision read
    # -4442.6 uV at 2e-3, -4907.4 uV at 1e-4 and -5162.6 uV at 1e-5. Gear damps the 20 GHz
    # tone and reads the envelope 14% low at 2.5 ps. The accuracy bench checks these
    # settings against a tighter tolerance and half the step.
    variable step_ps 2.5
    variable reltol 2e-3
    variable method trap
    variable controls {att0 att1 att2 att3 att4 att5 t8a0_b t8a1_b t8a2_b t8b0_b t8b1_b t8b2_b
        t16a0_b t16a1_b t16a2_b t16b0_b t16b1_b t16b2_b cal_en wake nulling hold range latch}
    variable noise_nodes {xdut.xdet.load xdut.xdet.rload}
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
        "xdut rfin rfout att0 att1 att2 att3 att4 att5 t8a0_b t8a1_b t8a2_b t8b0_b t8b1_b t8b2_b t16a0_b t16a1_b t16a2_b t16b0_b t16b1_b t16b2_b cal_en wake nulling hold range latch cmp det rep tap vdd 0 prephase_analog"]
    return [join $lines \n]
}

# RUNNING NGSPICE

# Every deck ends with 'rusage time', so its log carries ngspice's own CPU figure for
# .ci/run to collect.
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

# Control levels of a state: att word, then the code of each Pi arm, which the analog
# top takes active low.
proc calbench::levels {att t8a t8b t16a t16b} {
    variable vdd
    set out {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend out att$bit [expr {($att >> $bit) & 1 ? $vdd : 0}]
    }
    foreach {prefix code} [list t8a $t8a t8b $t8b t16a $t16a t16b $t16b] {
        for {set bit 0} {$bit < 3} {incr bit} {
            lappend out $prefix${bit}_b [expr {($code >> $bit) & 1 ? 0 : $vdd}]
        }
    }
    return $out
}

# Insertion loss at 20 GHz of each state, from the S-parameters of the whole analog top
# with the calibration blocks idle, as in use. The parent's coupling capacitors are left
# out, as in the sparam bench.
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
    lappend lines "rusage time" ".endc" ".end"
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

# Node that Wake ties a detector gate to: the other side of the switch in the detector
# whose gate is wake. The noise deck bleeds the held gate to it, which gives the bias
# that Wake leaves on the gate.
proc calbench::wake_node {netlist gate} {
    set inside 0
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq "detector"}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first] && [llength $words] >= 5} {
            lassign $words name drain control source
            if {$control ne "wake"} continue
            if {$drain eq $gate} { return $source }
            if {$source eq $gate} { return $drain }
        }
    }
    error "calbench: no wake switch on $gate in the detector"
}

# Deck for the noise of each node in noise_nodes from .noise, the low-frequency
# resistance of the node, and its time constant from the corner of its impedance.
# With wake low the detector's held nodes float, so 1 GOhm from each to the node that
# Wake ties it to gives the operating point of Wake. bleeds holds {held node} pairs.
# Integration starts at 1 MHz: slower noise is common to the Null, Ref and Test
# samples of one decision and cancels.
proc calbench::noise_deck {bleeds} {
    variable controls
    variable vdd
    variable noise_nodes
    # Ref of the 16 dB search (att 31) with both Pi bits at code 0, calibration on in Null
    set state [dict merge [dict create cal_en $vdd nulling $vdd] [levels 31 0 0 0 0]]
    set lines [list "* prephase detector load noise" ".option sparse" [dut]]
    foreach name $controls {
        lappend lines "v$name $name 0 dc [expr {[dict exists $state $name] ? [dict get $state $name] : 0}]"
    }
    lappend lines "vdd vdd 0 dc $vdd" \
        "vrf source 0 dc 0 ac 1" \
        "rrf source rfin 50" \
        "rload rfout 0 50"
    foreach pair $bleeds {
        lassign $pair held node
        lappend lines "rbleed_$held xdut.xdet.$held xdut.xdet.$node 1g"
    }
    set index 0
    foreach node $noise_nodes {
        lappend lines "iprobe$index 0 $node dc 0 ac 0"
        incr index
    }
    lappend lines ".control"
    set index 0
    foreach node $noise_nodes {
        # each noise run makes two plots, the spectrum and then the integral
        lappend lines "noise v($node) vrf dec 20 1e6 20e9" \
            "setplot noise[expr {2 * $index + 2}]" \
            "echo noise_$index = \$&onoise_total" \
            "setplot const"
        incr index
    }
    set index 0
    foreach node $noise_nodes {
        lappend lines "alter iprobe$index ac=1" \
            "ac dec 20 1e4 20e9" \
            "let impedance = vm($node)" \
            "meas ac ohm_$index find impedance at=1e4" \
            "let corner_level = impedance * 0 + ohm_$index / sqrt(2)" \
            "meas ac corner_$index when impedance=corner_level fall=1" \
            "let tau = 1 / (2 * pi * corner_$index)" \
            "echo tau_$index = \$&tau" \
            "alter iprobe$index ac=0"
        incr index
    }
    lappend lines "rusage time" ".endc" ".end"
    return [join $lines \n]
}

# Rms noise, resistance and time constant of each node in noise_nodes, node by node.
proc calbench::node_noise {} {
    variable noise_nodes
    set handle [open $::env(SIGNOFF_NETLIST) r]
    set netlist [read $handle]
    close $handle
    set bleeds {}
    foreach held {gate rgate pload_held} {
        lappend bleeds [list $held [wake_node $netlist $held]]
    }
    set text [run noise [noise_deck $bleeds]]
    set out {}
    for {set index 0} {$index < [llength $noise_nodes]} {incr index} {
        lappend out [list [value $text noise_$index] [value $text ohm_$index] [value $text tau_$index]]
    }
    return $out
}

# Hold time of the injected current: the node's time constant, within noise_hold_ns.
proc calbench::noise_hold {tau_s} {
    variable noise_hold_ns
    lassign $noise_hold_ns least most
    if {![string is double -strict $tau_s] || $tau_s <= 0.0} {
        error "calbench: time constant '$tau_s' is not a positive number"
    }
    return [expr {min(max($tau_s * 1e9, $least), $most)}]
}

# Rms of a current held for hold_ns that gives a node of resistance ohm and time
# constant tau_s the noise volts_rms. A held current has a low-frequency density of
# 2 sigma^2 T, and a one-pole node 4 tau volts^2 / ohm^2, hence sqrt(2 tau / T).
proc calbench::noise_current {volts_rms ohm tau_s hold_ns} {
    foreach value [list $volts_rms $ohm $tau_s $hold_ns] {
        if {![string is double -strict $value]} {
            error "calbench: noise figure '$value' is not a number"
        }
    }
    if {$volts_rms < 0.0 || $ohm <= 0.0 || $tau_s <= 0.0 || $hold_ns <= 0.0} {
        error "calbench: noise figures $volts_rms V, $ohm Ohm, $tau_s s, $hold_ns ns out of range"
    }
    return [expr {$volts_rms / $ohm * sqrt(2.0 * $tau_s / ($hold_ns * 1e-9))}]
}

# Gaussian by Box and Muller from Tcl's seeded generator.
proc calbench::gauss {} {
    set u [expr {max(rand(), 1e-12)}]
    set v [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * $v)}]
}

# Stepwise current whose held values have the rms sigma_a.
proc calbench::noise_pwl {sigma_a stop_ns hold_ns} {
    set points "0 0"
    set level 0.0
    set edge [expr {min(0.05, $hold_ns / 4.0)}]
    for {set t $hold_ns} {$t < $stop_ns} {set t [expr {$t + $hold_ns}]} {
        lappend points "[format %.3f [expr {$t - $edge}]]n [format %.4e $level]"
        set level [expr {$sigma_a * [gauss]}]
        lappend points "[format %.3f [expr {$t + $edge}]]n [format %.4e $level]"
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
            # the first Null of a search lasts two clocks longer, for the recovery from Wake
            lappend steps [list null $t]
            set t [expr {$t + ($decision == 0 ? 6 : 4) * $clock_ns}]
            lappend steps [list ref $t]
            set t [expr {$t + 3 * $clock_ns}]
            lappend steps [list test $t]
            set t [expr {$t + 3 * $clock_ns}]
        }
    }
    return [list $start $t $steps]
}

# Supply that dips a few millivolts 5 ns into every Test step until the step ends,
# across the latch edge, as switch drivers and neighbouring channels do.
proc calbench::supply_pwl {steps stop_ns} {
    variable vdd
    variable clock_ns
    variable supply_step_mv
    set low [expr {$vdd - $supply_step_mv * 1e-3}]
    set points "0 $vdd"
    foreach step $steps {
        lassign $step name t
        if {$name ne "test"} continue
        set dip [expr {$t + 5.0}]
        set back [expr {$t + 3 * $clock_ns - 0.5}]
        lappend points "${dip}n $vdd" "[expr {$dip + 0.5}]n $low" "${back}n $low" "[expr {$back + 0.5}]n $vdd"
    }
    lappend points "${stop_ns}n $vdd"
    return "pwl([join $points { }])"
}

# TRANSIENT OF THE WHOLE CIRCUIT

# Deck of a transient from reset in mode 0 or 1 with the logic in d_cosim. noise holds
# {volts_rms ohm tau_s} of each node in noise_nodes. Options: -decisions N stops after
# the Nth latch (0 runs the whole calibration), -slice_ns T stops T ns after Wake starts
# and reads no decision, -reltol and -step_ps override the solver settings.
proc calbench::transient_deck {mode trim8_in trim16_in noise vvp args} {
    variable vdd
    variable clock_ns
    variable reset_ns
    variable edge_ps
    variable rf_dbm
    variable rf_ghz
    variable coupling
    variable step_ps
    variable reltol
    variable method
    variable noise_nodes

    set options [dict merge [dict create -decisions 0 -slice_ns 0 -reltol $reltol -step_ps $step_ps] $args]
    lassign [schedule $mode] start end steps
    set tests {}
    foreach step $steps {
        lassign $step name t
        if {$name eq "test"} {
            lappend tests $t
        }
    }
    set decisions [dict get $options -decisions]
    if {![string is integer -strict $decisions] || $decisions < 0 || $decisions > [llength $tests]} {
        error "calbench: -decisions $decisions, the run has [llength $tests]"
    }
    set slice [dict get $options -slice_ns]
    if {![string is double -strict $slice] || $slice < 0 || $start + $slice >= $end} {
        error "calbench: -slice_ns $slice does not end within the run"
    }
    if {$slice > 0} {
        set decisions 0
        set stop [expr {$start + $slice}]
    } elseif {$decisions == 0} {
        # half a clock past the last edge: BUSY has fallen and the codes have settled
        set decisions [llength $tests]
        set stop [expr {$end + $clock_ns / 2.0}]
    } else {
        set stop [expr {[lindex $tests [expr {$decisions - 1}]] + 3 * $clock_ns + 1.0}]
    }
    if {[llength $noise] != [llength $noise_nodes]} {
        error "calbench: noise figures for [llength $noise] nodes, expected [llength $noise_nodes]"
    }

    set amplitude [expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $rf_dbm / 10.0))}]
    set half [expr {$clock_ns / 2.0}]
    set edge ${edge_ps}p
    set step [dict get $options -step_ps]

    set lines [list "* prephase power-up calibration, mode $mode" [dut] \
        ".option reltol=[dict get $options -reltol] method=$method"]

    # SOURCES
    # The 2 pF at each port is the parent chip's coupling capacitor, outside the IP.
    lappend lines \
        "vdd supply 0 [supply_pwl $steps $stop]" \
        "rsupply supply vdd 0.5" \
        "vrf source 0 dc 0 sin(0 $amplitude ${rf_ghz}e9)" \
        "rsource source rfin_pad 50" \
        "cin rfin_pad rfin $coupling" \
        "cout rfout rfout_pad $coupling" \
        "rload rfout_pad 0 50" \
        "vclk clk 0 pulse(0 $vdd ${half}n $edge $edge [expr {$half - $edge_ps * 1e-3}]n ${clock_ns}n)" \
        "vrst rst_n 0 pwl(0 0 ${reset_ns}n 0 [expr {$reset_ns + $edge_ps * 1e-3}]n $vdd)" \
        "vlow low 0 dc 0" \
        "vhigh high 0 dc $vdd"

    # DETECTOR NOISE
    # Devices are silent in a transient, so seeded currents at the load nodes of the
    # detector and the replica stand in for their noise. This is an estimate from .noise.
    set index 0
    foreach node $noise_nodes figures $noise {
        lassign $figures volts ohm tau
        set hold [noise_hold $tau]
        set sigma [noise_current $volts $ohm $tau $hold]
        lappend lines "inoise$index 0 $node [noise_pwl $sigma $stop $hold]"
        incr index
    }

    # LOGIC
    # inputs: clk rst_n mode[1:0] att[5:0] trim8_in[2:0] trim16_in[2:0] cmp
    set inputs [list clk rst_n [expr {$mode & 2 ? "high" : "low"}] [expr {$mode & 1 ? "high" : "low"}]]
    lappend inputs low low low low low low
    foreach code [list $trim8_in $trim16_in] {
        for {set bit 2} {$bit >= 0} {incr bit -1} {
            lappend inputs [expr {($code >> $bit) & 1 ? "high" : "low"}]
        }
    }
    lappend inputs cmp
    set digital_in {}
    for {set index 0} {$index < [llength $inputs]} {incr index} {
        lappend digital_in d_in$index
    }

    # outputs in declaration order
    set outputs {busy trim8_2 trim8_1 trim8_0 trim16_2 trim16_1 trim16_0
        att5 att4 att3 att2 att1 att0 t8a2_b t8a1_b t8a0_b t8b2_b t8b1_b t8b0_b
        t16a2_b t16a1_b t16a0_b t16b2_b t16b1_b t16b0_b cal_en wake nulling hold range latch}
    set digital_out [lmap net $outputs {set net d_$net}]

    set threshold [expr {$vdd / 2.0}]
    lappend lines \
        "ain \[[join $inputs]\] \[[join $digital_in]\] adc" \
        ".model adc adc_bridge(in_low=$threshold in_high=$threshold rise_delay=10p fall_delay=10p)" \
        "alogic \[[join $digital_in]\] \[[join $digital_out]\] logic" \
        ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"[file tail $vvp]\"\]" \
        "aout \[[join $digital_out]\] \[[join $outputs]\] dac" \
        ".model dac dac_bridge(out_low=0 out_high=$vdd t_rise=$edge t_fall=$edge)"

    # MEASUREMENTS
    set sample [expr {$stop - 1.0}]
    lappend lines ".control" \
        "save v(busy) v(trim8_2) v(trim8_1) v(trim8_0) v(trim16_2) v(trim16_1) v(trim16_0) v(latch) v(cmp) v(det) v(xdut.xcmp.held) i(vdd)" \
        "tran ${step}p ${stop}n 0 ${step}p" \
        "rusage time" \
        "meas tran busy_start when v(busy)=$threshold rise=1"
    if {$decisions == [llength $tests]} {
        lappend lines "meas tran busy_end when v(busy)=$threshold fall=1" \
            "meas tran supply_a avg i(vdd) from=${start}n to=${end}n"
        foreach net {trim8_2 trim8_1 trim8_0 trim16_2 trim16_1 trim16_0} {
            lappend lines "meas tran level_$net find v($net) at=${sample}n"
        }
    }
    # The input difference is averaged over the nanosecond before each latch edge, 20 RF
    # periods, so the 40 GHz ripple on det, whose phase at the edge moves with the time
    # step, drops out. cmp is read where the logic reads it, at the start of the clock
    # edge that ends Test.
    lappend lines "let held_diff = v(xdut.xcmp.held) - v(det)"
    for {set index 0} {$index < $decisions} {incr index} {
        set read [expr {[lindex $tests $index] + 3 * $clock_ns}]
        lappend lines \
            "meas tran latch_$index when v(latch)=$threshold rise=[expr {$index + 1}]" \
            "let window_$index = latch_$index - 1e-9" \
            "meas tran held_$index avg held_diff from=window_$index to=latch_$index" \
            "meas tran cmp_$index find v(cmp) at=${read}n"
    }
    lappend lines ".endc" ".end"
    return [dict create deck [join $lines \n] start $start end $end stop $stop decisions $decisions]
}

# Runs the transient and reads it: codes left by the logic and mean supply power (full
# runs only), then each decision, its latch time and the preamplifier's input difference
# v(held) - v(det) just before the latch edge.
proc calbench::transient {name mode trim8_in trim16_in noise args} {
    variable root
    variable dir
    variable vdd

    set vvp [file join $dir prephase_cal.vvp]
    exec iverilog -g2012 -o $vvp [file join $root rtl prephase_cal.sv]
    set built [transient_deck $mode $trim8_in $trim16_in $noise $vvp {*}$args]
    set text [run $name [dict get $built deck]]

    set threshold [expr {$vdd / 2.0}]
    set start [dict get $built start]
    set end [dict get $built end]
    set result [dict create]
    set busy_start [expr {[value $text busy_start] * 1e9}]
    # The bridges and the logic add about 1.1 ns to BUSY's edges
    if {abs($busy_start - $start) > 2.0} {
        error "calbench: busy rose at $busy_start ns, expected $start ns"
    }
    if {[dict get $built stop] > $end} {
        set busy_end [expr {[value $text busy_end] * 1e9}]
        if {abs($busy_end - $end) > 2.0} {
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
        dict set result codes $codes
        dict set result power_mw [expr {-[value $text supply_a] * $vdd * 1e3}]
    }
    set decisions {}
    set latches {}
    set held {}
    for {set i 0} {$i < [dict get $built decisions]} {incr i} {
        lappend decisions [expr {[value $text cmp_$i] > $threshold}]
        lappend latches [expr {[value $text latch_$i] * 1e9}]
        lappend held [value $text held_$i]
    }
    if {[dict exists $result codes]} {
        set searched [lrange [dict get $result codes] [expr {$mode == 0 ? 0 : 1}] end]
        if {[decided_codes $decisions] ne $searched} {
            error "calbench: the logic kept codes $searched, the decisions read give [decided_codes $decisions]"
        }
    }
    dict set result decisions $decisions
    dict set result latch_ns $latches
    dict set result held_v $held
    return $result
}

# Code of each search from its three decisions, MSB first: a trial bit stays where cmp was high.
proc calbench::decided_codes {decisions} {
    if {[llength $decisions] % 3 != 0} {
        error "calbench: [llength $decisions] decisions do not make whole searches"
    }
    set codes {}
    foreach {msb middle lsb} $decisions {
        foreach bit [list $msb $middle $lsb] {
            if {$bit ne "0" && $bit ne "1"} {
                error "calbench: decision '$bit' is not 0 or 1"
            }
        }
        lappend codes [expr {4 * $msb + 2 * $middle + $lsb}]
    }
    return $codes
}

# Held difference at each latch in uV, for the log.
proc calbench::held_text {result} {
    set out {}
    foreach t [dict get $result latch_ns] volts [dict get $result held_v] {
        lappend out "[format %.1f $t] ns [format %.1f [expr {$volts * 1e6}]] uV"
    }
    return [join $out ", "]
}
