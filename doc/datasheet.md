# batwire datasheet

batwire is the write-direction data slice of a DRAM interface whose DRAM stack sits beside the memory controller on a silicon interposer. It carries 16 DQ bits and two forwarded strobes (DQS, one per byte) at 2 Gb/s DDR, and at 1 Gb/s in its half-speed mode, in SKY130 at 1.8 V ±5 % over −10 to 105 °C. Every DQ bit and strobe has the same capacitive-resistive driver, a 169 fF `cap_mim_m3_1` in parallel with an `nfet_01v8_lvt` series resistor of about 1.09 kΩ, and the same self-biased TIA at the far end. On the base die two double-tail sense amplifiers with 5-bit trim sample each bit on the two edges of its own delayed strobe, and the strobe passes a limiter and a 6-bit delay line first. Synthesisable logic on both dies calibrates the sense amplifiers, centres every bit in time and in voltage, frames the 16 bits into whole words and keeps one code set per rate.

![Block diagram of one lane](block_diagram.png)

The block diagram shows one DQ bit with its strobe. It is drawn by batwire/diagram.py (`make plots`). Every pad also carries the parked blocks of the read direction (a tri-stated tx_driver at the base die and a powered-down rx_tia at the controller), so that the read direction will add no load later.

## Sources of the figures

Unless a table says otherwise, every figure comes from the CI run of commit ec75fa1 (`signoff run` on signoff/batwire.toml and signoff/rx_frontend.toml in a fresh clone). Its circuits equal those of the CI run of commit bb51427. We mark each figure with its source:

- **extracted** figures come from benches that simulate Magic's extraction of the drawn rx_frontend (capacitance only), with every other block as a schematic with junction areas and estimated wire loads.
- **schematic** figures come from block benches on the schematics.
- **model** figures come from the link model, characterised at that corner from the blocks (with the extracted front end, whose two drawn sense amplifiers give the threshold tables), and from the RTL trained on that model in Icarus.

signoff's own table says "on the schematic" for every row of signoff/batwire.toml, because most cells in that configuration are schematics. A transistor lane run compares 136 bits of PRBS7, and ngspice's devices make no noise in transient, so it proves no low error rate. Error rates from the model are estimates, and each states the noise and jitter that it assumes.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.8 V ±5 % (1.71 to 1.89 V), one supply for every block |
| Temperature | −10 to 105 °C |
| Data rate | 2 Gb/s DDR, or 1 Gb/s with every clock halved |
| Corners run in CI | tt_25C_1v80, ss_105C_1v71 (high R and C, route scale 1.1), ff_m10C_1v89 (low R and C, route scale 0.9) |
| Crossed corners run outside CI | ss at −10 °C and 1.71 V, ff at 105 °C and 1.71 V, ss with low R and C, ff with high R and C (`make crossed`, schematic) |
| Channel | the project's RC ladder of 1 mm route on each die and 4 mm of interposer with 150 fF of bump and ESD at each end, 2.5 dB of insertion loss at 1 GHz between 50 Ω ports, 15 % of the ground capacitance to each neighbour |

![Channel insertion loss](channel_loss.png)

The channel's insertion loss at the three corners is drawn by batwire/channel.py (`make plots`) from the ladder itself. The channel bench (an ngspice .ac of the same ladder) gives 2.50 dB at 1 GHz at tt, against 2.45 to 2.55 dB.

### Clocks

| Clock | 2 Gb/s | 1 Gb/s | Source |
|---|---|---|---|
| `ck1g` (last mux stage) and `ckq` (DQS launch, in quadrature) | 1 GHz | 500 MHz | controller |
| `ck500` | 500 MHz | 250 MHz | controller |
| `tx_clk` (`ck250`, TX word clock) | 250 MHz | 125 MHz | controller |
| `tx_uclk` (TX user clock) | 125 MHz | 62.5 MHz | controller, rising with every second `tx_clk` edge |
| `rclk` (RX logic clock) | 250 MHz | 125 MHz | divided from the forwarded command clock, locked in frequency to `tx_clk` at an arbitrary phase |
| DQS, and `cka` and `ckb` of each bit | 1 GHz | 500 MHz | forwarded strobe, delayed by the bit's rx_dline |
| `ck2`, `ck4` (`wclk`) of each bit | 500 MHz, 250 MHz | 250 MHz, 125 MHz | the bit's rx_div |

A word clock is one period of `tx_clk`, 4 ns at 2 Gb/s and 8 ns at 1 Gb/s.

## Ports

### Analog blocks

Each block is one hand-written subcircuit in spice/, and every block also has `vdd` and `vss`. Buses are written bit by bit.

| Block | Ports | Function |
|---|---|---|
| mux2 | d0 d1 ck out | 2:1 mux, d1 retimed by a half-cycle latch. The strobe's mux2 has its inputs tied to 1 and 0 and runs on `ckq`. |
| mux8 | d0..d7 ck250 ck500 ck1g out | seven mux2 in three stages |
| tx_driver | in oe pad | tapered inverter chain with a tri-state last stage, then Cc (169 fF MIM, 9 × 9 µm) in parallel with Rs (`nfet_01v8_lvt`, w = 3 µm, l = 0.5 µm, about 1.09 kΩ in triode) to the pad. The pair was chosen by the Cc and Rs sweep (`make sweep`, runs/sweep/table.md). |
| rx_tia | in out en | self-biased inverter with NMOS feedback, off when `en` is low |
| rx_ref | ref en | quarter-scale copy of the TIA, fed by half-strength copies of Rs from `vdd` and `vss`, so that `ref` sits at the midpoint of the long-run levels |
| rx_sa | inp inn ck cal t0..t4 q qb | double-tail sense amplifier with an NMOS input pair, a 5-bit current trim of minimum PMOS units under a common head (code 16 at mid-range, a higher code raises the threshold, half a step lower while `cal` is high) and an SR latch that holds q for a whole strobe period |
| rx_frontend | pad cal en cka ckb ta0..ta4 tb0..tb4 qa qb | rx_tia, rx_ref, two rx_sa on `tia` and `ref` with nothing in series, and an equaliser that joins `tia` to `ref` while `cal` is high, when the TIA is released. This block is drawn. |
| rx_limiter | in en out | AC-coupled self-biased inverter slicer that slices the strobe at its own mean, with an output stage for the byte's eight rx_dline inputs and its wire. A `hold` input that parks the output low is being added with idle and wake. |
| rx_dline | in code0..code5 half out outb | 32 loaded inverter stages with switched MIM units, `out` to `cka` and `outb` to `ckb`. `half` switches in a second bank for the 1 Gb/s range. |
| rx_div | ck rst ck2 ck4 | divide by 2 and 4 of the delayed strobe, held low while `rst` is high |
| rx_demux | qa qb cka ck2 ck4 d0..d7 | retimes qa into qb's phase on `cka`, then two 1:4 latch demultiplexers |

### Transmit logic (bw_tx)

| Port | Width | Direction | Meaning |
|---|---|---|---|
| `tx_clk` | 1 | in | word clock |
| `tx_uclk` | 1 | in | user clock |
| `rst_n` | 1 | in | reset, synchronous to `tx_clk` |
| `sb_mode` | 3 | in | request from the sideband: 0 user data, 1 PRBS7, 2 framing pattern, 3 DQ low, 4 park, 5 wake, 6 rate switch |
| `user_data` | 256 | in | DQ bit i at [16i+15:16i], bit 16i sent first |
| `tx_word` | 128 | out | DQ bit i at [8i+7:8i] to that bit's mux8, bit 8i sent first |
| `dqs_en` | 1 | out | DQS toggles with this word, low from the end of the postamble to the preamble |
| `user_valid` | 1 | out | `tx_word` carries user data |
| `parked` | 1 | out | DQS has stopped, so the controller may stop the clocks for a rate switch |

Each DQ bit has its own PRBS7 (x^7 + x^6 + 1) generator, and neighbours start 39 steps apart along the sequence. The framing pattern is 0xE5446DD4, sent from bit 0.

### Receive logic (bw_rx)

| Port | Width | Direction | Meaning |
|---|---|---|---|
| `rclk` | 1 | in | RX logic clock |
| `rst_n` | 1 | in | reset, synchronous to `rclk` |
| `wclk` | 16 | in | each bit's `ck4` from its rx_div |
| `rx_word` | 128 | in | bit i at [8i+7:8i] from its rx_demux, captured on the rising edge of `wclk[i]` |
| `dly_code`, `dly_half` | 96, 16 | out | each bit's rx_dline code (bit i at [6i+5:6i]) and `half` |
| `trim_a`, `trim_b` | 80, 80 | out | each bit's trims for ta0..ta4 and tb0..tb4 (bit i at [5i+4:5i]) |
| `cal` | 1 | out | to every rx_frontend |
| `fe_en` | 1 | out | to every rx_frontend, the strobe TIAs and the limiters |
| `div_rst` | 1 | out | to every rx_div |
| `hold` | 1 | out | to every rx_limiter, holds cka low while DQS is parked |
| `sb_mode` | 3 | out | request to the TX over the sideband (4 word clocks of latency) |
| `rx_data`, `rx_valid` | 128, 1 | out | framed words on `rclk`, valid once all 16 bits are aligned |
| `reg_addr`, `reg_write`, `reg_wdata` | 8, 1, 32 | in | register port on `rclk` |
| `reg_rdata` | 32 | out | combinational read of `reg_addr` |

Every output of bw_rx except `reg_rdata` comes from a register on `rclk`. Each bit's words cross from its own `wclk` into `rclk` through a 4-word FIFO with Gray pointers.

## Registers

| Address | Register | Fields |
|---|---|---|
| 0x00 | CTRL (rw) | [0] start (reads 0), [1] rate (1 for 1 Gb/s), [2] idle, [3] wake, [4] override, [5] check |
| 0x01 | STATUS (ro) | [0] done, [1] fail, [7:4] step, [11:8] fail code, [15:12] failing bit, [16] failing side (1 for SA b), [17] a vertical limit was clipped |
| 0x20 + 16 × rate + bit | CODES (rw) | [5:0] delay code, [6] half, [11:7] trim a, [16:12] trim b, [19:17] slip, [21:20] FIFO offset, [22] clipped (ro) |
| 0x40 + bit | ERRORS (ro, a write clears) | [15:0] PRBS7 errors of the whole stream, saturating |

With override set and no training running, CODES of the selected rate drive the pins. With check set, the TX is asked for PRBS7 and ERRORS count from 16 word clocks after the request. CTRL.idle parks a trained link and reads 1 until a wake, CTRL.wake (reads 0) wakes a parked link, and a write of a new rate while trained starts a rate switch (section Idle, wake and rate switch).

| Fail code | Meaning |
|---|---|
| 1 | offset beyond the trim range, with the failing bit and side |
| 2 | no strobe, because a FIFO has no word by the start time-out or a bit delivers none in a measurement outside the 2 Gb/s rescan |
| 3 | no window bounded by errors on both sides, even after the rescan, or a window narrowed to one code that does not frame |
| 4 | a starting trim that errs where no rescan follows |
| 5 | framing pattern not found, or a bit's framed words still not aligned after one correction |
| 6 | time-out of the step in the step field |

## Training

Writing CTRL with start set trains the rate written with it. The sequencer runs on `rclk`, checks every bit with a self-synchronous PRBS7 check (a bit must equal the sum of the bits 6 and 7 before it, and seven zeros in a row also count as an error), and trains all 16 bits and all 32 sense amplifiers at once. After every change of code, `half` or trim it discards 8 word clocks, the longest latency of the strobe path, demultiplexer, FIFO and checker, and then counts errors over 8 word clocks.

| Step | What happens | Word clocks |
|---|---|---|
| 1 start | front end on, dividers held for 16 cycles, then wait until every FIFO has a word | 22 |
| 2 offset calibration | `cal` high and DQ low, each trim found MSB first from 16 decisions by majority, then a check at the final code. An SA still at code 0 or 31 on the wrong side fails (code 1). | 78 |
| 3 coarse timing | PRBS7 at codes 0, 4, ... 60. The candidate is the longest run of error-free codes with errors on both sides. | 280 |
| 4 vertical centring | at the candidate's centre, both error-free limits of each trim by successive approximation, then their centre. A limit beyond the range is clipped and flagged. | 196 |
| 5 fine timing | every code from 4 below to 4 above the candidate, and the centre of the widest window bounded by errors | up to 1096 |
| 6 rescan | steps 3 to 5 again with `half` set, only for bits left without a window at 2 Gb/s. A code at which a bit receives fewer than half its words counts as an error and ends that bit's coarse scan, and the FIFOs restart before the next measurement. | up to 1573 |
| 7 framing | first the span check: each window framed at its quarter points, and a window whose two points frame at different shifts is split at the band that bisection finds, its wider part kept and checked again. Then the framing pattern, bit slip and FIFO read offset of each bit at its centre, and a check of the words on `rx_data` over one pattern period: a bit that delivers another pattern word than the rest has its offset corrected by the difference once, so that all 16 deliver whole, aligned words | 256, 8 more for a correction, and up to 581 more for each split |
| 8 store | CODES of the rate written | 9 |

At 1 Gb/s `half` is set from the start and there is no rescan. With `half` set one code moves the strobe 32 to 41 ps at ff and 105 °C, more than the band in which a quiet strobe shows errors between two eyes, so an error-free window can hold two eyes. The span check finds the band by the shift at which the pattern arrives, which moves by one bit from one eye to the next. The rescan runs `half` with the 1 GHz strobe, which rx_dline loses above some code (Delay line below), so the top codes act as one more error band and the window is taken below them. Every step has a time-out of about twice its longest count on `rclk` (256 cycles for steps 1, 2 and 7, the last from the start of each framing, 512 for steps 3 and 4, 2048 for step 5, 4095 for the rescan and 16 for the store).

![Training trace](training_trace.png)

The trace is case `delay_0` of the logic bench, the RTL on the link model with the typical corner's data and its strobe survival, from a run by hand on commit 79768b2 (`python3 -m batwire.logicbench FOLDER --only delay_0 --trace doc/training_trace.png`). 2 Gb/s training ends at 9.57 µs and 1 Gb/s at 24.66 µs, including the user-data check and the register reads between the rates. Seven bits go to the 2 Gb/s rescan. Their coarse scans stop at code 48, the first code at which the line loses the 1 GHz strobe at tt, and they store `half` codes 14 to 16. The short steps in framing are the span check's probes at the quarter points, and no window is split in this run.

| Training of both rates from reset (model and RTL, CI run of commit f39372a) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Time (µs) | 22.71 | 17.64 | 21.69 | at most 40 |
| Bit 0 codes at 2 Gb/s (delay, half, trim a, trim b) | 14, 1, 18, 17 | 28, 0, 17, 17 | 18, 1, 17, 17 | |
| Bit 0 codes at 1 Gb/s | 25, 1, 17, 17 | 8, 1, 17, 18 | 18, 1, 17, 17 | |

The model bench trains with the corner's input noise (0.48, 0.60 and 0.45 mV rms) and strobe jitter (24.8, 35.9 and 15.5 ps rms), and with the strobe survival that its own characterisation measures at the corner. The span check adds 168 word clocks to each rate when no window is split, 2.0 µs for both rates, and the alignment check 7 more (15 with a corrected offset). The time also moves with the noise draws. Scratch runs on the corner data of the CI run of commit 79768b2, before the alignment check, with link seeds 2 to 4 gave 21.7 to 24.5 µs at tt and 17.6 to 18.9 µs at ss. By count of the longest scans with every extra pass falling together and no window split the time could reach 49.0 µs, so the measured runs are the figure, and that bound is kept in signoff/pending.

## Idle, wake and rate switch

A trained link parks between bursts with every code held and wakes on the stored codes of its rate without a training. Every sequence starts from a write of CTRL on `rclk`, and the RX logic tells the TX over the sideband.

- **Idle.** A write of CTRL.idle while trained parks the link. The TX finishes the word in hand and sends a postamble of 4 words (32 UI) of DQ low with DQS running, so that the last user word reaches `rx_data`, then drives DQ and DQS low (never tri-stated) and raises `parked`. The RX then drops `rx_valid`, raises the limiters' `hold` and `div_rst`, resets the FIFOs and turns the front end off. STATUS shows step 10 during the postamble and step 11 while parked.
- **Wake.** A write of CTRL.wake while parked wakes the link at the rate in CTRL. The RX turns the front end on with `hold` high and sends the wake request, the TX sends an 8-word preamble of DQ low with DQS running that ends in the wake word 0x4B, and `hold` falls 0.94 to 1.94 word clocks before the preamble's first DQS edge, which starts every divider. Each bit finds the wake word at all eight slips at once and takes its slip and FIFO offset from it, so all 16 bits deliver the first user word in the same cycle. A bit without a match within 64 word clocks, or a spread over 3 word clocks, fails with code 5 in step 12.
- **Rate switch.** A write of CTRL with the other rate while trained runs the same postamble. The controller stops every clock at the first `rclk` edge after the `tx_clk` edge that sees `parked`, and starts them at the other rate. The RX loads the stored codes of the new rate (`half` set at 1 Gb/s), and the same preamble and wake match follow. The front end stays on.

The front end settles within 2 mV of its final level in 2.92, 4.43 and 1.79 ns at tt, ss and ff after `en` rises (extracted rx_frontend, one transient a corner in the model's characterisation), and the logic waits 2 word clocks (WAKE_SETTLE), which the sideband's own latency already covers. The limiter's `hold` keeps cka low while DQS is parked. The strobe_park testbench runs the whole strobe path on the schematic with the byte load at every corner, parked for 32 ns with `en` high, and shows no cka edge while parked or at the release of `hold`. The preamble's cka edges follow their DQS edges within 20 ps of duty-cycle error from the period given below, against 16 periods before the wake word.

| strobe_park (schematic, CI run of commit adcd597) | tt | ss | ff | Limit |
|---|---|---|---|---|
| cka edges while parked, 2 Gb/s / 1 Gb/s | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| First clean preamble period, 2 Gb/s / 1 Gb/s | 7 / 3 | 11 / 5 | 4 / 2 | at most 16 |
| Duty-cycle error at the end of the preamble, 2 Gb/s (ps) | -6.81 | -11.10 | -1.54 | |

The counts below run from the `rclk` edge that takes the CTRL write to the `rclk` edge at which `rx_data` first holds, on all 16 bits, a user word sent after the preamble, followed by the next 7 in order. They are in word clocks of the rate woken at, with a switch's stopped clocks counted at their length. The per-rate figures come from the model bench's code (RTL on the link model, `rclk` at phase 0) run by hand on the corner data of the CI run of commit ec75fa1 with each corner's front-end settling added. The model bench in the CI run of commit adcd597, on its own characterisation at each corner (`wake_settle` 2.78, 4.73 and 1.71 ns), printed the worse rate and direction: `wake_word_clocks` 22, 21 and 21 and `switch_word_clocks` 44.5, 43.5 and 43.5 at tt, ss and ff, the same figures. No user word sent before an idle or a switch was lost at any corner (`words_lost_idle` and `words_lost_switch` 0).

| Model | tt | ss | ff | Limit |
|---|---|---|---|---|
| Wake from idle, 2 Gb/s / 1 Gb/s (word clocks) | 22 / 21 | 21 / 21 | 21 / 21 | at most 32 |
| Rate switch, 2 to 1 Gb/s (word clocks) | 25.5 | 25.5 | 25.5 | at most 32 |
| Rate switch, 1 to 2 Gb/s (word clocks) | 44.5 (missed) | 43.5 (missed) | 43.5 (missed) | at most 32 |

The switch from 1 to 2 Gb/s misses the specification's 32 word clocks. Counted in 2 Gb/s word clocks, the 1 Gb/s sideband, postamble and drain before the clock stop already cost about 16, and the 8-word preamble with the path from the wake word to `rx_data` about 16 more. The attempts are listed under Not met.

## Results

### Transistor lane

The lane is one DQ bit with its two neighbours (each on its own PRBS7 with its own TIA load) and its strobe, through pads and channel, with seven more rx_dline inputs and the byte wire on the limiter. It runs on the codes that the logic found for bit 0 on the model at the same corner. The table is from `signoff sim signoff/batwire.toml lane` on commit d802f29, one process a corner.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors, both neighbours switching | 0 in 136 | 0 in 136 | 0 in 136 | 0 at every corner | extracted |
| Neighbour transitions during the compared bits | 134 | 134 | 134 | at least 100 | extracted |
| Eye height at the SA input at the trained strobe, worse SA (mV) | 159.6 | 155.1 | 182.0 | at least 80 at ss | extracted |
| Eye height at SA a / SA b (mV) | 159.6 / 168.8 | 177.5 / 155.1 | 186.3 / 182.0 | | extracted |
| Eye centre from `ref` at the worse SA (mV) | 7.6 | 2.5 | 8.3 | | extracted |
| Model eye height at the same strobe, worse SA (mV) | 164.3 | 155.9 | 185.7 | | model |
| Model eye height against the lane's (%) | 2.9 | 0.5 | 2.0 | at most 20 | model and extracted |
| Strobe duty-cycle error at `cka` (ps) | 1.2 | −13.5 | 8.7 | under 20 (block budget) | extracted |
| Codes of bit 0 (delay, half, trim a, trim b) | 14, 1, 18, 17 | 28, 0, 17, 17 | 18, 1, 17, 17 | | model and RTL |
| Energy, one bit with its strobe path (pJ/bit) | 6.94 | 5.55 | 9.72 | at most 10 at tt | extracted |
| of which DQ driver | 0.23 | 0.21 | 0.27 | | extracted |
| of which DQ front end, SAs and demultiplexer | 3.11 | 2.45 | 4.59 | | extracted |
| of which DQS driver | 0.44 | 0.41 | 0.49 | | extracted |
| of which DQS front end, limiter, delay line and divider | 3.17 | 2.48 | 4.38 | | extracted |

Each energy part is measured from its own supply over the compared bits. The TIAs draw 1.67 mA each at tt, because the slow and cold crossing (ss, −10 °C, 1.71 V) needs 0.86 mA and an input resistance under 100 Ω, so the energy misses our own budget of 6 pJ/bit at tt and passes 10 pJ/bit at ff. The limit of 10 pJ/bit is set at tt and holds there. At the crossings (runs/crossed/) the lane on the extraction is error-free at ss, −10 °C, 1.71 V with a 155.5 mV eye and at ff, 105 °C, 1.71 V with 132 mV, and the duty-cycle error at `cka` is −38.8 ps at the first of them.

![Eye at tt](eye_tt_extracted.png)
![Eye at ss](eye_ss_extracted.png)
![Eye at ff](eye_ff_extracted.png)

The eyes at tt, ss and ff (top to bottom) are the lane bench's own eye.png from the runs of commit d802f29 above, on the extracted front end, with each trace centred on its own strobe edge, reduced to a palette of 64 colours.

### Link model

| Figure (model, CI run of commit ec75fa1) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Isolated bit after 256 identical bits, errors | 0 | 0 | 0 | 0 at ss |
| Worst margin of the isolated bit, 16 bits, both polarities (mV) | 123.5 | 111.3 | 126.5 | |
| Eye width at 2 Gb/s, worst bit (UI) | 0.177 (bit 10) | 0 (bit 0) | 0.515 (bit 7) | at least 0.7 (stretch) |
| Strobe jitter assumed for the eye width (ps rms) | 26.6 | 35.3 | 15.1 | |
| Errors at 1 Gb/s on stored codes | 0 in 10^6 | 0 in 10^6 | 0 in 10^6 | 0 (stretch) |

The isolated bit is taken without noise or jitter. The other rows assume the input noise from the receiver's .noise at that corner and a strobe jitter made of 10 mV rms of supply noise through the strobe path's supply sensitivity and 5 ps rms for the rest. The eye width takes 7 sigma of noise and jitter from each side of the worst bit's open span. Nothing tracks the 1.3 to 3.5 ns of the strobe path against the data path, so the supply noise dominates that jitter. The supply sensitivity is measured without `half`, and bit 0 trained with `half` set at 2 Gb/s at tt and ff, where the line is longer, so the jitter assumed there is likely low.

![Bathtubs at tt](bathtub_tt.png)
![Bathtubs at ss](bathtub_ss.png)
![Bathtubs at ff](bathtub_ff.png)

batwire/bathtub.py draws these bathtubs of bit 0 on its stored 2 Gb/s codes, from the corner data of the CI run of commit ec75fa1 (`make plots` draws them from the model runs in build/signoff). The left plot moves both strobe edges together and gives the BER from each sampled bit's own margin with the input noise, averaged over a Gaussian strobe jitter. The right plot moves each SA's threshold at the stored strobe. Each scan covers two PRBS7 periods (254 bits). Because it counts the bits that fail at each shift, rather than taking the worst bit, its timing opening is wider than the model's eye-width row.

| Figure (model, bit 0, BER 10^−12) | tt | ss | ff |
|---|---|---|---|
| Strobe jitter assumed (ps rms) | 21.9 | 35.3 | 14.9 |
| Timing opening with jitter (UI) | 0.357 | closed (2 × 10^−9 at the stored code) | 0.553 |
| Timing opening with the input noise alone (UI) | 0.921 | 0.778 | 0.940 |
| Threshold opening of SA a / SA b (mV) | 144.1 / 143.8 | closed / closed | 177.3 / 176.9 |
| Trim codes inside the threshold opening, SA a / SA b | 13 to 22 / 13 to 22 | none | 12 to 23 / 12 to 23 |
| Strobe shift after 20 °C of drift on stored codes (ps) | 12.4 | 4.9 | 19.8 |
| Worst margin after that drift, noise-free (mV) | 76.0 | 72.6 | 85.1 |

### Delay line

| Figure (schematic, dline bench) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Largest step (ps) | 16.5 | 24.6 | 11.5 | at most 30 at ss |
| Smallest step (ps) | 10.8 | 14.7 | 6.9 | at least 0 (monotonic) |
| Range, code 0 to 63 (ps) | 829 | 1250 | 584 | at least 500 at ff |
| Delay at code 0, rising edge (ps) | 1671 | 2213 | 1313 | |
| Range with `half` (ps) | 3156 | 4842 | 2133 | at least 2000 at ff (project row) |
| Largest step with `half` (ps) | 67 | 104 | 44 | |
| Codes with `half` that lose a 500 MHz strobe | 0 | 0 | 0 | 0 (project row) |
| First code with `half` that loses a 1 GHz strobe (survival bench, commit fbb33e3) | 48 (42 at 1.71 V) | 28 | none (none at 1.71 V) | no edge lost at any code (project rows, missed at tt and ss) |
| Rise against fall, largest (ps), normal / `half` | 8.9 / 14 | 14.4 / 9.3 | 4.5 / 21 | within 20 (block budget) |
| Supply sensitivity at code 0 / 63 (ps per 10 mV) | −15.0 / −22.4 | −21.5 / −33.7 | −10.0 / −13.9 | |
| Temperature sensitivity at code 0 / 63 (ps per 10 °C) | 6.6 / 12.7 | 4.6 / 8.8 | 7.2 / 12.2 | |

The rise-fall difference with `half` at ff is 21 ps against the block budget of 20 ps. With `half` set and a 1 GHz strobe every code from the first lost one loses every edge, and every code below passes every edge. The 2 Gb/s training stores its `half` codes below that code, and the logic bench's runs on the typical corner stored 14 to 28.

### Sense amplifiers, offsets and trim

| Figure (runs of commit d802f29 through `signoff sim`) | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Decision time for 1 mV at 0.84 V, rx_sa alone (ps) | 292.4 | 387.1 (384.1 at −10 °C) | 225.7 | at most 400 | extracted |
| Threshold at trim codes 0 / 31, rx_sa alone (mV) | −160.0 / +155.8 | −163.9 / +154.2 (−116.6 / +121.5 at −10 °C) | −176.0 / +170.1 | beyond ±90 | extracted |
| Wrong decisions at inputs of ±0.25 to ±0.7 V, codes 8, 16 and 24 | 0 | 0 (0 at −10 °C) | 0 | 0 | extracted |
| Decision time for 1 mV, worse SA in the drawn rx_frontend (ps) | 281.4 | 373.3 | 217.6 | at most 400 | extracted |
| Hysteresis in the drawn rx_frontend, SA a / SA b (mV) | 1.20 / 1.44 | 1.38 / 1.17 | 1.45 / 1.49 | under 1 (block budget) | extracted |

The trim sources the current of a common head into the preamp outputs through minimum PMOS units in deep triode, so each code's current divides in the ratio of the units' conductances. The step is 6.9 to 12.1 mV at tt, largest about code 16 (sa_trim testbench on the schematic with the wiring budgets as loads), against 6 to 8 mV in the block budget. While `cal` is high one more unit is on, which lowers every threshold by half a step, and the front end's equaliser lowers it by about as much again.

The mismatch bench (`satrim`, 20 fixed-seed samples at tt on the extracted front end) holds rx_frontend in calibration, runs the logic's own calibration search on transistor transients, and then finds the input that flips each sense amplifier.

| Figure (extracted, 20 mismatch samples at tt, commit d802f29) | Value | Limit |
|---|---|---|
| Residual offset after trim, larger of the two SAs (mV) | 2.08 to 10.47 (mean 5.99, sigma 2.28) | at most 12 |
| Residual of SA a / SA b (mV) | −3.31 to +10.22 / −3.79 to +8.69 | |
| Trim codes found for SA a / SA b | 13 to 19 / 13 to 19 | |
| Hysteresis of SA a / SA b (mV) | −0.44 to +1.98 / +0.36 to +2.01 | |
| Strobe duty-cycle error at `cka` / `ckb` (ps) | −28.9 to +25.0 / −11.6 to +45.7 | under 20 (block budget) |
| Calibration failures | 0 | |

The residual includes half the widest input bracket of the flip search, so it is an upper bound. `make satrim` ran 100 samples on commit d802f29 (runs/satrim/): 97 gave figures, with a worst residual of 11.04 mV (mean 6.42, sigma 2.71), trims of 13 to 19 on both amplifiers and no calibration failure, and the strobe's duty-cycle error reached −42.8 ps on `cka` and +59.4 ps on `ckb`. In samples 34, 45 and 60 the strobe deck found no whole clock cycle in its fit window after the offset search, so they gave no figure (signoff/pending).

### Serialiser

mux8 keeps every one of 208 bits through its window at both clock duty limits at tt, ss and ff, and at ss, −10 °C and 1.71 V (schematic, mux8 bench of the CI run of commit ec75fa1, limit 0 errors).

### Logic

| Figure | Value | Limit | Source |
|---|---|---|---|
| Failed checks of the logic bench (31 runs of eleven cases) | 0 | 0 | RTL on the model, typical corner data and ff at 105 °C, CI run of commit f39372a |
| Cases with an offset beyond the trim range reported as failed | 1 | at least 1 | RTL on the model |
| Output bits unknown after reset in Icarus | 0 | 0 | RTL |
| Router violations, setup and hold slack at the slow and fast Liberty corners, 5 % derate | bw_tx: 0 violations, setup -0.196 ns slow and 1.154 ns fast, hold 0.422 ns slow and 0.095 ns fast (missed). bw_rx: setup -8.21 ns after global route, not routed (missed) | 0 violations, no negative slack | OpenROAD flow, steps run by hand |
| Cells and flip-flops | bw_tx 2,832 cells with taps, 579 flip-flops, 27,479 µm². bw_rx 58,076 cells after the clock tree, 5,027 flip-flops | | OpenROAD flow |

The logic goes through the kit's stock OpenROAD flow on sky130hd (flow/, `make flow`, and the command bench `flow`), with the slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, −40 °C) Liberty corners and a 5 % on-chip-variation derate. The figures above come from `make flow` on commit 891c062 (doc/notes/flow.md), whose RTL is the logic before idle, wake and the rate switch were added (they add about 0.4 % of flip-flops), because bw_rx does not finish the flow in the time that CI has. bw_tx routes clean and misses setup on `tx_word`, whose 2.0 ns output budget counts from the clock port and is mostly used by the slow corner's clock tree and clock-to-output time. bw_rx misses setup by 8.21 ns after global route, and its flow took over 50 minutes to global routing and left 16,830 violations after two passes of the detailed router, when it was stopped. A retiming of the logic brought bw_rx to -5.80 ns after placement but failed one logic bench case and was not kept. In CI the flow bench is stopped after 15 minutes and prints no figure, so its six rows stay open.

The four planted faults were each caught in the same CI runs: a delay-line bank slip by the delay step at ss (46.8 ps), a swapped series resistor in tx_driver by the isolated bit at ss (64 errors), a calibration range check at the wrong end by the calibration-failure row (0 cases), and the trim bits of sense amplifier a swapped in the layout script by LVS (the CI run of commit bb51427).

### Layout of rx_frontend

rx_frontend is drawn by one Magic script (layout/rx_frontend.tcl, `make layout`) from the kit's device generators. It has no DRC error in the kit's KLayout deck or in Magic's full rules, and its netlist matches the schematic in LVS. rx_tia_core, the equaliser cell and rx_ref stand in a bottom row, and the two sense amplifiers above them are mirrored about a central channel that brings `tia` and `ref` to both over the same wiring.

![rx_frontend layout](rx_frontend_layout.png)

| Figure (Magic extraction of the kept layout, doc/notes/extracted_lane.md) | Value |
|---|---|
| Cell | 144.8 × 149.1 µm (21,600 µm²) |
| Wiring capacitance, whole cell | 2330 fF |
| pad, tia, tia_sense, ref_sense | 45, 57, 34 and 39 fF |
| dip, din, latp, latn of each SA | 33, 33, 29 and 31 fF |

### Crossed corners

Each block's shortest bench was run once at the four crossed corners (`make crossed`, runs/crossed/table.md, schematic, before the front end was drawn). rx_tia, rx_ref, mux2, mux8 and rx_sa pass at every crossing. The strobe's duty-cycle error at the SA clock pins misses 20 ps at three crossings, up to −47.7 ps on `cka` at ss and −10 °C with `half`, from the rise-fall difference of rx_dline. The crossed corners were not run on the drawn front end or on the whole lane.

## Not met

These rows stand in signoff/pending with their reasons and attempts. The best figures are those above.

| Row | Best figure | Limit | Attempts |
|---|---|---|---|
| PRBS7 error-free at every corner, extracted front end | 0 errors at tt, no word framed at ss, 7 in 136 at ff | 0 | a stronger `ckb` driver in rx_dline (kept), rx_sa resized for its wiring (outputs stuck high, not kept), both rx_dline output drivers doubled with the resized rx_sa (no word framed at tt), low-threshold calibration switches (kept, eye at ss from 129 to 153 mV) |
| Bits compared in the lane | 0 at ss | at least 127 | as above |
| SA decision time in the drawn rx_frontend | 444.6 ps at ff, no held decision at tt and ss | at most 400 ps | two redraws of rx_sa with the wiring unchanged, rx_sa resized for its wiring (435 to 523 ps, stuck outputs in the lane), the bench made fast enough to run |
| Rate switch from 1 to 2 Gb/s | 44.5 word clocks at tt, 43.5 at ss and ff | at most 32 word clocks | one sideband message with the TX sending the preamble after the clock stop (45.5), FIFOs restarted apart from the dividers (42.5), a postamble of 4 words so that no stale word reaches `rx_data` at any `rclk` phase (44.5, kept) |
| Flow of the logic: routing, setup and hold slack | bw_tx setup -0.196 ns at slow, bw_rx -8.21 ns after global route and not routed | no violation, no negative slack | repair of every endpoint, repair of the worst 5 % only (kept), bounded repair without timing-driven placement, and the RTL retimed (training results, fine span, framing rotation, error counts, CTRL commands and index compares registered, -5.80 ns after placement, not kept because the logic bench's smallest_step case failed on it) |
| Eye width at 2 Gb/s (stretch) | 0 at ss, 0.177 at tt, 0.515 at ff | at least 0.7 UI | none recorded |
| No cka edge lost with `half` and a 1 GHz strobe, every code (project rows) | lost from code 48 at tt, 42 at tt and 1.71 V, 28 at ss, none at ff | 0 edges | half-bank gates twice as wide (lost from 40 at ss), loaded stages 1.5 times as wide (passes at ss, half range at ff 1.49 ns), two MIMs a half bank (lost from 48 at ss, half range at ff about 1.78 ns) |

The review of idle, wake and the rate switch found three faults in the logic that are not fixed yet, and users must avoid their cases until they are:

- With CTRL.override set, a wake or a rate switch puts the training's slips and FIFO offsets back on the word paths, and no user data arrives in order.
- A wake written during the postamble (step 10) is dropped, and so is an idle written during a training or a wake.
- CTRL.rate is read as it stands, so it must not be written during a training or a switch.

Block budgets of our own that are missed are the trim step, the drawn SA's hysteresis, the TIA current (and with it our 6 pJ/bit energy budget), the strobe duty-cycle error at the crossed corners and with mismatch, and the rise-fall difference of rx_dline at the crossed corners and with `half` at ff (21 ps). The model's SA threshold tables still come from the rx_sa schematic, not from the drawn amplifier, whose extraction sits −9 mV off at code 16 at tt.
