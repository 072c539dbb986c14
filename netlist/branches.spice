* bagdec input branches: the switches of a TSI and of a PCTSC branch

* TSI, positive
* The top-plate switch is split into equal copies so that every nfet finger
* stays in the kit's 1-3 um width bin. R_on * wn differs by up to 2x between
* bins near threshold, and a branch sized in another bin lagged by 0.7 ns.
.subckt tsi top bot vin agnd vg te te_b tl tl_b d d_b vdd vss
+ wnt=1 wpt=0.84 wnl=1 wpl=2 wnd=1 wpd=2
xte1 top agnd te te_b vdd vss tg wn={wnt} wp={wpt}
xte2 top agnd te te_b vdd vss tg wn={wnt} wp={wpt}
xtl bot vin  tl tl_b vdd vss tg wn={wnl} wp={wpl}
xdb bot agnd d  d_b  vdd vss tg wn={wnd} wp={wpd}
xdt top vg   d  d_b  vdd vss tg wn={wnd} wp={wpd}
.ends tsi

* the same with three copies of the top-plate switch (X3, Y3)
.subckt tsi3 top bot vin agnd vg te te_b tl tl_b d d_b vdd vss
+ wnt=1 wpt=0.84 wnl=1 wpl=2 wnd=1 wpd=2
xte1 top agnd te te_b vdd vss tg wn={wnt} wp={wpt}
xte2 top agnd te te_b vdd vss tg wn={wnt} wp={wpt}
xte3 top agnd te te_b vdd vss tg wn={wnt} wp={wpt}
xtl bot vin  tl tl_b vdd vss tg wn={wnl} wp={wpl}
xdb bot agnd d  d_b  vdd vss tg wn={wnd} wp={wpd}
xdt top vg   d  d_b  vdd vss tg wn={wnd} wp={wpd}
.ends tsi3

* PCTSC, negative
.subckt pctsc top bot vin agnd vg f f_b gv gv_b gf gf_b gd gd_b vdd vss
+ wnf=1 wpf=0.84 wnv=1 wpv=2 wng=1 wpg=2
* f is the only device on the floating top plate, so its junctions count in Ct
xf1 top agnd f  f_b  vdd vss tg wn={wnf} wp={wpf}
xf2 top agnd f  f_b  vdd vss tg wn={wnf} wp={wpf}
xf3 top agnd f  f_b  vdd vss tg wn={wnf} wp={wpf}
xf4 top agnd f  f_b  vdd vss tg wn={wnf} wp={wpf}
xgv bot vin  gv gv_b vdd vss tg wn={wnv} wp={wpv}
xgf bot agnd gf gf_b vdd vss tg wn={wng} wp={wpg}
xgd bot vg   gd gd_b vdd vss tg wn={wng} wp={wpg}
.ends pctsc
