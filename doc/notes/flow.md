# Logic through the stock OpenROAD flow

Both tops of the logic go through the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`) on sky130hd: bw_tx for the controller die and bw_rx for the base die. Each has a config.mk and an SDC in flow/, and both share flow/common.mk, flow/ports.tcl and flow/corner_slack.tcl. The flow reads every file in rtl/ at make time, so a module that is added there is taken without a change in flow/.

The script batwire/flow.py runs both blocks at once, each in its own build folder, and prints the figures from the flow's own reports. It runs as the command bench `flow` in signoff/batwire.toml, with its build under `$SIGNOFF_DIR/flow`, and as `make flow`, which builds under build/flow/make and writes runs/flow/summary.txt.

## Configuration

| Variable | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | ORFS then passes all of `VERILOG_FILES` to Yosys's built-in `read_slang` in one call, with `--top` set to the design and `-D SYNTHESIS` |
| `VERILOG_FILES` | every rtl/*.sv | new RTL is taken as it is |
| `SYNTH_ARGS` | -noabc | the generic synthesis skips its own ABC pass on sky130hd, and the later mapping to the Liberty still runs ABC |
| `CORNERS` | slow fast | repair and reports at both corners in one session |
| `SLOW_LIB_FILES` | sky130_fd_sc_hd__ss_100C_1v60 | slowest hd corner near 105 C |
| `FAST_LIB_FILES` | sky130_fd_sc_hd__ff_n40C_1v95 | fastest hd corner |
| `HOLD_SLACK_MARGIN` | 0.1 ns | covers the step from placement and global-route parasitics to the extracted ones |
| `SETUP_SLACK_MARGIN` | 0.05 ns | |
| `TNS_END_PERCENT` | 5 | repair works on the worst 5 % of failing endpoints |
| `SKIP_LAST_GASP` | 1 | |
| `REMOVE_ABC_BUFFERS` | 1 | the floorplan removes synthesis buffers instead of repairing timing before placement |
| `CORE_UTILIZATION` | 40 (bw_tx), 35 (bw_rx) | bw_rx overflowed 6 to 11 % of its routing tiles in global placement at 40 |
| `PLACE_DENSITY` | 0.60 | |
| `POST_FINAL_REPORT_TCL` | flow/corner_slack.tcl | adds each corner's setup and hold slack by path group |

The kit has no hd Liberty at 1.71 V and 105 C, or at 1.89 V and -10 C. The slow Liberty is 110 mV below our lowest supply, and the fast one is 60 mV above our highest supply and 30 C colder, so both bound the slice's own corners from outside.

The repair settings were chosen for run time. bw_rx missed setup by 7.7 ns after the floorplan's repair and by 8.9 ns after placement, and the default repair of every failing endpoint took 3 min 52 s at the floorplan alone (two threads) without closing it. A full repair cannot recover that depth, and the worst slack, which is the figure, is the one that the worst 5 % of endpoints set.

The flow's own `make lvs` fails as installed and is not used, and the GDS is not streamed, because no check reads it.

## Clocks

| Clock | Port | Period (ns) | Source |
|---|---|---|---|
| `tx_clk` | tx_clk | 4.0 | controller's clock generator |
| `tx_uclk` | tx_uclk | 8.0 | the same generator, rising with every second `tx_clk` edge |
| `rclk` | rclk | 4.0 | divided from the forwarded command clock |
| `wclk0` to `wclk15` | wclk[0] to wclk[15] | 4.0 | each bit's own divider, at an arbitrary phase |

Every clock has 0.10 ns of setup and 0.05 ns of hold uncertainty. Between `tx_uclk` and `tx_clk` the uncertainty is 0.20 and 0.15 ns, because the two ports come from separate buffers in the controller. The 1 Gb/s rate halves every clock and is bounded by the 2 Gb/s constraints.

Both SDCs set a derate of 5 % early and late on every cell and net delay (`set_timing_derate -early 0.95` and `-late 1.05`). The flow writes its constraints back out at every step, and the script reads the derate from the flow's final SDC, so the figure is the one the flow applied.

## Crossings

Each bit's FIFO is the only place where `wclk[i]` meets `rclk`. From `wclk[i]` to `rclk` run the Gray write pointer into its two-flop synchroniser and the four FIFO words into the read register. From `rclk` to `wclk[i]` runs `div_rst` into the asynchronous clear of the write-side reset synchroniser.

We bound both directions with `set_max_delay 2.0 -ignore_clock_latency` and remove the hold check with `set_false_path -hold`, for each bit. Asynchronous clock groups would remove the bound too.

- The Gray pointer's bits then arrive within half a word clock of each other, so the synchroniser never sees two bits move in one sample.
- A FIFO word is read 2 to 3 word clocks after it was written and overwritten 4 word clocks after, so 2 ns from the memory to the read register leaves more than a word clock of setup, and hold cannot fail.
- The release of `div_rst` is retimed by the synchroniser's two flops, so its recovery against `wclk[i]` needs only the bound.

No path runs between two `wclk` clocks, and none between the TX clocks and the RX clocks, which sit on different dies.

## Port budgets

A budget with a reference register counts from that register's own clock arrival (`-reference_pin`), ideal before the tree and propagated after it. flow/ports.tcl finds the register that drives an output, or the first register on the given clock that an input reaches, and fails when there is none. An input that no logic reads keeps its budget at the clock port. The first register found stands for every register that the input reaches, so an input's budget can be off by the tree's skew (0.12 ns between the reference and the worst endpoint of `sb_mode` in bw_tx).

| Ports | Clock | Max (ns) | Min (ns) | Counted from | Reason |
|---|---|---|---|---|---|
| user_data | tx_uclk | 3.2 | 0.0 | capturing register | controller registers on the same root |
| rst_n, sb_mode (bw_tx) | tx_clk | 1.6 | 0.0 | capturing register | as above |
| tx_word (output) | tx_clk | 2.0 | -0.2 | clock port | mux8's first stage passes d0 to d3 from the falling edge of ck250, and its bench launched words 150 ps after the edge |
| rx_word[8i+7:8i] | wclk[i] | 1.0 | 0.0 | clock port | rx_demux holds each word from 1.0 ns after a ck4 edge until the next edge |
| rst_n, reg_addr, reg_write, reg_wdata | rclk | 1.0 | 0.0 | capturing register | base-die registers on the same root |
| reg_rdata (output) | rclk | 1.0 | 0.0 | clock port | combinational read of reg_addr, captured by the base die at the next edge |
| dly_code, dly_half, trim_a, trim_b, cal, fe_en, div_rst | rclk | 2.8 | 0.0 | driving register | must settle within 1.2 ns of the register's edge |
| rx_data, rx_valid, sb_mode (bw_rx) | rclk | 2.0 | 0.0 | driving register | base-die registers on the same root |

The analog controls are static between changes and no clock captures them. The training discards 8 word clocks after a change against a latency of at most 7.7 word clocks, counted in `rclk` cycles at the registers, and the 0.3 word clock left over is 1.2 ns at 2 Gb/s. A min bound of 0 credits none of the partner's clock-to-output time.

Inputs are driven by a sky130_fd_sc_hd__buf_4 and clocks by a clkbuf_8, and every output carries 10 fF.

## Figures

The script prints these figures, each the worse of the two blocks, from the flow's final reports on the routed layout with OpenRCX parasitics:

| Figure | Read from |
|---|---|
| `route_violations` | `detailedroute__route__drc_errors` in the route step's metrics |
| `derate_pct` | the smaller of the early and late derates in 6_final.sdc |
| `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_fast_ns` | 6_corner_slack.rpt, the worst path group at each corner |

It also prints each block's cell count (tap cells included, fill excluded), flip-flops, cell area and CPU time, and the wall and CPU time of every step. It exits with 1 when a flow step fails or a report is missing or cannot be parsed, and then prints no figure. With `--summary` it writes the same lines, with the commit, to the summary file, for a failed run too. tests/test_flow.py checks the parsing on a known report, the worse of two blocks in both orders, and missing and garbled reports.

## Results

### Runs on the retimed logic

The retimed logic was not kept. On its last commit (2675012 with 6af32c9) the whole logic bench failed one case, smallest_step, with fail code 5 (framing) on bit 11 at 2 Gb/s, where the logic before the retiming passes every case on the same corner data. With no time left to find the cause, the RTL went back to the state before the retiming, and the runs below stand as a record of the attempt. The figures that the flow rows quote are therefore those of the first runs (Results above): bw_tx at -0.196 ns and bw_rx at -8.21 ns.

The logic was retimed for these runs (see the logic and wake notes). `make flow` was not run on it, because bw_rx cannot finish within the time that the work had left. We ran the stock flow's own steps by hand instead, with the same config.mk and SDC, one build folder a block, bw_rx on two threads up to placement and bw_tx on one thread to the end. The bw_rx slack below was read with OpenROAD from the placed database, with placement parasitics and the slow Liberty only. runs/flow/ holds no summary from these runs.

| Run | Commit | Block | Cells from synthesis | Flip-flops | Worst setup, slow (ns) | Worst path |
|---|---|---|---|---|---|---|
| 1 | 5871365 | bw_rx | 36,171 | 5,466 | -8.23 after placement | each bit's error count (checker, count of 8 error bits and 16-bit sum in one cycle) |
| 1 | 5871365 | bw_rx, endpoints in bw_train | | | -6.89 after placement | the CTRL write decode from `reg_addr` into the trims |
| 1 | 5871365 | bw_rx, bw_train from its own registers | | | -6.11 after placement | the framing rotation's search into `offset_bit`, then `index` compares into the trim and code decisions (-6.09) |
| 2 | 8c8ba2a | bw_tx | 1,796 | 608 | -0.239 on the routed layout (-0.353 after the tree) | `tx_word` against its output budget |
| 3 | 0c939e6 | bw_rx | 36,472 | 5,802 | -7.10 after placement | the CTRL write decode from `reg_write` into the codes, as in run 1 |
| 4 | 2675012 | bw_rx | 36,425 | 5,823 | -5.80 after placement resize | `search_last` through the trial adders and the trim action into the trims |

Run 1 took 153 s for synthesis, 62 s for the floorplan and 635 s for placement (429 s of it timing-driven global placement), 865 s of wall time and 1,172 s of CPU in all. The training's own cones left the top of the list after the first change. The worst path before them was in every bit's word path, and the one behind it ran from the register port into the sequencer. Both were then registered (0c939e6 for the error count, 2acd53e for the commands), and so were the framing rotation and the sequencer's index decodes (two later commits). Run 3 took the error count change only, and took 846 s of wall time (155 s for synthesis, 50 s for the floorplan, 626 s for placement). Its error counts left the list. The total negative slack after placement was -23,373 ns in run 1 and -21,943 ns in run 3. Run 4 is on every RTL change here, and was read after the placement's resize step (3 threads). The worst path is now the vertical search's trial, with `search_last` choosing the step and then an adder and clamp for each SA ahead of the trim action. The next cut would register the trial values during M_SETTLE, as the results are. No run took the logic to global routing with a closed setup.

Run 2 routed bw_tx in 764 s on one thread (204 s of global route and repair, 491 s of detailed route) with 0 route violations, 3,173 cells with taps and 28,291 um2 of cells. Its final figures from the script's own parser are below.

| Figure | bw_tx, run 2 |
|---|---|
| Setup slack, slow (ns) | -0.239 (`tx_clk`), 0.783 (`tx_uclk`) |
| Hold slack, slow (ns) | 0.417 |
| Setup slack, fast (ns) | 1.119 |
| Hold slack, fast (ns) | 0.096 |
| Derate applied (%) | 5 |

bw_tx now misses only on `tx_word`, which already leaves a register. Its budget of 2.0 ns counts from the clock port, and at the slow corner the tree adds 1.2 ns and the register's clock-to-output 0.78 ns before the output buffer. The RTL cannot recover that. The budget must count from the driving register's clock pin, as the input budgets do, or the tree must be shorter. We did not change flow/.

### Earlier run

The run below is `make flow` on commit 891c062, with both blocks at once (bw_tx on one thread, bw_rx on two). bw_tx finished in 5 min 43 s, and its figures come from the flow's final reports on the routed layout with OpenRCX parasitics. bw_rx was still in detailed routing after 1 h 41 min and was stopped there, so the script printed no figures and, as it stood at that commit, wrote no runs/flow/summary.txt. Its column gives the flow's metrics of the last finished steps.

| Figure | bw_tx | bw_rx |
|---|---|---|
| Route violations | 0 | 16,830 after the second of up to 64 router passes |
| Setup slack, slow (ns) | -0.196 | -8.21 after global route, both corners |
| Hold slack, slow (ns) | 0.422 | 0.155 after global route, both corners |
| Setup slack, fast (ns) | 1.154 | |
| Hold slack, fast (ns) | 0.095 | |
| Derate applied (%) | 5 | 5 in its SDC |
| Cells, with tap cells | 2,832 | 58,076 after the tree |
| Flip-flops | 579 | 5,027 after synthesis |
| Cell area (um2) | 27,479 | |

| Step | bw_tx wall / CPU (s) | bw_rx wall / CPU (s) |
|---|---|---|
| Synthesis | 6 / 6 | 135 / 147 |
| Floorplan | 7 / 7 | 51 / 57 |
| Placement | 17 / 17 | 492 / 715 |
| Clock tree and repair | 16 / 16 | 549 / 1035 |
| Global route and repair | 97 / 97 | 1863 / 3382 |
| Detailed route | 187 / 186 | stopped after about 2,840 / 5,550 |
| Fill and final report | 13 / 13 | |
| Whole block | 343 / 341 | stopped after about 5,930 / 10,890 |

bw_rx took 19 minutes to reach the end of its clock tree step and 31 more for global routing, so the flow cannot meet the 10 minutes that it was given, and CI's 30 minutes are spent by bw_rx alone. Most of that time is spent in three places:

- Pin access, 677 s on two threads in global routing, and the detailed router repeats it.
- Setup repair against a miss that it cannot close, 840 s after global routing and most of the 549 s of the tree step. It moved the worst slack from -8.95 ns after placement to -7.85 ns after the tree, and global-route parasitics then gave -8.21 ns.
- Timing-driven global placement, 319 s.

Global routing left no overflow on any layer, with met1 and met2 at 50 % of their resources. Detailed routing took 619 s for pin access, 1,243 s for its first pass (27,479 violations) and 970 s for its second (16,830 violations, of which 11,601 are met1 shorts and 3,680 met1 spacing). At that rate it needs several more passes of about 15 minutes each. The congestion sits in met1 among the cells, where the 58,076 placed cells (34,424 from synthesis, the rest buffers, hold cells and taps) meet at 35 % core utilisation before repair.

We tried three settings for run time:

| Attempt | Blocks run | Result |
|---|---|---|
| 1. Stock repair of every failing endpoint, with repair at the floorplan | both | bw_rx took 2 min 19 s to synthesise, 3 min 52 s for the floorplan's repair and 5 min 57 s for global placement, and was stopped before its tree. bw_tx routed with setup at -0.110 ns (slow) in 14 min 23 s on one thread, with an output budget on `tx_word` that was later tightened |
| 2. Repair of the worst 5 % only, no repair at the floorplan (kept) | both | the run in the tables above |
| 3. As 2, with setup repair after the tree bounded to 300 iterations, no timing-driven placement and no repair after global route | bw_tx | setup at slow -0.508 ns against -0.196 ns, and 10 min 36 s against 5 min 43 s, because detailed routing took 439 s. Not kept |

bw_rx misses setup at the slow corner by 7.85 ns after its tree (the flow's own CTS metrics), with 6,790 failing endpoints. No setting of the flow recovers that, so the figure is a fact of the RTL (see below).

## What bw_rx costs

We split bw_rx by module with a separate Yosys run (read_slang with the hierarchy kept, then the generic synth, no Liberty). The counts are Yosys's own gates, about 5 % more than the 34,424 sky130hd cells that the flow's synthesis gives for the flat design.

| Part | Instances | Cells | Flip-flops |
|---|---|---|---|
| bw_train, without bw_window | 1 | 17,329 | 1,644 |
| bw_window | 16 | 3,280 | 640 |
| bw_rx_bit with its FIFO, check and synchronisers | 16 | 10,032 | 2,112 |
| bw_rx itself (registers, read mux, code select) | 1 | 5,425 | 742 |
| Total | | 36,066 | 5,138 |

The sequencer is half of the logic, and it also holds the deepest cones. After placement the worst setup path at the slow corner ran 12.8 ns against 3.3 ns. It starts at `train.fine_low[0]`, passes the span `fine_high - fine_low` and its compare with `index` (an adder and a comparator on each of the 16 bits, recomputed every cycle), then a reduction over the 16 bits into the state decision, and that decision fans out through a chain of buffers to the enables of every `code` and `trim` register. Before placement the worst path ran from `train.frame_shift` through the framing offsets and their rotation into `offset_bit`, which is a serial search over four rotations in one cycle.

For the logic's owner, in the order of their effect:

- Register each bit's fine span when the fine range is set, so that no adder sits in the cone.
- Register the per-bit results (`window_sample`, `window_ok`, `window_last`, `no_words`) and their reductions one cycle before the state update. A measurement lasts 17 word clocks, so a cycle of latency costs little.
- Register the state decision before it reaches the 64 code and trim registers, or give each bit its own copy.
- Compute the framing rotation over two cycles.
- The width is the rest of the cost. Training all 16 bits and 32 SAs at once holds about 2,300 flip-flops of search state beside the 3,200 that the register map and the word paths need.

bw_tx misses by less. Its worst path runs from the `sb_mode` input, whose budget is 1.6 ns, through a fanout of 128 word selects into `tx_word`. The other long path, from `user_phase` on `tx_uclk` through `first_half` into the same selects, also crosses two trees that the tree builder does not balance against each other (1.28 and 1.03 ns at the slow corner in the first run). Registering `sb_mode` at the input (one more word clock of sideband latency), and decoding the select one cycle early into registers, would remove both.

## Failures met

- **Hold repair ran out of buffers on bw_tx.** The first TX run gave its inputs a hold bound of 0 at the clock port. The capturing registers sat behind 1.3 ns of tree at the slow corner, so every user_data bit needed about 0.7 ns of delay, and the CTS step stopped with RSZ-0060 (maximum buffer count) after 544 hold buffers. The controller's registers sit behind a tree on the same root, so the input budgets now count from the capturing register's clock pin.
- **The SDC could not find flow/ports.tcl.** ORFS reads a copy of the SDC in its results folder, so a path taken from `info script` pointed there. common.mk exports `PROJECT_ROOT`, and the SDCs source the file from it.
- **reg_wdata[31] reaches no register.** The register map leaves some write-data bits unread, and the search for a capturing register failed on them. Unread inputs keep their budget at the clock port.
- **bw_rx took too long for CI.** With the default repair, synthesis took 2 min 19 s, the floorplan's repair 3 min 52 s and global placement 5 min 57 s, all before the tree. Repair now works on the worst 5 % of endpoints and the floorplan does not repair (see Configuration). The kept run still spent 50 minutes up to the end of global routing.
- **bw_tx got worse with the mode register alone.** With `sb_mode` registered at the input, bw_tx missed by 0.605 ns after its tree, against 0.196 ns before. The link state's count compare and increment then led into the 128 word selects. The count decodes and the mode decodes are now registers, which left -0.353 ns on the output budget alone.
- **rst_n of bw_tx reached the user registers on `tx_uclk`.** Its budget counts from a `tx_clk` register (flow/ports.tcl takes the first register that it finds), so the path to the 256 user registers on the other tree failed. The user registers take no reset now. flow/ports.tcl still gives an input one reference register for every clock that captures it.
- **The training cut moved the worst path, not the slack.** After the training's results were registered, bw_rx still missed by 8.23 ns after placement, because each bit's error count summed the checker's 8 error bits and added them to 16 bits in one cycle. The count now runs through three registered stages.
- **bw_rx did not finish detailed routing.** After two passes it still had 16,830 violations, mostly met1 shorts, and the run was stopped after 1 h 41 min. Not mended. The route needs fewer cells (see What bw_rx costs) or a lower utilisation, which would lengthen the wires of cones that already miss setup by 8 ns.
