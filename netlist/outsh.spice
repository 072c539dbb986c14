* bagdec output sample-and-hold with the test-mode select
.subckt outsh v1 v2 vout s_osel s_osel_b s_mux s_mux_b vdd vss
* select, static: 0.8 kOhm at ss_cold
xs1 v1 nsel s_osel_b s_osel   vdd vss tg wn=16 wp=32
xs2 v2 nsel s_osel   s_osel_b vdd vss tg wn=16 wp=32
* track: 3.7 kOhm at ss_cold, about 10 ns with the hold. A 30 ns hold path
* was a pole-zero pair in OTA1's loop and gave V1 a 50-60 ns tail.
xtr nsel vout s_mux s_mux_b vdd vss tg wn=6 wp=6
* half-size dummy in antiphase takes back the track switch's channel charge
xdm vout vout s_mux_b s_mux vdd vss tg wn=3 wp=3
* hold, 2.0 pF: what the dummy leaves of the track switch's charge scales as 1/C
xch vout vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
.ends outsh
