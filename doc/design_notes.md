# Design notes

Each entry is a failure met while building the channel, what caused it and
what was done. Figures name the run that showed them; all are schematic
simulations at nominal devices unless they say otherwise.

## Unit gate floated with the tap switch's charge on it

The first array opened the tap switch (M2) 100 ps before the input switch (M3)
closed. In `unit` at tt the units with a 0.6 um pMOS M2 carried 2% less than an
ideal step and those with an nMOS M2 2% more, because the turn-off charge of M2
lifted or pulled the floating gate by up to 0.1 V for those 100 ps and the unit
integrates exp(Vg/nVt). A make-before-break overlap of 100 ps was no better: the
half unit's gate sat between tap 0 and its input until M2 opened, which cost it
2.4%. The tap and input switches now change on the same driver stage (within
7 ps in `drivers`), and M2 is a small CMOS pair. The half-to-full ratio error at
vin = 1.0 V went from -1.15% to -0.03% at tt in that version of the array.

## nMOS tap switch too weak at slow_cold

With an nMOS M2 of 0.15 um on taps up to 0.625 V, the 10-LSB step in `unit` read
-6.3% at slow_cold: with 0.45 V of gate drive at 1.08 V and -20 C the switch did
not bring the gate back from the previous input to its tap during c7 to c2, so
the unit integrated from too high a gate in the interval before the step. Every
unit now has a CMOS M2 (0.3 um each); the same step reads +0.7%.

## Line capacitance difference reaches the comparator

`comparator` showed -160 nA of offset for a 15 fF line against a 30 fF one. At
the hold release each line falls from vdda to its cascode node, and the charge
that moves is still settling in the storage devices at the end of c4. The plus and
minus lines of every folding circuit now carry the same number of M1 slices: an
off dummy slice sits on each line that would otherwise be one half unit short.

## Half units drew their step from a recovering tap

`taps` showed the mean of tap 8 over the first interval 2.1 mV off at tt, against
a 0.4 mV budget. About 0.45 mV of it came from the five half units, whose gates
stepped from tap 0 to tap 8 at c3 and took their charge from the ladder while
their own current was being read. The half units now step from tap 0 to the top
of the ladder, which the reference supply holds. The rest is the gate charge
that every unit returns to its tap at c7, a steady current into a ladder of
7.5 kohm at its middle; the mean error is 3.0 to 3.4 mV at the three corners
with the final timing, and the row stays open. Scratch runs with 60 and 100 uA
in the ladder brought it to 0.66 and 0.44 mV.

## Hold capacitor too small for the gates that share it

The first channel ramp at tt held 20 to 60 mV below the input: a gain of 0.934
(measured in `track`) and about -20 mV of switch charge. The 15 unit gates share
their charge with the hold node when the input switches close, and the hold
capacitor was 1 pF. It is now 3 pF.

## Transitions high at tt with equal intervals (first channel)

With two cycles on the taps and two on the input, the ramp at tt read most code
centres one code low (15 errors) once the hold was fixed, which put the
transitions 0.3 to 0.6 LSB high. Holding the lines at 0.93 V instead of vdda
(scratch copy of the channel) moved them by less than 0.1 LSB, and ideal taps
did not move them at all. A later bench of single units with ideal steps
disagrees: there the same change moved tap 15 by 13.7 mV at tt (see the drain
step below), so the channel comparison is not to be trusted. At the unit level (array alone, ideal hold and taps),
a unit whose gate does not move carries 11% less than a half unit at the
decision with equal intervals and 4% more with a 7.5 ns first interval. Reset now
holds through c1, so the first interval is one cycle, and the ramp at tt reads
every code right. The review of this timing traced the slow_cold failure to the
same choice, and the specification sets the intervals equal, so the rebuilt
channel is back at two cycles each (see the entries below).

## Hold offset from the input switches

Closing 15 CMOS input switches with the pMOS twice the nMOS took the hold node
down by about 13 mV at mid range (channel ramp at tt, held value at the end of
c4). The pMOS channel charge and the falling in_p both pull charge out of the
hold node. The nMOS is now 1.5 um against a 0.5 um pMOS, and the bootstrapped
track switch went from 16 um to 8 um; the hold now sits 4 mV above the input at
0.42 V and 8 mV below it at 0.98 V.

## Operating point of the whole channel

At slow_cold, and once at tt, the operating point of the channel failed through
gmin and source stepping and then the transient fallback, with 'timestep too
small' at the input node. The channel benches now start from rest (uic) with
the tap capacitors charged by .ic (see below), and reset runs for the first
conversion.

## Bisection stepped twice a conversion

When reset grew to two cycles, the bisection logic of the linearity bench,
which stepped on every clock edge that saw ph_rst, stepped twice a conversion
and played one level for all 15 estimates. The measurement refused the record
(the last transition below the first). The logic now steps on the first edge of
ph_rst only.

## Drain step between the two intervals

The first channel held its lines at vdda through the first interval and let
them fall to the cascode nodes in the second. A scratch bench of single units
with ideal steps put the effect at +2.6, +6.9 and +13.7 mV on taps 1, 8 and 15
at tt and up to +24 mV at fast_hot, larger than the 0.1 LSB that the line hold
of 0.93 V had suggested in the channel. The plan was to clamp the lines at the
cascode level with an nMOS follower, but a follower with its gate at vdda
reaches only 0.61 V at ss, -20 C, 1.08 V (0.82 V at tt) against a decision level
of about vdda - 0.27 V, so the step would come back with the other sign
(review R4-1, scratch simulation of the follower). We now hold the lines at
vdda for the first half of each interval and leave them on their cascodes for
the second half, so the drain history is the same in both intervals and its
effect cancels with the rest of the unit's offset.

## Bisection result on the window's edge

At slow_cold the first channel's linearity bisection ended transitions 1 to 4
on the top of its 2.2 LSB window, and the DNL and INL were taken from those
bounds as if they were levels. The measurement now refuses a record in which any
level lies within one resolution step of its window's edge
(`scripts/measure.py`, `window_edges`), so such a run fails instead of
reporting a figure.

## Bootstrap bottom plate below ground

At fast_hot, with the input jumping between 0.38 and 1.02 V, the first
channel's bootstrap took its bottom plate to -0.44 V for about 0.2 ns at the
start of every track, and XMO saw 1.74 V (scratch bench of the track-and-hold,
ideal phases). The top plate lends about 90 fC to the switch gate through XMG
while the bottom plate floats, and a floating capacitor has only a few fF of
common-mode capacitance, so the pair dives until the n+ junctions clamp it.
Holding the bottom plate grounded 150 ps longer cut the dip to -0.04 V at
fast_hot but left -0.30 V at slow_cold. The track switch now has its gate
precharged to vdda - Vth through the cascode before the boost starts, its
bottom plate grounded until about 0.4 ns into track, an nMOS top-plate charger
whose gate is pumped above vdda (a pMOS there had its drain junction on vdda
and its well on the top plate, which forward-biased whenever the top plate
dipped), and a weak pull-down followed by a strong one at the end of track.
The `boot` bench (its post script checks every terminal pair of every MOS in
the cell) reads 1.04 times the supply at fast_hot and 1.33 at slow_cold, against
1.31 and more before, and 24 to 32 mV of forward bias from capacitive kicks,
against 465 mV. The remaining peak is the cascode XMC at the end of track: a
cascode with its gate on vdda cannot pass current until its source is a
threshold below vdda, so the boosted gate appears across it. Both rows stay
open.

This track-and-hold is now in the channel, on the channel's control block
phases (first interval of one cycle, track from c7 to the end of c2). Its
figures there, all schematic:

| bench, row | tt | slow_cold | fast_hot |
|---|---|---|---|
| `track`, sampled error (mV, at most 2) | 0.89 | 1.04 | 0.81 |
| `boot`, peak against supply (at most 1) | 1.14 | 1.33 | 1.04 |
| `boot`, forward bias (mV, at most 0) | 23.7 | 32.5 | 24.1 |

The ramp reads every code right at tt (81 uW), 11 codes wrong at slow_cold and
2 at fast_hot, against 12 and 1 with the first track-and-hold. The linearity
bench at tt reads a DNL of 0.88 LSB, an INL of 0.51 LSB and no missing codes,
against 0.76, 0.42 and none before. The start-up
bench reads 1, 2 and 1 codes wrong at tt, slow_cold and fast_hot, against 1, 2
and 0 before.

Two limits sit under the peak row apart from XMC. The drivers' trk_n and trk_p
rise 36 to 45 mV above vdda at the start of each edge (`boot`, tt and
slow_cold), the Miller kick of their output inverters, which alone is 1.03 to
1.04 times the supply on XMD, XMD3 and XD1N. The cell's own inverters (pump_b,
hold_late, late) do the same, and that is most of the forward bias: a CMOS
output kicked past its rail before its other device turns on forward-biases its
drain by some millivolts, so a cell with inverters cannot read exactly 0 mV.

We tried three ways to lift the gate of XMC above vdda at the end of track, so
that mid stays higher while the boosted gate starts to fall (`boot`, schematic):

| variant | peak, fast_hot / slow_cold | forward bias, fast_hot / slow_cold (mV) |
|---|---|---|
| as built | 1.04 / 1.33 | 24 / 32 |
| cascode gate kicked 6 fF from trk_p, reset by an nMOS on charge | 1.10 / 1.24 | 123 / 254 |
| as above, 3 fF, held on vdda through a long nMOS on the switch gate | 1.07 / 1.32 | 95 / 54 |
| second cascode above XMC with its gate on charge_b (67 fF pump cap) | 1.17 / 1.45 | 55 / 27 |

The last two rows ran with the 115 uA ladder (stiffer ladder entry below),
which does not touch the bootstrap. In the first two the cascode gate followed
the boost through the overlap capacitance of XMC while tracking (1.6 V at
slow_cold and 1.8 V at fast_hot in the first, 1.9 V at fast_hot in the second),
so XMC turned on, XMH let the boost into vdda and mid rose above vdda. The
switch gate then sat near vdda for the whole track. A stronger hold on vdda
would also swallow the kick at the end of track. In the
third, charge_b is still high when mid falls, so the upper cascode saw 1.55 V
between gate and source, and the larger pump capacitor lifted charge_b 1.45 V
above vdda. The track-and-hold stays as built. A cascode gate that is above vdda
only while the switch gate is above vdda needs its own timed pulse, later than
trk_p and earlier than the strong pull-down.

## Tap capacitors against a stiffer ladder

With 20 uA in the ladder, the gate charge that every unit returns to its tap at
c7 left the taps 3.2 mV off on average over the first interval (`taps`, tt),
against 0.4 mV, and the 1 pF tap capacitors took 78% of the channel's MIM. A
scratch copy of the taps bench with the equal intervals compared:

| ladder | tap capacitors | unit current error, tt / slow_cold (%) | mean tap error, tt / slow_cold (mV) | ladder power (uW) | tap MIM (um2) |
|---|---|---|---|---|---|
| 20 uA | 1 pF | 0.78 / 0.63 | 3.20 / 3.33 | 12 | 9,985 |
| 56 uA | 250 fF | 0.80 / 1.12 | 0.56 / 0.44 | 34 | 2,500 |
| 94 uA | 1 pF | 0.71 / 0.87 | 0.65 / 0.80 | 56 | 9,985 |
| 94 uA | 250 fF | 0.89 / 0.53 | 0.46 / 0.29 | 56 | 2,500 |
| 94 uA | none | 1.13 / 1.08 | 0.64 / 0.49 | 56 | 0 |
| 150 uA | none | 0.64 / 0.61 | 0.37 / 0.28 | 90 | 0 |

The ladder now carries 94 uA with 250 fF on every tap. The 150 uA ladder without
capacitors meets both budgets, but a bank of 64 columns would draw 9.6 mA from
its reference rails, and with the 100 ohm that one column sees in the benches
the rails would sag by 15 mV at each end, against 9 mV at 94 uA. The drawn ladder went from 14,922 to
5,427 um2.

## New input stage did not convert in the channel

The input stage of the plan (each line on its own cascode, a pMOS series
switch, the swap on the source drains and the cascode drains, the comparator
equalized in c0) was built and measured at block level: over ten seeds at tt
its offset sigma was 11.7 nA against 13.5 nA (clipped) before, with the
sources now the largest term (3.6 nA per mV of threshold, because the source
mismatch moves the cascode node and its 12 to 16 fF of line at the crossing).
Its residual with unit-like lines was +22 nA at tt and fast_hot, from the
different decay of the two lines, and at slow_cold the nMOS drain mux could not
pass the storage level of about 0.6 V, so the comparator gave no usable
decision there; a CMOS drain mux made every decision read high. Put into the
whole channel with equal intervals and the new line hold, the ramp at tt read
17 of 18 codes wrong: the stored difference of the comparator sides was the
same, about +20 mV, at 0.42 V and at 0.95 V of input, so the line currents did
not reach the storage as the block bench assumed (scratch run of the channel at
a fixed input, nodes of the g3 stage). The cause is not found yet. Because
the first channel's ramp at tt reads every code right only with its own
timing, the channel keeps its first input stage, comparator, drivers and
control timing (first interval of one cycle) until the new stage works in the
channel; the equal intervals and the new line hold are not in the channel yet.

## Array bench operating point at ss and -20 C

The `array` bench gave no figure at slow_cold and at ss, -20 C, 1.32 V: ngspice's
operating point failed after dynamic and true gmin stepping and source
stepping, so the row read "not measured". The channel benches never solve an
operating point (they start from rest with `uic`, and reset and the first
conversion bring the circuit up), and the array bench now does the same. At tt
the spread reads 0.4326 LSB from rest against 0.43 with the operating point,
and slow_cold now reads 1.42 LSB (array, schematic).

## Solver tolerance of the channel benches

The ramp and linearity decks set a relative tolerance of 1e-3 over the
configuration's 1e-4, and at tt the ramp read code 8 right only with it.
Four linearity runs at tt with unchanged decks apart from the tolerance
(first track-and-hold, schematic, transitions in mV against the run at 1e-4,
analysis time of the tt run with the machine shared by other runs):

| reltol | analysis (s) | t01 | t02 | t03 | t04 | t05 | t06 | t07 | t08 | t09 | t10 | t11 | t12 | t13 | t14 | t15 | worst |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1e-4 | 1240 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | 0.00 |
| 2e-4 | 1252 | +0.00 | +0.00 | +0.00 | -0.64 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.64 | +0.00 | 0.64 |
| 3e-4 | 1162 | -0.64 | +0.00 | +0.00 | -0.64 | +0.64 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.64 | +0.64 | 0.64 |
| 1e-3 | 741 | -0.64 | +0.00 | -0.64 | -0.64 | +1.28 | +1.28 | +0.64 | +0.00 | +0.00 | +0.00 | +0.00 | +0.64 | +0.64 | +0.64 | +0.64 | 1.28 |

A step of 0.64 mV is one bisection step. 1e-3 moves transitions 5 and 6 by
two steps, more than the 1 mV that a solver setting may move a transition, so
both decks now run at 3e-4. At 3e-4 the ramp at tt with the first
track-and-hold read code 8 as 7 (transition 8 lies 0.13 mV above the code
centre in the linearity run), and with the repaired track-and-hold it reads
every code right.

## Run time of the linearity bench

A linearity run at tt spends its time in about 960 accepted time points a 40 ns
frame (scratch copy cut to 12 frames, tt, schematic, reltol 3e-4). About 310 of
them sit at the 100 ps maximum step in quiet stretches and about 540 are steps
under 20 ps in the nanosecond after each phase edge, where the truncation error
sets the step (XSPICE forces trtol to 1). Every clock edge also costs about 13
points while the step climbs back from the PULSE source's breakpoints. A 1 ns
maximum step cut the accepted points to 723 a frame but rejected 20% of the
attempts, and with klu the analysis time fell only from 114 to 97 s.

We ran the whole bench at tt with the committed deck apart from the setting in
the first column (schematic, transitions in mV against the run at 1e-4,
analysis time in CPU seconds). The machine carried four to eight ngspice runs
throughout, two of them ours, so the times compare only roughly.

| setting | analysis (s) | t01 | t02 | t03 | t04 | t05 | t06 | t07 | t08 | t09 | t10 | t11 | t12 | t13 | t14 | t15 | worst |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| reltol 1e-4, 100 ps | 1765 | 449.34 | 488.12 | 528.18 | 563.12 | 576.30 | 613.80 | 649.38 | 717.60 | 728.22 | 767.00 | 806.42 | 863.12 | 883.34 | 920.84 | 958.34 | |
| 3e-4, 100 ps | 1178 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.64 | +0.64 | +0.64 | +0.00 | 0.64 |
| 3e-4, 100 ps, klu | 1194 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.64 | +0.64 | +0.64 | +0.00 | 0.64 |
| 3e-4, 200 ps, klu | 983 | -0.64 | -13.44 | -0.64 | +0.00 | +0.64 | +0.64 | +0.64 | -0.64 | +0.00 | +0.00 | +0.64 | +0.64 | +0.64 | +1.28 | +0.64 | 13.44 |
| 3e-4, 1 ns, klu | 896 | +0.00 | -13.44 | +0.00 | +0.00 | +0.64 | +1.28 | +1.28 | +0.00 | +0.64 | +0.64 | +1.28 | +1.28 | +1.92 | +2.56 | +1.28 | 13.44 |
| 3e-4, 1 ns, klu, xtrtol 3 | 675 | +0.00 | -13.44 | -0.64 | +0.00 | +2.56 | +1.92 | +3.20 | +0.00 | +1.28 | +1.28 | +2.56 | +1.92 | +3.20 | +2.56 | +1.92 | 13.44 |

KLU leaves every transition where SPARSE puts it, and both channel decks now
use it. The committed linearity deck gave the same transitions again in 1,056 s
with a lighter load. It saved no time in the linearity run (factoring and
solving the matrix take about 5% of the analysis), and the ramp at tt still
read every code right with it (162 and 198 s in two runs against 236 s in one
without it, at varying load). Every longer step moved transition 2 down by
13.44 mV (21 bisection steps), and 1 ns also moved transitions 11 to 15 up by
1.3 to 2.6 mV. The deck therefore keeps its 100 ps step.

Transition 2 moves because of one decision. Its first round is conversion 2,
the first after the input steps from 437.5 to 475.0 mV, and at 475.0 mV the g1
comparator is on its balance. 30 ns into that frame its output pair is 0.8 mV
apart at 1e-4 and 4.1 mV apart the other way with klu and 200 ps, and the two
runs latch opposite codes (scratch copy of five frames). With the input held at
475.0 mV (scratch copy of eight frames) the next conversions are 74 to 170 mV
apart there on the low side and the hold creeps up by 0.8 mV. So the first
conversion after this step sees transition 2 near 475 mV, where the later
rounds put it at 488 mV. A bisection cannot undo a round, so the way that
conversion falls decides whether transition 2 ends near 488 mV or just under
475 mV. Until the bench reaches its first rounds with a settled channel (more
warm-up conversions, or a second pass of the first round), a solver setting can
pass or fail the 1 mV comparison on this one conversion. The runs of the table
were made before the tap capacitors were charged at the start (see Tap
capacitors started uncharged), so at conversion 2 their taps were still
recharging from below, which moves a low transition down by the same amount
and may be what put the g1 comparator on its balance there; that was not
simulated separately.

Six bisection rounds instead of eight would drop 30 of the 123 frames, about a
quarter of the run. They leave 2.56 mV steps (0.068 LSB) against 0.64 mV (0.017
LSB), so a code width and its DNL can be off by up to 0.068 LSB against 0.017,
and the refusal band at the window's edge widens to 2.56 mV. That option is not
built. A clock generated in the logic would remove the clock's breakpoints
(about 13 points an edge), but with a digital clock Icarus reported time
reversals before, so it was not tried again.

## Extracted array in the channel

With the extracted array and ladder in place of their schematics, the ramp at
tt read 14 codes wrong (95 uW), where the schematics read none (71 uW). Codes 9
to 15 came out as 7 down to 1, so the g3 decision never went high. We traced
two causes. In scratch copies of the ramp with parts of the extracted
capacitance moved into the schematic, the fixed part of the line loads alone
gave the same 14 errors, and the phase line loads alone gave 5.

The first cause was the order of the line buses. All ten lines fall together
at the hold release, so a line beside another line is hardly loaded by it,
while a line beside a fixed net is. g3p had tap 16 beside it and g3m had g2p,
and hbm had the guard while hbp had ham, which left 13 fF of difference in g3
and 14 fF in hb (the `comparator` bench shows -160 nA for 15 fF). A vssa
guard now follows every pair, so each line has its partner on one side and a
fixed net on the other, and the pairs agree within 1.3 fF (41 to 56 fF a
line). The array grew from 42.5 to 48.5 um in height. The ramp at tt then read
9 codes wrong, each one low.

The phase lines carry 73 to 82 fF of drawn wiring against the 3 fF that the
drivers were given. Over one edge they take 84 to 110 fF from their drivers
(6 to 36 fF on the schematic, gates only), and the edges at the array slowed
from 56 to 159 ps to 182 to 259 ps (10 to 90%). Their resistance plays no
part: 0.3 um of Metal2 across 365 um is about 107 ohm, or about 5 ps at the far
end. Output stages 2.5 times wider brought the edges back to 87 to 167 ps, but
the ramp with the extracted array read the same 9 codes, and on the schematics
the wider select pairs alone moved code 8 to 7. So only the reset chain was
widened (rst edges of 90 to 100 ps at tt), and with it the channel with both
blocks extracted reads 10 codes wrong at tt. On the drawn loads the `drivers`
bench keeps at least 298 ps from track to input and 158 ps from storage to
cross over the three corners, with the pairs up to 43 ps apart at slow_cold.

What is left comes from several terms of 0.1 to 0.3 LSB each, on a channel
whose schematic already spreads its crossings by 0.43 LSB. Without the line
capacitance the scratch ramp read 4 codes wrong, and with only the ground part
of the phase and hold loads it read 2. The `array` bench on ideal lines spreads
the 15 crossings 0.82 LSB with the extracted array against 0.43 on the
schematic, with taps 5 and 6 about 20 mV low. A wider line pitch (3 um) and a
guard between in_p and hold changed which codes failed, not how many (9). The
channel benches therefore still simulate the schematics of both blocks.

## Extracted array with the new input stage

We ran the channel again on the extracted array and ladder once the new input
stage was in (scratch configuration with both `layout` keys, `signoff sim`).
The ramp read 9 codes wrong at tt (codes 1, 2, 4, 7, 8 and 12 to 15, each one
low) at 108 uW, where the schematics read none at 83 uW. The linearity run at
tt gave 1.47 LSB of DNL and 1.30 LSB of INL with no missing code. Its
transitions against the ideal levels, beside a run of the same bench on the
schematics (`linearity`, tt, nominal devices, before the hold guard below):

| transition | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| schematics (mV) | 6.7 | 8.0 | 10.6 | 8.6 | -11.8 | -11.8 | -13.8 | 12.5 | -11.2 | -9.9 | -8.0 | 9.9 | -5.4 | -5.4 | -5.4 |
| extracted (mV) | 29.8 | 24.0 | 18.9 | 32.3 | 5.4 | 14.4 | 34.9 | 45.8 | 10.6 | 1.6 | -14.4 | 41.9 | 35.5 | 29.1 | 37.4 |

The drawn blocks raise the transitions by 23 mV on average, twice what they do
to the array alone (below), so the lines and their stages take part.

The `array` bench, on ideal taps and lines, shows what the drawing does to the
array alone. Its crossings moved up 11 mV on average (from -1.6 to +18.4 mV)
and spread 0.81 LSB against 0.45 on the schematic. The saturated units carry
15 to 17% more current, since Magic finds 6.1 to 6.4 fF of wiring on a full
unit's source and 3.4 fF on a half unit's, against the 1 and 0.5 fF of the
schematic estimate. The held input came out 3.1 mV lower at 0.38 V, 7.8 mV
lower at mid-scale and 12.6 mV lower at 1.02 V. Part of that was the bus
order. in_p ran beside the hold bus and coupled 26.9 fF to it, against 12.55 fF
from in_n, so the input switches pulled the held input down by about 5.5 mV as
they closed. A vssa guard between in_p and hold brings in_p to 14.1 fF and
lowers the array's crossings by 4.7 mV, but the spread (0.81 LSB) and the
ramp's count (9 wrong at tt, now with code 2 right and code 10 one high) stay.
The guard is kept. With it the ramp reads 13 codes wrong at slow_cold and 7
at fast_hot.

To find the rest, we edited copies of the extracted array netlist and ran the
ramp at tt with the extracted ladder:

| array netlist | codes wrong at tt |
|---|---|
| as extracted | 9 |
| no wiring capacitance at all | 0 |
| only the wiring that touches a line | 5 |
| only the wiring that touches a unit source | 1 |
| only the wiring of the phases, hold and taps | 3 |
| every capacitance to a unit gate removed | 8 |
| every line-to-line coupling moved to ground | 6 |
| line couplings to other nets moved to ground | 9 |
| every device at pre_layout=1 | 9 |

On the schematic, 45 fF from each line to ground (in place of 8 fF) still reads
every code right. Schematic copies with the estimated wire loads raised to the
totals that extraction finds, one group after another, read (ramp at tt,
schematics of both blocks):

| estimated wire loads in the schematic | codes wrong at tt |
|---|---|
| sources 6.3 fF (full unit) and 3.4 fF (half unit) | 0 |
| and gates 5.5 fF and 4.0 fF | 2 (codes 4 and 5 one high) |
| and lines 45 fF | 3 (code 4 one high, 8 and 12 one low) |
| and hold 95 fF | 3 (the same) |

So the loads to ground explain about a third of the errors, and the couplings
between the drawn nets the rest. A drawing with a vssa guard between every two lines (array
57.5 um high) read 9 codes wrong at tt, other codes than before. So no one term
is to blame. The wiring adds several shifts of 0.1 to 0.3 LSB to a schematic
whose crossings already spread 0.45 LSB from the step dependence of the unit,
and that spread leaves no room for them. The channel benches now simulate the
extracted array and ladder, so the channel rows report the drawn blocks.

The `unit` bench compares units of the array with reference units that get
ideal gate steps. On the extracted array its references, which kept the
schematic's 1 fF of source wiring, read the tap 2 and tap 10 units 13 to 15%
strong, which is the drawn units' extra 5 fF and not their gate step. The
references now carry 6.3 fF (full) and 3.4 fF (half), as extraction finds on a
drawn unit, and the row reads 0.69% at tt, 0.46% at slow_cold and 2.25% at
fast_hot against 1%.

## Planted swap-mux fault without a passing row

The planted fault that exchanges the straight and crossed gates of the swap
mux was caught by the ramp at tt, the one channel row that passed. With the
extracted array and ladder that row fails without the fault, so it can no
longer catch anything. The fault now patches the port order of
`rubato_input_stage` itself, so it reaches the `comparator` bench, whose
decisions at plus and minus 20 nA pass without it. A first try failed to
catch it cleanly: with the fault, the comparator's offset bisection ended on
its window's edge (-327.64 nA), and `comparator_figures.py` refused the whole
run, so the decisions got no value either. The script now drops only the
refused residual, which then fails its own row for want of a figure, and still
prints the decisions and the settling. The faulted copy reads decision_ok = 0
at tt, slow_cold and fast_hot (`signoff run --only faults`), and the whole CI
run of commit 571313e caught it.

## Stiffer ladder against the reference rails

The 94 uA ladder with 250 fF taps, put into the tree as drawn, missed both tap
rows on the control block's phases, where the scratch copy of the taps bench
had met them with the equal intervals. It also put codes wrong in the ramp. We
then tried larger taps and more current (`taps`, schematic; a star marks a
scratch copy of the bench's run at that corner):

| ladder | tap capacitors | unit current error, tt / slow_cold / fast_hot (%) | mean tap error, tt / slow_cold / fast_hot (mV) | ramp at tt |
|---|---|---|---|---|
| 20 uA | 1 pF | met | 3.15 / 3.13 / 3.27 | 0 codes wrong, 81 uW |
| 94 uA | 250 fF | 1.30 / 0.52 / 1.74 | 0.48 / 0.30 / 0.64 | 4 codes wrong, 117 uW |
| 94 uA | 500 fF | 0.29 / 0.41 / 0.56* | 0.28 / 0.56 / 0.32* | not run |
| 150 uA | 250 fF | - / - / 1.62* | - / - / 0.50* | not run |
| 150 uA | 500 fF | - / 0.22* / - | - / 0.16* / - | not run |
| 115 uA | 500 fF | 0.46 / 0.24 / 0.74 | 0.24 / 0.24 / 0.33 | 5 codes wrong, 131 uW |
| 56 uA | 500 fF | - / - / 0.36* | - / - / 0.71* | 2 codes wrong* |

The 20 uA row is the channel as committed before. A dash is a corner that was
not run. With the first
interval starting as reset ends, the unit current error comes from the kick of
the unit gates at the start of c1 and needs capacitance on the taps, while the
mean error comes from the kick at c7 and needs the ladder to settle it through
that capacitance, which more current does.

The 115 uA ladder with 500 fF (segments of w 1 um, l 1 um, 327 ohm; caps of
18.3 um on a 20 um column pitch) meets both tap rows at every corner, is drawn
in 100.00 x 84.47 um (8,447 um2), and passes `signoff run
signoff/rubato_ladder.toml` (DRC, LVS, extraction, 0.12 to 0.18 uV of static tap
error on the extracted ladder, the planted tap fault caught by LVS). In the ramp
at tt, though, codes 1 to 4 read one low and code 8 reads 7. The 100 ohm
reference rails of the benches stand for a bank of 64 columns on a 1.5 ohm
buffer, so every column's ladder current drops 11.5 mV at each end and squeezes
the low and high taps toward the middle, where 20 uA dropped 2 mV. With the
rails at 1.5 ohm (scratch copy of the ramp) only code 8 still reads 7, and a
56 uA ladder (segments of l 2.3 um) reads code 3 as 2 and code 8 as 7. The
channel keeps the 20 uA ladder until the reference buffer is specified for the
bank's current or the end segments take up its drop. Code 8 must also be
understood first. The linearity run at tt of the channel with the 20 uA ladder
puts transition 8 at 717.6 mV, 0.47 LSB high and 1.2 mV under the centre of
code 8, so the channel already reads code 8 right by a hair, and any change of
the taps of a millivolt tips it. That offset belongs to the channel, not to the
stiffer ladder.


## First conversion after power-up

With reset released 80 ns after the supplies and reference rails had ramped
up, the `startup` bench read conversion 0 (the centre of code 2) as 1 at tt.
The ladder charges its 1 pF tap capacitors through 1.9 kohm segments, whose
slowest mode has a time constant of about 50 ns, and at the release tap 2 was
still 18 mV and tap 8 45 mV below their levels (scratch copy of the bench
with the taps measured). With reset released 600 ns after the ramp the taps
are within 1.5 mV and every conversion at tt reads right. The bench now
releases reset there, and the datasheet asks for reset to be held that long
after power-up. At slow_cold the bench still reads codes 2, 5 and 10 low, the
same low readings that the ramp shows there.

## Comparator offset search clipped on its window

The first `comparator` bench bisected the offset in a window of 20 nA either
way with 12 rounds. Over ten seeds at tt three results sat on the window's
edge, so its 13.5 nA of sigma was only a lower bound. The search now runs in
the bench logic (`benches/comparator_logic.sv`) over 327.68 nA either way with
13 rounds, which leaves 0.08 nA, and `scripts/comparator_figures.py` refuses any
result within one resolution of the edge.

## Control block co-simulation serves one analysis

Icarus runs inside ngspice as a library that can be started once in a process.
A second analysis in the same deck (a `reset` and another `tran`, or an `op`
after the transient) prints "This VVP simulation has already run and can not
be reused", the d_cosim instance comes up with no ports, and signoff voids the
run on the port-count warning. So everything that needs the control block goes
into one transient: the bench logic wraps `rubato_ctrl` and sets the line
difference of each conversion, as the linearity bench does for its input. The
noise estimate needs an operating point in the tracking state, which the
control block never has at time zero (it starts in reset with the mux open), so
it moved to its own bench, `comparator_noise`, on fixed sources.

## Control block unknown when the operating point converges

With a reset that starts low and an operating point that converges, Icarus sees
no falling edge on rst_n, the flops of the control block stay unknown and every
phase reads 0. The first run of the new comparator bench at tt showed it (q
never moved and the stored current was the whole source current), and so did a
scratch deck holding only `rubato_ctrl`. The comparator bench, and now
`benches/ctrl.inc` for every block bench, start rst_n high and pull it low at
0.5 ns, and the phase bridges drive an unknown level as 0 V instead of their
0.5 V default, so no driver idles half on before reset. The `unit` bench at tt
read the same figures with this change (half ratio 4.22 %, tap 2 at 0.23 %).

## Noise estimate at the decision's line current

The first bench took the noise operating point in the middle of c4, where its
shaped line current was 394 nA. At the decision, the end of c4, the lines carry
300 nA, which leaves more of the source current in the storage devices (0.75 uA
at tt). At that point the estimate reads 4.76 nA at tt, 4.60 nA at slow_cold and
5.46 nA at fast_hot (`comparator_noise`, schematic), against 4.38, 3.69 and
5.20 nA before.

## Comparator remembers its previous conversion

With the wide window, ten seeds at tt gave an offset sigma of 39.0 nA
(`comparator --samples 10`, schematic), and two pairs of results were equal to
the last digit (+1.72 nA for the nominal devices and seed 9, -6.84 nA for seeds
1 and 10). The bisection runs one round a conversion, and the comparator's
threshold depends on the conversion before it. In a scratch copy of the bench
at tt with nominal devices, where every round followed a conversion at -20 nA,
the threshold came out at -2.60 nA, and after +20 nA at +2.60 nA. So the static
offset there is 0.0 nA, and the memory of 2.6 nA each way makes the back-to-back
rounds alternate once the bracket is narrower than about 5 nA, which ends the
search two thirds of the way across that bracket (+1.72 nA from a bracket of 0
to 2.56 nA). A result of the bench is therefore within about 2.6 nA of the
offset, which leaves the 39 nA sigma standing but not the residual row at tt.
Rounds primed by a fixed previous conversion of each sign would give the offset
and the memory separately, at twice the run time.

## Cascode mismatch leads the comparator offset

To find the main term of the 39 nA sigma, we shifted the threshold of one
device of the path by one sigma of its own (delvto, the kit's 3.9 and 2.2 mV um
over the root of the area) in scratch copies of the bench at tt, each round
following a conversion at -20 nA (threshold -2.60 nA with no shift). The change
of the threshold for each device:

| device | sigma (mV) | change (nA) |
|---|---|---|
| cascode XKL | 3.1 | +15.0 |
| storage XML | 8.2 | -3.6 |
| straight mux XSPL | 8.6 | -0.5 |
| diode switch XSLN | 27.9 | +0.4 |
| diode switch XSLP | 15.8 | +0.1 |
| latch XIL, XNL, XPL | 15.3, 15.3, 8.6 | below 0.08 |

With both sides of each pair drawn independently, the cascodes alone give about
21 nA of sigma (4.8 nA per mV, as the plan's 4.7 nA per mV of the crossing
kick) and the storage pair about 5 nA. Together the devices above account for
about 22 of the 39 nA; the sources, the line hold, the crossed mux, the
equalizer and the mobility and size mismatch were not tried.

## Tap capacitors started uncharged

The taps bench has no operating point at tt (dynamic and true gmin stepping
and source stepping all fail), so the last whole CI run gave its two rows no
figure there. An earlier try started it from rest with `.ic` on the taps, as
the channel benches did, and read 15 to 28 mV of mean tap error at conversion
4. Saving the taps of that run showed why: the taps started at 7 to 16 mV, not
at their levels. cap_cmim is a subcircuit with 55 mohm in series with its
capacitor, so `.ic` set the tap, the uncharged capacitor behind the resistor
pulled it to 0 at the first step, and the ladder then recharged with a time
constant of about 50 ns (tap 8 was 144 mV low in conversion 1, 15 mV low in
conversion 4). With the initial condition on the capacitor's own node
(`xc1.1`), tap 8 starts at its level and reaches its periodic state by the
sixth conversion (scratch copy of the taps bench at tt, 16 conversions).

The same `.ic` sat in `ramp`, `linearity`, `track` and `boot`, on the same
ladder, so the first four or five conversions of the channel benches ran on
taps that were still recharging, among them the first bisection round of
transitions 1 to 4 (not simulated separately). All five benches
now set the capacitor nodes. The taps bench starts from rest, holds each input
for eight conversions and reads conversions 8 and 16 (tt: 0.36 % and 3.22 mV,
against 3.11 to 3.20 mV from the operating point at slow_cold and fast_hot
before). The ramp at tt still reads every code right (80.8 uW against 82.4).

The capacitor's node is named after the schematic's instance (`xc1`), so the
initial condition found no node in the extracted ladder, where Magic numbers
its devices, and ngspice ignored it. The five benches now include
`precharge.inc`, which holds each tap at its level through a 1 ohm switch for
the first 200 ps and then lets go. That charges the capacitor behind its 55
mohm whatever the netlist calls it. The taps bench at tt reads 0.355 % and
3.222 mV with it (schematic), as with the initial condition.

## Input stage with the swap on small nodes in the channel

The stage of the plan was built again: a pMOS series switch (XJP, XJM) joins
each line to its own cascode node, the sources' drains and the cascodes' drains
are swapped by pMOS switches, and the drivers give a new output, `detach`,
which opens the series switches through ph_rst and ph_hold. The line hold
closes only once `detach` is seen high and the lines are attached again only
once hold_p is seen off, so the hold current never reaches the comparator. The
straight half of the mux is on outside ph_intg and ph_lat. With it, the cascode
nodes keep their sources in whichever interval the lines are attached, so the
stage works with the first channel's timing and with the equal intervals, and
ph_trk no longer drives anything.

With the first channel's timing it converts in the channel: the ramp reads
every code right at tt, 14 codes wrong at slow_cold (see the next entry) and 5
at fast_hot (codes 4, 5, 6, 8 and 9 one high, against 4, 5 and 8 with the first
stage; `ramp`, schematic). The `comparator` bench at tt reads a residual of
+0.04 nA with right decisions, and its ten seeds at tt give 13.0 nA of offset
sigma against 39.0 nA with the first stage (schematic, 0.15 um diode switches).
One seed (-23.9 nA) reads -20 nA high, so its decision figure is 0. The earlier
build's failure (the same stored difference at every input) was not reproduced,
and its source is lost. In this build the lines are attached to their cascodes
from the end of the hold to the next reset, and a scratch deck of five paths at
slow_cold showed the lines and the cascode nodes at the same level (0.86 to
0.88 V) through the store.

The offset terms of the new stage are in `comparator_offset.md`. The cascode
term fell from 21 to 5 nA, but the sources (7 nA) and the drain mux (7 nA for
its four switches) now lead, because the cascode nodes and the cascode drains
still step at the crossing.

## Storage gates behind their sides at slow_cold

With the new stage the ramp at slow_cold read 14 codes wrong, most of them by
more than one code, against 11 with the first stage. In a scratch deck of five
paths on the `comparator` bench's phases and sinks at slow_cold, every
conversion primed by -20 nA, all five paths decided high, including the one at
-20 nA. At the decision the storage gate gr was still 12 mV behind its side,
and the two gates were 16 mV apart with the sides 6 mV apart, because the
0.15 um CMOS diode switches barely conduct at a storage level near 0.5 V at
1.08 V and -20 C. The same deck with the first stage had its gates within
1 mV, and its equalizer held the sides within 6 mV during the hold against
23 mV with the new stage. Why the new stage leaves the larger difference on
the gates in c0 to c2 is not settled.

With 0.5 um diode switches the deck decided -20 and +20 nA right with the
gates equal at the decision, and the ramp at slow_cold read 7 codes wrong, but
the ramp at tt read code 4 as 5. The diode switches are now 0.3 um each: the
ramp reads every code right at tt and 7 codes wrong at slow_cold (codes 1 to
5 and 8 low, code 6 one high; `ramp`, schematic). At fast_hot it still reads
5 codes wrong. With them the `comparator` bench at tt reads +0.04 nA with right
decisions, and `comparator_noise` reads 4.37 nA at tt, 3.95 nA at slow_cold and
5.05 nA at fast_hot (schematic). The ten seeds were not run again after this
change, and the offset terms of the scratch deck moved from 11.9 to 11.5 nA
with it (`comparator_offset.md`). The memory of the previous conversion is
smaller too: in the same scratch deck at tt, a conversion primed by -20 nA
has its threshold at -1.42 nA and one primed by +20 nA at +1.43 nA, against
-2.60 and +2.60 nA with the first stage.

## Comparator bench without an operating point at slow_cold

With the new input stage and the 0.3 um diode switches the `comparator` bench
finds no operating point at slow_cold (dynamic and true gmin stepping and
source stepping fail), so it gives no residual or decision figure there. The
bench at tt and at fast_hot reads +0.04 nA with right decisions. A scratch deck
of five paths at slow_cold also failed its operating point with 0.5 um diode
switches and solved with 0.15 um. The bench now starts from rest (uic, with
the same 10 ps maximum step), and its reset edge at 0.5 ns brings the control
block out of the unknown state. From rest it reads +0.04 nA at tt and
fast_hot, as from the operating point, and +0.68 nA at slow_cold, with right
decisions at all three (schematic).

## Equal intervals and the line hold in the channel (second attempt)

We built the timing of the plan into the control block: reset in c0 only, the
gates on their taps for c1 and c2 and on the held input for c3 and c4, and the
lines tied to vdda for the first half of c1 and of c3. For the rest of both
intervals the straight mux put each line on its cascode node, and the drivers
let the hold and the straight mux take over from each other only once the
other was seen off, because both change on the same clock edges. With the first input stage and
the unchanged array, the ramp read 8 codes wrong at tt (85.8 uW), 15 at
slow_cold (67.5 uW) and 6 at fast_hot (110.9 uW), against 0, 11 and 3 with the
first timing (all schematic). At tt and fast_hot every rising transition of a
circuit sits high and the falling ones low (codes 1 to 4 and 8 low at both,
codes 5 and 6 high at tt).

The array bench on ideal lines spread the crossings 0.44 LSB at tt and 1.11
LSB at slow_cold, against 0.46 and 1.43 with the first timing. At tt, measured
against the held value, the first crossing of every circuit (1 to 4 and 8)
sits 19 to 22 mV high, crossings 5 to 7 6 to 8 mV high, 9 to 11 4 mV, 12 15 mV
and 13 to 15 1 to 3 mV. A unit whose gate does not move carries less than the
half unit, which moves every rising crossing up and every falling one down by
the same amount, and the saturated current of a unit grows with its gate step
(at 1.0 V in `unit`, s12 stepped by 4 LSB carries 10% less than s8 stepped by
8 LSB). The second part sets crossings 9 to 11 against 12, and
no level of the half unit removes it. At slow_cold crossings 1 to 4 sit 37 to
59 mV high, the reset term of the bottom taps.

At slow_cold a scratch run of the channel with the lines floating in the
second half of c1 and in c2 (straight mux only from the middle of c3) read 11
codes wrong, against 15 with the lines on their cascodes, so the current of
the first interval reaching the comparator costs codes there. The same change
read 6 codes wrong at tt. In a scratch run
at tt the comparator storage entered tracking at the middle of c3 with 17 mV
more difference between its gates after a high decision than after a low one
(g1 path), because the equalizer gets only the first half of c3 now and its
pMOS has little drive at a storage level of 0.45 V. The `comparator` bench,
its line sinks moved to the new timing (taps from c1), reads a residual of
+5.56 nA at tt against +1.72 nA with the first timing, and right decisions. The
`drivers` bench keeps 403 ps from track to input and 226 ps from storage to
cross at tt with the two interlocks (schematic). The `startup` bench reads
codes 2 and 10 one low at tt (2 errors, against none with the first timing).

The scratch runs at slow_cold take the tt deck with the kit's ss, wcs and
-20 C sections and 1.08 V put in by hand. With the new timing that copy
read 16 codes wrong where `signoff sim` read 15, so its counts are good to
about one code. In it, each hold release (middle of c1 and of c3) lets the
line charge from vdda down to the cascode level through the cascodes, 1.3 to
1.6 uA against a source current of 0.75 uA in the g1 path, and the storage
nodes rise by about 0.1 V. The latch of conversion 9 had only split its sides
to 0.28 and 0.65 V by the middle of c6.

The channel keeps the first timing (reset through c1, lines at vdda through
the first interval), because it reads more codes wrong at every corner with the
new one. These runs used the first input stage and the benches before the tap
capacitors were charged at the start; the timing was not tried with the new
input stage. The equal intervals and the line hold stay in `signoff/pending`.

## Half unit weaker, equalizer wider, reset later (channel attempts)

Scratch copies of the ramp with the new timing (schematic), codes wrong:

| change | tt | slow_cold | fast_hot |
|---|---|---|---|
| none | 8 | 15 | 6 |
| half units step from tap 8 to the top | 6 | not run | not run |
| half units step from tap 12 to the top | 2 | 15 | 10 |
| as above, reset released 0.7 ns later | 2 | not run | not run |
| equalizer XEQ 4 um instead of 1 um | 9 | not run | 8 |
| lines float from the middle of c1 to the end of c2 | 6 | 11 | 6 |
| M1 1.0/0.13 um a slice | not run | 14 | not run |

Stepping the half unit 4 LSB instead of 16 lowers its current, which moved the
rising transitions down and the falling ones up at tt as intended, but it
overshot at fast_hot, where the step dependence of the unit is twice that of
tt (`unit`, half ratio 9.1% at fast_hot against 4.8% at tt). A wider equalizer
loads the storage nodes and made the decisions erratic. Releasing reset 1 ns
later moved every crossing of the array bench down by 4.5 mV at tt and left
the spread at 0.44 LSB. None of these is in the design.

## Wider M1 against the step dependence

In scratch copies of the array bench at tt, M1 of 1.0/0.13 um a slice (W/L 7.7
at about the same gate area) spread the crossings 0.36 LSB and M1 of 2.0/0.13
um 0.58 LSB, against 0.44 with 0.5/0.25 um. In the unit bench the narrower
choice took the half ratio from 4.8 to 3.2% and the 4-LSB step from 10.1 to
7.4% below the 8-LSB step. That is far less than the fourfold drive would give
if the step dependence came only from the strong-inversion start after the
step, so the cause is not settled. M1 stays at 0.5/0.25 um.

## Unit bench operating point at slow_cold

With the equal intervals the `unit` bench found no operating point at
slow_cold ('timestep too small' after gmin and source stepping). Started from
rest like the array bench, it read the half ratio at tt as 4.785% against
4.786% from the operating point, and the tap 2 row 0.205% both ways (scratch
copies of the bench with that timing). With the first timing the bench keeps
its operating point.

## Equal intervals with the new input stage

With the new input stage in the channel, the timing of the equal intervals and
the line hold (control block of the second attempt, drivers with `detach`)
read 8 codes wrong at tt (85.7 uW), 14 at slow_cold and 6 at fast_hot, against
0, 7 and 5 with the first timing (`ramp`, schematic, tap capacitors charged at
the start). At tt codes 1 to 4 and 8 to 11 read one low, close to the
pattern of the second attempt, so the crossings set by a unit whose gate does
not move still sit high in the first circuit of each fold. This is the third
attempt at the equal intervals in the channel (after the first channel and the
second attempt above). The channel keeps the first timing; what the equal
intervals need first is a unit whose saturated current does not depend on its
gate step (`unit`, half ratio 4.8 % at tt with this timing).

## Comparator noise at fast_hot

`comparator_noise` read 4.37 nA at tt, 3.95 nA at slow_cold and 5.05 nA at
fast_hot against 5 nA (schematic). In a scratch copy of the bench at fast_hot
we saved the spectrum of every noise generator and integrated each over the
bench's band of 10 MHz to 100 GHz. The per-device totals that ngspice prints in
its integrated plot cannot be used here: for the nearly flat spectra of the
switches they come out larger than the whole (6.1 mV for XSLN against 1.42 mV
in all), while our integration of the same spectra adds up to the total within
0.2%. The shares of the output noise power at fast_hot are:

| devices | share | main generator |
|---|---|---|
| diode switches, nMOS (XSLN, XSRN) | 57.8% | channel noise |
| storage devices (XML, XMR) | 19.4% | induced gate noise 12.4%, channel 5.6% |
| sources (XBL, XBR) | 13.2% | channel noise |
| cascodes (XKP, XKM) | 5.2% | channel noise |
| straight drain mux (XSDL, XSDR) | 2.4% | channel noise |
| all others | 2.0% | |

72% of the power lies above 1 GHz, which is the band of the nMOS switch's
resistance on the storage gate. The switch term is a kT/C sampled on the gate,
so it does not depend on the switch's size, and a wider switch would only push
part of it above the bench's 100 GHz. Every term is a gate voltage that the
bench refers to the input through the storage gm, so a lower gm lowers the
switch term in proportion, and the storage and source terms by roughly its
root. Larger cross-coupled capacitors are a weak lever (4.57 nA at fast_hot
with 3.5 um sides, twice the area), which suggests that most of the switch
term sits on the gate capacitance itself.

Besides the bench rows we read two figures in a scratch copy of the
`comparator` bench with four more paths: the threshold after a conversion at
-20 nA and after one at +20 nA (the memory, read from the side difference 6 ns
after the crossing as in `comparator_offset.md`), and the side difference per nA of line difference
9 ns after the crossing, 1 ns before the latch strobe (the regeneration). The
table gives the noise estimate (`comparator_noise`), the settling figure of the
`comparator` bench and these two, at tt, slow_cold and fast_hot, all
schematic. The
`comparator` bench reads right decisions in every case below where it was run,
with a residual of +0.04 nA at the three corners (+0.68 nA at slow_cold before).

| build | noise (nA) | settling (%) | memory (nA) | regeneration (mV/nA) |
|---|---|---|---|---|
| storage 0.15/1.5 um, caps 2.5 um (committed) | 4.37, 3.95, 5.05 | 5.0, 9.7, 3.2 | 1.37, 1.72, 0.04 | 65, 40, 73 |
| caps 3.5 um | 4.01, 3.76, 4.57 | not run | 12.5 at tt | 16 at tt |
| 1: storage 0.15/2 um | 3.75, 3.60, 4.29 | 7.3, 14.3, 4.9 | 0.59, 0.96, 0.00 | 23, 16, 20 |
| 2: storage 0.15/1.75 um | 4.03, 3.75, 4.63 | not run | 0.99, 2.51, 0.01 | 37, 25, 35 |
| 3: storage 0.15/2 um, caps 2.2 um | 3.91, 3.68, 4.50 | 7.3, 14.1, 4.9 | 0.16, 1.55, 0.00 | 21, 16, 18 |

The larger capacitors slow the differential settling of the tracking state, so
the memory grows almost tenfold, and they were not taken further. Attempt 1 met
the noise row with 14% to spare, and the ramp read every code right at tt
(83.0 uW), but 8 codes wrong at slow_cold (codes 1 to 6, 8 and 12) against 6
for the committed build, run again for the comparison (codes 1 to 5 and 8). Its gate is a
third larger and its gm 11% lower, so the storage settles more slowly
(settling figure) and the regeneration 1 ns before the strobe is a third of
what it was. Attempt 2 keeps more of the regeneration, but its memory at
slow_cold is half as large again, so it got no channel run. Attempt 3 takes
back some of the differential capacitance of attempt 1 and keeps its memory
below the committed one at every corner. The ramp read every code right at tt
and 5 codes wrong at fast_hot (codes 4, 5, 6, 8 and 9 one high, as committed),
but 7 at slow_cold (code 12 low in addition to the committed six).

Every attempt met the noise row, but attempts 1 and 3 added codes wrong at
slow_cold and attempt 2 made the memory worse there, so the committed
comparator stays as it was and the row stays open. The longer storage devices
settle and regenerate more slowly at the low storage current of slow_cold,
which is the likely cause of the extra codes, although we did not show it. A
lower gm at fast_hot alone, from a storage current that rises less across the
corners, is the next thing to try.

## Half-cycle phase paths at 400 MHz

At 2.5 ns the routed control block misses setup by 0.130 ns at the slow corner
(`flow` bench, 400 MHz run, see `doc/logic.md`). The failing paths start at the
flop that changes on the falling edge in c3 (mid_c3) and end at ph_trk and
ph_hold: 0.30 ns of clock tree, 0.28 ns of flop, one gate and the output
buffer reach the port 0.88 ns after the falling edge, against the 0.75 ns that
half a period leaves after the 20% output budget. At 200 MHz the same path has
0.59 ns to spare.

This stays open. It is printed for the 50 MS/s stretch only and gates nothing.
Both phases change on one edge and back on the other, so they need the gate.
The drivers hold no register, and what they need is a bounded delay from the
clock edge to each phase rather than the 20% budget that the SDC gives every
output, so a budget of their own is the next thing to try.

## Missing code that the linearity bench did not report

At tt with the extracted array and ladder, code 8 was read in no conversion of
a code-density run (96 held levels a sixth of an LSB apart, one conversion
each), while the linearity bench reported no missing code. The ha circuit
(transition 9) crosses about 10 mV below g3 (transition 8), so between the two
the channel reads 6 and above both it reads 9. Once ha has flipped, the
searches for "code 8 or above" and "code 9 or above" both follow g3, and they
put t8 and t9 2.3 mV apart with code 8 between them. The measurement then took
missing codes from the widths between bisected levels and found none.

The bench now converts once at the middle of every bisected code, first
ascending from below the range and then descending from above it (see the next
section), and `missing_codes` counts each code from 1 to 14 that does not read
itself in both directions. The new deck at tt (`signoff sim`, extracted array
and ladder, nominal devices) reads the middle of code 8 (742.2 mV) as 9 coming
from below and as 6 coming from above, so it reports one missing code. The
channel's fault stays open.

## Linearity bench: sweep, bisection and code pass

The bench logic (`benches/linearity_logic.sv`) gives every conversion its input
as a 17-bit word in units of 10 uV, so that the code middles are whole numbers.
Conversions run back to back, and the code of each one comes back two
conversions later, so the 15 transitions are interleaved.

| conversions | input |
|---|---|
| 0 | 0.38125 V, warm-up |
| 1 to 18 | sweep over the nominal code middles 0.4 + (k + 0.5) * 37.5 mV, k = -1 to 16 |
| 19 to 78 | four rounds of 15, the middle of each transition's bracket |
| 79 to 108 | 0.38125 V, the 14 bisected code middles ascending, 1.01875 V, the 14 middles descending |

The bracket of transition k runs from the lowest sweep point that reads k or
above down to the point below it, so a non-monotonic channel gets the bracket
in which its code first reaches k. A transition that is at k already at the
lowest point, or never reaches it, has no bracket, and the measurement refuses
the record. This replaces the fixed window of tap k plus or minus 4.4 LSB,
whose edges left transitions 1 to 7 without a figure at slow_cold. Four rounds
leave a bracket of 3750/16 units (2.34 mV, 0.0625 LSB), and each level is the
middle of its final bracket. The deck reads every code from the control block's
register half a cycle after it loads, and reads each final estimate from a
second word that the logic plays for one frame as soon as the last round of
that transition is judged. There is no readout at the end, so the run is 110
frames (4.41 us) against 123 frames and 15 readout cycles (5.00 us) before.
Five rounds would have taken 125 frames.

`scripts/measure.py` checks that every level lies in the bracket that the
sweep codes give it, on the grid of final middles, so a record whose rounds or
timing do not match the logic fails. The tests run the logic in Icarus around
an ideal channel with one comparator a transition and Gray bits by parity
(`tests/cases/linearity_logic_tb.sv`), which reproduces the pocket of code 8
above. They also run the deck itself in ngspice with that channel in place of
the transistors and require the same record as Icarus.

The new deck at tt (extracted array and ladder, nominal devices) gave
1.456 LSB of DNL, 1.342 LSB of INL and one missing code in 1,027 s of analysis,
with the machine carrying other runs. The last CI run at tt (commit 571313e)
gave 1.46 and 1.33 LSB. Read from the transition plot of that run, every
transition agrees within the 0.03 LSB that the plot resolves, and t8 and t9
(741.28 and 743.58 mV in the run of the same channel at commit 3c21395) moved
by -0.27 and -0.23 mV.

| transition | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| level (mV) | 462.10 | 492.57 | 525.38 | 576.94 | 588.67 | 635.54 | 694.13 | 741.01 | 743.35 | 771.48 | 792.57 | 886.32 | 919.13 | 949.60 | 996.48 |
| less its tap (LSB) | 0.66 | 0.47 | 0.34 | 0.72 | 0.03 | 0.28 | 0.84 | 1.09 | 0.16 | -0.09 | -0.53 | 0.97 | 0.84 | 0.66 | 0.91 |

The sweep read 0, 0, 0, 2, 3, 3, 5, 6, 6, 7, 9, 11, 11, 11, 12, 13, 14, 15 at
its 18 points. In the code pass every middle read its own code except code 8
(9 ascending, 6 descending).

At slow_cold the sweep bracketed every transition in the scratch runs of the
next section but one (six rounds, no code pass), where the fixed window had
left transitions 1 to 7 without a figure. Transition 1 lies 90.5 mV above its
tap there, beyond the old window's 82 mV.

## Agreement bench

`scripts/agreement.py` is a command bench at tt. It writes `benches/agreement.sp`
into its run folder with the paths of the sign-off header, the cells and the
channel top filled in, compiles the linearity logic without the code pass, and
runs the transistor channel in ngspice. Meanwhile it runs
`scripts/model_params.py` into the same run folder and bisects `rubato_model`
in Icarus with the same logic module, clocked and reset as in the deck
(`benches/agreement_model_tb.sv`), and with the record printed at the deck's
instants (`benches/bisection_record.sv`). It prints the worst distance of the
model's levels from the transistors' as `transition_error_lsb`, and both sets
of levels. Both records go through the checks of the linearity measurement, so
an unbracketed transition on either side fails the bench.

Both sides bisect the same brackets, so their levels lie on the same grid of
final middles, and the difference that the bench reports is within one final
bracket of the true difference. With the deck's four rounds that is 0.0625 LSB
of the row's 0.25 LSB. Three rounds would leave 0.125 LSB, half of the row, so
the bench keeps four. The transistor run is 81 frames against the linearity
run's 110. Its levels equal those of the linearity run, as they must, since the
two decks are the same up to the end of the last round.

The first run with the model's own parameters (`signoff sim`, tt, extracted
array and ladder, the model and `scripts/model_params.py` as first committed
with its parameter benches) took 11.5 minutes. The transistor run took 692 s of
analysis, and the parameter benches (units, residual and noise) ran beside it
in 3.7 minutes, with 1 s for the model's bisection. The model sits below the
transistors at 14 of 15 transitions, by 4.7 to 49.2 mV, and the bench reports
1.31 LSB at transition 1 against the row's 0.25 LSB. The row stays open.

| transition | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| model of the first run less transistors (mV) | -49.22 | -30.47 | -30.46 | -35.15 | -11.73 | -21.10 | -35.15 | -37.50 | -16.41 | -7.04 | +4.69 | -32.81 | -23.44 | -16.41 | -21.10 |
| model of the next version less transistors (mV) | -30.47 | -21.09 | -28.12 | -35.15 | -21.10 | -21.10 | -39.84 | -30.47 | -16.41 | -7.04 | +4.69 | -32.81 | -23.44 | -21.09 | -21.10 |

The next version of the model and its parameter script (unit fit held to the
source voltage too) was compared with the same transistor record, its
parameters made by `scripts/model_params.py` on the header and cells of that
bench run (3.8 minutes) and the model bisected by the bench's own function.
It gives 1.06 LSB, at transition 7.

## Maximum step of the channel benches

The channel benches run with a 100 ps maximum step, because 200 ps moved
transition 2 by 13 mV (see Run time of the linearity bench). At tt the
linearity deck of commit 3c21395 (eight rounds in the fixed window, extracted
array and ladder, nominal devices) was run with 50 ps: no transition moved by
more than one bisection step (0.64 mV), and the analysis took 1,419 s against
1,189 s at 100 ps.

At slow_cold, where the edges are slowest, we ran scratch copies of the new
deck with six rounds (0.59 mV final bracket) and no code pass, at 100 ps and at
50 ps side by side and then at 25 ps (`signoff sim` at slow_cold, extracted
array and ladder, nominal devices). The table gives the levels at 100 ps and
the moves against them in mV.

| maximum step | analysis (s) | t01 | t02 | t03 | t04 | t05 | t06 | t07 | t08 | t09 | t10 | t11 | t12 | t13 | t14 | t15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 100 ps | 1,050 | 528.02 | 581.33 | 643.45 | 657.51 | 707.31 | 730.16 | 778.80 | 781.14 | 778.80 | 781.72 | 830.36 | 903.60 | 938.76 | 964.54 | 1003.21 |
| 50 ps | 1,190 | +0.00 | +0.00 | +1.17 | +0.00 | -0.59 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | -0.58 |
| 25 ps | 1,498 | +0.58 | +0.59 | +1.76 | +0.00 | -0.59 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.59 | -0.58 | +0.00 | -0.58 | -0.58 |

Transition 3 climbs with every halving of the step (643.45, 644.62 and
645.21 mV), by 1.17 and then 0.59 mV, so at slow_cold the 100 ps step is not
converged to the 1 mV that a solver setting may move a transition. From 50 to
25 ps no transition moved by more than one final bracket (0.59 mV), so 50 ps is
converged there, at 13% more analysis than 100 ps in the side-by-side runs (the
25 ps run shared the machine with other runs). The sweep point at 643.75 mV
read 3 at 100 ps and 2 at 50 and 25 ps, so transition 3 lies within 1.5 mV of
it at every step. The DNL and INL at slow_cold moved by less than 0.03 LSB
(1.16 and 1.53 LSB at 100 ps). The linearity deck therefore takes 50 ps below 1.1 V, which in
the sign-off corners is slow_cold alone, and keeps 100 ps at tt and fast_hot.
That costs the eleven slow_cold runs of CI (nominal and ten seeds) about 13% of
their analysis each. The ramp and start-up decks keep 100 ps at every corner;
they were not run at 50 ps.

## Linearity at 50 MS/s with the sweep

The new linearity deck at tt with tclk = 2.5 ns (stretch row, extracted array
and ladder, nominal devices, 939 s of analysis) refuses its record, because the
channel never reads above 12. The sweep read 0 up to 0.60625 V, then 7, 7, 7,
7, 6, 11, 11, 11, 11, 12 and 12, so transitions 13 to 15 have no bracket, and
transitions 1 to 7 crowd between 0.607 and 0.643 V. The old deck ended
transitions 1 to 4 and 8 on its window's edge at this clock. The channel does
not convert at 50 MS/s, and the stretch row stays without a figure.

## Channel model fit

The first fits of the unit used the EKV current with a constant slope factor
and no drain term, fitted to the current of s8 and s4 in the extracted array
(`model/benches/units.sp`, tt). They missed the simulated curves by 12 to 16%
rms, and n ran to its lower bound of 1. Units stepped down by 25 mV lost
current faster than any n allowed, because the drawn M1 (L 0.25 um) sees its
barrier lowered as the source rises towards the line. With a barrier-lowering
term in the pinch-off voltage and the drain step at the hold release, the miss
fell to 4%, but Vt0 then traded against Ispec freely: at fast_hot the fit gave
Vt0 = 0 V (and -0.34 V with a wider bound) with the same error, a unit that
would sit in strong inversion at the decision. We now fit the source voltage
too, at the same times as the current. That pins the static law where the unit
actually sits: Vt0 reads 0.47, 0.36 and 0.26 V at slow_cold, tt and fast_hot,
n 1.08, the half unit's Ispec and C come out half the full unit's, and the
source is matched within 1.6 to 3.7 mV rms at a current miss of 4.8 to 7.2%.
The model still makes the strong-inversion start stronger than the drawn unit
(`doc/model.md`, Model against the unit), because the EKV current has no
mobility reduction at high overdrive. That stays open.

## Comparator residual in the parameter bench

The `comparator` bench takes 287 s of CPU at tt (17 conversions, 13 rounds),
more than the parameter bench may spend on every part together. The model's
own deck (`model/benches/residual.sp`) bisects two paths side by side in nine
rounds over a window of 41 nA (0.16 nA resolution), one of them with 2 fF more
on its minus line, and takes 169 to 175 s. It reads -0.08, -0.88 and -0.08 nA
at tt, slow_cold and fast_hot, where the `comparator` bench read +0.04 nA at
tt, and 9.9, 14.3 and 10.2 nA of threshold per fF of pair difference.

## SNDR of a stuck converter

With the planted half-unit fault the model reads code 0 for every sample, and
the first SNDR script refused the record for having no tone. The bench then
gave no figure, and a fault that crashes its bench is not caught. A record that
is whole but has no tone at the input's bin is now reported at a floor of
-99 dB with a note, and a garbled or cut record still fails.

## SNDR of the model at fast_hot

The model bench (commit 2fed02d) gives 23.95 dB at tt, 23.43 dB at
slow_cold and 22.45 dB at fast_hot against 23 dB, so the row stays open at
fast_hot. Seeds 2 to 4 of the noise give 22.53, 22.38 and 22.36 dB. Taking
terms out of the fast_hot parameters, one run each (model, seed 1):

| fast_hot parameters | SNDR (dB) |
|---|---|
| as fitted | 22.45 |
| no comparator noise | 23.09 |
| no noise, residual or line-load terms | 21.57 |
| also an ideal track-and-hold | 20.99 |

The units alone set the figure: the model spreads the crossings of the array
set-up 1.26 LSB at fast_hot (0.99 LSB extracted), and the comparator noise
estimate (5.05 nA) costs another 0.6 dB. The line-load terms and the
track-and-hold's gain partly offset the units' errors. The first fit without
the source voltage (commit b046074) gave 24.33, 23.38 and 23.34 dB at tt,
slow_cold and fast_hot, but on Vt0 = 0 V at fast_hot, so it was not kept. The model is a measurement of the channel here, so no change to it can
mend the row; it needs the repairs of the unit's step dependence that the
array rows already wait for.

## Planted half-unit fault against a missed row

The half unit with the full capacitance is aimed at the `sndr` row, the only
row that the model's figure feeds. In the CI run of ac3a2db the fault took the
model's SNDR to its -99 dB floor at all three corners, but signoff counted no
catch, because the row already fails at fast_hot without the fault (22.45 dB
against 23) and a fault must turn a passing item into a failing one. The fault
stays in, listed in `signoff/pending` until the `sndr` row is met at every
corner. It is not aimed at another row, since no other row reads the model, and
the design is not changed for it.
