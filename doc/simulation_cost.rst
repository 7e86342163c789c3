=========================
CAYEF simulation cost
=========================

1. CPU time per cycle
=====================

The run counts of the benches follow r, the CPU seconds that ngspice takes
for one simulated 25 ns clock cycle of the whole modulator. r is the user and
system time that ``/usr/bin/time`` reports for the whole ngspice process,
divided by the cycles of the run, so it includes parsing and the operating
point. The analysis time that ``rusage time`` prints follows the wall clock
and grows with the load of the machine (365.6 s against 321.3 s of CPU in run
D1), and the earlier figures of 3.9 s and 6.4 s were read from it.

The deck measured is the dc deck at tt and xdc 0.04 of commit dd45f1c, with
the extracted array. After flattening it contains the parts in the following
table.

.. list-table::
   :header-rows: 1

   * - Part
     - Count
   * - MOS
     - 1,171
   * - MIM capacitors
     - 407, of which 174 are array dummies with both plates on vss
   * - Coupling capacitors of the extraction
     - 1,286
   * - Poly resistors
     - 19
   * - Circuit equations
     - 6,323
   * - Matrix non-zeros after KLU fill-in
     - 47,716

Device evaluation takes most of the time. In run D1 the matrix load took
268.5 s of the 365.6 s of analysis, the KLU factor 45.8 s, the solve 11.4 s
and the truncation error check 12.1 s. A cycle holds 151 accepted and 36
rejected time points and 892 Newton iterations, about 4.8 iterations a point.

All runs below were made on 2026-12-20 from a clone of commit dd45f1c, one
ngspice thread each, while other runs kept the load average of the 8-core
machine between about 4 and 13. Runs D0 and T0 are ``signoff sim`` runs. The hand runs are
``ngspice -b`` on a copy of the deck that D0 or T0 wrote, with ``rusage all``
added and only the option or ``.tran`` line changed, timed with
``/usr/bin/time``. The runs are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Command or deck
     - Solver settings
   * - D0
     - ``signoff sim signoff/cayef.toml dc --corner tt --at xdc=0.04``
     - KLU, device bypass, 0.5 ns step cap (as committed)
   * - D1
     - dc deck of D0, 74 cycles
     - as committed
   * - D2
     - dc deck of D0
     - 1 ns step cap (fourth ``.tran`` argument)
   * - D3
     - dc deck of D0
     - ``method=gear``
   * - D4
     - dc deck of D0
     - ``reltol=1e-4``
   * - D5
     - dc deck of D0
     - no device bypass
   * - D6
     - dc deck of D0
     - ``reltol=1e-4``, no device bypass
   * - T0
     - ``signoff sim signoff/cayef.toml trim --corner tt --samples 0``
     - KLU, 0.5 ns step cap (as committed)
   * - T1
     - search deck of T0, code 1000 to cycle 60, code 12 to cycle 110
     - as committed
   * - T2
     - deck of T1
     - ``reltol=1e-4``
   * - T3
     - search deck of T0, 46 cycles
     - device bypass added

The dc runs gave the figures in the following table. The codes are the 64
outputs that benches/dc_post.tcl reads.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU (s)
     - r (s)
     - Points accepted, rejected
     - Newton iterations
     - dc.error_pct
     - dc.power_mw
     - Codes changed, first
   * - D0
     - not timed
     - not timed
     - not counted
     - not counted
     - 0.0758
     - 5.6268
     - reference
   * - D1
     - 321.3
     - 4.34
     - 11,198, 2,700
     - 66,019
     - 0.075758
     - 5.62680
     - none
   * - D2
     - 284.3
     - 3.84
     - 10,079, 2,719
     - 62,666
     - 0.040246
     - 5.62636
     - 12, output 15
   * - D3
     - 485.7
     - 6.56
     - 16,513, 4,908
     - 92,357
     - 0.075758
     - 5.62064
     - 15, output 28
   * - D4
     - 772.0
     - 10.43
     - 29,008, 10,946
     - 157,864
     - 0.063920
     - 5.62492
     - 26, output 1
   * - D5
     - 391.8
     - 5.29
     - 11,202, 2,704
     - 66,058
     - 0.063920
     - 5.62663
     - 15, output 18
   * - D6
     - 927.5
     - 12.53
     - 28,977, 10,891
     - 157,245
     - 0.052083
     - 5.62454
     - 22, output 1

Every setting that moves the time grid changed some codes, and dc.error_pct
moved by 0.012 to 0.036 % FS, against the 0.005 % FS that a setting change
may move it. The sum of the 64 codes stayed at 241 in every run, and the
error moved only because the triangular weight falls on the changed codes
at other places. The figure thus carries a numerical scatter of about
0.04 % FS, which is 8 % of its limit. No setting was kept,
and r stays at 4.34 s on the dc deck.

Device bypass saves 18 % on the dc deck (D5 against D1) but must not be used
in the trim deck. In run T3 it held V near zero until cycle 9 and left
it wrong until about cycle 19, so the fit of the code 1000 half gave b of
0.7365 with an E residual of 14.4 mV rms. The trim deck therefore runs
without bypass at r of 5.39 s (T1, 592.6 s of CPU for 110 cycles).

2. Trim record length
=====================

The records of this section were made before the autozero dampers of
``doc/design_notes.rst`` section 1.12, while OTA2's autozero ring was left in
every E sample. The b fit skips 4 samples of each window and needs at least
three codes in it. Windows of the T1 and T2 records, refitted by
``cayef::bgain::fit`` with its residual limit raised, gave the values in
the following table. Windows start at cycle 4 for code 1000 and at cycle 60
for code 12.

.. list-table::
   :header-rows: 1

   * - Code
     - Window (cycles)
     - Samples
     - b, T1
     - V residual, T1 (mV rms)
     - b, T2
     - V residual, T2 (mV rms)
   * - 1000
     - 14
     - 10
     - 0.992535
     - 0.115
     - 0.995669
     - 0.097
   * - 1000
     - 18
     - 14
     - 0.995348
     - 0.127
     - 0.997395
     - 0.092
   * - 1000
     - 22
     - 18
     - 0.996538
     - 0.126
     - 0.998105
     - 0.114
   * - 1000
     - 30
     - 26
     - 0.999514
     - 0.169
     - 0.999258
     - 0.136
   * - 1000
     - 42
     - 38
     - 0.999622
     - 0.166
     - 0.999364
     - 0.143
   * - 1000
     - 56
     - 52
     - 0.999783
     - 0.171
     - 0.999614
     - 0.140
   * - 12
     - 16
     - 11
     - 1.006135
     - 0.127
     - 1.005860
     - 0.081
   * - 12
     - 20
     - 15
     - 1.006516
     - 0.117
     - 1.006837
     - 0.097
   * - 12
     - 30
     - 25
     - 1.006400
     - 0.107
     - 1.007621
     - 0.103
   * - 12
     - 50
     - 44
     - 1.006415
     - 0.118
     - 1.008832
     - 0.149

The committed halves (T0, cycles 4 to 26 and 26 to 46) gave b of 0.996536
and 1.006892 with V residuals of 0.126 mV and 0.127 mV rms, so the search at
tt is refused on the nominal sample and the run ends before its corner
record. Windows of 12 cycles hold too few samples, and some windows of 14
cycles hold only two codes.

In T1 the V residual is above 0.1 mV rms in every window. A tenfold tighter
reltol (T2) brings it under the limit only in windows of 20 cycles or fewer,
so the residual comes from the circuit or the fitted equation and not from
the solver. b moves by up to 7e-3 with the window length and by up to 3e-3
with reltol, where GV moves from 1.0077 to 1.0096. No window length keeps b within 1e-4, so the record
lengths of benches/trim.tcl are left as they are.

``trim_source`` wrote the switch time with four digits, so a switch at cycle
40 or later would have given two equal PWL times. It writes six digits now.

With the dampers the residuals fell to about 0.02 to 0.07 mV and the
standard error of b became the limit (design notes section 1.13). Each
window now starts at cycle 8 or at the code switch and holds 26 cycles, and
the search measures code 1000 alone. A search record is 34 cycles, the
corner record 34 cycles at tt and 60 at ss_cold and ff_hot.

3. Run counts and CI time
=========================

The benches run the counts in the following table in one CI run of
``signoff run signoff/cayef.toml``. The CPU minutes use r of 4.34 s for the
decks with device bypass (D1) and 5.39 s for the trim deck (T1), both at tt.
The ss_cold and ff_hot runs were not timed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Cycles a run
     - CPU (min)
   * - dc (dc_typical, dc, active_power)
     - 12
     - 74 (8 to the ready cycle, 64 outputs, 2 to spare)
     - 64
   * - wake
     - 3
     - 120, with the sequencer
     - about 30, from a run of 600 s at tt, not run again
   * - settle
     - 3
     - 10 at 40 MHz and two phases of 75 ns, at tight tolerances
     - about 10, not run again
   * - standby
     - 1 (ff_hot)
     - 48
     - not timed
   * - trim, search at tt
     - 24 (8 samples at 3 corners)
     - 34 (code 1000)
     - 73
   * - trim, corner record
     - 24
     - 34 at tt, 60 at ss_cold and ff_hot
     - 111
   * - loop, ota_gain, bias
     - 3 each
     - AC, and a 3 us start-up transient
     - not timed
   * - planted fault of the OTA
     - 3
     - ota_gain at each corner
     - not timed
   * - loop, ota_gain, bias at the crossed corners (``signoff/cayef_crossed.toml``)
     - 4 each
     - AC, and a 3 us start-up transient
     - about 3 (2 min 34 s user and 10 s system for the whole ``signoff run``
       by ``time``, 2026-12-21)

The timed benches come to about 288 CPU minutes, against the 200 CPU minutes
that a 2-core CI machine allows within its 120 minutes. The search at tt is
the same transient at every corner of a sample, because sign-off benches
share no results, so 49 of its 73 minutes repeat work that is already done.
A search taken from stage benches, which the model needs as well, would
remove those minutes and leave about 240, so r would still have to fall by
about a sixth.

4. Measured CI runs
===================

Four clean-clone runs (``bash .ci/run`` with CI=true and an empty HOME on a
fresh clone, with a read-only copy of the shared folder beside it, 8 cores;
commits 4e28344 and 8cc53e3 on 2026-12-20, d8b09c9 and afc922c on
2026-12-21) were timed with ``/usr/bin/time``. Commit d8b09c9 changes
documents only against 8cc53e3's circuits and benches; commit afc922c widens
the damper switches, changes the bias and OTA benches and adds the twelve
runs of ``signoff/cayef_crossed.toml``. For the first 12 minutes of the run of
afc922c three quantizer benches of the work tree ran beside it. Their figures
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Commit 4e28344
     - Commit 8cc53e3
     - Commit d8b09c9
     - Commit afc922c
   * - Wall time
     - 35 min 5 s
     - 50 min 45 s
     - 39 min 3 s
     - 52 min 27 s
   * - CPU time (user and system, .ci/run and every process it waited for)
     - 15,051 s, about 251 min
     - 21,238 s, about 354 min
     - 8,308 s, about 138 min
     - 22,779 s, about 380 min
   * - Spec stage of ``signoff run signoff/cayef.toml``
     - 1,998 s of wall time
     - 2,941 s of wall time
     - 2,290 s of wall time
     - 3,007 s of wall time
   * - Trim bench
     - all 24 runs ended at the tt search, which the fit refused
     - every run simulated its search and its corner record; the 8 ss_cold
       runs ended at the fit of the corner record
     - as for commit 8cc53e3
     - as for commit 8cc53e3

In the runs of commits 8cc53e3 and d8b09c9 each run of the spec stage took
one core and no more than eight ran at once, so the wall time of its runs,
summed over a bench, approximates the CPU time of that bench (for d8b09c9,
from the first to the last file time of each run folder). The sums are given
in the following table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Summed wall time (min), 8cc53e3
     - Summed wall time (min), d8b09c9
     - Summed wall time (min), afc922c
   * - trim
     - 24
     - 222
     - 84
     - 239
   * - dc
     - 12
     - 72
     - 32
     - 103
   * - wake
     - 3
     - 36
     - 14
     - 32
   * - settle
     - 3
     - 12
     - 3
     - 10
   * - standby
     - 1
     - 6
     - 2
     - 6
   * - bias, loop, ota_gain
     - 9
     - 5
     - 2
     - 2
   * - bias, loop, ota_gain at the crossed corners
     - 12
     - not run
     - not run
     - 2

The run of commit 8cc53e3 is over the 200 CPU minutes that a 2-core CI
machine allows by about three quarters, and the trim bench alone is over it.
The run of commit d8b09c9 simulated the same decks and came to about 138 CPU
minutes, within the 200, but its trim, dc and wake benches ran 2.2 to 2.7
times faster than those of 8cc53e3 and its settle and standby benches 3 to 4
times (a trim run took about 4 minutes against about 9), which
points to a faster host rather than to less work; the cause was not traced
further. The budget is therefore not shown to hold on a machine as slow as
that of 2026-12-20, and the savings below are still owed. The run of commit
afc922c, on 2026-12-21 again, took about 380 CPU minutes, with trim and dc
runs as slow as those of 8cc53e3 or slower; the crossed-corner rows added
about 2 of them.
Two later clean-clone runs, made the same way on 2026-12-21, of commits
08fd0c3 and 0e7abe4 (documents, comments and the bench list of the crossed
configuration changed after afc922c), took 45 min 31 s and 20,347 s of CPU
(about 339 min), and 45 min 13 s and 20,072 s (about 335 min). The run of
commit 032d494 (documents and a comment after 0e7abe4), with nothing else
running beside it, took 51 min 5 s and 22,972 s of CPU (about 383 min), with
the same figures, and the run of commit 1b29fed (two device comments after
it) 51 min 54 s and 22,968 s (about 383 min). Every run of 2026-12-21 is
over the 200 CPU minutes.
A trim run costs about 6.2 s to 6.4 s of CPU a cycle with the dampers
(doc/design_review.rst, R9), and the 16 searches at tt that repeat for the
ss_cold and ff_hot runs cost about 60 of its 222 minutes. Taking the search
and b_untrimmed from the stage benches that the model needs would save about
100 minutes, and r must still fall by about a fifth.
