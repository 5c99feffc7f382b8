comparator testbench on the detector and divider: noise estimate, resolution through the calibration sequence, supply current

* RF LEVELS
* The 16 dB search's Ref level at RFOUT, lower at 1.08 V where the attenuator loses more, and the
* null state 16 dB under it. rf swings as the quoted power into 50 Ohm once the port run below has
* set scale. Test lies share_step of Ref's envelope above the balance in the first decision and
* below it in the second, with the balance for a law exponent of 0.9, near what the detector shows
* at these levels. The run measures each step. The steps are several times the few hundred uV by
* which the front end's settling after Wake can move one decision against the other, so the
* line through the two stays well defined.
.param p_ref={vdd < 1.15 ? -27 : -23}
.param a_ref={sqrt(2*50*1e-3*10**(p_ref/10))}
.param a_null={sqrt(2*50*1e-3*10**((p_ref-16)/10))}
.param a_balance={sqrt(0.891**(1/0.9)*a_ref**2 + 0.109*a_null**2)}
.param share_step=0.03
.param a_high={sqrt(a_balance**2 + share_step*a_ref**2)}
.param a_low={sqrt(a_balance**2 - share_step*a_ref**2)}
.param scale=2 rf_on=1 wake_on=1 wake_end=40n latch_at=95n latch_td=40n rsa=1e12
.csparam share_step={share_step}
.csparam a_null={a_null}
.csparam scale_now={scale}
.param cm_noise=0.72 rpin=1e12 rpin_held=1e12 rbleed=1e15 hold_dc=0 enable=1

* RF SOURCE
* Wake to 40 ns, then two decisions of 100 ns. The envelope moves at each clock edge with 1 ns
* ramps as the attenuator bits settle.
venv envelope 0 pwl(0 {a_null} 80n {a_null} 81n {a_ref} 110n {a_ref} 111n {a_high} 140n {a_high}
+ 141n {a_null} 180n {a_null} 181n {a_ref} 210n {a_ref} 211n {a_low} 240n {a_low})
brf emf 0 v = {scale*rf_on} * v(envelope) * sin(2*pi*20e9*time)
rsource emf rf 50
rload rf 0 50

* FRONT END
vfront vdd_front 0 {vdd}
vwake wake 0 dc {wake_on*vdd} pwl(0 {vdd} {wake_end} {vdd} {wake_end+0.1n} 0)
vrange range 0 0
xdet rf det rep wake range cal_en vdd_front 0 detector
xdiv rep det tap 0 tapdiv

* CONTROLS
* Decisions start at 40 and 140 ns, with Ref 40 ns and Test 70 ns into each. The hold opens 25 ns
* in, and nulling and hold fall together 35 ns in, where the comparator's own gates must release
* the clamps before the hold switch closes.
vsupply vdd 0 {vdd}
vcal cal_en 0 dc {enable*vdd}
vnull nulling 0 dc 0 pwl(0 {vdd} 0.1n {vdd} 34.9n {vdd} 35n 0 100n 0 100.1n {vdd}) r=0.1n td=40n
vhold hold 0 dc {hold_dc*vdd} pwl(0 0 0.1n 0 25n 0 25.1n {vdd} 34.9n {vdd} 35n 0 65n 0 65.1n {vdd} 100n {vdd}
+ 100.1n 0) r=0.1n td=40n
vlatch latch 0 dc 0 pwl(0 0 0.1n 0 {latch_at} 0 {latch_at+0.1n} {vdd} {latch_at+5n} {vdd} {latch_at+5.1n} 0)
+ r=0.1n td={latch_td}

xdut det tap rep hold nulling latch cal_en cmp vdd 0 comparator
xload cmp 0 cparasitic C=5f

* NOISE PINS
* The noise run counts the comparator alone. det, tap, rep and the hold node are tied to noiseless
* sources through rpin, which overrides the detector's outputs, and the pins open before every
* transient.
vpin pin 0 dc {cm_noise}
vpin_det pin_det 0 dc {cm_noise} ac 1
rpin_det det pin_det {rpin}
rpin_tap tap pin {rpin}
rpin_rep rep pin {rpin}
rpin_held xdut.held pin {rpin_held}
iprobe_held pin xdut.held dc 0 ac 0
iprobe_store pin xdut.sa_h dc 0 ac 0
rbleed xdut.held pin {rbleed}

* STRONGARM PINS
vsa_ramp sa_ramp 0 dc 0 pwl(0 -8m 400n 8m)
bsa_h sa_force_h 0 v = v(xdut.vcm) + 0.5 * v(sa_ramp)
bsa_d sa_force_d 0 v = v(xdut.vcm) - 0.5 * v(sa_ramp)
rsa_h xdut.sa_h sa_force_h {rsa}
rsa_d xdut.sa_d sa_force_d {rsa}

.control
set noaskquit

* NOISE PINS ON
alterparam rpin=1m
alterparam rpin_held=1m
alterparam rbleed=1g
reset

* NOISE ESTIMATE
* ngspice devices are silent in a transient, so this is an estimate. The preamplifier's noise at
* the StrongARM inputs is integrated over its band, referred to the input by the gain at 1 MHz
* and counted twice (clamp release and latch). The hold node is sampled twice (in Null and at the
* end of Ref) and the storage capacitors once, each with the capacitance read from its impedance.
noise v(xdut.sa_h, xdut.sa_d) vpin_det dec 20 1meg 10g
ac dec 20 1meg 10g
let response = abs(v(xdut.sa_h) - v(xdut.sa_d))
let gain = response[0]
let relative = response / gain
meas ac corner when relative=0.7071 fall=1
let band_ns = 1e9 / (2 * pi * corner)
let amplifier_uv = 1e6 * noise2.onoise_total / gain
set gain = "$&gain"
set band_ns = "$&band_ns"
set amplifier_uv = "$&amplifier_uv"

* capacitances at 100 MHz, the storage node with the clamps off, then the hold node with the hold open
alter @vpin_det[acmag]=0
alter @iprobe_store[acmag]=1
ac lin 1 100meg 100meg
let cstore = -1 / (2 * pi * 100e6 * imag(v(xdut.sa_h) - v(pin)))
let cstore_pf = 1e12 * cstore
set cstore_pf = "$&cstore_pf"
alterparam rpin_held=1e12
alterparam hold_dc=1
rusage time
reset
alter @vpin_det[acmag]=0
alter @iprobe_held[acmag]=1
ac lin 1 100meg 100meg
let chold = -1 / (2 * pi * 100e6 * imag(v(xdut.held) - v(pin)))
let chold_pf = 1e12 * chold
let kt = 1.380649e-23 * ($temp + 273.15)
let hold_uv = 1e6 * sqrt(2 * kt / chold)
let storage_uv = 1e6 * sqrt(2 * kt / ($cstore_pf * 1e-12)) / $gain
let noise_uv = sqrt(2 * $amplifier_uv^2 + hold_uv^2 + storage_uv^2)
echo band_ns = $band_ns
echo gain = $gain
echo chold_pf = $&chold_pf
echo cstore_pf = $cstore_pf
echo amplifier_uv = $amplifier_uv
echo hold_uv = $&hold_uv
echo storage_uv = $&storage_uv
echo noise_uv = $&noise_uv

* STRONGARM OFFSET
* The trip point below comes from the StrongARM's inputs, so the latch's own offset is read here.
* Its inputs are forced about vcm with a ramp of 0.4 mV a clock, latched every 10 ns, and the
* first rise of cmp gives the offset within 0.2 mV, under 10 uV at the comparator's input.
alterparam hold_dc=0
alterparam rsa=1m
alterparam rf_on=0
alterparam latch_at=5n
alterparam latch_td=0
rusage time
reset
save v(cmp) v(vdd) v(sa_ramp)
tran 0.2n 400n
let threshold = 0.5 * v(vdd)[0]
meas tran flip when v(cmp)=$&threshold rise=1
let edge = 5e-9 + 10e-9 * floor((flip - 5e-9) / 10e-9)
meas tran ramp_edge find v(sa_ramp) at=$&edge
let latch_offset = ramp_edge - 0.2e-3
set latch_offset = "$&latch_offset"
alterparam rpin=1e12
alterparam rbleed=1e15
alterparam rsa=1e12
alterparam rf_on=1
alterparam latch_at=95n
alterparam latch_td=40n

* PORT LEVEL
* The detector's gates have no operating point with wake low, so an AC run cannot see the port
* as Ref and Test do. A short transient with a 2 ns Wake reads the port's swing at the null
* level, and emf is scaled so that rf swings as the quoted power.
alterparam wake_end=2n
rusage time
reset
option method=trap
option reltol=1e-3
save v(rf)
tran 50p 4n 0 5p
meas tran port_rms rms v(rf) from=3n to=4n
let emf_peak = scale_now * a_null / (sqrt(2) * port_rms)
alterparam scale = $&emf_peak
alterparam wake_end=40n
rusage time
reset

* DECISIONS
* The 20 GHz tone needs trapezoidal steps, and the Newton residual pumps charge into the held
* detector gates. At reltol 1e-3 det's null level drifts by about 3 uV/ns with a 5 ps ceiling,
* but by millivolts a decision at 10 ps and by 0.1 mV/ns at 2.5 ps, which the preamplifier's band
* turns into half a millivolt of false trip point. At 5 ps the trip point lies within 25 uV of a
* run at reltol 1e-5, which takes 1.6 times the CPU.
option method=trap
option reltol=1e-3
save v(det) v(rep) v(tap) v(cmp) v(vdd) i(vsupply) v(xdut.held) v(xdut.sa_h) v(xdut.sa_d)
+ v(xdut.trk) v(xdut.hold_buf) v(xdut.clamp) v(xdut.clamp_b)
tran 50p 240n 0 5p
let threshold = 0.5 * v(vdd)[0]
let tap_rep = v(tap) - v(rep)
let rep_det = v(rep) - v(det)
let held_det = v(xdut.held) - v(det)
let latch_input = v(xdut.sa_h) - v(xdut.sa_d)

* The comparator stores (held - det) when the clamps release at 35 ns with the tap held on rep
* since 25 ns. The step at its input is therefore (tap - rep) at the end of Ref plus (rep - det)
* at the latch, less (tap - rep) at 25 ns and (rep - det) at 35 ns in Null. Each is a 1 ns mean,
* 20 periods of the tone.
compose starts values 40e-9 140e-9
let steps = vector(2)
let held_steps = vector(2)
let inputs = vector(2)
let decisions = vector(2)
let index = 0
while index lt 2
  let start = starts[index]
  let t_open = start + 25e-9
  let t_release = start + 35e-9
  let t_ref = start + 65e-9
  let t_latch = start + 95e-9
  let t_read = start + 99.8e-9
  let t_open_from = t_open - 1e-9
  let t_release_from = t_release - 1e-9
  let t_ref_from = t_ref - 1e-9
  let t_latch_from = t_latch - 1e-9
  let t_edge_from = t_latch - 0.5e-9
  meas tran tap_null avg tap_rep from=$&t_open_from to=$&t_open
  meas tran u_release avg rep_det from=$&t_release_from to=$&t_release
  meas tran u_null avg rep_det from=$&t_open_from to=$&t_open
  meas tran ref_term avg tap_rep from=$&t_ref_from to=$&t_ref
  meas tran u_ref avg rep_det from=$&t_ref_from to=$&t_ref
  meas tran u_test avg rep_det from=$&t_latch_from to=$&t_latch
  meas tran held_release avg held_det from=$&t_release_from to=$&t_release
  meas tran held_latch avg held_det from=$&t_latch_from to=$&t_latch
  meas tran input_latch avg latch_input from=$&t_edge_from to=$&t_latch
  meas tran cmp_read find v(cmp) at=$&t_read
  let steps[index] = ref_term + u_test - (tap_null + u_release)
  let held_steps[index] = held_latch - held_release
  let inputs[index] = input_latch
  let decisions[index] = cmp_read gt threshold
  if index eq 0
    let envelope = u_ref - u_null
    let step_aim = share_step * envelope
  end
  let index = index + 1
end
meas tran cmp_kept find v(cmp) at=179.8n

* RESOLUTION
* The preamplifier is linear over these steps, so the StrongARM's inputs at the two latch edges
* give its gain and the trip point. Every step larger than the trip point's magnitude is decided
* correctly in both signs. The latch's offset is added at the input in either sign, because it
* was read from one direction only and the SR latch can lend it some hysteresis. Each decision must agree with the side of the trip point that
* its step lies on, and cmp must keep the first decision through the next Null. Otherwise
* resolve_uv reads 10 mV, which fails the row.
let slope = (inputs[0] - inputs[1]) / (steps[0] - steps[1])
let trip = steps[0] - inputs[0] / slope
let latch_referred = abs($latch_offset / slope)
let agree = (slope gt 0) and (decisions[0] eq (steps[0] gt trip)) and (decisions[1] eq (steps[1] gt trip))
let agree = agree and ((cmp_kept gt threshold) eq decisions[0])
if agree
  let resolved = 1e6 * (abs(trip) + latch_referred)
else
  let resolved = 1e4
end

* EDGE ORDER AND SUPPLY CURRENT
* First decision: the hold opens at 65 ns, the clamps release and the hold tracks again from the
* edge at 75 ns. Open and released mean past 10% of the swing, closing means the first switch
* gate 10% into its edge.
let low_level = 0.1 * v(vdd)[0]
let high_level = 0.9 * v(vdd)[0]
meas tran open_n when v(xdut.trk)=$&low_level fall=1 td=60n
meas tran open_p when v(xdut.hold_buf)=$&high_level rise=1 td=60n
meas tran release_n when v(xdut.clamp)=$&low_level fall=1 td=60n
meas tran release_p when v(xdut.clamp_b)=$&high_level rise=1 td=60n
meas tran close_n when v(xdut.trk)=$&low_level rise=1 td=70n
meas tran close_p when v(xdut.hold_buf)=$&high_level fall=1 td=70n
meas tran supply avg i(vsupply) from=40n to=240n
let opened = max(open_n, open_p)
let released = max(release_n, release_p)
let closing = min(close_n, close_p)
let hold_margin = 1e9 * (released - opened)
let track_margin = 1e9 * (closing - released)
let current = -1e6 * supply
let envelope_mv = 1e3 * envelope
let step_aim_uv = 1e6 * step_aim
let step_high_uv = 1e6 * steps[0]
let step_low_uv = 1e6 * steps[1]
let held_high_uv = 1e6 * held_steps[0]
let held_low_uv = 1e6 * held_steps[1]
let input_high_mv = 1e3 * inputs[0]
let input_low_mv = 1e3 * inputs[1]
let decision_high = decisions[0]
let decision_low = decisions[1]
let trip_uv = 1e6 * trip
let latch_offset_mv = 1e3 * $latch_offset
echo envelope_mv = $&envelope_mv
echo step_aim_uv = $&step_aim_uv
echo step_high_uv = $&step_high_uv
echo step_low_uv = $&step_low_uv
echo held_high_uv = $&held_high_uv
echo held_low_uv = $&held_low_uv
echo input_high_mv = $&input_high_mv
echo input_low_mv = $&input_low_mv
echo decision_high = $&decision_high
echo decision_low = $&decision_low
echo latch_gain = $&slope
echo latch_offset_mv = $&latch_offset_mv
echo trip_uv = $&trip_uv
echo resolve_uv = $&resolved
echo hold_margin_ns = $&hold_margin
echo track_margin_ns = $&track_margin
echo idd_ua = $&current
rusage time

* IDLE CURRENT WITH CAL_EN LOW
alterparam enable=0
alterparam rf_on=0
reset
save i(vsupply)
tran 0.2n 30n
meas tran idle avg i(vsupply) from=20n to=30n
let idle_ua = -1e6 * idle
echo idd_off_ua = $&idle_ua
rusage time
.endc
.end
