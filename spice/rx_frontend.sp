.subckt rx_frontend pad cal en cka ckb ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 qa qb vdd vss
* Drawn by layout/rx_frontend.tcl. This schematic holds devices only, since
* LVS compares it with the layout and the extraction gives the wire loads.

* TIA CONTROLS
* run = en and not cal, park = not en. While cal is high the TIA's supply,
* feedback and park device are all off, so that nothing but gates and the
* equaliser holds tia.
xenb_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the NOR's series PMOS are twice the inverter's, so run rises about as
* fast as enb
xrun_pe runmid enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xrun_pc run cal runmid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xrun_ne run enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrun_nc run cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcalb_p calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcalb_n calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RECEIVER AND REFERENCE
xtia pad tia run enb vdd vss tia_top tia_degen tia_fbmid rx_tia_core
xref ref en vdd vss rx_ref

* EQUALISER
* On only while cal is high, when it is all that holds tia against both
* amplifiers' kickback. tia then carries some 0.4 pF, mostly the gain stage's
* PMOS channels, which the low pad holds on. 30 um each settles a kick within
* 0.5 mV in 0.43 ns at ss and -10 C, where 20 um took 0.48 ns and 40 um
* gained only 35 ps. Both halves are low-threshold, because with both ends
* near 0.94 V a standard pair is some 20 kohm. The drain fingers face tia.
xeq_n tia cal ref vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xeq_p tia calb ref vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* SENSE AMPLIFIERS
* The TIA inverts, so ref goes to inp and q is high for a one on the pad.
xsaa ref tia cka cal ta0 ta1 ta2 ta3 ta4 qa qa_bar vdd vss rx_sa
xsab ref tia ckb cal tb0 tb1 tb2 tb3 tb4 qb qb_bar vdd vss rx_sa

.ends rx_frontend
