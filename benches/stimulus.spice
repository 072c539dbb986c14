* bagdec whole-circuit benches: the circuit, its supplies and test-mode levels
.include $ROOT/netlist/phasegen.spice
.include $ROOT/netlist/bagdec.spice
.include $ROOT/benches/fixture.spice
.model phasegen_cosim d_cosim simulation="$ROOT/build/cosim/phasegen_cosim.so"

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vtm tm 0 {vdd*tm}
vb0 bsel0 0 {vdd*(bsel-2*floor(bsel/2))}
vb1 bsel1 0 {vdd*(floor(bsel/2)-2*floor(bsel/4))}
vb2 bsel2 0 {vdd*floor(bsel/4)}
xfix vsig tm bsel0 bsel1 bsel2 vout vdd vddb 0 fixture

* integrators start at agnd, because their inputs see only capacitors and the
* operating point alone would leave them anywhere between the rails
.ic v(xfix.xdut.v1)={vdd/2} v(xfix.xdut.v2)={vdd/2} v(xfix.xdut.vg1)={vdd/2} v(xfix.xdut.vg2)={vdd/2}
