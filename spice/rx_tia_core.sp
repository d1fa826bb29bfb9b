* top, degen and fbmid are ports only so that rx_tia can load them
.subckt rx_tia_core in out en park vdd vss top degen fbmid

* ENABLE AND PARK
* en switches the supply and the feedback only. With en low the input sees
* gates and an off feedback switch. park pulls the output low apart from en,
* so that rx_frontend can release the output with both off while it
* calibrates. The supply switch drops 76 mV at ff and 2.6 mA.
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhead top enb degen vdd sky130_fd_pr__pfet_01v8 w=112 l=0.15 nf=32 ad=16.24 as=17.255 pd=121.28 ps=128.86
xpark out park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SUPPLY DEGENERATION
* About 43 ohm in four equal segments, so that rx_ref takes one of them.
* Without it the idle current at ff is 3.6 mA instead of 2.6 mA, and the
* trip point sits 25 to 40 mV higher.
* Named as the fixed-width 2.85 um device, which is what the layout extracts
* to. The kit gives it the same resistance as res_high_po at w=2.85. Each is
* 0.51 um long, not 0.5, because Magic counts the body 0.08 um short at each
* head and wants 0.35 um (P+poly.1a); that adds 0.5 % (201 ohm).
xdegen0 vdd degen vss sky130_fd_pr__res_high_po_2p85 l=0.51
xdegen1 vdd degen vss sky130_fd_pr__res_high_po_2p85 l=0.51
xdegen2 vdd degen vss sky130_fd_pr__res_high_po_2p85 l=0.51
xdegen3 vdd degen vss sky130_fd_pr__res_high_po_2p85 l=0.51

* GAIN STAGE
* Most of the pull-up is a low-threshold PMOS at its least length (0.35 um),
* because with both standard thresholds the stage starves at ss and -10 C
* (0.27 mA). The standard PMOS beside it conducts mostly when hot. It lifts
* the trip point by 10 to 17 mV at 105 C and hardly at -10 C, which keeps out
* and ref above 0.86 V at ff and 105 C. The widths give 0.78 mA and 93 ohm
* at ss and -10 C, where headroom is least.
* Keep the NMOS fingers at 4.67 um. At 3.5 um the trip point at ff rose by
* 31 mV, which we put down to the kit's width bins.
xp out in top vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xp2 out in top vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xn out in vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=12 ad=8.12 as=9.473 pd=59.48 ps=69.393

* FEEDBACK
* Four n-diffusion resistors (about 210 ohm together at tt) behind a wide
* low-threshold switch, 230 to 450 ohm in all over the corners. The
* resistor's positive temperature coefficient makes up part of the zero
* current lost when hot. A feedback device alone loses its gate drive to
* body effect at ss, and its resistance spread about 5 to 1 over corners.
* The switch sits on the input side, where its source stays near the trip
* point.
xfb fbmid en in vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrf0 out fbmid vss sky130_fd_pr__res_generic_nd w=1 l=7
xrf1 out fbmid vss sky130_fd_pr__res_generic_nd w=1 l=7
xrf2 out fbmid vss sky130_fd_pr__res_generic_nd w=1 l=7
xrf3 out fbmid vss sky130_fd_pr__res_generic_nd w=1 l=7

.ends rx_tia_core
