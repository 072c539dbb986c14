bagdec notch: rejection at 427.0 kHz against the peak, transistors
.param vdd=1.8
.param tm=0 bsel=0
.include $ROOT/benches/stimulus.spice

* the signal generator: 209 kHz stops after four whole cycles (19.139 us,
* at a zero crossing) and 427.0 kHz starts there from zero phase
.param tsw={4/209k}
bpk tp 0 v = {vdd/2} + (time < tsw ? 0.08*sin(2*pi*209k*time) : 0)
bnt vsig tp v = (time >= tsw ? 0.2*sin(2*pi*427k*(time-tsw)) : 0)

.control
set num_threads=1
save v(vsig) v(vout) v(xfix.p_mux)
tran 2n 50u 0 20n
wrdata notch.dat v(vsig) v(vout) v(xfix.p_mux)
.endc
.end
