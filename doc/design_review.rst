Design review
=============

The plan of the slice was reviewed before design work by reading it against the specification and working concrete cases through it at the worst corner. A second reading later added five cases. Every finding is below with its severity, the fix that the design carries, and the test or run that covers it. "Not yet covered" means that the part which carries the fix is not built yet, and the part stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The DQ eye is not centred on a replica of the TIA trip point, because the nfet resistor passes a zero in triode and a one in saturation (I0/I1 of 2.1 to 3.7). At ss the centre sits 26 to 43 mV off.
     - Blocks training at ss
     - rx_ref is a scaled TIA fed by half-strength copies of the nfet resistor from vdd and vss, so it sits at the midpoint of the long-run levels. Trim step 6 to 8 mV, range at least ±90 mV. Vertical centring runs before fine timing.
     - The lane bench prints the eye centre's offset from ref (eye_centre_offset_mv) at every corner, and the PRBS rows. The mismatch bench (satrim) is not yet covered.
   * - Slicing the strobe at the DQ reference moves each crossing by 65 to 108 ps, so the two SAs sample up to 190 ps apart on one code.
     - Loses 40 % of timing margin
     - rx_limiter slices at a low-pass of its own input (poly resistor and MIM, τ near 5 ns). The delay line's rising and falling delays are measured apart.
     - The lane bench prints the strobe's duty-cycle error at cka (strobe_duty_error_ps) at every corner, and the dline bench prints rising and falling delays and their largest difference. The duty-cycle error with mismatch (satrim bench) is not yet covered.
   * - Offset calibration had no strobe, so every SA timed out and reported failure, and a row asking for one reported failure passed.
     - Blocks training from reset
     - cal shorts the SA inputs while DQS keeps toggling, dividers and FIFOs are released once the strobe runs, and a missing strobe has its own fail code.
     - Logic bench case 2 (an offset beyond the trim range on exactly one of the 32 sense amplifiers, which alone is reported while the other 31 calibrate) and case 3 (no strobe, its own fail code).
   * - Timing centring ran at the calibration threshold, which sees about 5 % of the eye width at ss.
     - Blocks training at ss
     - Coarse timing scan, vertical centring at its best code, then the fine scan.
     - Logic bench case 4 (the eye's centre offset by half its height) and the training trace in doc/training_trace.png, and training_us at every corner of the model bench.
   * - A checker aligned once cannot score a scan across a UI, and a one-UI range splits the eye at ff.
     - Blocks training at some corners
     - Self-synchronous PRBS7 check, 4 word clocks discarded after each change, the centre of the widest bounded window, and a rescan with `half` set.
     - The dline bench prints the range with `half` (row delay_range_half_fast), and logic bench case 1 trains both rates at eight strobe insertion delays over one UI.
   * - A double-tail SA returns to zero before the demultiplexer samples it, so SA b's bits are captured as 0.
     - Blocks PRBS at every corner
     - An SR latch in rx_sa holds q for a whole strobe period, and rx_demux retimes qa on cka before the 1:4 latches.
     - The lane's PRBS rows, and the sa bench's decision time for 1 mV (rows sa_decision_time and sa_decision_time_ss_cold).
   * - Idle entry lost the last word, and a tri-stated DQS chattered at the trip point.
     - Blocks the function
     - At least 16 UI of strobe after the last data, DQ and DQS driven low through idle, and the first strobe edge after settling releases the dividers.
     - The model bench's words_lost_idle and words_lost_switch rows at every corner (the last user word sent before idle and before a switch reaches rx_data), and logic bench cases 10 and 11. As built, the postamble is 4 words (32 UI), because with 3 a stale FIFO word reached rx_data at an rclk phase of 0.9.
   * - CI time was counted at 50 minutes on 8 cores.
     - Costs schedule
     - Lean characterisation in the lane (the delay codes stepped within one transient), per-bench budgets, and the model-row fault at one corner.
     - The CI log prints every bench's wall and CPU time.
   * - Training and wake counts left out about 3.5 word clocks of pipeline after every change.
     - Loses margin
     - 4 word clocks discarded per change, coarse-to-fine scans, and wake started by the RX with the preamble a fixed 4 word clocks after the sideband message.
     - training_us, wake_word_clocks and switch_word_clocks at every corner of the model bench. The switch from 1 to 2 Gb/s takes 43.5 to 44.5 word clocks against 32 and stands in signoff/pending.
   * - The energy budget left out the couplings' load on each TIA and the strobe driver's double rate.
     - Within the limit
     - A budget of 6 pJ/bit, with each part measured from its own supply.
     - The lane bench prints energy_pj_per_bit and its four parts at every corner (row energy_per_bit at tt).
   * - The read direction would later add load to every pad.
     - Loses margin later
     - Every pad carries the other direction's parked blocks now (a tri-stated tx_driver at the base die, a powered-down rx_tia at the controller).
     - The lane bench, which holds both on every line.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Nothing aligns received words. With `half` set two DQ bits can train one UI apart, and each divider starts in its own phase, so words come out rotated while the self-synchronous check reports zero errors.
     - Corrupts written data
     - Training and every preamble end with a framing word, and each bit sets its bit slip and FIFO read offset from it. The transistor lane already frames its compared bits on a preamble of eight zeros and eight ones.
     - Logic bench case 1 compares whole words of all 16 bits with those sent, after framing, at both rates. Every preamble ends in a wake word that each bit matches at all eight slips at once, covered by logic bench cases 10 and 11 and the model bench's wake and switch counts, which count to the first word equal to the one sent.
   * - While DQS is parked the limiter's slicing level follows its input, so mismatch decides its output and a false edge can release the dividers.
     - Blocks wake
     - While DQS is parked the slicing level is held at a midpoint from a copy of rx_ref, and released to the low-pass after several strobe cycles. As built, `hold` instead sets a latch that pulls the slicer's input off its trip point (about 4 uA into 220 kohm of poly), so the parked output is defined, and the first strobe pulse clears it.
     - The strobe_park bench at every corner, at 2 Gb/s and 1 Gb/s: no cka edge while parked, and the preamble's first clean period.
   * - The coarse scan can step over a closed band of 150 ps at 1 Gb/s, and fine timing then stores the band as the centre.
     - Corrupts training at ss
     - Fine timing tests every code inside the candidate window and splits the window at any error.
     - Logic bench case 6 (two eyes split by a 150 ps closed band).
   * - The self-synchronous PRBS check counts an all-zero stream as error-free, so a stuck driver or a threshold beyond every level passes.
     - Corrupts training and the wake row
     - Seven consecutive zeros count as an error, and wake and rate switch compare words with those sent.
     - Logic bench case 7 (a bit stuck low and one stuck high, errors counted). The lane compares against the bits sent, so it is not affected, and the wake and switch counts end at the first word equal to the one sent, never at a word of zeros.
   * - A 1.8 ns range with `half` cannot always show a window bounded by errors at 1 Gb/s at ff.
     - Blocks training at ff
     - The delay line reaches at least 2.0 ns at the fast corner with `half` set.
     - The dline bench at every corner (row delay_range_half_fast in the project's configuration).

Changes since the review
------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Change
     - Severity
     - Reason
     - Covered by
   * - rx_limiter is an AC-coupled self-biased inverter chain in place of a differential stage. It still slices at the mean of its own input, through a MIM and a poly feedback resistor.
     - Changes a block of the plan
     - The differential stage had too little headroom for its PMOS pairs at the TIA's 0.95 V level at ss and lost the strobe, and its duty-cycle error reached 238 ps. The slicer has no differential pair, though the trip-point mismatch of the slicer and its first gain inverter still reaches the duty cycle (about 0.5 ps per mV). With its output stage tapered for the byte load, its own duty-cycle error on the real strobe is within 6 ps at the three corners at both rates (limiter_strobe and dline_strobe testbenches).
     - The dline_strobe testbench at each corner and the lane bench's strobe_duty_error_ps. The change was reviewed afterwards, below.

Review after the first lane
---------------------------

The plan was read again with the circuits as built and their measured figures. The seven cases below came from that reading and from the lane's own figures.

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss the eye (196.5 mV, centred 18.7 mV from ref) is taller than the trim reaches (-89 to +94 mV), so vertical centring misses a limit on every bit.
     - Blocks the ss rows
     - A limit beyond the trim range is clipped to the range end and flagged, and only a starting trim that errs fails.
     - Logic bench case 5 (a 200 mV eye against a ±90 mV reach), and the model bench at ss.
   * - Coarse timing by fewest errors ties over a range of 2.8 UI, and the smallest-code rule sends ordinary cases into the half-mode rescan.
     - Blocks 2 Gb/s training at ss
     - The candidate is the longest run of error-free coarse codes bounded by errors on both sides, and the rescan runs only when none exists.
     - Logic bench case 1 (eight strobe insertion delays over one UI, both rates), and the model bench at every corner.
   * - The fine scan's window holds two to four times the codes that its time-out was counted for.
     - Blocks 1 Gb/s training
     - Each scan's time-out is sized from its count of codes at the smallest step, and the training sum is restated at the fast corner.
     - Logic bench case 9 (the fast corner's smallest step over the whole range), and training_us at ff.
   * - The strobe limiter drives eight delay lines and about 40 fF of wire in the slice but one line in every bench.
     - Loses margin at ss
     - Every bench that holds rx_limiter, the lane and the model's characterisation load it with spice/byte_load.sp (seven more rx_dline input buffers and the byte wire), and its output stage is sized for that.
     - The lane's strobe_duty_error_ps at every corner, and the dline_strobe testbench.
   * - A free-running rclk walks each FIFO read offset through its four words.
     - Blocks the link in silicon
     - rclk is divided from the controller's forwarded command clock, locked in frequency at an arbitrary phase, and the benches give it such a phase.
     - Logic bench case 8 (rclk at four phases).
   * - The strobe path is 1.2 to 3.4 ns long and the data path a few hundred ps, and nothing tracks the difference.
     - Loses margin
     - The dline bench prints the delay's sensitivity to supply and temperature, and the model turns an assumed supply noise into strobe jitter with it.
     - The dline bench's sensitivity figures, and the model's eye width with that jitter.
   * - The sense amplifier's PMOS pair loses its overdrive at the real common mode at ss and cold (514 ps for 1 mV, a trim range of -124 to +63 mV).
     - Blocks the crossed corner
     - The input stage keeps its overdrive at that common mode at every crossed corner. The budget is not eased.
     - The crossed-corner table (runs/crossed/), and the sa bench's project rows at ss and -10 C.

Changes since the review after the first lane
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Change
     - Severity
     - Reason
     - Covered by
   * - The logic discards 8 word clocks after every change of code, half or trim, where the plan counted 4.
     - Costs training time
     - Counted by the model's timing rules, the latency to the first word of new-code decisions is up to 6.5 word clocks at 2 Gb/s and 6.7 at 1 Gb/s (the strobe path's own delay, the word in assembly, the capture and the Gray FIFO), and a shorter discard leaves old decisions inside the 7-bit span of the self-synchronous check.
     - training_us at every corner, and the logic bench. The change was reviewed afterwards, below.

Review of the AC-coupled limiter and the discard
------------------------------------------------

The AC-coupled limiter of the lane's third pass and the discard of 8 word clocks were read by a reviewer with no part in either, who worked cases by hand and with short ngspice runs of the strobe path (tx_driver, channel, rx_tia, rx_limiter with the byte load, rx_dline at code 32) at ss, ff and the crossings ss at -10 C and ff at 105 C and 1.71 V. A Monte Carlo of the slicer, wake transients at tt and half mode with the byte load at ff were not run.

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The limiter's last inverter (1/2 um) cannot drive the byte load. With it the rise at ss takes 420 ps, and the duty-cycle error at cka is -102 ps at ss and -172 ps at ss and -10 C, against -17 and -15 ps with one delay line.
     - Blocks the 20 ps duty-cycle budget
     - A tapered output stage (2.5/5 um then 6/12 um gave -23, +16, -25 and -17 ps at ss, ss cold, ff and ff hot), and the byte load in dline_strobe, limiter_strobe and the model's characterisation as well as the lane.
     - The lane's strobe_duty_error_ps at every corner, and the dline_strobe testbench.
   * - rx_limiter has no `hold`, and with DQS parked low its output sits high. When `en` rises, cka shows a low pulse of 0.7 to 1.8 ns, whose rising edge would release the dividers, and the first DQS edge then makes no cka edge.
     - Blocks wake
     - A `hold` input in the g2 position (a NAND) drives the output low while held, with the slicer running behind it so the coupling capacitor settles.
     - The strobe_park bench at every corner (no cka edge while parked or at the release of `hold`, a clean strobe within the first half of the preamble).
   * - The poly feedback centres the slicer's output, not its slicing level, so a trip point away from vdd/2 becomes duty-cycle error. At ss and -10 C the trip sits 74 mV under vdd/2 and the limiter output is at +24 ps.
     - Loses margin at the crossed corner
     - Size the slicer's P/N ratio for a trip near vdd/2 at ss and -10 C, and run the strobe benches at the crossed corners.
     - The crossed-corner table (runs/crossed/).
   * - The latency count left out the checker's 7-UI look-back into the word before the discard, which makes it 7.7 word clocks at 2 Gb/s and 7.6 at 1 Gb/s, not 6.5.
     - Loses margin
     - The count is restated with the look-back in the boundary note, and 8 is kept as the smallest whole count for both rates, with no register between the FIFO and the checker.
     - training_us at every corner, and the logic bench.
   * - A scan's time-out counted 12 word clocks a code, but a code now costs 16, so a scan of 64 codes would time out at code 48.
     - Blocks the smallest-step case
     - A scan is bounded by 64 codes of 16 word clocks (1024), 4.1 us at 2 Gb/s and 8.2 us at 1 Gb/s.
     - Logic bench case 9 (the fast corner's smallest step over the whole range).

Found sound: a unique operating point of the slicer at all five corners, the coupling capacitor's charge through a parked-low DQS (cka within 5 ps of its final duty by cycle 21 at ss and 1 GHz, inside the 32 cycles of the preamble), the high-pass corner against the 500 MHz strobe, the slicer's noise (under 0.1 ps), and training with 8 discarded (17.5 us for both rates with a rescan, 22 us if every 1 Gb/s fine scan spans 70 codes). The reviewer also found that the slicer's trip follows the supply at 0.4 mV/mV, which adds about 1.7 ps for each 10 mV of supply noise to the strobe path's sensitivity.

Changes since the review of the limiter and the discard
-------------------------------------------------------

The changes below were made while the logic, the model and the crossed corners were built. None has had an independent review yet.

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Change
     - Severity
     - Reason
     - Covered by
   * - Fine timing scans four codes beyond each end of the candidate window, not three, and counts the coarse codes that erred as errors. With `half` set the coarse scan takes every second code. A bit with no error-free coarse code repeats the coarse scan with its trims 8 codes up and then down, and the start check of vertical centring is tried three times.
     - Changes the training sequence
     - With the model's strobe jitter (about 26 ps rms against 15 ps steps) an edge code erred in one measurement and passed in the next, so windows bounded by coarse errors counted as open, and with `half` a coarse run of 4-code steps bridged two eyes.
     - The logic bench (every case) and training_us at every corner.
   * - The FIFO read offset is a delay of 0 to 3 words after the Gray FIFO, not a move of its read pointer.
     - Changes the word path
     - A 4-word FIFO read at an arbitrary clock phase has only two safe read distances.
     - Logic bench cases 1 and 8 (words of all 16 bits at eight insertion delays and four rclk phases).
   * - rx_tia pulls up mainly through a pfet_01v8_lvt and feeds back through diffusion resistors behind an nfet_01v8_lvt switch, and rx_ref copies it. It draws 1.67 mA at tt and 2.66 mA at ff, against about 1 mA before.
     - Changes the operating point
     - At ss and -10 C the earlier stage idled at 0.41 mA with a 156 ohm input, and the pair's eye fell to 18.9 mV with an isolated zero on the wrong side of ref.
     - The crossed-corner table (pair_prbs at every crossing), the lane at every corner, and energy_per_bit at tt.
   * - rx_sa has an NMOS-input preamp with split clocked tails.
     - Changes a block
     - The PMOS pair lost its overdrive at the real common mode at ss and cold (finding 17).
     - The sa bench's rows at every corner and at ss and -10 C, and the lane.
   * - mux2 cross-couples its two clock phases.
     - Changes a block
     - At ss and -10 C its clock phases drifted 11 ps apart, and bits sent in the low half came out up to 15.7 ps short.
     - The mux8 bench's rows at every corner and at ss and -10 C.
   * - rx_dline switches a separate half bank on every node through its own gate, selected by the code bit and `half`.
     - Changes a block
     - The half units behind the normal gates were hidden at ff and lost codes at ss.
     - The dline bench's rows at every corner.
   * - rx_sa has one more trim unit on dip, switched on by cal low, so every threshold in use sits half a step above the one that calibration saw.
     - Changes a block
     - Calibration keeps the highest code that still decides a one with both inputs on ref, so the residual offset lay between one step below zero and zero (-2.4 to -14.9 mV on three schematic samples against 12 mV).
     - satrim on 20 samples (sa_offset_trimmed), and the logic bench's calibration case, which now compares the RTL's codes with calibration.search on the calibration-mode thresholds.
   * - rx_dline drives ckb through an inverter as large as the one on cka.
     - Changes a block
     - On the drawn front end ckb carries 30 fF of wiring, and the half-size driver's 280 ps edge left SA b's outputs stuck high in the lane at tt.
     - The lane at every corner.
   * - rx_frontend is drawn, and the lane, the characterisation and satrim simulate its extraction. The degeneration resistors of rx_tia_core and rx_ref are 0.51 um long, not 0.5 um.
     - Changes the data path's parasitics
     - The specification asks for the drawn front end. Magic's P+poly.1a rule counts a 0.5 um high-po body 0.16 um short.
     - DRC, LVS and the analog configuration's row, the lane at every corner (doc/notes/extracted_lane.md).

Review after the drawn front end
--------------------------------

The drawn front end, its extraction in the lane, the logic's flow and CI were read against the specification once the front end was first drawn. The findings on the front end and on CI are below with their fixes. Those on the logic's size, the rate switch and the commands are not mended yet and stand in signoff/pending (logic_size, the flow rows, rate_switch_time and the review faults).

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The first drawn rx_sa carried about ten times the wiring it was sized for (33 to 38 fF on dip and din, 29 to 34 fF on latp and latn, 28 to 36 fF on ck and ckb, against 2 to 5 fF). The reset no longer restored the preamp outputs (44 mV of hysteresis at ss), and the lane on the drawn block framed no word at ss and erred on 7 of 136 bits at ff.
     - Blocks prbs_every_corner
     - rx_sa is sized with the wiring budgets as estimated loads (dip and din 12 fF, latp and latn 10 fF, ck and ckb 15 fF, the tails and the trim head 8 fF) and redrawn compactly, rows about shared channels with no trunks or spine. The drawing is checked net by net against the budget table (batwire/data/wiring_budget.toml) with the wiring tool, and the sense amplifier layout notes give the table.
     - The sa bench's rows on the extraction at every corner and at ss and -10 C, the rx_frontend configuration's decision-time row on the extracted block, and prbs_every_corner and eye_height_slow on the extracted front end at every corner.
   * - The calibration transmission gates sat in series with the data. Near 0.95 V on both ends body effect left each at 2.6 kohm at tt and 23 kohm at ss and -10 C, a time constant of 0.2 to 0.7 ns against some 75 fF in a 0.5 ns bit.
     - Loses eye, breaks the crossed corner
     - No element lies between the TIA output and the amplifier inputs. A shunt equaliser (30 um low-threshold NMOS and PMOS) joins `tia` and `ref` only while `cal` is high, and DQ is held low by the transmitter during calibration.
     - The lane at every corner on the extraction, the satrim bench (which holds rx_frontend in calibration and prints the difference between `tia` and `ref`), and sa_offset_trimmed.
   * - The model trained on the schematic amplifier's thresholds, while the drawn amplifier sat -9 mV off at code 16 at tt.
     - Loses margin
     - The model's characterisation reads the threshold against code of both drawn amplifiers from the extracted rx_frontend, in use and with `cal` high, at each corner.
     - The model bench and the lane's model comparison at every corner (eye height within 20 %).
   * - With only the TIA's head and park device off during calibration, its feedback switch joined the output to the pad, which the transmitter holds low. The equaliser then carried about 0.67 mA from rx_ref, the amplifiers saw about 0.35 V between their inputs at tt, and calibration failed on every amplifier.
     - Blocks training from reset
     - rx_tia_core has its own `park` port, and `run` (the head and the feedback switch) is `en` and not `cal`, so the released TIA leaves `tia` to the equaliser.
     - The satrim bench's printed difference between `tia` and `ref` in calibration, and the training in the model and logic benches.
   * - Wiring within the budgets did not by itself restore the amplifier at ss and -10 C. The first drawing's circuit with its wiring scaled to the budgets took 571 ps for a falling 1 mV decision there and reached +75 mV.
     - Blocks the decision-time and reach rows
     - A redesign for the budgets: split preamp tails, low-threshold latch PMOS, a stronger latch start, a 6 um precharge, and a current trim in place of the capacitive one (the sense amplifier notes).
     - sa_decision_time_ss_cold, sa_range_negative_ss_cold and sa_range_positive_ss_cold on the extraction.
   * - The current trim's NMOS units shared a trim tail and ran near threshold, so each bit's current followed its units' threshold voltages. In CI, 2 of 20 mismatch samples at tt ended above 12 mV after calibration (19.28 and 13.2 mV), with one major code step of 27.9 mV.
     - Blocks sa_offset_trimmed
     - Minimum PMOS units in deep triode under a common head, which share its current in the ratio of their conductances, with a minimum clocked sink on each preamp output.
     - sa_offset_trimmed on 20 samples in CI, and `make satrim` (100 samples, runs/satrim/).
   * - The first drawn amplifier decided high at any input below about -0.22 V at tt, because both preamp outputs fell before its latch started.
     - Breaks large inputs
     - The redesign for the wiring budgets and the compact drawing above, whose latch starts before both preamp outputs have fallen. The characterisation's search still keeps the input between -150 and +250 mV.
     - sa_large_inputs and sa_large_inputs_ss_cold (inputs of +-0.25 to +-0.7 V at codes 8, 16 and 24).
   * - CI was red in a fresh clone on a busy machine. The model bench at tt was stopped at its limit while both configurations ran side by side on every core.
     - Blocks every landing by chance
     - The configurations run one after another, each bench's time limit is at least twice the CPU that one run took, and CI prints the CPU of every bench, run and fault.
     - .ci/run in a fresh clone, and bench_cpu in signoff/pending until CI fits a machine of 2 cores.
   * - signoff/pending stated that the flow bench stops at 15 minutes, made 45 by a patience of 3. No patience is set, and the bench stopped after 5 minutes.
     - A listed exception that was not true
     - The flow rows and the bench's comment state the 5-minute limit with no patience.
     - The flow rows in signoff/pending, read against the flow bench in signoff/batwire.toml.
   * - rx_dline with `half` loses a 1 GHz strobe from code 48 at tt, which stopped the 2 Gb/s rescan.
     - Blocks 2 Gb/s training
     - A lost strobe counts as an error that ends the bit's scan.
     - Survival rows, low-supply logic cases.
   * - A half-mode code steps over a quiet strobe's band between eyes, so training stored codes between eyes at ff, 105 °C.
     - Corrupts user data
     - Windows framed at quarter points, split where bisection finds the band.
     - quiet_strobe, no_jitter, hidden_band.
   * - A bit delivered words one word clock ahead after a done training at ff, 105 °C; not reproduced here.
     - Corrupts user data
     - Delivered words checked against the pattern before the store, a whole-word error corrected once.
     - word_lead_after_framing, far_eye.

Review of idle, wake and the rate switch
----------------------------------------

Idle entry, wake, the rate switch and the limiter's `hold` were read by a reviewer with no part in them, from bw_tx, bw_rx, bw_rx_bit, bw_fifo, bw_train, the harness, rx_limiter and strobe_park with their notes. The counts of the wake note (HOLD_LEAD, SWITCH_RELEASE of 5 + 4 + 5, DRAIN, the advance of 0.94 to 1.94 word clocks) were worked again by hand and agree with the RTL. The front end's settling (4.43 ns at ss) lies well inside the 20 ns from `fe_en` to the fall of `hold` at 2 Gb/s. Register sequences that the logic bench does not run were tried as scratch cocotb cases on the logic bench's harness, at tt and `rclk` phase 0 on the typical corner's data. Scratch copies of strobe_park were run with plain ngspice on the schematic, one with `en` rising 20 ns before the release of `hold` at 2 Gb/s as the RTL counts (the bench has 28.25 ns), at ss and at ss and -10 C, and one with `hold` released 1.94 word clocks before the first DQS edge at both rates (7.76 and 15.52 ns), at ss and at ff and 105 C. No run made an edge while parked or at the release. The clean periods at 2 and 1 Gb/s were 8 and 3 at ss, 4 and 2 at ff and 105 C, and none at ss and -10 C, which the limiter note already records for that crossing. A third copy ran the 2 Gb/s path with `en` high, stopped a running strobe, raised `hold` 8.5 ns after the stop and released it 16 ns later, 3.76 ns before the next preamble, as in a switch. At ss and at ff and 105 C the limiter output stayed under 1 mV from the rise of `hold` to the preamble. It was still high 5.8 ns after the last DQS edge, so the rise of `hold` itself makes one edge at the limiter output and at cka, which the dividers' reset at the same count must absorb. The first two copies took 280 to 330 CPU seconds a run and the third about 50. The cocotb cases took 17 to 27 CPU seconds each. A Monte Carlo or noise run of the parked slicer and the logic at other corners and `rclk` phases were not run.

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With CTRL.override set, a wake reaches step 9 with the training's slip and FIFO offset on every bit. In the scratch case (train at 2 Gb/s, set override, idle, wake) the working slips went from the wake match's 0x49129364b251 back to the training's 0xdb5bb7f6fb75 and the offsets from 0 to 0x1401451, and no run of 8 user words arrived in order within 48 word clocks. Without override the same sequence delivered them 21 word clocks after the wake. A scratch switch from 1 to 2 Gb/s with override set also reached step 9 with no such run. In step 9 the override branch copies all of CODES[rate] every cycle, and the wake has restarted the dividers at another phase. Even without override, CODES keep the training's slip and offset after every wake, so a read shows values that are not in use.
     - Corrupts user data
     - Store the wake match's slip and offset into CODES[rate] when a wake or switch ends, or leave slip and offset out of the override copy.
     - Not yet covered.
   * - A wake written during the postamble and drain (step 10) is dropped. In the scratch case with the wake written 4 word clocks after idle, STATUS still showed step 11 200 word clocks later and CTRL read 0. An idle written during a training or a wake is dropped in the same way, and CTRL.idle then reads 1 while the link runs.
     - Stalls the link
     - Keep a wake written in step 10 pending and start it on entering step 11, and an idle written in steps 1 to 8 or 12 until step 9, or refuse either with a fail code.
     - Not yet covered.
   * - Writing CTRL.rate during a training spoils it. In the scratch case the rate was written to 1 without start 200 word clocks into a 2 Gb/s training. The training failed in step 7 with fail code 5 on bit 11 and left both CODES sets at their reset values, where the same training without the write ends done. bw_train takes `rate` from CTRL as it stands (the half-mode pass, the store into CODES[rate] and the loads), not as it was at start, and the switch request is ignored outside step 9. By the same path a second write during a switch loads the wrong set at the release. In a scratch switch from 1 to 2 Gb/s with the rate written back 2 word clocks after the command, the clocks restarted at 2 Gb/s with the 1 Gb/s codes on the pins (`half` set on all 16 bits, delay codes 23 to 27 against the trained 14 to 46) and STATUS showed done. The wake match found the slip again, so the user words still arrived in order at tt, but not at the trained sampling point.
     - Breaks training and the switch
     - Latch the rate at start and at the switch command and use the latched rate for the half-mode pass, the store and every load, and refuse a rate write outside steps 0, 9 and 11.
     - Not yet covered.
   * - The wake note says that the limiter's transistor bench holds an advance of 1 to 2 word clocks. strobe_park releases `hold` exactly 1 word clock before the first DQS edge at each rate (4 and 8 ns), with `en` 28.25 ns earlier, against 20 ns at 2 Gb/s in the RTL. The scratch runs above found no fault at 1.94 word clocks or with the RTL's `en` timing, but the advance of 0.94 word clocks (`rclk` lagging by more than 15/16) has no run.
     - Coverage gap
     - Run strobe_park at leads of 0.94 and 1.94 word clocks with `en` 5 word clocks before the release, and state the tested leads in the wake note.
     - The scratch runs above at ss, ss and -10 C, and ff and 105 C (not committed).
   * - doc/datasheet.md still says that the idle and wake bits have no action and that wake and the switch are not built.
     - Misleads users
     - Describe the sequences, STATUS steps 10 to 12 and the counts of the wake note in the datasheet.
     - The datasheet's section Idle, wake and rate switch, since written.
