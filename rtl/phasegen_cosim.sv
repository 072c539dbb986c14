// bagdec phase generator as a d_cosim model (Verilator, through ngspice's
// vlnggen): one input vector and one output vector, so that the order of
// the model's connections does not depend on how Verilator's generated
// wrapper orders its ports.
//
//   din[0] clk, din[1] rst_n, din[2] tm, din[5:3] bsel[2:0]
//   dout[NPH-1:0] ph (packed struct: its first field is dout[NPH-1])
//   dout[NPH]     osel
//
// d_cosim lists a vector's bits MSB first: the model's input list is
// [bsel2 bsel1 bsel0 tm rst_n clk] and its output list [osel, the struct's
// fields in their order] (netlist/phasegen.spice, made by
// scripts/gen_phasegen_spice.py).

module phasegen_cosim
  import phasegen_pkg::*;
(
  input  logic [5:0]   din,
  output logic [NPH:0] dout
);

  ph_t  ph;
  logic osel;

  phasegen u_phasegen (
    .clk   (din[0]),
    .rst_n (din[1]),
    .tm    (din[2]),
    .bsel  (din[5:3]),
    .ph    (ph),
    .osel  (osel)
  );

  assign dout = {osel, ph};

endmodule
