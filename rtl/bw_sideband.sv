// Sideband modes that the RX logic asks of the TX logic.
`timescale 1ns/1ps

package bw_sideband;

  localparam logic [2:0] MODE_USER   = 3'd0;
  localparam logic [2:0] MODE_PRBS   = 3'd1;
  localparam logic [2:0] MODE_FRAME  = 3'd2;
  localparam logic [2:0] MODE_LOW    = 3'd3;
  localparam logic [2:0] MODE_PARK   = 3'd4;
  localparam logic [2:0] MODE_WAKE   = 3'd5;
  localparam logic [2:0] MODE_SWITCH = 3'd6;

endpackage
