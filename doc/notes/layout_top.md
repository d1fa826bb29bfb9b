# rx_frontend top-level layout notes

The top cell rx_frontend is drawn by the RX_FRONTEND section of layout/rx_frontend.tcl. It places rx_tia_core, the equaliser cell rx_frontend_eq and rx_ref in a bottom row and the two rx_sa above them, and wires them with rectangles and vias. Positions come from the sub-blocks' boxes and from the pin array that their own sections fill, so a sub-block can change size or move a pin without an edit here. The cell is 80.8 x 70.6 um (5,709 um2 in the sign-off figure rx_frontend.area_um2), against 8,790 um2 with the earlier drawings of rx_tia_core and rx_ref and 21,600 um2 for the drawing with calibration switches.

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

From `signoff extract CONFIG rx_frontend` on the scratch configuration described under Results, the sum of each net's wiring capacitors (extracted layout, capacitance only, batwire.wiring):

| Net | This drawing (fF) | Earlier TIA and rx_ref (fF) | Drawing with switches (fF) |
|---|---|---|---|
| pad | 25.4 | 45.3 | 45.3 |
| tia | 72.7 | 77.8 | 56.7 on tia and 34.1 on tia_sense |
| ref | 47.1 | 55.0 | 35.3 on ref and 39.3 on ref_sense |
| TIA top, degen, fbmid | 59.1, 32.0, 6.6 | 64.4, 38.4, 8.0 | |
| rx_ref top, degen, fbmid | 14.6, 8.5, 2.4 | 15.7, 8.8, 2.6 | |
| cka, ckb | 8.5, 8.7 | 10.3, 10.3 | 28.9, 30.0 |
| cal | 21.3 | 21.4 | |
| en | 16.2 | 24.8 | |

The whole cell carries 763 fF of wiring capacitance (rx_frontend.wiring_fF) against 853 fF with the earlier blocks and 2,330 fF with the switches.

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

The current spice/rx_sa.sp (trim tail 1.35 um wide, three fixed trim units a side) is not drawn yet, so LVS on signoff/rx_frontend.toml fails on xtailt, xupx and xunx of both amplifiers, as it did before rx_tia_core and rx_ref were redrawn. The checks below were therefore also run on a scratch copy of that configuration whose rx_sa schematic is spice/rx_sa.sp as it stood before that change, which the drawn amplifier matches.

| Check | Command | Result |
|---|---|---|
| DRC, KLayout deck and Magic full rules | `signoff run signoff/rx_frontend.toml --only drc,lvs,pex` | 0 errors on both cells |
| LVS | same | fails on the amplifiers' trim tail and fixed units only (see above) |
| LVS | scratch copy, `--only drc,lvs,pex` | match on rx_frontend and rx_sa, DRC clean, rx_sa 1,551 um2 |
| Planted layout fault | scratch copy, `--only faults` | caught by lvs (11 s) |
| Planted layout fault | `signoff run signoff/rx_frontend.toml --only faults` | fails, because LVS fails before the patch too |

The planted slip (tests/faults/layout_trim_order.patch) swaps ta3 and ta4 in xsaa's port list. On the scratch copy the clean LVS passed and the patched one failed on the bit 3 and bit 4 trim drivers of xsaa with each other's widths (3.36 against 6.72 um).

The decision-time row met at tt on this drawing: `signoff sim signoff/rx_frontend.toml fe_decision --corner tt_25C_1v80` gave 284.4 ps (at most 400), thresholds of -8.7 and -8.9 mV and 0.44 and 0.64 mV of hysteresis on SA a and SA b, with both inputs near 0.928 V, in 79 s of CPU. With the earlier blocks the same run gave 288.4 ps, -8.9 mV on both amplifiers and 0.43 and 0.26 mV. It was not run at ss or ff. At ss the sense amplifier's own bench on the extraction misses (doc/notes/layout_sa.md).
