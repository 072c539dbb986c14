* bagdec stability: loop gain and phase margin of OTA1 and OTA2 in their charge-transfer configurations
*
* Four configurations, one OTA and one bias block each, built from kit MIM capacitors
* of the unit counts of model/counts.json (one cap_mim_m3_1 a capacitor, sized for its count):
*   1o  OTA1 in O: D out-vg; E vg-V2; X1, X2, X3 vg-agnd
*   1e  OTA1 in E: D out-vg; E, C vg-V2; X0 vg-agnd; A out-agnd; output hold 1 pF + 1.2 pF on out
*   2o  OTA2 in O: B out-vg; A, Y1, Y2, Y3 vg-agnd; C, E out-agnd (vg1 is a virtual ground)
*   2e  OTA2 in E: B out-vg; Y0 vg-agnd; C, E out-agnd
* V2 (OTA2's output, seen by OTA1) is AC-grounded at agnd.
*
* DC: the inverting input sees only capacitors, so each configuration has a DC-only feedback path,
* an inductor from out to vg (a short at DC, open above a few Hz), and the operating point is
* checked: an output more than 50 mV from agnd prints an error line and no pm figure.
*
* Loop gain: Middlebrook's double injection at the inverting input, with the capacitive feedback
* in place. A voltage source vi (vg side to OTA pin side) and a current source ii into vg; two AC
* runs, one with each source:
*   voltage run:  Tv = -v(vg) / v(pin)
*   current run:  Ti = i(vg side) / i(pin side), the two parts of the injected current
*   T = (Tv*Ti - 1) / (Tv + Ti + 2)
* PM = 180 + phase(T) where |T| falls through 1. pm1_deg and pm2_deg are the worse of each OTA's phases.

.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/ota.spice
.include ../netlist/bias.spice

* unit counts (model/counts.json) and the MIM side for n units: 2 fF/um2 on (W + 0.15)(L + 0.15),
* unit W = L = 5.4 um
.param nx0=19 nx1=9 nx2=10 nx3=21 nd=22 nc=27 ne=14
.param ny0=41 ny1=12 ny2=7 ny3=21 na=39 nb=41
.param wu=5.4
.func wcap(n) {sqrt(n)*(wu+0.15)-0.15}
.func wpf(c) {sqrt(c/2e-15)-0.15}

vdd vdd 0 {vdd}
vagnd agnd 0 {vdd/2}
vv2 v2 0 {vdd/2}

* ---- 1o: OTA1 in O
ib1o vdd ib1o 10u
xb1o ib1o vbn1o vbp1o vcn1o vcp1o vdd 0 bias
xa1o agnd g1o o1o vbn1o vbp1o vcn1o vcp1o vdd 0 ota
vi1o g1o n1o dc 0 ac 0
ii1o 0 n1o dc 0 ac 0
l1o o1o n1o 1e9
xd1o  n1o o1o sky130_fd_pr__cap_mim_m3_1 w={wcap(nd)}  l={wcap(nd)}
xe1o  n1o v2  sky130_fd_pr__cap_mim_m3_1 w={wcap(ne)}  l={wcap(ne)}
xx11o n1o agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(nx1)} l={wcap(nx1)}
xx21o n1o agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(nx2)} l={wcap(nx2)}
xx31o n1o agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(nx3)} l={wcap(nx3)}

* ---- 1e: OTA1 in E
ib1e vdd ib1e 10u
xb1e ib1e vbn1e vbp1e vcn1e vcp1e vdd 0 bias
xa1e agnd g1e o1e vbn1e vbp1e vcn1e vcp1e vdd 0 ota
vi1e g1e n1e dc 0 ac 0
ii1e 0 n1e dc 0 ac 0
l1e o1e n1e 1e9
xd1e  n1e o1e sky130_fd_pr__cap_mim_m3_1 w={wcap(nd)}  l={wcap(nd)}
xe1e  n1e v2  sky130_fd_pr__cap_mim_m3_1 w={wcap(ne)}  l={wcap(ne)}
xc1e  n1e v2  sky130_fd_pr__cap_mim_m3_1 w={wcap(nc)}  l={wcap(nc)}
xx01e n1e agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(nx0)} l={wcap(nx0)}
xa_1e o1e agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(na)}  l={wcap(na)}
xh1e  o1e agnd sky130_fd_pr__cap_mim_m3_1 w={wpf(1e-12)} l={wpf(1e-12)}
xn1e  o1e agnd sky130_fd_pr__cap_mim_m3_1 w={wpf(1.2e-12)} l={wpf(1.2e-12)}

* ---- 2o: OTA2 in O
ib2o vdd ib2o 10u
xb2o ib2o vbn2o vbp2o vcn2o vcp2o vdd 0 bias
xa2o agnd g2o o2o vbn2o vbp2o vcn2o vcp2o vdd 0 ota
vi2o g2o n2o dc 0 ac 0
ii2o 0 n2o dc 0 ac 0
l2o o2o n2o 1e9
xb_2o n2o o2o sky130_fd_pr__cap_mim_m3_1 w={wcap(nb)}  l={wcap(nb)}
xa_2o n2o agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(na)}  l={wcap(na)}
xy12o n2o agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(ny1)} l={wcap(ny1)}
xy22o n2o agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(ny2)} l={wcap(ny2)}
xy32o n2o agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(ny3)} l={wcap(ny3)}
xc2o  o2o agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(nc)}  l={wcap(nc)}
xe2o  o2o agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(ne)}  l={wcap(ne)}

* ---- 2e: OTA2 in E
ib2e vdd ib2e 10u
xb2e ib2e vbn2e vbp2e vcn2e vcp2e vdd 0 bias
xa2e agnd g2e o2e vbn2e vbp2e vcn2e vcp2e vdd 0 ota
vi2e g2e n2e dc 0 ac 0
ii2e 0 n2e dc 0 ac 0
l2e o2e n2e 1e9
xb_2e n2e o2e sky130_fd_pr__cap_mim_m3_1 w={wcap(nb)}  l={wcap(nb)}
xy02e n2e agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(ny0)} l={wcap(ny0)}
xc2e  o2e agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(nc)}  l={wcap(nc)}
xe2e  o2e agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(ne)}  l={wcap(ne)}

.control
set num_threads=1
op
let bad = 0
foreach k 1o 1e 2o 2e
  let dv = v(o{$k}) - v(agnd)
  echo "op_dv{$k}_v = $&dv"
  if abs(dv) > 0.05
    echo "error: configuration {$k}: OTA output $&dv V from agnd at the operating point"
    let bad = 1
  end
end
if bad = 0
  * voltage run
  foreach k 1o 1e 2o 2e
    alter @vi{$k}[acmag] = 1
    alter @ii{$k}[acmag] = 0
  end
  ac dec 50 1k 1g
  foreach k 1o 1e 2o 2e
    let tv{$k} = -v(n{$k})/v(g{$k})
  end
  set vplot = $curplot
  * current run
  foreach k 1o 1e 2o 2e
    alter @vi{$k}[acmag] = 0
    alter @ii{$k}[acmag] = 1
  end
  ac dec 50 1k 1g
  let missing = 0
  foreach k 1o 1e 2o 2e
    let ia = -i(vi{$k})
    let ti = (1 - ia)/ia
    let tv = {$vplot}.tv{$k}
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tmag = mag(t)
    let tph = 180/pi*cph(t)
    * a failed meas keeps the old value: start from impossible ones and check
    let fc = -1
    let ph = 1000
    meas ac fc when tmag=1 fall=1
    meas ac ph find tph at=fc
    let ok = 1
    if fc < 0
      echo "error: configuration {$k}: the loop gain never falls through 1"
      let ok = 0
    end
    if ph > 999
      echo "error: configuration {$k}: no phase at the crossover"
      let ok = 0
    end
    if ok = 1
      * phase margin, folded into (-180, 180]
      let pmk = 180 + ph
      let pmk = pmk - 360*floor((pmk + 180)/360)
      let pm{$k} = pmk
      echo "fc{$k}_hz = $&fc"
      echo "pm{$k}_deg = $&pmk"
    else
      let missing = 1
    end
  end
  if missing = 0
    let pm1 = min(pm1o, pm1e)
    let pm2 = min(pm2o, pm2e)
    echo "pm1_deg = $&pm1"
    echo "pm2_deg = $&pm2"
  end
end
.endc
.end
