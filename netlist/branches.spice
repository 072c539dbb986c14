* bagdec input branches: the switches of one TSI and of one PCTSC branch.
* The capacitors are in cap_array; a branch reaches its capacitor's two
* plates (top = capm, bottom = metal 3). Phases and their order are in
* rtl/phasegen_pkg.sv; doc/design.md, "Branches", gives the charge of each.
*
* Widths are set where a branch is used (netlist/bagdec.spice). The two
* tracking switches of a branch set its sampling lag, R_top (K + Ct) +
* R_bottom(vin) (K + Cb), so each has its own width: the top-plate switch
* only ever sees agnd and is mostly nfet (wp at the minimum), the
* bottom-plate one carries the signal and keeps wp = 2 wn. The delivery
* switches settle with the amplifier and have widths of their own.
*
* The top-plate switch is made of equal copies (two in a TSI, three in the
* large TSI, four in a PCTSC) so that every branch's nfet fingers stay
* between 1 and 3 um, one of the kit's width bins. Near threshold, as at agnd at ss_cold, R_on * wn
* differs by up to 2x between bins, and a branch sized in another bin
* lagged 0.7 ns behind the rest at ss_hot.

* TSI (positive): tracking, bottom on vin and top on agnd; the top switch
* (te) opens at the instant, the bottom one (tl) a slot later; delivery (d)
* puts the bottom on agnd and the top on the virtual ground.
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

* PCTSC (negative): track with the bottom on vin (gv) and the top on agnd
* (f); the top opens at the instant; in the flip slot the bottom goes to
* agnd (gf) while the top floats, which empties the bottom plate's parasitic;
* then the bottom goes to the virtual ground (gd) and the top back to agnd
* (f), delivering +K vin K/(K + Ct) into the virtual ground.
.subckt pctsc top bot vin agnd vg f f_b gv gv_b gf gf_b gd gd_b vdd vss
+ wnf=1 wpf=0.84 wnv=1 wpv=2 wng=1 wpg=2
* f is the only device on the floating top plate: its junctions and
* overlaps are part of Ct, which the unit counts allow for
xf1 top agnd f  f_b  vdd vss tg wn={wnf} wp={wpf}
xf2 top agnd f  f_b  vdd vss tg wn={wnf} wp={wpf}
xf3 top agnd f  f_b  vdd vss tg wn={wnf} wp={wpf}
xf4 top agnd f  f_b  vdd vss tg wn={wnf} wp={wpf}
xgv bot vin  gv gv_b vdd vss tg wn={wnv} wp={wpv}
xgf bot agnd gf gf_b vdd vss tg wn={wng} wp={wpg}
xgd bot vg   gd gd_b vdd vss tg wn={wng} wp={wpg}
.ends pctsc
