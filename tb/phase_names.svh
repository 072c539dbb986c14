// Phase outputs in the order of the output vector, most significant bit first
localparam int NBITS = 47;
string names[NBITS] = '{
  "x0_f", "x0_gv", "x0_gf", "x0_gd", "x1_te", "x1_tl", "x1_d",
  "x2a_te", "x2a_tl", "x2a_d", "x2b_te", "x2b_tl", "x2b_d",
  "x3a_te", "x3a_tl", "x3a_d", "x3b_te", "x3b_tl", "x3b_d",
  "y0_f", "y0_gv", "y0_gf", "y0_gd", "y1_te", "y1_tl", "y1_d",
  "y2a_te", "y2a_tl", "y2a_d", "y2b_te", "y2b_tl", "y2b_d",
  "y3a_te", "y3a_tl", "y3a_d", "y3b_te", "y3b_tl", "y3b_d",
  "a_te", "a_tl", "a_d", "c_t", "c_b", "c_g", "dm_v", "dm_g", "mux"};
