Prephase chain S-parameters from 19 to 21 GHz in every state
.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/chain.spice

* CONTROL LEVELS
* u is the trim bit, 1 for a leg on; the chain takes it active low.
.param s0=0 s1=0 s2=0 s3=0 s4=0 s5=0
.param u8a0=0 u8a1=0 u8a2=1 u8b0=0 u8b1=0 u8b2=1
.param u16a0=0 u16a1=0 u16a2=1 u16b0=0 u16b1=0 u16b2=1

vvdd vdd 0 {vdd}
vatt0 att0 0 {s0*vdd}
vatt1 att1 0 {s1*vdd}
vatt2 att2 0 {s2*vdd}
vatt3 att3 0 {s3*vdd}
vatt4 att4 0 {s4*vdd}
vatt5 att5 0 {s5*vdd}
vt8a0 t8a0_b 0 {(1-u8a0)*vdd}
vt8a1 t8a1_b 0 {(1-u8a1)*vdd}
vt8a2 t8a2_b 0 {(1-u8a2)*vdd}
vt8b0 t8b0_b 0 {(1-u8b0)*vdd}
vt8b1 t8b1_b 0 {(1-u8b1)*vdd}
vt8b2 t8b2_b 0 {(1-u8b2)*vdd}
vt16a0 t16a0_b 0 {(1-u16a0)*vdd}
vt16a1 t16a1_b 0 {(1-u16a1)*vdd}
vt16a2 t16a2_b 0 {(1-u16a2)*vdd}
vt16b0 t16b0_b 0 {(1-u16b0)*vdd}
vt16b1 t16b1_b 0 {(1-u16b1)*vdd}
vt16b2 t16b2_b 0 {(1-u16b2)*vdd}

* CHAIN, DETECTOR LOAD AND PORTS
xchain rfin rfout att0 att1 att2 att3 att4 att5
+ t8a0_b t8a1_b t8a2_b t8b0_b t8b1_b t8b2_b t16a0_b t16a1_b t16a2_b t16b0_b t16b1_b t16b2_b vdd 0 chain
xdet rfout det rep 0 0 0 vdd 0 detector
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* ALL 64 STATES, TRIMS AT CODE 4
let code = 0
while code < 64
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32)
  alterparam s0 = $&b0
  alterparam s1 = $&b1
  alterparam s2 = $&b2
  alterparam s3 = $&b3
  alterparam s4 = $&b4
  alterparam s5 = $&b5
  * CPU figure before reset clears it
  rusage time
  reset
  sp lin 9 19e9 21e9
  wrdata sp_$&code s_1_1 s_2_1 s_2_2
  let code = code + 1
end

* TRIM END CODES, BOTH ARMS ALIKE, PI IN ITS ATTENUATION STATE
alterparam s0 = 0
alterparam s1 = 0
alterparam s2 = 0
alterparam s3 = 0
alterparam s5 = 0
alterparam s4 = 1
alterparam u8a2 = 0
alterparam u8b2 = 0
rusage time
reset
sp lin 9 19e9 21e9
wrdata sp_t8_0 s_1_1 s_2_1 s_2_2
alterparam u8a0 = 1
alterparam u8a1 = 1
alterparam u8a2 = 1
alterparam u8b0 = 1
alterparam u8b1 = 1
alterparam u8b2 = 1
rusage time
reset
sp lin 9 19e9 21e9
wrdata sp_t8_7 s_1_1 s_2_1 s_2_2
alterparam u8a0 = 0
alterparam u8a1 = 0
alterparam u8b0 = 0
alterparam u8b1 = 0
alterparam s4 = 0
alterparam s5 = 1
alterparam u16a2 = 0
alterparam u16b2 = 0
rusage time
reset
sp lin 9 19e9 21e9
wrdata sp_t16_0 s_1_1 s_2_1 s_2_2
alterparam u16a0 = 1
alterparam u16a1 = 1
alterparam u16a2 = 1
alterparam u16b0 = 1
alterparam u16b1 = 1
alterparam u16b2 = 1
rusage time
reset
sp lin 9 19e9 21e9
wrdata sp_t16_7 s_1_1 s_2_1 s_2_2
rusage time
.endc
.end
