bagdec phdrv: simulation cost of the phase driver array

.param vdd=1.8
.param tclk={1/7.68meg}
.csparam vdd={vdd}
.temp 27
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/netlist/tg.spice
.include $ROOT/netlist/phdrv.spice
.include $ROOT/netlist/phasegen.spice
.model phasegen_cosim d_cosim simulation="$ROOT/build/cosim/phasegen_cosim.so"

vdd vdd 0 {vdd}
vss vss 0 0
vag ag 0 {vdd/2}
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clksrc clk 50
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
vtm tm 0 0
vb0 bsel0 0 0
vb1 bsel1 0 0
vb2 bsel2 0 0
xpg clk rst_n tm bsel0 bsel1 bsel2
+ p_x0_f p_x0_gv p_x0_gf p_x0_gd p_x1_te p_x1_tl p_x1_d p_x2a_te p_x2a_tl p_x2a_d p_x2b_te p_x2b_tl
+ p_x2b_d p_x3a_te p_x3a_tl p_x3a_d p_x3b_te p_x3b_tl p_x3b_d p_y0_f p_y0_gv p_y0_gf p_y0_gd p_y1_te
+ p_y1_tl p_y1_d p_y2a_te p_y2a_tl p_y2a_d p_y2b_te p_y2b_tl p_y2b_d p_y3a_te p_y3a_tl p_y3a_d
+ p_y3b_te p_y3b_tl p_y3b_d p_a_te p_a_tl p_a_d p_c_t p_c_b p_c_g p_dm_v p_dm_g p_mux
+ osel vdd vss phasegen

* ---- the drivers and their loads (xd_NAME drives xt_NAME, cw_NAME) ----
xd_x0_f p_x0_f s_x0_f s_x0_f_b vdd vss phdrv drv=1
xt_x0_f ag ag s_x0_f s_x0_f_b vdd vss tg wn=5.7 wp=11.4
cw_x0_f s_x0_f 0 20f
cw_x0_f_b s_x0_f_b 0 20f
xd_x0_gv p_x0_gv s_x0_gv s_x0_gv_b vdd vss phdrv drv=1
xt_x0_gv ag ag s_x0_gv s_x0_gv_b vdd vss tg wn=5.7 wp=11.4
cw_x0_gv s_x0_gv 0 20f
cw_x0_gv_b s_x0_gv_b 0 20f
xd_x0_gf p_x0_gf s_x0_gf s_x0_gf_b vdd vss phdrv drv=1
xt_x0_gf ag ag s_x0_gf s_x0_gf_b vdd vss tg wn=5.7 wp=11.4
cw_x0_gf s_x0_gf 0 20f
cw_x0_gf_b s_x0_gf_b 0 20f
xd_x0_gd p_x0_gd s_x0_gd s_x0_gd_b vdd vss phdrv drv=1
xt_x0_gd ag ag s_x0_gd s_x0_gd_b vdd vss tg wn=5.7 wp=11.4
cw_x0_gd s_x0_gd 0 20f
cw_x0_gd_b s_x0_gd_b 0 20f
xd_x1_te p_x1_te s_x1_te s_x1_te_b vdd vss phdrv drv=1
xt_x1_te ag ag s_x1_te s_x1_te_b vdd vss tg wn=2.7 wp=5.4
cw_x1_te s_x1_te 0 20f
cw_x1_te_b s_x1_te_b 0 20f
xd_x1_tl p_x1_tl s_x1_tl s_x1_tl_b vdd vss phdrv drv=1
xt_x1_tl ag ag s_x1_tl s_x1_tl_b vdd vss tg wn=2.7 wp=5.4
cw_x1_tl s_x1_tl 0 20f
cw_x1_tl_b s_x1_tl_b 0 20f
xd_x1_d p_x1_d s_x1_d s_x1_d_b vdd vss phdrv drv=1
xt_x1_d_1 ag ag s_x1_d s_x1_d_b vdd vss tg wn=2.7 wp=5.4
xt_x1_d_2 ag ag s_x1_d s_x1_d_b vdd vss tg wn=2.7 wp=5.4
cw_x1_d s_x1_d 0 20f
cw_x1_d_b s_x1_d_b 0 20f
xd_x2a_te p_x2a_te s_x2a_te s_x2a_te_b vdd vss phdrv drv=1
xt_x2a_te ag ag s_x2a_te s_x2a_te_b vdd vss tg wn=3.0 wp=6.0
cw_x2a_te s_x2a_te 0 20f
cw_x2a_te_b s_x2a_te_b 0 20f
xd_x2a_tl p_x2a_tl s_x2a_tl s_x2a_tl_b vdd vss phdrv drv=1
xt_x2a_tl ag ag s_x2a_tl s_x2a_tl_b vdd vss tg wn=3.0 wp=6.0
cw_x2a_tl s_x2a_tl 0 20f
cw_x2a_tl_b s_x2a_tl_b 0 20f
xd_x2a_d p_x2a_d s_x2a_d s_x2a_d_b vdd vss phdrv drv=1
xt_x2a_d_1 ag ag s_x2a_d s_x2a_d_b vdd vss tg wn=3.0 wp=6.0
xt_x2a_d_2 ag ag s_x2a_d s_x2a_d_b vdd vss tg wn=3.0 wp=6.0
cw_x2a_d s_x2a_d 0 20f
cw_x2a_d_b s_x2a_d_b 0 20f
xd_x2b_te p_x2b_te s_x2b_te s_x2b_te_b vdd vss phdrv drv=1
xt_x2b_te ag ag s_x2b_te s_x2b_te_b vdd vss tg wn=3.0 wp=6.0
cw_x2b_te s_x2b_te 0 20f
cw_x2b_te_b s_x2b_te_b 0 20f
xd_x2b_tl p_x2b_tl s_x2b_tl s_x2b_tl_b vdd vss phdrv drv=1
xt_x2b_tl ag ag s_x2b_tl s_x2b_tl_b vdd vss tg wn=3.0 wp=6.0
cw_x2b_tl s_x2b_tl 0 20f
cw_x2b_tl_b s_x2b_tl_b 0 20f
xd_x2b_d p_x2b_d s_x2b_d s_x2b_d_b vdd vss phdrv drv=1
xt_x2b_d_1 ag ag s_x2b_d s_x2b_d_b vdd vss tg wn=3.0 wp=6.0
xt_x2b_d_2 ag ag s_x2b_d s_x2b_d_b vdd vss tg wn=3.0 wp=6.0
cw_x2b_d s_x2b_d 0 20f
cw_x2b_d_b s_x2b_d_b 0 20f
xd_x3a_te p_x3a_te s_x3a_te s_x3a_te_b vdd vss phdrv drv=1
xt_x3a_te ag ag s_x3a_te s_x3a_te_b vdd vss tg wn=6.3 wp=12.6
cw_x3a_te s_x3a_te 0 20f
cw_x3a_te_b s_x3a_te_b 0 20f
xd_x3a_tl p_x3a_tl s_x3a_tl s_x3a_tl_b vdd vss phdrv drv=1
xt_x3a_tl ag ag s_x3a_tl s_x3a_tl_b vdd vss tg wn=6.3 wp=12.6
cw_x3a_tl s_x3a_tl 0 20f
cw_x3a_tl_b s_x3a_tl_b 0 20f
xd_x3a_d p_x3a_d s_x3a_d s_x3a_d_b vdd vss phdrv drv=1
xt_x3a_d_1 ag ag s_x3a_d s_x3a_d_b vdd vss tg wn=6.3 wp=12.6
xt_x3a_d_2 ag ag s_x3a_d s_x3a_d_b vdd vss tg wn=6.3 wp=12.6
cw_x3a_d s_x3a_d 0 20f
cw_x3a_d_b s_x3a_d_b 0 20f
xd_x3b_te p_x3b_te s_x3b_te s_x3b_te_b vdd vss phdrv drv=1
xt_x3b_te ag ag s_x3b_te s_x3b_te_b vdd vss tg wn=6.3 wp=12.6
cw_x3b_te s_x3b_te 0 20f
cw_x3b_te_b s_x3b_te_b 0 20f
xd_x3b_tl p_x3b_tl s_x3b_tl s_x3b_tl_b vdd vss phdrv drv=1
xt_x3b_tl ag ag s_x3b_tl s_x3b_tl_b vdd vss tg wn=6.3 wp=12.6
cw_x3b_tl s_x3b_tl 0 20f
cw_x3b_tl_b s_x3b_tl_b 0 20f
xd_x3b_d p_x3b_d s_x3b_d s_x3b_d_b vdd vss phdrv drv=1
xt_x3b_d_1 ag ag s_x3b_d s_x3b_d_b vdd vss tg wn=6.3 wp=12.6
xt_x3b_d_2 ag ag s_x3b_d s_x3b_d_b vdd vss tg wn=6.3 wp=12.6
cw_x3b_d s_x3b_d 0 20f
cw_x3b_d_b s_x3b_d_b 0 20f
xd_y0_f p_y0_f s_y0_f s_y0_f_b vdd vss phdrv drv=1
xt_y0_f ag ag s_y0_f s_y0_f_b vdd vss tg wn=12.3 wp=24.6
cw_y0_f s_y0_f 0 20f
cw_y0_f_b s_y0_f_b 0 20f
xd_y0_gv p_y0_gv s_y0_gv s_y0_gv_b vdd vss phdrv drv=1
xt_y0_gv ag ag s_y0_gv s_y0_gv_b vdd vss tg wn=12.3 wp=24.6
cw_y0_gv s_y0_gv 0 20f
cw_y0_gv_b s_y0_gv_b 0 20f
xd_y0_gf p_y0_gf s_y0_gf s_y0_gf_b vdd vss phdrv drv=1
xt_y0_gf ag ag s_y0_gf s_y0_gf_b vdd vss tg wn=12.3 wp=24.6
cw_y0_gf s_y0_gf 0 20f
cw_y0_gf_b s_y0_gf_b 0 20f
xd_y0_gd p_y0_gd s_y0_gd s_y0_gd_b vdd vss phdrv drv=1
xt_y0_gd ag ag s_y0_gd s_y0_gd_b vdd vss tg wn=12.3 wp=24.6
cw_y0_gd s_y0_gd 0 20f
cw_y0_gd_b s_y0_gd_b 0 20f
xd_y1_te p_y1_te s_y1_te s_y1_te_b vdd vss phdrv drv=1
xt_y1_te ag ag s_y1_te s_y1_te_b vdd vss tg wn=3.6 wp=7.2
cw_y1_te s_y1_te 0 20f
cw_y1_te_b s_y1_te_b 0 20f
xd_y1_tl p_y1_tl s_y1_tl s_y1_tl_b vdd vss phdrv drv=1
xt_y1_tl ag ag s_y1_tl s_y1_tl_b vdd vss tg wn=3.6 wp=7.2
cw_y1_tl s_y1_tl 0 20f
cw_y1_tl_b s_y1_tl_b 0 20f
xd_y1_d p_y1_d s_y1_d s_y1_d_b vdd vss phdrv drv=1
xt_y1_d_1 ag ag s_y1_d s_y1_d_b vdd vss tg wn=3.6 wp=7.2
xt_y1_d_2 ag ag s_y1_d s_y1_d_b vdd vss tg wn=3.6 wp=7.2
cw_y1_d s_y1_d 0 20f
cw_y1_d_b s_y1_d_b 0 20f
xd_y2a_te p_y2a_te s_y2a_te s_y2a_te_b vdd vss phdrv drv=1
xt_y2a_te ag ag s_y2a_te s_y2a_te_b vdd vss tg wn=2.1 wp=4.2
cw_y2a_te s_y2a_te 0 20f
cw_y2a_te_b s_y2a_te_b 0 20f
xd_y2a_tl p_y2a_tl s_y2a_tl s_y2a_tl_b vdd vss phdrv drv=1
xt_y2a_tl ag ag s_y2a_tl s_y2a_tl_b vdd vss tg wn=2.1 wp=4.2
cw_y2a_tl s_y2a_tl 0 20f
cw_y2a_tl_b s_y2a_tl_b 0 20f
xd_y2a_d p_y2a_d s_y2a_d s_y2a_d_b vdd vss phdrv drv=1
xt_y2a_d_1 ag ag s_y2a_d s_y2a_d_b vdd vss tg wn=2.1 wp=4.2
xt_y2a_d_2 ag ag s_y2a_d s_y2a_d_b vdd vss tg wn=2.1 wp=4.2
cw_y2a_d s_y2a_d 0 20f
cw_y2a_d_b s_y2a_d_b 0 20f
xd_y2b_te p_y2b_te s_y2b_te s_y2b_te_b vdd vss phdrv drv=1
xt_y2b_te ag ag s_y2b_te s_y2b_te_b vdd vss tg wn=2.1 wp=4.2
cw_y2b_te s_y2b_te 0 20f
cw_y2b_te_b s_y2b_te_b 0 20f
xd_y2b_tl p_y2b_tl s_y2b_tl s_y2b_tl_b vdd vss phdrv drv=1
xt_y2b_tl ag ag s_y2b_tl s_y2b_tl_b vdd vss tg wn=2.1 wp=4.2
cw_y2b_tl s_y2b_tl 0 20f
cw_y2b_tl_b s_y2b_tl_b 0 20f
xd_y2b_d p_y2b_d s_y2b_d s_y2b_d_b vdd vss phdrv drv=1
xt_y2b_d_1 ag ag s_y2b_d s_y2b_d_b vdd vss tg wn=2.1 wp=4.2
xt_y2b_d_2 ag ag s_y2b_d s_y2b_d_b vdd vss tg wn=2.1 wp=4.2
cw_y2b_d s_y2b_d 0 20f
cw_y2b_d_b s_y2b_d_b 0 20f
xd_y3a_te p_y3a_te s_y3a_te s_y3a_te_b vdd vss phdrv drv=1
xt_y3a_te ag ag s_y3a_te s_y3a_te_b vdd vss tg wn=6.3 wp=12.6
cw_y3a_te s_y3a_te 0 20f
cw_y3a_te_b s_y3a_te_b 0 20f
xd_y3a_tl p_y3a_tl s_y3a_tl s_y3a_tl_b vdd vss phdrv drv=1
xt_y3a_tl ag ag s_y3a_tl s_y3a_tl_b vdd vss tg wn=6.3 wp=12.6
cw_y3a_tl s_y3a_tl 0 20f
cw_y3a_tl_b s_y3a_tl_b 0 20f
xd_y3a_d p_y3a_d s_y3a_d s_y3a_d_b vdd vss phdrv drv=1
xt_y3a_d_1 ag ag s_y3a_d s_y3a_d_b vdd vss tg wn=6.3 wp=12.6
xt_y3a_d_2 ag ag s_y3a_d s_y3a_d_b vdd vss tg wn=6.3 wp=12.6
cw_y3a_d s_y3a_d 0 20f
cw_y3a_d_b s_y3a_d_b 0 20f
xd_y3b_te p_y3b_te s_y3b_te s_y3b_te_b vdd vss phdrv drv=1
xt_y3b_te ag ag s_y3b_te s_y3b_te_b vdd vss tg wn=6.3 wp=12.6
cw_y3b_te s_y3b_te 0 20f
cw_y3b_te_b s_y3b_te_b 0 20f
xd_y3b_tl p_y3b_tl s_y3b_tl s_y3b_tl_b vdd vss phdrv drv=1
xt_y3b_tl ag ag s_y3b_tl s_y3b_tl_b vdd vss tg wn=6.3 wp=12.6
cw_y3b_tl s_y3b_tl 0 20f
cw_y3b_tl_b s_y3b_tl_b 0 20f
xd_y3b_d p_y3b_d s_y3b_d s_y3b_d_b vdd vss phdrv drv=1
xt_y3b_d_1 ag ag s_y3b_d s_y3b_d_b vdd vss tg wn=6.3 wp=12.6
xt_y3b_d_2 ag ag s_y3b_d s_y3b_d_b vdd vss tg wn=6.3 wp=12.6
cw_y3b_d s_y3b_d 0 20f
cw_y3b_d_b s_y3b_d_b 0 20f
xd_a_te p_a_te s_a_te s_a_te_b vdd vss phdrv drv=1
xt_a_te ag ag s_a_te s_a_te_b vdd vss tg wn=11.7 wp=23.4
cw_a_te s_a_te 0 20f
cw_a_te_b s_a_te_b 0 20f
xd_a_tl p_a_tl s_a_tl s_a_tl_b vdd vss phdrv drv=1
xt_a_tl ag ag s_a_tl s_a_tl_b vdd vss tg wn=11.7 wp=23.4
cw_a_tl s_a_tl 0 20f
cw_a_tl_b s_a_tl_b 0 20f
xd_a_d p_a_d s_a_d s_a_d_b vdd vss phdrv drv=1
xt_a_d_1 ag ag s_a_d s_a_d_b vdd vss tg wn=11.7 wp=23.4
xt_a_d_2 ag ag s_a_d s_a_d_b vdd vss tg wn=11.7 wp=23.4
cw_a_d s_a_d 0 20f
cw_a_d_b s_a_d_b 0 20f
xd_c_t p_c_t s_c_t s_c_t_b vdd vss phdrv drv=1
xt_c_t ag ag s_c_t s_c_t_b vdd vss tg wn=8.1 wp=16.2
cw_c_t s_c_t 0 20f
cw_c_t_b s_c_t_b 0 20f
xd_c_b p_c_b s_c_b s_c_b_b vdd vss phdrv drv=1
xt_c_b ag ag s_c_b s_c_b_b vdd vss tg wn=8.1 wp=16.2
cw_c_b s_c_b 0 20f
cw_c_b_b s_c_b_b 0 20f
xd_c_g p_c_g s_c_g s_c_g_b vdd vss phdrv drv=1
xt_c_g_1 ag ag s_c_g s_c_g_b vdd vss tg wn=8.1 wp=16.2
xt_c_g_2 ag ag s_c_g s_c_g_b vdd vss tg wn=8.1 wp=16.2
cw_c_g s_c_g 0 20f
cw_c_g_b s_c_g_b 0 20f
xd_dm_v p_dm_v s_dm_v s_dm_v_b vdd vss phdrv drv=1
xt_dm_v ag ag s_dm_v s_dm_v_b vdd vss tg wn=4.2 wp=8.4
cw_dm_v s_dm_v 0 20f
cw_dm_v_b s_dm_v_b 0 20f
xd_dm_g p_dm_g s_dm_g s_dm_g_b vdd vss phdrv drv=1
xt_dm_g ag ag s_dm_g s_dm_g_b vdd vss tg wn=4.2 wp=8.4
cw_dm_g s_dm_g 0 20f
cw_dm_g_b s_dm_g_b 0 20f
xd_mux p_mux s_mux s_mux_b vdd vss phdrv drv=1
xt_mux ag ag s_mux s_mux_b vdd vss tg wn=4 wp=8
cw_mux s_mux 0 20f
cw_mux_b s_mux_b 0 20f
* output select: two tg, the second with its gates swapped (netlist/outsh.spice)
xd_osel osel s_osel s_osel_b vdd vss phdrv drv=1
xt_osel_1 ag ag s_osel_b s_osel vdd vss tg wn=4 wp=8
xt_osel_2 ag ag s_osel s_osel_b vdd vss tg wn=4 wp=8
cw_osel s_osel 0 20f
cw_osel_b s_osel_b 0 20f
* the next stage's switch (benches/fixture.spice)
xd_ns p_c_t s_ns s_ns_b vdd vss phdrv drv=1
xt_ns ag ag s_ns s_ns_b vdd vss tg wn=1 wp=2
cw_ns s_ns 0 20f
cw_ns_b s_ns_b 0 20f

.control
set num_threads=1
save p_x1_tl s_x1_tl s_x1_tl_b vdd#branch
* wall clock of the transient alone
* date writes through tee, because ngspice takes a '>' on a shell line as its
* own redirection.
shell date +%s.%N | tee t_start
tran 2n 10u 0 20n
shell date +%s.%N | tee t_stop
shell python3 -c "a=float(open('t_start').read());b=float(open('t_stop').read());print('s_per_us'+chr(32)+'='+chr(32)+'%.4f'%((b-a)/10))"
let points = length(time)
echo "points = $&points"
rusage trantime tranpoints accept rejected traniter
meas tran q_us integ vdd#branch from=2u to=10u
let e_us_pj = -q_us*vdd/8*1e12
echo "e_us_pj = $&e_us_pj"
.endc
.end
