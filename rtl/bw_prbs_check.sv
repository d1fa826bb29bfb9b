// Self-synchronous PRBS7 check of one bit's words and of each SA's decisions.
`timescale 1ns/1ps

module bw_prbs_check (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] word,       // bit 0 earliest, an SA a decision
  input  logic       valid,
  output logic [7:0] err_bits,   // whole-stream errors of the word
  output logic       err_a,      // any error in the SA a sub-stream
  output logic       err_b,
  output logic [2:0] ones_a,     // SA a decisions at 1
  output logic [2:0] ones_b,
  output logic       checked     // the outputs above belong to a valid word
);

  // HISTORY
  // The last seven decisions of each SA, oldest at index 0. The whole
  // stream's last seven bits are the previous word's bits 1 to 7, which both
  // histories hold.
  logic [6:0] hist_a;
  logic [6:0] hist_b;

  logic [14:0] stream;
  logic [10:0] stream_a;
  logic [10:0] stream_b;

  logic [3:0] word_a;
  logic [3:0] word_b;

  assign word_a   = {word[6], word[4], word[2], word[0]};
  assign word_b   = {word[7], word[5], word[3], word[1]};
  assign stream   = {word, hist_b[6], hist_a[6], hist_b[5], hist_a[5], hist_b[4], hist_a[4], hist_b[3]};
  assign stream_a = {word_a, hist_a};
  assign stream_b = {word_b, hist_b};

  // CHECKS
  // Each bit must equal the sum of the bits 6 and 7 before it, and seven
  // zeros in a row are an error because this sequence holds at most six.
  logic [7:0] err_bits_next;
  logic [3:0] err_a_next;
  logic [3:0] err_b_next;

  for (genvar j = 0; j < 8; j++) begin : g_stream
    assign err_bits_next[j] = (stream[7+j] ^ stream[1+j] ^ stream[j]) || (stream[7+j -: 7] == 7'd0);
  end

  for (genvar k = 0; k < 4; k++) begin : g_side
    assign err_a_next[k] = (stream_a[7+k] ^ stream_a[1+k] ^ stream_a[k]) || (stream_a[7+k -: 7] == 7'd0);
    assign err_b_next[k] = (stream_b[7+k] ^ stream_b[1+k] ^ stream_b[k]) || (stream_b[7+k -: 7] == 7'd0);
  end

  // OUTPUTS
  // The outputs are left unregistered so that the word is scored in the cycle
  // it leaves the FIFO. A register here would push the last old-code bit past
  // the discard of 8 word clocks.
  assign checked  = valid;
  assign err_bits = valid ? err_bits_next : 8'h00;
  assign err_a    = valid && |err_a_next;
  assign err_b    = valid && |err_b_next;
  assign ones_a   = valid ? 3'($countones(word_a)) : 3'd0;
  assign ones_b   = valid ? 3'($countones(word_b)) : 3'd0;

  // HISTORY UPDATE
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      hist_a <= '0;
      hist_b <= '0;
    end else if (valid) begin
      hist_a <= stream_a[10:4];
      hist_b <= stream_b[10:4];
    end
  end

endmodule
