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
* select: V1 when osel = 0 (NMOS gate on osel_b), V2 when osel = 1. Static,
* so wide: about 0.8 kOhm at ss_cold
xs1 v1 nsel s_osel_b s_osel   vdd vss tg wn=16 wp=32
xs2 v2 nsel s_osel   s_osel_b vdd vss tg wn=16 wp=32
* track: about 3.7 kOhm at ss_cold near agnd; with the select, 2 pF of hold
* and 0.2 pF of wire that is about 10 ns. A slower hold path (30 ns with
* wn 4) is a pole-zero pair in OTA1's loop in E and gave V1 a 50-60 ns tail
* at ss_cold. Opening at the end of E, the NMOS's electrons fall and the
* PMOS's holes rise with the level, so their signal-dependent parts add on
* the hold; only their constant parts cancel
xtr nsel vout s_mux s_mux_b vdd vss tg wn=6 wp=6
* dummy: half of each track device, shorted on vout and driven in
* antiphase, so it takes back the half of the channel charge that a fast
* edge leaves on the hold, level for level
xdm vout vout s_mux_b s_mux vdd vss tg wn=3 wp=3
* hold capacitor, 2.0 pF: (31.5 + 0.15)^2 um2 x 2 fF/um2; top plate on
* vout. The next stage's switch opens at the same edge and leaves part of
* its own charge here (0.15% of gain at tt, benches/hold.sp); the hold's
* size keeps that small
xch vout vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
.ends outsh
