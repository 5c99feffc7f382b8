.subckt ind_q10 a b l=100p
L1 a m {l}
* series loss for Q = 10 at 20 GHz
R1 m b {2*3.14159265*20e9*l/10}
.ends ind_q10
