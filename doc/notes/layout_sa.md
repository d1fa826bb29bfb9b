# Sense amplifier layout notes

rx_sa is drawn by the RX_SA section of layout/rx_frontend.tcl with the procedures of its DEVICES, ROWS and WIRING sections, which the equaliser cell uses too. The drawing follows spice/rx_sa.sp with the current trim (doc/notes/sa.md): 33 minimum PMOS units a side that source the trim head's current into dip or din, and a minimum NMOS sink on each preamp output.

## Style

- Every device comes from the kit's generator with no guard ring. A device with one gate has all its heads on one side. At 0.48 um finger pitch the heads are closer than poly and li spacing allow, so the script joins them with a poly and li bar. The trim units keep the generator's own order of heads, the even fingers' below and the odd fingers' above, so that each finger has a gate of its own.
- Source and drain straps are m2 lines over the devices' own diffusion, one track for each net of a row. Nets whose strips do not overlap in x share a track level.
- Only supply strips keep the generator's m1. Supply strips run on in m1 to a tap strip beyond the row's back edge. Signal strips are li with one mcon and via1 at their strap. A test extraction of one 4 um finger pair gave 0.61 fF between neighbouring strips with m1 along them and 0.25 fF with li alone.
- The trim row has heads on both sides, so its strips cannot leave the diffusion in li, and each strip has one mcon. dip's and din's straps lie over the banks' diffusion, near its upper edge, with a via1 on each of their strips' contacts. headt's strap lies under the row, and each headt strip's contact, at its lower end, meets it in m1. No strip carries m1 beside a strip of the other net. The trim straps are 0.14 um wide, with a full pad wherever two contacts stand closer than a pad and the m2 spacing.
- Each pair of rows faces one gate channel of m1 lines, and every head reaches its line on an li stub. A stub from a head bar moves along the bar, by the least step, clear of the other row's stubs, and stubs of one net that meet a line from both rows share a contact. Nets with gates in one row only take the levels nearest that row.
- Rows are joined by m3 jumpers, which land on the straps and lines they pass. A jumper that would come within m3 spacing of another net's moves sideways by the least step that clears it.
- No net has a routing channel of its own. Tap strips run the whole width between row groups, and m3 spines at the edges tie them to the rails (vdd on the left, vss on the right).

## Floorplan

From the bottom up:

| Rows | Contents |
|---|---|
| vdd rail | n-tap, m2 over the whole width |
| P2, latch channel, N2 | keepers, q and qb drivers, set and clear inverters, latch pairs, xtail2, xin_p and xin_n; in the channel a vdd line between q and latp and a vss line between latn and qb |
| tap | p-tap, vss |
| N1, clock channel, P1 | dummies, tails and input pair ABBA with xeq between the two sinks in the middle, and the ck inverter; precharge and the ck inverter's PMOS |
| tap | n-tap (vdd) over the precharge |
| lower trim channel, trim row, upper trim channel | dip's bank on the left, the head in the middle and din's bank on the right; headt's strap under the row, dip's and din's over the banks |
| tap | n-tap, vdd |
| DP, driver channel, DN | cal's inverter and the trim drivers, the dip side's on the left |
| vss rail | p-tap, m2 over the whole width |

The cell is 36.2 x 41.245 um, 1,493.1 um2 in the sign-off figure (rx_sa.area_um2), against 2,500 um2 (37.2 x 43.05 um and 1,601.5 um2 with the NMOS trim). The trim row sets the width.

One n-well runs from the precharge row up through the lower trim channel, the trim row and the upper channel to the trim drivers' PMOS, tied by the n-taps over the precharge and under the drivers. The p-tap that lay under the NMOS trim row is gone, and so is the vdd and vss level of the upper trim channel, which gave 1.8 um of height back. The substrate keeps its p-taps between N2 and N1 and under the vss rail.

## Matching

- The tails and the input pair stand ABBA across the middle of N1 (xtail_p_a, xpair_p_a, xpair_n_a, xtail_n_a, xsink_p, xeq, xsink_n, xtail_n_b, xpair_n_b, xpair_p_b, xtail_p_b) with a shorted dummy at each end. tailp and tailn span the same strips, and dip's and din's straps in N1 reach the same span, from one xpair_p's dip strip to the other's.
- The sinks xsink_p and xsink_n stand on either side of xeq, mirror images about the middle, each with its vss strip towards xeq and its output strip towards the n tail beside it. Their output strips meet dip's and din's straps in N1 in li, inside the span that those straps cover anyway, and their gates reach the ck line with the tails'.
- The dip and din jumpers stand at mirrored x, so both preamp outputs reach the precharge, the trim strap and the latch inputs over the same length. They stand one sink's pitch (1.08 um) inside the pair's output strips, where they stood before the sinks widened N1; at the pair's strip dip's jumper came 1.1 um nearer q's and dip to q rose from 0.09 to 0.23 fF. The input lines lie on either side of ck in the clock channel, and ckb keeps away from both.
- Each trim bank is one PMOS device of 33 fingers whose strips alternate between its preamp output and headt, with its outer strip on the output and its inner strip on headt. From its outer end dip's bank holds the off unit xupx (gate vdd), 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4, bit 0, the same pattern reversed and the off half-step twin xuph (gate vdd), so that bits 4 to 0 share a centroid. din's bank is its mirror image, with the fixed unit xunx (gate vss) at its outer end and the half-step unit xunh (gate calb) at its inner end. The bit 4 units take the odd fingers, whose heads face the upper channel, and every other unit an even finger. The banks have no dummy fingers, because a finger at either end would lie between the preamp output and headt.
- The head xhead stands between the banks as two fingers of 0.75 um (headt, vdd, headt) with its gates joined by a bar below, so that each bank has a headt strip of the head beside its inner headt strip. Its vdd strip runs up in m1 through the gap between the t4b and t4d lines to the n-tap under the drivers, and its gate takes the vss line.
- The lower trim channel holds, from the tap up, a level for vdd and vss, the t3, t2, t1 and t0 levels and calb nearest the row. vdd gates dip's two off units and spans dip's bank; vss gates din's fixed unit and the head and runs from the head to the vss spine, so the two share a level. calb spans from its jumper to din's inner unit and crosses the vdd line's span, so it has a level of its own.
- q and qb stay off the latch and preamp nets. In the latch channel they are separated from latp and latn by a vdd line, which runs from the vdd spine to the far keeper, and a vss line, which runs from the vss spine to the far keeper, and the q and qb jumpers stand outside the keepers, away from the dip and din jumpers.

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
| xtail_p, xtail_n | 4 um, nf 2 | two halves of 1 x 2 um |
| xpair_p, xpair_n | 20 um, nf 4 | two halves of 2 x 5 um |
| xtail2 | 36 um, nf 4 | 8 x 4.5 um |
| xckb_n | 8 um, nf 2 | 2 x 4 um |
| xckb_p | 4 um, nf 2 | 2 x 2 um |
| xt3b, xt3d, xt4b, xt4d | nf 2 and 4 of 1.68 um | the same, as fingers of one device |
| trim units, xupx, xunx, xuph, xunh | 0.42 / 0.15 um, m copies | fingers of the trim banks |
| xhead | 1.5 um, nf 1 | 2 x 0.75 um |

## Wiring against the budget

The budgets are in batwire/data/wiring_budget.toml. The figures come from `signoff extract signoff/rx_frontend.toml rx_sa` (extracted layout, capacitance only) and `python3 -m batwire.wiring build/extracted/rx_sa.spice --cell rx_sa`, which prints each net's sum of wiring capacitors against its budget, at the drawing as committed. For the two amplifiers inside rx_frontend (`signoff extract signoff/rx_frontend.toml rx_frontend`, then `--prefix xsaa_ --alias ck=cka` and `--prefix xsab_ --alias ck=ckb` on build/extracted/rx_frontend.spice) every net is within 0.03 fF of these, and ck is 8.86 and 8.94 fF with the top cell's wire to its port. The last column is the drawing of the NMOS trim before this round, whose tailt stands in the headt row.

| Net | Drawn (fF) | Budget (fF) | NMOS trim drawing (fF) |
|---|---|---|---|
| dip | 12.71 | 12 | 12.85 |
| din | 12.60 | 12 | 12.95 |
| latp | 8.83 | 10 | 8.83 |
| latn | 8.98 | 10 | 8.98 |
| ck | 8.70 | 15 | 8.42 |
| ckb | 8.27 | 15 | 8.20 |
| tailp | 5.47 | 8 | 5.19 |
| tailn | 5.31 | 8 | 4.94 |
| tail2 | 7.56 | 8 | 7.56 |
| headt | 11.39 | 8 | 13.01 (tailt) |
| area | 1,493.1 um2 | 2,500 um2 | 1,601.5 um2 |

dip, din and headt miss their budgets. Of dip's 12.71 fF, 2.34 fF goes to headt, 2.04 fF to vss and 1.92 fF to vdd (the substrate and the wells under its jumper and straps), 2.02 fF to tailp beside the pair's drain strips, 1.66 fF to the trim gates (0.71 fF of it to t4b) and 0.80 fF to din. din is its mirror within 0.11 fF. headt's 11.39 fF splits into 2.34 fF each to dip and din, 2.52 fF to vdd (mostly the n-well under its 34 um strap), 3.18 fF to the trim gates, 0.65 fF to calb and 0.37 fF to vss. The tails gained 0.3 and 0.4 fF from the 2.16 um that the sinks added to their straps.

The attempts, each extracted with `signoff extract` and compared with batwire.wiring. The first LVS-clean drawing gave dip 13.45, din 13.53 and headt 11.86 fF:

1. The dip and din jumpers back where they stood before the sinks widened N1, one sink's pitch inside the pair's output strips: dip 13.24, din 12.90 fF, and dip to q from 0.23 to 0.09 fF. Kept.
2. The vdd and vss level at the far end of the lower trim channel instead of nearest the row, where it lay under headt's strap along the whole row: headt from 11.85 to 11.15 fF, dip 13.17 fF. Kept.
3. headt's strap over the banks' diffusion, at its lower edge, with a via1 on each headt contact: headt 10.85 fF, but dip 13.95 fF, with dip to headt from 2.18 to 3.02 fF. Not kept.
4. dip's and din's straps over the diffusion's upper edge instead of above the heads of the bit 4 units: dip from 13.17 to 12.84 fF and din from 12.82 to 12.49 fF (dip to t4b from 1.20 to 0.75 fF), but headt from 11.15 to 11.80 fF (dip to headt from 2.18 to 2.53 fF). Kept, because dip and din set the decision.
5. The trim straps 0.14 um wide instead of 0.28 um: dip 12.64, din 12.30, headt 11.37 fF. Kept.
6. din's strap in N1 carried to the span of dip's, as before: dip 12.70, din 12.59 fF, from 0.34 to 0.11 fF apart. Kept.
7. An empty level (0.45 um) between the lower trim channel and headt's strap: headt 11.02 fF, dip 12.77 fF, and 0.45 um more height. Not kept. On the drawing of step 2 it had given headt 10.75 and dip 13.24 fF.
8. headt's strap 0.2 or 0.3 um nearer the row (over the gate heads): headt 11.42 and 11.44 fF, dip 13.22 and 13.05 fF, against 11.80 and 12.84 fF at step 4. Not kept. With the empty level of step 7 as well, 0.35 um below the row: headt 10.78, dip 12.88 fF. Not kept.

The 36.2 um width (36.2 against 37.2 um, because the PMOS row with the head between the banks is 1 um narrower) moved no net by more than 0.02 fF. headt cannot reach 8 fF with this trim: its strips alternate with dip's and din's in banks of 33 minimum fingers, which alone give it some 4.7 fF to dip and din and 3.2 fF to the trim gates, and its strap spans both banks over the n-well. A trim with fewer strips on headt, or banks in two rows, was not tried, because the pattern and the alternating strips are the design's.

### On the NMOS trim

The drawing before this round had tailt at 13.01 fF, dip at 12.85 fF and din at 12.95 fF. Its attempts, on the same procedure:

1. Contacts at the strip ends, as still drawn for headt, in place of tailt's m1 along its strips: tailt from 16.1 to 13.0 fF, dip from 13.7 to 12.85 fF, and dip to tailt from 3.9 to 2.3 fF. Kept.
2. tailt's strap 0.4 um further from the bank and from the lower trim lines: tailt 12.4 fF, but dip 13.1 fF, because the trim row moved up and dip's jumper grew. Not kept.
3. dip's and din's straps over the middle of the bank with tailt's contacts at the lower ends: dip 12.8 fF, tailt 14.5 fF, because the strap then crosses every tailt strip. Not kept.
4. As a measurement only, the same drawing without the part of the dip jumper between the latch channel and N1 (and the dip line in the latch channel) extracted at 11.0 fF on dip. That part, 8.7 um of m3 over N2 and the tap, costs 1.85 fF. Moving xin_p and xin_n into N1 would save most of it on dip and din but put a jumper of the same length on latp and latn, which have 1.2 and 1.0 fF left of their 10 fF. Not drawn. This still holds for the present drawing.

## Runs on the drawn amplifier

`signoff run -j 2 signoff/rx_frontend.toml` on the drawing as committed passes DRC (0 errors on rx_sa and rx_frontend, both decks), LVS (match on both), pex and the planted fault (layout_trim_order, caught by LVS of rx_frontend with xsaa's bit 3 and bit 4 trim drivers at each other's sizes). Its spec row sa_decision_time stays open at ss (doc/notes/layout_top.md has the fe_decision figures): all decisions are held within 374 ps, but the bench's level search left one decision at 0.86 mV instead of 1 mV and flags it. The run ends SIGNOFF OPEN, with rx_sa at 1,493.1 um2 and rx_frontend at 5,601.7 um2.

The sa testbench (benches/sa_decision.sp) judges the extraction of rx_sa alone. At tt, `signoff sim -j 2 signoff/batwire.toml sa --corner tt_25C_1v80` (which runs the corner and the same corner at -10 C) gave, on the PMOS trim drawing:

| Corner | Decision, rise / fall (ps) | Range, T = 0 and 31 (mV) | Offset at T = 16 (mV) | Hysteresis (mV) | Energy (fJ) | Large-input errors |
|---|---|---|---|---|---|---|
| tt_25C_1v80 | 292.4 / 284.6 | -160.0 to +155.8 | +3.9 | 0.59 | 1181 | 0 |
| tt_25C_1v80 at -10 C | 286.9 / 276.6 | -144.4 to +145.5 | +5.2 | 0.39 | 1137 | 0 |

Every row of the bench was met at both, and every decision was held. The command took 104 s of wall time and 201 s of CPU for its two runs. The other corners and the 0.95 V inputs were not run on this drawing.

### On the NMOS trim drawing

The tables below are from the drawing before this round, with the NMOS trim and xtailt.

The sa testbench ran, with `signoff sim signoff/batwire.toml sa --corner NAME` at the drawing as committed. Each command runs its corner and the same corner at -10 C, so the ss command gives the crossed corner. The 0.95 V rows come from the same command on a scratch copy of the configuration whose deck sets the inputs' level to 0.95 V, run by hand. The schematic rows with budget loads are in the sense amplifier design notes.

| Corner | Decision, rise / fall (ps) | Range, T = 0 and 31 (mV) | Offset at T = 16 (mV) | Hysteresis (mV) | Energy (fJ) |
|---|---|---|---|---|---|
| tt_25C_1v80 | 280 / 272 | -142.2 to +229.5 | -8.2 | 0.78 | 1046 |
| ss_105C_1v71 | 372 / 371 | -133.1 to +188.7 | -7.2 | 0.39 | 981 |
| ff_m10C_1v89 | 217 / 212 | -148.9 to +229.3 | -10.2 | 0.88 | 1166 |
| ss_105C_1v71 at -10 C | 373 / 351 | -125.9 to beyond +400 | -6.0 | 0.39 | 879 |
| tt_25C_1v80, 0.95 V | 279 / 271 | -124.8 to +134.4 | -10.6 | 1.07 | 1050 |
| ss_105C_1v71, 0.95 V | 373 / 370 | -115.2 to +119.8 | -9.4 | 0.54 | 986 |
| ff_m10C_1v89, 0.95 V | 216 / 211 | -132.9 to +143.8 | -12.6 | 1.12 | 1172 |
| ss_105C_1v71 at -10 C, 0.95 V | 375 / 353 | -105.4 to +117.2 | -7.8 | 0.49 | 879 |

Each sa command took 117 to 142 s of CPU for its two runs (about 70 s a run, against 28 to 31 s on the schematic). At ss and -10 C the threshold at T = 31 lies beyond the search's +400 mV, so that figure is a bound. Every decision is held to the next edge. The hysteresis at 0.95 V misses 1 mV at tt and ff (see below).

fe_decision runs the drawn rx_frontend, whose two amplifiers take ref and the TIA output directly:

| Corner | Command | Decision (ps) | a rise / fall, b rise / fall (ps) | Threshold a, b (mV) | Hysteresis a, b (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| tt_25C_1v80 | `signoff sim signoff/rx_frontend.toml fe_decision --corner tt_25C_1v80` | 289.4 | 289.3 / 270.9, 289.4 / 270.9 | -20.9, -20.9 | 0.82, 0.68 | 83 |
| ss_105C_1v71 | the same at ss_105C_1v71 | 1387.1 (flagged) | 388.9 / 367.2, 387.1 / 368.2 | -17.0, -17.0 | 0.15, 0.03 | 86 |
| ff_m10C_1v89 | the same at ff_m10C_1v89 | 221.2 | 221.2 / 212.2, 221.1 / 212.4 | -22.1, -22.0 | 1.22, 1.05 | 84 |

The common mode was 928 mV at tt and 922 mV at ss. At ss all four decisions are held and their inputs lie within 0.003 mV of 1 mV, but the bench adds 1000 ps to SA b because its fine ramp did not find both changes of SA b. Run by hand, the fine ramp reached only 0.3 mV above the threshold (inp - inn peaked at -16.7 mV against a threshold near -17.0 mV), and SA b decided high on one edge of it before the peak and low on the next, so the bench saw its falling change before the peak and did not count it. The ramp's placement, not the amplifier, fails here. The testbench is not ours to change, so the row stands missed at ss.

## The memory at ss and 105 C

Before this round the sa testbench on the extraction found no held 1 mV decision at ss and 105 C, with 6.3 mV of hysteresis. Those runs kept the testbench's budget loads on top of the extraction, which counts the wiring twice. Without them, the drawing of 07fb143 redrawn for the present trim (three fixed units, 1.35 um trim tail) decided in 356 / 350 ps at ss and 105 C and 364 / 341 ps at -10 C, but with 1.81 and 0.83 mV of hysteresis, and with 1.81 mV at tt and 2.15 mV at ff.

We found the node by hand (ngspice with signoff's corner header and start-up options, the sa testbench's sources, code 16). A first decision of +150 or -150 mV is followed by a bisection of the second decision's threshold to 0.015 mV, and the two thresholds' difference is the hysteresis. The extracted netlist was run whole, and with the wiring capacitors of one group of nets removed:

| Netlist at ss_105C_1v71 | Threshold after +150 / -150 mV (mV) | Hysteresis (mV) |
|---|---|---|
| schematic with budget loads | -7.26 / -6.95 | 0.31 |
| extracted | -3.79 / -5.57 | 1.79 |
| no wiring on tailp and tailn | -5.24 / -7.05 | 1.82 |
| no wiring on tailt | -4.89 / -6.77 | 1.89 |
| no wiring on dip and din | -7.79 / -9.35 | 1.57 |
| no wiring on latp and latn | 2.89 / 1.84 | 1.05 |
| no wiring on set and clear | -4.90 / -6.83 | 1.93 |
| no wiring on inp and inn | -9.22 / -11.15 | 1.93 |
| no wiring on ck and ckb | -4.15 / -5.90 | 1.74 |
| no wiring on q and qb | -3.99 / -4.11 | 0.12 |
| no coupling from q and qb to latp and latn | -3.39 / -4.04 | 0.64 |
| no coupling from q and qb to dip and din | -4.01 / -5.31 | 1.30 |

The nodes read 10 ps before the next edge did not show it. The tails were 17.6 mV lower after a +150 mV decision than after -150 mV (2.9 mV on the schematic), but removing their wiring changed nothing, and latp and latn kept less of the last decision than on the schematic. The memory is in the held output. While the latch passes its common level (about 0.78 V at ss), xqdn or xqbdn is on and the held output sags by about 250 mV for some 100 ps. The q line ran beside latp's in the latch channel (1.06 fF) and the q jumper beside dip's (0.3 fF), with qb mirrored, so the sag pulled the latch output of the side that had won, against the next decision of the same sign.

The drawing now keeps q and qb off these nets. A vdd line lies between q and latp and a vss line between latn and qb in the latch channel, the q and qb jumpers stand outside the keepers, and xqdn and xqbdn face their outputs away from the dip and din jumpers. An empty level in place of each shield line left q to latp at 0.66 fF and gave 1.10 mV at ss and 105 C (with the q and qb jumpers still beside dip's and din's) and 2.07 mV at ff and 0.95 V (with them moved). Shorter shield lines, over the latch nets' own span only, took 0.6 fF off q but left the hysteresis at ff and 0.95 V at 1.11 mV, and were not kept. q to latp fell from 1.06 to 0.15 fF, q to dip from 0.30 to 0.09 fF, and the hysteresis at ss from 1.79 to 0.39 mV. The drawn junction areas differ from the schematic's mostly on the tails (7.65 against 5.22 um2 and 54 against 39 um of perimeter, because the pair's tail strips are its outer strips), and removing the tails' wiring showed that they do not carry the memory.

The rest of the extraction's hysteresis still comes from q and qb. At tt and 0.84 V the extraction gives 0.79 mV by this method, 0.45 mV without q's and qb's wiring and 0.40 mV on the schematic with budget loads. At ff and 0.95 V it gives 1.11 mV, 0.47 mV without q's and qb's wiring, 0.62 mV without only their capacitance to vdd and vss, and 0.60 mV on the schematic. The schematic's own part comes from xqdn and xqbdn: on at the latch's common level, the one whose drain holds a high output is saturated and the other in triode, so latp and latn carry gate loads that depend on the last decision, and more capacitance on q and qb keeps them in those states longer.

## Failures met in the PMOS trim drawing

The first drawing of the PMOS trim was DRC clean and matched LVS on both cells; the generator's PMOS with heads on both sides behaved as its NMOS had.

- **Notches at the narrow trim straps.** Case: 12 met2.2 errors (Magic) and 4 m2.2 errors (KLayout) in rx_sa, and twice as many in rx_frontend, once the trim straps were 0.14 um wide. Cause: the dip and din jumpers' via2 landings (0.37 um pads) stood beside a strip's via1 pad (0.32 um), and the narrow strap between them left a notch under the m2 spacing. Fix: contacts less than 0.5 um apart on a trim strap share one full-height pad.
- **dip's jumper beside q again.** Case: dip to q rose from 0.09 to 0.23 fF and dip to qb from 0.27 to 0.38 fF in the first drawing. Cause: the sinks widened N1 by 2.16 um, and the jumpers, placed at the pair's output strips, moved 1.08 um out, towards the q and qb jumpers beside the keepers. Fix: the jumpers and the precharge stand one sink's pitch inside the pair's strips, where they stood before (0.09 fF).
- **din's strap in N1 shorter than dip's.** Case: dip 0.34 fF above din. Cause: with the jumpers moved in, din's strap in N1 reached only to them, while dip's reaches the outer xpair_p strips. Fix: din's strap carried to the same strips (0.11 fF apart).
- **The planted fault out of date.** Case: tests/faults/layout_trim_order.patch applied only with an offset of 42 lines, before this round's edits, and of 61 lines after them. Fix: the patch regenerated against the script as committed, with its header unchanged; on a scratch copy it applies cleanly and LVS then fails on xsaa's bit 3 and bit 4 drivers.

## Failures met in the compact drawing

- **Gate heads too close.** Case: poly.2 and li.3 errors between every pair of gate heads, and met1.6 on each lone head, with all heads of an l = 0.15 um device on one side. Cause: at 0.48 um pitch the generator's 0.33 um heads are 0.15 um apart, which is why it alternates them by default. Fix: the script passes `min_allc 0` with the heads on one side and paints a poly and li bar over them, with `viagate 0` so that no m1 is left on the heads.
- **Strips of single-finger devices misplaced.** Case: m1.2 spacing errors at the via pads of xqdn and the keepers. Cause: the script took the strip pitch as 0.48 um for every device, but a single finger's strips are l + 0.29 um apart. Fix: the pitch follows the finger count.
- **Jumpers too close.** Case: m3.2 errors and LVS shorts between t2 and t2b, and between din and t2d, where jumpers of rows far apart ran side by side. Cause: jumper positions were taken from strips only. Fix: each jumper is checked against those drawn before and moved sideways by the least step that clears them.
- **Two contacts on one line.** Case: li.3 and ct.2 errors where the latch's set and clear inverters have their NMOS and PMOS gates on one line at nearly the same x. Fix: stubs of one net that meet a line within 0.36 um share a contact.
- **Taps and n-well cut short.** Case: nwell.2a, nwell.4 and LU errors across the right half. Cause: the trim rows reused the variable that held the cell's width. Fix: own names for the trim row's width.
- **m1 along every strip.** Case: dip and din at 19.3 fF, tailp at 9.5 fF and tail2 at 9.3 fF with the generator's m1 on all strips. Cause: neighbouring strips couple through their m1 as well as their li. Fix: signal strips without m1, which gave 16.5, 5.2 and 5.2 fF.
- **Two trim straps.** Case: dip at 16.5 fF with T1 and T2 each strapped on its own. Fix: the rows back to back with one strap between them (13.6 fF), and din's strap carried only to dip's span rather than the tails' (13.3 fF).
- **Stubs of the two rows crossing.** Case: li.3 in the latch channel, where a stub from a P2 head bar rose past the line that an N2 stub came down to, 0.03 um beside it. Fix: stubs from head bars move along the bar clear of the other row's stubs, and nets with gates in one row take the levels nearest that row.
- **Memory at ss and 105 C.** Case: the sa testbench on the extraction at ss_105C_1v71 held no 1 mV decision (q kept the last decision) with 6.3 mV of hysteresis, where the schematic with the budgets as loads decides in 363 ps. Reordering the latch channel so that ckb lies between latp and latn (latp to latn coupling from 2.60 to 2.18 fF) changed neither figure. Cause: the testbench still carried the budget loads on top of the extraction, and without them 1.8 mV of hysteresis remained, from the held output's sag coupling into latp and dip (see the memory at ss and 105 C above). Fix: the loads were dropped, and vdd and vss lines now shield latp and latn from q and qb, with the q and qb jumpers and straps moved away from dip and din (0.39 mV at ss).
- **Trim banks behind the schematic.** Case: LVS of rx_sa and rx_frontend found xtailt 1.15 um against 1.35 um and xupx and xunx 0.42 um against 1.26 um. Cause: the schematic had moved to the 1.35 um trim tail with three fixed units a side after the drawing. Fix: 35 fingers a bank with the three fixed units at the outer ends, and a vdd and vss level in the upper trim channel for the fixed units on odd fingers.
- **Notches at the trim contacts.** Case: 504 met1.2 errors (Magic) and 72 m1.2 errors (KLayout) along the trim row once its strips met their straps from end contacts. Cause: the 0.23 um connector between the 0.29 um mcon pad and the 0.32 um via1 pad left notches narrower than the m1 spacing. Fix: the connector is as wide as the via1 pad.
- **Trim strap beside a jumper's landing.** Case: m2.2 errors between dip's strap above the bank and the via2 landings of the t4b and t4d jumpers on the upper trim channel. Fix: the strap 0.03 um lower, at 0.59 um above the row's base.
- **The trim drivers' names reused.** Case: the script stopped with "can't set gates(b): variable isn't array". Cause: the trim's unit lists reused a name that the mirrored preamp list had set. Fix: a name of their own.

## The compact drawing of the earlier schematic

The style was first proven on the amplifier that this branch had before the current trim, with 33 PMOS trim capacitors of 0.42 / 0.8 um on each preamp output, in two rows back to back above the precharge. It was 48.8 x 40.4 um (1,969 um2), DRC clean and LVS matched, and carried dip 13.34, din 13.24, latp 7.50, latn 7.56, ck 8.60, ckb 6.37, tailp 5.09, tailn 4.98 and tail2 5.20 fF. The sa testbench on its extraction (`signoff sim build/check_batwire_sa.toml sa --corner NAME`, where build/check_batwire_sa.toml is signoff/batwire.toml with a `[[cell]]` entry that gives rx_sa its layout) gave:

| Corner | Decision, rise / fall (ps) | Range, T = 0 and 31 (mV) | Offset at T = 16 (mV) | Hysteresis (mV) |
|---|---|---|---|---|
| tt_25C_1v80 | 303 / 318 | -179.0 to +119.9 | +8.8 | 0.34 |
| ss_105C_1v71 | 408 / 405 | -161.6 to +107.9 | +6.7 | 1.7 |
| ss_105C_1v71 at -10 C | 489 / 450 | -122.6 to +85.4 | +6.4 | 1.6 |

The same circuit in the row-and-channel drawing held no 1 mV decision at tt or ss and had 44 mV of hysteresis at ss.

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
