========================
CAYEF crossed corners
========================

1. Runs
=======

The locked corners pair slow devices with the low supply and the cold end,
and fast devices with the high supply and the hot end. Each block's shortest
bench is also run at four crossings that the specification's ranges allow,
given in ``signoff/cayef_crossed.toml`` and in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ff_low_hot
     - ff
     - 1.62
     - 85
     - low
   * - ss_high_cold
     - ss
     - 1.98
     - -40
     - high
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 85
     - high

CI signs off the rows of that configuration: the loop margins, the OTA gains
and the bias start-up, with the same limits as at the locked corners. ``make
crossed`` (``scripts/crossed.tcl``) runs every bench of the configuration by
hand, with ``signoff sim signoff/cayef_crossed.toml BENCH --corner C`` for
each bench and corner; the clock generator, comparator and quantizer benches
have no row there. The whole-modulator benches (dc, wake, settle and trim)
are not run at the crossings.

All benches were run at the four crossings on 2026-12-21 on the circuits of
commit 19c4546, the array extracted. The failures found there are in section
1.16 of ``doc/design_notes.rst``. The loop, ota_gain and bias benches were run
again after the mends (damper pfet switches of W 40, dampers and output loads
in the bias bench, starting guesses in the OTA bench); the clock generator,
comparator and quantizer benches do not contain the parts that changed.

2. Results
==========

The figures are from the schematic of each block, the array extracted. Where
a figure changed with the mends, the table gives it as committed before and
after.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ff_low_hot
     - ss_high_cold
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - loop, smallest of the differential and CMFB margins (deg)
     - 82.8
     - 81.4
     - 88.4
     - 82.7
   * - loop, OTA1 in autozero (deg), before and after
     - 72.6, 70.2
     - 75.4, 74.9
     - 73.9, 80.4
     - 74.8, 73.8
   * - loop, OTA2 in autozero (deg), before and after
     - 67.8, 68.3
     - 75.4, 75.4
     - **56.0**, 61.5
     - 78.1, 77.1
   * - loop, V-stage crossover (MHz)
     - 209
     - 189
     - 351
     - 144
   * - ota_gain, A0 at the common mode (dB)
     - 77.1
     - 83.4
     - 82.6
     - 80.8
   * - ota_gain, A0 at the swing ends (dB)
     - **54.8**
     - 82.2
     - 77.4
     - 79.6
   * - ota_gain, gm (mS)
     - 9.87
     - 9.56
     - 12.31
     - 7.34
   * - bias, start-up (ns), before and after
     - 159.8, 159.1
     - 163.5, 159.4
     - **760.6**, 165.8
     - 160.5, 158.6
   * - clockgen, smallest phase gap (ns)
     - 0.695
     - 0.505
     - 0.756
     - 0.523
   * - clockgen, early-edge lead (ns)
     - 0.438 to 0.509
     - 0.250 to 0.271
     - 0.333 to 0.371
     - 0.355 to 0.382
   * - clockgen, largest 10 to 90 % edge (ns)
     - 0.293
     - 0.184
     - 0.263
     - 0.210
   * - comparator, slowest decision at 1 mV (ns)
     - 0.377
     - 0.484
     - 0.780
     - 0.291
   * - quantizer, largest trip error (mV)
     - 3.85
     - 3.85
     - 11.39
     - 7.57
   * - quantizer, slowest decision (ns)
     - 0.596
     - 0.627
     - 0.999
     - 0.464
   * - quantizer, DAC errors
     - 0
     - 0
     - 0
     - 0

The ota_gain figure at ss_cold_rc_low before the mend was 77.4 dB as well,
but its low swing end was read at a failed operating point (design notes
1.16); the loop, ota_gain and bias figures after the mends are those of
``signoff run signoff/cayef_crossed.toml`` in the clean-clone CI run of commit
afc922c.

3. Findings
===========

Three failures were mended. The bias bench's OTAs rang because the bench left
their outputs bare, and the bench now loads them as the core does. OTA2's
autozero margin at ss_cold_rc_low read 56.0 deg, and the damper's pfet
switches went from W 32 to W 40, which gives 61.5 deg there and lowers no
autozero margin at the locked corners by more than 1.4 deg. The OTA bench's
low swing end failed to converge at ss_cold_rc_low and now starts from
guesses.

The OTA's gain at the swing ends stays at 54.8 dB at ff_low_hot against the
70 dB of ``ota_a0_swing``, because its PMOS output stack is 107 mV short of
saturation at the top of the swing there. Three attempts, recorded in
``signoff/attempts/``, show it out of reach within the active-power limit and
the autozero margins (design notes 1.16), and the row stays on
``signoff/pending``.

The quantizer's trip points spread at ss_cold_rc_low and ff_hot_rc_high: the
outer thresholds (plus and minus 450 mV) trip 11.4 mV and 7.6 mV wide, about
2.5 % and 1.7 % of the threshold, against at most 3.9 mV at the other two
crossings and the locked corners (0.10 mV at tt, 3.91 mV at ss_cold and 0.08
mV at ff_hot; ``signoff sim signoff/cayef.toml quantizer``, 2026-12-21, with
a slowest decision of 1.1 ns at ss_cold). No row judges the trip points;
their reading in the running loop at ss_cold is the open case
``quantizer_thresholds``. The clock generator's early-edge lead leaves its
design window of 0.25 ns to 0.45 ns at ff_low_hot (0.509 ns) and reaches its
lower end at ss_high_cold (0.250 ns). Both leads keep the top plates open
before the bottom plates, which is what bottom-plate sampling needs, so no
change was made. Every other figure holds at all four crossings.