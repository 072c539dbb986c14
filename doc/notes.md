# bagdec design notes

Design failures with their cause and fix, the figures of each block with
the run that made them, and what was not run. Every figure is from ngspice
45. The whole circuit's figures in the first section come from the
transistor schematics of every analog block with the capacitor array as
drawn and extracted (Magic, capacitance only), except where a line says
"schematic array"; the block sections say which netlist their figures come
from. Sections: the whole circuit (integration and simulation speed), the
OTA and bias, the switch, phase driver and capacitor array schematic, the
phase generator in d_cosim and the measurement code, the capacitor array
layout, the output sample-and-hold, settling, the crossings, and the input
branches.

## Whole circuit

### Sign-off run

Runs of the whole circuit (every analog block as transistors, the phase
generator's RTL in d_cosim, the capacitor array as a schematic with
estimated wire loads), by the sign-off's own simulation of one bench at a
time, `signoff sim signoff/bagdec.toml BENCH --corner C` (nominal devices
with `--samples 0`, else with the row's mismatch draws), on the design as
committed:

| bench, corner | figures |
|---|---|
| response, tt | peak 208.68 kHz, 10.462 dB; resp_err 0.147 dB; power 0.584 mW |
| response, ss_cold | peak 208.03 kHz, 10.424 dB; resp_err 0.220 dB; power 0.512 mW |
| response, ss_hot | peak 208.62 kHz, 10.460 dB; resp_err 0.166 dB; power 0.527 mW |
| response, ff_hot | peak 208.91 kHz, 10.472 dB; resp_err 0.129 dB; power 0.781 mW |
| notch, nominal and 8 draws: tt | 59.1 dB; draws 57.5 to 60.1 dB |
| notch, ss_cold | 50.8 dB; draws 42.3 to 57.2 dB |
| notch, ss_hot | 53.5 dB; draws 50.9 to 54.6 dB |
| notch, ff_hot | 57.5 dB; draws 56.5 to 58.6 dB |
| offset, tt, 16 draws | 0.34 to 5.68 mV (sigma 1.46 mV) |
| testmode, tt, branches 0-7 | branch_err 0.19% to 0.35% (worst X1); ripple 0.22% to 2.2% of the step (worst Y2) |
| stability, tt / ss_cold / ss_hot / ff_hot | pm1 65.0 / 67.5 / 69.0 / 63.8 deg, pm2 73.2 / 74.9 / 75.9 / 72.4 deg |

The whole `signoff run signoff/bagdec.toml` of `.ci/run`, from a clean clone
of the committed design with an empty HOME (8 cores), gave the same figures
to the last digit printed and ended SIGNOFF OPEN: every row met but those on
signoff/pending (the model, logic and flow rows, whose benches are not built
yet), the planted fault pctsc_as_tsi caught by spec:branch_gain.

The first whole `signoff run signoff/bagdec.toml` (8 cores), on the design
before its last two changes (the output's track window from slot 9 in
operation, and wider A and C switches), ended SIGNOFF FAIL on four items,
each mended since: peak_freq at ss_cold, 202.6 kHz (failure 10 below); the
stability rows at three corners, whose deck set its own temperature
(failure 11); and a goal on a figure that goals can't name (failure 12).
Its other figures: response at ff_hot 208.56 kHz, 10.479 dB, resp_err
0.145 dB, power 0.779 mW; notch nominal 58.5 (tt), 55.6 (ss_cold), 57.8
(ss_hot), 57.9 dB (ff_hot), the 32 draws 42.9 to 66.7 dB (worst at
ss_cold); offset over 16 draws at tt 0.03 to 4.8 mV; the planted fault
pctsc_as_tsi was caught by spec:branch_gain.

### Design failures met, cause and fix

1. **Kit models without ngspice's HSPICE compatibility.** A plain
   `ngspice -b` of the whole deck stopped with "Fatal: Pclm = -0.0026 is
   not positive" on an nfet_01v8_lvt of the TGs. Cause: without
   `set ngbehavior=hsa` the kit's scale and binning are not applied. Fix:
   every run outside the sign-off has a .spiceinit with `set
   ngbehavior=hsa`, `set ng_nomodcheck`, `set num_threads=1` in its run
   folder (the sign-off's runs have one).
2. **KLU slower than SPARSE here.** With `.options klu` a 3 us run of the
   whole circuit had not finished after 10 minutes; SPARSE 1.3 did it in
   about a minute. The decks keep ngspice's default (SPARSE).
3. **The largest time step was the print step.** `tran 2n T` caps ngspice's
   step at 2 ns; the decks give `tran 2n T 0 20n` (the clock edges still set
   the small steps): 3730 against 5900 time points in 6 us, run time down
   by a third (tt, an early whole-circuit run in /tmp).
4. **The first phase driver made the whole circuit six times slower.** With
   the first phdrv (18 MOS, a four-inverter delay line) the whole circuit
   took about 9.5 s a simulated microsecond, with a two-inverter stand-in
   about 1.1 s. Cause: 49 drivers x 18 devices were 88% of the circuit's
   MOS and each kit MOS adds matrix rows. Fix: phdrv redesigned with 7 MOS
   (switch section below): its array costs 0.27 of the old one.
5. **Switch sizing against the PCTSC's parasitic.** The first equal-RC rule
   (wn 0.8 um a unit, 2 ns at ss_cold) gave the PCTSC's top-plate switch
   15 fF (X0) and 33 fF (Y0) of junction; with the top plate's wiring that
   is 3.4% and 2.8% of X0 and Y0, which the PCTSC's transfer
   K^2/(K + Ct) loses, and the design calculation puts the notch at 51 dB
   instead of 65 dB with it. Fix: TSI switches at 0.2 um a unit (8 ns at
   ss_cold, the same lag for every branch), and in the PCTSC a small
   top-plate switch with larger bottom-plate switches, so that the branch's
   RC is the TSIs' (design document). Ct is now 27 fF (2.3%) on X0 and
   44 fF (1.7%) on Y0, mostly the estimated wiring.
6. **The integrators started anywhere.** The virtual grounds see only
   capacitors, so the operating point ("dynamic gmin stepping failed", then
   true gmin stepping) left V1 and V2 up to 1.7 V from agnd, and the test
   mode's level before its step had not settled at 23 us (0.7 mV still
   moving). Fix: `.ic` of v1, v2, vg1, vg2 at agnd in every deck; the level
   then settles within about 10 us (tt).
7. **The output switch's charge made a 1% gain error.** In test mode every
   branch read 0.8% to 1.0% high at tt, X and Y sets alike. V2 itself had the
   right slope (0.33315 against X1/C = 0.33333, a run at four DC levels);
   vout did not: the track switch of the output sample-and-hold, opening at
   the end of E with wp = 2 wn and the PMOS at L 0.35, left a charge that
   grows with the signal. Fix: NMOS and PMOS channels of equal area
   (4 x 0.15 and 1.7 x 0.35 um2) and a 2 pF hold capacitor: the errors fell
   to 0.17% to 0.28% (testmode at tt).
8. **The post scripts could not import the measurement code.** A script run
   as `python3 benches/x.py` from the project's root has benches/ on its
   path, not the root. Fix: each post script puts the root on its path.
9. **The plan's output read V1 straight.** In test mode with only Y0
   switching, V1 is a 960 kHz square wave (doc/design_review.rst, case 1).
   Fix: the output is a sample-and-hold that tracks in the settled second
   half of E; the test-mode bench averages vout over whole periods and
   prints ripple_pct, which a row of the project's own configuration holds
   to 5%.
10. **The peak fell to 202.6 kHz at ss_cold.** The seven tones' gains
    scattered by up to 0.26 dB from tone to tone, and the held output
    carried a 1.4 mV rms residual beside the tones (tt: 0.05 mV). V1 and V2
    were still settling when the output's track switch opened at slot 12:
    the hold (2 pF and the next stage's 1 pF) kicked V1 by 9 mV with 260 ns
    left, and the loop's A and C switches, sized like the branches', added
    about 5 ns of RC to both amplifiers' transfers. Fix: in operation the
    output tracks from slot 9, settling with the loop (test mode still
    tracks from slot 12), and A and C take 0.8 um a unit: 208.03 kHz at
    ss_cold.
11. **The stability deck set its own temperature.** `.temp 27` in the deck
    made the sign-off refuse its runs at the other corners. Fix: the
    temperature is left to the run.
12. **A goal can't name a bench's figure.** A [[goal]] on
    testmode.ripple_pct found no such figure: goals see the rows' figures.
    Fix: the test-mode DC level is a row of the project's own configuration
    (testmode_dc_level, at most 5% of the step, every branch).
13. **The whole circuit on the extracted array missed the peak.** With the
    array's layout key in the sign-off configuration, response at tt gave
    215.32 kHz (limit 204.82 to 213.18 kHz; 208.55 kHz on the schematic
    array), notch at tt 58.5 dB (68.5 dB on the schematic array), and the
    lag bench 6.74 ns of spread at ss_cold (0.18 ns on the schematic
    array). Cause: 1.2 pF of coupling between the top plates of different
    capacitors in the drawn array (153 pairs, up to 66 fF), which the
    array's own rows took as harmless because every top plate sits at agnd
    or a virtual ground when it is connected. It is not always connected:
    bottom-plate sampling opens a TSI's top switch a slot before its bottom
    switch, so for 65 ns its top plate floats and follows vin, and a PCTSC's
    top plate swings by about -vin in its flip slot. The top plates of B, D
    and E are the virtual grounds themselves, so a neighbour that follows
    vin injects charge straight into an integrator. Fix: every top-plate
    route shielded from every other, and the array's coupling row counting
    top plates too (Capacitor array layout, below).
14. **The counts, the drawn array and its extraction did not settle.** With
    Y0's array wiring cut from 65 to 32 fF the count search went round a
    cycle of four sets (358, 366, 362, 374 units) whose rejection with
    their own Ct was 47 to 50 dB. Cause: the search had been reaching deep
    notches by using Ct as a fine trim on top of whole unit counts; with
    less Ct no set of whole counts in reach gives more than about 48 dB.
    Fix: a trim capacitor on each PCTSC top plate, a square MIM whose
    side the search chooses so that the notch's zero lies on the unit
    circle at 427.0 kHz (model/design.py, `trims`). The trim tracks the
    units over the MIM corners, where the wiring does not, so the search
    keeps the set whose notch holds best there.
15. **A lone dummy could not be placed.** The array generator failed
    ("a capacitor too small for its triangle") on 360 active units in a
    19 x 19 core: one dummy, an odd count, needs a triangle of three.
    Fix: the core grows when it would hold a single dummy.

### Notch over 64 mismatch draws at ss_cold

`make notch-mc64` (outside CI): `signoff sim signoff/bagdec.toml notch
--corner ss_cold --samples 64 -j 8`, seeds 1 to 64, on commit d6f2764
(2026-12-22), every analog block as transistors with the capacitor array
as drawn and extracted; 38 minutes of wall time on 8 shared cores.

| figure | value |
|---|---|
| nominal devices | 60.51 dB |
| worst draw | 56.25 dB (sample 57) |
| least to greatest | 56.25 to 66.36 dB |
| mean, sigma | 59.92 dB, 2.14 dB |
| median | 59.49 dB |
| five worst | 56.25, 56.30, 56.97, 56.99, 57.09 dB (samples 57, 3, 16, 32, 11) |

No draw comes near the 38 dB at which the cause would have had to be found;
the limit is 35 dB. Before this round's changes the 8 draws of CI spread
from 42.3 to 57.2 dB at ss_cold (schematic array), the lags at ss_cold
differing by up to 8.4 ns.

### Speed of the first whole runs (design review R10)

From the first whole `signoff run` (8 cores, 21.5 min of wall time,
158.8 CPU-minutes): 3284 simulated microseconds of the whole circuit (the
response at 4 corners, 71 us each; the notch at 4 corners with 8 draws
each, 50 us; the offset's 16 draws, 25 us; the test mode's 8 branches and
the planted fault's 8 again, 50 us), about 2.9 CPU-seconds a simulated
microsecond with eight runs at once (the bench runs and the fault
included). Alone on the machine one run goes at about 2.5 s/us with the
7-MOS phase driver (benches/phdrv_speed.sp, switch section). The budget is
180 CPU-minutes: about 80 minutes on 2 cores, 22 on 8. The clean-clone
run of `.ci/run` on the committed design: 23.1 min of wall time, 168.9
CPU-minutes, within the budget with little to spare.

### Simulation speed (design review R10)

A whole-circuit run spends its time in the device models at the clock
edges. `rusage all` on 10 us of the offset deck at tt (schematic array,
before this round's changes): 24813 Newton iterations over 5746 accepted
and 1529 rejected time points, 26.3 s of transient, 18.5 s of it loading the
matrix (the 520 kit MOS, two thirds of them in the 49 phase drivers), 4.0 s
factoring and 1.9 s solving. A slot edge where phases change takes about 90
time points, 5 to 20 ps apart through the drivers' fast edges; a slot edge
where nothing changes takes 15.

ngspice lowers trtol from 7 to 1 for the whole circuit when it holds an
XSPICE device (its log says "Reducing trtol to 1 for xspice 'A' devices"),
so `.options trtol` has no effect; the control variable `xtrtol` sets it.
Each trial below is a copy of the deck the sign-off composes, run alone
with plain ngspice in /tmp on the shared machine (wall times move by about
10% with the load, the iteration counts do not):

| trial (offset deck, 10 us, tt) | iterations | time points (rejected) | transient (s) |
|---|---|---|---|
| as committed (trtol forced to 1) | 24813 | 7278 (1529) | 26.3 |
| `.options bypass=1` | 26119 | 7412 (1535) | 25.5 |
| `.options trtol=15` | 24813 | 7278 (1529) | 27.7, no effect |
| `tran 10n` in place of `2n` | 24813 | 7278 (1529) | 25.7, no effect |
| dac_bridge edges 2 ns in place of 1 ns | 25586 | 7462 (1593) | 26.4 |
| phdrv's MOS capacitor as a MIM | 21089 | 6021 (1218) | 24.6 (with xtrtol 2) |
| `set xtrtol=7` | 12789 | 3801 (403) | 13.2 |
| `set xtrtol=3` | 16855 | 4779 (803) | 17.7 |
| `set xtrtol=2` | 21043 | 5927 (1161) | about 25 |

The notch, at 0.37% of the peak's output, is the figure that shows the
truncation error (notch bench at tt, 50 us, the same deck):

| trial | notch_rej_db | wall (s) |
|---|---|---|
| trtol 1 (forced) | 59.063 | 162 |
| reltol 1e-4, trtol 1 (reference) | 59.115 | 292 |
| xtrtol 2 | 59.096 | 125 |
| xtrtol 3 | 61.81 | 108 |
| xtrtol 7 | 53.57 | about 80 |

xtrtol 2 stays within 0.02 dB of the reference and saves about a quarter of
the iterations; 3 moves the notch by 2.7 dB and is not used. It is set for
every run in signoff/bagdec.toml ([spice] init). The response at tt moved
from 208.68 to 208.55 kHz and from 10.462 to 10.465 dB with it.

The notch bench's 36 runs of 50 us are the largest share of CI. Shorter
runs were studied on the ideal H(z) with its zero pulled in to give a
48 dB notch (a numpy model of the bench's stimulus and fit, not a circuit
run): the 427 kHz fit after 15 us of settling reads 0.13 dB off the true
rejection, after 10 us 0.45 dB; a cross-fade from 209 kHz to 427 kHz over
4 to 8 us reads up to 12 dB off, because the fade's spectrum reaches the
loop's poles; the notch tone first, from rest, is no better. Fitting the
loop's decaying mode along with the tone cuts the settling to 2 us when the
pole is known exactly, but 0.3% of error on the pole frequency costs up to
0.6 dB and 1% up to 1.6 dB. The bench keeps its 50 us.

#### The clean-clone run with the drawn array, and three more trials

A clean-clone `.ci/run` of commit 203e35d (empty HOME, 8 cores, the
machine otherwise idle) took 28.6 minutes of wall time and 208.9
CPU-minutes (user 207.2, sys 1.6): over the plan's 180 and the aim of 150.
From the run folders' file times, the shares were the notch, 36 runs of
about 197 s (118 CPU-minutes); the offset, 16 of 95 s (25); the response,
4 of 309 s (21); the test mode, 8 of 158 s (21); and the planted fault's
test mode again (about 20). A run has slowed from about 2.9 to about 3.6
CPU-seconds a simulated microsecond since the first whole runs. Three
runs of the notch deck at once (`signoff sim signoff/bagdec.toml notch
--corner tt --samples 2 -j 3`) took 180 s each, so eight runs sharing the
machine explain little of it. `rusage all` on 6 us of the notch deck at
tt, run alone: 3077 equations, 12859 iterations over 3007 accepted and 726
rejected time points, 17.4 s of the 23.7 s of transient in loading the
matrix (1.35 ms an iteration against 0.75 ms in the first trial above).
The same deck with the schematic array in place of the extracted one took
as long (12913 iterations, 16.9 s of loading), so the extracted array is
not the cause; the added switch copies, trims, routes and dummy switch
were not separated.

| trial | what it gave | kept |
|---|---|---|
| notch: 427.0 kHz first with a raised-cosine onset of 2, 4 or 6 us, then 209 kHz (numpy model of the bench on H(z), notch set to 45, 56 and 60 dB) | up to 28 dB off at 31 to 45 us in all; no setting within 0.5 dB at 60 dB under 45 us | no |
| notch: the 427.0 kHz fit with the loop's decaying mode as two more unknowns (frequency and decay fitted by variable projection, with and without its second harmonic), on the records of 9 of the clean-clone run's 36 notch runs, cut to 34 to 38 us | 0.1 to 9.1 dB off the 50 us figure when cut, and up to 19 dB off even on the whole 50 us: the held output is no single clean mode | no |
| offset: 15 us in place of 25, the four whole output periods after 10 us averaged (the loop's time constant is 2.2 us, pole radius 0.790 an input sample) | on the clean-clone run's 16 draws at tt, within 0.025 mV of the mean of the last 10 us; rerun with `signoff sim signoff/bagdec.toml offset --corner tt`: worst draw 4.968 mV (sample 14) against 4.977 mV, 48 s a run against 95 s | yes |

Not tried in time: one transmission gate with a multiplier in place of
the equal copies of each top-plate switch (about 36 of the 520 MOS). The
CPU budget stood at 208.9 CPU-minutes; the clean-clone run of c701c13 with
the cut offset run took 21.6 minutes of wall time and 153.6 CPU-minutes,
within it.

With the model, noise, OTA, logic and flow benches and three planted
faults, the clean-clone `.ci/run` of 86b8c89 (empty HOME) passed in 30.9
minutes of wall time and 171.3 CPU-minutes (user 169.7, system 1.6): over
the 30-minute aim. Its parts: the build and extraction 48 s, pytest 74 s,
the bagdec sign-off's rows 1206 s, its faults 520 s, the array's sign-off
10 s. The sign-off shares the cores among the faults that run together, so
pctsc_as_tsi's eight test-mode runs had about two cores while the other
two faults ended in 9 s. About 50 CPU-seconds of other simulation shared
the machine during that run.

| trial | what it gave | kept |
|---|---|---|
| test mode: the integrators started at the level that the charge calculation (counts and the measured Ct) gives before the step, the step at 14 us and the end at 39 us in place of 25 and 50 us (`signoff sim signoff/bagdec.toml testmode --corner tt -j 8`) | branch errors 0.12 to 0.87% against 0.14 to 0.18%: X3 0.87% and Y0 0.53% miss the row, so the loop is not settled 9 us after a start near its level | no |
| pytest beside the sign-off (`make -j2 pytest signoff` inside `make test`; clean clone of 099a62b) | pytest took 112 s beside the rows, which took 1258 s against 1206 s: about 20 s gained | yes |
| the sign-off with half again as many jobs as cores (`signoff run -j 12`), so the long fault is not left with two cores (clean clone of b9d088b) | faults 263 s against 520 s, but the rows 1446 s against 1206 s: twelve runs on eight cores slow each other. 29.5 min wall, 196.4 CPU-minutes | yes, until the fault's cheaper row (below) |

The clean-clone `.ci/run` of b9d088b (empty HOME) passed: exit 0, SIGNOFF
PASS for bagdec and cap_array, pytest 220 passed (175 s beside the
sign-off), 29.5 minutes of wall time, 196.4 CPU-minutes (user 194.5,
system 1.8). That meets the 30-minute aim on 8 cores, and misses the
plan's budget of 180 CPU-minutes: at `-j 8` the same work took 171.3
CPU-minutes and 30.9 minutes. The clean-clone run of 605af95 (the same
benches; `lead` renamed `lead_in` in meas.lag) also passed, exit 0 and
SIGNOFF PASS for both configurations, but took 30.6 minutes (rows 1497 s,
faults 286 s, pytest 144 s beside them) and 205.3 CPU-minutes (user 203.6,
system 1.7). So the wall time sits on the 30-minute aim, either side of it
from run to run, and the CPU time is over the plan's budget. Listed on
signoff/pending as ci_time. The clean-clone run of 7022e0c (the parameter
renamed again, to pre_slots) passed the same way in 30.7 minutes and 204.0
CPU-minutes (user 202.3, system 1.7; rows 1482 s, faults 300 s).

Its run folders' file times showed where the time went. Only branch 0 (X0)
of the planted fault pctsc_as_tsi's eight test-mode runs catches it (203.9%
error; the other seven read as on the clean circuit, 0.14 to 0.18%), yet the
fault reran all eight, in two waves of about 140 s each while the sign-off
waited. A project row, x0_branch_gain, holds branch 0 of branch_gain to the
same 0.5% limit, and the fault now names it (`signoff run
signoff/bagdec.toml --only faults -j 8`: branch_err_pct 203.864 on the
patched circuit, the row failed). With one run left to the fault, the
sign-off no longer needs more jobs than cores, so `signoff run` is back at
`-j 8`; the flow bench, whose routing takes about 80 s, is still the last
row to end (it is scheduled after the rows of the locked file that come
before it).

| trial | what it gave | kept |
|---|---|---|
| pctsc_as_tsi on x0_branch_gain (branch 0 alone) in place of branch_gain, and `signoff run -j 8` (clean clone of 186b05b) | faults 163 s against 300 s, rows 1335 s against 1482 s; 25.9 min wall, 171.9 CPU-minutes (user 170.3, system 1.5) | yes |

The clean-clone `.ci/run` of 186b05b (empty HOME) passed: exit 0, SIGNOFF
PASS for bagdec (25 of 25 rows, 3 of 3 faults) and cap_array, pytest 220
passed (116 s beside the sign-off), 25.9 minutes of wall time and 171.9
CPU-minutes: within the 30-minute aim on 8 cores and the plan's 180
CPU-minutes, so ci_time is off signoff/pending. Its values.csv holds the
same figures as the run of 86b8c89, with x0_branch_gain's 0.159% added.

The clean-clone run of 099a62b failed: the flow bench stopped at once with
"No rule to make target .../2_1_floorplan.sdc". The flow's make had joined
the jobserver of `make -j2 test` through MAKEFLAGS, which ran its steps out
of order. Fix: benches/flow.sh unsets MAKEFLAGS, MFLAGS, MAKELEVEL and
MAKEOVERRIDES before it calls the flow; the flow bench then passed under a
`make -j2` (`signoff sim signoff/bagdec.toml flow --corner tt`, same
figures as before).

## OTA, bias and stability bench: design notes

Cells `ota` and `bias` (xschem/ota.sch, xschem/bias.sch, netlisted by
`scripts/netlist_cell.sh CELL` into netlist/CELL.spice), benches
benches/stability.sp and benches/ota_char.sp. Every figure below is from the
schematic netlist (junction areas from the kit's symbols, the estimated wire
loads inside ota.sch), ngspice 45, `.lib .../combined/sky130.lib.spice`.
Corner runs are copies of the bench with the `.lib` section, `.temp` and
`.param vdd` replaced: tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V), ss_hot
(ss, 125 C, 1.62 V), ff_hot (ff, 125 C, 1.98 V), and the crossings tt at
1.62 V and ff at 125 C, 1.62 V.

### ota

Ports `inp inn out vbn vbp vcn vcp vdd vss`; no parameters. NMOS-input folded
cascode, single-ended: lvt input pair M1/M2 (inp non-inverting), tail M0 on
vbn, PMOS folding sources M3/M4 on vbp, PMOS cascodes M5/M6 on vcp, NMOS
cascodes M7/M8 on vcn, NMOS low-voltage cascode mirror M9/M10 (gates on n1),
and CC, a 0.66 pF MIM from out to vss. Tail 100 uA, folding 70 uA a side,
17.5 uA in each cascode branch.

| device | W/L (um), nf | why |
|---|---|---|
| M1, M2 nfet_01v8_lvt | 160/1, 8 | W*L 160 um2: 5.46 mV um / sqrt(WL) = 0.43 mV a device; gm/Id 21.5 (weak inversion), gm 1.1 mS; tail node 0.23 V at ss_cold |
| M0 nfet_01v8 | 100/1, 10 | 10 x the bias replica MN6; Vds 0.23 V at ss_cold |
| M3, M4 pfet_01v8 | 280/1, 10 | 7 x the bias replica MP1/MP6; kept to 280 um: their drain is the folding node, whose pole sets the phase margin of the lightly loaded loop |
| M5, M6 pfet_01v8 | 140/1, 7 | weak inversion (W/L 140), so they saturate at ~4 kT/q and out reaches vdd - 0.36 V; L = 1 for gm/gds ~ 400 |
| M7, M8 nfet_01v8 | 60/1, 3 | weak inversion, sources at 0.17-0.23 V (set by vcn) |
| M9, M10 nfet_01v8 | 40/0.7, 2 | W*L 28 um2 (input-referred 0.29 mV sigma); short L for a small mirror-pole capacitance |
| CC cap_mim_m3_1 | 18 x 18 | OTA1 in O has only D on its output: CC brings its crossover to 23 MHz and its margin from 52 to 65 deg |

The gain is set by the folding node: M3/M4 work at Vds 0.13-0.19 V, where
their gm/gds is only ~36, and that Vds is all the swing budget allows (out at
vdd - 0.36 V leaves 0.36 V for M4 plus M6). Offset, computed from the kit's
Vth mismatch and the tt operating point: pair 0.61 mV, folding sources 0.46 mV
(gm3/gm1 = 0.93), mirror 0.29 mV, total 0.82 mV; the Monte Carlo below gives
0.81 mV.

Not unity-gain stable without load: with 0.66 pF (CC alone) a follower oscillates.
It is compensated by its load; every configuration of the decimator has at
least the series D or B (about 1 pF) with a feedback factor <= 0.5. A
follower needs ~5 pF (open-loop margin 60 deg with 5 pF, ota_char).

### bias

Ports `ibias vbn vbp vcn vcp vdd vss`; no parameters. ibias sinks the bench's
10 uA into a self-cascode NMOS diode (MRT over MRB, gates on the pin). Every
other branch follows from it with no loop, so there is one operating point
and no start-up circuit: composite copies of the reference sink 10 uA from
the vbp branch and 5 uA from the vcp branch; vbp is a low-voltage cascode
PMOS diode (MP1, MP1C) that replicates a folding source and its cascode;
vcp is a PMOS self-cascode (MPT W/L 3 in triode under MPB, a cascode
replica), whose MPT Vds is the folding sources' Vds (0.13 V at ss_cold,
0.16 V tt, 0.18 V ss_hot); MP7/MP7C feed 5 uA into an NMOS self-cascode
(MNT, MNB) for vcn, whose MNB Vds is the mirror's Vds; MP6/MP6C feed 10 uA
into a low-voltage cascode NMOS diode that replicates the tail (vbn).
Replicas have the OTA's L and a width scaled to the current. Current 40 uA
with the reference (39.1-40.4 uA over the corners).

Power-up (a scratch deck: vdd and agnd ramped from 0 in 1 us, 10 uA on from
the start, one OTA as a follower with 5 pF; tt, ss_cold, ff_hot): every bias
voltage and the output reach the operating point's values within 10 us.

### Figures

ota_char.sp (schematic; 5 pF kit MIM load in open loop; swing = furthest
out - agnd, 10 mV steps up to 0.60 V, with DC gain >= 62 dB; tau = time to the
last crossing of 0.05 % of a 0.45 V output step, over ln 2000, slewing
included, worst of four configurations and both directions) and
stability.sp (pm):

| figure | tt | ss_cold | ss_hot | ff_hot | tt 1.62 V | ff 125 C 1.62 V |
|---|---|---|---|---|---|---|
| DC gain, out at agnd (dB) | 79.7 | 78.6 | 77.7 | 79.3 | 78.7 | 77.3 |
| gain at agnd -0.45 / +0.45 V (dB) | 79.6 / 75.0 | 77.9 / 72.4 | 70.5 / 64.5 | 79.5 / 75.0 | 76.6 / 70.5 | 71.4 / 64.6 |
| swing with gain >= 62 dB, down / up (V) | >= 0.60 / >= 0.60 | 0.57 / 0.55 | 0.49 / 0.46 | >= 0.60 / >= 0.60 | 0.54 / 0.51 | 0.50 / 0.46 |
| unity-gain frequency, 5 pF (MHz) | 27.0 | 29.5 | 22.1 | 23.1 | 26.5 | 22.3 |
| pm1_deg (O / E) | 65.0 (65.0 / 83.3) | 65.3 (65.3 / 83.4) | 67.0 (67.0 / 83.9) | 66.2 (66.2 / 83.7) | 65.8 | 67.3 |
| pm2_deg (O / E) | 73.2 (78.8 / 73.2) | 73.4 (78.9 / 73.4) | 74.5 (79.7 / 74.5) | 74.1 (79.5 / 74.1) | 73.7 | 74.8 |
| settling tau, worst (ns) | 25.8 | 24.3 | 30.2 | 29.2 | 26.2 | 30.4 |
| OTA supply current (uA) | 138.6 | 136.1 | 138.9 | 140.6 | 137.4 | 138.8 |
| bias block current (uA) | 39.9 | 39.1 | 39.8 | 40.4 | 39.6 | 40.0 |
| tail Vds, inputs at agnd (V) | 0.363 | 0.229 | 0.316 | 0.511 | 0.285 | 0.354 |
| least Vds - Vdsat, OTA (V, M4) | 0.060 | 0.046 | 0.068 | 0.072 | 0.058 | 0.068 |
| least Vds - Vdsat, bias (V, MP7) | 0.053 | 0.041 | 0.062 | 0.064 | 0.052 | 0.062 |
| systematic offset (mV) | -0.03 | -0.02 | -0.03 | -0.05 | -0.02 | -0.04 |

Run time on one thread: stability.sp 5 s, ota_char.sp 1 min 45 s a corner.

The worst tau is OTA1 in E (5.6 pF: A, the output hold, D) at every corner;
OTA1 in O settles in 20-22 ns, limited by the recovery of the folding nodes
after slewing (the pair steers 100 uA against 70 uA folding sources).

Offset sigma (mismatch, input-referred): ota_char.sp's 32 followers with
the tt_mm library, seeds 1 to 4: 0.75, 0.78, 0.88, 0.86 mV, 0.81 mV over the
128 draws (means -0.13 to -0.22 mV); ss_mm at -40 C and at 125 C, 1.62 V,
seed 1: 0.77 and 0.76 mV. Limit 1.3 mV.

### Loop gain and the transient (design review R6)

Method check (scratch deck): an amplifier of controlled sources with a
second pole and a 20 fF gate-drain feedforward, in OTA1's O configuration.
Double injection as in stability.sp gives 78.1 deg at 31.9 MHz; the exact
return ratio of the transconductance (its control replaced by a source, loop
closed) gives 78.6 deg at 32.3 MHz.

Without the inductors (DC path) stability.sp at tt: the operating point fails
to converge by gmin and source stepping, a transient one leaves the outputs
0.11-0.21 V from agnd, the deck prints four error lines and no pm figure.

Phase margin against the overshoot of a 10 mV output step (ota_char.sp's
steps; stability.sp with T written out). Predicted overshoot: from a
second-order loop of that margin, and from the step response of the measured
T/(1+T).

| corner, configuration | PM (deg) | 2nd-order (%) | from T/(1+T) (%) | transient (%) |
|---|---|---|---|---|
| ss_cold, OTA1 O | 65.3 | 4.5 | 1.8 | 2.3 |
| ss_cold, OTA2 E | 73.4 | 0.2 | 0.0 | 0.01 |
| ff_hot, OTA1 O | 66.2 | 3.8 | 1.2 | 1.6 |
| ff_hot, OTA2 E | 74.1 | 0.1 | 0.0 | 0.01 |
| ss_cold, OTA1 O, CC removed | 52.3 | 15.9 | 15.9 | 21.2 |
| ff_hot, OTA1 O, CC removed | 53.1 | 15.0 | 15.1 | 20.1 |

The E configurations of OTA1 and O of OTA2 (PM 79-84 deg) show no overshoot
in either. The transient reads a little higher than T/(1+T): the step enters
through a capacitor, which also feeds the output directly.

### Design failures met

1. Bias, first draft: the reference's vbn net was driven by nothing; the
   operating point put the pin at 672 V with every branch off. Fixed by the
   structure above, where each node follows from the reference.
2. Bias, stacked-diode reference (sink cascodes gated at 2 Vgs): at ss_cold,
   1.62 V the PMOS diodes leave vbp at 0.47 V and vcp at 0.15 V, below what
   a 2 Vgs cascode sink needs (the vcp sink's cascode was in triode even at tt).
   Fixed with self-cascode sinks that work from ~0.2 V.
3. pfet_01v8_lvt cascodes (chosen for vcp headroom): gm/gds 10-18 at L 0.5 um
   and ~80 at 1.5 um, DC gain 56-75 dB. Fixed with pfet_01v8, L 1 um
   (gm/gds ~ 400): 80 dB.
4. vcp self-cascode of mixed devices (pfet_01v8 over an lvt replica): the
   folding Vds became the threshold difference, 0.4-0.7 V, whatever the size.
   Fixed: both of the cascode's type.
5. Phase margin 43 deg for OTA1 in O (crossover 37 MHz, output loaded by D
   only) with large folding sources (560/1) and cascodes (150/1). Fixed with
   280/1 folding sources, 140/1 cascodes and CC 0.66 pF: 65 deg.
6. Gain at agnd + 0.45 V at ss_hot of 52-58 dB: the folding Vds (PTAT) was
   0.22 V at 125 C, leaving the cascode 0.14 V. Fixed with MPT W/L 2 -> 3
   (0.18 V at ss_hot) and L 1 um cascodes: 64.5 dB.
7. A follower with no load oscillated (power-up deck; the 32 offset
   followers in the transient of ota_char.sp made it slow). The OTA relies on
   its load: 5 pF on every bench follower.
8. stability.sp, first version: `@vi$k[acmag]` is read by ngspice as vector
   indexing of $k, so the injections never switched (divide by zero); written
   `@vi{$k}[acmag]`. A failed `meas` keeps its old value: the bench now starts
   from impossible values and prints an error and no figure when a crossover
   is missing (checked with the sweep cut at 8 MHz).

### Not done

- No layout; the wire loads in ota.sch are estimates (20 fF on out, 10 fF
  on each folding node, n1 and the tail, 5 fF on m1, m2).
- Noise not simulated. Offset with mismatch run at tt (128 draws) and ss (32
  draws each at -40 C and 125 C), not at ff.
- The unit counts are typed into both benches (model/counts.json of
  X1 = 9, Y2 = 7); a new counts file needs them retyped.
- The settling figure uses ideal steps on one input capacitor with all of
  each phase's load present at once; the real switch resistances and the
  cascade of E are not in it.

## Switch, phase driver and capacitor array: design notes

Cells: `tg` (xschem/tg.sch), `phdrv` (xschem/phdrv.sch), `cap_array`
(xschem/cap_array.sch, generated by scripts/gen_cap_array.py from
model/counts.json). Netlists netlist/tg.spice, phdrv.spice, cap_array.spice
are netlisted from these schematics (one `.subckt` each) by the steps of
scripts/netlist_cell.sh (which judges xschem's output, not its exit
status: xschem exits with code 10 on the script's one-instance wrapper).
Every figure below
comes from a schematic netlist in plain ngspice 45 runs (no signoff), one
deck per corner, with the corner set by editing the deck's `.lib` section,
`vdd` and `.temp`: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C),
ss_hot (ss, 1.62 V, 125 C), ff_hot (ff, 1.98 V, 125 C), plus the crossings
named where used. The runs went through scripts/run_deck.sh, which then started
ngspice without the kit's spinit (`set ngbehavior=hsa`): with it, the X1-size
on-resistance at tt reads 1.7% higher (562 against 553 Ohm); the rest agrees
to 0.1%. run_deck.sh now writes that .spiceinit into its run folder.

### R8 sweep: standard against low-threshold devices

Bench benches/tg_ron.sp. DC on-resistance of a bare pair, wn = 5 um,
wp = 10 um (one finger), over agnd +-0.3 V (agnd = vdd/2; 0.51 to 1.11 V at
1.62 V), 5 mV across the gate. R_on * wn in kOhm*um; nfet L = 0.15 um,
pfet_01v8 L = 0.15 um, pfet_01v8_lvt L = 0.35 um (the kit's minimum for it).

| corner | devices | agnd-0.3 | agnd-0.15 | agnd | agnd+0.05 | agnd+0.15 | agnd+0.3 | worst |
|---|---|---|---|---|---|---|---|---|
| tt | standard | 1.7 | 2.7 | 7.4 | 10.6 | 9.4 | 4.7 | 11.6 |
| tt | lvt | 1.35 | 1.65 | 2.30 | 2.69 | 3.70 | 3.75 | 4.00 |
| ss_cold | standard | 2.2 | 6.4 | 160 | 699 | 360 | 20.7 | 1039 |
| ss_cold | lvt | 1.52 | 2.68 | 9.93 | 12.8 | 8.71 | 4.99 | 12.8 |
| ss_hot | standard | 2.7 | 5.1 | 13.8 | 14.5 | 9.6 | 5.2 | 14.7 |
| ss_hot | lvt | 2.26 | 3.05 | 4.81 | 5.61 | 6.36 | 5.31 | 6.36 |
| ff_hot | standard | 1.9 | 2.1 | 2.4 | 2.6 | 2.9 | 2.7 | 2.9 |
| ff_hot | lvt | 1.23 | 1.36 | 1.59 | 1.70 | 2.02 | 2.71 | 2.71 |

At ss_cold the standard pair is starved right at agnd (1 MOhm*um, a 5 um
gate would be 200 kOhm): design review R8 holds. The tg cell uses
nfet_01v8_lvt and pfet_01v8_lvt. The n and p conductances of the lvt pair
cross near agnd + 0.05 V at ss_cold; the ratio wp/wn was chosen from the
worst R_on * wn at ss_cold for wp/wn = 1, 1.5, 2, 2.5, 3, 4: 22.3, 16.2,
13.0, 11.0, 9.6, 7.9 kOhm*um (bare devices, one finger). The gate area a
unit of capacitance costs is about the same for all of them (0.68 to
0.72 um2); the junction width is lowest at 2 to 3. wp = 2 wn.

Off leakage (same bench, the tg of a 1 pF node, 16 units: wn 12.8 um,
wp 25.6 um; the held node at one end of the range, the other side at the
other end; worst of the two): 0.60 pA at tt and ss_cold, 41 pA at ss_hot
and ff_hot, 73 pA at ff, 1.62 V, 125 C (crossing). It is junction leakage
(the same at ss_hot and ff_hot, and nearly the same in both directions).
Hold droop with two such switches on the 1 pF node over one output period
(1.04 us): 85 uV at ff_hot, 152 uV at ff, 1.62 V, 125 C; the limit, 0.05% of
the 0.5 V full scale, is 250 uV. Met.

### Sizing rule (equal RC, design review R7)

The rule below (2 ns at ss_cold) was the first one. The whole circuit uses
a slower one, 8 ns at ss_cold (wn = 0.2 um a unit, a small top-plate
switch in each PCTSC), because the fast rule's junctions on the PCTSC's
floating top plate cost 3% of its transfer (whole-circuit section, failure
5; the widths are in netlist/bagdec.spice and the design document). The
on-resistance per um of width and the capacitance per um below hold for
both.

For a capacitor of N units: **wn = 0.8 um * N, wp = 2 wn**, L = 0.15 um
(n) and 0.35 um (p), two fingers each. Measured on the cell at ss_cold: the
worst R_on over agnd +-0.3 V is 1749 Ohm at the X1 size (12.6 kOhm*um) and
372 Ohm at the Y0 size (12.2 kOhm*um), so through the two switches in series
of a branch 2 R_on N 61.6 fF = 1.94 ns (X1) and 1.88 ns (Y0) at ss_cold;
0.61 ns at tt, 0.97 ns at ss_hot, 0.42 ns at ff_hot, 0.64 ns at ff, 1.62 V,
125 C. For another time constant tau, scale wn by 1.94 ns / tau. Minimum
wn and wp: 0.84 um (two fingers of the kit's 0.42 um); below it ngspice finds
no model bin ("could not find a valid modelname").

| K | units | C (pF) | wn (um) | wp (um) | worst R_on, ss_cold (Ohm) |
|---|---|---|---|---|---|
| x0 | 19 | 1.170 | 15.2 | 30.4 | 830 |
| x1 | 9 | 0.554 | 7.2 | 14.4 | 1749 (measured) |
| x2a, x2b | 10 | 0.616 | 8.0 | 16.0 | 1575 |
| x3a, x3b | 21 | 1.294 | 16.8 | 33.6 | 750 |
| y0 | 41 | 2.526 | 32.8 | 65.6 | 372 (measured) |
| y1 | 12 | 0.739 | 9.6 | 19.2 | 1313 |
| y2a, y2b | 7 | 0.431 | 5.6 | 11.2 | 2250 |
| y3a, y3b | 21 | 1.294 | 16.8 | 33.6 | 750 |
| a | 39 | 2.402 | 31.2 | 62.4 | 404 |
| c | 27 | 1.663 | 21.6 | 43.2 | 583 |
| dm | 14 | 0.862 | 11.2 | 22.4 | 1125 |
| output hold, 1 pF | 16.2 | 1.0 | 13.0 | 26.0 | 970 |

(R_on other than the two measured ones: 12.6 kOhm*um / wn.) B, D, E are
unswitched. The balance dummy has one switch in its path; it keeps the
rule so that vin sees the same time constant from it.

Capacitance an off switch adds to its nodes, per um of wn (wp = 2 wn, two
fingers, junctions and gate overlap; same bench, 1 MHz AC at agnd):

| corner | node a (shared middle drain) | node b |
|---|---|---|
| tt | 0.99 fF/um | 1.47 fF/um |
| ss_cold | 1.05 | 1.57 |
| ss_hot | 1.09 | 1.63 |
| ff_hot | 0.92 | 1.36 |

The plate that floats goes on node a (netlist/branches.spice already puts
the top plate there). PCTSC top plate at tt: X0's f switch 15.2 um * 0.99 =
15.0 fF plus the array's top-plate wire estimate 24.7 fF, Ct = 39.7 fF, 3.4%
of X0; Y0: 32.5 + 38.6 = 71.1 fF, 2.8% of Y0. The PCTSC's charge is
K vin K/(K + Ct), so X0 and Y0 read about 3% low unless the counts allow
for it.

Charge injection and clock feedthrough were not simulated here. Since
both scale with the switch and the switch with the capacitor, every input
branch sees the same injection a unit of capacitance, which acts to first
order like a DC input, and H(z) has a zero at DC; the loop's A and C switches
are not covered by that, and the offset bench is where it shows.

### phdrv delays

Circuit (xschem/phdrv.sch): three inverters in a chain, in -> s -> en ->
en_b, seven devices. The first inverter is skewed: a 2 um pull-up (MP1) and
a weak 0.42/4 um pull-down (MN1) on a fixed capacitor, the 1 x 3 um gate of
MC (about 25 fF while s is high). When in falls, s rises at once, en falls
and en_b rises: the gate turns off through three fast stages. When in
rises, s ramps down slowly and the pair turns on only when s crosses the en
inverter's threshold. s is the one slow node. drv scales the en inverter
(3 / 4 drv) and the en_b inverter (10 / 3 drv); drv >= 0.14 keeps every
width legal. The en inverter's gate adds to MC, so the turn-on delay grows
with drv: 3.25 to 3.43 ns at drv = 0.5, 4.22 to 4.28 ns at drv = 2 (tt).

Bench benches/phdrv_delay.sp. The phase from an ideal source with 1 ns
edges (the shape of the phase generator's dac_bridge outputs); loads:
heavy = two tg of wn 12.3 um, wp 24.6 um (the largest in
netlist/bagdec.spice), light = one tg of the minimum size, each with 20 fF
of wire on en and en_b; drv = 1. Off = en below vdd/2 and en_b above it;
on = the first of en above / en_b below vdd/2. Times in ns from in crossing
vdd/2; skew is en less en_b (negative: en first).

| corner | off, heavy | off, light | on, heavy | on, light | gap (earliest on - latest off) | skew en-en_b, off / on | energy a cycle, heavy |
|---|---|---|---|---|---|---|---|
| tt | 0.46 | 0.40 | 3.62 | 3.52 | 3.06 | -0.08 / -0.16 | 0.63 pJ |
| ss_cold | 0.67 | 0.61 | 4.52 | 4.37 | 3.70 | -0.10 / -0.26 | 0.41 pJ |
| ss_hot | 0.55 | 0.48 | 5.83 | 5.68 | 5.13 | -0.10 / -0.29 | 0.55 pJ |
| ff_hot | 0.29 | 0.21 | 3.68 | 3.62 | 3.33 | -0.08 / -0.15 | 1.81 pJ |
| ff, 1.98 V, -40 C (crossing) | 0.36 | 0.30 | 2.31 | 2.24 | 1.89 | -0.07 / -0.09 | 0.80 pJ |
| ff, 1.62 V, 125 C (crossing) | 0.41 | 0.33 | 4.40 | 4.31 | 3.90 | -0.10 / -0.22 | 0.88 pJ |
| ss, 1.98 V, -40 C (crossing) | 0.48 | 0.43 | 3.09 | 2.99 | 2.51 | -0.07 / -0.14 | 0.67 pJ |

Turn-off 0.46 ns at tt, at most 0.67 ns (ss_cold); turn-on 3.5 to 3.6 ns at
tt, 4.5 ns at ss_cold (limit 10); gap >= 1.89 ns everywhere (limit 1 ns),
least at ff, 1.98 V, -40 C, where the long pull-down is strongest. en leads
en_b by 0.07 to 0.10 ns at turn-off and 0.09 to 0.29 ns at turn-on (the
nfet of the gate opens first and closes first). Idle supply current, heavy
driver: 1.5 nA (in high) and 0.55 nA (in low) at tt, 2.2 uA and 0.54 uA at
ff_hot, where it is the off devices' leakage (mostly the 10 um en_b pull-up
and the 4 um en pull-down with in high); the 49 drivers draw at most about
0.11 mA at ff_hot when idle. The same bench with the former driver (18
devices, four-inverter delay line) at tt: off 0.50 / 0.48, on 3.48 / 3.45,
gap 2.96 ns, skew -0.13 / -0.09, 0.65 pJ.

Simulation cost, bench benches/phdrv_speed.sp: the 49 drivers of the whole
circuit (drv = 1), each loaded by its one or two tg of netlist/bagdec.spice
and 20 fF a wire, the phases from the phase generator through d_cosim,
`tran 2n 10u 0 20n` at tt. s_per_us is wall-clock seconds of the transient
alone per simulated microsecond, timed inside the deck (`date` before and
after the `tran` line); CPU seconds (rusage) agree within a few percent.
The machine was shared, so the two drivers ran side by side, the new one
repeatedly while the former ran once:

| driver | MOS each | matrix rows | time points (rejected) | iterations | s_per_us |
|---|---|---|---|---|---|
| former (18 MOS, four-inverter delay line) | 18 | 5587 | 5996 (1520) | 26008 | 8.73, 9.94 |
| present (7 MOS) | 7 | 2598 | 5570 (1248) | 21989 | 2.33 to 2.69 (8 runs, mean 2.52) |

The new array costs 0.27 of the former (0.23 to 0.31 over the runs). The
cost is set by the device count, not by the slow nodes: the former spent
only 8% more time points than the present, but each kit MOS adds 4 to 6
matrix rows (internal drain, source and body nodes, rbodymod = 1) and one
model evaluation an iteration. In other runs on the same bench, a plain
two-inverter buffer (6 MOS, no delay) took about 1.6 s/us and the bench with
no drivers at all (resistive stand-ins) 0.16 s/us. Supply energy of the
array at tt (e_us_pj): 16.5 pJ a microsecond, the former 16.9; part of it
is the en inverter's through-current while s ramps.

### Capacitor array

`python3 scripts/gen_cap_array.py` writes xschem/cap_array.sch/.sym;
`--grid` prints the placement grid and each capacitor's centroid offset.
441 units on a 21 x 21 grid, pitch 8 um (168 um square): a 19 x 19 core with
the 356 active units and 5 dummies (the centre and two mirrored pairs), and a
ring of 80 dummies; dummies have both plates on vss. Each capacitor is placed
in point-symmetric pairs; an odd count takes a triangle of three units whose
centroid is the centre, mirrored onto the other capacitor of its odd pair, so
every centroid is at the centre exactly (the generator prints 0.000 for all).
Instance names say capacitor, row and column (XCx0_r03c07). Checked by AC
at tt on the netlist: x0, x1, y0 read 1195.2, 572.9, 2564.4 fF, which is
N * 61.6 fF plus the top plate's wire load.

Wire-load estimates to vss, plain capacitors inside the cell (kit layer
capacitances from the Magic tech file sky130A.tech, nominal; arithmetic in
the generator and on the schematic): bottom plate 1.330 fF a unit (metal 3
5.68 x 5.68 um to substrate) + 0.710 fF a unit (metal 3 strap, one pitch)
+ 14.4 fF a net (metal 3 trunk, 168 um); top plate 0.629 fF a unit (metal 4
strap) + 12.8 fF a net (metal 4 trunk). Coupling between nets is left to the
extraction.

| K | units | top (fF) | bottom (fF) |
|---|---|---|---|
| x0 | 19 | 24.7 | 53.2 |
| x1 | 9 | 18.4 | 32.8 |
| x2a, x2b | 10 | 19.1 | 34.8 |
| x3a, x3b | 21 | 26.0 | 57.3 |
| y0 | 41 | 38.6 | 98.1 |
| y1 | 12 | 20.3 | 38.9 |
| y2a, y2b | 7 | 17.2 | 28.7 |
| y3a, y3b | 21 | 26.0 | 57.3 |
| a | 39 | 37.3 | 94.0 |
| b | 41 | 38.6 | 98.1 |
| c | 27 | 29.8 | 69.5 |
| d | 22 | 26.6 | 59.3 |
| e, dm | 14 | 21.6 | 43.0 |

### Failures met, cause, fix

- Standard TG starved at ss_cold (1039 kOhm*um worst, 160 at agnd): the
  nfet_01v8 threshold near agnd and a PMOS that is off. Fix: lvt pair.
- phdrv, first delay line (1.5 um long devices): gap of only 1.32 ns at ff,
  1.98 V, -40 C, where the long devices are fastest. Fix: 1.8 um, gap
  1.75 ns there, turn-on 3.5 ns at tt.
- Two-finger tg at wn = 0.8 um (a 1-unit test load): "could not find a valid
  modelname", a finger of 0.4 um is under the kit's 0.42 um bin. Fix: minimum
  wn, wp 0.84 um, stated in the cell.
- A subcircuit parameter named `ln` (inverter length, in a tuning deck):
  "Expression err: ln", the name of ngspice's logarithm. Fix: other names.
- phdrv bench at ss_hot: "Timestep too small" at the dac_bridge's falling
  edge (65.1 ns, trouble with vdd#branch) with trap integration. Fix:
  maximum step 20 ps in the `tran` line (gear also passes).
- ngspice control: values `let` after one `op` are gone after the next
  analysis (new plot): the leakage figures failed. Fix: carry them with `set`.
- Two corners run at once from one copied deck file gave one corner's
  figures under the other's name. Fix: a folder a corner; every phdrv figure
  above is from the rerun.
- phdrv, first cut of the lean driver (NAND form, 10 MOS: a slow inverter,
  an inverter, a NAND of in and the delayed copy giving en_b, an inverter
  giving en): all timing met (off 0.33 ns, on 3.4 ns at tt), but
  benches/phdrv_speed.sp gave 0.40 to 0.46 of the former array's cost, not
  under a third: its time points were the same as the former's (5775
  against 5996), so the cost was the device count (3431 matrix rows against
  5587). Fix: the three-inverter chain with a MOS capacitor, 7 MOS, 0.27.
- benches/phdrv_delay.sp with the phase from a clock through an adc_bridge
  and a dac_bridge: "Timestep too small" (step 1e-23 s, trouble with
  vdl#branch) at the clock's corner at 65.1 ns, at 135 ns or at the stop
  time, for the 10-MOS cut at tt and three other corners. It came and went
  with the maximum step (failed at 10 ps and with none, passed at 50 and
  100 ps) and with reltol, while nothing in the circuit moved: a breakpoint
  fault of the bridges, not of the driver. Fix: the phase as a plain pulse
  source of the bridge's shape; the bridges are exercised by
  benches/phdrv_speed.sp, which passes at tt, ss_cold and ff_hot.
- A 6-MOS chain (no capacitor, MN1 0.42/20 um on the en inverter's gate
  alone): "Timestep too small ... cause unrecorded" at 13.5 ns at ss_cold,
  as s crossed 0.64 V, with trap, gear and reltol 1e-4 alike; 0.42/12 um
  passed. Not kept: its delay also scales with drv, and the long gate loads
  in with about 40 fF. Fix: MN1 0.42/4 um with MC as the delay capacitor.
- A speed run with .spiceinit one folder above where ngspice ran: "No
  compatibility mode selected", so `ngbehavior=hsa` was off. Fix: the
  .spiceinit in the run folder itself (scripts/run_deck.sh's RUNDIR).
- scripts/run_deck.sh given a DECK inside its RUNDIR: the copy is written
  over the deck it reads, which is left empty ("no simulations run"). Fix:
  keep the deck outside RUNDIR.

### Not done

Charge injection, clock feedthrough and the settling of a branch through
its switches (these belong to the branch and offset benches); mismatch runs
of the switch (not needed by its own rows); the array's layout (drawn later
in Magic from the placement grid).

## Notes: the phase generator in ngspice, and the measurement code

### Phase generator in d_cosim

**Build.** `scripts/build_cosim.sh` turns `rtl/phasegen_cosim.sv` (with
`rtl/phasegen_pkg.sv` and `rtl/phasegen.sv`) into
`build/cosim/phasegen_cosim.so`. It does this with ngspice's own `vlnggen`
script, which it finds beside the `ngspice` on PATH
(`<prefix>/share/ngspice/scripts`). The build runs in
`build/cosim.new.<pid>` and then replaces `build/cosim/` as a whole. The
compiler flags are Verilator's `-Os` and vlnggen's `-fpic`, with no
`-march=native`. Verilator is run with `-Wall`, so any lint warning fails
the build. A build takes about 8 s.

The wrapper has one input vector (`din[0]` clk, `din[1]` rst_n, `din[2]` tm,
`din[5:3]` bsel) and one output vector (`dout[46:0]` ph, `dout[47]` osel).
d_cosim lists the bits of a vector MSB first.

**Finding the library at run time.** A bench deck names the library itself:

    .model phasegen_cosim d_cosim simulation="$ROOT/build/cosim/phasegen_cosim.so"

The sign-off replaces `$ROOT` with the project's path. For a run outside
the sign-off, `scripts/run_deck.sh DECK DIR` copies the deck into DIR with
`$ROOT` replaced and runs `ngspice -b` there. `netlist/phasegen.spice`
takes the model name as given and never names a path.

**Netlist.** `scripts/gen_phasegen_spice.py` reads the fields of `ph_t` and
writes `.subckt phasegen clk rst_n tm bsel0 bsel1 bsel2 p_<47 fields> osel
vdd vss`. Each input goes through an adc_bridge with its threshold at
`{vdd/2}`, measured from vss. Each output goes through a dac_bridge to
`%vd(p_x vss)`, with levels 0 and `{vdd}` and 1 ns edges. The bridge levels
are model parameters, so they follow the deck's parameter `vdd`, not the
voltage of the vdd net: a supply that ramps or droops is not seen. A run
with `.param vdd=1.62` gave p_mux levels of exactly 0 and 1.620 V.
`--check` exits 1 when the committed netlist is out of date.

**Smoke bench** (`benches/cosim_smoke.sp`, run by
`scripts/run_deck.sh benches/cosim_smoke.sp /tmp/logic/smoke2`). The clock
is 7.68 MHz with 1 ns edges through 50 Ohm. Reset is released in the low
half of clock period 4, and slot 0 starts at t0 = 4 tclk. Figures:

| figure | value | expected (tb/phase_dump.sv) |
|---|---|---|
| x0_gf_start, _width | 9, 1 | slot 9 |
| x2a_d_start, _width | 17, 7 | p1 slots 1-7 |
| x3a_tl_start, _width | 9, 8 | p0 9-15 and p1 0 |
| mux_start, _width | 12, 4 | 12-15 |
| osel_normal | 0 | 0 |
| test mode bsel = 2: x2a_d_test_start, _width, osel_test | 17, 7, 1 | 17, 7, 1 |
| x1_d_test_max (test mode, bsel = 2) | 0 V | stays open |
| edge_delay_ns (clock edge to phase, both mid-swing) | 2.5 | adc_bridge 1 ns + d_cosim 1 ns + half of the 1 ns edge |

**Speed.** All timings are wall-clock on this machine with one thread.

| run | simulated | wall time |
|---|---|---|
| smoke bench (tstep 0.2 ns) | 11 us | 1.76 s (0.16 s/us) |
| same deck, tstep 0.2 ns | 111 us | 17.1 s (0.153 s/us marginal) |
| same deck, tstep 1 ns | 111 us | 3.7 s |
| same deck, tstep 5 ns | 111 us | 1.3 s (about 0.01 s/us) |

The cost follows the step, which also caps ngspice's largest step. The
logic itself costs about 0.01 s/us or less. In a whole-circuit bench the
transistors set the pace.

**Against Icarus.** Run once, with a one-off script under /tmp/logic/cmp
that is not in the repository. One deck was run for each mode (normal and
test 0-7), with tm and bsel held from t = 0. All 48 outputs were sampled
in the middle of each of 64 slots after two settling cycles and compared
with `table.txt` from `iverilog -g2012 rtl/phasegen_pkg.sv
rtl/phasegen.sv tb/phase_dump.sv`. That table is identical to
build/phases/table.txt. Result: 9 x 64 slots, 0 mismatches.

### Measurement code (`meas/`)

- `read_wrdata(path, nvec, min_rows=10)` returns (t, v[nvec, n]). It raises
  MeasError on: a missing or empty file, a wrong column count, text that is
  not a number (including a header from `wr_vecnames`), nan, a scale that
  differs between vectors or runs backwards, and too few rows.
- `tone_fit(t, v, freqs)` is a least-squares fit of DC plus
  Re(a e^{j2 pi f t}) on any sample times. It refuses a fit whose
  condition number is over 1e3. The seven response tones, read once a
  period, give 61 on 40 periods, 244 on 30 and 4079 on 20, so a response
  fit needs at least 30 output periods after settling.
- `held_samples(t, v, t_first, period, frac)` reads vout at
  t_first + (n + frac) period. The default read point is
  `FRAC_READ = 4.5/16`: the middle of slot 4, which is in mid-O and clear
  of the clock edges at slot boundaries.
- Means over time (`window_mean`, and through it offset, DC steps and
  power) are trapezoid integrals divided by the window's length, over
  whole output periods. ngspice's steps are uneven, so a plain mean of the
  samples would be wrong.
- `response_figures(t, v, ain, t_first)`:
  - It fits each tone's complex gain G on the read times less a lag of
    (0.5 + frac) periods. The lag is the time from y[n]'s latest input
    instant (the end of O(n)) to its read in period n+1.
  - The charge model (`model.charge.tone_gain`, read at the end of E)
    gives G/H = e^{-j w P/2} to within 1 degree at 100, 209 and 300 kHz.
    This confirms the convention and the sign (+H).
  - `resp_err_db` is the worst |20 log10 |G/H|| at 100, 209 and 300 kHz.
  - `resp_phase_err_deg` is the worst |arg G/H| at the same tones. Over
    30 degrees raises MeasError, because a wrong sign or a read one period
    off leaves |G| right.
  - The peak (R5) comes from a complex cubic in f fitted to G/H at
    189-229 kHz. The peak of H times that cubic is searched on a 1 Hz grid
    in 185-235 kHz and refined by golden section. With a quadratic, the
    2%-moved poles were found 0.09% off; with the cubic, within 0.011% on
    every shift tried (poles moved +-2% in frequency, radius +-2%, and
    two mixed shifts up to 3%).
  - `sin_phasor(amp, phase_deg)` converts ngspice's SIN source to the
    cos-convention amplitude.
- `notch_rejection(t, v, seg_peak, seg_notch, a_peak, a_notch)` fits each
  tone on its own segment (DC plus one tone) and returns 20 log10 of the
  peak-tone gain over the notch-tone gain.
- `offset_mv`, `dc_step_gain`, `power_mw` (power is -v i(vsrc); a negative
  mean raises).
- `cap_array_caps(netlist)` groups the mim units of cap_array by the port
  that their c0 reaches, through any depth of subcircuits. Ports are
  matched by name. W and L are in um, or in metres if under 1e-3; m= is
  counted. `expected_branch_gains(caps)` applies the signed table, with
  pairs taken as the mean of their halves. `branch_gains(...)` returns
  measured, expected and branch_err_pct.

**Tests.** Ran `python3 -m pytest tests/test_meas_*.py`: 74 passed in
0.8 s. The synthetic outputs hold H(z)'s decimated output from slot 12,
with a 5 mV spike at every slot edge, on uneven steps of 0.5-25 ns.
Results:

- The ideal H gives 208.600 kHz and 10.4929 dB.
- Poles moved +-2% in frequency are found within 0.1% of the moved
  response's own peak. That peak moves 1.71%, not 2%, because the zeros
  stay. The whole response stretched 2% is reported 2% off, to 0.1%.
- A gain of 2 or 1/2 gives resp_err_db 6.02.
- A sign swap raises. A read one period late raises.
- A reversed tone order raises. Amplitudes alone swapped give 1.94 dB.
- The worst-of-three is tested with unequal errors in both orders.
- Notch: the ideal H gives 80.02 dB. With the segments swapped, the
  rejection comes out negative.
- Test mode: a 0.3% error on every branch reads 0.30%. A PCTSC that acts
  as a TSI reads 200%. A factor 2 reads 100%.
- Every garbled netlist raises: cut before .ends, a port renamed, W not a
  number, no cap_array.

Test inputs: `tests/cases/gen_meas_cases.py` writes `cap_array_*.spice`
and `wr_*.txt`.

### Failures met

1. **vlnggen's shim reads outputs above bit 31 wrongly.** Verilator holds
   the 48-bit dout in a 64-bit word, and `verilator_shim.cpp` tests each
   bit with `(1 << i)`, an int shift. Bits 32-47 were read as bits 0-15.
   With the stock shim, 128 of 128 compared slots (normal and test2)
   differed from Icarus: x2a_d started in slot 9 instead of 17, osel never
   rose, and x1_d switched in test mode. Fix: build_cosim.sh puts a copy
   of the shim with `((uint64_t)1 << ...)` in `build/cosim/src`, which
   vlnggen finds first because "." leads ngspice's sourcepath. The script
   fails if the pattern it widens has gone. Afterwards: 0 mismatches.
2. **vlnggen names the library after the first argument ending in ".v".**
   With .sv sources it wrote a file called `.so`. Fix: build_cosim.sh
   renames it to phasegen_cosim.so.
3. **A `foreach` loop with `$ph_start` in the smoke deck.** ngspice read
   the variable `ph_start`, which does not exist. Fix: the loop is written
   out in full.
4. **osel figure.** The formula floor(v / (vdd/2)) gave 2 at vdd = 1.62,
   where the level is 1.62 V. Fix: floor(v / vdd + 0.5).
5. **edge_delay_ns came out as 523 ns.** It was measured to the first
   falling clock edge after slot 0, not the one that starts slot 9. Fix:
   search from slot 8.5.
6. **Icarus comparison.** Redirecting vvp's stdout into `table.txt` while
   tb/phase_dump.sv writes `table.txt` itself gave a mangled file. Fix:
   use the bench's own file.
7. **tone_fit's refusal bound.** At 1e6 it let 100 kHz against 100.01 kHz
   through (condition 2.7e4). Fix: 1e3.
8. **Test synthesis (tests only).** Step-shaped ripples on uneven steps
   biased the trapezoid mean (4.976 mV for 5 mV). ngspice puts points at
   edges, so the synthetic ripples now have 2 ns edges with their corners
   on grid points. Windows that ran past the record's end were shortened.

### Not done

- No whole-circuit bench uses `meas/` yet. The bench decks and their post
  scripts (response, notch, offset, testmode) belong to the circuit
  benches.
- `tones` and `ain` must be passed in the order the deck applies them.

## Capacitor array layout

`layout/cap_array.tcl` draws the array in Magic from the placement of
`scripts/gen_cap_array.py --grid`, the same grid the schematic is written
from, so the two can't disagree. `make layout` runs it into
`build/layout/cap_array.mag`, `.gds` and `ports.txt` (where each port is).
The schematic holds the 441 units and the two trim capacitors of X0 and
Y0, and the wiring comes from the extraction.

### How it is drawn

Every unit is alike: capm 5.4 um square on a 5.68 um metal 3 plate, a
1.2 um metal 3 ledge on the plate's bottom-route side, a 2 um capm contact
under a metal 4 pad, a 0.5 um metal 4 spine along the column and a metal 4
stub out to the plate's edge on the top-route side. A column faces a
top-plate channel on one side and a bottom-plate channel on the other. The
middle column's top side faces east and the sides alternate from there, so
a channel carries metal 4 top routes or metal 3 bottom routes, never both.

Each column has its own rows. Units of one run sit 1.2 um apart, the least
that capm.11 (capm to unrelated metal 3) allows, so that the spine crosses
short gaps. Between runs of two signal nets the gap is 2.92 um and holds a
metal 3 and a metal 4 vss strip. Between a run and a dummy it stays 1.2 um,
without strips. The south rings line up and the north edge follows the
column with the most run boundaries. A spine reaches 0.45 um into the gap
at either end of its run, so that an end unit sees about what a unit inside
the run sees.

The placement keeps each capacitor in long vertical runs, because a run
needs only one route: its top plates are joined by the spine and one exit
from its southern unit leads to its track. A run's track sits farther from
the column the farther north the run is, so no exit crosses another track.
A dummy run needs no track, since its exit ends on the metal 4 cover of the
vss rail beside it. X0 (19 units) holds the whole middle column and Y0
(42) the two columns beside it. Y0's four units beyond those columns sit at
the north end of the second column west, whose top side faces Y0's column,
and at the south end of the second column east. The northern ones are
joined to Y0's column by a metal 4 jog in their channel's outermost slot,
where no track has begun yet, and the southern ones have a track of their
own. The other odd capacitors share mirrored triangles in pairs, and the
rest is poured in point-symmetric pairs, so every centroid is exact.

Every column has a metal 3 vss rail 1.2 um off its plates on the top-route
side, covered by metal 4 that opens only where an exit or a join crosses.
The bottom tracks of X0 and Y0 have a vss track on each side. Top tracks
meet their buses south of the array, the side facing the switches, with
the PCTSC buses nearest, and no other port may cross a PCTSC bus or trim.
X0 has a single track and no bus. Bottom tracks reach metal 1 buses north
of the array through a metal 2 vss plane.

### Shields between top plates

Every top-plate route runs between vss, so that no top plate sees another.
This matters because a top plate floats for a slot in every branch: a
TSI's opens one slot before its bottom plate and follows vin, and a
PCTSC's swings by -vin in its flip slot, while the tops of B, D and E are
the virtual grounds themselves.

- In a channel, each track has a metal 4 vss guard 0.3 wide on its outer
  side, 0.3 um off (1.5 um for X0 and Y0). The guard starts as a strip
  across the channel just north of the track's exit, joined to the rail's
  cover, which ties it to vss, and runs down beside the track. The next
  track out lies beyond it, and the first track's inner side faces the
  cover. The outermost guards of the two columns touch. A track slot is
  1.26 um wide (0.66 um before).
- South of the array the top buses are metal 2 under a metal 3 vss plane
  that covers the whole south side, with a metal 2 vss strip between two
  buses. A track or port crosses other buses over the plane and meets its
  own through a hole in the plane, on a stacked via 2 and via 3. The
  covers and channel guards go on down to the last bus. A port, and X0's
  track, which goes on past the buses, have guards of their own (0.4 um
  wide where they need a via 3 to the plane). Buses are 1.6 um apart
  (0.9 um before).
- The trims of X0 and Y0 sit below the buses, each centred on its own
  port's line: capm on the plane, which is the trim's bottom plate (vss),
  a 1 um contact under the line and a metal 4 vss ring 0.5 um off the
  capm, open only where the line passes. Y0's port keeps far enough from
  X0's line for both rings.

Magic counts sidewall coupling to the nearest edge only and within 8 um,
and no coupling between two layers with a third between them. So a guard
between two tracks and the plane between a track and a bus that it crosses
each leave nothing in the extraction, where 1.2 pF had been.

Size: 414.1 x 231.3 um (95,789 um2, the sign-off's cap_array.area_um2),
21 x 21 units. The same counts drawn without the shields took 367.7 x
212.1 um (77,993 um2): the guards widen the channels by 46 um in all, and
the wider bus pitch and the trims add 19 um of height. Magic's full DRC
and the kit's KLayout deck are clean, and LVS matches.

### Ports

All top-plate ports are on metal 4 at the south edge (y = -47.60 um), all
bottom-plate ports on metal 3 at the north edge (y = 183.74 um). vss is on
metal 3 at the west end of the south header (y = -4.64 um). x in um, from
the cell's west edge (build/layout/ports.txt):

| capacitor | top (south) | bottom (north) |
|---|---|---|
| x0 | 212.14 | 199.78 |
| x1 | 169.00 | 206.02 |
| x2a | 143.72 | 190.34 |
| x2b | 272.64 | 222.22 |
| x3a | 297.92 | 241.10 |
| x3b | 113.22 | 169.00 |
| y0 | 222.22 | 143.72 |
| y1 | 319.60 | 272.64 |
| y2a | 93.54 | 113.22 |
| y2b | 337.68 | 297.92 |
| y3a | 360.62 | 319.60 |
| y3b | 74.38 | 93.54 |
| a | 378.70 | 337.68 |
| b | 54.70 | 74.38 |
| c | 34.28 | 54.70 |
| d | 18.60 | 360.62 |
| e | 395.34 | 378.70 |
| dm | 5.84 | 34.28 |

### Extracted figures

From `signoff run signoff/cap_array.toml` (SIGNOFF PASS, the planted fault
caught by LVS), bench `matrix` (benches/cap_array.sp, a capacitance matrix
from one port driven at a time, and each trim's copy measured alone),
extracted array drawn for the committed counts (X0 19, Y0 42, 356 units,
trims 2.33 and 7.66 um). Magic extracts once, with the kit's typical layer
capacitances, so the corners move the MIM model only: K rises 15% at
ss_cold and falls 14% at ff_hot while the wiring stays.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ratio_err, worst ratio error (%) | at most 0.2 | 0.014 | 0.012 | 0.016 |
| signal_coupling, worst from other plates (fF) | at most 0.25 | 0.101 | 0.101 | 0.101 |
| pctsc_ct, larger wiring Ct/K of X0, Y0 (%) | at most 3.0 | 1.82 | 1.58 | 2.11 |

signal_coupling now counts everything that other capacitors' plates, top
and bottom, put on a top plate, or on the bottom plate of X0 or Y0. Its
worst is the 0.101 fF from X3a's bottom plate onto Y0's bottom plate, as
before. On the array drawn before, counted the same way, it was 239 fF (on
B), with 1.2 pF between top plates in 153 pairs; the largest pairs were
Y1 to Y2a at 66 fF and C to D at 57 fF. pctsc_ct judges the wiring alone:
the post script takes off the trim, measured by itself at the same corner
(12.30, 14.79 and 10.13 fF for X0 at tt, ss_cold and ff_hot), and X0's
wiring reads 19.57 fF at all three.

Each capacitor at tt (fF): C is K_t to K_b, the MIM units plus 1.68 fF a
unit of metal 4 over the bottom plate, which the extraction counts although
capm lies between (every unit alike, so ratios keep). "Top" is everything
else on K_t but the trim, "tops" the part of it to other top plates and
"signal" the part to other capacitors' plates.

| K | units | C | ratio err (%) | top | tops | signal |
|---|---|---|---|---|---|---|
| x0 | 19 | 1202.4 | +0.006 | 19.6 | 0.000 | 0.000 |
| x1 | 9 | 569.5 | -0.009 | 163.7 | 0.000 | 0.021 |
| x2a | 9 | 569.5 | -0.009 | 158.6 | 0.000 | 0.012 |
| x2b | 9 | 569.5 | -0.010 | 156.7 | 0.000 | 0.006 |
| x3a | 22 | 1392.2 | +0.001 | 125.3 | 0.000 | 0.007 |
| x3b | 22 | 1392.2 | -0.002 | 179.3 | 0.000 | 0.031 |
| y0 | 42 | 2658.0 | +0.005 | 48.4 | 0.000 | 0.003 |
| y1 | 10 | 632.8 | +0.000 | 93.9 | 0.000 | 0.017 |
| y2a | 7 | 442.9 | -0.010 | 156.6 | 0.000 | 0.003 |
| y2b | 7 | 442.9 | -0.014 | 187.4 | 0.000 | 0.010 |
| y3a | 21 | 1328.9 | -0.001 | 196.8 | 0.000 | 0.045 |
| y3b | 21 | 1328.9 | +0.000 | 175.1 | 0.000 | 0.043 |
| a | 39 | 2468.0 | +0.001 | 255.2 | 0.000 | 0.064 |
| b | 41 | 2594.5 | -0.001 | 385.9 | 0.000 | 0.054 |
| c | 27 | 1708.7 | +0.003 | 170.8 | 0.000 | 0.051 |
| d | 22 | 1392.2 | +0.002 | 175.4 | 0.000 | 0.049 |
| e | 14 | 886.0 | +0.003 | 132.3 | 0.000 | 0.026 |
| dm | 15 | 949.2 | -0.002 | 216.5 | 0.000 | 0.029 |

The top plates of the TSI and loop capacitors carry 94 to 386 fF, now
almost all to vss: it loads the virtual grounds and moves no signal
charge. model/array_extracted.json holds these per capacitor for the count
search (`make array-parasitics`), with each trim apart (trim_ff).

Run times (8 cores, shared): drawing 1.5 s (`make layout`), DRC 5 s
(KLayout and Magic), LVS 1 s, extraction 1 s, the matrix bench 3 s a
corner, the whole `signoff run signoff/cap_array.toml` 20 s with the
planted fault.

### Ct of X0 and Y0

Ct in fF at tt: the array's wiring from the extraction
(array_extracted.json), the trim, route and switch as the count search
takes them (model/counts.json):

| | wiring unshielded | wiring now | trim | route | switch | Ct | wiring / K |
|---|---|---|---|---|---|---|---|
| X0 (19 units) | 12.45 | 19.57 | 12.30 (2.33 um) | 1.54 | 6.32 | 39.73 | 1.63% |
| Y0 (42 units) | 32.44 | 48.40 | 121.99 (7.66 um) | 1.54 | 11.04 | 182.97 | 1.82% |

The wiring grew with the shields. X0's track now crosses the buses over
the plane and runs on past them to its trim, about 45 um of metal 4 over
metal 3 between guards, where before it ran over the substrate. Y0's bus
is metal 2 under the plane. Of X0's 19.57 fF, 14.9 fF go to vss and
4.7 fF to the substrate, and nothing to another capacitor. Guards 3 um off
the PCTSC routes instead of 1.5 um gave 19.0 fF on X0 and 50.3 fF on Y0
(a longer bus), so they were not kept: the fringe to the plane dominates.

Before the shields, the array part of Y0's Ct had been brought from 65.3
to 32.4 fF in these steps, each on the counts of that time and extracted
the same way:

| attempt | Y0 array (fF) | X0 array (fF) | what limited it |
|---|---|---|---|
| drawn first | 65.3 | 16.5 | a track of 18 rows for Y0's northern unit beside X1's track (6.8 fF to X1 alone); four tracks down to Y0's bus, the farthest of the buses |
| 1. dummies tied to the rail, PCTSC buses nearest, other ports kept off them, northern unit joined, southern unit with its own track | 41.3 | 17.0 | spine and pad of every unit, three tracks and a long bus |
| 1b. as 1, the southern unit joined across the bottom channel instead | 37.5 | 17.0 | the join runs over Y0's own plates and bottom tracks: Y0 rose 1.2 fF (ratio error +0.05%), so it was dropped |
| 2. no rail cover beside X0 and Y0 | 40.5 | 16.3 | the fringe went from vss to the substrate; floating ring dummies (failure 10) |
| 3. rows 1.2 um apart everywhere | 32.7 | 13.0 | 0.754 fF from X3a's bottom plate onto Y0's (failure 11) |
| 3b. per-column rows, narrow inside runs, wide between signal runs | 33.0 | 12.9 | ratio error 0.040% (failure 12) |
| 3c. as 3b, spine ends 0.45 um into the gaps, PCTSC tracks clear of the cover | 32.4 | 12.5 | spine and pad of every unit, tracks, bus |

### Counts, trims and the fixed point

The count search now puts a trim on each PCTSC top plate, sized to null
the notch at typical, and the rounds (`make -o model/counts.json netlists
layout array-parasitics`, then `python3 -m model.design --write
model/counts.json` and `python3 scripts/gen_cap_array.py`) settle within
three:

| round | drawn (trims X0 / Y0, um) | wiring X0 / Y0 (fF) | search gives (trims, um) | with_ct; MIM corners 0.864 / 1.154 (dB) |
|---|---|---|---|---|
| 0 | unshielded, 2.96 / 8.16 | 12.45 / 32.44 | 356 units, 2.96 / 8.16 | 89.03; 68.63 / 72.00 |
| 1 | shielded, 2.96 / 8.16 | 19.66 / 48.57 | 356 units, 2.32 / 7.66 | 102.72; 66.67 / 68.38 |
| 2 | shielded, 2.32 / 7.66 | 19.57 / 48.40 | 356 units, 2.33 / 7.66 | 99.98; 66.97 / 67.98 |
| 3 | shielded, 2.33 / 7.66 | 19.57 / 48.40 | the same | the same |

The counts never moved (X0 19, X1 9, X2 9, X3 22, D 22, C 27, E 14, Y0 42,
Y1 10, Y2 7, Y3 21, A 39, B 41, balance dummy 15), only the trims. The
design calculation (`python3 -m model.design`) gives a peak of 208.39 kHz
and 10.542 dB with Ct, a notch of 99.98 dB at typical and 66.97 and
67.98 dB at the MIM corners. The shields cost 1.7 and 4.0 dB there, since
the wiring, which does not track the units, grew by 7 and 16 fF.

### Whole circuit on the shielded array

`signoff sim signoff/bagdec.toml BENCH --corner C --samples 0 --out
build/runs/...`, the array extracted as drawn here, the other blocks as
schematics:

| bench, corner | unshielded array | shielded array | schematic array |
|---|---|---|---|
| response, tt: peak | 215.3 kHz | 208.18 kHz, 10.55 dB | 208.6 kHz |
| notch, tt | 58.5 dB | 66.7 dB | 68.5 dB |
| lag, ss_cold: spread | 6.7 ns | 1.15 ns | 0.18 ns |

The response run on the shielded array also gave resp_err 0.066 dB,
power 0.835 mW and settling 0.0026%, all met. The peak is back within
its limits (204.82 to 213.18 kHz), and the notch within 2 dB of the
schematic array's.

The lag spread is still over its 0.5 ns. The branch switches in the top
level were sized for the 358-unit set (X2 11, X3 21, Y0 40, Y1 11, Y3 19),
and the lags follow the units now on each: X2 8.97 ns, Y1 9.24 ns against
X3 9.86 and Y3 10.04 ns. `python3 scripts/size_branches.py` for the
committed counts gives new bottom switch widths of 8.96 um for X2 (10.29
now), 17.70 um for X3 (17.58), 32.71 um for Y0 (31.35) and 17.68 um for Y3
(16.59).

### Routes to the level above

With the top-plate switches in a row right below the array, each top port
drops straight down: about 20 um of metal 4 (0.076 fF/um to substrate,
about 1.5 fF a net). The bottom ports are on the north edge: with the
bottom-plate switches in a row along it, about 20 um of metal 3 (0.09 fF/um,
about 2 fF); with them south of the array, about 260 um of metal 3 around
its side (about 23 fF a net). X0 and Y0's bottom routes meet the virtual
ground when they deliver and want a vss track beside them on that way, and
every top route wants vss beside it as well.

### Failures met, cause and fix

1. **Tcl `expr` on a joined list.** `expr {([join $xs +]) / ...}` stopped
   with "can't use non-numeric string as operand": inside braces the
   joined string is one operand. Fix: `tcl::mathop::+ {*}$xs`.
2. **5560 DRC errors from overlapping cells.** `load cap_array` read the
   previous run's cap_array.mag, and the script painted over it. Fix: the
   script deletes its outputs first, and so does the Makefile.
3. **740 errors of capm.11 (capm to unrelated metal 3 under 1.34 um).**
   Magic flags any metal 3 edge within 1.34 um of a capm that it does not
   surround, the bottom plate's own stubs included, and the rails and row
   shields sat 0.8 to 1.06 um off the plates. Fix: the 1.2 um ledge where
   stubs leave the plate; rails and first bottom tracks 1.2 um off the
   plates; shielded row gaps of 2.92 um, which put the strips 1.2 um off.
4. **Signal coupling over the limit on the first extraction.** Top plates
   took up to 0.44 fF (B) and 0.37 fF (Y3b) from other bottom plates: the
   fringe of plate edges across the top-route channels onto metal 4 of the
   next column, which the metal 3 rail alone did not stop (shortening the
   stubs changed nothing). Fix: the metal 4 cover over each rail, with
   via 3 to it between units.
5. **Y0's Ct 120 fF (4.8%) on the first cut.** Y0's odd units sat in a
   corner of the array (an exit 18 rows long, a bus across 15 columns), and
   its tracks ran 0.3 um from other tracks. Fix then: a PCTSC triangle near
   the middle, 1.5 um clear beside PCTSC tracks and 3 um around their
   buses (65 fF), then the attempts above (32.4 fF).
6. **18 floating metal 4 pieces.** The rail covers' ends past the last exit
   had no via; the extraction named them net_..._m4, which
   scripts/array_parasitics.py refuses. Fix: a via 3 at both ends of every
   cover.
7. **First placement: 13 runs in a column.** Compact triangles near the
   middle split the poured runs, and the widest column sets its channels.
   Fix: each pair's triangle is the candidate that leaves the fewest runs.
8. **`alter @v_x0_t[acmag]=1` left every current at zero** in the matrix
   deck. Fix: `alter v_x0_t ac=1`.
9. **Rows refused: "the deck of bench matrix never uses {vdd}".** The array
   has no supply. Fix: each row says so in its reason.
10. **Four extra top-plate nets in LVS** with the covers taken away beside
    X0 and Y0: the ring dummies there reached vss only through the cover.
    Fix: a dummy's exit has its own via 3 to the rail.
11. **0.754 fF from X3a's bottom plate onto Y0's** with every row 1.2 um
    apart: Y0's two lone units faced X3a units across a gap too narrow for
    the metal 3 strip, and B's top plate rose to 0.19 fF the same way. Fix:
    rows per column, 2.92 um with both strips between runs of two signal
    nets (0.101 fF again).
12. **Ratio error 0.040% (Y2a)** with narrow gaps inside runs and the spine
    ending at the plate edge: a unit inside a run took more of the spine's
    fringe than an end unit. Fix: spine ends 0.45 um into the gap (0.021%).
13. **"join of y0 at row 6 crosses the track of d"** on a 21 x 21 core,
    where a Y0 run that is not at a column's north end faced a Y0 column.
    Fix: a run is joined only where no other net's track passes.
14. **`make netlists` rewrote model/counts.json** from the new extraction,
    because the Makefile rebuilds the counts whenever the extraction is
    newer. Fix: the array for the committed counts is built with `make -o
    model/counts.json netlists layout array-parasitics`.
15. **The planted fault's patch no longer applied** after the drawing
    moved. Fix: tests/faults/unit_on_neighbour_plate.patch made again for
    the new script, with the same slip (LVS still catches it). It was made
    again for the shielded drawing in the same way.
16. **Counts without a fixed point.** Without a trim, the count search
    never came back to the counts it was drawn for: four sets of 346 to
    374 units followed each other, each with only 47 to 50 dB at its own
    array's Ct, because whole units step the ratios coarsely and the search
    had used Ct as its fine trim. Fix: a trim MIM on each PCTSC top plate,
    which the search sizes (model/design.py), and the rounds above.
17. **Top plates coupled to each other.** The extraction put 1.2 pF between
    the top plates of different capacitors (153 pairs, along adjacent
    tracks and the parallel buses south of the array). The rows had taken
    this as harmless, but every top plate floats for a slot and three are
    the virtual grounds. On the whole circuit it moved the peak to 215.3 kHz
    and cost 10 dB of notch (the same benches, table above). Fix: the shields above, and a
    signal_coupling row that counts top plates as well.
18. **met3.3c and met3.3d at the plane's holes, 352 of them, and met3.1
    slivers.** A wide metal 3 wants 0.4 um to other metal 3, and the holes
    of neighbouring buses, 0.9 um apart then, left thin plane between
    them. Fix: holes 0.4 um around the island, and buses 1.6 um apart,
    which leaves 0.4 um of plane between the holes of neighbours.
19. **met3.6 on the islands.** A 0.4 um square island under the stacked
    vias is 0.16 um2, under the 0.24 um2 minimum. Fix: islands of 0.6 x
    0.4 um, long across the bus.
20. **m4.3 and met4.2 at the guards' vias.** A via 3 on a 0.3 um guard
    leaves too little metal 4 around the cut and comes within 0.3 um of
    the port. Fix: a track's guard needs no via, since its strip over the
    exit joins the rail's cover, and the guards of ports and the trims'
    rings, which stand alone, are 0.4 um wide.
21. **array_parasitics refused the first shielded extraction** with "a unit
    between x0_t and vss, not one capacitor's plates": the trim. Fix: a MIM
    from a PCTSC's top plate to vss is its trim, reported apart (trim_ff)
    and left out of top_ff; any other MIM to vss is still refused.
22. **LVS: "XCtrim_x0 is area=5.3824 in the schematic and area=8.7616 in
    the layout"** after the first round. `make -o model/counts.json layout`
    takes the counts as old, so the layout was not drawn again for the new
    trims. Fix: the GDS is deleted before each round's `make`.

### Not done

- The lag spread on the whole circuit needs the branch switches sized for
  the committed counts (above).
- Y0's southern extra units have their own track and widen Y0's bus by
  about two columns; joining them across the bottom channel saves 3.8 fF
  but moves Y0's value by 0.05%.
- The buses south of the array are long (the pour puts a capacitor in two
  mirrored columns), and X0's route crosses all of them over the plane,
  which sets the floor of its wiring Ct.
- The placement pours each capacitor in one or two column pairs: its
  centroid is exact, but second-order gradients are not cancelled the way
  a finer interleave would.

## Output sample-and-hold

netlist/outsh.spice. A static select (V1, or V2 in test mode with an X
branch) feeds a track switch onto a 2 pF kit MIM; vout tracks in slots 9-15
and 0 (test mode: slot 0 alone) and holds otherwise. The next stage of
benches/fixture.spice loads vout with a kit tg closed in E (phase c_t) onto
1 pF, plus 0.2 pF of wire.

| device | size (um) | why |
|---|---|---|
| xs1, xs2 select | wn 16, wp 32 | static, so wide: about 0.8 kOhm at ss_cold |
| xtr track | wn 6, wp 6 | about 3.7 kOhm at ss_cold near agnd; with the select, 10 ns into 2.2 pF |
| xdm dummy | wn 3, wp 3 | half of each track device, shorted on vout, gates in antiphase |
| xch hold | 31.5 x 31.5 MIM, 2.0 pF | what the dummy leaves of the track switch's charge scales as 1/C |

When the track switch opens, the NMOS's electrons fall with the level and
the PMOS's holes rise with it, so their signal-dependent parts add on the
hold; only their constant parts cancel. Equal channel areas (the former
sizes, wn 4 and wp 1.7) therefore did not cancel anything that depends on
the signal. The dummy takes back the half of the channel charge that a
fast edge leaves on the hold, at every level, since its devices see the
same gate swing and the same level as the track switch.

The next stage's switch opens at the end of E and leaves part of its own
channel charge on vout. While the hold opened on that same edge, this
charge stayed on the hold: +0.16% of gain at tt (+0.03% to +0.22% over the
corners, table below), against at most 0.03% for the hold alone with the
next stage held closed, and every branch read 0.14% to 0.18% high in test
mode. The hold now tracks one slot longer and opens at the start of slot 1.
The next stage's charge then flows back through the track switch to V1,
which OTA1 restores within the slot. The loop does not see this, because
the top plates of A and C open at the end of E and fix their charges. At
the start of slot 1, A's bottom switch opens on V1 together with the hold,
and the X branches begin to deliver into vg1 after the phase driver's
turn-on delay, at least 1.9 ns after the hold is off. In a variant of the bench with an
X1 branch delivering +-41 mV steps of V1 from slot 1, vout moved by at most
0.02 mV between the two signs.

A bottom-plate hold (its vss-side switch opening first) would not help. The
charge to remove is the next stage's, not the hold's. And a hold that is
read as a voltage must put its bottom plate back on vss, after which the
top plate's island holds the track switch's charge as before; reading the
floating bottom plate instead inverts the output and scales it by
C / (C + Cp), Cp being the MIM's bottom-plate parasitic.

What remains is the hold's own charge. Its split between V1 and vout moves
with the corner, so the half-size dummy takes back slightly too much at
ss_cold (-0.06%) and too little at ff_hot (+0.03%), and A's bottom switch,
which now opens on the same edge, adds about 0.01% (with that switch
opening a slot later in the bench, -0.047% at ss_cold and +0.030% at
ff_hot). A faster gate edge,
the hold's phase driver at drv = 2, did not help: -0.059% at ss_cold,
+0.070% at ff_hot. We found no size or drive that keeps the split still
over the corners (failure 3 and the drv = 2 run), so this part stays.

In test mode the output tracks in slot 0 alone. Tracking in slots 12-15
and 0, the branches read 0.030% to 0.068% high and the ripple reached 2.85%
of the step (Y2), because vout followed V1 in E and then held V1 as the
switches at the end of E left it, about 1 mV lower with Y2. With slot 0
alone, what ripple is left comes from vout following V1 through slot 0 and
from the next stage sharing its own sample with the hold when it closes
again in slot 9.

### Bench and figures

benches/hold.sp runs the hold with its real drive: OTA1 in its E
configuration (kit MIM of the counts in benches/params.spice, A switched as
in the loop with agnd in place of vg2), held at a level by a DC path,
phases of the dac_bridge's shape through phase drivers, and the fixture's
next stage. Five copies at agnd -0.25, -0.1, 0, +0.1, +0.25 V, and two more
at -+0.1 V whose next stage stays closed. The hold's error is vout in mid-O
less V1 just before the hold opens, and the next stage's own sample is read
against V1 at the end of E. The gain error is the slope from -0.1 to +0.1 V,
the test mode's step. The deck runs at reltol 1e-4 (failure 5) and takes 16
to 19 s. `signoff sim signoff/bagdec.toml hold --corner C`, schematic
netlists; "before" is commit 49ac8c4 (the hold opening at the end of E) on
its own bench with the same reltol added:

| design, corner | error at -0.25, -0.1, 0, +0.1, +0.25 V (mV) | gain error (%) | hold alone (%) | next stage's own sample (%) |
|---|---|---|---|---|
| before, tt | -0.37, -0.15, +0.01, +0.17, +0.42 | 0.159 | 0.003 | 0.344 |
| before, ss_cold | -0.27, -0.20, -0.17, -0.13, +0.05 | 0.034 | -0.028 | 0.162 |
| before, ss_hot | -0.25, -0.08, +0.05, +0.18, +0.40 | 0.128 | -0.003 | 0.293 |
| before, ff_hot | -0.17, +0.15, +0.37, +0.59, +0.92 | 0.220 | 0.024 | 0.420 |
| after, tt | -0.16, -0.14, -0.13, -0.14, -0.13 | -0.001 | 0.002 | 0.346 |
| after, ss_cold | -0.05, -0.03, -0.08, -0.15, -0.14 | -0.058 | -0.057 | 0.164 |
| after, ss_hot | -0.10, -0.08, -0.08, -0.08, -0.07 | -0.000 | 0.009 | 0.294 |
| after, ff_hot | -0.37, -0.30, -0.26, -0.22, -0.17 | 0.042 | 0.031 | 0.419 |

Whole circuit, test mode at tt (`signoff sim signoff/bagdec.toml testmode
--corner tt -j 2`, schematic netlists, the array as drawn and extracted),
branch_err_pct with ripple_pct after it; every branch reads high unless
marked (-):

| branch | before | track in 12-15 and 0 | after (track in slot 0) |
|---|---|---|---|
| 0 X0 | 0.159, 0.10 | 0.049, 0.16 | 0.005 (-), 0.15 |
| 1 X1 | 0.175, 0.31 | 0.063, 0.49 | 0.004, 0.54 |
| 2 X2 | 0.137, 0.29 | 0.030, 0.47 | 0.020 (-), 0.54 |
| 3 X3 | 0.155, 0.19 | 0.046, 0.25 | 0.007 (-), 0.28 |
| 4 Y0 | 0.152, 0.15 | 0.058, 0.36 | 0.013, 0.25 |
| 5 Y1 | 0.152, 0.28 | 0.066, 1.97 | 0.016, 0.69 |
| 6 Y2 | 0.182, 0.45 | 0.068, 2.85 | 0.030, 1.09 |
| 7 Y3 | 0.138, 0.17 | 0.056, 0.96 | 0.008, 0.32 |
| spread | 0.137 to 0.182 | 0.030 to 0.068 | 0.004 to 0.030 |

Response, `signoff sim signoff/bagdec.toml response --corner C`, before and
after: at tt peak 208.31 and 208.04 kHz, 10.552 and 10.532 dB, resp_err
0.068 and 0.088 dB, settle_pct 0.00264% both; at ss_hot 208.67 and 208.50
kHz, 10.569 and 10.554 dB, resp_err 0.082 and 0.068 dB, settle_pct 0.0142%
both. Each tone's gain falls by 0.014 to 0.022 dB at tt and 0.011 to 0.017
dB at ss_hot, about the hold's former gain error (0.014 and 0.011 dB); the
further 0.005 dB at tt is not traced. The nominal offset at tt
(`offset --corner tt --samples 0`) moves from 1.91 to 2.65 mV, because vout
now holds V1 after the switches at the end of E have kicked it.
Over the 16 mismatch draws at tt (`offset --corner tt -j 2`) the offset
reads 0.39 to 5.70 mV (sigma 1.56 mV), against 0.25 to 4.97 mV (sigma
1.49 mV) before.

### Design failures met, cause and fix

1. **The hold's comment said the channel charges cancel.** They add (see
   above): 0.137% of gain at tt from the hold alone. Fix: the dummy switch;
   the comment now says what happens.
2. **A local delay on the track switch caught V1's kick.** A phase driver
   inside outsh, fed by s_mux_b, opened the track switch about 3.5 ns late.
   With A's top-plate switch held still, the gain error fell to 0.10% at tt;
   with it opening at the same edge, as in the circuit, V1 is kicked by
   4 mV at that edge and the late hold caught part of it: -0.20% at tt and
   0.79% at ss_cold. Not kept: the hold now opens a whole slot later, from
   the phase table, once V1 has recovered.
3. **A wider track switch bowed the error.** Track wn 12, wp 24 with a
   12-um dummy: the phase driver's edge is slower on the larger gates, more
   of the charge flows to the V1 side, and the half-size dummy took back too
   much: the hold alone read -0.10% at tt and the error bowed over the range
   (-0.44, -0.63, -0.67, -0.65, -0.42 mV). Track wn 6 with wp 12 read -0.055%
   alone at ss_cold. Fix: wn = wp = 6, dummy 3.
4. **A failed measure printed figures.** The first bench printed each
   level's error inside its loop, so a level that was not read left zeros
   before the error line. Fix: figures are printed only once every level is
   read.
5. **The bench's figure moved with the time step.** At ngspice's default
   reltol (1e-3) the gain error moved by up to 0.06% between maximum steps
   of 5, 1 and 0.2 ns (the slot-1 hold at ss_cold: -0.024, -0.036,
   -0.088%), and the figures recorded for the slot-0 hold (0.152, 0.066,
   0.109, 0.192% at tt, ss_cold, ss_hot, ff_hot) were up to 0.03 points off
   the converged ones in the table above. At reltol 1e-4 the figure holds
   within 0.003% from 5 to 1 ns, so the bench sets it (reltol 1e-5 with
   vntol 1e-8 had ended in "Timestep too small" at a phase driver).
6. **The next stage's charge stayed on the hold.** Every branch read about
   0.15% high in test mode, a third of the branch-gain budget, because the
   hold opened on the edge where the next stage opens. Fix: the hold opens a
   slot later (phase table); test mode above, 0.004% to 0.030%.
7. **Tracking in slots 12-15 and 0 raised the test-mode ripple** to 2.85%
   (Y2, table above). Fix: test mode tracks in slot 0 alone, 1.09%.

### Not done

The V2 path (osel = 1) is not benched apart: it has the same switches, and
test mode's X branches go through it (branches 0-3 above). After the
change of the track window, notch, model and the response at ss_cold and
ff_hot are not rerun. The datasheet and the README still give the former
track window (slots 9-15, test mode 12-15) and the former hold_gain figures.

## Settling

In E, OTA2 settles Y0's charge from slot 10 and OTA1 follows through C and
E, so V1 has 390 ns and comes second. The plan's budget is an OTA time
constant of at most a tenth of the phase at ss_hot.

### Measurement

meas/settling.py. For each phase of a record we take the node's step (its
value at the phase's end less that at the end of the phase before) and its
motion over the last 40 ns, both read 1 ns before the phase signal's edge
(p_c_t ends E, p_a_d ends O). The least-squares slope of motion against
step over the record's phases is the settling fraction; the intercept is
what moves regardless of the step. That keeps the leakage drift at 125 C
(V1 and V2 move about 0.25 mV a microsecond in O, the same in every period)
out of the figure. For one exponential of time constant tau that starts T
before the end, the fraction is exp(-(T - w)/tau)(1 - exp(-w/tau)); a pole
of 52 ns (a tenth of the phase) starting in slot 10 gives 0.064%.
tests/test_meas_settling.py checks known exponentials to 1%, two time
constants a factor 2 apart, a drift that must not count, the worst of the
four in both orders, and garbled records.

The response bench saves V1, V2, p_c_t and p_a_d (settle.dat) and its post
script prints settle_v1_e_pct, settle_v2_e_pct, settle_v1_o_pct,
settle_v2_o_pct and their worst, settle_pct, over the same 50 us as the
response, so no simulated time is added. The project's row settling holds
settle_pct to 0.06% at every corner.

### Cause

First runs on the landed design (the hold's dummy already in, which does
not change settling): the response deck cut to 30 us with V1 and V2 saved
(a scratch configuration under build/, the same decks and corners), the
median over the phases of motion over step, and the slope above:

| corner | V1, E: median / slope (%) | V2, E | V1, O | V2, O | V1's tail in E (ns) |
|---|---|---|---|---|---|
| tt | 0.0049 / 0.0044 | 0.0029 / 0.0025 | 0.0016 / 0.0010 | 0.0005 / 0.0001 | 38 |
| ss_cold | 0.077 / 0.064 | 0.0076 / 0.0077 | 0.0020 / 0.0011 | 0.0005 / 0.0001 | 50 |
| ss_hot | 0.086 / 0.075 | 0.037 / 0.013 | 0.017 / 0.0011 | 0.011 / 0.0002 | 58 |

The tail's time constant is the local one of V1's motion in E, read from
successive 20 ns differences; it stays the same through the phase, so one
mode sets it. V2 settles; O settles; at ss_hot the medians in O are the
drift. V1 in E is slow, and the same runs with the hold and the next stage
taken off vout gave a tail of 30 ns (ss_cold) and 33 ns (ss_hot). So the
cause is OTA1's load in E: A (2.4 pF), the hold (2.2 pF), the next stage
(1 pF) and the compensation, at a feedback factor of 0.27. At ss_cold the
hold's path (about 30 ns of RC through the former select and track
switches) added a pole-zero pair in the loop as well. Slewing and the
branch switches' RC were not it (the tail is exponential from 100 mV steps
down, and without the hold it is the loop's own).

### Fix

- Hold path: select wn 16, track wn 6, wp 6 (section above), about 10 ns.
  Alone it took ss_cold to 0.022% and ss_hot to 0.059% (slope of V1 in E).
- OTA at 1.5 times the current: every width of xschem/ota.sch times 1.5 at
  the same current density (tail 150 uA = 15 x the bias block's MN6,
  folding sources 105 uA), so the bias block and every Vds stay as they
  were, and CC from 0.66 to 1.33 pF, so that the lightly loaded loops keep
  their crossover. With ibias raised to 15 uA as a first test, V1's tail at
  ss_hot fell to 40 ns and its slope to 0.0062%.

Final, `signoff sim signoff/bagdec.toml response --corner C --samples 0`,
schematic netlists, array as merged from main at b6c9d8c:

| corner | settle_pct | V1, E | V2, E | V1, O | V2, O | power (mW) | peak (kHz, dB) | resp_err (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.0017 | 0.0003 | 0.0017 | 0.0004 | 0.00005 | 0.834 | 207.80, 10.486 | 0.113 |
| ss_cold | 0.0027 | 0.0027 | 0.0023 | 0.0004 | 0.00003 | 0.732 | 210.42, 10.488 | 0.156 |
| ss_hot | 0.0060 | 0.0060 | 0.0029 | 0.0004 | 0.00006 | 0.752 | 208.03, 10.491 | 0.117 |
| ff_hot | 0.0014 | 0.0002 | 0.0014 | 0.0005 | 0.0001 | 1.060 | 208.40, 10.514 | 0.075 |

The cost is power: 0.584 mW at tt before, 0.834 mW now (limit 1.0 at tt);
ff_hot draws 1.06 mW, which no row limits. OTA2 did not need the current.
Scaling OTA1 alone would save about 0.13 mW at tt but needs a parameter on
the cell and its own line in netlist/loop.spice.

### Stability with the loads as built

benches/stability.sp now builds the whole switched network (the array cell,
every branch, the dummy, A and C, the hold and the next stage, each switch a
kit tg of the widths in netlist/bagdec.spice through benches/params.spice)
and freezes it in one slot of period 0, gates held as the phase table has
them. Both OTAs and their bias run in every copy. Five copies: O (slots
1-7), E (slots 10-15) and the slots between (0, 8, 9). pm1_deg and pm2_deg
are the worse of O and E; pm*_idle_deg the worst of the others. A run takes
20 s. `signoff sim signoff/bagdec.toml stability --corner C`, schematic:

| corner | OTA1 O | OTA1 E | OTA2 O | OTA2 E | OTA1 slots 0, 8, 9 | OTA2 slots 0, 8, 9 |
|---|---|---|---|---|---|---|
| tt | 74.0 (21.6 MHz) | 90.5 (6.2 MHz) | 76.8 (16.9 MHz) | 79.7 (21.2 MHz) | 56.0, 52.6, 88.4 | 37.5, 33.4, 44.2 |
| ss_cold | 77.3 (34.6) | 105.9 (7.9) | 88.6 (20.5) | 73.4 (42.6) | 56.9, 54.9, 100.0 | 41.1, 39.2, 48.9 |
| ss_hot | 82.0 (16.9) | 95.3 (4.7) | 83.0 (12.7) | 90.9 (17.6) | 60.4, 57.6, 92.9 | 44.5, 41.8, 51.0 |
| ff_hot | 70.4 (20.0) | 88.4 (5.7) | 74.0 (16.0) | 74.8 (19.7) | 55.5, 51.5, 86.4 | 36.2, 31.3, 42.6 |

So pm1_deg is 74.0 / 77.3 / 82.0 / 70.4 and pm2_deg 76.8 / 73.4 / 83.0 /
74.0 deg (tt / ss_cold / ss_hot / ff_hot). With the former OTA and the new
bench (and the array before b6c9d8c, with its estimated wire loads) pm1_deg
was 75.3 / 80.3 / 83.9 / 71.3 and pm2_deg 80.2 / 89.4 / 85.4 at the first
three; the former bench's figures (65.0 and 73.2 at tt) had the hold at
1 pF, no switches and no junctions. OTA1 in E is above 90 deg because the hold and
A hang on V1 through switches, which adds a zero.

Between its transfers (slots 0 and 8) OTA2 has only B on vg2: nearly a
follower with about 1 pF of load, 31 deg at ff_hot. Nothing enters vg2
then, so its charge is kept and a ring dies within the slot (about 10 ns
at that damping) without leaving an error. CC was grown with the current so
that these margins stay near the former OTA's: 36.7 against 35.4 deg at
ff_hot, both on the array with its former estimated wire loads (with CC
grown only to 1.0 pF the new OTA gave 28.9). No row holds them.

### OTA figures at the new size

ota_char.sp (part 2 now loads OTA1 in E with 2.2 pF and 1 pF for the hold
and the next stage), `signoff sim crossings/bagdec.toml ota_char --corner
C --samples 0`, schematic:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| DC gain, out at agnd (dB) | 79.7 | 78.7 | 77.7 | 79.2 |
| gain at agnd -0.45 / +0.45 V (dB) | 79.6 / 75.0 | 78.0 / 72.5 | 70.5 / 64.6 | 79.4 / 74.9 |
| swing with gain >= 62 dB, down / up (V) | >= 0.60 / >= 0.60 | 0.57 / 0.55 | 0.49 / 0.46 | >= 0.60 / >= 0.60 |
| unity-gain frequency with 5 pF (MHz) | 35.4 | 34.9 | 26.3 | 33.8 |
| phase margin with 5 pF, open loop (deg) | 50.8 | 54.8 | 57.1 | 48.3 |
| settling tau, worst of the four configurations (ns) | 27.9 | 27.7 | 32.1 | 28.1 |
| OTA supply current (uA) | 207.9 | 204.1 | 208.3 | 211.0 |
| bias block current (uA) | 39.9 | 39.1 | 39.8 | 40.4 |
| tail Vds (V) | 0.363 | 0.230 | 0.316 | 0.511 |
| least Vds - Vdsat, OTA / bias (V) | 0.060 / 0.053 | 0.046 / 0.041 | 0.068 / 0.062 | 0.072 / 0.064 |
| systematic offset (mV) | -0.03 | -0.02 | -0.03 | -0.05 |

Gain, swing and headroom are those of the former size, as they should be at
the same current density. A follower now needs more than 5 pF for 60 deg
(48 to 57 deg with 5 pF); no configuration of the decimator is a follower
with a light load except OTA2 between its transfers (above). The worst
settling tau of this idealized bench (kit MIM to agnd, no switches) is OTA1
in E; the whole circuit's tail is longer (40 ns at ss_hot) because the real
hold and A hang on V1 through switches.

### Design failures met, cause and fix

1. **The stability bench lost its values between analyses.** A vector made
   by `let` after one `ac` is gone after the next one (a new plot), so the
   final `if missing = 0` failed with "vector missing is not available".
   Fix: flags and margins are carried in `set` variables.
2. **signoff sim --at passes 4.0.** `signoff sim ... testmode --at
   branch=4` gave SIGNOFF_BRANCH = "4.0", and benches/testmode.py's int()
   refused it. Fix: the bench reads the number and checks that it is whole.

### Not done

- The OTA figures of the section "OTA, bias and stability bench" are of the
  former size; the table above replaces them where it has a figure.
- Only offset_mc and the notch were rerun on the whole circuit besides the
  tables above: offset over 16 draws at tt 0.36 to 5.17 mV (sigma 1.37,
  before 0.34 to 5.68), notch nominal 68.3 dB at tt and 63.2 dB at ss_cold
  (`signoff sim signoff/bagdec.toml offset --corner tt`, `... notch
  --corner C --samples 0`; the notch also moved with the array's merge).
  The notch's mismatch draws were not run.

## Crossings

The corners of signoff/bagdec.toml are tt and three extremes. The
specification's ranges allow more, and each block's shortest bench was run
once at these crossings, outside CI:

| name | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| ss_cold (CI's corner) | ss | 1.62 | -40 | high |
| ff_hot_lv | ff | 1.62 | 125 | low |
| ff_cold_hv | ff | 1.98 | -40 | low |
| ss_cold_rc_low | ss | 1.62 | -40 | low |
| ff_hot_rc_high | ff | 1.98 | 125 | high |

They are corners of crossings/bagdec.toml, a configuration that includes
signoff/bagdec.toml (so every bench and row of the whole circuit comes with
it) and adds the block benches ota_char, tg_ron and phdrv_delay. CI runs only
signoff/*.toml; `signoff validate` accepts this file and `signoff sim` runs
any of its benches at any of its corners, so the sign-off serves the whole
circuit here too and no own header is needed for the passives' corners. The
block decks keep their `.lib` line for plain runs, which the sign-off
replaces, and no longer set a temperature.

`make crossings` (scripts/crossings.sh) runs ota_char, stability, tg_ron,
phdrv_delay and hold at all five, notch and response at the four that CI
does not run, JOBS at a time (default 2), with `signoff sim
crossings/bagdec.toml BENCH --corner C --samples 0`, and writes
build/crossings/summary.txt. The figures below are from its run on
2026-12-22 at commit ffa0869 (the design as it stands: the shielded array
with its trims, drawn and extracted, for the whole circuit; the block
benches on their schematic netlists), 33 runs in 370 s of wall time with
JOBS=8. A first run at commit 1ea10ea (schematic array, before the array's
shields and trims) gave the same verdicts, with the notch 66.3 to 72.6 dB.

Blocks:

| crossing | OTA gain (dB), swing down / up (V), tau (ns) | pm1, pm2 (deg) | tg R_on*wn worst (kOhm um); off leakage (pA) | phdrv off / on / gap (ns) | hold gain error, alone (%) |
|---|---|---|---|---|---|
| ss_cold | 78.7, 0.57 / 0.55, 27.7 | 84.1, 90.7 | 12.8; 0.6 | 0.67 / 4.52 / 3.70 | 0.066, -0.006 |
| ff_hot_lv | 77.3, 0.50 / 0.46, 28.4 | 77.2, 79.7 | 4.2; 72.8 | 0.41 / 4.40 / 3.90 | 0.186, 0.001 |
| ff_cold_hv | 80.2, >= 0.60 / >= 0.60, 25.1 | 72.9, 76.2 | 2.5; 0.6 | 0.36 / 2.31 / 1.89 | 0.221, 0.030 |
| ss_cold_rc_low | 78.7, 0.57 / 0.55, 25.3 | 81.9, 86.7 | 12.8; 0.6 | 0.67 / 4.52 / 3.70 | 0.083, -0.008 |
| ff_hot_rc_high | 79.2, >= 0.60 / >= 0.60, 31.3 | 77.6, 80.6 | 2.7; 41.0 | 0.29 / 3.68 / 3.33 | 0.152, 0.003 |

Whole circuit (nominal devices, extracted array):

| crossing | notch_rej (dB) | peak (kHz, dB) | resp_err (dB) | settle_pct (%) | power (mW) |
|---|---|---|---|---|---|
| ff_hot_lv | 68.3 | 208.36, 10.539 | 0.083 | 0.0028 | 0.800 |
| ff_cold_hv | 71.7 | 208.53, 10.540 | 0.070 | 0.0023 | 0.921 |
| ss_cold_rc_low | 67.0 | 208.40, 10.530 | 0.087 | 0.0025 | 0.733 |
| ff_hot_rc_high | 61.3 | 208.84, 10.578 | 0.090 | 0.0055 | 1.061 |

Every row that binds at every corner was met at every crossing: peak_freq,
peak_gain, notch_rej, function, stability_ota1, stability_ota2, and the
project's rows settling and hold_gain. `signoff sim --corner` judges each
row at the corner given, also rows that the specification states at tt
alone: power read 1.061 mW at ff_hot_rc_high, over the 1.0 mW that binds at
tt (0.835 mW there), and the run's exit status says so.

The thinnest margins are at ff_cold_hv: OTA2 between its transfers (slot 8,
stability's pm2s8_deg) at 47.6 deg, the hold's gain error at 0.22% of its
0.25%, and the phase driver's gap at 1.89 ns (limit 1 ns). The switches'
off leakage is highest at ff_hot_lv (73 pA, 151 uV of droop over a period
on 1 pF, limit 250 uV).

### Failures met, cause and fix

1. **ota_char stopped at ff_cold_hv.** "Timestep too small ... trouble with
   node vs2o#branch" at 3.1 us, the transient's stop time, which lies
   nowhere near an edge of the deck (the last step is at 2.1 us). Fix: the
   transient runs to 3.2 us; every measure ends by 3.09 us. Rerun at
   ff_cold_hv with the fix: the figures in the table.

## Input branches: lags, switch sizes and Ct

Files: netlist/branches.spice (tsi, tsi3, pctsc), the branch widths, the
dummy and the plate routes in netlist/bagdec.spice, scripts/size_branches.py
(the widths), model/design.py (the count search with Ct), benches/lag.py
with meas/lag.py (the lag bench),
benches/switch_cap.sp (a switch's off capacitance), the Ct measurement in
meas/testmode.py and benches/testmode.py. Figures are from the schematic
netlists with the capacitor array as a schematic with estimated wire
loads, or from the design calculation where a line says so.

### How a branch lags

While a branch tracks, vin reaches its capacitor K through the bottom-plate
switch, and K's top plate reaches agnd through the top-plate switch. For a
ramp of slope s the charge that the top plate holds at the instant is
-K (vin - s tau) with

    tau = R_bottom(vin) (K + Cb) + R_top(agnd) (K + Ct) + 1 kOhm * (all C on vin)

Cb and Ct being the bottom and top plates' parasitics. The last term is the
same for every branch that samples at one instant, and the balance dummy
makes it the same at both kinds of instant, so only the first two must
match. R_top only ever sees agnd, so its term is a constant; R_bottom moves
with the signal (at ss_cold a bottom switch of wn = 4 um has R_on * wn of
2.36, 12.72, 14.50 and 7.30 kOhm um at agnd - 0.2, 0, + 0.05 and + 0.2 V). We therefore give every branch the same
R_top (K + Ct) and the same R_bottom (K + Cb), each read from the switch's
own on-resistance at its own width: 2.7 ns and 1.2 ns at ss_cold, the
bottom one at agnd + 0.05 V, where R_on peaks.

Sizing from a rule of kOhm um fails at ss_cold. There the nfet at agnd is
near threshold (Vgs = 0.81 V), and R_on * wn depends on the width of one
finger, through the kit's width bins (1-3, 3-5, 5-7 and over 7 um a
finger): for a top-plate switch with wp at the 0.84 um minimum it is 24.3
kOhm um at wn = 2 um, 20.6 at 4, 19.4 at 6 and 15.7 at 8, where ss_hot
gives 9.9, 8.9, 8.6 and 8.4 (`python3 scripts/size_branches.py --corner C`),
so the dependence is a cold one. The landed design's X0 top switch
(wn 2.4 um, wp 0.84 um) was 9.7 kOhm at agnd, not the 5.3 kOhm that 12.8
kOhm um predicts.

The PCTSC's top switch trades lag against Ct: its R_on times its own
junction and overlap is fixed by the device, about 20.6 kOhm um x 0.566
fF/um = 12 ps at ss_cold for a copy of wn = 4 um, so a top lag of 2.7 ns
puts about 0.45% of K on the floating plate (6.1 fF on X0, 10.7 fF on Y0 at
tt). The counts allow for it, and the rest of Ct (array wiring and route,
27.6 fF and 40.8 fF) is larger.

Against the width bins, the top-plate switch is built from equal copies
whose fingers all lie between 1.1 and 2.6 um, in one bin: two copies in a
TSI, three in X3 and Y3 (subcircuit tsi3), four in a PCTSC. The delivery switches keep
0.2 um of wn a unit (TSI) and 0.4 um (PCTSC); the dummy's vin switch
follows the bottom-plate rule for its 8 units. `python3
scripts/size_branches.py` solves the widths from the counts, the array's
wire estimate, the routes and a sweep of the tg at ss_cold (unit 71.06 fF
there, an off top switch 0.566 fF/um of wn, a bottom one 1.051 fF/um):

| branch | units | top copies x wn (um) | bottom wn / wp (um) | delivery wn (um) |
|---|---|---|---|---|
| X0 (PCTSC) | 18 | 4 x 2.73 | 13.98 / 27.96 | 7.2 |
| X1 | 9 | 2 x 2.76 | 7.68 / 15.36 | 1.8 |
| X2a, X2b | 11 | 2 x 3.23 | 8.98 / 17.96 | 2.2 |
| X3a, X3b | 23 | 3 x 4.23 | 17.57 / 35.14 | 4.6 |
| Y0 (PCTSC) | 39 | 4 x 5.17 | 29.71 / 59.42 | 15.6 |
| Y1 | 12 | 2 x 3.47 | 9.62 / 19.24 | 2.4 |
| Y2a, Y2b | 7 | 2 x 2.28 | 6.35 / 12.70 | 1.4 |
| Y3a, Y3b | 23 | 3 x 4.23 | 17.57 / 35.14 | 4.6 |
| dummy | 8 | | 7.02 / 14.04 | 1.6 |

Every top copy has wp = 0.84 um. Between the array and the switches each
plate net carries a route, 30 um of metal 4 (top, 2.30 fF) or metal 3
(bottom, 2.60 fF) at the kit's layer capacitances, until the floorplan sets
the lengths.

### Lag bench

benches/lag.py takes the input side of netlist/bagdec.spice as it stands
(phase drivers, capacitor array, branch instances, dummy, routes, agnd
decoupling) and drives vin through 1 kOhm. Each branch delivers into its
own 0 V source at agnd, so that its charge is read alone; the phases are
the phase table's normal mode as sources with 1 ns edges. Around each
instant vin ramps at 0.5 V/us (the steepest slope of the notch bench's
427 kHz tone) through a level, rising at slots 0 and 8, falling at 16 and
24, so that every branch sees each level once on each slope, at its two
instants (X0, X1) or with its two halves (X2 to Y3; the bench refuses
halves that differ). The mean of the two slopes' charges gives the charge
gain and the injection, their difference the lag. Levels agnd - 0.2, 0 and
+0.2 V, one cycle each: 7.4 us of simulation, about 45 CPU-s alone on the
machine (160 s when four other ngspice runs shared it).

`signoff sim signoff/bagdec.toml lag --corner C --samples 0`, lags in ns at
agnd - 0.2 / 0 / +0.2 V (schematic array):

| corner | X0 | X1 | X2 | X3 | Y0 | Y1 | Y2 | Y3 | spread |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 8.17 / 8.98 / 8.99 | 8.19 / 9.06 / 8.90 | 8.20 / 9.07 / 9.01 | 8.19 / 9.02 / 9.00 | 8.23 / 9.02 / 9.02 | 8.18 / 9.01 / 8.98 | 8.19 / 9.16 / 8.94 | 8.19 / 9.02 / 9.00 | 0.179 |
| ss_hot | 7.03 / 7.36 / 7.55 | 7.00 / 7.34 / 7.49 | 7.07 / 7.41 / 7.57 | 7.09 / 7.43 / 7.60 | 7.08 / 7.42 / 7.61 | 7.03 / 7.38 / 7.54 | 7.02 / 7.35 / 7.50 | 7.09 / 7.43 / 7.60 | 0.112 |
| tt | 5.41 / 5.61 / 5.79 | 5.40 / 5.61 / 5.77 | 5.45 / 5.66 / 5.82 | 5.44 / 5.65 / 5.83 | 5.45 / 5.64 / 5.83 | 5.42 / 5.63 / 5.80 | 5.44 / 5.64 / 5.79 | 5.44 / 5.65 / 5.83 | 0.057 |
| ff_hot | 4.82 / 4.86 / 4.96 | 4.81 / 4.87 / 4.92 | 4.87 / 4.91 / 4.96 | 4.87 / 4.91 / 4.98 | 4.83 / 4.90 / 4.99 | 4.84 / 4.88 / 4.93 | 4.84 / 4.89 / 4.94 | 4.87 / 4.91 / 4.98 | 0.069 |

The spread is the largest difference between branches at one level; the
project's row lag_spread holds it to 0.5 ns at ss_cold. About 5 ns of each
lag is the common term through the source. The landed design, through the
first version of the same bench at ss_cold, lagged 19.0 to 20.7 ns on X0,
17.4 to 18.8 ns on Y0 and 10.6 to 16.2 ns on the TSIs: a spread of 8.4 ns.

### Ct in the unit counts

A PCTSC delivers K vin K/(K + Ct). The count search takes Ct as the sum of
the array's top-plate wiring (model/array_extracted.json, from the drawn
array's extraction), the route (read from netlist/bagdec.spice), the f
switch's copies at 0.472 fF/um of wn and 0.256 fF/um of wp plus 0.029 fF
each (benches/switch_cap.sp at tt), and the trim, a square MIM that the
search sizes so that the notch's zero lies on the unit circle (first
section, failure 14). This first cut searched the counts with the
generator's estimate of the wiring and no trim (X0 33.7 fF, Y0 51.6 fF of
Ct, 63.1 dB in the design calculation, 75.4 and 57.7 dB with Ct at 0.5x
and 1.5x). At the fixed point with the shielded array, model/counts.json
records:

| | units | array | route | switch | trim | Ct (fF) |
|---|---|---|---|---|---|---|
| X0 | 19 | 19.56 | 1.54 | 6.38 | 12.20 (side 2.32 um) | 39.68 |
| Y0 | 42 | 48.40 | 1.54 | 11.79 | 121.37 (side 7.64 um) | 183.10 |

The test-mode bench measures the same nets on the simulated netlist at tt
(an AC run with both plates driven alike, so that K carries no current):
39.683 and 183.1 fF. Design calculation (`python3 -m model.design`): peak
208.39 kHz, 10.542 dB, rejection 92.8 dB with the drawn trims (an exact null
but for the trims' 0.01 um grid), 66.1 and 68.4 dB at the MIM's two
corners, 59.7 and 59.2 dB with the wiring part of Ct at 0.5x and 1.5x. In
the design calculation a lag of 0.5 ns on X0 alone takes the rejection of
the first cut from 63.1 dB to 59.7 dB, and one on Y0 alone to 58.3 dB or
66.7 dB with its sign.

Test mode at tt with the measured Ct (`signoff sim signoff/bagdec.toml
testmode --corner tt --at branch=N`, extracted array, with the output
hold's dummy switch): branch 0 (X0) 0.159%, branch 4 (Y0) 0.152%. The
first cut read 0.328% and 0.286% (schematic array, before the hold's fix).

### Whole circuit with the new branches

`signoff sim signoff/bagdec.toml notch --corner C --samples 0`, schematic
array:

| corner | landed design | single top switches, old counts | this design |
|---|---|---|---|
| tt | 59.1 dB | 59.4 dB | 68.5 dB |
| ss_cold | 50.8 dB | 55.6 dB | 53.6 dB |
| ss_hot | 53.5 dB | | 56.7 dB |

At ss_cold the lags matched to 0.18 ns there and the design calculation
gave 63 dB. On the shielded, extracted array with the trims and the widths
resized for it (`python3 scripts/size_branches.py`), the lag bench gives a
spread of 0.44 ns at ss_cold and the notch 67.1 dB at tt and 60.5 dB at
ss_cold (runs of commit d6f2764, first section).

### Design failures met, cause and fix

1. **The landed switch rule held for one shape only.** The top level's
   comment gave 12.8 kOhm um for every switch, true for wp = 2 wn at one
   width; the PCTSC top switches had wp = 0.84 um and were 23 kOhm um at
   agnd at ss_cold. Fix: each switch sized from its own R_on sweep.
2. **Lags matched at ss_cold and not at ss_hot.** The first cut (one top
   switch a branch, 3.5 ns and 1.2 ns at ss_cold, the old counts) gave a
   spread of 0.170 ns at ss_cold, 0.280 at tt, 0.239 at ff_hot and 0.793 ns
   at ss_hot, Y0 0.7 ns behind (lag bench, first version). Cause: the width
   dependence of R_on * wn at ss_cold, which the sizing had followed, is
   mostly absent at the other corners, and Y0's top switch had 5.6 um
   fingers against the TSIs' 1.6 to 2.5 um. Fix: top switches from copies
   with fingers in one bin (0.112 ns at ss_hot).
3. **The count search could no longer reach 55 dB.** With the copies' Ct
   (34 and 52 fF) the search over one unit either side of the rounded
   ratios found 54.25 dB at best (54.6 dB when held to the 21 x 21 array).
   Fix: two units either side (5^11 sets, about 10 s with a first pass at
   the notch alone), 63.1 dB. The first wide search traded bandwidth for
   notch depth (0.58 dB low at 100 and 300 kHz); the search now also holds
   the response within 0.2 dB of H(z) there.
4. **The counts outgrew the 19 x 19 core.** The counts found have 362
   units; the generator's core of 19 x 19 holds 360 and the array became
   23 x 23 (529 units with dummies, 184 um square).
5. **The lag bench read nothing.** Its first run left vss without a source:
   the phase drivers and the array's wiring floated, and every charge was
   about 0.01 fC. Fix: vss at 0 V in the deck.
6. **ngspice's charge tolerance hid the lag.** With the default chgtol
   (10 fC, a tenth of a branch's charge) two identical instants of X0 read
   lags 1.9 ns apart; reltol 1e-3 gave lags off by several ns, and reltol
   1e-5 with abstol 1e-15 and chgtol 1e-18 stopped with "Timestep too
   small". Fix: reltol 1e-4, chgtol 1e-17; identical instants then agree to
   0.06 ns, and reltol 1e-5 with chgtol 1e-16 gives the same lags to
   0.03 ns.
7. **`--at branch=0` reached the test-mode bench as "0.0".** The bench
   read SIGNOFF_BRANCH with int() and stopped. Fix: read it as a number
   and check that it is a whole branch number.

### Not done

The lag bench runs the schematic array; the extracted array and the
floorplan's route lengths will move Cb and Ct by a few percent and the
counts may change again (`make` reruns the search). The lag row is held at
ss_cold alone, for the bench's cost. The notch at ss_cold is still 53.6 dB
(limit 35 dB) and the mismatch draws of the notch were not run here.

## Noise estimate

The noise bench (`signoff sim signoff/bagdec.toml noise`, commit 7f4d367,
schematic OTAs, bias and switches with the extracted array) estimates the
in-band output noise from .noise plus kT/C. It misses the stretch row
(at most 300 uV) at every corner:

| uVrms, 100-400 kHz | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| inband_uvrms | 414.7 | 372.4 | 469.8 | 506.0 |
| ota_read_uvrms (vout in E, folded) | 122.9 | 91.6 | 130.6 | 155.7 |
| ota_sampled_uvrms (virtual-ground noise frozen by the capacitors) | 290.6 | 285.4 | 346.6 | 346.6 |
| ktc_uvrms (two kT/C a capacitor) | 269.2 | 221.1 | 288.9 | 334.1 |

At tt the largest kT/C shares are C 112.9, Y0 104.4, A 103.6 and X0
93.5 uV. A first version without the sampled virtual-ground term gave
296 uV at tt; that term is the main way the OTAs' noise reaches the sampled
output, so it stays.

Two causes. The OTAs' input noise, about 8 nV/rtHz, stays flat up to about
25 MHz, far past what settling needs (a 52 ns time constant, about 3 MHz),
so each virtual ground carries 48 to 74 uV rms and the capacitors that
leave it freeze that into the loop. And the kT/C sum with the charge
model's own transfers is 269 uV at tt, over the plan's 250 uV budget for
it; at ff_hot the MIM unit is 53 fF and the temperature 125 C, which gives
334 uV.

### Three attempts at the stretch row

1. **Twice the OTAs' load capacitor** (CC 1.33 pF to 2.66 pF, W = L =
   36.27 um, in a scratch copy of xschem/ota.sch; `signoff sim
   signoff/bagdec.toml noise --corner tt,ff_hot` on main 2f7d861 with that
   change, schematic). The in-band figure went from 414.7 to 390.7 uV at tt
   and from 506.0 to 477.9 uV at ff_hot. The virtual grounds' noise fell
   only 10-15%, because the switched and wired capacitors already load the
   outputs more than CC does, and settling, with a third of the headroom
   left at ss_hot, would have paid for it. Not kept.
2. **A larger unit, in the model** (model/ktc.py on the committed counts,
   every capacitor scaled by k): kT/C 274.5 / 316.2 uV at 27 / 125 C for
   k = 1, 194.1 / 223.6 uV for k = 2, 162.6 / 187.3 uV for k = 2.85. With
   the OTA current fixed, the virtual-ground and read terms fall roughly as
   1/sqrt(k) too, because the loads set the bandwidth: 506 uV at ff_hot
   needs k = (506/300)^2 = 2.85.
3. **The same unit at the power limit** (calculation). A unit 2.85 times
   larger with the same settling needs 2.85 times the OTA current: the two
   OTAs draw about 0.75 mW of the 0.835 mW today, so the decimator would
   draw about 2.2 mW against the binding row's 1 mW. At 1 mW the OTA
   current can grow by about 1.2 times, which allows k of about 1.2 and
   about 460 uV at ff_hot.

So the stretch row is out of reach at this power: kT/C and the sampled
amplifier noise scale together with the capacitance that the power budget
can settle. Best figure 372.4 uV (ss_cold), worst 506.0 uV (ff_hot), as
built.

### Failures met, cause and fix

1. **.noise aborted with "Too many iterations without convergence"**
   while .op and .ac converged. The input source was a DC source with no
   AC value (agnd's). Fix: a separate `vnin nin 0 dc 0 ac 1` as the noise
   input.
2. **kT/C 15 uV low at tt.** Noise charge put on a top plate's parasitic was
   lost, because the charge model did not count a plate's parasitic in the
   charge of the virtual ground that the plate sits on. Fix: the noise
   network adds it there.

## Phase generator: testbench, reset test and flow

`signoff sim signoff/bagdec.toml logic logic_reset flow --corner tt`
(commit bf2f88a) meets every logic row: failures 0, unknown outputs 0,
routing violations 0, setup slack 41.46 ns (slow) and 43.57 ns (fast), hold
slack 0.680 ns (slow) and 0.206 ns (fast, 0.243 ns without the derate).
The layout holds 866 cells (104 flip-flops), 7141 um2 of cells on a die of
19667 um2, and the flow estimates 88.9 uW at tt. The flow takes about
3 minutes on two cores. The planted fault pctsc_flip_late (x0_gf one slot
late, y0_gf with it), applied by hand to a copy, gave failures = 24.

### Failures met, cause and fix

1. **The first Verilator build took 9 minutes** and 340 MB of C++, because
   Verilator unrolled the string loops of the reference table. Fix:
   `--unroll-count 1`, which builds in 7 s.
2. **Slack printed as 0.0000 at both corners.** `sta::worst_slack_cmd`
   returned 0 in this OpenROAD while the path report showed 41.46 ns. Fix:
   `sta::worst_slack -max` and `-min`, and the reader refuses a slack with
   no timed path.
3. **The derate was lost inside the flow.** ORFS rewrites the SDC after each
   stage and drops `set_timing_derate` and `set_driving_cell`, so repairs
   after the floorplan ran without the derate. Fix: the final reports
   source the committed SDC again, and a 0.1 ns hold margin in the repair
   covers the 5%.
4. **Icarus 13 has no string-keyed associative arrays.** The reset test
   keeps a plain array indexed like the outputs.

## Behavioural model

The model bench (`signoff sim signoff/bagdec.toml model --corner C`, one
corner after another, commit cdad0c5; schematic OTAs, bias, switches and
phase drivers with the extracted array) meets model_peak at every corner:

| corner | peak_gain_err_db | model peak (kHz, dB) | transistors at that tone (dB) | hd3_dbc | OTA gain (dB) | OTA vos (uV) | wall time |
|---|---|---|---|---|---|---|---|
| tt | 0.039 | 208.34, 10.512 | 10.550 | -109.5 | 79.67 | -28.8 | 2 min 37 s |
| ss_cold | 0.086 | 208.34, 10.473 | 10.559 | -106.8 | 78.72 | -15.6 | 2 min 42 s |
| ss_hot | 0.089 | 208.33, 10.471 | 10.560 | -100.8 | 77.73 | -29.9 | 2 min 24 s |
| ff_hot | 0.011 | 208.32, 10.547 | 10.536 | -109.5 | 79.21 | -47.5 | 2 min 19 s |

The tone's phase against the model is -1.0 to -1.3 degrees. The
transistors sit 0.01 to 0.09 dB above the model at the slow corners, which
the model's ideal switches and settling leave out.

### The planted fault cascode_bias_wide

The fault draws the bias block's MPT (the device that sets vcp) at W = 30
in place of 3. The folding PMOS sources leave saturation, and the OTA's
gain falls to 51.1, 50.7, 48.9 and 50.7 dB at tt, ss_cold, ss_hot and
ff_hot, so the ota_gain row (at least 62 dB) fails at every corner
(`signoff sim ... ota` in a patched copy). The model bench at tt in the
same copy shows the model following the circuit:

| figure | before | under the fault |
|---|---|---|
| OTA gain | 79.67 dB | 51.12 dB |
| OTA vos | -28.8 uV | -733 uV |
| model peak | 208.34 kHz, 10.512 dB | 205.88 kHz, 10.326 dB |
| HD3 | -109.5 dBc | -83.1 dBc |
| V1 offset | 0.088 mV | 2.22 mV |
| transistors at the model's peak | 10.550 dB | 10.489 dB |
| peak_gain_err_db | 0.039 | 0.162 |
| tone phase against the model | -1.2 deg | -11.6 deg |

The larger error and phase under the fault are not explained. The faulty
OTA's gain may fall steeply away from agnd while the model's response uses
the slope at agnd; this was not checked.

### Failures met, cause and fix

1. **HD3 grew 19.86 dB a decade of the cubic, not 20.** A cubic of
   1e-2 V/V^3 is too large for first-order scaling. The test uses 1e-4 to
   1e-3, where it scales as expected.
2. **The offset balance was 0.05% off with unequal pair halves**, because V1
   then alternates between periods. The test uses equal halves.
3. **A narrower tail mirror was a poor planted fault.** It raised the gain
   to 86-88 dB until the folding branch starved and then broke the OTA
   (about 300 mV of offset). The chosen fault lowers the gain cleanly.
4. **The first finite-gain test disagreed with the model by 0.09 dB** at
   a0 = 300. The test's own charge equations put E's share of vg1 on V2
   instead of V1 (vg1 = -V1/a0 whatever the capacitor). Fixed, the loop
   equations and the model agree to 1e-8 dB.
5. **The noise network stopped solving after the model's OTA solver
   landed**, because it built its own network without the OTA curves that
   the solver now reads. It now gives both virtual grounds linear ideal
   OTAs.
