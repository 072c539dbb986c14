* bagdec output: sample-and-hold with a test-mode select.
* vout tracks V1 (osel = 0) or V2 (osel = 1, test mode with an X branch)
* while mux is high and holds on a 2 pF kit MIM otherwise. In operation mux
* is high in slots 9-15, so V1 and the hold settle together through E and
* the next stage reads a steady sample; in test mode only in slots 12-15,
* after V1 has settled, so a tester reads a steady level (V1 moves inside a
* period when only Y0 switches, because A delivers in O and Y0 in E). The select
* switches are static in operation; the track switch is the last in the
* path, so vout is held however the select is set.
.subckt outsh v1 v2 vout s_osel s_osel_b s_mux s_mux_b vdd vss
* select: V1 when osel = 0 (NMOS gate on osel_b), V2 when osel = 1
xs1 v1 nsel s_osel_b s_osel   vdd vss tg wn=4 wp=8
xs2 v2 nsel s_osel   s_osel_b vdd vss tg wn=4 wp=8
* track: the switch that opens at the end of E, so its channel charge lands
* on the hold capacitor. Its NMOS and PMOS channels are of equal area
* (4 x 0.15 and 1.7 x 0.35 um2), so the two charges, which move in
* opposite directions with the signal, cancel to first order; with
* wp = 2 wn the PMOS's excess gave vout a gain error of 1% (test mode, tt).
* With the select in series, about 5 kOhm at ss_cold near agnd into 2 pF
* of hold and 1 pF of next stage: tau about 15 ns against 260 ns of tracking
xtr nsel vout s_mux s_mux_b vdd vss tg wn=4 wp=1.7
* hold capacitor, 2.0 pF: (31.5 + 0.15)^2 um2 x 2 fF/um2; top plate on
* vout. The charge left by the opening switch moves vout by q/C, 0.5 mV a
* fC here; the balanced switch leaves little of it
xch vout vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
.ends outsh
