// phasegen as a d_cosim model: one input vector and one output vector

module phasegen_cosim
  import phasegen_pkg::*;
(
  input  logic [5:0]   din,    // {bsel[2:0], tm, rst_n, clk}
  output logic [NPH:0] dout    // {osel, ph}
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
