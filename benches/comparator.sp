comparator testbench: noise estimate, resolution search and supply current

* SOURCES
.param det_null={vdd-0.58}
.param tap_offset=4m
.param envelope=12m
.param share=0.891
.param step=1m
.param det_ref={det_null-envelope}
.param det_test={det_null-share*envelope}
.param tap_null={det_null+tap_offset}
.param tap_ref={tap_null-share*envelope}
.param tap_test={tap_ref+share*(det_test-det_ref)}

vsup vdd 0 {vdd}

* det and tap move 1 ns after the control edges, the delay of the switch drivers and the switch gate RC.
vdet det_src 0 dc {det_null} ac 1 pwl(0 {det_null} 71.0n {det_null} 71.1n {det_ref} 91.0n {det_ref} 91.1n {det_test} 111.0n {det_test}
+ 111.1n {det_null} 141.0n {det_null} 141.1n {det_ref} 161.0n {det_ref} 161.1n {det_test} 181.0n {det_test}
+ 181.1n {det_null} 211.0n {det_null} 211.1n {det_ref} 231.0n {det_ref} 231.1n {det_test} 251.0n {det_test}
+ 251.1n {det_null} 281.0n {det_null} 281.1n {det_ref} 301.0n {det_ref} 301.1n {det_test} 321.0n {det_test}
+ 321.1n {det_null} 351.0n {det_null} 351.1n {det_ref} 371.0n {det_ref} 371.1n {det_test} 391.0n {det_test}
+ 391.1n {det_null})
vstep det_drive det_src dc 0 pwl(0 0 71.0n 0 71.1n 0 91.0n 0 91.1n {-step} 111.0n {-step}
+ 111.1n 0 141.0n 0 141.1n 0 161.0n 0 161.1n {-step} 181.0n {-step}
+ 181.1n 0 211.0n 0 211.1n 0 231.0n 0 231.1n {step} 251.0n {step}
+ 251.1n 0 281.0n 0 281.1n 0 301.0n 0 301.1n {step} 321.0n {step}
+ 321.1n 0 351.0n 0 351.1n 0 371.0n 0 371.1n {-step} 391.0n {-step}
+ 391.1n 0)
vtap tap_src 0 dc {tap_null} pwl(0 {tap_null} 71.0n {tap_null} 71.1n {tap_ref} 91.0n {tap_ref} 91.1n {tap_test} 111.0n {tap_test}
+ 111.1n {tap_null} 141.0n {tap_null} 141.1n {tap_ref} 161.0n {tap_ref} 161.1n {tap_test} 181.0n {tap_test}
+ 181.1n {tap_null} 211.0n {tap_null} 211.1n {tap_ref} 231.0n {tap_ref} 231.1n {tap_test} 251.0n {tap_test}
+ 251.1n {tap_null} 281.0n {tap_null} 281.1n {tap_ref} 301.0n {tap_ref} 301.1n {tap_test} 321.0n {tap_test}
+ 321.1n {tap_null} 351.0n {tap_null} 351.1n {tap_ref} 371.0n {tap_ref} 371.1n {tap_test} 391.0n {tap_test}
+ 391.1n {tap_null})

* Detector and divider output resistances, 5 kOhm and 2 kOhm, from rhigh.
xrdet det_drive det 0 rhigh w=1u l=3.42u m=1 b=0
xrtap tap_src tap 0 rhigh w=1u l=1.3u m=1 b=0

* CONTROLS
vnull nulling 0 dc 0 pwl(0 {vdd} 70.0n {vdd} 70.1n 0 110.0n 0 110.1n {vdd} 140.0n {vdd}
+ 140.1n 0 180.0n 0 180.1n {vdd} 210.0n {vdd} 210.1n 0 250.0n 0
+ 250.1n {vdd} 280.0n {vdd} 280.1n 0 320.0n 0 320.1n {vdd} 350.0n {vdd}
+ 350.1n 0 390.0n 0 390.1n {vdd})
vtrack track 0 dc 0 pwl(0 {vdd} 90.0n {vdd} 90.1n 0 110.0n 0 110.1n {vdd} 160.0n {vdd}
+ 160.1n 0 180.0n 0 180.1n {vdd} 230.0n {vdd} 230.1n 0 250.0n 0
+ 250.1n {vdd} 300.0n {vdd} 300.1n 0 320.0n 0 320.1n {vdd} 370.0n {vdd}
+ 370.1n 0 390.0n 0 390.1n {vdd})
vlatch latch 0 dc 0 pwl(0 0 105.0n 0 105.1n {vdd} 110.0n {vdd} 110.1n 0 175.0n 0
+ 175.1n {vdd} 180.0n {vdd} 180.1n 0 245.0n 0 245.1n {vdd} 250.0n {vdd}
+ 250.1n 0 315.0n 0 315.1n {vdd} 320.0n {vdd} 320.1n 0 385.0n 0
+ 385.1n {vdd} 390.0n {vdd} 390.1n 0)
vcal cal_en 0 dc {vdd}

* DEVICE UNDER TEST
xdut det tap track nulling latch cal_en cmp vdd 0 comparator
xload cmp 0 cparasitic C=5f

* The inputs, the hold node and the latch inputs float in the Test state, so .noise finds no operating point.
* These bleeders set their DC for .noise only (a corner near 1 kHz) and are opened before the transients.
.param bleed=1g
rbleed1 xdut.gate_tap xdut.vcm {bleed}
rbleed2 xdut.gate_det xdut.vcm {bleed}
rbleed3 xdut.sense_tap xdut.vcm {bleed}
rbleed4 xdut.sense_det xdut.vcm {bleed}
rbleed5 xdut.hold tap {bleed}

.control
* NOISE ESTIMATE
* ngspice has no periodic noise analysis and its devices are silent in a transient, so this is an estimate.
* The comparator sits in its Test state (clamps and hold open). The .noise output at the latch inputs is
* referred to det by the gain at 1 MHz and counted twice in power, because the null sample stores it too.
* The kT/C of the hold capacitor, of both input capacitors and of both storage capacitors is added.
noise v(xdut.sense_tap, xdut.sense_det) vdet dec 20 1meg 10g
ac lin 1 1meg 1meg
let gain_gate = abs(v(xdut.gate_det))
let gain_amp = abs(v(xdut.amp_tap) - v(xdut.amp_det))
let gain_sense = abs(v(xdut.sense_tap) - v(xdut.sense_det))
let kt = 1.380649e-23 * ($temp + 273.15)
let chold = 1p
let cin = 0.2p
let cstore = 0.2p
let amplifier = noise2.onoise_total^2 / gain_sense^2
let hold = kt / chold
let inputs = 2 * kt / (gain_gate * cin)
let storage = 2 * kt / (gain_sense * gain_amp * cstore)
let total = 2 * amplifier + hold + inputs + storage
let amplifier_uv = 1e6 * sqrt(amplifier)
let hold_uv = 1e6 * sqrt(hold)
let inputs_uv = 1e6 * sqrt(inputs)
let storage_uv = 1e6 * sqrt(storage)
let noise_uv = 1e6 * sqrt(total)
echo gain_sense = $&gain_sense
echo amplifier_uv = $&amplifier_uv
echo hold_uv = $&hold_uv
echo inputs_uv = $&inputs_uv
echo storage_uv = $&storage_uv
echo noise_uv = $&noise_uv

* RESOLUTION SEARCH
* Each run is Wake and five decisions with the step signs + + - - +, so every sign follows each sign once.
* cmp is read where the logic samples it and again 25 ns into the next Null, to check that the SR latch
* holds. The first run, at the largest step, also gives the supply current. The search state lives in the
* const plot because every transient opens a plot of its own.
save v(cmp) v(vdd) i(vsup)
alterparam bleed=1e18
setplot const
let low = 1e-6
let high = 2e-3
let trial = 0
let passed = 0
while trial lt 9
  if trial eq 0
    let value = high
    set first_run = 1
  else
    let value = sqrt(low * high)
    set first_run = 0
  end
  alterparam step = $&value
  reset
  tran 50p 392n
  let threshold = 0.5 * v(vdd)[0]
  meas tran decision1 find v(cmp) at=109.9n
  meas tran decision2 find v(cmp) at=179.9n
  meas tran decision3 find v(cmp) at=249.9n
  meas tran decision4 find v(cmp) at=319.9n
  meas tran decision5 find v(cmp) at=389.9n
  meas tran held1 find v(cmp) at=135n
  meas tran held2 find v(cmp) at=205n
  meas tran held3 find v(cmp) at=275n
  meas tran held4 find v(cmp) at=345n
  let ones = (decision1 gt threshold) and (decision2 gt threshold) and (decision5 gt threshold)
  let zeros = (decision3 lt threshold) and (decision4 lt threshold)
  let holds = (held1 gt threshold) and (held2 gt threshold) and (held3 lt threshold) and (held4 lt threshold)
  let ok = ones and zeros and holds
  set ok_flag = "$&ok"
  if $first_run eq 1
    meas tran supply avg i(vsup) from=40n to=390n
    let current = -1e6 * supply
    set idd_ua = "$&current"
  end
  setplot const
  let value_uv = value * 1e6
  echo search step_uv $&value_uv correct $ok_flag
  if trial eq 0
    let passed = $ok_flag
    if passed eq 0
      let trial = 99
    end
  else
    if $ok_flag eq 1
      let high = value
    else
      let low = value
    end
  end
  let trial = trial + 1
end
if passed eq 1
  let resolve_uv = high * 1e6
else
  let resolve_uv = 1e4
end
echo resolve_uv = $&resolve_uv
echo idd_ua = $idd_ua
.endc
.end
