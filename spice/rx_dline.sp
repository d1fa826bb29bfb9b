.subckt rx_dline in code0 code1 code2 code3 code4 code5 half out outb vdd vss

* CONTROL COMPLEMENTS
xcb0n codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcb0p codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xcb1n codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcb1p codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xcb2n codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcb2p codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xcb3n codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcb3p codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xcb4n codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcb4p codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xcb5n codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcb5p codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xhbn halfb half vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhbp halfb half vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18

* INPUT BUFFER
* A small first inverter keeps the load on the limiter low, the second drives like a stage.
xib1n b1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib1p b1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib2n n0 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib2p n0 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
cwb1 b1 vss 1f

* DELAY STAGES
* Every node carries one 2.65 fF MIM unit of code5, and the units of code4 down to code0
* go one a node over alternate odd and even nodes. Rising and falling edges then see the
* same load, and no node is slow enough to eat into the half period at ss.
* Transmission gates let every unit swing rail to rail, so both edges move the same charge.
* With half set, each selected unit picks up five more through its half gate.
* Inverters 1.0/2.15 put one unit near 7 ps at tt. Code gates of 0.55 um keep a unit RC
* near 5 ps. Half gates of 1.26 um carry the five extra units, and wider ones would add
* their junctions to every unit and raise the normal-mode step.

* STAGE 1
xst1n n1 n0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst1p n1 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk1_5n n1 code5 y1_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk1_5p n1 codeb5 y1_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc1_5 y1_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh1_5n y1_5 half z1_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh1_5p y1_5 halfb z1_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd1_5 z1_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk1_4n n1 code4 y1_4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk1_4p n1 codeb4 y1_4 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc1_4 y1_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh1_4n y1_4 half z1_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh1_4p y1_4 halfb z1_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd1_4 z1_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn1 n1 vss 1f

* STAGE 2
xst2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk2_5n n2 code5 y2_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk2_5p n2 codeb5 y2_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc2_5 y2_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh2_5n y2_5 half z2_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh2_5p y2_5 halfb z2_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd2_5 z2_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk2_4n n2 code4 y2_4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk2_4p n2 codeb4 y2_4 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc2_4 y2_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh2_4n y2_4 half z2_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh2_4p y2_4 halfb z2_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd2_4 z2_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn2 n2 vss 1f

* STAGE 3
xst3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk3_5n n3 code5 y3_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk3_5p n3 codeb5 y3_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc3_5 y3_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh3_5n y3_5 half z3_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh3_5p y3_5 halfb z3_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd3_5 z3_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk3_4n n3 code4 y3_4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk3_4p n3 codeb4 y3_4 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc3_4 y3_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh3_4n y3_4 half z3_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh3_4p y3_4 halfb z3_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd3_4 z3_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn3 n3 vss 1f

* STAGE 4
xst4n n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst4p n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk4_5n n4 code5 y4_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk4_5p n4 codeb5 y4_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc4_5 y4_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh4_5n y4_5 half z4_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh4_5p y4_5 halfb z4_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd4_5 z4_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk4_4n n4 code4 y4_4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk4_4p n4 codeb4 y4_4 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc4_4 y4_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh4_4n y4_4 half z4_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh4_4p y4_4 halfb z4_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd4_4 z4_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn4 n4 vss 1f

* STAGE 5
xst5n n5 n4 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst5p n5 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk5_5n n5 code5 y5_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk5_5p n5 codeb5 y5_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc5_5 y5_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh5_5n y5_5 half z5_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh5_5p y5_5 halfb z5_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd5_5 z5_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk5_4n n5 code4 y5_4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk5_4p n5 codeb4 y5_4 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc5_4 y5_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh5_4n y5_4 half z5_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh5_4p y5_4 halfb z5_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd5_4 z5_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn5 n5 vss 1f

* STAGE 6
xst6n n6 n5 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst6p n6 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk6_5n n6 code5 y6_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk6_5p n6 codeb5 y6_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc6_5 y6_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh6_5n y6_5 half z6_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh6_5p y6_5 halfb z6_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd6_5 z6_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk6_4n n6 code4 y6_4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk6_4p n6 codeb4 y6_4 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc6_4 y6_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh6_4n y6_4 half z6_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh6_4p y6_4 halfb z6_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd6_4 z6_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn6 n6 vss 1f

* STAGE 7
xst7n n7 n6 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst7p n7 n6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk7_5n n7 code5 y7_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk7_5p n7 codeb5 y7_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc7_5 y7_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh7_5n y7_5 half z7_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh7_5p y7_5 halfb z7_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd7_5 z7_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk7_4n n7 code4 y7_4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk7_4p n7 codeb4 y7_4 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc7_4 y7_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh7_4n y7_4 half z7_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh7_4p y7_4 halfb z7_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd7_4 z7_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn7 n7 vss 1f

* STAGE 8
xst8n n8 n7 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst8p n8 n7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk8_5n n8 code5 y8_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk8_5p n8 codeb5 y8_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc8_5 y8_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh8_5n y8_5 half z8_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh8_5p y8_5 halfb z8_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd8_5 z8_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk8_4n n8 code4 y8_4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk8_4p n8 codeb4 y8_4 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc8_4 y8_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh8_4n y8_4 half z8_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh8_4p y8_4 halfb z8_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd8_4 z8_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn8 n8 vss 1f

* STAGE 9
xst9n n9 n8 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst9p n9 n8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk9_5n n9 code5 y9_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk9_5p n9 codeb5 y9_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc9_5 y9_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh9_5n y9_5 half z9_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh9_5p y9_5 halfb z9_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd9_5 z9_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk9_4n n9 code4 y9_4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk9_4p n9 codeb4 y9_4 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc9_4 y9_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh9_4n y9_4 half z9_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh9_4p y9_4 halfb z9_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd9_4 z9_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn9 n9 vss 1f

* STAGE 10
xst10n n10 n9 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst10p n10 n9 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk10_5n n10 code5 y10_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk10_5p n10 codeb5 y10_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc10_5 y10_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh10_5n y10_5 half z10_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh10_5p y10_5 halfb z10_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd10_5 z10_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk10_4n n10 code4 y10_4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk10_4p n10 codeb4 y10_4 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc10_4 y10_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh10_4n y10_4 half z10_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh10_4p y10_4 halfb z10_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd10_4 z10_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn10 n10 vss 1f

* STAGE 11
xst11n n11 n10 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst11p n11 n10 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk11_5n n11 code5 y11_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk11_5p n11 codeb5 y11_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc11_5 y11_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh11_5n y11_5 half z11_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh11_5p y11_5 halfb z11_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd11_5 z11_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk11_4n n11 code4 y11_4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk11_4p n11 codeb4 y11_4 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc11_4 y11_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh11_4n y11_4 half z11_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh11_4p y11_4 halfb z11_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd11_4 z11_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn11 n11 vss 1f

* STAGE 12
xst12n n12 n11 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst12p n12 n11 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk12_5n n12 code5 y12_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk12_5p n12 codeb5 y12_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc12_5 y12_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh12_5n y12_5 half z12_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh12_5p y12_5 halfb z12_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd12_5 z12_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk12_4n n12 code4 y12_4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk12_4p n12 codeb4 y12_4 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc12_4 y12_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh12_4n y12_4 half z12_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh12_4p y12_4 halfb z12_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd12_4 z12_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn12 n12 vss 1f

* STAGE 13
xst13n n13 n12 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst13p n13 n12 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk13_5n n13 code5 y13_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk13_5p n13 codeb5 y13_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc13_5 y13_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh13_5n y13_5 half z13_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh13_5p y13_5 halfb z13_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd13_5 z13_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk13_4n n13 code4 y13_4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk13_4p n13 codeb4 y13_4 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc13_4 y13_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh13_4n y13_4 half z13_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh13_4p y13_4 halfb z13_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd13_4 z13_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn13 n13 vss 1f

* STAGE 14
xst14n n14 n13 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst14p n14 n13 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk14_5n n14 code5 y14_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk14_5p n14 codeb5 y14_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc14_5 y14_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh14_5n y14_5 half z14_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh14_5p y14_5 halfb z14_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd14_5 z14_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk14_4n n14 code4 y14_4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk14_4p n14 codeb4 y14_4 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc14_4 y14_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh14_4n y14_4 half z14_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh14_4p y14_4 halfb z14_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd14_4 z14_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn14 n14 vss 1f

* STAGE 15
xst15n n15 n14 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst15p n15 n14 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk15_5n n15 code5 y15_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk15_5p n15 codeb5 y15_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc15_5 y15_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh15_5n y15_5 half z15_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh15_5p y15_5 halfb z15_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd15_5 z15_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk15_4n n15 code4 y15_4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk15_4p n15 codeb4 y15_4 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc15_4 y15_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh15_4n y15_4 half z15_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh15_4p y15_4 halfb z15_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd15_4 z15_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn15 n15 vss 1f

* STAGE 16
xst16n n16 n15 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst16p n16 n15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk16_5n n16 code5 y16_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk16_5p n16 codeb5 y16_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc16_5 y16_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh16_5n y16_5 half z16_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh16_5p y16_5 halfb z16_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd16_5 z16_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk16_4n n16 code4 y16_4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk16_4p n16 codeb4 y16_4 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc16_4 y16_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh16_4n y16_4 half z16_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh16_4p y16_4 halfb z16_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd16_4 z16_4 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn16 n16 vss 1f

* STAGE 17
xst17n n17 n16 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst17p n17 n16 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk17_5n n17 code5 y17_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk17_5p n17 codeb5 y17_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc17_5 y17_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh17_5n y17_5 half z17_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh17_5p y17_5 halfb z17_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd17_5 z17_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk17_3n n17 code3 y17_3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk17_3p n17 codeb3 y17_3 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc17_3 y17_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh17_3n y17_3 half z17_3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh17_3p y17_3 halfb z17_3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd17_3 z17_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn17 n17 vss 1f

* STAGE 18
xst18n n18 n17 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst18p n18 n17 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk18_5n n18 code5 y18_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk18_5p n18 codeb5 y18_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc18_5 y18_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh18_5n y18_5 half z18_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh18_5p y18_5 halfb z18_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd18_5 z18_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk18_3n n18 code3 y18_3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk18_3p n18 codeb3 y18_3 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc18_3 y18_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh18_3n y18_3 half z18_3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh18_3p y18_3 halfb z18_3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd18_3 z18_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn18 n18 vss 1f

* STAGE 19
xst19n n19 n18 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst19p n19 n18 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk19_5n n19 code5 y19_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk19_5p n19 codeb5 y19_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc19_5 y19_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh19_5n y19_5 half z19_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh19_5p y19_5 halfb z19_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd19_5 z19_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk19_3n n19 code3 y19_3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk19_3p n19 codeb3 y19_3 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc19_3 y19_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh19_3n y19_3 half z19_3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh19_3p y19_3 halfb z19_3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd19_3 z19_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn19 n19 vss 1f

* STAGE 20
xst20n n20 n19 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst20p n20 n19 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk20_5n n20 code5 y20_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk20_5p n20 codeb5 y20_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc20_5 y20_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh20_5n y20_5 half z20_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh20_5p y20_5 halfb z20_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd20_5 z20_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk20_3n n20 code3 y20_3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk20_3p n20 codeb3 y20_3 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc20_3 y20_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh20_3n y20_3 half z20_3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh20_3p y20_3 halfb z20_3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd20_3 z20_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn20 n20 vss 1f

* STAGE 21
xst21n n21 n20 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst21p n21 n20 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk21_5n n21 code5 y21_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk21_5p n21 codeb5 y21_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc21_5 y21_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh21_5n y21_5 half z21_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh21_5p y21_5 halfb z21_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd21_5 z21_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk21_3n n21 code3 y21_3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk21_3p n21 codeb3 y21_3 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc21_3 y21_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh21_3n y21_3 half z21_3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh21_3p y21_3 halfb z21_3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd21_3 z21_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn21 n21 vss 1f

* STAGE 22
xst22n n22 n21 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst22p n22 n21 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk22_5n n22 code5 y22_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk22_5p n22 codeb5 y22_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc22_5 y22_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh22_5n y22_5 half z22_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh22_5p y22_5 halfb z22_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd22_5 z22_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk22_3n n22 code3 y22_3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk22_3p n22 codeb3 y22_3 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc22_3 y22_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh22_3n y22_3 half z22_3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh22_3p y22_3 halfb z22_3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd22_3 z22_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn22 n22 vss 1f

* STAGE 23
xst23n n23 n22 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst23p n23 n22 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk23_5n n23 code5 y23_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk23_5p n23 codeb5 y23_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc23_5 y23_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh23_5n y23_5 half z23_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh23_5p y23_5 halfb z23_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd23_5 z23_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk23_3n n23 code3 y23_3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk23_3p n23 codeb3 y23_3 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc23_3 y23_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh23_3n y23_3 half z23_3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh23_3p y23_3 halfb z23_3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd23_3 z23_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn23 n23 vss 1f

* STAGE 24
xst24n n24 n23 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst24p n24 n23 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk24_5n n24 code5 y24_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk24_5p n24 codeb5 y24_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc24_5 y24_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh24_5n y24_5 half z24_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh24_5p y24_5 halfb z24_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd24_5 z24_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk24_3n n24 code3 y24_3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk24_3p n24 codeb3 y24_3 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc24_3 y24_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh24_3n y24_3 half z24_3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh24_3p y24_3 halfb z24_3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd24_3 z24_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn24 n24 vss 1f

* STAGE 25
xst25n n25 n24 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst25p n25 n24 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk25_5n n25 code5 y25_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk25_5p n25 codeb5 y25_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc25_5 y25_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh25_5n y25_5 half z25_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh25_5p y25_5 halfb z25_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd25_5 z25_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk25_2n n25 code2 y25_2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk25_2p n25 codeb2 y25_2 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc25_2 y25_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh25_2n y25_2 half z25_2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh25_2p y25_2 halfb z25_2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd25_2 z25_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn25 n25 vss 1f

* STAGE 26
xst26n n26 n25 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst26p n26 n25 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk26_5n n26 code5 y26_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk26_5p n26 codeb5 y26_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc26_5 y26_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh26_5n y26_5 half z26_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh26_5p y26_5 halfb z26_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd26_5 z26_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk26_2n n26 code2 y26_2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk26_2p n26 codeb2 y26_2 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc26_2 y26_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh26_2n y26_2 half z26_2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh26_2p y26_2 halfb z26_2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd26_2 z26_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn26 n26 vss 1f

* STAGE 27
xst27n n27 n26 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst27p n27 n26 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk27_5n n27 code5 y27_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk27_5p n27 codeb5 y27_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc27_5 y27_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh27_5n y27_5 half z27_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh27_5p y27_5 halfb z27_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd27_5 z27_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk27_2n n27 code2 y27_2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk27_2p n27 codeb2 y27_2 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc27_2 y27_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh27_2n y27_2 half z27_2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh27_2p y27_2 halfb z27_2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd27_2 z27_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn27 n27 vss 1f

* STAGE 28
xst28n n28 n27 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst28p n28 n27 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk28_5n n28 code5 y28_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk28_5p n28 codeb5 y28_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc28_5 y28_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh28_5n y28_5 half z28_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh28_5p y28_5 halfb z28_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd28_5 z28_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk28_2n n28 code2 y28_2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk28_2p n28 codeb2 y28_2 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc28_2 y28_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh28_2n y28_2 half z28_2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh28_2p y28_2 halfb z28_2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd28_2 z28_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn28 n28 vss 1f

* STAGE 29
xst29n n29 n28 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst29p n29 n28 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk29_5n n29 code5 y29_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk29_5p n29 codeb5 y29_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc29_5 y29_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh29_5n y29_5 half z29_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh29_5p y29_5 halfb z29_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd29_5 z29_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk29_1n n29 code1 y29_1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk29_1p n29 codeb1 y29_1 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc29_1 y29_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh29_1n y29_1 half z29_1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh29_1p y29_1 halfb z29_1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd29_1 z29_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn29 n29 vss 1f

* STAGE 30
xst30n n30 n29 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst30p n30 n29 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk30_5n n30 code5 y30_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk30_5p n30 codeb5 y30_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc30_5 y30_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh30_5n y30_5 half z30_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh30_5p y30_5 halfb z30_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd30_5 z30_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk30_1n n30 code1 y30_1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk30_1p n30 codeb1 y30_1 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc30_1 y30_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh30_1n y30_1 half z30_1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh30_1p y30_1 halfb z30_1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd30_1 z30_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn30 n30 vss 1f

* STAGE 31
xst31n n31 n30 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst31p n31 n30 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk31_5n n31 code5 y31_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk31_5p n31 codeb5 y31_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc31_5 y31_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh31_5n y31_5 half z31_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh31_5p y31_5 halfb z31_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd31_5 z31_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
xk31_0n n31 code0 y31_0 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk31_0p n31 codeb0 y31_0 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc31_0 y31_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh31_0n y31_0 half z31_0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh31_0p y31_0 halfb z31_0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd31_0 z31_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn31 n31 vss 1f

* STAGE 32
xst32n n32 n31 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst32p n32 n31 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xk32_5n n32 code5 y32_5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xk32_5p n32 codeb5 y32_5 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xc32_5 y32_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xh32_5n y32_5 half z32_5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xh32_5p y32_5 halfb z32_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd32_5 z32_5 vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=5 mult=5
cwn32 n32 vss 1f

* OUTPUT BUFFER
* Tapered up to drive both output branches from one node.
xob1n x1 n32 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xob1p x1 n32 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xob2n x x1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xob2p x x1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
cwx1 x1 vss 1f
cwx x vss 1f

* OUTPUT SPLIT
* The inverter and the transmission gate give the two phases the same delay, and a weak
* cross-coupled pair pulls their crossings together.
xsan a1 x vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsap a1 x vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtn b1x vdd x vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtp b1x vss x vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkan b1x a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkap b1x a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkbn a1 b1x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbp a1 b1x vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwa a1 vss 1f
cwb b1x vss 1f

* OUTPUT DRIVERS
* Sized for 120 fF on out (two SA clock pins, divider, demultiplexer) and 60 fF on outb.
xodn out a1 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xodp out a1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xobdn outb b1x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xobdp outb b1x vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
cwout out vss 3f
cwoutb outb vss 3f

.ends rx_dline
