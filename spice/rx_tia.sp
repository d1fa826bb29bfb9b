.subckt rx_tia in out en vdd vss
* The strobe path's TIA and the parked ones stay schematic, with estimated
* wire loads. The data TIA is drawn in rx_frontend from rx_tia_core alone.

* PARK FROM EN
* the inverter that drove the park device inside rx_tia_core before it got
* its own port
xparkp park en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xparkn park en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xcore in out en park vdd vss top degen fbmid rx_tia_core
cwout out vss 3f
cwtop top vss 3f
cwdegen degen vss 2f
cwfb fbmid vss 1f
cwpark park vss 1f
.ends rx_tia
