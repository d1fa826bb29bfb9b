# rx_tia_core layout notes

rx_tia_core is drawn by the RX_TIA_CORE section of layout/rx_frontend.tcl with the script's common procedures, in the style of the sense amplifier: no guard rings, an NMOS row on the vss rail and a PMOS row under the vdd rail about one gate channel, straps and buses on m2 over the devices, and m3 jumpers between rows. The cell is 33.09 by 22.55 um (746 um²), as tall as the equaliser cell and rx_ref, with the same rails.

## Floorplan

The gain stage is at the right, next to the out pin, with xn under the left end of xp. The four degeneration resistors stand above xhead between the PMOS row and the vdd rail, outside the n-well, and the four feedback resistors stand in the NMOS row left of xfb.

| Device | Generator | Placement |
|---|---|---|
| xenp | pfet_01v8, 0.84 um | PMOS row, left end, over xenn |
| xhead | pfet_01v8, 32 fingers of 3.5 um | PMOS row |
| xp2 | pfet_01v8, 8 fingers of 6 um | PMOS row, between xhead and xp |
| xp | pfet_01v8_lvt, 16 fingers of 5 um, l = 0.35 um | PMOS row, right end |
| xdegen0..3 | res_high_po_2p85, l = 0.51 um, no guard | above xhead, lower heads to degen, upper heads to vdd |
| xenn | nfet_01v8, 0.42 um | NMOS row, left end |
| xpark | nfet_01v8, 0.42 um | NMOS row, left of the feedback resistors |
| xrf0..3 | res_generic_nd, 1 by 7 um, no guard | NMOS row, 3.2 um or more from xp's gates |
| xfb | nfet_01v8_lvt, 4 fingers of 6 um | NMOS row, under xp2 |
| xn | nfet_01v8, 12 fingers of 4.67 um | NMOS row, under xp |

Every multi-finger device has one gate, merged by the generator's head bar, so every gate meets its line in the channel with one stub. The channel holds park, en, in and enb from the NMOS row up.

## Stage current

The stage current (2.7 mA at most) runs on buses with a via1 field on every strip, drawn by the common procedure bw_bus. None carries more than 1 mA per um of width at that current.

| Net | Bus |
|---|---|
| vdd | an m2 tab from each upper resistor head to the rail, 2.81 um wide |
| degen | 3.05 um of m2 from the lower resistor heads down over xhead's degen strips, which run on in m1 above their diffusion |
| top | 3.2 um of m2 over the lower part of xhead, xp2 and xp |
| out | 2.25 um of m2 over the upper part of xp2 and xp, an m3 link 2.7 um wide down to a 2.05 um bus over the upper half of xn |
| vss | 6.45 um of m2 from the rail up over the lower half of xn |

## Pins

| Net | Pin |
|---|---|
| in, en, park | left edge, m2, on the channel's lines |
| out | right edge, m2, y 7.3 to 7.7 um, level with the equaliser's tia pin |
| vss | m2 rail, y 0 to 0.9 um, whole width |
| vdd | m2 rail, y 21.65 to 22.25 um, whole width |
| top, degen, fbmid | labels on their buses, for rx_tia |

## Results

The checks were run on a scratch configuration of kind analog that lists rx_tia_core and rx_ref with spice/rx_tia_core.sp and spice/rx_ref.sp: `signoff run CONFIG --only drc,lvs,pex` and `signoff extract CONFIG rx_tia_core`.

| Check | Result |
|---|---|
| LVS (Magic and netgen) | match |
| DRC, KLayout deck and Magic full rules | 0 errors |
| Area | 746.2 um², against 1293.4 um² for the drawing with a ring around every device |
| Wiring (rx_tia_core.wiring_fF) | 154.2 fF, against 199.4 fF |

The sum of each net's wiring capacitors in the extracted netlist of the cell alone, coupling included (batwire.wiring):

| Net | Ring drawing (fF) | This drawing (fF) |
|---|---|---|
| in | 44.75 | 25.08 |
| out | 51.17 | 46.17 |
| top | 64.39 | 59.12 |
| degen | 38.39 | 31.99 |
| fbmid | 7.95 | 6.24 |
| enb | 21.11 | 10.79 |
| en | 12.35 | 6.07 |
| park | 5.51 | 2.31 |
| vdd | 71.56 | 52.92 |
| vss | 81.69 | 67.65 |

The figures of the signalling pair with the extracted core (pair_prbs at tt, ss and ff) were taken on the ring drawing and have not been repeated on this one.

## Failures met

- **m2.3ab and met2.3b between the vss and out buses over xn.** The vss bus is wider than 3 um, so it needs 0.28 um to other m2, and the out bus was 0.2 um above it. The out bus now starts 0.3 um above the vss bus.
- **Fingers of xp extracted partly as standard-threshold PMOS (ring drawing).** Magic's GDS input reads any PMOS gate within 3 um of a diffusion-resistor marker (65/13) as pfet_01v8, whatever its LVTN. The feedback resistors therefore end 3.2 um or more left of xp's first gate, and xpark and xenn stay left of them.
- **Magic's P+poly.1a on the degeneration resistors (ring drawing).** Magic counts a high-po body 0.08 um short at each head, so l = 0.5 um read as 0.34 um against its 0.35 um width rule. The segments are 0.51 um long in layout and schematic, and both decks pass.
- **The cell's box began 0.3 um above its origin.** Magic's box leaves out implants, so with the vss rail at 0.3 to 0.9 um the box started at 0.3 um, while the equaliser's starts at 0 (its pins reach the lower edge). Placed by its box, the core sat 0.3 um lower than its neighbours, and the feedback resistors' lower heads ran into the top cell's vss band (LVS: fbmid on vss). The vss rail now reaches down to y = 0, and the resistors stand 0.05 um higher, 0.18 um clear of a 1.2 um band.
