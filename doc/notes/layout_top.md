# rx_frontend top-level layout notes

The top cell rx_frontend is drawn by the RX_FRONTEND section of layout/rx_frontend.tcl. It places rx_tia_core, rx_ref and two rx_sa, draws the calibration switches in a small cell of its own (rx_frontend_cal), and wires them with rectangles and vias. Every position is taken from the sub-blocks' bounding boxes and from the pin array that their own sections fill, so a sub-block can change size or move a pin without an edit here.

## Floorplan

The two rx_sa sit side by side in the top row. xsab is mirrored left to right, so the inputs of both face a 7 um channel in the middle and their clocks, trims and outputs face the outer edges. The bottom row holds rx_tia_core at the left edge, the switch cell under the channel and rx_ref to its right.

- The pad reaches the TIA's in pin over 2 um of m2, which is the width of the en riser beside the TIA.
- The switch cell is raised until its tia pin is level with the TIA's out pin when the TIA allows it, and otherwise a short m2 jog joins them.
- tia_sense rises from the switch cell on one m3 line on the channel's centre line. ref_sense rises on two m3 lines 2.5 um either side of it, so the two m2 runs across the channel to the sense amplifiers' inn and inp pins are mirror images.
- en enters at the left edge, feeds the TIA directly and reaches rx_ref on an m4 track below the bottom row.
- cal enters at the bottom edge on m1 and runs up the switch cell's spine. From the cell's top it rises on m3 to an m4 track above the middle straps, which reaches each rx_sa's cal pin through an m3 riser beside that amplifier's outer edge. The cal pin must be on the same edge as ck, and the script stops with an error otherwise.

We keep m3 and m4 off every sub-block. The straps and risers sit in the bands between the rows and in a 12 um channel at the right edge, so rx_ref's MIM capacitor and any local m3 in rx_sa meet nothing of ours.

## Switch cell

rx_frontend_cal holds the calb inverter and the three transmission gates (xdata, xcal, xmatch). Each n/p pair is one column, with the NMOS below and the PMOS above in one n-well, and every device has the generator's own guard ring (p+ taps to vss, n-well taps to vdd). Each switch device is w = 3 um per finger with nf = 2, so the middle diffusion, which has half the area of the two outer ones, is placed on tia_sense and ref_sense. xdata and xmatch are the same generated devices in the same orientation, so the series resistance that each sense-amplifier input sees is matched by construction. The m1 source and drain strips of each NMOS run straight up into its PMOS, and four m2 tracks between the rows (tia, tia_sense, ref, ref_sense) join the columns. The gates leave on m1 to m2 lines above and below the rows, with m1 spines at the cell's ends that join the cal and calb lines and tie xmatch's gates to the opposite rails. Contacts on the 0.23 um strips are 0.26 um via1 with only the enclosure that the rules ask for, because bw_via's 0.51 um pads would reach the neighbouring strip.

## Ports

| Port | Edge | Layer |
|---|---|---|
| pad, en | left | m2 |
| cka, ta0 to ta4, qa | left | m2 |
| ckb, tb0 to tb4, qb | right | m2 |
| cal | bottom | m1 |
| vss | bottom strap, whole width | m4 |
| vdd | top strap, whole width | m4 |

## Supplies

Each sub-block's rails are joined to 4 um m4 straps by 3 um m2 fingers near both ends of every rail, each with a via2 and via3 stack. The bottom strap (vss) and a middle strap (vdd) serve the bottom row, and a second middle strap (vss) and the top strap (vdd) serve the sense amplifiers. Two 4 um m3 risers in the right channel join the straps of each supply. The vdd riser carries the bottom row's current (up to 3 mA with the TIA at ff), under 1 mA per um.

## Design failures met

| Case | Cause | Fix |
|---|---|---|
| A two-finger device from the generator has one gate head at each end | The generator contacts the first finger at its bottom end and the second at its top end, so the second finger would be left open once the m1 between NMOS and PMOS passes over the inner heads. | The devices are drawn with `viagate 0`, a poly bar joins the far finger to the head on the rail side, and our own contact is placed on that head. |
| m1.2 spacing of 0.13 um at every gate contact | A gate's m1 wire was drawn with bw_wire, which extends half a width past its end point, up to 0.13 um from the source and drain strips. | The wire is a rectangle that stops at the contact's own enclosure. |
| poly.2 spacing at the PMOS gate bars | The bar to the top head left a 0.09 um notch beside the second finger. | The notch is filled with poly. |
| With rx_tia_core and rx_ref in place, LVS found res_generic_po in the layout for every res_high_po of the schematic, and KLayout flagged rpm.1a | Magic writes the rpm implant of a high-po resistor cell only the first time that it writes that cell in a session. The sub-blocks write their own GDS before the top, so the top's copy of each resistor had no rpm. We reproduced it with one resistor cell written twice. | Before the top is written, every generated device cell gets a Magic DRC pass (`drc check`, `drc catchup`), after which the next GDS write has rpm again. |

## Results

The figures below are from the extracted layout. They come from `make layout` and `signoff run signoff/rx_frontend.toml --only drc,lvs,pex` on this branch with main merged (commit 70b44ae), where all three sub-blocks are drawn.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors |
| LVS | match |
| Area (rx_frontend.area_um2) | 21600 um2 |
| Wiring capacitance, whole cell (rx_frontend.wiring_fF) | 2330 fF |

The net capacitances are the sums of the wiring capacitors on each net in build/extracted/rx_frontend.spice (`signoff extract`). The sub-block share is the same sum over the sub-block's own extraction, so the difference is what the top cell and the switch cell add.

| Net | Total (fF) | In the sub-blocks (fF) | Added here (fF) |
|---|---|---|---|
| pad | 45.3 | 45.0 (rx_tia_core in) | 0.3 |
| tia | 56.7 | 51.1 (rx_tia_core out) | 5.5 |
| tia_sense | 34.1 | 19.0 (inn of both rx_sa) | 15.2 |
| ref_sense | 39.3 | 18.3 (inp of both rx_sa) | 21.0 |

Of the 15.2 fF on tia_sense, 5.3 fF couples to ref_sense along the risers, and 2.5 fF each to tia and ref lies across the switches' own strips. Every coupling of tia_sense and ref_sense to one sense amplifier's internal nets equals the other's to within 0.01 fF, so the mirrored routes load both copies alike.

The planted slip (tests/faults/layout_trim_order.patch) was applied to a copy of the project with the same script. `make layout` still wrote the GDS, and `signoff extract` failed the match on the bit 3 and bit 4 trim buffers of xsaa, while the clean copy matched. With a scratch copy of signoff/rx_frontend.toml that adds the entry below, `signoff run --only faults` reported the slip caught by lvs in 14 s.

```toml
[[fault]]
name = "layout_trim_order"
patch = "tests/faults/layout_trim_order.patch"
build = "make layout"
fails = "lvs"
```

## Not run

- The decision-time row of signoff/rx_frontend.toml (fe_decision) was started on this extracted block at ss_105C_1v71 and stopped unfinished after 21 CPU minutes. The extracted rx_sa alone does not hold a 1 mV decision at tt or ss (doc/notes/layout_sa.md), so the row cannot pass on the whole block until it does.
- The lane has not been run with the extracted block.
