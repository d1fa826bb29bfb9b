# Logic design notes

The logic of the slice is synthesisable SystemVerilog in rtl/, one module a file. bw_tx makes the words that mux8 serialises, and bw_rx turns each DQ bit's demultiplexed words into framed data on `rclk` and trains the receiver. The two tops keep the ports of the boundary note, and the link model drives them through cocotb.

| Module | Clock | Contents |
|---|---|---|
| bw_tx | `tx_clk`, `tx_uclk` | 16-to-8 gearbox, 16 PRBS7 generators, framing pattern, mode select |
| bw_prbs7_word | `tx_clk` | PRBS7 (x^7 + x^6 + 1) advanced eight bits a word |
| bw_rx | `rclk` | register block, 16 word paths, sequencer |
| bw_rx_bit | `wclk[i]`, `rclk` | FIFO, PRBS7 check, error count, read offset, bit slip, frame match |
| bw_fifo | `wclk[i]`, `rclk` | 4-word FIFO with Gray pointers |
| bw_prbs_check | `rclk` | self-synchronous check of the whole stream and of each SA |
| bw_window | `rclk` | widest error-free run of a scan that errors bound on both sides |
| bw_train | `rclk` | sequencer, measurement engine, working code set |
| bw_sync, bw_reset_sync | any | two-flop synchroniser, reset synchroniser |

## Transmit side

The user registers capture `user_data` on `tx_uclk`. Both clocks rise together, so the word clock sees a changed copy of the user clock's toggle bit in the first of its two cycles, and sends the low byte of each DQ bit's 16-bit word then, and the high byte in the next cycle. Every DQ bit has its own PRBS7 generator and seed. Bit 0 starts from 0x7F, and the others start from states 39 steps apart along the sequence, so neighbours never carry the same bits at once. The framing pattern is 0xE5446DD4, sent from bit 0. All 32 of its 8-bit windows differ, so each single word of it gives its position, and its longest run is three bits. Pattern word 0 goes out in the slot of a user word's low byte. `tx_word` is a register output.

| `sb_mode` | `tx_word` of every DQ bit |
|---|---|
| 0 | user data, low byte first |
| 1 | its PRBS7 |
| 2 | framing pattern words 0 to 3 |
| 3 | zeros |

## Receive word path

Each bit's words are captured on the rising edge of its own `wclk` into a 4-word FIFO. The write side is reset from `div_rst` through a reset synchroniser in the `wclk` domain, so it is held at once and released on the second strobe edge. The write pointer crosses into `rclk` in Gray code through two flip-flops. The read pointer starts on the first pointer change and then advances on every `rclk` edge without looking at the synchroniser again. Because `rclk` is locked in frequency to the strobe, a late synchroniser sample can then never repeat or drop a word. A word counts as arrived when the synchronised pointer has moved, and a bit whose strobe stops delivers no arrived words even though its read pointer keeps running.

The read offset delays the FIFO output by 0 to 3 words in four history registers. We placed it behind the FIFO because a 4-word FIFO read at an arbitrary `rclk` phase has only two read distances that are safe at every phase, and an offset in its read pointer would read a word while it is overwritten. The bit slip then takes 8 consecutive bits from the pair of the offset word and the one before it.

The PRBS7 check sees the FIFO output at offset 0, unregistered, so that a word is scored in the cycle it leaves the FIFO. Every bit must equal the sum of the bits 6 and 7 before it, and a bit that ends seven zeros in a row is an error too. The same rule is applied to the SA a decisions (even bits) and the SA b decisions (odd bits) on their own, because PRBS7 decimated by two is PRBS7 again. A stuck SA therefore shows on its own side only.

| Input | Whole stream errors | SA a flag | SA b flag |
|---|---|---|---|
| clean PRBS7 | 0 | never | never |
| one flipped bit | 3 | | |
| stuck low or stuck high | every bit | every word | every word |
| SA a stuck, SA b clean | | every word | never |

## Registers

| Address | Register | Fields |
|---|---|---|
| 0x00 | CTRL (rw) | [0] start (reads 0), [1] rate (1 for 1 Gb/s), [2] idle, [3] wake, [4] override, [5] check |
| 0x01 | STATUS (ro) | [0] done, [1] fail, [7:4] step, [11:8] fail code, [15:12] failing bit, [16] failing side (1 for SA b), [17] a vertical limit was clipped |
| 0x20 + 16 rate + bit | CODES (rw) | [5:0] delay code, [6] half, [11:7] trim a, [16:12] trim b, [19:17] slip, [21:20] FIFO offset, [22] clipped (ro) |
| 0x40 + bit | ERRORS (ro, a write clears) | [15:0] whole-stream PRBS7 errors, saturating |

Idle and wake are stored and have no action yet. With override set and no training running, CODES[rate] are copied into the working code set, which drives the pins. With check set and no training running, the sideband asks for PRBS7, and ERRORS count from 16 word clocks after the request. Both need a trained or released word path, because `div_rst` stays high from reset until the first training.

## Training

Writing CTRL with start set begins training at the rate written with it. The sequencer counts on `rclk`, one word clock a cycle at either rate. Every measurement discards 8 word clocks after the change that it follows and then counts the arrived words over 8 word clocks (4 in calibration), and a change of `sb_mode` discards 16 to cover the sideband's 4 and the TX pipeline. All 16 bits and all 32 SAs are measured at once.

| Step | What happens | Word clocks |
|---|---|---|
| 1 start | `fe_en` high, `div_rst` high for 16 cycles, wait until every FIFO has a word | about 22 |
| 2 offset calibration | `cal` high, DQ low, each trim found MSB first from 16 decisions by majority, then a check at the final code | 6 x 13 = 78 |
| 3 coarse timing | PRBS7, codes 0, 4, ... 60 | 25 + 15 x 17 = 280 |
| 4 vertical centring | at the coarse centre, start check, upper limit in 5 steps, lower limit in 5 steps, centre | 1 + 11 x 17 = 188 |
| 5 fine timing | every code from 4 below to 4 above the coarse run | up to 64 x 17 = 1088 |
| 6 rescan | steps 3 to 5 with `half` set, for the bits left without a window | up to 272 + 188 + 1088 = 1548 |
| 7 framing | framing pattern, shifts 0 to 7 for 8 cycles each, then slip and offset | about 82 |
| 8 store | 8 cycles for the word path to settle, then CODES[rate] written | 9 |

A trim's sense is kept in the parameter TRIM_RAISES_THRESHOLD of bw_train: a higher code makes a 1 rarer at zero input. A calibration step keeps its trial bit when the majority of the decisions that arrived is 1. After the fifth step the final code is measured once more, and an SA fails if it sits at code 31 and still decides 1 by majority, or at code 0 and still decides 0.

The coarse candidate of a bit is its longest run of error-free coarse codes with an erroring code on each side, the smallest code among equals. Vertical centring starts from the calibrated trim at the centre of that run. A starting trim that errs fails. Each limit is then found by successive approximation with steps of 16 down to 1 from the start, and a trial past the range end is clipped to it. A limit found at code 0 or 31 is flagged as clipped. Fine timing scans every code of the run and four beyond each end, and takes the centre of the widest error-free window that errors bound on both sides, the smallest code among equals. We scan four codes beyond each end rather than three, so that the erroring coarse code is scanned again. With three, an eye edge inside those three codes leaves the window open on that side, and the bit goes to a rescan that it does not need.

At 2 Gb/s a bit with no coarse candidate or no fine window is scanned again with `half` set, which is then stored. At 1 Gb/s `half` is set from the start and there is no rescan.

Framing compares each bit's last two words with two pattern words at shift 0 to 7, and a bit takes the first match with the rclk word phase at which it came. The slip is (8 - shift) mod 8. The offset that places pattern word 0 on word phase 0 is then rotated by one amount for all bits, chosen to keep the largest offset smallest, so that every bit delivers pattern word 0 in the same `rclk` cycle. `rx_valid` rises with the store, and `sb_mode` returns to user data (or PRBS7 with check set).

### Training time

The counts above give at most 1747 word clocks for one pass without a rescan and 3296 with one. That is 13.2 us at 2 Gb/s with a rescan and 14.0 us at 1 Gb/s, or 27.2 us for both rates at the longest fine scans, against 40 us. The tests' word-level link (below) trained in 2038 word clocks (8.2 us) at 2 Gb/s with one bit rescanned, and in 1152 word clocks (9.2 us) at 1 Gb/s.

### Status and time-outs

Every step has a time-out counted on `rclk` from the start of the step, about twice its own count, and its expiry sets fail code 6 with the step.

| Fail code | Meaning | Step | Time-out (rclk cycles) |
|---|---|---|---|
| 1 | offset beyond the trim range, with bit and side | 1 start | 256 |
| 2 | no strobe: no word arrives at start, or none in a measurement | 2 calibration | 256 |
| 3 | no bounded window even after the rescan (at 1 Gb/s, after the first pass) | 3 coarse timing | 512 |
| 4 | the starting trim errs in vertical centring, with bit and side | 4 vertical centring | 512 |
| 5 | framing pattern not found | 5 fine timing | 2048 |
| 6 | time-out of the step in the step field | 6 rescan | 4095 |
| | | 7 framing | 256 |

The failing bit is the lowest one that fails, and SA a comes before SA b within a bit. During a rescan the step field reads 6 throughout.

## Verification

tests/test_rtl.py runs on Icarus 13, with cocotb 2.1 for the benches that drive words.

| Test | Checks |
|---|---|
| reset test (tb/reset_test.sv) | both tops, every output bit known from the fourth `rclk` edge of reset through all 256 register reads and a training start, 600 cycles in all |
| reset test with an unknown input | `rx_word` or `user_data` left unknown reaches the count |
| TX words | each DQ bit's stream equals measure.prbs7 from its seed, gearbox order, pattern word 0 in a low-byte slot |
| checker | planted flips, stuck-low and stuck-high streams, each side stuck alone in both orders, saturation |
| training | a word-level link at 2 Gb/s (one bit needs the rescan) and at 1 Gb/s, an SA offset of 150 mV (code 1, bit 7, SA b), a bit with no strobe (code 2) |
| synthesis | Yosys read_slang and synth of bw_tx and bw_rx with no latch |

The tests' link stands in for the model only to exercise the sequencer. Each bit samples its stream at a phase set by its code, decides at random within 0.15 UI of a crossing, and slices at a threshold of 7 mV a trim step against its SA offsets and its eye centre. Code changes act at once there, so the discard counts are checked against the pipeline only by the logic bench around the link model.

## Size

Yosys synth gives about 34000 generic cells for bw_rx, 10000 of them in the 16 word paths and 17700 in the sequencer, with about 5000 flip-flops. The code sets (736 flip-flops), the FIFOs and offset registers (1024) and the per-SA search state make up most of them. This is well above the few thousand cells that the logic was meant to stay within.

## Design failures

- **Calibration tested the wrong trim bit.** The first sequencer started its successive approximation with the step index at 4 and wrote the decision into bit index - 1, so the MSB's decision went into bit 3 and the trims ended at 16 or 24. The word-level test showed every bit erring at every coarse code. The index now starts at 5 and names the bit under test plus one.
- **An unknown register address did not reach the reset count.** Icarus takes the else branch of an `if` on an unknown condition, so the read mux returned zero for an unknown `reg_addr`. The reset test's own check now leaves `rx_word` or `user_data` unknown instead.
