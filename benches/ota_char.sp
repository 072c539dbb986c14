* bagdec ota characterisation: DC gain, unity-gain frequency, swing, current, settling, offset

.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/netlist/ota.spice
.include $ROOT/netlist/bias.spice
.include $ROOT/benches/params.spice
* fixed seed for the mismatch draws of an _mm library
.options seed=1

.param wu=5.4
.func wcap(n) {sqrt(n)*(wu+0.15)-0.15}
.func wpf(c) {sqrt(c/2e-15)-0.15}
* output steps: small, large
.param dso=0.01 dlo=0.45

vdd vdd 0 {vdd}
vagnd agnd 0 {vdd/2}

* ---- 1. open loop, 5 pF load
* A DC servo (es, rs, cs) holds out at agnd + vt through 1e12 Ohm on inn,
* which 1 uF grounds for AC.
vddd vddd 0 {vdd}
vddb vddb 0 {vdd}
ibd vddb ibd 10u
xbd ibd vbn vbp vcn vcp vddb 0 bias
vinp inp agnd dc 0 ac 1
xdut inp inn out vbn vbp vcn vcp vddd 0 ota
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
vt vt agnd 0
es s agnd out vt 1
rs s inn 1e12
cs inn 0 1u

* ---- 2. the four transfer configurations, with step sources
* A 10 mV step at 0.1 us, then 0.45 V up at 1.1 us and back at 2.1 us. The DC
* paths are inductors.
ibs vdd ibs 10u
xbs ibs vbns vbps vcns vcps vdd 0 bias
vs1o s1o 0 pwl(0 {vdd/2} 100n {vdd/2} 101n {vdd/2-dso*nd/nx3} 1100n {vdd/2-dso*nd/nx3}
+ 1101n {vdd/2-dlo*nd/nx3} 2100n {vdd/2-dlo*nd/nx3} 2101n {vdd/2})
vs1e s1e 0 pwl(0 {vdd/2} 100n {vdd/2} 101n {vdd/2-dso*nd/(ne+nc)} 1100n {vdd/2-dso*nd/(ne+nc)}
+ 1101n {vdd/2-dlo*nd/(ne+nc)} 2100n {vdd/2-dlo*nd/(ne+nc)} 2101n {vdd/2})
vs2o s2o 0 pwl(0 {vdd/2} 100n {vdd/2} 101n {vdd/2-dso*nb/na} 1100n {vdd/2-dso*nb/na}
+ 1101n {vdd/2-dlo*nb/na} 2100n {vdd/2-dlo*nb/na} 2101n {vdd/2})
vs2e s2e 0 pwl(0 {vdd/2} 100n {vdd/2} 101n {vdd/2-dso*nb/ny0} 1100n {vdd/2-dso*nb/ny0}
+ 1101n {vdd/2-dlo*nb/ny0} 2100n {vdd/2-dlo*nb/ny0} 2101n {vdd/2})
* OTA1 in O: step on X3
xa1o agnd n1o o1o vbns vbps vcns vcps vdd 0 ota
l1o o1o n1o 1e9
xd1o  n1o o1o sky130_fd_pr__cap_mim_m3_1 w={wcap(nd)}  l={wcap(nd)}
xe1o  n1o agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(ne)}  l={wcap(ne)}
xx11o n1o agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(nx1)} l={wcap(nx1)}
xx21o n1o agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(nx2)} l={wcap(nx2)}
xx31o n1o s1o  sky130_fd_pr__cap_mim_m3_1 w={wcap(nx3)} l={wcap(nx3)}
* OTA1 in E: step on V2 (E and C)
xa1e agnd n1e o1e vbns vbps vcns vcps vdd 0 ota
l1e o1e n1e 1e9
xd1e  n1e o1e sky130_fd_pr__cap_mim_m3_1 w={wcap(nd)}  l={wcap(nd)}
xe1e  n1e s1e sky130_fd_pr__cap_mim_m3_1 w={wcap(ne)}  l={wcap(ne)}
xc1e  n1e s1e sky130_fd_pr__cap_mim_m3_1 w={wcap(nc)}  l={wcap(nc)}
xx01e n1e agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(nx0)} l={wcap(nx0)}
xa_1e o1e agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(na)}  l={wcap(na)}
xh1e  o1e agnd sky130_fd_pr__cap_mim_m3_1 w={wpf(2.2e-12)} l={wpf(2.2e-12)}
xn1e  o1e agnd sky130_fd_pr__cap_mim_m3_1 w={wpf(1e-12)} l={wpf(1e-12)}
* OTA2 in O: step on A
ibs2 vdd ibs2 10u
xbs2 ibs2 vbns2 vbps2 vcns2 vcps2 vdd 0 bias
xa2o agnd n2o o2o vbns2 vbps2 vcns2 vcps2 vdd 0 ota
l2o o2o n2o 1e9
xb_2o n2o o2o sky130_fd_pr__cap_mim_m3_1 w={wcap(nb)}  l={wcap(nb)}
xa_2o n2o s2o  sky130_fd_pr__cap_mim_m3_1 w={wcap(na)}  l={wcap(na)}
xy12o n2o agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(ny1)} l={wcap(ny1)}
xy22o n2o agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(ny2)} l={wcap(ny2)}
xy32o n2o agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(ny3)} l={wcap(ny3)}
xc2o  o2o agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(nc)}  l={wcap(nc)}
xe2o  o2o agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(ne)}  l={wcap(ne)}
* OTA2 in E: step on Y0
xa2e agnd n2e o2e vbns2 vbps2 vcns2 vcps2 vdd 0 ota
l2e o2e n2e 1e9
xb_2e n2e o2e sky130_fd_pr__cap_mim_m3_1 w={wcap(nb)}  l={wcap(nb)}
xy02e n2e s2e  sky130_fd_pr__cap_mim_m3_1 w={wcap(ny0)} l={wcap(ny0)}
xc2e  o2e agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(nc)}  l={wcap(nc)}
xe2e  o2e agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(ne)}  l={wcap(ne)}

* ---- 3. offset, 32 unity-gain buffers
* 5 pF on each keeps it stable at unity gain
ibo vdd ibo 10u
xbo ibo vbno vbpo vcno vcpo vdd 0 bias
xo0 agnd b0 b0 vbno vbpo vcno vcpo vdd 0 ota
xco0 b0 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo1 agnd b1 b1 vbno vbpo vcno vcpo vdd 0 ota
xco1 b1 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo2 agnd b2 b2 vbno vbpo vcno vcpo vdd 0 ota
xco2 b2 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo3 agnd b3 b3 vbno vbpo vcno vcpo vdd 0 ota
xco3 b3 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo4 agnd b4 b4 vbno vbpo vcno vcpo vdd 0 ota
xco4 b4 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo5 agnd b5 b5 vbno vbpo vcno vcpo vdd 0 ota
xco5 b5 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo6 agnd b6 b6 vbno vbpo vcno vcpo vdd 0 ota
xco6 b6 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo7 agnd b7 b7 vbno vbpo vcno vcpo vdd 0 ota
xco7 b7 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo8 agnd b8 b8 vbno vbpo vcno vcpo vdd 0 ota
xco8 b8 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo9 agnd b9 b9 vbno vbpo vcno vcpo vdd 0 ota
xco9 b9 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo10 agnd b10 b10 vbno vbpo vcno vcpo vdd 0 ota
xco10 b10 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo11 agnd b11 b11 vbno vbpo vcno vcpo vdd 0 ota
xco11 b11 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo12 agnd b12 b12 vbno vbpo vcno vcpo vdd 0 ota
xco12 b12 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo13 agnd b13 b13 vbno vbpo vcno vcpo vdd 0 ota
xco13 b13 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo14 agnd b14 b14 vbno vbpo vcno vcpo vdd 0 ota
xco14 b14 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo15 agnd b15 b15 vbno vbpo vcno vcpo vdd 0 ota
xco15 b15 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo16 agnd b16 b16 vbno vbpo vcno vcpo vdd 0 ota
xco16 b16 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo17 agnd b17 b17 vbno vbpo vcno vcpo vdd 0 ota
xco17 b17 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo18 agnd b18 b18 vbno vbpo vcno vcpo vdd 0 ota
xco18 b18 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo19 agnd b19 b19 vbno vbpo vcno vcpo vdd 0 ota
xco19 b19 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo20 agnd b20 b20 vbno vbpo vcno vcpo vdd 0 ota
xco20 b20 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo21 agnd b21 b21 vbno vbpo vcno vcpo vdd 0 ota
xco21 b21 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo22 agnd b22 b22 vbno vbpo vcno vcpo vdd 0 ota
xco22 b22 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo23 agnd b23 b23 vbno vbpo vcno vcpo vdd 0 ota
xco23 b23 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo24 agnd b24 b24 vbno vbpo vcno vcpo vdd 0 ota
xco24 b24 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo25 agnd b25 b25 vbno vbpo vcno vcpo vdd 0 ota
xco25 b25 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo26 agnd b26 b26 vbno vbpo vcno vcpo vdd 0 ota
xco26 b26 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo27 agnd b27 b27 vbno vbpo vcno vcpo vdd 0 ota
xco27 b27 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo28 agnd b28 b28 vbno vbpo vcno vcpo vdd 0 ota
xco28 b28 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo29 agnd b29 b29 vbno vbpo vcno vcpo vdd 0 ota
xco29 b29 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo30 agnd b30 b30 vbno vbpo vcno vcpo vdd 0 ota
xco30 b30 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}
xo31 agnd b31 b31 vbno vbpo vcno vcpo vdd 0 ota
xco31 b31 0 sky130_fd_pr__cap_mim_m3_1 w={wpf(5e-12)} l={wpf(5e-12)}

.control
set num_threads=1
* ---- operating point
op
let idd_ota = -i(vddd)*1e6
let idd_bias = -i(vddb)*1e6
let tail_vds = v(xdut.t)
echo "idd_ota_ua = $&idd_ota"
echo "idd_bias_ua = $&idd_bias"
echo "tail_vds_v = $&tail_vds"
let satmin = 10
set satdev = none
foreach d xm1 xm2
  let mg = abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if mg < satmin
    let satmin = mg
    set satdev = ota.{$d}
  end
end
foreach d xm0 xm7 xm8 xm9 xm10
  let mg = abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
  if mg < satmin
    let satmin = mg
    set satdev = ota.{$d}
  end
end
foreach d xm3 xm4 xm5 xm6
  let mg = abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
  if mg < satmin
    let satmin = mg
    set satdev = ota.{$d}
  end
end
echo "satmin_ota_v = $&satmin"
echo "satmin_ota_dev: $satdev"
let satmin = 10
* bias: all but the devices meant to work below saturation (MRB, MS1B, MS2B, MPT, MNB)
foreach d xmrt xms1t xms2t xmn6 xmn6c xmnt
  let mg = abs(@m.xbd.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbd.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
  if mg < satmin
    let satmin = mg
    set satdev = bias.{$d}
  end
end
foreach d xmp1 xmp1c xmpb xmp7 xmp7c xmp6 xmp6c
  let mg = abs(@m.xbd.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbd.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
  if mg < satmin
    let satmin = mg
    set satdev = bias.{$d}
  end
end
echo "satmin_bias_v = $&satmin"
echo "satmin_bias_dev: $satdev"
* offset of the 32 buffers
let vos = vector(32)
let k = 0
while k < 32
  let vos[k] = v(b{$&k}) - v(agnd)
  let k = k + 1
end
let vosm = mean(vos)*1e3
let voss = sqrt(mean((vos - mean(vos))^2)*32/31)*1e3
echo "vos_mean_mv = $&vosm"
echo "vos_sigma_mv = $&voss"

* ---- open-loop AC at out = agnd
ac dec 20 1 1g
let g = vdb(out)
let gph = 180/pi*cph(v(out))
meas ac gain_db find g at=1
let ugf = -1
meas ac ugf when g=0 fall=1
if ugf < 0
  echo "error: open loop: no unity-gain frequency"
end
meas ac phu find gph at=ugf
let ugf_mhz = ugf/1e6
let olpm = 180 + phu
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "olpm_deg = $&olpm"

* ---- gain at agnd -+ 0.45 V, swing with gain >= 62 dB
alter vt dc = -0.45
ac lin 1 1 1
let g = vdb(out)
let gain_lo = g
echo "gain_lo_db = $&gain_lo"
alter vt dc = 0.45
ac lin 1 1 1
let g = vdb(out)
let gain_hi = g
echo "gain_hi_db = $&gain_hi"
* loop counters are shell variables, because each ac makes a new plot
set swhi = 0
set nn = 0
while $nn < 21
  let x = 0.40 + 0.01*$nn
  set xv = "$&x"
  alter vt dc = $xv
  ac lin 1 1 1
  let g = vdb(out)
  if g < 62
    break
  end
  set swhi = $xv
  let nn1 = $nn + 1
  set nn = "$&nn1"
end
set swlo = 0
set nn = 0
while $nn < 21
  let x = 0.40 + 0.01*$nn
  set xv = "$&x"
  alter vt dc = -$xv
  ac lin 1 1 1
  let g = vdb(out)
  if g < 62
    break
  end
  set swlo = $xv
  let nn1 = $nn + 1
  set nn = "$&nn1"
end
echo "swing_lo_v = $swlo"
echo "swing_hi_v = $swhi"
alter vt dc = 0

* ---- steps in the four configurations
* tau: last crossing of 0.05 % of the step, over ln(2000), slewing included
save v(o1o) v(o1e) v(o2o) v(o2e)
tran 0.5n 3.2u
let taumax = 0
foreach k 1o 1e 2o 2e
  let vo = v(o{$k})
  meas tran v0 avg vo from=80n to=100n
  meas tran vs find vo at=1090n
  meas tran vl find vo at=2090n
  meas tran vb find vo at=3090n
  meas tran pks max vo from=101n to=1090n
  let os = 100*(pks - vs)/(vs - v0)
  let thr = 0.0005*abs(vl - vs)
  let e = abs(vo - vl)
  * a failed meas keeps the old value, so start from an impossible one
  let tu = -1
  let td = -1
  meas tran tu when e=thr cross=LAST from=1101n to=2090n
  let e = abs(vo - vb)
  meas tran td when e=thr cross=LAST from=2101n to=3090n
  if tu < 0
    echo "error: configuration {$k}: no settling time (up)"
  end
  if td < 0
    echo "error: configuration {$k}: no settling time (down)"
  end
  let tau_up = (tu - 1101n)/ln(2000)*1e9
  let tau_dn = (td - 2101n)/ln(2000)*1e9
  echo "os{$k}_pct = $&os"
  echo "tau{$k}_up_ns = $&tau_up"
  echo "tau{$k}_dn_ns = $&tau_dn"
  if tau_up > taumax
    let taumax = tau_up
  end
  if tau_dn > taumax
    let taumax = tau_dn
  end
end
echo "tau_max_ns = $&taumax"
.endc
.end
