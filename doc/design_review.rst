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
