.subckt rx_tia in out en vdd vss

* ENABLE
* Only the supply is switched. With en low the input sees gates and an off
* feedback device, and the output is parked low instead of floating.
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhead top enb degen vdd sky130_fd_pr__pfet_01v8 w=112 l=0.15 nf=32 ad=16.24 as=17.255 pd=121.28 ps=128.86
xpark out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SUPPLY DEGENERATION
* About 43 ohm of poly trims the idle current at ff from 2.0 to 1.7 mA.
* More would starve the stage, because a long run of zeros draws its
* current through the same path.
xdegena vdd degen vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xdegenb vdd degen vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* GAIN STAGE
* about 1 mA at a 0.8 V trip point at tt
xp out in top vdd sky130_fd_pr__pfet_01v8 w=112 l=0.15 nf=32 ad=16.24 as=17.255 pd=121.28 ps=128.86
xn out in vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=16 ad=8.12 as=9.135 pd=60.64 ps=68.22

* FEEDBACK
* Low threshold, so the device stays in triode when a long run of zeros
* lifts out by 150 mV at ss. A standard nfet saturates there and the
* transimpedance doubles. Sets the input resistance near 75 ohm at tt.
xfb out en in vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

cwout out vss 3f
cwtop top vss 3f
cwdegen degen vss 2f
.ends rx_tia
