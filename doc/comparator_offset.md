# Comparator offset terms

The offset of one comparator path (input stage, comparator and latch) is the
line difference at which its decision flips. Its budget is 1.5 nA of sigma at
tt, against a signal of about 1 nA per mV of input at C = 50 fF. This page
lists where the offset comes from, device group by device group, so that a
change to the path can be judged before a ten-seed run.

## Method

The figures come from a scratch deck built from the `comparator` bench, not
from a bench of the sign-off set. We shift the threshold of one device by one
sigma of its own (the kit's
delvto mismatch, 3.9 mV um for nMOS and 2.2 mV um for pMOS, over the root of
the gate area) with a source in series with its gate, and read how far the
path's threshold moves. Each path runs on the control block's phases and the
line sinks of the `comparator` bench, and its conversion is primed by one at
-20 nA, so the memory of the previous conversion is the same in every case.

The threshold is read without a search. After the crossing, the difference of
the comparator sides grows with the line difference, linearly until it
reaches a few tens of mV. Two paths at +2 and -2 nA give the slope, and a
shifted path's side difference, taken 6 ns after the crossing, converts to nA
of threshold. At that time the +2 and -2 nA paths are symmetric about the
nominal one within 2 %, and the figures of the first input stage agree with
those found by bisection (design notes, "Cascode mismatch leads the
comparator offset") within 0.4 nA. Twenty paths, each with its own drivers
and bias for every five, run in one transient of 80 ns, about four minutes at
tt.

A pair's term counts both of its devices, drawn independently, so it is the
root of two times the change for one device. The total is the root sum of
squares over all groups and leaves out the mobility, size and capacitor
mismatch.

## Terms at tt

All figures are schematic, tt, with the deck built from the `comparator`
bench as run (threshold of the nominal path, primed by -20 nA: -2.64 nA for
the first stage, -1.42 nA for the stage with the swap on small nodes).

First input stage (lines swapped between the cascode nodes):

| group | devices | sigma (mV) | change for one device (nA) | pair term (nA) |
|---|---|---|---|---|
| cascode | XKL, XKR | 3.1 | +15.0 | 21.3 |
| storage | XML, XMR | 8.2 | -3.9 | 5.6 |
| source | XBL, XBR | 1.6 | -2.4 | 3.4 |
| crossed mux | XCPR, XCML | 8.6 | +0.7 | 1.0 |
| straight mux | XSPL, XSMR | 8.6 | -0.4 | 0.6 |
| diode switch, nMOS | XSLN, XSRN | 27.9 | +0.4 | 0.6 |
| equalizer | XEQ (one device) | 6.1 | -0.5 | 0.5 |
| line hold | XHP, XHM | 6.1 | -0.3 | 0.4 |
| diode switch, pMOS | XSLP, XSRP | 15.8 | +0.03 | 0.04 |
| latch input | XIL, XIR | 15.3 | below 0.01 | below 0.01 |
| total | | | | 22.3 |

Swap on small nodes (each line on its own cascode), with the 0.3 um diode
switches of the comparator:

| group | devices | sigma (mV) | change for one device (nA) | pair term (nA) |
|---|---|---|---|---|
| source | XBL, XBR | 1.6 | -4.8 | 6.8 |
| straight drain mux | XSDL, XSDR | 6.1 | +3.6 | 5.1 |
| crossed drain mux | XCDL, XCDR | 6.1 | +3.6 | 5.1 |
| cascode | XKP, XKM | 3.1 | -3.2 | 4.6 |
| storage | XML, XMR | 8.2 | -2.4 | 3.4 |
| straight source mux | XSSL, XSSR | 11.1 | -0.6 | 0.8 |
| equalizer | XEQ (one device) | 6.1 | -0.27 | 0.27 |
| crossed source mux | XCSL, XCSR | 11.1 | -0.17 | 0.24 |
| series switch | XJP, XJM | 8.6 | +0.13 | 0.19 |
| diode switch, nMOS | XSLN, XSRN | 19.7 | +0.14 | 0.19 |
| diode switch, pMOS | XSLP, XSRP | 11.1 | -0.07 | 0.10 |
| line hold | XHP, XHM | 6.1 | +0.03 | 0.05 |
| latch input | XIL, XIR | 15.3 | below 0.01 | below 0.01 |
| total | | | | 11.5 |

With the earlier 0.15 um diode switches the same terms summed to 11.9 nA, and
the ten seeds of the `comparator` bench at tt gave 13.0 nA of sigma for that
build (schematic).

The cascode term fell from 21.3 to 4.6 nA, as the plan expected, but the
source term doubled and the drain mux is new. Both come from nodes that still
move at the crossing:

- A source mismatch changes the current of each cascode at the crossing by
  the difference of the two sources, so the cascode node and its 15 fF line
  move by that current over the cascode's gm. The line takes the charge for
  about C/gm (0.75 ns) while the comparator has started to regenerate.
- The drain of each cascode sits one switch drop above the comparator side it
  feeds, and at the crossing it moves to the other side through the other
  switch. The pMOS switches pass a storage level of about 0.45 V with their
  gates at vssa, so they conduct near threshold and their drop follows their
  threshold. The drain node's few fF carry that step into the sides.

A scratch variant with 2/4 um sources (the same density, so the bias is
unchanged) halved the source term to 3.6 nA and raised the cascode term to
5.7 nA through the larger source drain, for a total of 10.7 nA (same deck, tt,
0.15 um diode switches). The drain mux needs switches whose drop does not
follow their threshold, which a pMOS at a 0.45 V level cannot give.
