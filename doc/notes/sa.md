# Sense amplifier design notes

rx_sa is a double-tail sense amplifier with an NMOS input preamp, a latch stage and an output latch that holds q through the reset phase. The preamp outputs (dip, din) are precharged to vdd while ck is low and fall when ck rises. The side whose input is higher falls faster. Its NMOS in the latch stage (xin_p or xin_n) releases that latch output first, and the cross-coupled pair regenerates from there. The output latch turns the winning latch output into q or qb and keeps them with weak keepers until the next decision.

The input pair is low-threshold NMOS because the inputs sit at the rx_ref level, which is 0.84 to 0.90 V over the corners. Each side of the pair has its own clocked tail, whose triode resistance degenerates that side and straightens its current against the input. The two tails are tied through an NMOS while ck is low, to avoid the memory that two floating tails would carry from one decision to the next. Both cross-coupled pairs of the latch are low-threshold, because at ss and -10 C the latch outputs regenerate near 0.8 V, where a standard PMOS with its source at 1.7 V is barely on.

The trim sources current into the preamp outputs while they fall. Each unit is a minimum PMOS from a common trim head (headt) to dip or din, with its gate driven low (on) or high (off) by the code. A set bit turns on its units on dip and a clear bit its units on din, so the threshold rises with the code. The units sit in deep triode with their full gate drive, and the head, which is always on, sets the current that they share in the ratio of their conductances. One fixed unit on din centres T = 16, and a unit on din that is on only while cal is high lowers the threshold by half a step during calibration. A minimum sink on each output, on with ck, keeps the common-mode fall that the sourced current would slow.

In rx_frontend, ref goes to inp and the TIA output to inn, because the TIA inverts. qa is then high for a one on the pad.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | inputs, q goes high when inp - inn exceeds the threshold |
| ck | in | decides on the rising edge, resets while low |
| cal | in | high during calibration, which turns the half-step unit on |
| t0 to t4 | in | trim code T (t4 is the MSB), the threshold rises with T |
| q, qb | out | decision, held for a whole period of ck |
| vdd, vss | supply | |

The ck pin loads its driver with 57 fF at tt and 55 fF at ss and -10 C (the charge of a rising edge through 100 ohm, run by hand with signoff's corner header), of which 15 fF is the pin's wiring budget and 42 fF the devices. rx_dline was sized for 60 fF.

## Redesign for the wiring budgets

The first drawing carried about ten times the wiring the schematic was sized for (see the earlier design below), so the schematic now carries the wiring budgets as estimated loads in both sa testbenches and is sized with them. The loads are capacitors from the internal nets to ground, reached by their flattened names (`cwdip xsa.dip 0 12f`), so that spice/rx_sa.sp stays devices only. They stand for the drawing's wiring until rx_sa is drawn and go when the extraction replaces the schematic. The nets that the redesign added, and the local output nets, have budgets of our own in the same spirit.

| Net | Budget (fF) | Set by |
|---|---|---|
| dip, din | 12 | the architecture |
| latp, latn | 10 | the architecture |
| ck, ckb | 15 | the architecture |
| tailp, tailn, tail2 | 8 | the architecture |
| headt (trim head) | 8 | as for the tails |
| set, clear | 3 | this redesign, a local net between two adjacent devices |
| q, qb inside the cell | 2 | this redesign, on top of the 3 fF route in the testbench |

The trim gate nets (t0b to t4b, t0d to t4d, calb) are static, so their own wiring does not matter. Their coupling to dip and din counts in the 12 fF of dip and din.

### The trim's form

The capacitive trim put about 48 fF of PMOS gates on each preamp output. That was most of the load on dip and din, it set the preamp's time, and the wiring diluted it (each fF on dip and din cost about 1.6 mV of positive reach). Its threshold was a ratio of the two preamp currents, so it grew with the pair's overdrive and saturated at low codes where one side had to carry twice the current of the other.

The current trim takes these away:

- dip and din carry only the drains of 33 minimum units each instead of 48 fF of gates, so the preamp outputs fall about twice as fast and the precharge restores them well within the reset phase.
- The threshold is the trim current's difference over the pair's transconductance, so it does not depend on the capacitance of dip and din, and the wiring does not dilute it.
- The unit current (a short NMOS with its gate at vdd) and the pair's transconductance move together over the corners. The reach at code 0 is -99 to -119 mV and the reach at code 31 +149 to +178 mV over the four corners, where the capacitive trim's reach spread by about 1.6 to one.
- With inp on ref, the current that din must carry to flip is ref's current plus a fixed difference, so the threshold in inn is a fixed level that inn can always reach. The capacitive trim needed a current ratio, which at low codes inn could not reach.

Its threshold still moves with the input level, in the other direction. With both inputs raised from 0.84 to 0.95 V the pair's transconductance grows and the reach at code 0 falls from -99 to -78 mV at ss and -10 C (-21 %), where the capacitive trim grew by 30 % for 0.1 V at ss and 105 C. The step also grows towards code 31, because the trim current there approaches the current of the weak side of the pair and because the units leave saturation once dip or din falls below about 0.9 V.

The first current trim used minimum NMOS units from dip and din to a shared trim tail (xtailt, 1.35 um). The tail's current was far below what 32 minimum units can carry, so the units ran near threshold, and the tail's current divided between the sides in the ratio of exp(-Vth / nUt) of their units rather than of their counts. Under mismatch a bit's current then varied by tens of percent, and a major transition could lose or gain a whole step (failures below).

### Units in triode under a head

The present units are minimum PMOS from a common head to dip or din, with their gates at 0 V or vdd. At rest dip, din and headt all sit at vdd, so no current flows. While dip and din fall, the head's current reaches them through the units that are on, which run in deep triode with about 1.1 V of overdrive. It divides in the ratio of their conductances, which match to a few percent because the gate drive is large against the units' threshold spread. An on unit also adds its channel's capacitance to its output, about 0.3 fF for a minimum device, which adds to the step in the same sense.

The sourced current slows the common-mode fall of dip and din, and with it the decision. A minimum sink on each output, on with ck, restores it. The sinks also set how far dip and din fall below the head, and so the step (attempt 23). The head itself barely moves the step, and is 1.5 um wide so that headt stays close to vdd. One fixed unit on din balances T = 16, and the half-step unit on din is on only while cal is high, so calibration sees every threshold half a step lower than use does.

The unit gates see dip and din fall through the units' channels at each edge, so each bit's drivers are still scaled with its bank.

### The latch and output

The lighter preamp alone did not move the decision time, because the latch took 250 to 300 ps to regenerate at ss and -10 C (attempt 2). Low-threshold latch PMOS (8 um, 0.35 um long, the kit's least length for this device) gained about 75 ps. A narrower latch NMOS (4 um), a stronger ckb pull-down (8 um) and a wider xtail2 (36 um) start and finish the latch sooner. The set and clear inverters keep standard NMOS, because low-threshold ones switched during the latch's common phase at ff, before the latch had decided (attempt 8). Their PMOS are 2 um so that set and clear are high again before the next edge (attempt 10).

## Measured

The extracted rows come from `signoff sim signoff/batwire.toml sa --corner NAME` on commit d802f29, which simulates the extraction of the drawn rx_sa with the inputs at 0.84 V. Each command runs its corner and the same corner at -10 C, which gives the crossed corner at ss. The schematic rows are the exploratory decks of attempt 24 (budget loads, 0.84 V), which search the threshold at eight codes only.

| Corner | Netlist | Decision rise / fall (ps) | Range, T = 0 and 31 (mV) | Offset at T = 16 (mV) | Hysteresis (mV) | Energy (fJ) | Large-input errors |
|---|---|---|---|---|---|---|---|
| tt_25C_1v80 | schematic with budget loads | 284 / 276 | -154.3 to +134.4 | 0.1 | 0.59 | 1226 | not run |
| tt_25C_1v80 | extracted | 292.4 / 284.6 | -160.0 to +155.8 | +3.9 | 0.59 | 1181 | 0 |
| ss_105C_1v71 | schematic with budget loads | 379 / 371 | -160.6 to +139.2 | 0.0 | 0.39 | 1132 | not run |
| ss_105C_1v71 | extracted | 387.1 / 384.7 | -163.9 to +154.2 | +0.6 | 0.68 | 1072 | 0 |
| ff_m10C_1v89 | schematic with budget loads | 223 / 212 | -163.6 to +141.1 | 0.0 | 1.17 | 1402 | not run |
| ff_m10C_1v89 | extracted | 225.7 / 221.4 | -176.0 to +170.1 | +5.5 | 0.59 | 1370 | 0 |
| ss_105C_1v71 at -10 C | schematic with budget loads | 371 / 352 | -117.4 to +105.8 | 0.0 | 0.39 | 1013 | not run |
| ss_105C_1v71 at -10 C | extracted | 384.1 / 364.9 | -116.6 to +121.5 | +4.4 | 0.24 | 947 | 0 |

The extraction decides within 400 ps and holds every decision at all four corners, reaches at least -116 and +121 mV, and decides every large input right. The PMOS trim costs about 15 ps at ss on the extraction against the NMOS trim's drawing (372 / 371 ps), which leaves 13 ps of margin there. The 0.95 V inputs were not run on this drawing. The drawing's wiring is in the sense amplifier layout notes.

The steps below come from benches/sa_trim.sp on the schematic with budget loads (8 fF on headt), run through `signoff sim --schematic` on scratch configurations whose sa deck is a copy of benches/sa_trim.sp at the rx_ref level of each corner (0.87 V at tt, 0.90 V at ss and 105 C, 0.84 V at ff and at ss and -10 C), with its own .temp line taken out. It was not run on the extraction.

| Corner | Range, T = 0 and 31 (mV) | Offset at T = 16 (mV) | Step min / max (mV) | Decision rise / fall (ps) | sa_trim hysteresis (mV) | Energy (fJ) |
|---|---|---|---|---|---|---|
| tt_25C_1v80, 0.87 V | -175.5 to +147.6 | 0.0 | 6.9 / 12.1 | 283 / 272 | 0.59 | 1235 |
| ss_105C_1v71, 0.90 V | -188.3 to +154.9 | 0.0 | 6.2 / 13.3 | 371 / 365 | 0.20 | 1138 |
| ff_m10C_1v89, 0.84 V | -181.3 to +154.6 | 0.0 | 8.1 / 12.2 | 223 / 212 | 1.27 at T = 31, 0.63 within +-100 mV | 1416 |
| ss_105C_1v71 at -10 C, 0.84 V | -128.1 to +114.7 | 0.0 | 5.1 / 8.9 | 370 / 354 | 0.44 | 1022 |

The code is monotonic at every corner, and q holds every decision to the end of a 2 ns period at 500 MHz. The step is largest about T = 16 and falls towards both ends, where one side's units carry most of the head's current. It misses the 6 to 8 mV aimed at about the centre at tt, ss and ff.

### Trim under mismatch

A mismatch deck run by hand (rx_sa schematic with budget loads at tt and 0.87 V, the kit's mismatch models with fixed seeds 1 to 20, the banks written with mult so that each bank draws as its units together) searched every code's threshold to 0.25 mV with cal high and in use, from a low decision before each try. Taking the calibration as the highest code that decides one at zero input with cal high, the residual in use was at most 5.74 mV, with a mean of +1.17 mV and a sigma of 3.65 mV. The code was monotonic in every sample, with steps of 5.1 to 12.2 mV. The satrim bench on the extraction is the figure that the specification judges (the README and the datasheet).

## Attempts

Figures are decision rise / fall in ps, range at T = 0 and 31 in mV, and hysteresis at T = 16, at ss and -10 C, by hand with signoff's corner header and start-up file, unless given. Attempts 0 to 9 carry the architecture's budgets as loads, and from attempt 10 on the budgets of our own as well. Thresholds of attempts 1 and 9 come from a single-sided search at chosen codes, and attempts 6 and 7 from one transient at the expected threshold.

0. The circuit before this redesign with the loads: 452 / 441, -136.8 to +87.7 and 1.07 mV, 886 fJ (signoff sim). With the same loads tt gave 302 / 286, ss and 105 C 389 / 383 and ff 227 / 216.
1. Current trim on a shared trim tail with minimum drivers: the threshold went -33.5, -19.8, -21.2, -6.3 and +39.1 mV at T = 0, 8, 16, 24 and 31. The gates of the large banks fell by 0.3 V with the trim tail at each edge. Drivers scaled with the bank made it monotonic.
2. With scaled drivers: 445 / 463, -61.1 to +84.6 and 0.10 mV, 750 fJ. dip reached 1.2 V 70 ps after the edge instead of 135 ps, but the latch then took about 310 ps, so nothing was gained.
3. Latch variants on 2: a wider latch (12 um pairs, 30 um xtail2) 436 / 453, a smaller set inverter 434 / 439, low-threshold xin 433 / 450, xin at 1 um held no decision (68 mV of hysteresis), low-threshold latch PMOS 362 / 389.
4. Low-threshold latch PMOS with output devices resized: 370 / 349 at best.
5. Trim units on the pair's own tails, 4 um long to limit their current: the range turned over (+36 and -27 mV at T = 0 and 31) with 11 mV of hysteresis, because the channels of the long units on the loaded side act as a capacitive trim of the other sign.
6. No trim at all, as a reference: 361 / 340. The trim costs about 10 ps, because the units couple dip and din through the trim tail once they leave saturation.
7. Clock and latch sizes without trim: a ckb pull-down of 5 um gave 343 ps with 69 fF on ck; xtail2 at 12 um was 23 ps slower; latch NMOS at 11 um 16 ps slower and at 3.5 um 6 ps faster; 6 um tails and 4 um precharge with ckb at 6 and 4 um, xtail2 at 30 um and 4 um latch NMOS gave 326 / 307 with 52 fF on ck.
8. Low-threshold NMOS in the set and clear inverters: 284 / 307, but at ff set fell 70 ps before the latch output crossed vdd/2, so q moved before the decision. Not kept.
9. Trim reach against tail width: with 6 um tails and a 1.5 um trim tail -124 mV at T = 0 and beyond +300 mV from T = 30; with 3 um tails and 20 um pairs -100 to +158 mV, and -114 to +158 mV at tt and -120 to +160 mV at ff, so the reach holds over the corners.
10. The budgets for tailt (8 fF), set and clear (5 fF) and q and qb (4 fF) added to 9: no 1 mV decision held, with 2.7 mV of hysteresis (failures below). A 6 um precharge with 1.5 um set and clear PMOS gave 385 / 339 and 0.05 mV, and 1 to 1.5 um latch resets 391 to 396 ps.
11. set and clear at 3 fF and q and qb at 2 fF, ckb 8 and 4 um, xtail2 36 um, xqup 4 um, set and clear inverters 3 and 2 um: 360 / 341 with 3 um tails and 20 um pairs (-101 to +170 mV), 355 / 335 with 4 um tails (-81 to +120 mV with a 1 um trim tail).
12. The present sizes with a 1.15 um trim tail and one fixed unit a side: 354 / 336, -99.4 to +175.8 and 0.05 mV (signoff sim). A 1.25 um trim tail gave -108.9 mV and a threshold beyond +400 mV at T = 31.
13. A trim tail with a part gated by inp (5 um low-threshold in series with a 4 um ck switch), to make the reach follow the input level: the offset at T = 16 went to +10 mV, because the trim tail's fall kicked inp, and the reach fell to -43 to +83 mV. Not kept.
14. A 1.35 um trim tail to hold the reach at 0.95 V: -95.6 to +121.9 mV at 0.95 V, but at 0.84 V the threshold at T = 31 lay beyond +400 mV. Not kept.
15. The unit gates at 1.15 V from an ideal source, as a test of the step's growth: -92.7 to +129.7 mV at 0.84 V and -74.1 to +78.5 mV at 0.95 V. The growth at T = 31 eases when the units stay saturated longer, but the dependence on the input level stays.

16. A 1.35 um trim tail with fixed units a side to hold the reach at 0.95 V, which attempt 14 lost at code 31. The tail sets the total trim current, so fixed units only take a share of it: more of them lower the top of the range and leave code 0 nearly where it was. At ss and -10 C, code 0 and 31 in mV at 0.84 / 0.95 V: one fixed unit and 1.15 um -99.4 / +175.8 and -77.7 / +94.3; five on dip alone and 1.35 um -117.9 / +161.9 and -92.8 / +92.2; five with off twins on din -121.5 / +146.5 and -97.5 / +84.2 (the twins' junctions slow din and move the offset at T = 16 from -11.3 to -16.2 mV); three with twins -122.0 / +223.2 and -97.9 / +102.5, kept; four with twins and 1.40 um -127.5 / +200.0 and -102.8 / +98.7.

Attempts 17 to 19 were made against the hysteresis of the extraction, which comes from the held output (the sense amplifier layout notes). Figures are hysteresis and decision time by hand or by `signoff sim`, as given.

17. xqdn and xqbdn at 1 um instead of 2 um, on the extraction at ss and 105 C by hand: 0.15 mV instead of 0.40 mV, but the falling decision took 420 ps. Not kept.
18. xqdn and xqbdn gated by inverters of clear and set (1 um NMOS, 2 um PMOS), so that latp and latn see only the set and clear inverters: on the schematic with budget loads at ss and 105 C (signoff sim), 405 ps falling and 0.88 mV instead of 363 ps and 0.29 mV. Not kept.
19. A minimum MOS capacitor from each latch output to the opposite output (gate latp, source and drain q, and its mirror), which is on only while that output is low and evens out the load of xqdn and xqbdn: on the extraction by hand, 0.40 mV at ff and 0.95 V instead of 1.11 mV and 0.32 mV at tt and 0.95 V, but on the schematic with budget loads at ss and 105 C (signoff sim) 0.93 mV and 380 ps instead of 0.29 mV and 363 ps. The correction is larger than the effect there, and a smaller device than 0.42 um has no model. Not kept.

Attempts 20 to 24 were made against the trim's mismatch. In CI the satrim bench on the extraction left 2 of 20 samples above 12 mV (failures below). Figures are the threshold at T = 0 and 31 and the decision rise / fall at 0.84 V, from plain ngspice decks by hand with the kit's corner .lib section, signoff's start-up settings and the budget loads, searched to 0.2 mV at codes 0, 1, 2, 15, 16, 17, 30 and 31.

20. PMOS units from vdd with no head, 0.7 um long, and 1 or 2 um sinks: at ss and 105 C -298 mV to beyond +400 mV, with steps of 15 to 20 mV. Units 1.4 and 2 um long gave larger steps, not smaller, because an on unit's channel adds its gate capacitance to its output as well as its current.
21. The NMOS units of the shared tail at 1 and 2 um long, to run them further above threshold: 15 to 83 mV of hysteresis at ss and lost decisions, because the long units' gate capacitance on the trim tail holds the last decision. Not kept.
22. Minimum PMOS units under a head of 1, 0.5 and 0.42 / 0.5 um with 0.42 um sinks: -141 to +118, -133 to +109 and -130 to +106 mV at ss and 105 C, 371 / 365 ps, and under 0.6 mV of hysteresis. The head's width barely moves the step, because the units' conductance and the sinks set how far dip and din fall below it.
23. The sinks set the step and the decision time together. With a 1.5 um head and two fixed units on din: no sinks 388 / 380 ps at ss and 105 C, and -83 to +69 mV at ss and -10 C; 0.42 um sinks 364 / 351 ps with -107 to +98 mV at ss and -10 C; 1 um sinks -202 to +304 mV at ss and 105 C with 15 mV of hysteresis. Sinks of 0.7 and 1 um with longer units (0.2 to 0.3 um) stepped 12 to 15 mV about the centre, with up to 28 mV of hysteresis at code 31.
24. A 1.5 um head and 0.42 um sinks with one fixed unit on din and the half-step unit on din, on while cal is high (kept): -117.4 to +105.8 mV and 371 / 352 ps at ss and -10 C, 379 / 371 ps at ss and 105 C, steps of 5 to 11 mV with the largest about the centre. A mismatch deck at tt (the kit's mismatch models, fixed seeds 1 to 20, one threshold search a code in use and with cal high, the calibration taken as the highest code that decides one at zero input with cal high) gave a monotonic code in every sample.

## Devices for the drawing

Every device of spice/rx_sa.sp, with bulk at vss for NMOS and vdd for PMOS (the trim units too). Lengths and widths are in um. The trim units are m copies of a 0.42 / 0.15 um unit, to be drawn as unit fingers so that the banks keep their ratio, with the din bank the mirror of the dip bank.

| Device | Type | w | l | nf or m | Drain | Gate | Source |
|---|---|---|---|---|---|---|---|
| xckb_n | nfet_01v8 | 8 | 0.15 | nf 2 | ckb | ck | vss |
| xckb_p | pfet_01v8 | 4 | 0.15 | nf 2 | ckb | ck | vdd |
| xtail_p, xtail_n | nfet_01v8 | 4 | 0.15 | nf 2 | tailp, tailn | ck | vss |
| xpair_p | nfet_01v8_lvt | 20 | 0.15 | nf 4 | dip | inp | tailp |
| xpair_n | nfet_01v8_lvt | 20 | 0.15 | nf 4 | din | inn | tailn |
| xpre_p, xpre_n | pfet_01v8 | 6 | 0.15 | nf 2 | dip, din | ck | vdd |
| xeq | nfet_01v8 | 1 | 0.15 | 1 | tailp | ckb | tailn |
| xtK b_n, xtK d_n (K = 0 to 4) | nfet_01v8 | 0.42, 0.84, 1.68, 3.36, 6.72 | 0.15 | nf 1, 1, 1, 2, 4 | tKb, tKd | tK, tKb | vss |
| xtK b_p, xtK d_p (K = 0 to 4) | pfet_01v8 | 0.42, 0.84, 1.68, 3.36, 6.72 | 0.15 | nf 1, 1, 1, 2, 4 | tKb, tKd | tK, tKb | vdd |
| xhead | pfet_01v8 | 1.5 | 0.15 | 1 | headt | vss | vdd |
| xupK (K = 0 to 4) | pfet_01v8 | 0.42 | 0.15 | m 1, 2, 4, 8, 16 | dip | tKb | headt |
| xunK (K = 0 to 4) | pfet_01v8 | 0.42 | 0.15 | m 1, 2, 4, 8, 16 | din | tKd | headt |
| xunx | pfet_01v8 | 0.42 | 0.15 | 1 | din | vss | headt |
| xupx, xuph | pfet_01v8 | 0.42 | 0.15 | 1 each | dip | vdd | headt |
| xcalb_n | nfet_01v8 | 0.42 | 0.15 | 1 | calb | cal | vss |
| xcalb_p | pfet_01v8 | 0.42 | 0.15 | 1 | calb | cal | vdd |
| xunh | pfet_01v8 | 0.42 | 0.15 | 1 | din | calb | headt |
| xsink_p, xsink_n | nfet_01v8 | 0.42 | 0.15 | 1 | dip, din | ck | vss |
| xtail2 | pfet_01v8 | 36 | 0.15 | nf 4 | tail2 | ckb | vdd |
| xlat_pp | pfet_01v8_lvt | 8 | 0.35 | nf 2 | latp | latn | tail2 |
| xlat_pn | pfet_01v8_lvt | 8 | 0.35 | nf 2 | latn | latp | tail2 |
| xlat_np | nfet_01v8_lvt | 4 | 0.15 | 1 | latp | latn | vss |
| xlat_nn | nfet_01v8_lvt | 4 | 0.15 | 1 | latn | latp | vss |
| xin_p | nfet_01v8 | 2 | 0.15 | 1 | latp | dip | vss |
| xin_n | nfet_01v8 | 2 | 0.15 | 1 | latn | din | vss |
| xset_n | nfet_01v8 | 3 | 0.15 | nf 2 | set | latp | vss |
| xset_p | pfet_01v8 | 2 | 0.15 | 1 | set | latp | vdd |
| xclr_n | nfet_01v8 | 3 | 0.15 | nf 2 | clear | latn | vss |
| xclr_p | pfet_01v8 | 2 | 0.15 | 1 | clear | latn | vdd |
| xqup | pfet_01v8 | 4 | 0.15 | 1 | q | set | vdd |
| xqdn | nfet_01v8 | 2 | 0.15 | 1 | q | latn | vss |
| xqbup | pfet_01v8 | 4 | 0.15 | 1 | qb | clear | vdd |
| xqbdn | nfet_01v8 | 2 | 0.15 | 1 | qb | latp | vss |
| xkq_n | nfet_01v8 | 0.42 | 0.5 | 1 | q | qb | vss |
| xkq_p | pfet_01v8 | 0.42 | 0.5 | 1 | q | qb | vdd |
| xkqb_n | nfet_01v8 | 0.42 | 0.5 | 1 | qb | q | vss |
| xkqb_p | pfet_01v8 | 0.42 | 0.5 | 1 | qb | q | vdd |

The largest devices are xtail2 (36 um), the pair (2 x 20 um) and the trim drivers of bit 4 (4 x 6.72 um). The pair, the tails, the precharge pair, the sinks and both latch pairs are matched pairs, and the two trim banks share headt, with the head between them.

## Open items

- The extraction decides in 387 ps at ss, 13 ps inside the 400 ps row, and the PMOS trim added about 15 ps there.
- The fe_decision bench on the extracted front end finds 1.2 to 1.5 mV of hysteresis in both amplifiers at every corner, against 1 mV, where rx_sa's own extraction gives 0.24 to 0.68 mV.
- dip and din carry 12.71 and 12.60 fF of wiring against 12 fF, and headt 11.39 fF against 8 fF (the sense amplifier layout notes).
- The step is 6 to 13 mV, largest about T = 16, against the 6 to 8 mV aimed at.
- In the front end, calibration sees each threshold about 11 mV lower than use does at tt (the model's characterisation of the extraction), where the half-step unit alone gives about 5 mV. The rest comes with `tia` held by the equaliser, so the satrim residuals lie about 3 mV above zero on average (2.9 and 3.9 mV for SA a and b over 20 samples). A smaller half-step unit, or none, would centre them, and has not been tried.
- The 0.95 V inputs and the sa_trim steps on the extraction were not run.

## Failures met

**Trim units near threshold lost a step under mismatch.** Case: in CI the satrim bench on the extraction left 2 of 20 samples above 12 mV after calibration (sample 5 at 19.28 mV). A development run of the same samples found sample 14 at 13.2 mV, and sample 5's code stepping 27.9 mV from 23 to 24 with 2.9 mV for bit 0. Cause: the NMOS units shared a trim tail whose current put them near threshold, where a unit's current follows exp(-Vth / nUt) and the kit's mismatch of a minimum device moved it by about 97 % (one sigma, from the unit's own draws). Fix: minimum PMOS units in deep triode under a common head, and minimum clocked sinks (attempts 20 to 24).

**The held output's sag reached the latch through the wiring.** Case: the extraction held every 1 mV decision at ss and 105 C once the testbench's budget loads were dropped, but with 1.81 mV of hysteresis there, 1.81 mV at tt and 2.15 mV at ff. Cause: while the latch passes its common level, xqdn or xqbdn is on and the held output sags by about 250 mV, and the drawing ran q beside latp and the q jumper beside dip's, with qb mirrored (found by removing one group of wiring capacitors at a time, the sense amplifier layout notes). Fix: vdd and vss lines between q and latp and between latn and qb in the latch channel, and the q and qb jumpers and straps away from dip and din, which gave 0.39 mV at ss, 0.78 mV at tt and 0.88 mV at ff.

**Trim drivers of one size bent the code.** Case: with every trim gate driven by a minimum inverter, the threshold at T = 16 was -21 mV and T = 8 lay above T = 0 by less than the code steps (attempt 1). Cause: the trim tail falls by about 0.5 V at each edge and pulls the unit gates with it through their gate-source capacitance. A minimum driver held the one-unit bank and let the 16-unit bank fall by 0.3 V, so the larger banks lost current. Fix: each bit's two inverters are scaled with its bank.

**Long trim units acted as capacitors.** Case: trim units 4 um long with their sources on the pair's tails turned the range over (+36 mV at T = 0, -27 mV at T = 31) with 11 mV of hysteresis (attempt 5). Cause: an on unit's channel is a capacitor of about 15 fF on its preamp output, which outweighed its current. Fix: minimum units on their own trim tail, which sets their current.

**The latch outputs were not reset when set and clear carried wiring.** Case: with 5 fF on set and clear, no 1 mV decision was held at ss and -10 C, with 2.7 mV of hysteresis (attempt 10). Cause: the 4 um precharge brought dip back slowly, so xin released the winning latch output only 200 ps into the reset phase, and the 1 um PMOS of the clear inverter then left clear at 1.34 V at the next edge. Fix: 6 um precharge and 2 um PMOS in the set and clear inverters.

**Low-threshold set inverters switched before the latch decided.** Case: at ff set fell 70 ps before latp crossed vdd/2, and the falling decision slowed from 197 to 230 ps (attempt 8). Cause: the latch outputs pass together through about 0.75 V, above the threshold of a low-threshold NMOS. Fix: standard NMOS in the set and clear inverters.

**A trim tail gated from inp kicked the input.** Case: +10 mV at T = 16 with a 5 um low-threshold device from the trim tail, gated by inp (attempt 13). Cause: the trim tail falls at each edge and couples through that device's gate into inp, which the bench drives through 1 kohm, as ref is driven in the front end. Fix: not kept. The trim tail is gated by ck only.

## Earlier design

Until this redesign rx_sa carried a capacitive trim (32 PMOS gate units of 0.8 um length split between dip and din by the code, and a half-step unit on dip), a standard-threshold latch PMOS pair, 10 um preamp tails and 16 um pairs. Its schematic met the rows at every corner with 2 to 3 fF of wiring, and missed them at ss and -10 C once the budgets were added as loads (attempt 0).

### The first drawn amplifier

The first drawing (the sense amplifier layout notes) carries about 38 fF of wiring on dip and din, 32 to 34 fF on latp and latn, 36 fF on ck, 30 fF on ckb and 27 fF on q and qb. The schematic had been sized for 2 to 3 fF on these nets. On the extraction the precharge did not restore dip and din within the 500 ps reset phase, the amplifier did not hold a 1 mV decision at tt or ss, and the wiring diluted the trim. We resized the amplifier for the drawn wiring (wider precharge, pair, tails, latch and output devices, 1.2 um trim units and 3 um latch resets) and redrew it. The resized amplifier held its decisions in its own bench but left both amplifiers' outputs stuck high in the lane at tt, and rx_sa went back to its first sizes until this redesign.

The sa testbench was run on the extracted rx_sa with `signoff sim build/check_rx_sa.toml sa --corner NAME`, one process a corner, and at ss and -10 C with `--at temp=-10`. The scratch configuration has the three corners of the sign-off, with res and cap high at ss and low at ff. The schematic row comes from `signoff sim signoff/batwire.toml sa --corner tt_25C_1v80` at the new sizes.

| Corner | Decision rise / fall (ps) | Range, T = 0 and 31 (mV) | Offset at T = 16 (mV) | Hysteresis (mV) | Energy (fJ) | CPU (s) |
|---|---|---|---|---|---|---|
| tt_25C_1v80, extracted | 428 / 407 | -194.3 to +108.9 | -2.3 | 0.15 | 1797 | 121 |
| ss_105C_1v71, extracted | 582 / 531 | -173.4 to +99.9 | -2.3 | 1.5 | 1687 | 119 |
| ff_m10C_1v89, extracted | 324 / 311 | -256.0 to +138.0 | -3.4 | 0.24 | 1993 | 115 |
| ss_105C_1v71 at -10 C, extracted | not held (1000) | -129.4 to +75.8 | -1.4 | 2.7 | 1492 | 121 |
| tt_25C_1v80, schematic | 240 / 225 | -239.6 to +131.9 | +5.2 | 0.15 | 1133 | 49 for two runs |

### Failures met with the capacitive trim

**The drawn latch kept its last decision at ss and 105 C.** Case: with the wider latch and xtail2 of the resized drawing the hysteresis at ss was 41.7 mV. Cause: after a decision tail2 floats near 0.8 V and leaks through the cross-coupled PMOS into the winning latch output, which xin_p alone held 50 mV up through the reset phase, with set at 1.3 V. Fix: xrst_p and xrst_n (3 um, gate ckb) clear both outputs while ck is low, which brought the hysteresis to 1.5 mV.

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

#### The PMOS-input design

These failures belong to the PMOS-input design that this one replaced. Its pair needed the input common mode near 0.6 V, and at the real common mode it resolved 1 mV in 408 ps at ss and 105 C and in 514 ps at ss and -10 C.

**The latch decided before the preamp.** A latch stage with a clocked NMOS tail and PMOS devices gated by the preamp outputs turned on while those outputs were still at ground, so it settled on whichever side the previous decision favoured. A precharged latch whose NMOS pull-downs were gated by the preamp outputs replaced it.

**The output latch added 11 mV of hysteresis.** A NAND SR latch driven straight from the latch outputs loaded them differently depending on q. Driving q and qb with a PMOS from one latch output and an NMOS from the inverse of the other, with a weak keeper, made the load independent of q. The present output latch keeps this structure.

**An incomplete reset gave up to 180 mV of hysteresis.** With 0.84 um reset devices on the preamp outputs, they were still high 300 ps into the reset phase. A weaker reset also looks faster, because the next evaluation starts partly charged, but it leaves exactly this memory.

**Trim bit 4 was non-monotonic.** A minimum inverter drove the 8 fF of bit 4, and its gate node bounced while the preamp output moved. Each bit now has two equal inverters scaled with its bank, one for each node, which the present design keeps.
