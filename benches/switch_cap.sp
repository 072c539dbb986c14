bagdec tg: capacitance of an off switch at node a, per um of wn and of wp
.param vdd=1.8
.temp 27
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/netlist/tg.spice

vdd vdd 0 {vdd}
vag ag 0 {vdd/2}

* wn, wp: (2, 0.84), (10, 0.84), (10, 10)
x1 n1 ag 0 vdd vdd 0 tg wn=2 wp=0.84
x2 n2 ag 0 vdd vdd 0 tg wn=10 wp=0.84
x3 n3 ag 0 vdd vdd 0 tg wn=10 wp=10
v1 n1 0 dc {vdd/2} ac 1
v2 n2 0 dc {vdd/2} ac 1
v3 n3 0 dc {vdd/2} ac 1

.control
set num_threads=1
ac lin 1 1e6 1e6
let c1 = -imag(i(v1))/(2*pi*1e6)*1e15
let c2 = -imag(i(v2))/(2*pi*1e6)*1e15
let c3 = -imag(i(v3))/(2*pi*1e6)*1e15
let cn_ff_um = (c2 - c1)/8
let cp_ff_um = (c3 - c2)/9.16
let c0_ff = c1 - 2*cn_ff_um - 0.84*cp_ff_um
echo "cn_ff_um = $&cn_ff_um"
echo "cp_ff_um = $&cp_ff_um"
echo "c0_ff = $&c0_ff"
.endc
.end
