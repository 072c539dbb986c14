// bagdec phase table: the switch states of every slot

package phasegen_pkg;

  // Field order is the order of the d_cosim output vector (MSB first).
  typedef struct packed {
    logic x0_f;  logic x0_gv;  logic x0_gf;  logic x0_gd;
    logic x1_te; logic x1_tl;  logic x1_d;
    logic x2a_te; logic x2a_tl; logic x2a_d;
    logic x2b_te; logic x2b_tl; logic x2b_d;
    logic x3a_te; logic x3a_tl; logic x3a_d;
    logic x3b_te; logic x3b_tl; logic x3b_d;
    logic y0_f;  logic y0_gv;  logic y0_gf;  logic y0_gd;
    logic y1_te; logic y1_tl;  logic y1_d;
    logic y2a_te; logic y2a_tl; logic y2a_d;
    logic y2b_te; logic y2b_tl; logic y2b_d;
    logic y3a_te; logic y3a_tl; logic y3a_d;
    logic y3b_te; logic y3b_tl; logic y3b_d;
    logic a_te;  logic a_tl;   logic a_d;     // A: samples V1 in E, into vg2 in O
    logic c_t;   logic c_b;    logic c_g;     // C: V2 to vg1 in E, both plates to agnd in O
    logic dm_v;  logic dm_g;                  // balance dummy: vin in E, agnd in O
    logic mux;                                // output track (E), hold otherwise
  } ph_t;

  localparam int NPH = $bits(ph_t);

  // s in [a, b) on the 16-slot period
  function automatic logic win(input logic [3:0] q, input int a, input int b);
    return (int'(q) >= a) && (int'(q) < b);
  endfunction

  // normal operation, slot s (0..31)
  function automatic ph_t phase_row(input logic [4:0] s);
    ph_t r;
    logic [3:0] q;
    logic p;                      // period parity: 0 for slots 0-15
    logic track_e, track_el, deliver_o, track_o, track_ol;
    q = s[3:0];
    p = s[4];
    track_e   = win(q, 9, 16);            // top plate to agnd in E
    track_el  = win(q, 9, 16) || q == 0;  // bottom plate to the source, one slot longer
    deliver_o = win(q, 1, 8);
    track_o   = win(q, 1, 8);
    track_ol  = win(q, 1, 9);
    r = '0;
    // PCTSC, X0 and Y0
    r.x0_f  = win(q, 0, 8) || win(q, 10, 16);
    r.x0_gv = track_ol;
    r.x0_gf = (q == 9);
    r.x0_gd = win(q, 10, 16);
    // TSI, delay one
    r.x1_te = track_e;  r.x1_tl = track_el;  r.x1_d = deliver_o;
    // TSI pair, delay two: a tracks in period 0 and delivers in period 1
    r.x2a_te = !p && track_o;  r.x2a_tl = !p && track_ol;  r.x2a_d = p && deliver_o;
    r.x2b_te =  p && track_o;  r.x2b_tl =  p && track_ol;  r.x2b_d = !p && deliver_o;
    // TSI pair, delay three: a delivers and then tracks in period 0
    r.x3a_te = !p && track_e;  r.x3a_tl = (!p && track_e) || (p && q == 0);  r.x3a_d = !p && deliver_o;
    r.x3b_te =  p && track_e;  r.x3b_tl = ( p && track_e) || (!p && q == 0);  r.x3b_d =  p && deliver_o;
    // the Y set keeps the X set's timing
    r.y0_f = r.x0_f; r.y0_gv = r.x0_gv; r.y0_gf = r.x0_gf; r.y0_gd = r.x0_gd;
    r.y1_te = r.x1_te; r.y1_tl = r.x1_tl; r.y1_d = r.x1_d;
    r.y2a_te = r.x2a_te; r.y2a_tl = r.x2a_tl; r.y2a_d = r.x2a_d;
    r.y2b_te = r.x2b_te; r.y2b_tl = r.x2b_tl; r.y2b_d = r.x2b_d;
    r.y3a_te = r.x3a_te; r.y3a_tl = r.x3a_tl; r.y3a_d = r.x3a_d;
    r.y3b_te = r.x3b_te; r.y3b_tl = r.x3b_tl; r.y3b_d = r.x3b_d;
    // loop
    r.a_te = track_e;  r.a_tl = track_el;  r.a_d = deliver_o;
    r.c_t  = track_e;  r.c_b  = track_el;  r.c_g = deliver_o;
    r.dm_v = track_el; r.dm_g = deliver_o;
    // Output track from slot 9, with the loop, so that V1 and the hold
    // settle together through E. The hold opens a slot after E ends, because
    // the next stage opens at the end of E and its channel charge must flow
    // back to V1 instead of staying on the hold.
    r.mux  = win(q, 9, 16) || q == 0;
    return r;
  endfunction

  function automatic ph_t test_mask(input logic [2:0] bsel);
    ph_t m;
    m = '1;
    if (bsel != 3'd0) begin m.x0_f = 0; m.x0_gv = 0; m.x0_gf = 0; m.x0_gd = 0; end
    if (bsel != 3'd1) begin m.x1_te = 0; m.x1_tl = 0; m.x1_d = 0; end
    if (bsel != 3'd2) begin m.x2a_te = 0; m.x2a_tl = 0; m.x2a_d = 0;
                            m.x2b_te = 0; m.x2b_tl = 0; m.x2b_d = 0; end
    if (bsel != 3'd3) begin m.x3a_te = 0; m.x3a_tl = 0; m.x3a_d = 0;
                            m.x3b_te = 0; m.x3b_tl = 0; m.x3b_d = 0; end
    if (bsel != 3'd4) begin m.y0_f = 0; m.y0_gv = 0; m.y0_gf = 0; m.y0_gd = 0; end
    if (bsel != 3'd5) begin m.y1_te = 0; m.y1_tl = 0; m.y1_d = 0; end
    if (bsel != 3'd6) begin m.y2a_te = 0; m.y2a_tl = 0; m.y2a_d = 0;
                            m.y2b_te = 0; m.y2b_tl = 0; m.y2b_d = 0; end
    if (bsel != 3'd7) begin m.y3a_te = 0; m.y3a_tl = 0; m.y3a_d = 0;
                            m.y3b_te = 0; m.y3b_tl = 0; m.y3b_d = 0; end
    return m;
  endfunction

  // Test mode: only the branch that bsel names switches, the rest stay open.
  // The output tracks only in slot 0, after E has settled and before the
  // hold opens, because with Y0 alone V1 moves within a period (A delivers
  // in O, Y0 in E) and a tester reads vout as a DC level.
  function automatic ph_t test_row(input logic [4:0] s, input logic [2:0] bsel);
    ph_t r;
    r = phase_row(s) & test_mask(bsel);
    r.mux = s[3:0] == 0;
    return r;
  endfunction

endpackage
