// bagdec phase generator. It counts half-clock slots of a 7.68 MHz clock and
// drives every switch phase of the decimator from the phase table in
// phasegen_pkg. Each output is the XOR of a rising-edge and a falling-edge
// register, so it changes glitch-free on either edge. An asynchronous reset
// opens every switch, and tm and bsel are taken at a rising edge.

module phasegen
  import phasegen_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tm,      // test mode: only the branch bsel switches
  input  logic [2:0] bsel,    // [2]: 0 X set, 1 Y set; [1:0]: delay
  output ph_t        ph,
  output logic       osel     // output mux reads V2 (test mode, an X branch)
);

  logic [3:0] tick;           // clock periods, 16 to the 32-slot cycle
  logic       run;            // the first rising edge after reset has passed
  logic       tm_q;
  logic [2:0] bsel_q;
  ph_t        p_q, n_q;       // rising- and falling-edge halves of ph

  function automatic ph_t wanted(input logic [4:0] s, input logic t, input logic [2:0] b);
    return t ? test_row(s, b) : phase_row(s);
  endfunction

  // rising edge: slot 2*tick (even)
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick   <= 4'd15;
      run    <= 1'b0;
      tm_q   <= 1'b0;
      bsel_q <= 3'd0;
      p_q    <= '0;
      osel   <= 1'b0;
    end else begin
      tick   <= tick + 4'd1;
      run    <= 1'b1;
      tm_q   <= tm;
      bsel_q <= bsel;
      osel   <= tm && !bsel[2];
      p_q    <= wanted({tick + 4'd1, 1'b0}, tm, bsel) ^ n_q;
    end
  end

  // falling edge: slot 2*tick + 1 (odd)
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_q <= '0;
    end else if (run) begin
      n_q <= wanted({tick, 1'b1}, tm_q, bsel_q) ^ p_q;
    end
  end

  assign ph = p_q ^ n_q;

endmodule
