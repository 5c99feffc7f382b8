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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=rep}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=n1}
T {55 equal units of 73 Ohm in a 5 x 11 array, 4 k in all against the 1.9 pF hold; row 0 col 0} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=n2}
T {row 0 col 1} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=n2}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=n3}
T {row 0 col 2} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R4 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=n3}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=n4}
T {row 0 col 3} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R5 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=n4}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=n5}
T {row 0 col 4} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R6 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=n5}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=n6}
T {row 0 col 5} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R7 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=n6}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=n7}
T {row 0 col 6} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=R8 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 230 0 0 {name=l15 lab=n7}
C {lab_pin.sym} 300 290 0 0 {name=l16 lab=n8}
T {row 0 col 7} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 260 0 0 {name=R9 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 230 0 0 {name=l17 lab=n8}
C {lab_pin.sym} 600 290 0 0 {name=l18 lab=n9}
T {row 0 col 8} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=R10 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 230 0 0 {name=l19 lab=n9}
C {lab_pin.sym} 900 290 0 0 {name=l20 lab=n10}
T {row 0 col 9} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=R11 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 230 0 0 {name=l21 lab=n10}
C {lab_pin.sym} 1200 290 0 0 {name=l22 lab=n11}
T {row 0 col 10} 1160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R12 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 230 0 0 {name=l23 lab=n11}
C {lab_pin.sym} 1500 290 0 0 {name=l24 lab=n12}
T {row 1 col 0} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R13 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l25 lab=n12}
C {lab_pin.sym} 0 550 0 0 {name=l26 lab=n13}
T {row 1 col 1} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=R14 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 490 0 0 {name=l27 lab=n13}
C {lab_pin.sym} 300 550 0 0 {name=l28 lab=n14}
T {row 1 col 3} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=R15 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 490 0 0 {name=l29 lab=n14}
C {lab_pin.sym} 600 550 0 0 {name=l30 lab=n15}
T {row 1 col 4} 560 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=R16 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 490 0 0 {name=l31 lab=n15}
C {lab_pin.sym} 900 550 0 0 {name=l32 lab=n16}
T {row 1 col 5} 860 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=R17 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 490 0 0 {name=l33 lab=n16}
C {lab_pin.sym} 1200 550 0 0 {name=l34 lab=n17}
T {row 1 col 6} 1160 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 520 0 0 {name=R18 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 490 0 0 {name=l35 lab=n17}
C {lab_pin.sym} 1500 550 0 0 {name=l36 lab=n18}
T {row 1 col 7} 1460 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R19 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l37 lab=n18}
C {lab_pin.sym} 0 810 0 0 {name=l38 lab=n19}
T {row 1 col 9} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 780 0 0 {name=R20 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 750 0 0 {name=l39 lab=n19}
C {lab_pin.sym} 300 810 0 0 {name=l40 lab=n20}
T {row 1 col 10} 260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 780 0 0 {name=R21 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 750 0 0 {name=l41 lab=n20}
C {lab_pin.sym} 600 810 0 0 {name=l42 lab=n21}
T {row 2 col 0} 560 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 780 0 0 {name=R22 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 750 0 0 {name=l43 lab=n21}
C {lab_pin.sym} 900 810 0 0 {name=l44 lab=n22}
T {row 2 col 1} 860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 780 0 0 {name=R23 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 750 0 0 {name=l45 lab=n22}
C {lab_pin.sym} 1200 810 0 0 {name=l46 lab=n23}
T {row 2 col 2} 1160 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 780 0 0 {name=R24 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 750 0 0 {name=l47 lab=n23}
C {lab_pin.sym} 1500 810 0 0 {name=l48 lab=n24}
T {row 2 col 3} 1460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R25 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l49 lab=n24}
C {lab_pin.sym} 0 1070 0 0 {name=l50 lab=n25}
T {row 2 col 5} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1040 0 0 {name=R26 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1010 0 0 {name=l51 lab=n25}
C {lab_pin.sym} 300 1070 0 0 {name=l52 lab=n26}
T {row 2 col 7} 260 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1040 0 0 {name=R27 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1010 0 0 {name=l53 lab=n26}
C {lab_pin.sym} 600 1070 0 0 {name=l54 lab=n27}
T {row 2 col 8} 560 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1040 0 0 {name=R28 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1010 0 0 {name=l55 lab=n27}
C {lab_pin.sym} 900 1070 0 0 {name=l56 lab=n28}
T {row 2 col 9} 860 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1040 0 0 {name=R29 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1010 0 0 {name=l57 lab=n28}
C {lab_pin.sym} 1200 1070 0 0 {name=l58 lab=n29}
T {row 2 col 10} 1160 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1040 0 0 {name=R30 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1010 0 0 {name=l59 lab=n29}
C {lab_pin.sym} 1500 1070 0 0 {name=l60 lab=n30}
T {row 3 col 0} 1460 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R31 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l61 lab=n30}
C {lab_pin.sym} 0 1330 0 0 {name=l62 lab=n31}
T {row 3 col 1} -40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1300 0 0 {name=R32 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1270 0 0 {name=l63 lab=n31}
C {lab_pin.sym} 300 1330 0 0 {name=l64 lab=n32}
T {row 3 col 3} 260 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1300 0 0 {name=R33 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1270 0 0 {name=l65 lab=n32}
C {lab_pin.sym} 600 1330 0 0 {name=l66 lab=n33}
T {row 3 col 4} 560 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1300 0 0 {name=R34 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1270 0 0 {name=l67 lab=n33}
C {lab_pin.sym} 900 1330 0 0 {name=l68 lab=n34}
T {row 3 col 5} 860 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1300 0 0 {name=R35 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1270 0 0 {name=l69 lab=n34}
C {lab_pin.sym} 1200 1330 0 0 {name=l70 lab=n35}
T {row 3 col 6} 1160 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1300 0 0 {name=R36 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1270 0 0 {name=l71 lab=n35}
C {lab_pin.sym} 1500 1330 0 0 {name=l72 lab=n36}
T {row 3 col 7} 1460 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=R37 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l73 lab=n36}
C {lab_pin.sym} 0 1590 0 0 {name=l74 lab=n37}
T {row 3 col 9} -40 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1560 0 0 {name=R38 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1530 0 0 {name=l75 lab=n37}
C {lab_pin.sym} 300 1590 0 0 {name=l76 lab=n38}
T {row 3 col 10} 260 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1560 0 0 {name=R39 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1530 0 0 {name=l77 lab=n38}
C {lab_pin.sym} 600 1590 0 0 {name=l78 lab=n39}
T {row 4 col 0} 560 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1560 0 0 {name=R40 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1530 0 0 {name=l79 lab=n39}
C {lab_pin.sym} 900 1590 0 0 {name=l80 lab=n40}
T {row 4 col 1} 860 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1560 0 0 {name=R41 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1530 0 0 {name=l81 lab=n40}
C {lab_pin.sym} 1200 1590 0 0 {name=l82 lab=n41}
T {row 4 col 2} 1160 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1560 0 0 {name=R42 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1530 0 0 {name=l83 lab=n41}
C {lab_pin.sym} 1500 1590 0 0 {name=l84 lab=n42}
T {row 4 col 3} 1460 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=R43 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l85 lab=n42}
C {lab_pin.sym} 0 1850 0 0 {name=l86 lab=n43}
T {row 4 col 4} -40 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1820 0 0 {name=R44 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1790 0 0 {name=l87 lab=n43}
C {lab_pin.sym} 300 1850 0 0 {name=l88 lab=n44}
T {row 4 col 5} 260 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1820 0 0 {name=R45 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1790 0 0 {name=l89 lab=n44}
C {lab_pin.sym} 600 1850 0 0 {name=l90 lab=n45}
T {row 4 col 6} 560 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1820 0 0 {name=R46 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1790 0 0 {name=l91 lab=n45}
C {lab_pin.sym} 900 1850 0 0 {name=l92 lab=n46}
T {row 4 col 7} 860 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1820 0 0 {name=R47 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1790 0 0 {name=l93 lab=n46}
C {lab_pin.sym} 1200 1850 0 0 {name=l94 lab=n47}
T {row 4 col 8} 1160 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1820 0 0 {name=R48 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1790 0 0 {name=l95 lab=n47}
C {lab_pin.sym} 1500 1850 0 0 {name=l96 lab=n48}
T {row 4 col 9} 1460 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=R49 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2050 0 0 {name=l97 lab=n48}
C {lab_pin.sym} 0 2110 0 0 {name=l98 lab=tap}
T {49th from rep, the tap: 49/55 = 0.8909; row 4 col 10} -40 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2080 0 0 {name=R50 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2050 0 0 {name=l99 lab=tap}
C {lab_pin.sym} 300 2110 0 0 {name=l100 lab=n50}
T {det side, six units about the array centre (row 2 col 5); row 1 col 2} 260 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2080 0 0 {name=R51 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2050 0 0 {name=l101 lab=n50}
C {lab_pin.sym} 600 2110 0 0 {name=l102 lab=n51}
T {row 1 col 8} 560 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2080 0 0 {name=R52 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2050 0 0 {name=l103 lab=n51}
C {lab_pin.sym} 900 2110 0 0 {name=l104 lab=n52}
T {row 2 col 4} 860 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2080 0 0 {name=R53 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2050 0 0 {name=l105 lab=n52}
C {lab_pin.sym} 1200 2110 0 0 {name=l106 lab=n53}
T {row 2 col 6} 1160 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 2080 0 0 {name=R54 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2050 0 0 {name=l107 lab=n53}
C {lab_pin.sym} 1500 2110 0 0 {name=l108 lab=n54}
T {row 3 col 2} 1460 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2340 0 0 {name=R55 w=8u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2310 0 0 {name=l109 lab=n54}
C {lab_pin.sym} 0 2370 0 0 {name=l110 lab=det}
T {row 3 col 8} -40 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2340 0 0 {name=P1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 300 2310 0 0 {name=l111 lab=tap}
C {lab_pin.sym} 300 2370 0 0 {name=l112 lab=VSS}
T {tap wire to the comparator's hold switch} 260 2390 0 0 0.2 0.2 {}
