* bagdec: switched-capacitor bandpass-notch decimator, 1.92 MHz in, 960 kHz out
.include branches.spice
.include loop.spice
.include outsh.spice

* estimated route loads, 0.3 um wide (sky130A.tech area and fringe capacitance)
.subckt wire_m3 n vss len=30
c1 n vss {(len*0.3*12.37 + 2*(len+0.3)*40.99)*1e-18}
.ends wire_m3
.subckt wire_m4 n vss len=30
c1 n vss {(len*0.3*8.42 + 2*(len+0.3)*36.68)*1e-18}
.ends wire_m4

.subckt bagdec vin vout agnd ibias
+ p_x0_f p_x0_gv p_x0_gf p_x0_gd p_x1_te p_x1_tl p_x1_d
+ p_x2a_te p_x2a_tl p_x2a_d p_x2b_te p_x2b_tl p_x2b_d
+ p_x3a_te p_x3a_tl p_x3a_d p_x3b_te p_x3b_tl p_x3b_d
+ p_y0_f p_y0_gv p_y0_gf p_y0_gd p_y1_te p_y1_tl p_y1_d
+ p_y2a_te p_y2a_tl p_y2a_d p_y2b_te p_y2b_tl p_y2b_d
+ p_y3a_te p_y3a_tl p_y3a_d p_y3b_te p_y3b_tl p_y3b_d
+ p_a_te p_a_tl p_a_d p_c_t p_c_b p_c_g p_dm_v p_dm_g p_mux
+ osel vdd vss

* ---- phase drivers ----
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

* ---- capacitor array ----
* D, E and B wired, the dummy's top plate on agnd
xcap x0_t x0_b x1_t x1_b x2a_t x2a_b x2b_t x2b_b x3a_t x3a_b x3b_t x3b_b
+ y0_t y0_b y1_t y1_b y2a_t y2a_b y2b_t y2b_b y3a_t y3a_b y3b_t y3b_b
+ a_t a_b vg2 v2 c_t c_b vg1 v1 vg1 v2 agnd dm_b vss cap_array

* ---- X set, into vg1 ----
* top / bottom tracking widths from the 2.7 ns / 1.2 ns rule; delivery
* switches 0.2 um a unit (TSI), 0.4 um a unit (PCTSC, in series with f)
xbx0  x0_t  x0_b  vin agnd vg1 s_x0_f s_x0_f_b s_x0_gv s_x0_gv_b
+ s_x0_gf s_x0_gf_b s_x0_gd s_x0_gd_b vdd vss pctsc
+ wnf=3.32 wpf=0.84 wnv=16.95 wpv=33.90 wng=8.40 wpg=16.80
xbx1  x1_t  x1_b  vin agnd vg1 s_x1_te s_x1_te_b s_x1_tl s_x1_tl_b
+ s_x1_d s_x1_d_b vdd vss tsi wnt=3.35 wpt=0.84 wnl=9.23 wpl=18.46 wnd=1.80 wpd=3.60
xbx2a x2a_t x2a_b vin agnd vg1 s_x2a_te s_x2a_te_b s_x2a_tl s_x2a_tl_b
+ s_x2a_d s_x2a_d_b vdd vss tsi wnt=3.77 wpt=0.84 wnl=10.63 wpl=21.26 wnd=2.20 wpd=4.40
xbx2b x2b_t x2b_b vin agnd vg1 s_x2b_te s_x2b_te_b s_x2b_tl s_x2b_tl_b
+ s_x2b_d s_x2b_d_b vdd vss tsi wnt=3.77 wpt=0.84 wnl=10.63 wpl=21.26 wnd=2.20 wpd=4.40
xbx3a x3a_t x3a_b vin agnd vg1 s_x3a_te s_x3a_te_b s_x3a_tl s_x3a_tl_b
+ s_x3a_d s_x3a_d_b vdd vss tsi3 wnt=4.29 wpt=0.84 wnl=17.94 wpl=35.88 wnd=4.20 wpd=8.40
xbx3b x3b_t x3b_b vin agnd vg1 s_x3b_te s_x3b_te_b s_x3b_tl s_x3b_tl_b
+ s_x3b_d s_x3b_d_b vdd vss tsi3 wnt=4.29 wpt=0.84 wnl=17.94 wpl=35.88 wnd=4.20 wpd=8.40

* ---- Y set, into vg2 ----
xby0  y0_t  y0_b  vin agnd vg2 s_y0_f s_y0_f_b s_y0_gv s_y0_gv_b
+ s_y0_gf s_y0_gf_b s_y0_gd s_y0_gd_b vdd vss pctsc
+ wnf=5.36 wpf=0.84 wnv=31.75 wpv=63.50 wng=16.00 wpg=32.00
xby1  y1_t  y1_b  vin agnd vg2 s_y1_te s_y1_te_b s_y1_tl s_y1_tl_b
+ s_y1_d s_y1_d_b vdd vss tsi wnt=3.83 wpt=0.84 wnl=10.62 wpl=21.24 wnd=2.20 wpd=4.40
xby2a y2a_t y2a_b vin agnd vg2 s_y2a_te s_y2a_te_b s_y2a_tl s_y2a_tl_b
+ s_y2a_d s_y2a_d_b vdd vss tsi wnt=3.01 wpt=0.84 wnl=8.23 wpl=16.46 wnd=1.40 wpd=2.80
xby2b y2b_t y2b_b vin agnd vg2 s_y2b_te s_y2b_te_b s_y2b_tl s_y2b_tl_b
+ s_y2b_d s_y2b_d_b vdd vss tsi wnt=3.01 wpt=0.84 wnl=8.23 wpl=16.46 wnd=1.40 wpd=2.80
xby3a y3a_t y3a_b vin agnd vg2 s_y3a_te s_y3a_te_b s_y3a_tl s_y3a_tl_b
+ s_y3a_d s_y3a_d_b vdd vss tsi3 wnt=4.09 wpt=0.84 wnl=16.78 wpl=33.56 wnd=3.80 wpd=7.60
xby3b y3b_t y3b_b vin agnd vg2 s_y3b_te s_y3b_te_b s_y3b_tl s_y3b_tl_b
+ s_y3b_d s_y3b_d_b vdd vss tsi3 wnt=4.09 wpt=0.84 wnl=16.78 wpl=33.56 wnd=3.80 wpd=7.60

* ---- balance dummy ----
* its vin switch is sized by the bottom-plate rule, so vin sees a branch's load
xdmv dm_b vin  s_dm_v s_dm_v_b vdd vss tg wn=12.61 wp=25.22
xdmg dm_b agnd s_dm_g s_dm_g_b vdd vss tg wn=3.00 wp=6.00

* ---- routes from the array to the switches ----
* top plates south on metal 4, bottom plates north on metal 3
* The routes on x0_t and y0_t are part of the PCTSCs' Ct.
xrt_x0  x0_t  vss wire_m4 len=20
xrb_x0  x0_b  vss wire_m3 len=20
xrt_x1  x1_t  vss wire_m4 len=20
xrb_x1  x1_b  vss wire_m3 len=20
xrt_x2a x2a_t vss wire_m4 len=20
xrb_x2a x2a_b vss wire_m3 len=20
xrt_x2b x2b_t vss wire_m4 len=20
xrb_x2b x2b_b vss wire_m3 len=20
xrt_x3a x3a_t vss wire_m4 len=20
xrb_x3a x3a_b vss wire_m3 len=20
xrt_x3b x3b_t vss wire_m4 len=20
xrb_x3b x3b_b vss wire_m3 len=20
xrt_y0  y0_t  vss wire_m4 len=20
xrb_y0  y0_b  vss wire_m3 len=20
xrt_y1  y1_t  vss wire_m4 len=20
xrb_y1  y1_b  vss wire_m3 len=20
xrt_y2a y2a_t vss wire_m4 len=20
xrb_y2a y2a_b vss wire_m3 len=20
xrt_y2b y2b_t vss wire_m4 len=20
xrb_y2b y2b_b vss wire_m3 len=20
xrt_y3a y3a_t vss wire_m4 len=20
xrb_y3a y3a_b vss wire_m3 len=20
xrt_y3b y3b_t vss wire_m4 len=20
xrb_y3b y3b_b vss wire_m3 len=20
xrt_a   a_t   vss wire_m4 len=20
xrb_a   a_b   vss wire_m3 len=20
xrt_c   c_t   vss wire_m4 len=20
xrb_c   c_b   vss wire_m3 len=20
xrb_dm  dm_b  vss wire_m3 len=20

* ---- loop ----
xloop vg1 v1 vg2 v2 agnd a_t a_b c_t c_b
+ s_a_te s_a_te_b s_a_tl s_a_tl_b s_a_d s_a_d_b
+ s_c_t s_c_t_b s_c_b s_c_b_b s_c_g s_c_g_b ibias vdd vss loop
+ wna=31.2 wpa=62.4 wnc=21.6 wpc=43.2

* ---- output sample-and-hold ----
xout v1 v2 vout s_osel s_osel_b s_mux s_mux_b vdd vss outsh

* ---- agnd decoupling, 4 x 5.0 pF ----
xdc1 agnd vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xdc2 agnd vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xdc3 agnd vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xdc4 agnd vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
.ends bagdec
