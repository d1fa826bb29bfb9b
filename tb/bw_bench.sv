// Both ends of the slice with the sideband between them, and no analog path.
`timescale 1ns/1ps

module bw_bench (
    input  logic         tx_clk,
    input  logic         tx_uclk,
    input  logic         rclk,
    input  logic         rst_n,
    input  logic [255:0] user_data,
    output logic [127:0] tx_word,
    output logic         dqs_en,
    output logic         user_valid,
    output logic         parked,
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
    output logic [127:0] rx_data,
    output logic         rx_valid,
    input  logic [7:0]   reg_addr,
    input  logic         reg_write,
    input  logic [31:0]  reg_wdata,
    output logic [31:0]  reg_rdata,
    output logic [2:0]   sb_mode_rx,    // as the RX logic asks
    output logic [2:0]   sb_mode_tx     // as the TX logic sees it
);

    // SIDEBAND
    logic [2:0] sideband [0:3];

    always_ff @(posedge tx_clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int stage = 0; stage < 4; stage++) sideband[stage] <= 3'd0;
        end else begin
            sideband[0] <= sb_mode_rx;
            for (int stage = 1; stage < 4; stage++) sideband[stage] <= sideband[stage - 1];
        end
    end

    assign sb_mode_tx = sideband[3];

    // TX END
    bw_tx tx (
        .tx_clk    (tx_clk),
        .tx_uclk   (tx_uclk),
        .rst_n     (rst_n),
        .sb_mode   (sb_mode_tx),
        .user_data (user_data),
        .tx_word   (tx_word),
        .dqs_en    (dqs_en),
        .user_valid(user_valid),
        .parked    (parked)
    );

    // RX END
    bw_rx rx (
        .rclk      (rclk),
        .rst_n     (rst_n),
        .wclk      (wclk),
        .rx_word   (rx_word),
        .dly_code  (dly_code),
        .dly_half  (dly_half),
        .trim_a    (trim_a),
        .trim_b    (trim_b),
        .cal       (cal),
        .fe_en     (fe_en),
        .div_rst   (div_rst),
        .hold      (hold),
        .sb_mode   (sb_mode_rx),
        .rx_data   (rx_data),
        .rx_valid  (rx_valid),
        .reg_addr  (reg_addr),
        .reg_write (reg_write),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata)
    );

endmodule
