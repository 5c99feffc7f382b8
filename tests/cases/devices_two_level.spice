* two inverters and a load, 4 transistors and 1 rppd
**.subckt inv a y VDD VSS
XM1 y a VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 y a VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=4
**.ends
.subckt pair in out VDD VSS
xi1 in mid VDD VSS inv
xi2 mid
+ out VDD VSS inv
XR1 out VSS VSS rppd w=1u l=2u m=3 b=0
XC1 out VSS cap_cmim w=5u l=5u m=1
XP1 out VSS cparasitic C=1f
.ends pair
