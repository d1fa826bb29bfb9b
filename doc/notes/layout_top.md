# rx_frontend top-level layout notes

The top cell rx_frontend is drawn by the RX_FRONTEND section of layout/rx_frontend.tcl. It places rx_tia_core, the equaliser cell rx_frontend_eq and rx_ref in a bottom row and the two rx_sa above them, and wires them with rectangles and vias. Positions come from the sub-blocks' boxes and from the pin array that their own sections fill, so a sub-block can change size or move a pin without an edit here. The cell is 123.9 x 71.0 um (8,790 um2 in the sign-off figure rx_frontend.area_um2), against 21,600 um2 for the drawing with calibration switches.

## Floorplan

- The bottom row stands on the vss band: rx_tia_core at the left, the equaliser cell beside the TIA's output, and rx_ref. Their vdd rails meet the sense amplifiers' vdd rails in one m2 band between the rows.
- The two rx_sa sit side by side about the equaliser's cal pin, xsab mirrored, so that the inputs of both face a 4 um channel. ref and tia rise on m3 from the equaliser's top edge to m2 lines that cross the channel to both amplifiers' inp and inn. Both amplifiers therefore see the same input wiring. cal rises in the same channel between them, so neither input riser has the other as a neighbour.
- The pad reaches the TIA's in pin on m2 at the left edge. run and enb leave the equaliser at its bottom edge and run under the bottom row on m2 to m3 risers at the left edge, which meet the TIA's en and park pins.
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

From `signoff extract signoff/rx_frontend.toml rx_frontend`, the sum of each net's wiring capacitors (extracted layout, capacitance only):

| Net | Drawn (fF) | Drawing with switches (fF) |
|---|---|---|
| pad | 45.3 | 45.3 |
| tia | 77.8 | 56.7 on tia and 34.1 on tia_sense |
| ref | 55.0 | 35.3 on ref and 39.3 on ref_sense |
| cka, ckb | 10.3, 10.3 | 28.9, 30.0 |
| cal | 21.4 | |
| en | 24.8 | |

The whole cell carries 853 fF of wiring capacitance (the sum over every capacitor) against 2,330 fF before.

## Design failures met

| Case | Cause | Fix |
|---|---|---|
| LVS: the ports cal and vdd shorted | The equaliser cell has tia on an m2 pin at its left edge and an m3 pin at its top edge, and the top took the first pin listed, so the wire from the TIA's output ran diagonally to the m3 pin as one rectangle across the vdd band. | The top asks for a pin on a given layer. |
| The equaliser cell placed 0.165 um high | Jumpers to the cell's edge ran half a pad past it, so the cell's box began below its rails. | Jumpers to an edge end at the edge. |
| LVS: enb unmatched, with xpark's gate open | The TIA's new park track was 0.4 um tall, and its via1 field of 0.16 um held no cut. | A 0.5 um track. |
| m3.2 at the cal track | A via3 drawn with the general contact procedure has a 0.49 um m3 pad, which reached the trim risers beside it. | A least via3. |
| m2.2 in the equaliser cell | runmid and run shared a track level, with their straps 0.12 um apart at neighbouring strips. | run on a level of its own. |
| With rx_tia_core and rx_ref in place, LVS found res_generic_po in the layout for every res_high_po of the schematic, and KLayout flagged rpm.1a | Magic writes the rpm implant of a high-po resistor cell only the first time that it writes that cell in a session. The sub-blocks write their own GDS before the top, so the top's copy of each resistor had no rpm. We reproduced it with one resistor cell written twice. | Before the top is written, every generated device cell gets a Magic DRC pass (`drc check`, `drc catchup`), after which the next GDS write has rpm again. |

## Results

| Check | Command | Result |
|---|---|---|
| DRC, KLayout deck and Magic full rules | `signoff run signoff/rx_frontend.toml --only drc,lvs` | 0 errors |
| LVS | same | match |
| rx_sa, listed as the configuration's second cell | same | DRC clean, LVS match, 1,551 um2 |
| Extraction of both cells | `signoff run signoff/rx_frontend.toml --only pex` | passed |
| Planted layout fault | `signoff run signoff/rx_frontend.toml --only faults` | caught by lvs (10 s) |

The planted slip (tests/faults/layout_trim_order.patch) swaps ta3 and ta4 in xsaa's port list. On a patched copy `make layout` still wrote the GDS, and `signoff run signoff/rx_frontend.toml --only lvs` failed on the bit 3 and bit 4 trim drivers of xsaa with each other's widths (3.36 against 6.72 um).

The decision-time row met at tt on this drawing: `signoff sim signoff/rx_frontend.toml fe_decision --corner tt_25C_1v80` gave 288.4 ps (at most 400), thresholds of -8.9 mV on both amplifiers and 0.43 and 0.26 mV of hysteresis, in 136 s of CPU. It was not run at ss or ff. At ss the sense amplifier's own bench on the extraction misses (doc/notes/layout_sa.md).
