* rx_sa, extracted by Magic
.subckt rx_sa inp inn ck cal t0 t1 t2 t3 t4 q qb vdd vss
Cw0 dip din 2e-15
Cw1 dip vss three
Cw2 din vss 5e-15
.ends rx_sa
