* prephase supply dip between Ref and the latch edge
* Detector, divider and comparator on one supply that dips 3 mV 5 ns into Test and stays
* low across the latch, as switch drivers and neighbouring channels do. The held tap
* returns to rep, which must follow VDD as det does, or the dip reads as envelope.

.param dip=0

* SUPPLY AND PORT
vdd vdd 0 pwl(0 {vdd} 115n {vdd} 115.5n {vdd-dip} 139.5n {vdd-dip} 140n {vdd})
vrf source 0 dc 0
rsource source rfout 50
rload rfout 0 50

* SEQUENCE OF ONE 16 DB DECISION
* Wake 0 to 40 ns, Null to 80 ns, Ref to 110 ns, Test to 140 ns. hold rises at 65 ns,
* nulling falls and hold tracks from 75 ns, hold holds again from 105 ns, and latch rises at 135 ns.
vcal cal_en 0 dc {vdd}
vrange range 0 dc 0
vwake wake 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vnull nulling 0 pwl(0 {vdd} 75n {vdd} 75.1n 0)
vhold hold 0 pwl(0 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0 105n 0 105.1n {vdd})
vlatch latch 0 pwl(0 0 135n 0 135.1n {vdd})

xdet rfout det rep wake range cal_en vdd 0 detector
xdiv rep det tap 0 tapdiv
xcmp det tap rep hold nulling latch cal_en cmp vdd 0 comparator

.control
save v(xcmp.held) v(det)
tran 20p 136n
rusage time
let held_diff = v(xcmp.held) - v(det)
meas tran quiet find held_diff at=135n
set quiet_level = $&quiet
alterparam dip=3m
reset
save v(xcmp.held) v(det)
tran 20p 136n
rusage time
let held_diff = v(xcmp.held) - v(det)
meas tran dipped find held_diff at=135n
let supply_shift_uv = abs(dipped - $quiet_level) * 1e6
print supply_shift_uv
.endc
.end
