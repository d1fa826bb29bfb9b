# Link model

The link model in batwire/model.py stands for the analog path of every DQ bit, from the serial bits at the tx_driver input to the decisions of its two sense amplifiers. It takes one corner's block responses from the characterisation and superposes them bit by bit. The harness around it (word and `wclk` bookkeeping, the RTL through cocotb) uses the `Link` class, and the model bench uses the estimates at the end of the module.

## Equations

Bit n of DQ bit i occupies the driver input from nT to (n + 1)T, with T = 500 ps at 2 Gb/s and 1 ns at 1 Gb/s. Before the first bit every line sits at its long-run zero. With x_i[n] the bits and d_i[n] = x_i[n] - x_i[n - 1] the transitions, the differential SA input (ref_sense - tia_sense) is

    v_i(t) = L0 + (L1 - L0) x_i[j - K]
             + sum over n = j - K + 1 ... j of  R(t - nT) [d_i[n] = +1] + F(t - nT) [d_i[n] = -1]
             + sum over neighbours k = i - 1, i + 1 of  c_k x_k[j - K] + the same sum with X_k rise and fall

where j = floor(t / T) is the bit at the driver input at t, R and F are `step_rise` and `step_fall`, X_1 and X_2 are the crosstalk responses of neighbour 1 (bit i - 1) and neighbour 2 (bit i + 1), and c_k is half the difference of the final values of X_k rise and fall. Responses are interpolated linearly between samples, are zero before t = 0, and hold their last sample after their end. K = ceil(length of the longest response / T) + 1, so every transition before the span has settled.

The strobe of bit i at code c and `half` h has its cka edges of strobe period m at

    t_a(m) = (2m + 1/2) T + D_rise(c, h) + s_i
    t_b(m) = (2m + 3/2) T + D_fall(c, h) + s_i

where D are the `delay_*` tables and s_i is the bit's own skew. SA a decides at t_a, SA b at t_b, and

    q = 1  when  v_i(t + e) + n > theta_side(trim) + o_side,i

with theta the corner's threshold against trim code, o the bit's own offset (logic bench only), n Gaussian noise of `noise_rms` and e Gaussian jitter of `jitter_rms`, both drawn from the Link's own seeded generator (jitter first, then noise). With `cal` asserted v is zero, because both SA inputs are tied to `ref`, and theta is the calibration-mode table. rx_sa's half-unit trim step is off while `cal` is high, so each threshold then lies about half a trim step lower than in use. Each decision takes the table of the `cal` value in force at its own instant.

## Interface

| Call | Returns |
|---|---|
| `load_corner(path)`, `CornerData.from_dict(d)` | the corner, or `ModelDataError` naming the first bad key |
| `Link(corner, ui, skews, offsets_a, offsets_b, noise_rms, jitter_rms, seed, bits)` | a link of `bits` DQ bits |
| `append_bits(bits)` | appends a (bits, n) array of 0 and 1 |
| `cka_edges(bit, first_period, count, code, half)` | (rise, fall) times, code and half one value or one an edge |
| `cka_edges_all(first_period, count, codes, halves)` | the same for every bit, each (bits, count) |
| `voltage(bit, times)` | v without noise, or ValueError for an instant at or past the end of the last bit sent |
| `decide(bit, times, side, trim, cal)` | 0 and 1 as int8 |
| `decide_all(times, side, trims, cal)` | the same for every bit, times (bits, n) |
| `dline_entry(bit, first_period, count)` | (rise, fall) times at which those edges enter rx_dline |
| `in_force(times, change_times, values, initial)` | the value of a control in force at each time |
| `set_strobe(time, running)`, `strobe_present(first_period, count)`, `strobe_at(times)` | the strobe stopped or running from a DQS driver time on, which cka edges exist, and whether it runs at each driver time |

An edge takes the code and `half` in force when it enters rx_dline, at its cka time less its delay, which is the DQS driver edge plus the bit's skew. The harness finds them with `in_force` at the `dline_entry` times and passes them per edge, calling `cka_edges` once with the codes of the rising edges and once with those of the falling edges, because a change can fall between the two edges of one period. Trims and `cal` are taken by `in_force` at the decision times. With `fe_en` low or DQS parked, no cka edge moves. The harness marks such spans with `set_strobe`, and `strobe_present` tells it which edges exist. The whole-word calls cost about 0.95 ms of CPU for 16 bits and one word clock (8 decisions a bit), against 12 ms for the same work bit by bit.

## Corner data

The characterisation writes one JSON file per corner, in SI units. The loader rejects a missing key, a NaN or infinite value, text where a number belongs, a list of the wrong length, a threshold that does not rise with every trim code, a delay that is not positive, a `step_fall` of another length than `step_rise`, and a step whose final value lies more than 20 % from the long-run swing (L1 - L0), with the sign that each step must have.

| Key | Unit | Meaning |
|---|---|---|
| `generator`, `corner` | text | what wrote the file, and the corner name |
| `vdd`, `temp` | V, C | supply and temperature of the corner |
| `dt` | s | sample step of every response |
| `level_low`, `level_high` | V | long-run levels L0 and L1 at the SA input |
| `step_rise`, `step_fall` | V | change of v after a 0 to 1 and a 1 to 0 transition at the driver input at t = 0 |
| `xtalk_rise`, `xtalk_fall` | V | two lists each, neighbour 1 and 2, victim steady |
| `delay_rise_normal`, `delay_fall_normal`, `delay_rise_half`, `delay_fall_half` | s | 64 values, DQS driver-input edge to the cka edge of the same direction |
| `threshold_a`, `threshold_b` | V | 32 values, the input at which SA a and SA b flip in use (`cal` low), each from its own drawn amplifier |
| `threshold_cal_a`, `threshold_cal_b` | V | 32 values, the same with `cal` high |
| `sa_min_input`, `sa_decision_s` | V, s | least input resolved in time, decision time at 1 mV |
| `noise_rms` | V rms | input-referred noise at the SA input from .noise |
| `wake_settle` | s | time from `en` rising until the TIA output and `ref` have settled, with the line parked low |
| `delay_supply_s_per_v`, `delay_temp_s_per_k` | s/V, s/K | strobe path sensitivity at codes 0 and 63 |
| `half_fast_lost` | share | 64 values from 0 to 1, the share of cka edges that rx_dline loses at each code with `half` set and a 1 GHz strobe |

tests/cases/model_synthetic.json is a hand-made corner in this schema, written by `synthetic_corner()` in tests/test_model.py. Its steps are exponentials (200 ps rising, 100 ps falling, 200 mV), its crosstalk pulses are t/tau exp(1 - t/tau) with tau = 100 ps and peaks of 10 mV and 5 mV, its delays are straight lines of 10 ps a code (40 ps with `half`, falling 20 ps after rising), and its thresholds are 5 mV and 6 mV a code with zero at code 16. Its calibration-mode tables equal its in-use tables, so the earlier tests and harness cases keep their answers, and the test of the calibration table builds its own pair. It serves the tests and the harness until characterised corners exist.

## Estimates

The estimates run a three-line lane: the victim between two neighbours, as in the transistor lane, with no skew. The victim sends PRBS7 and the neighbours their own PRBS7 (seeds 0x35 and 0x4B, as in the lane bench). An edge belongs to the bit whose eye centre lies nearest to it, with the centre half a UI after the data latency (the mean time at which `step_rise` and `-step_fall` cross half their final value). The rising and falling edges of one strobe period are placed together at their mean phase, so that every bit is sampled exactly once.

| Function | Figure | Noise and jitter assumed |
|---|---|---|
| `eye_height` | lowest v of a 1 less the highest v of a 0 at the cka rising and falling edges, and their midpoint, as `measure.eye_height` takes them in the lane bench | none |
| `isolated_bit` | errors over a 1 after 256 zeros and a 0 after 256 ones, each sampled once by SA a and once by SA b, where a margin from the threshold under `sa_min_input` is an error | none, with neighbours on PRBS7 |
| `margin_scan` | worst margin from the threshold at each common shift of both strobe edges, for each SA and together, over two PRBS7 periods | none |
| `eye_width` | span in UI of shifts whose worst margin exceeds `sa_min_input` + Q `noise_rms`, less 2 Q times the strobe jitter, at 2 Gb/s (Q = 7 for 1e-12) | `noise_rms` and `strobe_jitter_rms` |
| `run_bits` | (errors, bits) over PRBS7 at the stored codes | `noise_rms` and `strobe_jitter_rms`, per decision |
| `drift_margin` | worst margin after the strobe path moves by `delay_temp_s_per_k` times 20 K either way | none |
| `strobe_jitter_rms` | strobe jitter in s rms | `SUPPLY_NOISE_RMS` (10 mV rms) times the supply sensitivity interpolated between codes 0 and 63, with `OTHER_JITTER_RMS` (5 ps rms) added in quadrature |
| `centred_codes` | codes as a noise-free training would find them (below) | none |

`assumptions(corner, code)` returns the noise and jitter that `run_bits` and `eye_width` assume, for printing beside their figures. `plot_margin_scan` writes the scan as a small PNG. A 10^6-bit `run_bits` at 1 Gb/s takes 1.5 s of CPU on the synthetic corner (5 s with responses 20 ns long), and each of the other estimates well under a second.

`centred_codes` stands in for the logic where no trained codes exist. A code is open when the smaller margin of SA a and SA b exceeds `sa_min_input` + Q `noise_rms`. The first pass puts each trim nearest its own eye centre at every code and takes the middle of the widest open run (the smallest code among equals). Its trims are then kept, and the second pass takes the middle of the widest open run at those trims. A run that touches code 0 or 63 is taken as it is, where the logic would rescan with `half` set.

`estimates(corner, full_codes, half_codes)` gathers the bench's figures at one corner on stored codes, and `python3 -m batwire.model CORNER.json` prints them, with centred codes unless `--codes` and `--half-codes` are given.

| Figure | Meaning |
|---|---|
| `isolated_bit_errors`, `isolated_bit_margin_mv` | `isolated_bit` at 2 Gb/s |
| `eye_width_ui`, `eye_open_ui` | `eye_width`, after and before the jitter is taken off |
| `eye_height_mv`, `eye_centre_offset_mv` | PRBS7 eye at the stored code, noise-free, and its centre against `ref` |
| `drift_margin_mv` | `drift_margin` for 20 K |
| `half_rate_errors`, `half_rate_bits` | `run_bits` over 10^6 bits at 1 Gb/s on the 1 Gb/s codes |
| `noise_mv_rms`, `supply_noise_mv_rms`, `strobe_jitter_ps_rms`, `half_rate_jitter_ps_rms`, `q` | what the figures assume |

## Assumptions

- Rising and falling transitions have their own responses, so the driver's unequal edges (a zero passes the nfet resistor in triode, a one in saturation) are kept. What superposition cannot keep is any dependence of an edge on the level that it starts from. A transition from a line that has not settled is taken as the sum of the settled responses. The lane bench's comparison of eye heights (within 20 %) is the check on this.
- Transitions that left the span are counted through the level of the bit before the span, not as a sum of their final values, so that a small mismatch between the final values of `step_rise` and `step_fall` does not accumulate over a long run.
- Crosstalk is characterised with the victim steady and is added linearly. Only bits i - 1 and i + 1 couple to bit i, so bits 0 and 15 have one neighbour.
- The sense amplifier is a comparator with a threshold, one table in use and one with `cal` high. Metastability, hysteresis and kickback are left out. `sa_min_input` enters only the isolated-bit count and the required margin, and `sa_decision_s` is carried but not used.
- SA a and SA b each have their own tables, taken from the drawn amplifiers on the extracted rx_frontend. A code whose threshold lies beyond the characterisation's search window (-150 to +250 mV) carries a value beyond the window's edge, so in the model it decides one way at every input that the lane makes, as the drawn amplifier does there.
- Noise and jitter are Gaussian and independent from one decision to the next. Supply noise in silicon is correlated over many edges, so the model treats its slow part as jitter rather than as the drift that it is. Slow drift is covered by `drift_margin`.
- Front-end wake settling, the limiter's recovery after `hold` and the strobe preamble are not modelled. A stopped strobe only removes edges.
- The skews of the logic bench are a fixed-seed uniform spread of ±100 ps with bit 0 at zero, and random SA offsets are drawn only there. Corner runs use the corner's thresholds and no offset.

## Calibration

The logic's calibration keeps the highest trim code that still decides a one with both SA inputs on `ref`, so with one table it leaves the threshold up to one step below zero. rx_sa's half unit is on only in use, so the model searches on the calibration-mode table and slices data on the in-use table. The logic bench's calibration case (`offset_beyond_trim`) compares the RTL's trims with `calibration.search` on the calibration-mode tables and the bench's offsets, and reports the residual as the in-use threshold plus offset at the code found, for the 31 SAs that are not planted.

| Run | Residual, least to largest (mV) |
|---|---|
| RTL on the model, tt corner file of the run below (`offset_beyond_trim`, passed) | -9.8 to +5.8 |
| `calibration.search` alone on the same tables and offsets, noiseless | -10.9 to +4.6 |
| the same search with the in-use table in both places (no half step) | -17.2 to -0.1 |

The half step brings the worst residual within the 12 mV of `sa_offset_trimmed` in this model run, but it does not centre it, because the half unit moves the threshold by about 0.3 of a step near code 16 (doc/notes/characterisation.md). The tables of that run were measured at five codes of the rx_sa schematic and interpolated, so the step next to each code was an estimate. The present characterisation measures nine codes of each drawn amplifier and checks the interpolation at three more (the model characterisation note, How each figure is taken). `tall_eye`, whose corner now scales both tables alike, also passed. No other logic case was run.

## What was run

tests/test_model.py runs the model on the synthetic corner and on variants of it (91 tests, about 6 s). The CPU times above come from runs on the synthetic corner.

`signoff sim signoff/batwire.toml model --corner tt_25C_1v80` ran once at commit 2976145 and once, for comparison, on a copy of main at 68c55d8, which calibrates on the in-use table. Both are schematic characterisations with model estimates. The lane bench was not run, so the model error against the transistors was not measured.

| Figure | 2976145 | main at 68c55d8 | Last CI run |
|---|---|---|---|
| `training_us` | 22.85 | 19.99 | 20.5 |
| `isolated_bit_errors` | 0 | 0 | 0 |
| `eye_width_ui` (worst bit) | 0.142 (bit 10) | 0.196 | 0.175 |
| `char_cpu_seconds` | 274.1 | 305.6 | about 300 to 390 |
| bench `cpu_seconds` | 306.3 | 330.9 | 330 to 409 |

The corner runs carry no SA offsets, so calibration now ends at trim 16 (calibration-mode threshold -0.6 mV) where it ended at 15 on the in-use table (+4.2 mV at 16). From that start the later steps trained bits 3, 10 and 12 to other codes (bit 3 now with `half` set, bit 10 at code 45 with `half` instead of 26), and bit 10 sets the worst eye width. Why training took 2.9 us longer was not traced further. Bit 0 trained to the same codes in both runs (15 with `half`, trims 17 and 17). The two CPU times differ by more than the 37 s that the calibration-mode SAs add, and in the other direction, so the spread between runs hides the addition.

## Problems met

- Case: the first `run_bits` assigned each strobe edge to its nearest eye centre on its own. Cause: with rising and falling delays that differ, a strobe near a crossing can send both edges of a period to the same bit and skip the next. Fix: the two edges of a period are placed at their mean phase and take consecutive bits, and `run_bits` fails unless every bit is sampled exactly once.
- Case: the harness's pattern of one call per bit and side for each word clock took 12 ms of CPU a word clock, so a run of 50 000 word clocks would take 10 minutes. Cause: numpy's fixed cost on arrays of four instants. Fix: `cka_edges_all` and `decide_all` take all 16 bits in one call (0.95 ms).
- Case: `centred_codes` first took the code of the largest eye height, which on the synthetic corner lies where SA b samples the last picosecond of its bit (code 23), and a 20 K drift then cut the margin from 87 mV to 36 mV. Cause: responses that start at t = 0 keep the eye growing until the next transition. Fix: the code is the middle of the widest run of open codes, as timing training takes it.
