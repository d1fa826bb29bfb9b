// Reset synchroniser with asynchronous assertion and synchronous release.
`timescale 1ns/1ps

module bw_reset_sync (
  input  logic clk,
  input  logic rst_in,   // active high, any domain
  output logic rst_n_out
);

  logic stage;

  always_ff @(posedge clk or posedge rst_in) begin
    if (rst_in) begin
      stage     <= 1'b0;
      rst_n_out <= 1'b0;
    end else begin
      stage     <= 1'b1;
      rst_n_out <= stage;
    end
  end

endmodule
