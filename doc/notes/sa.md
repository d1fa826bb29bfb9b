# Sense amplifier design notes

rx_sa is a double-tail sense amplifier with an NMOS input preamp, a latch stage and an output latch that holds q through the reset phase. The preamp outputs (dip, din) are precharged to vdd while ck is low and fall when ck rises. The side whose input is higher falls faster. Its NMOS in the latch stage (xin_p or xin_n) releases that latch output first, and the cross-coupled pair regenerates from there. The output latch turns the winning latch output into q or qb and keeps them with weak keepers until the next decision.

The input pair is low-threshold NMOS because the inputs sit at the rx_ref level, which is 0.84 to 0.90 V over the corners. A PMOS pair loses most of its overdrive there at ss and -10 C, which is what the earlier design met. Each side of the pair has its own clocked tail. The triode resistance of a tail degenerates its own side, and that roughly doubles the effect of the trim on the positive side of the range, which is the weak side because inn falls there and the pair current is convex in its gate voltage. The two tails are tied through an NMOS while ck is low, to avoid the memory that two floating tails would carry from one decision to the next.

Trim is capacitive. Binary-weighted PMOS gates load dip and din, each unit switched by an inverter on its gate. A set bit loads dip and a clear bit loads din, and every code keeps 32 units switched on across the two nodes, so the threshold rises with the code. The unit is a PMOS gate because dip and din stay above 1 V for most of the evaluation, where a PMOS with its gate low is inverted and one with its gate high is off.

In rx_frontend, ref goes to inp and the TIA output to inn, because the TIA inverts. qa is then high for a one on the pad.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | inputs, q goes high when inp - inn exceeds the threshold |
| ck | in | decides on the rising edge, resets while low |
| t0 to t4 | in | trim code T (t4 is the MSB), the threshold rises with T |
| q, qb | out | decision, held for a whole period of ck |
| vdd, vss | supply | |

The ck pin loads its driver with about 52 fF at tt (the charge on a rising edge through 100 ohm). The PMOS-input design loaded it with about 23 fF, because its preamp tail was driven through an inverter. Driving the tails directly saves that inverter delay.

## Measured

All figures in this section are from the schematic with estimated wire loads, at the sizes before the drawn amplifier (see below).

The sa_decision testbench is the short bench for signoff. Both inputs sit at 0.84 V, the lowest rx_ref level over the corners and the worst case for the NMOS pair, each driven through 1 kohm. ck runs at 1 GHz with 40 ps edges through 100 ohm. q drives the rx_demux input inverter and 3 fF of route, and qb carries 3 fF. Thresholds at T = 0, 16 and 31 are the second decision of a transient, found by bisection to 0.05 mV after a first decision of either sign, and the two results are averaged. Their difference at T = 16 is the hysteresis. The decision time runs from ck crossing vdd/2 to q crossing vdd/2, with inp - inn 1 mV beyond the T = 16 threshold and the opposite decision before it, and the worse of the rising and the falling decision is printed. A decision that q does not hold until the next edge prints 1000 ps. Energy is the supply charge of four decisions at 1 GHz. A run takes 20 to 35 CPU seconds. The threshold at T = 0 is negative, so a row holding it to -90 mV needs `as_printed` on the bench.

The table gives `signoff sim` of that bench at the three corners and, with `--at`, at the two crossed corners.

| Corner | Decision rise / fall (ps) | Range, T = 0 and 31 (mV) | Offset at T = 16 (mV) | Hysteresis at T = 16 (mV) | Energy (fJ) |
|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 255 / 268 | -230 to +127 | -0.32 | 0.00 | 881 |
| ss, 1.71 V, 105 C | 326 / 345 | -212 to +118 | -0.51 | 0.59 | 834 |
| ff, 1.89 V, -10 C | 192 / 202 | -269 to +146 | -0.32 | 0.10 | 949 |
| ss, 1.71 V, -10 C | 385 / 387 | -165 to +94 | -0.37 | 0.49 | 759 |
| ff, 1.71 V, 105 C | 225 / 241 | -319 to +171 | -0.51 | 0.20 | 843 |

The sa_trim testbench sweeps all 32 codes with the same method, with 5 fF on q and qb, and adds the decision time at 500 MHz. We ran it by hand in corner copies with the kit's .lib section and signoff's ngspice start-up file. These copies have no resistor or capacitor corner, and with the lighter q load they give 371 ps at ss and -10 C against 387 ps under signoff.

| Corner, inputs | Step (mV), mean / min / max | Range (mV) | Hysteresis over codes (mV) | Decision rise / fall (ps) | At 500 MHz (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 25 C, 0.87 V | 12.6 / 8.3 / 22.7 | -252 to +138 | -0.15 to 0.20 | 249 / 263 | 249 / 263 | 860 |
| ss, 1.71 V, -10 C, 0.84 V | 9.1 / 6.2 / 15.8 | -180 to +102 | 0.15 to 2.67 | 358 / 371 | 353 / 371 | 772 |
| ff, 1.89 V, -10 C, 0.84 V | 14.5 / 9.5 / 27.2 | -293 to +157 | -0.29 to 0.15 | 195 / 207 | 195 / 207 | 973 |

The code is monotonic at every corner run. The hysteresis over codes exceeds 1 mV only at T = 0 to 8 at ss and -10 C (see open items), and q holds its level to the end of a 2 ns period at 500 MHz.

The step is not uniform. It shrinks from the negative end of the range to the positive end (15.8 mV to 6.2 mV at ss and -10 C), because the pair current is convex in inn. The positive range needed at ss and -10 C sets the unit size, and every other corner and the negative side then get a coarser step. The step budget of 6 to 8 mV is met only from about T = 17 to 31 at ss and -10 C, and it is missed everywhere else, by up to 27 mV near T = 0 at ff.

The lane (`signoff sim signoff/batwire.toml lane`) carries PRBS7 with this design at all three corners.

| Corner | Bit errors (bits compared) | Delay and trim code | Eye height (mV) | Energy (pJ/bit) | CPU (s) |
|---|---|---|---|---|---|
| tt_25C_1v80 | 0 (136) | 60, 17 | 143 | 5.32 | 512 |
| ss_105C_1v71 | 0 (136) | 26, 8 | 296 | 4.38 | 418 |
| ff_m10C_1v89 | 0 (136) | 24, 17 | 108 | 6.75 | 587 |

The sa_frontend testbench (rx_frontend with both SAs, by hand) gives 0 errors in 48 bits and 0 wrong calibration decisions in 44 at tt. At ss it gives 9 errors at 105 C and 18 at -10 C, and the PMOS-input design gave 11 at ss and 105 C, because its pad levels and read time are set for tt.

## The drawn amplifier

The drawing (doc/notes/layout_sa.md) carries about 38 fF of wiring on dip and din, 32 to 34 fF on latp and latn, 36 fF on ck, 30 fF on ckb and 27 fF on q and qb. The schematic had been sized for 2 to 3 fF on these nets. On the extraction the precharge did not restore dip and din within the 500 ps reset phase, the amplifier did not hold a 1 mV decision at tt or ss, and the wiring diluted the trim. We resized the amplifier for the drawn wiring and redrew it at the new sizes.

| Device | Before | Now | Reason |
|---|---|---|---|
| xpre_p, xpre_n | 6 um | 12 um | restore dip and din within the reset phase |
| xpair_p, xpair_n | 16 um | 20 um | current for the heavier dip and din |
| xtail_p, xtail_n | 10 um | 12.5 um | scaled with the pair, to keep the degeneration |
| trim units, xcph, xcnh | l = 0.8 um | l = 1.2 um | the wiring dilutes the trim |
| xtail2 | 20 um | 32 um | latch current for latp and latn |
| xlat_pp, xlat_pn | 8 um | 12 um | latch gain for latp and latn |
| xlat_np, xlat_nn | 8 um | 6 um | they fight the rising side |
| xrst_p, xrst_n | none | 3 um NMOS, gate ckb | clear latp and latn in the reset phase |
| xckb_n, xckb_p | 3 and 6 um | 4 and 8 um | ckb wiring and the wider xtail2 |
| xqup, xqbup | 4 um | 6 um | q and qb wiring |
| xqdn, xqbdn | 1 um | 3 um | q and qb wiring, as strong as xqup |

The trim keeps its binary weighting, its structure and the half step. The half-step pair has the unit's new length, so it stays one unit.

We added xrst_p and xrst_n because at ss and 105 C the winning latch output stayed 50 mV up through the whole reset phase, with set at 1.3 V. After a decision tail2 floats at about 0.8 V, and its charge leaks through the cross-coupled PMOS into the latch output faster than xin_p removes it. A 1 um reset device left 9 mV, and 3 um leaves 2 mV. The resets release on the same ckb edge that turns on tail2, so they do not delay the latch.

### Results

The sa testbench was run on the extracted rx_sa with `signoff sim build/check_rx_sa.toml sa --corner NAME`, one process a corner, and at ss and -10 C with `--at temp=-10`. The scratch configuration has the three corners of the sign-off, with res and cap high at ss and low at ff. The schematic row comes from `signoff sim signoff/batwire.toml sa --corner tt_25C_1v80` at the new sizes.

| Corner | Decision rise / fall (ps) | Range, T = 0 and 31 (mV) | Offset at T = 16 (mV) | Hysteresis (mV) | Energy (fJ) | CPU (s) |
|---|---|---|---|---|---|---|
| tt_25C_1v80, extracted | 428 / 407 | -194.3 to +108.9 | -2.3 | 0.15 | 1797 | 121 |
| ss_105C_1v71, extracted | 582 / 531 | -173.4 to +99.9 | -2.3 | 1.5 | 1687 | 119 |
| ff_m10C_1v89, extracted | 324 / 311 | -256.0 to +138.0 | -3.4 | 0.24 | 1993 | 115 |
| ss_105C_1v71 at -10 C, extracted | not held (1000) | -129.4 to +75.8 | -1.4 | 2.7 | 1492 | 121 |
| tt_25C_1v80, schematic | 240 / 225 | -239.6 to +131.9 | +5.2 | 0.15 | 1133 | 49 for two runs |

Every 1 mV decision is now held at tt, ss and ff, and the hysteresis is under 2 mV at tt. The decision time of 400 ps is met only at ff, and at ss and -10 C q does not reach its level for a 1 mV input before the next edge. The positive range is met at tt, ss and ff but is +75.8 mV at ss and -10 C. The negative range is met at all four.

The ck pin now loads its driver with 113 fF on the extraction and 75 fF on the schematic at tt (the charge of a rising edge through 100 ohm, run by hand), against 52 fF before. rx_dline was sized for 60 fF. The pair's gate is 25 % wider on inp and inn. The lane has not been run at these sizes.

### Attempts

Each attempt was drawn, checked DRC and LVS clean and run with the bench as above at the corners given. The figures are decision rise / fall in ps, range in mV, and hysteresis in mV.

1. xpre 12 um, pair 20 um with 12.5 um tails, xin 3 um, xckb 4 and 8 um, xtail2 24 um, trim units 1.2 um long. tt gave 466 / 519, -188.6 to +112.3 and 0.44 mV. ff gave 348 / 390, -246.2 to +139.9 and 0.15 mV (257 CPU s for two runs). ss did not hold its decisions, and its figures were not kept. ss and -10 C did not hold them, with -127.3 to +77.8 and 6.1 mV (145 CPU s).
2. As 1, with xin back to 2 um (3 um held the latch longer), xtail2 32 um, latch PMOS 12 um, latch NMOS 6 um, xqup and xqbup 6 um and xqdn and xqbdn 3 um. tt did not hold the rising decision, with -189.5 to +107.4 and 2.1 mV (138 s). ss did not hold either, with -189.1 to +95.1 and 41.7 mV (128 s). ff gave 313 / 300, -248.4 to +137.2 and 0.10 mV (126 s). ss and -10 C did not hold, with -121.7 to +74.3 and 9.1 mV (144 s).
3. As 2, with the latch resets. At 1 um beside xset_n and xclr_n the offset at T = 16 went to -11.2 mV at tt and -14.1 mV at ff, with tt at 427 / 404 and ss not held at 7.4 mV. At 3 um and at the spine this is the present state, with the figures of the table.

A fourth state with xtail2 at 48 um gave 418 / 396 at tt, 589 / 525 at ss and 317 / 303 at ff (131 to 138 CPU s each), with 80 to 100 fJ more energy. It was not kept, because ss, the worse corner, became slower.

We also ran variants by hand on the extraction with ss models, at 1.8 V unless 1.71 V is given, with a short deck (decisions at 5 and 20 mV, the threshold at T = 31 from one side). These figures are indicative only. At 105 C the present state gave 425 ps for 5 mV and 392 ps for 20 mV, with about +96 mV at T = 31.

- At 105 C, a 32 um pair with 20 um tails brought dip to 1.2 V in 156 ps instead of 197 ps, but the 5 mV decision gained only 19 ps and the threshold at T = 31 fell by 12 mV.
- At -10 C, latch NMOS at 12 um made the 5 and 20 mV decisions 20 to 40 ps slower than at 8 um.
- At -10 C, xin at 1 um let tail2 lift both latch outputs before the preamp had moved, and no decision was made.
- At 105 C, xckb at 6 and 12 um with the 48 um xtail2 gave 399 ps at 5 mV but moved the threshold by more than 5 mV.
- At 105 C and 1.71 V, xqup and xqbup at 8 um, xqdn and xqbdn at 4 um, xset_n and xclr_n at 5 um and xset_p and xclr_p at 2 um gained about 5 ps (467 to 462 ps at 5 mV, 422 to 414 ps at 20 mV).
- At 105 C and 1.71 V, xin at 1.5 um gained nothing at 5 and 20 mV rising and lost 65 ps at 5 mV falling.
- At 1.71 V, trim units 1.6 um long raised the threshold at T = 31 at -10 C from +71 to +79 mV, and slowed the 5 mV decision at 105 C from 467 to 486 ps. The reach at -10 C grows by about 2 mV for each 0.1 um, so +90 mV would need units near 2 um and would cost decision time at every corner.

In the same deck at 105 C and 1.71 V a 20 mV decision is spent roughly as follows: 180 ps for the preamp to bring dip down to 1.2 V, 130 ps more for latp to reach 0.9 V, and 115 ps more through the set inverter and xqup to q. The preamp term is set by the load on dip and din, and about half of that load is the trim, so a faster preamp costs trim range unless the pair grows with it. We did not find sizes that meet 400 ps at ss with the trim range held.

## Open items

- The trim sets a ratio of the two preamp currents, so its threshold in volts grows with the overdrive of the pair. Away from T = 16 the threshold therefore moves with the level of inn, and in the lane inn moves with the data. At ss and 105 C the threshold at T = 9 is -88 mV with both inputs at 0.90 V and -114 mV at 1.0 V, and in the lane, with inn at the zero level near 1.10 V, it passed -160 mV. Training that searches for the error-free limits of the trim takes this in. The lane script picks its trim from a nominal 7 mV step, which at ss lands on T = 8 or 9.
- At T = 0 at ss and -10 C the hysteresis is 2.7 mV (sa_trim) and 5.3 mV by the sa_decision method, against 1 mV. A 10 um precharge removes it, and the lane then fails at ss (see below).
- The ck pin now loads the strobe path with about 52 fF instead of 23 fF. rx_dline was sized for 60 fF on the output that drives SA b.
- The trim step budget is missed, as above.
- The extracted amplifier misses 400 ps at ss (582 ps) and does not hold a 1 mV decision at ss and -10 C, and its positive range there is +75.8 mV (see the drawn amplifier above).
- The ck load has grown to 113 fF on the extraction, above the 60 fF that rx_dline was sized for, and the lane has not been run at the new sizes. The 12 um precharge may bring back the wrong zero that 8 and 10 um caused in the lane at ss.

## Failures met

**The drawn latch kept its last decision at ss and 105 C.** Case: with the wider latch and xtail2 of attempt 2 the hysteresis at ss was 41.7 mV. Cause: after a decision tail2 floats near 0.8 V and leaks through the cross-coupled PMOS into the winning latch output, which xin_p alone held 50 mV up through the reset phase, with set at 1.3 V. Fix: xrst_p and xrst_n (3 um, gate ckb) clear both outputs while ck is low, which brought the hysteresis to 1.5 mV.

**A weak xin let the latch decide before the preamp.** Case: with xin_p and xin_n at 1 um no decision was made at ss and -10 C. Cause: tail2 turns on one inverter after ck, and 1 um could not hold latp and latn down while dip and din were still high. Fix: xin stays at 2 um.

**The kit's PMOS failed its parameter checks with narrow fingers.** Trim capacitors and drivers written as one device with nf=16 and 0.42 um fingers stopped ngspice at ss and -10 C ("Vsat at current temperature is not positive", then u0 and Drout). Written that way, the kit picks a bin whose parameters fail for 0.42 um fingers, while a single 0.42 um device is fine. The banks are now m copies of a 0.42 um unit, which also matches how they will be drawn.

**A latch stage with PMOS heads was slow and kept a memory.** The first NMOS-input version mirrored the PMOS design: latch outputs discharged while ck was low, and PMOS heads gated by dip and din in series with the cross-coupled PMOS. At ss and -10 C it needed 500 ps, and it showed 19 mV of hysteresis. The 2 um precharge devices had not restored dip and din after 500 ps, and the latch only started once a preamp output had fallen a PMOS threshold below vdd, by which time both had nearly reached ground. We moved to the usual double-tail second stage (a clocked PMOS tail, with dip and din holding the outputs low through NMOS) and widened the precharge to 6 um. That gave 486 ps and 0.1 mV.

**The first working version missed at ss and -10 C.** Three attempts were made at 0.86 V before the split tail:
- Latch and output stage: low-threshold cross-coupled NMOS, a 16 um latch tail, 6 um cross-coupled devices, and set and clear inverters skewed towards their NMOS. This gave 380 ps with a trim range of -54 to +44 mV.
- A larger trim unit for range: the positive side grew only from +44 mV to +77 mV and +84 mV as the unit went from 0.79 fF to 2.1 fF and 2.5 fF, while the decision time rose to 396 ps and 404 ps.
- Larger units on dip than on din, with a fixed load on din to keep T = 16 centred: the fixed load lowered the capacitance ratio at T = 31, and the positive range fell to +66 mV.

The cause is the pair's convex current. On the positive side inn falls, the pair's current on that side falls less than a capacitance ratio would need, and the threshold saturates. Splitting the tail, so that each side is degenerated by its own tail, brought the range to -196 to +100 mV with the 2.1 fF unit.

**The split tails added up to 3 mV of hysteresis.** At tt and at ff, -10 C the hysteresis at T = 16 rose to 2.2 mV and 2.8 mV. The tails float while ck is low, and each keeps a level set by the last decision. A 1 um NMOS gated by ckb now ties them together during the reset phase, which brought the hysteresis to 0.07 mV and 0.15 mV.

**The rx_ref level at ss and -10 C is 0.84 V, not 0.93 V.** The earlier table assumed 0.93 V there, and at that level the design met its budgets with 385 ps. An .op of rx_ref under signoff's corner header gives 0.84 V at ss and -10 C, 0.90 V at ss and 105 C, and 0.84 V at both ff corners. At 0.84 V the same design needed 403 ps, and its positive range was +73 mV. The sa_decision bench now uses 0.84 V at every corner.

**The latch regenerated slowly.** With the split tail the decision took 411 ps at ss and -10 C. Widening the pair to 16 um, the latch tail from 16 to 20 um and the cross-coupled devices from 6 to 8 um gave 379 ps (kit .lib section, without signoff's start-up file). A stronger ckb inverter (3 and 6 um), which turns the latch tail on sooner, saved about 4 ps more under signoff.

**The heavy side of the trim keeps a memory, and the fix broke the lane.** With 6 um precharge devices, sa_trim at ss and -10 C shows 2.7 mV of hysteresis at T = 0, where din carries 32 units (about 110 fF), and the sa_decision method finds 5.3 mV. The precharge does not restore din within the 500 ps reset phase. At 8 um the hysteresis was 1.0 mV and at 10 um 0.1 mV, and every sa_decision figure still held (384 ps at ss and -10 C with a 1.25 or 1.5 um q pull-down). The lane at ss_105C_1v71 then failed twice (10 um with T = 9, and 8 um with T = 8). One bit in the preamble's run of zeros came out as a one, framing failed, and all 136 payload bits counted as errors. A replay of the recorded SA inputs and strobe on rx_sa alone gave the same wrong decision, with inp - inn at -161 mV and inn at 1.10 V. This is the trim's dependence on the level of inn (see open items). The 6 um precharge weakens the trim at low codes, because the heavy side starts its evaluation slightly discharged, and with it the lane passes at all three corners. We kept 6 um, so the lane passes but the hysteresis at T = 0 misses its budget, and that pass has little margin at ss.

**Development runs disagreed with signoff by 12 ps.** The same deck gave 381 ps by hand and 393 ps under `signoff sim`. signoff's ngspice start-up file sets `ngbehavior=hsa`, which the runs by hand did not. All figures above come from runs with that start-up file.

### The PMOS-input design

These failures belong to the PMOS-input design that this one replaced. Its pair needed the input common mode near 0.6 V, and at the real common mode it resolved 1 mV in 408 ps at ss and 105 C and in 514 ps at ss and -10 C.

**The latch decided before the preamp.** A latch stage with a clocked NMOS tail and PMOS devices gated by the preamp outputs turned on while those outputs were still at ground, so it settled on whichever side the previous decision favoured. A precharged latch whose NMOS pull-downs were gated by the preamp outputs replaced it.

**The output latch added 11 mV of hysteresis.** A NAND SR latch driven straight from the latch outputs loaded them differently depending on q. Driving q and qb with a PMOS from one latch output and an NMOS from the inverse of the other, with a weak keeper, made the load independent of q. The present output latch keeps this structure.

**An incomplete reset gave up to 180 mV of hysteresis.** With 0.84 um reset devices on the preamp outputs, they were still high 300 ps into the reset phase. A weaker reset also looks faster, because the next evaluation starts partly charged, but it leaves exactly this memory.

**Trim bit 4 was non-monotonic.** A minimum inverter drove the 8 fF of bit 4, and its gate node bounced while the preamp output moved. Each bit now has two equal inverters scaled with its bank, one for each node, which the present design keeps.
