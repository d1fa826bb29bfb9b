// Widest error-free run of a delay-code scan that errors bound on both sides.
`timescale 1ns/1ps

module bw_window (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       sample,
  input  logic       ok,       // no error at this code
  input  logic [5:0] code,     // codes arrive in rising order
  output logic       found,
  output logic [5:0] best_low,
  output logic [5:0] best_high
);

  logic       bounded_left;   // an erroring code came before the open run
  logic       run_open;
  logic [5:0] run_low;
  logic [5:0] run_high;
  logic       wider;

  // Ties keep the earlier run, which gives the smallest code among equals
  assign wider = !found || (run_high - run_low) > (best_high - best_low);

  always_ff @(posedge clk) begin
    if (!rst_n || clear) begin
      bounded_left <= 1'b0;
      run_open     <= 1'b0;
      run_low      <= '0;
      run_high     <= '0;
      found        <= 1'b0;
      best_low     <= '0;
      best_high    <= '0;
    end else if (sample) begin
      if (ok) begin
        if (!run_open)
          run_low <= code;
        run_high <= code;
        run_open <= 1'b1;
      end else begin
        if (run_open && bounded_left && wider) begin
          found     <= 1'b1;
          best_low  <= run_low;
          best_high <= run_high;
        end
        run_open     <= 1'b0;
        bounded_left <= 1'b1;
      end
    end
  end

endmodule
