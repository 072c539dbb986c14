bagdec offset: untrimmed output offset with the input at agnd, transistors
.param vdd=1.8
.param tm=0 bsel=0
.include $ROOT/benches/stimulus.spice

vsig vsig 0 {vdd/2}

.control
set num_threads=1
save v(vout) v(xfix.agnd) v(xfix.p_mux)
tran 2n 15u 0 20n
wrdata offset.dat v(vout) v(xfix.agnd) v(xfix.p_mux)
.endc
.end
