# bagdec review table

The project's own record of the design review held on the plan before any
circuit existed (findings R0 to R11). Each row names the test or run in
this repository that covers the finding, or says plainly that it is still
open and what will cover it. "CI" means `make test` (pytest, then
`signoff run signoff/bagdec.toml`).

| id | finding, in short | covered by | status |
|---|---|---|---|
| R0 | the reference's scaled values give a 9.96 dB peak | model/design.py rescales for V1 = H(z) with equal V1/V2 swing; tests/test_design.py checks the ratios against the plan's table, the whole counts' ideal figures (208.42 kHz, 10.508 dB, 65.3 dB) and the charge calculation of the RTL's phase table against H(z); row peak_gain in CI | covered |
| R1 | delays counted from the wrong instant, or Y0 delivered in the wrong phase | tests/test_design.py: the ideal charge-conservation calculation of the phase table printed by the RTL gives the counts' H(z) with one input period of flat delay, to 1e-6; rows notch_rej and notch_rej_mc at ss_hot in CI | covered; the model does not yet include each OTA's settling (the model is a later part) |
| R2 | X3, Y3 built as PCTSC | X3, Y3 are TSI pairs on alternate periods (rtl/phasegen_pkg.sv, netlist/bagdec.spice); tests/test_design.py asserts each branch's sign from the phase table; the test-mode bench reads the signs of X3, Y3 on transistors (CI, row branch_gain) | covered |
| R3 | the test-mode comparison by magnitude would hide a PCTSC wired as a TSI | meas/testmode.py compares signed gains; tests/test_meas_testmode.py has known answers of both signs and a sign-flipped PCTSC reading about 200%; the planted fault pctsc_as_tsi (tests/faults/) must fail spec:branch_gain in CI | covered |
| R4 | offset gain of the chosen branches | row offset_mc (16 draws at tt) in CI | partly: the model's DC charge balance that gives the offset gain is not built yet |
| R5 | the flat peak: three tones can't find it | meas/response.py fits G/H over five tones 189-229 kHz; tests/test_meas_response.py: the ideal H(z) gives 208.600 kHz, poles moved 2% give the moved peak within 0.1%, a factor 2 and a swapped sign are caught | covered |
| R6 | .ac and .noise with floating virtual grounds | benches/stability.sp: a DC-only path (inductor) in each configuration and an operating-point check that withholds the figures beyond 50 mV; the phase margin against a transient step's overshoot at ss_cold and ff_hot is in doc/notes.md (OTA section) | covered for stability; the noise bench is not built yet |
| R7 | unequal sampling lags | switches scaled with capacitance for equal RC (netlist/bagdec.spice); the balance dummy; tests/test_design.py checks equal capacitance on vin at both kinds of instant and that nothing reconnects to vin or agnd in the slot before an instant; notch rows at ss_cold in CI | open: the lag spread at ss_cold (<= 0.5 ns) is not measured yet, nor the model's sweep of Y0's lag |
| R8 | standard TGs starved near agnd at ss_cold | benches/tg_ron.sp, the sweep table in doc/notes.md (switch section): low-threshold devices chosen | covered |
| R9 | kT/C sum sets the unit | unit 61.6 fF chosen from the plan's kT/C budget | open: the noise bench (.noise plus kT/C) and the model's kT/C routine are not built yet |
| R10 | CI time | seconds per simulated microsecond and CPU-minutes of the whole run are recorded in doc/notes.md | covered (figures in the notes) |
| R11 | kind models passes rows on a schematic array | signoff/pending keeps cap_array_extracted; README marks those figures "schematic array" | covered until the array is drawn |
