* bagdec loop: the two-integrator loop at the output rate, a T1 biquad with
* capacitive damping (IIR Switched-Capacitor Decimator Building Blocks with
* Optimum Implementation, section III-B, equation (9-a) with F = 0).
* OTA1 integrates on D (vg1 -> v1), OTA2 on B (vg2 -> v2); E couples v2 into
* vg1 unswitched. D, B, E are wired at the level above (cap_array ports).
* Here: the bias, both OTAs, and the switches of the two switched loop
* capacitors:
*   A samples v1 in E (bottom on v1, top on agnd) and delivers into vg2 in
*     O (non-inverting, delayed);
*   C lies between v2 and vg1 in E and has both plates on agnd in O
*     (inverting, not delayed).
* Switch widths (set at the level above): A and C are in the loop's charge
* transfer, where a switch's resistance adds to the amplifier's settling, and
* their plates' parasitics do not enter their transfer (A's top plate goes
* from agnd to vg2, C's from agnd to vg1), so they are wide: wn = 0.8 um a
* unit, about 2 ns with the capacitor through two switches at ss_cold.
.subckt loop vg1 v1 vg2 v2 agnd a_t a_b c_t c_b
+ s_a_te s_a_te_b s_a_tl s_a_tl_b s_a_d s_a_d_b
+ s_c_t s_c_t_b s_c_b s_c_b_b s_c_g s_c_g_b ibias vdd vss
+ wna=1 wpa=1 wnc=1 wpc=1
xbias ibias vbn vbp vcn vcp vdd vss bias
* both OTAs: non-inverting input on agnd
xota1 agnd vg1 v1 vbn vbp vcn vcp vdd vss ota
xota2 agnd vg2 v2 vbn vbp vcn vcp vdd vss ota
* A
xate a_t agnd s_a_te s_a_te_b vdd vss tg wn={wna} wp={wpa}
xatl a_b v1   s_a_tl s_a_tl_b vdd vss tg wn={wna} wp={wpa}
xadb a_b agnd s_a_d  s_a_d_b  vdd vss tg wn={wna} wp={wpa}
xadt a_t vg2  s_a_d  s_a_d_b  vdd vss tg wn={wna} wp={wpa}
* C
xctt c_t vg1  s_c_t  s_c_t_b  vdd vss tg wn={wnc} wp={wpc}
xcbb c_b v2   s_c_b  s_c_b_b  vdd vss tg wn={wnc} wp={wpc}
xcgt c_t agnd s_c_g  s_c_g_b  vdd vss tg wn={wnc} wp={wpc}
xcgb c_b agnd s_c_g  s_c_g_b  vdd vss tg wn={wnc} wp={wpc}
.ends loop
