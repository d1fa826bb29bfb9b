// Four-word Gray-pointer FIFO from one bit's divided strobe into rclk.
`timescale 1ns/1ps

module bw_fifo (
  input  logic       wclk,
  input  logic [7:0] wdata,
  input  logic       rclk,
  input  logic       rst_n,     // rclk domain
  input  logic       fifo_rst,  // rclk register, holds both sides
  output logic       started,   // first word seen since release
  output logic [7:0] rdata,
  output logic       rvalid     // rdata is a word written since the last read
);

  // WRITE SIDE
  logic       wrst_n;
  logic [2:0] wptr;
  logic [2:0] wgray;
  logic [7:0] mem [4];

  bw_reset_sync write_reset (
    .clk      (wclk),
    .rst_in   (fifo_rst),
    .rst_n_out(wrst_n)
  );

  always_ff @(posedge wclk or negedge wrst_n) begin
    if (!wrst_n) begin
      wptr  <= '0;
      wgray <= '0;
    end else begin
      wptr  <= wptr + 3'd1;
      wgray <= (wptr + 3'd1) ^ ((wptr + 3'd1) >> 1);
    end
  end

  always_ff @(posedge wclk) begin
    mem[wptr[1:0]] <= wdata;
  end

  // POINTER SYNCHRONISER
  logic       rrst_n;
  logic [2:0] wgray_sync;
  logic [2:0] wbin_sync;
  logic [2:0] wbin_last;

  assign rrst_n = rst_n && !fifo_rst;

  bw_sync #(.WIDTH(3)) pointer_sync (
    .clk  (rclk),
    .rst_n(rrst_n),
    .d    (wgray),
    .q    (wgray_sync)
  );

  assign wbin_sync = {wgray_sync[2], ^wgray_sync[2:1], ^wgray_sync};

  // READ SIDE
  // Once started, the read pointer advances on every rclk edge and never
  // follows the synchroniser again, because rclk is locked in frequency to
  // the strobe. A late synchroniser sample then cannot repeat or drop a word.
  logic [2:0] rptr;
  logic       reading;
  logic       arrived;

  assign reading = started || (wbin_sync != 3'd0);
  assign arrived = wbin_sync != wbin_last;

  always_ff @(posedge rclk) begin
    if (!rrst_n) begin
      started   <= 1'b0;
      rptr      <= '0;
      wbin_last <= '0;
      rdata     <= '0;
      rvalid    <= 1'b0;
    end else begin
      wbin_last <= wbin_sync;
      if (reading) begin
        started <= 1'b1;
        rptr    <= rptr + 3'd1;
      end
      rdata  <= reading ? mem[rptr[1:0]] : 8'h00;
      rvalid <= reading && arrived;
    end
  end

endmodule
