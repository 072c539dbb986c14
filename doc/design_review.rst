bagdec: cases from the second review of the plan
================================================

Cases found by reading the architecture and the specification, each
checked here against the circuit by the shortest simulation that shows it.
Only cases that held for the plan are entered. The project's table of the
first review (R0 to R11) is docs/review.md.

Case 1: the test-mode output of Y0 is not a DC level
----------------------------------------------------

*Held for the plan.* With only Y0 switching, A still delivers V1 into vg2
in phase O while Y0 delivers in E, so V2 steps up in O and back in E, and
the unswitched damping capacitor E carries that step into V1. V1 is right
(+Y0/A) only at the end of E; in O it sits far from it. An output mux that
passes V1 straight to vout gives a 960 kHz square wave whose mean lies
about 40% below the capacitor ratio, although a bench that samples at the
end of E would not see it.

Shown by: the ideal charge calculation of the RTL's phase table
(``tests/test_design.py::test_test_mode_y0_moves_v1_within_a_period``):
with a DC input v, V1 is 0.415 v in O and 1.051 v = +Y0/A at the end of E.

Fix: vout is a sample-and-hold (``netlist/outsh.spice``). It tracks V1, or
V2 for an X branch, only in slots 12-15, the settled second half of E, and
holds on a 2 pF kit capacitor otherwise. The test-mode bench reads vout
averaged over whole output periods (``benches/testmode.py``), so a square
wave would fail row branch_gain, and it prints ``ripple_pct``, the spread
of vout's slot means as a share of the output step, which the project's
own row ``testmode_dc_level`` in ``signoff/bagdec.toml`` holds to 5% at
most at every branch.
