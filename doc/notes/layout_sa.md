# Sense amplifier layout notes

rx_sa is drawn by the RX_SA section of layout/rx_frontend.tcl from the kit's device generators. The devices stand in rows, and each row is split into a left and a right half around a spine of m2 trunks in the middle of the cell. Source and drain strips drop on m2 to m1 tracks in a channel below their row, and gates rise on m2 to a channel above it. A net that changes rows does so on an m2 trunk. The preamp and latch nets (set, dip, latp, ckb, latn, din, clear) use the spine, and the trim, clock, output and supply nets use trunks at the left edge. Only li, m1 and m2 are used.

From the bottom up, the rows are:

- the trim driver NMOS, the dip side's inverters (t?b) on the left half and the din side's (t?d) on the right, in one tap ring
- the output latch PMOS, in its own n-well and tap ring
- the output latch NMOS, the latch NMOS and the latch resets (xrst_p, xrst_n), and the preamp with xin_p, xin_n, xeq and xckb_n, in one tap ring
- the precharge, the half-step units, the latch PMOS, xtail2 and xckb_p, in one n-well and tap ring
- the two trim rows, dip units on the left half and din units on the right, in one tap ring
- the trim driver PMOS, laid out like the NMOS, in one tap ring

The cell is 74.2 x 109.5 um (8132 um2 in the sign-off figure) at the sizes of the drawn amplifier in doc/notes/sa.md. At the earlier sizes it was 60.8 x 104.9 um (6378 um2). The 1.2 um trim units set the width, because a trim half-row of 18 fingers is now 27.5 um long. Most of the height still goes to the channels, which hold one track for every net of their row.

## Matching

- The latch resets xrst_p and xrst_n stand on either side of the spine, so that their ckb stubs and tracks couple equally into latp and latn.
- The input pair, the two preamp tails, the precharge pair and both latch pairs are split into halves and placed ABBA across the spine (for example xpair_p_a, xpair_n_a | xpair_n_b, xpair_p_b), so each pair shares its centroid. The preamp and precharge groups have a shorted dummy at each end.
- Each trim bank is one row pair on its own half, 16 units a row, with the din half the mirror image of the dip half. From the spine outward the lower row is 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 and the upper row is x 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 (x is the fixed unit), so bits 4 to 1 share the centroid of the half. Bit 0 and the fixed unit cannot be centred and sit at opposite corners. Every half-row is one PMOS of 18 unit fingers whose outer fingers are dummies with the gate tied down to their own end strip, so LVS drops them.
- The half-step units xcph and xcnh stand in the precharge row beside the latch PMOS, mirrored about the spine and directly under the trim rows. They sit inside the span of the dip and din tracks, so they add no track length.
- The tracks of paired nets (dip and din, tailp and tailn, latp and latn, inp and inn) run over the same span, and the channel order gives each pair mirrored neighbours. Both inputs lie beside ck, and neither lies beside ckb.
- q and qb run between quiet trim nets. set never lies beside qb, nor clear beside q, because a kick on a weakly kept output at reset can flip it.

## Pins

| Pin | Edge | Metal |
|---|---|---|
| inp, inn | right, on adjacent tracks at the height of the input pair (y = 56.9 and 58.1 um) | m2, 0.5 x 0.44 um |
| ck, cal, t0 to t4, q, qb | left | m2, 0.5 x 0.44 um |
| vss | bottom rail, whole width | m2, 1.2 um |
| vdd | top rail, whole width | m2, 1.2 um |

## Devices drawn with other fingers

The generator draws each finger with its own width, so some devices are drawn with other finger counts than the schematic's nf. The totals are unchanged, LVS compares them after merging parallel devices, and spice/rx_sa.sp is not changed. The extracted junction areas follow the drawing.

| Device | Schematic | Drawn |
|---|---|---|
| xtail_p, xtail_n | 12.5 um, nf 4 | two halves of 2 x 3.125 um |
| xpair_p, xpair_n | 20 um, nf 8 | two halves of 4 x 2.5 um |
| xpre_p, xpre_n | 12 um, nf 4 | two halves of 2 x 3 um |
| xlat_pp, xlat_pn | 12 um, nf 2 | two halves of 1 x 6 um |
| xlat_np, xlat_nn | 6 um, nf 2 | two halves of 1 x 3 um |
| xset_n, xclr_n | 3.5 um, nf 2 | 2 x 1.75 um |
| trim drivers | 0.42 um, m = 1 to 16 | nf = 1 to 16 fingers of 0.42 um |
| trim units | 0.42 / 1.2 um, m copies | fingers of 0.42 / 1.2 um in the trim rows |

## Results

DRC (the kit's KLayout deck and Magic's full rules) is clean and LVS matches, from `signoff run build/check_rx_sa.toml --only drc,lvs` on a scratch configuration of kind analog. The extracted wiring capacitance of the critical nets (Magic, capacitance only) is given below in fF, each figure the sum of the net's capacitors in build/extracted/rx_sa.spice. The earlier column is the drawing at the sizes before the drawn amplifier of doc/notes/sa.md. The targets were 12 fF on dip and din, 10 fF on latp and latn and 15 fF on ck and ckb, and none is met. The circuit is now sized for the wiring instead.

| Net | Now (fF) | Earlier (fF) | Net | Now (fF) | Earlier (fF) |
|---|---|---|---|---|---|
| dip | 38.0 | 32.9 | din | 37.7 | 32.6 |
| latp | 32.4 | 29.0 | latn | 34.3 | 30.8 |
| tailp | 18.3 | 17.0 | tailn | 17.6 | 16.2 |
| ck | 35.5 | 28.4 | ckb | 29.6 | 23.4 |
| set | 6.1 | 5.7 | clear | 7.3 | 6.8 |
| q | 26.8 | 22.9 | qb | 26.8 | 22.5 |
| inp | 10.2 | 9.1 | inn | 10.4 | 9.5 |
| tail2 | 19.9 | 15.4 | cal | 5.9 | 4.9 |

The sa testbench (benches/sa_decision.sp, cal low, so the half step is on) was run on the extracted netlist with `signoff sim build/check_rx_sa.toml sa --corner NAME`, one corner at a time, at ss and -10 C with `--at temp=-10`, and on the schematic at tt with `signoff sim signoff/batwire.toml sa --corner tt_25C_1v80`. The schematic carries no wire load. The other crossed corner (ff, 1.71 V, 105 C) was not run.

| Corner | Decision, rise / fall (ps) | Range, T = 0 and 31 (mV) | Offset at T = 16 (mV) | Hysteresis (mV) | Energy (fJ) | CPU (s) |
|---|---|---|---|---|---|---|
| tt_25C_1v80, extracted | 428 / 407 | -194.3 to +108.9 | -2.3 | 0.15 | 1797 | 121 |
| ss_105C_1v71, extracted | 582 / 531 | -173.4 to +99.9 | -2.3 | 1.5 | 1687 | 119 |
| ff_m10C_1v89, extracted | 324 / 311 | -256.0 to +138.0 | -3.4 | 0.24 | 1993 | 115 |
| ss_105C_1v71 at -10 C, extracted | not held (1000) | -129.4 to +75.8 | -1.4 | 2.7 | 1492 | 121 |
| tt_25C_1v80, schematic | 240 / 225 | -239.6 to +131.9 | +5.2 | 0.15 | 1133 | 49 for two runs |

At the earlier sizes the same bench on the extraction gave the following.

| Corner | Decision, rise / fall (ps) | Range, T = 0 and 31 (mV) | Offset at T = 16 (mV) | Hysteresis (mV) | Energy (fJ) | CPU (s) |
|---|---|---|---|---|---|---|
| tt_25C_1v80 | not held (1000) | -168.0 to +93.4 | -3.6 | 5.4 | 1389 | 92 |
| ss_105C_1v71 | not held (1000) | -162.0 to +78.5 | -3.8 | 43.8 | 1263 | 103 |
| ff_m10C_1v89 | 364 / 398 | -225.5 to +121.3 | -4.8 | 1.2 | 1557 | 104 |
| ss_105C_1v71 at -10 C | not held (1000) | -101.3 to +60.0 | -3.6 | 18.8 | 1163 | 144 |

The amplifier now holds every 1 mV decision at tt, ss and ff, and the positive range is met at those three. The decision time is met only at ff, and at ss and -10 C the amplifier still does not hold a 1 mV decision and its positive range is +75.8 mV.

## Wiring at the earlier sizes

At the earlier sizes the extracted amplifier did not hold a 1 mV decision at tt or ss. To find the node that keeps the memory, we ran a transient by hand (plain ngspice, without signoff's start-up file, ss_105C_1v71 models) of a +50 mV decision followed by a reset, and read the nodes 10 ps before the next rising edge. Each row below removes the wiring capacitors of some nets from the extracted netlist, or scales them to the targets above.

| Netlist | latp (V) | dip - din (mV) | set (V) |
|---|---|---|---|
| schematic | 0.001 | +0.6 | 1.709 |
| extracted | 0.104 | -18.7 | 0.863 |
| extracted, no wiring on latp and latn | 0.009 | -6.1 | 1.629 |
| extracted, no wiring on dip and din | 0.031 | 0.0 | 1.463 |
| extracted, no wiring on set and clear | 0.094 | -18.7 | 1.456 |
| extracted, no wiring on ck and ckb | 0.068 | -17.4 | 1.074 |
| extracted, wiring scaled to the targets | 0.013 | -3.2 | 1.605 |

The wiring on dip and din was the main cause. The precharge devices did not restore the heavier preamp outputs within the 500 ps reset phase, so the side that fell last started the next evaluation about 19 mV lower. The wiring on latp and latn came next, because xin_p and xin_n then pulled the latch outputs down late and set and clear rose late through their weak PMOS.

With the wiring of dip, din, latp, latn, ck and ckb scaled to the targets (11.7, 11.6, 9.5, 9.9, 14.4 and 12.8 fF), the same bench run by hand at ss and -10 C still misses. q does not hold the rising 1 mV decision, the falling one takes 571 ps, the range is -123.1 to +75.4 mV and the hysteresis is 3.0 mV (109 CPU s). The schematic carries no wire load and has 15 ps of margin there, and the wiring on dip and din dilutes the trim (the positive range falls from +94 mV to +75 mV at the targets and to +60 mV as drawn). A drawing that met every wiring target would therefore still need a change to the circuit to meet the decision time and the trim reach at ss and -10 C. Two redraws did not cut the wiring materially, so rx_sa has since been resized for it (doc/notes/sa.md).

We recorded three attempts at the drawing in this round, each DRC and LVS clean:

1. The first drawing with the half-step units at the outer ends of the precharge row. dip and din rose to 36.1 and 36.0 fF, because their tracks then ran over the whole row. At tt the offset was -6.5 mV with 6.5 mV of hysteresis and a range of -170.4 to +89.1 mV (119 CPU s).
2. The trim banks in two rows a side with dip and din on their own halves, the trim drivers in two rows instead of four, devices 0.65 um apart instead of 1.05 um, and the half-step units moved inside the dip and din span. This is the drawing that was kept, with the earlier figures above.
3. The same rows with every row's source and drain stubs rising into the channel above, so that each row has one channel, and the latch NMOS moved under the latch PMOS with the output PMOS in the precharge row. The cell shrank to 5134 um2, but dip stayed at 33.7 fF and latn rose to 33.7 fF, because the channels still hold a track for every net of their row and the dip trunk still spans 42 um.

Three smaller variants of attempt 2 changed little. Placing the critical nets nearest their devices in each channel brought dip to 29.3 fF, but dip and din lost their mirrored neighbours, and the offset at tt went to -25.4 mV with a positive range of +80.2 mV. Track and spine pitches of 0.6 and 0.7 um left dip at 33.3 fF, so these nets are loaded by the length of their wires over the substrate and well, not by their neighbours. Preamp stubs rising instead of falling gave dip 31.0 fF but added 6 to 8 fF to tailp and tailn.

The row-and-channel style cannot reach the targets. In the committed drawing dip has 41 um of channel tracks, a 36 um spine trunk and 40 um of trim bars, and latp has a 42 um trunk. A compact drawing needs source, drain and gate straps laid over the devices themselves, with no channel per row and no trunk longer than one row pair.

## Failures met

- **Trim gates shorted after a change of unit length.** Case: LVS found 20 PMOS against 36 and dip, din and the trim gates unmatched once the trim units were drawn 1.2 um long. Cause: the drawing tied an end dummy's gate to the first strip only when the gate lay within 1.0 um of the row's start, so at the longer pitch the first dummy was tied across the whole row on m2, over every gate stub. Fix: the finger pitch of the trim rows follows the unit length, and the test uses one pitch.
- **Offset from the latch resets.** Case: -11.2 mV at T = 16 at tt and -14.1 mV at ff once xrst_p and xrst_n stood beside xset_n and xclr_n. Cause: their ckb tracks coupled 4.3 fF into latn and 3.7 fF into latp. Fix: the resets stand on either side of the spine, which gives 3.8 and 3.6 fF and -2.3 mV at tt.

- **First drawing too large for its decision time.** Case: the first drawing (51.7 x 113.5 um) carried 30 to 34 fF on dip, din, latp and latn and 24 to 28 fF on ck and ckb, did not hold a 1 mV decision at tt and ss, and decided in 389 ps at ff. Cause: one channel of tracks above and below every row, and trunks that run the height of the core. Fix: not fixed. The present drawing moves each of these nets by less than 1 fF (see above).
- **pfet offsets taken as nfet.** Case: 2878 Magic met1.2 errors on every PMOS. Cause: the type test matched `pfet*` against the full model name, which starts with the kit's prefix. Fix: match `*pfet*`.
- **Via pads beside the nfet strips.** Case: m1 spacing errors of 0.11 um at every NMOS strip. Cause: Magic's box of a generated nfet leaves out the poly ends, so the device's corner sits 0.125 um right and 0.02 um up from the GDS bounding box that the offsets were first read from. Fix: the offsets are taken from Magic's box (strips from x = 0.03 um, diffusion from y = 0.44 um). PMOS boxes agree with the GDS.
- **Edge pins shorted.** Case: LVS reported t0 to t4, inp with inn, and q with qb shorted. Cause: 0.5 um pins on tracks 0.5 um apart touch. Fix: the pins are 0.44 um tall, and a channel with more than one edge pin spreads its tracks to 0.6 um.
- **vdd shorted to vss.** Case: LVS reported vdd and vss shorted. Cause: the supply trunks were widened to 0.6 um at 0.6 um pitch. Fix: 0.4 um wide.
- **Trim units missing.** Case: LVS counted 32 PMOS against 34 and found the fixed units' gates missing. Cause: the unit pattern lost the fixed units. Fix: each trim row's gate list is written out.
- **Lone gate pad below the minimum area.** Case: met1.6 errors once single-finger devices lost their bottom gate bar. Cause: the generator's bottom pad is 0.29 x 0.23 um (0.067 um2). Fix: a 0.29 x 0.30 um patch of m1 over it.
- **Offset from clock coupling into the inputs.** Case: +22.8 mV at T = 16 at tt. Cause: ck coupled 1.76 fF into inn and 0.44 fF into inp, and ckb 1.1 fF into inp. Fix: the inputs lie on either side of ck with dip and din outside them, and ckb is kept away from both.
- **Offset from channel order.** Case: -25.4 mV at T = 16 at tt after the critical nets were moved nearest their devices. Cause: dip lay nearest the preamp with din next to it, so the two nets no longer saw mirrored neighbours or equal stub lengths. Fix: the mirrored channel order was restored.
