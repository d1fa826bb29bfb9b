.subckt rx_ref ref en vdd vss

* ENABLE
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhead top enb degen vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xpark ref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TIA COPY
* rx_tia at a quarter of its width with the same finger widths, one of its
* four degeneration segments and one of its four feedback resistors
* xdegen has the name that Magic extracts from the drawn resistor. In the
* kit's combined library it is the same device as res_high_po at w = 2.85.
* It is 0.51 um long, not 0.5, because Magic counts the body 0.08 um short
* at each head and wants 0.35 um (P+poly.1a); that adds 0.5 % (201 ohm).
xdegen vdd degen vss sky130_fd_pr__res_high_po_2p85 l=0.51
xp ref sum top vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xp2 ref sum top vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xn ref sum vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=3 ad=2.707 as=2.707 pd=19.827 ps=19.827
xfb fbmid en sum vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrf ref fbmid vss sky130_fd_pr__res_generic_nd w=1 l=7

* LONG-RUN CURRENTS
* Each stack is eight units of the driver's Rs in series, which is half
* strength at a quarter scale, behind an eighth of the driver's output
* device. The upper stack copies a one, with its source on the summing node
* in saturation, and the lower copies a zero in triode, so the sum settles
* at the mean of the two long-run currents.
xhiout vdd vss hitop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhi0 hitop en hi1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhi1 hi1 en hi2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhi2 hi2 en hi3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhi3 hi3 en hi4 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhi4 hi4 en hi5 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhi5 hi5 en hi6 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhi6 hi6 en hi7 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhi7 hi7 en sum vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

xlo0 sum en lo1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlo1 lo1 en lo2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlo2 lo2 en lo3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlo3 lo3 en lo4 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlo4 lo4 en lo5 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlo5 lo5 en lo6 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlo6 lo6 en lo7 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlo7 lo7 en lobottom vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloout lobottom vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KICKBACK FILTER
* about 100 fF, so the sense amplifiers' kickback settles within a bit
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends rx_ref
