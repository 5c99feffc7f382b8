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
T {nulling keeps the clamps on until the hold tracks again at the end of its Null window, so the preamplifier has 10 ns to carry the hold pedestal into the storage capacitors before they float. nulling and hold fall at the same clock edge; the two gates to the clamps against the nine to the hold switch make the clamps release first.} 240 40 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MPhead l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 0 {name=l9 lab=bias_top}
C {lab_pin.sym} 1020 470 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 980 500 0 0 {name=l11 lab=cal_b}
C {lab_pin.sym} 1020 500 0 0 {name=l12 lab=VDD}
T {header, opens the bias and vcm paths when cal_en is low} 1040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 500 0 0 {name=Rbias w=0.5u l=230u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 470 0 0 {name=l13 lab=bias_top}
C {lab_pin.sym} 1400 530 0 0 {name=l14 lab=nbias}
T {about 9 uA into the mirror at typical} 1440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MNbias l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 1820 530 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1780 500 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 1820 500 0 0 {name=l18 lab=VSS}
T {long mirror diode, the tails copy it} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=MNoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 2220 530 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 2180 500 0 0 {name=l21 lab=cal_b}
C {lab_pin.sym} 2220 500 0 0 {name=l22 lab=VSS}
T {pulls the mirror off when cal_en is low} 2240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 500 0 0 {name=Rvcm_top w=0.5u l=400u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 470 0 0 {name=l23 lab=bias_top}
C {lab_pin.sym} 2600 530 0 0 {name=l24 lab=vcm}
T {vcm near 0.6 of VDD at about 2 uA} 2640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 500 0 0 {name=Rvcm_bot w=0.5u l=600u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 470 0 0 {name=l25 lab=vcm}
C {lab_pin.sym} 3000 530 0 0 {name=l26 lab=VSS}
T {lower leg of the vcm divider} 3040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=Cvcm model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l27 lab=vcm}
C {lab_pin.sym} 200 830 0 0 {name=l28 lab=VSS}
T {holds vcm against the clamp edges} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPh1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l29 lab=hd1}
C {lab_pin.sym} 620 770 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l31 lab=hold}
C {lab_pin.sym} 620 800 0 0 {name=l32 lab=VDD}
T {delay stage, the hold closes after the clamps release} 640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MNh1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l33 lab=hd1}
C {lab_pin.sym} 1020 830 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l35 lab=hold}
C {lab_pin.sym} 1020 800 0 0 {name=l36 lab=VSS}
T {half the pMOS width for even edges} 1040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MPh2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l37 lab=hd2}
C {lab_pin.sym} 1420 770 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1380 800 0 0 {name=l39 lab=hd1}
C {lab_pin.sym} 1420 800 0 0 {name=l40 lab=VDD}
T {delay stage} 1440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MNh2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l41 lab=hd2}
C {lab_pin.sym} 1820 830 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1780 800 0 0 {name=l43 lab=hd1}
C {lab_pin.sym} 1820 800 0 0 {name=l44 lab=VSS}
T {half the pMOS width for even edges} 1840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 800 0 0 {name=MPh3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 830 0 0 {name=l45 lab=hd3}
C {lab_pin.sym} 2220 770 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 2180 800 0 0 {name=l47 lab=hd2}
C {lab_pin.sym} 2220 800 0 0 {name=l48 lab=VDD}
T {delay stage} 2240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MNh3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 0 {name=l49 lab=hd3}
C {lab_pin.sym} 2620 830 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 2580 800 0 0 {name=l51 lab=hd2}
C {lab_pin.sym} 2620 800 0 0 {name=l52 lab=VSS}
T {half the pMOS width for even edges} 2640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 800 0 0 {name=MPh4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 830 0 0 {name=l53 lab=hd4}
C {lab_pin.sym} 3020 770 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 2980 800 0 0 {name=l55 lab=hd3}
C {lab_pin.sym} 3020 800 0 0 {name=l56 lab=VDD}
T {delay stage} 3040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MNh4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l57 lab=hd4}
C {lab_pin.sym} 220 1130 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 180 1100 0 0 {name=l59 lab=hd3}
C {lab_pin.sym} 220 1100 0 0 {name=l60 lab=VSS}
T {half the pMOS width for even edges} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MPh5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1130 0 0 {name=l61 lab=hd5}
C {lab_pin.sym} 620 1070 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 580 1100 0 0 {name=l63 lab=hd4}
C {lab_pin.sym} 620 1100 0 0 {name=l64 lab=VDD}
T {delay stage} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=MNh5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l65 lab=hd5}
C {lab_pin.sym} 1020 1130 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 980 1100 0 0 {name=l67 lab=hd4}
C {lab_pin.sym} 1020 1100 0 0 {name=l68 lab=VSS}
T {half the pMOS width for even edges} 1040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MPh5a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1130 0 0 {name=l69 lab=hd5a}
C {lab_pin.sym} 1420 1070 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1380 1100 0 0 {name=l71 lab=hd5}
C {lab_pin.sym} 1420 1100 0 0 {name=l72 lab=VDD}
T {delay stage} 1440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MNh5a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l73 lab=hd5a}
C {lab_pin.sym} 1820 1130 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1780 1100 0 0 {name=l75 lab=hd5}
C {lab_pin.sym} 1820 1100 0 0 {name=l76 lab=VSS}
T {half the pMOS width for even edges} 1840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1100 0 0 {name=MPh5b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1130 0 0 {name=l77 lab=hd5b}
C {lab_pin.sym} 2220 1070 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 2180 1100 0 0 {name=l79 lab=hd5a}
C {lab_pin.sym} 2220 1100 0 0 {name=l80 lab=VDD}
T {delay stage} 2240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1100 0 0 {name=MNh5b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1070 0 0 {name=l81 lab=hd5b}
C {lab_pin.sym} 2620 1130 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 2580 1100 0 0 {name=l83 lab=hd5a}
C {lab_pin.sym} 2620 1100 0 0 {name=l84 lab=VSS}
T {half the pMOS width for even edges} 2640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1100 0 0 {name=MPh6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1130 0 0 {name=l85 lab=hd6}
C {lab_pin.sym} 3020 1070 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 2980 1100 0 0 {name=l87 lab=hd5b}
C {lab_pin.sym} 3020 1100 0 0 {name=l88 lab=VDD}
T {taper toward the switch drivers} 3040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MNh6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l89 lab=hd6}
C {lab_pin.sym} 220 1430 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 180 1400 0 0 {name=l91 lab=hd5b}
C {lab_pin.sym} 220 1400 0 0 {name=l92 lab=VSS}
T {half the pMOS width for even edges} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MPh7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1430 0 0 {name=l93 lab=trk}
C {lab_pin.sym} 620 1370 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 580 1400 0 0 {name=l95 lab=hd6}
C {lab_pin.sym} 620 1400 0 0 {name=l96 lab=VDD}
T {drives the nMOS switch, low when the tap is held} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MNh7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l97 lab=trk}
C {lab_pin.sym} 1020 1430 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 980 1400 0 0 {name=l99 lab=hd6}
C {lab_pin.sym} 1020 1400 0 0 {name=l100 lab=VSS}
T {half the pMOS width for even edges} 1040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MPh8 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1430 0 0 {name=l101 lab=hold_buf}
C {lab_pin.sym} 1420 1370 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1380 1400 0 0 {name=l103 lab=trk}
C {lab_pin.sym} 1420 1400 0 0 {name=l104 lab=VDD}
T {drives the wider pMOS switch} 1440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MNh8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l105 lab=hold_buf}
C {lab_pin.sym} 1820 1430 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1780 1400 0 0 {name=l107 lab=trk}
C {lab_pin.sym} 1820 1400 0 0 {name=l108 lab=VSS}
T {half the pMOS width for even edges} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1400 0 0 {name=MPh9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1430 0 0 {name=l109 lab=dum_p}
C {lab_pin.sym} 2220 1370 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 2180 1400 0 0 {name=l111 lab=hold_buf}
C {lab_pin.sym} 2220 1400 0 0 {name=l112 lab=VDD}
T {turns the pMOS dummies on after both switches open} 2240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1400 0 0 {name=MNh9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 0 {name=l113 lab=dum_p}
C {lab_pin.sym} 2620 1430 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 2580 1400 0 0 {name=l115 lab=hold_buf}
C {lab_pin.sym} 2620 1400 0 0 {name=l116 lab=VSS}
T {half the pMOS width for even edges} 2640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1400 0 0 {name=MPh10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1430 0 0 {name=l117 lab=dum_n}
C {lab_pin.sym} 3020 1370 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 2980 1400 0 0 {name=l119 lab=dum_p}
C {lab_pin.sym} 3020 1400 0 0 {name=l120 lab=VDD}
T {turns the nMOS dummies on last} 3040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1700 0 0 {name=MNh10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 0 {name=l121 lab=dum_n}
C {lab_pin.sym} 220 1730 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 180 1700 0 0 {name=l123 lab=dum_p}
C {lab_pin.sym} 220 1700 0 0 {name=l124 lab=VSS}
T {half the pMOS width for even edges} 240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1700 0 0 {name=MNsw l=0.25u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 0 {name=l125 lab=tap}
C {lab_pin.sym} 620 1730 0 0 {name=l126 lab=held}
C {lab_pin.sym} 580 1700 0 0 {name=l127 lab=trk}
C {lab_pin.sym} 620 1700 0 0 {name=l128 lab=VSS}
T {0.25 um for a lower threshold, which closes the dead zone near 0.55 V at ss and -40 C} 640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1700 0 0 {name=MPsw l=0.25u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1730 0 0 {name=l129 lab=tap}
C {lab_pin.sym} 1020 1670 0 0 {name=l130 lab=held}
C {lab_pin.sym} 980 1700 0 0 {name=l131 lab=hold_buf}
C {lab_pin.sym} 1020 1700 0 0 {name=l132 lab=tap}
T {body on the tap lowers the threshold; with MNsw under 0.45 kOhm over 0.55 to 0.9 V} 1040 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1700 0 0 {name=MNdum l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 0 {name=l133 lab=held}
C {lab_pin.sym} 1420 1730 0 0 {name=l134 lab=held}
C {lab_pin.sym} 1380 1700 0 0 {name=l135 lab=dum_n}
C {lab_pin.sym} 1420 1700 0 0 {name=l136 lab=VSS}
T {half of MNsw, absorbs its charge on the held side} 1440 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1700 0 0 {name=MPdum l=0.25u w=18.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 0 {name=l137 lab=held}
C {lab_pin.sym} 1820 1670 0 0 {name=l138 lab=held}
C {lab_pin.sym} 1780 1700 0 0 {name=l139 lab=dum_p}
C {lab_pin.sym} 1820 1700 0 0 {name=l140 lab=tap}
T {0.58 of MPsw, the share of its charge that reaches 1.9 pF} 1840 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1700 0 0 {name=MNdt l=0.25u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1670 0 0 {name=l141 lab=tap}
C {lab_pin.sym} 2220 1730 0 0 {name=l142 lab=tap}
C {lab_pin.sym} 2180 1700 0 0 {name=l143 lab=dum_n}
C {lab_pin.sym} 2220 1700 0 0 {name=l144 lab=VSS}
T {0.4 of MNsw on the tap side, so det is not kicked through the divider} 2240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1700 0 0 {name=MPdt l=0.25u w=13.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1730 0 0 {name=l145 lab=tap}
C {lab_pin.sym} 2620 1670 0 0 {name=l146 lab=tap}
C {lab_pin.sym} 2580 1700 0 0 {name=l147 lab=dum_p}
C {lab_pin.sym} 2620 1700 0 0 {name=l148 lab=tap}
T {0.42 of MPsw on the tap side} 2640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1700 0 0 {name=Chold model=cap_cmim w=35.6u l=35.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1670 0 0 {name=l149 lab=held}
C {lab_pin.sym} 3000 1730 0 0 {name=l150 lab=rep}
T {1.9 pF returned to rep; settles within 0.1% in the 25 ns that Null tracks} 3040 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 2000 0 0 {name=Cwheld model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1970 0 0 {name=l151 lab=held}
C {lab_pin.sym} 200 2030 0 0 {name=l152 lab=VSS}
T {wire estimate} 240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2000 0 0 {name=Cwtap model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l153 lab=tap}
C {lab_pin.sym} 600 2030 0 0 {name=l154 lab=VSS}
T {wire estimate} 640 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2900 0 0 {name=MPc1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2930 0 0 {name=l251 lab=clamp_b}
C {lab_pin.sym} 1020 2870 0 0 {name=l252 lab=VDD}
C {lab_pin.sym} 980 2900 0 0 {name=l253 lab=nulling}
C {lab_pin.sym} 1020 2900 0 0 {name=l254 lab=VDD}
T {minimum logic inverter, clamp_b = NOT nulling} 1040 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2900 0 0 {name=MNc1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2870 0 0 {name=l263 lab=clamp_b}
C {lab_pin.sym} 2220 2930 0 0 {name=l264 lab=VSS}
C {lab_pin.sym} 2180 2900 0 0 {name=l265 lab=nulling}
C {lab_pin.sym} 2220 2900 0 0 {name=l266 lab=VSS}
T {half the pMOS width for even edges} 2240 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3200 0 0 {name=MPc4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3230 0 0 {name=l275 lab=clamp}
C {lab_pin.sym} 220 3170 0 0 {name=l276 lab=VDD}
C {lab_pin.sym} 180 3200 0 0 {name=l277 lab=clamp_b}
C {lab_pin.sym} 220 3200 0 0 {name=l278 lab=VDD}
T {minimum logic inverter} 240 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3200 0 0 {name=MNc4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=l279 lab=clamp}
C {lab_pin.sym} 620 3230 0 0 {name=l280 lab=VSS}
C {lab_pin.sym} 580 3200 0 0 {name=l281 lab=clamp_b}
C {lab_pin.sym} 620 3200 0 0 {name=l282 lab=VSS}
T {half the pMOS width for even edges} 640 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3200 0 0 {name=M1h l=0.25u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 0 {name=l283 lab=o1h}
C {lab_pin.sym} 1020 3230 0 0 {name=l284 lab=s1}
C {lab_pin.sym} 980 3200 0 0 {name=l285 lab=held}
C {lab_pin.sym} 1020 3200 0 0 {name=l286 lab=VSS}
T {weak inversion for gm at about 38 uA, short so its gate cap moves the held node little} 1040 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3200 0 0 {name=M1d l=0.25u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3170 0 0 {name=l287 lab=o1d}
C {lab_pin.sym} 1420 3230 0 0 {name=l288 lab=s1}
C {lab_pin.sym} 1380 3200 0 0 {name=l289 lab=det}
C {lab_pin.sym} 1420 3200 0 0 {name=l290 lab=VSS}
T {matched half} 1440 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 3200 0 0 {name=R1h w=1u l=43u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 3170 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 1800 3230 0 0 {name=l292 lab=o1h}
T {about 0.4 V drop, leaves the input pair in saturation at 0.9 V and 1.08 V} 1840 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 3200 0 0 {name=R1d w=1u l=43u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 3170 0 0 {name=l293 lab=VDD}
C {lab_pin.sym} 2200 3230 0 0 {name=l294 lab=o1d}
T {matched load} 2240 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 3200 0 0 {name=M1t l=1u w=35u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 3170 0 0 {name=l295 lab=s1}
C {lab_pin.sym} 2620 3230 0 0 {name=l296 lab=VSS}
C {lab_pin.sym} 2580 3200 0 0 {name=l297 lab=nbias}
C {lab_pin.sym} 2620 3200 0 0 {name=l298 lab=VSS}
T {tail near 75 uA, long for output resistance} 2640 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 3200 0 0 {name=Cwdet model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 3170 0 0 {name=l299 lab=det}
C {lab_pin.sym} 3000 3230 0 0 {name=l300 lab=VSS}
T {wire estimate to the detector} 3040 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3500 0 0 {name=M2h l=0.4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3470 0 0 {name=l301 lab=o2h}
C {lab_pin.sym} 220 3530 0 0 {name=l302 lab=s2}
C {lab_pin.sym} 180 3500 0 0 {name=l303 lab=o1h}
C {lab_pin.sym} 220 3500 0 0 {name=l304 lab=VSS}
T {small gate keeps stage 1 fast; its offset is stored} 240 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3500 0 0 {name=M2d l=0.4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3470 0 0 {name=l305 lab=o2d}
C {lab_pin.sym} 620 3530 0 0 {name=l306 lab=s2}
C {lab_pin.sym} 580 3500 0 0 {name=l307 lab=o1d}
C {lab_pin.sym} 620 3500 0 0 {name=l308 lab=VSS}
T {matched half} 640 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 3500 0 0 {name=R2h w=1u l=115u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 3470 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} 1000 3530 0 0 {name=l310 lab=o2h}
T {30 kOhm, with the storage capacitor a 4.5 ns pole in Null} 1040 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 3500 0 0 {name=R2d w=1u l=115u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 3470 0 0 {name=l311 lab=VDD}
C {lab_pin.sym} 1400 3530 0 0 {name=l312 lab=o2d}
T {matched load} 1440 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3500 0 0 {name=M2t l=1u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3470 0 0 {name=l313 lab=s2}
C {lab_pin.sym} 1820 3530 0 0 {name=l314 lab=VSS}
C {lab_pin.sym} 1780 3500 0 0 {name=l315 lab=nbias}
C {lab_pin.sym} 1820 3500 0 0 {name=l316 lab=VSS}
T {tail near 18 uA} 1840 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 3500 0 0 {name=Cband_h model=cap_cmim w=4.6u l=4.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 3470 0 0 {name=l317 lab=o2h}
C {lab_pin.sym} 2200 3530 0 0 {name=l318 lab=band_h}
T {with Cband_d gives outside Null the 4.5 ns band that Cs gives in Null} 2240 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3500 0 0 {name=MPband_h l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 3530 0 0 {name=l319 lab=band_h}
C {lab_pin.sym} 2620 3470 0 0 {name=l320 lab=o2d}
C {lab_pin.sym} 2580 3500 0 0 {name=l321 lab=band_g}
C {lab_pin.sym} 2620 3500 0 0 {name=l322 lab=VDD}
T {wide, its resistance adds noise across the outputs} 2640 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 3500 0 0 {name=Cband_d model=cap_cmim w=4.6u l=4.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 3470 0 0 {name=l323 lab=o2d}
C {lab_pin.sym} 3000 3530 0 0 {name=l324 lab=band_d}
T {crossed twin, so both outputs see the same load when the StrongARM kicks back} 3040 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3800 0 0 {name=MPband_d l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3830 0 0 {name=l325 lab=band_d}
C {lab_pin.sym} 220 3770 0 0 {name=l326 lab=o2h}
C {lab_pin.sym} 180 3800 0 0 {name=l327 lab=band_g}
C {lab_pin.sym} 220 3800 0 0 {name=l328 lab=VDD}
T {matched switch} 240 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3800 0 0 {name=MPbd1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3830 0 0 {name=l329 lab=band_b}
C {lab_pin.sym} 620 3770 0 0 {name=l330 lab=VDD}
C {lab_pin.sym} 580 3800 0 0 {name=l331 lab=clamp}
C {lab_pin.sym} 620 3800 0 0 {name=l332 lab=VDD}
T {connects the band capacitor two gates after the clamps release} 640 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3800 0 0 {name=MNbd1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3770 0 0 {name=l333 lab=band_b}
C {lab_pin.sym} 1020 3830 0 0 {name=l334 lab=VSS}
C {lab_pin.sym} 980 3800 0 0 {name=l335 lab=clamp}
C {lab_pin.sym} 1020 3800 0 0 {name=l336 lab=VSS}
T {half the pMOS width for even edges} 1040 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3800 0 0 {name=MPbd2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3830 0 0 {name=l337 lab=band_g}
C {lab_pin.sym} 1420 3770 0 0 {name=l338 lab=VDD}
C {lab_pin.sym} 1380 3800 0 0 {name=l339 lab=band_b}
C {lab_pin.sym} 1420 3800 0 0 {name=l340 lab=VDD}
T {second delay stage} 1440 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3800 0 0 {name=MNbd2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3770 0 0 {name=l341 lab=band_g}
C {lab_pin.sym} 1820 3830 0 0 {name=l342 lab=VSS}
C {lab_pin.sym} 1780 3800 0 0 {name=l343 lab=band_b}
C {lab_pin.sym} 1820 3800 0 0 {name=l344 lab=VSS}
T {half the pMOS width for even edges} 1840 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 3800 0 0 {name=Cwo2h model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2200 3770 0 0 {name=l345 lab=o2h}
C {lab_pin.sym} 2200 3830 0 0 {name=l346 lab=VSS}
T {wire estimate} 2240 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 3800 0 0 {name=Cwo2d model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2600 3770 0 0 {name=l347 lab=o2d}
C {lab_pin.sym} 2600 3830 0 0 {name=l348 lab=VSS}
T {wire estimate} 2640 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 3800 0 0 {name=Csh model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 3770 0 0 {name=l349 lab=o2h}
C {lab_pin.sym} 3000 3830 0 0 {name=l350 lab=sa_h}
T {0.12 pF, three times the StrongARM gate, small for the Null pole} 3040 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 4100 0 0 {name=Csd model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 200 4070 0 0 {name=l351 lab=o2d}
C {lab_pin.sym} 200 4130 0 0 {name=l352 lab=sa_d}
T {matched storage capacitor} 240 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4100 0 0 {name=MNch l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4070 0 0 {name=l353 lab=sa_h}
C {lab_pin.sym} 620 4130 0 0 {name=l354 lab=vcm}
C {lab_pin.sym} 580 4100 0 0 {name=l355 lab=clamp}
C {lab_pin.sym} 620 4100 0 0 {name=l356 lab=VSS}
T {clamp, small for little charge} 640 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4100 0 0 {name=MPch l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 4130 0 0 {name=l357 lab=sa_h}
C {lab_pin.sym} 1020 4070 0 0 {name=l358 lab=vcm}
C {lab_pin.sym} 980 4100 0 0 {name=l359 lab=clamp_b}
C {lab_pin.sym} 1020 4100 0 0 {name=l360 lab=VDD}
T {pMOS half of the clamp} 1040 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4100 0 0 {name=MNcd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4070 0 0 {name=l361 lab=sa_d}
C {lab_pin.sym} 1420 4130 0 0 {name=l362 lab=vcm}
C {lab_pin.sym} 1380 4100 0 0 {name=l363 lab=clamp}
C {lab_pin.sym} 1420 4100 0 0 {name=l364 lab=VSS}
T {matched clamp} 1440 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4100 0 0 {name=MPcd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4130 0 0 {name=l365 lab=sa_d}
C {lab_pin.sym} 1820 4070 0 0 {name=l366 lab=vcm}
C {lab_pin.sym} 1780 4100 0 0 {name=l367 lab=clamp_b}
C {lab_pin.sym} 1820 4100 0 0 {name=l368 lab=VDD}
T {matched clamp} 1840 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 4100 0 0 {name=MPl1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 4130 0 0 {name=l369 lab=latch_b}
C {lab_pin.sym} 2220 4070 0 0 {name=l370 lab=VDD}
C {lab_pin.sym} 2180 4100 0 0 {name=l371 lab=latch}
C {lab_pin.sym} 2220 4100 0 0 {name=l372 lab=VDD}
T {first stage of the latch clock driver} 2240 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 4100 0 0 {name=MNl1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 4070 0 0 {name=l373 lab=latch_b}
C {lab_pin.sym} 2620 4130 0 0 {name=l374 lab=VSS}
C {lab_pin.sym} 2580 4100 0 0 {name=l375 lab=latch}
C {lab_pin.sym} 2620 4100 0 0 {name=l376 lab=VSS}
T {half the pMOS width for even edges} 2640 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 4100 0 0 {name=MPl2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 4130 0 0 {name=l377 lab=clock}
C {lab_pin.sym} 3020 4070 0 0 {name=l378 lab=VDD}
C {lab_pin.sym} 2980 4100 0 0 {name=l379 lab=latch_b}
C {lab_pin.sym} 3020 4100 0 0 {name=l380 lab=VDD}
T {clock of the StrongARM tail and reset devices} 3040 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4400 0 0 {name=MNl2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4370 0 0 {name=l381 lab=clock}
C {lab_pin.sym} 220 4430 0 0 {name=l382 lab=VSS}
C {lab_pin.sym} 180 4400 0 0 {name=l383 lab=latch_b}
C {lab_pin.sym} 220 4400 0 0 {name=l384 lab=VSS}
T {half the pMOS width for even edges} 240 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4400 0 0 {name=M3t l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4370 0 0 {name=l385 lab=sa_tail}
C {lab_pin.sym} 620 4430 0 0 {name=l386 lab=VSS}
C {lab_pin.sym} 580 4400 0 0 {name=l387 lab=clock}
C {lab_pin.sym} 620 4400 0 0 {name=l388 lab=VSS}
T {tail switch, fast regeneration} 640 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4400 0 0 {name=M3h l=0.25u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4370 0 0 {name=l389 lab=x_h}
C {lab_pin.sym} 1020 4430 0 0 {name=l390 lab=sa_tail}
C {lab_pin.sym} 980 4400 0 0 {name=l391 lab=sa_h}
C {lab_pin.sym} 1020 4400 0 0 {name=l392 lab=VSS}
T {4 um2 each, its offset is divided by the preamplifier gain} 1040 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4400 0 0 {name=M3d l=0.25u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4370 0 0 {name=l393 lab=x_d}
C {lab_pin.sym} 1420 4430 0 0 {name=l394 lab=sa_tail}
C {lab_pin.sym} 1380 4400 0 0 {name=l395 lab=sa_d}
C {lab_pin.sym} 1420 4400 0 0 {name=l396 lab=VSS}
T {matched half} 1440 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4400 0 0 {name=M4h l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4370 0 0 {name=l397 lab=out_h}
C {lab_pin.sym} 1820 4430 0 0 {name=l398 lab=x_h}
C {lab_pin.sym} 1780 4400 0 0 {name=l399 lab=out_d}
C {lab_pin.sym} 1820 4400 0 0 {name=l400 lab=VSS}
T {cross-coupled nMOS, long against latch offset} 1840 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 4400 0 0 {name=M4d l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 4370 0 0 {name=l401 lab=out_d}
C {lab_pin.sym} 2220 4430 0 0 {name=l402 lab=x_d}
C {lab_pin.sym} 2180 4400 0 0 {name=l403 lab=out_h}
C {lab_pin.sym} 2220 4400 0 0 {name=l404 lab=VSS}
T {cross-coupled nMOS, matched} 2240 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 4400 0 0 {name=M5h l=0.25u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 4430 0 0 {name=l405 lab=out_h}
C {lab_pin.sym} 2620 4370 0 0 {name=l406 lab=VDD}
C {lab_pin.sym} 2580 4400 0 0 {name=l407 lab=out_d}
C {lab_pin.sym} 2620 4400 0 0 {name=l408 lab=VDD}
T {cross-coupled pMOS, sized for latch offset} 2640 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 4400 0 0 {name=M5d l=0.25u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 4430 0 0 {name=l409 lab=out_d}
C {lab_pin.sym} 3020 4370 0 0 {name=l410 lab=VDD}
C {lab_pin.sym} 2980 4400 0 0 {name=l411 lab=out_h}
C {lab_pin.sym} 3020 4400 0 0 {name=l412 lab=VDD}
T {cross-coupled pMOS, matched} 3040 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4700 0 0 {name=M6h l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4730 0 0 {name=l413 lab=out_h}
C {lab_pin.sym} 220 4670 0 0 {name=l414 lab=VDD}
C {lab_pin.sym} 180 4700 0 0 {name=l415 lab=clock}
C {lab_pin.sym} 220 4700 0 0 {name=l416 lab=VDD}
T {output reset} 240 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4700 0 0 {name=M6d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4730 0 0 {name=l417 lab=out_d}
C {lab_pin.sym} 620 4670 0 0 {name=l418 lab=VDD}
C {lab_pin.sym} 580 4700 0 0 {name=l419 lab=clock}
C {lab_pin.sym} 620 4700 0 0 {name=l420 lab=VDD}
T {output reset} 640 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4700 0 0 {name=M7h l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 4730 0 0 {name=l421 lab=x_h}
C {lab_pin.sym} 1020 4670 0 0 {name=l422 lab=VDD}
C {lab_pin.sym} 980 4700 0 0 {name=l423 lab=clock}
C {lab_pin.sym} 1020 4700 0 0 {name=l424 lab=VDD}
T {internal reset removes memory} 1040 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4700 0 0 {name=M7d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 4730 0 0 {name=l425 lab=x_d}
C {lab_pin.sym} 1420 4670 0 0 {name=l426 lab=VDD}
C {lab_pin.sym} 1380 4700 0 0 {name=l427 lab=clock}
C {lab_pin.sym} 1420 4700 0 0 {name=l428 lab=VDD}
T {internal reset removes memory} 1440 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 4700 0 0 {name=Cwsah model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 4670 0 0 {name=l429 lab=sa_h}
C {lab_pin.sym} 1800 4730 0 0 {name=l430 lab=VSS}
T {wire estimate} 1840 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 4700 0 0 {name=Cwsad model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 4670 0 0 {name=l431 lab=sa_d}
C {lab_pin.sym} 2200 4730 0 0 {name=l432 lab=VSS}
T {wire estimate} 2240 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 4700 0 0 {name=MPs l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 4730 0 0 {name=l433 lab=set}
C {lab_pin.sym} 2620 4670 0 0 {name=l434 lab=VDD}
C {lab_pin.sym} 2580 4700 0 0 {name=l435 lab=out_h}
C {lab_pin.sym} 2620 4700 0 0 {name=l436 lab=VDD}
T {equal loads on both latch outputs whatever the stored state} 2640 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 4700 0 0 {name=MNs l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 4670 0 0 {name=l437 lab=set}
C {lab_pin.sym} 3020 4730 0 0 {name=l438 lab=VSS}
C {lab_pin.sym} 2980 4700 0 0 {name=l439 lab=out_h}
C {lab_pin.sym} 3020 4700 0 0 {name=l440 lab=VSS}
T {half the pMOS width for even edges} 3040 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 5000 0 0 {name=MPr l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 5030 0 0 {name=l441 lab=reset}
C {lab_pin.sym} 220 4970 0 0 {name=l442 lab=VDD}
C {lab_pin.sym} 180 5000 0 0 {name=l443 lab=out_d}
C {lab_pin.sym} 220 5000 0 0 {name=l444 lab=VDD}
T {matches the set buffer} 240 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5000 0 0 {name=MNr l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4970 0 0 {name=l445 lab=reset}
C {lab_pin.sym} 620 5030 0 0 {name=l446 lab=VSS}
C {lab_pin.sym} 580 5000 0 0 {name=l447 lab=out_d}
C {lab_pin.sym} 620 5000 0 0 {name=l448 lab=VSS}
T {half the pMOS width for even edges} 640 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 5000 0 0 {name=M8a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4970 0 0 {name=l449 lab=state_b}
C {lab_pin.sym} 1020 5030 0 0 {name=l450 lab=VSS}
C {lab_pin.sym} 980 5000 0 0 {name=l451 lab=set}
C {lab_pin.sym} 1020 5000 0 0 {name=l452 lab=VSS}
T {NOR, set side} 1040 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 5000 0 0 {name=M8b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4970 0 0 {name=l453 lab=state_b}
C {lab_pin.sym} 1420 5030 0 0 {name=l454 lab=VSS}
C {lab_pin.sym} 1380 5000 0 0 {name=l455 lab=state}
C {lab_pin.sym} 1420 5000 0 0 {name=l456 lab=VSS}
T {NOR feedback} 1440 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 5000 0 0 {name=M8c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 5030 0 0 {name=l457 lab=state_b}
C {lab_pin.sym} 1820 4970 0 0 {name=l458 lab=stack_a}
C {lab_pin.sym} 1780 5000 0 0 {name=l459 lab=set}
C {lab_pin.sym} 1820 5000 0 0 {name=l460 lab=VDD}
T {NOR series pair} 1840 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 5000 0 0 {name=M8d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 5030 0 0 {name=l461 lab=stack_a}
C {lab_pin.sym} 2220 4970 0 0 {name=l462 lab=VDD}
C {lab_pin.sym} 2180 5000 0 0 {name=l463 lab=state}
C {lab_pin.sym} 2220 5000 0 0 {name=l464 lab=VDD}
T {NOR series pair} 2240 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 5000 0 0 {name=M9a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 4970 0 0 {name=l465 lab=state}
C {lab_pin.sym} 2620 5030 0 0 {name=l466 lab=VSS}
C {lab_pin.sym} 2580 5000 0 0 {name=l467 lab=reset}
C {lab_pin.sym} 2620 5000 0 0 {name=l468 lab=VSS}
T {NOR, reset side} 2640 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 5000 0 0 {name=M9b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 4970 0 0 {name=l469 lab=state}
C {lab_pin.sym} 3020 5030 0 0 {name=l470 lab=VSS}
C {lab_pin.sym} 2980 5000 0 0 {name=l471 lab=state_b}
C {lab_pin.sym} 3020 5000 0 0 {name=l472 lab=VSS}
T {NOR feedback} 3040 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 5300 0 0 {name=M9c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 5330 0 0 {name=l473 lab=state}
C {lab_pin.sym} 220 5270 0 0 {name=l474 lab=stack_b}
C {lab_pin.sym} 180 5300 0 0 {name=l475 lab=reset}
C {lab_pin.sym} 220 5300 0 0 {name=l476 lab=VDD}
T {NOR series pair} 240 5240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5300 0 0 {name=M9d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5330 0 0 {name=l477 lab=stack_b}
C {lab_pin.sym} 620 5270 0 0 {name=l478 lab=VDD}
C {lab_pin.sym} 580 5300 0 0 {name=l479 lab=state_b}
C {lab_pin.sym} 620 5300 0 0 {name=l480 lab=VDD}
T {NOR series pair} 640 5240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 5300 0 0 {name=MPo l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 5330 0 0 {name=l481 lab=cmp}
C {lab_pin.sym} 1020 5270 0 0 {name=l482 lab=VDD}
C {lab_pin.sym} 980 5300 0 0 {name=l483 lab=state_b}
C {lab_pin.sym} 1020 5300 0 0 {name=l484 lab=VDD}
T {output buffer to the logic} 1040 5240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 5300 0 0 {name=MNo l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 5270 0 0 {name=l485 lab=cmp}
C {lab_pin.sym} 1420 5330 0 0 {name=l486 lab=VSS}
C {lab_pin.sym} 1380 5300 0 0 {name=l487 lab=state_b}
C {lab_pin.sym} 1420 5300 0 0 {name=l488 lab=VSS}
T {half the pMOS width for even edges} 1440 5240 0 0 0.2 0.2 {}
