# Sense amplifier layout notes

rx_sa is drawn by the RX_SA section of layout/rx_frontend.tcl with the procedures of its DEVICES, ROWS and WIRING sections, which the equaliser cell uses too. The drawing follows the schematic in spice/rx_sa.sp as it stands on this branch, with the 33-unit PMOS trim banks on dip and din.

## Style

- Every device comes from the kit's generator with no guard ring and all its gate heads on one side. At 0.48 um finger pitch the heads are closer than poly and li spacing allow, so the script joins them with a poly and li bar and the device has one gate. The 0.8 um trim fingers keep a head each.
- Source and drain straps are m2 lines over the devices' own diffusion, one track for each net of a row. Paired nets share a track level with mirrored x ranges, or take neighbouring levels with the same span.
- Only supply strips keep the generator's m1, which runs straight on to a tap strip beyond the row's back edge. Signal strips are li with one mcon and via1 at their strap. A test extraction of one 4 um finger pair gave 0.61 fF between neighbouring strips with m1 along them and 0.25 fF with li alone.
- Each pair of rows faces one gate channel of m1 lines, and every head reaches its line on an li stub. Stubs of one net that meet a line from both rows share a contact.
- Rows are joined by m3 jumpers, which land on the straps and lines they pass. A jumper that would come within m3 spacing of another net's moves sideways by the least step that clears it.
- No net has a routing channel of its own. Tap strips run the whole width between row groups, and m3 spines at the edges tie them to the rails.

## Floorplan

From the bottom up:

| Rows | Contents |
|---|---|
| vdd rail | n-tap, m2 over the whole width |
| P2, latch channel, N2 | output latch and latch: keepers, q and qb drivers, set and clear inverters, latch pairs, xtail2, xin_p and xin_n |
| tap | p-tap, vss |
| N1, clock channel, P1 | preamp: dummies, tails and input pair ABBA with xeq in the middle, the ck inverter; precharge |
| tap | n-tap, vdd |
| trim channel A, T1, T2, trim channel B | the two trim rows back to back with their heads outward, one dip and din strap between them |
| tap | n-tap, vdd |
| DP, driver channel, DN | trim drivers, the dip side's on the left |
| vss rail | p-tap, m2 over the whole width |

The cell is 48.8 x 40.4 um, 1,969 um2 in the sign-off figure (rx_sa.area_um2), against 2,500 um2. The trim rows set the width, and the preamp and latch rows use about a third of it.

## Matching

- The tails and the input pair stand ABBA across the middle of N1 (xtail_p_a, xpair_p_a, xpair_n_a, xtail_n_a, xeq, xtail_n_b, xpair_n_b, xpair_p_b, xtail_p_b) with a shorted dummy at each end. tailp and tailn span the same strips, and din's strap is carried to the same span as dip's.
- The dip and din jumpers stand at mirrored x, so both preamp outputs reach the precharge, the trim strap and the latch inputs over the same length. The input lines lie on either side of ck in the clock channel, and ckb keeps away from both.
- Each trim bank is mirrored about the middle: from the middle outward T1 holds bit 0, then 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4, then the half-step unit, and T2 the same bits in the other order with the fixed unit at the middle. Bits 4 to 1 share the centroid of their half. The end fingers are dummies with their gates tied to their own strip.

## Pins

| Pin | Edge | Layer |
|---|---|---|
| inp, inn | right, at the clock channel | m2 |
| ck, q, qb | left | m2 |
| t0 to t4, cal | top | m3 |
| vdd | bottom rail, whole width | m2 |
| vss | top rail, whole width | m2 |

## Devices drawn with other fingers

The totals are the schematic's, LVS compares them after merging parallel devices, and the extracted junction areas follow the drawing.

| Device | Schematic | Drawn |
|---|---|---|
| xtail_p, xtail_n | 10 um, nf 2 | two halves of 1 x 5 um |
| xpair_p, xpair_n | 16 um, nf 4 | two halves of 2 x 4 um |
| xlat_np, xlat_nn | 8 um, nf 2 | 2 x 4 um |
| xtail2 | 20 um, nf 2 | 4 x 5 um |
| xckb_n | 3 um | 2 x 1.5 um |
| trim drivers | 0.42 um, m = 1 to 16 | nf = 1 to 16 fingers of 0.42 um |
| trim units | 0.42 / 0.8 um, m copies | fingers of the trim rows |

## Wiring against the budget

The budgets are in batwire/data/wiring_budget.toml, and `python3 -m batwire.wiring build/extracted/rx_sa.spice` prints each net's sum of wiring capacitors in the extraction against them. The figures below come from `signoff extract build/check_rx_sa.toml rx_sa` on a scratch configuration of kind analog with rx_sa as its only cell, and the same figures to within 0.1 fF (ck 0.9 fF more, for the top cell's wire to the pin) come from each amplifier of `signoff extract signoff/rx_frontend.toml rx_frontend` with `--prefix xsaa_ --alias ck=cka` and `--prefix xsab_ --alias ck=ckb`. They are extracted layout figures. The earlier column is the row-and-channel drawing at the same schematic sizes.

| Net | Drawn (fF) | Budget (fF) | Earlier drawing (fF) |
|---|---|---|---|
| dip | 13.34 | 12 | 33.0 |
| din | 13.24 | 12 | 32.7 |
| latp | 7.50 | 10 | 29.0 |
| latn | 7.56 | 10 | 30.8 |
| ck | 8.60 | 15 | 28.4 |
| ckb | 6.37 | 15 | 23.5 |
| tailp | 5.09 | 8 | 17.0 |
| tailn | 4.98 | 8 | 16.2 |
| tail2 | 5.20 | 8 | 15.5 |
| area | 1,969 um2 | 2,500 um2 | 6,378 um2 |

dip and din miss their budget by 1.3 fF. About 3.9 fF of dip is coupling to the n-well under the trim strap and strips, and 3.1 fF to the trim gates t0b to t4b, so the 33 PMOS units of today's trim account for about half of it. The rest is the pair's own strips beside tailp (1.8 fF), vss (1.5 fF) and din (0.9 fF). The dip jumper also runs from the latch channel past N2, N1 and P1 to the trim strap, about 21 um, which is longer than one pair of rows. The redesigned amplifier's trim, once its schematic is committed, will be drawn beside the pair so that dip stays within N1 and its partner row.

## Runs on the drawn amplifier

The sa testbench (benches/sa_decision.sp) was run on this extraction with `signoff sim build/check_batwire_sa.toml sa --corner NAME`, where build/check_batwire_sa.toml is signoff/batwire.toml with a `[[cell]]` entry that gives rx_sa its layout. Each command runs the corner and the same corner at -10 C. The other crossed corner (ff, 1.71 V, 105 C) was not run.

| Corner | Decision, rise / fall (ps) | Range, T = 0 and 31 (mV) | Offset at T = 16 (mV) | Hysteresis (mV) | Energy (fJ) |
|---|---|---|---|---|---|
| tt_25C_1v80 | 303 / 318 | -179.0 to +119.9 | +8.8 | 0.34 | 1033 |
| tt_25C_1v80 at -10 C | 312 / 323 | -164.4 to +111.8 | +8.7 | 0.39 | 1005 |
| ss_105C_1v71 | 408 / 405 | -161.6 to +107.9 | +6.7 | 1.7 | 974 |
| ss_105C_1v71 at -10 C | 489 / 450 | -122.6 to +85.4 | +6.4 | 1.6 | 910 |

The tt command took 116 s and the ss command 110 s of wall time for its two runs. The amplifier now holds every 1 mV decision and its hysteresis stays under 2 mV, where the earlier drawing of the same circuit held none at tt or ss and had 44 mV of hysteresis at ss. It still misses 400 ps at ss (408 ps) and at ss and -10 C (489 ps), and the positive range at ss and -10 C (+85.4 mV against +90 mV). These are the circuit's own misses that the architecture's Layout section expects at the budgets, which the redesigned schematic addresses. The offset is 3.6 mV above the schematic's +5.2 mV at tt.

## Failures met in the compact drawing

- **Gate heads too close.** Case: poly.2 and li.3 errors between every pair of gate heads, and met1.6 on each lone head, with all heads of an l = 0.15 um device on one side. Cause: at 0.48 um pitch the generator's 0.33 um heads are 0.15 um apart, which is why it alternates them by default. Fix: the script passes `min_allc 0` with the heads on one side and paints a poly and li bar over them, with `viagate 0` so that no m1 is left on the heads.
- **Strips of single-finger devices misplaced.** Case: m1.2 spacing errors at the via pads of xqdn and the keepers. Cause: the script took the strip pitch as 0.48 um for every device, but a single finger's strips are l + 0.29 um apart. Fix: the pitch follows the finger count.
- **Jumpers too close.** Case: m3.2 errors and LVS shorts between t2 and t2b, and between din and t2d, where jumpers of rows far apart ran side by side. Cause: jumper positions were taken from strips only. Fix: each jumper is checked against those drawn before and moved sideways by the least step that clears them.
- **Two contacts on one line.** Case: li.3 and ct.2 errors where the latch's set and clear inverters have their NMOS and PMOS gates on one line at nearly the same x. Fix: stubs of one net that meet a line within 0.36 um share a contact.
- **Taps and n-well cut short.** Case: nwell.2a, nwell.4 and LU errors across the right half. Cause: the trim rows reused the variable that held the cell's width. Fix: own names for the trim row's width.
- **m1 along every strip.** Case: dip and din at 19.3 fF, tailp at 9.5 fF and tail2 at 9.3 fF with the generator's m1 on all strips. Cause: neighbouring strips couple through their m1 as well as their li. Fix: signal strips without m1, which gave 16.5, 5.2 and 5.2 fF.
- **Two trim straps.** Case: dip at 16.5 fF with T1 and T2 each strapped on its own. Fix: the rows back to back with one strap between them (13.6 fF), and din's strap carried only to dip's span rather than the tails' (13.3 fF).

## The row-and-channel drawing

The first drawing stood its devices in rows with a routing channel above and below each and ran the nets on trunks in a spine and at the left edge. It was 74.2 x 109.5 um (8,132 um2) at the resized amplifier of doc/notes/sa.md and 60.8 x 104.9 um (6,378 um2) at the sizes that this branch draws. It carried 33 to 38 fF on dip and din, 29 to 34 fF on latp and latn and 23 to 36 fF on ck and ckb, and the lane on it failed at ss and ff (doc/notes/extracted_lane.md). Its record is kept below.

### Wiring at the earlier sizes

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

### Failures met in the row-and-channel drawing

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
