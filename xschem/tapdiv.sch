v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=rep}
C {ipin.sym} -400 40 0 0 {name=p2 lab=det}
C {opin.sym} -400 80 0 0 {name=p3 lab=tap}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
T {18 equal units of 623 Ohm in a 3 x 6 array, 2.9 k from rep to det. Each group has its centroid at the array centre: det side at row 1 cols 2 and 3, series units at rows 0 and 2 cols 1 and 4, parallel units on the remaining twelve sites.} -400 -260 0 0 0.3 0.3 {}
T {5.2 x 12.2 um, 63 um2 a unit, 1.3 times the area of the 55-unit string it replaces, so the share's mismatch sigma is no larger. The tap sees 278 Ohm, which holds the held tap's band under 3.7 ns at ss_hot, and the 2.9 k across det and rep costs the followers 7% of E against the 4 k string.} -400 -160 0 0 0.3 0.3 {}
T {det side, R/2 from tap to det} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=5.2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tap}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=det}
T {row 1 col 2} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=5.2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=tap}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=det}
T {row 1 col 3} 260 50 0 0 0.2 0.2 {}
T {rep side, 4R in series from rep} -40 280 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R3 w=5.2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l5 lab=rep}
C {lab_pin.sym} 0 430 0 0 {name=l6 lab=s1}
T {row 0 col 1} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=R4 w=5.2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 300 430 0 0 {name=l8 lab=s2}
T {row 2 col 4} 260 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R5 w=5.2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l9 lab=s2}
C {lab_pin.sym} 600 430 0 0 {name=l10 lab=s3}
T {row 0 col 4} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=R6 w=5.2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l11 lab=s3}
C {lab_pin.sym} 900 430 0 0 {name=l12 lab=mid}
T {row 2 col 1} 860 450 0 0 0.2 0.2 {}
T {rep side, R/12 in parallel to the tap} -40 680 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R7 w=5.2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 0 830 0 0 {name=l14 lab=tap}
T {row 0 col 0} -40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=R8 w=5.2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 770 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 300 830 0 0 {name=l16 lab=tap}
T {row 0 col 2} 260 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=R9 w=5.2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 600 830 0 0 {name=l18 lab=tap}
T {row 0 col 3} 560 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=R10 w=5.2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 770 0 0 {name=l19 lab=mid}
C {lab_pin.sym} 900 830 0 0 {name=l20 lab=tap}
T {row 0 col 5} 860 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R11 w=5.2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l21 lab=mid}
C {lab_pin.sym} 1200 830 0 0 {name=l22 lab=tap}
T {row 1 col 0} 1160 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=R12 w=5.2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 770 0 0 {name=l23 lab=mid}
C {lab_pin.sym} 1500 830 0 0 {name=l24 lab=tap}
T {row 1 col 1} 1460 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1060 0 0 {name=R13 w=5.2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1030 0 0 {name=l25 lab=mid}
C {lab_pin.sym} 0 1090 0 0 {name=l26 lab=tap}
T {row 1 col 4} -40 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1060 0 0 {name=R14 w=5.2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1030 0 0 {name=l27 lab=mid}
C {lab_pin.sym} 300 1090 0 0 {name=l28 lab=tap}
T {row 1 col 5} 260 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1060 0 0 {name=R15 w=5.2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1030 0 0 {name=l29 lab=mid}
C {lab_pin.sym} 600 1090 0 0 {name=l30 lab=tap}
T {row 2 col 0} 560 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1060 0 0 {name=R16 w=5.2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1030 0 0 {name=l31 lab=mid}
C {lab_pin.sym} 900 1090 0 0 {name=l32 lab=tap}
T {row 2 col 2} 860 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1060 0 0 {name=R17 w=5.2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1030 0 0 {name=l33 lab=mid}
C {lab_pin.sym} 1200 1090 0 0 {name=l34 lab=tap}
T {row 2 col 3} 1160 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1060 0 0 {name=R18 w=5.2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1030 0 0 {name=l35 lab=mid}
C {lab_pin.sym} 1500 1090 0 0 {name=l36 lab=tap}
T {row 2 col 5} 1460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1460 0 0 {name=P1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 1430 0 0 {name=l37 lab=tap}
C {lab_pin.sym} 0 1490 0 0 {name=l38 lab=VSS}
T {tap wire to the comparator's hold switch} -40 1510 0 0 0.2 0.2 {}
