.subckt rx_frontend pad cal en cka ckb ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 qa qb vdd vss
* Drawn by layout/rx_frontend.tcl. This schematic holds devices only, since
* LVS compares it with the layout and the extraction gives the wire loads.

* RECEIVER AND REFERENCE
xtia pad tia en vdd vss tia_top tia_degen tia_fbmid rx_tia_core
xref ref en vdd vss rx_ref

* CALIBRATION SWITCHES
* With cal high the TIA side is taken off the TIA and tied to ref. The ref
* side passes an identical switch that is always on, so both inputs see the
* same series resistance and the kickback stays common mode while calibrating.
xcalb_n calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcalb_p calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Both ends of each gate sit near 0.95 V, where body effect leaves a standard
* pair barely on (2.6 kohm at tt, 23 kohm at ss and -10 C). Low-threshold
* NMOS bring that to about 0.84 and 9.4 kohm, which lifted the eye at ss on
* the drawn block from 129 to 153 mV.
xdata_n tia calb tia_sense vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xdata_p tia cal tia_sense vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xcal_n ref cal tia_sense vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xcal_p ref calb tia_sense vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmatch_n ref vdd ref_sense vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmatch_p ref vss ref_sense vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* SENSE AMPLIFIERS
* The TIA inverts, so ref goes to inp and q is high for a one on the pad.
xsaa ref_sense tia_sense cka cal ta0 ta1 ta2 ta3 ta4 qa qa_bar vdd vss rx_sa
xsab ref_sense tia_sense ckb cal tb0 tb1 tb2 tb3 tb4 qb qb_bar vdd vss rx_sa

.ends rx_frontend
