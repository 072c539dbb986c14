# bagdec design

bagdec samples its input at 1.92 MHz and delivers V1 at 960 kHz. Eight
input branches apply the modified numerator at the input rate into two
virtual grounds, and a T1 biquad loop of two folded-cascode OTAs runs at
the output rate. A phase generator in the kit's standard cells drives
every switch. Figures here are from the design calculation (`python3 -m
model.design`, ideal capacitors) unless a line says otherwise.

## Design calculation

H(z) runs at the input rate, 1.92 MHz. Optimum polyphase decimation by 2
(IIR Switched-Capacitor Decimator Building Blocks with Optimum
Implementation, section III-A, equation (8)) multiplies numerator and
denominator by D(-z), so the denominator holds only even powers of z^-1 and
the loop runs at the output rate (model/hz.py). The capacitor ratios follow
section IV-A of the same paper: (13-b) for the loop with B = D = 1, and (16)
for the input branches with a21 = a22 = a2/2, a31 = 0, a32 = a3. We then
scale V2's swing to V1's (equal peaks of both integrators' transfers), and V1
is H(z) itself.

A TSI branch from vin (or from V1, for A) is positive, a PCTSC branch is
negative, C (V2 to vg1 in E) is inverting and E is a plain capacitor. With Z
the input-rate delay and z = Z^2,

    X(Z) = -X0 + X1 Z^-1 + X2 Z^-2 + X3 Z^-3      (into vg1, per D)
    Y(Z) = -Y0 + Y1 Z^-1 + Y2 Z^-2 + Y3 Z^-3      (into vg2, per B)
    B V2 (1 - z^-1) = A z^-1 V1 + Y vin
    D V1 (1 - z^-1) = -(C + E - E z^-1) V2 + X vin

which is equation (9-a) with F = 0. `python3 -m model.design --write
model/counts.json` turns the ratios into whole unit counts and trims.

Every input from 480 to 960 kHz folds into the output band with the gain
that T1 has at its input frequency, so the count search holds T1 to H(z)
over the whole input band, not at a few tones: wherever |H| is within 20 dB
of its peak (26 to 390 kHz and 473 to 960 kHz), |T1/H| must stay within
0.2 dB at typical and 0.3 dB at both MIM corners, with the peak within 0.2%
and 0.05 dB of H(z)'s. The mirrored pole pair of the polyphase loop (near
736 kHz, folding onto 224 kHz) must be cancelled by the numerator, and the
counts searched on the peak and the notch alone left 751 kHz 2.8 dB low.
The PCTSC trims null the notch at typical. The search takes the unit as
extracted (the MIM and the metal between the plates), and at a MIM corner
each unit and each trim moves with the kit's area term and edge term dw at
its own side (model/mim.py), so a small trim moves more than a unit. The
committed counts hold the band within 0.176 dB and 6.7 deg at typical and
0.194 dB at the worse MIM corner; the design notes give the attempts
(Figures, "Count search").

## Nets of the whole circuit

| net | what |
|---|---|
| vdd, vss | supply, 1.62 to 1.98 V |
| agnd | analog ground, vdd/2 from outside through 50 Ohm, decoupled on chip by >= 20 pF of kit MIM |
| vin | input, driven through the source's 1 kOhm |
| vg1, v1 | OTA1 inverting input (virtual ground) and output; V1 is the filter output |
| vg2, v2 | OTA2 inverting input and output |
| vout | sample-and-hold output (netlist/outsh.spice): tracks V1 (or V2 when osel) in slots 9-15 and 0 (test mode: slot 0), holds on 2 pF otherwise; a half-size dummy switch in antiphase takes back the track switch's channel charge |
| ibias | 10 uA from the bench into the bias block |
| vbn vbp vcn vcp | bias voltages to both OTAs |
| p_NAME | logic phase NAME from the phase generator (0 / vdd) |
| s_NAME, s_NAME_b | the phase driver's pair for the transmission gates (NMOS gate, PMOS gate) |

Both OTAs have their non-inverting input on agnd.

## Capacitor array (cell `cap_array`)

One unit: `sky130_fd_pr__cap_mim_m3_1` W = L = 5.4 um, 61.6 fF of MIM at
typical (2 fF/um2 on (W + 0.15 um)(L + 0.15 um)) and 63.72 fF as extracted,
with the metal 4 over metal 3 between its plates. Every unit is its own
instance (mismatch is drawn per instance). Terminal c0 is the top plate
(capm), c1 the bottom plate (metal 3, the larger parasitic). One port for
each plate: `K_t` (top) and `K_b` (bottom) for each capacitor K below, and
`vss` for the dummies, the two trims and the shields.

The array is drawn in Magic by `layout/cap_array.tcl` from the placement
that `scripts/gen_cap_array.py` also writes the schematic from, and
extracted with its capacitance; every row of the whole circuit runs on the
extraction. Top-plate ports leave on metal 4 at the south edge, towards the
top-plate switches, and bottom-plate ports on metal 3 at the north edge,
towards the bottom-plate switches. The design notes describe the drawing
(Figures, "Capacitor array and its layout").

`scripts/gen_cap_array.py` places the units on a square core of odd side,
with a ring of dummy units around it, and every capacitor's centroid lies
exactly on the core's centre. The layout joins the top plates of a
vertical run of one capacitor over the units and routes one track a run, so
the placement keeps each capacitor in a few long runs. X0 takes a run
centred in the middle column. With more units than the core has rows (21
on 19), its other units go in point-symmetric pairs to the north end of
the column east of the middle and the south end of the column west of it.
Y0 fills the columns next to the middle, and its leftover pairs go to the
north end of the second column west and the south end of the second column
east. The other odd capacitors pair up on mirrored triangles of three
cells. Everything else is poured in point-symmetric pairs, column by column
from the middle outwards.

In the layout each column of units faces a top-plate channel on one side
and a bottom-plate channel on the other, alternating, so a channel holds
top-plate routes (metal 4) or bottom-plate routes (metal 3), never both. A
metal 4 spine over a run joins its top plates and leaves one exit and one
track a run. A short PCTSC run joins a longer run of its own instead, and
saves a track and a longer bus. At a column's north end it joins across the
top-plate channel that both columns face. At a column's south end, above
the dummy ring, it joins across the bottom-plate channel on a metal 4 strip
in the row gap, clear of the plates, where only vss bottom routes pass. So
X0 has one track and no bus, and Y0 two tracks and a short bus. Top tracks
meet their buses south of the array, the PCTSC buses nearest, and bottom
tracks north of it, with a vss plane between the buses and the tracks that
cross them. Every top-plate route runs between vss guards, because a
floating top plate follows vin and no two top plates may see each other.

Every column has the same rows, 8.48 um apart. Each plate reaches 0.94 um
beyond its capm, so the gap between two plates is 1.2 um, even where it
holds the vss strips between runs of two signal nets. A channel is as wide
as its tracks need, but a channel and its mirror about the centre are made
equal, and the channels that a triangle spans are widened until its three
columns balance (`python3 scripts/gen_cap_array.py --channels`, the
narrowest such widths). Of the widths that give the narrowest array, the
generator takes those with the narrowest channels beside the middle column,
which the PCTSC joins and Y0's bus cross. So every capacitor's centroid
lies on the array's centre as drawn, not only on the grid, and a linear
gradient across the array moves no ratio. `make layout` writes every unit's
centre to build/layout/unit_centres.txt, and
`python3 scripts/array_centroids.py` prints each centroid's offset from the
array's centre (the middle of the outermost unit centres):

| capacitor | units | x (um) | y (um) | capacitor | units | x (um) | y (um) |
|---|---|---|---|---|---|---|---|
| x0 | 21 | +0.000 | +0.000 | y2b | 7 | +0.000 | +0.000 |
| x1 | 9 | +0.000 | +0.000 | y3a | 19 | +0.000 | +0.000 |
| x2a | 11 | +0.000 | +0.000 | y3b | 19 | +0.000 | +0.000 |
| x2b | 11 | +0.000 | +0.000 | a | 38 | +0.000 | +0.000 |
| x3a | 21 | +0.000 | +0.000 | b | 41 | +0.000 | +0.000 |
| x3b | 21 | +0.000 | +0.000 | c | 29 | +0.000 | +0.000 |
| y0 | 40 | +0.000 | +0.000 | d | 23 | +0.000 | +0.000 |
| y1 | 11 | +0.000 | +0.000 | e | 15 | +0.000 | +0.000 |
| y2a | 7 | +0.000 | +0.000 | dm | 13 | +0.000 | +0.000 |

With each column's own rows and channels only as wide as their tracks,
the centroids had spread 7.0 um in y and 2.2 um in x
(tests/cases/unit_centres_own_rows.txt). `tests/test_array_centroids.py`
holds every centroid within 0.5 um of the centre.

Unit counts and the two trims come from `model/counts.json` (generated by
`python3 -m model.design --write model/counts.json`): X1 = 9 units sets
vg1's scale and Y2 = 7 sets vg2's. The counts, the drawn array and its
extraction (`make array-parasitics`, model/array_extracted.json) are a
fixed point: after the counts change, the array is drawn and extracted
again and the search rerun until nothing moves.

| K | units | top plate meets | bottom plate meets |
|---|---|---|---|
| x0 | X0 | agnd (switch x0_f) | vin, agnd, vg1 (x0_gv, x0_gf, x0_gd) |
| x1, x2a, x2b, x3a, x3b | X1, X2, X2, X3, X3 | agnd (te), vg1 (d) | vin (tl), agnd (d) |
| y0 | Y0 | agnd (y0_f) | vin, agnd, vg2 |
| y1, y2a, y2b, y3a, y3b | Y1, Y2, Y2, Y3, Y3 | agnd (te), vg2 (d) | vin (tl), agnd (d) |
| a | A | agnd (a_te), vg2 (a_d) | v1 (a_tl), agnd (a_d) |
| b | B | vg2 (wired) | v2 (wired) |
| c | C | vg1 (c_t), agnd (c_g) | v2 (c_b), agnd (c_g) |
| d | D | vg1 (wired) | v1 (wired) |
| e | E | vg1 (wired) | v2 (wired) |
| dm | dummy_E | agnd (wired) | vin (dm_v), agnd (dm_g) |

The top plate faces the virtual ground wherever one plate does, so that the
bottom plate's parasitic is always driven. In the PCTSC (x0, y0) the bottom
plate is the one that meets the virtual ground: its parasitic is emptied to
agnd in the flip slot while the top plate floats, so the only parasitic left
in the transfer is the top plate's (see below).

## Branches

TSI (positive; X1, X2a/b, X3a/b and the Y set): tracking, the bottom plate
is on vin and the top on agnd; at the instant the top switch (te) opens,
one slot later the bottom switch (tl); then the delivery switches (d) put
the bottom on agnd and the top on the virtual ground. Charge into the
virtual ground: -K vin, so V rises by K/D vin (K/B at vg2).

PCTSC (negative; X0, Y0), four states:

1. track (slots 1-7): bottom on vin (gv), top on agnd (f);
2. sample: top opens at slot 8 (f), bottom leaves vin at slot 9 (gv);
3. flip (slot 9): bottom on agnd (gf) while the top floats. The bottom
   plate's parasitic is emptied; the top goes to -vin;
4. deliver (slots 10-15): bottom on the virtual ground (gd), top back on
   agnd (f). The charge delivered is K vin K/(K + Ct), Ct being the top
   node's parasitic: the transfer is inverting, and the large bottom-plate
   parasitic (metal 3 to substrate, three switches) does not enter it.

Ct has four parts: the array's top-plate wiring (extracted), the 20 um
route to the switch, the f switch's junctions and overlaps, and a trim
capacitor, a square MIM from the top plate to vss drawn in the array. Whole
unit counts can't place the notch's zero exactly, so the design calculation
chooses the two trims (X0's and Y0's) that put it on the unit circle at
427.0 kHz. The trim scales with the units over the MIM corners and the
wiring does not, so the search keeps the set of counts whose notch holds
best at the MIM's two corners. The charge calculation of the phase table
with Ct on the floating top plates confirms K_eff = K^2/(K + Ct)
(tests/test_design.py).

Loop: A tracks V1 in E (bottom on v1, top on agnd) and delivers into vg2 in
O; C is between V2 and vg1 in E and has both plates on agnd in O. D, B are
the integrating capacitors, E the damping capacitor, all unswitched.
The A and C switches are wide (0.8 um of NMOS a unit, about 2 ns with the
capacitor through two switches at ss_cold), because they sit in the loop's
charge transfer and add to the amplifiers' settling. Their plates'
parasitics don't enter their transfer, so width costs nothing there.

The balance dummy tracks vin in E, so that vin carries the same
capacitance at both kinds of instant.

Switch widths (netlist/bagdec.spice) give every branch the same sampling
lag. The lag is about R_top (K + Ct) + R_bottom (K + Cb),
so each tracking switch is sized from its own on-resistance at ss_cold
(`python3 scripts/size_branches.py`): the top-plate switch, which only sees
agnd and is mostly NMOS (wp at the minimum 0.84 um), to 2.7 ns with its
capacitor and the extracted top-plate load; the bottom-plate switch, which
carries the signal and keeps wp = 2 wn, to 1.2 ns at agnd + 0.05 V, where
its resistance peaks. Near threshold R_on * wn differs by up to 2x between
the kit's width bins, so the top switch is made of equal copies whose
fingers stay between 1 and 3 um (two in a TSI, three in X3 and Y3, four in
a PCTSC). The delivery switches take 0.2 um a unit (TSI) and 0.4 um a unit
(PCTSC, in series with f). The nets between the array and the switches
carry 20 um of metal 4 (top) or metal 3 (bottom) each as an estimated
load, a plain capacitor at the top level.

## Phases

The table is `phasegen_pkg::phase_row` in `rtl/phasegen_pkg.sv`, and is
the only one. Slots are half clock periods (65.1 ns), 16 to an output
period: O = slots 0-7, E = 8-15; two periods make the 32-slot cycle. An
output that changes at a slot boundary changes at that clock edge, plus the
driver's delay.

| bit | high in slots (of each period, unless p0/p1) | switch |
|---|---|---|
| x0_f | 0-7, 10-15 | x0 top to agnd |
| x0_gv | 1-8 | x0 bottom to vin |
| x0_gf | 9 | x0 bottom to agnd |
| x0_gd | 10-15 | x0 bottom to vg1 |
| x1_te | 9-15 | x1 top to agnd |
| x1_tl | 9-15, 0 | x1 bottom to vin |
| x1_d | 1-7 | x1 bottom to agnd, top to vg1 |
| x2a_te / tl / d | p0 1-7 / p0 1-8 / p1 1-7 | x2a (x2b: p0 and p1 swapped) |
| x3a_te / tl / d | p0 9-15 / p0 9-15 and p1 0 / p0 1-7 | x3a (x3b: swapped) |
| y... | as x... | the Y set, into vg2 |
| a_te, a_tl, a_d | 9-15; 9-15, 0; 1-7 | A |
| c_t, c_b, c_g | 9-15; 9-15, 0; 1-7 | C top to vg1; bottom to v2; both to agnd |
| dm_v, dm_g | 9-15, 0; 1-7 | dummy bottom to vin; to agnd |
| mux | 9-15, 0; test mode 0 | output track |
| osel (port) | static: tm and not bsel[2] | output reads v2 |

Instants: the start of slot 8 (end of O) and of slot 0 (end of E). At an
instant the switch on the agnd or virtual-ground side of a sampling
capacitor opens first (bottom-plate sampling), and the vin-side switch one
slot later. No branch reconnects to vin in the slot before an instant, so
no kick lands on another branch's sample. The output hold, too, opens a
slot after the end of E: the next stage opens at the end of E, and its
channel charge then flows back to V1 through the track switch instead of
staying on the hold. Test
mode (tm = 1) keeps the loop, dummy and output running and opens every
branch switch except those of the branch bsel names (bsel[2]: 0 X, 1 Y;
bsel[1:0]: delay; a pair switches both halves); the output then tracks
only in slot 0, where V1 or V2 has settled (phasegen_pkg::test_row).

Break-before-make between switches that change at one slot boundary (for
example x1_tl opening and x1_d closing at slot 1, or x0_gf opening and
x0_gd closing at slot 10) comes from the phase driver: its output turns a
gate off fast and on late.

In ngspice the phase generator runs as its RTL, compiled by Verilator
into a d_cosim model (scripts/build_cosim.sh, with ngspice's own vlnggen).
The model has one input vector and one output vector, because Verilator's
generated wrapper reorders ports. Inputs enter through adc_bridges at
vdd/2, and each phase leaves through a dac_bridge from vss to vdd with 1 ns
edges (netlist/phasegen.spice, generated from the package's field order).
The installed vlnggen shim tests output bits with a 32-bit shift, which is
wrong for bits 32 and up of our 48-bit vector, so the build uses a copy
with a 64-bit shift.

## Loads of the amplifiers (design calculation, unit 63.72 fF as extracted)

Counts of model/counts.json. The extracted array adds 185 to 456 fF of
shielded wiring to ground on each TSI and loop top plate (X0 25 fF, Y0 47 fF).

| | OTA1 (v1) | OTA2 (v2) |
|---|---|---|
| feedback capacitor | D 23 u (1.47 pF) | B 41 u (2.61 pF) |
| other capacitance on the virtual ground, O | E 15, X1 9, X2 11, X3 21 u | A 38, Y1 11, Y2 7, Y3 19 u |
| other capacitance on the virtual ground, E | E 15, C 29, X0 21 u | Y0 40 u |
| feedback factor, O / E | 0.29 / 0.26 | 0.35 / 0.51 |
| load on the output, E | A 38 u (2.4 pF) tracking; the output hold, 2 pF plus the next stage 1.2 pF, slots 9-15 and 0 | C 29 u to vg1, E 15 u to vg1 |
| settling time given | O: slots 1-7 (455 ns); E: C and the output from slot 9, X0 from slot 10 (390 ns) | E: Y0 from slot 10 (390 ns), then OTA1 through C and E in cascade |

Each OTA draws 210 uA (tail 150 uA, 1.33 pF of compensation), sized so that
OTA1 settles in E within a tenth of the phase at ss_hot (design notes,
Figures, "Settling").

## Benches

Plain ngspice decks in `benches/`, each with a title line and supplies
from `{vdd}`. The whole-circuit decks include benches/stimulus.spice, which
holds the circuit, its supplies, the test-mode levels (`.param tm` and
`bsel`, set by the deck) and the integrators' start at agnd (`.ic`, since
their inputs see only capacitors); benches/fixture.spice around it drives
vin from the source through 1 kOhm, the clock as a pulse with 1 ns edges
through 50 Ohm into the phase generator (d_cosim), releases reset at
200 ns, takes agnd from vdd/2 through 50 Ohm and ibias 10 uA, and loads
vout with the next stage (1 pF kit MIM through a kit transmission gate in
E, held through O, plus 0.2 pF of wire). The transient's largest step is
20 ns (`tran 2n T 0 20n`); the clock edges set the small ones. Every run
has `set num_threads=1` and `set xtrtol=2` (signoff/bagdec.toml).
Measurement code is in `meas/`, with tests in `tests/`; each bench's post
script reads what its deck wrote with `wrdata` in the run folder.

| bench | what | figures |
|---|---|---|
| response | seven tones (100, 189-229, 300 kHz), 16 mV each, 71 us; V1 and V2 saved for their settling | peak_freq_khz, peak_gain_db, resp_err_db, power_mw, settle_pct |
| notch | 209 kHz for four cycles, then 427.0 kHz alone, 50 us | notch_rej_db |
| offset | input at agnd, 15 us, averaged over the four output periods after 10 us | vos_mv |
| testmode | one branch (tm = 1, bsel), a 0.2 V step at 25 us, 50 us; a command that reads the capacitances of $SIGNOFF_NETLIST and measures the PCTSC's Ct on it | branch_err_pct, ripple_pct |
| stability | .ac loop gain (Middlebrook) of each OTA with the whole switched network frozen in the charge-transfer slots 4 and 12, and in slots 0, 8 and 9 | pm1_deg, pm2_deg (slots 4 and 12), pm1_idle_deg, pm2_idle_deg (slots 0, 8 and 9) |
| lag | the input side of the top level, each branch into its own 0 V source, rising and falling ramps at three levels | lag_spread_ns |
| hold | the output hold driven by OTA1 in its E configuration with the next stage, five levels | hold_gain_err_pct |
| ota | one OTA with its bias block, open-loop DC sweep of the output over agnd +-0.4 V by a servo on the inverting input | gain_db, vos_uv |
| model | a command: the OTA sweep, the Ct of X0 and Y0 and the array's capacitances from the netlist, the model, then the whole circuit with one 30 mV tone at the model's peak, 36 us | peak_gain_err_db, hd3_dbc, model and transistor gains, OTA gain and offset |

The response bench's seven tones have phases chosen so that their sum
stays within 0.16 Vpp over its whole 1 ms period. It settles for 20 us
(the loop decays by 1e-4 in 21 us) and measures over 50 us. The notch bench
is not a two-tone run, because 418 kHz, next to the notch, is the second
harmonic of 209 kHz. So 209 kHz runs alone for four whole cycles and
427.0 kHz starts at its last zero crossing, and each gain is fitted in its
own segment. The offset bench averages four output periods after 10 us. The
loop's time constant is 2.2 us, so the start from agnd has fallen to 1e-2
by then, and on 16 draws of a 25 us run the four-period mean lay within
0.025 mV of the last 10 us.

The stability bench freezes the whole switched network in one slot (every
gate held as the phase table has it in period 0, except the output track
switch in s0, which the bench holds open where the table closes it; on
signoff/pending) and runs five copies: s4
(O, the X1, X2b, X3a and A deliveries), s12 (E, X0 and Y0 deliver, C
between v2 and vg1, A and the output on v1) and s0, s8, s9 between them.
The virtual grounds see only capacitors, so each OTA gets a DC-only
feedback path (an inductor from out to vg), and an output more than 50 mV
from agnd at the operating point prints an error instead of a margin. Loop
gain is Middlebrook's double injection at the inverting input, T = (Tv Ti -
1) / (Tv + Ti + 2). pm1_deg and pm2_deg are the worse of s4 and s12;
pm1_idle_deg and pm2_idle_deg, the worst of s0, s8 and s9, hold no row.

The hold bench runs seven copies of the output path, each with its own
OTA1 in its E configuration held at one level by a DC path: five levels
from agnd - 0.25 V to agnd + 0.25 V with the next stage switching, and two
at agnd -+ 0.1 V with the next stage closed, which show the hold alone. Its
figure is the slope of the held error from agnd - 0.1 V to agnd + 0.1 V,
the test mode's step.

Block benches outside the sign-off:

| bench | what |
|---|---|
| ota_char.sp | open-loop gain, swing, unity-gain frequency and current with 5 pF; settling in the four transfer configurations; offset of 32 buffers |
| tg_ron.sp | DC on-resistance over agnd +-0.3 V (standard against low-threshold pairs, then the cell at X1's and Y0's sizes), off leakage and junction capacitance |
| switch_cap.sp | capacitance of an off switch at its node a, fitted as c0 + cn wn + cp wp for the PCTSC's Ct |
| phdrv_delay.sp | turn-on and turn-off delays of the phase driver into the largest and smallest gate loads, and its break-before-make gap |
| phdrv_speed.sp | what the 49 phase drivers cost a whole-circuit transient, in seconds per simulated microsecond |
| cosim_smoke.sp | the phase generator alone in d_cosim: each phase's first pulse, osel, and the clock-to-phase delay |
| cap_array.sp | the array's capacitance matrix, one port driven with 1 V AC at a time; each trim also stands alone |

ota_char.sp holds the output at agnd + vt with a DC servo through 1e12 Ohm
on the inverting input, which 1 uF grounds for AC. Its swing is the
furthest output from agnd, in 10 mV steps from 0.40 V to 0.60 V, at which
the gain is still at least 62 dB, and satmin is the smallest |Vds| -
|Vdsat| over the OTA's devices and the bias block's saturated ones. The
offset sigma of its 32 buffers is the mismatch sigma only with an _mm
library.

They run with `scripts/run_deck.sh DECK DIR` (tt, 27 C) or through
`signoff sim` at a corner. `make crossings` runs the block benches and two
whole-circuit benches at the crossings of the specification's ranges
(crossings/bagdec.toml).

## Measurements

The code in `meas/` turns what the decks write (`wrdata`) into figures. It
is strict on purpose: a missing file, a short or garbled record or a fit
that makes no sense raises an error, and the bench then fails. ngspice's
time steps are not uniform, so every mean over time is the integral over
the window divided by its length, never a plain mean of the samples. DC
figures average whole output periods, so the clocked ripple counts whole.

**Response.** The output y[n] is V1 read at the end of E(n), and it is
H(z) applied to the input sampled at the input instants, the latest of
which is the end of O(n). vout tracks V1 in E and holds it through the
next O, so we read it in the middle of slot 4 of the next period (mid-O,
away from the clock edges). It then lags its input instant by 4.5/16 + 0.5
output periods, and the tones are fitted on the read times less that lag,
so a perfect circuit gives G = H with its phase. The top of H is flat
(0.014 dB down at 204.82 kHz), so the peak can't be read off the largest
tone. We fit G/H over the five tones from 189 to 229 kHz with a complex
cubic in f and search the peak of H times that correction in 185-235 kHz.
On H(z) with its poles moved 2% this finds the moved peak within 0.01%.

**Test mode.** Expected gains come from the capacitances of `cap_array`
in the netlist as simulated. Its MIM units are grouped by the port that
their top plate reaches, and a unit counts to capacitor K only when its
bottom plate reaches K_b too, so a trim (K_t to vss) is part of K_t's
parasitic. Extracted capacitors between a capacitor's own two plates add
to it. A PCTSC delivers K vin K/(K + Ct), so its expected gain uses that
K_eff, with Ct measured on the netlist itself by an AC run that drives the
bottom plate like the top. The signed gains, X branches read at V2 and Y
branches at V1, a pair counting the mean of its halves:

| branch | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| gain | -X0/C | +X1/C | +X2/C | +X3/C | +Y0/A | -Y1/A | -Y2/A | -Y3/A |

**Capacitor array.** benches/cap_array.sp drives one port at a time with
1 V of AC, the rest held at AC ground, so the imaginary current of port j
is j omega C_ij. A PCTSC's trim can't be told from wiring to vss, so a copy
of each trim is measured alone and taken off. The figures are each
capacitor's value and ratio error, the wiring on its top plate (the wiring
part of Ct for X0 and Y0), and the signal coupling from other capacitors'
plates.

The array bench's figures for each capacitor K:

| figure | what |
|---|---|
| K_c_ff | plate to plate, units plus wiring |
| K_ratio_pct | value a unit against the array's mean unit |
| K_top_ff | all else on the top plate but the trim (the wiring part of Ct for X0 and Y0) |
| K_trim_ff | the trim, X0 and Y0 |
| K_top_top_ff, K_top_bot_ff | the parts of K_top_ff from other capacitors' top and bottom plates |
| K_top_sig_ff, K_bot_sig_ff | all that other capacitors put on K_t, and on K_b |

The worst of them are ratio_err_pct, signal_ff (K_top_sig_ff, or
K_bot_sig_ff of a PCTSC, whose bottom plate meets the virtual ground),
top_top_ff and pctsc_ct_pct.

**Noise densities.** The .noise density is interpolated in log-log between
sweep points and integrated exactly. A sampler at fs folds it, so the band
f1 to f2 holds the integral of the sum over k of S(|f - k fs|). The
density is taken as zero above the sweep, so the sweep's top decade must
hold under 1% of the total.

**Settling.** For each phase we take the node's step over the phase and its
motion in the last 40 ns. A node that settles linearly moves by the same
share of every step, so the slope of motion against step over many phases
is the settling fraction, and the intercept is what moves regardless (at
125 C junction leakage drifts V1 and V2 by about 0.25 mV a microsecond).

## Noise estimate

ngspice has no periodic noise analysis and its devices make no noise in a
transient, so the output noise is an estimate: the sum of three powers at
V1 as read at the end of E, in the band 100 to 400 kHz. The noise bench
(`benches/noise.py`) prints each term beside `inband_uvrms`.

**The read (`ota_read_uvrms`).** The OTAs and switches make continuous
noise, which reaches the output when the output switch samples V1. The
bench runs `.noise` at vout on the stability deck's network frozen in slot
12, with the same DC-only feedback paths and `.options sparse` (KLU breaks
`.noise`). Sampling folds every band of vout's density into 0 to 480 kHz,
so we sum the density over all its aliases. The unfolded in-band part alone
is printed as `ota_ct_uvrms`.

**The virtual grounds (`ota_sampled_uvrms`).** While a capacitor delivers,
its plate sits on the virtual ground, which carries the OTA's input noise
e. When its switch opens it takes away K e, and the integrator keeps the
opposite charge. The bench integrates each virtual ground's `.noise` in O
(slot 4) and E (slot 12) up to 1 GHz, and the charge model injects that
charge at every boundary where capacitors leave the net. Capacitors that
leave together share one sample of e, so their charges add coherently.

**kT/C (`ktc_uvrms`).** Every switched capacitor keeps a charge of
variance kT C twice a period, when tracking ends and when delivery ends.
`model/ktc.py` finds these instants in the phase table, injects each charge
into the charge model at its own slot boundary and follows it to the V1
read through the loop at each frequency. The capacitances are the
netlist's, scaled by a MIM unit measured at the corner, and kT is taken at
the corner's temperature. Counting the plates' own parasitics adds about
5% (`ktc_plates_uvrms`, printed only).

The estimate leaves out the correlation between the noise at the read and
the charges frozen at the same instant, the overlap between the switches'
own noise at the virtual ground and their kT/C, and any shaping by the
OTAs' finite gain.

## Logic verification and flow

The phase generator is checked by a self-checking testbench in Verilator
(tb/phasegen_check.sv, `make logic`). The testbench holds its own copy of
the phase table as the Phases section gives it, not phasegen_pkg, so a slip
in the RTL's table can't hide in the reference. Before simulating, it
checks that copy against the branch timing: one net per plate, no switch
closing to vin in the slot before an instant, the top plate opening at the
instant and the bottom one a slot later, each branch's delay, and the pairs
alternating. It then compares every output in the middle of every slot
through these cases:

- reset released with the clock high and with it low;
- reset asserted while running;
- normal mode, and test mode with each bsel;
- a change just after a falling edge;
- 300 seeded random changes of tm and bsel.

tm and bsel are taken at each rising edge, and slots 2k and 2k+1 follow
the values taken at the start of slot 2k. The slot count runs on through a
change, so a tester should wait one 32-slot cycle after changing the mode.
The reset test in Icarus (tb/phasegen_reset.sv, `make logic-reset`) leaves
tm and bsel unknown while reset is asserted, and fails on any output that
is x or z from then until the clock has run 32 periods. rst_n, tm and bsel
have no synchronisers, so they must change in step with clk.

`make flow` takes the RTL through the kit's stock OpenROAD flow on
sky130hd at 7.68 MHz (130.208 ns) with both clock edges. Timing is repaired
at the slow and fast Liberty corners together (ss 100 C 1.60 V, ff -40 C
1.95 V), and each corner is then timed alone with a 5% derate. ORFS
rewrites the SDC after each stage and drops `set_timing_derate`, so the
final reports source the committed SDC again, and a 0.1 ns hold margin in
the repair covers the derate. The power estimate is at tt, 25 C, 1.8 V with
the extracted parasitics, every net but the clock toggling 0.19 times a
clock period (the mean of the phase outputs in normal operation).

## Behavioural model

The model (model/behaviour.py) is the charge calculation of the phase
table (model/charge.py) with the circuit's own parts put in. Each slot is
solved by charge conservation on both virtual grounds and on every
floating plate, switches being ideal and breaking before they make. What
makes it the circuit rather than the design calculation is where its
numbers come from, all at the corner being simulated:

- every capacitor of cap_array at its value in the netlist (its MIM units
  and the extracted wiring between its plates), so ratio errors enter as
  drawn;
- the parasitic of every top plate, and for X0 and Y0 the Ct measured on
  the netlist (the same AC measurement that the test-mode bench uses),
  which sets K_eff = K^2 / (K + Ct);
- each OTA as vg = vos - g(vout), g a fifth-order polynomial fitted to the
  DC sweep of benches/ota.sp over agnd +-0.35 V (model/ota.py). Its slope
  at agnd is 1/A, its constant the input offset, and the rest is the
  output nonlinearity. The solver takes Newton steps on this curve.

The response T1(f) is the network driven by a complex exponential until
its start has died away, with the read at the end of E referred back to
the input instant at the end of O, so that exact ratios and ideal OTAs
give H(z) itself (to 1e-9 in tests/test_model.py). HD3 is the same network
driven by a real tone sized for 0.5 Vpp at V1, through the whole OTA
curve, fitted on the reads with each harmonic's image about half the
output rate (the halves of X2, X3, Y2 and Y3 alternate). Offset follows the
DC charge balance, V1 = -vos2 (1 + Y/A) and V2 = vos1 (1 + X/C), with X and
Y the capacitance that meets vg1 and vg2 from agnd once a period (3.05 at
V1 for the committed counts). kT/C noise comes from model/ktc.py, with
the model's capacitances as the netlist draws them (2 fF/um2) at the
corner's temperature; the model bench prints it as ktc_uvrms.

As an example, at tt (run `signoff sim signoff/bagdec.toml model --corner
tt`, extracted array) the OTA sweep gives 79.7 dB and -28.8 uV, the model
puts the peak at 208.34 kHz and 10.512 dB, and the transistors give
10.550 dB at that tone.
