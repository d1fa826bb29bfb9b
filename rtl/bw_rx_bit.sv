// Receive word path of one DQ bit.
`timescale 1ns/1ps

module bw_rx_bit #(
  parameter logic [7:0] WAKE_WORD = 8'h4B
) (
  input  logic        rclk,
  input  logic        rst_n,
  input  logic        fifo_rst,
  input  logic        wclk,
  input  logic [7:0]  rx_word,
  input  logic [2:0]  slip,
  input  logic [1:0]  offset,
  input  logic [15:0] frame_window,   // two pattern words, the earlier in [7:0]
  input  logic        count_enable,   // add whole-stream errors to the count
  input  logic        count_clear,
  output logic        started,
  output logic        checked,
  output logic        err_any,
  output logic        err_a,
  output logic        err_b,
  output logic [2:0]  ones_a,
  output logic [2:0]  ones_b,
  output logic        frame_match,
  output logic        wake_hit,       // the preamble's last word, zeros before it
  output logic [2:0]  wake_shift,     // its first bit in history[1]
  output logic [7:0]  data,
  output logic [15:0] error_count
);

  // FIFO
  logic [7:0] fifo_word;
  logic       fifo_valid;

  bw_fifo fifo (
    .wclk   (wclk),
    .wdata  (rx_word),
    .rclk   (rclk),
    .rst_n  (rst_n),
    .fifo_rst(fifo_rst),
    .started(started),
    .rdata  (fifo_word),
    .rvalid (fifo_valid)
  );

  // PRBS7 CHECK
  logic [7:0] err_bits;

  bw_prbs_check check (
    .clk     (rclk),
    .rst_n   (rst_n),
    .word    (fifo_word),
    .valid   (fifo_valid),
    .err_bits(err_bits),
    .err_a   (err_a),
    .err_b   (err_b),
    .ones_a  (ones_a),
    .ones_b  (ones_b),
    .checked (checked)
  );

  assign err_any = |err_bits || err_a || err_b;

  // ERROR COUNT
  logic [3:0]  word_errors;
  logic [16:0] error_sum;

  assign word_errors = 4'($countones(err_bits));

  assign error_sum = {1'b0, error_count} + 17'(word_errors);

  always_ff @(posedge rclk) begin
    if (!rst_n || count_clear)
      error_count <= '0;
    else if (count_enable && checked)
      error_count <= error_sum[16] ? 16'hFFFF : error_sum[15:0];
  end

  // WORD HISTORY
  // The read offset delays the words by whole word clocks behind the FIFO.
  // A four-word FIFO at an arbitrary rclk phase has only two read distances
  // that are safe at every phase, so the offset cannot move its read pointer.
  logic [7:0] history [1:4];
  logic       last_valid;

  always_ff @(posedge rclk) begin
    if (!rst_n) begin
      for (int k = 1; k <= 4; k++)
        history[k] <= '0;
      last_valid <= 1'b0;
    end else begin
      history[1] <= fifo_word;
      for (int k = 2; k <= 4; k++)
        history[k] <= history[k-1];
      last_valid <= fifo_valid;
    end
  end

  // FRAME MATCH
  always_ff @(posedge rclk) begin
    if (!rst_n)
      frame_match <= 1'b0;
    else
      frame_match <= fifo_valid && last_valid && {fifo_word, history[1]} == frame_window;
  end

  // WAKE MATCH
  // The preamble is zeros up to its last word, whose first bit is a one, so
  // the lowest one of the earlier word gives the slip. All 8 shifts are
  // compared side by side to keep the path into the sequencer short.
  logic [15:0] wake_pair;
  logic [7:0]  shift_hit;

  assign wake_pair = {fifo_word, history[1]};

  for (genvar k = 0; k < 8; k++) begin : g_wake_shift
    assign shift_hit[k] = (history[1] & 8'((2 << k) - 1)) == 8'(1 << k) && wake_pair[k +: 8] == WAKE_WORD;
  end

  assign wake_hit   = history[2] == 8'h00 && |shift_hit;
  assign wake_shift = {|shift_hit[7:4], |{shift_hit[7:6], shift_hit[3:2]}, |{shift_hit[7], shift_hit[5], shift_hit[3], shift_hit[1]}};

  // OFFSET AND SLIP
  logic [7:0]  later;
  logic [7:0]  earlier;
  logic [15:0] pair;

  always_comb begin
    case (offset)
      2'd0:    begin later = fifo_word;  earlier = history[1]; end
      2'd1:    begin later = history[1]; earlier = history[2]; end
      2'd2:    begin later = history[2]; earlier = history[3]; end
      default: begin later = history[3]; earlier = history[4]; end
    endcase
    pair = {later, earlier};
  end

  always_ff @(posedge rclk) begin
    if (!rst_n)
      data <= '0;
    else
      data <= pair[{1'b0, slip} +: 8];
  end

endmodule
