detector envelope, settling, law exponent, supply current and noise with the divider and comparator

* SOURCES
* rf swings as the quoted power into 50 Ohm with the detector attached, scaled by the AC run below.
.param a27={sqrt(2*50*1e-3*10**(-27/10))}
.param a26={sqrt(2*50*1e-3*10**(-26/10))}
.param a19={sqrt(2*50*1e-3*10**(-19/10))}
.param a18={sqrt(2*50*1e-3*10**(-18/10))}

vsup vdd 0 {vdd}
vdetsup vdd_det 0 {vdd}
vscale scale 0 dc 2

* Zero RF through Wake and Null, then the search level and 1 dB above it, for each search.
* The step from zero is 2.5% larger than the real one from the null state.
* Edges of 1 ns stand for the attenuator switches settling.
venv envelope 0 pwl(0 0 70n 0 71n {a27} 130n {a27} 131n {a26} 170n {a26} 171n 0
+ 240n 0 241n {a19} 300n {a19} 301n {a18})
brf emf 0 v = v(scale) * v(envelope) * sin(2*pi*20e9*time)
vac emf rf_src dc 0 ac 1
rsource rf_src rf 50
rload rf kick 50
* Line disturbance from the switching charge of the six bits, 100 mV on rf through 25 Ohm.
* Its amplitude is zero except in the disturbance run below.
vkick kick 0 dc 0 exp(0 0 50n 20p 50.06n 3n)

* CONTROLS
* The DC values serve .ac and .noise, the PWL values the transient.
vcal cal_drive 0 dc {vdd}
vwake wake_drive 0 dc 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 170n 0 170.1n {vdd} 210n {vdd} 210.1n 0)
vrange range_drive 0 dc 0 pwl(0 0 168n 0 168.1n {vdd})
vtrack track_drive 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vnull null_drive 0 dc {vdd} pwl(0 {vdd} 70n {vdd} 70.1n 0 170n 0 170.1n {vdd} 240n {vdd} 240.1n 0)
vlatch latch_drive 0 dc 0
rcal cal_drive cal_en 500
rwake wake_drive wake 500
rrange range_drive range 500
rtrack track_drive track 500
rnull null_drive nulling 500
rlatch latch_drive latch 500

* DEVICES UNDER TEST
xdet rf det rep wake range cal_en vdd_det 0 detector
xdiv rep det tap 0 tapdiv
xcmp det tap track nulling latch cal_en cmp vdd 0 comparator
xload cmp 0 cparasitic C=5f

* The held gates have no DC path, so these bleeders give .ac and .noise the operating point that Wake sets.
* They leak about 25 pA into 4.6 pF of held gate, some 2 uV over this run.
rbleed1 xdet.gate det 1g
rbleed2 xdet.rgate rep 1g

.csparam supply = vdd

.control
* PORT LEVEL
ac lin 1 20g 20g
let port = abs(v(rf))
let emf_scale = 1 / port
alter vscale dc = emf_scale

* NOISE
* Integrated from 3 MHz, below which the null sample of each decision removes the noise,
* to 10 GHz, well past the roll-off of det and tap.
noise v(det) vac dec 20 3meg 10g
setplot noise2
let det_noise_uv = onoise_total * 1e6
echo "det_noise_uv = $&det_noise_uv"
noise v(tap) vac dec 20 3meg 10g
setplot noise4
let tap_noise_uv = onoise_total * 1e6
echo "tap_noise_uv = $&tap_noise_uv"

* TRANSIENT
save v(det) v(tap) v(rep) i(vdetsup)
* A 50 ps output step is one RF period, which keeps the written samples in phase with the ripple.
tran 50p 335n 0 5p
let envelope_term = v(rep) - v(det)
meas tran idle_current avg i(vdetsup) from=60n to=70n
meas tran e_zero16 avg envelope_term from=60n to=70n
meas tran e_27 avg envelope_term from=120n to=130n
meas tran e_26 avg envelope_term from=155n to=165n
meas tran e_zero8 avg envelope_term from=230n to=240n
meas tran e_19 avg envelope_term from=290n to=300n
meas tran e_18 avg envelope_term from=325n to=335n
let envelope_mv = (e_27 - e_zero16) * 1e3
let exp_16 = ln((e_26 - e_zero16) / (e_27 - e_zero16)) / ln(10^0.1)
let exp_8 = ln((e_18 - e_zero8) / (e_19 - e_zero8)) / ln(10^0.1)
let idd_ua = -idle_current * 1e6
echo "envelope_mv = $&envelope_mv"
echo "exp_16 = $&exp_16"
echo "exp_8 = $&exp_8"
echo "idd_ua = $&idd_ua"

* SETTLING RECORD
linearize v(det) v(tap)
wrdata settle.txt v(det) v(tap)

* LINE DISTURBANCE
* The bits switch as Test begins, so the tap is held from 5 ns before the pulse, with RF off.
* det is compared with a quiet run 15 ns after the pulse. The 0.206 V source gives a 100 mV peak on rf.
save v(det) v(rf)
alter @vtrack[pwl] = [ 0 $&supply 45n $&supply 45.1n 0 ]
tran 20p 66n
meas tran det_quiet find v(det) at=65n
set quiet = "$&det_quiet"
alter @vkick[exp] = [ 0 0.206 50n 20p 50.06n 3n ]
tran 20p 66n
meas tran det_pulse find v(det) at=65n
meas tran rf_peak max v(rf) from=50n to=52n
let det_kick_uv = (det_pulse - $quiet) * 1e6
let rf_peak_mv = rf_peak * 1e3
echo "det_kick_uv = $&det_kick_uv"
echo "rf_peak_mv = $&rf_peak_mv"
.endc
.end
