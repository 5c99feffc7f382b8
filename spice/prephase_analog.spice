* Prephase analog top: attenuator chain, detector with replica, tap divider and comparator
* det, rep and tap are brought out for benches; the logic side is prephase_cal.

.subckt prephase_analog rfin rfout att0 att1 att2 att3 att4 att5
+ t8a0 t8a1 t8a2 t8b0 t8b1 t8b2 t16a0 t16a1 t16a2 t16b0 t16b1 t16b2
+ cal_en wake nulling hold range latch cmp det rep tap VDD VSS

xchain rfin rfout att0 att1 att2 att3 att4 att5
+ t8a0 t8a1 t8a2 t8b0 t8b1 t8b2 t16a0 t16a1 t16a2 t16b0 t16b1 t16b2 VDD VSS chain

xdet rfout det rep wake range cal_en VDD VSS detector
xdiv rep det tap VSS tapdiv
xcmp det tap rep hold nulling latch cal_en cmp VDD VSS comparator

.ends prephase_analog
