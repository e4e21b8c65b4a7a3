# Crossings of the specification's ranges

The sign-off corners pair slow devices with the low supply and the cold end,
and fast devices with the high supply and the hot end. The specification's
ranges allow other pairings, so each block's shortest bench was run once,
outside CI, at four more corners (`crossings/rubato_crossings.toml`,
`make crossings`):

| corner | MOS | supply (V) | temperature (C) | rppd, MIM |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 | -20 | wcs |
| ff_hot_low | ff | 1.08 | 85 | bcs |
| ss_cold_passives_fast | ss | 1.08 | -20 | bcs |
| ff_hot_passives_slow | ff | 1.32 | 85 | wcs |

## Results

Every figure is from the schematic, nominal devices, with the channel as
committed when the crossings were run (first input stage, track-and-hold,
ladder and timing). The sign-off corners are given beside them for
comparison, from `signoff sim` runs of that tree at those corners, before the
repaired track-and-hold went into the channel.

| bench, figure | limit | ss_cold_high | ff_hot_low | ss_cold_passives_fast | ff_hot_passives_slow | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|
| ramp, code errors | 0 | 3 | 3 | 11 | 6 | 0 | 12 | 1 |
| ramp, power (uW) | 300 | 80.4 | 68.6 | 58.7 | 94.3 | | | |
| array, crossing spread (LSB) | 0.1 | 0.54 | 0.97 | 1.44 | 0.74 | 0.43 | 1.42 | 0.66 |
| taps, unit current error (%) | 1 | no operating point | 0.40 | 0.29 | 0.30 | 0.35 | 0.24 | 0.45 |
| taps, mean tap error (mV) | 0.4 | no operating point | 2.88 | 2.81 | 3.63 | 3.15 | 3.13 | 3.27 |
| boot, peak over supply | 1 | 1.39 | 1.34 | 1.43 | 1.31 | 1.37 | 1.43 | 1.31 |
| boot, forward bias (mV) | 0 | 550 | 411 | 497 | 464 | 483 | 496 | 465 |
| comparator, residual at nominal devices (nA) | ±1 | 0.005 | 0.005 | -0.054 | 0.005 | | | |
| comparator, noise estimate (nA rms) | 5 | 4.54 | 4.21 | 5.27 | 4.31 | 4.4 | 3.7 | 5.2 |
| comparator, decisions at ±20 nA | right | right | right | right | right | | | |
| drivers, track open to input closed (ps) | 50 | 332 | 360 | 552 | 255 | | | |
| drivers, storage open to mux crossing (ps) | 50 | 218 | 224 | 360 | 159 | | | |

The ramp codes read at the crossings were:

| corner | codes wrong (ramp step: code read) |
|---|---|
| ss_cold_high | 1: 0, 4: 5, 8: 7 |
| ff_hot_low | 8: 9, 9: 10, 12: 11 |
| ss_cold_passives_fast | 1 to 6 read 0 or 1, 8: 7, 9: 6, 10: 9, 11: 10, 12: 11 |
| ff_hot_passives_slow | 1: 0, 2: 3, 4: 5, 5: 6, 6: 7, 8: 9 |

## What the crossings show

The crossings add no new failure mechanism to the ones the sign-off corners
already show. The worst crossing is slow MOS at -20 C and 1.08 V with fast
passives, which reads 11 ramp codes wrong and spreads the array's crossings
by 1.44 LSB. It is the slow_cold corner with smaller tap and unit capacitors,
and it fails the same way as slow_cold (the bottom codes read low). The
comparator's noise estimate reaches 5.27 nA there, above its 5 nA row, as
fast_hot does (5.2 nA). The bootstrap of the first track-and-hold overstresses
its devices and forward-biases a junction at every crossing, as at every
sign-off corner. The drivers keep their order with at least 159 ps of margin.

The taps bench found no operating point at ss, -20 C, 1.32 V (gmin and source
stepping both failed), so it gave no figure there in this run. It now starts
from rest with its tap capacitors charged and reads conversions 8 and 16 (see
`doc/design_notes.md`, Tap capacitors started uncharged). Run again at
ss_cold_high that way, it reads 0.375 % of unit current error and 3.59 mV of
mean tap error, against 0.36 %, 0.25 %, 0.45 % and 3.22, 3.33, 3.25 mV at tt,
slow_cold and fast_hot from the same bench.

None of the crossings is a sign-off row. Every failing figure above has its
row at the sign-off corners in `signoff/pending`, so no new row was added; the
crossings are to be run again once the repairs of the plan are in the channel.
