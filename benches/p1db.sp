Prephase input 1 dB compression in the reference state at 20 GHz
.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/chain.spice

.param amp=0.1

* REFERENCE STATE, TRIMS AT CODE 4 (active low, LSB first)
vvdd vdd 0 {vdd}
vlow low 0 0
xchain rfin rfout low low low low low low
+ vdd vdd low vdd vdd low vdd vdd low vdd vdd low vdd 0 chain
xdet rfout det rep 0 0 0 vdd 0 detector

* 50 OHM SOURCE AND LOAD
vsrc src 0 dc 0 sin(0 {amp} 20e9)
rsrc src rfin 50
rload rfout 0 50

.control
setplot new
set results = $curplot
compose pin start=-4 stop=16 step=2
let pout = pin*0
let k = 0
while k < length(pin)
  * source amplitude for pin[k] dBm of available power
  let a = sqrt(8*50*1e-3*10^(pin[k]/10))
  alterparam amp = $&a
  * CPU figure before reset clears it
  rusage time
  reset
  tran 1p 2.5n 2n 1p
  linearize v(rfout)
  * fundamental over exactly ten periods, the repeated end point left out
  let last = length(time)-2
  let t = time[0,last]
  let v = v(rfout)[0,last]
  let w = 2*pi*20e9
  let ci = mean(v*cos(w*t))*2
  let si = mean(v*sin(w*t))*2
  let po = 10*log10((ci^2+si^2)/(2*50)/1e-3)
  set level = "$&po"
  setplot $results
  let pout[k] = $level
  let k = k + 1
end
wrdata p1db.txt pin pout
rusage time
.endc
.end
