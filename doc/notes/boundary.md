# Boundary between the link model and the logic

The logic never sees a waveform. On the base die it sees, for each DQ bit, one 8-bit word per cycle of that bit's divided strobe, and it answers with the bit's delay code, `half`, trim a, trim b and the shared `cal`. The link model in batwire/model.py stands for everything between the TX words and those RX words: mux8, tx_driver, the channel, the front end, the strobe path, rx_div and rx_demux. The rules below are the model's timing, and the logic's discard counts and time-outs are sized from them.

## Clocks

| Clock | 2 Gb/s | 1 Gb/s | Source |
|---|---|---|---|
| `tx_clk` (TX word clock, ck250) | 250 MHz | 125 MHz | controller |
| `tx_uclk` (TX user clock) | 125 MHz | 62.5 MHz | controller, rising with every second `tx_clk` edge |
| `rclk` (RX logic clock) | 250 MHz | 125 MHz | divided from the forwarded command clock, locked in frequency to `tx_clk` at an arbitrary phase |
| `wclk[i]` (bit i's ck4) | 250 MHz | 125 MHz | bit i's rx_div, from its own delayed strobe |

A word clock below is one period of `tx_clk`, 4 ns at 2 Gb/s and 8 ns at 1 Gb/s.

## Words

| Signal | Width | Direction | Meaning |
|---|---|---|---|
| `tx_word` | 16 x 8 | TX logic to mux8 | bit i at [8i+7:8i], sent from bit 8i (d0) first, one word per `tx_clk` |
| `rx_word` | 16 x 8 | rx_demux to RX logic | bit i at [8i+7:8i], bit 8i (d0) the earliest decision, an SA a decision |
| `wclk` | 16 | rx_div to RX logic | bit i's ck4 |

Serial bit 8w + j of a DQ bit is bit j of the w-th word that `tx_word` carried for it.

## Analog controls

| Signal | Width | Direction | Meaning |
|---|---|---|---|
| `dly_code` | 16 x 6 | RX logic to rx_dline | bit i at [6i+5:6i] |
| `dly_half` | 16 | RX logic to rx_dline | `half` of bit i |
| `trim_a`, `trim_b` | 16 x 5 | RX logic to rx_sa | bit i at [5i+4:5i], code 16 at mid-range |
| `cal` | 1 | RX logic to every rx_frontend | ties both SA inputs to `ref` |
| `fe_en` | 1 | RX logic to every rx_frontend, strobe TIA and limiter | front end on |
| `hold` | 1 | RX logic to rx_limiter | high holds the limiter output low |
| `div_rst` | 1 | RX logic to every rx_div | high holds ck2 and ck4 low |
| `dqs_en` | 1 | TX logic to the DQS mux | DQS toggles through the word sent with it, and stays low otherwise |
| `parked` | 1 | TX logic to the controller | DQS has stopped and its last edges have cleared the receiver |

Every control is a register output on `rclk` and is static between changes.

## Timing rules of the model

1. Bit n of a DQ bit occupies the tx_driver input from t0 + n UI to t0 + (n + 1) UI. The DQS driver input changes at t0 + (k + 1/2) UI, rising for even k, so its edges sit at the data centres as the quadrature launch makes them.
2. cka of bit i rises at the DQS rising edge plus the strobe path's rising delay at the bit's code and `half`, plus the bit's own skew, and falls at the DQS falling edge plus the falling delay and the same skew. SA a decides at the rising edge of cka, SA b at its falling edge, on the difference of the SA inputs at that instant.
3. An edge takes the code and `half` in force when it enters rx_dline, at its cka time less its delay. Trims and `cal` act on the decisions made after they change.
4. After `div_rst` falls, the first rising edge of cka more than 1 ns later raises `wclk`, and so does every fourth rising edge after it. `wclk` is high for half its period. Which SA a decision starts a word is therefore set at release, on each bit alone, and framing takes it out.
5. Word m is the one presented after `wclk` rising edge m. It holds the eight decisions from the rising edge of cka at `wclk` edge m - 1 up to, and not including, the one at edge m, with d0 the first SA a decision. It changes 2 UI after edge m and holds until 2 UI after edge m + 1.
6. The logic captures `rx_word` on the rising edge of `wclk`, so edge m + 1 captures word m.
7. With `fe_en` low, with `hold` high at the cka time, or with `dqs_en` low for the word in which the DQS edge falls, that cka edge does not exist. rx_div does not count it, and no SA decides on it.
8. A decision made less than `wake_settle` (corner data) after `fe_en` rose is a seeded random bit, so a word read before the front end has settled is wrong.

## Pipeline latency

A change of code that the logic registers at an `rclk` edge reaches every decision whose edge enters rx_dline after it. The strobe path takes up to 3.4 ns at 2 Gb/s (ss, code 63) and about 5.5 ns with `half` set. The first word whose eight decisions all carry the new code is then completed within one strobe path delay and two word clocks, captured one word clock later, and crosses the Gray FIFO in two `rclk` cycles of synchronisation and one of reading. The self-synchronous check of that word's first bits still looks back 7 UI into the word before, unless the checker clears its history after a discard. In all that is at most 7.7 word clocks at 2 Gb/s (0.84 for the line at ss and code 63, 6 for the pipeline, 0.875 for the look-back) and 7.6 at 1 Gb/s, before any FIFO read offset. The logic therefore discards 8 word clocks after every change of code, `half` or trim during training, with the read offset at its smallest safe value and no register added between the FIFO and the checker, and applies the trained offsets only at framing. A rescan with `half` at 2 Gb/s at ss would need 8.25, but the rescan is needed only where the normal range is short (ff), where it needs 7.64.

Each code of a scan then costs 16 word clocks (8 discarded and 8 counted), so a scan of 64 codes is bounded by 1024 word clocks, 4.1 us at 2 Gb/s and 8.2 us at 1 Gb/s, and the time-outs are sized from that.

The architecture's plan counted 4 word clocks, without the strobe path's own delay and the capture. A discard shorter than the latency leaves old-code decisions inside the 7-bit span of the self-synchronous check, which then counts errors that the new code does not make.

## Sideband

The RX logic asks the TX for a pattern over a slow sideband, which the benches model as 4 `tx_clk` registers. `sb_mode` leaves an `rclk` register, so the TX acts on a change 4 to 5 word clocks later, at its fifth `tx_clk` edge after the `rclk` edge.

| `sb_mode` | TX sends |
|---|---|
| 0 | user data through the 16-to-8 gearbox |
| 1 | PRBS7 on every DQ bit |
| 2 | the framing pattern |
| 3 | DQ low with DQS running |
| 4 (park) | on the change, a postamble of 4 words of DQ low with DQS running, then DQ and DQS low |
| 5 (wake) | while parked, the preamble, then user data |
| 6 (switch) | on the change, the postamble, 5 parked words, the preamble, then user data |

The preamble is 8 words with DQS running, 7 of DQ low and then the wake word 0x4B (bit 0, a one, first). Modes 4 to 6 otherwise send user data, so the RX can set `sb_mode` back to 0 after a wake without a change on the line. While parked the TX reads the mode as a level, and modes 0 to 3 start DQS again at once, which a training from idle needs.

## Clock stop in a switch

The controller owns the clocks. After a rate switch is asked for, `parked` rises 2 words after DQS stops, and the controller must stop `tx_clk`, `tx_uclk` and `rclk` before the next `tx_clk` edge after it sees `parked` (the bench stops at the first `rclk` edge after that `tx_clk` edge), and start them again at the other rate with `rclk` at its old phase. Both ends count word clocks through the stop, and the TX sends the preamble one or two `tx_clk` edges after the restart, depending on the `rclk` phase. A controller that stops later would send the preamble at the old rate.
