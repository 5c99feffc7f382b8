tap divider share with the detector, replica and comparator attached

* SOURCES
* The port level is set by the AC run below, so that rf swings as -27 dBm into 50 Ohm with the detector attached.
.param p_null=-43
.param p_search=-27
.param a_null={sqrt(2*50*1e-3*10**(p_null/10))}
.param a_search={sqrt(2*50*1e-3*10**(p_search/10))}

vsup vdd 0 {vdd}
vscale scale 0 dc 2

* Attenuator output steps from the null state to the 16 dB search level, 1 ns edge as the switch gates settle.
benv envelope 0 v = {a_null} + ({a_search}-{a_null}) * min(max((time-80n)/1n, 0), 1)
brf emf 0 v = v(scale) * v(envelope) * sin(2*pi*20e9*time)
vac emf rf_src dc 0 ac 1
rsource rf_src rf 50
rload rf 0 50

* CONTROLS
* The DC values serve .ac, the PWL values the transient.
vcal cal_drive 0 dc {vdd}
vwake wake_drive 0 dc 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
rcal cal_drive cal_en 500
rwake wake_drive wake 500
vrange range 0 0
vtrack track 0 {vdd}
vnull nulling 0 {vdd}
vlatch latch 0 0

* DEVICE UNDER TEST
xdet rf det rep wake range cal_en vdd 0 detector
xdiv rep det tap 0 tapdiv
xcmp det tap track nulling latch cal_en cmp vdd 0 comparator
xload cmp 0 cparasitic C=5f

* The held gates have no DC path, so these bleeders give .ac the operating point that Wake sets.
rbleed1 xdet.gate det 1g
rbleed2 xdet.rgate rep 1g

.control
save v(det) v(tap) v(rf)
ac lin 1 20g 20g
let port = abs(v(rf))
let emf_peak = 1 / port
alter vscale dc = emf_peak
tran 5p 160n 0 5p
meas tran det_null avg v(det) from=70n to=80n
meas tran tap_null avg v(tap) from=70n to=80n
meas tran det_search avg v(det) from=150n to=160n
meas tran tap_search avg v(tap) from=150n to=160n
let ratio = (tap_search - tap_null) / (det_search - det_null)
echo "ratio = $&ratio"
.endc
.end
