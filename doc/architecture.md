# RUBATO channel plan

This is the plan of the channel as it is being rebuilt after the first
transistor-level channel. The first channel is described in `datasheet.md`;
what changes here is the timing, the way the folding lines are held, the
place of the swap mux, the unit's first interval and the half unit's step.
The rest of the channel stays as built. Of these changes, the channel now has
the repaired track-and-hold, the equal input switch of the units and the input
stage with the swap on small nodes; the stiffer ladder, the equal intervals and
the line hold were built and measured at block level but are not in the
channel yet (see `design_notes.md`).

## What stays

The channel converts 0.400 to 1.000 V (LSB 37.5 mV) at 25 MS/s from a 200 MHz
clock, eight cycles (c0 to c7) a conversion, on sg13_lv devices at 1.08 to
1.32 V and -20 to 85 C. vrefh = 1.000 V and vrefl = 0.400 V come from the bench.

- A bootstrapped track-and-hold (8 um nMOS, 3 pF) tracks from c7 to the end of c2
  and holds through c6.
- A 16-segment rppd ladder (20 uA) with a 1 pF cap_cmim on every tap gives taps
  1 to 15.
- The sigma array has 15 full units and 5 half units on ten lines. A full unit
  is two identical half slices at its source node (M1 0.5/0.25 um and a 25 fF
  cap_cmim each, a reset device each), with a CMOS tap switch M2 and a CMOS input
  switch M3 on its gate. A half unit is one slice.
- The LSB is split into two circuits, ha and hb, 4 LSB apart, and g0 = ha xor hb
  in the control block. There are no edge units, so inputs beyond the range
  read 0 and 15.

| circuit | + line | - line | crossings |
|---|---|---|---|
| g3 | s8 | half | 8 |
| g2 | s4 | s12, half | 4, 12 |
| g1 | s2, s10 | s6, s14, half | 2, 6, 10, 14 |
| ha | s1, s9 | s5, s13, half | 1, 5, 9, 13 |
| hb | s3, s11 | s7, s15, half | 3, 7, 11, 15 |

- Each circuit has an input stage (folded cascode, 1 uA pMOS sources), an
  integrating cross-coupled comparator with current-domain double sampling
  (diode-connected nMOS storage devices, 10 fF cross-coupling capacitors), and
  a strobed latch. The control block is `rtl/rubato_ctrl.sv`; `rubato_drivers`
  buffers its phases.

## Unit equation

With its gate at V(t) and its source integrating on C, a subthreshold unit
obeys d(exp(Vs/Vt))/dt = (I0/(C Vt)) exp(V(t)/(n Vt)). With the source reset to
Vs0 at the start of the first interval, the gate at the tap Vk for Δt1 and at the
held input Vin for Δt2, the current at the decision is

    I = (C Vt) exp(Vin/(n Vt)) / (exp(Vk/(n Vt)) Δt1 + exp(Vin/(n Vt)) Δt2 + M),
    M = (C Vt / I0) exp(Vs0/Vt).

With Δt1 = Δt2 = Δt and M small this is (C Vt/Δt) σ((Vin - Vk)/(n Vt)), which
crosses half of its saturated value exactly at Vin = Vk. A half unit (C/2),
saturated, carries C Vt/(2 Δt), so every crossing sits on its tap. The reset
term M moves transition k up by about n Vt · M/(exp(Vk/(n Vt)) Δt), which
matters only at the bottom taps and at slow_cold.

## Changes

### 1. Equal intervals

ph_rst is asserted in c0 only. The first interval (gate on the tap, source
integrating) is c1 and c2, the second (gate on the held input) is c3 and c4, and
the comparator stores the folded currents from the middle of c3 to the end of
c4, so Δt1 = Δt2 = 10 ns and the decision is at the start of c5.

| phase | asserted | purpose |
|---|---|---|
| ph_track | c7 to c2 | track-and-hold follows vin; it opens before ph_sel rises |
| ph_rst | c0 | unit sources to vssa; the lines are released |
| ph_hold | first half of c1, first half of c3 | lines tied to vdda, open from their cascodes |
| ph_sel | c3 to c6 | gates move from taps to the held input |
| ph_trk | middle of c3 to c4 | swap straight, comparator storage devices track |
| ph_intg | c5 to c6 | swap crossed, regeneration |
| ph_lat | c7 | latch strobe; the code is registered at the end of c7 |

### 2. The same drain history in both intervals

The first channel tied each line to vdda from the start of its one-cycle first
interval to the middle of c3, so a unit integrated its tap with its drain at
vdda and the input with its drain at the cascode node for most of the interval.
This drain step moved tap 15 by 14 mV at tt and 24 mV at fast_hot.

A clamp that holds the lines at the cascode's level cannot be built from an
nMOS follower: with its gate at vdda it leaves the line 0.1 to 0.2 V below that
level (review R4-1), and a buffered replica has to deliver about 1 pC a
conversion in well under a nanosecond. Instead the lines are tied to vdda for
the first half of each interval (ph_hold in the first half of c1 and of c3) and
sit on their own cascode nodes for the rest. The gate is constant within each
interval, so the unit integrates exp(Vg/(n Vt)) weighted by the same drain
history in both intervals, and the drain dependence cancels like the threshold
does. The reset discharge of the sources (c1) and the charge of the gate step
(c3) still come from vdda. A pMOS series switch opens each line from its
cascode node while the line is held, so the hold current never reaches the
comparator.

### 3. Reset memory

With Δt1 = 10 ns the reset term at tap 1 is about half of the 12 mV measured
with 5 ns at slow_cold. The rest is taken down by raising I0/C of the unit: M1
goes to a larger W/L at the same or smaller gate area if the kit's devices
allow, and its size is chosen by measurement of the unit offset spread (below)
and of the tap kick, which grows with the gate area. The unit capacitor stays at
50 fF unless the comparator needs more signal (change 5).

### 4. Unit systematics at every crossing

A saturated unit's current grows 4 to 5% with the size of its gate step, while
ideal sigmoids give 0.1%, and a unit whose gate does not move (the unit that
sets each crossing) carries about 7% less than half of a saturated unit at tt
(review R4-2). These errors differ from circuit to circuit and give up to
0.4 LSB of DNL at nominal devices. The array is therefore judged as a whole: a
bench sweeps the held input over the range with ideal lines and finds each of
the 15 crossings from the line currents at the decision. The M1 size, the half
unit's gate levels and, if needed, edge units are chosen so that the crossings
sit within 0.1 LSB of a straight line at every corner.

### 5. Swap mux on small nodes

The first channel swapped the lines between the two cascode nodes, so at the
crossing each 15 fF line jumped by the cascodes' threshold difference, which
gave about 4.7 nA of comparator offset per mV of cascode mismatch. Now each
line stays on its own cascode. The mux swaps two pairs of small nodes: the
drains of the two pMOS sources between the two cascode nodes, and the drains of
the two cascodes between the two comparator sides. Straight, side L receives
I_BL - I_L and side R receives I_BR - I_R. Crossed, side L receives
I_BL - I_R and side R receives I_BR - I_L. Each side changes by I_L - I_R
between straight and crossed, so the difference of the two sides changes by
2 (I_L - I_R), and the mismatch of the sources and of the cascodes cancels. Only the source drains (a few fF) move at the crossing,
by the difference between the cascode nodes.

As built, a pMOS series switch joins each line to its own cascode node. The
drivers open it (`detach` high) through ph_rst and ph_hold, so neither the
reset discharge nor the hold current reaches the comparator, and they close
the line hold only once the lines are detached. The straight half of the mux
is on outside ph_intg and ph_lat, so the cascode nodes keep their sources in
every interval in which the lines are attached. This works with the first
channel's timing and with the equal intervals alike, and ph_trk drives
nothing. The remaining terms are the sources (their current difference still
moves the cascode nodes and lines at the crossing) and the drain mux (the
drain of each cascode moves by the difference of two switch drops); see
`comparator_offset.md`.

The storage pair adds about 7.5 nA of offset sigma in the first channel, which
is not cancelled because its stored current lags the decaying line currents.
Its time constant and current are chosen again by measurement against the
noise budget, and the unit capacitor may be raised if the signal (about 1 nA
per mV of input at C = 50 fF) is too small.

### 6. Track-and-hold

At fast_hot the bootstrap capacitor's bottom plate fell to -0.44 V at the
start of every track and several devices saw up to 1.74 V. The bootstrap is
repaired so that no device sees more than the corner's supply across any two
terminals and no junction is forward-biased at any corner. A start-up bench
powers the whole channel up from rest with its supplies ramping and reads the
first conversions after reset.

## Budgets

Offset sigma of one transition, against 6 mV: comparator residual 2 mV
(2 nA at about 1 nA per mV), unit capacitor mismatch 1 mV, M1 threshold through
the reset term 1 mV, switches, track-and-hold and ladder 2 mV.

Systematic errors at nominal devices: the unit offset at taps 1, 8 and 15
must agree within 0.1 LSB at every corner (the reset term and the drain
dependence included), and twice a half unit must match a full unit within 2%.

Power at tt is about 75 uW in the first channel; the clamp takes only the charge
that the lines and sources need, about 1 pC a conversion (25 uA from vdda).

## Verification

Block benches take their phases from the control block through `benches/ctrl.inc`
and the drivers, so they run the channel's timing. The channel benches feed
vrefh and vrefl through 100 ohm, which is what a reference buffer of 1.5 ohm
shared by 64 columns whose kicks coincide looks like to one column. The
linearity input moves in c7.

| bench | shows |
|---|---|
| `unit` | half ratio at the array's steps, units against ideal gate steps |
| `offset` | unit offset at taps 1, 8 and 15, spread under 0.1 LSB |
| `taps` | tap error over the first interval |
| `comparator` | residual and offset sigma by a bisection whose window cannot clip, decisions, settling |
| `comparator_noise` | noise estimate in the tracking state |
| `track` | sampled error, peak terminal voltage of the bootstrap at fast_hot |
| `ramp`, `linearity` | function, DNL, INL, offset sigma |
| `startup` | power-up from rest |
