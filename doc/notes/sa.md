# Sense amplifier design notes

rx_sa is a double-tail sense amplifier with a PMOS input preamp, a precharged latch stage and an output latch that holds q through the reset phase. The preamp outputs (dip, din) are reset to ground while ck is low and ramp up when ck rises. The side whose input is lower ramps faster, and its NMOS pull-down in the latch stage releases that latch output first. Trim is capacitive. Binary-weighted NMOS gate capacitors load dip and din, and every code keeps 32 units switched on across the two nodes, so the threshold moves linearly with the code.

In rx_frontend, ref goes to inp and the TIA output to inn, because the TIA inverts. qa is then high for a one on the pad.

## Measured

The sa_trim testbench holds inp at the rx_ref level of each corner and moves inn, each through 1 kohm, as ref and the TIA output drive rx_frontend. ck runs at 1 GHz with 40 ps edges through 100 ohm, and q and qb carry 5 fF. Each threshold is the second decision of a transient, averaged over a first decision of either sign, and found by bisection to 0.05 mV. The decision time runs from ck crossing vdd/2 to q crossing vdd/2, with inp - inn 1 mV beyond the threshold at T = 16 and the opposite decision before it. At 500 MHz the threshold is searched again at that rate. Energy is the supply charge per decision at 1 GHz.

| Corner | Step (mV), mean / min / max | Range (mV) | Decision rise / fall (ps) | At 500 MHz (ps) | Energy (fJ) |
|---|---|---|---|---|---|
| tt, 1.80 V, 25 C, inp 0.88 V | 7.47 / 6.69 / 8.64 | -112 to +120 | 321 / 307 | 335 / 312 | 1041 |
| ss, 1.71 V, 105 C, inp 0.93 V | 5.91 / 5.30 / 6.71 | -89 to +94 | 400 / 408 | 424 / 418 | 922 |
| ff, 1.89 V, -10 C, inp 0.86 V | 9.65 / 8.64 / 11.28 | -145 to +154 | 290 / 232 | 365 / 239 | 1226 |
| ss, 1.71 V, -10 C, inp 0.93 V | 6.03 / 3.81 / 19.63 | -124 to +63 | 514 / 469 | 499 / 492 | 774 |

The threshold at T = 16 is within 0.7 mV of zero at every corner, and it moves by less than 0.4 mV between 1 GHz and 500 MHz. The code is monotonic at every corner.

The step scales with the overdrive of the input pair, which the tail switch ties to vdd minus the common mode. It therefore spreads by a factor of 1.6 from ss to ff, and no unit size holds it within 6 to 8 mV at all three corners. We sized the unit for a range near 90 mV each way at ss and 105 C. Steps above 8 mV at tt and ff only coarsen the vertical centring, and a step of 11 mV still leaves a quantisation error under 6 mV.

At ss and 105 C the block misses its budget by a small margin. The 1 mV decision takes 408 ps against 400 ps and the negative range is 89 mV against 90 mV. The crossed corner ss at -10 C is further out (514 ps and +63 mV), because the pair has even less overdrive there. Its steps reach 20 mV below T = 7, where inn rises past 1 V and its device nearly turns off.

## Failures met

**The latch decided before the preamp.** Our first latch stage was the mirror of the usual double-tail second stage, with a clocked NMOS tail and PMOS devices gated by dip and din holding both outputs high. The tail turned on while dip and din were still at ground, so the latch fought its own holding devices and settled on whichever side the previous decision favoured. We replaced it with a precharged latch whose NMOS pull-downs are gated by dip and din, so it draws no current until the preamp outputs pass the NMOS threshold.

**The output latch added 11 mV of hysteresis.** A NAND SR latch driven straight from latp and latn loads the two nodes differently depending on q, because one NAND input device has its channel on and the other does not. We measured 9 mV and -2 mV thresholds after a low and a high decision. The fix drives q with a PMOS gated by latn and an NMOS gated by the inverse of latp (and qb the same way), with a weak keeper. Both latch outputs are high while the latch decides, so their load no longer depends on q. Hysteresis is now at most 0.1 mV at tt.

**An incomplete reset gave up to 180 mV of hysteresis.** With 0.84 um reset devices on dip and din and 1 um precharge devices, the preamp outputs were still high 300 ps into the reset phase. The latch stage kept pulling down against the precharge, and the outputs had not recovered by the next rising edge. We widened the reset devices to 2 um and the precharge devices to 3 um. A weaker reset also looks faster, because dip and din start the next evaluation partly charged, but it leaves exactly this memory, so we do not use it.

**Trim bit 4 was non-monotonic.** Going from T = 15 to T = 16 lowered the threshold by 3 mV instead of raising it by 6 mV. The dip bank was driven by a minimum inverter, and the 8 fF of bit 4 bounced its gate node while dip ramped, which shrank that bank's effective capacitance. Each bit now has two equal inverters scaled with its bank, one for each node.

**Decision time at ss was 520 ps for 1 mV.** The preamp ramp was slow and the latch regenerated from a deep common-mode droop, because regular-threshold devices at ss and 105 C need a large overdrive. We made the latch inputs low-threshold, widened the latch NMOS, widened the pair, and changed the preamp tail from a 0.35 um low-threshold device to a 0.15 um regular one. The shorter tail has about half the gate capacitance on ckb and switches on faster. The low-threshold latch PMOS we also tried was slower, because of its longer minimum length.

**The pair ran short of overdrive at the real common mode.** We first characterised the block with both inputs at 0.8 V, where it resolved 1 mV in 388 ps at ss. rx_ref sits at 0.93 V at ss, and there the same design took 424 ps. We widened the tail from 32 to 48 um and its clock inverter with it, which gave 408 ps. The tail drop is no longer the main loss, and the pair's own threshold at ss sets the rest.
