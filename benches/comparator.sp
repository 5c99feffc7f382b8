comparator testbench on the detector and divider: noise estimate, gain, resolution in both searches, supply current

* RF LEVELS
* Ref lies 0 dBm less the loss of the Ref state at RFOUT: att 31 costs about 23 dB at 1.2 V and
* more at 1.08 V, where we take the specification's -27 dBm. att 15 loses 8 dB less, so the 8 dB
* search's Ref sits 8 dB higher. The null state (att 63) is the same level in both searches, 16 dB
* under the 16 dB search's Ref and 24 dB under the 8 dB search's. rf swings as the quoted power into
* 50 Ohm once the port run below has set scale. Test lies share_step of Ref's envelope above the
* balance in the first decision and below it in the second. The balance takes a law exponent of 0.9
* at the 16 dB level and 1.0 at the 8 dB level, near what the detector bench reads at each. The run
* measures every step, so the exponent only places the two steps on either side of the balance.
.param p_ref16={vdd < 1.15 ? -27 : -23}
.param p_ref8={p_ref16 + 8}
.param p_null={p_ref16 - 16}
.param search8=0
.param law={search8 > 0.5 ? 1.0 : 0.9}
.param a_ref={sqrt(2*50*1e-3*10**((search8 > 0.5 ? p_ref8 : p_ref16)/10))}
.param a_null={sqrt(2*50*1e-3*10**(p_null/10))}
.param a_balance={sqrt(0.891**(1/law)*a_ref**2 + 0.109*a_null**2)}
.param share_step=0.03
.param a_high={sqrt(a_balance**2 + share_step*a_ref**2)}
.param a_low={sqrt(a_balance**2 - share_step*a_ref**2)}
.param scale=2 rf_on=1 wake_end=40n
.csparam share_step={share_step}
.csparam a_null={a_null}
.csparam scale_now={scale}

* RF SOURCE
* Wake to 40 ns, then the search's first decision, whose Null lasts six clocks, and a second
* decision of 100 ns. The envelope moves at each clock edge with 1 ns ramps as the attenuator bits
* settle.
venv envelope 0 pwl(0 {a_null} 100n {a_null} 101n {a_ref} 130n {a_ref} 131n {a_high} 160n {a_high}
+ 161n {a_null} 200n {a_null} 201n {a_ref} 230n {a_ref} 231n {a_low} 260n {a_low} 261n {a_null})
brf emf 0 v = {scale*rf_on} * v(envelope) * sin(2*pi*20e9*time)
rsource emf rf 50
rload rf 0 50

* FRONT END
vfront vdd_front 0 {vdd}
vwake wake_drive 0 dc {vdd} pwl(0 {vdd} {wake_end} {vdd} {wake_end+0.1n} 0)
rwake wake_drive wake 500
vrange range_drive 0 dc {search8*vdd}
rrange range_drive range 500
xdet rf det rep wake range cal_en vdd_front 0 detector
xdiv rep det tap 0 tapdiv

* CONTROLS
* Ref starts at 100 and 200 ns. In each Null the hold opens 15 ns before Ref, the clamps release
* 5 ns before Ref and the hold tracks again at the start of Ref. The hold opens again 25 ns into
* Ref, latch rises 25 ns into Test and falls 5 ns into the next step, and the logic reads cmp at the
* rising edge that ends Test.
.param null_dc=0 hold_dc=0 enable=1 latch_on=1 clock_on=0
vsupply vdd 0 {vdd}
vcal cal_en 0 dc {enable*vdd}
vnull null_drive 0 dc {null_dc*vdd} pwl(0 {vdd} 95n {vdd} 95.1n 0 160n 0 160.1n {vdd} 195n {vdd} 195.1n 0)
rnull null_drive nulling 500
vhold hold_drive 0 dc {hold_dc*vdd} pwl(0 0 85n 0 85.1n {vdd} 100n {vdd} 100.1n 0 125n 0 125.1n {vdd}
+ 160n {vdd} 160.1n 0 185n 0 185.1n {vdd} 200n {vdd} 200.1n 0 225n 0 225.1n {vdd} 260n {vdd} 260.1n 0)
rhold hold_drive hold 500
vlatch latch_drive latch_clock dc 0 pwl(0 0 155n 0 155.1n {latch_on*vdd} 165n {latch_on*vdd} 165.1n 0
+ 255n 0 255.1n {latch_on*vdd} 265n {latch_on*vdd} 265.1n 0)
vclock latch_clock 0 dc 0 pulse(0 {clock_on*vdd} 5n 0.1n 0.1n 4.9n 10n)
rlatch latch_drive latch 500

xdut det tap rep hold nulling latch cal_en cmp vdd 0 comparator
xload cmp 0 cparasitic C=5f

* PINS
* The noise and gain runs count the comparator alone. det, tap, rep and the held node are tied to
* noiseless sources through rpin, which overrides the detector's outputs, and the pins open before
* every transient. The bleeders give the floating storage nodes an operating point.
.param cm=0.72 v_held=0 gain_step=0.25m rpin=1e12 rbleed=1e15
vpin pin 0 dc {cm}
vpin_det pin_det 0 dc {cm} ac 1
vpin_held pin_held 0 dc {cm} pwl(0 {cm+v_held} 100n {cm+v_held} 100.1n {cm+v_held+gain_step}
+ 125n {cm+v_held+gain_step} 125.1n {cm+v_held-gain_step})
rpin_det det pin_det {rpin}
rpin_tap tap pin {rpin}
rpin_rep rep pin {rpin}
rpin_held xdut.held pin_held {rpin}
iprobe_held pin xdut.held dc 0 ac 0
rbleed_held xdut.held pin {rbleed}
rbleed_store_h xdut.store_h xdut.vcm {rbleed}
rbleed_store_d xdut.store_d xdut.vcm {rbleed}
rbleed_sa_h xdut.sa_h xdut.vcm {rbleed}
rbleed_sa_d xdut.sa_d xdut.vcm {rbleed}
* The two storage pairs' voltages, the first scaled by the gain from stage 1 to stage 3
.param charge_gain=1
bcharge_h charge_h 0 v = {charge_gain} * (v(xdut.o1h) - v(xdut.store_h)) + v(xdut.o3h) - v(xdut.sa_h)
bcharge_d charge_d 0 v = {charge_gain} * (v(xdut.o1d) - v(xdut.store_d)) + v(xdut.o3d) - v(xdut.sa_d)

* STRONGARM PINS
.param rsa=1e12 ramp_dir=1
vsa_ramp sa_ramp 0 dc 0 pwl(0 {-12m*ramp_dir} 480n {12m*ramp_dir})
bsa_h sa_force_h 0 v = v(xdut.vcm) + 0.5 * v(sa_ramp)
bsa_d sa_force_d 0 v = v(xdut.vcm) - 0.5 * v(sa_ramp)
rsa_h xdut.sa_h sa_force_h {rsa}
rsa_d xdut.sa_d sa_force_d {rsa}

.control
set noaskquit

* PORT LEVEL
* The detector's gates have no operating point with wake low, so an AC run cannot see the port
* as Ref and Test do. A short transient with a 2 ns Wake reads the port's swing at the null
* level, and emf is scaled so that rf swings as the quoted power.
alterparam wake_end=2n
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

* DECISIONS
* The 20 GHz tone needs trapezoidal steps, and the Newton residual pumps charge into the held
* detector gates. At reltol 1e-3 and a 5 ps ceiling the 8 dB device's gate, a twentieth of the main
* one, walked 7.5 mV in 100 ns at tt and moved the null level of (rep - det) from -23 to +84 mV
* between the two decisions, and at ss_hot the 16 dB search's moved by 3 mV. At 1e-4 the 8 dB
* search's null level holds within 2 mV at tt, so both searches run there, at 1.6 times the CPU.
*
* The comparator stores (held - det) when the clamps release 5 ns before Ref, with the tap held on
* rep since 15 ns before Ref. The step at its input is therefore (tap - rep) at the end of Ref plus
* (rep - det) at the latch, less (tap - rep) and (rep - det) at those two Null edges. Each is a 1 ns mean,
* 20 periods of the tone. The two latch edges give the slope from step to the StrongARM's inputs
* and the step at which those inputs cross.
foreach search 16 8
  if $search = 8
    alterparam search8=1
  end
  reset
  option method=trap
  option reltol=1e-4
  save v(det) v(rep) v(tap) v(cmp) v(vdd) v(latch) i(vsupply) v(xdut.held) v(xdut.sa_h) v(xdut.sa_d)
  + v(xdut.trk) v(xdut.hold_buf) v(xdut.clamp) v(xdut.clamp_b)
  tran 50p 266n 0 5p
  let threshold = 0.5 * v(vdd)[0]
  let tap_rep = v(tap) - v(rep)
  let rep_det = v(rep) - v(det)
  let held_det = v(xdut.held) - v(det)
  let latch_input = v(xdut.sa_h) - v(xdut.sa_d)
  compose refs values 100e-9 200e-9
  let steps = vector(2)
  let inputs = vector(2)
  let decisions = vector(2)
  let index = 0
  while index lt 2
    let ref_start = refs[index]
    let t_open = ref_start - 15e-9
    let t_release = ref_start - 5e-9
    let t_ref = ref_start + 25e-9
    let t_latch = ref_start + 55e-9
    let t_read = ref_start + 60e-9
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
    meas tran det_release avg v(det) from=$&t_release_from to=$&t_release
    meas tran input_latch avg latch_input from=$&t_edge_from to=$&t_latch
    meas tran cmp_read find v(cmp) at=$&t_read
    let steps[index] = ref_term + u_test - (tap_null + u_release)
    let inputs[index] = input_latch
    let decisions[index] = cmp_read gt threshold
    if index eq 0
      let envelope = u_ref - u_null
      let null_input = held_release
      let det_level = det_release
    end
    let index = index + 1
  end

* The first decision's cmp must have settled well before the read edge, and the second decision
* must leave cmp low once latch has fallen.
  meas tran cmp_settled when v(cmp)=$&threshold cross=1 td=155n
  meas tran cmp_after find v(cmp) at=266n
  let read_margin = 1e9 * (160e-9 - cmp_settled)

* Open and released mean past 10% of the swing, closing means the first switch gate 10% into its
* edge, in the first decision.
  let low_level = 0.1 * v(vdd)[0]
  let high_level = 0.9 * v(vdd)[0]
  meas tran open_n when v(xdut.trk)=$&low_level fall=1 td=80n
  meas tran open_p when v(xdut.hold_buf)=$&high_level rise=1 td=80n
  meas tran release_n when v(xdut.clamp)=$&low_level fall=1 td=90n
  meas tran release_p when v(xdut.clamp_b)=$&high_level rise=1 td=90n
  meas tran close_n when v(xdut.trk)=$&low_level rise=1 td=98n
  meas tran close_p when v(xdut.hold_buf)=$&high_level fall=1 td=98n
  meas tran supply avg i(vsupply) from=40n to=260n
  let opened = max(open_n, open_p)
  let released = max(release_n, release_p)
  let closing = min(close_n, close_p)
  let hold_margin = 1e9 * (released - opened)
  let track_margin = 1e9 * (closing - released)

  let slope = (inputs[0] - inputs[1]) / (steps[0] - steps[1])
  let trip = steps[0] - inputs[0] / slope
  let step_high = steps[0]
  let step_low = steps[1]
  let input_high = inputs[0]
  let input_low = inputs[1]
  let decision_high = decisions[0]
  let decision_low = decisions[1]
  let steps_ok = (slope gt 0) and (cmp_after lt threshold)
  if $search = 16
    set slope16 = "$&slope"
    set trip16 = "$&trip"
    set step_high16 = "$&step_high"
    set step_low16 = "$&step_low"
    set decision_high16 = "$&decision_high"
    set decision_low16 = "$&decision_low"
    set ok16 = "$&steps_ok"
    set envelope16 = "$&envelope"
    set null_input16 = "$&null_input"
    set det_level16 = "$&det_level"
    set input_high16 = "$&input_high"
    set input_low16 = "$&input_low"
    set supply16 = "$&supply"
    set hold_margin16 = "$&hold_margin"
    set track_margin16 = "$&track_margin"
    set read_margin16 = "$&read_margin"
  else
    set slope8 = "$&slope"
    set trip8 = "$&trip"
    set step_high8 = "$&step_high"
    set step_low8 = "$&step_low"
    set decision_high8 = "$&decision_high"
    set decision_low8 = "$&decision_low"
    set ok8 = "$&steps_ok"
    set envelope8 = "$&envelope"
    set null_input8 = "$&null_input"
    set det_level8 = "$&det_level"
    set input_high8 = "$&input_high"
    set input_low8 = "$&input_low"
    set supply8 = "$&supply"
    set hold_margin8 = "$&hold_margin"
    set track_margin8 = "$&track_margin"
    set read_margin8 = "$&read_margin"
  end
  rusage time
end

* GAIN AT THE LARGEST NULL INPUT
* The preamplifier stores its output at the null input of the search with the larger one, made
* larger still by three sigma of mismatch in its own sign. Sigma is 1.5 mV: the kit's model gives
* 1.38 mV for the stage 1 pair (3.9 mV um per device over 16 um2) and about 0.5 mV for the stage 2
* pair referred through stage 1, and the detector and divider move (held - det) at the release by
* about 0.3 mV over mismatch samples. The clamps release 95 ns in, held then steps by 0.25 mV up at
* 100 ns and down across the stored point at 125 ns, and the slope is read 24.5 ns after each step,
* five times the band. latch stays low so that no kickback reaches the storage.
let null16 = $null_input16
let null8 = $null_input8
let null_worst = null16
if abs(null8) gt abs(null16)
  let null_worst = null8
end
let null_sigma = 1.5e-3
let v_largest = null_worst + 3 * null_sigma
if null_worst lt 0
  let v_largest = null_worst - 3 * null_sigma
end
set largest_null = "$&v_largest"
alterparam v_held = $&v_largest
alterparam cm = $det_level16
alterparam rpin=1m
alterparam rf_on=0
alterparam search8=0
alterparam latch_on=0
reset
option method=gear
save v(xdut.sa_h) v(xdut.sa_d) v(xdut.o1h) v(xdut.o1d)
tran 0.1n 150n
let sa_diff = v(xdut.sa_h) - v(xdut.sa_d)
let stored_diff = v(xdut.o1h) - v(xdut.o1d)
meas tran gain_up find sa_diff at=124.5n
meas tran gain_down find sa_diff at=149.5n
meas tran stored_level find stored_diff at=94.5n
let preamp_gain = (gain_up - gain_down) / (2 * 0.25e-3)
set preamp_gain = "$&preamp_gain"
set stored_level = "$&stored_level"
rusage time

* NOISE ESTIMATE
* ngspice devices are silent in a transient, so this is an estimate. At the clamp release each pair
* of storage capacitors keeps the voltage across it, with the noise of the stages ahead through the
* band they have with the clamps on and the clamps' own kT/C. Both pairs are read as one sum,
* since the first pair's clamps are weak enough that stage 1's noise reaches the second pair too,
* and the sum is referred to the input by the gain to stage 3's output. At the latch the
* preamplifier's noise is read at the StrongARM's inputs through the band it has after the
* release. The hold node is sampled twice, in Null and at the end of Ref, with its capacitance read
* from its impedance at 100 MHz.
alterparam hold_dc=0
alterparam rbleed=1g
reset
noise v(xdut.sa_h, xdut.sa_d) vpin_det dec 20 1meg 10g
set latch_onoise = "$&onoise_total"
ac dec 20 1meg 10g
let latch_response = abs(v(xdut.sa_h) - v(xdut.sa_d))
let gain_latch = latch_response[0]
let third_response = abs(v(xdut.o3h) - v(xdut.o3d))
let gain_third = third_response[0]
let first_response = abs(v(xdut.o1h) - v(xdut.o1d))
let charge_gain = gain_third / first_response[0]
let relative = latch_response / gain_latch
meas ac corner when relative=0.7071 fall=1
let band_ns = 1e9 / (2 * pi * corner)
let latch_uv = 1e6 * $latch_onoise / gain_latch
set gain_latch = "$&gain_latch"
set gain_third = "$&gain_third"
set band_ns = "$&band_ns"
set latch_uv = "$&latch_uv"

* clamps on
alterparam charge_gain = $&charge_gain
alterparam null_dc=1
reset
noise v(charge_h, charge_d) vpin_det dec 20 1meg 10g
set release_onoise = "$&onoise_total"
ac dec 20 1meg 10g
let release_response = abs(v(xdut.o1h) - v(xdut.o1d))
let relative = release_response / release_response[0]
meas ac null_corner when relative=0.7071 fall=1
let null_band_ns = 1e9 / (2 * pi * null_corner)
let release_uv = 1e6 * $release_onoise / $gain_third
set null_band_ns = "$&null_band_ns"
set release_uv = "$&release_uv"

* hold node with the hold open
alterparam null_dc=0
alterparam hold_dc=1
reset
alter rpin_held = 1e12
alter @vpin_det[acmag]=0
alter @iprobe_held[acmag]=1
ac lin 1 100meg 100meg
let chold = -1 / (2 * pi * 100e6 * imag(v(xdut.held) - v(pin)))
let chold_pf = 1e12 * chold
let kt = 1.380649e-23 * ($temp + 273.15)
let hold_uv = 1e6 * sqrt(2 * kt / chold)
let noise_uv = sqrt($release_uv^2 + $latch_uv^2 + hold_uv^2)
echo band_ns = $band_ns
echo null_band_ns = $null_band_ns
echo gain_latch = $gain_latch
echo chold_pf = $&chold_pf
echo release_uv = $release_uv
echo latch_uv = $latch_uv
echo hold_uv = $&hold_uv
echo noise_uv = $&noise_uv
rusage time

* STRONGARM OFFSET
* The StrongARM's inputs are forced about vcm by a ramp of 0.5 mV a clock, rising and then falling,
* and latched every 10 ns. cmp is read 4.4 ns after each latch edge, as the logic reads it, because
* both outputs fall together before one recovers and cmp pulses high in every evaluation. A rising
* ramp trips between the last low and the first high decision and a falling one between the last
* high and the first low, so each trip point is half a step below the ramp at that latch edge,
* within 0.25 mV or a few uV at the comparator's input. The offset is their mean and the
* hysteresis their difference. A ramp without a change of decision leaves the offset at 1 V.
alterparam rpin=1e12
alterparam rbleed=1e15
alterparam hold_dc=0
alterparam rsa=1m
alterparam clock_on=1
foreach direction 1 -1
  alterparam ramp_dir=$direction
  reset
  save v(cmp) v(vdd) v(sa_ramp)
  tran 0.2n 480n
  linearize v(cmp) v(vdd) v(sa_ramp)
  let threshold = 0.5 * v(vdd)[0]
  let first_high = -1
  let last_high = -1
  let clock = 0
  while clock lt 47
    let high = v(cmp)[47 + 50 * clock] gt threshold
    if high
      let last_high = clock
      if first_high lt 0
        let first_high = clock
      end
    end
    let clock = clock + 1
  end
  if $direction = 1
    let change = first_high
  else
    let change = last_high
  end
  if change gt 0
    if change lt 46
      let ramp_edge = v(sa_ramp)[25 + 50 * change]
    else
      let ramp_edge = 1
    end
  else
    let ramp_edge = 1
  end
  if $direction = 1
    set ramp_rise = "$&ramp_edge"
  else
    set ramp_fall = "$&ramp_edge"
  end
end
let ramp_step = 0.5e-3
let trip_up = $ramp_rise - ramp_step / 2
let trip_down = $ramp_fall - ramp_step / 2
let latch_offset = (trip_up + trip_down) / 2
let hysteresis = trip_up - trip_down
set latch_offset = "$&latch_offset"
set hysteresis = "$&hysteresis"
rusage time

* RESOLUTION
* The preamplifier is linear over these steps, so the two latch edges give its slope and the step
* at which the StrongARM's inputs cross. The StrongARM trips where its inputs reach its own offset,
* so that offset is added to the trip point with its sign through the slope, and half the
* hysteresis is added to the magnitude. Each decision must lie on the side of the trip point that
* its step lies on, and cmp must be low once latch has fallen. Otherwise the search reads 10 mV,
* which fails the row.
let searches = vector(2)
let index = 0
while index lt 2
  if index eq 0
    let slope = $slope16
    let trip_pre = $trip16
    let step_high = $step_high16
    let step_low = $step_low16
    let decision_high = $decision_high16
    let decision_low = $decision_low16
    let steps_ok = $ok16
  else
    let slope = $slope8
    let trip_pre = $trip8
    let step_high = $step_high8
    let step_low = $step_low8
    let decision_high = $decision_high8
    let decision_low = $decision_low8
    let steps_ok = $ok8
  end
  let trip_total = trip_pre + $latch_offset / slope
  let agree = steps_ok and (decision_high eq (step_high gt trip_total)) and (decision_low eq (step_low gt trip_total))
  if agree
    let searches[index] = 1e6 * (abs(trip_total) + abs($hysteresis) / (2 * slope))
  else
    let searches[index] = 1e4
  end
  let index = index + 1
end
let resolved = max(searches[0], searches[1])
let resolve_16_uv = searches[0]
let resolve_8_uv = searches[1]

* FIGURES
let envelope_16_mv = 1e3 * $envelope16
let envelope_8_mv = 1e3 * $envelope8
let step_high_16_uv = 1e6 * $step_high16
let step_low_16_uv = 1e6 * $step_low16
let step_high_8_uv = 1e6 * $step_high8
let step_low_8_uv = 1e6 * $step_low8
let input_high_16_mv = 1e3 * $input_high16
let input_low_16_mv = 1e3 * $input_low16
let input_high_8_mv = 1e3 * $input_high8
let input_low_8_mv = 1e3 * $input_low8
let trip_16_uv = 1e6 * $trip16
let trip_8_uv = 1e6 * $trip8
let null_input_16_uv = 1e6 * $null_input16
let null_input_8_uv = 1e6 * $null_input8
let largest_null_uv = 1e6 * $largest_null
let stored_level_mv = 1e3 * $stored_level
let latch_offset_mv = 1e3 * $latch_offset
let hysteresis_mv = 1e3 * $hysteresis
let latch_referred_uv = 1e6 * $latch_offset / $preamp_gain
let current_16 = -1e6 * $supply16
let current_8 = -1e6 * $supply8
let idd_ua = max(current_16, current_8)
echo envelope_16_mv = $&envelope_16_mv
echo envelope_8_mv = $&envelope_8_mv
echo step_high_16_uv = $&step_high_16_uv
echo step_low_16_uv = $&step_low_16_uv
echo step_high_8_uv = $&step_high_8_uv
echo step_low_8_uv = $&step_low_8_uv
echo input_high_16_mv = $&input_high_16_mv
echo input_low_16_mv = $&input_low_16_mv
echo input_high_8_mv = $&input_high_8_mv
echo input_low_8_mv = $&input_low_8_mv
echo decision_high_16 = $decision_high16
echo decision_low_16 = $decision_low16
echo decision_high_8 = $decision_high8
echo decision_low_8 = $decision_low8
echo latch_gain_16 = $slope16
echo latch_gain_8 = $slope8
echo trip_16_uv = $&trip_16_uv
echo trip_8_uv = $&trip_8_uv
echo null_input_16_uv = $&null_input_16_uv
echo null_input_8_uv = $&null_input_8_uv
echo largest_null_uv = $&largest_null_uv
echo stored_level_mv = $&stored_level_mv
echo preamp_gain = $preamp_gain
echo latch_offset_mv = $&latch_offset_mv
echo hysteresis_mv = $&hysteresis_mv
echo latch_referred_uv = $&latch_referred_uv
echo resolve_16_uv = $&resolve_16_uv
echo resolve_8_uv = $&resolve_8_uv
echo resolve_uv = $&resolved
echo hold_margin_ns = $hold_margin16
echo track_margin_ns = $track_margin16
echo read_margin_ns = $read_margin16
echo idd_ua = $&idd_ua

* IDLE CURRENT WITH CAL_EN LOW
alterparam enable=0
alterparam rf_on=0
alterparam rsa=1e12
alterparam clock_on=0
reset
save i(vsupply)
tran 0.2n 30n
meas tran idle avg i(vsupply) from=20n to=30n
let idle_ua = -1e6 * idle
echo idd_off_ua = $&idle_ua
rusage time
.endc
.end
