.subckt rx_tia in out en vdd vss
* The strobe path's TIA and the parked ones stay schematic, with estimated
* wire loads. The data TIA is drawn in rx_frontend from rx_tia_core alone.
xcore in out en vdd vss top degen fbmid rx_tia_core
cwout out vss 3f
cwtop top vss 3f
cwdegen degen vss 2f
cwfb fbmid vss 1f
.ends rx_tia
