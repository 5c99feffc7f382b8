detector envelope, law exponents, settling under its loads, supply current and decision noise

* SOURCES
* rf swings as the quoted power into 50 Ohm with the detector attached, scaled by the AC run below.
* The null level sits 16 dB under the 16 dB search level, as att 63 does against att 31.
.param a27={sqrt(2*50*1e-3*10**(-27/10))}
.param a26={sqrt(2*50*1e-3*10**(-26/10))}
.param a19={sqrt(2*50*1e-3*10**(-19/10))}
.param a18={sqrt(2*50*1e-3*10**(-18/10))}
.param a43={sqrt(2*50*1e-3*10**(-43/10))}
.param a24={sqrt(2*50*1e-3*10**(-24/10))}
.param a21={sqrt(2*50*1e-3*10**(-21/10))}
.param a16={sqrt(2*50*1e-3*10**(-16/10))}
.param a13={sqrt(2*50*1e-3*10**(-13/10))}

vsup vdd 0 {vdd}
vdetsup vdd_det 0 {vdd}
vscale scale 0 dc 2

* Each search is its own transient from power-down, with the sequence's Wake of four clocks.
* 16 dB search: no RF to 55 ns, the null level to 65 ns, -27 dBm to 83 ns, -26 dBm to 98 ns,
* then -24 and -21 dBm to 113 and 128 ns, which bracket the search's own Ref level.
* 8 dB search with range high: no RF to 55 ns, -19 dBm to 70 ns, -18 dBm to 85 ns, then -16 and
* -13 dBm to 100 and 115 ns.
* Levels of 12 ns read exp_16 0.02 low and exp_8 0.10 high at tt, because det still carries a 2.6 ns tail.
* Edges of 1 ns stand for the attenuator switches settling.
venv16 envelope16 0 pwl(0 0 55n 0 56n {a43} 65n {a43} 66n {a27} 83n {a27} 84n {a26} 98n {a26} 99n {a24} 113n {a24} 114n {a21})
venv8 envelope8 0 pwl(0 0 55n 0 56n {a19} 70n {a19} 71n {a18} 85n {a18} 86n {a16} 100n {a16} 101n {a13})
vsearch8 search8 0 dc 0
brf emf 0 v = v(scale) * (v(search8) * v(envelope8) + (1 - v(search8)) * v(envelope16)) * sin(2*pi*20e9*time)
vac emf rf_src dc 0 ac 1
rsource rf_src rf 50
rload rf 0 50

* CONTROLS
* The DC values serve .ac and .noise with the gates held. Every transient starts from power-down,
* as after reset: cal_en, wake, the clamps and, in the 8 dB search, range rise together 0.1 ns in,
* and Wake lasts four clocks. vcal's DC value is lowered before the transients.
vcal cal_en 0 dc {vdd} pwl(0 0 0.1n {vdd})
vwake wake_drive 0 dc 0 pwl(0 0 0.1n {vdd} 40n {vdd} 40.1n 0)
rwake wake_drive wake 500
vrange range_level 0 dc 0
brange range_drive 0 v = v(range_level) * v(cal_en)
rrange range_drive range 500

* Outside the Wake recovery runs the hold tracks, so the tap carries the hold capacitor through
* its switch, and the clamps stay on. vsequence switches to three decisions on the control edges
* of the logic (Null starts at 40, 160 and 260 ns, the first lasting six clocks).
vsequence sequence 0 dc 0
vhold_sequence hold_sequence 0 pwl(0 0
+ 85n 0 85.1n {vdd} 100n {vdd} 100.1n 0 125n 0 125.1n {vdd} 160n {vdd} 160.1n 0
+ 185n 0 185.1n {vdd} 200n {vdd} 200.1n 0 225n 0 225.1n {vdd} 260n {vdd} 260.1n 0
+ 285n 0 285.1n {vdd} 300n {vdd} 300.1n 0 325n 0 325.1n {vdd} 360n {vdd} 360.1n 0)
vnulling_sequence nulling_sequence 0 pwl(0 0 0.1n {vdd}
+ 95n {vdd} 95.1n 0 160n 0 160.1n {vdd} 195n {vdd} 195.1n 0 260n 0 260.1n {vdd} 295n {vdd} 295.1n 0)
vlatch_sequence latch_sequence 0 pwl(0 0
+ 155n 0 155.1n {vdd} 165n {vdd} 165.1n 0 255n 0 255.1n {vdd} 265n {vdd} 265.1n 0 355n 0 355.1n {vdd} 365n {vdd} 365.1n 0)
bhold hold_drive 0 v = v(sequence) * v(hold_sequence)
rhold hold_drive hold 500
bnulling nulling_drive 0 v = v(sequence) * v(nulling_sequence) + (1 - v(sequence)) * v(cal_en)
rnulling nulling_drive nulling 500
blatch latch_drive 0 v = v(sequence) * v(latch_sequence)
rlatch latch_drive latch 500

* DEVICES UNDER TEST
xdet rf det rep wake range cal_en vdd_det 0 detector
xdiv rep det tap 0 tapdiv
xcmp det tap rep hold nulling latch cal_en cmp vdd 0 comparator

* The held nodes have no DC path, so these bleeders give .ac and .noise the operating point that Wake sets.
* They are opened before the transients, where 25 mV across 1 GOhm would walk the gate 5 uV/ns.
rbleed1 xdet.gate xdet.top 1g
rbleed2 xdet.rgate xdet.rtop 1g
rbleed3 xdet.pload_held xdet.pload 1g
rbleed4 xdet.gate_b xdet.top 1g

.control
op
let vdd_level = v(vdd)
set vdd_level = "$&vdd_level"
let gate_held = v(xdet.gate)
set gate_held16 = "$&gate_held"

* PORT LEVEL
ac lin 1 20g 20g
let port = abs(v(rf))
let emf_scale = 1 / port
alter vscale dc = emf_scale

* DECISION NOISE
* A decision weighs (held - rep) frozen at the hold's opening in Null and at the end of Ref, and
* (rep - det) through the preamplifier's band at the clamps' release and at the latch. Each pair
* is one node read twice, 40 and 60 ns apart, so 2 (1 - cos(2 pi f T)) weighs its spectrum and
* the slow noise of rep cancels. Read with the switch on, the held node already carries the
* hold's band. The preamplifier's band is taken as one 5 ns pole.
* 16 dB search, main device
noise v(xcmp.held,rep) vac dec 30 100k 20g
setplot noise1
let q = integ(onoise_spectrum^2 * 2 * (1 - cos(2*pi*frequency*40e-9)))
let s_tap = q[length(q)-1]
set s_tap_16 = "$&s_tap"
noise v(rep,det) vac dec 30 100k 20g
setplot noise3
let band = 1 / (1 + (2*pi*frequency*5e-9)^2)
let q = integ(onoise_spectrum^2 * band * 2 * (1 - cos(2*pi*frequency*60e-9)))
let s_det = q[length(q)-1]
set s_det_16 = "$&s_det"

* 8 dB search, range high
alter vrange dc = 1
op
let gate_held = v(xdet.gate_b)
set gate_held8 = "$&gate_held"
noise v(xcmp.held,rep) vac dec 30 100k 20g
setplot noise5
let q = integ(onoise_spectrum^2 * 2 * (1 - cos(2*pi*frequency*40e-9)))
let s_tap = q[length(q)-1]
set s_tap_8 = "$&s_tap"
noise v(rep,det) vac dec 30 100k 20g
setplot noise7
let band = 1 / (1 + (2*pi*frequency*5e-9)^2)
let q = integ(onoise_spectrum^2 * band * 2 * (1 - cos(2*pi*frequency*60e-9)))
let s_det = q[length(q)-1]
set s_det_8 = "$&s_det"
alter vrange dc = 0

* TRANSIENTS
* Trapezoidal steps, because gear damps the 20 GHz tone (E 14% low at a 2.5 ps step).
* E is a difference of two averages and an exponent a ratio of two envelopes at one frequency,
* so the ceilings below move them little. At tt, halving both ceilings (2.5 and 5 ps) moved E from
* 21.261 to 21.224 mV, exp_16 from 0.923 to 0.929 and exp_8 from 0.993 to 1.007, for 238 s of CPU against 147 s.
* Averages span the last 2.5 ns of a level, 50 whole RF periods.
alter rbleed1 = 1e15
alter rbleed2 = 1e15
alter rbleed3 = 1e15
alter rbleed4 = 1e15
alter vcal dc = 0
option method=trap

* The held gates carry milliamperes of RF displacement current, and at reltol=1e-4 the Newton
* residual pumps charge into them, which moved exp_8 from 0.76 to 0.97 when the ceiling was halved.
* At 1e-5 the figures hold within 0.01 across that change.
option reltol=1e-5

* 16 dB search
save v(det) v(tap) v(rep) i(vdetsup) v(xdet.gate)
* A 50 ps output step is one RF period, which keeps the written samples in phase with the ripple.
tran 50p 128n 0 5p
let envelope_term = v(rep) - v(det)
meas tran gate_woken16 find v(xdet.gate) at=40n
set gate_woken16 = "$&gate_woken16"
meas tran idle_current avg i(vdetsup) from=52.5n to=55n
meas tran e_zero16 avg envelope_term from=52.5n to=55n
meas tran e_27 avg envelope_term from=80.5n to=83n
meas tran e_26 avg envelope_term from=95.5n to=98n
meas tran e_24 avg envelope_term from=110.5n to=113n
meas tran e_21 avg envelope_term from=125.5n to=128n
set e_zero16 = "$&e_zero16"
set e_27 = "$&e_27"
set e_26 = "$&e_26"
set e_24 = "$&e_24"
set e_21 = "$&e_21"
set idle_current = "$&idle_current"
linearize v(det) v(tap)
wrdata settle.txt v(det) v(tap)

* 8 dB search
alter vrange dc = 1
alter vsearch8 dc = 1
save v(det) v(rep) v(xdet.gate_b)
tran 50p 115n 0 10p
let envelope_term = v(rep) - v(det)
meas tran gate_woken8 find v(xdet.gate_b) at=40n
set gate_woken8 = "$&gate_woken8"
meas tran e_zero8 avg envelope_term from=52.5n to=55n
meas tran e_19 avg envelope_term from=67.5n to=70n
meas tran e_18 avg envelope_term from=82.5n to=85n
meas tran e_16 avg envelope_term from=97.5n to=100n
meas tran e_13 avg envelope_term from=112.5n to=115n
set e_zero8 = "$&e_zero8"
set e_18 = "$&e_18"
set e_19 = "$&e_19"
set e_16 = "$&e_16"
set e_13 = "$&e_13"

* WAKE RECOVERY
* Wake and three decisions without RF from power-down, 8 dB search first since range is still high. Each
* decision is the preamplifier's input (held - det) at the latch less that at the clamps'
* release, averaged over the nanosecond before each edge.
alter vsearch8 dc = 0
alter vscale dc = 0
alter vsequence dc = 1
save v(det) v(xcmp.held)
tran 100p 360n 0 50p
let input_difference = v(xcmp.held) - v(det)
meas tran release_0 avg input_difference from=94n to=95n
meas tran latch_0 avg input_difference from=154n to=155n
meas tran release_1 avg input_difference from=194n to=195n
meas tran latch_1 avg input_difference from=254n to=255n
meas tran release_2 avg input_difference from=294n to=295n
meas tran latch_2 avg input_difference from=354n to=355n
let first_offset8_uv = ((latch_0 - release_0) - ((latch_1 - release_1) + (latch_2 - release_2)) / 2) * 1e6
set first_offset8_uv = "$&first_offset8_uv"
alter vrange dc = 0
tran 100p 360n 0 50p
let input_difference = v(xcmp.held) - v(det)
meas tran release_0 avg input_difference from=94n to=95n
meas tran latch_0 avg input_difference from=154n to=155n
meas tran release_1 avg input_difference from=194n to=195n
meas tran latch_1 avg input_difference from=254n to=255n
meas tran release_2 avg input_difference from=294n to=295n
meas tran latch_2 avg input_difference from=354n to=355n
let first_offset16_uv = ((latch_0 - release_0) - ((latch_1 - release_1) + (latch_2 - release_2)) / 2) * 1e6

* FIGURES
let envelope_mv = ($e_27 - $e_zero16) * 1e3
let exp_16 = ln(($e_26 - $e_zero16) / ($e_27 - $e_zero16)) / ln(10^0.1)
let exp_8 = ln(($e_18 - $e_zero8) / ($e_19 - $e_zero8)) / ln(10^0.1)
let idd_ua = -$idle_current * 1e6
let e_ref_low16_mv = ($e_24 - $e_zero16) * 1e3
let e_ref_high16_mv = ($e_21 - $e_zero16) * 1e3
let e_ref_low8_mv = ($e_16 - $e_zero8) * 1e3
let e_ref_high8_mv = ($e_13 - $e_zero8) * 1e3
let decision_noise16_uv = sqrt($s_tap_16 + $s_det_16) * 1e6
let decision_noise8_uv = sqrt($s_tap_8 + $s_det_8) * 1e6
let noise_tap16_uv = sqrt($s_tap_16) * 1e6
let noise_det16_uv = sqrt($s_det_16) * 1e6
let noise_tap8_uv = sqrt($s_tap_8) * 1e6
let noise_det8_uv = sqrt($s_det_8) * 1e6
* Each held gate at the end of Wake from power-down, against the operating point that its bleeder gives
let wake_bias16_mv = ($gate_woken16 - $gate_held16) * 1e3
let wake_bias8_mv = ($gate_woken8 - $gate_held8) * 1e3
echo "envelope_mv = $&envelope_mv"
echo "exp_16 = $&exp_16"
echo "exp_8 = $&exp_8"
echo "idd_ua = $&idd_ua"
echo "e_ref_low16_mv = $&e_ref_low16_mv"
echo "e_ref_high16_mv = $&e_ref_high16_mv"
echo "e_ref_low8_mv = $&e_ref_low8_mv"
echo "e_ref_high8_mv = $&e_ref_high8_mv"
echo "noise_tap16_uv = $&noise_tap16_uv"
echo "noise_det16_uv = $&noise_det16_uv"
echo "noise_tap8_uv = $&noise_tap8_uv"
echo "noise_det8_uv = $&noise_det8_uv"
echo "decision_noise16_uv = $&decision_noise16_uv"
echo "decision_noise8_uv = $&decision_noise8_uv"
echo "first_offset16_uv = $&first_offset16_uv"
echo "first_offset8_uv = $first_offset8_uv"
echo "wake_bias16_mv = $&wake_bias16_mv"
echo "wake_bias8_mv = $&wake_bias8_mv"

* ngspice's CPU figure grows through the whole deck, which has no reset, so it is printed once
rusage time
.endc
.end
