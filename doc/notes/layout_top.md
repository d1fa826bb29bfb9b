# rx_frontend top-level layout notes

The top cell rx_frontend is drawn by the RX_FRONTEND section of layout/rx_frontend.tcl. It places rx_tia_core, the equaliser cell rx_frontend_eq and rx_ref in a bottom row and the two rx_sa above them, and wires them with rectangles and vias. Positions come from the sub-blocks' boxes and from the pin array that their own sections fill, so a sub-block can change size or move a pin without an edit here. The cell is 79.8 x 70.2 um (5,601.7 um2 in the sign-off figure rx_frontend.area_um2, against 80.8 x 72.0 um before rx_sa's PMOS trim was drawn), against 8,790 um2 with the earlier drawings of rx_tia_core and rx_ref and 21,600 um2 for the drawing with calibration switches.

## Floorplan

- The bottom row stands on the vss band: rx_tia_core at the left, the equaliser cell beside the TIA's output, and rx_ref. The three blocks are 22.55 um tall with their rails at the same heights, and their vdd rails meet the sense amplifiers' vdd rails in one m2 band between the rows.
- Blocks whose n-wells face each other stand 1.3 um apart (the TIA and the equaliser, and the two rows), for nwell.2a. The TIA starts 2 um from the left edge unless xsaa needs more room, in which case the bottom row moves right.
- The two rx_sa sit side by side about the equaliser's cal pin, xsab mirrored, so that the inputs of both face a 4 um channel. ref and tia rise on m3 from the equaliser's top edge to m2 lines that cross the channel to both amplifiers' inp and inn. Both amplifiers therefore see the same input wiring. cal rises in the same channel between them, so neither input riser has the other as a neighbour.
- The pad reaches the TIA's in pin on m2 at the left edge, and the TIA's out pin is level with the equaliser's tia pin, so that one straight m2 wire joins them. run and enb leave the equaliser at its bottom edge and run under the bottom row on m2 to m3 risers at the left edge, which meet the TIA's en and park pins.
- en enters at the bottom edge on m3 and meets rx_ref's en pin and the equaliser's en pin through an m2 track under the row.
- The trim and cal pins of both amplifiers rise on m3 to the top edge. An m4 track above the amplifiers joins their cal pins and the cal riser.

## Equaliser cell

rx_frontend_eq holds the equaliser (xeq_n, xeq_p), cal's inverter, en's inverter and the NOR that makes run, with the device list of doc/notes/frontend.md. Each NMOS stands under its PMOS about one gate channel (cal, calb, en and enb), in the style of the sense amplifier but with the generator's m1 on every strip, because the equaliser's strips carry the kickback currents. The equaliser's fingers are 5 um, and its tia strips (the three inner ones) are strapped to the TIA's output at the left edge and to an m3 riser at the top edge. The cell is 12.0 x 22.6 um.

## Ports

| Port | Edge | Layer |
|---|---|---|
| pad | left | m2 |
| cka, qa | left | m2 |
| ckb, qb | right | m2 |
| ta0 to ta4, tb0 to tb4, cal | top | m3 |
| en | bottom | m3 |
| vss | band under the bottom row, whole width | m2 |
| vdd | band between the rows, whole width | m2 |

tia and ref are labelled on m2 in the top cell, because the benches probe them. The amplifiers' vss rails meet in an m2 band along the top edge, tied to the bottom band by an m3 riser at the right edge.

## Wiring of the shared nets

From `signoff extract signoff/rx_frontend.toml rx_frontend`, the sum of each net's wiring capacitors (extracted layout, capacitance only, batwire.wiring), with rx_sa's PMOS trim drawn:

| Net | This drawing (fF) | Earlier TIA and rx_ref (fF) | Drawing with switches (fF) |
|---|---|---|---|
| pad | 25.4 | 45.3 | 45.3 |
| tia | 73.1 | 77.8 | 56.7 on tia and 34.1 on tia_sense |
| ref | 47.6 | 55.0 | 35.3 on ref and 39.3 on ref_sense |
| TIA top, degen, fbmid | 59.1, 32.0, 6.6 | 64.4, 38.4, 8.0 | |
| rx_ref top, degen, fbmid | 14.6, 8.5, 2.4 | 15.7, 8.8, 2.6 | |
| cka, ckb | 8.9, 8.9 | 10.3, 10.3 | 28.9, 30.0 |
| cal | 21.3 | 21.4 | |
| en | 16.2 | 24.8 | |

The whole cell carries 797 fF of wiring capacitance (rx_frontend.wiring_fF; 763 fF with the NMOS trim drawn) against 853 fF with the earlier blocks and 2,330 fF with the switches.

## Design failures met

| Case | Cause | Fix |
|---|---|---|
| LVS: the ports cal and vdd shorted | The equaliser cell has tia on an m2 pin at its left edge and an m3 pin at its top edge, and the top took the first pin listed, so the wire from the TIA's output ran diagonally to the m3 pin as one rectangle across the vdd band. | The top asks for a pin on a given layer. |
| The equaliser cell placed 0.165 um high | Jumpers to the cell's edge ran half a pad past it, so the cell's box began below its rails. | Jumpers to an edge end at the edge. |
| LVS: enb unmatched, with xpark's gate open | The TIA's new park track was 0.4 um tall, and its via1 field of 0.16 um held no cut. | A 0.5 um track. |
| m3.2 at the cal track | A via3 drawn with the general contact procedure has a 0.49 um m3 pad, which reached the trim risers beside it. | A least via3. |
| m2.2 in the equaliser cell | runmid and run shared a track level, with their straps 0.12 um apart at neighbouring strips. | run on a level of its own. |
| With rx_tia_core and rx_ref in place, LVS found res_generic_po in the layout for every res_high_po of the schematic, and KLayout flagged rpm.1a | Magic writes the rpm implant of a high-po resistor cell only the first time that it writes that cell in a session. The sub-blocks write their own GDS before the top, so the top's copy of each resistor had no rpm. We reproduced it with one resistor cell written twice. | Before the top is written, every generated device cell gets a Magic DRC pass (`drc check`, `drc catchup`), after which the next GDS write has rpm again. |
| LVS: fbmid of both the TIA and rx_ref on vss | The redrawn blocks had their vss rail at 0.3 to 0.9 um, and Magic's box, which leaves out implants, began at 0.3 um. Placed by their boxes, they sat 0.3 um lower than the equaliser, and the lower heads of the feedback resistors ran into the 1.2 um vss band. | The blocks' vss rails reach down to y = 0, and the resistors stand 0.18 um clear of the band. |
| nwell.2a between the TIA and the equaliser and between the rows (both decks) | The redrawn blocks carry n-well to their right and top edges, under the n-tap of the vdd rail, and faced the equaliser's and the amplifiers' n-wells across 1.0 um. | 1.3 um between those blocks. |

## Results

The current spice/rx_sa.sp (PMOS trim units under a common head, with clocked sinks) is drawn (doc/notes/layout_sa.md), and `signoff run -j 2 signoff/rx_frontend.toml` ran every check on the committed drawing in 8 min of wall time:

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors on rx_sa and rx_frontend |
| LVS | match on rx_sa and rx_frontend |
| pex | rx_sa 243.9 fF, rx_frontend 796.7 fF of wiring |
| Planted layout fault | caught by LVS (9 s) |
| sa_decision_time (fe_decision) | 281.4 ps at tt and 217.6 ps at ff; 1373.81 ps at ss, open on signoff/pending |

The planted slip (tests/faults/layout_trim_order.patch) swaps ta3 and ta4 in xsaa's port list. It was regenerated against the redrawn script (it had applied only with an offset of 42 lines since the top cell's last changes); on a scratch copy with the patch applied, LVS of rx_frontend failed on xsaa's xt3b, xt3d, xt4b and xt4d, with 6.72 um where the schematic has 3.36 um and the reverse.

fe_decision on the drawn front end, from the same run (inputs near 0.928 V at tt, 0.922 V at ss and 0.907 V at ff):

| Corner | Decision (ps) | a rise / fall, b rise / fall (ps) | Threshold a, b (mV) | Hysteresis a, b (mV) |
|---|---|---|---|---|
| tt_25C_1v80 | 281.4 | 281.4 / 273.6, 279.2 / 276.4 | -6.9, -7.0 | 1.20, 1.44 |
| ss_105C_1v71 | 1373.8 (flagged) | 372.0 / 370.2, 373.3 / 373.8 | -8.9, -9.2 | 1.38, 1.17 |
| ff_m10C_1v89 | 217.6 | 217.6 / 212.8, 217.6 / 213.1 | -6.4, -6.7 | 1.45, 1.49 |

At ss all four decisions are held within 374 ps, but the bench adds 1000 ps to one of them: after its four passes of level setting, that decision's input stood 0.863 mV past the threshold instead of 1 mV (overdrive_min_mv), which is more than the 0.1 mV error that the bench accepts. The amplifiers decided; the bench's level search did not converge there. The benches were not changed. The three corners took about 260, 330 and 230 s of wall time side by side, on a machine shared with other runs.
