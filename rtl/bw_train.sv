// Training sequencer and the working code set that drives the pins.
`timescale 1ns/1ps

module bw_train #(
  parameter logic        TRIM_RAISES_THRESHOLD = 1'b1,   // a higher trim code makes a 1 rarer at zero input
  parameter logic [31:0] FRAME_PATTERN         = 32'hE544_6DD4
) (
  input  logic         clk,            // rclk
  input  logic         rst_n,
  input  logic         start,
  input  logic         idle_request,
  input  logic         wake_request,
  input  logic         switch_request,   // a new rate written while trained
  input  logic         rate,           // 1 for 1 Gb/s
  input  logic         override,
  input  logic         check,
  input  logic [367:0] stored_codes,   // CODES[rate], bit i at [23i+22:23i]
  input  logic [15:0]  started,
  input  logic [15:0]  checked,
  input  logic [15:0]  err_any,
  input  logic [15:0]  err_a,
  input  logic [15:0]  err_b,
  input  logic [47:0]  ones_a,
  input  logic [47:0]  ones_b,
  input  logic [15:0]  frame_match,
  input  logic [15:0]  wake_hit,
  input  logic [47:0]  wake_shift,
  input  logic [127:0] rx_data,        // the framed words that the bits deliver
  output logic [95:0]  dly_code,
  output logic [15:0]  dly_half,
  output logic [79:0]  trim_a,
  output logic [79:0]  trim_b,
  output logic [47:0]  slip,
  output logic [31:0]  offset,
  output logic         cal,
  output logic         fe_en,
  output logic         div_rst,
  output logic         fifo_rst,       // FIFOs held, which differs from div_rst only in a switch
  output logic         hold,           // limiter output held low
  output logic [2:0]   sb_mode,
  output logic         rx_valid,
  output logic [15:0]  frame_window,
  output logic         count_enable,   // ERRORS may count
  output logic         store,          // write trained_codes into CODES[rate]
  output logic [367:0] trained_codes,
  output logic [17:0]  status
);

  // COUNTS IN WORD CLOCKS
  localparam int DIV_RESET_CYCLES = 16;
  localparam int DISCARD          = 8;
  localparam int MODE_DISCARD     = 16;   // sideband, TX pipeline and link on top of the discard
  localparam int JUMP_DISCARD     = 16;   // first measurement after a code jump
  localparam int PROBE_DISCARD    = MODE_DISCARD > JUMP_DISCARD ? MODE_DISCARD : JUMP_DISCARD;
  localparam int COUNT            = 8;
  localparam int CAL_COUNT        = 4;    // 16 decisions of each SA
  localparam int COARSE_CODES     = 16;   // every fourth code
  localparam int HALF_COARSE      = 32;   // every second code, with half set
  localparam int SEARCH_STEPS     = 5;
  localparam int START_TRIES      = 3;
  localparam int TRIM_SHIFT       = 8;    // about 58 mV at tt
  localparam int SETTLE           = 8;
  localparam int ALIGN_SETTLE     = 2;    // offset register, word mux and rx_data register
  localparam int ALIGN_COUNT      = 4;    // one period of the framing pattern

  // Idle, wake and switch, counted from the command
  localparam int DRAIN          = 15;   // the last data word is on rx_data by then
  localparam int HOLD_LEAD      = 5;    // sideband, TX register and mux8 word, then 7.5 UI to the first DQS edge
  localparam int SWITCH_PARK    = 12;   // the old strobe is through every divider
  localparam int SWITCH_RELEASE = 14;   // HOLD_LEAD, the TX postamble (4) and its parked words (5)
  localparam int SWITCH_ARM     = 19;   // three words after the FIFO restart, so no old word is matched
  localparam int WAKE_TIMEOUT   = 64;

  // Front end settling at 2 Gb/s, the slowest corner's wake_settle rounded up:
  // 4.43 ns at ss from characterise_wake on the extracted rx_frontend.
  localparam int WAKE_SETTLE = 2;
  localparam int MSG_DELAY   = WAKE_SETTLE > HOLD_LEAD ? WAKE_SETTLE - HOLD_LEAD : 0;

  // The SA checks span 14 bits, so after a code change their first counted
  // word can still hold old-code bits from 1.75 words back, which lands past
  // the discard of 8 at the longest latency. A jump of many codes can cross a
  // UI, where those bits make errors that the new code does not, so the first
  // measurement after a jump discards 16 instead.

  // With half set a step of four codes (about 160 ps at tt) is wider than
  // the closed band between two eyes, and a coarse run could bridge it, so
  // the coarse grid then takes every second code.

  // Fine timing reaches the erroring coarse codes on either side of the
  // candidate. Strobe jitter can let such a code pass in the fine scan, so
  // both end codes count as errors there, as the coarse scan saw them.

  // With half set one code can step further than the band in which a quiet
  // strobe shows errors, so a window can hold two eyes and no error between
  // them. Before its centre is stored each window is framed at its quarter
  // points. One eye frames at the same shift at both. A different shift or a
  // failed framing shows a band, which framings in between then find by
  // bisection. The window is split there, its wider part kept and checked again.

  // At 2 Gb/s the rescan runs half with a 1 GHz strobe, which rx_dline
  // stops passing above some code, lower at low supply and at ss. A bit
  // whose words stop there counts the code as an error, and its coarse scan
  // ends. The FIFOs restart once the strobe runs again, because the read
  // pointer kept moving while no word was written.

  // STEP CODES
  localparam logic [3:0] STEP_IDLE     = 4'd0;
  localparam logic [3:0] STEP_START    = 4'd1;
  localparam logic [3:0] STEP_CAL      = 4'd2;
  localparam logic [3:0] STEP_COARSE   = 4'd3;
  localparam logic [3:0] STEP_VERTICAL = 4'd4;
  localparam logic [3:0] STEP_FINE     = 4'd5;
  localparam logic [3:0] STEP_RESCAN   = 4'd6;
  localparam logic [3:0] STEP_FRAME    = 4'd7;
  localparam logic [3:0] STEP_STORE    = 4'd8;
  localparam logic [3:0] STEP_DONE     = 4'd9;
  localparam logic [3:0] STEP_POST     = 4'd10;
  localparam logic [3:0] STEP_PARKED   = 4'd11;
  localparam logic [3:0] STEP_WAKE     = 4'd12;

  localparam logic [3:0] FAIL_NONE     = 4'd0;
  localparam logic [3:0] FAIL_OFFSET   = 4'd1;
  localparam logic [3:0] FAIL_STROBE   = 4'd2;
  localparam logic [3:0] FAIL_WINDOW   = 4'd3;
  localparam logic [3:0] FAIL_FRAME    = 4'd5;
  localparam logic [3:0] FAIL_TIMEOUT  = 4'd6;

  import bw_sideband::*;

  // Time-outs in rclk cycles, about twice the step's own count
  function automatic logic [12:0] timeout(input logic [3:0] step);
    case (step)
      STEP_START:    timeout = 13'd256;
      STEP_CAL:      timeout = 13'd256;
      STEP_COARSE:   timeout = 13'd1024;
      STEP_VERTICAL: timeout = 13'd512;
      STEP_FINE:     timeout = 13'd2048;
      STEP_RESCAN:   timeout = 13'd4095;
      STEP_FRAME:    timeout = 13'd256;
      default:       timeout = 13'd16;
    endcase
  endfunction

  // STATES
  typedef enum logic [4:0] {
    ST_IDLE, ST_DIV_RESET, ST_WAIT_WORDS, ST_CAL, ST_COARSE, ST_VERTICAL,
    ST_FINE, ST_FRAME, ST_FINE_RESULT, ST_STORE, ST_DONE, ST_FAIL,
    ST_POST, ST_PARKED, ST_WAKE, ST_SPAN, ST_ALIGN
  } state_t;

  typedef enum logic [1:0] {
    M_IDLE, M_DISCARD, M_COUNT, M_DONE
  } measure_t;

  typedef enum logic [1:0] {
    V_CHECK, V_UP, V_DOWN
  } vertical_t;

  typedef enum logic [1:0] {
    SPAN_LOW, SPAN_HIGH, SPAN_SEARCH, SPAN_DONE
  } span_t;

  // Every trim changes at one place, by one of these actions
  typedef enum logic [2:0] {
    TRIM_HOLD, TRIM_MID, TRIM_LOAD, TRIM_CAL, TRIM_TRIAL, TRIM_CENTRE, TRIM_UP, TRIM_DOWN
  } trim_action_t;

  state_t     state;
  measure_t   measure;
  vertical_t  vertical;
  logic [3:0] step;
  logic [3:0] fail_code;
  logic [3:0] fail_bit;
  logic       fail_side;
  logic       done;
  logic       failed;
  logic       rescan;
  logic [12:0] step_timer;
  logic [4:0] counter;
  logic [4:0] measure_length;
  logic [6:0] index;
  logic [6:0] last_index;
  logic [1:0] word_phase;
  logic       half_pass;        // half set, so no rescan follows
  logic [5:0] coarse_stride;
  logic [6:0] coarse_last;
  logic       check_settled;
  logic [4:0] check_wait;
  logic       training;
  logic       switching;
  logic       armed;           // the preamble's words can arrive
  logic [15:0] matched;

  // WORKING CODE SET
  logic [5:0] code     [16];
  logic       half     [16];
  logic [4:0] trim     [16][2];   // [bit][side], side 0 is SA a
  logic [2:0] slip_bit [16];
  logic [1:0] offset_bit [16];
  logic       clipped  [16][2];

  // PER-BIT TRAINING STATE
  logic [15:0] active;
  logic [15:0] scan_bits;        // bits of this coarse step, over all trim passes
  logic [15:0] coarse_clean;     // an error-free coarse code seen in this pass
  logic [15:0] blind;            // no error-free coarse code at all
  logic [1:0]  trim_pass;
  logic [15:0] start_bad_a;
  logic [15:0] start_bad_b;
  logic [15:0] needs_rescan;
  logic [15:0] ended;            // rescan coarse scan ended at a lost strobe
  logic        lost_seen;        // a lost strobe since the FIFOs last restarted
  logic        fifo_restart;
  logic [4:0]  base     [16][2];
  logic [4:0]  good     [16][2];
  logic [4:0]  upper    [16][2];
  logic [5:0]  fine_low [16];   // the fine scan's range, then the window found, narrowed at each split
  logic [5:0]  fine_high [16];
  logic [15:0] low_bound;      // the fine scan starts on a coarse code that erred
  logic [15:0] high_bound;
  logic [15:0] frame_found;
  logic [2:0]  frame_shift [16];
  logic [1:0]  frame_phase [16];
  logic [15:0] align_bad;        // a delivered pattern word other than the expected one
  logic [15:0] align_miss;       // a delivered word that is no pattern word
  logic [1:0]  align_error [16]; // pattern words by which the bit's word leads
  logic        align_retried;
  logic        align_apply;      // set the offsets from the corrected phases

  // SPAN CHECK
  span_t       span_state  [16];
  logic [5:0]  search_low  [16];  // the last probe that framed at the reference shift
  logic [5:0]  search_high [16];  // a probe that did not
  logic [2:0]  reference   [16];  // shift at the low quarter point

  // MEASUREMENT ACCUMULATORS
  logic [15:0] acc_err_any;
  logic [1:0]  acc_err [16];
  logic [4:0]  acc_ones [16][2];
  logic [3:0]  acc_words [16];

  // WINDOW TRACKERS
  logic [15:0] window_clear;
  logic [15:0] window_sample;
  logic [15:0] window_ok;
  logic [15:0] window_last;
  logic [15:0] window_found;
  logic [5:0]  window_low  [16];
  logic [5:0]  window_high [16];
  logic [15:0] edge_found;
  logic [5:0]  edge_low  [16];
  logic [5:0]  edge_high [16];
  logic [15:0] candidate;
  logic [5:0]  candidate_low  [16];
  logic [5:0]  candidate_high [16];

  for (genvar i = 0; i < 16; i++) begin : g_window
    bw_window window (
      .clk       (clk),
      .rst_n     (rst_n),
      .clear     (window_clear[i]),
      .sample    (window_sample[i]),
      .last      (window_last[i]),
      .ok        (window_ok[i]),
      .code      (code[i]),
      .found     (window_found[i]),
      .best_low  (window_low[i]),
      .best_high (window_high[i]),
      .edge_found(edge_found[i]),
      .edge_low  (edge_low[i]),
      .edge_high (edge_high[i])
    );
  end

  // RESULTS OF THE LAST MEASUREMENT
  logic        measured;
  logic [15:0] no_words;
  logic [15:0] lost_strobe;
  logic        wants_higher [16][2];
  logic        errs [16][2];

  logic        lost_now;         // this measurement lost a strobe that still ran before

  assign measured = measure == M_DONE;
  assign lost_now = measured && |(lost_strobe & ~ended);

  // Per-element results are continuous assignments, which simulate far
  // faster than loops that any one element's change would rerun.
  for (genvar i = 0; i < 16; i++) begin : g_result
    assign no_words[i] = active[i] && acc_words[i] == 4'd0;
    assign lost_strobe[i] = active[i] && rescan && acc_words[i] < 4'(COUNT / 2);
    assign errs[i][0]  = acc_err[i][0];
    assign errs[i][1]  = acc_err[i][1];

    for (genvar s = 0; s < 2; s++) begin : g_side
      assign wants_higher[i][s] = ({1'b0, acc_ones[i][s], 1'b0} > {1'b0, acc_words[i], 2'b00}) == TRIM_RAISES_THRESHOLD;
    end

    // Window samples are taken on the cycle that a scan measurement completes
    assign window_sample[i] = measured && active[i]
                              && ((state == ST_COARSE && !ended[i]) || (state == ST_FINE && index <= 7'(fine_high[i] - fine_low[i])));
    assign window_ok[i]     = !acc_err_any[i] && !lost_strobe[i]
                              && !(state == ST_FINE && ((index == 7'd0 && low_bound[i]) || (code[i] == fine_high[i] && high_bound[i])));
    assign window_last[i]   = (state == ST_COARSE) ? index == coarse_last : index == 7'(fine_high[i] - fine_low[i]);

    // Without a rescan to follow, a run at a range end is taken when no
    // window has errors on both sides, because its centre is still at least
    // half its width from either edge.
    assign candidate[i]      = window_found[i] || (half_pass && edge_found[i]);
    assign candidate_low[i]  = window_found[i] ? window_low[i] : edge_low[i];
    assign candidate_high[i] = window_found[i] ? window_high[i] : edge_high[i];
  end

  // COARSE GRID
  assign half_pass     = rescan || rate;
  assign coarse_stride = half_pass ? 6'd2 : 6'd4;
  assign coarse_last   = half_pass ? 7'(HALF_COARSE - 1) : 7'(COARSE_CODES - 1);
  assign blind         = active & ~coarse_clean & ~(window_sample & window_ok);

  // LOWEST SET BIT
  function automatic logic [3:0] first_set(input logic [15:0] mask);
    first_set = 4'd0;
    for (int i = 15; i >= 0; i--)
      if (mask[i])
        first_set = 4'(i);
  endfunction

  // OFFSET CALIBRATION RESULT
  logic [15:0] cal_fail_a;
  logic [15:0] cal_fail_b;

  for (genvar i = 0; i < 16; i++) begin : g_cal_fail
    assign cal_fail_a[i] = (trim[i][0] == 5'd31 && wants_higher[i][0]) || (trim[i][0] == 5'd0 && !wants_higher[i][0]);
    assign cal_fail_b[i] = (trim[i][1] == 5'd31 && wants_higher[i][1]) || (trim[i][1] == 5'd0 && !wants_higher[i][1]);
  end

  // VERTICAL SEARCH
  // Each limit is found by successive approximation from the starting trim,
  // with steps of 16 down to 1 that every SA shares. A trial past the range
  // end is clipped to it, which leaves the result unchanged.
  logic [15:0] vertical_err_a;
  logic [15:0] vertical_err_b;
  logic [4:0]  search_step;

  assign search_step = 5'd16 >> index[2:0];

  assign vertical_err_a = active & {acc_err[15][0], acc_err[14][0], acc_err[13][0], acc_err[12][0],
                                     acc_err[11][0], acc_err[10][0], acc_err[9][0], acc_err[8][0],
                                     acc_err[7][0], acc_err[6][0], acc_err[5][0], acc_err[4][0],
                                     acc_err[3][0], acc_err[2][0], acc_err[1][0], acc_err[0][0]};
  assign vertical_err_b = active & {acc_err[15][1], acc_err[14][1], acc_err[13][1], acc_err[12][1],
                                     acc_err[11][1], acc_err[10][1], acc_err[9][1], acc_err[8][1],
                                     acc_err[7][1], acc_err[6][1], acc_err[5][1], acc_err[4][1],
                                     acc_err[3][1], acc_err[2][1], acc_err[1][1], acc_err[0][1]};

  // START CHECK OVER ITS TRIES
  logic [15:0] start_erring_a;
  logic [15:0] start_erring_b;
  logic [15:0] dropped;          // leaves vertical centring for the rescan

  assign start_erring_a = vertical_err_a & (index == 7'd1 ? '1 : start_bad_a);
  assign start_erring_b = vertical_err_b & (index == 7'd1 ? '1 : start_bad_b);
  assign dropped        = (vertical == V_CHECK) ? start_erring_a | start_erring_b : '0;

  // One trial adder per SA. The step and its direction are common to all SAs:
  // 16 up after the start check, 16 down after the last upward step, and
  // otherwise the next smaller step in the current direction.
  logic       search_last;
  logic       trial_down;
  logic [5:0] trial_operand;
  logic [4:0] good_next   [16][2];
  logic [4:0] trial_start [16][2];
  logic [4:0] trial       [16][2];

  assign search_last = index == 7'(SEARCH_STEPS - 1);

  function automatic logic [4:0] clamp_trial(input logic [5:0] sum, input logic down);
    if (sum > 6'd31)
      clamp_trial = down ? 5'd0 : 5'd31;
    else
      clamp_trial = 5'(sum);
  endfunction

  always_comb begin
    logic [4:0] trial_step;

    if (vertical == V_CHECK) begin
      trial_step = 5'd16;
      trial_down = 1'b0;
    end else if (vertical == V_UP && search_last) begin
      trial_step = 5'd16;
      trial_down = 1'b1;
    end else begin
      trial_step = search_step >> 1;
      trial_down = vertical == V_DOWN;
    end
    trial_operand = trial_down ? -{1'b0, trial_step} : {1'b0, trial_step};
  end

  for (genvar i = 0; i < 16; i++) begin : g_trial
    for (genvar s = 0; s < 2; s++) begin : g_side
      assign good_next[i][s]   = (vertical == V_CHECK || !errs[i][s]) ? trim[i][s] : good[i][s];
      assign trial_start[i][s] = (vertical == V_UP && search_last) ? base[i][s] : good_next[i][s];
      assign trial[i][s]       = clamp_trial({1'b0, trial_start[i][s]} + trial_operand, trial_down);
    end
  end

  // FIRST FAILING BIT AND SIDE
  // Bits are taken in ascending order, and SA a before SA b within a bit.
  logic [15:0] open_bits;
  logic [3:0]  first_unstarted;
  logic [3:0]  first_no_words;
  logic [3:0]  first_unframed;
  logic [3:0]  first_open;
  logic [4:0]  first_cal;

  function automatic logic [4:0] first_pair(input logic [15:0] side_a, input logic [15:0] side_b);
    first_pair = 5'd0;
    for (int i = 15; i >= 0; i--)
      if (side_a[i] || side_b[i])
        first_pair = {!side_a[i], 4'(i)};
  endfunction

  assign open_bits       = needs_rescan | (active & ~candidate);
  assign first_unstarted = first_set(~started);
  assign first_no_words  = first_set(no_words);
  assign first_unframed  = first_set(~frame_found);
  assign first_open      = first_set(open_bits);
  assign first_cal       = first_pair(cal_fail_a, cal_fail_b);

  // WAKE FRAMING
  // A bit that found the preamble's last word delays its words by one more
  // word clock for every cycle until the last bit finds it, so that every
  // bit delivers the first word after the preamble in the same cycle.
  logic [15:0] wake_late;
  logic [3:0]  first_unmatched;
  logic [3:0]  first_late;

  for (genvar i = 0; i < 16; i++) begin : g_wake
    assign wake_late[i] = matched[i] && !(&matched) && offset_bit[i] == 2'd3;
  end

  assign first_unmatched = first_set(~matched);
  assign first_late      = first_set(wake_late);

  // FRAMING OFFSETS
  // Each bit's raw offset puts pattern word 0 on word phase 0. One rotation,
  // common to all bits, then keeps the largest offset as small as it can be.
  logic [1:0] raw_offset [16];
  logic [2:0] frame_slip [16];
  logic [1:0] rotation;

  always_comb begin
    logic [3:0] occupied;
    logic [1:0] span;
    logic [1:0] best_span;

    occupied = '0;
    for (int i = 0; i < 16; i++) begin
      frame_slip[i] = 3'(4'd8 - {1'b0, frame_shift[i]});
      raw_offset[i] = 2'(frame_shift[i] != 3'd0) + 2'd1 - frame_phase[i];
      occupied[raw_offset[i]] = 1'b1;
    end

    rotation  = 2'd0;
    best_span = 2'd3;
    for (int r = 3; r >= 0; r--) begin
      span = 2'd0;
      for (int v = 0; v < 4; v++)
        if (occupied[v] && 2'(v + r) > span)
          span = 2'(v + r);
      if (span <= best_span) begin
        best_span = span;
        rotation  = 2'(r);
      end
    end
  end

  assign frame_window = 16'({FRAME_PATTERN, FRAME_PATTERN} >> index[5:3]);

  // ALIGNMENT CHECK
  // Once the offsets are set, every bit must deliver pattern word
  // word_phase - 1 - rotation on rx_data in the same cycle. A bit that
  // delivers another pattern word leads by the difference, which corrects
  // its framing phase once. A word that is no pattern word (a bit error, as
  // no two pattern words differ in fewer than two bits) corrects nothing,
  // and the check is run again.
  logic [1:0]  align_expect;
  logic [15:0] align_hit;
  logic [1:0]  align_seen [16];

  assign align_expect = word_phase - 2'd1 - rotation;

  for (genvar i = 0; i < 16; i++) begin : g_align
    always_comb begin
      align_hit[i]  = 1'b0;
      align_seen[i] = 2'd0;
      for (int k = 0; k < 4; k++)
        if (rx_data[8*i +: 8] == FRAME_PATTERN[8*k +: 8]) begin
          align_hit[i]  = 1'b1;
          align_seen[i] = 2'(k);
        end
    end
  end

  // SPAN PROBES
  // Every probe is the midpoint of two codes: the window's low end and its
  // centre, its centre and high end, or the two search bounds. A slip of one
  // UI moves the shift by one, and a FIFO restart moves only the word phase,
  // so the shift alone tells two eyes apart.
  logic [6:0]  span_sum    [16];
  logic [5:0]  span_centre [16];
  logic [5:0]  probe_from  [16];
  logic [5:0]  probe_to    [16];
  logic [6:0]  probe_sum   [16];
  logic [5:0]  probe       [16];
  logic [15:0] same;             // framed at the reference shift
  logic [15:0] narrow;           // window of at most two codes
  logic [15:0] bounds_met;       // search bounds adjacent, so the band lies between them
  logic [15:0] keep_upper;       // the part above the band is the wider
  logic [15:0] span_fail;        // a one-code window that does not frame
  logic [15:0] span_open;        // window not yet shown to hold one eye
  logic        probing;          // this framing is a probe of the span check

  for (genvar i = 0; i < 16; i++) begin : g_span
    assign span_sum[i]    = {1'b0, fine_low[i]} + {1'b0, fine_high[i]};
    assign span_centre[i] = span_sum[i][6:1];

    always_comb
      case (span_state[i])
        SPAN_LOW:    begin probe_from[i] = fine_low[i];    probe_to[i] = span_centre[i]; end
        SPAN_HIGH:   begin probe_from[i] = span_centre[i]; probe_to[i] = fine_high[i];   end
        SPAN_SEARCH: begin probe_from[i] = search_low[i];  probe_to[i] = search_high[i]; end
        default:     begin probe_from[i] = span_centre[i]; probe_to[i] = span_centre[i]; end
      endcase

    assign probe_sum[i]  = {1'b0, probe_from[i]} + {1'b0, probe_to[i]};
    assign probe[i]      = probe_sum[i][6:1];
    assign same[i]       = frame_found[i] && frame_shift[i] == reference[i];
    assign narrow[i]     = {1'b0, fine_high[i]} <= {1'b0, fine_low[i]} + 7'd1;
    assign bounds_met[i] = {1'b0, search_high[i]} <= {1'b0, search_low[i]} + 7'd1;
    assign keep_upper[i] = span_sum[i] > probe_sum[i];
    assign span_fail[i]  = span_state[i] == SPAN_LOW && !frame_found[i] && fine_low[i] == fine_high[i];
    assign span_open[i]  = span_state[i] != SPAN_DONE;
  end

  assign probing = |span_open;

  // Calibration decides the trim bit index - 1 and sets the one below it
  logic [4:0] cal_test;
  logic [4:0] cal_next;

  assign cal_test = 5'(6'd1 << (index - 7'd1));
  assign cal_next = (index >= 7'd2) ? 5'(6'd1 << (index - 7'd2)) : 5'd0;

  // SEQUENCER
  always_ff @(posedge clk) begin
    trim_action_t trim_action;
    logic         restart_fifos;

    if (!rst_n) begin
      state          <= ST_IDLE;
      measure        <= M_IDLE;
      vertical       <= V_CHECK;
      step           <= STEP_IDLE;
      fail_code      <= FAIL_NONE;
      fail_bit       <= '0;
      fail_side      <= 1'b0;
      done           <= 1'b0;
      failed         <= 1'b0;
      rescan         <= 1'b0;
      step_timer     <= '0;
      counter        <= '0;
      measure_length <= '0;
      index          <= '0;
      last_index     <= '0;
      word_phase     <= '0;
      cal            <= 1'b0;
      fe_en          <= 1'b0;
      div_rst        <= 1'b1;
      fifo_rst       <= 1'b1;
      hold           <= 1'b0;
      switching      <= 1'b0;
      armed          <= 1'b0;
      matched        <= '0;
      sb_mode        <= MODE_USER;
      rx_valid       <= 1'b0;
      store          <= 1'b0;
      window_clear   <= '1;
      check_settled  <= 1'b0;
      check_wait     <= '0;
      active         <= '0;
      scan_bits      <= '0;
      coarse_clean   <= '0;
      trim_pass      <= '0;
      start_bad_a    <= '0;
      start_bad_b    <= '0;
      needs_rescan   <= '0;
      ended          <= '0;
      lost_seen      <= 1'b0;
      fifo_restart   <= 1'b0;
      low_bound      <= '0;
      high_bound     <= '0;
      frame_found    <= '0;
      acc_err_any    <= '0;
      align_bad      <= '0;
      align_miss     <= '0;
      align_retried  <= 1'b0;
      align_apply    <= 1'b0;
      for (int i = 0; i < 16; i++) begin
        code[i]        <= '0;
        half[i]        <= 1'b0;
        slip_bit[i]    <= '0;
        offset_bit[i]  <= '0;
        fine_low[i]    <= '0;
        fine_high[i]   <= '0;
        frame_shift[i] <= '0;
        frame_phase[i] <= '0;
        align_error[i] <= '0;
        span_state[i]  <= SPAN_DONE;
        search_low[i]  <= '0;
        search_high[i] <= '0;
        reference[i]   <= '0;
        acc_err[i]     <= '0;
        acc_words[i]   <= '0;
        for (int s = 0; s < 2; s++) begin
          trim[i][s]     <= 5'd16;
          clipped[i][s]  <= 1'b0;
          base[i][s]     <= 5'd16;
          good[i][s]     <= '0;
          upper[i][s]    <= '0;
          acc_ones[i][s] <= '0;
        end
      end
    end else begin
      trim_action   = TRIM_HOLD;
      restart_fifos = 1'b0;
      word_phase   <= word_phase + 2'd1;
      store        <= 1'b0;
      window_clear <= '0;
      lost_seen    <= lost_seen || lost_now;
      if (fifo_restart) begin
        fifo_rst     <= 1'b0;
        fifo_restart <= 1'b0;
      end

      // MEASUREMENT ENGINE
      case (measure)
        M_DISCARD: begin
          counter <= counter - 5'd1;
          if (counter == 5'd1) begin
            measure     <= M_COUNT;
            counter     <= measure_length;
            acc_err_any <= '0;
            for (int i = 0; i < 16; i++) begin
              acc_err[i]   <= '0;
              acc_words[i] <= '0;
              for (int s = 0; s < 2; s++)
                acc_ones[i][s] <= '0;
            end
          end
        end
        M_COUNT: begin
          counter <= counter - 5'd1;
          for (int i = 0; i < 16; i++) begin
            if (checked[i]) begin
              acc_err_any[i]  <= acc_err_any[i] || err_any[i];
              acc_err[i][0]   <= acc_err[i][0] || err_a[i];
              acc_err[i][1]   <= acc_err[i][1] || err_b[i];
              acc_ones[i][0]  <= acc_ones[i][0] + 5'(ones_a[3*i +: 3]);
              acc_ones[i][1]  <= acc_ones[i][1] + 5'(ones_b[3*i +: 3]);
              acc_words[i]    <= acc_words[i] + 4'd1;
            end
          end
          if (counter == 5'd1)
            measure <= M_DONE;
        end
        M_DONE:  measure <= M_IDLE;
        default: ;
      endcase

      // STEP TIMER
      step_timer <= step_timer + 13'd1;

      // ERROR COUNT WINDOW
      if (check && !training && sb_mode == MODE_PRBS) begin
        if (check_wait != 5'(MODE_DISCARD))
          check_wait <= check_wait + 5'd1;
        else
          check_settled <= 1'b1;
      end else begin
        check_wait    <= '0;
        check_settled <= 1'b0;
      end

      // SEQUENCE
      case (state)
        ST_IDLE, ST_DONE, ST_FAIL: begin
          sb_mode <= check ? MODE_PRBS : MODE_USER;
          if (override) begin
            trim_action = TRIM_LOAD;
            for (int i = 0; i < 16; i++) begin
              code[i]       <= stored_codes[23*i +: 6];
              half[i]       <= stored_codes[23*i + 6];
              slip_bit[i]   <= stored_codes[23*i + 17 +: 3];
              offset_bit[i] <= stored_codes[23*i + 20 +: 2];
              clipped[i][0] <= stored_codes[23*i + 22];
              clipped[i][1] <= 1'b0;
            end
          end
        end

        ST_DIV_RESET: begin
          if (counter == 5'd1) begin
            div_rst  <= 1'b0;
            fifo_rst <= 1'b0;
            state    <= ST_WAIT_WORDS;
          end else begin
            counter <= counter - 5'd1;
          end
        end

        ST_WAIT_WORDS: begin
          if (&started) begin
            state          <= ST_CAL;
            step           <= STEP_CAL;
            step_timer     <= '0;
            cal            <= 1'b1;
            index          <= 7'd5;
            measure        <= M_DISCARD;
            counter        <= 5'(DISCARD);
            measure_length <= 5'(CAL_COUNT);
            trim_action    = TRIM_MID;
          end else if (step_timer == timeout(STEP_START) - 13'd1) begin
            state     <= ST_FAIL;
            failed    <= 1'b1;
            fail_code <= FAIL_STROBE;
            fail_bit  <= first_unstarted;
          end
        end

        ST_CAL: begin
          if (measured) begin
            if (|no_words) begin
              state     <= ST_FAIL;
              failed    <= 1'b1;
              fail_code <= FAIL_STROBE;
              fail_bit  <= first_no_words;
            end else if (index != 7'd0) begin
              trim_action = TRIM_CAL;
              index   <= index - 7'd1;
              measure <= M_DISCARD;
              counter <= 5'(DISCARD);
            end else if (|cal_fail_a || |cal_fail_b) begin
              // The search only measures its own range end, so an offset
              // beyond the range shows there as an unchanged decision.
              state     <= ST_FAIL;
              failed    <= 1'b1;
              fail_code <= FAIL_OFFSET;
              fail_bit  <= first_cal[3:0];
              fail_side <= first_cal[4];
            end else begin
              cal            <= 1'b0;
              state          <= ST_COARSE;
              step           <= STEP_COARSE;
              step_timer     <= '0;
              sb_mode        <= MODE_PRBS;
              active         <= '1;
              scan_bits      <= '1;
              coarse_clean   <= '0;
              trim_pass      <= '0;
              needs_rescan   <= '0;
              index          <= '0;
              window_clear   <= '1;
              measure        <= M_DISCARD;
              counter        <= 5'(MODE_DISCARD);
              measure_length <= 5'(COUNT);
              for (int i = 0; i < 16; i++) begin
                code[i] <= '0;
                for (int s = 0; s < 2; s++)
                  base[i][s] <= trim[i][s];
              end
            end
          end
        end

        ST_COARSE: begin
          coarse_clean <= coarse_clean | (window_sample & window_ok);

          if (measured) begin
            if (|no_words && !rescan) begin
              state     <= ST_FAIL;
              failed    <= 1'b1;
              fail_code <= FAIL_STROBE;
              fail_bit  <= first_no_words;
            end else if (index != coarse_last) begin
              index   <= index + 7'd1;
              measure <= M_DISCARD;
              counter <= 5'(DISCARD);
              ended   <= ended | lost_strobe;
              for (int i = 0; i < 16; i++)
                if (active[i] && !ended[i] && !lost_strobe[i])
                  code[i] <= code[i] + coarse_stride;
            end else if (|blind && trim_pass != 2'd2) begin
              // A bit that saw no error-free code at all slices outside its
              // eye, so it scans again with its trims 8 codes up, then down.
              trim_pass    <= trim_pass + 2'd1;
              active       <= blind;
              window_clear <= blind;
              ended        <= ended & ~blind;
              index        <= '0;
              measure      <= M_DISCARD;
              counter      <= 5'(JUMP_DISCARD);
              restart_fifos = lost_seen || lost_now;
              if (!rescan)
                step_timer <= '0;
              for (int i = 0; i < 16; i++)
                if (blind[i])
                  code[i] <= '0;
              if (trim_pass == 2'd0)
                trim_action = TRIM_UP;
              else
                trim_action = TRIM_DOWN;
            end else begin
              // The window trackers take the last sample on this edge
              state    <= ST_VERTICAL;
              step     <= rescan ? STEP_RESCAN : STEP_VERTICAL;
              if (!rescan)
                step_timer <= '0;
              active   <= scan_bits;
              vertical <= V_CHECK;
              index    <= '0;
            end
          end
        end

        ST_VERTICAL: begin
          if (measure == M_IDLE && vertical == V_CHECK && index == 7'd0) begin
            // Start at the centre of each coarse candidate
            for (int i = 0; i < 16; i++) begin
              if (active[i] && !candidate[i]) begin
                needs_rescan[i] <= 1'b1;
              end else if (active[i]) begin
                code[i]       <= 6'(({1'b0, candidate_low[i]} + {1'b0, candidate_high[i]}) >> 1);
                low_bound[i]  <= candidate_low[i] != 6'd0;
                high_bound[i] <= candidate_high[i] <= 6'd63 - coarse_stride;
                fine_low[i]   <= (candidate_low[i] >= coarse_stride) ? candidate_low[i] - coarse_stride : 6'd0;
                fine_high[i]  <= (candidate_high[i] <= 6'd63 - coarse_stride) ? candidate_high[i] + coarse_stride : 6'd63;
              end
            end
            active  <= active & candidate;
            ended   <= '0;
            index   <= 7'd1;
            measure <= M_DISCARD;
            counter <= 5'(JUMP_DISCARD);
            restart_fifos = lost_seen;
          end else if (measured) begin
            case (vertical)
              V_CHECK: begin
                if (|no_words) begin
                  state     <= ST_FAIL;
                  failed    <= 1'b1;
                  fail_code <= FAIL_STROBE;
                  fail_bit  <= first_no_words;
                end else if ((|start_erring_a || |start_erring_b) && index != 7'(START_TRIES)) begin
                  // A single coarse code at an eye edge passes or errs with
                  // strobe jitter, so an SA fails only if every try errs.
                  start_bad_a <= start_erring_a;
                  start_bad_b <= start_erring_b;
                  index       <= index + 7'd1;
                  measure     <= M_DISCARD;
                  counter     <= 5'(DISCARD);
                end else begin
                  // A candidate whose centre errs in every try lies at an
                  // edge, not in an eye, so its bit goes to the rescan. In a
                  // half-mode pass no rescan follows, and a coarse run of
                  // 2-code steps can bridge a closed band, so the bit keeps its
                  // calibrated trims (every trial errs) and the fine scan, which
                  // splits the run at its errors, finds the eye.
                  needs_rescan <= needs_rescan | (half_pass ? '0 : dropped);
                  active       <= active & ~(half_pass ? '0 : dropped);
                  vertical <= V_UP;
                  index    <= 7'd0;
                  measure  <= M_DISCARD;
                  counter  <= 5'(DISCARD);
                  for (int i = 0; i < 16; i++)
                    for (int s = 0; s < 2; s++)
                      if (active[i]) begin
                        base[i][s] <= trim[i][s];
                        good[i][s] <= trim[i][s];
                      end
                  trim_action = TRIM_TRIAL;
                end
              end

              default: begin
                for (int i = 0; i < 16; i++)
                  for (int s = 0; s < 2; s++)
                    if (active[i]) begin
                      if (!search_last) begin
                        good[i][s] <= good_next[i][s];
                      end else if (vertical == V_UP) begin
                        upper[i][s] <= good_next[i][s];
                        good[i][s]  <= base[i][s];
                      end else begin
                        clipped[i][s] <= upper[i][s] == 5'd31 || good_next[i][s] == 5'd0;
                      end
                    end
                if (search_last && vertical == V_DOWN)
                  trim_action = TRIM_CENTRE;
                else
                  trim_action = TRIM_TRIAL;

                if (!search_last) begin
                  index   <= index + 7'd1;
                  measure <= M_DISCARD;
                  counter <= 5'(DISCARD);
                end else if (vertical == V_UP) begin
                  vertical <= V_DOWN;
                  index    <= 7'd0;
                  measure  <= M_DISCARD;
                  counter  <= 5'(DISCARD);
                end else begin
                  state <= ST_FINE;
                  step  <= rescan ? STEP_RESCAN : STEP_FINE;
                  if (!rescan)
                    step_timer <= '0;
                  index        <= '0;
                  window_clear <= '1;
                  measure      <= M_DISCARD;
                  counter      <= 5'(JUMP_DISCARD);
                  last_index   <= '0;
                  for (int i = 0; i < 16; i++)
                    if (active[i])
                      code[i] <= fine_low[i];
                end
              end
            endcase
          end
        end

        ST_FINE: begin
          if (measure == M_DISCARD && index == 7'd0) begin
            for (int i = 0; i < 16; i++)
              if (active[i] && 7'(fine_high[i] - fine_low[i]) > last_index)
                last_index <= 7'(fine_high[i] - fine_low[i]);
          end

          if (measured) begin
            if (|no_words && !rescan) begin
              state     <= ST_FAIL;
              failed    <= 1'b1;
              fail_code <= FAIL_STROBE;
              fail_bit  <= first_no_words;
            end else if (index < last_index) begin
              index   <= index + 7'd1;
              measure <= M_DISCARD;
              counter <= (lost_seen || lost_now) ? 5'(JUMP_DISCARD) : 5'(DISCARD);
              restart_fifos = lost_seen || lost_now;
              for (int i = 0; i < 16; i++)
                if (active[i] && code[i] < fine_high[i])
                  code[i] <= code[i] + 6'd1;
            end else begin
              state <= ST_FINE_RESULT;
              index <= '0;
            end
          end
        end

        // Takes the fine result, after the trackers saw the last code
        ST_FINE_RESULT: begin
          for (int i = 0; i < 16; i++)
            if (active[i] && candidate[i]) begin
              code[i]      <= 6'(({1'b0, candidate_low[i]} + {1'b0, candidate_high[i]}) >> 1);
              fine_low[i]  <= candidate_low[i];
              fine_high[i] <= candidate_high[i];
            end

          if (|open_bits && half_pass) begin
            state     <= ST_FAIL;
            failed    <= 1'b1;
            fail_code <= FAIL_WINDOW;
            fail_bit  <= first_open;
          end else if (|open_bits) begin
            rescan       <= 1'b1;
            state        <= ST_COARSE;
            step         <= STEP_RESCAN;
            step_timer   <= '0;
            active       <= open_bits;
            scan_bits    <= open_bits;
            coarse_clean <= '0;
            trim_pass    <= '0;
            needs_rescan <= '0;
            index        <= '0;
            window_clear <= '1;
            measure      <= M_DISCARD;
            counter      <= 5'(JUMP_DISCARD);
            for (int i = 0; i < 16; i++)
              if (open_bits[i]) begin
                code[i] <= '0;
                half[i] <= 1'b1;
              end
          end else begin
            state      <= ST_SPAN;
            step       <= STEP_FRAME;
            step_timer <= '0;
            sb_mode    <= MODE_FRAME;
            restart_fifos = lost_seen;
            index      <= '0;
            for (int i = 0; i < 16; i++) begin
              span_state[i] <= SPAN_LOW;
              slip_bit[i]   <= '0;
              offset_bit[i] <= '0;
            end
          end
        end

        // First a bit whose search bounds meet splits its window at them and
        // keeps the wider part, whose check starts again. Then every bit
        // takes its next probe, or its centre once its window holds one eye,
        // and the framing at the centres ends the check.
        ST_SPAN: begin
          if (index == 7'd0) begin
            index <= 7'd1;
            for (int i = 0; i < 16; i++)
              if (span_state[i] == SPAN_SEARCH && bounds_met[i]) begin
                span_state[i] <= SPAN_LOW;
                if (keep_upper[i])
                  fine_low[i] <= search_high[i];
                else
                  fine_high[i] <= search_low[i];
              end
          end else begin
            state       <= ST_FRAME;
            step_timer  <= '0;
            frame_found <= '0;
            index       <= '0;
            counter     <= 5'(PROBE_DISCARD);
            for (int i = 0; i < 16; i++)
              code[i] <= probe[i];
          end
        end

        // Pattern windows at shifts 0 to 7 are held for 8 cycles each, and a
        // bit takes the first match after the compare settles.
        ST_FRAME: begin
          if (counter != 5'd0) begin
            counter <= counter - 5'd1;
          end else if (index != 7'd64) begin
            index <= index + 7'd1;
            if (index[2:0] >= 3'd2)
              for (int i = 0; i < 16; i++)
                if (frame_match[i] && !frame_found[i]) begin
                  frame_found[i] <= 1'b1;
                  frame_shift[i] <= index[5:3];
                  frame_phase[i] <= word_phase;
                end
          end else if (probing && |span_fail) begin
            state     <= ST_FAIL;
            failed    <= 1'b1;
            fail_code <= FAIL_WINDOW;
            fail_bit  <= first_set(span_fail);
          end else if (probing) begin
            // A low probe that does not frame lies on a band, and the part
            // above it, the wider, is checked next.
            state <= ST_SPAN;
            index <= '0;
            for (int i = 0; i < 16; i++)
              case (span_state[i])
                SPAN_LOW: begin
                  reference[i]  <= frame_shift[i];
                  search_low[i] <= probe[i];
                  if (!frame_found[i])
                    fine_low[i] <= probe[i] + 6'd1;
                  else if (narrow[i])
                    span_state[i] <= SPAN_DONE;
                  else
                    span_state[i] <= SPAN_HIGH;
                end
                SPAN_HIGH: begin
                  search_high[i] <= probe[i];
                  if (same[i])
                    span_state[i] <= SPAN_DONE;
                  else
                    span_state[i] <= SPAN_SEARCH;
                end
                SPAN_SEARCH: begin
                  if (same[i])
                    search_low[i] <= probe[i];
                  else
                    search_high[i] <= probe[i];
                end
                default: ;
              endcase
          end else if (!(&frame_found)) begin
            state     <= ST_FAIL;
            failed    <= 1'b1;
            fail_code <= FAIL_FRAME;
            fail_bit  <= first_unframed;
          end else begin
            for (int i = 0; i < 16; i++) begin
              slip_bit[i]   <= frame_slip[i];
              offset_bit[i] <= raw_offset[i] + rotation;
            end
            state         <= ST_ALIGN;
            counter       <= 5'(ALIGN_SETTLE + ALIGN_COUNT);
            align_bad     <= '0;
            align_miss    <= '0;
            align_retried <= 1'b0;
          end
        end

        // The delivered words are compared over one pattern period. A bit
        // that leads or lags by whole words has its framing phase corrected,
        // the offsets are set again, and every bit is checked once more.
        ST_ALIGN: begin
          if (align_apply) begin
            align_apply <= 1'b0;
            counter     <= 5'(ALIGN_SETTLE + ALIGN_COUNT);
            align_bad   <= '0;
            align_miss  <= '0;
            for (int i = 0; i < 16; i++)
              offset_bit[i] <= raw_offset[i] + rotation;
          end else if (counter != 5'd0) begin
            counter <= counter - 5'd1;
            if (counter <= 5'(ALIGN_COUNT))
              for (int i = 0; i < 16; i++)
                if (!align_hit[i]) begin
                  align_miss[i] <= 1'b1;
                end else if (align_seen[i] != align_expect) begin
                  align_bad[i]   <= 1'b1;
                  align_error[i] <= align_seen[i] - align_expect;
                end
          end else if ((align_bad | align_miss) == '0) begin
            state      <= ST_STORE;
            step       <= STEP_STORE;
            step_timer <= '0;
            counter    <= 5'(SETTLE);
          end else if (!align_retried) begin
            align_retried <= 1'b1;
            align_apply   <= 1'b1;
            for (int i = 0; i < 16; i++)
              if (align_bad[i])
                frame_phase[i] <= frame_phase[i] - align_error[i];
          end else begin
            state     <= ST_FAIL;
            failed    <= 1'b1;
            fail_code <= FAIL_FRAME;
            fail_bit  <= first_set(align_bad | align_miss);
          end
        end

        ST_STORE: begin
          if (counter != 5'd0) begin
            counter <= counter - 5'd1;
          end else begin
            store    <= 1'b1;
            rx_valid <= 1'b1;
            sb_mode  <= check ? MODE_PRBS : MODE_USER;
            state    <= ST_DONE;
            step     <= STEP_DONE;
            done     <= 1'b1;
          end
        end

        // Postamble and drain, then parked. A switch resets the dividers
        // once the old strobe is through and releases them for the new
        // preamble while the FIFOs still drain the old words, then restarts
        // the FIFOs before the preamble's last word arrives.
        ST_POST: begin
          if (switching && step_timer == 13'(SWITCH_PARK - 1)) begin
            hold    <= 1'b1;
            div_rst <= 1'b1;
          end

          if (step_timer == 13'(DRAIN - 1)) begin
            rx_valid <= 1'b0;
            fifo_rst <= 1'b1;
            if (!switching) begin
              hold    <= 1'b1;
              div_rst <= 1'b1;
              fe_en   <= 1'b0;
              state   <= ST_PARKED;
              step    <= STEP_PARKED;
            end
          end else if (switching && step_timer == 13'(DRAIN)) begin
            fifo_rst <= 1'b0;
          end else if (switching && step_timer == 13'(SWITCH_ARM - 1)) begin
            state      <= ST_WAKE;
            step       <= STEP_WAKE;
            step_timer <= '0;
            armed      <= 1'b1;
          end
        end

        ST_WAKE: begin
          if (!armed) begin
            if (MSG_DELAY != 0 && step_timer == 13'(MSG_DELAY - 1))
              sb_mode <= MODE_WAKE;
            if (step_timer == 13'(MSG_DELAY + HOLD_LEAD - 1))
              armed <= 1'b1;
          end else if (|wake_late) begin
            state     <= ST_FAIL;
            done      <= 1'b0;
            failed    <= 1'b1;
            fail_code <= FAIL_FRAME;
            fail_bit  <= first_late;
          end else if (&matched) begin
            rx_valid <= 1'b1;
            sb_mode  <= check ? MODE_PRBS : MODE_USER;
            state    <= ST_DONE;
            step     <= STEP_DONE;
          end else if (step_timer == 13'(WAKE_TIMEOUT - 1)) begin
            state     <= ST_FAIL;
            done      <= 1'b0;
            failed    <= 1'b1;
            fail_code <= FAIL_FRAME;
            fail_bit  <= first_unmatched;
          end else begin
            for (int i = 0; i < 16; i++) begin
              if (!matched[i] && wake_hit[i]) begin
                matched[i]    <= 1'b1;
                slip_bit[i]   <= wake_shift[3*i +: 3];
                offset_bit[i] <= '0;
              end else if (matched[i]) begin
                offset_bit[i] <= offset_bit[i] + 2'd1;
              end
            end
          end
        end

        default: ;
      endcase

      // FIFO RESTART AFTER A LOST STROBE
      if (restart_fifos) begin
        fifo_rst     <= 1'b1;
        fifo_restart <= 1'b1;
        lost_seen    <= 1'b0;
      end

      // RELEASE FOR THE PREAMBLE
      // The dividers and the limiter are released together, so the first
      // strobe edge of the preamble starts every divider.
      if ((state == ST_WAKE && !armed && step_timer == 13'(MSG_DELAY + HOLD_LEAD - 1))
          || (state == ST_POST && switching && step_timer == 13'(SWITCH_RELEASE - 1))) begin
        hold    <= 1'b0;
        div_rst <= 1'b0;
        matched <= '0;
        if (state == ST_WAKE)
          fifo_rst <= 1'b0;
        trim_action = TRIM_LOAD;
        for (int i = 0; i < 16; i++) begin
          code[i]       <= stored_codes[23*i +: 6];
          half[i]       <= stored_codes[23*i + 6];
          slip_bit[i]   <= '0;
          offset_bit[i] <= '0;
        end
      end

      // IDLE, SWITCH AND WAKE COMMANDS
      if (state == ST_DONE && (idle_request || switch_request)) begin
        state      <= ST_POST;
        step       <= STEP_POST;
        step_timer <= '0;
        switching  <= !idle_request;
        armed      <= 1'b0;
        sb_mode    <= idle_request ? MODE_PARK : MODE_SWITCH;
      end

      if (state == ST_PARKED && wake_request) begin
        state      <= ST_WAKE;
        step       <= STEP_WAKE;
        step_timer <= '0;
        armed      <= 1'b0;
        fe_en      <= 1'b1;
        if (MSG_DELAY == 0)
          sb_mode <= MODE_WAKE;
      end

      // TIME-OUT
      if (training && state != ST_WAIT_WORDS && step_timer == timeout(step) - 13'd1) begin
        state     <= ST_FAIL;
        failed    <= 1'b1;
        fail_code <= FAIL_TIMEOUT;
        measure   <= M_IDLE;
      end

      // START
      if (start) begin
        state      <= ST_DIV_RESET;
        step       <= STEP_START;
        step_timer <= '0;
        measure    <= M_IDLE;
        counter    <= 5'(DIV_RESET_CYCLES);
        done       <= 1'b0;
        failed     <= 1'b0;
        fail_code  <= FAIL_NONE;
        fail_bit   <= '0;
        fail_side  <= 1'b0;
        rescan     <= 1'b0;
        ended      <= '0;
        lost_seen  <= 1'b0;
        fifo_restart <= 1'b0;
        rx_valid   <= 1'b0;
        cal        <= 1'b0;
        fe_en      <= 1'b1;
        div_rst    <= 1'b1;
        fifo_rst   <= 1'b1;
        hold       <= 1'b0;
        sb_mode    <= MODE_LOW;
        for (int i = 0; i < 16; i++) begin
          code[i]       <= '0;
          half[i]       <= rate;
          slip_bit[i]   <= '0;
          offset_bit[i] <= '0;
          for (int s = 0; s < 2; s++)
            clipped[i][s] <= 1'b0;
        end
        trim_action = TRIM_MID;
      end

      // TRIM UPDATE
      for (int i = 0; i < 16; i++)
        for (int s = 0; s < 2; s++)
          case (trim_action)
            TRIM_MID:    trim[i][s] <= 5'd16;
            TRIM_LOAD:   trim[i][s] <= stored_codes[23*i + 7 + 5*s +: 5];
            TRIM_CAL:    trim[i][s] <= (trim[i][s] & ~cal_test) | (wants_higher[i][s] ? cal_test : 5'd0) | cal_next;
            TRIM_TRIAL:  if (active[i] && !dropped[i]) trim[i][s] <= trial[i][s];
            TRIM_CENTRE: if (active[i]) trim[i][s] <= 5'(({1'b0, upper[i][s]} + {1'b0, good_next[i][s]}) >> 1);
            TRIM_UP:     if (blind[i]) trim[i][s] <= (base[i][s] > 5'(31 - TRIM_SHIFT)) ? 5'd31 : base[i][s] + 5'(TRIM_SHIFT);
            TRIM_DOWN:   if (blind[i]) trim[i][s] <= (base[i][s] < 5'(TRIM_SHIFT)) ? 5'd0 : base[i][s] - 5'(TRIM_SHIFT);
            default: ;
          endcase
    end
  end

  assign training     = state != ST_IDLE && state != ST_DONE && state != ST_FAIL
                        && state != ST_POST && state != ST_PARKED && state != ST_WAKE;
  assign count_enable = check_settled;

  // OUTPUTS
  always_comb begin
    for (int i = 0; i < 16; i++) begin
      dly_code[6*i +: 6] = code[i];
      dly_half[i]        = half[i];
      trim_a[5*i +: 5]   = trim[i][0];
      trim_b[5*i +: 5]   = trim[i][1];
      slip[3*i +: 3]     = slip_bit[i];
      offset[2*i +: 2]   = offset_bit[i];
      trained_codes[23*i +: 23] = {clipped[i][0] || clipped[i][1], offset_bit[i], slip_bit[i],
                                   trim[i][1], trim[i][0], half[i], code[i]};
    end
  end

  logic clipped_any;

  always_comb begin
    clipped_any = 1'b0;
    for (int i = 0; i < 16; i++)
      clipped_any = clipped_any || clipped[i][0] || clipped[i][1];
  end

  assign status = {clipped_any, fail_side, fail_bit, fail_code, step, 2'b00, failed, done};

endmodule
