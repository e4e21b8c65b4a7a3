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

Figures from one whole CI run (`.ci/run` of commit 571313e in a clean clone,
92 minutes on 8 cores), with the extracted array and ladder and the other
blocks' schematics, nominal devices unless the row says seeds. The full table
of every row and corner is `build/signoff/rubato/spec/table.md` after
`make test`.

| figure | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| ramp code errors (18 conversions) | 0 | 9 | 13 | 7 | open |
| start-up code errors (6 conversions after reset) | 0 | 3 | 4 | 3 | open |
| DNL, worst (LSB) | 0.5 | 1.46 | no figure | 1.95 | open |
| INL, worst, end points (LSB) | 0.6 | 1.33 | no figure | 1.82 | open |
| missing codes | 0 | 0 | no figure | 1 | open |
| offset sigma of a transition, 10 seeds (mV) | 6 | | no figure | no figure | open |
| power, vdda and ladder (uW) | 300 | 108.4 | | | met (row at tt) |
| comparator offset sigma, 10 seeds (nA) | 1.5 | 12.2 | | | open |
| DNL at 50 MS/s, stretch (LSB) | 0.5 | no figure | | | printed only |
| SNDR near Nyquist, model (dB) | 23 | | | | model not built |

"No figure" means that the linearity bisection ended transitions on its
window's edge, which the measurement refuses: transitions 1 to 7 at slow_cold,
and in every slow_cold seed and six of the ten fast_hot seeds; transitions 1
to 4 and 8 of the 50 MS/s run. On the schematics of the array and ladder, the
whole CI run of commit d400d6b read 0, 6 and 5 codes wrong in the ramp, 0.74
and 0.84 LSB of DNL and 0.42 and 0.52 LSB of INL (tt and fast_hot) at 83.0 uW.
What the wiring of the drawn blocks does is traced in `doc/design_notes.md`
(Extracted array with the new input stage).

Corners: tt is typical at 1.2 V and 27 C, slow_cold is ss at 1.08 V and -20 C,
fast_hot is ff at 1.32 V and 85 C.

### Simulation time

One `linearity` run (123 frames of the whole channel and a 15-cycle readout,
5.0 us of transient) took 1,056 and 1,194 s of analysis in two runs at tt with
a relative tolerance of 3e-4, the KLU solver and a 100 ps maximum step, about
18 to 20 CPU minutes against a budget of 10 (schematic, with four to eight
ngspice runs sharing the 8-core machine). The same run at 1e-4 took 1,765 s.
KLU gives the same transitions as the default solver and saves no measurable
time here. A longer maximum step or a looser truncation tolerance cut the time
to 983 s (200 ps), 896 s (1 ns) and 675 s (1 ns with xtrtol 3), but each moved
transition 2 by 13.44 mV, far beyond the 1 mV that a solver setting may move a
transition, so none is used (`doc/design_notes.md`, Run time of the linearity
bench). The time is all in the transient of the channel, which had 474
transistors with the first input stage (112 of them in the drivers and 155 in
the array) evaluated with the PSP models; the new input stage adds its series
switches and drain mux. A whole `signoff run` makes 24 linearity runs (three corners,
ten seeds at each of slow_cold and fast_hot, the 50 MS/s stretch), three rounds
of eight on 8 cores. At 1,056 s a run that is 53 minutes for the linearity runs
alone, and at the 1,818 s seen with eight runs sharing the machine it is 91
minutes, against an aim of 30 for the whole CI run. The last whole CI run, with
the extracted array and ladder, took 92 minutes, 5,139 s of them in the spec
rows' benches and 316 s in the planted fault, against the 120 minutes that CI
allows. The extraction costs no measurable time: a linearity run at tt with
both blocks extracted took about 20 CPU minutes, as on the schematics.

## What it needs

The tests run on a machine with the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45
with its XSPICE `d_cosim` and the Icarus bridge (`ivlng`), Icarus Verilog and
the project's sign-off command `signoff`. `signoff` is the project's sign-off:
it runs the benches at the corners of `signoff/rubato.limits.toml` and holds
each figure to its row. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Set-up on a fresh machine, from the project root (both targets below also run
it themselves when needed):

    bash .ci/install
    make setup rtl layout

The main job, the typical-corner ramp of the whole channel:

    make ramp

The tests (measurement unit tests, then `signoff run` on every configuration,
about 96 minutes on 8 cores):

    make test

`make bench BENCH=unit CORNER=slow_cold` runs one bench at one corner,
`make linearity` the bisection at the typical corner, and `make crossings` the
block benches at the crossings of the specification's ranges (outside CI; the
results are in `doc/crossings.md`).

## Tree

| path | contents |
|---|---|
| `ip/` | one block a file: ladder, track-and-hold, sigma array, input stage, bias, comparator, latch, drivers and the channel top |
| `rtl/rubato_ctrl.sv` | 8-cycle sequencer, Gray-to-binary decoder |
| `benches/` | ngspice decks of the channel (`ramp`, `linearity`, `startup`) and of the blocks (`array`, `unit`, `taps`, `track`, `boot`, `comparator`, `comparator_noise`, `drivers`, and the drawn cells), the control include `ctrl.inc` with the drivers in `phases.inc`, and the bisection logic of the linearity and comparator benches |
| `layout/` | klayout.db script of the sigma array and the ladder, and the PNG snapshots |
| `scripts/` | code errors, DNL, INL, missing codes and the window check (`measure.py`), array crossings (`crossings.py`), bootstrap stress (`boot_stress.py`), tap errors (`tap_errors.py`), the track-and-hold fit (`track_fit.py`), comparator offset, decisions, settling and noise (`comparator_figures.py`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes |
| `tests/` | unit tests of the measurements, with their cases, and the planted faults: the swap mux with its straight and crossed gates exchanged (caught by the `comparator` bench's decisions) and one ladder tap drawn on the wrong segment (caught by LVS) |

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

The sigma array (18,212 um2) and the ladder (14,922 um2, 9,985 of it tap
capacitors) are drawn by `layout/draw.py` and pass DRC and LVS in their own
configurations of kind analog (`signoff/rubato_array.toml`,
`signoff/rubato_ladder.toml`, layouts in `doc/layout_*.png`). Every bench that
holds them simulates their extraction, and the other blocks from their
schematics. The drawn wiring costs the channel its accuracy at tt: the ramp
there reads 9 codes wrong in the CI run of 571313e (extracted array and
ladder), where the CI run of d400d6b on the schematics read none
(`doc/design_notes.md`, Extracted array with the new input stage).

The repairs of the plan in `doc/architecture.md` were built and measured at
block level. The repaired bootstrap and the input stage with the swap on small
nodes are in the channel. The equal intervals, the line hold in both intervals
and the stiffer ladder put more codes wrong in the ramp than the timing and
ladder they were to replace, so they wait, as `doc/design_notes.md` records.
The open rows and parts, with their best
figures, are in `signoff/pending`, which CI prints.
