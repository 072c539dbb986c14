bagdec offset: untrimmed output offset with the input at agnd, transistors
* The source sits at vdd/2, as agnd's own source does; 25 us, of which the
* last 10 us (whole output periods) are averaged by benches/offset_post.py,
* which prints vos_mv, the magnitude of vout less agnd. With mismatch the
* sign-off draws each sample's devices from its seed.
.param vdd=1.8
.include $ROOT/netlist/phasegen.spice
.include $ROOT/netlist/bagdec.spice
.include $ROOT/benches/fixture.spice
.model phasegen_cosim d_cosim simulation="$ROOT/build/cosim/phasegen_cosim.so"

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vtm tm 0 0
vb0 bsel0 0 0
vb1 bsel1 0 0
vb2 bsel2 0 0
vsig vsig 0 {vdd/2}
xfix vsig tm bsel0 bsel1 bsel2 vout vdd vddb 0 fixture

* start the integrators at agnd: their inputs see only capacitors, so the
* operating point alone leaves them anywhere between the rails
.ic v(xfix.xdut.v1)={vdd/2} v(xfix.xdut.v2)={vdd/2} v(xfix.xdut.vg1)={vdd/2} v(xfix.xdut.vg2)={vdd/2}

.control
set num_threads=1
save v(vout) v(xfix.agnd) v(xfix.p_mux)
tran 2n 25u 0 20n
wrdata offset.dat v(vout) v(xfix.agnd) v(xfix.p_mux)
.endc
.end
