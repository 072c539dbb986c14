bagdec design review table
=========================

The project's record of the reviews held on its design: the review of the
architecture before any circuit existed (R0 to R11), the second review's
cases (S1), the review of the first whole circuit (D1 to D6), the review of
the signed-off design (V1 to V14) and the review of the architecture's
section on power-down, the output strobe, the second band and the drawn
blocks (M1 to M5). Each row gives
the failing case, how severe it was, the fix or the reason for none, and
the test or run that covers it. "CI" is ``make test``: pytest, then
``signoff run`` on each configuration in ``signoff/``. Severity: *high*
means a binding row of the specification fails or can't fail, *medium*
that a row's margin or a measurement's truth is at stake, *low* that only
time or a document is.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R0
     - The reference's scaled capacitor values give V1 = 0.9407 H(z), a 9.96 dB peak, below the 10.0 dB limit.
     - high
     - Ratios rescaled for V1 = H(z) and equal peak swing at V1 and V2 (model/design.py).
     - tests/test_design.py checks the ratios against the architecture's capacitor table and the charge calculation of the RTL's phase table against H(z); rows peak_gain in CI.
   * - R1
     - Delays counted from the wrong instant, or Y0 delivered in O(n+1): peak 231-242 kHz, rejection 4-6 dB.
     - high
     - Every delay counts from the read of V1 at the end of E(n); X0 and Y0 deliver in E(n), the rest in O(n); OTA time constant within a tenth of the phase at ss_hot.
     - tests/test_design.py: the charge calculation of the phase table gives the counts' response to 1e-6 (with Ct on the PCTSC top plates); rows notch_rej and notch_rej_mc at every corner, the project row settling (D6) in CI.
   * - R2
     - X3 and Y3 built as PCTSC: peak 242-252 kHz, rejection 5-6 dB.
     - high
     - X3 and Y3 are pairs of TSI capacitors on alternate periods.
     - tests/test_design.py asserts each branch's sign from the phase table; row branch_gain reads the signs of X3 and Y3 on transistors.
   * - R3
     - A test-mode comparison by magnitude would hide a PCTSC wired as a TSI.
     - high
     - Signed expected gains (meas/testmode.py).
     - tests/test_meas_testmode.py (known answers of both signs, a sign-flipped PCTSC reads about 200%); the planted fault pctsc_as_tsi fails the project row x0_branch_gain (X0's branch alone) in CI.
   * - R4
     - The offset gain of the chosen branches can reach 7.6; at 1 mV of input sigma the 16-draw offset row would fail about two times in three.
     - medium
     - Input pair sized for offset (ota.sch, 0.35 mV a device).
     - Row offset_mc (16 draws at tt) in CI. The model's DC charge balance gives the offset gain, 3.05 at V1 for the committed counts (model bench, offset_gain_v1; tests/test_model.py checks the balance).
   * - R5
     - The flat peak: tones at 100, 209 and 300 kHz can't find it, and a parabola misplaces it.
     - high
     - Five tones 189-229 kHz plus 100 and 300 kHz, a least-squares gain per tone, the peak from a fit.
     - tests/test_meas_response.py: the ideal H(z) gives 208.600 kHz, poles moved 2% give the moved peak within 0.1%, a factor of 2 and a swapped sign are caught.
   * - R6
     - In .ac and .noise the OTA inputs see only capacitors: the operating point floats and the phase margin is false.
     - high
     - A DC-only feedback path in each configuration and an operating-point check that withholds the figures beyond 50 mV.
     - benches/stability.sp (rows stability_ota1, stability_ota2 in CI); the margin against a transient step's overshoot at ss_cold and ff_hot is in the design notes. The noise bench has the same DC path, the operating-point check and `.options sparse`, and checks the solver line in its log.
   * - R7
     - Unequal sampling lags: 1 ns on Y0 alone leaves 57.6 dB, 5 ns 44.1 dB.
     - high
     - Each tracking switch sized from its own on-resistance curve for one lag (D2); the balance dummy keeps vin's load equal at both kinds of instant; no reconnection in the slot before an instant.
     - The project row lag_spread (benches/lag.py, at most 0.5 ns at ss_cold) in CI; tests/test_design.py checks the dummy and the reconnection rule.
   * - R8
     - Standard transmission gates starve near agnd at ss_cold, 1.62 V.
     - high
     - Low-threshold devices in every tg.
     - benches/tg_ron.sp and its table in the design notes; benches/lag.py at ss_cold.
   * - R9
     - kT/C: 25 fF units give 285-403 uVrms in band, over the stretch row.
     - medium
     - Unit of 61.6 fF, chosen from the kT/C budget.
     - The noise bench (.noise plus kT/C, every corner) and model/ktc.py with its known-answer test on one integrator (tests/test_ktc.py). The in-band kT/C is 219-330 uV and the whole estimate 358-490 uV, over the stretch row; one circuit trial and two calculations in the design notes ("Noise estimate"), listed on signoff/pending.
   * - R10
     - CI time: the rows imply 220-400 CPU-minutes at the estimated speed.
     - low
     - A short notch bench, eight parallel test-mode points, faults at their cheapest rows; ngspice's XSPICE trtol at 2; the offset run cut to 15 us. A clean clone of c701c13: 21.6 min wall, 153.6 CPU-minutes (203e35d before the cut: 208.9). With the model, noise, logic and flow benches and three faults, 86b8c89: 30.9 min wall, 171.3 CPU-minutes; with pytest beside the sign-off and `signoff run -j 12`, b9d088b: 29.5 min wall, 196.4 CPU-minutes; 605af95: 30.6 min, 205.3 CPU-minutes (both over the 180 budget). The fault pctsc_as_tsi on X0's branch alone (project row x0_branch_gain) and `-j 8`, 186b05b: 25.9 min wall, 171.9 CPU-minutes.
     - Seconds per simulated microsecond and the CI run's CPU-minutes in the design notes ("Simulation speed").
   * - R11
     - Kind models passes rows simulated on a schematic array with only a note.
     - medium
     - The array drawn, extracted and signed off alone (signoff/cap_array.toml); its layout key in signoff/bagdec.toml.
     - Every row of CI runs on the extracted array; signoff run signoff/cap_array.toml ends SIGNOFF PASS.
   * - S1
     - In test mode with Y0 alone, V1 is a 960 kHz square wave; an output read straight from V1 averages about 40% off +Y0/A.
     - high
     - vout is a sample-and-hold that tracks only in the settled slots 12-15 in test mode.
     - tests/test_design.py::test_test_mode_y0_moves_v1_within_a_period; the project row testmode_dc_level (every branch, tt) in CI.
   * - D1
     - The PCTSC delivers K^2/(K + Ct) but the counts were searched with Ct = 0: 57.1 dB with the estimated Ct, 40-43 dB with one PCTSC's Ct doubled.
     - high
     - The count search takes Ct as extracted (array, route, switch) and puts a trim capacitor on each PCTSC top plate that nulls the notch; the top-plate routes are short and shielded.
     - tests/test_design.py: the counts meet the targets with the extracted Ct and their trims, hold at least 60 dB over the MIM corners, and keep at least 50 dB with the wiring part of Ct at 0.5x and 1.5x; the charge calculation with Ct on the floating top plates gives K_eff; the counts file is the search's output on the committed extraction (CI checks both). Row pctsc_ct of signoff/cap_array.toml; rows notch_rej and notch_rej_mc in CI.
   * - D2
     - Tracking lags at ss_cold: X0 13.0 ns, Y0 11.4 ns, a TSI 6.1-9.1 ns moving with the signal, against a spread of 0.5 ns.
     - high
     - Each tracking switch sized from its own on-resistance curve at ss_cold (2.7 ns top, 1.2 ns bottom), the top switch as equal copies in one width bin.
     - The project row lag_spread (benches/lag.py) at ss_cold in CI: 0.44 ns on the extracted array (``signoff sim signoff/bagdec.toml lag --corner ss_cold``); 8.4 ns before.
   * - D3
     - The output hold's track switch leaves +0.146% of gain at tt: the two channel charges add.
     - medium
     - A half-size dummy switch in antiphase on vout; wider select and track switches. What remained was the next stage's charge (V4).
     - benches/hold.sp and the project row hold_gain (at most 0.25%, every corner) in CI; row branch_gain.
   * - D4
     - The test-mode expectation counted only the capacitors inside cap_array: X0 and Y0 expected about 0.2% too much.
     - medium
     - Ct measured by ngspice on the simulated netlist itself (an AC run with both plates of K driven alike).
     - tests/test_meas_testmode.py (a junction and a trim on the top-plate net, coupling between nets, failures); the test-mode bench prints the Ct it measured (X0 39.7 fF, Y0 183.1 fF at tt, trims included) beside row branch_gain.
   * - D5
     - The stability bench loaded OTA1 with a 1 pF hold and no switches.
     - medium
     - The whole switched network frozen in its charge-transfer slots 4 and 12, both OTAs running, widths generated from the netlist and the counts.
     - Rows stability_ota1 and stability_ota2 at every corner in CI.
   * - D6
     - V1 and V2 still moved by a median 0.09% of their step in the last 40 ns at ss_cold and ss_hot.
     - medium
     - Wider output-hold path; OTA at 1.5 times the current with 1.33 pF of compensation.
     - meas/settling.py and its tests; the project row settling (at most 0.06%, every corner) from the response bench in CI.
   * - V1
     - The count search took 61.6 fF a unit where the extraction has 63.28 fF, and scaled the trims over the MIM corners like units although the kit's edge term moves a small trim more: counts.json claimed 92.75 dB at tt where the calculation with the extracted unit gives 66.0 dB (transistors 67.1 dB).
     - medium
     - The unit from the extraction (63.72 fF on the committed array); every unit and trim at a MIM corner from the kit's ca and dw at its own side (model/mim.py); the model bench with the MIM terms of its corner; the fixed point rerun.
     - tests/test_design.py (the calculation on the extracted array uses the extraction's unit and the kit's edge term at typical and both MIM corners) and tests/test_mim.py; rows notch_rej and notch_rej_mc in CI. Nominal notch at tt: calculation 101.24 dB (the trims' grid), transistors 69.8 dB (``signoff sim signoff/bagdec.toml notch --corner tt --samples 0``); the design notes give both ("Count search").
   * - V2
     - Common centroid on grid indices only: columns with their own row pitch and unequal channels spread the drawn centroids by 7.0 um in y and 2.2 um in x.
     - medium
     - One row pitch for every column, mirror channels equal, the channels under a triangle widened until it balances; the layout script writes every unit's centre.
     - tests/test_array_centroids.py computes each capacitor's centroid from build/layout/unit_centres.txt (within 0.5 um; every one is 0.000 um as drawn); ``signoff run signoff/cap_array.toml`` SIGNOFF PASS in CI with its layout fault caught.
   * - V3
     - Magic reports no coupling between two metal 4 tracks once a vss guard lies between them; a residual of 0.4% of the former 66 fF would reach signal_coupling's 0.25 fF.
     - low
     - No change: the extraction's limit is written beside the row; a metal 5 cover is the fix if a measurement shows coupling.
     - The comment beside signal_coupling in signoff/cap_array.toml.
   * - V4
     - Every branch read about 0.15% high in test mode: hold_gain was 0.159% at tt (converged), the hold alone within 0.03%; the next stage's switch opened on the same edge as the hold, and its charge stayed on vout.
     - medium
     - The hold tracks in slots 9-15 and 0 and opens a slot after the next stage, whose charge flows back to V1; test mode tracks in slot 0. A bottom-plate hold can't remove the next stage's charge (design notes, "Output hold").
     - Project row hold_gain at every corner in CI (bench hold at reltol 1e-4); row branch_gain and x0_branch_gain at tt: branch_err 0.010% to 0.045% (spread of the eight), X0 0.029%, against 0.137% to 0.182% before.
   * - V5
     - Row descriptions and the datasheet's source column did not say what each row simulates (lag_spread said schematic array and runs the extracted one).
     - low
     - The project rows' descriptions and the datasheet's source column name the whole circuit, the frozen network (stability), the input side with table phases (lag, extracted array) or one block with lumped kit capacitors (hold, ota).
     - signoff/bagdec.toml and the datasheet's results table.
   * - V6
     - The OTA's NMOS mirror gives 69% of its input noise power at 100 kHz; the noise attempts scaled only capacitors and load.
     - medium
     - Open: longer mirror and folding devices before the OTA is drawn, every row kept.
     - Its run comes with the OTA's resizing for noise (the OTA bench's input noise at 100 kHz and 1 MHz, and the noise bench before and after).
   * - V7
     - The notes, review table and pending list were stale in places, and "three attempts" at the noise row were one circuit trial and two calculations.
     - low
     - The design notes rewritten: the current sign-off run first, one current list of what is not done, one short note a design failure; superseded run tables cut.
     - The design notes (1198 lines) and signoff/pending, read against the run of 25d3d8e.
   * - V8
     - Files cited other documents by file name, called the architecture by another name, credited a person with what a script did, and named scratch paths of a machine.
     - low
     - Documents cited by title and section; plain words.
     - ``git grep`` for document file names, those words and machine paths finds none in the documents and sources.
   * - V9
     - The response plot computed the model every 10 kHz, so its notch read -30 dB.
     - low
     - The model's curve includes 427.0 kHz and runs to 950 kHz; the plot shows the whole input band with the alias tones. The point at 427.0 kHz showed the model 51 dB below its peak, a fault of the charge model (a TSI's top-plate parasitic dropped when it joined a virtual ground), now mended (design notes, "Model", note 5); it reads 97 dB.
     - doc/response.png, drawn by scripts/datasheet_plots.py from the run of 25d3d8e.
   * - V10
     - The datasheet's input level (0.16 Vpp at the peak) gives 0.54 Vpp at vout, not 0.5.
     - low
     - 0.15 Vpp at the peak frequency for 0.5 Vpp at vout.
     - The datasheet's operating conditions.
   * - V11
     - About 15 bare numbers in the layout script set DRC-relevant geometry without a name or rule.
     - low
     - Named constants, each with the rule it meets.
     - layout/cap_array.tcl; Magic's DRC and the kit's KLayout deck in ``signoff run signoff/cap_array.toml``.
   * - V12
     - The clean-clone CI of one commit took 149.6 to 186.5 CPU-minutes, at or over the budget of 180.
     - low
     - Coverage is kept; the alias row runs at two corners (2.9 CPU-seconds a simulated microsecond, 54 us a run); the hold bench's tighter tolerance adds about 40 CPU-seconds.
     - The clean-clone run of 25d3d8e: 23.2 minutes of wall time, 155.9 CPU-minutes (design notes, "Simulation speed").
   * - V13
     - The count search judged the peak and the notch only: the realised T1 was 2.81 dB low at 751 kHz and 1.14 dB at 660 kHz, and the transistors agreed (2.80 dB at tt).
     - high
     - The search holds T1 to H(z) over the whole input band (within 0.2 dB at typical and 0.3 dB at the MIM corners wherever |H| is within 20 dB of its peak); the alias bench of the project's own on transistors.
     - tests/test_design.py checks the committed counts over the band at typical and both MIM corners (0.176, 0.161, 0.194 dB); the project row alias_err_db (at most 0.5 dB) at tt and ss_cold in CI: 0.150 dB at tt and 0.158 dB at ss_cold on the committed counts, 2.80 dB at tt on the counts of 49ac8c4; tests/test_meas_response.py (known answer, a factor of 2, a tone one sample late, a garbled record).
   * - V14
     - The datasheet omitted the next stage's lvt gate and hold through O, which test mode and the notch need, and credited margins to all slots.
     - low
     - Named; slots 4 and 12.
     - 8210cf5's stability logs; no bench empties the next stage.
   * - M1
     - A power-down current read from i(vdd) includes the ibias source's 10 uA, and the phase generator keeps clocking in power-down if the clock runs.
     - medium
     - ibias fed from its own source and printed apart; the logic held in reset asynchronously; its clock power stated.
     - Open: its run comes with the power-down (row pd_current).
   * - M2
     - Restarting at slot 0 on release moves the output frame by the clocks spent in power-down, so a next stage counting from reset samples unsettled outputs.
     - high
     - An output strobe ostb marks every settled sample; the bench's next stage uses it.
     - Open: its run comes with the output strobe (the logic testbench's frame checks).
   * - M3
     - A wake-up from 5 us of power-down starts from nearly the settled state, and an amplitude fit over one cycle makes the figure depend on the window.
     - medium
     - Start from the rails by .ic; the last held sample more than 1% off a sine fitted to the settled record.
     - Open: its run comes with the power-down (row wake_us at ss_cold).
   * - M4
     - DC rows on a drawn block can't fail on a capacitance-only extraction.
     - medium
     - Each drawn block's own row is one that capacitance moves: the OTA's phase margin with a kit-capacitor load, the bias's start-up time.
     - Open: its runs come with the drawn OTA and bias.
   * - M5
     - The new rows as first planned added about 26 CPU-minutes.
     - low
     - The second band outside CI; power-down and wake-up at the fewest corners.
     - Open: its run comes with those rows (the clean-clone CI time).

S1: the test-mode output of Y0 is not a DC level
------------------------------------------------

*Held for the architecture.* With only Y0 switching, A still delivers V1 into vg2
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
