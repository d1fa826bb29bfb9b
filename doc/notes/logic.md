# Logic design notes

The logic of the slice is synthesisable SystemVerilog in rtl/, one module a file. bw_tx makes the words that mux8 serialises, and bw_rx turns each DQ bit's demultiplexed words into framed data on `rclk` and trains the receiver. The link model drives both tops through cocotb, with the words and controls that the boundary note describes.

| Module | Clock | Contents |
|---|---|---|
| bw_tx | `tx_clk`, `tx_uclk` | 16-to-8 gearbox, 16 PRBS7 generators, framing pattern, mode select, postamble, DQS gate and preamble |
| bw_prbs7_word | `tx_clk` | PRBS7 (x^7 + x^6 + 1) advanced eight bits a word |
| bw_rx | `rclk` | register block, 16 word paths, sequencer |
| bw_rx_bit | `wclk[i]`, `rclk` | FIFO, PRBS7 check, error count, read offset, bit slip, frame match, wake match |
| bw_fifo | `wclk[i]`, `rclk` | 4-word FIFO with Gray pointers |
| bw_prbs_check | `rclk` | self-synchronous check of the whole stream and of each SA |
| bw_window | `rclk` | widest error-free run of a scan that errors bound on both sides |
| bw_train | `rclk` | sequencer, measurement engine, working code set, idle, wake and switch |
| bw_sync, bw_reset_sync | any | two-flop synchroniser, reset synchroniser |

| Top | Port | Width | Direction | Meaning |
|---|---|---|---|---|
| bw_tx | `tx_clk` | 1 | in | word clock |
| | `tx_uclk` | 1 | in | user clock, rising with every second `tx_clk` rising edge |
| | `rst_n` | 1 | in | synchronous to `tx_clk` |
| | `sb_mode` | 3 | in | pattern request from the sideband, already delayed |
| | `user_data` | 256 | in | DQ bit i at [16i+15:16i], bit 16i sent first |
| | `tx_word` | 128 | out | DQ bit i at [8i+7:8i], bit 8i sent first |
| | `dqs_en` | 1 | out | DQS toggles through this word |
| | `user_valid` | 1 | out | `tx_word` carries user data |
| | `parked` | 1 | out | DQS stopped, so the controller may stop the clocks |
| bw_rx | `rclk` | 1 | in | word clock at an arbitrary phase |
| | `rst_n` | 1 | in | synchronous to `rclk` |
| | `wclk` | 16 | in | each bit's ck4 |
| | `rx_word` | 128 | in | bit i at [8i+7:8i], captured on the rising edge of `wclk[i]` |
| | `dly_code`, `dly_half` | 96, 16 | out | delay code and `half` of each bit |
| | `trim_a`, `trim_b` | 80, 80 | out | trims of each bit, 16 at mid-range |
| | `cal`, `fe_en`, `hold`, `div_rst` | 1 each | out | shared controls |
| | `sb_mode` | 3 | out | pattern request to the TX |
| | `rx_data`, `rx_valid` | 128, 1 | out | framed words on `rclk`, and all 16 bits aligned |
| | `reg_addr`, `reg_write`, `reg_wdata` | 8, 1, 32 | in | register port on `rclk` |
| | `reg_rdata` | 32 | out | combinational read of `reg_addr` |

Every output of bw_rx except `reg_rdata` comes from a register on `rclk`.

## Transmit side

The user registers capture `user_data` on `tx_uclk`. Both clocks rise together, so the word clock sees a changed copy of the user clock's toggle bit in the first of its two cycles, and sends the low byte of each DQ bit's 16-bit word then, and the high byte in the next cycle. Every DQ bit has its own PRBS7 generator and seed. Bit 0 starts from 0x7F, and the others start from states 39 steps apart along the sequence, so that neighbours differ. The framing pattern is 0xE5446DD4, sent from bit 0. All 32 of its 8-bit windows differ, so each single word of it gives its position, and its longest run is three bits. Pattern word 0 goes out in the slot of a user word's low byte. `tx_word` is a register output.

| `sb_mode` | `tx_word` of every DQ bit |
|---|---|
| 0 | user data, low byte first |
| 1 | its PRBS7 |
| 2 | framing pattern words 0 to 3 |
| 3 | zeros |
| 4 to 6 | user data, or the postamble, zeros while parked, and the preamble (below) |

## Receive word path

Each bit's words are captured on the rising edge of its own `wclk` into a 4-word FIFO. The write side is reset from `div_rst` through a reset synchroniser in the `wclk` domain, so it is held at once and released on the second strobe edge. The write pointer crosses into `rclk` in Gray code through two flip-flops. The read pointer starts on the first pointer change and then advances on every `rclk` edge without looking at the synchroniser again. Because `rclk` is locked in frequency to the strobe, a late synchroniser sample can then never repeat or drop a word. A word counts as arrived when the synchronised pointer has moved, and a bit whose strobe stops delivers no arrived words even though its read pointer keeps running.

Each word is read 2 to 3 word clocks after it was written. Training starts every bit at code 0, the shortest strobe delay, so later codes move the writes later and only close that gap. The delay line's range with `half` set is 2150 ps at tt (dline bench), 0.54 word clocks at 2 Gb/s, and a move of 3 ns would still leave 1.25 word clocks between a write and its read.

The read offset delays the FIFO output by 0 to 3 words in four history registers. We placed it behind the FIFO because a 4-word FIFO read at an arbitrary `rclk` phase has only two read distances that are safe at every phase, and an offset in its read pointer would read a word while it is overwritten. The bit slip then takes 8 consecutive bits from the pair of the offset word and the one before it.

The PRBS7 check sees the FIFO output at offset 0, unregistered, so that a word is scored in the cycle it leaves the FIFO. Every bit must equal the sum of the bits 6 and 7 before it, and a bit that ends seven zeros in a row is an error too. The same rule is applied to the SA a decisions (even bits) and the SA b decisions (odd bits) on their own, because PRBS7 decimated by two is PRBS7 again. A stuck SA therefore shows on its own side only.

The checker test counts over 100 words of each stream below, on bw_rx_bit with its FIFO.

| Stream | Whole-stream errors | Words flagged on the stuck side | Words flagged on the other side |
|---|---|---|---|
| clean PRBS7 | 0 | 0 | 0 |
| nine isolated 0-to-1 flips | 27 | not checked | not checked |
| all bits stuck low, or stuck high | 800 | 100 | 100 |
| SA a or SA b stuck low or high, four cases | more than 0 | 100 | 0 |

## Registers

| Address | Register | Fields |
|---|---|---|
| 0x00 | CTRL (rw) | [0] start (reads 0), [1] rate (1 for 1 Gb/s), [2] idle, [3] wake (reads 0), [4] override, [5] check |
| 0x01 | STATUS (ro) | [0] done, [1] fail, [7:4] step, [11:8] fail code, [15:12] failing bit, [16] failing side (1 for SA b), [17] a vertical limit was clipped |
| 0x20 + 16 rate + bit | CODES (rw) | [5:0] delay code, [6] half, [11:7] trim a, [16:12] trim b, [19:17] slip, [21:20] FIFO offset, [22] clipped (ro) |
| 0x40 + bit | ERRORS (ro, a write clears) | [15:0] whole-stream PRBS7 errors, saturating |

A write of CTRL with start low acts on a trained link (step 9) as below, and is only stored otherwise.

| Write | Action |
|---|---|
| idle set | idle entry at the present rate. idle then reads 1 until a wake |
| wake set, while parked | wake at the rate in CTRL, on the stored codes of that rate. idle is cleared |
| rate changed, idle and wake clear | rate switch on the stored codes of the other rate |
| rate changed while parked | stored only. The controller changes the clocks while parked, and the wake that follows loads the codes of the new rate |

With override set and no training running, CODES[rate] are copied into the working code set, which drives the pins. With check set and no training running, the sideband asks for PRBS7, and ERRORS count from 16 word clocks after the request. Both need a trained or released word path, because `div_rst` stays high from reset until the first training.

## Training

Writing CTRL with start set begins training at the rate written with it. The sequencer counts on `rclk`, one word clock a cycle at either rate. Every measurement discards 8 word clocks after the change that it follows and then counts the arrived words over 8 word clocks (4 in calibration). A measurement takes one more cycle to hand over its result, so it lasts 17 word clocks (13 in calibration). All 16 bits and all 32 SAs are measured at once.

Two kinds of change discard 16 word clocks instead of 8:

- A change of `sb_mode`, which adds the sideband's 4 word clocks and the TX pipeline to the latency.
- The first measurement after a jump of many codes (the start of a rescan, the start of vertical centring and the start of fine timing). The SA checks span 14 bits, so at the longest latency their first counted word can still hold old-code bits from 1.75 words back. A jump can cross a UI, and those bits then make errors that the new code does not.

| Step | What happens | Word clocks |
|---|---|---|
| 1 start | `fe_en` high, `div_rst` high for 16 cycles, wait until every FIFO has a word | 22 |
| 2 offset calibration | `cal` high, DQ low, each trim found MSB first from 16 decisions by majority, then a check at the final code | 6 x 13 = 78 |
| 3 coarse timing | PRBS7, codes 0, 4, ... 60 | 25 + 15 x 17 = 280 |
| 4 vertical centring | at the coarse centre, start check, upper limit in 5 steps, lower limit in 5 steps, centre | 1 + 25 + 10 x 17 = 196 |
| 5 fine timing | every code from 4 below to 4 above the coarse run | up to 25 + 63 x 17 = 1096 |
| 6 rescan | steps 3 to 5 with `half` set, for the bits left without a window | up to 1 + 280 + 196 + 1096 = 1573 |
| 7 framing | span check of every window, framing pattern, shifts 0 to 7 for 8 cycles each, slip and offset, then the alignment check | 256 without a split, 8 more for a corrected offset, up to 581 more for each split |
| 8 store | 8 cycles for the word path to settle, then CODES[rate] written | 9 |

A trim's sense is kept in the parameter TRIM_RAISES_THRESHOLD of bw_train: a higher code makes a 1 rarer at zero input. A calibration step keeps its trial bit when the majority of the decisions that arrived is 1. After the fifth step the final code is measured once more, and an SA fails if it sits at code 31 and still decides 1 by majority, or at code 0 and still decides 0.

The coarse candidate of a bit is its longest run of error-free coarse codes with an erroring code on each side, the smallest code among equals. Vertical centring starts from the calibrated trim at the centre of that run, checked up to three times. At 2 Gb/s a bit whose start errs in every try goes to the rescan. In a half-mode pass no rescan follows, so the bit keeps its calibrated trims (every trial errs, and both limits stay at the start) and the fine scan, which splits the run at its errors, finds the eye. Each limit is then found by successive approximation with steps of 16 down to 1 from the start, and a trial past the range end is clipped to it. A limit found at code 0 or 31 is flagged as clipped. Fine timing scans every code of the run and four beyond each end, and takes the centre of the widest error-free window that errors bound on both sides, the smallest code among equals. We scan four codes beyond each end rather than three, so that the erroring coarse code is scanned again. With three, an eye edge inside those three codes leaves the window open on that side, and the bit goes to a rescan that it does not need.

At 2 Gb/s a bit with no coarse candidate or no fine window is scanned again with `half` set, which is then stored. At 1 Gb/s `half` is set from the start and there is no rescan.

The rescan runs `half` with the 1 GHz strobe, which rx_dline loses above some code (48 at tt, 42 at tt and 1.71 V, 28 at ss, none at ff; delay line note). A bit that receives fewer than 4 of its 8 words in a rescan measurement counts that code as an error, and its coarse scan stops there, with its code held, while the other bits go on. A lost strobe therefore bounds a window like an error band, and the training never stops on it. While a bit's strobe is lost its FIFO writes nothing and its read pointer keeps running, so every FIFO restarts at the next code change after such a measurement (the start of vertical centring, the next fine code or framing), and that measurement discards 16 word clocks. Outside the rescan a bit that delivers no word still fails with code 2.

With `half` set one code moves the strobe 32 to 41 ps at ff and 105 °C, and with a quiet strobe the band in which 8 word clocks of PRBS7 show an error between two eyes can be narrower than that, so an error-free window can hold two eyes or more. Before any centre is stored, the span check frames every bit at its window's quarter points, the midpoints of its low end and centre and of its centre and high end. A window that holds one eye delivers the pattern at the same shift at both, and a window of one or two codes is taken once its low point frames. A low point that does not frame lies on a band, and the part above it is checked next. A shift that differs, or a framing that finds no match, shows a band between them, and framings at the midpoint of the two codes (bisection) find the last code that frames at the low point's shift and the next code that does not. The window is split there, the wider part is kept (the lower one among equals) and checked again. A window of one code that does not frame fails with code 3. Only the shift is compared, because a slip of one UI moves the shift by one while a FIFO restart moves only the word phase. Each framing of the check discards 16 word clocks after the code change, and two cycles before it settle the split and the probe codes. The check runs on every bit at both rates, including bits whose windows came from normal mode.

Framing compares each bit's last two words with two pattern words at shift 0 to 7, and a bit takes the first match with the rclk word phase at which it came. The slip is (8 - shift) mod 8. The offset that places pattern word 0 on word phase 0 is then rotated by one amount for all bits, chosen to keep the largest offset smallest, so that every bit delivers pattern word 0 in the same `rclk` cycle.

The alignment check then looks at the words themselves. Two cycles after the offsets are set, for one period of the pattern (4 cycles), every bit's word on `rx_data` must be the pattern word that the word phase and the rotation give, the same on all 16 bits. A bit whose word is another pattern word leads or lags by whole words, so its framing phase is corrected by the difference, the offsets and the rotation are set again from the corrected phases, and the check runs once more. A word that is no pattern word is a bit error, because no two pattern words differ in fewer than two bits, so it corrects nothing but also calls for the second check. A bit still off in the second check, or with a word that is no pattern word, fails the training with code 5 and that bit. The check takes 7 cycles, and 8 more after a correction. `rx_valid` rises with the store, and `sb_mode` returns to user data (or PRBS7 with check set).

### Training time

The counts above give at most 1938 word clocks for a training without a rescan and 3511 with one, both at the longest fine scans, with no window split and no offset corrected. That is 14.0 us at 2 Gb/s with a rescan and 15.5 us at 1 Gb/s, or 29.5 us for both rates, against 40 us. Each split adds up to seven framings of 83 word clocks (five of bisection over a 63-code window and two to check the part kept), 2.3 us at 2 Gb/s and 4.6 us at 1 Gb/s. The register writes that start each rate add a few cycles. The tests' word-level link (below) trained in 2484 word clocks (9.9 us) at 2 Gb/s with one bit rescanned, and in 1540 word clocks (12.3 us) at 1 Gb/s. No window was split in either, and the span check and framing took 249 word clocks, as counted (runs by hand of the training tests with a print of each probe on commit 79768b2, before the alignment check, not kept).

### Status and time-outs

A failure stops the training with the step field at the failing step. The failing bit is the lowest one that fails, and SA a comes before SA b within a bit. During a rescan the step field reads 6 throughout.

| Fail code | Meaning |
|---|---|
| 1 | offset beyond the trim range, with bit and side |
| 2 | no strobe: a FIFO has no word by the start time-out, or a bit delivers none in a measurement outside the rescan |
| 3 | no bounded window even after the rescan (at 1 Gb/s, after the one pass), or a window narrowed to one code that does not frame |
| 4 | not raised (a starting trim that errs sends its bit to the rescan, or in a half-mode pass keeps the calibrated trims) |
| 5 | framing pattern not found, or a bit's framed words not aligned after one correction, or at a wake or switch the wake word not found on a bit within 64 word clocks, or found more than 3 word clocks after another bit |
| 6 | time-out of the step in the step field |

Every step has a time-out counted on `rclk` from its start. Each is about twice the step's longest count, which is the same number of `rclk` cycles at 1 Gb/s as at 2 Gb/s. At start the time-out gives fail code 2 instead of 6.

| Step | Time-out (rclk cycles) |
|---|---|
| 1 start | 256 |
| 2 offset calibration | 256 |
| 3 coarse timing | 512 |
| 4 vertical centring | 512 |
| 5 fine timing | 2048 |
| 6 rescan | 4095 |
| 7 framing | 256, counted from the start of each framing |
| 8 store | 16 |

## Idle, wake and rate switch

bw_tx keeps a small link state (run, postamble, parked, preamble) that a change of `sb_mode` to park or switch starts, and drives `dqs_en`, `user_valid` and `parked`. bw_train adds three steps to STATUS: 10 (postamble and drain), 11 (parked) and 12 (wake). Each bit's word path matches the preamble's wake word at every slip at once, and bw_train turns the cycles in which the bits match into FIFO read offsets. The FIFOs have their own reset (`fifo_rst`, inside bw_rx), which equals `div_rst` except in a switch. There the FIFOs are reset one word clock after the dividers are released, so that the preamble can follow the clock restart while the old words drain. The sequences, their counts and the model's results are in the wake note.

| Constant | Module | Value | Meaning |
|---|---|---|---|
| POSTAMBLE_WORDS | bw_tx | 4 | words of DQ low with DQS running after the last data |
| PARKED_WORDS | bw_tx | 2 | words of DQS low before `parked` |
| SWITCH_PARK_WORDS | bw_tx | 5 | parked words in a switch before the preamble |
| PREAMBLE_WORDS | bw_tx | 8 | the last one is the wake word 0x4B |
| DRAIN | bw_train | 15 | `rx_valid` low and FIFOs reset, from the command |
| HOLD_LEAD | bw_train | 5 | `hold` low from the wake message |
| SWITCH_PARK, SWITCH_RELEASE, SWITCH_ARM | bw_train | 12, 14, 19 | dividers held, released, wake match armed, from the switch command |
| WAKE_SETTLE | bw_train | 2 | front end settling at 2 Gb/s, word clocks |

## Verification

tests/test_rtl.py runs on Icarus 13, with cocotb 2.1 for the benches that drive words.

| Test | Checks |
|---|---|
| reset test (tb/reset_test.sv) | both tops, every output bit known from the fourth `rclk` edge of reset through all 256 register reads and a training start, 600 cycles in all |
| reset test with an unknown input | `rx_word` or `user_data` left unknown reaches the count |
| TX words | each DQ bit's stream equals measure.prbs7 from its seed, gearbox order, pattern word 0 in a low-byte slot |
| checker | planted flips, stuck-low and stuck-high streams, each side stuck alone in both orders, saturation |
| FIFO | words in order, none repeated or dropped, at seven strobe phases against `rclk` (0 to 3.99 ns of 4 ns) and after the strobe moves 2.2 ns later |
| training | a word-level link at 2 Gb/s (one bit needs the rescan) and at 1 Gb/s, the link at 1 Gb/s with crossings of 20 ps that the 32 ps half-mode codes step over (every stored code within a quarter UI of an eye centre), an SA offset of 150 mV (code 1, bit 7, SA b), a bit with no strobe (code 2), a line stuck high outside calibration (code 3 in the rescan) |
| after training | ERRORS stay 0 on a clean link, count one stuck bit alone and clear on a write, override drives CODES to the pins |
| TX park and preamble | postamble length, DQS parked and `parked` two words later, preamble of zeros ending in the wake word, user data after it, and a switch that parks and wakes by itself |
| wake match | the wake word after zeros at each of the 8 shifts gives one match at that shift, and the slip then delivers it and the words after it |
| synthesis | Yosys read_slang and synth of bw_tx and bw_rx with no latch |

Fail codes 4, 5 and 6 are not reached by any test. Code 4 needs an SA that was error-free at every coarse code of its candidate and errs at the centre, and a time-out needs a step that runs past its own count, which only a fault in the sequencer can cause.

The tests' link stands in for the model only to exercise the sequencer. Each bit samples its stream at a phase set by its code (12 ps steps, 6 ps on bit 5, 32 ps with `half`), decides at random within 0.15 UI of a crossing, and slices at a threshold of 7 mV a trim step against its SA offsets (within 40 mV) and its eye centre (within 15 mV) with a 60 mV eye. Codes, trims and `cal` reach the decisions 3 words after they change. With 9 words the 2 Gb/s training fails, so the test does see a latency beyond the discard. The sequencer meets the real pipeline only in the logic bench around the link model, which was not run here. No gate-level simulation was run.

## Size

We synthesised both tops with Yosys (read_slang, synth, dfflibmap and abc on the sky130_fd_sc_hd typical library). The OpenROAD flow was not run here.

| Top | Cells | Flip-flops | Cell area (um2) |
|---|---|---|---|
| bw_tx | 1683 | 579 | 18182 |
| bw_rx | 26675 | 4817 | 252204 |

This is far above the few thousand cells that the RX logic was meant to stay within, and the flip-flops alone exceed it. The register map and the word paths need about 3200 of them: the two code sets (736), the working code set that drives the pins (384), and in each bit's word path the FIFO, the offset history, the check history, the error count and the pointers (132 a bit, 2112 in all). Training all 16 bits and 32 SAs at once adds about 1500 for the search state, the fine ranges, the window trackers and the measurement counts.

Idle, wake and the rate switch were measured with Yosys's generic synth alone (read_slang and synth, no mapping), on the RTL before and after them. bw_tx went from 579 to 596 flip-flops (1601 to 1514 generic cells), and bw_rx from 5138 to 5159 flip-flops and from 36006 to 38511 generic cells. Most of the added cells are the 16 wake matches, eight 8-bit compares against a constant in each. The span check, measured the same way, took bw_rx from 5177 to 5450 flip-flops and from 38777 to 44294 generic cells, most of them in the two 7-bit adders and the compares of each bit. Its window reuses the fine scan's range registers. The alignment check, measured the same way, took bw_rx to 5500 flip-flops and 45335 generic cells, most of the added ones in the compares of each bit's word with the four pattern words.

## Design failures

- **Calibration tested the wrong trim bit.** The first sequencer started its successive approximation with the step index at 4 and wrote the decision into bit index - 1, so the MSB's decision went into bit 3 and the trims ended at 16 or 24. The word-level test showed every bit erring at every coarse code. The index now starts at 5 and names the bit under test plus one.
- **An unknown register address did not reach the reset count.** Icarus takes the else branch of an `if` on an unknown condition, so the read mux returned zero for an unknown `reg_addr`. The reset test's own check now leaves `rx_word` or `user_data` unknown instead.

## Start check in a half-mode pass

- Case: the first whole CI run on the corner-characterised model stopped 2 Gb/s training at ff with fail code 4 on bit 14 (side b), in the rescan with `half` set, and 1 Gb/s training at ss with fail code 4 on bit 0. The ff lane then had no codes to run on.
- Cause: with `half` set the coarse scan steps two codes (about 90 to 200 ps at ss), and a coarse run can still bridge a closed band, so the run's centre sits in the band and every try of the start check errs. A half-mode pass has no further rescan, and the sequencer failed the training there.
- Fix: in a half-mode pass the bit keeps its calibrated trims and goes on to the fine scan, which splits the run at its errors. At 2 Gb/s a normal pass still sends such a bit to the rescan.

## A lost strobe in the rescan

- Case: on the typical corner's model with the survival table of its own corner or of tt at 1.71 V, 19 of the logic bench's 26 runs stopped the 2 Gb/s training with fail code 2 in the rescan (bit 0 at insertion delay 0), with commit 2a4a05e.
- Cause: the rescan visits every second code from 0 to 62 with `half` set at 1 GHz, and rx_dline passes no strobe from code 48 at tt (42 at 1.71 V, 28 at ss). A bit with no word in a measurement failed the training.
- Fix: in the rescan such a code counts as an error and ends the bit's coarse scan, and the FIFOs restart once the strobe runs again. The same 26 runs pass with commits fbb33e3 and 40c4e13. The line itself cannot carry the 1 GHz strobe at those codes (delay line note).

## A window over two eyes

- Case: on the model of ff at 105 °C and 1.89 V (batwire/data/ff_105C_1v89.json) with 5 ps rms of strobe jitter, the logic bench's quiet_strobe_2 and quiet_strobe_3 ended the 2 Gb/s training done with commit 2845168 and then delivered 48 user words with one bit error, on bit 7 and on bit 11. Bit 7's rescan took the fine window 27 to 51, about 1.8 UI at 14 codes a UI, and stored code 39 between two eyes. no_jitter (no strobe jitter) stopped the 2 Gb/s training with fail code 5 on bit 3. In scratch runs by hand at insertion delays 0 to 7 with seeds 1 to 3, the same RTL failed 2 of 24 runs at 5 ps and 3 of 24 with no jitter on that corner, 4 of 24 at 5 ps on ss data and 1 of 24 at 5 ps on ff data at −10 °C (both corners characterised by the model bench on this tree and not kept).
- Cause: the error band between two eyes is about 45 ps wide without jitter at ff, and with a quiet strobe the band in which 8 word clocks show an error is narrower than one half-mode code (32 to 41 ps). Both the coarse and the fine scan could step over it, and nothing bounded a window to what one UI can hold.
- Fix: the span check frames each window at its quarter points, finds a band between them by bisection, splits the window there and keeps the wider part (section Training). In a scratch run of quiet_strobe_2 with a print of each probe, bit 7's probes at 33 and 45 framed at shifts 4 and 5, bisection at 39, 42 and 40 put the band between 39 and 40, and the part 27 to 39 framed at shift 4 at 30 and 36, so code 33 was stored. Bit 14 was split the same way. In no_jitter bit 3's window 29 to 53 was split between 40 and 41, where the probe at 41 found no match, and the wider part 41 to 53 gave code 47. The scratch runs above then passed, 168 runs in all with none, 5 ps and the assumed jitter, and so did every case of the logic bench. The word-level test hidden_band fails with the earlier RTL (bit 3 sampled at 0.18 UI).

## A bit a word ahead after framing

- Case: a report of a run outside this project, on the shipped bw_tx and bw_rx of commit ac1456e and a link model of ff at 105 °C and 1.89 V with 5 ps rms of strobe jitter, 10 ps sigma of skew and 10 mV sigma of SA offset, ended the 2 Gb/s training done with bits at codes 13 and 14 (offsets 0 and 1) and bits at 28, 42 and 54, two and three eyes on. Bit 14, at 42 with offset 0, delivered its words one word clock ahead of the other 15, so no user word arrived whole.
- Runs here: 512 logic bench runs by hand on the RTL of commit ac1456e and batwire/data/ff_105C_1v89.json, with 5 ps or no strobe jitter, the bench's skews and offsets, skews uniform within ±10 ps, or Gaussian skews of 10 ps and offsets of 10 mV sigma from several seeds, insertion delays of 0 to 8/8 UI, `rclk` phases over the whole word clock and finely about the phases at which the FIFO read offsets split between bits, and link seeds 1 to 16. Two bits stored codes 26 or more half-mode codes apart (two eyes at about 14 codes a UI) in 262 of them, the FIFO offsets split between bits in 111, and both in 66. Every run trained both rates and delivered 48 aligned user words at each. In two of them a print of each FIFO's pointer distance showed the bits whose FIFOs started one word clock early at reset stored with offset 1, and no bit changed its word latency later. The fault did not show here, and its cause was not found.
- Cause: the training set each bit's read offset from its framing phase and ended done without looking at the words that it delivered. Any change of a bit's word latency between its framing match and the store, or a framing phase measured one word off, reached the user words unseen.
- Fix: the alignment check (section Training) compares every bit's delivered word with the expected pattern word before the store, corrects a bit that leads or lags by whole words once, and fails with code 5 if a bit is still off. The word-level test word_lead_after_framing moves bit 9's stream one word ahead and bit 3's one word back once the last framing pass has matched them; the earlier RTL ended done and delivered unequal words (0x44 on bit 3 in the cycle in which bit 0 had 0xe5). With the check, in a run with a print, bits 9 and 3 were found one word ahead and one behind, corrected, and all 16 bits then delivered the pattern in step. The logic bench's far_eye case keeps the reported conditions (bits at codes 13 and 14 with offsets 0 and 1, and at 41 and 54). With the check, 96 more runs by hand of the same kind (link seeds 1 to 24) and every logic bench case passed, and a print at each correction showed none needed.
