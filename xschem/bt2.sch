v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=out}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=on}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=onb}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VSS}
T {BRIDGE RESISTOR} -360 -520 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} -300 -420 0 0 {name=R1 w=17.764u l=0.528u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {11.7 Ohm, 25.1 Ohm with M1: 2 dB bridge} -340 -375 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -450 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -300 -390 0 0 {name=l2 sig_type=std_logic lab=nb}
C {sg13g2_pr/rppd.sym} -100 -420 0 0 {name=R2 w=0.5u l=97.035u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {49 kOhm: static gate that rides the RF} -140 -358 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -450 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 -390 0 0 {name=l4 sig_type=std_logic lab=g_1}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -260 0 0 {name=M1 l=0.13u w=46.477u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {46.5 um, 13.4 Ohm: tracks the bypass Ron} -340 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -290 2 0 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} -320 -260 0 0 {name=l6 sig_type=std_logic lab=g_1}
C {lab_pin.sym} -280 -230 2 0 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} -280 -260 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {BYPASS SWITCH} 60 -520 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 120 -420 0 0 {name=R3 w=0.5u l=23.081u model=rppd body=VSS spiceprefix=X b=0 m=3}
T {11.9 kOhm per 25 um unit: 1% within 2.6 ns} 80 -375 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -450 0 0 {name=l9 sig_type=std_logic lab=onb}
C {lab_pin.sym} 120 -390 0 0 {name=l10 sig_type=std_logic lab=g_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -420 0 0 {name=M2 l=0.13u w=21.215u ng=6 m=3 model=sg13_lv_nmos spiceprefix=X}
T {3 x 21.2 um, 10.0 Ohm on: reference loss 0.58 dB} 280 -358 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -450 2 0 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 300 -420 0 0 {name=l12 sig_type=std_logic lab=g_2}
C {lab_pin.sym} 340 -390 2 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 -420 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {Z0 ARMS} 480 -520 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 540 -420 0 0 {name=R4 w=4u l=0.501u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {50 Ohm: Z0 arm} 500 -375 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -450 0 0 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 540 -390 0 0 {name=l16 sig_type=std_logic lab=mid}
C {sg13g2_pr/rppd.sym} 740 -420 0 0 {name=R5 w=4u l=0.501u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {50 Ohm: Z0 arm} 700 -358 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -450 0 0 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 740 -390 0 0 {name=l18 sig_type=std_logic lab=out}
T {SHUNT BRANCH WITH TAIL CAPACITOR} 900 -520 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 960 -420 0 0 {name=R6 w=0.5u l=23.081u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {11.9 kOhm: gate rides the RF when off} 920 -375 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -450 0 0 {name=l19 sig_type=std_logic lab=on}
C {lab_pin.sym} 960 -390 0 0 {name=l20 sig_type=std_logic lab=g_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -420 0 0 {name=M3 l=0.13u w=15.52u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {15.5 um, 41 Ohm on, 3.2 fF off: part of the arm} 1120 -358 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -450 2 0 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1140 -420 0 0 {name=l22 sig_type=std_logic lab=g_3}
C {lab_pin.sym} 1180 -390 2 0 {name=l23 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 -420 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 960 -260 0 0 {name=R7 w=1.221u l=0.692u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {203 Ohm: 244 Ohm shunt arm with M3 for 2 dB} 920 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -290 0 0 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} 960 -230 0 0 {name=l26 sig_type=std_logic lab=t}
C {sg13g2_pr/cap_cmim.sym} 1160 -260 0 0 {name=C1 model=cap_cmim w=15.743u l=15.743u m=1 spiceprefix=X}
T {0.37 pF, 21 Ohm at 20 GHz: phase correction} 1120 -198 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -290 0 0 {name=l27 sig_type=std_logic lab=t}
C {lab_pin.sym} 1160 -230 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {DC RETURNS} 1320 -520 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 1380 -420 0 0 {name=R8 w=0.5u l=38.651u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {19.8 kOhm: holds the tail at VSS when off} 1340 -375 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 -450 0 0 {name=l29 sig_type=std_logic lab=t}
C {lab_pin.sym} 1380 -390 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1580 -420 0 0 {name=R9 w=0.5u l=38.651u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {19.8 kOhm: DC path to VSS, 400 x Z0} 1540 -358 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -450 0 0 {name=l31 sig_type=std_logic lab=in}
C {lab_pin.sym} 1580 -390 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {ESTIMATED WIRE LOADS} 1740 -520 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -420 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {5 fF: port wiring estimate} 1760 -375 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -450 0 0 {name=l33 sig_type=std_logic lab=in}
C {lab_pin.sym} 1800 -390 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 -420 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
T {5 fF: port wiring estimate} 1960 -358 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -450 0 0 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 2000 -390 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 -260 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
T {3 fF: mid-node wiring estimate} 1760 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -290 0 0 {name=l37 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1800 -230 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {The tail capacitor is the phase correction of A CMOS K-Band 6-bit Attenuator With Low Phase Imbalance for Phased} -600 -700 0 0 0.3 0.3 {}
T {Array Applications, Section II.A. The shunt switch is placed on the RF side so the off branch does not load the line.} -600 -680 0 0 0.3 0.3 {}
T {M1 is always on. In series with R1 it makes the attenuation-state loss follow switch resistance as the bypass does} -600 -660 0 0 0.3 0.3 {}
T {for the reference loss, which holds the step at every corner.} -600 -640 0 0 0.3 0.3 {}
