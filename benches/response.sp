bagdec response: seven tones through the whole decimator, transistors
* The specification's benches: tones through a 1 kOhm source, 1 ns clock
* edges, each stage loaded by the next (benches/fixture.spice).
* Tones 100, 189, 199, 209, 219, 229, 300 kHz, 16 mV each, phases chosen so
* that the sum stays within 0.16 Vpp (0.157 V over its whole 1 ms period),
* so the peak tone meets the input limit of the design review's R5. 20 us
* to settle (the loop decays by 1e-4 in 21 us), 50 us measured.
* benches/response_post.py reads resp.dat: the held output once an output
* period, the source, the output track phase and the supply current; it
* prints peak_freq_khz, peak_gain_db, resp_err_db and power_mw. From
* settle.dat (V1, V2 and two phases that end E and O) it prints the
* settling of V1 and V2 at the end of each phase, settle_*_pct.
.param vdd=1.8
.param tm=0 bsel=0
.include $ROOT/benches/stimulus.spice

* the tones in series, agnd's level on the first
vt1 t1 0 sin({vdd/2} 16m 100k 0 0 21)
vt2 t2 t1 sin(0 16m 189k 0 0 327)
vt3 t3 t2 sin(0 16m 199k 0 0 222)
vt4 t4 t3 sin(0 16m 209k 0 0 70)
vt5 t5 t4 sin(0 16m 219k 0 0 125)
vt6 t6 t5 sin(0 16m 229k 0 0 208)
vt7 vsig t6 sin(0 16m 300k 0 0 235)

.control
set num_threads=1
save v(vsig) v(vout) v(xfix.p_mux) i(vdd) v(xfix.xdut.v1) v(xfix.xdut.v2) v(xfix.p_c_t) v(xfix.p_a_d)
tran 2n 71u 0 20n
wrdata resp.dat v(vsig) v(vout) v(xfix.p_mux) i(vdd)
wrdata settle.dat v(xfix.xdut.v1) v(xfix.xdut.v2) v(xfix.p_c_t) v(xfix.p_a_d)
.endc
.end
