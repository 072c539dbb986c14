bagdec notch: rejection at 427.0 kHz against the peak, transistors
* 209 kHz (0.16 Vpp, the input limit at the peak) for four cycles (to
* 19.1 us), then 427.0 kHz alone (0.4 Vpp) to 50 us. Not a two-tone run: 418 kHz,
* next to the notch, is 209 kHz's second harmonic (architecture, sign-off
* layout). Each gain is fitted in its own segment after 10 us (209 kHz) and
* 15 us (427 kHz) of settling; benches/notch_post.py prints notch_rej_db.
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
* the signal generator: 209 kHz stops after four whole cycles (19.139 us,
* at a zero crossing) and 427.0 kHz starts there from zero phase
.param tsw={4/209k}
bpk tp 0 v = {vdd/2} + (time < tsw ? 0.08*sin(2*pi*209k*time) : 0)
bnt vsig tp v = (time >= tsw ? 0.2*sin(2*pi*427k*(time-tsw)) : 0)
xfix vsig tm bsel0 bsel1 bsel2 vout vdd vddb 0 fixture

* start the integrators at agnd: their inputs see only capacitors, so the
* operating point alone leaves them anywhere between the rails
.ic v(xfix.xdut.v1)={vdd/2} v(xfix.xdut.v2)={vdd/2} v(xfix.xdut.vg1)={vdd/2} v(xfix.xdut.vg2)={vdd/2}

.control
set num_threads=1
save v(vsig) v(vout) v(xfix.p_mux)
tran 2n 50u 0 20n
wrdata notch.dat v(vsig) v(vout) v(xfix.p_mux)
.endc
.end
