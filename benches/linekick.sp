* prephase line disturbance at the latch with AC-coupled ports
* The whole analog top with 2 pF at each port, as a parent chip may couple them, and no
* RF. All six bits and the trim of the searched arm toggle from Null to Ref and from Ref
* to Test, and their switching charge leaves the line through the port DC returns. The
* figure is the change of the comparator's input difference at the latch edge against
* the same run with the ports coupled by 1 uF, which holds the line at 0 V through the
* terminations.

.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/chain.spice
.include $ROOT/spice/prephase_analog.spice

.param coupling=2p

* SUPPLY AND PORTS
vdd vdd 0 dc {vdd}
vrf source 0 dc 0
rsource source rfin_pad 50
cin rfin_pad rfin {coupling}
cout rfout rfout_pad {coupling}
rload rfout_pad 0 50

* SEQUENCE OF ONE 16 DB DECISION
* Wake 0 to 40 ns and Null to 80 ns at att 63, Ref to 110 ns at att 31, Test to 140 ns at
* att 32 with pi16 arm a at 4 and arm b at 3. hold rises at 65 ns, nulling falls at 75 ns,
* hold tracks from 80 ns and holds again from 105 ns, and latch rises at 135 ns.
vcal cal_en 0 dc {vdd}
vrange range 0 dc 0
vwake wake 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vnull nulling 0 pwl(0 {vdd} 75n {vdd} 75.1n 0)
vhold hold 0 pwl(0 0 65n 0 65.1n {vdd} 80n {vdd} 80.1n 0 105n 0 105.1n {vdd})
vlatch latch 0 pwl(0 0 135n 0 135.1n {vdd})
vlow low 0 dc 0
vhigh high 0 dc {vdd}
vsmall small 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
vlarge large 0 pwl(0 {vdd} 80n {vdd} 80.1n 0 110n 0 110.1n {vdd})
vtrial_low trial_low 0 pwl(0 0 110n 0 110.1n {vdd})
vtrial_high trial_high 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
* att0 to att4 leave at Test, att5 is off in Ref alone; the arm codes go in active low
xdut rfin rfout small small small small small large
+ high high low high high low high high low trial_high trial_high trial_low
+ cal_en wake nulling hold range latch cmp det rep tap vdd 0 prephase_analog

.control
save v(xdut.xcmp.held) v(det) v(rfout)
tran 20p 136n
rusage time
let held_diff = v(xdut.xcmp.held) - v(det)
meas tran coupled find held_diff at=135n
meas tran line_at_latch find v(rfout) at=135n
let line_offset_uv = abs(line_at_latch) * 1e6
print line_offset_uv
set coupled_level = $&coupled
alterparam coupling=1u
reset
save v(xdut.xcmp.held) v(det)
tran 20p 136n
rusage time
let held_diff = v(xdut.xcmp.held) - v(det)
meas tran held find held_diff at=135n
let line_kick_uv = abs(held - $coupled_level) * 1e6
print line_kick_uv
.endc
.end
