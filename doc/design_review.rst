Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan (ids O, L and B). A second set of cases came from a
later reading of the same documents (R2). Once the timing and several blocks
had changed, the changed plan was reviewed again by a reviewer who saw only
the specification and that plan (R3). The plan of the rebuilt channel
(``doc/architecture.md``) went to one more reviewer with only the specification
(R4), who worked with hand calculation and scratch simulations of single
devices and one unit slice; the plan was changed where the R4 rows say so.
Once the input stage with the swap on small nodes was built into the channel,
the plan went to one more reviewer with only the specification, who worked by
hand from the kit's model files (R5). The channel with its array and ladder drawn
and extracted was then measured by a reviewer with scratch benches in separate
clones (R6); those findings are about the channel as built, not the plan. The table keeps every finding with its
failing case, its severity, what was done and the bench or run that covers it. Figures are from
schematic simulations at nominal devices and name their run; ``signoff sim
signoff/rubato.toml BENCH --corner CORNER`` repeats any of them.

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - O1, L2, B5
     - A single-device input switch cannot pass 0.4 to 1.0 V at 1.08 V; at tt, vin = 0.944 V reads 11, 10, 10, 11 for codes 12 to 15.
     - serious
     - The input switch M3 is CMOS in every unit (nMOS 1.5 um, pMOS 0.5 um) and the tap switch M2 is CMOS too.
     - ``unit``: units 2 and 10 at vin = 1.0 V against ideal steps, +0.40% at tt, +0.48% at slow_cold, +1.19% at fast_hot against 1% (open at fast_hot). ``ramp``: codes 12 to 15 right at tt; code 12 reads 11 at fast_hot, and codes 12 and 13 read one low at slow_cold, from the transition offsets of R3-1 and R3-2.
   * - O2, L1
     - Without a sample the units integrate a moving input; a 12.28 MHz full-scale sine gives 4 dB of SNDR.
     - serious
     - A bootstrapped track-and-hold (8 um nMOS on 3 pF) samples at the end of c2 and holds through c6.
     - ``track``: sampled error at full-scale Nyquist slew after gain, offset and delay, 0.35 mV at tt, 0.75 mV at slow_cold, 0.35 mV at fast_hot against 2 mV, with a gain of 0.956 at tt from the gates that share the hold. The model's SNDR row is open (no model yet).
   * - O3, L4
     - A gate that meets a final-value settling rule can still carry the wrong current, because the unit integrates its gate's whole path; tau = 0.45 ns gives INL 0.72 LSB.
     - serious
     - Settling is judged on the unit current against ideal gate steps. The tap and input switches change on one driver stage (within 7 ps in ``drivers``), so no gate floats between them.
     - ``unit``: 2-LSB and 10-LSB steps and the half unit against ideal steps, and twice a half unit against a full unit, at tt the 2-LSB step reads -1.24%, the 10-LSB step +0.54%, the half unit +0.62% and twice a half unit +1.84% of a full unit; at fast_hot the half unit reads +3.98% and twice a half unit +5.64% (open against 2%).
   * - O4, B1
     - M1 takes its channel charge from the tap at reset and returns it early in the first interval; the reference moves 1.1 to 3.4 LSB.
     - serious
     - M1 is 0.25 um2 of gate (two 0.5/0.25 um slices) and every tap has 1 pF. The half units step to vrefh instead of tap 8.
     - ``taps`` (started from rest, eight conversions at each input, extracted array and ladder, CI run of 571313e): unit current at the end of the first interval on the ladder against ideal taps, 0.52% at tt, 0.72% at slow_cold, 0.50% at fast_hot against 1% (met); the mean tap error over the interval is 4.21, 4.61 and 3.80 mV against 0.4 mV (open; 3.22, 3.33 and 3.25 mV on the schematics).
   * - B2
     - With one LSB circuit the comparator noise is 0.5 to 1.2 LSB rms.
     - serious
     - The LSB is split into ha and hb; the comparator's storage devices run at about 0.7 uA with W/L 0.1 and 10 fF of cross coupling.
     - ``comparator_noise``: noise estimate from .noise at the decision's line current, 4.37 nA rms at tt, 3.95 at slow_cold, 5.05 at fast_hot with the new input stage (CI run of 571313e), each an estimate; 5.52 nA at ss_cold_passives_fast (``doc/crossings.md``). Over 5 nA at fast_hot (open). Three attempts on the storage devices met the row and were not kept (``doc/design_notes.md``, Comparator noise at fast_hot).
   * - B3
     - cap_cmim mismatch over a 0.048 Isat/LSB slope gives 5.3 to 5.7 mV of offset sigma at fast_hot.
     - serious
     - The split LSB raises the slope; the unit capacitor is two 25 fF plates.
     - Offset rows of ``linearity`` over ten seeds at slow_cold and fast_hot: worst transitions 32 mV at slow_cold and 41 mV at fast_hot against 6 mV; transitions 2 and 4 at slow_cold sit at the top of the bisection window in every seed (open).
   * - L3
     - At ff, 85 C, 1.08 V the line window is 0.95 to 0.98 V and a line at vdda - 0.2 V lets half units conduct backwards.
     - serious
     - The cascode nodes sit at a replica of vdda - 0.25 V: 0.93 V at tt, 0.86 V at slow_cold, 0.99 V at fast_hot (``comparator``, operating point).
     - ``ff_hot_low`` in ``doc/crossings.md`` (schematics, new input stage): the comparator decides right with a residual of 0.04 nA, and the ramp reads codes 8, 9 and 12 wrong, from the crossing spread of the array (R4-2) rather than the line window.
   * - B4
     - With one LSB circuit, plus or minus 1.5% of Isat moves odd transitions 0.3 LSB at fast_hot.
     - moderate
     - The split LSB.
     - ``linearity`` at fast_hot, DNL 0.85 LSB, INL 0.55 LSB, no missing codes (DNL open).
   * - L5
     - Edge units add crossings beyond the range, so 1.02 V reads 14 and 0.38 V reads 1.
     - moderate
     - No edge units.
     - ``ramp``: 0.38 V reads 0 and 1.02 V reads 15 at tt, slow_cold and fast_hot.
   * - O5
     - At the hold release a line can sink more than I_B and cut its cascode off.
     - moderate
     - Not met: I_B is about 1 uA, below twice the largest line current, because a larger storage current raised the noise estimate above 5 nA. The stored current settles to 1.6% at tt, not 0.1%.
     - ``comparator``: settle_pct, 1.6% at tt, 3.3% at slow_cold, 0.56% at fast_hot.
   * - R2-1
     - When the mux crosses, each line moves from its cascode node to the other; 5 mV between the nodes sends charge into both comparator sides as regeneration starts.
     - serious
     - Each line now stays on its own cascode behind a series switch, and the mux swaps the source drains and the cascode drains. The cascode term fell from 21 to 4.6 nA; the sources (6.8 nA) and the drain mux (5.1 nA a side) now lead (``comparator_offset.md``). Open against 1.5 nA.
     - ``comparator`` over ten seeds at tt, on the control block's phases with a window that cannot clip: offset sigma 12.2 nA with the new stage against 39.0 nA with the first (open), and the offset rows of ``linearity``.
   * - R3-1
     - A one-cycle first interval doubles the reset memory of the bottom taps at slow_cold: about 0.57 LSB at tap 1 with Vth near 0.5 V (review of the changed timing, hand model).
     - serious
     - Open. It matches the slow_cold ramp, which reads codes 1 to 6 low, but it is not confirmed by simulation yet.
     - ``ramp`` and ``linearity`` at slow_cold, 12 code errors in the ramp; transitions 1 to 4 at the top of the bisection window.
   * - R3-2
     - The storage lag and the live half of the double sample set a common offset by analog time constants.
     - moderate
     - Open. The linearity run at tt shows transitions 1 to 4, 8 and 12 about 0.3 to 0.5 LSB high and 5 to 7 and 9 to 11 about 0.2 LSB low: the circuits whose lines carry one unit each sit high.
     - ``linearity`` at tt, DNL 0.76 LSB, INL 0.42 LSB.
   * - R3-3
     - 1 uA per side is less than the line current at the start of tracking (1.3 uA at 27 C).
     - moderate
     - Open, as O5.
     - As O5.
   * - R3-4
     - Nothing holds the lines during reset; they collapse and recover inside the first interval.
     - moderate
     - The series switches detach the lines through reset and the hold, so the collapse no longer reaches the comparator; the lines still recover in the hold at c2.
     - ``ramp`` at the three corners with the new input stage (0, 7 and 5 codes wrong).
   * - R3-5
     - The specification's two edge units are missing; with ideal sigmoids transitions 1 to 3 sit 0.11 LSB high at 85 C.
     - moderate
     - Kept as a departure from the specification's block list (L5); listed in ``signoff/pending``.
     - ``ramp`` at fast_hot; ``linearity`` at fast_hot.
   * - R3-6
     - The unit drains sit at vdda in the first interval and at the cascode level in the second; the drain-induced shift does not cancel.
     - minor
     - Open. Holding the lines at 0.93 V in a scratch copy of the channel moved the transitions by less than 0.1 LSB.
     - None yet.
   * - R4-1
     - An nMOS follower clamp with its gate at vdda leaves a line at 0.61 V at ss, -20 C, 1.08 V (0.82 V at tt) against a decision level of about vdda - 0.27 V, so the drain step returns with the opposite sign.
     - serious
     - The clamp was dropped before it was built. The plan ties the lines to vdda for the first half of each interval, so that the drain history is the same in both intervals. With the equal intervals that timing read 8, 15 and 6 ramp codes wrong with the first input stage and 8, 14 and 6 with the new one, so the channel still holds its lines at vdda in the first interval only (open, ``line-hold`` in ``signoff/pending``).
     - ``array`` (crossings of the whole array with ideal lines that follow the hold) at the three corners.
   * - R4-2
     - The unit that sets a crossing does not step and carries about 7% less than half of a saturated unit at tt; 4-LSB and 8-LSB saturated units differ by 6 to 8%; up to 0.4 LSB of DNL at nominal devices.
     - serious
     - Open. The ``array`` bench finds all 15 crossings; the extracted array spreads them 0.81 LSB at tt, 1.20 at slow_cold and 0.99 at fast_hot (CI run of 571313e), and its schematic 0.45, 1.45 and 0.68 LSB.
     - ``array``: row ``unit_offset_spread``, 0.1 LSB at every corner.
   * - R4-3
     - At the hold release a line with 2 to 2.5 saturated units draws 1.6 to 2 uA against I_B = 1 uA at 85 C, and the cascode cuts off.
     - moderate
     - I_B is sized against the peak line current after each release.
     - ``comparator``: stored-current settling at every corner.
   * - R4-4
     - The cascode drains move at the crossing by the difference between the comparator sides; the storage pair and the cascodes give about 11 nA of offset sigma against 2 nA.
     - moderate
     - Open. One-sigma threshold shifts of each device of the comparator path, for the first and the new input stage, are in ``comparator_offset.md``: 22.3 nA with the first stage (cascodes 21 nA) and 11.5 nA with the new one, where the storage pair gives 3.4 nA.
     - ``comparator`` over ten seeds at tt, row ``comparator_offset_sigma``: 12.2 nA.
   * - R4-5
     - The mux is neither straight nor crossed from c7 to the middle of c3, the comparator has no reset phase, and the latch strobe shares its edge with the gates stepping back to their taps.
     - moderate
     - The mux is straight whenever it is not crossed, and the comparator is equalized while the lines are held.
     - ``comparator``, ``ramp``.
   * - R4-6
     - The specification's two edge units are missing; the missing tails move codes 1 to 3 and 13 to 15 by about 3.7 mV at 85 C.
     - minor
     - Kept as a departure unless the ``array`` bench shows that the tails limit the crossing spread.
     - ``array`` at fast_hot.
   * - R4-7
     - The reset term at tap 1, slow_cold, is about 2 mV with a 10 ns first interval, so the 12 mV measured before has another cause.
     - minor
     - Open. Equal intervals are not in the channel yet.
     - ``array`` at slow_cold.
   * - R4-8
     - The ladder's slowest mode with 1 pF on every tap is about 49 ns, so the gate kicks at c7 leave about 1 mV in the next first interval.
     - minor
     - Open, with the tap capacitors against a lower-impedance ladder.
     - ``taps``: row ``tap_mean``.
   * - R5-1
     - The offset budget does not close: the storage pair alone is about 7.5 nA (7.5 mV at 1 nA per mV), and the sources and source drains add about 3 nA each, about 8.5 mV in all against 6 mV at slow_cold and fast_hot (hand estimate).
     - serious
     - Open. The measured one-sigma terms of the new stage are 11.5 nA in all (sources 6.8, drain mux 5.1 a side, cascodes 4.6, storage 3.4; ``comparator_offset.md``). Larger sources, a lower storage term and a larger unit capacitor are the remaining levers.
     - ``comparator`` over ten seeds at tt (12.2 nA); the offset rows of ``linearity`` over ten seeds at slow_cold and fast_hot, which use every path. A seeded run of the g1 path alone at slow_cold and fast_hot is not built.
   * - R5-2
     - At the middle of c3, upper-range inputs put 2 to 2.5 saturated units on the g1, ha and hb lines, 1.0 to 1.5 uA against 1 uA sources, so a cascode is short of current as storage starts (hand estimate; its effect on the stored current is suspected).
     - serious
     - Open, as O5 and R4-3: a larger source current raised the noise estimate above 5 nA.
     - ``comparator``: stored-current settling (settle_pct) at every corner. A channel run at fast_hot with inputs at transitions 13 to 15 that prints the smallest cascode current in c3 and c4 is not built.
   * - R5-3
     - Without the two edge units the tails of units k-4 and k+4 are missing at transitions 1 to 3 and 13 to 15, which moves them by 0.6 mV at -20 C and 3.8 mV (0.10 LSB) at 85 C (hand estimate).
     - moderate
     - Kept as a departure, as R3-5 and R4-6; listed in ``signoff/pending`` (edge-units).
     - ``array`` at fast_hot; ``linearity`` at fast_hot.
   * - R5-4
     - At fast_hot and 1.08 V a unit at vin = 1.0 V may need its line near 0.80 V while a 1 uA source at 0.3 V of overdrive needs the cascode node at or below 0.78 V (suspected; the plan gives no node level).
     - moderate
     - Open. The cascode nodes sit at a replica of vdda - 0.25 V (0.93, 0.86 and 0.99 V at tt, slow_cold and fast_hot in ``comparator``). At ``ff_hot_low`` with the new stage the comparator decides right and the ramp reads codes 8, 9 and 12 wrong, the pattern of the array's crossing spread there; a line's level at vin = 1.0 V has not been printed.
     - ``ramp`` and ``comparator`` at ``ff_hot_low`` (``doc/crossings.md``, schematics).
   * - R5-5
     - ph_sel, ph_hold and detach switch on the same edge of c3; if the gates step before the lines are held, a floating 15 fF line collapses onto the unit sources, and an overlap of the two mux halves shorts the source drains.
     - moderate
     - The drivers close the hold only once detach is seen high and reattach the lines only once hold_p is seen off. The order of ph_sel against the hold is not interlocked.
     - ``drivers``: hold to detach 189 ps at tt (schematic); slow_cold and fast_hot not run with the new stage.
   * - R5-6
     - The drain history differs between the intervals because in the second only the units below the input conduct: about 1 mV at tt, different at each crossing (hand estimate).
     - minor
     - Open, with the line hold (``line-hold`` in ``signoff/pending``).
     - ``array`` at the three corners.
   * - R5-7
     - The units keep integrating through c5 and c6, so the stored and crossed samples move each crossing by an amount that depends on the storage time constant of its circuit, about 0.6 mV between circuits (suspected).
     - minor
     - Open.
     - ``linearity`` at tt against ``array``.
   * - R5-8
     - The plan gives the crossed-minus-straight change as 2 (I_L - I_R) on each side; each side changes by I_L - I_R, and only the difference of the sides changes by twice that.
     - minor
     - The plan is corrected.
     - None needed (text).
   * - R6-1
     - A code-density run at tt (96 levels a sixth of an LSB apart) never reads code 8: 0.734 and 0.741 V read 6 after 0.728 V read 7, and 0.747 V reads 9. The bisection puts t8 at 741.28 mV and t9 at 743.58 mV and reports no missing code, because once ha has flipped both searches test g3.
     - serious
     - The ``linearity`` bench converts once at the middle of every bisected code, approached from below and from above, after the bisection, and ``missing_codes`` counts every code that does not read itself both ways. The codes read are printed. The density case is a test of the measurement (codes 7, 6, 6, 9 give one missing code).
     - ``linearity`` at every corner (CI run of ac3a2db, extracted array and ladder): code 8 is missing at tt and fast_hot (its middle reads 9 from below and 6 from above) and codes 7, 8 and 9 at slow_cold. ``tests/test_measure.py``.
   * - R6-2
     - At 0.734 V after 0.98 V a latch decides in the last 0.5 ns of c7: its outputs decode to 7 at 0.5 ns before the register edge, but the register holds 6.
     - serious
     - Open. A bench of the latch's decision time before the register edge, for an input a quarter of an LSB from a transition, with a row for its margin, is part of the accuracy work that follows.
     - None yet.
   * - R6-3
     - Twelve of fifteen transitions sit high at tt, by +18.4 mV on average and up to +41 mV (t8), with the extracted array and ladder. About half is the line-load imbalance of R6-4; about +25 mV is common, 11 mV of it from the array; the rest was not traced.
     - serious
     - Open. The real-number model carries each pair's extracted line-load imbalance and the unit's current in every region, and the ``agreement`` bench holds its transitions to the transistors'. Tracing the rest of the common rise is part of the accuracy work that follows.
     - ``agreement`` at tt (row ``model_agreement``): the model sits up to 1.06 LSB below the transistors (CI run of ac3a2db), so the row is open.
   * - R6-4
     - The lines sit at vdda while held and drop about 0.25 V to the cascode level at release; with 1 uA sources that charge still settles at the decision, so 1.32 fF on one line moves the residual by 12.9 nA, about 10 mV a fF. The drawn pairs differ by 0.34 to 1.32 fF.
     - serious
     - Open. Lines held at a replica of their decision level through both intervals, and symmetric line pairs in the drawing, are the repairs of the work that follows. Meanwhile the model takes each pair's difference from the extracted array and applies the measured residual per fF.
     - ``model`` (parameter run at each corner), ``agreement``.
   * - R6-5
     - A unit's saturated current grows with its gate step (+3.8% from 0.3 to 0.6 V, +12.6% from 0.15 to 0.6 V at tt): a large step starts M1 in strong inversion, a time shift of about 2 ns of the 10 ns interval. The saturated unit about 4 LSB below a crossing is 8 to 12% short of twice the half unit.
     - serious
     - Open in the circuit (a wider M1, a longer second interval and equal intervals are the repair of the work that follows). The model integrates each unit with the EKV current, which holds in strong inversion, with its parameters fitted to block simulations of the unit at each corner, so that the sizes can be chosen with it first.
     - ``model``; model against transistors at 0.15, 0.3 and 0.6 V steps and the array's crossing spread at the three corners (``doc/model.md``).
   * - R6-6
     - The comparator path is about 10 mV at the input: 11.3 nA of one-sigma terms (sources 7.0, each drain mux 4.9, cascodes 4.5, storage 3.0 nA) against 1.10 nA/mV, because the pMOS drain mux passes the storage level with a drop that follows its threshold and each cascode changes source at the crossing.
     - serious
     - Open. Removing the mux drop, larger sources and more cascode gm are the repair of the work that follows.
     - ``comparator`` over ten seeds at tt (row ``comparator_offset_sigma``), offset rows of ``linearity``.
   * - R6-7
     - ``function_typical`` was met on the schematics and missed with the drawn blocks, and the row went into ``signoff/pending``.
     - moderate
     - The row stays listed, with a reason that says it was met on the schematics and has to be met again on the drawn blocks; it leaves the list when the ramp reads every code right on the extracted array and ladder. It cannot be met by this work, which builds the model, benches and flow.
     - ``ramp`` at tt.
   * - R6-8
     - The last whole CI run took 92 of the 120 minutes CI allows, 24 linearity runs in three rounds of eight, and the agreement, model and flow benches add their own time.
     - serious
     - The linearity bisection brackets every transition with one sweep and bisects four rounds inside the bracket, which pays for the 30 conversions of R6-1 (111 frames against 123). The agreement bench bisects fewer rounds, and the model's block simulations are short. The 100 ps maximum step was compared with 50 ps at tt and slow_cold (``doc/design_notes.md``).
     - The whole CI run of ac3a2db: 95 minutes on 8 cores, 83 of them in the benches of the rows (README, Simulation time).
