# Idle, wake and rate switch

The link parks between bursts with every code held, and wakes on the stored codes of its rate without a training. The RX logic starts every sequence from a write of CTRL on `rclk`, tells the TX over the sideband, and counts fixed numbers of word clocks from the `rclk` edge at which it registered the command (c0 below). The TX counts its own word clocks from the `tx_clk` edge at which it sees the new sideband mode, 4 to 5 word clocks after c0 depending on the phase of `rclk`. Both ends count through a stopped clock.

## Idle entry

A write of CTRL.idle while trained sends `sb_mode` 4 (park).

- The TX finishes the word in hand, sends a postamble of 4 words of DQ low with DQS running, then drives DQ and DQS low (`dqs_en` low). `parked` rises 2 words later.
- The RX word that holds the last data bit can need up to 16 UI of strobe edges after the edge that samples it (one word to complete it and one more `wclk` edge to capture it), and that edge comes from a DQS edge one or more UI ahead of the bit, because the strobe path is longer than the data path. The postamble gives 32 UI, which also puts at least two words of zeros behind the last user word in every FIFO. Once the strobe stops, each FIFO's reader runs on into old entries, and those zeros keep the old entries off `rx_data` until the drain.
- At c0 + 15, after the last user word at every `rclk` phase run (no word lost) and before any old FIFO entry (no stray word), the RX drops `rx_valid`, raises `hold` and `div_rst`, resets the FIFOs and turns the front end off (`fe_en` low). STATUS shows step 10 during the postamble and step 11 while parked.

Every code, `half`, trim, slip and offset is held while parked.

## Wake

A write of CTRL.wake while parked starts the wake at the rate in CTRL.

| Word clock | RX | TX |
|---|---|---|
| c0 | `fe_en` high, `hold` high, `sb_mode` 5 (wake) | |
| c0 + 4 to c0 + 5 | | sees the wake and registers preamble word 0 with `dqs_en` high |
| c0 + 5 | `hold` and `div_rst` low, FIFOs released, stored codes of the rate loaded, wake match armed | |
| c0 + 5.94 to c0 + 6.94 | | first DQS edge of the preamble at the driver input, which starts every divider |
| c0 + 11 to c0 + 12 | | registers preamble word 7, the wake word 0x4B, then user data |
| c0 + 20 at tt, 2 Gb/s | the last bit matches the wake word | |
| c0 + 22 at tt, 2 Gb/s | `rx_valid` high with the first user word on `rx_data` | |

The front end settles while the sideband message is on its way. WAKE_SETTLE in bw_train is the slowest corner's `wake_settle` rounded up to word clocks at 2 Gb/s (4.43 ns at ss, 2 word clocks), from `characterise_wake` on the extracted rx_frontend as the front-end settling note gives it. The message leaves at c0 while WAKE_SETTLE is at most the 5 word clocks to the fall of `hold`, and later by the difference otherwise, so the strobe never reaches the limiter before the front end has settled.

The wake match is one-shot. The preamble is zeros up to the wake word, whose first bit is a one, so in each bit's pair of FIFO words {later, earlier} the lowest one of the earlier word gives the slip directly, and the match also asks for the whole word before it to be zero and for the 8 bits from that one to equal the wake word. A bit that matches takes the slip with FIFO offset 0 and then adds one to its offset every cycle until the last bit matches, so every bit delivers the first user word in the same cycle. A spread over 3 word clocks, or a bit without a match within 64 word clocks, fails with code 5 and step 12.

## Rate switch

A write of CTRL with a new rate while trained sends `sb_mode` 6 (switch). The TX sends the same postamble, parks, raises `parked` and sends the preamble 5 parked words later. The controller stops every clock at the first `rclk` edge after the `tx_clk` edge that sees `parked`, and starts them at the other rate (the boundary note gives the rule). The front end stays on.

| Word clock | RX |
|---|---|
| c0 + 12 | `hold` and `div_rst` high, after the last old strobe edge and before the clock stop |
| c0 + 14 | `hold` and `div_rst` low, stored codes of the new rate loaded (`half` set at 1 Gb/s), 1 to 2 new word clocks after the restart |
| c0 + 15 | `rx_valid` low and the FIFOs reset for one cycle, after the last old user word |
| c0 + 19 | wake match armed, once the FIFO history holds only new words |

The FIFOs are restarted apart from the dividers, so the new preamble starts while the last old words still drain. The first preamble words are lost in the restart, and the wake word arrives well after it.

## Hold window

`hold` falls at c0 + 5 in a wake and c0 + 14 in a switch, and the first DQS edge of the preamble reaches the driver input 0.94 to 1.94 word clocks later. Where it falls in that range is set by the `rclk` phase, which the RX cannot see. The window that the limiter's transistor bench holds is 1 to 2 word clocks, so where `rclk` lags `tx_clk` by more than 15/16 of a word clock, `hold` falls up to 1/16 of a word clock short of it (250 ps at 2 Gb/s). A count of whole `rclk` cycles has a resolution equal to that phase range, and the DQS edges sit half a UI into a word, so no count fits the window at every phase. The logic bench checks the window at the phases it runs.

| `rclk` lag (word clocks) | 0 | 0.25 | 0.5 | 0.75 | 0.9 |
|---|---|---|---|---|---|
| advance of `hold` (word clocks), wake and switch | 1.94 | 1.69 | 1.44 | 1.19 | 1.04 |

## Results

Counts are from `rclk` edge c0 to the `rclk` edge at which `rx_data` first holds, on all 16 bits, a user word sent after the preamble, followed by the next 7 in order. They are in word clocks of the rate woken at, and a switch's stopped-clock gap (2 word clocks of the new rate) is counted at its duration. RTL on the link model, `rclk` at phase 0, from `python3 -m batwire.modelbench --corner-data` on copies of the last CI run's corner data that carry the front-end settling note's `wake_settle` (2.92, 4.43 and 1.79 ns at tt, ss and ff), not from the signoff bench. Runs made earlier with 5, 9 and 4 ns gave the same counts, because the front end settles while the wake message is on its way.

| Corner | Wake 2 Gb/s | Wake 1 Gb/s | Switch 2 to 1 | Switch 1 to 2 | Words lost (idle, switch) | CPU, training and all four |
|---|---|---|---|---|---|---|
| tt_25C_1v80 | 22 | 21 | 25.5 | 44.5 | 0, 0 | 40 s |
| ss_105C_1v71 | 21 | 21 | 25.5 | 43.5 | 0, 0 | 32 s |
| ff_m10C_1v89 | 21 | 21 | 25.5 | 43.5 | 0, 0 | 38 s |

The CPU times are from a loaded machine. At tt a training alone and a training with the four sequences took 23.7 and 22.8 CPU seconds back to back, so the sequences add well under 10 seconds a corner. At tt the logic bench's cases at `rclk` phases 0, 0.25, 0.5, 0.75 and 0.9 gave wakes of 20 to 22 word clocks, switches from 2 to 1 Gb/s of 25 to 25.75 and from 1 to 2 Gb/s of 43.75 to 44.5, with no word lost and no stray word.

`signoff sim signoff/batwire.toml model --corner tt_25C_1v80`, run after merging the characterisation of the front end's settling, gave the same counts at tt on its own characterisation (`wake_settle_ns = 2.78`): `wake_word_clocks = 22`, `switch_word_clocks = 44.5`, `words_lost_idle = 0` and `words_lost_switch = 0`, in 421 CPU seconds of which 380 were the characterisation. The ss and ff corners were not run through signoff.

The wake meets the specification's 32 word clocks at both rates. The switch from 2 to 1 Gb/s meets it, and the switch from 1 to 2 Gb/s does not.

## Switch from 1 to 2 Gb/s

Counted in 2 Gb/s word clocks, everything that happens before the clock stop costs twice its own count. The sideband takes 4 to 5 old word clocks, the last user word needs one more word through mux8 and then 16 UI of strobe (2 old words), and the last strobe edges must clear the receiver before the clocks stop, which makes at least 8 old word clocks, or 16 new ones. After the restart the 8-word preamble and the path from the wake word to `rx_data` (mux8, strobe path, demultiplexer, FIFO and data register) take at least 16 more. The lower bound is therefore about 32 plus the gap before any margin, and the design sits at 43.5 to 44.5.

| Attempt | Change | 1 to 2 Gb/s (tt) | 2 to 1 Gb/s (tt) |
|---|---|---|---|
| 1 | one sideband message for the whole switch, the TX sends the preamble by itself after the clock stop, FIFOs and dividers reset together before the preamble, postamble of 3 words | 45.5 | 28 |
| 2 | FIFOs restarted apart from the dividers, so the preamble follows the restart by 1 to 2 word clocks | 42.5 | 25 |
| 3 | postamble of 4 words (kept), because with 3 a stale FIFO word reached `rx_data` at `rclk` phase 0.9 | 44.5 | 25.5 |

A postamble of 2 words, the 16 UI minimum, would save 2 to 4 word clocks and was not tried, because attempt 3 shows that even 3 words leave too little behind the last user word.

## Verification

The logic bench runs these cases on the typical corner's data. Every count is printed in the case's record and judged only by the model bench's rows.

| Case | Run | Checks |
|---|---|---|
| 10 | `idle_wake`: train 2 Gb/s, idle and wake, then train 1 Gb/s, idle and wake, then a wake with no strobe | step 11 while parked, the pins equal CODES while parked and after the wake, no user word sent before the idle lost, none delivered twice and no stray word after the idle, the wake ends in step 9, 8 user words in order after the wake with none skipped and no stray word, `hold` 1 to 2 word clocks before the first DQS edge, and the wake with no strobe ends in fail code 5, step 12, with `rx_valid` low |
| 11 | `rate_switch` and `rate_switch_90` (`rclk` at phase 0.9): train both rates, then switch 1 to 2 and 2 to 1 Gb/s | no user word sent before the command or before the clock stop lost, none delivered twice, step 9 after the switch, the pins equal CODES of the new rate, 8 user words in order after the switch with none skipped and no stray word |

tests/test_harness.py holds the counts' own tests (a known count in both word clocks, skipped and stray words, words out of order, missing and garbled logs, words lost before a time, repeated words, cka stopped by `hold` and by a parked strobe, random decisions before the front end settles, the `hold` advance). tests/test_rtl.py tests the TX's park and preamble and the wake match at every shift.

On the typical corner's data with `wake_settle` at 5 ns, `python3 -m batwire.logicbench --corner-data` on the final RTL passed every case with `failures = 0`, in 595 CPU seconds on a loaded machine. Cases 10 and 11 took 32 to 35 of them each.

## Design failures

- **hold fell a whole word clock early.** Case: the first logic bench run of idle and wake at tt found `hold` falling 2.94 word clocks before the first DQS edge at both rates. Cause: the count left out the word that mux8 takes after the TX register. Fix: HOLD_LEAD is 5 word clocks, and the switch's counts moved with it.
- **The switch counted old words as stray.** Case: the first run of the switch reported 14 words with `rx_valid` between the command and the first new word. Cause: the count took every valid word after the command, and the last old user words and the postamble arrive after it. Fix: a stray word is one that the TX never sent.
- **A stale word reached `rx_data` before the drain.** Case: the switch from 2 to 1 Gb/s at `rclk` phase 0.9 delivered one word with `rx_valid` that the TX never sent, 2 word clocks after the last user word. Cause: a 3-word postamble left only one word of zeros behind the last user word in some FIFOs, and once the strobe stopped the reader ran on into a word written 4 words earlier before `rx_valid` fell. Fix: a 4-word postamble, a logic bench case of the switch at phase 0.9, and a check for stray words after idle.
- **A training start during the postamble left DQS parked.** Case: read in the TX's RTL, then shown by its test. Cause: the TX took every sideband request on a change of mode, and a change that came during the postamble was gone by the time it parked. Fix: while parked the TX reads the mode as a level.
- **The switch from 1 to 2 Gb/s missed 32 word clocks.** Case: 45.5 word clocks at tt. Cause and attempts are above. It stays unmet.

## What was not run

- The corner data's `wake_settle` came from the front-end settling note, not from a characterisation run on this branch, which did not yet have it.
- The signoff model bench was run at tt only.
- The limiter's `hold` is modelled as the harness's rule (no cka edge while `hold` is high). The transistor behaviour of the strobe path at wake is the strobe parking bench's.
- The model bench's counts were run at `rclk` phase 0 only. The logic bench's phases were run at tt only.
