# bagdec

bagdec is analog IP in SKY130: a second-order switched-capacitor
bandpass-notch decimator for the acoustic-emission channel of an industrial
condition-monitoring chip. It samples at 1.92 MHz and delivers 960 kHz,
realising

    H(z) = (1 - z^-1)(1 - 0.344887 z^-1 + z^-2) / (1 - 1.213774 z^-1 + 0.624551 z^-2)

a gain peak of 10.5 dB near 209 kHz and a notch at 427.0 kHz. It uses the
optimum polyphase decimation of *IIR Switched-Capacitor Decimator Building
Blocks with Optimum Implementation* (Franca and Martins, sections III and
IV-A): the recursive loop, a T1 biquad with capacitive damping, runs at the
output rate, so both amplifiers settle at 960 kHz, and eight input branches
apply the modified numerator at the input rate: TSI branches for the
positive coefficients and parasitic-compensated (PCTSC) branches for the
negative ones. A test mode enables one input branch at a time, so that a
tester reads each capacitor ratio from a DC output step.

## Block diagram

```
 clk 7.68 MHz, rst_n, tm, bsel[2:0]
        |
  [phasegen]   SystemVerilog (rtl/); in ngspice through d_cosim (Verilator)
        | 47 phases p_*, osel: logic levels, changing on both clock edges
  [phdrv x 48] phase drivers: fast off, late on (break-before-make)
        | gate pairs s_*, s_*_b
 vin --+--[X0 PCTSC, X1 TSI, X2a/b TSI, X3a/b TSI]--> vg1 -[OTA1]-+-- V1 --+
 1 kOhm|                                   ^ D (feedback)         |        |
 source|                                   + C (E, from V2), E <--+-- V2 --+
       |                                                          |        |
       +--[Y0 PCTSC, Y1 TSI, Y2a/b TSI, Y3a/b TSI]--> vg2 -[OTA2]-+   [outsh] S/H, in
       |                                   ^ B (feedback)                  | slots 9-15, 0;
       +--[dummy: equal load on vin]       + A (O, from V1)                | V2 if osel
                                                                           v
 ibias 10 uA -> [bias] -> vbn vbp vcn vcp (both OTAs)                     vout -> next stage
 agnd = vdd/2 from outside through 50 Ohm, 20 pF of MIM decoupling on chip
 capacitors: [cap_array], 356 units (63.7 fF as extracted), 85 dummies and the trims of X0
             and Y0, one port a plate; common centroid as drawn; drawn in Magic and extracted
```

The design document gives every net, plate, switch and phase; the phase table is
rtl/phasegen_pkg.sv and nowhere else.

## Results

Every figure below is from one run, the clean-clone `.ci/run` of commit
25d3d8e (`signoff run signoff/bagdec.toml`: **SIGNOFF PASS**, every planted
fault caught; build/signoff/bagdec/spec/table.md and values.csv). Circuit
rows run the whole circuit on transistors: every analog block as its
schematic's transistors, the capacitor array **as drawn and extracted**,
the phase generator's RTL in d_cosim. The others say what they run: the
stability rows the switched network with the extracted array frozen in its
charge-transfer slots 4 and 12, lag_spread the input side alone (switches,
drivers and the extracted array) with phases of the table's shape,
hold_gain the output hold with lumped kit capacitors, ota_gain one OTA.
Model rows are marked. A value is the worst at its corner, over the draws
or branches in brackets. `python3 scripts/results_table.py` prints this
table from a run's values.csv.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| peak_freq, gain-peak frequency (kHz) | 204.82 to 213.18 | 208.60 | 208.40 | 209.23 | 208.99 |
| peak_gain, peak gain (dB) | 10.0 to 11.0 | 10.464 | 10.463 | 10.481 | 10.459 |
| function, response against H(z), worst of 100, 209, 300 kHz (dB) | at most 1.0 | 0.140 | 0.128 | 0.129 | 0.141 |
| notch_rej, gain at 427.0 kHz below the peak (dB) | at least 35 | 69.8 | 68.0 | 65.0 | 66.7 |
| notch_rej_mc, the same (dB) | at least 35 | 67.4 (8) | 62.1 (8) | 63.3 (8) | 64.2 (8) |
| offset_mc, untrimmed output offset (mV) | at most 15 | 6.63 (16) |  |  |  |
| branch_gain, test-mode branch gain against the extracted capacitances (%) | at most 0.5 | 0.045 (8) |  |  |  |
| power, supply power while filtering, analog (mW) | at most 1.0 | 0.835 |  |  |  |
| model_peak, the model's peak gain against the transistors' (dB; model and transistors) | at most 0.3 | 0.002 | 0.011 | 0.002 | 0.008 |
| stability_ota1, stability_ota2, phase margins (deg; frozen network) | at least 60 | 78.9, 80.2 | 87.0, 91.1 | 84.9, 84.9 | 76.6, 78.9 |
| logic_bench, logic_reset: failures, unknown outputs (RTL) | 0 | 0, 0 |  |  |  |
| flow_drc, routing violations (the stock OpenROAD flow) | 0 | 0 |  |  |  |
| slack_setup_slow, slack_hold_slow (ns, 5% derate) | at least 0 | 42.42, 0.678 |  |  |  |
| slack_setup_fast, slack_hold_fast (ns, 5% derate) | at least 0 | 43.90, 0.243 |  |  |  |
| noise (stretch): in-band noise, estimate from .noise plus kT/C (uV) | at most 300 | **402.5** | **358.2** | **455.4** | **490.3** |
| hd3 (stretch): HD3 at 0.5 Vpp output (dBc; model) | at most -60 | -108.8 | -106.3 | -100.2 | -108.7 |
| ota_gain (project row): OTA open-loop DC gain (dB; one OTA) | at least 62 | 79.7 | 78.7 | 77.8 | 79.2 |
| testmode_dc_level (project row): test-mode output ripple (% of the step) | at most 5 | 1.12 (8) |  |  |  |
| hold_gain (project row): held-level error slope (%; the hold with lumped capacitors) | -0.25 to 0.25 | -0.001 | -0.058 | -0.000 | 0.037 |
| settling (project row): V1, V2 still moving in the last 40 ns (%) | at most 0.06 | 0.0031 | 0.0059 | 0.0255 | 0.0033 |
| alias_err_db (project row): six tones in band and above 480 kHz against H(z) at their input frequency (dB) | at most 0.5 | 0.150 | 0.158 |  |  |
| lag_spread (project row): spread of the branches' sampling lags (ns; input side alone) | at most 0.5 |  | 0.259 |  |  |
| x0_branch_gain (project row): X0's test-mode branch gain, branch 0 of branch_gain (%) | at most 0.5 | 0.029 |  |  |  |

The realised transfer holds H(z) over the whole input band, not only near
the peak: every input from 480 to 960 kHz folds into the output band with
the gain that H(z) gives it at its input frequency, and the alias row
checks four such tones and two in band on transistors. The count search
holds the band within 0.176 dB of H(z) at typical and 0.194 dB at the
worse MIM corner (model/counts.json). The noise estimate misses its
stretch row (printed, gating nothing) at every corner. Its kT/C part alone
is 266 uV at tt, and a unit large enough to meet it could not be settled
within the 1 mW power row; the record (one circuit trial and two
calculations) is in the design notes and the row is on signoff/pending.
Power is a row at the typical corner only and leaves out the phase
generator, which draws nothing in ngspice; the datasheet adds the flow's
0.084 mW. The capacitor array alone (`signoff run signoff/cap_array.toml`:
DRC, LVS, extraction, ratio error, signal coupling and Ct at three
corners, its planted fault caught) ended SIGNOFF PASS in the same run, and
every capacitor's centroid lies on the array's centre as drawn. The
crossings (`make crossings`) and the notch over 64 draws at ss_cold (`make
notch-mc64`) are recorded in the design notes with their runs, on the
array and counts before this design. The datasheet gives the test-mode
table, area, power and the main curves.

## Tools

- `signoff` (the project's sign-off; `signoff help`). Its last line is the
  verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
  everything that failed is on the list signoff/pending.
- ngspice 45 with d_cosim, Verilator (ngspice's `vlnggen`), Icarus Verilog,
  xschem, Magic, Netgen and KLayout (the array's layout, its DRC, LVS and
  extraction through `signoff`), the OpenROAD flow scripts at `$FLOW_HOME`
  with Yosys and OpenROAD (the phase generator's layout), GNU make, g++;
  Python 3 with numpy, scipy, matplotlib and pytest (requirements.txt).
- The SKY130 kit at `$PDK_ROOT` (sky130A).

## Commands

    make sim         # builds what it needs, runs the benches at typical side by side, prints each as it ends and the table
    make logic       # the phase generator's self-checking testbench (Verilator)
    make logic-reset # its reset test (Icarus)
    make flow        # the phase generator through the stock OpenROAD flow (sky130hd)
    make test        # every test: pytest, then signoff run on each configuration in signoff/
    make crossings   # outside CI: block and whole-circuit benches at the crossings (JOBS=8 for 8 runs at once)
    make notch-mc64  # outside CI: the notch at ss_cold over 64 mismatch draws

`.ci/run` installs what the project uses, checks that every generated file
equals its generator's output, and runs `make test`. `make` alone builds
everything from source: the leaf netlists from the xschem schematics, the
capacitor array's schematic and layout from the design calculation's
counts, the phase generator's d_cosim library and its phase table. `make
array-parasitics` extracts the drawn array into model/array_extracted.json,
from which the count search takes the PCTSCs' top-plate wiring; counts,
array and extraction are a fixed point (design document, "Capacitor array").

## Repository

| folder | what |
|---|---|
| xschem/ | leaf cells: ota, bias, tg, phdrv, cap_array (generated by scripts/gen_cap_array.py) |
| netlist/ | the leaves' netlists (generated by scripts/netlist_cell.sh) and the SPICE levels above them: branches, loop, outsh, bagdec; phasegen.spice (generated) |
| rtl/ | the phase generator and its d_cosim wrapper |
| tb/ | the phase table's dump bench (Icarus), the self-checking testbench (Verilator) and the reset test (Icarus) |
| flow/ | the phase generator's OpenROAD flow configuration, SDC and report script |
| model/ | the design calculation (H(z), capacitor ratios, whole counts and the PCTSC trims), the charge model of the phase table with its OTA and kT/C parts, and the drawn array's extracted capacitances (generated) |
| layout/ | the capacitor array's Magic Tcl script (built into build/layout by `make layout`) |
| benches/ | ngspice decks and their post scripts; characterisation decks of the leaves |
| meas/ | measurement code of the benches |
| signoff/ | the sign-off configurations (the whole circuit, kind models; the array alone, kind analog), the locked limits (a copy, never edited) and the pending list |
| crossings/ | a configuration of the crossings' corners for `make crossings`, outside CI |
| tests/ | pytest suites, their cases, and the planted faults |
| doc/ | datasheet with its plots (drawn by scripts/datasheet_plots.py from a sign-off run), design, notes (design failures, figures and the runs that made them), the review table |

## Status

Every binding row of the specification is built and met at every corner
and mismatch draw, with the capacitor array drawn and extracted, and the
sign-off of both configurations ends SIGNOFF PASS. The clean-clone CI run
of 25d3d8e took 23.2 minutes of wall time on 8 cores and 155.9
CPU-minutes, within the 30-minute aim and the budget of 180 CPU-minutes.
signoff/pending holds the stretch row noise, missed and out of reach at
this power, the crossings and the 64-draw notch, last run on the design
before this one and not rerun, and the stability bench's slot-0 copy,
whose output track switch is open where the phase table closes it (no row
rests on it).
