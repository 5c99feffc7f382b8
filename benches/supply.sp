* prephase supply dip between Ref and the latch edge
* Detector, divider and comparator on one supply that dips 3 mV 5 ns into Test, as
* switch drivers and neighbouring channels do. det hangs from VDD through its load, and
* the held tap must follow VDD as closely, or the dip reads as envelope.

.param dip=0

* SUPPLY AND PORT
vdd vdd 0 pwl(0 {vdd} 125n {vdd} 125.5n {vdd-dip} 140n {vdd-dip} 140.5n {vdd})
vrf source 0 dc 0
rsource source rfout 50
rload rfout 0 50

* SEQUENCE
* Wake 0 to 40 ns, Null to 80 ns (null falls at 75 ns), Ref to 120 ns, Test to 140 ns,
* latch at 135 ns
vcal cal_en 0 dc {vdd}
vrange range 0 dc 0
vwake wake 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vnull nulling 0 pwl(0 {vdd} 75n {vdd} 75.1n 0)
vtrack track 0 pwl(0 {vdd} 120n {vdd} 120.1n 0)
vlatch latch 0 pwl(0 0 135n 0 135.1n {vdd})

xdet rfout det rep wake range cal_en vdd 0 detector
xdiv rep det tap 0 tapdiv
xcmp det tap track nulling latch cal_en cmp vdd 0 comparator

.control
save v(xcmp.gate_tap) v(xcmp.gate_det)
tran 20p 136n
let gates = v(xcmp.gate_tap) - v(xcmp.gate_det)
meas tran quiet find gates at=134.9n
set quiet_level = $&quiet
alterparam dip=3m
reset
save v(xcmp.gate_tap) v(xcmp.gate_det)
tran 20p 136n
let gates = v(xcmp.gate_tap) - v(xcmp.gate_det)
meas tran dipped find gates at=134.9n
let supply_shift_uv = abs(dipped - $quiet_level) * 1e6
print supply_shift_uv
.endc
.end
