# bagdec design notes

## Sign-off run

The clean-clone `.ci/run` of commit 25d3d8e (`signoff run
signoff/bagdec.toml`, 8 cores, empty HOME) ended SIGNOFF PASS with every
planted fault caught, on the whole circuit: every analog block as
transistors, the capacitor array as drawn and extracted, and the phase
generator's RTL in d_cosim. The stability rows run the switched network
frozen in its charge-transfer slots 4 and 12, lag_spread the input side
alone with phases of the table's shape, hold_gain the hold with lumped kit
capacitors and ota_gain one OTA. `signoff run signoff/cap_array.toml` ended
SIGNOFF PASS in the same run. It took 23.2 minutes of wall time and 155.9
CPU-minutes (Figures, "Simulation speed").

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| peak_freq (kHz) | 204.82 to 213.18 | 208.60 | 208.40 | 209.23 | 208.99 |
| peak_gain (dB) | 10.0 to 11.0 | 10.464 | 10.463 | 10.481 | 10.459 |
| function, worst of 100, 209, 300 kHz (dB) | at most 1.0 | 0.140 | 0.128 | 0.129 | 0.141 |
| notch_rej (dB) | at least 35 | 69.8 | 68.0 | 65.0 | 66.7 |
| notch_rej_mc, worst of 8 draws (dB) | at least 35 | 67.4 | 62.1 | 63.3 | 64.2 |
| offset_mc, worst of 16 draws (mV) | at most 15 | 6.63 | | | |
| branch_gain, worst of 8 branches (%) | at most 0.5 | 0.045 | | | |
| power, analog (mW) | at most 1.0 | 0.835 | | | |
| model_peak (dB; model and transistors) | at most 0.3 | 0.002 | 0.011 | 0.002 | 0.008 |
| stability_ota1, stability_ota2 (deg) | at least 60 | 78.9, 80.2 | 87.0, 91.1 | 84.9, 84.9 | 76.6, 78.9 |
| logic_bench, logic_reset | 0 | 0, 0 | | | |
| flow_drc | 0 | 0 | | | |
| slack_setup_slow, slack_hold_slow (ns) | at least 0 | 42.42, 0.678 | | | |
| slack_setup_fast, slack_hold_fast (ns) | at least 0 | 43.90, 0.243 | | | |
| noise, stretch (uV) | at most 300 | **402.5** | **358.2** | **455.4** | **490.3** |
| hd3, stretch (dBc; model) | at most -60 | -108.8 | -106.3 | -100.2 | -108.7 |
| ota_gain, project (dB) | at least 62 | 79.7 | 78.7 | 77.8 | 79.2 |
| testmode_dc_level, project, worst of 8 (%) | at most 5 | 1.12 | | | |
| hold_gain, project (%) | -0.25 to 0.25 | -0.001 | -0.058 | -0.000 | 0.037 |
| settling, project (%) | at most 0.06 | 0.0031 | 0.0059 | 0.0255 | 0.0033 |
| alias_err_db, project (dB) | at most 0.5 | 0.150 | 0.158 | | |
| lag_spread, project (ns) | at most 0.5 | | 0.259 | | |
| x0_branch_gain, project (%) | at most 0.5 | 0.029 | | | |

The array's own rows in the same run: ratio_err 0.038 / 0.033 / 0.044%,
signal_coupling 0.162 fF, pctsc_ct 1.88 / 1.64 / 2.18% (tt, ss_cold,
ff_hot).

## Not done

- **noise** (stretch row, printed, gates nothing): 402.5 uV at tt, 358.2
  at ss_cold, 455.4 at ss_hot and 490.3 at ff_hot, against at most 300 uV.
  It is missed and out of reach at this power. One circuit trial and two
  calculations were made (Figures, "Noise estimate"). The OTA's own noise
  (its NMOS mirror gives 69% of its input noise power at 100 kHz) has not
  been reduced yet.
- **crossings**: the crossings and the notch over 64 draws were last run
  on the array and counts before this design (ffa0869, d6f2764), where
  every row held; not rerun.
- **stability_s0_track**: the stability bench's slot-0 copy holds the
  output track switch open, while the phase table has closed it in slot 0
  since the hold moved a slot later (fd437f9). Its slot-0 margins gate no
  row, and pm1_idle_deg and pm2_idle_deg came from slot 8 at every corner
  in the run of 8210cf5, though a mended slot 0 could lower them; the
  bench is not mended yet.

## Design failures

Each note gives the symptom, the cause, the fix and the run that showed
the fix. A run named by bench and corner is `signoff sim
signoff/bagdec.toml BENCH --corner C`.

### Whole circuit

1. **Kit models without ngspice's HSPICE compatibility.** A plain
   `ngspice -b` stopped with "Fatal: Pclm = -0.0026 is not positive", since
   without `set ngbehavior=hsa` the kit's binning is not applied, and a
   .spiceinit one folder up is not read ("No compatibility mode
   selected"). Fix: `scripts/run_deck.sh` writes a .spiceinit with `set
   ngbehavior=hsa`, `set ng_nomodcheck` and `set num_threads=1` into its run
   folder.
2. **Slow runs from the solver and the step.** With `.options klu` a 3 us
   run of the whole circuit had not finished after 10 minutes (SPARSE 1.3:
   about a minute), and `tran 2n T` capped the step at the print step. Fix:
   ngspice's default SPARSE and `tran 2n T 0 20n` (3730 against 5900 time
   points in 6 us).
3. **The integrators started anywhere.** The virtual grounds see only
   capacitors, so the operating point ("dynamic gmin stepping failed")
   left V1 and V2 up to 1.7 V from agnd, and the test mode's level had not
   settled at 23 us. Fix: `.ic` of v1, v2, vg1 and vg2 at agnd in every
   deck (benches/stimulus.spice). The level then settles within about 10 us
   at tt.
4. **The post scripts could not import the measurement code.** A script run
   as `python3 benches/x.py` has benches/ on its path, not the project's
   root. Fix: each post script puts the root on its path.
5. **The architecture's output read V1 straight.** In test mode with only
   Y0 switching, V1 is a 960 kHz square wave (the design review table,
   S1). Fix: the output is a sample-and-hold that tracks in the settled
   part of E, and the test-mode bench averages vout over whole periods and
   prints ripple_pct, which the project row testmode_dc_level holds to 5%.
6. **The peak fell to 202.6 kHz at ss_cold** in the first whole `signoff
   run`. The tones' gains scattered by up to 0.26 dB, and the held output
   carried a 1.4 mV rms residual (tt: 0.05 mV). V1 and V2 were still
   settling when the track switch opened at slot 12: the hold kicked V1 by
   9 mV with 260 ns left, and the A and C switches, sized like the
   branches', added about 5 ns of RC to both amplifiers. Fix: in operation
   the output tracks from slot 9 and settles with the loop (test mode still
   from slot 12), and A and C take 0.8 um a unit. Response at ss_cold then
   gave 208.03 kHz.
7. **The stability deck set its own temperature.** `.temp 27` made the
   sign-off refuse its runs at the other corners. Fix: every deck leaves
   the temperature to the run.
8. **A goal can't name a bench's figure.** A [[goal]] on
   testmode.ripple_pct found no such figure, since goals see only the
   rows'. Fix: the project row testmode_dc_level.
9. **`signoff sim --at branch=4` passes "4.0".** The test-mode bench read
    SIGNOFF_BRANCH with int() and stopped. Fix: it reads a number and checks
    that it is a whole branch number.
10. **The flow bench joined make's jobserver.** The clean-clone run of
    099a62b failed at once with "No rule to make target
    .../2_1_floorplan.sdc": the flow's make had joined `make -j2 test`'s
    jobserver through MAKEFLAGS and ran its steps out of order. Fix:
    benches/flow.sh unsets MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES.
    The flow bench then passed under `make -j2` with the same figures.
11. **CI over its CPU budget.** The clean-clone run of 203e35d took 208.9
    CPU-minutes against the project's 180, 118 of them in the notch's 36
    runs. Cutting the offset run from 25 to 15 us gave 153.6 (c701c13). With
    the model, noise, OTA, logic and flow benches the run of 86b8c89 took
    30.9 minutes, over the 30-minute aim, because the planted fault
    pctsc_as_tsi reran all eight test-mode runs on two cores although only
    branch 0 catches it. Twelve jobs on eight cores slowed the rows
    (b9d088b: 196.4 CPU-minutes). Fix: the project row x0_branch_gain holds
    branch 0 alone, the fault names it, and the sign-off runs one job a core
    (186b05b: 25.9 minutes, 171.9 CPU-minutes).

### OTA and bias

1. **The bias's first draft left vbn undriven.** The operating point put the
   pin at 672 V with every branch off. Fix: a structure in which each node
   follows from the reference with no loop.
2. **Stacked-diode reference.** Sink cascodes gated at 2 Vgs: at ss_cold and
   1.62 V the PMOS diodes left vbp at 0.47 V and vcp at 0.15 V, too low for
   such a sink (the vcp sink's cascode was in triode even at tt). Fix:
   self-cascode sinks, which work from about 0.2 V.
3. **Low-threshold PMOS cascodes.** Chosen for vcp headroom, they gave
   gm/gds of 10 to 18 at L 0.5 um and about 80 at 1.5 um, a DC gain of 56
   to 75 dB. Fix: pfet_01v8 at L 1 um (gm/gds about 400), 80 dB.
4. **A vcp self-cascode of mixed devices** (pfet_01v8 over an lvt replica)
   set the folding Vds to the threshold difference, 0.4 to 0.7 V, whatever
   the size. Fix: both devices of the cascode's type.
5. **Phase margin 43 deg for OTA1 in O** (crossover 37 MHz, loaded by D
   alone) with 560/1 folding sources and 150/1 cascodes. Fix: 280/1
   folding sources, 140/1 cascodes and 0.66 pF of MIM on the output, 65
   deg. The OTA now has 1.5 times these widths and 1.33 pF.
6. **Gain at agnd + 0.45 V of 52 to 58 dB at ss_hot.** The folding Vds,
   which is PTAT, was 0.22 V at 125 C and left the cascode 0.14 V. Fix: MPT
   W/L from 2 to 3 (0.18 V at ss_hot) and L 1 um cascodes, 64.5 dB.
7. **A follower with no load oscillated** (a power-up deck, and the 32
   offset followers of ota_char.sp ran slowly). The OTA is compensated by
   its load. Fix: 5 pF on every bench follower.
8. **ngspice control language in the stability bench.** `@vi$k[acmag]` is
   read as vector indexing of $k, so the injections never switched (divide
   by zero); it is written `@vi{$k}[acmag]`. A failed `meas` keeps its old
   value, so the bench starts from impossible values and prints an error
   and no figure when a crossover is missing (checked with the sweep cut at
   8 MHz). A vector made by `let` after one analysis is gone after the next
   (a new plot), so `if missing = 0` failed with "vector missing is not
   available", and tg_ron.sp lost its leakage figures the same way. Fix:
   flags and figures are carried in `set` variables.
9. **ota_char stopped at ff_cold_hv** with "Timestep too small ... trouble
   with node vs2o#branch" at 3.1 us, the stop time, nowhere near an edge.
   Fix: the transient runs to 3.2 us and every measure ends by 3.09 us.
   `make crossings` then gave the crossings' figures (Figures, "Whole
   circuit").

### Switches and phase drivers

1. **A standard transmission gate starves at ss_cold** (1039 kOhm um worst,
   160 at agnd): the nfet_01v8's threshold near agnd with the PMOS off.
   Fix: the tg cell uses nfet_01v8_lvt and pfet_01v8_lvt (benches/tg_ron.sp).
2. **A two-finger tg at wn = 0.8 um** gave "could not find a valid
   modelname": a 0.4 um finger is under the kit's 0.42 um bin. Fix: wn and
   wp at least 0.84 um, stated in the cell.
3. **A subcircuit parameter named `ln`** gave "Expression err: ln", the name
   of ngspice's logarithm. Fix: other names.
4. **The first phase driver made the whole circuit six times slower.** With
   the first phdrv (18 MOS, a four-inverter delay line) the whole circuit
   took about 9.5 s a simulated microsecond, with a two-inverter stand-in
   about 1.1 s. Its 49 copies were 88% of the circuit's MOS, and each kit
   MOS adds 4 to 6 matrix rows. Fix: phdrv of 7 MOS, whose array costs 0.27
   of the old one (benches/phdrv_speed.sp, Figures, "Switches and phase
   drivers").
5. **The first delay line's gap.** With 1.5 um long devices the
   break-before-make gap was 1.32 ns at ff, 1.98 V, -40 C, where long
   devices are fastest. Fix then: 1.8 um, 1.75 ns there.
6. **A NAND-form driver of 10 MOS** met every timing (off 0.33 ns, on 3.4 ns
   at tt) but cost 0.40 to 0.46 of the former array: its time points were
   the former's (5775 against 5996), so the device count set the cost (3431
   against 5587 matrix rows). Fix: the three-inverter chain with a MOS
   capacitor.
7. **A 6-MOS chain** (no capacitor, MN1 0.42/20 um on the en inverter's
   gate alone) stopped with "Timestep too small ... cause unrecorded" at
   13.5 ns at ss_cold as s crossed 0.64 V, with trap, gear and reltol 1e-4
   alike. Its delay also scaled with drv. Fix: MN1 0.42/4 um with MC as the
   delay capacitor.
8. **phdrv_delay.sp at ss_hot** gave "Timestep too small" at the
   dac_bridge's falling edge (65.1 ns) with trap integration. Fix: a
   largest step of 20 ps in the `tran` line.
9. **The phase through an adc_bridge and a dac_bridge** in phdrv_delay.sp
   stopped with "Timestep too small" (step 1e-23 s) at the clock's corners,
   for the 10-MOS cut at tt and three other corners. It came and went with
   the largest step and reltol while nothing in the circuit moved, which
   points to the bridges' breakpoints. Fix: the phase is a pulse source of
   the bridge's shape. phdrv_speed.sp exercises the bridges and passes at
   tt, ss_cold and ff_hot.
10. **Two corners run at once from one copied deck** gave one corner's
    figures under the other's name. Fix: a folder a corner. Every phdrv
    figure is from the rerun.
11. **`scripts/run_deck.sh` given a deck inside its run folder** wrote the
    copy over the deck it was reading ("no simulations run"). Fix: the deck
    is kept outside the run folder.

### Capacitor array and its layout

1. **A lone dummy could not be placed.** The generator stopped ("a
   capacitor too small for its triangle") on 360 active units in a 19 x 19
   core, since one dummy needs a triangle of three. Fix: the core grows
   when it would hold a single dummy.
2. **Slips of the script and the matrix deck.** Tcl `expr` on a joined
   list stopped with "can't use non-numeric string as operand" (fix:
   `tcl::mathop::+ {*}$xs`); `alter @v_x0_t[acmag]=1` left every current
   at zero (fix: `alter v_x0_t ac=1`); and the sign-off refused "the deck
   of bench matrix never uses {vdd}", since the array has no supply (fix:
   each of its rows says so in its reason).
3. **5560 DRC errors from overlapping cells.** `load cap_array` read the
   previous run's cap_array.mag, and the script painted over it. Fix: the
   script and the Makefile delete the outputs first.
4. **740 errors of capm.11** (capm to unrelated metal 3 under 1.34 um).
   Magic flags any metal 3 edge that near a capm it does not surround, the
   plate's own stubs included, and the rails and row shields sat 0.8 to
   1.06 um off the plates. Fix: ledges where stubs leave the plate and
   everything else at least 0.4 um beyond a plate that reaches 0.94 um past
   its capm.
5. **Signal coupling over the limit on the first extraction.** Top plates
   took up to 0.44 fF (B) from other bottom plates, the fringe of plate
   edges across the top-route channels onto metal 4 of the next column.
   Fix: a metal 4 cover over each rail, with via 3 to it between units.
6. **Y0's Ct 120 fF (4.8%) on the first cut.** Y0's odd units sat in a
   corner (an exit 18 rows long, a bus across 15 columns) and its tracks
   ran 0.3 um from others. Fix: Y0 beside the middle column, PCTSC buses
   nearest the switches and other tracks kept clear of them, 65.3 fF and
   then in steps 32.4 fF. Joining Y0's southern units across the bottom
   channel was dropped, since it ran over Y0's own plates (+0.05% ratio
   error).
7. **18 floating metal 4 pieces.** The rail covers' ends past the last exit
   had no via, and scripts/array_parasitics.py refuses the nets the
   extraction made of them. Fix: a via 3 at both ends of every cover.
8. **13 runs in one column.** Compact triangles near the middle split the
   poured runs, and the widest column sets its channels. Fix: each pair's
   triangle is the candidate that leaves the fewest runs.
9. **Four extra top-plate nets in LVS** with the rail covers taken away
    beside X0 and Y0 (a try at Y0's Ct, not kept): the ring dummies there
    reached vss only through the cover.
    Fix: a dummy's exit has its own via 3 to the rail.
10. **0.754 fF from X3a's bottom plate onto Y0's** with every row 1.2 um
    apart: Y0's two lone units faced X3a units across a gap too narrow for
    a metal 3 strip, and B's top plate rose to 0.19 fF the same way. Fix
    then: 2.92 um gaps with strips between runs of two signal nets
    (0.101 fF).
11. **Ratio error 0.040% (Y2a)** with narrow gaps inside runs: a unit inside
    a run took more of the spine's fringe than an end unit. Fix: the spine
    reaches into the gap at either end of its run (0.021%).
12. **"join of y0 at row 6 crosses the track of d"** on a 21 x 21 core,
    where a Y0 run that was not at a column's north end faced a Y0 column.
    Fix: a run is joined only where no other net's track passes.
13. **The planted fault's patch no longer applied** after the drawing
    moved. Fix: tests/faults/unit_on_neighbour_plate.patch is made again
    for each new script with the same slip, which LVS still catches.
14. **Top plates coupled to each other.** On the extracted array the whole
    circuit's peak moved to 215.32 kHz at tt (208.55 kHz on the schematic
    array), the notch fell from 68.5 to 58.5 dB and the lag spread at
    ss_cold rose from 0.18 to 6.74 ns. The extraction put 1.2 pF between
    the top plates of different capacitors (153 pairs, up to 66 fF). The
    array's rows had taken it as harmless, but a TSI's top plate floats for
    a slot and follows vin, a PCTSC's swings by -vin in its flip slot, and
    the tops of B, D and E are the virtual grounds. Fix: every top-plate
    route between vss guards, buses under a vss plane, and a signal_coupling
    row that counts top plates as well.
15. **DRC at the plane's holes, the islands and the guards' vias.** Holes
    of neighbouring buses 0.9 um apart left thin plane (352 of met3.3c and
    met3.3d, met3.1 slivers), a 0.4 um island under the stacked vias was
    under met3.6's area, and a via 3 on a 0.3 um guard broke m4.3 and
    met4.2. Fix: holes 0.4 um around the island and buses 1.6 um apart,
    islands of 0.6 x 0.4 um, no via on a track's guard (its strip joins the
    rail's cover) and 0.4 um for guards that stand alone.
16. **array_parasitics refused the first shielded extraction** with "a unit
    between x0_t and vss, not one capacitor's plates": the trim. Fix: a MIM
    from a PCTSC's top plate to vss is reported apart as its trim
    (trim_ff), and any other MIM to vss is still refused.
17. **Mirror channels alone left the triangles off the centre.** X1, X2a and
    X2b sat 0.59 um and Y2a and Y2b 0.76 um from the centre in x. Fix: the
    channel sums that a triangle spans are widened until it balances
    (`gen_cap_array.py --channels`, 19.6 um of width). Every centroid is
    then within 0.001 um (`python3 scripts/array_centroids.py`).
18. **Shorts on the first redraw** (LVS: x3b_b to b_b and vss, 233 of
    met3.2). A bottom channel's shared vss track was placed from the next
    column's centre instead of its plate edge. Fix: the track goes in the
    middle of the room between the two columns' slots.
19. **Counts without a fixed point on 2.92 um row gaps.** With one row
    pitch X0's spine crossed 31 um more of bare substrate and its wiring
    went from 19.56 to 23.66 fF. Its trim fell under the 2.0 um that the
    search draws, and the rounds went 370, 374, 364, 370 units on 23 x 23.
    A 0.3 um spine, strips and tracks gave 22.86 fF, too close to the
    22.6 fF that the counts allow. Fix: plates 0.94 um beyond capm, which
    leave 1.2 um gaps with their strips (21.21 fF), and the counts held.
20. **A 0.3 um row strip could not hold its via 3** (capm.11, via3.5 and
    m4.3 at every strip's via). Fix: 0.4 um strips.
21. **0.156 fF from X3a's bottom plate onto Y0's** once the plates came
    within 0.4 um of the strips. The strip began at the plate's edge, so the
    ledges of two units across a boundary faced each other past its end.
    Fix: the strip reaches over the ledges (0.119 fF).
22. **pctsc_ct missed with X0 at 21 units**: 3.066% at ff_hot, X0's wiring
    35.47 fF against 21.21 fF with 19 units. The core has 19 rows, so two
    of X0's units went beside the middle column; the southern one faces
    away from X0 with its top side, so it had its own track and X0 a 40 um
    bus on metal 2 under the plane. X0's top plate cut into labelled pieces
    in a scratch copy and extracted the same way gave the bus 8.70 fF, the
    two tracks 4.55 fF, the line across the other buses 7.17 fF and the 19
    units 9.35 fF. Guards 2.5 and 3.0 um off the PCTSC routes made it worse
    (3.047%, 3.152%), since the array grew. Fix: a short PCTSC run whose
    bottom side faces a longer run of its own, with only vss south of both,
    joins it on a metal 4 strip in the row gap above the dummy ring (over
    the plates the join cost 0.09% of ratio error), and of the narrowest
    arrays the generator keeps the one with the narrowest channels beside
    the middle column. X0 25.18 fF, Y0 46.72 fF; `signoff run
    signoff/cap_array.toml` SIGNOFF PASS, pctsc_ct 2.18% at ff_hot.

### Output hold

1. **The output switch's charge made a 1% gain error.** In test mode every
   branch read 0.8% to 1.0% high at tt, while V2 had the right slope
   (0.33315 against X1/C = 0.33333). The track switch, opening at the end
   of E with wp = 2 wn, left a charge that grows with the signal. First
   fix: equal NMOS and PMOS channel areas and a 2 pF hold, 0.17% to 0.28%
   (testmode at tt). But the NMOS's electrons fall and the PMOS's holes
   rise with the level, so their charges add, and the hold alone still made
   0.137% at tt (bench hold). Fix: a half-size dummy switch in antiphase,
   after which the hold alone reads within 0.02% at every corner.
2. **A local delay on the track switch caught V1's kick.** A phase driver
   inside outsh opened the track switch about 3.5 ns late. With A's top
   switch held still the gain error fell to 0.10% at tt, but with it
   opening at the same edge, as in the circuit, V1 is kicked by 4 mV there
   and the late hold caught part of it (-0.20% at tt, 0.79% at ss_cold).
   Not kept. The hold now opens a whole slot later, from the phase table
   (note 6), once V1 has recovered.
3. **A wider track switch bowed the error.** With wn 12, wp 24 and a 12 um
   dummy, the driver's edge is slower on the larger gates, more charge
   flows to the V1 side and the dummy took back too much: the hold alone
   read -0.10% at tt and the error bowed over the range. wn 6 with wp 12
   read -0.055% alone at ss_cold. Fix: wn = wp = 6 um, dummy 3 um.
4. **A failed measure printed figures.** The first bench printed each
   level's error inside its loop, so a level that was not read left zeros.
   Fix: figures are printed only once every level is read.
5. **The bench's figure moved with the time step.** At ngspice's default
   reltol (1e-3) the gain error moved by up to 0.06% between maximum steps
   of 5, 1 and 0.2 ns, and the figures recorded for the hold that opened at
   the end of E (0.152, 0.066, 0.109, 0.192% at tt, ss_cold, ss_hot,
   ff_hot) were up to 0.03 points off the converged ones. Fix: the bench
   runs at reltol 1e-4, where the figure holds within 0.003% from 5 to 1 ns
   (reltol 1e-5 with vntol 1e-8 ended in "Timestep too small" at a phase
   driver). A run takes 16 to 19 s.
6. **The next stage's charge stayed on the hold.** Every branch read 0.14%
   to 0.18% high in test mode, a third of the branch-gain budget, and
   hold_gain read 0.159% at tt (converged), although the hold alone, with
   the next stage held closed, stayed within 0.03% at every corner. The
   next stage's switch opens at the end of E, and the hold opened on the
   same edge, so that switch's channel charge stayed on vout. Scratch
   copies of bench hold at tt confirmed it: the next stage opening a slot
   early gave -0.002%, the hold opening a slot late -0.0003%. A
   bottom-plate hold can't help, because the charge to remove is the next
   stage's, and a hold read as a voltage must put its bottom plate back on
   vss, after which the top plate's island holds the track switch's charge
   as before. Fix: the hold tracks in slots 9-15 and 0 and opens at the
   start of slot 1 (rtl/phasegen_pkg.sv), so the next stage's charge flows
   back through the track switch to V1, which OTA1 restores within the
   slot. The loop does not see it, because A and C fix their charges when
   their top plates open at the end of E. hold_gain -0.001% at tt, test
   mode 0.004% to 0.030% (Figures, "Output hold").
7. **Tracking in slots 12-15 and 0 raised the test-mode ripple** to 2.85%
   of the step (Y2): vout followed V1 in E, then held V1 as the switches at
   the end of E left it, about 1 mV lower. Fix: in test mode the output
   tracks in slot 0 alone (1.09% at worst).
8. **Test mode needs a next stage that keeps its sample.** In test mode
   the hold tracks in slot 0 alone, so in E nothing drives the 2 pF while
   the next stage is connected; a next stage that empties its capacitor in
   O takes its charge from the hold and the reading comes out low. Not run
   here: the benches' next stage keeps its sample through O. Fix: none in
   the circuit; the datasheet's load row and test-mode section name the
   next stage that the test-mode gains hold with.

### Settling

1. **V1 still moved in the last 40 ns of E at ss_cold and ss_hot**: 0.064%
   and 0.075% of its step (tails of 50 and 58 ns) on the design as first
   built, against the budget of a time constant of a tenth of the phase
   (0.064% for 52 ns). Without the hold and the next stage the tail was 30
   and 33 ns, so the cause was OTA1's load in E and, at ss_cold, the hold
   path's 30 ns of RC, a pole-zero pair in the loop. Fix: a 10 ns hold path
   (select wn 16, track wn 6) and the OTA at 1.5 times the current (every
   width times 1.5, CC from 0.66 to 1.33 pF): settle_pct 0.0017% to
   0.0060% at the four corners (schematic array), power 0.584 to 0.835 mW.

### Input branches and lags

1. **The first switch rule cost the PCTSC 3% of its transfer.** Sizing every
   switch at 0.8 um of wn a unit (2 ns at ss_cold) put 15 fF (X0) and 33 fF
   (Y0) of junction on the PCTSC's floating top plate, 3.4% and 2.8% of X0
   and Y0 with the wiring, which K^2/(K + Ct) loses. The design calculation
   put the notch at 51 dB instead of 65 dB. Fix: small top-plate switches
   and larger bottom-plate switches in the PCTSC, the TSIs slowed to match
   (8 ns at ss_cold), and later the equal-lag sizing of note 3.
2. **The landed switch rule held for one shape only.** The top level gave
   12.8 kOhm um for every switch, true for wp = 2 wn at one width, but the
   PCTSC top switches had wp = 0.84 um and were 23 kOhm um at agnd at
   ss_cold. Fix: each switch sized from its own R_on sweep.
3. **The notch fell to 42.3 dB in a draw at ss_cold.** On the landed design
   the notch was 50.8 dB at ss_cold, its 8 draws 42.3 to 57.2 dB, and the
   lag bench's first version gave X0 19.0 to 20.7 ns, Y0 17.4 to 18.8 ns and
   the TSIs 10.6 to 16.2 ns, a spread of 8.4 ns. Fix: every branch gets the
   same R_top (K + Ct) and R_bottom (K + Cb), 2.7 ns and 1.2 ns at ss_cold
   (`python3 scripts/size_branches.py`). The spread became 0.179 ns at
   ss_cold on the schematic array and 0.44 ns on the extracted one (sign-off
   run), and the notch draws at ss_cold 55.1 dB at worst on the redrawn
   array.
4. **Lags matched at ss_cold and not at ss_hot.** The first cut, with one
   top switch a branch, gave a spread of 0.170 ns at ss_cold but 0.793 ns
   at ss_hot, Y0 0.7 ns behind. Near threshold R_on * wn depends on the
   finger width through the kit's width bins, which the sizing had followed
   at ss_cold, and Y0's top switch had 5.6 um fingers against the TSIs'
   1.6 to 2.5 um. Fix: top switches of equal copies whose fingers stay in
   one bin (0.112 ns at ss_hot).
5. **The lag bench read nothing.** Its first run left vss without a source,
   so the drivers and the array's wiring floated and every charge was about
   0.01 fC. Fix: vss at 0 V in the deck.
6. **ngspice's charge tolerance hid the lag.** With the default chgtol
   (10 fC, a tenth of a branch's charge) two identical instants of X0 read
   lags 1.9 ns apart. Fix: reltol 1e-4 and chgtol 1e-17, with which
   identical instants agree to 0.06 ns and reltol 1e-5 with chgtol 1e-16
   gives the same lags to 0.03 ns.

### Phase generator and measurement code

1. **vlnggen's shim reads outputs above bit 31 wrongly.** Verilator holds
   the 48-bit dout in a 64-bit word, and `verilator_shim.cpp` tests each
   bit with an int shift `(1 << i)`, so bits 32-47 were read as bits 0-15.
   128 of 128 compared slots differed from Icarus. Fix:
   scripts/build_cosim.sh puts a copy of the shim with `((uint64_t)1 <<
   ...)` in `build/cosim/src`, which vlnggen finds first, and fails if the
   pattern it widens has gone. Afterwards 0 mismatches.
2. **vlnggen names the library after the first argument ending in ".v"**,
   so with .sv sources it wrote `.so`. Fix: build_cosim.sh renames it.
3. **A `foreach` with `$ph_start` in the smoke deck** read the variable
   `ph_start`, which does not exist. Fix: the loop is written out.
4. **The osel figure read 2 at vdd = 1.62 V** with floor(v / (vdd/2)). Fix:
   floor(v / vdd + 0.5).
5. **edge_delay_ns came out as 523 ns**, measured to the first falling
   clock edge after slot 0 instead of the one that starts slot 9. Fix: the
   search starts at slot 8.5.
6. **A mangled Icarus table.** vvp's stdout was redirected into `table.txt`
   while tb/phase_dump.sv wrote the same file. Fix: the bench's own file.
7. **tone_fit's refusal bound.** At a condition number of 1e6 it let
   100 kHz against 100.01 kHz through (2.7e4). Fix: 1e3.
8. **Step-shaped ripples on uneven steps biased the trapezoid mean** of the
   tests' synthetic outputs (4.976 mV for 5 mV). ngspice puts points at
   edges, so the synthetic ripples now have 2 ns edges on grid points.
9. **The first Verilator build took 9 minutes** and 340 MB of C++, because
   Verilator unrolled the reference table's string loops. Fix:
   `--unroll-count 1`, 7 s.
10. **Slack printed as 0.0000.** `sta::worst_slack_cmd` returned 0 in this
    OpenROAD while the path report showed 41.46 ns. Fix: `sta::worst_slack
    -max` and `-min`, and the reader refuses a slack with no timed path.
11. **The derate was lost inside the flow.** ORFS rewrites the SDC after
    each stage and drops `set_timing_derate` and `set_driving_cell`. Fix:
    the final reports source the committed SDC again, and a 0.1 ns hold
    margin in the repair covers the 5%.
12. **Icarus 13 has no string-keyed associative arrays.** The reset test
    keeps a plain array indexed like the outputs.

### Noise estimate

1. **.noise aborted with "Too many iterations without convergence"** while
   .op and .ac converged. The input was agnd's DC source with no AC value.
   Fix: a separate `vnin nin 0 dc 0 ac 1` as the noise input.
2. **The first estimate left out the sampled virtual grounds** and gave
   296 uV at tt. That term is the main way the OTAs' noise reaches the
   sampled output. Fix: ota_sampled_uvrms, 290.6 uV of the 414.7 uV at tt.
3. **kT/C 15 uV low at tt.** Noise charge on a top plate's parasitic was
   lost, since the charge model did not count the parasitic in the charge
   of the virtual ground that the plate sits on. Fix: the noise network adds
   it there.
4. **The noise network stopped solving after the model's OTA solver
   landed**, because it built its own network without the OTA curves that
   the solver reads. Fix: it gives both virtual grounds linear ideal OTAs.

### Model

1. **HD3 grew 19.86 dB a decade of the cubic, not 20.** A cubic of 1e-2
   V/V^3 is too large for first-order scaling. The test uses 1e-4 to 1e-3.
2. **The offset balance was 0.05% off with unequal pair halves**, because
   V1 then alternates between periods. The test uses equal halves.
3. **A narrower tail mirror was a poor planted fault.** It raised the gain
   to 86-88 dB until the folding branch starved and then broke the OTA
   (about 300 mV of offset). The fault cascode_bias_wide lowers the gain
   cleanly.
4. **The first finite-gain test disagreed with the model by 0.09 dB** at
   a0 = 300. The test's own charge equations put E's share of vg1 on V2
   instead of V1. Fixed, the loop equations and the model agree to 1e-8 dB.
5. **The model's notch read 51 dB** once the model's curve took a point at
   427.0 kHz, where the design calculation of the same capacitances gives
   103 dB and the transistors 67 to 70 dB. With ideal OTAs and only the
   PCTSCs' Ct it gave 98 dB, and X1's 199 fF of top-plate wiring alone
   took it to 43 dB. Cause: the charge model counted a plate's parasitic
   in its group only while the plate floated. A TSI's top plate floats for
   a slot before its bottom plate opens and follows vin there, and when it
   joins the virtual ground the parasitic's charge was dropped instead of
   delivered, so the branch seemed to sample partly a slot late. Fix: a
   parasitic stays in the group of the virtual ground that its plate joins
   (model/charge.py; the noise network had done so on its own and now takes
   it from there). tests/test_design.py checks that TSI top-plate
   parasitics leave the transfer alone. The model at tt then gives 96.8 dB,
   and its peak moved from 10.431 to 10.464 dB (transistors 10.462 dB).

### Count search

1. **The counts, the drawn array and its extraction did not settle.** With
   Y0's array wiring cut from 65 to 32 fF the search went round four sets
   (346 to 374 units), each with only 47 to 50 dB at its own Ct. Whole
   units step the ratios coarsely, and the search had used Ct as its fine
   trim. Fix: a trim MIM on each PCTSC top plate, whose side the search
   chooses so that the notch's zero lies on the unit circle at 427.0 kHz
   (model/design.py, `trims`). The trim tracks the units over the MIM
   corners and the wiring does not, so the search keeps the set whose notch
   holds best there. The rounds now reach a fixed point (Figures,
   "Capacitor array and its layout").
2. **The search could no longer reach 55 dB** with the switch copies' Ct
   (34 and 52 fF): one unit either side of the rounded ratios gave
   54.25 dB at best. Fix: two units either side (5^11 sets, about 10 s with
   a first pass on the notch alone), 63.1 dB. That search traded bandwidth
   for depth (0.58 dB low at 100 and 300 kHz), so it also holds the
   response within 0.2 dB of H(z) there.
3. **The rounds of the fixed point went wrong** in two ways. `make
   netlists` rewrote model/counts.json whenever the extraction was newer,
   and `make -o model/counts.json layout` kept the former trims (LVS:
   "XCtrim_x0 is area=5.3824 in the schematic and area=8.7616 in the
   layout"). Fix: a round is `rm -f build/layout/cap_array.gds; make all;
   make array-parasitics`, repeated until neither file changes.
4. **The counts left the band above 480 kHz 2.8 dB low.** The alias bench
   (benches/alias.sp, figures by meas.alias_figures) runs two tones in band
   (146 and 380 kHz) and four above 480 kHz (662, 707, 751 and 796 kHz,
   which fold to 298, 253, 209 and 164 kHz) and reads each tone's gain
   against H(z) at its input frequency. On the counts of 49ac8c4 (`signoff
   sim signoff/bagdec.toml alias --corner tt`) it gave alias_err_db 2.80 dB
   against at most 0.5: 751 kHz -2.80, 707 kHz -2.23, 796 kHz -1.43,
   662 kHz -1.18, 380 kHz -0.10 and 146 kHz +0.06 dB, the phase up to
   11.5 deg off. The design calculation of the same counts gives -2.81,
   -2.22, -1.46, -1.18, -0.10 and +0.02 dB, so the counts set the error,
   not the circuit. Cause: the search judged the peak, the notch and the
   response at 100 and 300 kHz alone, and once the trims came in nothing
   held the rest of the band, where the numerator must cancel the
   polyphase loop's mirrored pole pair (near 736 kHz, folding onto
   224 kHz). Fix: the search holds T1 to H(z) over the whole input band
   (Figures, "Count search"). alias_err_db then read 0.150 dB at tt and
   0.136 dB at ss_cold.
5. **The search's unit was not the simulated one.** The search took
   61.6 fF a unit, the MIM alone, while the extraction that every row
   simulates has the MIM and each unit's metal 4 over metal 3 (63.28 fF on
   the array of 49ac8c4), and it scaled each trim over the MIM corners like
   a unit, although the kit's edge term dw moves a small trim more (at cap
   high a 5.4 um unit x1.154, a 2.32 um trim x1.202, a 7.64 um trim
   x1.142). With the extracted unit the calculation of those counts gave
   66.0 dB at tt where counts.json claimed 92.75 dB. Fix: the unit is the
   extraction's (c_ff over units), and at a MIM corner every unit and trim
   takes the kit's ca (W + dw)^2 at its own side (model/mim.py reads ca and
   dw from the kit's parameters_cap files). The model bench takes the MIM
   terms of the corner that its simulation header includes (model_peak at
   ss_cold 0.032 dB, against 0.086 dB with typical values).
6. **The band search's counts left the lags 1.48 ns apart** at ss_cold on
   the old switch widths, and 0.59 ns with widths from the sizing script:
   every branch sampling at the end of E lagged those at the end of O by
   0.5 ns. Cause: the balance dummy matched units only, while the extracted
   bottom-plate wiring on vin was 1121 fF before the end of E against
   550 fF before the end of O, which the 1 kOhm source turns into 0.57 ns.
   Fix: the dummy takes that wiring on too (`dummy_wiring_units`, to within
   a unit that keeps the units drawn even), 13 units instead of 15 or 19,
   and the widths from `python3 scripts/size_branches.py`. lag_spread
   0.259 ns at ss_cold on the committed array.
7. **A planted fault's patch no longer applied.** The clean-clone run of
   902ac01 met every row but ended SIGNOFF FAIL: pctsc_as_tsi's patch
   ("1 out of 1 hunk FAILED") still carried X0's switch widths from before
   the sizing script moved them. Fix: the patch made again against the
   committed netlist (86a3e6a); on a copy with it applied, `signoff sim
   signoff/bagdec.toml testmode --corner tt --at branch=0` read 214.1% and
   x0_branch_gain failed, as it must.

## Figures

A figure is of the schematic (the blocks' xschem netlists), extracted (the
capacitor array as drawn in Magic and extracted, capacitance only, with the
other blocks as schematics) or model (the design calculation, `python3 -m
model.design`, or the behavioural model). Corners are tt (27 C, 1.8 V),
ss_cold (ss, -40 C, 1.62 V), ss_hot (ss, 125 C, 1.62 V) and ff_hot (ff,
125 C, 1.98 V).

### Whole circuit

The sign-off run above gives the whole circuit's rows. Its test mode at tt,
branch_err_pct with the branch reading high (+) or low (-), and ripple_pct:
X0 -0.029, 0.16; X1 -0.034, 0.57; X2 -0.045, 0.48; X3 -0.034, 0.30; Y0
+0.029, 0.27; Y1 -0.010, 0.65; Y2 +0.027, 1.12; Y3 +0.014, 0.39. The alias
bench, error against |H| at each tone's input frequency (dB, tt / ss_cold):
146 kHz -0.055 / -0.066, 380 kHz -0.150 / -0.158, 662 kHz -0.063 / -0.054,
707 kHz +0.032 / +0.026, 751 kHz +0.053 / +0.049, 796 kHz -0.042 /
-0.049; the phase within 3.1 deg at tt and 4.1 deg at ss_cold. The kT/C
part of the noise estimate is 266, 219, 286 and 330 uV at tt, ss_cold,
ss_hot and ff_hot.

**Notch over 64 draws.** `make notch-mc64` (outside CI: `signoff sim
signoff/bagdec.toml notch --corner ss_cold --samples 64 -j 8`, seeds 1 to
64) on d6f2764, extracted (the array before its redraw), 38 minutes on 8
shared cores: nominal 60.51 dB, draws 56.25 (sample 57) to 66.36 dB, mean
59.92 dB, sigma 2.14 dB. The limit is 35 dB.

**Crossings.** crossings/bagdec.toml includes signoff/bagdec.toml and adds
the block benches ota_char, tg_ron and phdrv_delay and four crossings of the
specification's ranges: ff_hot_lv (ff, 1.62 V, 125 C, low R and C),
ff_cold_hv (ff, 1.98 V, -40 C, low), ss_cold_rc_low (ss, 1.62 V, -40 C,
low) and ff_hot_rc_high (ff, 1.98 V, 125 C, high). `make crossings`
(scripts/crossings.sh, outside CI) runs the block benches, stability and
hold there and at ss_cold, and notch and response at the four, with
`signoff sim crossings/bagdec.toml BENCH --corner C --samples 0`, into
build/crossings/summary.txt. Run of ffa0869, 33 runs in 370 s with JOBS=8,
whole circuit extracted (the array before its redraw), block benches
schematic:

| crossing | OTA gain (dB), swing down / up (V), tau (ns) | pm1, pm2 (deg) | tg R_on*wn worst (kOhm um); off leakage (pA) | phdrv off / on / gap (ns) | hold gain error, alone (%) |
|---|---|---|---|---|---|
| ss_cold | 78.7, 0.57 / 0.55, 27.7 | 84.1, 90.7 | 12.8; 0.6 | 0.67 / 4.52 / 3.70 | 0.066, -0.006 |
| ff_hot_lv | 77.3, 0.50 / 0.46, 28.4 | 77.2, 79.7 | 4.2; 72.8 | 0.41 / 4.40 / 3.90 | 0.186, 0.001 |
| ff_cold_hv | 80.2, >= 0.60 / >= 0.60, 25.1 | 72.9, 76.2 | 2.5; 0.6 | 0.36 / 2.31 / 1.89 | 0.221, 0.030 |
| ss_cold_rc_low | 78.7, 0.57 / 0.55, 25.3 | 81.9, 86.7 | 12.8; 0.6 | 0.67 / 4.52 / 3.70 | 0.083, -0.008 |
| ff_hot_rc_high | 79.2, >= 0.60 / >= 0.60, 31.3 | 77.6, 80.6 | 2.7; 41.0 | 0.29 / 3.68 / 3.33 | 0.152, 0.003 |

| crossing | notch_rej (dB) | peak (kHz, dB) | resp_err (dB) | settle_pct (%) | power (mW) |
|---|---|---|---|---|---|
| ff_hot_lv | 68.3 | 208.36, 10.539 | 0.083 | 0.0028 | 0.800 |
| ff_cold_hv | 71.7 | 208.53, 10.540 | 0.070 | 0.0023 | 0.921 |
| ss_cold_rc_low | 67.0 | 208.40, 10.530 | 0.087 | 0.0025 | 0.733 |
| ff_hot_rc_high | 61.3 | 208.84, 10.578 | 0.090 | 0.0055 | 1.061 |

Every row that binds at every corner was met at every crossing. `signoff
sim --corner` judges each row at the corner given, so power, which binds at
tt alone, reads as failed at ff_hot_rc_high (1.061 mW). Of the crossings,
ff_cold_hv has the thinnest margins: OTA2 between its transfers at 47.6 deg (slot 8),
the hold's gain error at 0.22% of 0.25%, and the phase driver's gap at
1.89 ns (limit 1 ns). Off leakage is highest at ff_hot_lv, 73 pA, which
droops 1 pF by 151 uV over a period (limit 250 uV).

Earlier whole-circuit tables: the first whole run, e50f42f, 08ab1ef and
0e4ecbe; git keeps them.

### Simulation speed

A whole-circuit run spends its time loading the matrix at the clock edges.
`rusage all` on 6 us of the notch deck at tt (203e35d, extracted): 3077
equations, 12859 iterations over 3007 accepted and 726 rejected time
points, 17.4 s of the 23.7 s of transient in loading the matrix. The
schematic array took as long, so the extraction is not the cost. A slot edge
where phases change takes about 90 time points, 5 to 20 ps apart through
the drivers' edges, and one where nothing changes about 15. A whole-circuit
run cost about 3.6 CPU-seconds a simulated microsecond in the CI run of
203e35d (2.9 in the first whole runs), and the alias bench 2.9.

ngspice lowers trtol to 1 when the circuit holds an XSPICE device ("Reducing
trtol to 1 for xspice 'A' devices"), so `.options trtol` has no effect and
the control variable `xtrtol` sets it. On 10 us of the offset deck at tt
(schematic array), `.options bypass=1`, `tran 10n` and 2 ns bridge edges
saved nothing, and a MIM in place of phdrv's MOS capacitor saved nothing
beyond xtrtol 2. xtrtol 7, 3 and 2 took 51%, 68% and 85% of the
iterations. The notch at 0.37% of the peak's output shows the truncation
error (notch deck at tt, 50 us):

| setting | notch_rej_db | wall (s) |
|---|---|---|
| trtol 1 (forced) | 59.063 | 162 |
| reltol 1e-4, trtol 1 (reference) | 59.115 | 292 |
| xtrtol 2 | 59.096 | 125 |
| xtrtol 3 | 61.81 | 108 |
| xtrtol 7 | 53.57 | about 80 |

xtrtol 2 stays within 0.02 dB of the reference and is set for every run in
signoff/bagdec.toml ([spice] init). A shorter notch run was not kept: on
H(z) in numpy 10 us of settling reads 0.45 dB off and a cross-fade up to
12 dB, and fitting the loop's decaying mode on 9 of the CI's records read
up to 9.1 dB off. A test-mode run started near its level missed the row
(X3 0.87%). The offset run cut to 15 us was kept (worst draw 4.968 against
4.977 mV, 48 s a run against 95 s), and so was pytest beside the sign-off
(about 20 s saved).

CI time: the clean-clone `.ci/run` of 25d3d8e (empty HOME, 8 cores) took
23.2 minutes of wall time and 155.9 CPU-minutes (user 154.5, system 1.4).
The aim is 30 minutes on 8 cores and the project's budget 180
CPU-minutes. The alias bench adds two runs of 54 us at about 2.9
CPU-seconds a simulated microsecond (158 s at tt), and the hold bench at
reltol 1e-4 takes 16 to 19 s a corner instead of about 8 s. The runs of
902ac01 (a planted fault's patch that no longer applied, Design failures,
"Count search", note 7) and 86a3e6a (the charge model before "Model", note
5; 25.0 minutes, 166.5 CPU-minutes) gave the same rows but model_peak and
hd3. Earlier CI times: 203e35d, c701c13, 86b8c89, 099a62b (failed,
"Whole circuit", note 10), b9d088b, 605af95, 7022e0c, 186b05b (25.9
minutes, 171.9 CPU-minutes); git keeps the tables.

### OTA and bias

The OTA (xschem/ota.sch) is an NMOS-input folded cascode with an lvt input
pair at W*L 240 um2, a tail of 150 uA (15 times the bias block's MN6),
folding sources of 105 uA, 27 uA in each cascode branch, a low-voltage
cascode NMOS mirror and 1.33 pF of MIM on the output. The sizes and their
reasons are beside the devices. The gain is set by the folding node: the
folding sources work at Vds 0.13 to 0.19 V, where their gm/gds is only
about 36, and the swing allows no more.

ota_char.sp (OTA1 in E loaded by 2.2 pF and 1 pF for the hold and the next
stage), `signoff sim crossings/bagdec.toml ota_char --corner C --samples
0`, schematic:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| DC gain, out at agnd (dB) | 79.7 | 78.7 | 77.7 | 79.2 |
| gain at agnd -0.45 / +0.45 V (dB) | 79.6 / 75.0 | 78.0 / 72.5 | 70.5 / 64.6 | 79.4 / 74.9 |
| swing with gain >= 62 dB, down / up (V) | >= 0.60 / >= 0.60 | 0.57 / 0.55 | 0.49 / 0.46 | >= 0.60 / >= 0.60 |
| unity-gain frequency with 5 pF (MHz) | 35.4 | 34.9 | 26.3 | 33.8 |
| phase margin with 5 pF, open loop (deg) | 50.8 | 54.8 | 57.1 | 48.3 |
| settling tau, worst of four configurations (ns) | 27.9 | 27.7 | 32.1 | 28.1 |
| OTA supply current (uA) | 207.9 | 204.1 | 208.3 | 211.0 |
| bias block current (uA) | 39.9 | 39.1 | 39.8 | 40.4 |
| tail Vds (V) | 0.363 | 0.230 | 0.316 | 0.511 |
| least Vds - Vdsat, OTA / bias (V) | 0.060 / 0.053 | 0.046 / 0.041 | 0.068 / 0.062 | 0.072 / 0.064 |
| systematic offset (mV) | -0.03 | -0.02 | -0.03 | -0.05 |

The worst tau is OTA1 in E. The whole circuit's tail is longer (about
40 ns at ss_hot), because the real hold and A hang on V1 through switches.
The OTA is not unity-gain stable unloaded, and with 5 pF a follower has 48
to 57 deg. No configuration of the decimator is a lightly loaded follower
except OTA2 between its transfers (below). ota_char's offset over mismatch
draws has not been run at this size. The whole circuit's offset_mc is in
the sign-off table.

The bias block (xschem/bias.sch) sinks the 10 uA of ibias into a
self-cascode NMOS diode, and every other branch follows from it with no
loop, so it has one operating point and needs no start-up circuit. A
power-up deck (vdd and agnd ramped from 0 in 1 us, one OTA of the former
size as a follower with 5 pF) reached the operating point within 10 us at
tt, ss_cold and ff_hot.

**Stability.** benches/stability.sp's double injection gave 78.1 deg at
31.9 MHz on a controlled-source amplifier in OTA1's O configuration, where
the exact return ratio gives 78.6 deg at 32.3 MHz. On the former OTA (CC
0.66 pF) margins of 65 to 66 deg gave 1.6% to 2.3% of overshoot on a
10 mV step at ss_cold and ff_hot, close to the step response of the
measured T/(1+T), and 52 to 53 deg without CC gave 20% to 21%. Margins in
the slots between the transfers, which no row holds, were 31 to 60 deg on
the schematic array of b6c9d8c (OTA2 in slots 0 and 8 the lowest, 31.3 deg
at ff_hot). In those slots OTA2 has only B on vg2, nearly a follower with
about 1 pF of load, and nothing enters vg2, so its charge is kept and a
ring dies within the slot (about 10 ns at that damping). CC was grown with
the current so that these margins stay near the former OTA's. OTA1 in E
reads above 90 deg because the hold and A hang on V1 through switches,
which adds a zero.

### Switches and phase drivers

**tg.** benches/tg_ron.sp, DC on-resistance of a bare pair, wn 5 um, wp
10 um, over agnd +-0.3 V, R_on * wn in kOhm um (nfet L 0.15 um, pfet_01v8
L 0.15 um, pfet_01v8_lvt L 0.35 um), schematic:

| corner | standard, at agnd / worst | lvt, at agnd / worst |
|---|---|---|
| tt | 7.4 / 11.6 | 2.30 / 4.00 |
| ss_cold | 160 / 1039 | 9.93 / 12.8 |
| ss_hot | 13.8 / 14.7 | 4.81 / 6.36 |
| ff_hot | 2.4 / 2.9 | 1.59 / 2.71 |

Over wp/wn = 1 to 4 the worst R_on * wn at ss_cold fell from 22.3 to
7.9 kOhm um for about the same gate area a unit of capacitance, and the
junction width is lowest at 2 to 3, so wp = 2 wn where a switch carries
the signal. Off capacitance per um of wn (wp = 2 wn, 1 MHz at agnd) is
0.99 and 1.47 fF/um on the two nodes at tt, the smaller on the shared
middle drain, where a floating plate goes; benches/switch_cap.sp fits node
a as 0.029 fF + 0.472 fF/um of wn + 0.256 fF/um of wp, which the count
search takes for the PCTSC's f switches.

Off leakage of a 16-unit switch (wn 12.8, wp 25.6 um), the held node at
one end of the range and the other side at the other: 0.60 pA at tt and
ss_cold, 41 pA at ss_hot and ff_hot, 73 pA at ff, 1.62 V, 125 C. It is
junction leakage. Two such switches droop 1 pF by at most 152 uV over an
output period, against 250 uV (0.05% of the 0.5 V full scale).

**phdrv.** xschem/phdrv.sch is three inverters, in -> s -> en -> en_b,
seven devices. The first is skewed, a 2 um pull-up and a weak 0.42/4 um
pull-down on the 1 x 3 um gate of MC (about 25 fF), so the gate turns off
through three fast stages and turns on only when s ramps down past the en
inverter's threshold. benches/phdrv_delay.sp drives it with a pulse of the
dac_bridge's shape (1 ns edges) into a heavy load (two tg of wn 12.3, wp
24.6 um) and a light one (one tg of the minimum size), each with 20 fF of
wire, drv = 1, times in ns from in at vdd/2, schematic:

| corner | off, heavy / light | on, heavy / light | gap | energy a cycle, heavy |
|---|---|---|---|---|
| tt | 0.46 / 0.40 | 3.62 / 3.52 | 3.06 | 0.63 pJ |
| ss_cold | 0.67 / 0.61 | 4.52 / 4.37 | 3.70 | 0.41 pJ |
| ss_hot | 0.55 / 0.48 | 5.83 / 5.68 | 5.13 | 0.55 pJ |
| ff_hot | 0.29 / 0.21 | 3.68 / 3.62 | 3.33 | 1.81 pJ |
| ff, 1.98 V, -40 C | 0.36 / 0.30 | 2.31 / 2.24 | 1.89 | 0.80 pJ |
| ff, 1.62 V, 125 C | 0.41 / 0.33 | 4.40 / 4.31 | 3.90 | 0.88 pJ |
| ss, 1.98 V, -40 C | 0.48 / 0.43 | 3.09 / 2.99 | 2.51 | 0.67 pJ |

The limits are 10 ns on and a 1 ns gap. en leads en_b by 0.07 to 0.10 ns
at turn-off and 0.09 to 0.29 ns at turn-on. The committed top level drives
heavier gates than the bench's heavy load (A's delivery phase two switches
of wn 31.2 um, Y0's vin phase one of 32.71 um), which the table does not
cover. Idle supply
current of a heavy driver is 1.5 nA at tt and up to 2.2 uA at ff_hot, so
the 49 drivers draw at most about 0.11 mA when idle.

benches/phdrv_speed.sp runs the 49 drivers with the phases from d_cosim
(`tran 2n 10u 0 20n`, tt): the 7-MOS driver takes 2.33 to 2.69 s a
simulated microsecond against 8.73 and 9.94 s for the former 18-MOS one.

### Capacitor array and its layout

`python3 scripts/gen_cap_array.py` writes xschem/cap_array.sch from
model/counts.json: 441 units on a 21 x 21 grid, a 19 x 19 core with the 356
active units and 5 dummies, and a ring of 80 dummies, with both plates of a
dummy on vss, and the trims of X0 and Y0. Each capacitor is placed in
point-symmetric pairs, and an odd count takes a triangle of three units
mirrored onto the other capacitor of its odd pair. Instance names give
capacitor, row and column (XCx0_r03c07). The wiring comes from the
extraction. `layout/cap_array.tcl` draws the same placement in Magic (`make
layout`, into build/layout/ with ports.txt and unit_centres.txt).

**Drawing.** Every unit is alike: capm 5.4 um square on a 7.28 um metal 3
plate, a 0.4 um ledge on the bottom-route side, a 2 um capm contact under a
metal 4 pad, a 0.5 um metal 4 spine along the column, and a metal 4 stub to
the top-route side. A column faces a top-plate channel on one side and a
bottom-plate channel on the other, so a channel carries metal 4 top routes
or metal 3 bottom routes, never both. Every column has the same rows,
8.48 um apart, with plates 1.2 um apart, and between runs of two signal
nets the gap holds a 0.4 um metal 3 strip reaching over the ledges with a
metal 4 strip on it, both vss. A channel and its mirror take the wider of
the two, and the channels a triangle spans are widened until it balances,
so every centroid is exact as drawn (tests/test_array_centroids.py holds
each within 0.5 um). A run of one capacitor needs one route: the spine
joins its top plates and one exit from its southern unit leads to its
track. X0 (21 units) holds the middle column, and its two other units sit
at the north end of column 11 and the south end of column 9 (columns and
rows counted from 0 at the north-west corner of the ring). The first joins
the middle run across the top-plate channel 10|11, and the second across
the bottom-plate channel 9|10 on a 0.3 um metal 4 strip in the row gap
above the ring, so X0 has one track. Y0 (40) holds the rest of columns 9
and 11, with two units at the north end of column 8, joined across channel
8|9, and two at the south end of column 12, joined across channel 11|12.
Y0 has two tracks and a 39.7 um bus.

**Shields.** Every top-plate route runs between vss. Each column has a
metal 3 vss rail under a metal 4 cover on its top-route side. In a channel
each track has a 0.3 um metal 4 guard on its outer side, 0.3 um off (1.5 um
for X0 and Y0). South of the array the top buses are metal 2, 1.6 um apart
with vss strips between, under a metal 3 vss plane, and a track meets its
own bus through a hole in the plane. The trims sit below the buses on the
plane, each in a metal 4 vss ring. Magic counts sidewall coupling only to
the nearest edge within 8 um, and none between two layers with a third
between, so a guard or the plane leaves nothing in the extraction where
1.2 pF had been.

**Size.** 557.00 x 249.91 um (139,200 um2, the sign-off's
cap_array.area_um2), against 458.7 x 247.6 um for the counts before the
band search on the same drawing. The width went into the channels: the
new counts have 17 odd capacitors against 13, so 8 pairs of mirrored
triangles instead of 6, which split the runs (150 against 131) and take
72.4 um of balancing against 19.6 um. Magic's DRC and the kit's KLayout
deck are clean, and LVS matches.

Top-plate ports are on metal 4 at the south edge, bottom-plate ports on
metal 3 at the north edge and vss on metal 3 at the west end of the south
header (build/layout/ports.txt gives their x).

With the top-plate switches in a row below the array, each top port drops
about 20 um of metal 4 (about 1.5 fF), and with the bottom-plate switches
along the north edge each bottom port about 20 um of metal 3 (about 2 fF),
the routes netlist/bagdec.spice carries.

**Extracted figures.** `signoff run signoff/cap_array.toml` (SIGNOFF PASS,
the planted fault caught by LVS, 14 s), bench matrix (benches/cap_array.sp),
on the array drawn for the committed counts (trims 8.53 and 4.21 um). Magic
extracts once with the kit's typical layer capacitances, so the corners
move the MIM alone (K 15% up at ss_cold, 14% down at ff_hot). Its rows
are in the sign-off run at the top.
The worst coupling is onto Y0's bottom plate, 0.119 fF from X3a's bottom
plate across a row gap and 0.042 fF from X0's. Before the guards it was
239 fF (on B). Each capacitor's value at tt is its units times 63.72 fF
(the MIM and 2.1 fF a unit of metal 4 over the bottom plate) to within 0.04%; the
matrix bench prints each capacitor's plate-to-plate value, top-plate load
and signal coupling.

The top plates of the TSI and loop capacitors carry 185 to 456 fF, almost
all to vss, which loads the virtual grounds and moves no signal charge.
pctsc_ct takes off the trim, measured alone at the same corner (150.69,
171.71 and 131.19 fF for X0 at tt, ss_cold and ff_hot), and X0's wiring
reads 25.18 fF at all three. Run times: drawing 3 s, DRC 8 s, LVS 1 s,
extraction 1 s, the matrix bench 2 s a corner.

**Ct of X0 and Y0** at tt (fF), the wiring from the extraction
(model/array_extracted.json) and the trim, route and switch as the count
search takes them (model/counts.json):

| | wiring | trim | route | switch | Ct | wiring / K |
|---|---|---|---|---|---|---|
| X0 (21 units) | 25.18 | 150.68 (8.53 um) | 1.54 | 7.24 | 184.65 | 1.88% |
| Y0 (40 units) | 46.72 | 38.02 (4.21 um) | 1.54 | 11.10 | 97.37 | 1.83% |

Of X0's wiring 17.50 fF go to vss and 7.68 fF to the substrate, and
nothing to another capacitor (Design failures, note 22, gives its parts).
X0's line crosses every other bus over the plane, which with its 19 units
sets the floor of its wiring. X0's trim is 29 fF under the largest that
the search draws (180 fF, 9.3 um), and pctsc_ct would reach 3.0% at ff_hot
with 34.7 fF of wiring on X0 or 66.1 fF on Y0.

**Fixed point.** A round is `rm -f build/layout/cap_array.gds; make all;
make array-parasitics`, repeated until model/counts.json and
model/array_extracted.json stop changing. On this drawing they settled in
two:

| round | drawn trims X0 / Y0 (um) | wiring X0 / Y0 (fF) | search gives | notch with Ct at typical; cap_high / cap_low (dB) |
|---|---|---|---|---|
| 1 | 8.23 / 3.29 | 25.13 / 46.69 | the same counts, 8.53 / 4.21 | 112.15; 75.55 / 71.56 |
| 2 | 8.53 / 4.21 | 25.18 / 46.72 | the same counts, 8.53 / 4.21 | 101.24; 75.34 / 71.76 |

A third round gave both files byte for byte; the counts and the design
calculation are under "Count search" below. `python3 scripts/size_branches.py`
then moved the top switches of the TSI by 0.01 to 0.02 um and three bottom
switches by 0.01 to 0.04 um, which netlist/bagdec.spice carries; `signoff
sim signoff/bagdec.toml lag --corner ss_cold --samples 0` gives a lag
spread of 0.259 ns on them. With every centroid on the centre, a linear gradient across the
array moves no ratio. The placement pours each capacitor in one or two
column pairs, so second-order gradients are not cancelled as a finer
interleave would.

### Output hold

netlist/outsh.spice: a static select (V1, or V2 in test mode with an X
branch, wn 16, wp 32) feeds a track switch (wn = wp = 6 um) onto a 2 pF
MIM, with a half-size dummy in antiphase on vout. vout tracks in slots
9-15 and 0 and opens at the start of slot 1 (test mode: slot 0 alone).
benches/hold.sp drives it with OTA1 in its E configuration, A switched as
in the loop (agnd in place of vg2), phases of the table's shape through
phase drivers, and the next stage of benches/fixture.spice (a tg closed in
E onto 1 pF plus 0.2 pF of wire). Five copies at agnd -0.25, -0.1, 0,
+0.1, +0.25 V and two at -+0.1 V whose next stage stays closed ("hold
alone"). The hold's error is vout in mid-O less V1 just before the hold
opens; the next stage's own sample is read against V1 at the end of E. The
gain error is the slope from -0.1 to +0.1 V, the test mode's step. One
block with lumped kit capacitors, schematic netlists, `signoff sim
signoff/bagdec.toml hold --corner C`; "before" is commit 49ac8c4 (the hold
opening at the end of E) on its own bench with reltol 1e-4:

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

What remains is the hold's own charge. Its split between V1 and vout moves
with the corner, so the half-size dummy takes back slightly too much at
ss_cold and too little at ff_hot, and A's bottom switch, which opens on the
same edge, adds about 0.01%. A faster gate edge (the hold's phase driver at
drv = 2) did not help: -0.059% at ss_cold, +0.070% at ff_hot. The next
stage's own sample keeps its switch's charge (0.16% to 0.42%), which is a
property of that stage. The project row hold_gain holds the gain error
within +-0.25%, half of the branch-gain budget. The V2 path (osel = 1) is
not benched apart; it has the same switches, and the test mode's X
branches go through it.

Whole circuit, test mode at tt (`signoff sim signoff/bagdec.toml testmode
--corner tt -j 2`, extracted array, the counts of 49ac8c4): branch_err_pct
0.137% to 0.182% (every branch high) before; 0.030% to 0.068% with the
output tracking in slots 12-15 and 0 (ripple up to 2.85%, Y2); 0.004% to
0.030% with test mode tracking in slot 0 alone (ripple up to 1.09%). On
the committed counts the sign-off run reads 0.010% to 0.045%.

On the same counts the response moved with the change (`signoff sim
signoff/bagdec.toml response --corner C`): at tt 208.31 to 208.04 kHz,
10.552 to 10.532 dB, resp_err 0.068 to 0.088 dB; at ss_hot 208.67 to
208.50 kHz, 10.569 to 10.554 dB; settling unchanged. Each tone's gain fell
by about the hold's former gain error. The offset over 16 draws at tt read
0.39 to 5.70 mV against 0.25 to 4.97 mV, because vout now holds V1 after
the switches at the end of E have kicked it.

### Settling

meas/settling.py takes, for each phase of a record, the node's step and
its motion over the last 40 ns, and the slope of motion against step over
the phases is the settling fraction, which keeps the 125 C leakage drift
out. For one exponential of a 52 ns time constant (a tenth of the phase)
starting in slot 10 it gives 0.064%, the basis of the project row settling
(at most 0.06%). The response bench saves V1, V2, p_c_t and p_a_d and
prints settle_pct, the worst of V1 and V2 at the end of E and of O, with no
simulated time added. OTA1 settles in E with a tail of about 40 ns at
ss_hot, a tenth of its window, at the 1.5-times current (schematic array,
with ibias at 15 uA as a first test of that current). The sign-off figures
are 0.0031% to 0.0255% (ss_hot). OTA2 did not need the current. Scaling OTA1 alone
would save about 0.13 mW at tt but needs a parameter on the cell.

### Input branches and lags

netlist/branches.spice holds the TSI (tsi, tsi3) and PCTSC (pctsc)
branches, and netlist/bagdec.spice their widths, solved by `python3
scripts/size_branches.py` from the counts, the extracted wiring, the routes
and a sweep of the tg at ss_cold. Near threshold R_on * wn depends on the
finger width: for a top-plate switch with wp at 0.84 um it is 24.3, 20.6,
19.4 and 15.7 kOhm um at wn 2, 4, 6 and 8 um at ss_cold, against 9.9, 8.9,
8.6 and 8.4 at ss_hot (`python3 scripts/size_branches.py --corner C`). The
PCTSC's top switch trades lag against Ct: a top lag of 2.7 ns puts about
0.45% of K on the floating plate, which the counts allow for.

benches/lag.py drives the input side of the top level (drivers, extracted
array, branches, dummy, routes) through 1 kOhm, each branch into its own
0 V source, with vin ramping at 0.5 V/us (the 427 kHz tone's steepest)
through agnd - 0.2, 0 and +0.2 V at each instant. It takes 7.4 us of
simulation, about 45 CPU-seconds alone. About 5 ns of each lag is the
common term through the source. The project row lag_spread holds the
largest difference between branches to 0.5 ns at ss_cold alone, for the
bench's cost. The sign-off run gave 0.259 ns.

### Phase generator and measurement code

**d_cosim.** `scripts/build_cosim.sh` builds rtl/phasegen_cosim.sv into
build/cosim/phasegen_cosim.so with ngspice's own `vlnggen` (Verilator with
`-Wall`, so a lint warning fails the build), in about 8 s. The wrapper has
one input vector (clk, rst_n, tm, bsel) and one output vector (47 phases
and osel). A deck names the library as `$ROOT/build/cosim/...`, which the
sign-off and scripts/run_deck.sh replace. scripts/gen_phasegen_spice.py
writes netlist/phasegen.spice with an adc_bridge at vdd/2 on each input and
a dac_bridge to 0 and `{vdd}` with 1 ns edges on each output. The levels
follow the deck's parameter vdd, not the vdd net, so a supply that ramps or
droops is not seen.

benches/cosim_smoke.sp (`scripts/run_deck.sh benches/cosim_smoke.sp DIR`)
gave each phase's first pulse as the table had it then, and 2.5 ns from a
clock edge to a phase. The logic costs about 0.01 s a simulated
microsecond, so the transistors set a whole-circuit bench's pace. A one-off
comparison with Icarus found 0 mismatches in 9 x 64 slots.

**Phase generator.** In the sign-off run the flow placed 6,998 um2 of
cells (104 flip-flops) on a 19,569 um2 die, 83.9 uW at tt, in about 3
minutes. The planted fault pctsc_flip_late gives failures = 24.

**Measurement code.** The tests' known answers: the ideal H gives
208.600 kHz and 10.4929 dB, poles moved +-2% are found within 0.1% of the
moved peak, a gain of 2 gives resp_err_db 6.02, a sign swap or a read one
period late raises, the ideal notch is 80.02 dB, and in test mode a 0.3%
error reads 0.30% and a PCTSC acting as a TSI 200%. tone_fit refuses a
condition number over 1e3, so a response fit needs at least 30 output
periods (244 on 30, 4079 on 20). `tones` and `ain` must be passed in the
order the deck applies them.

### Noise estimate

Bench noise in the sign-off run above (25d3d8e, the whole switched network
frozen, the array as extracted), in-band rms, 100 to 400 kHz:

| uV rms | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| inband_uvrms | 402.5 | 358.2 | 455.4 | 490.3 |
| ota_read_uvrms (vout in E, folded) | 123.7 | 93.1 | 131.8 | 156.4 |
| ota_sampled_uvrms (virtual-ground noise frozen by the capacitors) | 275.3 | 267.9 | 329.1 | 326.8 |
| ktc_uvrms (two kT/C a capacitor) | 266.3 | 218.8 | 285.9 | 330.4 |

At tt the largest kT/C shares are C 111.6, Y0 105.7, A 104.7 and X0
89.7 uV. There are two causes. The OTAs' input noise, about 8 nV/rtHz, is
flat up to about 25 MHz, far past what settling needs (about 3 MHz), so
each virtual ground carries 48 to 74 uV rms, which the capacitors that
leave it freeze into the loop. And kT/C alone is 266 uV at tt, over the
250 uV that the project's noise budget gives it, and 330 uV at ff_hot,
where the MIM unit is 55 fF and the temperature 125 C. The attempts below
were made on 7f4d367 and 2f7d861, where the estimate read 414.7, 372.4,
469.8 and 506.0 uV.

The attempts at the stretch row were one circuit trial and two
calculations:

1. **Circuit trial: twice the OTA's load capacitor** (CC from 1.33 to
   2.66 pF, W = L = 36.27 um, in a scratch copy of xschem/ota.sch; `signoff
   sim signoff/bagdec.toml noise --corner tt,ff_hot` on 2f7d861 with that
   change, extracted). The estimate went from 414.7 to 390.7 uV at tt and
   from 506.0 to 477.9 uV at ff_hot. The virtual grounds' noise fell only
   10% to 15%, because the switched and wired capacitors already load the
   outputs more than CC does, and settling, with a third of its headroom
   left at ss_hot, would have paid for it. Not kept.
2. **Calculation: a larger unit** (model/ktc.py on the committed counts,
   every capacitor scaled by k). kT/C is 274.5 / 316.2 uV at 27 / 125 C
   for k = 1, 194.1 / 223.6 uV for k = 2 and 162.6 / 187.3 uV for k = 2.85.
   With the OTA current fixed the virtual-ground and read terms fall about
   as 1/sqrt(k) too, since the loads set the bandwidth, so 506 uV at ff_hot
   needs k = (506/300)^2 = 2.85.
3. **Calculation: the power bound.** A unit 2.85 times larger settles in
   the same time only with 2.85 times the OTA current. The two OTAs draw
   about 0.75 mW of the 0.835 mW, so the decimator would draw about 2.2 mW
   against the binding 1 mW. At 1 mW the OTA current can grow by about 1.2
   times, which allows k of about 1.2 and about 460 uV at ff_hot.

So the stretch row is out of reach at this power.

### Behavioural model

Bench model in the sign-off run of 25d3d8e (whole circuit for the tone,
the array as extracted, each MIM at its corner's ca and dw):

| corner | peak_gain_err_db | model peak (kHz, dB) | transistors at that tone (dB) | hd3_dbc | OTA gain (dB) | MIM ca (fF/um2), dw (um) |
|---|---|---|---|---|---|---|
| tt | 0.002 | 208.48, 10.464 | 10.462 | -108.8 | 79.67 | 2.00, 0.150 |
| ss_cold | 0.011 | 208.47, 10.472 | 10.461 | -106.3 | 78.72 | 2.23, 0.245 |
| ss_hot | 0.002 | 208.46, 10.470 | 10.468 | -100.2 | 77.73 | 2.23, 0.245 |
| ff_hot | 0.008 | 208.47, 10.452 | 10.443 | -108.7 | 79.21 | 1.78, 0.055 |

The tone's phase against the model is -0.5 to -0.9 deg. At 427.0 kHz the
model's curve lies 97 dB below its peak at tt, where the transistors' lags
and switch charge leave 69.8 dB. Before the fix of "Model", note 5, the
errors were 0.019 to 0.031 dB (86a3e6a). A run takes about 2.5 minutes.

The planted fault cascode_bias_wide draws the bias block's MPT at W = 30
in place of 3. The folding sources leave saturation, and the OTA's gain
falls to 51.1, 50.7, 48.9 and 50.7 dB at tt, ss_cold, ss_hot and ff_hot,
so ota_gain fails at every corner (`signoff sim ... ota` in a patched
copy). The model bench at tt in that copy follows the circuit: OTA gain
51.12 dB and vos -733 uV, model peak 205.88 kHz and 10.326 dB against
10.489 dB on the transistors, HD3 -83.1 dBc, V1 offset 2.22 mV,
peak_gain_err_db 0.162 and the tone's phase -11.6 deg against the model.
The larger error and phase under the fault are not explained. The faulty
OTA's gain may fall steeply away from agnd while the model's response uses
the slope at agnd, which has not been checked.

### Count search

The loop runs at the output rate and the branches at the input rate, so
every input from 480 to 960 kHz folds into the output band with the gain
that T1 gives it. The search (model/design.py) holds T1 to H(z) wherever
|H| is within 20 dB of its peak (26 to 390 kHz and 473 to 960 kHz, a 1 kHz
grid): |T1/H| within 0.2 dB at typical and 0.3 dB at both MIM corners, the
peak within 0.2% and 0.05 dB of H(z)'s, the trims nulling the notch at
typical. Of the sets that pass, the one whose shallower notch at the two
MIM corners is deepest is kept, ties going to fewer units. Attempts, design
calculation (`python3 -m model.design`), on the extraction of the array of
49ac8c4:

| attempt | units | band typical / high / low (dB) | phase (deg) | notch typical; high / low (dB) |
|---|---|---|---|---|
| counts searched on the peak, the notch and 100 and 300 kHz (49ac8c4) | 356 | 2.86 / 2.81 / 2.92 | 10.0 | 66.1; 58.9 / 73.1 |
| X1 = 9, Y2 = 7, span 2: six sets pass | 360 to 366 | 0.176 / 0.157 to 0.160 / 0.195 to 0.198 | 6.7 | null; 62.2 to 69.7 / 61.2 to 66.4 |
| X1 = 10, Y2 = 7; 10, 8; 11, 8; 9, 8; 11, 9 | | no set passes | | |
| X1 = 12, Y2 = 9: six sets pass | 478 at the fewest | 0.151 / 0.162 / 0.137 | 0.8 | null; 71.9 / 68.7 |

The six sets at X1 = 9, Y2 = 7 differ only in X0 (20 or 21) and Y0 (40
to 42). X1 = 12, Y2 = 9 was not taken, because it loads the OTAs with a
third more capacitance and settling at ss_hot had room for about a sixth.
The phase error is largest at the band's low edge (6.7 deg at 26 kHz,
near H's zero at DC), 1.5 deg from 100 kHz up.

The committed counts: X0 21, X1 9, X2 11, X3 21, D 23, C 29, E 15, Y0 40,
Y1 11, Y2 7, Y3 19, A 38, B 41 and a balance dummy of 13, 356 units; trims
8.53 um on X0 and 4.21 um on Y0. They are the fixed point of `rm -f
build/layout/cap_array.gds; make all; make array-parasitics`, repeated
until model/counts.json and model/array_extracted.json stop changing, on
the array as committed (Capacitor array and its layout), with the branch
widths from `python3 scripts/size_branches.py`. model/counts.json records
(unit 63.72 fF at typical):

| | typical | cap high | cap low |
|---|---|---|---|
| peak (kHz, dB) | 208.56, 10.472 | 208.57, 10.482 | 208.56, 10.459 |
| band, worst |T1/H| (dB) | 0.176 | 0.161 | 0.194 |
| band, worst phase (deg) | 6.71 | 7.16 | 6.17 |
| notch (dB) | 101.24 | 75.34 | 71.76 |
| Ct of X0, Y0 (fF) | 184.65, 97.37 | 205.68, 103.61 | 165.15, 91.73 |

The worst magnitude error lies at 960 kHz, where T1 is (Y0_eff + Y1 - Y2 +
Y3) / A and one unit of A is 0.23 dB.

The calculation's nominal notch at tt against the transistors'
(`signoff sim signoff/bagdec.toml notch --corner tt --samples 0`, the
whole circuit with the array as drawn and extracted):

| counts | calculation (counts.json) | calculation, extracted unit | transistors |
|---|---|---|---|
| 49ac8c4, before the band search | 92.75 dB | 66.0 dB | 67.1 dB |
| committed | 101.24 dB | 101.24 dB | 69.8 dB |

The calculation nulls the notch by construction, up to the trims' 0.01 um
grid, so its nominal figure is that residue; the transistors' 67 to 70 dB
is set by what it leaves out (the OTAs' finite gain and settling, the
sampling lags, the switches' charge), which the notch rows judge.
