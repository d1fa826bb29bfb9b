.subckt rx_dline_unit node sel selb hsel hselb vdd vss

* NORMAL UNIT
xkn node sel y vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ narrow, because its junction loads the node at every code
xkp node selb y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wider than xkn so both rails settle alike
xc y vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ smallest MIM, one LSB
cwy y vss 0.2f

* HALF UNITS
* The half units hang on the node through their own gate, not behind xkn. Behind the normal gate
* the series resistance hid much of their charge at ff but not at ss, so the half range was 1.9 ns
* at ff while code 63 took over 10 ns at ss.
xhn node hsel z vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ narrow, because its junction loads the node in normal mode too
xhp node hselb z vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ twice xhn, so the 11 fF reach both rails alike
xd z vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=3 mult=3 $ 4.3 um2, with the unit near four LSB at ff
cwz z vss 0.3f

.ends rx_dline_unit

.subckt rx_dline_stage a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ sets the LSB, near 20 ps at ss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.37 l=0.15 ad=0.6873 as=0.6873 pd=5.32 ps=5.32 $ xn ratio that keeps rise and fall alike at ss
cw y vss 1f
.ends rx_dline_stage

.subckt rx_dline_first a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kept with xp below
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88 $ spice/byte_load.sp copies this gate as the load of its buffers
cw y vss 1f
.ends rx_dline_first

.subckt rx_dline in code0 code1 code2 code3 code4 code5 half out outb vdd vss

* CODE COMPLEMENTS
xcb0n codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, drives up to 32 gates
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

* HALF SELECTS
xha0n hselb0 code0 hs0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND of the bit and half
xhh0n hs0 half vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xha0p hselb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhh0p hselb0 half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhs0n hsel0 hselb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhs0p hsel0 hselb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xha1n hselb1 code1 hs1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhh1n hs1 half vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xha1p hselb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhh1p hselb1 half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhs1n hsel1 hselb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhs1p hsel1 hselb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xha2n hselb2 code2 hs2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhh2n hs2 half vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xha2p hselb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhh2p hselb2 half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhs2n hsel2 hselb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhs2p hsel2 hselb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xha3n hselb3 code3 hs3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhh3n hs3 half vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xha3p hselb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhh3p hselb3 half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhs3n hsel3 hselb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhs3p hsel3 hselb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xha4n hselb4 code4 hs4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhh4n hs4 half vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xha4p hselb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhh4p hselb4 half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhs4n hsel4 hselb4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhs4p hsel4 hselb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xha5n hselb5 code5 hs5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhh5n hs5 half vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xha5p hselb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhh5p hselb5 half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhs5n hsel5 hselb5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhs5p hsel5 hselb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18

* INPUT BUFFER
* A small first inverter keeps the load on the limiter low, the second drives like a stage.
xib1n b1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib1p b1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib2n n0 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib2p n0 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
cwb1 b1 vss 1f

* LOADED STAGES
* Every node carries one code5 unit, and the units of code4 down to code0 go one a node from
* node 1 on, so every bit but code0 has as many units on odd as on even nodes.
xs1 n0 n1 vdd vss rx_dline_first
xu1_5 n1 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu1_4 n1 code4 codeb4 hsel4 hselb4 vdd vss rx_dline_unit
xs2 n1 n2 vdd vss rx_dline_stage
xu2_5 n2 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu2_4 n2 code4 codeb4 hsel4 hselb4 vdd vss rx_dline_unit
xs3 n2 n3 vdd vss rx_dline_stage
xu3_5 n3 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu3_4 n3 code4 codeb4 hsel4 hselb4 vdd vss rx_dline_unit
xs4 n3 n4 vdd vss rx_dline_stage
xu4_5 n4 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu4_4 n4 code4 codeb4 hsel4 hselb4 vdd vss rx_dline_unit
xs5 n4 n5 vdd vss rx_dline_stage
xu5_5 n5 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu5_4 n5 code4 codeb4 hsel4 hselb4 vdd vss rx_dline_unit
xs6 n5 n6 vdd vss rx_dline_stage
xu6_5 n6 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu6_4 n6 code4 codeb4 hsel4 hselb4 vdd vss rx_dline_unit
xs7 n6 n7 vdd vss rx_dline_stage
xu7_5 n7 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu7_4 n7 code4 codeb4 hsel4 hselb4 vdd vss rx_dline_unit
xs8 n7 n8 vdd vss rx_dline_stage
xu8_5 n8 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu8_4 n8 code4 codeb4 hsel4 hselb4 vdd vss rx_dline_unit
xs9 n8 n9 vdd vss rx_dline_stage
xu9_5 n9 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu9_4 n9 code4 codeb4 hsel4 hselb4 vdd vss rx_dline_unit
xs10 n9 n10 vdd vss rx_dline_stage
xu10_5 n10 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu10_4 n10 code4 codeb4 hsel4 hselb4 vdd vss rx_dline_unit
xs11 n10 n11 vdd vss rx_dline_stage
xu11_5 n11 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu11_4 n11 code4 codeb4 hsel4 hselb4 vdd vss rx_dline_unit
xs12 n11 n12 vdd vss rx_dline_stage
xu12_5 n12 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu12_4 n12 code4 codeb4 hsel4 hselb4 vdd vss rx_dline_unit
xs13 n12 n13 vdd vss rx_dline_stage
xu13_5 n13 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu13_4 n13 code4 codeb4 hsel4 hselb4 vdd vss rx_dline_unit
xs14 n13 n14 vdd vss rx_dline_stage
xu14_5 n14 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu14_4 n14 code4 codeb4 hsel4 hselb4 vdd vss rx_dline_unit
xs15 n14 n15 vdd vss rx_dline_stage
xu15_5 n15 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu15_4 n15 code4 codeb4 hsel4 hselb4 vdd vss rx_dline_unit
xs16 n15 n16 vdd vss rx_dline_stage
xu16_5 n16 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu16_4 n16 code4 codeb4 hsel4 hselb4 vdd vss rx_dline_unit
xs17 n16 n17 vdd vss rx_dline_stage
xu17_5 n17 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu17_3 n17 code3 codeb3 hsel3 hselb3 vdd vss rx_dline_unit
xs18 n17 n18 vdd vss rx_dline_stage
xu18_5 n18 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu18_3 n18 code3 codeb3 hsel3 hselb3 vdd vss rx_dline_unit
xs19 n18 n19 vdd vss rx_dline_stage
xu19_5 n19 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu19_3 n19 code3 codeb3 hsel3 hselb3 vdd vss rx_dline_unit
xs20 n19 n20 vdd vss rx_dline_stage
xu20_5 n20 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu20_3 n20 code3 codeb3 hsel3 hselb3 vdd vss rx_dline_unit
xs21 n20 n21 vdd vss rx_dline_stage
xu21_5 n21 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu21_3 n21 code3 codeb3 hsel3 hselb3 vdd vss rx_dline_unit
xs22 n21 n22 vdd vss rx_dline_stage
xu22_5 n22 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu22_3 n22 code3 codeb3 hsel3 hselb3 vdd vss rx_dline_unit
xs23 n22 n23 vdd vss rx_dline_stage
xu23_5 n23 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu23_3 n23 code3 codeb3 hsel3 hselb3 vdd vss rx_dline_unit
xs24 n23 n24 vdd vss rx_dline_stage
xu24_5 n24 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu24_3 n24 code3 codeb3 hsel3 hselb3 vdd vss rx_dline_unit
xs25 n24 n25 vdd vss rx_dline_stage
xu25_5 n25 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu25_2 n25 code2 codeb2 hsel2 hselb2 vdd vss rx_dline_unit
xs26 n25 n26 vdd vss rx_dline_stage
xu26_5 n26 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu26_2 n26 code2 codeb2 hsel2 hselb2 vdd vss rx_dline_unit
xs27 n26 n27 vdd vss rx_dline_stage
xu27_5 n27 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu27_2 n27 code2 codeb2 hsel2 hselb2 vdd vss rx_dline_unit
xs28 n27 n28 vdd vss rx_dline_stage
xu28_5 n28 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu28_2 n28 code2 codeb2 hsel2 hselb2 vdd vss rx_dline_unit
xs29 n28 n29 vdd vss rx_dline_stage
xu29_5 n29 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu29_1 n29 code1 codeb1 hsel1 hselb1 vdd vss rx_dline_unit
xs30 n29 n30 vdd vss rx_dline_stage
xu30_5 n30 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu30_1 n30 code1 codeb1 hsel1 hselb1 vdd vss rx_dline_unit
xs31 n30 n31 vdd vss rx_dline_stage
xu31_5 n31 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit
xu31_0 n31 code0 codeb0 hsel0 hselb0 vdd vss rx_dline_unit
xs32 n31 n32 vdd vss rx_dline_stage
xu32_5 n32 code5 codeb5 hsel5 hselb5 vdd vss rx_dline_unit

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
* Sized for 120 fF on out (SA clock pin, divider, demultiplexer). outb has the same
* driver: at half size its edge on the drawn front end's ckb (30 fF of wiring and SA b's
* clock pin) took 280 ps at tt, and SA b then kept its last decision.
xodn out a1 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xodp out a1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xobdn outb b1x vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xobdp outb b1x vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
cwout out vss 3f
cwoutb outb vss 3f

.ends rx_dline
