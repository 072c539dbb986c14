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
decoupling and a common-centroid array of 61.6 fF MIM units.

## Pins

| pin | direction | function |
|---|---|---|
| vin | analog in | signal, around agnd, from a source of up to 1 kOhm |
| vout | analog out | held output: tracks V1 in slots 9-15 of each output period, holds 2 pF in between |
| agnd | analog in | analog ground, vdd/2 from an outside source of up to 50 Ohm, decoupled on chip |
| ibias | current in | 10 uA into the bias block, from vdd |
| clk | logic in | 7.68 MHz, both edges used |
| rst_n | logic in | asynchronous reset, low active: opens every switch |
| tm | logic in | test mode: only the branch bsel switches |
| bsel[2:0] | logic in | test-mode branch: bsel[2] 0 for the X set (read at V2), 1 for the Y set (read at V1); bsel[1:0] the delay |
| vdd, vss | supply | 1.62 to 1.98 V, one supply for the analog part and the logic |

tm and bsel are taken at a rising clock edge. After reset is released, the
first rising edge starts slot 0 of the 32-slot cycle, and the output is
valid once the loop has settled, about 21 us (1e-4 of a step).

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| input | at most 0.16 Vpp at the peak frequency (0.5 Vpp at vout) |
| load on vout | the next stage: 1 pF sampled through a transmission gate in E, plus 0.2 pF of wire |
| clock | 7.68 MHz, 1 ns edges |

## Results

RESULTS

## Test mode

TESTMODE

## Area and power

AREA

## Curves

![Response at every corner](response.png)

RESPONSE_CAPTION

![Notch over mismatch](notch_spread.png)

NOTCH_CAPTION

![Capacitor array layout](cap_array_layout.png)

The capacitor array as drawn in Magic (layout/cap_array.tcl): 21 x 21
units with a ring of dummies, top-plate routes between vss guards.
