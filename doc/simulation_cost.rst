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
   * - ``signoff run signoff/cayef.toml``, dc bench, 12 runs of 72 cycles, six at once
     - KLU and device bypass, 0.5 ns step cap
     - 3.5 to 4.1 (mean 3.9)

The 8-cycle runs carry about 30 s of operating point each, which the 72-cycle
runs spread thinly, so r is 3.9 s with the settings that the benches use.
The wake deck adds the sequencer and the top level and ran 120 cycles in
about 600 s at tt (5 s a cycle) in ``signoff sim signoff/cayef.toml wake
--corner tt``.

2. Run counts and CI time
=========================

CI_TABLE
