// Top level of the logic bench: the slice's logic and the replay of the model's strobe-side events.
`timescale 1ns/1ps

module bw_top (
    input  logic         tx_clk,
    input  logic         tx_uclk,
    input  logic         rclk,
    input  logic         rst_n,
    input  logic [255:0] user_data,
    input  logic [7:0]   reg_addr,
    input  logic         reg_write,
    input  logic [31:0]  reg_wdata,
    input  logic [31:0]  go,
    input  logic [31:0]  rise_en,
    input  logic [31:0]  fall_en,
    input  logic [31:0]  word_en,
    input  logic [511:0] rise_ps,
    input  logic [511:0] fall_ps,
    input  logic [511:0] word_ps,
    input  logic [255:0] words,
    input  logic [15:0]  div_hold
);

    logic [127:0] tx_word;
    logic         dqs_en;
    logic         user_valid;
    logic         parked;
    logic         hold;
    logic [15:0]  wclk;
    logic [127:0] rx_word;
    logic [95:0]  dly_code;
    logic [15:0]  dly_half;
    logic [79:0]  trim_a;
    logic [79:0]  trim_b;
    logic         cal;
    logic         fe_en;
    logic         div_rst;
    logic [127:0] rx_data;
    logic         rx_valid;
    logic [31:0]  reg_rdata;
    logic [2:0]   sb_mode_rx;
    logic [2:0]   sb_mode_tx;

    bw_bench bench (.*);

    bw_player player (.*);

endmodule
