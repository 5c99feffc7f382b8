v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=a_b}
C {opin.sym} -600 -370 0 0 {name=p2 lab=y}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VSS}
T {One inverter for one trim bit of a Pi arm. The logic gives the arm code active low, so y turns the bit's legs on at full rail. A leg needs one gate polarity, so the second stage of swdrv is not needed here.} -600 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -420 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 um: drives at most two 12 kOhm gate units, whose RC with the leg gates sets the edge} -340 -375 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -450 2 0 {name=l1 sig_type=std_logic lab=y}
C {lab_pin.sym} -320 -420 0 0 {name=l2 sig_type=std_logic lab=a_b}
C {lab_pin.sym} -280 -390 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -420 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -420 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, twice the nMOS for even edges} -140 -358 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -390 2 0 {name=l5 sig_type=std_logic lab=y}
C {lab_pin.sym} -120 -420 0 0 {name=l6 sig_type=std_logic lab=a_b}
C {lab_pin.sym} -80 -450 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -420 2 0 {name=l8 sig_type=std_logic lab=VDD}
