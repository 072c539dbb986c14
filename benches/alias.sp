bagdec alias: tones in band and between 480 and 960 kHz through the whole decimator, transistors
.param vdd=1.8
.param tm=0 bsel=0
.include $ROOT/benches/stimulus.spice

* the tones in series, agnd's level on the first; the four above 480 kHz
* fold to 298, 253, 209 and 164 kHz
vt1 t1 0 sin({vdd/2} 13m 146k 0 0 0)
vt2 t2 t1 sin(0 9m 380k 0 0 70)
vt3 t3 t2 sin(0 11m 662k 0 0 140)
vt4 t4 t3 sin(0 15m 707k 0 0 210)
vt5 t5 t4 sin(0 12m 751k 0 0 280)
vt6 vsig t5 sin(0 10m 796k 0 0 350)

.control
set num_threads=1
save v(vsig) v(vout) v(xfix.p_mux)
tran 2n 54u 0 20n
wrdata alias.dat v(vsig) v(vout) v(xfix.p_mux)
.endc
.end
