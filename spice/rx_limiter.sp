.subckt rx_limiter in en out vdd vss

* ENABLE
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BIAS
* About 40 uA from the xhigh poly resistor. The low-threshold diode leaves the tails
* headroom at a 0.9 V common mode and 1.71 V. With en low the branch opens and pbias goes high.
xbiasp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbiasr pbias bias vss sky130_fd_pr__res_xhigh_po w=0.69 l=9.0
xbiasn bias en vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwpbias pbias vss 2f

* REFERENCE
* The xhigh poly resistor and 200 fF set the reference time constant, a few ns, so the
* reference settles within the wake wait while the 1 GHz ripple stays small.
* Half of the reference comes from the duty-cycle integrator through xtrimr.
xrefr in ref vss sky130_fd_pr__res_xhigh_po w=0.69 l=9.0
xrefc ref vss sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
xtrimr trim ref vss sky130_fd_pr__res_xhigh_po w=0.69 l=9.0
cwref ref vss 2f
cwtrim trim vss 1f

* DUTY-CYCLE INTEGRATOR
* The mean of out is compared with the mean of its complement o3, and the difference is
* integrated on ctl, which moves the slicing level until out is high for half the period.
* The slicing level alone cannot do this, because the TIA output is not symmetric about its mean.
xlpr out lpout vss sky130_fd_pr__res_xhigh_po w=0.69 l=36.0
xlpc lpout vss sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
xlpbr o3 lpoutb vss sky130_fd_pr__res_xhigh_po w=0.69 l=36.0
xlpbc lpoutb vss sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
cwlpout lpout vss 2f
cwlpoutb lpoutb vss 2f

* About 2 uA. The source resistors widen the linear range past the filter ripple, because a
* saturated pair would balance the times that each side leads instead of the means.
xtail3 tail3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdegen3a tail3 s3a vss sky130_fd_pr__res_xhigh_po w=0.69 l=27.0
xdegen3b tail3 s3b vss sky130_fd_pr__res_xhigh_po w=0.69 l=27.0
xpair3a m3 lpout s3a vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpair3b ctl lpoutb s3b vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror3a m3 m3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror3b ctl m3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xintc ctl vss sky130_fd_pr__cap_mim_m3_1 w=28.0 l=28.0
cwm3 m3 vss 1f
cwtail3 tail3 vss 1f
cws3a s3a vss 1f
cws3b s3b vss 1f
cwctl ctl vss 3f

* The gate opens with en low, so ctl keeps its trained level through idle.
xtrimgn ctl en trim vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrimgp ctl enb trim vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FIRST STAGE
* Tail about 160 uA. The 48/0.36 low-threshold pair is the slicer and sets the offset.
* Diode loads of 2/1 keep their own mismatch small, and the 1.2/1 cross-coupled pair
* raises the gain to about 2.5 at 1 GHz.
xtail1 tail1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.0 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpair1a d1n in tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=48.0 l=0.36 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpair1b d1p ref tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=48.0 l=0.36 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xload1a d1n d1n vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1b d1p d1p vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross1a d1n d1p vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1.0 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcross1b d1p d1n vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1.0 ad=0.348 as=0.348 pd=2.98 ps=2.98
cwd1n d1n vss 2f
cwd1p d1p vss 2f
cwtail1 tail1 vss 2f

* SECOND STAGE
* Tail about 80 uA. The NMOS mirror turns the difference into one full-swing node, and the
* park device holds it low with en low so the inverters draw nothing.
xtail2 tail2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xpair2a m2 d1p tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.36 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpair2b o2 d1n tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.36 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmirrora m2 m2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.36 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirrorb o2 m2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.36 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark o2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwm2 m2 vss 2f
cwo2 o2 vss 2f
cwtail2 tail2 vss 2f

* OUTPUT
* A small first inverter loads the mirror node lightly, the second drives rx_dline.
xinv1n o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2n out o3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2p out o3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwo3 o3 vss 1f
cwout out vss 3f

.ends rx_limiter
