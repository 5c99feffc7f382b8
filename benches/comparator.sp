comparator testbench: noise estimate, resolution through the calibration sequence, supply current

.param gate=0.3 shift=0 null_env=0 ref_env=0 test_env=0 step=0
.param cm_noise=0.72 rpin=1e12 rpin_held=1e12 hold_dc=0 enable=1

* STAND-IN FRONT END
* Two matched pMOS followers and a 3 kOhm rppd string stand in for the detector and tapdiv until
* the rebuilt cells are placed here. The follower gates see 5 kOhm and 0.4 pF, about the 2 ns
* pole of the detector's load node. To replace this block, drive the real cells' rf input with
* the null, Ref and Test levels at the times of venv and vstep and keep the nets det, rep and tap.
vfront vdd_front 0 {vdd}
xpdiode pbias pbias vdd_front vdd_front sg13_lv_pmos w=20u l=1u ng=2 m=1
xrbias pbias 0 0 rppd w=1u l=65u m=1 b=0
xpsource_det det pbias vdd_front vdd_front sg13_lv_pmos w=20u l=1u ng=2 m=1
xpsource_rep rep pbias vdd_front vdd_front sg13_lv_pmos w=20u l=1u ng=2 m=1
xpfollow_det 0 gate_det det det sg13_lv_pmos w=40u l=0.13u ng=4 m=1
xpfollow_rep 0 gate_rep rep rep sg13_lv_pmos w=40u l=0.13u ng=4 m=1
xrgate_det drive_det gate_det 0 rppd w=1u l=18.5u m=1 b=0
xrgate_rep drive_rep gate_rep 0 rppd w=1u l=18.5u m=1 b=0
xcgate_det gate_det 0 cap_cmim w=16u l=16u m=1
xcgate_rep gate_rep 0 cap_cmim w=16u l=16u m=1
xrupper rep tap 0 rppd w=2u l=20u m=1 b=0
xrlower tap det 0 rppd w=2u l=2.2u m=1 b=0

* envelope at det's gate, repeated every decision after Wake, 0.5 ns after each clock edge
vgate base 0 dc {gate}
vshift shifted base dc {-shift}
venv stepped shifted pwl(0 {-null_env} 0.8n {-null_env} 40.5n {-null_env} 40.8n {-ref_env}
+ 80.5n {-ref_env} 80.8n {-test_env} 110.5n {-test_env} 110.8n {-null_env}) r=0.8n td=40n

* input step of the five decisions, signs + + - - +
vstep drive_det stepped pwl(0 0 120.5n 0 120.8n {-step} 150.5n {-step} 150.8n 0
+ 230.5n 0 230.8n {-step} 260.5n {-step} 260.8n 0 340.5n 0 340.8n {step} 370.5n {step} 370.8n 0
+ 450.5n 0 450.8n {step} 480.5n {step} 480.8n 0 560.5n 0 560.8n {-step} 590.5n {-step} 590.8n 0)
vgate_rep drive_rep 0 dc {gate}

* CONTROLS
* Wake to 40 ns, then decisions of 110 ns: Null, Ref from 40 ns, Test from 80 ns. nulling falls
* 0.1 ns ahead of hold's rise at 25 ns, a skew between two logic outputs that the comparator must
* ride through with its clamps still on.
vsupply vdd 0 {vdd}
vcal cal_en 0 dc {enable*vdd}
vnull nulling 0 dc 0 pwl(0 {vdd} 0.1n {vdd} 24.9n {vdd} 25n 0 110n 0 110.1n {vdd}) r=0.1n td=40n
vhold hold 0 dc {hold_dc*vdd} pwl(0 0 0.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 75n 0 75.1n {vdd} 110n {vdd}
+ 110.1n 0) r=0.1n td=40n
vlatch latch 0 dc 0 pwl(0 0 0.1n 0 105n 0 105.1n {vdd} 110n {vdd} 110.1n 0) r=0.1n td=40n

xdut det tap rep hold nulling latch cal_en cmp vdd 0 comparator
xload cmp 0 cparasitic C=5f

* NOISE PINS
* The inputs and the hold node are tied to noiseless sources for .noise, so that only the
* comparator's own devices count. The pins open before every transient.
vpin pin 0 dc {cm_noise}
vpin_det pin_det 0 dc {cm_noise} ac 1
rpin_det det pin_det {rpin}
rpin_tap tap pin {rpin}
rpin_rep rep pin {rpin}
rpin_held xdut.held pin {rpin_held}
iprobe_held pin xdut.held dc 0 ac 0
iprobe_store pin xdut.sa_h dc 0 ac 0
rbleed xdut.held pin 1g

.control
set noaskquit

* NOISE ESTIMATE
* ngspice devices are silent in a transient, so this is an estimate. The preamplifier's noise at
* the StrongARM inputs is integrated over its band, referred to the input by the gain at 1 MHz
* and counted twice (clamp release and latch). The hold node is sampled twice (in Null and at the
* end of Ref) and the storage capacitors once, each with the capacitance read from its impedance.
alterparam rpin=1m
alterparam rpin_held=1m
reset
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

* RESOLUTION SEARCH
* Each transient is Wake and five decisions, so every sign follows each sign. cmp is read 0.2 ns
* before the rising edge where the logic samples it, and again at the end of the next Null.
* det's null level is set at three points of its range, each with its own envelope and search.
alterparam rpin=1e12
alterparam hold_dc=0
setplot const
compose levels values 0.55 0.72 0.9
compose envelopes values 25e-3 12e-3 25e-3
let worst = 0
let level = 0
while level lt 3
  let target = levels[level]
  let wanted = envelopes[level]

  * follower gate for det's null level
  let gate_try = target - 0.4
  let pass = 0
  while pass lt 3
    alterparam gate = $&gate_try
    alterparam shift = 0
    reset
    op
    let det_now = v(det)
    set det_now = "$&det_now"
    setplot const
    let gate_try = gate_try + target - $det_now
    let pass = pass + 1
  end
  alterparam gate = $&gate_try

  * envelope, balance and slope of the input difference from operating points
  * The input difference at the latch is (tap_ref - rep_ref) + (rep - det)_test - (tap - det)_null,
  * since the hold returns to rep. The Test gate shift that makes it zero is the balance.
  let shifts = vector(6)
  let shifts[1] = wanted
  let index = 0
  while index lt 6
    if index eq 2
      let slope = (u1 - u0) / wanted
      let ref_shift = wanted / slope
      let shifts[2] = ref_shift / 40
      let shifts[3] = ref_shift
      let shifts[4] = 0.9 * ref_shift
      let shifts[5] = 0.86 * ref_shift
    end
    let this_shift = shifts[index]
    alterparam shift = $&this_shift
    reset
    op
    let u_now = v(rep) - v(det)
    let tap_now = v(tap)
    let det_now = v(det)
    let rep_now = v(rep)
    set u_now = "$&u_now"
    set tap_now = "$&tap_now"
    set det_now = "$&det_now"
    set rep_now = "$&rep_now"
    setplot const
    if index eq 0
      let u0 = $u_now
    end
    if index eq 1
      let u1 = $u_now
    end
    if index eq 2
      let null_term = $tap_now - $det_now
    end
    if index eq 3
      let ref_term = $tap_now - $rep_now
      let envelope_mv = 1e3 * ($u_now - u0)
    end
    if index eq 4
      let ua = $u_now
    end
    if index eq 5
      let ub = $u_now
    end
    let index = index + 1
  end
  let slope = (ua - ub) / (shifts[4] - shifts[5])
  let balance = shifts[4] + (null_term - ref_term - ua) / slope
  let null_shift = shifts[2]
  let ref_shift = shifts[3]
  alterparam shift = 0
  alterparam null_env = $&null_shift
  alterparam ref_env = $&ref_shift
  alterparam test_env = $&balance
  echo search det_null $&target envelope_mv $&envelope_mv

  * bisection on the input step
  let low = 10e-6
  let high = 2e-3
  let trial = 0
  let passed = 0
  while trial lt 8
    if trial eq 0
      let value = high
    else
      let value = sqrt(low * high)
    end
    let gate_step = value / slope
    alterparam step = $&gate_step
    reset
    save v(cmp) v(vdd) i(vsupply) v(xdut.trk) v(xdut.hold_buf) v(xdut.clamp) v(xdut.clamp_b)
    tran 0.2n 630n
    let threshold = 0.5 * v(vdd)[0]
    meas tran decision1 find v(cmp) at=149.8n
    meas tran decision2 find v(cmp) at=259.8n
    meas tran decision3 find v(cmp) at=369.8n
    meas tran decision4 find v(cmp) at=479.8n
    meas tran decision5 find v(cmp) at=589.8n
    meas tran held1 find v(cmp) at=189.8n
    meas tran held2 find v(cmp) at=299.8n
    meas tran held3 find v(cmp) at=409.8n
    meas tran held4 find v(cmp) at=519.8n
    meas tran held5 find v(cmp) at=629.8n
    let ones = (decision1 gt threshold) and (decision2 gt threshold) and (decision5 gt threshold)
    let zeros = (decision3 lt threshold) and (decision4 lt threshold)
    let ones_held = (held1 gt threshold) and (held2 gt threshold) and (held5 gt threshold)
    let zeros_held = (held3 lt threshold) and (held4 lt threshold)
    let correct = ones and zeros and ones_held and zeros_held
    set correct = "$&correct"

    * EDGE ORDER AND SUPPLY CURRENT
    * First decision: the hold opens at 65 ns, the clamps release and the hold tracks again
    * from the edge at 75 ns. Open and released mean past 10% of the swing, closing means the
    * first switch gate 10% into its edge.
    if level eq 0
      if trial eq 0
        let low_level = 0.1 * v(vdd)[0]
        let high_level = 0.9 * v(vdd)[0]
        meas tran open_n when v(xdut.trk)=$&low_level fall=1 td=60n
        meas tran open_p when v(xdut.hold_buf)=$&high_level rise=1 td=60n
        meas tran release_n when v(xdut.clamp)=$&low_level fall=1 td=60n
        meas tran release_p when v(xdut.clamp_b)=$&high_level rise=1 td=60n
        meas tran close_n when v(xdut.trk)=$&low_level rise=1 td=70n
        meas tran close_p when v(xdut.hold_buf)=$&high_level fall=1 td=70n
        meas tran supply avg i(vsupply) from=40n to=590n
        let opened = max(open_n, open_p)
        let released = max(release_n, release_p)
        let closing = min(close_n, close_p)
        let hold_margin = 1e9 * (released - opened)
        let track_margin = 1e9 * (closing - released)
        let current = -1e6 * supply
        set hold_margin_ns = "$&hold_margin"
        set track_margin_ns = "$&track_margin"
        set idd_ua = "$&current"
      end
    end
    setplot const
    echo trial step_uv $&value correct $correct
    if trial eq 0
      let passed = $correct
      if passed eq 0
        let trial = 99
      end
    else
      if $correct eq 1
        let high = value
      else
        let low = value
      end
    end
    let trial = trial + 1
  end
  if passed eq 1
    let resolved = high * 1e6
  else
    let resolved = 1e4
  end
  echo search det_null $&target resolved_uv $&resolved
  if resolved gt worst
    let worst = resolved
  end
  let level = level + 1
end

* IDLE CURRENT WITH CAL_EN LOW
alterparam enable=0
reset
save i(vsupply)
tran 0.2n 30n
meas tran idle avg i(vsupply) from=20n to=30n
let idle_ua = -1e6 * idle
echo idd_ua = $idd_ua
echo idd_off_ua = $&idle_ua
echo hold_margin_ns = $hold_margin_ns
echo track_margin_ns = $track_margin_ns
echo resolve_uv = $&const.worst
.endc
.end
