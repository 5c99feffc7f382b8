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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2u l=9.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=rep}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=n1}
T {17 equal units, common-centroid about the tap} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=2u l=9.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=n2}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 w=2u l=9.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=n2}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=n3}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R4 w=2u l=9.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=n3}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=n4}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R5 w=2u l=9.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=n4}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=n5}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R6 w=2u l=9.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=n5}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=n6}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R7 w=2u l=9.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=n6}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=n7}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=R8 w=2u l=9.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 230 0 0 {name=l15 lab=n7}
C {lab_pin.sym} 300 290 0 0 {name=l16 lab=n8}
C {sg13g2_pr/rppd.sym} 600 260 0 0 {name=R9 w=2u l=9.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 230 0 0 {name=l17 lab=n8}
C {lab_pin.sym} 600 290 0 0 {name=l18 lab=n9}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=R10 w=2u l=9.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 230 0 0 {name=l19 lab=n9}
C {lab_pin.sym} 900 290 0 0 {name=l20 lab=n10}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=R11 w=2u l=9.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 230 0 0 {name=l21 lab=n10}
C {lab_pin.sym} 1200 290 0 0 {name=l22 lab=n11}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R12 w=2u l=9.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 230 0 0 {name=l23 lab=n11}
C {lab_pin.sym} 1500 290 0 0 {name=l24 lab=n12}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R13 w=2u l=9.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l25 lab=n12}
C {lab_pin.sym} 0 550 0 0 {name=l26 lab=n13}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=R14 w=2u l=9.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 490 0 0 {name=l27 lab=n13}
C {lab_pin.sym} 300 550 0 0 {name=l28 lab=n14}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=R15 w=2u l=9.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 490 0 0 {name=l29 lab=n14}
C {lab_pin.sym} 600 550 0 0 {name=l30 lab=tap}
T {tap after 15 of 17 units from rep, trimmed by unit length to 0.891 with the detector and comparator attached} 560 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=R16 w=2u l=9.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 490 0 0 {name=l31 lab=tap}
C {lab_pin.sym} 900 550 0 0 {name=l32 lab=n16}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=R17 w=2u l=9.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 490 0 0 {name=l33 lab=n16}
C {lab_pin.sym} 1200 550 0 0 {name=l34 lab=det}
C {sg13g2_pr/cap_cpara.sym} 1500 520 0 0 {name=P1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l35 lab=tap}
C {lab_pin.sym} 1500 550 0 0 {name=l36 lab=VSS}
T {tap wire to the comparator hold switch} 1460 570 0 0 0.2 0.2 {}
