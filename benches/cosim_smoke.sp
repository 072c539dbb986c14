bagdec phasegen smoke bench: the phase generator alone in ngspice (d_cosim, Verilator)

.param vdd=1.8
.param tclk={1/7.68e6}
.param tslot={tclk/2}
.param t0={4*tclk}
.param tcyc={32*tslot}
.param ttm={t0+2*tcyc+0.25*tclk}
.csparam vdd={vdd}
.csparam tslot={tslot}
.csparam t0={t0}
.csparam tcyc={tcyc}

.include $ROOT/netlist/phasegen.spice
.model phasegen_cosim d_cosim simulation="$ROOT/build/cosim/phasegen_cosim.so"

vdd vdd 0 {vdd}
vss vss 0 0
* clock: low, rising edge (mid-swing) 0.5 ns after each multiple of tclk
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 {3.75*tclk} 0 {3.75*tclk+1n} {vdd})
* test mode with bsel = 2 from ttm, taken at the next rising edge
vtm tm 0 pwl(0 0 {ttm} 0 {ttm+1n} {vdd})
vb0 bsel0 0 0
vb1 bsel1 0 pwl(0 0 {ttm} 0 {ttm+1n} {vdd})
vb2 bsel2 0 0

xpg clk rst_n tm bsel0 bsel1 bsel2 p_x0_f p_x0_gv p_x0_gf p_x0_gd p_x1_te
+ p_x1_tl p_x1_d p_x2a_te p_x2a_tl p_x2a_d p_x2b_te p_x2b_tl p_x2b_d p_x3a_te
+ p_x3a_tl p_x3a_d p_x3b_te p_x3b_tl p_x3b_d p_y0_f p_y0_gv p_y0_gf p_y0_gd
+ p_y1_te p_y1_tl p_y1_d p_y2a_te p_y2a_tl p_y2a_d p_y2b_te p_y2b_tl p_y2b_d
+ p_y3a_te p_y3a_tl p_y3a_d p_y3b_te p_y3b_tl p_y3b_d p_a_te p_a_tl p_a_d
+ p_c_t p_c_b p_c_g p_dm_v p_dm_g p_mux osel vdd vss phasegen

.control
set num_threads=1
save clk osel p_x0_gf p_x2a_d p_x3a_tl p_mux p_x1_d
tran 0.2n 11u
let vh = vdd/2
* normal operation, cycle 1
let tc = t0 + tcyc
let tw = tc + 10n
meas tran tr_x0_gf when v(p_x0_gf)=$&vh rise=1 from=$&tw
let tr = tr_x0_gf
meas tran tf_x0_gf when v(p_x0_gf)=$&vh fall=1 from=$&tr
let x0_gf_start = floor((tr_x0_gf - tc) / tslot)
let x0_gf_width = floor((tf_x0_gf - tr_x0_gf) / tslot + 0.5)
meas tran tr_x2a_d when v(p_x2a_d)=$&vh rise=1 from=$&tw
let tr = tr_x2a_d
meas tran tf_x2a_d when v(p_x2a_d)=$&vh fall=1 from=$&tr
let x2a_d_start = floor((tr_x2a_d - tc) / tslot)
let x2a_d_width = floor((tf_x2a_d - tr_x2a_d) / tslot + 0.5)
meas tran tr_x3a_tl when v(p_x3a_tl)=$&vh rise=1 from=$&tw
let tr = tr_x3a_tl
meas tran tf_x3a_tl when v(p_x3a_tl)=$&vh fall=1 from=$&tr
let x3a_tl_start = floor((tr_x3a_tl - tc) / tslot)
let x3a_tl_width = floor((tf_x3a_tl - tr_x3a_tl) / tslot + 0.5)
meas tran tr_mux when v(p_mux)=$&vh rise=1 from=$&tw
let tr = tr_mux
meas tran tf_mux when v(p_mux)=$&vh fall=1 from=$&tr
let mux_start = floor((tr_mux - tc) / tslot)
let mux_width = floor((tf_mux - tr_mux) / tslot + 0.5)
meas tran osel_n find v(osel) at=$&tw
let osel_normal = floor(osel_n / vdd + 0.5)
* x0_gf rises at the start of slot 9, a falling clock edge
let t8 = tc + 8.5 * tslot
meas tran tclk9 when v(clk)=$&vh fall=1 from=$&t8
let edge_delay_ns = (tr_x0_gf - tclk9) * 1e9
* test mode, bsel = 2, cycle 4
let tc = t0 + 4 * tcyc
let tw = tc + 10n
let te = tc + tcyc
meas tran tr_x2a_d_t when v(p_x2a_d)=$&vh rise=1 from=$&tw
let tr = tr_x2a_d_t
meas tran tf_x2a_d_t when v(p_x2a_d)=$&vh fall=1 from=$&tr
let x2a_d_test_start = floor((tr_x2a_d_t - tc) / tslot)
let x2a_d_test_width = floor((tf_x2a_d_t - tr_x2a_d_t) / tslot + 0.5)
meas tran osel_t find v(osel) at=$&tw
let osel_test = floor(osel_t / vdd + 0.5)
meas tran x1_d_test_max max v(p_x1_d) from=$&tc to=$&te
echo "cosim figures:"
print x0_gf_start x0_gf_width x2a_d_start x2a_d_width
print x3a_tl_start x3a_tl_width mux_start mux_width
print osel_normal x2a_d_test_start x2a_d_test_width osel_test x1_d_test_max
print edge_delay_ns
.endc
.end
