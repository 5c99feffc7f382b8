detector envelope, law exponents, settling under its loads, supply current and decision noise

* SOURCES
* rf swings as the quoted power into 50 Ohm with the detector attached, scaled by the AC run below.
* The null level sits 16 dB under the 16 dB search level, as att 63 does against att 31.
.param a27={sqrt(2*50*1e-3*10**(-27/10))}
.param a26={sqrt(2*50*1e-3*10**(-26/10))}
.param a19={sqrt(2*50*1e-3*10**(-19/10))}
.param a18={sqrt(2*50*1e-3*10**(-18/10))}
.param a43={sqrt(2*50*1e-3*10**(-43/10))}

vsup vdd 0 {vdd}
vdetsup vdd_det 0 {vdd}
vscale scale 0 dc 2

* Each search is its own transient from the operating point of Wake, and Wake ends at 2 ns.
* 16 dB search: no RF to 17 ns, the null level to 27 ns, -27 dBm to 45 ns, -26 dBm to 60 ns.
* 8 dB search with range high: no RF to 17 ns, -19 dBm to 32 ns, -18 dBm to 47 ns.
* Levels of 12 ns read exp_16 0.02 low and exp_8 0.10 high at tt, because det still carries a 2.6 ns tail.
* Edges of 1 ns stand for the attenuator switches settling.
venv16 envelope16 0 pwl(0 0 17n 0 18n {a43} 27n {a43} 28n {a27} 45n {a27} 46n {a26})
venv8 envelope8 0 pwl(0 0 17n 0 18n {a19} 32n {a19} 33n {a18})
vsearch8 search8 0 dc 0
brf emf 0 v = v(scale) * (v(search8) * v(envelope8) + (1 - v(search8)) * v(envelope16)) * sin(2*pi*20e9*time)
vac emf rf_src dc 0 ac 1
rsource rf_src rf 50
rload rf 0 50

* CONTROLS
* The DC values serve .ac and .noise with the gates held. vwake's DC value is raised before the
* transients, so that each starts from the operating point of Wake.
vcal cal_en 0 {vdd}
vwake wake_drive 0 dc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rwake wake_drive wake 500
vrange range_drive 0 dc 0
rrange range_drive range 500

* The hold tracks, so the tap carries the hold capacitor through its switch, and the clamps stay on.
vhold hold 0 0
vnulling nulling 0 {vdd}
vlatch latch 0 0

* DEVICES UNDER TEST
xdet rf det rep wake range cal_en vdd_det 0 detector
xdiv rep det tap 0 tapdiv
xcmp det tap rep hold nulling latch cal_en cmp vdd 0 comparator

* The held nodes have no DC path, so these bleeders give .ac and .noise the operating point that Wake sets.
* They are opened before the transients, where 25 mV across 1 GOhm would walk the gate 5 uV/ns.
rbleed1 xdet.gate xdet.top 1g
rbleed2 xdet.rgate xdet.rtop 1g
rbleed3 xdet.pload_held xdet.pload 1g

.control
op
let vdd_level = v(vdd)
set vdd_level = "$&vdd_level"

* PORT LEVEL
ac lin 1 20g 20g
let port = abs(v(rf))
let emf_scale = 1 / port
alter vscale dc = emf_scale

* DECISION NOISE
* One decision weighs det in Test through the preamplifier's band, the held tap at the end of Ref
* through the hold's band, and both in Null. The Null samples lie 60 ns (clamp release) and 70 ns
* (hold opening) before the latch, so noise under about 2.3 to 2.7 MHz reaches the decision reduced
* by that double sample; integration starts at 2 MHz, which counts a little more of it.
* The preamplifier's band is 5 ns and the hold's 4 ns, so the Null pair leaves (Hh - Hp) of (tap - rep) uncancelled.
noise v(rep,det) vac dec 40 2meg 20g
setplot noise1
let hp = 1 / (1 + (2*pi*frequency*5e-9)^2)
let q = integ(onoise_spectrum^2 * hp)
let s_test = q[length(q)-1]
set s_test = "$&s_test"
noise v(tap,rep) vac dec 40 2meg 20g
setplot noise3
let hh = 1 / (1 + (2*pi*frequency*4e-9)^2)
let hp = 1 / (1 + (2*pi*frequency*5e-9)^2)
let hx = (1 + (2*pi*frequency)^2*4e-9*5e-9) * hh * hp
let q = integ(onoise_spectrum^2 * hh)
let s_ref = q[length(q)-1]
let q = integ(onoise_spectrum^2 * (hh + hp - 2*hx))
let s_pair = q[length(q)-1]
set s_ref = "$&s_ref"
set s_pair = "$&s_pair"
noise v(tap,det) vac dec 40 2meg 20g
setplot noise5
let hp = 1 / (1 + (2*pi*frequency*5e-9)^2)
let q = integ(onoise_spectrum^2 * hp)
let s_null = q[length(q)-1]
set s_null = "$&s_null"

* TRANSIENTS
* Trapezoidal steps, because gear damps the 20 GHz tone (E 14% low at a 2.5 ps step).
* E is a difference of two averages and an exponent a ratio of two envelopes at one frequency,
* so the ceilings below move them little. At tt, halving both ceilings (2.5 and 5 ps) moved E from
* 21.261 to 21.224 mV, exp_16 from 0.923 to 0.929 and exp_8 from 0.993 to 1.007, for 238 s of CPU against 147 s.
* Averages span the last 2.5 ns of a level, 50 whole RF periods.
alter rbleed1 = 1e15
alter rbleed2 = 1e15
alter rbleed3 = 1e15
alter vwake dc = $vdd_level
option method=trap

* The held gates carry milliamperes of RF displacement current, and at reltol=1e-4 the Newton
* residual pumps charge into them, which moved exp_8 from 0.76 to 0.97 when the ceiling was halved.
* At 1e-5 the figures hold within 0.01 across that change.
option reltol=1e-5

* 16 dB search
save v(det) v(tap) v(rep) i(vdetsup)
* A 50 ps output step is one RF period, which keeps the written samples in phase with the ripple.
tran 50p 60n 0 5p
let envelope_term = v(rep) - v(det)
meas tran idle_current avg i(vdetsup) from=14.5n to=17n
meas tran e_zero16 avg envelope_term from=14.5n to=17n
meas tran e_27 avg envelope_term from=42.5n to=45n
meas tran e_26 avg envelope_term from=57.5n to=60n
set e_zero16 = "$&e_zero16"
set e_27 = "$&e_27"
set e_26 = "$&e_26"
set idle_current = "$&idle_current"
linearize v(det) v(tap)
wrdata settle.txt v(det) v(tap)

* 8 dB search
alter vrange dc = $vdd_level
alter vsearch8 dc = 1
save v(det) v(rep)
tran 50p 47n 0 10p
let envelope_term = v(rep) - v(det)
meas tran e_zero8 avg envelope_term from=14.5n to=17n
meas tran e_19 avg envelope_term from=29.5n to=32n
meas tran e_18 avg envelope_term from=44.5n to=47n

* FIGURES
let envelope_mv = ($e_27 - $e_zero16) * 1e3
let exp_16 = ln(($e_26 - $e_zero16) / ($e_27 - $e_zero16)) / ln(10^0.1)
let exp_8 = ln((e_18 - e_zero8) / (e_19 - e_zero8)) / ln(10^0.1)
let idd_ua = -$idle_current * 1e6
let noise_test_uv = sqrt($s_test) * 1e6
let noise_ref_uv = sqrt($s_ref) * 1e6
let noise_null_uv = sqrt($s_null + $s_pair) * 1e6
let decision_noise_uv = sqrt($s_test + $s_ref + $s_null + $s_pair) * 1e6
let decision_noise_pct = decision_noise_uv / (envelope_mv * 1e3) * 100
echo "envelope_mv = $&envelope_mv"
echo "exp_16 = $&exp_16"
echo "exp_8 = $&exp_8"
echo "idd_ua = $&idd_ua"
echo "noise_test_uv = $&noise_test_uv"
echo "noise_ref_uv = $&noise_ref_uv"
echo "noise_null_uv = $&noise_null_uv"
echo "decision_noise_uv = $&decision_noise_uv"
echo "decision_noise_pct = $&decision_noise_pct"

* ngspice's CPU figure grows through the whole deck, which has no reset, so it is printed once
rusage time
.endc
.end
