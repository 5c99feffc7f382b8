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
C {ipin.sym} -600 -280 0 0 {name=p5 lab=ta0}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=ta1}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=ta2}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=tb0}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=tb1}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=tb2}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=VSS}
T {SERIES SWITCH ACROSS RS} -360 -520 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} -300 -420 0 0 {name=R1 w=0.977u l=0.568u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {221 Ohm: Rs of the 16 dB Pi} -340 -375 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -450 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -300 -390 0 0 {name=l2 sig_type=std_logic lab=out}
C {sg13g2_pr/rppd.sym} -100 -420 0 0 {name=R2 w=0.5u l=23.081u model=rppd body=VSS spiceprefix=X b=0 m=2}
T {11.9 kOhm per 25 um unit: 1% within 2.6 ns} -140 -358 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -450 0 0 {name=l3 sig_type=std_logic lab=onb}
C {lab_pin.sym} -100 -390 0 0 {name=l4 sig_type=std_logic lab=g_1}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -260 0 0 {name=M1 l=0.13u w=18.75u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
T {2 x 18.8 um, 16.6 Ohm on, 7.8 fF off: one Pi is enough} -340 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -290 2 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} -320 -260 0 0 {name=l6 sig_type=std_logic lab=g_1}
C {lab_pin.sym} -280 -230 2 0 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} -280 -260 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {ARM A} 60 -520 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 120 -420 0 0 {name=R3 w=0.5u l=23.081u model=rppd body=VSS spiceprefix=X b=0 m=3}
T {11.9 kOhm per 25 um unit: 1% within 2.6 ns} 80 -375 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -450 0 0 {name=l9 sig_type=std_logic lab=on}
C {lab_pin.sym} 120 -390 0 0 {name=l10 sig_type=std_logic lab=g_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -420 0 0 {name=M2 l=0.13u w=20.833u ng=6 m=3 model=sg13_lv_nmos spiceprefix=X}
T {3 x 20.8 um, 10.2 Ohm on, 12.4 fF off: in series with Rp} 280 -358 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -450 2 0 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 300 -420 0 0 {name=l12 sig_type=std_logic lab=g_2}
C {lab_pin.sym} 340 -390 2 0 {name=l13 sig_type=std_logic lab=xa}
C {lab_pin.sym} 340 -420 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 120 -260 0 0 {name=R4 w=1.907u l=0.501u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {105 Ohm: Rp, 84 Ohm arm with leg 2 and M2} 80 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -290 0 0 {name=l15 sig_type=std_logic lab=xa}
C {lab_pin.sym} 120 -230 0 0 {name=l16 sig_type=std_logic lab=ta}
C {sg13g2_pr/cap_cmim.sym} 320 -260 0 0 {name=C1 model=cap_cmim w=26.038u l=26.038u m=1 spiceprefix=X}
T {1.02 pF, 7.8 Ohm at 20 GHz: half moves phase -2.9 deg} 280 -198 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -290 0 0 {name=l17 sig_type=std_logic lab=ta}
C {lab_pin.sym} 320 -230 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 120 -100 0 0 {name=R11 w=0.5u l=38.651u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {19.8 kOhm: holds the tail at VSS when off} 80 -55 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -130 0 0 {name=l19 sig_type=std_logic lab=ta}
C {lab_pin.sym} 120 -70 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {ARM A TRIM LEGS} 480 -520 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 540 -420 0 0 {name=R5 w=0.5u l=1.523u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {914 Ohm: 1009 Ohm leg with M3, trim LSB} 500 -375 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -450 0 0 {name=l21 sig_type=std_logic lab=xa}
C {lab_pin.sym} 540 -390 0 0 {name=l22 sig_type=std_logic lab=la0}
C {sg13g2_pr/rppd.sym} 740 -420 0 0 {name=R6 w=0.5u l=23.081u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {11.9 kOhm: gate rides the RF when off} 700 -358 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -450 0 0 {name=l23 sig_type=std_logic lab=ta0}
C {lab_pin.sym} 740 -390 0 0 {name=l24 sig_type=std_logic lab=g_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -260 0 0 {name=M3 l=0.13u w=6.719u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6.7 um, 95 Ohm on: 9% of the leg} 500 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 -290 2 0 {name=l25 sig_type=std_logic lab=la0}
C {lab_pin.sym} 520 -260 0 0 {name=l26 sig_type=std_logic lab=g_3}
C {lab_pin.sym} 560 -230 2 0 {name=l27 sig_type=std_logic lab=ta}
C {lab_pin.sym} 560 -260 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 740 -260 0 0 {name=R7 w=1u l=1.514u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {459 Ohm, twice as wide: 507 Ohm leg} 700 -198 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -290 0 0 {name=l29 sig_type=std_logic lab=xa}
C {lab_pin.sym} 740 -230 0 0 {name=l30 sig_type=std_logic lab=la1}
C {sg13g2_pr/rppd.sym} 540 -100 0 0 {name=R8 w=0.5u l=23.081u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {11.9 kOhm: gate rides the RF when off} 500 -55 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -130 0 0 {name=l31 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 540 -70 0 0 {name=l32 sig_type=std_logic lab=g_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -100 0 0 {name=M4 l=0.13u w=13.438u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {13.4 um, 47 Ohm on: doubled with the leg} 700 -38 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -130 2 0 {name=l33 sig_type=std_logic lab=la1}
C {lab_pin.sym} 720 -100 0 0 {name=l34 sig_type=std_logic lab=g_4}
C {lab_pin.sym} 760 -70 2 0 {name=l35 sig_type=std_logic lab=ta}
C {lab_pin.sym} 760 -100 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 540 60 0 0 {name=R9 w=2u l=1.51u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {230 Ohm, four times as wide: 254 Ohm leg} 500 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 30 0 0 {name=l37 sig_type=std_logic lab=xa}
C {lab_pin.sym} 540 90 0 0 {name=l38 sig_type=std_logic lab=la2}
C {sg13g2_pr/rppd.sym} 740 60 0 0 {name=R10 w=0.5u l=23.081u model=rppd body=VSS spiceprefix=X b=0 m=2}
T {11.9 kOhm per 25 um unit: 1% within 2.6 ns} 700 122 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 30 0 0 {name=l39 sig_type=std_logic lab=ta2}
C {lab_pin.sym} 740 90 0 0 {name=l40 sig_type=std_logic lab=g_5}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 220 0 0 {name=M5 l=0.13u w=13.438u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
T {2 x 13.4 um, 24 Ohm on: doubled with the leg} 500 265 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 190 2 0 {name=l41 sig_type=std_logic lab=la2}
C {lab_pin.sym} 520 220 0 0 {name=l42 sig_type=std_logic lab=g_5}
C {lab_pin.sym} 560 250 2 0 {name=l43 sig_type=std_logic lab=ta}
C {lab_pin.sym} 560 220 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {ARM B} 900 -520 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 960 -420 0 0 {name=R12 w=0.5u l=23.081u model=rppd body=VSS spiceprefix=X b=0 m=3}
T {11.9 kOhm per 25 um unit: 1% within 2.6 ns} 920 -375 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -450 0 0 {name=l45 sig_type=std_logic lab=on}
C {lab_pin.sym} 960 -390 0 0 {name=l46 sig_type=std_logic lab=g_6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -420 0 0 {name=M6 l=0.13u w=20.833u ng=6 m=3 model=sg13_lv_nmos spiceprefix=X}
T {3 x 20.8 um, 10.2 Ohm on, 12.4 fF off: in series with Rp} 1120 -358 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -450 2 0 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 1140 -420 0 0 {name=l48 sig_type=std_logic lab=g_6}
C {lab_pin.sym} 1180 -390 2 0 {name=l49 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1180 -420 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 960 -260 0 0 {name=R13 w=1.907u l=0.501u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {105 Ohm: Rp, 84 Ohm arm with leg 2 and M2} 920 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -290 0 0 {name=l51 sig_type=std_logic lab=xb}
C {lab_pin.sym} 960 -230 0 0 {name=l52 sig_type=std_logic lab=tb}
C {sg13g2_pr/cap_cmim.sym} 1160 -260 0 0 {name=C2 model=cap_cmim w=26.038u l=26.038u m=1 spiceprefix=X}
T {1.02 pF, 7.8 Ohm at 20 GHz: half moves phase -2.9 deg} 1120 -198 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -290 0 0 {name=l53 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1160 -230 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 960 -100 0 0 {name=R20 w=0.5u l=38.651u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {19.8 kOhm: holds the tail at VSS when off} 920 -55 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -130 0 0 {name=l55 sig_type=std_logic lab=tb}
C {lab_pin.sym} 960 -70 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {ARM B TRIM LEGS} 1320 -520 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 1380 -420 0 0 {name=R14 w=0.5u l=1.523u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {914 Ohm: 1009 Ohm leg with M3, trim LSB} 1340 -375 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 -450 0 0 {name=l57 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1380 -390 0 0 {name=l58 sig_type=std_logic lab=lb0}
C {sg13g2_pr/rppd.sym} 1580 -420 0 0 {name=R15 w=0.5u l=23.081u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {11.9 kOhm: gate rides the RF when off} 1540 -358 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -450 0 0 {name=l59 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1580 -390 0 0 {name=l60 sig_type=std_logic lab=g_7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -260 0 0 {name=M7 l=0.13u w=6.719u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6.7 um, 95 Ohm on: 9% of the leg} 1340 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -290 2 0 {name=l61 sig_type=std_logic lab=lb0}
C {lab_pin.sym} 1360 -260 0 0 {name=l62 sig_type=std_logic lab=g_7}
C {lab_pin.sym} 1400 -230 2 0 {name=l63 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1400 -260 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1580 -260 0 0 {name=R16 w=1u l=1.514u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {459 Ohm, twice as wide: 507 Ohm leg} 1540 -198 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -290 0 0 {name=l65 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1580 -230 0 0 {name=l66 sig_type=std_logic lab=lb1}
C {sg13g2_pr/rppd.sym} 1380 -100 0 0 {name=R17 w=0.5u l=23.081u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {11.9 kOhm: gate rides the RF when off} 1340 -55 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 -130 0 0 {name=l67 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1380 -70 0 0 {name=l68 sig_type=std_logic lab=g_8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -100 0 0 {name=M8 l=0.13u w=13.438u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {13.4 um, 47 Ohm on: doubled with the leg} 1540 -38 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -130 2 0 {name=l69 sig_type=std_logic lab=lb1}
C {lab_pin.sym} 1560 -100 0 0 {name=l70 sig_type=std_logic lab=g_8}
C {lab_pin.sym} 1600 -70 2 0 {name=l71 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1600 -100 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1380 60 0 0 {name=R18 w=2u l=1.51u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {230 Ohm, four times as wide: 254 Ohm leg} 1340 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 30 0 0 {name=l73 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1380 90 0 0 {name=l74 sig_type=std_logic lab=lb2}
C {sg13g2_pr/rppd.sym} 1580 60 0 0 {name=R19 w=0.5u l=23.081u model=rppd body=VSS spiceprefix=X b=0 m=2}
T {11.9 kOhm per 25 um unit: 1% within 2.6 ns} 1540 122 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 30 0 0 {name=l75 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1580 90 0 0 {name=l76 sig_type=std_logic lab=g_9}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 220 0 0 {name=M9 l=0.13u w=13.438u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
T {2 x 13.4 um, 24 Ohm on: doubled with the leg} 1340 265 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 190 2 0 {name=l77 sig_type=std_logic lab=lb2}
C {lab_pin.sym} 1360 220 0 0 {name=l78 sig_type=std_logic lab=g_9}
C {lab_pin.sym} 1400 250 2 0 {name=l79 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1400 220 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {DC RETURN} 1740 -520 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 1800 -420 0 0 {name=R21 w=0.5u l=38.651u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {19.8 kOhm: DC path to VSS, 400 x Z0} 1760 -375 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -450 0 0 {name=l81 sig_type=std_logic lab=in}
C {lab_pin.sym} 1800 -390 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {ESTIMATED WIRE LOADS} 2160 -520 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 2220 -420 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
T {5 fF: port wiring estimate} 2180 -375 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -450 0 0 {name=l83 sig_type=std_logic lab=in}
C {lab_pin.sym} 2220 -390 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2420 -420 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
T {5 fF: port wiring estimate} 2380 -358 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -450 0 0 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} 2420 -390 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {The trim legs are placed behind the shunt switch, in parallel with Rp, so they act only in the attenuation state.} -600 -680 0 0 0.3 0.3 {}
T {Code c adds (-1.05 + 0.3 c) dB to the bit, and code 4 is the power-up code. The tail capacitor is the phase correction} -600 -660 0 0 0.3 0.3 {}
T {of A CMOS K-Band 6-bit Attenuator With Low Phase Imbalance for Phased Array Applications, Section II.A.} -600 -640 0 0 0.3 0.3 {}
