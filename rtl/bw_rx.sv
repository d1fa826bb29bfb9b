// Receive logic with the word paths, the training sequencer and the registers.
`timescale 1ns/1ps

module bw_rx (
  input  logic         rclk,
  input  logic         rst_n,
  input  logic [15:0]  wclk,
  input  logic [127:0] rx_word,
  output logic [95:0]  dly_code,
  output logic [15:0]  dly_half,
  output logic [79:0]  trim_a,
  output logic [79:0]  trim_b,
  output logic         cal,
  output logic         fe_en,
  output logic         div_rst,
  output logic         hold,
  output logic [2:0]   sb_mode,
  output logic [127:0] rx_data,
  output logic         rx_valid,
  input  logic [7:0]   reg_addr,
  input  logic         reg_write,
  input  logic [31:0]  reg_wdata,
  output logic [31:0]  reg_rdata
);

  localparam logic [7:0] ADDR_CTRL   = 8'h00;
  localparam logic [7:0] ADDR_STATUS = 8'h01;
  localparam logic [7:0] ADDR_CODES  = 8'h20;
  localparam logic [7:0] ADDR_ERRORS = 8'h40;

  // REGISTERS
  logic [4:0]  ctrl;            // CTRL[5:1]: check, override, wake, idle, rate
  logic [22:0] codes [2][16];
  logic        ctrl_write;
  logic        start;
  logic        rate;
  logic        override;
  logic        check;
  logic        idle_request;
  logic        wake_request;
  logic        switch_request;

  assign rate     = ctrl[0];
  assign override = ctrl[3];
  assign check    = ctrl[4];

  assign ctrl_write     = reg_write && reg_addr == ADDR_CTRL;
  assign start          = ctrl_write && reg_wdata[0];
  assign idle_request   = ctrl_write && !reg_wdata[0] && reg_wdata[2];
  assign wake_request   = ctrl_write && !reg_wdata[0] && reg_wdata[3];
  assign switch_request = ctrl_write && !reg_wdata[0] && reg_wdata[1] != rate;

  // TRAINING
  logic [367:0] stored_codes;
  logic [367:0] trained_codes;
  logic         store;
  logic         count_enable;
  logic [17:0]  status;
  logic [47:0]  slip;
  logic [31:0]  offset;
  logic [15:0]  frame_window;
  logic [15:0]  started;
  logic [15:0]  checked;
  logic [15:0]  err_any;
  logic [15:0]  err_a;
  logic [15:0]  err_b;
  logic [47:0]  ones_a;
  logic [47:0]  ones_b;
  logic [15:0]  frame_match;
  logic         fifo_rst;
  logic [15:0]  wake_hit;
  logic [47:0]  wake_shift;
  logic [15:0]  count_clear;
  logic [15:0]  error_count [16];

  always_comb begin
    for (int i = 0; i < 16; i++)
      stored_codes[23*i +: 23] = codes[rate][i];
  end

  bw_train train (
    .clk          (rclk),
    .rst_n        (rst_n),
    .start        (start),
    .idle_request (idle_request),
    .wake_request (wake_request),
    .switch_request(switch_request),
    .rate         (reg_write && reg_addr == ADDR_CTRL ? reg_wdata[1] : rate),
    .override     (override),
    .check        (check),
    .stored_codes (stored_codes),
    .started      (started),
    .checked      (checked),
    .err_any      (err_any),
    .err_a        (err_a),
    .err_b        (err_b),
    .ones_a       (ones_a),
    .ones_b       (ones_b),
    .frame_match  (frame_match),
    .wake_hit     (wake_hit),
    .wake_shift   (wake_shift),
    .rx_data      (rx_data),
    .dly_code     (dly_code),
    .dly_half     (dly_half),
    .trim_a       (trim_a),
    .trim_b       (trim_b),
    .slip         (slip),
    .offset       (offset),
    .cal          (cal),
    .fe_en        (fe_en),
    .div_rst      (div_rst),
    .fifo_rst     (fifo_rst),
    .hold         (hold),
    .sb_mode      (sb_mode),
    .rx_valid     (rx_valid),
    .frame_window (frame_window),
    .count_enable (count_enable),
    .store        (store),
    .trained_codes(trained_codes),
    .status       (status)
  );

  // WORD PATHS
  for (genvar i = 0; i < 16; i++) begin : g_bit
    bw_rx_bit word_path (
      .rclk        (rclk),
      .rst_n       (rst_n),
      .fifo_rst    (fifo_rst),
      .wclk        (wclk[i]),
      .rx_word     (rx_word[8*i +: 8]),
      .slip        (slip[3*i +: 3]),
      .offset      (offset[2*i +: 2]),
      .frame_window(frame_window),
      .count_enable(count_enable),
      .count_clear (count_clear[i]),
      .started     (started[i]),
      .checked     (checked[i]),
      .err_any     (err_any[i]),
      .err_a       (err_a[i]),
      .err_b       (err_b[i]),
      .ones_a      (ones_a[3*i +: 3]),
      .ones_b      (ones_b[3*i +: 3]),
      .frame_match (frame_match[i]),
      .wake_hit    (wake_hit[i]),
      .wake_shift  (wake_shift[3*i +: 3]),
      .data        (rx_data[8*i +: 8]),
      .error_count (error_count[i])
    );

    assign count_clear[i] = reg_write && reg_addr == ADDR_ERRORS + 8'(i);
  end

  // REGISTER WRITES
  // The training's store takes precedence over a port write to the same code set.
  always_ff @(posedge rclk) begin
    if (!rst_n) begin
      ctrl <= '0;
      for (int r = 0; r < 2; r++)
        for (int i = 0; i < 16; i++)
          codes[r][i] <= 23'h01_0800;   // trims at 16
    end else begin
      // wake reads 0, and a wake clears idle
      if (ctrl_write)
        ctrl <= {reg_wdata[5:4], 1'b0, reg_wdata[2] && !reg_wdata[3], reg_wdata[1]};

      for (int r = 0; r < 2; r++)
        for (int i = 0; i < 16; i++)
          if (reg_write && reg_addr == ADDR_CODES + 8'(16*r + i))
            codes[r][i][21:0] <= reg_wdata[21:0];

      if (store)
        for (int i = 0; i < 16; i++)
          codes[rate][i] <= trained_codes[23*i +: 23];
    end
  end

  // REGISTER READS
  logic       read_rate;
  logic [3:0] read_bit;

  assign read_rate = reg_addr[4];
  assign read_bit  = reg_addr[3:0];

  always_comb begin
    reg_rdata = '0;
    if (reg_addr == ADDR_CTRL)
      reg_rdata = {26'd0, ctrl, 1'b0};
    else if (reg_addr == ADDR_STATUS)
      reg_rdata = {14'd0, status};
    else if (reg_addr >= ADDR_CODES && reg_addr < ADDR_CODES + 8'd32)
      reg_rdata = {9'd0, codes[read_rate][read_bit]};
    else if (reg_addr >= ADDR_ERRORS && reg_addr < ADDR_ERRORS + 8'd16)
      reg_rdata = {16'd0, error_count[read_bit]};
  end

endmodule
