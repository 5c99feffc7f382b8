.subckt chain rfin rfout att0 att1 att2 att3 att4 att5
+ t8a0_b t8a1_b t8a2_b t8b0_b t8b1_b t8b2_b t16a0_b t16a1_b t16a2_b t16b0_b t16b1_b t16b2_b VDD VSS

* BIT DRIVERS
xd0 att0 on0 onb0 VDD VSS swdrv
xd1 att1 on1 onb1 VDD VSS swdrv
xd2 att2 on2 onb2 VDD VSS swdrv
xd3 att3 on3 onb3 VDD VSS swdrv
xd4 att4 on4 onb4 VDD VSS swdrv
xd5 att5 on5 onb5 VDD VSS swdrv

* TRIM DRIVERS
* The arm codes arrive active low, and one inverter each turns the legs on at full rail.
xd8a0 t8a0_b g8a0 VDD VSS trimdrv
xd8a1 t8a1_b g8a1 VDD VSS trimdrv
xd8a2 t8a2_b g8a2 VDD VSS trimdrv
xd8b0 t8b0_b g8b0 VDD VSS trimdrv
xd8b1 t8b1_b g8b1 VDD VSS trimdrv
xd8b2 t8b2_b g8b2 VDD VSS trimdrv
xd16a0 t16a0_b g16a0 VDD VSS trimdrv
xd16a1 t16a1_b g16a1 VDD VSS trimdrv
xd16a2 t16a2_b g16a2 VDD VSS trimdrv
xd16b0 t16b0_b g16b0 VDD VSS trimdrv
xd16b1 t16b1_b g16b1 VDD VSS trimdrv
xd16b2 t16b2_b g16b2 VDD VSS trimdrv

* PORT DC RETURNS
* Every cell passes DC through its series arm, so these two hold the whole line at
* 0 V and drain the bits' switching charge within a fraction of a clock when the
* parent chip AC-couples the ports. They are part of the port match.
xlin rfin VSS ind_q10 l=1.7n
xlout rfout VSS ind_q10 l=1.7n

* RF PATH
* Cell order as in the architecture, inductors between the cells and at both ports.
xl1 rfin n1 ind_q10 l=148.8p
xpi16 n1 n2 on5 onb5 g16a0 g16a1 g16a2 g16b0 g16b1 g16b2 VSS pi16
xl2 n2 n3 ind_q10 l=251.3p
xbt1 n3 n4 on1 onb1 VDD VSS bt1
xl3 n4 n5 ind_q10 l=213.4p
xbt4 n5 n6 on3 onb3 VDD VSS bt4
xl4 n6 n7 ind_q10 l=228.9p
xbt05 n7 n8 on0 onb0 VDD VSS bt05
xl5 n8 n9 ind_q10 l=304.3p
xpi8 n9 n10 on4 onb4 g8a0 g8a1 g8a2 g8b0 g8b1 g8b2 VSS pi8
xl6 n10 n11 ind_q10 l=330.8p
xbt2 n11 n12 on2 onb2 VDD VSS bt2
xl7 n12 n13 ind_q10 l=441.9p

* OUTPUT DC BLOCK
* At 0 dBm the through states rectify, and the chain builds about 2.4 mV of DC along
* its series path in the reference state and none in the null state. Returned through
* both ports that put up to 1.3 mV on rfout, which the held detector gate passed on as
* a quarter of the envelope. The block opens that loop, so rfout stays at the DC of
* its own return. 5 pF is -j1.6 Ohm at 20 GHz.
xcblock n13 rfout cap_cmim w=57.7u l=57.7u m=1

* OUTPUT MATCH
* The detector's 0.22 pF on rfout needs a matching capacitance on the chain
* side of L7, so that L7 and the two capacitors form a 50 Ohm section.
xcout n12 VSS cap_cmim w=9.205u l=9.205u m=1

.ends chain
