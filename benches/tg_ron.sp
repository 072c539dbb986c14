bagdec tg: on-resistance over agnd +-0.3 V, off leakage, junction capacitance

.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/netlist/tg.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vag ag 0 {vdd/2}
* signal s = agnd + x; each gate sees s +-5 mV across it
vx s ag 0

* standard and low-threshold pairs, wn = 5 um, wp = 10 um, one finger
* (junction areas as the kit's symbols compute them for nf = 1)
XNs as en bs 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
XPs as enb bs vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
XNl al en bl 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
XPl al enb bl vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
vas as s 5m
vbs bs s -5m
val al s 5m
vbl bl s -5m

* the cell at the X1 and Y0 sizes
xx1 a1 b1 en enb vdd 0 tg wn=7.2 wp=14.4
xy0 a2 b2 en enb vdd 0 tg wn=32.8 wp=65.6
va1 a1 s 5m
vb1 b1 s -5m
va2 a2 s 5m
vb2 b2 s -5m

* off leakage: the switch of a 1 pF node (16 units), gates off, the held
* node h at one end of the range and the other side at the other end
xlk h o 0 vdd vdd 0 tg wn=12.8 wp=25.6
vh h 0 {vdd/2+0.3}
vo o 0 {vdd/2-0.3}

* capacitance of an off switch (wn = 10 um, wp = 20 um): node a, then node b
xcj ca cb 0 vdd vdd 0 tg wn=10 wp=20
vca ca 0 dc {vdd/2} ac 1
vcb cb 0 dc {vdd/2} ac 0

.control
set num_threads=1
dc vx -0.3 0.3 0.005
let rs = 0.01/abs(i(vas))*5e-3
let rl = 0.01/abs(i(val))*5e-3
let r1 = 0.01/abs(i(va1))
let r2 = 0.01/abs(i(va2))
let ron_std_max_kohm_um = vecmax(rs)
let ron_lvt_max_kohm_um = vecmax(rl)
let ron_x1_max_ohm = vecmax(r1)
let ron_y0_max_ohm = vecmax(r2)
let ron_y0_min_ohm = vecmin(r2)
let tau_x1_ns = 2*ron_x1_max_ohm*9*61.6e-15*1e9
let tau_y0_ns = 2*ron_y0_max_ohm*41*61.6e-15*1e9
echo "ron_std_max_kohm_um = $&ron_std_max_kohm_um"
echo "ron_lvt_max_kohm_um = $&ron_lvt_max_kohm_um"
echo "ron_x1_max_ohm = $&ron_x1_max_ohm"
echo "ron_y0_max_ohm = $&ron_y0_max_ohm"
echo "ron_y0_min_ohm = $&ron_y0_min_ohm"
echo "tau_x1_ns = $&tau_x1_ns"
echo "tau_y0_ns = $&tau_y0_ns"
op
let ihi = abs(i(vh))
set ihi = "$&ihi"
let vlo = v(ag) - 0.3
let vhi = v(ag) + 0.3
alter vh dc = $&vlo
alter vo dc = $&vhi
op
let ilo = abs(i(vh))
let ioff_pa = 1e12*max($ihi, ilo)
let droop_uv = 2*ioff_pa*1e-12*1.04e-6/1e-12*1e6
echo "ioff_pa = $&ioff_pa"
echo "droop_uv = $&droop_uv"
ac lin 1 1e6 1e6
let cj_a_ff_um = -imag(i(vca))/(2*pi*1e6)*1e15/10
echo "cj_a_ff_um = $&cj_a_ff_um"
alter vca ac = 0
alter vcb ac = 1
ac lin 1 1e6 1e6
let cj_b_ff_um = -imag(i(vcb))/(2*pi*1e6)*1e15/10
echo "cj_b_ff_um = $&cj_b_ff_um"
.endc
.end
