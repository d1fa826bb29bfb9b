.subckt rx_sa inp inn ck t0 t1 t2 t3 t4 q qb vdd vss

* CLOCK BUFFERS
* ckb drives the preamp tail and reset gates, about 85 fF
xckb_n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xckb_p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xckd_n ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckd_p ckd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwckb ckb vss 3f
cwckd ckd vss 2f

* PREAMP
* Tail wide because its drop takes overdrive from the pair, which is short
* of it at ss with ref near 0.93 V. Minimum length because its gate loads ckb.
xtail1 tail1 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
* The pair is low-threshold because the regular PMOS at ss and 105 C has too
* little overdrive with the inputs near 0.6 V. About 10 um2 a side gives
* about 5 mV of pair offset sigma in the kit mismatch model, and the width
* sets the ramp rate at ss.
xpair_p dip inp tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xpair_n din inn tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
* reset to ground while ck is low, wide enough to turn the latch inputs off
* early in the reset phase
xrst_p dip ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_n din ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwtail1 tail1 vss 3f
cwdip dip vss 3f
cwdin din vss 3f

* TRIM DRIVERS
* Both banks of a bit are driven by inverters of equal size, scaled with the
* bank, so the gates stay at AC ground while dip and din ramp.
xt0b_n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt0b_p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt0d_n t0d t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt0d_p t0d t0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1b_n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.183 as=0.183 pd=2.13 ps=2.13
xt1b_p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.183 as=0.183 pd=2.13 ps=2.13
xt1d_n t1d t1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.183 as=0.183 pd=2.13 ps=2.13
xt1d_p t1d t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.183 as=0.183 pd=2.13 ps=2.13
xt2b_n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.304 as=0.304 pd=3.55 ps=3.55
xt2b_p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.304 as=0.304 pd=3.55 ps=3.55
xt2d_n t2d t2b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.304 as=0.304 pd=3.55 ps=3.55
xt2d_p t2d t2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.304 as=0.304 pd=3.55 ps=3.55
xt3b_n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.548 as=0.548 pd=6.39 ps=6.39
xt3b_p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.548 as=0.548 pd=6.39 ps=6.39
xt3d_n t3d t3b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.548 as=0.548 pd=6.39 ps=6.39
xt3d_p t3d t3b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.548 as=0.548 pd=6.39 ps=6.39
xt4b_n t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=1.04 as=1.04 pd=12.1 ps=12.1
xt4b_p t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=16 ad=1.04 as=1.04 pd=12.1 ps=12.1
xt4d_n t4d t4b vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=1.04 as=1.04 pd=12.1 ps=12.1
xt4d_p t4d t4b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=16 ad=1.04 as=1.04 pd=12.1 ps=12.1

* TRIM CAPACITORS
* Each unit is an NMOS gate with source and drain on the preamp output. A set
* bit loads din and a clear bit loads dip, so every code has 32 units on and
* the threshold moves linearly in T. The fixed unit on dip centres T = 16.
* The unit length is set for a range of 90 mV each way at ss and 105 C.
xcn0 din t0d din vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.195 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn1 din t1d din vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.195 nf=2 ad=0.183 as=0.183 pd=2.13 ps=2.13
xcn2 din t2d din vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.195 nf=4 ad=0.304 as=0.304 pd=3.55 ps=3.55
xcn3 din t3d din vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.195 nf=8 ad=0.548 as=0.548 pd=6.39 ps=6.39
xcn4 din t4d din vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.195 nf=16 ad=1.04 as=1.04 pd=12.1 ps=12.1
xcp0 dip t0b dip vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.195 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp1 dip t1b dip vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.195 nf=2 ad=0.183 as=0.183 pd=2.13 ps=2.13
xcp2 dip t2b dip vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.195 nf=4 ad=0.304 as=0.304 pd=3.55 ps=3.55
xcp3 dip t3b dip vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.195 nf=8 ad=0.548 as=0.548 pd=6.39 ps=6.39
xcp4 dip t4b dip vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.195 nf=16 ad=1.04 as=1.04 pd=12.1 ps=12.1
xcnx din vss din vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.195 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcpx dip vdd dip vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.195 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwt0b t0b vss 1f
cwt0d t0d vss 1f
cwt1b t1b vss 1f
cwt1d t1d vss 1f
cwt2b t2b vss 1f
cwt2d t2d vss 1f
cwt3b t3b vss 1f
cwt3d t3d vss 1f
cwt4b t4b vss 1f
cwt4d t4d vss 1f

* LATCH STAGE
* Outputs are precharged high while ck is low. The preamp outputs drive the
* NMOS pull-downs, so the latch draws no current until dip or din passes the
* NMOS threshold, by which time the preamp has built its difference.
* precharge wide enough to restore both outputs before the next edge at ss
xpre_p latp ckd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpre_n latn ckd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlat_pp latp latn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat_pn latn latp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide NMOS for fast regeneration, low-threshold inputs to start it earlier
xlat_np latp latn foot_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlat_nn latn latp foot_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xin_p foot_p dip vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
xin_n foot_n din vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
cwfootp foot_p vss 1f
cwfootn foot_n vss 1f
cwlatp latp vss 2f
cwlatn latn vss 2f

* OUTPUT LATCH
* latn low pulls q up directly, and its inverse pulls qb down. While the
* latch decides, latp and latn see only off PMOS gates and inverters in the
* same state, so their load does not depend on what q holds. A NAND latch
* here loads them unequally and adds hysteresis.
xset_n set latn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_p set latn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclr_n clear latp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclr_p clear latp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqup q latn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqdn q clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbup qb latp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbdn qb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak keeper holds q through the reset phase, overridden by the drivers
xkq_n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkq_p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkqb_n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkqb_p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwset set vss 1f
cwclear clear vss 1f
cwq q vss 2f
cwqb qb vss 2f

.ends rx_sa
