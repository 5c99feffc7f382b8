tap divider share of (det - rep) at (tap - rep) with the detector, hold and comparator attached

* SOURCES
* The port level is set by the AC run below, so that rf swings as the quoted power into 50 Ohm with the detector attached.
.param p_null=-43
.param p_search=-27
.param a_null={sqrt(2*50*1e-3*10**(p_null/10))}
.param a_search={sqrt(2*50*1e-3*10**(p_search/10))}

vsup vdd 0 {vdd}
vscale scale 0 dc 2

* Null level through Wake, search level from 33 ns with a 1 ns edge as the switch gates settle.
benv envelope 0 v = {a_null} + ({a_search}-{a_null}) * min(max((time-33n)/1n, 0), 1)
brf emf 0 v = v(scale) * v(envelope) * sin(2*pi*20e9*time)
vac emf rf_src dc 0 ac 1
rsource rf_src rf 50
rload rf 0 50

* CONTROLS
* The transient starts from the operating point of Wake, so Wake only has to take up the null level's RF.
vcal cal_drive 0 dc {vdd}
vwake wake_drive 0 dc {vdd} pwl(0 {vdd} 5n {vdd} 5.1n 0)
rcal cal_drive cal_en 500
rwake wake_drive wake 500
vrange range 0 0

* The hold tracks and the clamps stay on.
vhold hold 0 0
vnulling nulling 0 {vdd}
vlatch latch 0 0

* DEVICES UNDER TEST
* vband carries the AC of the held tap's band in series with det's follower, so the band
* counts the follower's output resistance as well as the divider, the hold switch and its cap.
xdet rf det_follower rep wake range cal_en vdd 0 detector
vband det det_follower dc 0 ac 0
xdiv rep det tap 0 tapdiv
xcmp det tap rep hold nulling latch cal_en cmp vdd 0 comparator

.control
* HELD TAP BAND
* One-pole equivalent of the held tap against a step of det, from the -3 dB point of
* (held - rep) per volt of vband
alter @vac[acmag] = 0
alter @vband[acmag] = 1
ac dec 40 1meg 10g
let band_response = abs(v(xcmp.held) - v(rep)) / abs(v(det) - v(det_follower))
let band_norm = band_response / band_response[0]
meas ac band_corner when band_norm=0.70711 fall=1
let held_band_ns = 1e9 / (2 * pi * band_corner)
echo "held_band_ns = $&held_band_ns"
alter @vband[acmag] = 0
alter @vac[acmag] = 1

* PORT LEVEL
ac lin 1 20g 20g
let port = abs(v(rf))
let emf_peak = 1 / port
alter vscale dc = emf_peak

* The share is a ratio of two changes at one frequency, so it takes a coarse ceiling. At tt a
* 5 ps ceiling moved it from 0.89126 to 0.89167, for 87 s of CPU against 64 s.
* The tap trails the slow tail of the replica's load node through the hold, so these levels of
* 28 and 30 ns read the share 7e-4 above levels of 60 ns (0.89126 against 0.89055 at tt).
option method=trap
save v(det) v(tap) v(rep)
tran 50p 63n 0 10p
let tap_share = v(tap) - v(rep)
let det_share = v(det) - v(rep)
meas tran tap_null avg tap_share from=30.5n to=33n
meas tran det_null avg det_share from=30.5n to=33n
meas tran tap_search avg tap_share from=60.5n to=63n
meas tran det_search avg det_share from=60.5n to=63n
let ratio = (tap_search - tap_null) / (det_search - det_null)
echo "ratio = $&ratio"
rusage time
.endc
.end
