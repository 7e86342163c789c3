=======================
CAYEF design review
=======================

1. Findings
===========

The plan was reviewed before design work, by reviewers who had only the
specification and the plan, and again by a second reading of the plan. The
table below keeps every finding that held, with the case that showed it, its
severity, the fix, and the test or run that covers it. A row whose cover is
"not built yet" stays on ``signoff/pending`` until that part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 32 kohm ladder drew 18.8 uA through each 50 ohm reference, so the
       DAC gain GY sat 0.31 % below the V gain GV. A fit of E against Y - V
       with one gain converged to GY, and the trim left the true b at 1.003
       to 1.004 while the measurement showed 1.
     - high
     - E is fitted with GV and the DAC levels kept apart, and b is GV (2 g1 - g2).
       The ladder is 64 kohm.
     - ``bgain-known-1`` (GY 0.9969 against GV 1.0012) in ``tests/bgain.test``,
       and the planted bug ``gy_for_gv``; the ``b_trimmed`` row.
   * - 2
     - X(n) taken from the source at the clock edge, while Cx samples about
       0.3 ns later, gave b a 0.39 % sigma over a 40-cycle fit.
     - high
     - X(n) is read on the Cx bottom plates when rst1 falls, X(n-1) is a
       regressor, and a fit whose residual exceeds 0.1 mV rms gives no b.
     - ``bgain-delay-1`` (0.3 ns delay), ``bgain-residual-1`` (1 mV rms of
       noise is refused), planted bugs ``no_delay_term`` and ``no_residual_limit``;
       the ``b_trimmed`` row.
   * - 3
     - With the 40 MHz clock running in power-down, each kit flip-flop drew
       about 1.1 uA through its clock pin at ff_hot, about 11 uA for the
       sequencer against 5 uA.
     - high
     - One and2b gate at the clock pin, shut by pd, ahead of every flip-flop.
       Every sequencer flip-flop is reset asynchronously by pd.
     - ``standby`` bench, run at ff_hot with the clock applied.
   * - 4
     - About 700 devices (1,200 with the sequencer) could take 2 to 5 CPU
       seconds per cycle, so the planned run counts would overrun the CI aim.
     - high
     - r is measured on the first whole-modulator deck and the run counts
       follow it.
     - The measured r and CI wall time in ``doc/simulation_cost.rst``.
   * - 5
     - res_high_po at its high corner and -40 C lower the constant-gm current
       by 8 %, and cap-high units grow 15 %, so settling fell from 7.6 to 5.85
       time constants and b moved by -0.47 % with the code held.
     - high
     - Both OTAs are sized for settling at ss_cold with cap-high units, and
       every b contributor is budgeted as drift from tt.
     - ``b_trimmed`` row at ss_cold.
   * - 6
     - At ff_hot cap-low units are 11 % small, and counting every sampling,
       transfer and autozero gives about 27 kT/Cu, so 200 fF units missed the
       57 dB stretch.
     - medium
     - Cu = 240 fF (8 units of 30 fF).
     - Not built yet: the model bench at ff_hot and the ``sndr`` rows.
   * - 7
     - Small trim capacitors have a larger perimeter share than the units, so
       at cap low the trim shrank 10 to 13 % against them and a held end code
       moved b by about 0.2 %.
     - medium
     - Trim and bridge capacitors keep the unit's perimeter ratio where they
       can, and code 1000 is sized again from the extracted array.
     - Not built yet: ``b_trimmed`` on the extracted array.
   * - 8
     - With vdd ramping while pd was low, the sequencer flip-flops started in
       any state, and ready could rise within two cycles with the bias off.
     - medium
     - pd must be high while vdd ramps, as the datasheet states, and the
       whole-circuit benches ramp that way.
     - ``wake`` and ``standby`` benches (vdd ramped with pd high); the Icarus
       reset test is not built yet.
   * - 9
     - One DAC gain in the E fit: with 0.5 % rms unit errors each 150 mV step
       is off by about 0.75 mV, GV is then set only by the spread of V within
       each code, and over 30 cycles b takes about 0.2 % of error, so a true b
       of 1.006 could read 1.004 and pass.
     - high
     - E is fitted with one level for each output code present plus GV, and
       the E fit has the same 0.1 mV rms residual limit as the V fit.
     - ``bgain-units-1`` (unequal units), planted bug ``one_dac_gain``; the
       ``b_trimmed`` row.
   * - 10
     - At tt the V-stage summing node decayed with 2.3 ns and the E-stage
       summing node with about 2.8 ns, so the b fit refused every record
       (V residual 2.0 to 10.5 mV rms against 0.1 mV). The first-cut pair
       (W 60, L 0.7, about 260 fF of gate) brought beta from 0.19 to about
       0.15, and its 70 uA branches slewed.
     - high
     - Second OTA: lvt pair W 76.8, L 0.15 (50 fF of gate, 4.9 mS at ss_cold),
       cascoded, with 160 to 340 uA in each branch. Stage settling bench with
       rows at every corner, at most 120 ppm of the step at the sampling
       instant.
     - ``settle_v_stage`` and ``settle_e_stage`` rows, open
       (``signoff/pending``): on the schematic they were met at tt and ff_hot
       and missed at ss_cold; on the extracted array the E stage misses at tt
       too (1940 ppm). The tt trim search of ``signoff sim signoff/cayef.toml
       trim --corner tt --samples 0`` on the extracted array fits with V
       residuals of 0.077 and 0.099 mV rms, and its corner record reads 0.114
       mV against the 0.1 mV limit.
   * - 11
     - At ss_cold, xdc -0.09, every output was code 3 (1.25 % FS), with E
       fixed near 47 mV, so b sat near 0.7. The DAC and bottom-short switches
       settled with about 2 ns, and the OTA's open-loop gain at ss_cold was
       not held by any committed bench.
     - high
     - Switches sized for Ron C of at most 0.3 ns at ss_cold (signal switches
       W 16 for each 240 fF, C2E W 32, DAC reference switches W 3 and W 1, DAC
       shorts W 1). Open-loop gain bench ``ota_gain`` with rows at every
       corner.
     - ``ota_a0`` and ``ota_a0_swing`` rows (74.5 to 76.7 dB); ``dc`` and
       ``wake_dc`` at ss_cold, which stay open while the ss_cold settling of
       finding 10 is open.
   * - 12
     - The SC CMFB control node had no defined start, so the loop overloaded
       for 5 to 30 cycles after the S/H reset, the dc bench skipped to cycle
       40, and the first outputs after ready were 7 1 7 at tt and 5 3 7 0 7 at
       ss_cold.
     - medium
     - A small continuous-time amplifier drives the control node while shr
       is high, so the sense capacitors hold the converged charge when shr
       falls. The dc bench reads its 64 outputs from the ready cycle.
     - ``wake_deviation`` row (every output within 2 LSB of the input after
       ready) at every corner; the dc rows from the ready cycle.
   * - 13
     - The first cut's CI took 206 CPU minutes with the trim bench stopping
       at its search, and once b is measured the corner transients come on top.
     - high
     - Trim records of 46 cycles (4 of S/H reset, 22 at code 1000, 20 at the
       chosen code), dc records of 74 cycles from the ready cycle, fewer kit
       cells in the clock generator and DAC drivers.
     - CPU minutes of the CI run in ``doc/simulation_cost.rst``.
   * - 14
     - A short pair at 60 fF of gate has gm ro of 15 to 25, so A0 would be 56
       to 66 dB and the b spread over the corners about 0.3 %.
     - high
     - The pair is cascoded, the PMOS sources are L 1.05 and carry less
       current because part of the pair current is injected at the cascode
       nodes.
     - ``ota_a0`` and ``ota_a0_swing`` rows at every corner.
   * - 15
     - CL/(beta gm) gave 1.65 ns where 2.3 ns was measured, because the series
       switches and slewing add to it.
     - high
     - The settling rows judge the error left at the sampling instant in the
       real network and clock, not a fitted time constant.
     - ``settle_v_stage`` and ``settle_e_stage`` rows.
   * - 16
     - The CPU table undercounted the trim corner transients and came to
       about 5,000 cycles.
     - high
     - b_untrimmed and b_trimmed come from one corner transient with the code
       switched at cycle 26, and the tt search serves the tt corner.
     - CPU minutes of the CI run in ``doc/simulation_cost.rst``.
   * - 17
     - With mismatch the V fit refused the tt search records of the trim
       bench. In ``signoff sim signoff/cayef.toml trim --corner tt --samples
       2`` (2026-12-20, commit dd45f1c) sample 1 read a V residual of 0.62 mV
       rms and sample 2 0.76 mV, and the residuals of sample 1 alternated in
       sign from cycle to cycle (mean -0.56 mV on even cycles and +0.56 mV on
       odd ones). The two CE banks take turns, and the charge that their W 16
       switches inject differs with threshold mismatch (about 0.1 fC on Cf1,
       about 0.5 mV), which the plan's V fit has no term for.
     - high
     - The V fit carries a term of alternating sign, dV, half the
       difference of the two banks' offsets. Refitted, the two records read
       V residuals of 0.109 and 0.101 mV with dV of -0.67 and +0.76 mV. This
       changes the plan's fit and was reviewed (section 2), which added one
       g2 for each bank and a limit on the standard error of b.
     - ``bgain-banks-1`` and ``bgain-banks-2`` in ``tests/bgain.test``, the
       planted bug ``no_bank_term``, and the ``b_trimmed`` row.

   * - 18
     - On the nominal sample the V residual of the trim records grew with the
       window (about 0.07 mV over 18 cycles, 0.11 to 0.17 mV over 50) and b
       moved by 0.1 % to 0.4 % between windows. Refits of the records with
       added terms found a one-cycle memory of about -2.6e-3 of Y(n-1), and
       40-cycle tt transients on copies of the trim deck with groups of the
       extraction's coupling capacitors removed traced it to the top plates of
       the two CE banks, where bank A's p top faced bank B's n top (tap-tbn
       1.51 fF, tan-tbp 1.43 fF, against 0.20 and 0.12 fF uncrossed). The
       idle bank's floating top carried that coupling into the next dump.
     - high
     - A grounded dummy column stands at each place where bank A meets bank B
       (tap tan vss tbp tbn tbp tbn vss tap tan). The crossed couplings read
       0.18 and 0.10 fF, and the memory term of a refit fell from -2.4e-3 to
       +0.1e-3.
     - ``signoff run signoff/cayef_array.toml`` (couplings), the V residual
       of the ``b_trimmed`` records.
   * - 19
     - The E fit refused every trim record of the present OTA (E residual
       0.17 to 0.45 mV in the CI run of commit 4e28344) with a memory of
       about 0.8 % of E(n-1). OTA2's autozero loop in phase 2 rings with a Q
       of about 2.7, and the trim deck's 0.5 ns step cap leaves that ring
       undamped in the simulation, so the frozen s2 charge carried it into
       the next E. A 0.1 ns cap read 0.026 mV on the same deck.
     - high
     - Each OTA gets a damper, 1.7 pF across its outputs through lvt
       transmission gates only while its autozero switch is closed. The
       autozero margins read 68 to 88 deg at tt, ss_cold and ff_hot, and the
       nominal tt record an E residual of 0.042 mV. The trim deck keeps its
       0.5 ns step cap.
     - ``az_pm_v_stage`` and ``az_pm_e_stage`` (loop bench), the E residual
       of the ``b_trimmed`` records.
   * - 20
     - The SNDR row was listed only as not built, although transistors fail it
       at ss_cold, and no document named the input of the b records.
     - medium
     - ``signoff/pending`` and the README state both.
     - No test; documents only.

2. Review of the changed b fit
==============================

The alternating bank offset of finding 17 changes the plan's V fit. The
change was reviewed by a reviewer who had only the specification, the plan
and the change, and who built each case from copies of tcl/bgain.tcl and the
behavioural record writer of the tests, and from copies of three transistor
records of the trim bench (the nominal sample and mismatch samples 1 and 2
at tt, 2026-12-20). No transistor simulation was run for the review. The
findings that the reviewer showed with a case are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The two CE banks also differ in gain. Fitted with one g2 for each
       bank, the transistor windows read g2 of the even bank 0.09 % to
       0.25 % above the odd bank, with the same sign in all six windows, and
       the two mismatch search records were still refused (0.109 and 0.101 mV).
     - high
     - The V fit takes one g2 for each bank, and b is GV (2 g1 - g2), with g2
       the mean of the two. The six windows then read V residuals of 0.044
       to 0.094 mV.
     - ``bgain-banks-3`` and the planted bug ``one_bank_gain``.
   * - R2
     - With bank gains 0.25 % apart, behavioural records with the trim
       bench's windows were accepted by the fit with one g2 with b off by up
       to 0.15 %.
     - high
     - Same as R1.
     - ``bgain-banks-3``.
   * - R3
     - A 0.1 mV residual limit on 14 to 18 rows does not bound the error of
       b. A record with 0.1 mV of white noise on V was accepted with b off by
       0.4 %, and the transistor windows carried a standard error of
       2 g1 - g2 of 0.07 % to 0.13 %.
     - high
     - The fit computes the standard error of b from both fits (with the
       unknowns' degrees of freedom taken off) and refuses b above 0.1 %,
       a fifth of the b_trimmed window. The trim bench prints it beside b.
       The record lengths were kept for the CPU budget.
     - ``bgain-error-1``, ``bgain-error-2`` and the planted bug
       ``no_b_error_limit``.
   * - R4
     - The residual is divided by the row count, so each added column lowers
       it by itself (3 of 60 noisy windows moved from refused to accepted).
     - low
     - Covered by the limit of R3, whose variance takes the unknowns off.
     - ``bgain-error-2``.
   * - R5
     - The sign of dV followed the first row of the window, so the two
       windows of one record read dV of -0.67 and +0.64 mV for the same banks.
     - low
     - The bank sign counts the rst1 falls of the whole record.
     - ``bgain-banks-4``.
   * - R6
     - The E fit also carries a term that alternates with the bank (dE of
       -0.046 and +0.039 mV on the mismatch records), which moved GV by 0.03 %.
     - low
     - The E fit carries dE.
     - ``bgain-banks-5``.

The reviewer also found the fit sound for input content at and near fs/2
(b moved by less than 0.003 %), and showed that the dc row cannot see an
alternating offset, because the weights of the 64-output triangle sum to zero
over alternate outputs. Two questions were raised without a case. dV has no
upper bound, so a gross bank fault would pass the fit while it uses quantizer
headroom; dV is printed by the trim bench but not limited. The source of the
bank gain difference on the nominal sample (0.09 % to 0.14 %) was not traced
to the layout.

3. Review of the autozero dampers and the trim search
=====================================================

The dampers of ``doc/design_notes.rst`` section 1.12 and the trim search of
section 1.13 change the plan's blocks and its verification. The change was
reviewed by a reviewer who had only the specification and the changed plan,
on a clone of commit ec2748a. The reviewer ran the settle, trim and dc benches
and copies of their decks at tt, ss_cold and ff_hot (three tt copies ran with
two ngspice threads and without the project's ngspice settings, and their b
differs from the sign-off runs by 0.03 %). The findings that the reviewer
showed with a case are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - The OTA2 damper makes the E stage worse at ss_cold. The 60-cycle ss_cold
       corner deck of the trim bench read E residuals of 0.514 and 0.422 mV
       with the dampers against 0.117 and 0.080 mV without, and a refit gave E
       a memory of 0.40 % of V(n-1) with the dampers against -0.05 % without.
       The settle bench reads 1,970 ppm for E at ss_cold with both dampers
       and 1,826 ppm with the OTA2 damper alone (against 179 ppm before the
       dampers, on a different V step of the same deck).
     - high
     - Not fixed yet. At ss_cold the DAC levels arrive late in phase 1 (see
       R8), so the autozeroed node is still moving late in the phase, and a
       slower autozero loop follows it less closely. The DAC timing is being
       reworked first, and the damper is then judged again with the settle
       and trim benches at every corner.
     - ``settle_e_stage`` and ``b_trimmed`` at ss_cold (both open).
   * - R8
     - The trim bench gives no b at ss_cold, with or without the dampers. The
       V residual of the ss_cold corner record is 0.365 and 0.259 mV without
       the dampers, and V keeps 0.4 % to 0.7 % of V(n-1).
     - high
     - Not fixed yet. It is the settling failure of ss_cold, which the fit
       does not model, and ``b_trimmed`` stays on ``signoff/pending``.
     - ``b_trimmed`` at ss_cold (open).
   * - R9
     - The CPU plan does not close. The trim runs measured 430 s of CPU for a
       tt sample and 586 s for an ss_cold sample (r of 6.2 s to 6.4 s a cycle
       with the dampers, against 5.39 s before), so the trim bench alone comes
       to about 214 CPU minutes and CI to about 315, against 200.
     - high
     - Not fixed. The tt search repeats at every corner because sign-off
       benches share no results. A search and b_untrimmed taken from the
       stage benches that the model needs would save about 100 CPU minutes.
     - ``doc/simulation_cost.rst``.
   * - R10
     - The plan's b error budget does not close over the whole code range.
       Codes 0 to 15 reach 8 codes below 1000, the bridge line then comes to
       0.21 % at code 15 with the plan's 13 %, and 1/(A beta) at 70 dB with
       beta of 0.19 and 0.34 is 0.26 % and not 0.15 %. Code 15 at a corner
       sums to 0.55 %, about 0.60 % with the scatter of a 26-cycle fit
       (0.04 % to 0.06 % at tt).
     - medium
     - b after trim is measured at every corner and not predicted. The
       codes chosen at tt are 0110 for all 8 samples (signoff sim
       signoff/cayef.toml trim --corner tt --samples 8, commit ec2748a), and
       0101 to 0111 in the CI run of commit 8cc53e3, one to three codes from
       1000, where the budget closes. A code near either end
       of the range would need the budget again.
     - ``b_trimmed``.
   * - R11
     - Active power at tt reads 6.943 mW, 0.057 mW under the specification's
       limit, which leaves no current for settling at ss_cold.
     - medium
     - None. The power of each block is not yet measured.
     - ``active_power``.
   * - R12
     - The quantizer decides as if its thresholds were 1.3 to 1.4 times too
       wide. In the loop the comparator decisions disagreed with an ideal flash
       on the held V in 17 of 25 samples at tt with the dampers and 6 of 13
       without, and E reads 87 to 122 mV rms against 43 mV for an ideal
       flash, which costs about 6 dB of quantization noise.
     - high
     - Not fixed yet. A 20-cycle copy of the tt trim deck with the comparator
       nodes saved points to the cause. The comparators fire with their clock
       ramping over about 0.6 ns, and their kickback pulls the common mode of
       the V lines from 0.88 V to 0.80 V during the decision while the ladder
       taps hold 0.9 V, so the two input pairs of each comparator work at
       different common modes (V of 207 mV was read below the 150 mV
       threshold). This was seen in one cycle. The quantizer block bench
       drives its inputs from 50 ohm and meets trip points within 4 mV, so it
       does not show this. The faster comparator clock of design notes
       section 1.14 (a 0.23 ns edge against 0.67 ns) brought the tt record
       of the nominal sample to 0 misreadings in 20 and E to 51 mV rms, but
       the ss_cold record still misreads 22 of 46 (E of 86 mV rms). There the
       misreadings fall at the outer thresholds (V of -356 mV read above
       -300 mV, -468 mV above -450 mV, while V stayed below the threshold
       through the decision). A 30-cycle copy of the ss_cold deck with the
       comparator nodes saved shows the V lines' common mode falling from
       0.88 V to 0.82 V while the comparators fire, against 3 mV on the
       ladder taps, and the outer comparators (thresholds of -450, -300, +300
       and +450 mV) deciding on the wrong side in 7 of 18 cycles. At those
       thresholds two of each comparator's four input devices sit near their
       threshold voltage at ss_cold, so the decision rests on one device of
       each pair and follows the common-mode difference between the V lines
       and the taps. A diagnostic copy with an ideal 1 pF from each V line
       to ground, which is not a fix because it loads the V stage, cut the
       common-mode drop to about 20 mV, and 2 of 8 outer decisions were
       still wrong (one by 41 mV), so the kick explains only part of it.
       ``doc/design_notes.rst`` 1.17 (2026-12-21) traces the rest: OTA1's
       CMFB reference holds the V lines 21 to 28 mV below the taps, and at
       ss_cold the 0.8 ns decision runs into the fall of their common mode
       as the phase-2 switches open. Behavioural comparators without
       kickback showed the same fall, so it is not the kickback. Thirteen
       copies were tried there; none is kept.
     - Partly. Listed on ``signoff/pending`` as ``quantizer_thresholds``.

The reviewer also found sound, by simulation, the designed trim step (0.2007 %
a code at tt from 52-cycle windows at codes 1000 and 1111), the 26-cycle
windows at tt and ff_hot (the spread of b between windows matches their
standard errors), the damper at tt and ff_hot (the 0.8 % E memory is gone),
the headroom when a damper connects (the lines only move towards the common
mode), and the comparator timing against rst1 (decisions finish 0.25 ns to
0.4 ns before rst1 rises). Mismatch samples, wake, standby and the loop bench
were not part of the review.
