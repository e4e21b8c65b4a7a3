# Design notes

Each entry is a failure met while building the first channel, what caused it and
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

## Transitions high at tt with equal intervals

With two cycles on the taps and two on the input, the ramp at tt read most code
centres one code low (15 errors) once the hold was fixed, which put the
transitions 0.3 to 0.6 LSB high. Holding the lines at 0.93 V instead of vdda
(scratch copy of the channel) moved them by less than 0.1 LSB, and ideal taps
did not move them at all. At the unit level (array alone, ideal hold and taps),
a unit whose gate does not move carries 11% less than a half unit at the
decision with equal intervals and 4% more with a 7.5 ns first interval. Reset now
holds through c1, so the first interval is one cycle, and the ramp at tt reads
every code right. The review of this timing traces the slow_cold failure to the
same choice, so it is an open item, not a fix.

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
the ladder taps set by .ic, and reset runs for the first conversion.

## Bisection stepped twice a conversion

When reset grew to two cycles, the bisection logic of the linearity bench,
which stepped on every clock edge that saw ph_rst, stepped twice a conversion
and played one level for all 15 estimates. The measurement refused the record
(the last transition below the first). The logic now steps on the first edge of
ph_rst only.
