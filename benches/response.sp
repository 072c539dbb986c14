bagdec response: seven tones through the whole decimator, transistors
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
