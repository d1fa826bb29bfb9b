.subckt rx_sa inp inn ck t0 t1 t2 t3 t4 q qb vdd vss

* CLOCK BUFFER
* ck drives the preamp tail and precharge directly, so the preamp starts on
* the pin's own edge. ckb only releases the latch reset.
xckb_n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckb_p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwckb ckb vss 2f

* PREAMP
* The NMOS pair keeps its overdrive with both inputs at 0.84 to 0.95 V at
* every corner. Low-threshold devices give about 0.35 V of it at ss and -10 C.
xtail tail ck vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.32 pd=13.16 ps=17.48
xpair_p dip inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.32 pd=13.16 ps=17.48
xpair_n din inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.32 pd=13.16 ps=17.48
* precharge high while ck is low, restoring dip and din within the reset phase at ss
xpre_p dip ck vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpre_n din ck vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
cwtail tail vss 3f
cwdip dip vss 3f
cwdin din vss 3f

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
* Each unit is a PMOS gate with source and drain on the preamp output, which
* stays above 1 V while the latch decides, so a unit with its gate low is
* fully inverted and one with its gate high is off. A set bit loads dip and a
* clear bit loads din, so every code has 32 units on and the threshold rises
* linearly with T. The fixed unit on din centres T = 16.
xcp0 dip t0b dip vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp1 dip t1b dip vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp2 dip t2b dip vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp3 dip t3b dip vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp4 dip t4b dip vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn0 din t0d din vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn1 din t1d din vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn2 din t2d din vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn3 din t3d din vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn4 din t4d din vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcpx dip vdd dip vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcnx din vss din vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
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
* The preamp outputs hold latp and latn low through their NMOS while ck is
* low, and the tail is off. After the edge the side whose preamp output falls
* first lets its latch output rise first, and the cross-coupled pair finishes.
xtail2 tail2 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xlat_pp latp latn tail2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlat_pn latn latp tail2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlat_np latp latn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlat_nn latn latp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_p latp dip vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_n latn din vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwtail2 tail2 vss 2f
cwlatp latp vss 2f
cwlatn latn vss 2f

* OUTPUT LATCH
* latp high pulls qb down directly, and its inverse pulls q up. While the
* latch decides, latp and latn see only off NMOS gates and inverters in the
* same state, so their load does not depend on what q holds.
xset_n set latp vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xset_p set latp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclr_n clear latn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xclr_p clear latn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqup q set vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqdn q latn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbup qb clear vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqbdn qb latp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
