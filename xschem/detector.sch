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
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mid}
T {4.4 pF, the pair in series couples 2.2 pF and loads rf with 0.20 pF} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=54u l=54u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=gate}
T {4.4 pF, second half of the coupling pair} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=1u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=VSS}
T {1.05 k to VSS, a 4.6 ns high-pass that drains slow line disturbance} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M1 l=0.13u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l7 lab=det}
C {lab_pin.sym} 880 0 0 0 {name=l8 lab=gate}
C {lab_pin.sym} 920 30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=VSS}
T {0.22 pF of gate at 12 uA per 10 um, top of weak inversion} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=2u l=26.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=det}
T {3.4 k, 230 uA at typical, the highest load that lets tap settle} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 1500 30 0 0 {name=l14 lab=shunt}
T {1.35 pF shunt, 8.1 dB less gate swing including the port loading} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M2 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=shunt}
C {lab_pin.sym} -20 260 0 0 {name=l16 lab=range}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l18 lab=VSS}
T {10 Ohm on, 50 fF off in series with the shunt} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=det}
C {lab_pin.sym} 280 260 0 0 {name=l20 lab=wake}
C {lab_pin.sym} 320 290 0 0 {name=l21 lab=gate}
C {lab_pin.sym} 320 260 0 0 {name=l22 lab=VSS}
T {diode-connects M1 in Wake so that it sets its own gate bias} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l23 lab=gate}
C {lab_pin.sym} 580 260 0 0 {name=l24 lab=wake_b}
C {lab_pin.sym} 620 230 0 0 {name=l25 lab=det}
C {lab_pin.sym} 620 260 0 0 {name=l26 lab=VDD}
T {balances the channel charge of M3} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 880 260 0 0 {name=l28 lab=cal_en_b}
C {lab_pin.sym} 920 290 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 920 260 0 0 {name=l30 lab=VSS}
T {holds the gate at VSS while cal_en is low} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=M6 l=0.13u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l31 lab=rep}
C {lab_pin.sym} 1180 260 0 0 {name=l32 lab=rgate}
C {lab_pin.sym} 1220 290 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1220 260 0 0 {name=l34 lab=VSS}
T {half of M1 at the same current density} 1160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R3 w=2u l=53u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1500 290 0 0 {name=l36 lab=rep}
T {twice R2 for half the current} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C4 model=cap_cmim w=38u l=38u m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l37 lab=rgate}
C {lab_pin.sym} 0 550 0 0 {name=l38 lab=VSS}
T {2.2 pF hold, half of the capacitance on the detector gate} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l39 lab=rep}
C {lab_pin.sym} 280 520 0 0 {name=l40 lab=wake}
C {lab_pin.sym} 320 550 0 0 {name=l41 lab=rgate}
C {lab_pin.sym} 320 520 0 0 {name=l42 lab=VSS}
T {half of M3} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 550 0 0 {name=l43 lab=rgate}
C {lab_pin.sym} 580 520 0 0 {name=l44 lab=wake_b}
C {lab_pin.sym} 620 490 0 0 {name=l45 lab=rep}
C {lab_pin.sym} 620 520 0 0 {name=l46 lab=VDD}
T {half of M4} 560 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l47 lab=rgate}
C {lab_pin.sym} 880 520 0 0 {name=l48 lab=cal_en_b}
C {lab_pin.sym} 920 550 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 920 520 0 0 {name=l50 lab=VSS}
T {holds the replica gate at VSS while cal_en is low} 860 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 0 {name=l51 lab=wake_b}
C {lab_pin.sym} 1180 520 0 0 {name=l52 lab=wake}
C {lab_pin.sym} 1220 490 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1220 520 0 0 {name=l54 lab=VDD}
T {minimum inverters for wake_b and cal_en_b} 1160 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l55 lab=wake_b}
C {lab_pin.sym} 1480 520 0 0 {name=l56 lab=wake}
C {lab_pin.sym} 1520 550 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1520 520 0 0 {name=l58 lab=VSS}
T {minimum, drives switch gates only} 1460 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l59 lab=cal_en_b}
C {lab_pin.sym} -20 780 0 0 {name=l60 lab=cal_en}
C {lab_pin.sym} 20 750 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 20 780 0 0 {name=l62 lab=VDD}
T {minimum, drives switch gates only} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l63 lab=cal_en_b}
C {lab_pin.sym} 280 780 0 0 {name=l64 lab=cal_en}
C {lab_pin.sym} 320 810 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 320 780 0 0 {name=l66 lab=VSS}
T {minimum, drives switch gates only} 260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 780 0 0 {name=P1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 750 0 0 {name=l67 lab=mid}
C {lab_pin.sym} 600 810 0 0 {name=l68 lab=VSS}
T {estimated plate and wire load} 560 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 780 0 0 {name=P2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 750 0 0 {name=l69 lab=gate}
C {lab_pin.sym} 900 810 0 0 {name=l70 lab=VSS}
T {estimated wire load} 860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 780 0 0 {name=P3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 750 0 0 {name=l71 lab=det}
C {lab_pin.sym} 1200 810 0 0 {name=l72 lab=VSS}
T {estimated wire load to tapdiv and comparator} 1160 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 780 0 0 {name=P4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 750 0 0 {name=l73 lab=rep}
C {lab_pin.sym} 1500 810 0 0 {name=l74 lab=VSS}
T {estimated wire load to tapdiv} 1460 830 0 0 0.2 0.2 {}
