v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=det}
C {ipin.sym} 40 80 0 0 {name=p2 lab=tap}
C {ipin.sym} 40 120 0 0 {name=p3 lab=track}
C {ipin.sym} 40 160 0 0 {name=p4 lab=nulling}
C {ipin.sym} 40 200 0 0 {name=p5 lab=latch}
C {ipin.sym} 40 240 0 0 {name=p6 lab=cal_en}
C {opin.sym} 40 280 0 0 {name=p7 lab=cmp}
C {iopin.sym} 40 320 0 0 {name=p8 lab=VDD}
C {iopin.sym} 40 360 0 0 {name=p9 lab=VSS}
T {The hold tracks through Null and Ref. Null falls half a clock before Ref reaches RFOUT, so the clamps open on a settled det and tap.} 240 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l10 lab=track_b}
C {lab_pin.sym} 220 170 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l12 lab=track}
C {lab_pin.sym} 220 200 0 0 {name=l13 lab=VDD}
T {inverts track, gates the pMOS hold switch} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l18 lab=track_b}
C {lab_pin.sym} 1020 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l20 lab=track}
C {lab_pin.sym} 1020 200 0 0 {name=l21 lab=VSS}
T {inverts track, strong enough for the hold switch chain} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l26 lab=track_buf}
C {lab_pin.sym} 1820 170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l28 lab=track_b}
C {lab_pin.sym} 1820 200 0 0 {name=l29 lab=VDD}
T {gates the nMOS hold switch and the pMOS dummy} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l30 lab=track_buf}
C {lab_pin.sym} 2220 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2180 200 0 0 {name=l32 lab=track_b}
C {lab_pin.sym} 2220 200 0 0 {name=l33 lab=VSS}
T {half the pMOS width for even edges} 2240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=MP11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 230 0 0 {name=l34 lab=track_late}
C {lab_pin.sym} 2620 170 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 2580 200 0 0 {name=l36 lab=track_buf}
C {lab_pin.sym} 2620 200 0 0 {name=l37 lab=VDD}
T {gates the nMOS dummy after the nMOS switch opens} 2640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l38 lab=track_late}
C {lab_pin.sym} 3020 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2980 200 0 0 {name=l40 lab=track_buf}
C {lab_pin.sym} 3020 200 0 0 {name=l41 lab=VSS}
T {half the pMOS width for even edges} 3040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l42 lab=null_b}
C {lab_pin.sym} 220 470 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 180 500 0 0 {name=l44 lab=nulling}
C {lab_pin.sym} 220 500 0 0 {name=l45 lab=VDD}
T {minimum logic inverter} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l46 lab=null_b}
C {lab_pin.sym} 620 530 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 580 500 0 0 {name=l48 lab=nulling}
C {lab_pin.sym} 620 500 0 0 {name=l49 lab=VSS}
T {half the pMOS width for even edges} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 0 {name=l50 lab=null_buf}
C {lab_pin.sym} 1020 470 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 980 500 0 0 {name=l52 lab=null_b}
C {lab_pin.sym} 1020 500 0 0 {name=l53 lab=VDD}
T {minimum logic inverter} 1040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l54 lab=null_buf}
C {lab_pin.sym} 1420 530 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1380 500 0 0 {name=l56 lab=null_b}
C {lab_pin.sym} 1420 500 0 0 {name=l57 lab=VSS}
T {half the pMOS width for even edges} 1440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MP12 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l58 lab=null_d1}
C {lab_pin.sym} 1820 470 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1780 500 0 0 {name=l60 lab=null_buf}
C {lab_pin.sym} 1820 500 0 0 {name=l61 lab=VDD}
T {long inverters hold the clamp release behind the hold opening} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=MN12 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 0 {name=l62 lab=null_d1}
C {lab_pin.sym} 2220 530 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2180 500 0 0 {name=l64 lab=null_buf}
C {lab_pin.sym} 2220 500 0 0 {name=l65 lab=VSS}
T {clamp delay} 2240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 500 0 0 {name=MP13 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 530 0 0 {name=l66 lab=null_d2}
C {lab_pin.sym} 2620 470 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 2580 500 0 0 {name=l68 lab=null_d1}
C {lab_pin.sym} 2620 500 0 0 {name=l69 lab=VDD}
T {clamp delay} 2640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 500 0 0 {name=MN13 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 470 0 0 {name=l70 lab=null_d2}
C {lab_pin.sym} 3020 530 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2980 500 0 0 {name=l72 lab=null_d1}
C {lab_pin.sym} 3020 500 0 0 {name=l73 lab=VSS}
T {clamp delay} 3040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MP14 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l74 lab=clamp_b}
C {lab_pin.sym} 220 770 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 180 800 0 0 {name=l76 lab=null_d2}
C {lab_pin.sym} 220 800 0 0 {name=l77 lab=VDD}
T {long and weak for a slow clamp edge, less charge reaches the inputs} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MN14 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l78 lab=clamp_b}
C {lab_pin.sym} 620 830 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 580 800 0 0 {name=l80 lab=null_d2}
C {lab_pin.sym} 620 800 0 0 {name=l81 lab=VSS}
T {slow clamp edge} 640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MP15 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l82 lab=clamp}
C {lab_pin.sym} 1020 770 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l84 lab=clamp_b}
C {lab_pin.sym} 1020 800 0 0 {name=l85 lab=VDD}
T {slow clamp edge} 1040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MN15 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l86 lab=clamp}
C {lab_pin.sym} 1420 830 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1380 800 0 0 {name=l88 lab=clamp_b}
C {lab_pin.sym} 1420 800 0 0 {name=l89 lab=VSS}
T {slow clamp edge} 1440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l138 lab=latch_b}
C {lab_pin.sym} 220 1370 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 180 1400 0 0 {name=l140 lab=latch}
C {lab_pin.sym} 220 1400 0 0 {name=l141 lab=VDD}
T {first stage of the latch clock driver} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l142 lab=latch_b}
C {lab_pin.sym} 620 1430 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 580 1400 0 0 {name=l144 lab=latch}
C {lab_pin.sym} 620 1400 0 0 {name=l145 lab=VSS}
T {half the pMOS width for even edges} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MP6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1430 0 0 {name=l146 lab=clock}
C {lab_pin.sym} 1020 1370 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 980 1400 0 0 {name=l148 lab=latch_b}
C {lab_pin.sym} 1020 1400 0 0 {name=l149 lab=VDD}
T {clock of the StrongARM tail and reset devices} 1040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=MN6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l150 lab=clock}
C {lab_pin.sym} 1420 1430 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1380 1400 0 0 {name=l152 lab=latch_b}
C {lab_pin.sym} 1420 1400 0 0 {name=l153 lab=VSS}
T {half the pMOS width for even edges} 1440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 0 {name=l154 lab=cal_b}
C {lab_pin.sym} 1820 1370 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 1780 1400 0 0 {name=l156 lab=cal_en}
C {lab_pin.sym} 1820 1400 0 0 {name=l157 lab=VDD}
T {minimum logic inverter} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1400 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 0 {name=l158 lab=cal_b}
C {lab_pin.sym} 2220 1430 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2180 1400 0 0 {name=l160 lab=cal_en}
C {lab_pin.sym} 2220 1400 0 0 {name=l161 lab=VSS}
T {half the pMOS width for even edges} 2240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1400 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1430 0 0 {name=l162 lab=cal_buf}
C {lab_pin.sym} 2620 1370 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 2580 1400 0 0 {name=l164 lab=cal_b}
C {lab_pin.sym} 2620 1400 0 0 {name=l165 lab=VDD}
T {gates the footers only} 2640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1400 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1370 0 0 {name=l166 lab=cal_buf}
C {lab_pin.sym} 3020 1430 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 2980 1400 0 0 {name=l168 lab=cal_b}
C {lab_pin.sym} 3020 1400 0 0 {name=l169 lab=VSS}
T {half the pMOS width for even edges} 3040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1700 0 0 {name=MPbias l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1730 0 0 {name=l170 lab=divider_top}
C {lab_pin.sym} 220 1670 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 180 1700 0 0 {name=l172 lab=cal_b}
C {lab_pin.sym} 220 1700 0 0 {name=l173 lab=VDD}
T {header, opens the divider when cal_en is low} 240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1700 0 0 {name=Rtop w=0.5u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1670 0 0 {name=l174 lab=divider_top}
C {lab_pin.sym} 600 1730 0 0 {name=l175 lab=vcm}
T {sets vcm to about 0.6 of VDD at a few uA} 640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1700 0 0 {name=Rbot w=0.5u l=210u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1670 0 0 {name=l176 lab=vcm}
C {lab_pin.sym} 1000 1730 0 0 {name=l177 lab=VSS}
T {lower leg of the vcm divider} 1040 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1700 0 0 {name=Cvcm model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1670 0 0 {name=l178 lab=vcm}
C {lab_pin.sym} 1400 1730 0 0 {name=l179 lab=VSS}
T {holds vcm against the clamp kicks} 1440 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1700 0 0 {name=MNhold l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 0 {name=l180 lab=tap}
C {lab_pin.sym} 1820 1730 0 0 {name=l181 lab=hold}
C {lab_pin.sym} 1780 1700 0 0 {name=l182 lab=track_buf}
C {lab_pin.sym} 1820 1700 0 0 {name=l183 lab=VSS}
T {hold switch, wide to settle 1 pF at 1.08 V and -40 C, where both devices are near threshold} 1840 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1700 0 0 {name=MPhold l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1730 0 0 {name=l184 lab=tap}
C {lab_pin.sym} 2220 1670 0 0 {name=l185 lab=hold}
C {lab_pin.sym} 2180 1700 0 0 {name=l186 lab=track_b}
C {lab_pin.sym} 2220 1700 0 0 {name=l187 lab=VDD}
T {pMOS half carries the upper tap range} 2240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1700 0 0 {name=MNdummy l=0.13u w=7.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1670 0 0 {name=l188 lab=hold}
C {lab_pin.sym} 2620 1730 0 0 {name=l189 lab=hold}
C {lab_pin.sym} 2580 1700 0 0 {name=l190 lab=track_late}
C {lab_pin.sym} 2620 1700 0 0 {name=l191 lab=VSS}
T {7.8 um, set with the real detector and divider so that half a trim step decides both ways at typical} 2640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1700 0 0 {name=MPdummy l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1730 0 0 {name=l192 lab=hold}
C {lab_pin.sym} 3020 1670 0 0 {name=l193 lab=hold}
C {lab_pin.sym} 2980 1700 0 0 {name=l194 lab=track_buf}
C {lab_pin.sym} 3020 1700 0 0 {name=l195 lab=VDD}
T {half-width dummy takes the pMOS channel charge} 3040 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2000 0 0 {name=Chold model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1970 0 0 {name=l196 lab=hold}
C {lab_pin.sym} 200 2030 0 0 {name=l197 lab=VDD}
T {1 pF hold returned to VDD so tap follows the supply like det} 240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2000 0 0 {name=Cwhold model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l198 lab=hold}
C {lab_pin.sym} 600 2030 0 0 {name=l199 lab=VSS}
T {wire estimate} 640 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2000 0 0 {name=Cwdet model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 0 {name=l200 lab=det}
C {lab_pin.sym} 1000 2030 0 0 {name=l201 lab=VSS}
T {wire estimate to the detector} 1040 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2000 0 0 {name=Cintap model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1970 0 0 {name=l202 lab=hold}
C {lab_pin.sym} 1400 2030 0 0 {name=l203 lab=gate_tap}
T {input capacitor, limited by the tap load budget} 1440 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2000 0 0 {name=Cindet model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 0 {name=l204 lab=det}
C {lab_pin.sym} 1800 2030 0 0 {name=l205 lab=gate_det}
T {input capacitor, limited by the det load budget} 1840 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2000 0 0 {name=MNclampt l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1970 0 0 {name=l206 lab=gate_tap}
C {lab_pin.sym} 2220 2030 0 0 {name=l207 lab=vcm}
C {lab_pin.sym} 2180 2000 0 0 {name=l208 lab=clamp}
C {lab_pin.sym} 2220 2000 0 0 {name=l209 lab=VSS}
T {settles the gate within Null, small for low charge} 2240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2000 0 0 {name=MPclampt l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2030 0 0 {name=l210 lab=gate_tap}
C {lab_pin.sym} 2620 1970 0 0 {name=l211 lab=vcm}
C {lab_pin.sym} 2580 2000 0 0 {name=l212 lab=clamp_b}
C {lab_pin.sym} 2620 2000 0 0 {name=l213 lab=VDD}
T {pMOS half of the clamp} 2640 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2000 0 0 {name=MNclampd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1970 0 0 {name=l214 lab=gate_det}
C {lab_pin.sym} 3020 2030 0 0 {name=l215 lab=vcm}
C {lab_pin.sym} 2980 2000 0 0 {name=l216 lab=clamp}
C {lab_pin.sym} 3020 2000 0 0 {name=l217 lab=VSS}
T {matches the tap-side clamp} 3040 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2300 0 0 {name=MPclampd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2330 0 0 {name=l218 lab=gate_det}
C {lab_pin.sym} 220 2270 0 0 {name=l219 lab=vcm}
C {lab_pin.sym} 180 2300 0 0 {name=l220 lab=clamp_b}
C {lab_pin.sym} 220 2300 0 0 {name=l221 lab=VDD}
T {matches the tap-side clamp} 240 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2300 0 0 {name=Cwgt model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 2270 0 0 {name=l222 lab=gate_tap}
C {lab_pin.sym} 600 2330 0 0 {name=l223 lab=VSS}
T {wire estimate} 640 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2300 0 0 {name=Cwgd model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 2270 0 0 {name=l224 lab=gate_det}
C {lab_pin.sym} 1000 2330 0 0 {name=l225 lab=VSS}
T {wire estimate} 1040 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2300 0 0 {name=M1tap l=0.3u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 0 {name=l226 lab=pre_tap}
C {lab_pin.sym} 1420 2330 0 0 {name=l227 lab=source1}
C {lab_pin.sym} 1380 2300 0 0 {name=l228 lab=gate_tap}
C {lab_pin.sym} 1420 2300 0 0 {name=l229 lab=VSS}
T {wide moderate-inversion pair for gm at 45 uA} 1440 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2300 0 0 {name=M1det l=0.3u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2270 0 0 {name=l230 lab=pre_det}
C {lab_pin.sym} 1820 2330 0 0 {name=l231 lab=source1}
C {lab_pin.sym} 1780 2300 0 0 {name=l232 lab=gate_det}
C {lab_pin.sym} 1820 2300 0 0 {name=l233 lab=VSS}
T {matched half of the input pair} 1840 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 2300 0 0 {name=R1tap w=1u l=38.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 2270 0 0 {name=l234 lab=VDD}
C {lab_pin.sym} 2200 2330 0 0 {name=l235 lab=pre_tap}
T {10 kOhm, 0.45 V drop leaves headroom at 1.08 V} 2240 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 2300 0 0 {name=R1det w=1u l=38.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 2270 0 0 {name=l236 lab=VDD}
C {lab_pin.sym} 2600 2330 0 0 {name=l237 lab=pre_det}
T {matched load} 2640 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 2300 0 0 {name=R1tail w=2u l=26.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 2270 0 0 {name=l238 lab=source1}
C {lab_pin.sym} 3000 2330 0 0 {name=l239 lab=footer1}
T {resistor tail sets about 90 uA from vcm} 3040 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=M1foot l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l240 lab=footer1}
C {lab_pin.sym} 220 2630 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 180 2600 0 0 {name=l242 lab=cal_buf}
C {lab_pin.sym} 220 2600 0 0 {name=l243 lab=VSS}
T {footer, removes the current when cal_en is low} 240 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2600 0 0 {name=C1band model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2570 0 0 {name=l244 lab=pre_tap}
C {lab_pin.sym} 600 2630 0 0 {name=l245 lab=pre_det}
T {limits the noise band to a few ns of settling} 640 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2600 0 0 {name=Cwp1t model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 2570 0 0 {name=l246 lab=pre_tap}
C {lab_pin.sym} 1000 2630 0 0 {name=l247 lab=VSS}
T {wire estimate} 1040 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2600 0 0 {name=Cwp1d model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 2570 0 0 {name=l248 lab=pre_det}
C {lab_pin.sym} 1400 2630 0 0 {name=l249 lab=VSS}
T {wire estimate} 1440 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2600 0 0 {name=M2tap l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 0 {name=l250 lab=amp_tap}
C {lab_pin.sym} 1820 2630 0 0 {name=l251 lab=source2}
C {lab_pin.sym} 1780 2600 0 0 {name=l252 lab=pre_tap}
C {lab_pin.sym} 1820 2600 0 0 {name=l253 lab=VSS}
T {second gain stage, long for gain and matching} 1840 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2600 0 0 {name=M2det l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2570 0 0 {name=l254 lab=amp_det}
C {lab_pin.sym} 2220 2630 0 0 {name=l255 lab=source2}
C {lab_pin.sym} 2180 2600 0 0 {name=l256 lab=pre_det}
C {lab_pin.sym} 2220 2600 0 0 {name=l257 lab=VSS}
T {matched half} 2240 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 2600 0 0 {name=R2tap w=1u l=133u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 2570 0 0 {name=l258 lab=VDD}
C {lab_pin.sym} 2600 2630 0 0 {name=l259 lab=amp_tap}
T {35 kOhm at 13 uA, sets the storage time constant in Null} 2640 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 2600 0 0 {name=R2det w=1u l=133u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 2570 0 0 {name=l260 lab=VDD}
C {lab_pin.sym} 3000 2630 0 0 {name=l261 lab=amp_det}
T {matched load} 3040 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2900 0 0 {name=R2tail w=1u l=60.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2870 0 0 {name=l262 lab=source2}
C {lab_pin.sym} 200 2930 0 0 {name=l263 lab=footer2}
T {resistor tail sets about 26 uA} 240 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2900 0 0 {name=M2foot l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2870 0 0 {name=l264 lab=footer2}
C {lab_pin.sym} 620 2930 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 580 2900 0 0 {name=l266 lab=cal_buf}
C {lab_pin.sym} 620 2900 0 0 {name=l267 lab=VSS}
T {footer, removes the current when cal_en is low} 640 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2900 0 0 {name=Cwa2t model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 2870 0 0 {name=l268 lab=amp_tap}
C {lab_pin.sym} 1000 2930 0 0 {name=l269 lab=VSS}
T {wire estimate} 1040 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2900 0 0 {name=Cwa2d model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 2870 0 0 {name=l270 lab=amp_det}
C {lab_pin.sym} 1400 2930 0 0 {name=l271 lab=VSS}
T {wire estimate} 1440 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2900 0 0 {name=Costap model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2870 0 0 {name=l272 lab=amp_tap}
C {lab_pin.sym} 1800 2930 0 0 {name=l273 lab=sense_tap}
T {stores the preamplifier offset, large against the latch gate} 1840 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 2900 0 0 {name=Cosdet model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 2870 0 0 {name=l274 lab=amp_det}
C {lab_pin.sym} 2200 2930 0 0 {name=l275 lab=sense_det}
T {matched storage capacitor} 2240 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2900 0 0 {name=MNclampst l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2870 0 0 {name=l276 lab=sense_tap}
C {lab_pin.sym} 2620 2930 0 0 {name=l277 lab=vcm}
C {lab_pin.sym} 2580 2900 0 0 {name=l278 lab=clamp}
C {lab_pin.sym} 2620 2900 0 0 {name=l279 lab=VSS}
T {same clamp as the inputs} 2640 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2900 0 0 {name=MPclampst l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2930 0 0 {name=l280 lab=sense_tap}
C {lab_pin.sym} 3020 2870 0 0 {name=l281 lab=vcm}
C {lab_pin.sym} 2980 2900 0 0 {name=l282 lab=clamp_b}
C {lab_pin.sym} 3020 2900 0 0 {name=l283 lab=VDD}
T {pMOS half of the clamp} 3040 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3200 0 0 {name=MNclampsd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3170 0 0 {name=l284 lab=sense_det}
C {lab_pin.sym} 220 3230 0 0 {name=l285 lab=vcm}
C {lab_pin.sym} 180 3200 0 0 {name=l286 lab=clamp}
C {lab_pin.sym} 220 3200 0 0 {name=l287 lab=VSS}
T {matched clamp} 240 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3200 0 0 {name=MPclampsd l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3230 0 0 {name=l288 lab=sense_det}
C {lab_pin.sym} 620 3170 0 0 {name=l289 lab=vcm}
C {lab_pin.sym} 580 3200 0 0 {name=l290 lab=clamp_b}
C {lab_pin.sym} 620 3200 0 0 {name=l291 lab=VDD}
T {matched clamp} 640 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3200 0 0 {name=M3tail l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 0 {name=l292 lab=sa_tail}
C {lab_pin.sym} 1020 3230 0 0 {name=l293 lab=VSS}
C {lab_pin.sym} 980 3200 0 0 {name=l294 lab=clock}
C {lab_pin.sym} 1020 3200 0 0 {name=l295 lab=VSS}
T {tail switch, fast regeneration} 1040 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3200 0 0 {name=M3tap l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3170 0 0 {name=l296 lab=sa_mid_tap}
C {lab_pin.sym} 1420 3230 0 0 {name=l297 lab=sa_tail}
C {lab_pin.sym} 1380 3200 0 0 {name=l298 lab=sense_tap}
C {lab_pin.sym} 1420 3200 0 0 {name=l299 lab=VSS}
T {wide pair with 4 um2 each, strong against the latch devices} 1440 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3200 0 0 {name=M3det l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3170 0 0 {name=l300 lab=sa_mid_det}
C {lab_pin.sym} 1820 3230 0 0 {name=l301 lab=sa_tail}
C {lab_pin.sym} 1780 3200 0 0 {name=l302 lab=sense_det}
C {lab_pin.sym} 1820 3200 0 0 {name=l303 lab=VSS}
T {matched half} 1840 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3200 0 0 {name=M4tap l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 3170 0 0 {name=l304 lab=sa_tap}
C {lab_pin.sym} 2220 3230 0 0 {name=l305 lab=sa_mid_tap}
C {lab_pin.sym} 2180 3200 0 0 {name=l306 lab=sa_det}
C {lab_pin.sym} 2220 3200 0 0 {name=l307 lab=VSS}
T {cross-coupled nMOS, wide and long against latch offset} 2240 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 3200 0 0 {name=M4det l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 3170 0 0 {name=l308 lab=sa_det}
C {lab_pin.sym} 2620 3230 0 0 {name=l309 lab=sa_mid_det}
C {lab_pin.sym} 2580 3200 0 0 {name=l310 lab=sa_tap}
C {lab_pin.sym} 2620 3200 0 0 {name=l311 lab=VSS}
T {cross-coupled nMOS, matched} 2640 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 3200 0 0 {name=M5tap l=0.25u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 3230 0 0 {name=l312 lab=sa_tap}
C {lab_pin.sym} 3020 3170 0 0 {name=l313 lab=VDD}
C {lab_pin.sym} 2980 3200 0 0 {name=l314 lab=sa_det}
C {lab_pin.sym} 3020 3200 0 0 {name=l315 lab=VDD}
T {cross-coupled pMOS, sized for latch offset} 3040 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3500 0 0 {name=M5det l=0.25u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3530 0 0 {name=l316 lab=sa_det}
C {lab_pin.sym} 220 3470 0 0 {name=l317 lab=VDD}
C {lab_pin.sym} 180 3500 0 0 {name=l318 lab=sa_tap}
C {lab_pin.sym} 220 3500 0 0 {name=l319 lab=VDD}
T {cross-coupled pMOS, matched} 240 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3500 0 0 {name=M6tap l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3530 0 0 {name=l320 lab=sa_tap}
C {lab_pin.sym} 620 3470 0 0 {name=l321 lab=VDD}
C {lab_pin.sym} 580 3500 0 0 {name=l322 lab=clock}
C {lab_pin.sym} 620 3500 0 0 {name=l323 lab=VDD}
T {output reset} 640 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3500 0 0 {name=M6det l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3530 0 0 {name=l324 lab=sa_det}
C {lab_pin.sym} 1020 3470 0 0 {name=l325 lab=VDD}
C {lab_pin.sym} 980 3500 0 0 {name=l326 lab=clock}
C {lab_pin.sym} 1020 3500 0 0 {name=l327 lab=VDD}
T {output reset} 1040 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3500 0 0 {name=M7tap l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3530 0 0 {name=l328 lab=sa_mid_tap}
C {lab_pin.sym} 1420 3470 0 0 {name=l329 lab=VDD}
C {lab_pin.sym} 1380 3500 0 0 {name=l330 lab=clock}
C {lab_pin.sym} 1420 3500 0 0 {name=l331 lab=VDD}
T {internal reset removes memory} 1440 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3500 0 0 {name=M7det l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3530 0 0 {name=l332 lab=sa_mid_det}
C {lab_pin.sym} 1820 3470 0 0 {name=l333 lab=VDD}
C {lab_pin.sym} 1780 3500 0 0 {name=l334 lab=clock}
C {lab_pin.sym} 1820 3500 0 0 {name=l335 lab=VDD}
T {internal reset removes memory} 1840 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 3500 0 0 {name=Cwsat model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 3470 0 0 {name=l336 lab=sa_tap}
C {lab_pin.sym} 2200 3530 0 0 {name=l337 lab=VSS}
T {wire estimate} 2240 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 3500 0 0 {name=Cwsad model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 3470 0 0 {name=l338 lab=sa_det}
C {lab_pin.sym} 2600 3530 0 0 {name=l339 lab=VSS}
T {wire estimate} 2640 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 3500 0 0 {name=MP21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 3530 0 0 {name=l340 lab=set}
C {lab_pin.sym} 3020 3470 0 0 {name=l341 lab=VDD}
C {lab_pin.sym} 2980 3500 0 0 {name=l342 lab=sa_tap}
C {lab_pin.sym} 3020 3500 0 0 {name=l343 lab=VDD}
T {equal loads on both latch outputs whatever the stored state} 3040 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3800 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3770 0 0 {name=l344 lab=set}
C {lab_pin.sym} 220 3830 0 0 {name=l345 lab=VSS}
C {lab_pin.sym} 180 3800 0 0 {name=l346 lab=sa_tap}
C {lab_pin.sym} 220 3800 0 0 {name=l347 lab=VSS}
T {half the pMOS width for even edges} 240 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3800 0 0 {name=MP22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3830 0 0 {name=l348 lab=reset}
C {lab_pin.sym} 620 3770 0 0 {name=l349 lab=VDD}
C {lab_pin.sym} 580 3800 0 0 {name=l350 lab=sa_det}
C {lab_pin.sym} 620 3800 0 0 {name=l351 lab=VDD}
T {matches the set buffer} 640 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3800 0 0 {name=MN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3770 0 0 {name=l352 lab=reset}
C {lab_pin.sym} 1020 3830 0 0 {name=l353 lab=VSS}
C {lab_pin.sym} 980 3800 0 0 {name=l354 lab=sa_det}
C {lab_pin.sym} 1020 3800 0 0 {name=l355 lab=VSS}
T {half the pMOS width for even edges} 1040 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3800 0 0 {name=M8a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3770 0 0 {name=l356 lab=state_b}
C {lab_pin.sym} 1420 3830 0 0 {name=l357 lab=VSS}
C {lab_pin.sym} 1380 3800 0 0 {name=l358 lab=set}
C {lab_pin.sym} 1420 3800 0 0 {name=l359 lab=VSS}
T {NOR, set side} 1440 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3800 0 0 {name=M8b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3770 0 0 {name=l360 lab=state_b}
C {lab_pin.sym} 1820 3830 0 0 {name=l361 lab=VSS}
C {lab_pin.sym} 1780 3800 0 0 {name=l362 lab=state}
C {lab_pin.sym} 1820 3800 0 0 {name=l363 lab=VSS}
T {NOR feedback} 1840 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 3800 0 0 {name=M8c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3830 0 0 {name=l364 lab=state_b}
C {lab_pin.sym} 2220 3770 0 0 {name=l365 lab=stack_a}
C {lab_pin.sym} 2180 3800 0 0 {name=l366 lab=set}
C {lab_pin.sym} 2220 3800 0 0 {name=l367 lab=VDD}
T {NOR series pair} 2240 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3800 0 0 {name=M8d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 3830 0 0 {name=l368 lab=stack_a}
C {lab_pin.sym} 2620 3770 0 0 {name=l369 lab=VDD}
C {lab_pin.sym} 2580 3800 0 0 {name=l370 lab=state}
C {lab_pin.sym} 2620 3800 0 0 {name=l371 lab=VDD}
T {NOR series pair} 2640 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3800 0 0 {name=M9a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 3770 0 0 {name=l372 lab=state}
C {lab_pin.sym} 3020 3830 0 0 {name=l373 lab=VSS}
C {lab_pin.sym} 2980 3800 0 0 {name=l374 lab=reset}
C {lab_pin.sym} 3020 3800 0 0 {name=l375 lab=VSS}
T {NOR, reset side} 3040 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4100 0 0 {name=M9b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4070 0 0 {name=l376 lab=state}
C {lab_pin.sym} 220 4130 0 0 {name=l377 lab=VSS}
C {lab_pin.sym} 180 4100 0 0 {name=l378 lab=state_b}
C {lab_pin.sym} 220 4100 0 0 {name=l379 lab=VSS}
T {NOR feedback} 240 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4100 0 0 {name=M9c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4130 0 0 {name=l380 lab=state}
C {lab_pin.sym} 620 4070 0 0 {name=l381 lab=stack_b}
C {lab_pin.sym} 580 4100 0 0 {name=l382 lab=reset}
C {lab_pin.sym} 620 4100 0 0 {name=l383 lab=VDD}
T {NOR series pair} 640 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4100 0 0 {name=M9d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 4130 0 0 {name=l384 lab=stack_b}
C {lab_pin.sym} 1020 4070 0 0 {name=l385 lab=VDD}
C {lab_pin.sym} 980 4100 0 0 {name=l386 lab=state_b}
C {lab_pin.sym} 1020 4100 0 0 {name=l387 lab=VDD}
T {NOR series pair} 1040 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4100 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 4130 0 0 {name=l388 lab=cmp}
C {lab_pin.sym} 1420 4070 0 0 {name=l389 lab=VDD}
C {lab_pin.sym} 1380 4100 0 0 {name=l390 lab=state_b}
C {lab_pin.sym} 1420 4100 0 0 {name=l391 lab=VDD}
T {output buffer to the logic} 1440 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4100 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4070 0 0 {name=l392 lab=cmp}
C {lab_pin.sym} 1820 4130 0 0 {name=l393 lab=VSS}
C {lab_pin.sym} 1780 4100 0 0 {name=l394 lab=state_b}
C {lab_pin.sym} 1820 4100 0 0 {name=l395 lab=VSS}
T {half the pMOS width for even edges} 1840 4040 0 0 0.2 0.2 {}
