# RUBATO channel datasheet

RUBATO converts one column of an analog matrix-vector array to a 4-bit binary
code at 25 MS/s. The input is sampled onto a track-and-hold, fifteen MOS-C
sigmoid units and five half units compare it with the taps of a resistor
ladder, and five current-mode comparators read the folded currents as the Gray
bits g3, g2, g1 and the two halves ha, hb of the LSB. The control block decodes
them to binary one conversion later.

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
the CI run of 571313e).

A unit integrates on its tap for one cycle (c2) and on the held input for two
(c3, c4) before the comparator stores its current. The plan had two cycles for
both intervals, which cancels the offset of the sigmoid at the decision. With
two, the ramp at tt on the schematics of the first channel read the code
centres near both ends of the range one code low, because every transition sat
0.3 to 0.6 LSB high (`doc/design_notes.md`, Transitions high at tt with equal
intervals); with one, the ramp at tt reads every code right on the schematics
(CI run of d400d6b) and 9 codes wrong with the extracted array and ladder (CI
run of 571313e, see Results). The cause of the high transitions is not settled. The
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

## Ports

| port | direction | description |
|---|---|---|
| vdda, vssa | supply | 1.2 V analog supply (1.08 to 1.32 V) and ground |
| vrefh, vrefl | input | ladder supply, 1.000 V and 0.400 V |
| vin | input | 0.400 to 1.000 V |
| ph_track, ph_rst, ph_hold, ph_sel, ph_trk, ph_intg, ph_lat | input | phases from rubato_ctrl |
| g3, g2, g1, ha, hb | output | folding-circuit decisions, full swing |

rubato_ctrl takes clk, rst_n and the five decisions and gives the seven phases,
code[3:0] and valid.

## Results

All figures are from one whole CI run (`make test`, the `signoff run` of
`signoff/rubato.toml`, commit 571313e), with the extracted array and ladder and
the other blocks from their schematics; nominal devices unless a row says
seeds. Unmet rows are listed with their reasons in `signoff/pending`. "No
figure" means that the linearity bisection ended transitions on its window's
edge, which the measurement refuses. The schematic column gives the same row
from the whole CI run of commit d400d6b, with the array and ladder simulated
from their schematics.

| figure | limit | tt | slow_cold | fast_hot | schematics, tt / slow_cold / fast_hot |
|---|---|---|---|---|---|
| ramp code errors, 16 code centres and 0.38 V, 1.02 V | 0 | 9 | 13 | 7 | 0 / 6 / 5 |
| start-up code errors, 6 conversions after reset | 0 | 3 | 4 | 3 | 0 / 2 / 0 |
| DNL, worst (LSB) | 0.5 | 1.46 | no figure | 1.95 | 0.74 / no figure / 0.84 |
| INL, worst, end points (LSB) | 0.6 | 1.33 | no figure | 1.82 | 0.42 / no figure / 0.52 |
| missing codes | 0 | 0 | no figure | 1 | 0 / no figure / 0 |
| offset sigma, worst transition, 10 seeds (mV) | 6 | | no figure | no figure | / no figure / 35 |
| power, vdda and ladder (uW) | 300 | 108.4 | | | 83.0 |

At slow_cold the bisection ends transitions 1 to 7 on its window's edge, in
the nominal run and in every seed. At fast_hot six of the ten seeds end one to
three transitions there, so the offset sigma has no figure.

![Transition levels less their taps, linearity runs at tt and fast_hot](transitions.png)

The plot is made by `scripts/plot_transitions.py` from the nominal linearity
runs at tt and fast_hot of the CI run above and from a `signoff sim` run of the
same bench at tt with the array and ladder from their schematics. On the
schematics every transition lies within 0.37 LSB of its tap. The drawn blocks
raise the transitions by 0.54 LSB on average at tt, and transitions 7, 8, 12,
13 and 15 sit 0.8 to 1.1 LSB above their taps.

### Blocks

| bench | figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| array | spread of the 15 crossings about the end-point line (LSB) | 0.1 | 0.81 | 1.20 | 0.99 |
| unit | twice a half unit against a full unit, saturated (%) | 2 | 4.94 | 4.83 | 8.56 |
| unit | units 2 and 10 at vin = 1.0 V against ideal steps (%) | 1 | 0.69 | 0.46 | 2.25 |
| taps | unit current at the end of the first interval against ideal taps (%) | 1 | 0.52 | 0.72 | 0.50 |
| taps | mean tap error over the first interval (mV) | 0.4 | 4.21 | 4.61 | 3.80 |
| track | sampled error at Nyquist slew after gain, offset and delay (mV) | 2 | 0.57 | 0.87 | 0.66 |
| boot | peak across a bootstrap device, over the supply | 1 | 1.14 | 1.33 | 1.04 |
| boot | forward bias of a bootstrap junction (mV) | 0 | 23.7 | 31.2 | 24.1 |
| comparator | residual offset, nominal devices (nA) | 1 | 0.04 | 0.68 | 0.04 |
| comparator_noise | noise, estimate (nA rms) | 5 | 4.37 | 3.95 | 5.05 |
| comparator | offset sigma, 10 seeds (nA) | 1.5 | 12.2 | | |
| drivers | track switch open before the input switches close (ps) | 50 | 403 | 639 | 298 |
| drivers | storage open before the mux crosses (ps) | 50 | 245 | 391 | 175 |

The array, unit, taps, track and boot rows simulate the extracted array and
ladder. The comparator, comparator_noise and drivers rows do not use them.

### Area

| block | area (um2) | from |
|---|---|---|
| sigma array | 18,212 | drawn (364.5 x 50.0 um) |
| ladder | 14,922 | drawn (139.5 x 107.0 um), 9,985 of it tap capacitors |

The other blocks are not drawn yet.

The limits of the block rows are the project's own, from the budgets of the
plan and its review.

The comparator's noise is an estimate: ngspice has no periodic noise analysis,
so `comparator_noise` takes the gate noise of the tracking state at the
decision's line current from `.noise` and refers it to the input through the
storage gm. The comparator figures come from one path on the control block's
phases with the other four paths as load. Its bisection runs one round a
conversion, so the comparator's memory of its previous decision enters each
round (see the design notes).

