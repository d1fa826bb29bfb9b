* rx_sa, extracted by Magic
.subckt rx_sa inp inn ck cal t0 t1 t2 t3 t4 q qb vdd vss
X0 latp dip vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
Cw0 dip din 2e-15
Cw1 dip vss 3.5f
Cw2 din vss 5e-15
Cw3 dip tailp 0.5f
Cw4 din tailn 0.25f
Cw5 latp latn 1f
Cw6 latp vss 2f
Cw7 latn vdd 4f
Cw8 ck vss 6f
Cw9 ckb vdd 7f
Cw10 ck ckb 1.5f
Cw11 tailp vss 3f
Cw12 tailn vss
+ 9f
Cw13 tail2 vdd 8.5f
Cw14 headt vss 6f
Cw15 headt vdd 3.25f
.ends rx_sa
