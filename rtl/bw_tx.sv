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

  import bw_sideband::*;

  // COUNTS IN WORD CLOCKS
  localparam int POSTAMBLE_WORDS   = 4;   // 32 UI of strobe after the last data
  localparam int PARKED_WORDS      = 2;   // the last strobe edges clear the receiver first
  localparam int SWITCH_PARK_WORDS = 5;   // parked in a switch before the preamble
  localparam int PREAMBLE_WORDS    = 8;

  // USER CLOCK DOMAIN
  logic [255:0] user_hold;
  logic         user_phase;

  always_ff @(posedge tx_uclk) begin
    if (!rst_n) begin
      user_hold  <= '0;
      user_phase <= 1'b0;
    end else begin
      user_hold  <= user_data;
      user_phase <= ~user_phase;
    end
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

  // LINK STATE
  // Running, a park or switch request is taken on the change of the sideband
  // mode, because the mode stays at its request while the link runs again.
  typedef enum logic [1:0] {LINK_RUN, LINK_POST, LINK_PARK, LINK_PRE} link_t;

  link_t      link_state;
  link_t      link_next;
  logic [2:0] mode_seen;
  logic       mode_changed;
  logic       switching;
  logic [3:0] count;
  logic [3:0] count_next;

  assign mode_changed = sb_mode != mode_seen;

  always_comb begin
    link_next  = link_state;
    count_next = count + 4'd1;
    case (link_state)
      LINK_RUN: begin
        count_next = '0;
        if (mode_changed && (sb_mode == MODE_PARK || sb_mode == MODE_SWITCH))
          link_next = LINK_POST;
      end
      LINK_POST: begin
        if (count == 4'(POSTAMBLE_WORDS - 1)) begin
          link_next  = LINK_PARK;
          count_next = '0;
        end
      end
      // Parked, the mode is read as a level, so a request that came during
      // the postamble is not lost
      LINK_PARK: begin
        if (count == 4'd15)
          count_next = count;
        if (sb_mode <= MODE_LOW) begin
          link_next  = LINK_RUN;
          count_next = '0;
        end else if ((switching && count == 4'(SWITCH_PARK_WORDS - 1)) || (!switching && sb_mode == MODE_WAKE)) begin
          link_next  = LINK_PRE;
          count_next = '0;
        end
      end
      default: begin
        if (count == 4'(PREAMBLE_WORDS - 1)) begin
          link_next  = LINK_RUN;
          count_next = '0;
        end
      end
    endcase
  end

  always_ff @(posedge tx_clk) begin
    if (!rst_n) begin
      link_state <= LINK_RUN;
      mode_seen  <= MODE_USER;
      switching  <= 1'b0;
      count      <= '0;
      parked     <= 1'b0;
    end else begin
      link_state <= link_next;
      mode_seen  <= sb_mode;
      count      <= count_next;
      parked     <= link_next == LINK_PARK && count_next >= 4'(PARKED_WORDS);
      if (link_state == LINK_RUN && link_next == LINK_POST)
        switching <= sb_mode == MODE_SWITCH;
    end
  end

  // WORD SELECT
  logic [1:0] frame_index;
  logic [7:0] frame_word;
  logic       user_mode;

  assign frame_index = {frame_pair, ~first_half};
  assign frame_word  = FRAME_PATTERN[8*frame_index +: 8];
  assign user_mode   = sb_mode == MODE_USER || sb_mode >= MODE_PARK;

  always_ff @(posedge tx_clk) begin
    if (!rst_n) begin
      tx_word    <= '0;
      dqs_en     <= 1'b1;
      user_valid <= 1'b0;
    end else begin
      dqs_en     <= link_next != LINK_PARK;
      user_valid <= link_next == LINK_RUN && user_mode;
      for (int i = 0; i < 16; i++) begin
        if (link_next == LINK_PRE)
          tx_word[8*i +: 8] <= (count_next == 4'(PREAMBLE_WORDS - 1)) ? WAKE_WORD : 8'h00;
        else if (link_next != LINK_RUN)
          tx_word[8*i +: 8] <= 8'h00;
        else if (user_mode)
          tx_word[8*i +: 8] <= first_half ? user_hold[16*i +: 8] : user_hold[16*i+8 +: 8];
        else if (sb_mode == MODE_PRBS)
          tx_word[8*i +: 8] <= prbs_word[8*i +: 8];
        else if (sb_mode == MODE_FRAME)
          tx_word[8*i +: 8] <= frame_word;
        else
          tx_word[8*i +: 8] <= 8'h00;
      end
    end
  end

endmodule
