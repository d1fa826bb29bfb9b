// Transmit word logic with the gearbox, the PRBS7 generators, the framing pattern and the strobe gate.
`timescale 1ns/1ps

module bw_tx #(
  parameter logic [111:0] PRBS_SEEDS = {7'h1B, 7'h0B, 7'h3F, 7'h6F, 7'h6A, 7'h04, 7'h0D, 7'h74,
                                        7'h61, 7'h3B, 7'h62, 7'h1E, 7'h65, 7'h36, 7'h16, 7'h7F},
  parameter logic [31:0]  FRAME_PATTERN = 32'hE544_6DD4,  // bit 0 sent first
  parameter logic [7:0]   WAKE_WORD     = 8'h4B           // last preamble word, bit 0 (a one) sent first
) (
  input  logic         tx_clk,
  input  logic         tx_uclk,
  input  logic         rst_n,
  input  logic [2:0]   sb_mode,
  input  logic [255:0] user_data,
  output logic [127:0] tx_word,
  output logic         dqs_en,       // DQS toggles with this word
  output logic         user_valid,   // tx_word carries user data
  output logic         parked        // DQS has stopped, so the clocks may be stopped
);

  localparam logic [2:0] MODE_USER   = 3'd0;
  localparam logic [2:0] MODE_PRBS   = 3'd1;
  localparam logic [2:0] MODE_FRAME  = 3'd2;
  localparam logic [2:0] MODE_LOW    = 3'd3;
  localparam logic [2:0] MODE_PARK   = 3'd4;
  localparam logic [2:0] MODE_WAKE   = 3'd5;
  localparam logic [2:0] MODE_SWITCH = 3'd6;

  // COUNTS IN WORD CLOCKS
  localparam int POSTAMBLE_WORDS   = 4;   // 32 UI of strobe after the last data
  localparam int PARKED_WORDS      = 2;   // the last strobe edges clear the receiver first
  localparam int SWITCH_PARK_WORDS = 5;   // parked in a switch before the preamble
  localparam int PREAMBLE_WORDS    = 8;

  // USER CLOCK DOMAIN
  logic [255:0] user_hold;
  logic         user_phase;

  // The data registers take no reset, so rst_n reaches only the phase bit in
  // this clock's tree.
  always_ff @(posedge tx_uclk) begin
    user_hold <= user_data;
    if (!rst_n)
      user_phase <= 1'b0;
    else
      user_phase <= ~user_phase;
  end

  // GEARBOX PHASE
  // Both clocks rise together, so the word clock sees the user registers one
  // edge late and a changed phase bit marks the first word of a user word.
  logic phase_seen;
  logic first_half;
  logic frame_pair;

  assign first_half = user_phase != phase_seen;

  always_ff @(posedge tx_clk) begin
    if (!rst_n) begin
      phase_seen <= 1'b0;
      frame_pair <= 1'b0;
    end else begin
      phase_seen <= user_phase;
      if (!first_half)
        frame_pair <= ~frame_pair;
    end
  end

  // PRBS7 GENERATORS
  logic [127:0] prbs_word;

  for (genvar i = 0; i < 16; i++) begin : g_prbs
    bw_prbs7_word #(.SEED(PRBS_SEEDS[7*i +: 7])) prbs (
      .clk  (tx_clk),
      .rst_n(rst_n),
      .word (prbs_word[8*i +: 8])
    );
  end

  // SIDEBAND MODE
  // The mode is registered at the input, with its word selects decoded there,
  // so that the input budget and the fanout to 128 selects are never in one
  // path. The RX counts this word clock in its idle, wake and switch timing.
  logic [2:0] mode;
  logic       mode_changed;   // mode differs from the one a cycle before
  logic       mode_user;
  logic       mode_prbs;
  logic       mode_frame;
  logic       mode_run;
  logic       mode_stop;      // park or switch
  logic       mode_wake;

  always_ff @(posedge tx_clk) begin
    if (!rst_n) begin
      mode         <= MODE_USER;
      mode_changed <= 1'b0;
      mode_user    <= 1'b1;
      mode_prbs    <= 1'b0;
      mode_frame   <= 1'b0;
      mode_run     <= 1'b1;
      mode_stop    <= 1'b0;
      mode_wake    <= 1'b0;
    end else begin
      mode         <= sb_mode;
      mode_changed <= sb_mode != mode;
      mode_user    <= sb_mode == MODE_USER || sb_mode >= MODE_PARK;
      mode_prbs    <= sb_mode == MODE_PRBS;
      mode_frame   <= sb_mode == MODE_FRAME;
      mode_run     <= sb_mode <= MODE_LOW;
      mode_stop    <= sb_mode == MODE_PARK || sb_mode == MODE_SWITCH;
      mode_wake    <= sb_mode == MODE_WAKE;
    end
  end

  // LINK STATE
  // Running, a park or switch request is taken on the change of the sideband
  // mode, because the mode stays at its request while the link runs again.
  typedef enum logic [1:0] {LINK_RUN, LINK_POST, LINK_PARK, LINK_PRE} link_t;

  link_t      link_state;
  link_t      link_next;
  logic       switching;
  logic [3:0] count;
  logic [3:0] count_next;

  // Count decodes are registered from count_next, so each flag holds for
  // the count that the register holds.
  logic       post_last;
  logic       park_last;
  logic       park_full;
  logic       pre_last;
  logic       pre_before_last;

  always_comb begin
    link_next  = link_state;
    count_next = count + 4'd1;
    case (link_state)
      LINK_RUN: begin
        count_next = '0;
        if (mode_changed && mode_stop)
          link_next = LINK_POST;
      end
      LINK_POST: begin
        if (post_last) begin
          link_next  = LINK_PARK;
          count_next = '0;
        end
      end
      // Parked, the mode is read as a level, so a request that came during
      // the postamble is not lost
      LINK_PARK: begin
        if (park_full)
          count_next = count;
        if (mode_run) begin
          link_next  = LINK_RUN;
          count_next = '0;
        end else if ((switching && park_last) || (!switching && mode_wake)) begin
          link_next  = LINK_PRE;
          count_next = '0;
        end
      end
      default: begin
        if (pre_last) begin
          link_next  = LINK_RUN;
          count_next = '0;
        end
      end
    endcase
  end

  always_ff @(posedge tx_clk) begin
    if (!rst_n) begin
      link_state      <= LINK_RUN;
      switching       <= 1'b0;
      count           <= '0;
      post_last       <= 1'b0;
      park_last       <= 1'b0;
      park_full       <= 1'b0;
      pre_last        <= 1'b0;
      pre_before_last <= 1'b0;
      parked          <= 1'b0;
    end else begin
      link_state      <= link_next;
      count           <= count_next;
      post_last       <= count_next == 4'(POSTAMBLE_WORDS - 1);
      park_last       <= count_next == 4'(SWITCH_PARK_WORDS - 1);
      park_full       <= count_next == 4'd15;
      pre_last        <= count_next == 4'(PREAMBLE_WORDS - 1);
      pre_before_last <= count_next == 4'(PREAMBLE_WORDS - 2);
      parked          <= link_next == LINK_PARK && count_next >= 4'(PARKED_WORDS);
      if (link_state == LINK_RUN && link_next == LINK_POST)
        switching <= mode == MODE_SWITCH;
    end
  end

  // WORD SELECT
  logic [1:0] frame_index;
  logic [7:0] frame_word;

  assign frame_index = {frame_pair, ~first_half};
  assign frame_word  = FRAME_PATTERN[8*frame_index +: 8];

  always_ff @(posedge tx_clk) begin
    if (!rst_n) begin
      tx_word    <= '0;
      dqs_en     <= 1'b1;
      user_valid <= 1'b0;
    end else begin
      dqs_en     <= link_next != LINK_PARK;
      user_valid <= link_next == LINK_RUN && mode_user;
      for (int i = 0; i < 16; i++) begin
        if (link_next == LINK_PRE)
          tx_word[8*i +: 8] <= (link_state == LINK_PRE && pre_before_last) ? WAKE_WORD : 8'h00;
        else if (link_next != LINK_RUN)
          tx_word[8*i +: 8] <= 8'h00;
        else if (mode_user)
          tx_word[8*i +: 8] <= first_half ? user_hold[16*i +: 8] : user_hold[16*i+8 +: 8];
        else if (mode_prbs)
          tx_word[8*i +: 8] <= prbs_word[8*i +: 8];
        else if (mode_frame)
          tx_word[8*i +: 8] <= frame_word;
        else
          tx_word[8*i +: 8] <= 8'h00;
      end
    end
  end

endmodule
