// PRBS7 generator that advances eight bits on each word clock.
`timescale 1ns/1ps

module bw_prbs7_word #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic       clk,
  input  logic       rst_n,
  output logic [7:0] word    // bit 0 sent first
);

  logic [6:0] state;
  logic [6:0] state_next;
  logic [7:0] word_next;

  // Eight steps of x^7 + x^6 + 1, each output being the bit shifted in
  function automatic logic [14:0] advance(input logic [6:0] start);
    logic [6:0] register;
    logic [7:0] bits;
    register = start;
    for (int j = 0; j < 8; j++) begin
      bits[j]  = register[6] ^ register[5];
      register = {register[5:0], bits[j]};
    end
    advance = {register, bits};
  endfunction

  assign {state_next, word_next} = advance(state);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state <= SEED;
      word  <= '0;
    end else begin
      state <= state_next;
      word  <= word_next;
    end
  end

endmodule
