# RUBATO channel datasheet

RUBATO converts one column of an analog matrix-vector array to a 4-bit binary
code at 25 MS/s on IHP SG13G2, and it is tiled once per column. The input is
sampled onto a track-and-hold, fifteen MOS-C sigmoid units and five half units
compare it with the taps of a resistor ladder, and five current-mode
comparators read the folded currents as the Gray bits g3, g2, g1 and the two
halves ha, hb of the LSB. The control block decodes them to binary one
conversion later. Every block is hand-written SPICE on the kit's sg13_lv
devices, rppd and cap_cmim; the sigma array and the ladder are drawn and are
simulated from their extraction. A real-number SystemVerilog model of the
channel (`doc/model.md`) serves chip simulations.

The channel is not yet fit for a release: it converts, but its accuracy with
the drawn array and ladder misses the specification at every corner, as the
table below shows. Only a `signoff run` that ends SIGNOFF PASS is signed off.

## Results

Every row of the specification, at each corner. The figures come from one
whole CI run, the `.ci/run` of commit ac3a2db in a clean clone with an empty HOME (83 minutes of sign-off benches on 8 cores). "Transistors" means the whole channel in ngspice with
the extracted array and ladder and every other block from its schematic, on
nominal devices unless the row gives a sigma over the fixed seeds. A row that
is not met is listed in `signoff/pending` with its reason and best figure, and
a stretch row is printed only. The table is made by
`scripts/results_table.py` from the run's `build/signoff/rubato/spec`.

| row | limit | tt | slow_cold | fast_hot | from | status |
|---|---|---|---|---|---|---|
| function_typical | at most 0 | 9 |  |  | transistors, extracted array and ladder | missed |
| function_corners | at most 0 | 9 | 13 | 7 | transistors, extracted array and ladder | missed |
| startup | at most 0 | 3 | 4 | 3 | transistors, extracted array and ladder | missed |
| dnl | at most 0.5 LSB | 1.456 | 1.138 | 1.907 | transistors, extracted array and ladder | missed |
| missing_codes | at most 0 | 1 | 3 | 1 | transistors, extracted array and ladder | missed |
| inl | at most 0.6 LSB | 1.342 | 1.552 | 1.814 | transistors, extracted array and ladder | missed |
| offset_t01 | at most 6 mV |  |  |  |  | not measured |
| offset_t02 | at most 6 mV |  |  |  |  | not measured |
| offset_t03 | at most 6 mV |  |  |  |  | not measured |
| offset_t04 | at most 6 mV |  |  |  |  | not measured |
| offset_t05 | at most 6 mV |  |  |  |  | not measured |
| offset_t06 | at most 6 mV |  |  |  |  | not measured |
| offset_t07 | at most 6 mV |  |  |  |  | not measured |
| offset_t08 | at most 6 mV |  |  |  |  | not measured |
| offset_t09 | at most 6 mV |  |  |  |  | not measured |
| offset_t10 | at most 6 mV |  |  |  |  | not measured |
| offset_t11 | at most 6 mV |  |  |  |  | not measured |
| offset_t12 | at most 6 mV |  |  |  |  | not measured |
| offset_t13 | at most 6 mV |  |  |  |  | not measured |
| offset_t14 | at most 6 mV |  |  |  |  | not measured |
| offset_t15 | at most 6 mV |  |  |  |  | not measured |
| sndr | at least 23 dB | 23.95 | 23.43 | 22.45 | model, parameters from the extracted array and ladder and the other schematics | missed |
| model_agreement | at most 0.25 LSB | 1.062 |  |  | model and transistors, extracted array and ladder | missed |
| power | at most 300 uW | 108.4 |  |  | transistors, extracted array and ladder | met |
| logic_bench | at most 0 | 0 |  |  | Icarus | met |
| logic_reset | at most 0 | 0 |  |  | Icarus | met |
| logic_setup_slack | at least 0 ns | 0.5939 |  |  | OpenROAD, routed | met |
| logic_hold_slack | at least 0 ns | 0.1782 |  |  | OpenROAD, routed | met |
| logic_route_violations | at most 0 | 0 |  |  | OpenROAD, routed | met |
| dnl_50msps | at most 0.5 LSB |  |  |  |  | stretch, printed only (not measured (stretch)) |
| inl_tight | at most 0.3 LSB | 1.342 | 1.552 | 1.814 | transistors, extracted array and ladder | stretch, printed only (missed (stretch)) |

The offset rows have no figure because 5 of the 20 seeded linearity runs were
refused: their sweep left transitions without a bracket (slow_cold seeds 4, 5
and 9, transitions 1 to 3, 12 to 15 and 1; fast_hot seeds 5 and 7, transitions
15 and 14 to 15), which means that those transitions lie below 0.381 V or
above 1.019 V in that seed. Over the seeds that gave figures (7 at slow_cold,
8 at fast_hot), the sigma of a transition runs from 26 to 68 mV at slow_cold
and from 16 to 75 mV at fast_hot, read from the same runs' figures, against
6 mV. The 50 MS/s stretch row has no figure either: at tclk = 2.5 ns the
channel never reads above 12.

The transition levels come from a bisection of the whole channel on held
inputs: an ascending sweep at the nominal code middles brackets each
transition within one LSB, and four rounds halve each bracket, so a level is
known to 2.34 mV (0.0625 LSB). DNL and INL are taken against the line through
the first and last transitions. Missing codes are read from conversions: after
the bisection the channel converts once at the middle of every bisected code,
coming from below the range and from above it, and a code that does not read
itself both ways is missing.

## Ports

| port | direction | description |
|---|---|---|
| vdda, vssa | supply | 1.2 V analog supply (1.08 to 1.32 V) and ground |
| vrefh, vrefl | input | ladder supply, 1.000 V and 0.400 V |
| vin | input | 0.400 to 1.000 V, sampled onto 3 pF while ph_track is high (c7 to c2). Every transistor bench behind these figures, the fit of the model's parameters included, drives vin through 500 ohm. |
| ph_track, ph_rst, ph_hold, ph_sel, ph_trk, ph_intg, ph_lat | input | phases from rubato_ctrl |
| g3, g2, g1, ha, hb | output | folding-circuit decisions, full swing |

rubato_ctrl takes clk, rst_n and the five decisions and gives the seven phases,
code[3:0] and valid.

## Timing of one conversion

```
             c0    c1    c2    c3    c4    c5    c6    c7
clk          _‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾_‾
ph_track     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾________________________‾‾‾‾‾‾
ph_rst       ‾‾‾‾‾‾‾‾‾‾‾‾____________________________________
ph_hold      ____________‾‾‾‾‾‾‾‾‾___________________________
ph_sel       __________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾______
ph_trk       _____________________‾‾‾‾‾‾‾‾‾__________________
ph_intg      ______________________________‾‾‾‾‾‾‾‾‾‾‾‾______
ph_lat       __________________________________________‾‾‾‾‾‾
                               ^ vin held   ^ current stored ^ code registered
```

Each cycle is 5 ns at 200 MHz. The input is held when ph_track falls at the
end of c2, the comparators store the line currents at the end of c4 and
regenerate in c5 and c6, and the latches strobe in c7. The code of a
conversion is registered by the edge that ends its c7 and stays on `code` for
the whole next frame, so it comes out one frame (40 ns) after the input was
held. In reset the control block parks on c7 with ph_track high and every
other phase, `code` and `valid` low. The first edge after reset is released
starts c0, and `valid` rises on the edge that ends the first full conversion.

## Operation

One conversion takes eight cycles of a 200 MHz clock (c0 to c7, 5 ns each).

| phase | asserted | what happens |
|---|---|---|
| ph_track | c7 to c2 | the track-and-hold follows vin; it opens at the end of c2 |
| ph_rst | c0, c1 | unit sources are held at vssa; the lines are detached from their cascodes |
| ph_hold | c2 to the middle of c3 | the folding lines are tied to vdda and stay detached |
| ph_sel | c3 to c6 | unit gates leave their taps for the held input |
| ph_trk | middle of c3 to c4 | not used by the drivers: the swap mux is straight and the storage diode-connected from c0 to c4, and the lines reach the comparator once the hold ends |
| ph_intg | c5, c6 | swap mux crossed (both halves open in c7), the comparator regenerates |
| ph_lat | c7 | the latches strobe; the decisions are registered at the end of c7 |

After power-up, rst_n must stay low for at least 600 ns once the supplies and
reference rails are up, so that the ladder's tap capacitors have charged
(`startup` bench, which holds reset for 600 ns; it reads 3, 4 and 3
conversions wrong at tt, slow_cold and fast_hot with the extracted blocks in
the CI run of ac3a2db).

A unit integrates on its tap for one cycle (c2) and on the held input for two
(c3, c4) before the comparator stores its current. The plan had two cycles for
both intervals, which cancels the offset of the sigmoid at the decision. With
two, the ramp at tt on the schematics of the first channel read the code
centres near both ends of the range one code low, because every transition sat
0.3 to 0.6 LSB high (`doc/design_notes.md`, Transitions high at tt with equal
intervals); with one, the ramp at tt reads every code right on the schematics
(CI run of d400d6b) and 9 codes wrong with the extracted array and ladder (CI
run of ac3a2db, see Results). The cause of the high transitions is not settled. The
comparator stores the line currents with a lag of about 2 ns, and the unit
drains step from vdda to the cascode level between the two intervals, and both
push the transitions up. The shorter first interval costs margin at slow_cold,
where the bottom taps are slow to leave reset (see the design review).

Each unit's current at the decision is a logistic sigmoid of the step from its
tap to the held input, about four LSB wide. The folding circuits sum the units
on two lines each, with a half unit on every minus line:

| circuit | plus line | minus line | transitions |
|---|---|---|---|
| g3 | s8 | half | 8 |
| g2 | s4 | s12, half | 4, 12 |
| g1 | s2, s10 | s6, s14, half | 2, 6, 10, 14 |
| ha | s1, s9 | s5, s13, half | 1, 5, 9, 13 |
| hb | s3, s11 | s7, s15, half | 3, 7, 11, 15 |

The control block forms g0 = ha xor hb and decodes Gray to binary. Inputs below
0.4 V read 0 and inputs above 1.0 V read 15, since there are no edge units to
fold them back.

## Blocks

| block | file | design |
|---|---|---|
| ladder | `ip/ladder.sp` | 16 rppd segments of 1.87 kohm (20 uA over 0.6 V), a shorted dummy at each end, 1 pF cap_cmim on every tap |
| track-and-hold | `ip/track.sp` | bootstrapped nMOS switch (8 um) onto 3 pF; the bootstrap keeps the switch resistance flat over the range at 1.08 V |
| sigma array | `ip/sigma_array.sp` | full unit: M1 as two 0.5/0.25 um slices, 2 × 25 fF cap_cmim, two reset devices, a CMOS tap switch and a CMOS input switch; half unit: one slice; a dummy slice on each line that would otherwise be half a unit short |
| input stage | `ip/input_stage.sp` | pMOS line hold to vdda, a pMOS series switch from each line to its own cascode, folded cascode (1 uA pMOS source and pMOS cascode per line), pMOS swap mux on the source drains and on the cascode drains, equalizer across the comparator during the hold |
| comparator | `ip/comparator.sp` | integrating sense amplifier with current-domain double sampling: diode-connected nMOS storage devices whose gates are coupled to the opposite side by 10 fF, so they store their own current and then regenerate on the difference when the mux crosses |
| latch | `ip/latch.sp` | StrongARM strobed in c7 with a NAND set-reset hold and an output buffer |
| bias | `ip/bias.sp` | rppd-set reference for the sources and a cascode replica at vdda - 0.25 V; no loop, so no start-up circuit |
| drivers | `ip/drivers.sp` | phase buffers and complements; tap and input switches change on one stage, the input switches wait for the track switch to open, the mux crosses only once the storage is open and turns straight only once the crossed half is open, the line hold closes only once the lines are detached and they are attached again only once the hold is open |
| channel | `ip/channel.sp` | the top that wires the blocks |
| control | `rtl/rubato_ctrl.sv` | 8-cycle sequencer, g0, Gray to binary, registered code and valid |

The half units step from tap 0 to the top of the ladder (vrefh) rather than
to tap 8. A half unit must stay saturated, and a stiff node keeps its gate
from following a tap that is still recovering from the charge it lent.

## Power and area

Power by block at tt, 1.2 V and 27 C, from `make power` (`scripts/power_by_block.py`:
the ramp bench on a copy of the channel top with each block group on its own
supply branch, extracted array and ladder, commit 6a51ecc). The groups add up
to the ramp's power figure. The unit currents are drawn from the lines, so they
appear under the input stages that feed the lines, and the comparators draw
theirs through the input stages too.

| block | power (uW) |
|---|---|
| input stages (5), with the unit and comparator currents | 39.29 |
| phase drivers | 37.29 |
| ladder (vrefh and vrefl) | 12.33 |
| bias | 9.24 |
| track-and-hold and its bootstrap | 8.88 |
| latches (5) | 1.34 |
| sigma array (switch wells) | 0.00 |
| comparators (5) | 0.00 |
| total, vdda and ladder | 108.37 |

The control block's logic power is not included (the specification reports it
apart); it is 72 standard cells (`doc/logic.md`).

| block | area (um2) | from |
|---|---|---|
| sigma array | 18,212 | drawn (364.5 x 50.0 um) |
| ladder | 14,922 | drawn (139.5 x 107.0 um), 9,985 of it tap capacitors |
| control block | 1,370 of cells in a 100 x 100 um core | routed by the stock flow at 200 MHz (`doc/logic.md`) |

The input stages, comparators, latches, bias, track-and-hold and drivers are
not drawn yet.

## Curves

![Transfer curves at the three corners](transfer.png)

![DNL and INL at the three corners](dnl_inl.png)

Both plots are made by `scripts/plot_linearity.py` from the nominal linearity
runs of the `.ci/run` of commit ac3a2db in a clean clone with an empty HOME (transistors, extracted array and ladder, nominal devices). At slow_cold the bottom codes are up to two LSB wide and codes 7, 8 and 9 are missing (their middles read 10, 5 and 10 from below and 5 from above); at tt and fast_hot code 8 is missing, its middle reading 9 from below and 6 from above.

![Output spectrum of the model near Nyquist](spectrum.png)

The spectrum is the model's output for a full-scale sine of 12.29 MHz (1007
cycles in 2048 samples at 25 MS/s) with the parameters of each corner, from
the `model` bench of the `.ci/run` of commit ac3a2db in a clean clone with an empty HOME; it is made by `scripts/plot_spectrum.py`. The
noise in it is the comparators' noise estimate from `.noise`, drawn per
conversion.

![Sigma array layout](layout_array.png)

![Ladder layout](layout_ladder.png)

![Routed control block](flow_rubato_ctrl.png)

The layouts are drawn by `layout/draw.py` (snapshots by `layout/snapshot.py`),
and the control block is routed by `flow/run.sh` (picture by `make flow-image`).

## The model in a chip simulation

`model/rubato_model_channel.sv` holds the unchanged control block and the
real-number model of the analog side, with the ports of the control block
and a real input:

| port | direction | description |
|---|---|---|
| clk, rst_n | input | 200 MHz clock and active-low reset |
| vin | input, real | input voltage, read when ph_track falls |
| code[3:0], valid | output | binary code of the last conversion and its valid flag |
| ph_track ... ph_lat | output | the seven phases, for benches that watch them |

The parameters of a corner are read from a file named by the plusarg
`+params=FILE`, and the noise seed by `+seed=N`. The files
`model/params/tt.txt`, `slow_cold.txt` and `fast_hot.txt` are made by the
model bench at each corner (`make model`) and say so in their first line;
`model/params/ideal.txt` is an ideal channel for logic tests. For example:

    iverilog -g2012 -o chip.vvp chip_tb.sv model/rubato_model_channel.sv \
        model/rubato_model.sv rtl/rubato_ctrl.sv
    vvp chip.vvp +params=model/params/slow_cold.txt +seed=7

Give each instance its own `SEED_OFFSET` parameter so that the columns draw
independent noise. `doc/model.md` gives the equations, every parameter and
where it comes from, and the model against the drawn unit.

The model against the drawn unit, at the three corners. The current at the
decision comes from the model bench's units run (extracted array, ideal taps)
and from the model integrated on the same taps, held levels and phase times;
s8 and s4 are full units, and the half unit steps 0.6 V (currents in nA, runs
of commit 2fed02d, `doc/model.md`).

| corner | s8, 0.15 V | s8, 0.29 V | s4, 0.30 V | s4, 0.59 V | half, 0.6 V |
|---|---|---|---|---|---|
| tt, extracted (nA) | 192.3 | 205.5 | 209.9 | 214.4 | 107.8 |
| tt, model (nA) | 192.5 | 210.8 | 211.1 | 221.5 | 109.6 |
| slow_cold, extracted (nA) | 195.0 | 207.9 | 214.3 | 217.4 | 108.8 |
| slow_cold, model (nA) | 202.5 | 221.0 | 221.2 | 231.9 | 113.7 |
| fast_hot, extracted (nA) | 194.1 | 208.6 | 215.2 | 221.2 | 113.4 |
| fast_hot, model (nA) | 194.6 | 213.8 | 214.3 | 225.0 | 113.8 |

From 0.3 to 0.6 V the extracted units gain 1.4 to 2.8% and the model 4.8 to
5.0%, so the model makes the strong-inversion start somewhat stronger than the
drawn unit has it. The crossing spread in the set-up of the `array` bench
(ideal taps and lines, control block's phases) follows, extracted from
`signoff sim` of the `array` bench and model from `model/benches/array_tb.sv`:

| corner | spread, extracted (LSB) | spread, model (LSB) | worst transition, model less extracted (mV) |
|---|---|---|---|
| tt | 0.811 | 0.811 | +9.2 (transition 2) |
| slow_cold | 1.195 | 0.646 | -47.1 (transition 5) |
| fast_hot | 0.993 | 1.256 | +17.0 (transition 3) |

At tt the model puts every crossing within 9.2 mV of the extracted array. At
slow_cold the drawn array puts transitions 5 to 7 20 to 47 mV higher than the
model, and neither that nor the fast_hot difference was traced. Against the
whole transistor channel at tt, the `agreement` bench finds the model's
transitions up to 1.06 LSB low (transition 7), against 0.25 LSB.

## Not yet met

Everything here is listed in `signoff/pending` with its reason and best
figure; the table of results above gives each figure at each corner.

| row | best figure | what stands in the way |
|---|---|---|
| function_typical, function_corners, startup | 9, 13 and 7 ramp codes wrong (tt, slow_cold, fast_hot); 3, 4 and 3 start-up conversions wrong | the drawn wiring of the array: the lines' step at the hold release times the pairs' line imbalance, and the units' step dependence; `function_typical` was met on the schematics and must be met again on the drawn blocks |
| dnl, inl, missing_codes | DNL 1.14 LSB (slow_cold), INL 1.34 LSB (tt), 1 missing code at tt and fast_hot, 3 at slow_cold | as above |
| offset_t01 to offset_t15 | 16 to 75 mV of sigma over the seeds that gave figures | the comparator path's mismatch, about 11 mV at the input, and transitions outside the sweep in 5 of 20 seeds |
| sndr | 22.45 dB at fast_hot (met at tt and slow_cold) | the units' crossings (model spread 1.26 LSB at fast_hot) and the comparator noise estimate (5.05 nA) |
| model_agreement | 1.06 LSB at tt | the model sits below the transistors at 14 of 15 transitions; the unit fit overstates the strong-inversion start, and the ladder's tap errors and the comparator's memory are not in the model |
| dnl_50msps (stretch) | no figure | the channel reads at most 12 at 50 MS/s; the control block misses 400 MHz setup by 0.13 ns at the slow corner |
| block rows | see Block rows | unit spread and half ratio, tap mean, bootstrap stress and junctions, comparator offset and noise |


## Block rows

The project's own rows of the blocks, from the budgets of the plan and its
review, in the same CI run. The array, unit, taps, track and boot benches
simulate the extracted array and ladder; the comparator, comparator_noise and
drivers benches do not use them.

| row | limit | tt | slow_cold | fast_hot | from | status |
|---|---|---|---|---|---|---|
| unit_offset_spread | at most 0.1 LSB | 0.8108 | 1.195 | 0.9932 | transistors, extracted array and ladder | missed |
| unit_half_ratio | -2 to 2 % | 4.94 | 4.829 | 8.558 | transistors, extracted array and ladder | missed |
| unit_tap2_at_top | -1 to 1 % | 0.6931 | 0.4625 | 2.248 | transistors, extracted array and ladder | missed |
| tap_current | at most 1 % | 0.5179 | 0.7188 | 0.5002 | transistors, extracted array and ladder | met |
| tap_mean | at most 0.4 mV | 4.211 | 4.608 | 3.804 | transistors, extracted array and ladder | missed |
| track_error | at most 2 mV | 0.5682 | 0.8688 | 0.6583 | transistors, extracted array and ladder | met |
| track_boot_peak | at most 1 | 1.142 | 1.328 | 1.038 | transistors, extracted array and ladder | missed |
| track_boot_junctions | at most 0 mV | 23.69 | 31.19 | 24.07 | transistors, extracted array and ladder | missed |
| comparator_residual | -1 to 1 nA | 0.04 | 0.68 | 0.04 | transistors, schematic | met |
| comparator_noise | at most 5 nA | 4.368 | 3.947 | 5.049 | transistors, schematic | missed |
| comparator_decision | at least 1 | 1 | 1 | 1 | transistors, schematic | met |
| driver_track_to_input | at least 50 ps | 402.5 | 638.7 | 297.6 | transistors, schematic | met |
| driver_storage_to_cross | at least 50 ps | 245 | 391.1 | 174.9 | transistors, schematic | met |
| comparator_offset_sigma | at most 1.5 nA | 12.22 (sigma of 10 samples) |  |  | transistors, schematic | missed |

The comparator's noise is an estimate: ngspice has no periodic noise analysis,
so `comparator_noise` takes the gate noise of the tracking state at the
decision's line current from `.noise` and refers it to the input through the
storage gm. The comparator figures come from one path on the control block's
phases with the other four paths as load. Its bisection runs one round a
conversion, so the comparator's memory of its previous decision enters each
round (see the design notes).
