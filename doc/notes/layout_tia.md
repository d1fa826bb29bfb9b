# rx_tia_core layout notes

rx_tia_core is drawn by the RX_TIA_CORE section of layout/rx_frontend.tcl from the kit's Magic device generators, wired with explicit m1 and m2 rectangles and via1 fields. The cell is 55.75 by 23.2 um (1293 um²) with its origin at the lower left.

## Floorplan

The NMOS devices sit in a row above the vss rail and the PMOS devices in a row below the vdd rail. The gain stage is at the right end, next to the out pin, with xn directly under xp so that the inverter closes in a few microns.

- Every transistor keeps the generator's own tap ring (p+ to vss around the NMOS, n-tap in its n-well to vdd around the PMOS). The NMOS rings tie down to vss and the PMOS rings up to vdd through m1 tabs every 2 um.
- Each transistor has its source and drain strips tied by via1 fields to two m2 buses that run across the device, one over the lower half of the strips and one over the upper half. A bus may run on past the strips over the gate strap and the ring, where it has no vias.
- Every multi-finger gate has an m1 strap on both pad rows, joined at one or both ends of the finger row.
- xn's gates join xp's and xp2's through four 0.6 um m1 fingers across the gap between the rows. out climbs from xn to xp in m2 bars placed between those fingers rather than over them.
- xenn, xpark and xenp are single fingers with the gate contact on one side only, so that their strips run straight out in m1 to the en, enb, park and out tracks.
- The four degeneration resistors are at the left of xhead in the PMOS row, their upper heads strapped to the vdd rail and their lower heads to the degen bus, which runs on over xhead. The four feedback resistors stand between xpark and xfb.

| Device | Generator | Placement |
|---|---|---|
| xn | nfet_01v8, 12 fingers of 4.67 um | NMOS row, under xp |
| xfb | nfet_01v8_lvt, 4 fingers of 6 um | NMOS row, left of xn |
| xrf0..3 | res_generic_nd, 1 by 7 um, no guard | NMOS row, 3 um or more from xp |
| xpark, xenn | nfet_01v8, 0.42 um, top contact off | NMOS row |
| xp | pfet_01v8_lvt, 16 fingers of 5 um | PMOS row, right end |
| xp2 | pfet_01v8, 8 fingers of 6 um | PMOS row, between xhead and xp |
| xhead | pfet_01v8, 32 fingers of 3.5 um | PMOS row |
| xenp | pfet_01v8, 0.84 um, bottom contact off | PMOS row, left end, own n-well |
| xdegen0..3 | res_high_po_2p85, l = 0.5 um, no guard | PMOS row, outside the n-wells |

## Pins and wires

| Net | Pin | Wire |
|---|---|---|
| vss | m2 rail along the bottom edge, 2.8 um | climbs over the lower half of xn |
| vdd | m2 rail along the top edge, 3.0 um | m2 straps of 2.65 um down to each degeneration head |
| in | left edge, m2, y 6.3 to 8.3 um | 2 um m2 track to xfb's sources and xn's gate strap |
| en | left edge, m2, y 5.0 to 5.5 um | 0.5 um m2 track to xenn, xenp and xfb |
| park | left edge, m2, y 9.95 to 10.45 um | 0.5 um m2 track to xpark's gate; enb stops at xhead |
| out | right edge, m2, y 6.3 to 8.3 um | xn upper bus, bars up to the xp and xp2 lower bus, 0.6 um bus to the feedback heads and xpark |
| top | label on the top bus | 2.9 um m2 bus over the upper halves of xhead, xp2 and xp |
| degen | label on the degen bus | 2.8 um m2 bus over the lower half of xhead |
| fbmid | label on the fbmid bus | 1.67 um m2 bus from xfb's drains to the feedback heads |

The buses that carry the stage current (vss, vdd, top, degen and the out bus at xp) are at least 2.7 um wide, which keeps them at no more than 1 mA per um at the 2.7 mA that rx_tia_core can draw.

The gate connection between xn and xp is a set of fingers and not one m1 sheet, because a sheet wider than 3 um would need 0.28 um to the strips of both devices.

## Results

The checks were run with `signoff extract build/check_rx_tia_core.toml rx_tia_core` and `signoff run build/check_rx_tia_core.toml --only drc,lvs` on a scratch configuration whose schematic is spice/rx_tia.sp.

| Check | Result |
|---|---|
| LVS (Magic and netgen) | match, 83 devices |
| DRC, KLayout deck | 0 errors |
| DRC, Magic full rules | 4 errors, P+poly.1a on the four degeneration resistors (see below) |
| Area | 1293.4 um² |

Magic's capacitance-only extraction (build/extracted/rx_tia_core.spice) gives these totals per net, coupling included.

| Net | Extracted capacitance (fF) | Largest part |
|---|---|---|
| in | 45.0 | 10.5 to vss, 10.4 to out |
| out | 51.1 | 23.7 to top, 13.9 to vss |
| top | 64.4 | 23.7 to out |
| degen | 38.2 | |
| enb | 22.9 | |
| fbmid | 8.0 | |

signoff's pex check sums this wiring to 197.4 fF (rx_tia_core.wiring_fF). The 45 fF on in is about 2 % of the 2.1 pF that the pad sees. Replacing the solid out plate by bars between the in fingers took the in to out capacitance from 10.85 to 10.39 fF only, so most of it is inside the finger rows.

## Extracted block in the signalling pair

Copies of benches/pair_prbs.sp in build/ were run with ngspice on one thread and the start-up settings that batwire.sweep writes (`ngbehavior=hsa`, `ng_nomodcheck`), once with the schematic rx_tia_core and once with build/extracted/rx_tia_core.spice in its place. The extracted core stood in for all four TIAs of the deck (the victim, the parked one and both neighbours), and rx_ref stayed schematic. Each corner took the combined library at that process with its own temperature and supply, and the route scales were left at 1. `python3 -m batwire.sweep --pair` read the results.

| Corner | Eye (mV) | Midpoint (mV) | ref - midpoint (mV) | Isolated one / zero (mV) | rx_tia (mA) | CPU (s) |
|---|---|---|---|---|---|---|
| tt, 25 C, 1.80 V, schematic | 147.8 | 916.1 | 12.2 | 212.0 / -142.7 | 1.673 | 80 |
| tt, 25 C, 1.80 V, extracted | 142.2 | 916.0 | 12.2 | 217.2 / -142.9 | 1.673 | 236 |
| ss, 105 C, 1.71 V, schematic | 95.1 | 910.1 | 10.2 | 163.5 / -98.7 | 1.300 | 81 |
| ss, 105 C, 1.71 V, extracted | 99.0 | 912.5 | 7.8 | 164.4 / -100.1 | 1.288 | 312 |
| ff, -10 C, 1.89 V, schematic | 207.5 | 898.5 | 12.6 | 178.3 / -134.2 | 2.557 | 94 |
| ff, -10 C, 1.89 V, extracted | 207.2 | 896.8 | 14.4 | 177.0 / -131.0 | 2.576 | 325 |

- The drawn block costs 5.6 mV of eye at tt and almost none at ff. At ss the extracted eye is 3.9 mV larger, taken at a sampling phase 20 ps later.
- The long-run levels move by at most 2.4 mV. The schematic's multi-finger devices (nf) and Magic's single fingers simulate alike under `ngbehavior=hsa`. Without that setting the kit's model gives xn 8 % more current in the nf form (1.80 against 1.67 mA at Vgs = Vds = 0.85 V, tt), and the plain run of pair_prbs at tt moved the midpoint from 908.6 to 916.0 mV.
- The ff corner here is the combined library's ff at -10 C, not signoff's composed corner, so these figures are for comparison only.

## Change to spice/rx_tia.sp

Magic extracts a 2.85 um wide high-po resistor as `sky130_fd_pr__res_high_po_2p85` with only `l`, so the four degeneration segments were renamed to that device with `l=0.5`. The kit's combined library, which the benches include, gives the fixed-width device the same resistance as `res_high_po` at w = 2.85 um (200.1 ohm per segment at tt and 25 C in both forms, from an operating-point deck that is not committed). benches/pair_prbs.sp run plainly with ngspice from benches/ at tt, before and after the change, wrote identical waveform files, and `batwire.sweep --pair` printed the same figures: an eye of 144.0 mV, a midpoint of 908.6 mV, ref at 920.7 mV and 1.725 mA in rx_tia.

## Failures met

**The degeneration resistors did not match.** The schematic named `sky130_fd_pr__res_high_po` with w = 2.85 um, and Magic has no generator for that name. Its `res_high_po_2p85` generator draws the device, which extracts as `res_high_po_2p85`. We renamed the schematic devices as above.

**Fingers of xp extracted partly as standard-threshold PMOS.** The lower 0.92 um of the eight xp fingers nearest the feedback resistors came out as `pfet_01v8`, and LVS failed. Magic's GDS input turns any PMOS gate within 3 um of a diffusion-resistor marker (65/13) into `pfet_01v8`, whatever its LVTN, and the resistors then stood under xp. The hierarchical read of the same GDS did not show it, because the marker was in another cell. We moved the feedback resistors left of xfb, so that their marker ends 3 um or more from the nearest lvt gate. Keep the resistors there.

**Strips of xp were left floating.** The strip pitch had been taken as l + 0.33 um, which holds for 0.15 um fingers only. xp's 0.35 um fingers are at l + 0.29 um (0.64 um), so the via fields missed them. The pitch is now the larger of l + 0.29 and 0.48 um.

**xenp was miswired.** With the bottom gate contact off, the generator draws a single PMOS finger 0.355 um lower inside its bounding box, and the wiring landed on the wrong strips. draw_rx_tia_core_fet now allows for that offset.

**Abutted tap rings broke the contact rules.** xhead, xp2 and xp were first placed with their rings overlapping, and the overlapping tap contacts gave licon.1, licon.2 and licon.3 errors in the KLayout deck and an m1 spacing error between xhead's and xp2's gate straps. The PMOS devices now abut at their bounding boxes, which merges their n-wells and keeps the rings 0.36 um apart, and xhead's gate straps are joined at its left end only.

**Magic's full rules report P+poly.1a on every degeneration resistor (open).** Magic reads a high-po body as the marked length less 0.08 um at each head, which is 0.34 um for l = 0.5 um, and then applies the 0.35 um width rule to it. The generator's own cell at l = 0.5 um, its least length, fails the same check alone, and at l = 0.51 um it passes. The KLayout deck passes the drawn resistor. The length is a design value, so we left it as it is. rx_ref's single segment has been lengthened to 0.51 um for the same reason. A scratch copy of this cell with all four segments at l = 0.51 um (layout and schematic) passed both decks and LVS, and it would make the four segments match rx_ref's one again. The schematic pair_prbs copy at tt with l = 0.51 um gave an eye of 147.7 mV, a midpoint of 915.9 mV and 1.671 mA in rx_tia, against 147.8 mV, 916.1 mV and 1.673 mA at 0.5 um (70 s of CPU).
