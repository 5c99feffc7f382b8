v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=rf}
C {opin.sym} -400 40 0 0 {name=p2 lab=det}
C {opin.sym} -400 80 0 0 {name=p3 lab=rep}
C {ipin.sym} -400 120 0 0 {name=p4 lab=wake}
C {ipin.sym} -400 160 0 0 {name=p5 lab=range}
C {ipin.sym} -400 200 0 0 {name=p6 lab=cal_en}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=54u l=54u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=rf}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gate}
T {4.4 pF, 0.95 of the rf swing reaches the 0.22 pF gate} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.13u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=drain}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=gate}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=VSS}
T {largest gate the output match allows} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.13u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=det}
C {lab_pin.sym} 620 30 0 0 {name=l8 lab=drain}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=casc}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VSS}
T {cascode, so det sees the load and not the 3 k output resistance of M1} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=2u l=36.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 900 30 0 0 {name=l12 lab=det}
T {4.7 k, about 170 uA with the diode bias of Wake, low enough in current density for square law} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=shunt}
T {1.35 pF range shunt} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M3 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 lab=shunt}
C {lab_pin.sym} 1520 30 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l17 lab=range}
C {lab_pin.sym} 1520 0 0 0 {name=l18 lab=VSS}
T {10 Ohm on} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=det}
C {lab_pin.sym} 20 290 0 0 {name=l20 lab=gate}
C {lab_pin.sym} -20 260 0 0 {name=l21 lab=wake}
C {lab_pin.sym} 20 260 0 0 {name=l22 lab=VSS}
T {diode connection in Wake} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l23 lab=gate}
C {lab_pin.sym} 320 230 0 0 {name=l24 lab=det}
C {lab_pin.sym} 280 260 0 0 {name=l25 lab=wake_b}
C {lab_pin.sym} 320 260 0 0 {name=l26 lab=VDD}
T {cancels the channel charge of M4} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 620 290 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 580 260 0 0 {name=l29 lab=cal_en_b}
C {lab_pin.sym} 620 260 0 0 {name=l30 lab=VSS}
T {minimum, gate to VSS when cal_en is low} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=M7 l=0.13u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=rdrain}
C {lab_pin.sym} 920 290 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 880 260 0 0 {name=l33 lab=rgate}
C {lab_pin.sym} 920 260 0 0 {name=l34 lab=VSS}
T {same as M1, so rep is a low source for the divider} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=M8 l=0.13u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l35 lab=rep}
C {lab_pin.sym} 1220 290 0 0 {name=l36 lab=rdrain}
C {lab_pin.sym} 1180 260 0 0 {name=l37 lab=casc}
C {lab_pin.sym} 1220 260 0 0 {name=l38 lab=VSS}
T {same as M2} 1160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R2 w=2u l=36.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 230 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1500 290 0 0 {name=l40 lab=rep}
T {same as R1} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C3 model=cap_cmim w=54u l=54u m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l41 lab=rgate}
C {lab_pin.sym} 0 550 0 0 {name=l42 lab=VSS}
T {hold equal to C1, so both gates take the same switch charge} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l43 lab=rep}
C {lab_pin.sym} 320 550 0 0 {name=l44 lab=rgate}
C {lab_pin.sym} 280 520 0 0 {name=l45 lab=wake}
C {lab_pin.sym} 320 520 0 0 {name=l46 lab=VSS}
T {same as M4} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 550 0 0 {name=l47 lab=rgate}
C {lab_pin.sym} 620 490 0 0 {name=l48 lab=rep}
C {lab_pin.sym} 580 520 0 0 {name=l49 lab=wake_b}
C {lab_pin.sym} 620 520 0 0 {name=l50 lab=VDD}
T {same as M5} 560 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l51 lab=rgate}
C {lab_pin.sym} 920 550 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 880 520 0 0 {name=l53 lab=cal_en_b}
C {lab_pin.sym} 920 520 0 0 {name=l54 lab=VSS}
T {same as M6} 860 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=R3 w=1u l=230u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 490 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1200 550 0 0 {name=l56 lab=casc}
T {half of VDD, 10 uA} 1160 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 520 0 0 {name=R4 w=1u l=230u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 490 0 0 {name=l57 lab=casc}
C {lab_pin.sym} 1500 550 0 0 {name=l58 lab=casc_low}
T {equal to R3} 1460 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l59 lab=casc_low}
C {lab_pin.sym} 20 810 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} -20 780 0 0 {name=l61 lab=cal_en}
C {lab_pin.sym} 20 780 0 0 {name=l62 lab=VSS}
T {opens the divider when cal_en is low} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 780 0 0 {name=C4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 300 750 0 0 {name=l63 lab=casc}
C {lab_pin.sym} 300 810 0 0 {name=l64 lab=VSS}
T {1 pF decoupling} 260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 810 0 0 {name=l65 lab=wake_b}
C {lab_pin.sym} 620 750 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 580 780 0 0 {name=l67 lab=wake}
C {lab_pin.sym} 620 780 0 0 {name=l68 lab=VDD}
T {minimum, drives switch gates only} 560 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l69 lab=wake_b}
C {lab_pin.sym} 920 810 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 880 780 0 0 {name=l71 lab=wake}
C {lab_pin.sym} 920 780 0 0 {name=l72 lab=VSS}
T {minimum} 860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 0 {name=l73 lab=cal_en_b}
C {lab_pin.sym} 1220 750 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1180 780 0 0 {name=l75 lab=cal_en}
C {lab_pin.sym} 1220 780 0 0 {name=l76 lab=VDD}
T {minimum, drives switch gates only} 1160 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l77 lab=cal_en_b}
C {lab_pin.sym} 1520 810 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1480 780 0 0 {name=l79 lab=cal_en}
C {lab_pin.sym} 1520 780 0 0 {name=l80 lab=VSS}
T {minimum} 1460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=P1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l81 lab=gate}
C {lab_pin.sym} 0 1070 0 0 {name=l82 lab=VSS}
T {wire estimate} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1040 0 0 {name=P2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 1010 0 0 {name=l83 lab=det}
C {lab_pin.sym} 300 1070 0 0 {name=l84 lab=VSS}
T {wire to tapdiv and comparator} 260 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1040 0 0 {name=P3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1010 0 0 {name=l85 lab=rep}
C {lab_pin.sym} 600 1070 0 0 {name=l86 lab=VSS}
T {wire to tapdiv} 560 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1040 0 0 {name=P4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 1010 0 0 {name=l87 lab=casc}
C {lab_pin.sym} 900 1070 0 0 {name=l88 lab=VSS}
T {wire estimate} 860 1090 0 0 0.2 0.2 {}
