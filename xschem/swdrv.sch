v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=a}
C {opin.sym} -600 -370 0 0 {name=p2 lab=y}
C {opin.sym} -600 -340 0 0 {name=p3 lab=yb}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VSS}
T {YB STAGE} -360 -520 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -420 0 0 {name=M1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3 um: yb falls in 0.17 ns into five 12 kOhm units} -340 -375 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -450 2 0 {name=l1 sig_type=std_logic lab=yb}
C {lab_pin.sym} -320 -420 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} -280 -390 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -420 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -420 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {6 um: yb rises in 0.24 ns into five 12 kOhm units} -140 -358 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -390 2 0 {name=l5 sig_type=std_logic lab=yb}
C {lab_pin.sym} -120 -420 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} -80 -450 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -420 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {Y STAGE} 60 -520 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -420 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 um: y falls in 0.13 ns into six 12 kOhm units} 80 -375 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 -450 2 0 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} 100 -420 0 0 {name=l10 sig_type=std_logic lab=yb}
C {lab_pin.sym} 140 -390 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 -420 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -420 0 0 {name=M4 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {12 um: y rises in 0.08 ns into six 12 kOhm units} 280 -358 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -390 2 0 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} 300 -420 0 0 {name=l14 sig_type=std_logic lab=yb}
C {lab_pin.sym} 340 -450 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -420 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {The input stage drives the yb gate resistors directly, so the logic sees about 15 fF and y lags yb by one stage.} -600 -640 0 0 0.3 0.3 {}
