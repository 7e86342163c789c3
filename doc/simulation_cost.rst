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
runs spread thinly, so r was 3.9 s with the settings that the benches use.

The second OTA, the widened switches and the drawn array raised r. Two dc
runs at tt (xdc 0.04, 74 cycles) made side by side on 2026-12-20 with
``signoff sim signoff/cayef.toml dc``, one on the schematic array
(``--schematic``) and one on the extracted array, took 372 s and 477 s of
analysis time, so r is about 5.0 s on the schematic and 6.4 s on the
extracted array, whose 1,254 coupling capacitors cost about 28 %. The machine
carried other runs at the time, which inflates both. The hand-written clock
generator and DAC drivers cut 281 devices and each Newton iteration by 19 %,
but their sharper edges added time points, so a run fell only 8 % (394 s to
399 s against 430 s to 435 s, two hand runs of each, same deck).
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
   * - dc (dc_typical, dc, active_power)
     - 12
     - 74 (8 to the ready cycle, 64 outputs, 2 to spare)
   * - wake
     - 3
     - 120, with the sequencer
   * - settle
     - 3
     - 10 at 40 MHz and two phases of 75 ns, at tight tolerances
   * - standby
     - 1 (ff_hot)
     - 48
   * - trim
     - 24 (8 samples at 3 corners)
     - 46 for the tt search (code 1000, then code 12 from cycle 26), and 46 at
       the corner (26 at tt) once the search fits
   * - loop, ota_gain, bias
     - 3 each
     - AC, and a 3 us start-up transient
   * - planted fault of the OTA
     - 3
     - ota_gain at each corner

At r of about 6.4 s these come to about 2,500 whole-modulator cycles while the
trim fit refuses its records at the search, or about 270 CPU minutes, which is
over the 200 CPU minutes that a 2-core CI machine allows. Once the trim search
fits, its corner runs add about 1,000 cycles more. The measured CPU time of
the CI run is given below.

The last clean-clone run of this design (``bash .ci/run`` with CI=true and an
empty HOME on a fresh clone of commit 27bdf28, with a read-only copy of the
shared folder beside it, 8 cores) was started at 05:16 on 2026-12-20. By 05:45
it had passed the 46 measurement tests, caught all 10 planted bugs of the
tests, passed the lock and rebuilt checks of ``signoff run
signoff/cayef.toml``, finished 9 of the 12 dc runs (each with the same
error as the hand runs of the README) and was running the rest with the trim
bench's tt samples. It had not finished when the session ended, so its wall time and
CPU minutes are not recorded here. Its spec stage had then run for about 28
minutes with 8 runs at a time, which points at more than an hour of wall time
and well over 200 CPU minutes for the whole run. The trim bench costs most,
because on the extracted array its tt search now fits and each tt sample runs
its corner record as well.
