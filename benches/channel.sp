channel insertion loss at 1 GHz between 50-ohm ports
.include ../spice/channel.sp

.param vdd=1.8
.param route_rscale=1 route_cscale=1

* PORTS
vsource source 0 dc 0 ac 1
rsource source tx 50
rload rx 0 50

* CHANNEL
* The neighbours' ends are grounded, as a quiet neighbour held by its driver looks.
xchannel tx rx 0 0 0 0 channel rscale={route_rscale} cscale={route_cscale}

.ac dec 20 10meg 5g

* LOSS
* Measure vm(rx), because find v(rx) returns only the real part of the phasor. ngspice
* can't parse vm when it builds the save list, so v(rx) is saved by hand.
.save v(rx)
.meas ac rx_volts find vm(rx) at=1g
.meas ac il_db param='-20*log10(2*rx_volts)'

.end
