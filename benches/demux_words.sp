rx_demux bench: PRBS7 words through mux8, sampler stand-ins, rx_div and rx_demux

.param vdd=1.8
.temp 25
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/mux2.sp
.include ../spice/mux8.sp
.include ../spice/rx_div.sp
.include ../spice/rx_demux.sp
* launch delay after the source edge, set in .control to the buffer delay plus 150 ps
.param tlaunch=0.25n

* SAMPLER STAND-IN
.subckt sa_standin d ck q vdd vss
Xc1n cn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1p cn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc2n cp cn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2p cp cn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtmn d cn a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtmp d cp a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xm1n ab a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xm1p ab a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xm2n ak ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xm2p ak ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xkmn ak cp a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkmp ak cn a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtsn ab cp s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtsp ab cn s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xs1n sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs1p sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xs2n sk sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs2p sk sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xksn sk cn s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xksp sk cp s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xe1n e1 sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe1p e1 sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xe2n e2 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe2p e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xe3n e3 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe3p e3 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xe4n q e3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xe4p q e3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cwe1 e1 vss 2f
cwe2 e2 vss 2f
cwe3 e3 vss 2f
.ends sa_standin

* SUPPLY
Vdd vdd 0 {vdd}

* TRANSMIT CLOCKS
Vck250 src250 0 PWL(0 0 1.000n 0 1.040n {vdd} 3.000n {vdd} 3.040n 0 5.000n 0 5.040n {vdd} 7.000n {vdd} 7.040n 0 9.000n 0 9.040n {vdd} 11.000n {vdd} 11.040n 0 13.000n 0 13.040n {vdd} 15.000n {vdd} 15.040n 0 17.000n 0 17.040n {vdd} 19.000n {vdd} 19.040n 0 21.000n 0 21.040n {vdd} 23.000n {vdd} 23.040n 0 25.000n 0 25.040n {vdd} 27.000n {vdd} 27.040n 0 29.000n 0 29.040n {vdd} 31.000n {vdd} 31.040n 0 33.000n 0 33.040n {vdd} 35.000n {vdd} 35.040n 0 37.000n 0 37.040n {vdd} 39.000n {vdd} 39.040n 0 41.000n 0 41.040n {vdd} 43.000n {vdd} 43.040n 0 45.000n 0 45.040n {vdd} 47.000n {vdd} 47.040n 0 49.000n 0 49.040n {vdd} 51.000n {vdd} 51.040n 0 53.000n 0 53.040n {vdd} 55.000n {vdd} 55.040n 0 57.000n 0 57.040n {vdd} 59.000n {vdd} 59.040n 0 61.000n 0 61.040n {vdd} 63.000n {vdd} 63.040n 0 65.000n 0 65.040n {vdd} 67.000n {vdd} 67.040n 0 69.000n 0 69.040n {vdd} 71.000n {vdd} 71.040n 0)
Vck500 src500 0 PWL(0 0 1.000n 0 1.040n {vdd} 2.000n {vdd} 2.040n 0 3.000n 0 3.040n {vdd} 4.000n {vdd} 4.040n 0 5.000n 0 5.040n {vdd} 6.000n {vdd} 6.040n 0 7.000n 0 7.040n {vdd} 8.000n {vdd} 8.040n 0 9.000n 0 9.040n {vdd} 10.000n {vdd} 10.040n 0 11.000n 0 11.040n {vdd} 12.000n {vdd} 12.040n 0 13.000n 0 13.040n {vdd} 14.000n {vdd} 14.040n 0 15.000n 0 15.040n {vdd} 16.000n {vdd} 16.040n 0 17.000n 0 17.040n {vdd} 18.000n {vdd} 18.040n 0 19.000n 0 19.040n {vdd} 20.000n {vdd} 20.040n 0 21.000n 0 21.040n {vdd} 22.000n {vdd} 22.040n 0 23.000n 0 23.040n {vdd} 24.000n {vdd} 24.040n 0 25.000n 0 25.040n {vdd} 26.000n {vdd} 26.040n 0 27.000n 0 27.040n {vdd} 28.000n {vdd} 28.040n 0 29.000n 0 29.040n {vdd} 30.000n {vdd} 30.040n 0 31.000n 0 31.040n {vdd} 32.000n {vdd} 32.040n 0 33.000n 0 33.040n {vdd} 34.000n {vdd} 34.040n 0 35.000n 0 35.040n {vdd} 36.000n {vdd} 36.040n 0 37.000n 0 37.040n {vdd} 38.000n {vdd} 38.040n 0 39.000n 0 39.040n {vdd} 40.000n {vdd} 40.040n 0 41.000n 0 41.040n {vdd} 42.000n {vdd} 42.040n 0 43.000n 0 43.040n {vdd} 44.000n {vdd} 44.040n 0 45.000n 0 45.040n {vdd} 46.000n {vdd} 46.040n 0 47.000n 0 47.040n {vdd} 48.000n {vdd} 48.040n 0 49.000n 0 49.040n {vdd} 50.000n {vdd} 50.040n 0 51.000n 0 51.040n {vdd} 52.000n {vdd} 52.040n 0 53.000n 0 53.040n {vdd} 54.000n {vdd} 54.040n 0 55.000n 0 55.040n {vdd} 56.000n {vdd} 56.040n 0 57.000n 0 57.040n {vdd} 58.000n {vdd} 58.040n 0 59.000n 0 59.040n {vdd} 60.000n {vdd} 60.040n 0 61.000n 0 61.040n {vdd} 62.000n {vdd} 62.040n 0 63.000n 0 63.040n {vdd} 64.000n {vdd} 64.040n 0 65.000n 0 65.040n {vdd} 66.000n {vdd} 66.040n 0 67.000n 0 67.040n {vdd} 68.000n {vdd} 68.040n 0 69.000n 0 69.040n {vdd} 70.000n {vdd} 70.040n 0 71.000n 0 71.040n {vdd} 72.000n {vdd} 72.040n 0)
Vck1g src1g 0 PWL(0 0 1.000n 0 1.040n {vdd} 1.500n {vdd} 1.540n 0 2.000n 0 2.040n {vdd} 2.500n {vdd} 2.540n 0 3.000n 0 3.040n {vdd} 3.500n {vdd} 3.540n 0 4.000n 0 4.040n {vdd} 4.500n {vdd} 4.540n 0 5.000n 0 5.040n {vdd} 5.500n {vdd} 5.540n 0 6.000n 0 6.040n {vdd} 6.500n {vdd} 6.540n 0 7.000n 0 7.040n {vdd} 7.500n {vdd} 7.540n 0 8.000n 0 8.040n {vdd} 8.500n {vdd} 8.540n 0 9.000n 0 9.040n {vdd} 9.500n {vdd} 9.540n 0 10.000n 0 10.040n {vdd} 10.500n {vdd} 10.540n 0 11.000n 0 11.040n {vdd} 11.500n {vdd} 11.540n 0 12.000n 0 12.040n {vdd} 12.500n {vdd} 12.540n 0 13.000n 0 13.040n {vdd} 13.500n {vdd} 13.540n 0 14.000n 0 14.040n {vdd} 14.500n {vdd} 14.540n 0 15.000n 0 15.040n {vdd} 15.500n {vdd} 15.540n 0 16.000n 0 16.040n {vdd} 16.500n {vdd} 16.540n 0 17.000n 0 17.040n {vdd} 17.500n {vdd} 17.540n 0 18.000n 0 18.040n {vdd} 18.500n {vdd} 18.540n 0 19.000n 0 19.040n {vdd} 19.500n {vdd} 19.540n 0 20.000n 0 20.040n {vdd} 20.500n {vdd} 20.540n 0 21.000n 0 21.040n {vdd} 21.500n {vdd} 21.540n 0 22.000n 0 22.040n {vdd} 22.500n {vdd} 22.540n 0 23.000n 0 23.040n {vdd} 23.500n {vdd} 23.540n 0 24.000n 0 24.040n {vdd} 24.500n {vdd} 24.540n 0 25.000n 0 25.040n {vdd} 25.500n {vdd} 25.540n 0 26.000n 0 26.040n {vdd} 26.500n {vdd} 26.540n 0 27.000n 0 27.040n {vdd} 27.500n {vdd} 27.540n 0 28.000n 0 28.040n {vdd} 28.500n {vdd} 28.540n 0 29.000n 0 29.040n {vdd} 29.500n {vdd} 29.540n 0 30.000n 0 30.040n {vdd} 30.500n {vdd} 30.540n 0 31.000n 0 31.040n {vdd} 31.500n {vdd} 31.540n 0 32.000n 0 32.040n {vdd} 32.500n {vdd} 32.540n 0 33.000n 0 33.040n {vdd} 33.500n {vdd} 33.540n 0 34.000n 0 34.040n {vdd} 34.500n {vdd} 34.540n 0 35.000n 0 35.040n {vdd} 35.500n {vdd} 35.540n 0 36.000n 0 36.040n {vdd} 36.500n {vdd} 36.540n 0 37.000n 0 37.040n {vdd} 37.500n {vdd} 37.540n 0 38.000n 0 38.040n {vdd} 38.500n {vdd} 38.540n 0 39.000n 0 39.040n {vdd} 39.500n {vdd} 39.540n 0 40.000n 0 40.040n {vdd} 40.500n {vdd} 40.540n 0 41.000n 0 41.040n {vdd} 41.500n {vdd} 41.540n 0 42.000n 0 42.040n {vdd} 42.500n {vdd} 42.540n 0 43.000n 0 43.040n {vdd} 43.500n {vdd} 43.540n 0 44.000n 0 44.040n {vdd} 44.500n {vdd} 44.540n 0 45.000n 0 45.040n {vdd} 45.500n {vdd} 45.540n 0 46.000n 0 46.040n {vdd} 46.500n {vdd} 46.540n 0 47.000n 0 47.040n {vdd} 47.500n {vdd} 47.540n 0 48.000n 0 48.040n {vdd} 48.500n {vdd} 48.540n 0 49.000n 0 49.040n {vdd} 49.500n {vdd} 49.540n 0 50.000n 0 50.040n {vdd} 50.500n {vdd} 50.540n 0 51.000n 0 51.040n {vdd} 51.500n {vdd} 51.540n 0 52.000n 0 52.040n {vdd} 52.500n {vdd} 52.540n 0 53.000n 0 53.040n {vdd} 53.500n {vdd} 53.540n 0 54.000n 0 54.040n {vdd} 54.500n {vdd} 54.540n 0 55.000n 0 55.040n {vdd} 55.500n {vdd} 55.540n 0 56.000n 0 56.040n {vdd} 56.500n {vdd} 56.540n 0 57.000n 0 57.040n {vdd} 57.500n {vdd} 57.540n 0 58.000n 0 58.040n {vdd} 58.500n {vdd} 58.540n 0 59.000n 0 59.040n {vdd} 59.500n {vdd} 59.540n 0 60.000n 0 60.040n {vdd} 60.500n {vdd} 60.540n 0 61.000n 0 61.040n {vdd} 61.500n {vdd} 61.540n 0 62.000n 0 62.040n {vdd} 62.500n {vdd} 62.540n 0 63.000n 0 63.040n {vdd} 63.500n {vdd} 63.540n 0 64.000n 0 64.040n {vdd} 64.500n {vdd} 64.540n 0 65.000n 0 65.040n {vdd} 65.500n {vdd} 65.540n 0 66.000n 0 66.040n {vdd} 66.500n {vdd} 66.540n 0 67.000n 0 67.040n {vdd} 67.500n {vdd} 67.540n 0 68.000n 0 68.040n {vdd} 68.500n {vdd} 68.540n 0 69.000n 0 69.040n {vdd} 69.500n {vdd} 69.540n 0 70.000n 0 70.040n {vdd} 70.500n {vdd} 70.540n 0 71.000n 0 71.040n {vdd} 71.500n {vdd} 71.540n 0 72.000n 0 72.040n {vdd} 72.500n {vdd} 72.540n 0)
Rck250 src250 buf250 100
Rck500 src500 buf500 100
Rck1g src1g buf1g 100
Xbuf250 buf250 0 0 vdd vdd ck250 sky130_fd_sc_hd__clkbuf_4
Xbuf500 buf500 0 0 vdd vdd ck500 sky130_fd_sc_hd__clkbuf_4
Xbuf1g buf1g 0 0 vdd vdd ck1g sky130_fd_sc_hd__clkbuf_4

* WORDS
* PRBS7 (x^7 + x^6 + 1) from the all-ones state, sent in the order d0 to d7
Vd0 src0 0 PWL(0 {0*vdd} {13.000n+tlaunch} {0*vdd} {13.040n+tlaunch} {1*vdd} {17.000n+tlaunch} {1*vdd} {17.040n+tlaunch} {0*vdd} {21.000n+tlaunch} {0*vdd} {21.040n+tlaunch} {1*vdd} {25.000n+tlaunch} {1*vdd} {25.040n+tlaunch} {0*vdd} {37.000n+tlaunch} {0*vdd} {37.040n+tlaunch} {1*vdd} {53.000n+tlaunch} {1*vdd} {53.040n+tlaunch} {0*vdd} {61.000n+tlaunch} {0*vdd} {61.040n+tlaunch} {1*vdd})
Rd0 src0 w0 150
Vd1 src1 0 PWL(0 {0*vdd} {13.000n+tlaunch} {0*vdd} {13.040n+tlaunch} {1*vdd} {17.000n+tlaunch} {1*vdd} {17.040n+tlaunch} {0*vdd} {21.000n+tlaunch} {0*vdd} {21.040n+tlaunch} {1*vdd} {29.000n+tlaunch} {1*vdd} {29.040n+tlaunch} {0*vdd} {37.000n+tlaunch} {0*vdd} {37.040n+tlaunch} {1*vdd} {49.000n+tlaunch} {1*vdd} {49.040n+tlaunch} {0*vdd} {53.000n+tlaunch} {0*vdd} {53.040n+tlaunch} {1*vdd} {57.000n+tlaunch} {1*vdd} {57.040n+tlaunch} {0*vdd} {61.000n+tlaunch} {0*vdd} {61.040n+tlaunch} {1*vdd})
Rd1 src1 w1 150
Vd2 src2 0 PWL(0 {0*vdd} {9.000n+tlaunch} {0*vdd} {9.040n+tlaunch} {1*vdd} {29.000n+tlaunch} {1*vdd} {29.040n+tlaunch} {0*vdd} {33.000n+tlaunch} {0*vdd} {33.040n+tlaunch} {1*vdd} {37.000n+tlaunch} {1*vdd} {37.040n+tlaunch} {0*vdd} {53.000n+tlaunch} {0*vdd} {53.040n+tlaunch} {1*vdd})
Rd2 src2 w2 150
Vd3 src3 0 PWL(0 {0*vdd} {13.000n+tlaunch} {0*vdd} {13.040n+tlaunch} {1*vdd} {17.000n+tlaunch} {1*vdd} {17.040n+tlaunch} {0*vdd} {25.000n+tlaunch} {0*vdd} {25.040n+tlaunch} {1*vdd} {29.000n+tlaunch} {1*vdd} {29.040n+tlaunch} {0*vdd} {37.000n+tlaunch} {0*vdd} {37.040n+tlaunch} {1*vdd} {45.000n+tlaunch} {1*vdd} {45.040n+tlaunch} {0*vdd} {49.000n+tlaunch} {0*vdd} {49.040n+tlaunch} {1*vdd} {57.000n+tlaunch} {1*vdd} {57.040n+tlaunch} {0*vdd} {61.000n+tlaunch} {0*vdd} {61.040n+tlaunch} {1*vdd})
Rd3 src3 w3 150
Vd4 src4 0 PWL(0 {0*vdd} {5.000n+tlaunch} {0*vdd} {5.040n+tlaunch} {1*vdd} {13.000n+tlaunch} {1*vdd} {13.040n+tlaunch} {0*vdd} {17.000n+tlaunch} {0*vdd} {17.040n+tlaunch} {1*vdd} {33.000n+tlaunch} {1*vdd} {33.040n+tlaunch} {0*vdd} {37.000n+tlaunch} {0*vdd} {37.040n+tlaunch} {1*vdd} {45.000n+tlaunch} {1*vdd} {45.040n+tlaunch} {0*vdd} {57.000n+tlaunch} {0*vdd} {57.040n+tlaunch} {1*vdd})
Rd4 src4 w4 150
Vd5 src5 0 PWL(0 {0*vdd} {5.000n+tlaunch} {0*vdd} {5.040n+tlaunch} {1*vdd} {9.000n+tlaunch} {1*vdd} {9.040n+tlaunch} {0*vdd} {17.000n+tlaunch} {0*vdd} {17.040n+tlaunch} {1*vdd} {21.000n+tlaunch} {1*vdd} {21.040n+tlaunch} {0*vdd} {25.000n+tlaunch} {0*vdd} {25.040n+tlaunch} {1*vdd} {37.000n+tlaunch} {1*vdd} {37.040n+tlaunch} {0*vdd} {41.000n+tlaunch} {0*vdd} {41.040n+tlaunch} {1*vdd} {53.000n+tlaunch} {1*vdd} {53.040n+tlaunch} {0*vdd} {61.000n+tlaunch} {0*vdd} {61.040n+tlaunch} {1*vdd})
Rd5 src5 w5 150
Vd6 src6 0 PWL(0 {1*vdd} {5.000n+tlaunch} {1*vdd} {5.040n+tlaunch} {0*vdd} {13.000n+tlaunch} {0*vdd} {13.040n+tlaunch} {1*vdd} {17.000n+tlaunch} {1*vdd} {17.040n+tlaunch} {0*vdd} {21.000n+tlaunch} {0*vdd} {21.040n+tlaunch} {1*vdd} {25.000n+tlaunch} {1*vdd} {25.040n+tlaunch} {0*vdd} {29.000n+tlaunch} {0*vdd} {29.040n+tlaunch} {1*vdd} {33.000n+tlaunch} {1*vdd} {33.040n+tlaunch} {0*vdd} {37.000n+tlaunch} {0*vdd} {37.040n+tlaunch} {1*vdd})
Rd6 src6 w6 150
Vd7 src7 0 PWL(0 {0*vdd} {25.000n+tlaunch} {0*vdd} {25.040n+tlaunch} {1*vdd} {29.000n+tlaunch} {1*vdd} {29.040n+tlaunch} {0*vdd} {49.000n+tlaunch} {0*vdd} {49.040n+tlaunch} {1*vdd} {57.000n+tlaunch} {1*vdd} {57.040n+tlaunch} {0*vdd})
Rd7 src7 w7 150

* SERIALISER
Xmux w0 w1 w2 w3 w4 w5 w6 w7 ck250 ck500 ck1g tx vdd 0 mux8
* tx_driver input
Ctx tx 0 5f

* STROBE
* cka stands for the rx_dline output, 0.45 ns after ck1g at the sources so that both
* samplers sit near the middle of their bits at every corner
Vcka srca 0 PWL(0 0 1.450n 0 1.490n {vdd} 1.950n {vdd} 1.990n 0 2.450n 0 2.490n {vdd} 2.950n {vdd} 2.990n 0 3.450n 0 3.490n {vdd} 3.950n {vdd} 3.990n 0 4.450n 0 4.490n {vdd} 4.950n {vdd} 4.990n 0 5.450n 0 5.490n {vdd} 5.950n {vdd} 5.990n 0 6.450n 0 6.490n {vdd} 6.950n {vdd} 6.990n 0 7.450n 0 7.490n {vdd} 7.950n {vdd} 7.990n 0 8.450n 0 8.490n {vdd} 8.950n {vdd} 8.990n 0 9.450n 0 9.490n {vdd} 9.950n {vdd} 9.990n 0 10.450n 0 10.490n {vdd} 10.950n {vdd} 10.990n 0 11.450n 0 11.490n {vdd} 11.950n {vdd} 11.990n 0 12.450n 0 12.490n {vdd} 12.950n {vdd} 12.990n 0 13.450n 0 13.490n {vdd} 13.950n {vdd} 13.990n 0 14.450n 0 14.490n {vdd} 14.950n {vdd} 14.990n 0 15.450n 0 15.490n {vdd} 15.950n {vdd} 15.990n 0 16.450n 0 16.490n {vdd} 16.950n {vdd} 16.990n 0 17.450n 0 17.490n {vdd} 17.950n {vdd} 17.990n 0 18.450n 0 18.490n {vdd} 18.950n {vdd} 18.990n 0 19.450n 0 19.490n {vdd} 19.950n {vdd} 19.990n 0 20.450n 0 20.490n {vdd} 20.950n {vdd} 20.990n 0 21.450n 0 21.490n {vdd} 21.950n {vdd} 21.990n 0 22.450n 0 22.490n {vdd} 22.950n {vdd} 22.990n 0 23.450n 0 23.490n {vdd} 23.950n {vdd} 23.990n 0 24.450n 0 24.490n {vdd} 24.950n {vdd} 24.990n 0 25.450n 0 25.490n {vdd} 25.950n {vdd} 25.990n 0 26.450n 0 26.490n {vdd} 26.950n {vdd} 26.990n 0 27.450n 0 27.490n {vdd} 27.950n {vdd} 27.990n 0 28.450n 0 28.490n {vdd} 28.950n {vdd} 28.990n 0 29.450n 0 29.490n {vdd} 29.950n {vdd} 29.990n 0 30.450n 0 30.490n {vdd} 30.950n {vdd} 30.990n 0 31.450n 0 31.490n {vdd} 31.950n {vdd} 31.990n 0 32.450n 0 32.490n {vdd} 32.950n {vdd} 32.990n 0 33.450n 0 33.490n {vdd} 33.950n {vdd} 33.990n 0 34.450n 0 34.490n {vdd} 34.950n {vdd} 34.990n 0 35.450n 0 35.490n {vdd} 35.950n {vdd} 35.990n 0 36.450n 0 36.490n {vdd} 36.950n {vdd} 36.990n 0 37.450n 0 37.490n {vdd} 37.950n {vdd} 37.990n 0 38.450n 0 38.490n {vdd} 38.950n {vdd} 38.990n 0 39.450n 0 39.490n {vdd} 39.950n {vdd} 39.990n 0 40.450n 0 40.490n {vdd} 40.950n {vdd} 40.990n 0 41.450n 0 41.490n {vdd} 41.950n {vdd} 41.990n 0 42.450n 0 42.490n {vdd} 42.950n {vdd} 42.990n 0 43.450n 0 43.490n {vdd} 43.950n {vdd} 43.990n 0 44.450n 0 44.490n {vdd} 44.950n {vdd} 44.990n 0 45.450n 0 45.490n {vdd} 45.950n {vdd} 45.990n 0 46.450n 0 46.490n {vdd} 46.950n {vdd} 46.990n 0 47.450n 0 47.490n {vdd} 47.950n {vdd} 47.990n 0 48.450n 0 48.490n {vdd} 48.950n {vdd} 48.990n 0 49.450n 0 49.490n {vdd} 49.950n {vdd} 49.990n 0 50.450n 0 50.490n {vdd} 50.950n {vdd} 50.990n 0 51.450n 0 51.490n {vdd} 51.950n {vdd} 51.990n 0 52.450n 0 52.490n {vdd} 52.950n {vdd} 52.990n 0 53.450n 0 53.490n {vdd} 53.950n {vdd} 53.990n 0 54.450n 0 54.490n {vdd} 54.950n {vdd} 54.990n 0 55.450n 0 55.490n {vdd} 55.950n {vdd} 55.990n 0 56.450n 0 56.490n {vdd} 56.950n {vdd} 56.990n 0 57.450n 0 57.490n {vdd} 57.950n {vdd} 57.990n 0 58.450n 0 58.490n {vdd} 58.950n {vdd} 58.990n 0 59.450n 0 59.490n {vdd} 59.950n {vdd} 59.990n 0 60.450n 0 60.490n {vdd} 60.950n {vdd} 60.990n 0 61.450n 0 61.490n {vdd} 61.950n {vdd} 61.990n 0 62.450n 0 62.490n {vdd} 62.950n {vdd} 62.990n 0 63.450n 0 63.490n {vdd} 63.950n {vdd} 63.990n 0 64.450n 0 64.490n {vdd} 64.950n {vdd} 64.990n 0 65.450n 0 65.490n {vdd} 65.950n {vdd} 65.990n 0 66.450n 0 66.490n {vdd} 66.950n {vdd} 66.990n 0 67.450n 0 67.490n {vdd} 67.950n {vdd} 67.990n 0 68.450n 0 68.490n {vdd} 68.950n {vdd} 68.990n 0 69.450n 0 69.490n {vdd} 69.950n {vdd} 69.990n 0 70.450n 0 70.490n {vdd} 70.950n {vdd} 70.990n 0 71.450n 0 71.490n {vdd} 71.950n {vdd} 71.990n 0 72.450n 0 72.490n {vdd} 72.950n {vdd} 72.990n 0)
Rcka srca bufa 100
Xbufa bufa 0 0 vdd vdd cka sky130_fd_sc_hd__clkbuf_4
Xinvb cka 0 0 vdd vdd ckb sky130_fd_sc_hd__inv_2

* SAMPLERS
Xsaa tx cka qa vdd 0 sa_standin
Xsab tx ckb qb vdd 0 sa_standin

* RESET
* released in the low half of cka once the strobe runs
Vrst rstsrc 0 PWL(0 {vdd} 5.15n {vdd} 5.19n 0)
Rrst rstsrc rst 150

* RECEIVE WORD PATH
Xdiv cka rst ck2 ck4 vdd 0 rx_div
Xdemux qa qb cka ck2 ck4 d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 rx_demux
* FIFO inputs and route
Cd0 d0 0 5f
Cd1 d1 0 5f
Cd2 d2 0 5f
Cd3 d3 0 5f
Cd4 d4 0 5f
Cd5 d5 0 5f
Cd6 d6 0 5f
Cd7 d7 0 5f

.control
* LAUNCH DELAY
tran 2p 3n
let half = v(vdd)[0] / 2
meas tran ck250_pin when v(ck250)=$&half rise=1
let launch = ck250_pin - 1e-9 + 150e-12
alterparam tlaunch = $&launch
reset
tran 5p 70.0n
let half = v(vdd)[0] / 2

* CLOCK DELAYS
meas tran cka_time when v(cka)=$&half rise=1 td=8n
meas tran ck2_cross when v(ck2)=$&half cross=1 td=$&cka_time
let ck2_delay = ck2_cross - cka_time
meas tran ck4_time when v(ck4)=$&half rise=2
let look = ck4_time - 0.8e-9
meas tran ck2_time when v(ck2)=$&half rise=1 td=$&look
let ck4_delay = ck4_time - ck2_time
print ck2_delay ck4_delay

* WORDS AND TIMING
* Every word is read 2 ns after its ck4 rising edge. A bit is stable when it reads the same
* 1 ns after the edge and just before the next one, and its last change after the edge is
* recorded as the settling time.
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
let count = 0
let unstable = 0
let settle = 0
let rise_index = 3
let received = vector(200) * 0
while rise_index < 18
  meas tran edge when v(ck4)=$&half rise=$&rise_index
  if edge > 65.8e-9
    break
  end
  let t_read = edge + 2e-9
  let t_early = edge + 1e-9
  let t_late = edge + 3.9e-9
  meas tran v_read find v(d0) at=$&t_read
  meas tran v_early find v(d0) at=$&t_early
  meas tran v_late find v(d0) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d0)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d1) at=$&t_read
  meas tran v_early find v(d1) at=$&t_early
  meas tran v_late find v(d1) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d1)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d2) at=$&t_read
  meas tran v_early find v(d2) at=$&t_early
  meas tran v_late find v(d2) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d2)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d3) at=$&t_read
  meas tran v_early find v(d3) at=$&t_early
  meas tran v_late find v(d3) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d3)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d4) at=$&t_read
  meas tran v_early find v(d4) at=$&t_early
  meas tran v_late find v(d4) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d4)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d5) at=$&t_read
  meas tran v_early find v(d5) at=$&t_early
  meas tran v_late find v(d5) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d5)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d6) at=$&t_read
  meas tran v_early find v(d6) at=$&t_early
  meas tran v_late find v(d6) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d6)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d7) at=$&t_read
  meas tran v_early find v(d7) at=$&t_early
  meas tran v_late find v(d7) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d7)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  let rise_index = rise_index + 1
end

* ALIGNMENT
* d0 of the first word read is matched to each serial position in turn, and the
* position with the fewest errors is kept. Words before the first full PRBS word are skipped.
let best = count
let best_offset = -1
let second = count
let offset = 0
while offset < 40
  let errors = 0
  let compared = 0
  let k = 8
  while k < count
    if offset + k < 128
      let errors = errors + (received[k] ne sent[offset + k])
      let compared = compared + 1
    end
    let k = k + 1
  end
  if compared > 40
    if errors < best
      let second = best
      let best = errors
      let best_offset = offset
      let best_compared = compared
    else
      if errors < second
        let second = errors
      end
    end
  end
  let offset = offset + 1
end
let bit_errors = best
let bits_compared = best_compared
let d0_serial_parity = best_offset - 2 * floor(best_offset / 2)
print settle unstable best_offset d0_serial_parity bits_compared bit_errors second
.endc
.end
