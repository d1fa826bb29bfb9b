.subckt tx_driver in oe pad vdd vss

* OUTPUT ENABLE
xoep oeb oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoen oeb oe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT BUFFER
* minimum input, so the last mux stage sees about 2 fF
xi1p inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p data inb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2n data inb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PREDRIVERS
* The NAND drives the output PMOS and the NOR the output NMOS, so with oe
* low both output devices are off and no stacked device slows the edge.
xnap1 pgate data vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnap2 pgate oe vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnan1 pgate data nastack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnan2 nastack oe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnop1 nostack oeb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnop2 ngate data nostack vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnon1 ngate data vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnon2 ngate oeb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT STAGE
* Kept well below Rs, because a long run of zeros carries its current
* through the NMOS. rx_ref copies the drop with an eighth of each device.
xop drive pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xon drive ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* COUPLING PAIR
* About 170 fF and 1.05 kohm, the pair with the most bandwidth at an eye of
* 150 to 250 mV at tt. The bottom plate faces the driver, so its substrate
* capacitance loads the driver instead of the line.
xcc pad drive sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xrs drive oe pad vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* MIM bottom plate to substrate (about 5 fF for met3 at 9 um) and route
cwdrive drive vss 7f
cwpgate pgate vss 1f
cwngate ngate vss 1f
.ends tx_driver
