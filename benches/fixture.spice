* bagdec bench fixture: source, clock, supplies and the next stage around the whole circuit
.subckt fixture vsig tm bsel0 bsel1 bsel2 vout vdd vddb vss
.param tclk={1/7.68meg}
rsrc vsig vin 1k
vag agsrc vss {vdd/2}
rag agsrc agnd 50
vclk clksrc vss pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clksrc clk 50
vrst rst_n vss pwl(0 0 200n 0 201n {vdd})
ib vdd ibias 10u
xpg clk rst_n tm bsel0 bsel1 bsel2
+ p_x0_f p_x0_gv p_x0_gf p_x0_gd p_x1_te p_x1_tl p_x1_d p_x2a_te p_x2a_tl p_x2a_d p_x2b_te p_x2b_tl
+ p_x2b_d p_x3a_te p_x3a_tl p_x3a_d p_x3b_te p_x3b_tl p_x3b_d p_y0_f p_y0_gv p_y0_gf p_y0_gd p_y1_te
+ p_y1_tl p_y1_d p_y2a_te p_y2a_tl p_y2a_d p_y2b_te p_y2b_tl p_y2b_d p_y3a_te p_y3a_tl p_y3a_d
+ p_y3b_te p_y3b_tl p_y3b_d p_a_te p_a_tl p_a_d p_c_t p_c_b p_c_g p_dm_v p_dm_g p_mux
+ osel vdd vss phasegen
xdut vin vout agnd ibias
+ p_x0_f p_x0_gv p_x0_gf p_x0_gd p_x1_te p_x1_tl p_x1_d p_x2a_te p_x2a_tl p_x2a_d p_x2b_te p_x2b_tl
+ p_x2b_d p_x3a_te p_x3a_tl p_x3a_d p_x3b_te p_x3b_tl p_x3b_d p_y0_f p_y0_gv p_y0_gf p_y0_gd p_y1_te
+ p_y1_tl p_y1_d p_y2a_te p_y2a_tl p_y2a_d p_y2b_te p_y2b_tl p_y2b_d p_y3a_te p_y3a_tl p_y3a_d
+ p_y3b_te p_y3b_tl p_y3b_d p_a_te p_a_tl p_a_d p_c_t p_c_b p_c_g p_dm_v p_dm_g p_mux
+ osel vdd vss bagdec
* next stage
xdns p_c_t s_ns s_ns_b vddb vss phdrv
xns vout ns s_ns s_ns_b vddb vss tg wn=1 wp=2
xcns ns vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xcw vout vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
.ends fixture
