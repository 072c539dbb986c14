* bagdec input branches: the switches of one TSI and of one PCTSC branch.
* The capacitors are in cap_array; a branch reaches its capacitor's two
* plates (top = capm, bottom = metal 3). Phases and their order are in
* rtl/phasegen_pkg.sv; doc/design.md, "Branches", gives the charge of each.
* Switch widths are parameters, scaled with the branch's capacitance for
* equal RC (design review R7); the values are set where the branch is used.

* TSI (positive): tracking, bottom on vin and top on agnd; the top switch
* (te) opens at the instant, the bottom one (tl) a slot later; delivery (d)
* puts the bottom on agnd and the top on the virtual ground.
.subckt tsi top bot vin agnd vg te te_b tl tl_b d d_b vdd vss wn=1 wp=1
xte top agnd te te_b vdd vss tg wn={wn} wp={wp}
xtl bot vin  tl tl_b vdd vss tg wn={wn} wp={wp}
xdb bot agnd d  d_b  vdd vss tg wn={wn} wp={wp}
xdt top vg   d  d_b  vdd vss tg wn={wn} wp={wp}
.ends tsi

* PCTSC (negative): track with the bottom on vin (gv) and the top on agnd
* (f); the top opens at the instant; in the flip slot the bottom goes to
* agnd (gf) while the top floats, which empties the bottom plate's parasitic;
* then the bottom goes to the virtual ground (gd) and the top back to agnd
* (f), delivering +K vin into the virtual ground.
.subckt pctsc top bot vin agnd vg f f_b gv gv_b gf gf_b gd gd_b vdd vss wn=1 wp=1 wnf=1 wpf=0.84
* the top plate's switch is small: its junction is the one parasitic that
* enters the transfer (K/(K + Ct)); the bottom plate's switches are larger,
* so that the tracking RC of the branch equals the TSI branches'
xf  top agnd f  f_b  vdd vss tg wn={wnf} wp={wpf}
xgv bot vin  gv gv_b vdd vss tg wn={wn} wp={wp}
xgf bot agnd gf gf_b vdd vss tg wn={wn} wp={wp}
xgd bot vg   gd gd_b vdd vss tg wn={wn} wp={wp}
.ends pctsc
