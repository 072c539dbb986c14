* bagdec loop: two integrators at the output rate, T1 biquad with capacitive damping
.subckt loop vg1 v1 vg2 v2 agnd a_t a_b c_t c_b
+ s_a_te s_a_te_b s_a_tl s_a_tl_b s_a_d s_a_d_b
+ s_c_t s_c_t_b s_c_b s_c_b_b s_c_g s_c_g_b ibias vdd vss
+ wna=1 wpa=1 wnc=1 wpc=1
xbias ibias vbn vbp vcn vcp vdd vss bias
* OTAs
xota1 agnd vg1 v1 vbn vbp vcn vcp vdd vss ota
xota2 agnd vg2 v2 vbn vbp vcn vcp vdd vss ota
* A: v1 in E, into vg2 in O
* wide switches (0.8 um a unit, set above), because they are in the loop's settling
xate a_t agnd s_a_te s_a_te_b vdd vss tg wn={wna} wp={wpa}
xatl a_b v1   s_a_tl s_a_tl_b vdd vss tg wn={wna} wp={wpa}
xadb a_b agnd s_a_d  s_a_d_b  vdd vss tg wn={wna} wp={wpa}
xadt a_t vg2  s_a_d  s_a_d_b  vdd vss tg wn={wna} wp={wpa}
* C: v2 to vg1 in E, both plates to agnd in O
xctt c_t vg1  s_c_t  s_c_t_b  vdd vss tg wn={wnc} wp={wpc}
xcbb c_b v2   s_c_b  s_c_b_b  vdd vss tg wn={wnc} wp={wpc}
xcgt c_t agnd s_c_g  s_c_g_b  vdd vss tg wn={wnc} wp={wpc}
xcgb c_b agnd s_c_g  s_c_g_b  vdd vss tg wn={wnc} wp={wpc}
.ends loop
