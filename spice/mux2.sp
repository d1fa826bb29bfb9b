.subckt mux2 d0 d1 ck out vdd vss

* CLOCK PHASES
* ckt takes two inverters and ckc one inverter plus an always-on gate, so both phases
* switch together and the two halves of the clock see the same delay.
* The input inverters are wide for their load. With minimum devices the rising edge came
* out 15 ps late at ss, because their delay depends on ck's slew and on the P/N ratio.
Xian ck_n1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xiap ck_n1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
* each phase drives eight gate terminals
Xibn ckt ck_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xibp ckt ck_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
Xicn ck_n2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xicp ck_n2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* always-on gate standing for the second inverter delay
Xionn ck_n2 vdd ckc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xionp ck_n2 vss ckc vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* Each ckc edge is set by one device type, so at ss and -10 C ckc drifted 11 ps against ckt
* and the bits sent while ck was low came out 16 ps short. A cross-coupled pair at about three
* quarters of the phase drivers holds the phases together.
Xxtn ckt ckc vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xxtp ckt ckc vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xxcn ckc ckt vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xxcp ckc ckt vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
cwckt ckt vss 2f
cwckc ckc vss 2f

* D1 LATCH
* Transparent while ck is low. It opens as the mux leaves it, and the new d1 needs a gate and
* three inverters to reach the mux, so out does not glitch at the falling edge.
* Minimum devices, as it has the whole low half to settle.
Xl1in d1 ckc l1_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1ip d1 ckt l1_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1an l1_sb l1_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1ap l1_sb l1_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1bn q1 l1_sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1bp q1 l1_sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1kn q1 ckt l1_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1kp q1 ckc l1_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwq1 q1 vss 1f

* MUX
* input inverters isolate the latch and the d0 line from the mux node
Xi0n d0_n d0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xi0p d0_n d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xi1n q1_n q1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xi1p q1_n q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* wide PMOS, because m rises through it
Xt0n d0_n ckc m vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xt0p d0_n ckt m vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xt1n q1_n ckt m vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xt1p q1_n ckc m vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
cwm m vss 1f

* OUTPUT
* drives the next mux2 or the tx_driver input, PMOS set for equal rise and fall delay
Xo1n out m vss vss sky130_fd_pr__nfet_01v8 w=0.92 l=0.15 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
Xo1p out m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwout out vss 2f

.ends mux2
