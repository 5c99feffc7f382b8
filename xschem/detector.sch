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
T {4.4 pF, 0.95 of the rf swing reaches the 0.22 pF gate of M3, the 16 dB search's device} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=gate}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {largest gate the output match allows; 145 uA (tt), IC near 0.2, for E / sigma} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M4 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=load}
C {lab_pin.sym} 20 290 0 0 {name=l18 lab=mid}
C {lab_pin.sym} -20 260 0 0 {name=l19 lab=casc_a}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=VSS}
T {cascode, an eighth of M3, since its drain loads the load node and 48 um held det to a 3 ns pole} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=R1 w=1u l=53u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 230 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 300 290 0 0 {name=l22 lab=top}
T {14 k: with M5, k I R near 1.3 V at ss_hot in E = k (A / n UT)^2 / 4 * I R} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 260 0 0 {name=R2 w=2u l=5.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 230 0 0 {name=l23 lab=top}
C {lab_pin.sym} 600 290 0 0 {name=l24 lab=load}
T {0.74 k: load sits 0.1 V under the gate, so det clears M15} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=M5 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l25 lab=pload_src}
C {lab_pin.sym} 920 290 0 0 {name=l26 lab=top}
C {lab_pin.sym} 880 260 0 0 {name=l27 lab=pload_held}
C {lab_pin.sym} 920 260 0 0 {name=l28 lab=VDD}
T {carries 60% of the current beside R1, so R1 and E grow at the same headroom} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=R3 w=2u l=11u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 230 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1200 290 0 0 {name=l30 lab=pload_src}
T {1.5 k: M5's noise about a tenth of M3's shot noise, and top pulls its held gate less} 1160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l31 lab=xa}
C {lab_pin.sym} 20 550 0 0 {name=l32 lab=gate}
C {lab_pin.sym} -20 520 0 0 {name=l33 lab=wake}
C {lab_pin.sym} 20 520 0 0 {name=l34 lab=VSS}
T {diode connection in Wake, through M6S; wide so the gate settles from VSS within Wake at ss_cold} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l35 lab=gate}
C {lab_pin.sym} 320 550 0 0 {name=l36 lab=gate}
C {lab_pin.sym} 280 520 0 0 {name=l37 lab=wake_b}
C {lab_pin.sym} 320 520 0 0 {name=l38 lab=VSS}
T {half-size dummy} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=M8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l39 lab=gate}
C {lab_pin.sym} 620 550 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 580 520 0 0 {name=l41 lab=cal_en_b}
C {lab_pin.sym} 620 520 0 0 {name=l42 lab=VSS}
T {parks the gate; long, for low leakage} 560 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=M9 l=0.13u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l43 lab=rmid}
C {lab_pin.sym} 920 550 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 880 520 0 0 {name=l45 lab=rgate}
C {lab_pin.sym} 920 520 0 0 {name=l46 lab=VSS}
T {half of M3 in width and current; a quarter doubled the replica's noise} 860 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M10 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l47 lab=rload}
C {lab_pin.sym} 1220 550 0 0 {name=l48 lab=rmid}
C {lab_pin.sym} 1180 520 0 0 {name=l49 lab=rcasc}
C {lab_pin.sym} 1220 520 0 0 {name=l50 lab=VSS}
T {half of M4} 1160 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R4 w=1u l=53u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 0 810 0 0 {name=l52 lab=rtop_a}
T {R4 and R11 in series are twice R1, from the same unit} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 780 0 0 {name=R11 w=1u l=53u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 750 0 0 {name=l53 lab=rtop_a}
C {lab_pin.sym} 300 810 0 0 {name=l54 lab=rtop}
T {second unit of R1} 260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 780 0 0 {name=R5 w=2u l=5.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 750 0 0 {name=l55 lab=rtop}
C {lab_pin.sym} 600 810 0 0 {name=l56 lab=rload_a}
T {R5 and R12 are twice R2} 560 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 780 0 0 {name=R12 w=2u l=5.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 750 0 0 {name=l57 lab=rload_a}
C {lab_pin.sym} 900 810 0 0 {name=l58 lab=rload}
T {second unit of R2} 860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=M39 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l59 lab=rpload_src}
C {lab_pin.sym} 1220 810 0 0 {name=l60 lab=rtop}
C {lab_pin.sym} 1180 780 0 0 {name=l61 lab=pload_held}
C {lab_pin.sym} 1220 780 0 0 {name=l62 lab=VDD}
T {half of M5 on its held gate, so rload sits at the level of load and follows VDD as load does} 1160 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R13 w=2u l=11u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 0 1070 0 0 {name=l64 lab=rpload_a}
T {R13 and R14 are twice R3} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1040 0 0 {name=R14 w=2u l=11u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1010 0 0 {name=l65 lab=rpload_a}
C {lab_pin.sym} 300 1070 0 0 {name=l66 lab=rpload_src}
T {second unit of R3} 260 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1040 0 0 {name=C3 model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1010 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 600 1070 0 0 {name=l68 lab=rload}
T {0.23 pF filters the replica; 0.43 pF left rload 0.3 mV off load 20 ns after a 3 mV supply dip} 560 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1040 0 0 {name=C4 model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1010 0 0 {name=l69 lab=rgate}
C {lab_pin.sym} 900 1070 0 0 {name=l70 lab=VSS}
T {2.5 pF, a little over half of C1, so a supply dip moves rgate as it moves the gate} 860 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 0 {name=l71 lab=rtop}
C {lab_pin.sym} 1220 1070 0 0 {name=l72 lab=rgate}
C {lab_pin.sym} 1180 1040 0 0 {name=l73 lab=wake}
C {lab_pin.sym} 1220 1040 0 0 {name=l74 lab=VSS}
T {half of M6} 1160 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l75 lab=rgate}
C {lab_pin.sym} 20 1330 0 0 {name=l76 lab=rgate}
C {lab_pin.sym} -20 1300 0 0 {name=l77 lab=wake_b}
C {lab_pin.sym} 20 1300 0 0 {name=l78 lab=VSS}
T {half of M7} -40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=M13 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l79 lab=rgate}
C {lab_pin.sym} 320 1330 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 280 1300 0 0 {name=l81 lab=cal_en_b}
C {lab_pin.sym} 320 1300 0 0 {name=l82 lab=VSS}
T {parks rgate as M8 parks the gate} 260 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=M14 l=0.13u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l83 lab=det}
C {lab_pin.sym} 620 1330 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 580 1300 0 0 {name=l85 lab=load}
C {lab_pin.sym} 620 1300 0 0 {name=l86 lab=det}
T {det follower, own n-well; wide for gm at 65 uA, 0.9 k out at ss_hot} 560 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=M15 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 920 1330 0 0 {name=l88 lab=det}
C {lab_pin.sym} 880 1300 0 0 {name=l89 lab=pfol}
C {lab_pin.sym} 920 1300 0 0 {name=l90 lab=VDD}
T {65 uA (tt); saturated with det at 0.9 V at ss_cold} 860 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=M16 l=0.13u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l91 lab=rep}
C {lab_pin.sym} 1220 1330 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1180 1300 0 0 {name=l93 lab=rload}
C {lab_pin.sym} 1220 1300 0 0 {name=l94 lab=rep}
T {same as M14} 1160 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M17 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 20 1590 0 0 {name=l96 lab=rep}
C {lab_pin.sym} -20 1560 0 0 {name=l97 lab=pfol}
C {lab_pin.sym} 20 1560 0 0 {name=l98 lab=VDD}
T {same as M15} -40 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1560 0 0 {name=M18 l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 320 1590 0 0 {name=l100 lab=pfol}
C {lab_pin.sym} 280 1560 0 0 {name=l101 lab=pfol}
C {lab_pin.sym} 320 1560 0 0 {name=l102 lab=VDD}
T {1/16 of M15} 260 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1560 0 0 {name=R6 w=0.5u l=346u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1530 0 0 {name=l103 lab=pfol}
C {lab_pin.sym} 600 1590 0 0 {name=l104 lab=pfol_foot}
T {180 k, 4 uA} 560 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1560 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 0 {name=l105 lab=pfol_foot}
C {lab_pin.sym} 920 1590 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 880 1560 0 0 {name=l107 lab=cal_en}
C {lab_pin.sym} 920 1560 0 0 {name=l108 lab=VSS}
T {opens the reference when cal_en is low} 860 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1560 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1220 1590 0 0 {name=l110 lab=pfol}
C {lab_pin.sym} 1180 1560 0 0 {name=l111 lab=cal_en}
C {lab_pin.sym} 1220 1560 0 0 {name=l112 lab=VDD}
T {parks the follower sources off} 1160 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=M21 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l113 lab=pref_src}
C {lab_pin.sym} 20 1850 0 0 {name=l114 lab=pload}
C {lab_pin.sym} -20 1820 0 0 {name=l115 lab=pload}
C {lab_pin.sym} 20 1820 0 0 {name=l116 lab=VDD}
T {a quarter of M5} -40 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1820 0 0 {name=R7 w=0.5u l=11u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1790 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 300 1850 0 0 {name=l118 lab=pref_src}
T {four times R3} 260 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1820 0 0 {name=R8 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1790 0 0 {name=l119 lab=pload}
C {lab_pin.sym} 600 1850 0 0 {name=l120 lab=pload_foot}
T {21 k, 20 uA, so pload_held settles early in Wake} 560 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1820 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1790 0 0 {name=l121 lab=pload_foot}
C {lab_pin.sym} 920 1850 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 880 1820 0 0 {name=l123 lab=cal_en}
C {lab_pin.sym} 920 1820 0 0 {name=l124 lab=VSS}
T {opens the reference when cal_en is low} 860 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1220 1850 0 0 {name=l126 lab=pload}
C {lab_pin.sym} 1180 1820 0 0 {name=l127 lab=cal_en}
C {lab_pin.sym} 1220 1820 0 0 {name=l128 lab=VDD}
T {parks pload} 1160 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=M24 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l129 lab=pload}
C {lab_pin.sym} 20 2110 0 0 {name=l130 lab=pload_held}
C {lab_pin.sym} -20 2080 0 0 {name=l131 lab=wake}
C {lab_pin.sym} 20 2080 0 0 {name=l132 lab=VSS}
T {samples the bias in Wake; mirrored live, the reference's noise doubled det's; scaled with C5} -40 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2080 0 0 {name=M25 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2050 0 0 {name=l133 lab=pload_held}
C {lab_pin.sym} 320 2110 0 0 {name=l134 lab=pload_held}
C {lab_pin.sym} 280 2080 0 0 {name=l135 lab=wake_b}
C {lab_pin.sym} 320 2080 0 0 {name=l136 lab=VSS}
T {half-size dummy} 260 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2080 0 0 {name=C5 model=cap_cmim w=20.8u l=20.8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2050 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 600 2110 0 0 {name=l138 lab=pload_held}
T {0.65 pF hold; at 0.22 pF pload_held lagged VDD by 3%, which moved casc and so mid_b under the overlap of M3B} 560 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2080 0 0 {name=M26 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2050 0 0 {name=l139 lab=pload_held}
C {lab_pin.sym} 920 2110 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 880 2080 0 0 {name=l141 lab=cal_en_b}
C {lab_pin.sym} 920 2080 0 0 {name=l142 lab=VSS}
T {parks M5 on: it pulls top up hard at start-up, while the parked cascode blocks any current} 860 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2080 0 0 {name=R9 w=0.5u l=22u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2050 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1200 2110 0 0 {name=l144 lab=casc_src}
T {twice R7} 1160 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=M41 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l145 lab=casc_src}
C {lab_pin.sym} 20 2370 0 0 {name=l146 lab=casc_feed}
C {lab_pin.sym} -20 2340 0 0 {name=l147 lab=pload_held}
C {lab_pin.sym} 20 2340 0 0 {name=l148 lab=VDD}
T {half of M21 on the held gate; long, so casc keeps its level when VDD moves; fed from VDD through a resistor, casc followed the supply and the cascode passed it to load} -40 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2340 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2310 0 0 {name=l149 lab=casc}
C {lab_pin.sym} 320 2370 0 0 {name=l150 lab=casc_feed}
C {lab_pin.sym} 280 2340 0 0 {name=l151 lab=cal_en_b}
C {lab_pin.sym} 320 2340 0 0 {name=l152 lab=VDD}
T {opens the bias when cal_en is low} 260 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2340 0 0 {name=M28 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2310 0 0 {name=l153 lab=casc}
C {lab_pin.sym} 620 2370 0 0 {name=l154 lab=casc_mid}
C {lab_pin.sym} 580 2340 0 0 {name=l155 lab=casc}
C {lab_pin.sym} 620 2340 0 0 {name=l156 lab=VSS}
T {sized with M4 so that mid sits 0.14 V up at tt} 560 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2340 0 0 {name=M29 l=1u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2310 0 0 {name=l157 lab=casc_mid}
C {lab_pin.sym} 920 2370 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 880 2340 0 0 {name=l159 lab=casc}
C {lab_pin.sym} 920 2340 0 0 {name=l160 lab=VSS}
T {in triode; puts mid 0.09 to 0.14 V above VSS, following M3's saturation voltage} 860 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2340 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 0 {name=l161 lab=casc}
C {lab_pin.sym} 1220 2370 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 1180 2340 0 0 {name=l163 lab=cal_en_b}
C {lab_pin.sym} 1220 2340 0 0 {name=l164 lab=VSS}
T {parks casc} 1160 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=R10 w=0.5u l=22u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 0 2630 0 0 {name=l166 lab=rcasc_src}
T {same as R9} -40 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2600 0 0 {name=M42 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2570 0 0 {name=l167 lab=rcasc_src}
C {lab_pin.sym} 320 2630 0 0 {name=l168 lab=rcasc_feed}
C {lab_pin.sym} 280 2600 0 0 {name=l169 lab=pload_held}
C {lab_pin.sym} 320 2600 0 0 {name=l170 lab=VDD}
T {same as M41} 260 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2600 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 0 {name=l171 lab=rcasc}
C {lab_pin.sym} 620 2630 0 0 {name=l172 lab=rcasc_feed}
C {lab_pin.sym} 580 2600 0 0 {name=l173 lab=cal_en_b}
C {lab_pin.sym} 620 2600 0 0 {name=l174 lab=VDD}
T {same as M27} 560 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2600 0 0 {name=M32 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2570 0 0 {name=l175 lab=rcasc}
C {lab_pin.sym} 920 2630 0 0 {name=l176 lab=rcasc_mid}
C {lab_pin.sym} 880 2600 0 0 {name=l177 lab=rcasc}
C {lab_pin.sym} 920 2600 0 0 {name=l178 lab=VSS}
T {own stack for the replica; sharing casc let the RF steps on mid kick rload} 860 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=M33 l=1u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l179 lab=rcasc_mid}
C {lab_pin.sym} 1220 2630 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 1180 2600 0 0 {name=l181 lab=rcasc}
C {lab_pin.sym} 1220 2600 0 0 {name=l182 lab=VSS}
T {same as M29} 1160 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l183 lab=rcasc}
C {lab_pin.sym} 20 2890 0 0 {name=l184 lab=VSS}
C {lab_pin.sym} -20 2860 0 0 {name=l185 lab=cal_en_b}
C {lab_pin.sym} 20 2860 0 0 {name=l186 lab=VSS}
T {parks rcasc} -40 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2860 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2830 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 320 2890 0 0 {name=l188 lab=wake_b}
C {lab_pin.sym} 280 2860 0 0 {name=l189 lab=wake}
C {lab_pin.sym} 320 2860 0 0 {name=l190 lab=VDD}
T {minimum, drives switch gates only} 260 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2860 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2830 0 0 {name=l191 lab=wake_b}
C {lab_pin.sym} 620 2890 0 0 {name=l192 lab=VSS}
C {lab_pin.sym} 580 2860 0 0 {name=l193 lab=wake}
C {lab_pin.sym} 620 2860 0 0 {name=l194 lab=VSS}
T {minimum} 560 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2860 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2830 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 920 2890 0 0 {name=l196 lab=cal_en_b}
C {lab_pin.sym} 880 2860 0 0 {name=l197 lab=cal_en}
C {lab_pin.sym} 920 2860 0 0 {name=l198 lab=VDD}
T {minimum, drives switch gates only} 860 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2860 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2830 0 0 {name=l199 lab=cal_en_b}
C {lab_pin.sym} 1220 2890 0 0 {name=l200 lab=VSS}
C {lab_pin.sym} 1180 2860 0 0 {name=l201 lab=cal_en}
C {lab_pin.sym} 1220 2860 0 0 {name=l202 lab=VSS}
T {minimum} 1160 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3120 0 0 {name=P1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 3090 0 0 {name=l203 lab=gate}
C {lab_pin.sym} 0 3150 0 0 {name=l204 lab=VSS}
T {wire estimate} -40 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 3120 0 0 {name=P2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 3090 0 0 {name=l205 lab=det}
C {lab_pin.sym} 300 3150 0 0 {name=l206 lab=VSS}
T {wire to tapdiv and comparator} 260 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 3120 0 0 {name=P3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 3090 0 0 {name=l207 lab=rep}
C {lab_pin.sym} 600 3150 0 0 {name=l208 lab=VSS}
T {wire to tapdiv and comparator} 560 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 3120 0 0 {name=P4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 3090 0 0 {name=l209 lab=load}
C {lab_pin.sym} 900 3150 0 0 {name=l210 lab=VSS}
T {wire estimate} 860 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3120 0 0 {name=P5 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 1200 3090 0 0 {name=l211 lab=rload}
C {lab_pin.sym} 1200 3150 0 0 {name=l212 lab=VSS}
T {half of P4} 1160 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3380 0 0 {name=CB model=cap_cmim w=11.1u l=11.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3350 0 0 {name=l500 lab=rf}
C {lab_pin.sym} 0 3410 0 0 {name=l501 lab=gate_b}
T {185 fF: with CX, gate_b still swings about 5 dB under gate, and at 0.4 pF M3B's gate-drain overlap is a tenth of the gate, half its share at 0.2 pF; the cell then loads RFOUT with 0.234 pF} -40 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3380 0 0 {name=M3B l=0.13u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3350 0 0 {name=l502 lab=mid_b}
C {lab_pin.sym} 320 3410 0 0 {name=l503 lab=VSS}
C {lab_pin.sym} 280 3380 0 0 {name=l504 lab=gate_b}
C {lab_pin.sym} 320 3380 0 0 {name=l505 lab=VSS}
T {the 8 dB search device, half of M3 as the replica; its 43 fF of gate-drain overlap sees mid_b, which follows casc and the load} 260 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3380 0 0 {name=M4B l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3350 0 0 {name=l506 lab=load}
C {lab_pin.sym} 620 3410 0 0 {name=l507 lab=mid_b}
C {lab_pin.sym} 580 3380 0 0 {name=l508 lab=casc_b}
C {lab_pin.sym} 620 3380 0 0 {name=l509 lab=VSS}
T {half of M4; 6 um starved mid_b and lost a third of E} 560 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3380 0 0 {name=M6B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3350 0 0 {name=l510 lab=xb}
C {lab_pin.sym} 920 3410 0 0 {name=l511 lab=gate_b}
C {lab_pin.sym} 880 3380 0 0 {name=l512 lab=wake}
C {lab_pin.sym} 920 3380 0 0 {name=l513 lab=VSS}
T {diode connection of M3B in Wake, through M6BS, with M6BP; pulls gate_b back after M6BP's overshoot, and at 0.3 um a 3 mV dip moved the 8 dB search 100 uV at ff_cold} 860 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3380 0 0 {name=M7B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3350 0 0 {name=l514 lab=gate_b}
C {lab_pin.sym} 1220 3410 0 0 {name=l515 lab=gate_b}
C {lab_pin.sym} 1180 3380 0 0 {name=l516 lab=wake_b}
C {lab_pin.sym} 1220 3380 0 0 {name=l517 lab=VSS}
T {dummy at the least width; at 0.3 um it moved the 8 dB search 131 uV for a 3 mV dip at ff_cold, since wake_b follows VDD} 1160 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3640 0 0 {name=M8B l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l518 lab=gate_b}
C {lab_pin.sym} 20 3670 0 0 {name=l519 lab=VSS}
C {lab_pin.sym} -20 3640 0 0 {name=l520 lab=cal_en_b}
C {lab_pin.sym} 20 3640 0 0 {name=l521 lab=VSS}
T {parks gate_b as M8 parks the gate; least width, for the least overlap on gate_b} -40 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3640 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3610 0 0 {name=l522 lab=VDD}
C {lab_pin.sym} 320 3670 0 0 {name=l523 lab=range_b}
C {lab_pin.sym} 280 3640 0 0 {name=l524 lab=range}
C {lab_pin.sym} 320 3640 0 0 {name=l525 lab=VDD}
T {minimum, drives switch gates only} 260 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3640 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3610 0 0 {name=l526 lab=range_b}
C {lab_pin.sym} 620 3670 0 0 {name=l527 lab=VSS}
C {lab_pin.sym} 580 3640 0 0 {name=l528 lab=range}
C {lab_pin.sym} 620 3640 0 0 {name=l529 lab=VSS}
T {minimum} 560 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3640 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3610 0 0 {name=l530 lab=casc}
C {lab_pin.sym} 920 3670 0 0 {name=l531 lab=casc_a}
C {lab_pin.sym} 880 3640 0 0 {name=l532 lab=range_b}
C {lab_pin.sym} 920 3640 0 0 {name=l533 lab=VSS}
T {with M48, passes casc to M4 in the 16 dB search; 6 um settled no faster} 860 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3640 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3610 0 0 {name=l534 lab=casc}
C {lab_pin.sym} 1220 3670 0 0 {name=l535 lab=casc_a}
C {lab_pin.sym} 1180 3640 0 0 {name=l536 lab=range}
C {lab_pin.sym} 1220 3640 0 0 {name=l537 lab=VDD}
T {pMOS half of the pass gate, for casc near 0.75 V} 1160 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l538 lab=casc_a}
C {lab_pin.sym} 20 3930 0 0 {name=l539 lab=VSS}
C {lab_pin.sym} -20 3900 0 0 {name=l540 lab=range}
C {lab_pin.sym} 20 3900 0 0 {name=l541 lab=VSS}
T {turns M4 off in the 8 dB search; a parked M3 under a live cascode let mid creep up and drew a tail from load} -40 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3900 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3870 0 0 {name=l542 lab=casc}
C {lab_pin.sym} 320 3930 0 0 {name=l543 lab=casc_b}
C {lab_pin.sym} 280 3900 0 0 {name=l544 lab=range}
C {lab_pin.sym} 320 3900 0 0 {name=l545 lab=VSS}
T {same as M47, for M4B in the 8 dB search} 260 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3900 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3870 0 0 {name=l546 lab=casc}
C {lab_pin.sym} 620 3930 0 0 {name=l547 lab=casc_b}
C {lab_pin.sym} 580 3900 0 0 {name=l548 lab=range_b}
C {lab_pin.sym} 620 3900 0 0 {name=l549 lab=VDD}
T {same as M48} 560 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3900 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3870 0 0 {name=l550 lab=casc_b}
C {lab_pin.sym} 920 3930 0 0 {name=l551 lab=VSS}
C {lab_pin.sym} 880 3900 0 0 {name=l552 lab=range_b}
C {lab_pin.sym} 920 3900 0 0 {name=l553 lab=VSS}
T {turns M4B off in the 16 dB search and when idle} 860 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3900 0 0 {name=P6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 3870 0 0 {name=l554 lab=gate_b}
C {lab_pin.sym} 1200 3930 0 0 {name=l555 lab=VSS}
T {wire estimate, half of P1} 1160 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4160 0 0 {name=M6S l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 0 {name=l600 lab=top}
C {lab_pin.sym} 20 4190 0 0 {name=l601 lab=xa}
C {lab_pin.sym} -20 4160 0 0 {name=l602 lab=range_b}
C {lab_pin.sym} 20 4160 0 0 {name=l603 lab=VSS}
T {with M6, Wake biases M3 in the 16 dB search only; on the top side, so M6 alone switches the held gate} -40 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4160 0 0 {name=M6BS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4130 0 0 {name=l604 lab=top}
C {lab_pin.sym} 320 4190 0 0 {name=l605 lab=xb}
C {lab_pin.sym} 280 4160 0 0 {name=l606 lab=range}
C {lab_pin.sym} 320 4160 0 0 {name=l607 lab=VSS}
T {with M6B, Wake biases M3B in the 8 dB search only; its gate is still through a search, so its width stays off gate_b} 260 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4160 0 0 {name=M8R l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4130 0 0 {name=l608 lab=gate}
C {lab_pin.sym} 620 4190 0 0 {name=l609 lab=VSS}
C {lab_pin.sym} 580 4160 0 0 {name=l610 lab=range}
C {lab_pin.sym} 620 4160 0 0 {name=l611 lab=VSS}
T {parks the gate in the 8 dB search: a biased M3 with its cascode off loaded RFOUT through its channel and read the 8 dB step 0.13 dB large} 560 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4160 0 0 {name=M8BR l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4130 0 0 {name=l612 lab=gate_b}
C {lab_pin.sym} 920 4190 0 0 {name=l613 lab=VSS}
C {lab_pin.sym} 880 4160 0 0 {name=l614 lab=range_b}
C {lab_pin.sym} 920 4160 0 0 {name=l615 lab=VSS}
T {parks gate_b in the 16 dB search; least width} 860 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 4420 0 0 {name=CX model=cap_cmim w=7.4u l=7.4u m=1 spiceprefix=X}
C {lab_pin.sym} 300 4390 0 0 {name=l616 lab=gate_b}
C {lab_pin.sym} 300 4450 0 0 {name=l617 lab=VSS}
T {82 fF: gate_b grows to about 0.4 pF while CB keeps its swing, so the overlap and every switch share less of it} 260 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4420 0 0 {name=M6BP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4390 0 0 {name=l618 lab=gate_b}
C {lab_pin.sym} 620 4450 0 0 {name=l619 lab=xb}
C {lab_pin.sym} 580 4420 0 0 {name=l620 lab=wake_b}
C {lab_pin.sym} 620 4420 0 0 {name=l621 lab=VDD}
T {pMOS half of M6B: an nMOS alone follows top only to VDD less its threshold, under gate_b's 0.52 V at ss_cold, and Wake left M3B off; least width, as its overlap and well see VDD} 560 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4420 0 0 {name=M6BSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4390 0 0 {name=l622 lab=top}
C {lab_pin.sym} 920 4450 0 0 {name=l623 lab=xb}
C {lab_pin.sym} 880 4420 0 0 {name=l624 lab=range_b}
C {lab_pin.sym} 920 4420 0 0 {name=l625 lab=VDD}
T {pMOS half of M6BS, as wide} 860 4470 0 0 0.2 0.2 {}
