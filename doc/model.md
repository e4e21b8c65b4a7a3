# RUBATO channel model

`model/rubato_model.sv` is a real-number SystemVerilog model of the channel's
analog side: the track-and-hold, the ladder taps, the 15 full and 5 half sigma
units on their ten folding lines, and the five comparators and latches.
`model/rubato_model_channel.sv` puts the unchanged control block
(`rtl/rubato_ctrl.sv`) in front of it, so it takes clk, rst_n and a real vin
and gives code and valid like the transistor channel. Its parameters come from
block simulations of the extracted array and the schematics of the other
blocks at the same corner (`scripts/model_params.py`).

## Equations

The model follows Genov and Cauwenberghs, "Dynamic MOS Sigmoid Array Folding
Analog-to-Digital Conversion", sections II and III, but it does not use the
closed form of the sigmoid. Each unit's source node is integrated through its
gate's whole path, C dVs/dt = I (equation 3), from Vs = 0 when ph_rst falls,
on its tap through c2, and on the held input from ph_sel on. The drain current
is the EKV interpolation

    I = Ispec ln^2(1 + exp((Vp - Vs) / (2 UT))),   Vp = (Vg - Vt0 + dibl (Vd - Vs)) / n

which holds in strong inversion, where a large gate step starts M1, as well as
in the subthreshold asymptote I = C UT / t of equation (8). The dibl term is
the barrier lowering of the 0.25 um M1. Without it no choice of n and Vt0 gave
the drawn unit's current and source voltage together (see
`doc/design_notes.md`, Channel model fit). The drain Vd is the line, at
line_held while ph_hold holds the lines to vdda and at line_level (the cascode
level) once they are released. The gate leaves its tap gate_delay after the
phase edge and moves to the held level with the time constant gate_tau of its
switch. The integration takes midpoint steps that let Vs move a tenth of the
voltage over which the current changes by a factor e, so the steps grow with
time as the current falls. It runs in a function at each decision, which is
why a conversion costs about 11 ms of Icarus time and not a free-running loop
of delays.

The folding lines sum their units as in equations (13) and (14), with the
wiring of `ip/sigma_array.sp`:

| circuit | plus line | minus line |
|---|---|---|
| g3 | s8 | half |
| g2 | s4 | s12, half |
| g1 | s2, s10 | s6, s14, half |
| ha | s1, s9 | s5, s13, half |
| hb | s3, s11 | s7, s15, half |

Unit k sits on tap vrefl + k (vrefh - vrefl) / 16, and the half units step
from tap 0 to vrefh. At the rising edge of ph_intg each comparator decides

    I(plus) - I(minus) - residual - load_residual * pair_load + noise > 0

where residual is the comparator path's own offset, pair_load is the pair's
plus-minus-minus line capacitance to fixed nets in the extraction, and
load_residual turns it into a shift of the threshold. The lines fall from vdda
to the cascode level at the hold release, so a heavier line lends more charge
at the decision. noise is a Gaussian current of rms noise_rms, drawn from the
seed. It is an estimate from .noise of the comparator's tracking state, since
ngspice has no periodic noise analysis. The latches hand the decisions to the
control block at the rising edge of ph_lat, and the control block makes
g0 = ha xor hb and the binary code.

The track-and-hold samples vin when ph_track falls, as
held = track_gain vin + track_offset, and droops at track_droop (V/s) from
then on. The gain and offset are those the units see after their gates have
taken their charge from the hold node, so the gain (0.95) is mostly charge
sharing with the 15 unit gates, not the switch.

## Parameters

A parameter file holds one `name value` pair a line, and `#` starts a comment.
The model stops ($fatal) on a missing file, a missing, repeated or unknown
name and a line it cannot read. All values are in SI units.

| name | meaning | source in the parameter bench |
|---|---|---|
| ut | thermal voltage | kT/q at the corner's temperature |
| vrefl, vrefh | ladder ends (0.4 and 1.0 V) | fixed |
| unit_ispec, unit_n, unit_vt0, unit_dibl, unit_c | full unit: EKV Ispec, slope factor, threshold, barrier lowering, total source capacitance with the drawn wiring | fitted to s8 and s4 |
| half_ispec, half_c | half unit (n, Vt0 and dibl of the full unit) | fitted to the half unit on g3m |
| line_held, line_level | unit drain while the lines are held and once released | vdd and vdd - 0.27 V |
| gate_delay, gate_tau | gate path after the ph_sel edge, also the delay of the line release | 10% and 63% points of the gate of s8 and s4 |
| track_gain, track_offset, track_droop | track-and-hold | held level against the source level, five conversions |
| residual_g3 ... residual_hb | residual offset of each comparator path (A) | bisection of one path |
| pair_load_g3 ... pair_load_hb | plus minus minus line capacitance to fixed nets (F) | extracted netlist |
| load_residual | threshold shift per farad of pair_load (A/F) | bisection of a path with 2 fF more on one line |
| noise_rms | comparator noise current, an estimate from .noise (A) | `comparator_noise` set-up |
| decision_delay | decision after the ph_intg edge | 0 |
| step_fraction | integration step, as a fraction of the current's scale | 0.1 |

`model/params/ideal.txt` is an ideal channel: a thermal voltage of 1 mV makes
the sigmoid steep and keeps its systematic offset (n UT ln 2 with one cycle on
the tap and two on the input) under 1 mV, and it has no offsets and no noise.
Every code centre converts right with it. `tt.txt`, `slow_cold.txt` and
`fast_hot.txt` are written by the parameter bench (`make model`).

## Use in a chip simulation

The parameter file and the noise seed are plusargs, so every instance reads
the same file. The SEED_OFFSET parameter gives each instance its own noise.

```systemverilog
for (genvar k = 0; k < COLUMNS; k++) begin : column
    rubato_model_channel #(.SEED_OFFSET(k)) adc (
        .clk(clk200), .rst_n, .vin(column_voltage[k]), .code(code[k]), .valid(valid[k]),
        .ph_track(), .ph_rst(), .ph_hold(), .ph_sel(), .ph_trk(), .ph_intg(), .ph_lat()
    );
end
```

    iverilog -g2012 -o chip.vvp chip_tb.sv model/rubato_model_channel.sv \
        model/rubato_model.sv rtl/rubato_ctrl.sv
    vvp chip.vvp +params=model/params/slow_cold.txt +seed=7

vin is read only at the falling edge of ph_track, so it may be a real variable
that the testbench updates on the clock. The channel needs rst_n released a
quarter cycle before a rising clock edge, as in `model/benches/sine_tb.sv`.

## Parameter bench

The `model` bench of `signoff/rubato.toml` runs `model/run_sndr.sh`, which
calls `scripts/model_params.py` in its run folder and then converts a coherent
full-scale sine (0.7 V plus and minus 0.3 V, 2048 samples, 1007 cycles,
12.29 MHz at 25 MS/s) through the model in Icarus. `scripts/sndr.py` takes the
SNDR from the codes: the power in the input's bin against all other power but
DC. The parameter script runs three decks from `model/benches/` through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`:

| deck | what it simulates | CPU time per corner |
|---|---|---|
| `units.sp` | extracted array with ideal taps (t4 and t8 moved per conversion), track-and-hold, drivers and control block; six conversions with steps of about 0.15, 0.3 and 0.6 V and small steps either way at the bottom, middle and top of the range | 49 to 52 s |
| `residual.sp` | two comparator paths (input stage, comparator, latch) and three load paths on the drivers, nine bisection rounds each, one path with 2 fF more on its minus line | 169 to 175 s |
| `noise.sp` | the `comparator_noise` set-up | 0.3 s |

The fits take 1.5 s and the sine record 21 to 24 s, so the whole bench takes
about 4 min 10 s of one core at each corner. The unit fit matches the
simulated current in log (weighted most at the decision) and the source
voltage, and it fails the run when the current misses by more than 8% rms or
the source by more than 30 mV rms, or when a parameter ends on its bound.
The ladder is not simulated: the model takes ideal taps, so the tap errors of
the `taps` bench (about 4 mV) are not in it.

## Results

Figures of the model bench, `signoff sim signoff/rubato.toml model --corner C`
on commit 2fed02d (extracted array, other blocks schematic), noise seed 1.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| SNDR, model (dB) | 23.95 | 23.43 | 22.45 |
| unit Ispec (uA), n, Vt0 (V), dibl | 1.20, 1.083, 0.363, 0.061 | 1.31, 1.076, 0.466, 0.062 | 1.33, 1.085, 0.259, 0.063 |
| unit C fitted, from charge (fF) | 58.7, 57.5 | 70.8, 62.5 | 52.3, 52.6 |
| half unit Ispec (uA), C fitted, from charge (fF) | 0.58, 29.0, 28.7 | 0.66, 35.0, 31.2 | 0.66, 26.4, 26.8 |
| fit error, current (%) and source (mV), full unit | 5.2, 1.9 | 7.2, 3.7 | 4.8, 1.6 |
| gate delay, time constant (ps) | 641, 151 | 1023, 186 | 468, 100 |
| track gain, offset (mV) | 0.954, 34.9 | 0.960, 30.3 | 0.946, 40.4 |
| comparator residual (nA), load residual (nA/fF) | -0.08, 9.92 | -0.88, 14.32 | -0.08, 10.24 |
| comparator noise, estimate from .noise (nA rms) | 4.37 | 3.95 | 5.05 |

The pair loads from the extraction are +0.35 (g3), -0.58 (g2), -0.87 (g1),
-0.75 (ha) and -1.32 fF (hb) at every corner. The SNDR row (23 dB) is met at
tt and slow_cold and missed at fast_hot, where seeds 2 to 4 give 22.53, 22.38
and 22.36 dB. `doc/design_notes.md` (SNDR of the model at fast_hot) has the
error terms.

### Model against the unit

Current at the decision (end of c4), from the `units.sp` run of the model
bench at each corner: transistors are the extracted array, model is the fitted
model integrated on the same taps, held levels and phase times
(`python3 model/compare.py RUN_FOLDER`). s8 and s4 are full units, the half
unit steps 0.6 V.

| corner | s8, 0.15 V | s8, 0.29 V | s4, 0.30 V | s4, 0.59 V | half, 0.6 V |
|---|---|---|---|---|---|
| tt, extracted (nA) | 192.3 | 205.5 | 209.9 | 214.4 | 107.8 |
| tt, model (nA) | 192.5 | 210.8 | 211.1 | 221.5 | 109.6 |
| slow_cold, extracted (nA) | 195.0 | 207.9 | 214.3 | 217.4 | 108.8 |
| slow_cold, model (nA) | 202.5 | 221.0 | 221.2 | 231.9 | 113.7 |
| fast_hot, extracted (nA) | 194.1 | 208.6 | 215.2 | 221.2 | 113.4 |
| fast_hot, model (nA) | 194.6 | 213.8 | 214.3 | 225.0 | 113.8 |

From a 0.15 V step (s8) to a 0.6 V step (s4) the extracted units gain 11.5%,
11.5% and 14.0% at tt, slow_cold and fast_hot, and the model 15.1%, 14.5% and
15.6%. From 0.3 to 0.6 V (s4) they gain 2.1%, 1.4% and 2.8%, and the model
4.9%, 4.8% and 5.0%, so the model makes the strong-inversion start somewhat
stronger than the drawn unit has it. Near its crossing the model is within 3%
of a unit stepped +0.01 to +0.02 V and 5 to 7% low for +0.04 V at the bottom
of the range, and 8 to 13% off for the small currents of units stepped -0.03 V.

Crossings in the set-up of the `array` bench (ideal taps and lines, the control
block's phases, 35 inputs half an LSB apart from 0.38 V), spread about the
end-point line by `scripts/crossings.py`. Extracted: `signoff sim
signoff/rubato.toml array --corner C`. Model: `model/benches/array_tb.sv` with
`model/params/C.txt`.

| corner | spread, extracted (LSB) | spread, model (LSB) | worst transition, model less extracted (mV) |
|---|---|---|---|
| tt | 0.811 | 0.811 | +9.2 (transition 2) |
| slow_cold | 1.195 | 0.646 | -47.1 (transition 5) |
| fast_hot | 0.993 | 1.256 | +17.0 (transition 3) |

At tt the model places every transition within 9.2 mV of the extracted array
(0.25 LSB) and gives its spread. At slow_cold the extracted array puts
transitions 5, 6 and 7 47, 31 and 20 mV higher than the model, which the unit
fit does not show, and at fast_hot the model puts transitions 1 to 3 12 to
17 mV high. Neither was traced.

### Planted fault

`tests/faults/half_unit_full_capacitance.patch` gives every half unit the two
capacitors of a full unit, in `ip/sigma_array.sp` and in `layout/draw.py`, so
the extraction carries it into the parameter bench. On a patched copy at tt
(`signoff sim signoff/rubato.toml model --corner tt` after `make layout`) the
fit reads a half-unit capacitance of 53.7 fF (54.1 fF from charge) and a half
unit 128% above half a full unit, every minus line outweighs its plus line,
the model reads code 0 for all 2048 samples, and `scripts/sndr.py` reports the
record, which has no tone, at its floor of -99 dB.
