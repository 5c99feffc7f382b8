v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=det}
C {ipin.sym} 40 80 0 0 {name=p2 lab=tap}
C {ipin.sym} 40 120 0 0 {name=p3 lab=rep}
C {ipin.sym} 40 160 0 0 {name=p4 lab=hold}
C {ipin.sym} 40 200 0 0 {name=p5 lab=nulling}
C {ipin.sym} 40 240 0 0 {name=p6 lab=latch}
C {ipin.sym} 40 280 0 0 {name=p7 lab=cal_en}
C {opin.sym} 40 320 0 0 {name=p8 lab=cmp}
C {iopin.sym} 40 360 0 0 {name=p9 lab=VDD}
C {iopin.sym} 40 400 0 0 {name=p10 lab=VSS}
T {The clamps release at the falling edge of nulling and the hold tracks again at the next rising edge, so no delay orders them here. Only stage 1 carries the null input. Stages 2 and 3 sit after the first storage capacitors, and their own offsets are stored on Cs2h and Cs2d.} 240 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPce l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l1 lab=cal_b}
C {lab_pin.sym} 220 470 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 180 500 0 0 {name=l3 lab=cal_en}
C {lab_pin.sym} 220 500 0 0 {name=l4 lab=VDD}
T {minimum logic inverter} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MNce l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l5 lab=cal_b}
C {lab_pin.sym} 620 530 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 580 500 0 0 {name=l7 lab=cal_en}
C {lab_pin.sym} 620 500 0 0 {name=l8 lab=VSS}
T {half the pMOS width for even edges} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MPhead l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 0 {name=l9 lab=bias_top}
C {lab_pin.sym} 1020 470 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 980 500 0 0 {name=l11 lab=cal_b}
C {lab_pin.sym} 1020 500 0 0 {name=l12 lab=VDD}
T {header, opens the bias path when cal_en is low, wide so it drops little of the larger bias current} 1040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 500 0 0 {name=Rbias_top w=0.5u l=52u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 470 0 0 {name=l13 lab=bias_top}
C {lab_pin.sym} 1400 530 0 0 {name=l14 lab=vcm}
T {upper part of the bias resistor, its tap is vcm near 0.6 of VDD} 1440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 500 0 0 {name=Rbias_bot w=0.5u l=42u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 470 0 0 {name=l15 lab=vcm}
C {lab_pin.sym} 1800 530 0 0 {name=l16 lab=nbias}
T {lower part, about 13 uA into the mirror at typical. The tails' gates are about 1.2 pF, and the earlier 3 uA took over 150 ns after cal_en to charge them, which drifted the held tap through the first decisions} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=MNbias l=1u w=6.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 2220 530 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 2180 500 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 2220 500 0 0 {name=l20 lab=VSS}
T {long mirror diode, at the tails' current density} 2240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 500 0 0 {name=MNoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 470 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 2620 530 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 2580 500 0 0 {name=l23 lab=cal_b}
C {lab_pin.sym} 2620 500 0 0 {name=l24 lab=VSS}
T {pulls the mirror off when cal_en is low} 2640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 500 0 0 {name=Cvcm model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 470 0 0 {name=l25 lab=vcm}
C {lab_pin.sym} 3000 530 0 0 {name=l26 lab=VSS}
T {holds vcm against the clamp edges} 3040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MPtrk l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l27 lab=trk}
C {lab_pin.sym} 220 770 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 180 800 0 0 {name=l29 lab=hold}
C {lab_pin.sym} 220 800 0 0 {name=l30 lab=VDD}
T {trk = NOT hold, drives MNsw and the pMOS dummies} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNtrk l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l31 lab=trk}
C {lab_pin.sym} 620 830 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 580 800 0 0 {name=l33 lab=hold}
C {lab_pin.sym} 620 800 0 0 {name=l34 lab=VSS}
T {half the pMOS width for even edges} 640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MPhb l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l35 lab=hold_buf}
C {lab_pin.sym} 1020 770 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l37 lab=trk}
C {lab_pin.sym} 1020 800 0 0 {name=l38 lab=VDD}
T {hold_buf drives MPsw and the nMOS dummies} 1040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MNhb l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l39 lab=hold_buf}
C {lab_pin.sym} 1420 830 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1380 800 0 0 {name=l41 lab=trk}
C {lab_pin.sym} 1420 800 0 0 {name=l42 lab=VSS}
T {half the pMOS width for even edges} 1440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MNsw l=0.25u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l43 lab=tap}
C {lab_pin.sym} 1820 830 0 0 {name=l44 lab=held}
C {lab_pin.sym} 1780 800 0 0 {name=l45 lab=trk}
C {lab_pin.sym} 1820 800 0 0 {name=l46 lab=VSS}
T {wide enough that its charge follows the tap level as MPsw charge does, so the pedestal moves 1.6 uV per mV of tap instead of 8} 1840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 800 0 0 {name=MPsw l=0.25u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 830 0 0 {name=l47 lab=tap}
C {lab_pin.sym} 2220 770 0 0 {name=l48 lab=held}
C {lab_pin.sym} 2180 800 0 0 {name=l49 lab=hold_buf}
C {lab_pin.sym} 2220 800 0 0 {name=l50 lab=tap}
T {body on the tap lowers the threshold; 0.25 um for both switches closes the dead zone near 0.55 V at ss and -40 C} 2240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MNdum l=0.25u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 0 {name=l51 lab=held}
C {lab_pin.sym} 2620 830 0 0 {name=l52 lab=held}
C {lab_pin.sym} 2580 800 0 0 {name=l53 lab=hold_buf}
C {lab_pin.sym} 2620 800 0 0 {name=l54 lab=VSS}
T {half of MNsw, absorbs its charge on the held side} 2640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 800 0 0 {name=MPdum l=0.25u w=18.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 830 0 0 {name=l55 lab=held}
C {lab_pin.sym} 3020 770 0 0 {name=l56 lab=held}
C {lab_pin.sym} 2980 800 0 0 {name=l57 lab=trk}
C {lab_pin.sym} 3020 800 0 0 {name=l58 lab=tap}
T {0.58 of MPsw, the share of its charge that reaches 1.9 pF} 3040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MNdt l=0.25u w=19.2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l59 lab=tap}
C {lab_pin.sym} 220 1130 0 0 {name=l60 lab=tap}
C {lab_pin.sym} 180 1100 0 0 {name=l61 lab=hold_buf}
C {lab_pin.sym} 220 1100 0 0 {name=l62 lab=VSS}
T {0.4 of MNsw on the tap side, so det is not kicked through the divider} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MPdt l=0.25u w=13.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1130 0 0 {name=l63 lab=tap}
C {lab_pin.sym} 620 1070 0 0 {name=l64 lab=tap}
C {lab_pin.sym} 580 1100 0 0 {name=l65 lab=trk}
C {lab_pin.sym} 620 1100 0 0 {name=l66 lab=tap}
T {0.42 of MPsw on the tap side} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1100 0 0 {name=Chold model=cap_cmim w=35.6u l=35.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 0 {name=l67 lab=held}
C {lab_pin.sym} 1000 1130 0 0 {name=l68 lab=rep}
T {1.9 pF returned to rep; settles within 0.1% in the 25 ns that Ref tracks} 1040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1100 0 0 {name=Cwheld model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 0 {name=l69 lab=held}
C {lab_pin.sym} 1400 1130 0 0 {name=l70 lab=VSS}
T {wire estimate} 1440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1100 0 0 {name=Cwtap model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 0 {name=l71 lab=tap}
C {lab_pin.sym} 1800 1130 0 0 {name=l72 lab=VSS}
T {wire estimate} 1840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1100 0 0 {name=MPc1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1130 0 0 {name=l73 lab=clamp_b}
C {lab_pin.sym} 2220 1070 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 2180 1100 0 0 {name=l75 lab=nulling}
C {lab_pin.sym} 2220 1100 0 0 {name=l76 lab=VDD}
T {clamp_b = NOT nulling} 2240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1100 0 0 {name=MNc1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1070 0 0 {name=l77 lab=clamp_b}
C {lab_pin.sym} 2620 1130 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 2580 1100 0 0 {name=l79 lab=nulling}
C {lab_pin.sym} 2620 1100 0 0 {name=l80 lab=VSS}
T {half the pMOS width for even edges} 2640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1100 0 0 {name=MPc2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1130 0 0 {name=l81 lab=clamp}
C {lab_pin.sym} 3020 1070 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 2980 1100 0 0 {name=l83 lab=clamp_b}
C {lab_pin.sym} 3020 1100 0 0 {name=l84 lab=VDD}
T {clamp, also closes the band switches of stage 3} 3040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MNc2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l85 lab=clamp}
C {lab_pin.sym} 220 1430 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 180 1400 0 0 {name=l87 lab=clamp_b}
C {lab_pin.sym} 220 1400 0 0 {name=l88 lab=VSS}
T {half the pMOS width for even edges} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=M1h l=0.25u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l89 lab=o1h}
C {lab_pin.sym} 620 1430 0 0 {name=l90 lab=s1}
C {lab_pin.sym} 580 1400 0 0 {name=l91 lab=held}
C {lab_pin.sym} 620 1400 0 0 {name=l92 lab=VSS}
T {near weak inversion for gm, short so its gate cap moves the held node little} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=M1d l=0.25u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l93 lab=o1d}
C {lab_pin.sym} 1020 1430 0 0 {name=l94 lab=s1}
C {lab_pin.sym} 980 1400 0 0 {name=l95 lab=det}
C {lab_pin.sym} 1020 1400 0 0 {name=l96 lab=VSS}
T {matched half} 1040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1400 0 0 {name=R1h w=1u l=16u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1370 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1400 1430 0 0 {name=l98 lab=o1h}
T {about 0.42 V drop at 100 uA a side, leaves the input pair in saturation with det at 0.9 V at ss_cold} 1440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1400 0 0 {name=R1d w=1u l=16u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1370 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1800 1430 0 0 {name=l100 lab=o1d}
T {matched load} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1400 0 0 {name=M1t l=1u w=68u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 0 {name=l101 lab=s1}
C {lab_pin.sym} 2220 1430 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 2180 1400 0 0 {name=l103 lab=nbias}
C {lab_pin.sym} 2220 1400 0 0 {name=l104 lab=VSS}
T {tail near 150 uA at typical, since the gm of stage 1 and the storage pole set the noise stored at the release, long for output resistance} 2240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1400 0 0 {name=Cnh model=cap_cmim w=4.6u l=4.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1370 0 0 {name=l105 lab=held}
C {lab_pin.sym} 2600 1430 0 0 {name=l106 lab=o1d}
T {cancels the charge that M1h couples into held when det moves in Test, about 5% of det without it} 2640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1400 0 0 {name=Cnd model=cap_cmim w=4.6u l=4.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1370 0 0 {name=l107 lab=det}
C {lab_pin.sym} 3000 1430 0 0 {name=l108 lab=o1h}
T {matched, so both halves of stage 1 carry the same load} 3040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1700 0 0 {name=Cwdet model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 1670 0 0 {name=l109 lab=det}
C {lab_pin.sym} 200 1730 0 0 {name=l110 lab=VSS}
T {wire estimate to the detector} 240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1700 0 0 {name=Cwo1h model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 1670 0 0 {name=l111 lab=o1h}
C {lab_pin.sym} 600 1730 0 0 {name=l112 lab=VSS}
T {wire estimate} 640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1700 0 0 {name=Cwo1d model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 1670 0 0 {name=l113 lab=o1d}
C {lab_pin.sym} 1000 1730 0 0 {name=l114 lab=VSS}
T {wire estimate} 1040 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1700 0 0 {name=Cs1h model=cap_cmim w=15.7u l=15.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1670 0 0 {name=l115 lab=o1h}
C {lab_pin.sym} 1400 1730 0 0 {name=l116 lab=store_h}
T {with the low load a storage pole near 1.5 ns, so the pedestal settles to 0.2% in the 10 ns before the release} 1440 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1700 0 0 {name=Cs1d model=cap_cmim w=15.7u l=15.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1670 0 0 {name=l117 lab=o1d}
C {lab_pin.sym} 1800 1730 0 0 {name=l118 lab=store_d}
T {matched storage capacitor} 1840 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1700 0 0 {name=MNkh l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1670 0 0 {name=l119 lab=store_h}
C {lab_pin.sym} 2220 1730 0 0 {name=l120 lab=vcm}
C {lab_pin.sym} 2180 1700 0 0 {name=l121 lab=clamp}
C {lab_pin.sym} 2220 1700 0 0 {name=l122 lab=VSS}
T {clamp, small for little charge} 2240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1700 0 0 {name=MPkh l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1730 0 0 {name=l123 lab=store_h}
C {lab_pin.sym} 2620 1670 0 0 {name=l124 lab=vcm}
C {lab_pin.sym} 2580 1700 0 0 {name=l125 lab=clamp_b}
C {lab_pin.sym} 2620 1700 0 0 {name=l126 lab=VDD}
T {pMOS half of the clamp} 2640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1700 0 0 {name=MNkd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1670 0 0 {name=l127 lab=store_d}
C {lab_pin.sym} 3020 1730 0 0 {name=l128 lab=vcm}
C {lab_pin.sym} 2980 1700 0 0 {name=l129 lab=clamp}
C {lab_pin.sym} 3020 1700 0 0 {name=l130 lab=VSS}
T {matched clamp} 3040 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=MPkd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2030 0 0 {name=l131 lab=store_d}
C {lab_pin.sym} 220 1970 0 0 {name=l132 lab=vcm}
C {lab_pin.sym} 180 2000 0 0 {name=l133 lab=clamp_b}
C {lab_pin.sym} 220 2000 0 0 {name=l134 lab=VDD}
T {matched clamp} 240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2000 0 0 {name=Cwsth model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l135 lab=store_h}
C {lab_pin.sym} 600 2030 0 0 {name=l136 lab=VSS}
T {wire estimate} 640 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2000 0 0 {name=Cwstd model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 0 {name=l137 lab=store_d}
C {lab_pin.sym} 1000 2030 0 0 {name=l138 lab=VSS}
T {wire estimate} 1040 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2000 0 0 {name=M2h l=0.3u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 0 {name=l139 lab=o2h}
C {lab_pin.sym} 1420 2030 0 0 {name=l140 lab=s2}
C {lab_pin.sym} 1380 2000 0 0 {name=l141 lab=store_h}
C {lab_pin.sym} 1420 2000 0 0 {name=l142 lab=VSS}
T {its offset is stored on Cs2h and Cs2d} 1440 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=M2d l=0.3u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 0 {name=l143 lab=o2d}
C {lab_pin.sym} 1820 2030 0 0 {name=l144 lab=s2}
C {lab_pin.sym} 1780 2000 0 0 {name=l145 lab=store_d}
C {lab_pin.sym} 1820 2000 0 0 {name=l146 lab=VSS}
T {matched half} 1840 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 2000 0 0 {name=R2h w=0.5u l=75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1970 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 2200 2030 0 0 {name=l148 lab=o2h}
T {39 kOhm, about 0.33 V drop at typical} 2240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 2000 0 0 {name=R2d w=0.5u l=75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 1970 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 2600 2030 0 0 {name=l150 lab=o2d}
T {matched load} 2640 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2000 0 0 {name=M2t l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1970 0 0 {name=l151 lab=s2}
C {lab_pin.sym} 3020 2030 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 2980 2000 0 0 {name=l153 lab=nbias}
C {lab_pin.sym} 3020 2000 0 0 {name=l154 lab=VSS}
T {tail near 18 uA at typical} 3040 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2300 0 0 {name=Cn2h model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2270 0 0 {name=l155 lab=store_h}
C {lab_pin.sym} 200 2330 0 0 {name=l156 lab=o2d}
T {cancels the gate-drain charge of M2h, which the stage gain would multiply onto the storage divider} 240 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2300 0 0 {name=Cn2d model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2270 0 0 {name=l157 lab=store_d}
C {lab_pin.sym} 600 2330 0 0 {name=l158 lab=o2h}
T {matched} 640 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2300 0 0 {name=Cband model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2270 0 0 {name=l159 lab=o2h}
C {lab_pin.sym} 1000 2330 0 0 {name=l160 lab=o2d}
T {sets the band at the latch, 4.2 ns at typical and 5.2 ns at ss_hot} 1040 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2300 0 0 {name=Cwo2h model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 2270 0 0 {name=l161 lab=o2h}
C {lab_pin.sym} 1400 2330 0 0 {name=l162 lab=VSS}
T {wire estimate} 1440 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2300 0 0 {name=Cwo2d model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 2270 0 0 {name=l163 lab=o2d}
C {lab_pin.sym} 1800 2330 0 0 {name=l164 lab=VSS}
T {wire estimate} 1840 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2300 0 0 {name=Ma3h l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2270 0 0 {name=l165 lab=o3d}
C {lab_pin.sym} 2220 2330 0 0 {name=l166 lab=s3}
C {lab_pin.sym} 2180 2300 0 0 {name=l167 lab=o2h}
C {lab_pin.sym} 2220 2300 0 0 {name=l168 lab=VSS}
T {drains crossed so sa_h follows held} 2240 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2300 0 0 {name=Ma3d l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2270 0 0 {name=l169 lab=o3h}
C {lab_pin.sym} 2620 2330 0 0 {name=l170 lab=s3}
C {lab_pin.sym} 2580 2300 0 0 {name=l171 lab=o2d}
C {lab_pin.sym} 2620 2300 0 0 {name=l172 lab=VSS}
T {matched half} 2640 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 2300 0 0 {name=Ra3h w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 2270 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 3000 2330 0 0 {name=l174 lab=o3h}
T {100 kOhm, about 0.6 V drop at typical and a pole near 5 ns with Cs2h in Null} 3040 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2600 0 0 {name=Ra3d w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2570 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 200 2630 0 0 {name=l176 lab=o3d}
T {matched load} 240 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=Ma3t l=1u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 0 {name=l177 lab=s3}
C {lab_pin.sym} 620 2630 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 580 2600 0 0 {name=l179 lab=nbias}
C {lab_pin.sym} 620 2600 0 0 {name=l180 lab=VSS}
T {tail near 12 uA at typical} 640 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2600 0 0 {name=Cwo3h model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 2570 0 0 {name=l181 lab=o3h}
C {lab_pin.sym} 1000 2630 0 0 {name=l182 lab=VSS}
T {wire estimate} 1040 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2600 0 0 {name=Cwo3d model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 2570 0 0 {name=l183 lab=o3d}
C {lab_pin.sym} 1400 2630 0 0 {name=l184 lab=VSS}
T {wire estimate} 1440 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2600 0 0 {name=Cs2h model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2570 0 0 {name=l185 lab=o3h}
C {lab_pin.sym} 1800 2630 0 0 {name=l186 lab=sa_h}
T {40 fF, twice the StrongARM gate} 1840 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 2600 0 0 {name=Cs2d model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 2570 0 0 {name=l187 lab=o3d}
C {lab_pin.sym} 2200 2630 0 0 {name=l188 lab=sa_d}
T {matched storage capacitor} 2240 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2600 0 0 {name=MNch l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2570 0 0 {name=l189 lab=sa_h}
C {lab_pin.sym} 2620 2630 0 0 {name=l190 lab=vcm}
C {lab_pin.sym} 2580 2600 0 0 {name=l191 lab=clamp}
C {lab_pin.sym} 2620 2600 0 0 {name=l192 lab=VSS}
T {clamp, small for little charge} 2640 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2600 0 0 {name=MPch l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2630 0 0 {name=l193 lab=sa_h}
C {lab_pin.sym} 3020 2570 0 0 {name=l194 lab=vcm}
C {lab_pin.sym} 2980 2600 0 0 {name=l195 lab=clamp_b}
C {lab_pin.sym} 3020 2600 0 0 {name=l196 lab=VDD}
T {pMOS half of the clamp} 3040 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2900 0 0 {name=MNcd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2870 0 0 {name=l197 lab=sa_d}
C {lab_pin.sym} 220 2930 0 0 {name=l198 lab=vcm}
C {lab_pin.sym} 180 2900 0 0 {name=l199 lab=clamp}
C {lab_pin.sym} 220 2900 0 0 {name=l200 lab=VSS}
T {matched clamp} 240 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2900 0 0 {name=MPcd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2930 0 0 {name=l201 lab=sa_d}
C {lab_pin.sym} 620 2870 0 0 {name=l202 lab=vcm}
C {lab_pin.sym} 580 2900 0 0 {name=l203 lab=clamp_b}
C {lab_pin.sym} 620 2900 0 0 {name=l204 lab=VDD}
T {matched clamp} 640 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2900 0 0 {name=Cwsah model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 2870 0 0 {name=l205 lab=sa_h}
C {lab_pin.sym} 1000 2930 0 0 {name=l206 lab=VSS}
T {wire estimate} 1040 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2900 0 0 {name=Cwsad model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 2870 0 0 {name=l207 lab=sa_d}
C {lab_pin.sym} 1400 2930 0 0 {name=l208 lab=VSS}
T {wire estimate} 1440 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2900 0 0 {name=MPl1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2930 0 0 {name=l209 lab=latch_b}
C {lab_pin.sym} 1820 2870 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 1780 2900 0 0 {name=l211 lab=latch}
C {lab_pin.sym} 1820 2900 0 0 {name=l212 lab=VDD}
T {first stage of the latch clock driver} 1840 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2900 0 0 {name=MNl1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2870 0 0 {name=l213 lab=latch_b}
C {lab_pin.sym} 2220 2930 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 2180 2900 0 0 {name=l215 lab=latch}
C {lab_pin.sym} 2220 2900 0 0 {name=l216 lab=VSS}
T {half the pMOS width for even edges} 2240 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2900 0 0 {name=MPl2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2930 0 0 {name=l217 lab=clock}
C {lab_pin.sym} 2620 2870 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 2580 2900 0 0 {name=l219 lab=latch_b}
C {lab_pin.sym} 2620 2900 0 0 {name=l220 lab=VDD}
T {clock of the StrongARM tail and reset devices} 2640 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2900 0 0 {name=MNl2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2870 0 0 {name=l221 lab=clock}
C {lab_pin.sym} 3020 2930 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 2980 2900 0 0 {name=l223 lab=latch_b}
C {lab_pin.sym} 3020 2900 0 0 {name=l224 lab=VSS}
T {half the pMOS width for even edges} 3040 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3200 0 0 {name=M3t l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3170 0 0 {name=l225 lab=sa_tail}
C {lab_pin.sym} 220 3230 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 180 3200 0 0 {name=l227 lab=clock}
C {lab_pin.sym} 220 3200 0 0 {name=l228 lab=VSS}
T {tail switch, fast regeneration} 240 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3200 0 0 {name=M3h l=0.25u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=l229 lab=x_h}
C {lab_pin.sym} 620 3230 0 0 {name=l230 lab=sa_tail}
C {lab_pin.sym} 580 3200 0 0 {name=l231 lab=sa_h}
C {lab_pin.sym} 620 3200 0 0 {name=l232 lab=VSS}
T {4 um2 each, its offset is divided by the preamplifier gain} 640 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3200 0 0 {name=M3d l=0.25u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 0 {name=l233 lab=x_d}
C {lab_pin.sym} 1020 3230 0 0 {name=l234 lab=sa_tail}
C {lab_pin.sym} 980 3200 0 0 {name=l235 lab=sa_d}
C {lab_pin.sym} 1020 3200 0 0 {name=l236 lab=VSS}
T {matched half} 1040 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3200 0 0 {name=M4h l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3170 0 0 {name=l237 lab=out_h}
C {lab_pin.sym} 1420 3230 0 0 {name=l238 lab=x_h}
C {lab_pin.sym} 1380 3200 0 0 {name=l239 lab=out_d}
C {lab_pin.sym} 1420 3200 0 0 {name=l240 lab=VSS}
T {cross-coupled nMOS, long against latch offset} 1440 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3200 0 0 {name=M4d l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3170 0 0 {name=l241 lab=out_d}
C {lab_pin.sym} 1820 3230 0 0 {name=l242 lab=x_d}
C {lab_pin.sym} 1780 3200 0 0 {name=l243 lab=out_h}
C {lab_pin.sym} 1820 3200 0 0 {name=l244 lab=VSS}
T {cross-coupled nMOS, matched} 1840 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 3200 0 0 {name=M5h l=0.25u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3230 0 0 {name=l245 lab=out_h}
C {lab_pin.sym} 2220 3170 0 0 {name=l246 lab=VDD}
C {lab_pin.sym} 2180 3200 0 0 {name=l247 lab=out_d}
C {lab_pin.sym} 2220 3200 0 0 {name=l248 lab=VDD}
T {cross-coupled pMOS, sized for latch offset} 2240 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3200 0 0 {name=M5d l=0.25u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 3230 0 0 {name=l249 lab=out_d}
C {lab_pin.sym} 2620 3170 0 0 {name=l250 lab=VDD}
C {lab_pin.sym} 2580 3200 0 0 {name=l251 lab=out_h}
C {lab_pin.sym} 2620 3200 0 0 {name=l252 lab=VDD}
T {cross-coupled pMOS, matched} 2640 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 3200 0 0 {name=M6h l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 3230 0 0 {name=l253 lab=out_h}
C {lab_pin.sym} 3020 3170 0 0 {name=l254 lab=VDD}
C {lab_pin.sym} 2980 3200 0 0 {name=l255 lab=clock}
C {lab_pin.sym} 3020 3200 0 0 {name=l256 lab=VDD}
T {output reset} 3040 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3500 0 0 {name=M6d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3530 0 0 {name=l257 lab=out_d}
C {lab_pin.sym} 220 3470 0 0 {name=l258 lab=VDD}
C {lab_pin.sym} 180 3500 0 0 {name=l259 lab=clock}
C {lab_pin.sym} 220 3500 0 0 {name=l260 lab=VDD}
T {output reset} 240 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3500 0 0 {name=M7h l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3530 0 0 {name=l261 lab=x_h}
C {lab_pin.sym} 620 3470 0 0 {name=l262 lab=VDD}
C {lab_pin.sym} 580 3500 0 0 {name=l263 lab=clock}
C {lab_pin.sym} 620 3500 0 0 {name=l264 lab=VDD}
T {internal reset removes memory} 640 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3500 0 0 {name=M7d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3530 0 0 {name=l265 lab=x_d}
C {lab_pin.sym} 1020 3470 0 0 {name=l266 lab=VDD}
C {lab_pin.sym} 980 3500 0 0 {name=l267 lab=clock}
C {lab_pin.sym} 1020 3500 0 0 {name=l268 lab=VDD}
T {internal reset removes memory} 1040 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3500 0 0 {name=MPo l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3530 0 0 {name=l269 lab=cmp}
C {lab_pin.sym} 1420 3470 0 0 {name=l270 lab=VDD}
C {lab_pin.sym} 1380 3500 0 0 {name=l271 lab=out_h}
C {lab_pin.sym} 1420 3500 0 0 {name=l272 lab=VDD}
T {output inverter to the logic, cmp high when out_h falls} 1440 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3500 0 0 {name=MNo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3470 0 0 {name=l273 lab=cmp}
C {lab_pin.sym} 1820 3530 0 0 {name=l274 lab=VSS}
C {lab_pin.sym} 1780 3500 0 0 {name=l275 lab=out_h}
C {lab_pin.sym} 1820 3500 0 0 {name=l276 lab=VSS}
T {half the pMOS width for even edges} 1840 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 3500 0 0 {name=MPm l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3530 0 0 {name=l277 lab=out_d_b}
C {lab_pin.sym} 2220 3470 0 0 {name=l278 lab=VDD}
C {lab_pin.sym} 2180 3500 0 0 {name=l279 lab=out_d}
C {lab_pin.sym} 2220 3500 0 0 {name=l280 lab=VDD}
T {same inverter on out_d, so both StrongARM outputs carry the same load} 2240 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 3500 0 0 {name=MNm l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 3470 0 0 {name=l281 lab=out_d_b}
C {lab_pin.sym} 2620 3530 0 0 {name=l282 lab=VSS}
C {lab_pin.sym} 2580 3500 0 0 {name=l283 lab=out_d}
C {lab_pin.sym} 2620 3500 0 0 {name=l284 lab=VSS}
T {matches MNo} 2640 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 3500 0 0 {name=Cwload model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 3470 0 0 {name=l285 lab=out_d_b}
C {lab_pin.sym} 3000 3530 0 0 {name=l286 lab=VSS}
T {the load that the logic and its wire put on cmp, without which the StrongARM trips 2 mV high} 3040 3440 0 0 0.2 0.2 {}
