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
T {INPUT STAGES} -360 -520 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -420 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -450 2 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -320 -420 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} -280 -390 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -420 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -420 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -390 2 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} -120 -420 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} -80 -450 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -420 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -260 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -290 2 0 {name=l9 sig_type=std_logic lab=n2}
C {lab_pin.sym} -320 -260 0 0 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} -280 -230 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -260 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -260 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 2 0 {name=l13 sig_type=std_logic lab=n2}
C {lab_pin.sym} -120 -260 0 0 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} -80 -290 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -260 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {Y DRIVER} 60 -520 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -420 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -450 2 0 {name=l17 sig_type=std_logic lab=y}
C {lab_pin.sym} 100 -420 0 0 {name=l18 sig_type=std_logic lab=n1}
C {lab_pin.sym} 140 -390 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 -420 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -420 0 0 {name=M6 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -390 2 0 {name=l21 sig_type=std_logic lab=y}
C {lab_pin.sym} 300 -420 0 0 {name=l22 sig_type=std_logic lab=n1}
C {lab_pin.sym} 340 -450 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -420 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {YB DRIVER} 480 -520 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -420 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -450 2 0 {name=l25 sig_type=std_logic lab=yb}
C {lab_pin.sym} 520 -420 0 0 {name=l26 sig_type=std_logic lab=n2}
C {lab_pin.sym} 560 -390 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -420 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -420 0 0 {name=M8 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -390 2 0 {name=l29 sig_type=std_logic lab=yb}
C {lab_pin.sym} 720 -420 0 0 {name=l30 sig_type=std_logic lab=n2}
C {lab_pin.sym} 760 -450 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -420 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {y follows a and yb is its complement, both at full rail. The output stages drive the 12k gate resistors of the switches.} -600 -640 0 0 0.3 0.3 {}
