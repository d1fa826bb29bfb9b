.subckt rx_sa inp inn ck cal t0 t1 t2 t3 t4 q qb vdd vss

* CLOCK BUFFER
* ck drives the preamp tails, the sinks and the precharge directly, so the
* preamp starts on the pin's own edge. ckb turns on the latch tail one
* inverter later, and the NMOS is the strong side because that edge sets when
* the latch starts.
xckb_n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xckb_p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* PREAMP
* The pair is NMOS so that it keeps its overdrive with both inputs at the
* rx_ref level (0.84 V at ss and -10 C), and low-threshold for the same reason.
* Each side has its own tail, narrow enough that its triode resistance
* degenerates the side and straightens the pair's current against inn, which
* keeps the trim step from growing towards the positive end of the range.
xtail_p tailp ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xtail_n tailn ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpair_p dip inp tailp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xpair_n din inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* dip and din carry no trim capacitance, so 6 um restores them with their
* wiring well within the reset phase
xpre_p dip ck vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpre_n din ck vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* The split tails float while ck is low and would keep a level set by the
* last decision. They are tied together through the reset phase.
xeq tailp ckb tailn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM DRIVERS
* Both banks of a bit are driven by inverters of equal size, scaled with the
* bank. The unit gates see dip and din fall through the units' channels at
* each edge, and drivers of unequal strength would let the larger banks lose
* more drive than the smaller.
xt0b_n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt0b_p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt0d_n t0d t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt0d_p t0d t0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1b_n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt1b_p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt1d_n t1d t1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt1d_p t1d t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt2b_n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xt2b_p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xt2d_n t2d t2b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xt2d_p t2d t2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xt3b_n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.974 pd=3.94 ps=7.88
xt3b_p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.974 pd=3.94 ps=7.88
xt3d_n t3d t3b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.974 pd=3.94 ps=7.88
xt3d_p t3d t3b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.974 pd=3.94 ps=7.88
xt4b_n t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=4 ad=0.974 as=1.461 pd=7.88 ps=11.82
xt4b_p t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=4 ad=0.974 as=1.461 pd=7.88 ps=11.82
xt4d_n t4d t4b vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=4 ad=0.974 as=1.461 pd=7.88 ps=11.82
xt4d_p t4d t4b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=4 ad=0.974 as=1.461 pd=7.88 ps=11.82

* TRIM
* Each unit is a minimum PMOS from the trim head to a preamp output, on with its
* gate low. A set bit sources into dip and a clear bit into din, so the
* threshold rises with T. The units sit in deep triode with their full gate
* drive, so the head's current divides between dip and din in the ratio of
* their conductances, which match to a few percent. Units near threshold that
* shared a tail divided it by their threshold voltages instead, and one sample
* in twenty lost a whole step at a major transition.
* The sinks below, more than the head, set how far dip and din fall under
* headt and so the step (7 to 12 mV about the centre), which holds code 0 and
* code 31 beyond +-90 mV at ss and -10 C. The head is always on, so headt
* returns to vdd with dip and din in every reset phase.
xhead headt vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xup0 dip t0b headt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xup1 dip t1b headt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xup2 dip t2b headt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xup3 dip t3b headt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xup4 dip t4b headt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xun0 din t0d headt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xun1 din t1d headt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xun2 din t2d headt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xun3 din t3d headt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xun4 din t4d headt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* one fixed unit on din centres T = 16 in use, and its twin on dip is off
xunx din vss headt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xupx dip vdd headt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HALF STEP
* Calibration keeps the highest code that still decides a one with both
* inputs on ref, so it leaves the threshold up to one step below zero. One
* more unit on din, on only while cal is high, lowers the threshold by half a
* step during calibration (a code step moves a unit from din to dip) and so
* centres the residual in use. Its twin on dip is always off.
xcalb_n calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcalb_p calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunh din calb headt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xuph dip vdd headt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SINKS
* The units source into dip and din while they fall, which alone slowed the
* decision by 20 ps at ss. A minimum sink on each output, on with ck, restores
* the common-mode fall. Wider sinks doubled the trim range with the step.
xsink_p dip ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink_n din ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* LATCH STAGE
* The preamp outputs hold latp and latn low through xin_p and xin_n while ck
* is low, and tail2 is off. After the edge the side whose preamp output falls
* first lets its latch output rise first, and the cross-coupled pair finishes.
* The latch outputs regenerate near 0.8 V at ss and -10 C, where a standard
* PMOS with its source at 1.7 V is barely on, so both cross-coupled pairs are
* low-threshold. The NMOS pair is kept narrow because it loads the rising side.
xtail2 tail2 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xlat_pp latp latn tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlat_pn latn latp tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlat_np latp latn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlat_nn latn latp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_p latp dip vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_n latn din vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT LATCH
* latp high pulls qb down directly, and its inverse pulls q up. While the
* latch decides, latp and latn see only off NMOS gates and inverters in the
* same state, so their load does not depend on what q holds. The set and clear
* inverters use standard NMOS, whose threshold lies above the latch's common
* level, so neither output moves before the latch has decided. Their PMOS
* restore set and clear within the reset phase.
xset_n set latp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xset_p set latp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclr_n clear latn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xclr_p clear latn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqup q set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqdn q latn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbup qb clear vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqbdn qb latp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak keeper holds q through the reset phase, overridden by the drivers
xkq_n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkq_p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkqb_n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkqb_p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends rx_sa
