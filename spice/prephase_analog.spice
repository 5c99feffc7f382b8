* Prephase analog top: attenuator chain, detector with replica, tap divider and comparator
* det, rep and tap are brought out for benches; the logic side is prephase_cal, which gives
* the arm codes of both Pi bits active low (t8a0_b to t16b2_b).

.subckt prephase_analog rfin rfout att0 att1 att2 att3 att4 att5
+ t8a0_b t8a1_b t8a2_b t8b0_b t8b1_b t8b2_b t16a0_b t16a1_b t16a2_b t16b0_b t16b1_b t16b2_b
+ cal_en wake nulling hold range latch cmp det rep tap VDD VSS

xchain rfin rfout att0 att1 att2 att3 att4 att5
+ t8a0_b t8a1_b t8a2_b t8b0_b t8b1_b t8b2_b t16a0_b t16a1_b t16a2_b t16b0_b t16b1_b t16b2_b VDD VSS chain

xdet rfout det rep wake range cal_en VDD VSS detector
xdiv rep det tap VSS tapdiv
xcmp det tap rep hold nulling latch cal_en cmp VDD VSS comparator

.ends prephase_analog
