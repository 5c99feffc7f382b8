* prephase supply dip between Ref and the latch edge
* The held tap returns to rep, which must follow VDD as det does, or the dip reads as envelope.

.param dip=0 range_level=0 probe=0

* SUPPLY AND PORT
vdd vdd 0 pwl(0 {vdd} 135n {vdd} 135.5n {vdd-dip})
vrf source 0 dc 0
rsource source rfout 50
rload rfout 0 50

* SEQUENCE OF ONE DECISION
* Wake 0 to 40 ns, the search's first Null of six clocks to 100 ns, Ref to 130 ns, Test to 160 ns.
* hold rises 15 ns before Ref (85 ns), tracks again when Ref starts and holds again 25 ns into Ref
* (125 ns). nulling falls 5 ns before Ref (95 ns) and latch rises 25 ns into Test (155 ns). VDD
* dips 3 mV 5 ns into Test and stays low across the latch.
vcal cal_src 0 dc {vdd}
vrange range_src 0 dc {range_level}
vwake wake_src 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vnull nulling_src 0 pwl(0 {vdd} 95n {vdd} 95.1n 0)
vhold hold_src 0 pwl(0 0 85n 0 85.1n {vdd} 100n {vdd} 100.1n 0 125n 0 125.1n {vdd})
vlatch latch_src 0 pwl(0 0 155n 0 155.1n {vdd})
rcal cal_src cal_en 500
rrange range_src range 500
rwake wake_src wake 500
rnull nulling_src nulling 500
rhold hold_src hold 500
rlatch latch_src latch 500

* GAIN PROBE
* In the gain run, 1 uA drawn from det at the start of Test steps the comparator's input by
* about 0.5 mV at the operating point of the dip. The shift at the StrongARM's inputs is
* divided by the gain so found, so the preamplifier's own supply sensitivity counts.
iprobe det 0 pwl(0 0 130n 0 130.1n {probe})

* DEVICES UNDER TEST
xdet rfout det rep wake range cal_en vdd 0 detector
xdiv rep det tap 0 tapdiv
xcmp det tap rep hold nulling latch cal_en cmp vdd 0 comparator

.control
op
let vdd_level = v(vdd)
set vdd_level = "$&vdd_level"

* 8 DB SEARCH
alterparam range_level = $vdd_level
alterparam dip = 0
alterparam probe = 0
reset
save v(xcmp.sa_h) v(xcmp.sa_d) v(xcmp.held) v(det)
tran 20p 156n
rusage time
let strongarm = v(xcmp.sa_h) - v(xcmp.sa_d)
let input = v(xcmp.held) - v(det)
meas tran sa_quiet8 find strongarm at=155n
set sa_quiet8 = "$&sa_quiet8"
meas tran in_quiet8 find input at=155n
set in_quiet8 = "$&in_quiet8"

alterparam dip = 3m
reset
save v(xcmp.sa_h) v(xcmp.sa_d) v(xcmp.held) v(det) v(vdd)
tran 20p 156n
rusage time
let strongarm = v(xcmp.sa_h) - v(xcmp.sa_d)
meas tran sa_dip8 find strongarm at=155n
set sa_dip8 = "$&sa_dip8"
meas tran vdd_dip8 find v(vdd) at=155n
set vdd_dip8 = "$&vdd_dip8"

alterparam dip = 0
alterparam probe = 1u
reset
save v(xcmp.sa_h) v(xcmp.sa_d) v(xcmp.held) v(det)
tran 20p 156n
rusage time
let strongarm = v(xcmp.sa_h) - v(xcmp.sa_d)
let input = v(xcmp.held) - v(det)
meas tran sa_probe8 find strongarm at=155n
set sa_probe8 = "$&sa_probe8"
meas tran in_probe8 find input at=155n
set in_probe8 = "$&in_probe8"

* 16 DB SEARCH
alterparam range_level = 0
alterparam dip = 0
alterparam probe = 0
reset
save v(xcmp.sa_h) v(xcmp.sa_d) v(xcmp.held) v(det)
tran 20p 156n
rusage time
let strongarm = v(xcmp.sa_h) - v(xcmp.sa_d)
let input = v(xcmp.held) - v(det)
meas tran sa_quiet16 find strongarm at=155n
set sa_quiet16 = "$&sa_quiet16"
meas tran in_quiet16 find input at=155n
set in_quiet16 = "$&in_quiet16"

alterparam dip = 3m
reset
save v(xcmp.sa_h) v(xcmp.sa_d) v(xcmp.held) v(det) v(vdd)
tran 20p 156n
rusage time
let strongarm = v(xcmp.sa_h) - v(xcmp.sa_d)
meas tran sa_dip16 find strongarm at=155n
set sa_dip16 = "$&sa_dip16"
meas tran vdd_dip16 find v(vdd) at=155n
set vdd_dip16 = "$&vdd_dip16"

alterparam dip = 0
alterparam probe = 1u
reset
save v(xcmp.sa_h) v(xcmp.sa_d) v(xcmp.held) v(det)
tran 20p 156n
rusage time
let strongarm = v(xcmp.sa_h) - v(xcmp.sa_d)
let input = v(xcmp.held) - v(det)
meas tran sa_probe16 find strongarm at=155n
set sa_probe16 = "$&sa_probe16"
meas tran in_probe16 find input at=155n
set in_probe16 = "$&in_probe16"

* FIGURES
* Each meas above has its own name, so one that fails leaves its variable unset and no figure is
* printed. A probe step under 0.1 mV, a gain under 1 or a dip off 3 mV prints none either.
let probe_step8 = $in_probe8 - $in_quiet8
let probe_step16 = $in_probe16 - $in_quiet16
let dip_depth8 = $vdd_level - $vdd_dip8
let dip_depth16 = $vdd_level - $vdd_dip16
let preamp_gain_8db = ($sa_probe8 - $sa_quiet8) / probe_step8
let preamp_gain_16db = ($sa_probe16 - $sa_quiet16) / probe_step16
let supply_shift_8db_uv = abs($sa_dip8 - $sa_quiet8) / preamp_gain_8db * 1e6
let supply_shift_16db_uv = abs($sa_dip16 - $sa_quiet16) / preamp_gain_16db * 1e6
let valid = abs(probe_step8) gt 0.1m and abs(probe_step16) gt 0.1m
let valid = valid and preamp_gain_8db gt 1 and preamp_gain_16db gt 1
let valid = valid and abs(dip_depth8 - 3m) lt 0.1m and abs(dip_depth16 - 3m) lt 0.1m
if valid
  let supply_shift_uv = supply_shift_8db_uv
  if supply_shift_16db_uv gt supply_shift_uv
    let supply_shift_uv = supply_shift_16db_uv
  end
  echo "supply_shift_8db_uv = $&supply_shift_8db_uv"
  echo "supply_shift_16db_uv = $&supply_shift_16db_uv"
  echo "preamp_gain_8db = $&preamp_gain_8db"
  echo "preamp_gain_16db = $&preamp_gain_16db"
  echo "supply_shift_uv = $&supply_shift_uv"
else
  echo "supply: probe step, preamplifier gain or dip depth out of range, no figure"
end
.endc
.end
