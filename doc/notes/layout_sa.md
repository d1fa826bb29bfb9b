# Sense amplifier layout notes

rx_sa is drawn by the RX_SA section of layout/rx_frontend.tcl from the kit's device generators. The devices stand in rows, and each row is split into a left and a right half around a spine of m2 trunks in the middle of the cell. Source and drain strips drop on m2 to m1 tracks in a channel below their row, and gates rise on m2 to a channel above it. A net that changes rows does so on an m2 trunk. The preamp and latch nets (set, dip, latp, ckb, latn, din, clear) use the spine, and the trim, clock, output and supply nets use trunks at the left edge. Only li, m1 and m2 are used.

From the bottom up, the rows are:

- the trim driver NMOS (t?b and t?d inverters), in one tap ring
- the output latch PMOS, in its own n-well and tap ring
- the output latch and latch NMOS, and the preamp with xin_p, xin_n, xeq and xckb_n, in one tap ring
- the precharge, latch PMOS, xtail2 and xckb_p, in one n-well and tap ring
- the four trim rows, in one tap ring
- the trim driver PMOS, in one tap ring

The cell is 51.7 x 113.5 um (5866 um2 in the sign-off figure), well over the 40 x 40 um we aimed at. Most of the height goes to the channels, which hold one track for every net of their row.

## Matching

- The input pair, the two preamp tails, the precharge pair and both latch pairs are split into halves and placed ABBA across the spine (for example xpair_p_a, xpair_n_a | xpair_n_b, xpair_p_b), so each pair shares its centroid. The preamp and precharge groups have a shorted dummy at each end.
- The trim units stand in four rows of 16, ordered dip, din, din, dip from the bottom, each row split into two multi-finger PMOS of 9 fingers. Bit 4, 3 and 2 units are spread symmetrically about the spine. Bit 1 has one unit at the left end of the lower row and one at the right end of the upper row of each side. Bit 0 and the fixed unit cannot be centred and sit at opposite corners. The outer finger of each half is a dummy whose gate is tied down to its own end strip, so LVS drops it.
- The tracks of paired nets (dip and din, tailp and tailn, latp and latn, inp and inn) run over the same span, and the channel order gives each pair mirrored neighbours. Both inputs lie beside ck, and neither lies beside ckb.
- q and qb run between quiet trim nets. set never lies beside qb, nor clear beside q, because a kick on a weakly kept output at reset can flip it.

## Pins

| Pin | Edge | Metal |
|---|---|---|
| inp, inn | right, on adjacent tracks at the height of the input pair | m2, 0.5 x 0.44 um |
| ck, t0 to t4, q, qb | left | m2, 0.5 x 0.44 um |
| vss | bottom rail, whole width | m2, 1.2 um |
| vdd | top rail, whole width | m2, 1.2 um |

## Devices drawn with other fingers

The generator draws each finger with its own width, so some devices are drawn with other finger counts than the schematic's nf. The totals are unchanged, LVS compares them after merging parallel devices, and spice/rx_sa.sp is not changed. The extracted junction areas follow the drawing.

| Device | Schematic | Drawn |
|---|---|---|
| xtail_p, xtail_n | 10 um, nf 2 | two halves of 2 x 2.5 um |
| xpair_p, xpair_n | 16 um, nf 4 | two halves of 4 x 2 um |
| xpre_p, xpre_n | 6 um, nf 2 | two halves of 1 x 3 um |
| xlat_pp, xlat_pn, xlat_np, xlat_nn | 8 um, nf 2 | two halves of 1 x 4 um |
| xtail2 | 20 um, nf 2 | 8 x 2.5 um |
| xset_n, xclr_n | 3.5 um, nf 2 | 2 x 1.75 um |
| trim drivers | 0.42 um, m = 1 to 16 | nf = 1 to 16 fingers of 0.42 um |
| trim units | 0.42 / 0.8 um, m copies | fingers of 0.42 / 0.8 um in the trim rows |

## Results

DRC (the kit's KLayout deck and Magic's full rules) is clean and LVS matches, from `signoff run build/check_rx_sa.toml --only drc,lvs` on a scratch configuration of kind analog. The extracted wiring capacitance of the critical nets (Magic, capacitance only) is given below in fF. Each figure is the sum of the net's capacitors in build/extracted/rx_sa.spice.

| Net | fF | Net | fF |
|---|---|---|---|
| dip | 33.8 | din | 33.4 |
| latp | 29.4 | latn | 31.4 |
| tailp | 17.2 | tailn | 16.4 |
| ck | 27.7 | ckb | 24.1 |
| set | 5.9 | clear | 6.9 |
| q | 19.1 | qb | 18.3 |
| inp | 8.9 | inn | 9.2 |

The sa testbench (benches/sa_decision.sp) was run on the extracted netlist with `signoff sim build/check_rx_sa.toml sa --corner NAME`, one corner at a time. The schematic figures are those of doc/notes/sa.md.

| Corner | Decision, rise / fall (ps) | Range, T = 0 and 31 (mV) | Offset at T = 16 (mV) | Hysteresis (mV) | Energy (fJ) | CPU (s) |
|---|---|---|---|---|---|---|
| tt_25C_1v80, extracted | not held (1000) | -181.6 to +90.4 | -9.0 | 5.7 | 1381 | 137 |
| tt_25C_1v80, schematic | 255 / 268 | -230 to +127 | -0.32 | 0.00 | 881 | |
| ss_105C_1v71, extracted | not held (1000) | -176.0 to +75.1 | -8.6 | 46.6 | 1259 | 147 |
| ss_105C_1v71, schematic | 326 / 345 | -212 to +118 | -0.51 | 0.59 | 834 | |
| ff_m10C_1v89, extracted | 362 / 389 | -247.8 to +117.9 | -11.9 | 1.3 | 1547 | 127 |
| ff_m10C_1v89, schematic | 192 / 202 | -269 to +146 | -0.32 | 0.10 | 949 | |
| ss_105C_1v71 at -10 C, extracted | not held (1000) | -109.0 to +58.0 | -6.9 | 19.4 | 1157 | 115 |
| ss_105C_1v71 at -10 C, schematic | 385 / 387 | -165 to +94 | -0.37 | 0.49 | 759 | |

The crossed corner ran with `--at temp=-10`. The other crossed corner (ff, 1.71 V, 105 C) was not run.

## Decision time not met

The sense amplifier does not meet its 400 ps decision time on the extracted netlist at tt and ss, where the bench prints 1000 ps because q does not hold a 1 mV decision. At ff it decides in 389 ps, about twice the schematic's time. The trim range also falls short of +90 mV at ss, most of all at -10 C (+58 mV). The wiring added about 30 fF to each of dip, din, latp and latn, and about 25 fF to ckb. The reset chain (ckb, then the precharge of dip and din, then xin_p and xin_n, then set and clear) then ends at the next rising edge instead of about 200 ps before it. What is left over from the previous decision shows as hysteresis of several mV, larger than the 1 mV step of the test. A transient of the extracted block at ss and 105 C (a 100 mV decision, then reset) still has latn at 0.11 V and clear at 0.78 V at the next rising edge, where the schematic has both settled by 1.4 ns, 100 ps earlier. The schematic has 15 ps of margin at ss and -10 C, so a drawing of this style cannot meet the figure without a change to the circuit or a much more compact drawing. We recorded three attempts at tt:

1. Rows with every trunk at the left edge and one tap ring a row. dip, din, latp and latn each carried 45 to 54 fF, and the offset was -15.6 mV with 14.8 mV of hysteresis. q and clear were neighbours on a long run (7.4 fF), and the clear edge at reset flipped the weak keepers.
2. The spine for the preamp and latch nets, paired tracks with mirrored neighbours, and latch devices next to the spine. dip and din fell to about 40 fF and latp and latn to about 30 fF, and the offset was -4.6 mV with 11.9 mV of hysteresis.
3. set and clear on the spine, the q and qb devices grouped near the q pin, and no dip or din track in the trim channels. This is the drawing as committed, with the figures in the table above.

## Failures met

- **pfet offsets taken as nfet.** Case: 2878 Magic met1.2 errors on every PMOS. Cause: the type test matched `pfet*` against the full model name, which starts with the kit's prefix. Fix: match `*pfet*`.
- **Via pads beside the nfet strips.** Case: m1 spacing errors of 0.11 um at every NMOS strip. Cause: Magic's box of a generated nfet leaves out the poly ends, so the device's corner sits 0.125 um right and 0.02 um up from the GDS bounding box that the offsets were first read from. Fix: the offsets are taken from Magic's box (strips from x = 0.03 um, diffusion from y = 0.44 um). PMOS boxes agree with the GDS.
- **Edge pins shorted.** Case: LVS reported t0 to t4, inp with inn, and q with qb shorted. Cause: 0.5 um pins on tracks 0.5 um apart touch. Fix: the pins are 0.44 um tall, and a channel with more than one edge pin spreads its tracks to 0.6 um.
- **vdd shorted to vss.** Case: LVS reported vdd and vss shorted. Cause: the supply trunks were widened to 0.6 um at 0.6 um pitch. Fix: 0.4 um wide.
- **Trim units missing.** Case: LVS counted 32 PMOS against 34 and found the fixed units' gates missing. Cause: the unit pattern lost the fixed units. Fix: each trim row's gate list is written out.
- **Lone gate pad below the minimum area.** Case: met1.6 errors once single-finger devices lost their bottom gate bar. Cause: the generator's bottom pad is 0.29 x 0.23 um (0.067 um2). Fix: a 0.29 x 0.30 um patch of m1 over it.
- **Offset from clock coupling into the inputs.** Case: +22.8 mV at T = 16 at tt. Cause: ck coupled 1.76 fF into inn and 0.44 fF into inp, and ckb 1.1 fF into inp. Fix: the inputs lie on either side of ck with dip and din outside them, and ckb is kept away from both.
