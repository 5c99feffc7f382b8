* prephase line disturbance at the latch with AC-coupled ports
* The whole analog top with 2 pF at each port, as a parent chip may couple them, and no
* RF. All six bits toggle from Null to Ref and from Ref to Test, and their switching
* charge moves the line, which drains through the line's DC returns. The figure is the
* change of the comparator's input difference at the latch edge against the same run
* with the ports coupled by 1 uF, which holds the line at 0 V.

.include ../spice/ind_q10.spice
.include ../spice/chain.spice
.include ../spice/prephase_analog.spice

.param coupling=2p

* SUPPLY AND PORTS
vdd vdd 0 dc {vdd}
vrf source 0 dc 0
rsource source rfin_pad 50
cin rfin_pad rfin {coupling}
cout rfout rfout_pad {coupling}
rload rfout_pad 0 50

* SEQUENCE OF ONE 16 DB DECISION
* Wake 0 to 40 ns and Null to 80 ns at att 63 (null falls at 75 ns), Ref to 120 ns at att 31, Test at att 32,
* latch at 135 ns. Both arms of each Pi at code 4.
vcal cal_en 0 dc {vdd}
vrange range 0 dc 0
vwake wake 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vnull nulling 0 pwl(0 {vdd} 75n {vdd} 75.1n 0)
vtrack track 0 pwl(0 {vdd} 120n {vdd} 120.1n 0)
vlatch latch 0 pwl(0 0 135n 0 135.1n {vdd})
vlow low 0 dc 0
vhigh high 0 dc {vdd}
vsmall small 0 pwl(0 {vdd} 120n {vdd} 120.1n 0)
vlarge large 0 pwl(0 {vdd} 80n {vdd} 80.1n 0 120n 0 120.1n {vdd})
* att0 to att4 leave at Test, att5 is off in Ref alone
xdut rfin rfout small small small small small large
+ low low high low low high low low high low low high
+ cal_en wake nulling track range latch cmp det rep tap vdd 0 prephase_analog

.control
save v(xdut.xcmp.gate_tap) v(xdut.xcmp.gate_det) v(rfout) v(det) v(xdut.xcmp.hold)
tran 20p 136n
meas tran det_null find v(det) at=79.9n
meas tran det_test find v(det) at=134.9n
meas tran hold_null find v(xdut.xcmp.hold) at=79.9n
meas tran hold_test find v(xdut.xcmp.hold) at=134.9n
let gates = v(xdut.xcmp.gate_tap) - v(xdut.xcmp.gate_det)
meas tran coupled find gates at=134.9n
meas tran line_mv max v(rfout) from=119n to=136n
set coupled_level = $&coupled
alterparam coupling=1u
reset
save v(xdut.xcmp.gate_tap) v(xdut.xcmp.gate_det) v(det) v(xdut.xcmp.hold)
tran 20p 136n
meas tran det_null_dc find v(det) at=79.9n
meas tran det_test_dc find v(det) at=134.9n
meas tran hold_null_dc find v(xdut.xcmp.hold) at=79.9n
meas tran hold_test_dc find v(xdut.xcmp.hold) at=134.9n
let gates = v(xdut.xcmp.gate_tap) - v(xdut.xcmp.gate_det)
meas tran held find gates at=134.9n
let line_kick_uv = abs(held - $coupled_level) * 1e6
print line_kick_uv
.endc
.end
