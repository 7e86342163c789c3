=========================
CAYEF simulation cost
=========================

1. CPU time per cycle
=====================

The run counts of the benches follow r, the CPU seconds that ngspice takes
for one simulated 25 ns clock cycle of the whole modulator. r was measured on
the dc deck (benches/dc.sp, cayef_core with 1,136 MOS, 233 MIM capacitors
and 17 resistors after flattening, 72 cycles), one ngspice thread a run, with
the analysis time that ``rusage time`` reports, including the operating point.

.. list-table::
   :header-rows: 1

   * - Run
     - Solver settings
     - r (s a cycle)
   * - First dc deck, 8 cycles, hand run, 2026-12-19
     - SPARSE, 50 ps step cap
     - about 34
   * - Same deck, 8 cycles, hand run
     - KLU, 0.5 ns step cap
     - 12.5
   * - Same deck, 8 cycles, hand run
     - KLU and device bypass, 0.5 ns step cap
     - 9.1
   * - Full run of commit 8c135a1, dc bench, 12 runs of 72 cycles, six at once
     - KLU and device bypass, 0.5 ns step cap
     - 3.5 to 4.1 (mean 3.9)

The 8-cycle runs carry about 30 s of operating point each, which the 72-cycle
runs spread thinly, so r is 3.9 s with the settings that the benches use.
The wake deck adds the sequencer and the top level and ran 120 cycles in
about 600 s at tt (5 s a cycle) in ``signoff sim signoff/cayef.toml wake
--corner tt``.

2. Run counts and CI time
=========================

The benches run the counts below in one CI run. The cycles are whole
modulator cycles of 25 ns.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Cycles a run
     - CPU in the CI run of commit b819be6
   * - dc (dc_typical, dc, active_power)
     - 12
     - 104
     - 525 to 750 s a run
   * - wake
     - 3
     - 120, with the sequencer
     - 490 to 520 s a run
   * - standby
     - 1 (ff_hot)
     - 48
     - short
   * - trim
     - 24 (8 samples at 3 corners)
     - 72 for the tt search; the corner run (38 or 72) is not reached while the fit refuses the record
     - 410 to 750 s of wall time a run, from the file times
   * - loop, bias
     - 3 each
     - AC, and a 3 us start-up transient
     - under a minute a run

The CI run of commit cce0cfb (``bash .ci/run`` on a clean clone with an
empty HOME, 8 cores, nothing else running, 2026-12-19) took 28 min 31 s of
wall time and 206 CPU minutes, inside the 30 minute aim. An earlier CI run of
commit b819be6, with the same circuits and benches, took 50 min 15 s while
another full sign-off run shared the cores for about 35 minutes.

The trim bench takes about half of the CPU time. Its counts are fixed by the
specification (8 samples at every corner) and by the fit (30 cycles a code
after 8 of settling). Once the fit accepts the records, the corner runs add
about 24 x 72 cycles, or about 15 minutes on 8 cores, which takes CI past the
30 minute aim; the tt runs already reuse the search for code 1000. The dc
bench starts its 64 outputs at cycle 40 because of the start-up overload in
the design notes, which costs about 3 minutes a CI run until the CMFB start
is mended.
