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
| ph_rst | c0, c1 | unit sources are held at vssa |
| ph_hold | c2 to the middle of c3 | the folding lines are tied to vdda |
| ph_sel | c3 to c6 | unit gates leave their taps for the held input |
| ph_trk | middle of c3 to c4 | swap mux straight, comparator storage diode-connected |
| ph_intg | c5, c6 | swap mux crossed, the comparator regenerates |
| ph_lat | c7 | the latches strobe; the decisions are registered at the end of c7 |

A unit integrates on its tap for one cycle (c2) and on the held input for two
(c3, c4) before the comparator stores its current. The first interval is the
shorter one on purpose: the comparator's storage lags the line current by
about 2 ns, and a one-cycle first interval puts a unit whose gate does not move
at exactly half a unit's current where the comparator effectively samples.
With equal intervals every transition sat 0.3 to 0.6 LSB high.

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
| input stage | `ip/input_stage.sp` | pMOS line hold to vdda, pMOS swap mux at the lines, folded cascode (1 uA pMOS source and pMOS cascode per side), equalizer across the comparator during the hold |
| comparator | `ip/comparator.sp` | integrating sense amplifier with current-domain double sampling: diode-connected nMOS storage devices whose gates are coupled to the opposite side by 10 fF, so they store their own current and then regenerate on the difference when the mux crosses |
| latch | `ip/latch.sp` | StrongARM strobed in c7 with a NAND set-reset hold and an output buffer |
| bias | `ip/bias.sp` | rppd-set reference for the sources and a cascode replica at vdda - 0.25 V; no loop, so no start-up circuit |
| drivers | `ip/drivers.sp` | phase buffers and complements; tap and input switches change on one stage, the input switches wait for the track switch to open, the mux crosses only once the storage is open |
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

DATASHEET_RESULTS
