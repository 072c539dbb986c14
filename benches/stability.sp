* bagdec stability: loop gain and phase margin of OTA1 and OTA2 in their charge-transfer configurations

.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/netlist/ota.spice
.include $ROOT/netlist/bias.spice
.include $ROOT/netlist/tg.spice
.include $ROOT/netlist/cap_array.spice
.include $ROOT/netlist/branches.spice
.include $ROOT/netlist/outsh.spice
.include $ROOT/benches/params.spice

* slot q of period 0 lies in [a, b)
.func win(q,a,b) {(q >= a && q < b) ? 1 : 0}

* a gate pair held on (1) or off (0)
.subckt gate en en_b vss on=0
ve  en   vss {vdd*on}
veb en_b vss {vdd*(1-on)}
.ends gate

* the decimator's switched network frozen in slot s; g1, g2 are the OTAs' inverting pins,
* n1, n2 their virtual-ground nets
.subckt frozen g1 n1 g2 n2 v1 v2 agnd vdd vss s=4
.param te={win(s,9,16)} tl={win(s,9,16) || s == 0} dl={win(s,1,8)}
.param to={win(s,1,8)} tol={win(s,1,9)}
* phases of period 0 (rtl/phasegen_pkg.sv, phase_row)
xg_x0_f  s_x0_f  s_x0_f_b  vss gate on={win(s,0,8) || win(s,10,16)}
xg_x0_gv s_x0_gv s_x0_gv_b vss gate on={tol}
xg_x0_gf s_x0_gf s_x0_gf_b vss gate on={s == 9}
xg_x0_gd s_x0_gd s_x0_gd_b vss gate on={win(s,10,16)}
xg_x1_te s_x1_te s_x1_te_b vss gate on={te}
xg_x1_tl s_x1_tl s_x1_tl_b vss gate on={tl}
xg_x1_d  s_x1_d  s_x1_d_b  vss gate on={dl}
xg_x2a_te s_x2a_te s_x2a_te_b vss gate on={to}
xg_x2a_tl s_x2a_tl s_x2a_tl_b vss gate on={tol}
xg_x2a_d  s_x2a_d  s_x2a_d_b  vss gate on=0
xg_x2b_te s_x2b_te s_x2b_te_b vss gate on=0
xg_x2b_tl s_x2b_tl s_x2b_tl_b vss gate on=0
xg_x2b_d  s_x2b_d  s_x2b_d_b  vss gate on={dl}
xg_x3a_te s_x3a_te s_x3a_te_b vss gate on={te}
xg_x3a_tl s_x3a_tl s_x3a_tl_b vss gate on={te}
xg_x3a_d  s_x3a_d  s_x3a_d_b  vss gate on={dl}
xg_x3b_te s_x3b_te s_x3b_te_b vss gate on=0
xg_x3b_tl s_x3b_tl s_x3b_tl_b vss gate on={s == 0}
xg_x3b_d  s_x3b_d  s_x3b_d_b  vss gate on=0
xg_a_te s_a_te s_a_te_b vss gate on={te}
xg_a_tl s_a_tl s_a_tl_b vss gate on={tl}
xg_a_d  s_a_d  s_a_d_b  vss gate on={dl}
xg_c_t  s_c_t  s_c_t_b  vss gate on={te}
xg_c_b  s_c_b  s_c_b_b  vss gate on={tl}
xg_c_g  s_c_g  s_c_g_b  vss gate on={dl}
xg_dm_v s_dm_v s_dm_v_b vss gate on={tl}
xg_dm_g s_dm_g s_dm_g_b vss gate on={dl}
xg_mux  s_mux  s_mux_b  vss gate on={te}
xg_osel s_osel s_osel_b vss gate on=0

* source
vsig vsig vss {vdd/2}
rsrc vsig vin 1k

* capacitor array: D vg1-v1, E vg1-v2, B vg2-v2 wired (netlist/bagdec.spice)
xcap x0_t x0_b x1_t x1_b x2a_t x2a_b x2b_t x2b_b x3a_t x3a_b x3b_t x3b_b
+ y0_t y0_b y1_t y1_b y2a_t y2a_b y2b_t y2b_b y3a_t y3a_b y3b_t y3b_b
+ a_t a_b n2 v2 c_t c_b n1 v1 n1 v2 agnd dm_b vss cap_array

* X set into vg1, Y set into vg2; the Y set keeps the X set's timing
xbx0  x0_t  x0_b  vin agnd n1 s_x0_f s_x0_f_b s_x0_gv s_x0_gv_b
+ s_x0_gf s_x0_gf_b s_x0_gd s_x0_gd_b vdd vss pctsc wnf={wnf_x0} wpf={wpf_x0}
+ wnv={wnv_x0} wpv={wpv_x0} wng={wng_x0} wpg={wpg_x0}
xbx1  x1_t  x1_b  vin agnd n1 s_x1_te s_x1_te_b s_x1_tl s_x1_tl_b
+ s_x1_d s_x1_d_b vdd vss tsi wnt={wnt_x1} wpt={wpt_x1}
+ wnl={wnl_x1} wpl={wpl_x1} wnd={wnd_x1} wpd={wpd_x1}
xbx2a x2a_t x2a_b vin agnd n1 s_x2a_te s_x2a_te_b s_x2a_tl s_x2a_tl_b
+ s_x2a_d s_x2a_d_b vdd vss tsi wnt={wnt_x2a} wpt={wpt_x2a}
+ wnl={wnl_x2a} wpl={wpl_x2a} wnd={wnd_x2a} wpd={wpd_x2a}
xbx2b x2b_t x2b_b vin agnd n1 s_x2b_te s_x2b_te_b s_x2b_tl s_x2b_tl_b
+ s_x2b_d s_x2b_d_b vdd vss tsi wnt={wnt_x2b} wpt={wpt_x2b}
+ wnl={wnl_x2b} wpl={wpl_x2b} wnd={wnd_x2b} wpd={wpd_x2b}
xbx3a x3a_t x3a_b vin agnd n1 s_x3a_te s_x3a_te_b s_x3a_tl s_x3a_tl_b
+ s_x3a_d s_x3a_d_b vdd vss tsi3 wnt={wnt_x3a} wpt={wpt_x3a}
+ wnl={wnl_x3a} wpl={wpl_x3a} wnd={wnd_x3a} wpd={wpd_x3a}
xbx3b x3b_t x3b_b vin agnd n1 s_x3b_te s_x3b_te_b s_x3b_tl s_x3b_tl_b
+ s_x3b_d s_x3b_d_b vdd vss tsi3 wnt={wnt_x3b} wpt={wpt_x3b}
+ wnl={wnl_x3b} wpl={wpl_x3b} wnd={wnd_x3b} wpd={wpd_x3b}
xby0  y0_t  y0_b  vin agnd n2 s_x0_f s_x0_f_b s_x0_gv s_x0_gv_b
+ s_x0_gf s_x0_gf_b s_x0_gd s_x0_gd_b vdd vss pctsc wnf={wnf_y0} wpf={wpf_y0}
+ wnv={wnv_y0} wpv={wpv_y0} wng={wng_y0} wpg={wpg_y0}
xby1  y1_t  y1_b  vin agnd n2 s_x1_te s_x1_te_b s_x1_tl s_x1_tl_b
+ s_x1_d s_x1_d_b vdd vss tsi wnt={wnt_y1} wpt={wpt_y1}
+ wnl={wnl_y1} wpl={wpl_y1} wnd={wnd_y1} wpd={wpd_y1}
xby2a y2a_t y2a_b vin agnd n2 s_x2a_te s_x2a_te_b s_x2a_tl s_x2a_tl_b
+ s_x2a_d s_x2a_d_b vdd vss tsi wnt={wnt_y2a} wpt={wpt_y2a}
+ wnl={wnl_y2a} wpl={wpl_y2a} wnd={wnd_y2a} wpd={wpd_y2a}
xby2b y2b_t y2b_b vin agnd n2 s_x2b_te s_x2b_te_b s_x2b_tl s_x2b_tl_b
+ s_x2b_d s_x2b_d_b vdd vss tsi wnt={wnt_y2b} wpt={wpt_y2b}
+ wnl={wnl_y2b} wpl={wpl_y2b} wnd={wnd_y2b} wpd={wpd_y2b}
xby3a y3a_t y3a_b vin agnd n2 s_x3a_te s_x3a_te_b s_x3a_tl s_x3a_tl_b
+ s_x3a_d s_x3a_d_b vdd vss tsi3 wnt={wnt_y3a} wpt={wpt_y3a}
+ wnl={wnl_y3a} wpl={wpl_y3a} wnd={wnd_y3a} wpd={wpd_y3a}
xby3b y3b_t y3b_b vin agnd n2 s_x3b_te s_x3b_te_b s_x3b_tl s_x3b_tl_b
+ s_x3b_d s_x3b_d_b vdd vss tsi3 wnt={wnt_y3b} wpt={wpt_y3b}
+ wnl={wnl_y3b} wpl={wpl_y3b} wnd={wnd_y3b} wpd={wpd_y3b}

* balance dummy
xdmv dm_b vin  s_dm_v s_dm_v_b vdd vss tg wn={wn_dmv} wp={wp_dmv}
xdmg dm_b agnd s_dm_g s_dm_g_b vdd vss tg wn={wn_dmg} wp={wp_dmg}

* loop: bias, both OTAs with their DC paths, the A and C switches (netlist/loop.spice)
ib vdd ibias 10u
xbias ibias vbn vbp vcn vcp vdd vss bias
xota1 agnd g1 v1 vbn vbp vcn vcp vdd vss ota
xota2 agnd g2 v2 vbn vbp vcn vcp vdd vss ota
l1 v1 n1 1e9
l2 v2 n2 1e9
xate a_t agnd s_a_te s_a_te_b vdd vss tg wn={wn_a} wp={wp_a}
xatl a_b v1   s_a_tl s_a_tl_b vdd vss tg wn={wn_a} wp={wp_a}
xadb a_b agnd s_a_d  s_a_d_b  vdd vss tg wn={wn_a} wp={wp_a}
xadt a_t n2   s_a_d  s_a_d_b  vdd vss tg wn={wn_a} wp={wp_a}
xctt c_t n1   s_c_t  s_c_t_b  vdd vss tg wn={wn_c} wp={wp_c}
xcbb c_b v2   s_c_b  s_c_b_b  vdd vss tg wn={wn_c} wp={wp_c}
xcgt c_t agnd s_c_g  s_c_g_b  vdd vss tg wn={wn_c} wp={wp_c}
xcgb c_b agnd s_c_g  s_c_g_b  vdd vss tg wn={wn_c} wp={wp_c}

* output hold and the next stage (benches/fixture.spice), closed in E with C's top switch
xout v1 v2 vout s_osel s_osel_b s_mux s_mux_b vdd vss outsh
xns vout ns s_c_t s_c_t_b vdd vss tg wn=1 wp=2
xcns ns vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xcw vout vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
.ends frozen

vdd vdd 0 {vdd}
vagnd agnd 0 {vdd/2}

* each copy: injection at OTA1 (vi1, ii1) and at OTA2 (vi2, ii2)
vi1s0 g1s0 n1s0 dc 0 ac 0
ii1s0 0 n1s0 dc 0 ac 0
vi2s0 g2s0 n2s0 dc 0 ac 0
ii2s0 0 n2s0 dc 0 ac 0
xs0 g1s0 n1s0 g2s0 n2s0 o1s0 o2s0 agnd vdd 0 frozen s=0
vi1s4 g1s4 n1s4 dc 0 ac 0
ii1s4 0 n1s4 dc 0 ac 0
vi2s4 g2s4 n2s4 dc 0 ac 0
ii2s4 0 n2s4 dc 0 ac 0
xs4 g1s4 n1s4 g2s4 n2s4 o1s4 o2s4 agnd vdd 0 frozen s=4
vi1s8 g1s8 n1s8 dc 0 ac 0
ii1s8 0 n1s8 dc 0 ac 0
vi2s8 g2s8 n2s8 dc 0 ac 0
ii2s8 0 n2s8 dc 0 ac 0
xs8 g1s8 n1s8 g2s8 n2s8 o1s8 o2s8 agnd vdd 0 frozen s=8
vi1s9 g1s9 n1s9 dc 0 ac 0
ii1s9 0 n1s9 dc 0 ac 0
vi2s9 g2s9 n2s9 dc 0 ac 0
ii2s9 0 n2s9 dc 0 ac 0
xs9 g1s9 n1s9 g2s9 n2s9 o1s9 o2s9 agnd vdd 0 frozen s=9
vi1s12 g1s12 n1s12 dc 0 ac 0
ii1s12 0 n1s12 dc 0 ac 0
vi2s12 g2s12 n2s12 dc 0 ac 0
ii2s12 0 n2s12 dc 0 ac 0
xs12 g1s12 n1s12 g2s12 n2s12 o1s12 o2s12 agnd vdd 0 frozen s=12

.control
set num_threads=1
op
let bad = 0
foreach k s0 s4 s8 s9 s12
  foreach j 1 2
    let dv = v(o{$j}{$k}) - v(agnd)
    echo "op_dv{$j}{$k}_v = $&dv"
    if abs(dv) > 0.05
      echo "error: copy {$k}: OTA{$j} output $&dv V from agnd at the operating point"
      let bad = 1
    end
  end
end
* results are carried in variables, because a let vector lives in its analysis's plot
set missing = 0
if bad = 0
  foreach j 1 2
    * voltage run at OTA j
    foreach k s0 s4 s8 s9 s12
      alter @vi{$j}{$k}[acmag] = 1
      alter @ii{$j}{$k}[acmag] = 0
    end
    ac dec 50 1k 1g
    foreach k s0 s4 s8 s9 s12
      let tv{$k} = -v(n{$j}{$k})/v(g{$j}{$k})
    end
    set vplot = $curplot
    * current run at OTA j
    foreach k s0 s4 s8 s9 s12
      alter @vi{$j}{$k}[acmag] = 0
      alter @ii{$j}{$k}[acmag] = 1
    end
    ac dec 50 1k 1g
    foreach k s0 s4 s8 s9 s12
      let ia = -i(vi{$j}{$k})
      let ti = (1 - ia)/ia
      let tv = {$vplot}.tv{$k}
      let t = (tv*ti - 1)/(tv + ti + 2)
      let tmag = mag(t)
      let tph = 180/pi*cph(t)
      * a failed meas keeps the old value, so start from impossible ones
      let fc = -1
      let ph = 1000
      meas ac fc when tmag=1 fall=1
      meas ac ph find tph at=fc
      let ok = 1
      if fc < 0
        echo "error: copy {$k}: the loop gain of OTA{$j} never falls through 1"
        let ok = 0
      end
      if ph > 999
        echo "error: copy {$k}: no phase at the crossover of OTA{$j}"
        let ok = 0
      end
      if ok = 1
        * phase margin, folded into (-180, 180]
        let pmk = 180 + ph
        let pmk = pmk - 360*floor((pmk + 180)/360)
        set pm{$j}{$k} = "$&pmk"
        echo "fc{$j}{$k}_hz = $&fc"
        echo "pm{$j}{$k}_deg = $&pmk"
      else
        set missing = 1
      end
    end
    * back to no injection at OTA j
    foreach k s0 s4 s8 s9 s12
      alter @ii{$j}{$k}[acmag] = 0
    end
  end
  if $missing = 0
    let pm1 = min($pm1s4, $pm1s12)
    let pm2 = min($pm2s4, $pm2s12)
    let pm1i = min($pm1s0, min($pm1s8, $pm1s9))
    let pm2i = min($pm2s0, min($pm2s8, $pm2s9))
    echo "pm1_deg = $&pm1"
    echo "pm2_deg = $&pm2"
    echo "pm1_idle_deg = $&pm1i"
    echo "pm2_idle_deg = $&pm2i"
  end
end
.endc
.end
