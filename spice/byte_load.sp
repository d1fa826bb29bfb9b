.subckt byte_load in vdd vss

* BYTE WIRE
* About 400 um of 0.3 um metal across the byte, split as a pi of 40 fF in all.
cwnear in vss 20f
rwire in far 170
cwfar far vss 20f

* SEVEN MORE DELAY-LINE INPUTS
* Each is the input buffer of rx_dline. Its second inverter drives the first delay stage,
* whose inverter takes 3.95 fF of gate charge a swing at tt, plus 1 fF of wire.
xb1n b1_1 far vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xb1p b1_1 far vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xb2n n0_1 b1_1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xb2p n0_1 b1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88 m=7
cwb1 b1_1 vss 7f
cwn0 n0_1 vss 35f
.ends byte_load
