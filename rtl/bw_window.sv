// Widest error-free run of a delay-code scan, bounded by errors or by a scan end.
`timescale 1ns/1ps

module bw_window (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       sample,
  input  logic       last,     // the scan's last code
  input  logic       ok,       // no error at this code
  input  logic [5:0] code,     // codes arrive in rising order
  output logic       found,    // errors bound it on both sides
  output logic [5:0] best_low,
  output logic [5:0] best_high,
  output logic       edge_found,   // it touches a scan end
  output logic [5:0] edge_low,
  output logic [5:0] edge_high
);

  logic       bounded_left;   // an erroring code came before the open run
  logic       run_open;
  logic [5:0] run_low;
  logic [5:0] run_high;
  logic [5:0] close_low;
  logic [5:0] close_high;
  logic       closing;
  logic       closing_edge;
  logic       wider;
  logic       wider_edge;

  // A run closes on an error, or on the last code while it is still open
  assign close_low    = run_open ? run_low : code;
  assign close_high   = ok ? code : run_high;
  assign closing      = ok ? last : run_open;
  assign closing_edge = closing && (!bounded_left || ok);

  // Ties keep the earlier run, which gives the smallest code among equals
  assign wider      = !found || (run_high - run_low) > (best_high - best_low);
  assign wider_edge = !edge_found || (close_high - close_low) > (edge_high - edge_low);

  always_ff @(posedge clk) begin
    if (!rst_n || clear) begin
      bounded_left <= 1'b0;
      run_open     <= 1'b0;
      run_low      <= '0;
      run_high     <= '0;
      found        <= 1'b0;
      best_low     <= '0;
      best_high    <= '0;
      edge_found   <= 1'b0;
      edge_low     <= '0;
      edge_high    <= '0;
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

      if (closing_edge && wider_edge) begin
        edge_found <= 1'b1;
        edge_low   <= close_low;
        edge_high  <= close_high;
      end
    end
  end

endmodule
