# Crossings of the specification's ranges

The sign-off corners pair slow devices with the low supply and the cold end,
and fast devices with the high supply and the hot end. The specification's
ranges allow other pairings, so each block's shortest bench is run once,
outside CI, at four more corners (`crossings/rubato_crossings.toml`,
`make crossings`):

| corner | MOS | supply (V) | temperature (C) | rppd, MIM |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 | -20 | wcs |
| ff_hot_low | ff | 1.08 | 85 | bcs |
| ss_cold_passives_fast | ss | 1.08 | -20 | bcs |
| ff_hot_passives_slow | ff | 1.32 | 85 | wcs |

The configuration includes `signoff/rubato.toml`, so it simulates the same
cells with the same benches and post scripts as the sign-off and adds only
these corners.

## Results

Every bench of the `crossings` target was run at every crossing on the channel
as it stands (new input stage with the detach output of the drivers, repaired
bootstrap), from the schematics with nominal devices, one run each:

```
signoff sim crossings/rubato_crossings.toml BENCH --corner CORNER --samples 0 --out build/crossings_runs/BENCH_CORNER
```

All 28 runs finished and gave their figures. The drivers bench found its
operating point by source stepping after gmin stepping failed at every
crossing, as it does at slow_cold and fast_hot.

The columns tt, slow_cold and fast_hot are from the whole CI run of commit
d400d6b, whose circuits are those run here, with the array and ladder from
their schematics as in these crossing runs; the array spread, the ramp power
at slow_cold and fast_hot, the decisions and the hold-to-detach gap are read
from that run's logs. The channel has since taken the extracted array and
ladder into its benches, and the crossings have not been run that way. The hold-to-detach gap has no row and is given because
the detach output is new.

| bench, figure | limit | ss_cold_high | ff_hot_low | ss_cold_passives_fast | ff_hot_passives_slow | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|
| ramp, code errors | 0 | 1 | 3 | 7 | 5 | 0 | 6 | 5 |
| ramp, power (uW) | 300 | 91.2 | 76.0 | 65.6 | 106.3 | 83.0 | 64.0 | 108.4 |
| array, crossing spread (LSB) | 0.1 | 0.55 | 0.99 | 1.47 | 0.75 | 0.45 | 1.45 | 0.68 |
| taps, unit current error (%) | 1 | 0.37 | 0.40 | 0.28 | 0.31 | 0.36 | 0.26 | 0.45 |
| taps, mean tap error (mV) | 0.4 | 3.59 | 2.90 | 2.84 | 3.81 | 3.23 | 3.34 | 3.26 |
| boot, peak over supply | 1 | 1.11 | 1.16 | 1.31 | 1.04 | 1.14 | 1.33 | 1.04 |
| boot, forward bias (mV) | 0 | 26.1 | 27.9 | 36.6 | 23.7 | 23.5 | 32.4 | 24.1 |
| comparator, residual at nominal devices (nA) | ±1 | 0.44 | 0.04 | 0.04 | -0.04 | 0.04 | 0.68 | 0.04 |
| comparator_noise, noise estimate (nA rms) | 5 | 4.48 | 4.19 | 5.52 | 4.23 | 4.37 | 3.95 | 5.05 |
| comparator, decisions at ±20 nA | right | right | right | right | right | right | right | right |
| drivers, track open to input closed (ps) | 50 | 388 | 417 | 637 | 298 | 403 | 639 | 298 |
| drivers, storage open to mux crossing (ps) | 50 | 237 | 247 | 389 | 176 | 245 | 391 | 175 |
| drivers, line hold open to lines attached (ps) | | 185 | 191 | 311 | 133 | 189 | 314 | 132 |

The ramp converts the 16 code centres (steps 0 to 15, expecting codes 0 to 15)
and then 0.38 V and 1.02 V (steps 16 and 17, expecting 0 and 15). Every corner
reads steps 16 and 17 right. The codes read wrong were:

| corner | codes wrong (ramp step: code read) |
|---|---|
| ss_cold_high | 8: 7 |
| ff_hot_low | 8: 9, 9: 10, 12: 11 |
| ss_cold_passives_fast | 1: 0, 2: 0, 3: 1, 4: 1, 5: 2, 8: 7, 12: 11 |
| ff_hot_passives_slow | 4: 5, 5: 6, 6: 7, 8: 9, 9: 10 |
| slow_cold (CI run of d400d6b) | 1: 0, 2: 0, 3: 1, 4: 1, 5: 2, 8: 7 |
| fast_hot (CI run of d400d6b) | 4: 5, 5: 6, 6: 7, 8: 9, 9: 10 |

With the first input stage and the first track-and-hold the crossings read 3,
3, 11 and 6 codes wrong, and that bootstrap reached 1.31 to 1.43 times the
supply with 411 to 550 mV of forward bias.

## What the crossings show

The crossings show no failure mechanism that the sign-off corners do not
already show. Each crossing behaves like the sign-off corner with the same
devices and temperature. At ss_cold_passives_fast the bottom codes read low as
at slow_cold, the array spreads its crossings by 1.47 LSB (1.45 at slow_cold),
and the bootstrap stress is on the same cascode (XMC, gate to mid) with the
largest forward bias on the same inverter node (pump_b). At
ff_hot_passives_slow the ramp reads exactly the five codes that fast_hot reads
one high. ss_cold_high reads only code 8 low, which slow_cold also reads low.

One symptom is not seen at the sign-off corners. Code 12 reads 11 at ff_hot_low
and at ss_cold_passives_fast. At ff_hot_low the array bench puts transitions 9
to 11 0.53 to 0.59 LSB low and transition 12 0.41 LSB high about the end-point
line, the same pattern as the ramp's codes 8, 9 and 12. This is the step
dependence of the unit that the crossing spread row already holds (transition
12 sits 0.35 LSB high at fast_hot). At ss_cold_passives_fast the array bench
has transition 12 only 0.04 LSB high, so the shift there comes from the rest of
the channel and was not traced in these runs.

The comparator's noise estimate reaches 5.52 nA at ss_cold_passives_fast,
above its 5 nA row, as fast_hot does (5.05 nA). It is the storage gate noise
referred through the storage gm, and with the fast passives the storage
carries 0.56 uA against 0.43 uA at slow_cold, so both its gm (6.0 against
5.1 uS) and its gate noise (1.84 against 1.54 mV rms) are higher. The mean tap
error reaches 3.81 mV at ff_hot_passives_slow and 3.59 mV at ss_cold_high,
above the 3.23 to 3.34 mV of the sign-off corners. The worst tap is tap 8 after
a low input at every corner, as in the sign-off, so it is the same gate charge
returned to the taps. The drivers keep their order
with at least 176 ps on both rows and 133 ps from the line hold opening to the
lines attaching.

None of the crossings is a sign-off row. Every failing figure has its row at
the sign-off corners in `signoff/pending`, so no row was added:

| failing figure | row in `signoff/pending` |
|---|---|
| ramp, code errors | rubato:spec:function_corners |
| array, crossing spread | rubato:spec:unit_offset_spread |
| taps, mean tap error | rubato:spec:tap_mean |
| boot, peak over supply | rubato:spec:track_boot_peak |
| boot, forward bias | rubato:spec:track_boot_junctions |
| comparator_noise, noise estimate | rubato:spec:comparator_noise |
