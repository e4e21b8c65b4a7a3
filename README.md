# RUBATO

RUBATO is a 4-bit Gray-code folding ADC channel that converts at 25 MS/s on
IHP SG13G2, tiled once per column of an analog matrix-vector array. Its
folding is done by dynamic MOS-C sigmoid units: each unit is a subthreshold
nMOS source-coupled to a cap_cmim, its gate steps from a ladder tap to the held
input, and its current at the decision is a logistic sigmoid of that step with
offset and amplitude set by the clock rather than by threshold mismatch
(Genov and Cauwenberghs, "Dynamic MOS Sigmoid Array Folding Analog-to-Digital
Conversion", sections II and III). Every block is hand-written SPICE on the
kit's sg13_lv devices, rppd and cap_cmim; the control block is SystemVerilog.

```
vin ─► rubato_track (bootstrapped T/H, 3 pF) ─► hold ─┐
                                                      ▼
vrefh ─► rubato_ladder (16 rppd, 1 pF a tap) ─► rubato_array: 15 full + 5 half units
vrefl ─┘                                              │ g3 g2 g1 ha hb line pairs
                                                      ▼
      5 × (rubato_input_stage ─► rubato_comparator ─► rubato_latch) ─► g3 g2 g1 ha hb
clk 200 MHz ─► rubato_ctrl (SystemVerilog) ─► rubato_drivers ─► T/H, array, stages, latches
               g0 = ha xor hb, Gray to binary ─► code[3:0], valid
```

## Results

Figures from one whole CI run (the `.ci/run` of commit ac3a2db in a clean
clone with an empty HOME), with the extracted array and ladder and the other
blocks' schematics, nominal devices unless the row says seeds.
`doc/datasheet.md` gives every row of the specification at each corner, with
its source; the full table is `build/signoff/rubato/spec/table.md` after
`make test`.

| figure | limit | tt | slow_cold | fast_hot | from | status |
|---|---|---|---|---|---|---|
| ramp code errors (18 conversions) | 0 | 9 | 13 | 7 | transistors | open |
| start-up code errors (6 conversions after reset) | 0 | 3 | 4 | 3 | transistors | open |
| DNL, worst (LSB) | 0.5 | 1.46 | 1.14 | 1.91 | transistors | open |
| INL, worst, end points (LSB) | 0.6 | 1.34 | 1.55 | 1.81 | transistors | open |
| missing codes, read from conversions | 0 | 1 | 3 | 1 | transistors | open |
| offset sigma of a transition, 10 seeds (mV) | 6 | | no figure | no figure | transistors | open |
| SNDR near Nyquist (dB) | at least 23 | 23.95 | 23.43 | 22.45 | model | open at fast_hot |
| model transitions against the transistors (LSB) | 0.25 | 1.06 | | | model and transistors | open |
| power, vdda and ladder (uW) | 300 | 108.4 | | | transistors | met |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | Icarus | met |
| setup and hold slack at 200 MHz, slow and fast (ns) | 0 | 0.594, 0.178 | | | OpenROAD, routed | met |
| route violations | 0 | 0 | | | OpenROAD, routed | met |
| DNL at 50 MS/s, stretch (LSB) | 0.5 | no figure | | | transistors | printed only |

"Transistors" is the whole channel in ngspice with the extracted array and
ladder. The offset rows have no figure because 5 of the 20 seeded runs leave
transitions outside the sweep (the datasheet gives the sigma over the other
seeds, 16 to 75 mV), and at 50 MS/s the channel never reads above 12. On the
schematics of the array and ladder, the whole CI run of commit d400d6b read 0,
6 and 5 codes wrong in the ramp, 0.74 and 0.84 LSB of DNL and 0.42 and 0.52 LSB
of INL (tt and fast_hot) at 83.0 uW.

Corners: tt is typical at 1.2 V and 27 C, slow_cold is ss at 1.08 V and -20 C,
fast_hot is ff at 1.32 V and 85 C.

## What it needs

The tests run on a machine with the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45
with its XSPICE `d_cosim` and the Icarus bridge (`ivlng`), Icarus Verilog,
KLayout, OpenROAD with Yosys and the OpenROAD flow scripts under `FLOW_HOME`,
and the project's sign-off command `signoff`. `signoff` is the project's
sign-off: it runs the benches at the corners of `signoff/rubato.limits.toml`
and holds each figure to its row. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

Set-up on a fresh machine, from the project root (both targets below also run
it themselves when needed):

    bash .ci/install
    make setup rtl layout

The main job, the typical-corner ramp of the whole channel:

    make ramp

The tests (measurement unit tests, then `signoff run` on every configuration,
95 minutes on 8 cores in the last CI run):

    make test

`make bench BENCH=unit CORNER=slow_cold` runs one bench at one corner,
`make linearity` the bisection at the typical corner, `make agreement` the
model against the transistors, `make model` the model's parameter bench at the
three corners (it rewrites `model/params/`), `make logic` and `make flow` the
control block's bench and its OpenROAD flow, `make power` the power by block,
and `make crossings` the block benches at the crossings of the specification's
ranges (outside CI; the results are in `doc/crossings.md`).

## Simulation time

The last whole CI run (`.ci/run` of commit ac3a2db in a clean clone with an
empty HOME, 8 cores) took 95 minutes from install to verdict, against the 100
that CI may use of its 120. Of those, the benches of the specification's and
the blocks' rows took 5,007 s (83 minutes), the planted faults 610 s, and the
array and ladder configurations (DRC, LVS, extraction and their rows) and the
unit tests the rest.

The time is nearly all in the 24 linearity runs of the whole channel: the three
corners, ten mismatch seeds at each of slow_cold and fast_hot, and the 50 MS/s
stretch. They ran three rounds of eight. One run is now 110 frames of 40 ns
(an 18-point sweep, four rounds of bisection and 30 conversions at the code
middles), against 123 frames with the old eight-round bisection. It takes about
1,030 s of analysis at tt alongside other runs and 20 to 26 CPU minutes with
eight runs sharing the machine. At 1.08 V (slow_cold) the deck takes a 50 ps
maximum step, because 100 ps moved transition 3 by 1.17 mV there, which costs
those eleven runs about 13% (`doc/design_notes.md`, Maximum step of the channel
benches). The agreement bench adds one 81-frame transistor bisection at tt
(692 s of analysis) and its parameter run. The model bench takes about 4
minutes of one core at each corner and again for the planted half-unit fault,
and the flow 81 s for both clocks on 2 cores. A relative tolerance of 3e-4 and
the KLU solver are used in the channel decks; longer steps moved transition 2
by 13 mV and are not used. The aim of 30 minutes for the whole run is not met;
it would need far fewer transistor evaluations in each linearity run.

## Tree

| path | contents |
|---|---|
| `ip/` | one block a file: ladder, track-and-hold, sigma array, input stage, bias, comparator, latch, drivers and the channel top |
| `rtl/rubato_ctrl.sv` | 8-cycle sequencer, Gray-to-binary decoder |
| `model/` | the real-number channel model (`rubato_model.sv`, `rubato_model_channel.sv`), its parameter files by corner and the decks and testbenches of its parameter bench |
| `benches/` | ngspice decks of the channel (`ramp`, `linearity`, `startup`, `agreement`) and of the blocks (`array`, `unit`, `taps`, `track`, `boot`, `comparator`, `comparator_noise`, `drivers`, and the drawn cells), the control include `ctrl.inc` with the drivers in `phases.inc`, the bisection logic of the linearity and comparator benches, and the control block's testbench and reset test (`logic.sh`) |
| `flow/` | the control block through the stock OpenROAD flow (`run.sh`, configuration, SDC, timing script) |
| `layout/` | klayout.db script of the sigma array and the ladder, and the PNG snapshots |
| `scripts/` | the measurements of the benches (`measure.py`, `crossings.py`, `boot_stress.py`, `tap_errors.py`, `track_fit.py`, `comparator_figures.py`), the model's parameter fits (`model_params.py`) and SNDR (`sndr.py`), the agreement (`agreement.py`), the figures of the logic bench and the flow, the power by block, the datasheet's results table and plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, model, control block, design review, design notes, comparator offset terms, crossings |
| `tests/` | unit tests of the measurements, with their cases and fixtures, and the planted faults: the swap mux with its straight and crossed gates exchanged (caught by the `comparator` bench's decisions), one ladder tap drawn on the wrong segment (caught by LVS), a half unit given the full capacitance in the schematic and the drawing (caught by the model's SNDR) and the xor of ha and hb dropped from the decoder (caught by the `logic` bench) |

## Departures from the specification's block list

The specification names four-transistor sigmoid units, two edge units and one
comparator per bit. Each full unit here has eight devices: M1 and the reset
device as two half slices (so that a half unit is exactly half), and CMOS tap
and input switches, because no single device passes 0.4 to 1.0 V at 1.08 V. A
track-and-hold samples the input, since the units integrate their gate's whole
path and a moving input collapses the fold. The LSB is split into two circuits
(ha and hb, g0 = ha xor hb) to give every crossing enough slope against noise
and capacitor mismatch, and with the split the outer crossings needed no edge
units, so inputs beyond the range read 0 and 15. The technique, the ladder,
the half-capacitance references and the current-domain double sampling are as
specified. Later design changes (reset through c1, half units stepping to
vrefh) are described in `doc/datasheet.md` and were reviewed again
(`doc/design_review.rst`).

## Status

Every block, the control block and the model are built, and every row of the
specification has its bench. The sigma array (18,212 um2) and the ladder
(14,922 um2, 9,985 of it tap capacitors) are drawn by `layout/draw.py` and pass
DRC and LVS in their own configurations of kind analog
(`signoff/rubato_array.toml`, `signoff/rubato_ladder.toml`, layouts in
`doc/layout_*.png`). Every bench that holds them simulates their extraction,
and the other blocks from their schematics.

The channel converts, but the drawn wiring costs it its accuracy: the ramp at
tt reads 9 codes wrong with the extracted array and ladder, where the CI run of
d400d6b on the schematics read none, and code 8 is missing at tt. The review
of the drawn channel (`doc/design_review.rst`, R6) traces most of it to three
terms, each of which uses up most of an LSB: the lines' step at the hold
release times the line imbalance of the drawn pairs, the strong-inversion
start of the units, and the comparator path's mismatch. Their repairs are the
next piece of work, which will choose its sizes with the model first. The
control block meets its logic bench, reset test and slack rows at 200 MHz.
The open rows and parts, with their best figures, are in `signoff/pending`,
which CI prints.
