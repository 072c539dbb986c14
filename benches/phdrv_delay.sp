bagdec phdrv: turn-on and turn-off delays of the phase driver

.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/netlist/tg.spice
.include $ROOT/netlist/phdrv.spice

vdd vdd 0 {vdd}
vdh vdh 0 {vdd}
vdl vdl 0 {vdd}
vag ag 0 {vdd/2}

* the phase: high from 6.55 ns to 66.65 ns (mid-swing), 1 ns edges. It is a
* plain source because a clock through bridges stopped on "Timestep too small".
vph in 0 pulse(0 {vdd} 6.05n 1n 1n 59.1n 130n)

xh in enh enbh vdh 0 phdrv drv=1
xt1 s1 ag enh enbh vdd 0 tg wn=12.3 wp=24.6
xt2 s2 ag enh enbh vdd 0 tg wn=12.3 wp=24.6
rs1 s1 ag 1k
rs2 s2 ag 1k
cwh1 enh 0 20f
cwh2 enbh 0 20f

xl in enl enbl vdl 0 phdrv drv=1
xt3 s3 ag enl enbl vdd 0 tg wn=0.84 wp=1.68
rs3 s3 ag 1k
cwl1 enl 0 20f
cwl2 enbl 0 20f

.control
set num_threads=1
* the maximum step resolves the output edges
tran 10p 140n 0 20p
meas tran tin_r when v(in)='vdd/2' rise=1
meas tran tin_f when v(in)='vdd/2' fall=1
meas tran on_hn when v(enh)='vdd/2' rise=1
meas tran on_hp when v(enbh)='vdd/2' fall=1
meas tran on_ln when v(enl)='vdd/2' rise=1
meas tran on_lp when v(enbl)='vdd/2' fall=1
meas tran off_hn when v(enh)='vdd/2' fall=last
meas tran off_hp when v(enbh)='vdd/2' rise=last
meas tran off_ln when v(enl)='vdd/2' fall=last
meas tran off_lp when v(enbl)='vdd/2' rise=last
meas tran q_heavy integ i(vdh) from=2n to=132n
meas tran i_hi avg i(vdh) from=40n to=60n
meas tran i_lo avg i(vdh) from=110n to=130n
let ton_heavy_ns = (min(on_hn, on_hp) - tin_r)*1e9
let ton_light_ns = (min(on_ln, on_lp) - tin_r)*1e9
let toff_heavy_ns = (max(off_hn, off_hp) - tin_f)*1e9
let toff_light_ns = (max(off_ln, off_lp) - tin_f)*1e9
let bbm_ns = min(ton_heavy_ns, ton_light_ns) - max(toff_heavy_ns, toff_light_ns)
let skew_off_ns = (off_hn - off_hp)*1e9
let skew_on_ns = (on_hn - on_hp)*1e9
let e_cycle_pj = -q_heavy*v(vdh)[0]*1e12
let idle_hi_na = -i_hi*1e9
let idle_lo_na = -i_lo*1e9
echo "toff_heavy_ns = $&toff_heavy_ns"
echo "toff_light_ns = $&toff_light_ns"
echo "ton_heavy_ns = $&ton_heavy_ns"
echo "ton_light_ns = $&ton_light_ns"
echo "bbm_ns = $&bbm_ns"
echo "skew_off_ns = $&skew_off_ns"
echo "skew_on_ns = $&skew_on_ns"
echo "e_cycle_pj = $&e_cycle_pj"
echo "idle_hi_na = $&idle_hi_na"
echo "idle_lo_na = $&idle_lo_na"
.endc
.end
