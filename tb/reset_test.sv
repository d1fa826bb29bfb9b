// Reset test of both tops: every output bit must be known during reset and after it.
`timescale 1ns/1ps

module reset_test;

  localparam int RESET_CYCLES = 16;
  localparam int RUN_CYCLES   = 600;
  localparam int FIRST_CHECK  = 4;   // synchronous resets need a few edges

  // CLOCKS
  // rclk and each wclk run at the word rate with their own phases.
  logic        tx_clk  = 1'b0;
  logic        tx_uclk = 1'b0;
  logic        rclk    = 1'b0;
  logic [15:0] wclk    = '0;

  always #2.0 tx_clk = ~tx_clk;
  always @(posedge tx_clk) tx_uclk <= ~tx_uclk;

  initial begin
    #0.7;
    forever #2.0 rclk = ~rclk;
  end

  for (genvar i = 0; i < 16; i++) begin : g_wclk
    initial begin
      #(0.2 + 0.23 * i);
      forever #2.0 wclk[i] = ~wclk[i];
    end
  end

  // INPUTS
  logic         rst_n = 1'b0;
  logic [255:0] user_data;
  logic [127:0] rx_word;
  logic [7:0]   reg_addr  = 8'h00;
  logic         reg_write = 1'b0;
  logic [31:0]  reg_wdata = 32'h0;

  assign user_data = {16{16'hA55A}};
  assign rx_word   = {16{8'h5C}};

  // DEVICES
  logic [2:0]   tx_mode;
  logic [127:0] tx_word;
  logic         dqs_en;
  logic         user_valid;
  logic         parked;
  logic         hold;
  logic [95:0]  dly_code;
  logic [15:0]  dly_half;
  logic [79:0]  trim_a;
  logic [79:0]  trim_b;
  logic         cal;
  logic         fe_en;
  logic         div_rst;
  logic [2:0]   sb_mode;
  logic [127:0] rx_data;
  logic         rx_valid;
  logic [31:0]  reg_rdata;

  assign tx_mode = 3'd0;

  bw_tx tx (
    .tx_clk   (tx_clk),
    .tx_uclk  (tx_uclk),
    .rst_n    (rst_n),
    .sb_mode  (tx_mode),
    .user_data(user_data),
    .tx_word  (tx_word),
    .dqs_en   (dqs_en),
    .user_valid(user_valid),
    .parked   (parked)
  );

  bw_rx rx (
    .rclk     (rclk),
    .rst_n    (rst_n),
    .wclk     (wclk),
    .rx_word  (rx_word),
    .dly_code (dly_code),
    .dly_half (dly_half),
    .trim_a   (trim_a),
    .trim_b   (trim_b),
    .cal      (cal),
    .fe_en    (fe_en),
    .div_rst  (div_rst),
    .hold     (hold),
    .sb_mode  (sb_mode),
    .rx_data  (rx_data),
    .rx_valid (rx_valid),
    .reg_addr (reg_addr),
    .reg_write(reg_write),
    .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata)
  );

  // UNKNOWN BIT COUNT
  function automatic int unknown_bits(input logic [1023:0] value, input int width);
    int count;
    count = 0;
    for (int k = 0; k < width; k++)
      if (value[k] === 1'bx || value[k] === 1'bz)
        count++;
    return count;
  endfunction

  int unknown = 0;
  int cycle   = 0;

  always @(negedge rclk) begin
    cycle++;
    if (cycle >= FIRST_CHECK) begin
      unknown += unknown_bits(tx_word, 128);
      unknown += unknown_bits(dqs_en, 1);
      unknown += unknown_bits(user_valid, 1);
      unknown += unknown_bits(parked, 1);
      unknown += unknown_bits(hold, 1);
      unknown += unknown_bits(dly_code, 96);
      unknown += unknown_bits(dly_half, 16);
      unknown += unknown_bits(trim_a, 80);
      unknown += unknown_bits(trim_b, 80);
      unknown += unknown_bits(cal, 1);
      unknown += unknown_bits(fe_en, 1);
      unknown += unknown_bits(div_rst, 1);
      unknown += unknown_bits(sb_mode, 3);
      unknown += unknown_bits(rx_data, 128);
      unknown += unknown_bits(rx_valid, 1);
      unknown += unknown_bits(reg_rdata, 32);
    end
  end

  // SEQUENCE
  // After release, every register address is read once and a training is
  // started, so that the FIFOs and the sequencer leave reset as well.
  initial begin
    repeat (RESET_CYCLES) @(posedge rclk);
    #0.5 rst_n = 1'b1;

    for (int address = 0; address < 256; address++) begin
      @(posedge rclk);
      #0.5 reg_addr = 8'(address);
    end

    @(posedge rclk);
    #0.5;
    reg_addr  = 8'h00;
    reg_wdata = 32'h1;
    reg_write = 1'b1;
    @(posedge rclk);
    #0.5;
    reg_write = 1'b0;
    reg_wdata = 32'h0;
    reg_addr  = 8'h01;

    repeat (RUN_CYCLES) @(posedge rclk);
    $display("reset_unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
