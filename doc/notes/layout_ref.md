# rx_ref layout notes

rx_ref is drawn in the RX_REF section of layout/rx_frontend.tcl from the kit's Magic generators. The cell is 50.0 by 22.55 um. The NMOS row stands on the vss rail and the PMOS row hangs from the vdd rail. Between them a channel of six m2 tracks carries vss, en, enb, sum, ref and vdd (10.4 um to 13.4 um, 0.6 um pitch). Every device terminal reaches its track on an m1 riser, so risers cross the tracks freely and only m2 runs horizontally. The kickback MIM sits at the right-hand end, away from the device rows.

Each device is generated with its own guard ring. The p+ rings are tied to the vss rail and the n-well rings to the vdd rail through li, mcon and via1 stacks along the ring edge under the rail. xdegen stands in the PMOS row, so its p+ ring reaches the vss track on its own riser. The header and the gain PMOS share one n-well drawn over them.

## Placement

| Row | Left to right |
|---|---|
| PMOS | xenp, xhiout, xdegen (outside the n-well), xhead, xp, xp2 |
| NMOS | xenn, xpark, the two stacks, xloout, xfb, xrf, xn |

- xn sits under xp and xp2, so the inverter of the TIA copy is one column with the header beside it. Every gate runs vertically, and the finger widths and lengths are those of the schematic (xn is drawn as three fingers of 4.67 um, 14.01 um in all).
- The sixteen lvt stack devices are one generator device with sixteen fingers of 3 / 0.5 um. Its source and drain strips are left unconnected, so it extracts as sixteen devices in series. The middle strip is sum, the left end is hitop and the right end is lobottom, so the upper stack (xhi0 to xhi7) and the lower stack (xlo0 to xlo7) are mirror images about sum and see the same neighbours.
- xhiout sits above the left end of the stacks and xloout beside the right end, to keep hitop and lobottom short.
- The degeneration resistor (xdegen) and the header carry the replica's supply current (0.43 mA at tt in pair_prbs). Their m2 straps are 0.6 um wide, and xdegen reaches the vdd rail through four vias.

## Pins

| Net | Layer | Place |
|---|---|---|
| ref | m2 | left edge, y 12.6 to 13.0 um |
| en | m2 | left edge, y 10.8 to 11.2 um |
| vdd | m2 | top rail, y 21.35 to 22.55 um, full width |
| vss | m2 | bottom rail, y 0 to 1.2 um, full width |

## MIM capacitor

xcref is the generator's 7 x 7 um cap_mim_m3_1. Magic extracts it with the top plate (m4, ref) first, as the schematic has it. The top plate leaves on m4 past the bottom plate's edge and drops to the ref track through an m3 island placed 1.6 um from the plate. The bottom plate goes down to the vss rail through six via2 on its own m3, outside the capm area. No other m3 is drawn in the cell.

## Results

Every figure below is from the layout or its extracted netlist unless it says schematic. The runs used build/check_rx_ref.toml, a scratch configuration of kind analog with the three corners.

| Check | Result |
|---|---|
| `signoff extract build/check_rx_ref.toml rx_ref` | match |
| `signoff run ... --only drc,lvs` | LVS match, one Magic DRC error (P+poly.1a on xdegen, see below), KLayout deck clean |
| `signoff run ... --only pex` | area 1127.5 um², wiring 110 fF in all, 25 fF on ref and 17 fF on sum |

pair_prbs at tt was run from benches/ with the schematic, then with xdegen renamed (see below). Both runs gave the same waveform file, byte for byte:

| Figure (schematic, pair_prbs, tt) | Value |
|---|---|
| ref | 920.7 mV |
| ref minus long-run midpoint | 12.1 mV |
| eye height, 254 bits | 144.0 mV |
| rx_ref supply | 0.443 mA |

A copy of pair_prbs in build/ that includes the extracted rx_ref instead of the schematic (rx_tia still schematic) gave ref 928.2 mV, 19.6 mV from the midpoint, and an rx_ref supply of 0.430 mA. Wiring capacitance cannot cause the 7.5 mV shift, because ref is a DC level. An operating-point run at tt (27 °C) traced 9.2 mV of it to xn: the schematic's w = 14, nf = 3 and three single-finger devices of 4.67 um (or of 4.6667 um) do not simulate alike in the kit's models. At Vgs = 0.82 V and Vds = 0.92 V (tt, 27 °C) the model gives 355 µA for w = 14, nf = 3 and 319 µA for three devices of 4.6667 um, with or without junction areas. xp, xp2 and xhead each moved ref by less than 1 mV in the same test. The same operating-point comparison of rx_ref alone (en high, no load) at the other corners gave:

| Corner | ref, schematic | ref, extracted | Shift |
|---|---|---|---|
| tt, 25 °C, 1.80 V | 920.7 mV | 928.2 mV | +7.5 mV |
| ss, 105 °C, 1.71 V | 899.0 mV | 921.8 mV | +22.8 mV |
| ff, -10 °C, 1.89 V | 918.3 mV | 909.9 mV | -8.4 mV |

rx_tia has multi-finger devices too, and its extracted core may move the same way, so the replica's tracking should be judged with both blocks extracted. That run has not been made.

## Failures met

**Devices landed 0.055 um off their computed terminals.** The first extraction shorted en to sum. Magic's box for a generated NMOS or resistor is 0.055 um larger on every side than its drawn shapes, while the boxes of the PMOS devices and of the MIM are exact. A via on the stacks' middle strip therefore touched their gate bar. The terminal offsets are now taken from the drawn shapes, with that margin removed.

**Spare gate contacts broke the m1 area rule.** Each generated gate contact is 0.29 by 0.23 um of m1, under 0.083 um². Those left unconnected (the second contact of a single-finger device, the top row of xp) failed m1.6 in both decks. Every row of gate contacts now gets an m1 bar.

**The top-plate island was too close to the MIM.** The first island sat 0.5 um from the bottom plate, against 1.2 um to the bottom plate (capm.2b_a) and 1.34 um to the capm (capm.11). It now sits 1.6 um away.

**The sum via on the middle strip was 0.1 um from the stacks' gate bar** (m1.2). The via moved up to 5.1 um, above the bar.

**The degeneration resistor is named differently after extraction.** Magic extracts the generator's 2.85 um high_po resistor as sky130_fd_pr__res_high_po_2p85 with l = 0.5 and no w. spice/rx_ref.sp now uses that name for xdegen. In the kit's combined library, which every bench includes, both names give the same resistance (198.7, 200.1 and 204.2 ohm at -10, 25 and 105 °C, 0.2 V across). The libs.tech/ngspice library models the 2p85 device differently and gives 339 ohm at l = 0.5, 25 °C and 0.2 V, so the benches must keep the combined library. rx_tia's four segments (xdegen0 to xdegen3) need the same renaming.

**Open: Magic's P+poly.1a on xdegen.** Magic reads the resistor body as the poly under the resistor marker less 0.08 um of contact surround at each end, so a body 0.5 um long becomes 0.34 um in its view and fails its own 0.35 um width rule. The generator draws exactly this at l = 0.5, and its own cell alone fails the rule. The KLayout deck passes it. The attempts were:

1. The generator as the schematic gives it (w = 2.85, l = 0.5): one error.
2. A plain res_high_po generator: this Magic has only the fixed-width ones (0p35 to 5p73).
3. l = 0.51 clears the rule (the generator's cell alone, Magic full rules) and raises the segment from 200.2 to 201.3 ohm at tt (combined library). It is a resize for the drawing's sake, so it was not made.

The same error will appear in rx_tia_core, which has four of these segments.
