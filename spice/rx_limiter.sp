.subckt rx_limiter in en hold out vdd vss

* ENABLE
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drops 19 mV at tt and 29 mV at ff with the strobe idle
xhead top enb vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* INPUT COUPLING
* The MIM takes the strobe's mean off, so the slicer below decides at the mean of its
* own input whatever the TIA's level and the corner. About 200 fF.
xcin in a sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
cwa a vss 2f

* SLICER
* A self-biased inverter. The xhigh poly feedback (about 60 kohm) holds a at the
* inverter's own trip point, and with the coupling MIM it sets a high-pass corner far
* below the 500 MHz strobe of the half-speed mode. The feedback also forces the mean of
* b to that trip point, which servos the duty cycle at b. A trip point off half the
* supply therefore shows as a duty-cycle error, about 0.5 ps per mV at 1 GHz.
xsn b a vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp b a top vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrf b a vss sky130_fd_pr__res_xhigh_po w=0.69 l=20.0
* parks b low with en low, so the stages after it draw nothing
xpark b enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwb b vss 2f

* GAIN TO FULL SWING
* The slicer's output edges are slow, so the first inverter's trip point sets much of the
* duty-cycle error. At 2/4.3 it is wide enough to hold its offset low and balances the
* corners, measured on the DQS waveform. The last two drive the bit's own rx_dline input
* and the byte load (about 55 fF behind 170 ohm of wire) with edges near 160 ps at ss.
xg1n c b vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1p c b vdd vdd sky130_fd_pr__pfet_01v8 w=4.3 l=0.15 ad=1.247 as=1.247 pd=8.88 ps=8.88
* The second stage is a NAND with holdb, so hold forces out low. Its gate load on c moves the
* duty cycle by about 40 ps per um of the c input, so that input stays near the 1.0 um of the
* inverter it replaces and the wide hold device below it carries the stack.
xg2n d c g2s vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.1725 pd=2.88 ps=1.45
xg2h g2s holdb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=0.6 as=1.16 pd=4.3 ps=8.58
xg2p d c vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xg2hp d holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static while held
xg3n out d vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xg3p out d vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
cwc c vss 1f
cwg2 g2s vss 0.5f
cwd d vss 1f
cwout out vss 3f

* HOLD
xhbn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, two gates
xhbp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwhold holdb vss 1f

* ARMED LATCH
* A NOR latch, set by hold and cleared by the first rising edge at out. It reads out, not d,
* because its gate load on d moved the duty cycle, while on out it adds about 2 fF to 57 fF.
xa1n armed out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2n armed armedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1p a1s out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.84
xa2p armed armedb a1s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.84
xb1n armedb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2n armedb armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1p b1s hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.84
xb2p armedb armed b1s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.84
cwarmed armed vss 1f
cwarmedb armedb vss 1f

* PARKING OFFSET
* With DQS parked the feedback would hold a at the slicer's own trip point, where mismatch
* and noise decide c, and a chatter at out would release the dividers on a false edge once
* hold falls. While armed, about 4 uA from a into the poly resistor lifts b well above the
* first gain inverter's trip point, so out stays low through the release of hold and the
* first DQS edge, which drives the same way. The latch drops the offset at the first strobe
* pulse, because left on it would shift the duty cycle by tens of ps.
xsink a armed sk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the resistor sets the current
xrsink sk vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ about 220 kohm
cwsk sk vss 1f

.ends rx_limiter
