// Transmit word logic with the gearbox, the PRBS7 generators and the framing pattern.
`timescale 1ns/1ps

module bw_tx #(
  parameter logic [111:0] PRBS_SEEDS = {7'h1B, 7'h0B, 7'h3F, 7'h6F, 7'h6A, 7'h04, 7'h0D, 7'h74,
                                        7'h61, 7'h3B, 7'h62, 7'h1E, 7'h65, 7'h36, 7'h16, 7'h7F},
  parameter logic [31:0]  FRAME_PATTERN = 32'hE544_6DD4   // bit 0 sent first
) (
  input  logic         tx_clk,
  input  logic         tx_uclk,
  input  logic         rst_n,
  input  logic [1:0]   sb_mode,
  input  logic [255:0] user_data,
  output logic [127:0] tx_word
);

  localparam logic [1:0] MODE_USER  = 2'd0;
  localparam logic [1:0] MODE_PRBS  = 2'd1;
  localparam logic [1:0] MODE_FRAME = 2'd2;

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

  // WORD SELECT
  logic [1:0] frame_index;
  logic [7:0] frame_word;

  assign frame_index = {frame_pair, ~first_half};
  assign frame_word  = FRAME_PATTERN[8*frame_index +: 8];

  always_ff @(posedge tx_clk) begin
    if (!rst_n) begin
      tx_word <= '0;
    end else begin
      for (int i = 0; i < 16; i++) begin
        case (sb_mode)
          MODE_USER:  tx_word[8*i +: 8] <= first_half ? user_hold[16*i +: 8] : user_hold[16*i+8 +: 8];
          MODE_PRBS:  tx_word[8*i +: 8] <= prbs_word[8*i +: 8];
          MODE_FRAME: tx_word[8*i +: 8] <= frame_word;
          default:    tx_word[8*i +: 8] <= 8'h00;
        endcase
      end
    end
  end

endmodule
