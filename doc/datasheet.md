# bagdec datasheet

bagdec is a second-order switched-capacitor bandpass-notch decimator in
SKY130 for the acoustic-emission channel of a condition-monitoring chip. It
samples its input at 1.92 MHz and delivers a held output at 960 kHz with

    H(z) = (1 - z^-1)(1 - 0.344887 z^-1 + z^-2) / (1 - 1.213774 z^-1 + 0.624551 z^-2)

at the input rate: a pole pair at 224 kHz with Q 1.56, a gain peak of
10.5 dB near 209 kHz and a notch at 427.0 kHz. The recursive loop runs at
the output rate (optimum polyphase decimation), so the two amplifiers
settle at 960 kHz, and eight input branches apply the numerator at the
input rate. A test mode switches one input branch at a time, so a tester
reads each capacitor ratio as a DC gain.

The block contains the phase generator (SystemVerilog, synthesised with the
kit's standard cells), the phase drivers and switches, two folded-cascode
OTAs with their bias, a 2 pF output sample-and-hold, 20 pF of agnd
decoupling and a common-centroid array of MIM units (63.7 fF each as
extracted: 61.6 fF of MIM and the metal between the plates).

## Pins

| pin | direction | function |
|---|---|---|
| vin | analog in | signal, around agnd, from a source of up to 1 kOhm |
| vout | analog out | held output: tracks V1 in slots 9-15 and 0 of each output period, holds 2 pF from slot 1 |
| agnd | analog in | analog ground, vdd/2 from an outside source of up to 50 Ohm, decoupled on chip |
| ibias | current in | 10 uA into the bias block, from vdd |
| clk | logic in | 7.68 MHz, both edges used |
| rst_n | logic in | asynchronous reset, low active: opens every switch |
| tm | logic in | test mode: only the branch bsel switches |
| bsel[2:0] | logic in | test-mode branch: bsel[2] 0 for the X set (read at V2), 1 for the Y set (read at V1); bsel[1:0] the delay |
| vdd, vss | supply | 1.62 to 1.98 V, one supply for the analog part and the logic |

tm and bsel are taken at a rising clock edge. rst_n, tm and bsel have no
synchronisers, so they must change in step with clk. After reset is released, the
first rising edge starts slot 0 of the 32-slot cycle, and the output is
valid once the loop has settled, about 21 us (1e-4 of a step).

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| input | at most 0.15 Vpp at the peak frequency (0.5 Vpp at vout, the peak gain being 3.35) |
| load on vout | the next stage: 1 pF sampled in E through a transmission gate of lvt devices (1 um NMOS, 2 um PMOS) and held through O, plus 0.2 pF of wire |
| clock | 7.68 MHz, 1 ns edges |

## Results

Every figure below comes from one run: the clean-clone `.ci/run` of commit
25d3d8e (`signoff run signoff/bagdec.toml`, with mismatch draws where a
row has them). The source column says what each figure simulates. "Whole
circuit" means every analog block as its schematic's transistors with the
capacitor array as drawn and extracted, and the phase generator's RTL in
d_cosim. A value is the worst at its corner, over the draws or branches in
brackets.

| figure | source | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| gain-peak frequency (kHz) | whole circuit | 204.82 to 213.18 | 208.60 | 208.40 | 209.23 | 208.99 |
| peak gain (dB) | whole circuit | 10.0 to 11.0 | 10.464 | 10.463 | 10.481 | 10.459 |
| response against H(z) at 100, 209, 300 kHz (dB) | whole circuit | at most 1.0 | 0.140 | 0.128 | 0.129 | 0.141 |
| response against H(z), 146 and 380 kHz and four tones from 662 to 796 kHz at their input frequency (dB) | whole circuit | at most 0.5 | 0.150 | 0.158 | | |
| gain at 427.0 kHz below the peak (dB) | whole circuit | at least 35 | 69.8 | 68.0 | 65.0 | 66.7 |
| the same, worst of 8 mismatch draws (dB) | whole circuit | at least 35 | 67.4 | 62.1 | 63.3 | 64.2 |
| untrimmed output offset, worst of 16 draws (mV) | whole circuit | at most 15 | 6.63 | | | |
| test-mode branch gain error, worst of 8 branches (%) | whole circuit | at most 0.5 | 0.045 | | | |
| supply power, analog (mW) | whole circuit | at most 1.0 | 0.835 | | | |
| phase margin OTA1, OTA2 (deg) | the switched network (schematic transistors, extracted array) frozen in its charge-transfer slots 4 and 12, both OTAs running | at least 60 | 78.9, 80.2 | 87.0, 91.1 | 84.9, 84.9 | 76.6, 78.9 |
| model's peak gain against the transistors' (dB) | model and whole circuit | at most 0.3 | 0.002 | 0.011 | 0.002 | 0.008 |
| HD3 at 0.5 Vpp output (dBc) | model | at most -60 (stretch) | -108.8 | -106.3 | -100.2 | -108.7 |
| in-band noise, 100-400 kHz (uVrms) | estimate: .noise of the frozen network plus kT/C | at most 300 (stretch) | 402.5 | 358.2 | 455.4 | 490.3 |
| OTA open-loop DC gain (dB) | one OTA and its bias | at least 62 | 79.7 | 78.7 | 77.8 | 79.2 |
| settling, share of a step still moving in a phase's last 40 ns (%) | whole circuit | at most 0.06 | 0.0031 | 0.0059 | 0.0255 | 0.0033 |
| output hold, error slope over agnd +-0.1 V (%) | the output hold with OTA1, lumped kit capacitors | -0.25 to 0.25 | -0.001 | -0.058 | -0.000 | 0.037 |
| spread of the branches' sampling lags (ns) | the input side alone (switches, drivers, extracted array), phases of the table's shape | at most 0.5 | | 0.259 | | |

In slot 8, between the transfers, no branch delivers and OTA2 has only B
around it; there its margin is below 60 deg at every corner (clean-clone
run of 8210cf5, schematic transistors with the extracted array; no row
holds it, and the stability bench prints the worst of slots 0, 8 and 9 as
pm2_idle_deg).

The in-band noise misses its stretch limit at every corner. It is an
estimate, because ngspice has no periodic noise analysis: the OTAs' noise
from `.noise` of the switched network frozen in each phase, folded by the
output's sampling and frozen by the capacitors that leave each virtual
ground, plus two kT/C a switched capacitor carried to the output by the
charge model. The kT/C part alone is 219 to 330 uV, and at the 1 mW power
limit a larger unit can't be settled, so the figure stands as the block's
noise. HD3 comes from the model alone, with each OTA's output
nonlinearity fitted from a transistor DC sweep at the corner.

The phase generator's checks (RTL and the kit's stock OpenROAD flow on
sky130hd, the same run): its self-checking testbench and reset test find
no failure and no unknown output, the routed layout has no violation, and
the worst slack with a 5% derate is 42.42 ns setup and 0.678 ns hold at the
slow corner (ss, 100 C, 1.60 V) and 43.90 ns setup and 0.243 ns hold at the
fast one (ff, -40 C, 1.95 V).

## Test mode

With tm = 1 and bsel = k only branch k switches, and a DC step at vin
gives a DC step at vout of the branch's gain. X branches are read at V2
(osel is then high inside the block), Y branches at V1. The expected gain
is the capacitor ratio from the extracted array, and for the PCTSC branches
X0 and Y0 includes their top plate's parasitic Ct, K_eff = K^2/(K + Ct).
Measured at tt on the whole circuit with a 0.2 V step (same run):

| bsel | branch | ratio | expected | measured | error (%) |
|---|---|---|---|---|---|
| 0 | X0 | -X0/C | -0.63656 | -0.63638 | -0.029 |
| 1 | X1 | +X1/C | 0.31028 | 0.31018 | -0.034 |
| 2 | X2 | +X2/C | 0.37926 | 0.37909 | -0.045 |
| 3 | X3 | +X3/C | 0.72409 | 0.72384 | -0.034 |
| 4 | Y0 | +Y0/A | 1.01408 | 1.01437 | +0.029 |
| 5 | Y1 | -Y1/A | -0.28942 | -0.28939 | -0.010 |
| 6 | Y2 | -Y2/A | -0.18414 | -0.18419 | +0.027 |
| 7 | Y3 | -Y3/A | -0.49995 | -0.50002 | +0.014 |

A sign in the error column says whether the branch reads high or low. The
output hold opens a slot after the next stage's switch, so that stage's
charge no longer lands on the held level, and every error lies within
0.05%. The output must be read as a DC level; in test mode it tracks only
in slot 0 of each output period, so the test-mode gains hold only while
the next stage keeps its sample through O, or with no next stage. A next
stage that empties its capacitor in O takes its charge from the undriven
hold, and the reading comes out low.

## Area and power

| part | area | source |
|---|---|---|
| capacitor array, 21 x 21 units with dummies and shields | 557.0 x 249.9 um (139,200 um2) | drawn in Magic |
| phase generator | 6,998 um2 of cells, on a 19,569 um2 die (104 flip-flops) | the stock OpenROAD flow |

The OTAs, bias, switches, phase drivers, output hold and agnd decoupling
(4 x 5 pF MIM) are schematics and are not drawn yet, so the block's whole
area is not known.

| supply power at tt, 1.8 V | mW | source |
|---|---|---|
| analog part while filtering | 0.835 | transistors (response bench, same run) |
| phase generator | 0.084 | the flow's estimate at tt, 25 C, every net but the clock toggling 0.19 times a clock period |
| block | 0.919 | sum |

The analog figure leaves the logic out, because the phase generator runs in
ngspice through d_cosim and draws no current there. Two OTAs at 210 uA
each take 0.76 mW of it.

## Curves

The plots are drawn by scripts/datasheet_plots.py from the same run's
folder.

![Response at every corner](response.png)

The response at every corner over the whole input band, 20 to 960 kHz: the
model of each corner (lines, every 10 kHz and at 427.0 kHz), the
transistors' tones (circles), the alias bench's tones at their input
frequency (diamonds, tt and ss_cold), the transistors at the model's peak
(squares) and at 427.0 kHz (triangles, from the notch bench), against H(z)
(grey). Above 480 kHz a tone leaves at 960 kHz less its frequency, with the
gain drawn at its input frequency. Same run.

![Notch over mismatch](notch_spread.png)

The notch over 8 mismatch draws at each corner (transistors, same run).
64 draws at ss_cold (`make notch-mc64`, recorded in the design notes) gave
56.25 dB at worst, sigma 2.14 dB, on the counts and array of commit d6f2764.

![Capacitor array layout](cap_array_layout.png)

The capacitor array as drawn in Magic (layout/cap_array.tcl): 21 x 21
units with a ring of dummies, top-plate routes between vss guards, every
capacitor's centroid on the array's centre as drawn.
