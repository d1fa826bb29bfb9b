.subckt rx_sa inp inn ck cal t0 t1 t2 t3 t4 q qb vdd vss

* CLOCK BUFFER
* ck drives the preamp tails and precharge directly, so the preamp starts on
* the pin's own edge. ckb turns on the latch tail one inverter later.
xckb_n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* PREAMP
* The pair is NMOS so that it keeps its overdrive with both inputs at the
* rx_ref level (0.84 V at ss and -10 C), and low-threshold for the same reason.
* Each side has its own tail. The tail's triode resistance degenerates its
* side, which makes the trim act about twice as strongly on the weak (positive)
* side of the range as with one shared tail.
xtail_p tailp ck vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xtail_n tailn ck vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpair_p dip inp tailp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.09 pd=17.16 ps=22.88
xpair_n din inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.09 pd=17.16 ps=22.88
* Precharge does not fully restore din at T = 0 at ss and -10 C, which shows
* as up to 5 mV of hysteresis there. Do not widen it alone: 8 and 10 um remove that, but the
* trim then acts harder at low codes and the lane at ss decides a zero wrong.
xpre_p dip ck vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpre_n din ck vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* The split tails float while ck is low and gave up to 3 mV of hysteresis.
* They are tied together through the reset phase.
xeq tailp ckb tailn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM DRIVERS
* Both banks of a bit are driven by inverters of equal size, scaled with the
* bank, so the gates stay at AC ground while dip and din fall.
xt0b_n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt0b_p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt0d_n t0d t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt0d_p t0d t0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1b_n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1b_p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1d_n t1d t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1d_p t1d t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt2b_n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt2b_p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt2d_n t2d t2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt2d_p t2d t2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt3b_n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt3b_p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt3d_n t3d t3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt3d_p t3d t3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt4b_n t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt4b_p t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt4d_n t4d t4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt4d_p t4d t4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TRIM CAPACITORS
* Each unit is a PMOS gate with source and drain on a preamp output, which is
* precharged high and falls, so a unit with its gate low is inverted until
* the latch has decided and one with its gate high is off. A set bit loads
* dip and a clear bit loads din, so every code has 32 units on and the
* threshold rises with T. The fixed unit on din centres T = 16. The unit
* length is set for a positive range of 90 mV at ss and -10 C with the inputs
* at 0.84 V, which is the weak side at the weakest corner. Banks are given
* as m copies of the unit, because the kit's models fail their parameter
* checks at ss and -10 C for 0.42 um fingers written with nf.
xcp0 dip t0b dip vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp1 dip t1b dip vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp2 dip t2b dip vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp3 dip t3b dip vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp4 dip t4b dip vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn0 din t0d din vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn1 din t1d din vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn2 din t2d din vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn3 din t3d din vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn4 din t4d din vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcpx dip vdd dip vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcnx din vss din vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HALF STEP
* Calibration keeps the highest code that still decides a one with both
* inputs on ref, so it leaves the threshold up to one step below zero. One
* more unit on dip, on only while cal is low, lifts every threshold by half a
* step in use (a code step moves a unit from din to dip) and centres the
* residual. Its twin on din is always off.
xcph dip cal dip vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcnh din vdd din vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* LATCH STAGE
* The preamp outputs hold latp and latn low through xin_p and xin_n while ck
* is low, and tail2 is off. After the edge the side whose preamp output falls
* first lets its latch output rise first, and the cross-coupled pair finishes.
* The latch outputs sit near 0.65 V while it regenerates at ss and -10 C, so
* the cross-coupled NMOS are low-threshold.
xtail2 tail2 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xlat_pp latp latn tail2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlat_pn latn latp tail2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlat_np latp latn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlat_nn latn latp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xin_p latp dip vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_n latn din vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT LATCH
* latp high pulls qb down directly, and its inverse pulls q up. While the
* latch decides, latp and latn see only off NMOS gates and inverters in the
* same state, so their load does not depend on what q holds. The set and clear
* inverters are skewed towards their NMOS, so that q rises about as fast as
* it falls through its single NMOS.
xset_n set latp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=2 ad=0.51 as=1.02 pd=4.08 ps=8.16
xset_p set latp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xclr_n clear latn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=2 ad=0.51 as=1.02 pd=4.08 ps=8.16
xclr_p clear latn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xqup q set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqdn q latn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbup qb clear vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqbdn qb latp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak keeper holds q through the reset phase, overridden by the drivers
xkq_n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkq_p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkqb_n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkqb_p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends rx_sa
