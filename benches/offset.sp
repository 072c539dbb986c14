bagdec offset: untrimmed output offset with the input at agnd, transistors
* The source sits at vdd/2, as agnd's own source does; 25 us, of which the
* last 10 us (whole output periods) are averaged by benches/offset_post.py,
* which prints vos_mv, the magnitude of vout less agnd. With mismatch the
* sign-off draws each sample's devices from its seed.
.param vdd=1.8
.param tm=0 bsel=0
.include $ROOT/benches/stimulus.spice

vsig vsig 0 {vdd/2}

.control
set num_threads=1
save v(vout) v(xfix.agnd) v(xfix.p_mux)
tran 2n 25u 0 20n
wrdata offset.dat v(vout) v(xfix.agnd) v(xfix.p_mux)
.endc
.end
