bagdec offset: untrimmed output offset with the input at agnd, transistors
* The source sits at vdd/2, as agnd's own source does; 15 us, of which the
* whole output periods after 10 us (four) are averaged by
* benches/offset_post.py, which prints vos_mv, the magnitude of vout less
* agnd. The loop decays with a time constant of 2.2 us (pole radius 0.790 an
* input sample), so the start from agnd has fallen by 1e-2 at 10 us; on the
* 16 draws of a 25 us run the mean of those four periods lay within 0.025 mV
* of the mean of the last 10 us (doc/notes.md, "Simulation speed"). With
* mismatch the sign-off draws each sample's devices from its seed.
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
