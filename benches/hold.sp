bagdec hold: held-level error of the output sample-and-hold against level

.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/netlist/tg.spice
.include $ROOT/netlist/phdrv.spice
.include $ROOT/netlist/ota.spice
.include $ROOT/netlist/bias.spice
.include $ROOT/netlist/outsh.spice
.include $ROOT/benches/params.spice

.param tslot={1/15.36meg}
.param wu=5.4
.func wcap(n) {sqrt(n)*(wu+0.15)-0.15}
.func wpf(c) {sqrt(c/2e-15)-0.15}

* one output path at level lv
.subckt holdpath lv agnd pe pl po pm pn vout ns vdd vss
ib vdd ibias 10u
xb ibias vbn vbp vcn vcp vdd vss bias
xa lv vg v1 vbn vbp vcn vcp vdd vss ota
l1 v1 vg 1e9
xd vg v1   sky130_fd_pr__cap_mim_m3_1 w={wcap(nd)}  l={wcap(nd)}
xe vg agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(ne)}  l={wcap(ne)}
xc vg agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(nc)}  l={wcap(nc)}
xx0 vg agnd sky130_fd_pr__cap_mim_m3_1 w={wcap(nx0)} l={wcap(nx0)}
* A as in the loop, with agnd for vg2. Its bottom switch opens on V1 at the
* edge where the hold opens, so it is kept.
xca a_b a_t sky130_fd_pr__cap_mim_m3_1 w={wcap(na)}  l={wcap(na)}
xda pe s_a s_a_b vdd vss phdrv
xdl pl s_l s_l_b vdd vss phdrv
xdd po s_d s_d_b vdd vss phdrv
xate a_t agnd s_a s_a_b vdd vss tg wn={wn_a} wp={wp_a}
xatl a_b v1   s_l s_l_b vdd vss tg wn={wn_a} wp={wp_a}
xadb a_b agnd s_d s_d_b vdd vss tg wn={wn_a} wp={wp_a}
xadt a_t agnd s_d s_d_b vdd vss tg wn={wn_a} wp={wp_a}
* output hold, V1 selected
xdm pm s_mux s_mux_b vdd vss phdrv
xdo vss s_osel s_osel_b vdd vss phdrv
xout v1 agnd vout s_osel s_osel_b s_mux s_mux_b vdd vss outsh
* next stage
xdn pn s_ns s_ns_b vdd vss phdrv
xns vout ns s_ns s_ns_b vdd vss tg wn=1 wp=2
xcns ns vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xcw vout vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
.ends holdpath

vdd vdd 0 {vdd}
vag agnd 0 {vdd/2}
* phases of the table, 1 ns edges, 2 ns after the slot's clock edge
* a_te and c_t (next stage): 9-15; a_tl: 9-15, 0; a_d: 1-7; mux: 9-15, 0
vpe pe 0 pulse(0 {vdd} {9*tslot+2n} 1n 1n {7*tslot-1n} {16*tslot})
vpl pl 0 pulse(0 {vdd} {9*tslot+2n} 1n 1n {8*tslot-1n} {16*tslot})
vpo po 0 pulse(0 {vdd} {1*tslot+2n} 1n 1n {7*tslot-1n} {16*tslot})
vpm pm 0 pulse(0 {vdd} {9*tslot+2n} 1n 1n {8*tslot-1n} {16*tslot})
vl1 l1 0 {vdd/2-0.25}
vl2 l2 0 {vdd/2-0.1}
vl3 l3 0 {vdd/2}
vl4 l4 0 {vdd/2+0.1}
vl5 l5 0 {vdd/2+0.25}
xp1 l1 agnd pe pl po pm pe vout1 ns1 vdd 0 holdpath
xp2 l2 agnd pe pl po pm pe vout2 ns2 vdd 0 holdpath
xp3 l3 agnd pe pl po pm pe vout3 ns3 vdd 0 holdpath
xp4 l4 agnd pe pl po pm pe vout4 ns4 vdd 0 holdpath
xp5 l5 agnd pe pl po pm pe vout5 ns5 vdd 0 holdpath
* the hold alone: the next stage's switch closed throughout
xp6 l2 agnd pe pl po pm vdd vout6 ns6 vdd 0 holdpath
xp7 l4 agnd pe pl po pm vdd vout7 ns7 vdd 0 holdpath

* At the default reltol the gain error moved by up to 0.06% with the time
* step; at 1e-4 it holds within 0.003% from 5 ns to 1 ns.
.options reltol=1e-4

.control
set num_threads=1
save v(vout1) v(vout2) v(vout3) v(vout4) v(vout5) v(vout6) v(vout7) v(ns1) v(ns2) v(ns3) v(ns4) v(ns5) v(ns6) v(ns7)
+ v(xp1.v1) v(xp2.v1) v(xp3.v1) v(xp4.v1) v(xp5.v1) v(xp6.v1) v(xp7.v1) v(pe)
tran 0.5n 3.5u 0 5n
* The third E ends at slot 48 and its hold opens at slot 49 (plus the edge's
* 2 ns): the next stage's sample is read against V1 at 48, the hold's at 49.
let tslot = 1/15.36e6
let tsample = 48*tslot + 2e-9
let topen = 49*tslot + 2e-9
let tread = 52.5*tslot
let bad = 0
foreach k 1 2 3 4 5 6 7
  let ve = 1000
  let vs = 1000
  let vh = 1000
  let vn = 1000
  meas tran ve find v(xp{$k}.v1) at=$&topen
  meas tran vs find v(xp{$k}.v1) at=$&tsample
  meas tran vh find v(vout{$k}) at=$&tread
  meas tran vn find v(ns{$k}) at=$&tread
  if ve > 999
    let bad = 1
  end
  if vs > 999
    let bad = 1
  end
  if vh > 999
    let bad = 1
  end
  if vn > 999
    let bad = 1
  end
  let e{$k} = 1000*(vh - ve)
  let n{$k} = 1000*(vn - vs)
end
if bad = 1
  echo "error: a level was not read"
else
  foreach k 1 2 3 4 5
    let ek = e{$k}
    let nk = n{$k}
    echo "hold_err_{$k}_mv = $&ek"
    echo "ns_err_{$k}_mv = $&nk"
  end
  let g = 100*(e4 - e2)/1000/0.2
  let gn = 100*(n4 - n2)/1000/0.2
  echo "hold_gain_err_pct = $&g"
  echo "ns_gain_err_pct = $&gn"
  let go = 100*(e7 - e6)/1000/0.2
  echo "hold_alone_gain_err_pct = $&go"
end
.endc
.end
