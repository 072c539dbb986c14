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
       |                                   ^ B (feedback)                  | slots 9-15,
       +--[dummy: equal load on vin]       + A (O, from V1)                | V2 if osel
                                                                           v
 ibias 10 uA -> [bias] -> vbn vbp vcn vcp (both OTAs)                     vout -> next stage
 agnd = vdd/2 from outside through 50 Ohm, 20 pF of MIM decoupling on chip
 capacitors: [cap_array], 356 units of 61.6 fF MIM, 85 dummies and the trims of X0 and Y0,
             one port a plate; drawn in Magic and extracted
```

The design document gives every net, plate, switch and phase; the phase table is
rtl/phasegen_pkg.sv and nowhere else.

## Results

Every figure below is from one run, the clean-clone `.ci/run` of commit
186b05b (`signoff run signoff/bagdec.toml`: **SIGNOFF PASS**, every planted
fault caught; build/signoff/bagdec/spec/table.md and values.csv). Circuit
rows are transistors: every analog block as its schematic's transistors,
the capacitor array **as drawn and extracted**, the phase generator's RTL
in d_cosim. Model rows are marked. A value is the worst at its corner, over
the draws or branches in brackets. `python3 scripts/results_table.py`
prints this table from a run's values.csv.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| peak_freq, gain-peak frequency (kHz) | 204.82 to 213.18 | 208.31 | 208.68 | 208.67 | 208.33 |
| peak_gain, peak gain (dB) | 10.0 to 11.0 | 10.552 | 10.564 | 10.569 | 10.540 |
| function, response against H(z), worst of 100, 209, 300 kHz (dB) | at most 1.0 | 0.068 | 0.079 | 0.082 | 0.063 |
| notch_rej, gain at 427.0 kHz below the peak (dB) | at least 35 | 67.1 | 60.5 | 62.4 | 67.2 |
| notch_rej_mc, the same (dB) | at least 35 | 64.5 (8) | 56.3 (8) | 60.5 (8) | 62.6 (8) |
| offset_mc, untrimmed output offset (mV) | at most 15 | 4.97 (16) |  |  |  |
| branch_gain, test-mode branch gain against the extracted capacitances (%) | at most 0.5 | 0.182 (8) |  |  |  |
| power, supply power while filtering, analog (mW) | at most 1.0 | 0.835 |  |  |  |
| model_peak, the model's peak gain against the transistors' (dB; model and transistors) | at most 0.3 | 0.039 | 0.086 | 0.089 | 0.011 |
| stability_ota1, stability_ota2, phase margins (deg) | at least 60 | 77.4, 79.4 | 84.1, 90.7 | 84.1, 84.6 | 74.7, 78.0 |
| logic_bench, logic_reset: failures, unknown outputs (RTL) | 0 | 0, 0 |  |  |  |
| flow_drc, routing violations (the stock OpenROAD flow) | 0 | 0 |  |  |  |
| slack_setup_slow, slack_hold_slow (ns, 5% derate) | at least 0 | 41.46, 0.680 |  |  |  |
| slack_setup_fast, slack_hold_fast (ns, 5% derate) | at least 0 | 43.57, 0.206 |  |  |  |
| noise (stretch): in-band noise, estimate from .noise plus kT/C (uV) | at most 300 | **414.7** | **372.4** | **469.8** | **506.0** |
| hd3 (stretch): HD3 at 0.5 Vpp output (dBc; model) | at most -60 | -109.5 | -106.8 | -100.8 | -109.5 |
| ota_gain (project row): OTA open-loop DC gain (dB) | at least 62 | 79.7 | 78.7 | 77.7 | 79.2 |
| testmode_dc_level (project row): test-mode output ripple (% of the step) | at most 5 | 0.45 (8) |  |  |  |
| hold_gain (project row): held-level error slope (%) | -0.25 to 0.25 | 0.152 | 0.066 | 0.109 | 0.192 |
| settling (project row): V1, V2 still moving in the last 40 ns (%) | at most 0.06 | 0.0026 | 0.0033 | 0.0142 | 0.0026 |
| lag_spread (project row): spread of the branches' sampling lags (ns) | at most 0.5 |  | 0.44 |  |  |
| x0_branch_gain (project row): X0's test-mode branch gain, branch 0 of branch_gain (%) | at most 0.5 | 0.159 |  |  |  |

The noise estimate misses its stretch row (printed, gating nothing) at
every corner. Its kT/C part alone is 221 to 334 uV, and a unit large enough
to meet it could not be settled within the 1 mW power row; the three
attempts are in the design notes and the row is on signoff/pending. Power
is a row at the typical corner only and leaves out the phase generator,
which draws nothing in ngspice; the datasheet adds the flow's 0.089 mW.
The capacitor array alone (`signoff run signoff/cap_array.toml`: DRC, LVS,
extraction, ratio error and signal coupling at three corners, its planted
fault caught) ended SIGNOFF PASS in the same run. The crossings (`make
crossings`) and the notch over 64 draws at ss_cold (`make notch-mc64`,
worst draw 56.25 dB) are recorded in the design notes with their runs.
The datasheet gives the test-mode table, area, power
and the main curves.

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
of 186b05b took 25.9 minutes of wall time on 8 cores and 171.9
CPU-minutes, within the 30-minute aim and the plan's 180 CPU-minutes.
signoff/pending holds the stretch row noise alone, missed and out of reach
at this power.
