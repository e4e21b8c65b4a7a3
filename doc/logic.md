# Control block

`rtl/rubato_ctrl.sv` runs one conversion in eight cycles of the 200 MHz clock
(c0 to c7). A 3-bit counter walks the cycles, and each phase is a flop loaded
from the cycle about to start, with one flop on the falling edge that ends
ph_hold and starts ph_trk in the middle of c3. The phases are the ones in the
datasheet's table (Operation). At the edge that ends c7 the decisions g3, g2,
g1, ha and hb are decoded (g0 = ha xor hb, then Gray to binary) into `code`,
and `valid` goes high with the first full conversion after reset.

In reset the counter is parked on c7, ph_track is asserted and every other
phase, `code` and `valid` are low. The first clock edge after release starts
c0. Reading the RTL against the table found no disagreement. The table gives no
reset state, so the one above is the RTL's, and it is what the bench holds the
block to. Note that it is not the c7 pattern, since ph_lat stays low.

## Bench

The `logic` bench (`benches/logic.sh`) runs two Icarus simulations and prints
`failures` and `unknown_outputs`. Both must be zero.

The self-checking bench (`benches/logic_tb.sv`) wraps `rubato_model_channel`,
the control block driving the real-number model, with the ideal parameter set
`model/params/ideal.txt`. It keeps its own cycle count from the release of
reset, and every mismatch below counts one failure.

| check | how |
|---|---|
| phases | all seven at a quarter and at three quarters of every cycle, against the datasheet's table written into the bench as one row a phase |
| codes | every code centre (0.41875 + 0.0375 k V) upwards and in a scrambled order, then 0.38 V (must read 0) and 1.02 V (must read 15); `code` is compared at every sample with the code of the input that the last full conversion tracked, and each of the 16 codes must come out right at least once |
| valid | low until the edge that ends the first c7 after release, then high |
| reset | asserted from time 0 with the clock running, then in c3 after the falling edge and in c7, each time with the clock running; outputs checked 10 ps after the assertion and at every sample while it is held; the conversions after release are checked as above |

A new input is applied at the start of c4, clear of the tracking window (c7 to
c2), so the input of a conversion is the one present when ph_track falls.

The reset test (`benches/logic_reset_tb.sv`) drives `rubato_ctrl` alone. Reset
is asserted from time 0 with the clock running and the decisions at x. Every
output bit is checked for x or z 0.1 ns after and 0.1 ns before each clock
edge, from the start of reset to four conversions after release, with known
decisions from a fixed seed after release. Each unknown bit at a sample counts
once.

`scripts/logic_figures.py` reads the two logs and fails on a missing, doubled
or garbled count. The planted fault `tests/faults/decoder_xor_dropped.patch`
takes g0 from ha alone, and the bench must then fail.

## Flow

`flow/run.sh NAME PERIOD_NS` takes the block through the stock OpenROAD flow on
ihp-sg13g2 (synthesis, floorplan, placement, clock tree, routing and the final
report) in `build/flow/NAME`, and then times the final database with OpenSTA
(`flow/timing.tcl`) at both corners with the extracted parasitics of the
flow. The flow's `make lvs` fails as installed, so it is not run.
`scripts/flow_figures.py` reads the worst setup and hold slack over both
corners from the timing report, and the route violations, cells and area from
the flow's metrics. The `flow` bench runs it at 200 and 400 MHz.

| setting | value |
|---|---|
| corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the platform, CORNERS = slow fast |
| derate | 5% (early 0.95, late 1.05) in the SDC, so the flow repairs against it too |
| clock | 5 ns (200 MHz), and 2.5 ns for the 50 MS/s stretch |
| decisions in | arrive 70% of a period after the edge that starts c7 (the latch's share of c7), and change no sooner than 0.3 ns after it |
| reset in | 20% of a period, from a register on the same clock |
| outputs | 20% of a period for the readout's registers and the drivers, 10 fF load |
| die, core | 140 by 140 um, core 100 by 100 um (the power ring's minimum) |
| placement density | 0.35 |
| clock tree | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 |
| routing | tracks at 0.48 um (x) and 0.42 um (y) on Metal1 to Metal5, layer adjustment 0.3 |
| fill | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |
| hold margin | HOLD_SLACK_MARGIN 0.1 ns |
| run | NUM_CORES 2, OR_SEED 7 |

The setup figure includes the recovery checks of the asynchronous reset and
the hold figure its removal checks. The timing script reads `report_checks`
for each corner, because `sta::worst_slack_scene` returned 0 at every corner
on this database.

## Results

The flow figures come from one run of the `flow` bench
(`signoff sim signoff/rubato.toml flow --corner tt`) on commit 073369f, which
took 81 s for both clocks, one after the other on 2 cores each. Slack is from
OpenSTA on the routed database with the extracted parasitics and the 5%
derate, and the cell count leaves out the filler cells.

| figure | 200 MHz | 400 MHz |
|---|---|---|
| cells | 72 | 74 |
| cell area (um2) | 1,369.9 | 1,389.8 |
| setup slack, slow and fast (ns) | 0.594 and 1.123 | -0.130 and 0.382 |
| hold slack, slow and fast (ns) | 0.375 and 0.178 | 0.187 and 0.122 |
| route violations | 0 | 0 |

At 200 MHz the block meets the specification's slack and violation rows. At
400 MHz the half-cycle paths from the falling-edge flop to ph_trk and ph_hold
miss their output budget at the slow corner (`doc/design_notes.md`, Half-cycle
phase paths at 400 MHz). The 400 MHz figures have no row of their own and are
printed for the 50 MS/s stretch.

The logic figures come from one run of the `logic` bench
(`signoff sim signoff/rubato.toml logic --corner tt`) on commit c807df1, with
the real-number model and its ideal parameter set. It took 2 s.

| figure | result |
|---|---|
| failures, 40 conversions with three resets (model) | 0 |
| unknown outputs, 149 samples (control block alone) | 0 |
| failures with the dropped xor planted (model) | 304 |

The last row comes from a copy of the same tree with the fault's patch applied
and `make rtl` run, as signoff plants it.

![routed rubato_ctrl](flow_rubato_ctrl.png)

The picture is the 200 MHz run's GDS (`make flow-image`), filler cells
included.
