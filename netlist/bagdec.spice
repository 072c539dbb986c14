* bagdec: second-order switched-capacitor bandpass-notch decimator, SKY130.
* 1.92 MHz in, 960 kHz out; optimum polyphase structure (IIR
* Switched-Capacitor Decimator Building Blocks with Optimum Implementation,
* sections III and IV-A) with TSI and PCTSC input branches at the input
* rate and a T1 biquad loop at the output rate. doc/design.md gives every
* net, plate and phase; rtl/phasegen_pkg.sv is the phase table.
*
* Ports: vin vout agnd ibias, the 47 logic phases p_* from the phase
* generator (0 / vdd) in the order of the phase table's fields, osel, vdd,
* vss. agnd comes from outside (vdd/2 through its source) and is decoupled
* here.
*
* Switch widths follow the branch capacitance for equal RC (design review
* R7), from the on-resistance of the low-threshold TG at ss_cold, about
* 12.8 kOhm um (doc/notes.md, R8 sweep): a TSI has wn = 0.2 um a unit of
* 61.6 fF, wp = 2 wn, so its two switches in series give R C of about 8 ns
* there. A PCTSC's top-plate switch is small (its junction enters the
* transfer), about 6 ns with its capacitor, and its bottom-plate switches
* take 0.4 um a unit, about 2 ns: 8 ns again. The lag is then common to
* every branch.
.include branches.spice
.include loop.spice
.include outsh.spice

.subckt bagdec vin vout agnd ibias
+ p_x0_f p_x0_gv p_x0_gf p_x0_gd p_x1_te p_x1_tl p_x1_d
+ p_x2a_te p_x2a_tl p_x2a_d p_x2b_te p_x2b_tl p_x2b_d
+ p_x3a_te p_x3a_tl p_x3a_d p_x3b_te p_x3b_tl p_x3b_d
+ p_y0_f p_y0_gv p_y0_gf p_y0_gd p_y1_te p_y1_tl p_y1_d
+ p_y2a_te p_y2a_tl p_y2a_d p_y2b_te p_y2b_tl p_y2b_d
+ p_y3a_te p_y3a_tl p_y3a_d p_y3b_te p_y3b_tl p_y3b_d
+ p_a_te p_a_tl p_a_d p_c_t p_c_b p_c_g p_dm_v p_dm_g p_mux
+ osel vdd vss

* ---- phase drivers: each logic phase to a gate pair, fast off, late on ----
xd_x0_f   p_x0_f   s_x0_f   s_x0_f_b   vdd vss phdrv
xd_x0_gv  p_x0_gv  s_x0_gv  s_x0_gv_b  vdd vss phdrv
xd_x0_gf  p_x0_gf  s_x0_gf  s_x0_gf_b  vdd vss phdrv
xd_x0_gd  p_x0_gd  s_x0_gd  s_x0_gd_b  vdd vss phdrv
xd_x1_te  p_x1_te  s_x1_te  s_x1_te_b  vdd vss phdrv
xd_x1_tl  p_x1_tl  s_x1_tl  s_x1_tl_b  vdd vss phdrv
xd_x1_d   p_x1_d   s_x1_d   s_x1_d_b   vdd vss phdrv
xd_x2a_te p_x2a_te s_x2a_te s_x2a_te_b vdd vss phdrv
xd_x2a_tl p_x2a_tl s_x2a_tl s_x2a_tl_b vdd vss phdrv
xd_x2a_d  p_x2a_d  s_x2a_d  s_x2a_d_b  vdd vss phdrv
xd_x2b_te p_x2b_te s_x2b_te s_x2b_te_b vdd vss phdrv
xd_x2b_tl p_x2b_tl s_x2b_tl s_x2b_tl_b vdd vss phdrv
xd_x2b_d  p_x2b_d  s_x2b_d  s_x2b_d_b  vdd vss phdrv
xd_x3a_te p_x3a_te s_x3a_te s_x3a_te_b vdd vss phdrv
xd_x3a_tl p_x3a_tl s_x3a_tl s_x3a_tl_b vdd vss phdrv
xd_x3a_d  p_x3a_d  s_x3a_d  s_x3a_d_b  vdd vss phdrv
xd_x3b_te p_x3b_te s_x3b_te s_x3b_te_b vdd vss phdrv
xd_x3b_tl p_x3b_tl s_x3b_tl s_x3b_tl_b vdd vss phdrv
xd_x3b_d  p_x3b_d  s_x3b_d  s_x3b_d_b  vdd vss phdrv
xd_y0_f   p_y0_f   s_y0_f   s_y0_f_b   vdd vss phdrv
xd_y0_gv  p_y0_gv  s_y0_gv  s_y0_gv_b  vdd vss phdrv
xd_y0_gf  p_y0_gf  s_y0_gf  s_y0_gf_b  vdd vss phdrv
xd_y0_gd  p_y0_gd  s_y0_gd  s_y0_gd_b  vdd vss phdrv
xd_y1_te  p_y1_te  s_y1_te  s_y1_te_b  vdd vss phdrv
xd_y1_tl  p_y1_tl  s_y1_tl  s_y1_tl_b  vdd vss phdrv
xd_y1_d   p_y1_d   s_y1_d   s_y1_d_b   vdd vss phdrv
xd_y2a_te p_y2a_te s_y2a_te s_y2a_te_b vdd vss phdrv
xd_y2a_tl p_y2a_tl s_y2a_tl s_y2a_tl_b vdd vss phdrv
xd_y2a_d  p_y2a_d  s_y2a_d  s_y2a_d_b  vdd vss phdrv
xd_y2b_te p_y2b_te s_y2b_te s_y2b_te_b vdd vss phdrv
xd_y2b_tl p_y2b_tl s_y2b_tl s_y2b_tl_b vdd vss phdrv
xd_y2b_d  p_y2b_d  s_y2b_d  s_y2b_d_b  vdd vss phdrv
xd_y3a_te p_y3a_te s_y3a_te s_y3a_te_b vdd vss phdrv
xd_y3a_tl p_y3a_tl s_y3a_tl s_y3a_tl_b vdd vss phdrv
xd_y3a_d  p_y3a_d  s_y3a_d  s_y3a_d_b  vdd vss phdrv
xd_y3b_te p_y3b_te s_y3b_te s_y3b_te_b vdd vss phdrv
xd_y3b_tl p_y3b_tl s_y3b_tl s_y3b_tl_b vdd vss phdrv
xd_y3b_d  p_y3b_d  s_y3b_d  s_y3b_d_b  vdd vss phdrv
xd_a_te   p_a_te   s_a_te   s_a_te_b   vdd vss phdrv
xd_a_tl   p_a_tl   s_a_tl   s_a_tl_b   vdd vss phdrv
xd_a_d    p_a_d    s_a_d    s_a_d_b    vdd vss phdrv
xd_c_t    p_c_t    s_c_t    s_c_t_b    vdd vss phdrv
xd_c_b    p_c_b    s_c_b    s_c_b_b    vdd vss phdrv
xd_c_g    p_c_g    s_c_g    s_c_g_b    vdd vss phdrv
xd_dm_v   p_dm_v   s_dm_v   s_dm_v_b   vdd vss phdrv
xd_dm_g   p_dm_g   s_dm_g   s_dm_g_b   vdd vss phdrv
xd_mux    p_mux    s_mux    s_mux_b    vdd vss phdrv
xd_osel   osel     s_osel   s_osel_b   vdd vss phdrv

* ---- capacitor array: one port a plate (doc/design.md) ----
* D: vg1-v1, E: vg1-v2, B: vg2-v2 wired; dummy top on agnd
xcap x0_t x0_b x1_t x1_b x2a_t x2a_b x2b_t x2b_b x3a_t x3a_b x3b_t x3b_b
+ y0_t y0_b y1_t y1_b y2a_t y2a_b y2b_t y2b_b y3a_t y3a_b y3b_t y3b_b
+ a_t a_b vg2 v2 c_t c_b vg1 v1 vg1 v2 agnd dm_b vss cap_array

* ---- X set, into vg1 ----
xbx0  x0_t  x0_b  vin agnd vg1 s_x0_f s_x0_f_b s_x0_gv s_x0_gv_b
+ s_x0_gf s_x0_gf_b s_x0_gd s_x0_gd_b vdd vss pctsc wn=7.6 wp=15.2 wnf=2.4 wpf=0.84
xbx1  x1_t  x1_b  vin agnd vg1 s_x1_te s_x1_te_b s_x1_tl s_x1_tl_b
+ s_x1_d s_x1_d_b vdd vss tsi wn=1.8 wp=3.6
xbx2a x2a_t x2a_b vin agnd vg1 s_x2a_te s_x2a_te_b s_x2a_tl s_x2a_tl_b
+ s_x2a_d s_x2a_d_b vdd vss tsi wn=2.0 wp=4.0
xbx2b x2b_t x2b_b vin agnd vg1 s_x2b_te s_x2b_te_b s_x2b_tl s_x2b_tl_b
+ s_x2b_d s_x2b_d_b vdd vss tsi wn=2.0 wp=4.0
xbx3a x3a_t x3a_b vin agnd vg1 s_x3a_te s_x3a_te_b s_x3a_tl s_x3a_tl_b
+ s_x3a_d s_x3a_d_b vdd vss tsi wn=4.2 wp=8.4
xbx3b x3b_t x3b_b vin agnd vg1 s_x3b_te s_x3b_te_b s_x3b_tl s_x3b_tl_b
+ s_x3b_d s_x3b_d_b vdd vss tsi wn=4.2 wp=8.4

* ---- Y set, into vg2 ----
xby0  y0_t  y0_b  vin agnd vg2 s_y0_f s_y0_f_b s_y0_gv s_y0_gv_b
+ s_y0_gf s_y0_gf_b s_y0_gd s_y0_gd_b vdd vss pctsc wn=16.4 wp=32.8 wnf=5.0 wpf=0.84
xby1  y1_t  y1_b  vin agnd vg2 s_y1_te s_y1_te_b s_y1_tl s_y1_tl_b
+ s_y1_d s_y1_d_b vdd vss tsi wn=2.4 wp=4.8
xby2a y2a_t y2a_b vin agnd vg2 s_y2a_te s_y2a_te_b s_y2a_tl s_y2a_tl_b
+ s_y2a_d s_y2a_d_b vdd vss tsi wn=1.4 wp=2.8
xby2b y2b_t y2b_b vin agnd vg2 s_y2b_te s_y2b_te_b s_y2b_tl s_y2b_tl_b
+ s_y2b_d s_y2b_d_b vdd vss tsi wn=1.4 wp=2.8
xby3a y3a_t y3a_b vin agnd vg2 s_y3a_te s_y3a_te_b s_y3a_tl s_y3a_tl_b
+ s_y3a_d s_y3a_d_b vdd vss tsi wn=4.2 wp=8.4
xby3b y3b_t y3b_b vin agnd vg2 s_y3b_te s_y3b_te_b s_y3b_tl s_y3b_tl_b
+ s_y3b_d s_y3b_d_b vdd vss tsi wn=4.2 wp=8.4

* ---- balance dummy: tracks vin in E so both instants load vin alike ----
xdmv dm_b vin  s_dm_v s_dm_v_b vdd vss tg wn=2.8 wp=5.6
xdmg dm_b agnd s_dm_g s_dm_g_b vdd vss tg wn=2.8 wp=5.6

* ---- loop ----
xloop vg1 v1 vg2 v2 agnd a_t a_b c_t c_b
+ s_a_te s_a_te_b s_a_tl s_a_tl_b s_a_d s_a_d_b
+ s_c_t s_c_t_b s_c_b s_c_b_b s_c_g s_c_g_b ibias vdd vss loop
+ wna=31.2 wpa=62.4 wnc=21.6 wpc=43.2

* ---- output sample-and-hold ----
xout v1 v2 vout s_osel s_osel_b s_mux s_mux_b vdd vss outsh

* ---- agnd decoupling: 4 x 5.0 pF kit MIM, (50 + 0.15)^2 um2 x 2 fF/um2 ----
xdc1 agnd vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xdc2 agnd vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xdc3 agnd vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xdc4 agnd vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
.ends bagdec
