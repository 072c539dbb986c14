// Reset test of the phase generator (Icarus)
`timescale 1ns/1ps
module phasegen_reset;

  `include "phase_names.svh"

  localparam real TCLK = 1000.0 / 7.68;   // ns

  // Inputs start unknown, as before the tester drives them.
  logic clk = 1'b0, rst_n, tm;
  logic [2:0] bsel;
  logic [NBITS-1:0] ph;
  logic osel;
  string seen[NBITS + 1];                  // when each output was first unknown, osel last
  int    count = 0;

  phasegen dut (.clk, .rst_n, .tm, .bsel, .ph, .osel);

  task automatic note(int i, logic value, string when);
    if ($isunknown(value) && seen[i] == "") begin
      seen[i] = $sformatf("%b %s", value, when);
      count++;
    end
  endtask

  task automatic check(string when);
    for (int i = 0; i < NBITS; i++) note(i, ph[NBITS-1-i], when);
    note(NBITS, osel, when);
  endtask

  initial begin
    #10;
    rst_n = 1'b0;
    #1 check("just after reset is asserted");
    #50 check("in reset, tm and bsel unknown");

    tm = 1'b0;
    bsel = 3'd0;
    #50 check("in reset, tm and bsel driven");
    rst_n = 1'b1;
    #1 check("just after reset is released");
    #50 check("before the first clock edge");

    // a few cycles on, each half period
    repeat (64) begin
      #(TCLK / 4) clk = ~clk;
      #(TCLK / 4) check("with the clock running");
    end

    for (int i = 0; i < NBITS; i++)
      if (seen[i] != "") $display("UNKNOWN %s: %s", names[i], seen[i]);
    if (seen[NBITS] != "") $display("UNKNOWN osel: %s", seen[NBITS]);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
