========================
CAYEF crossed corners
========================

1. Runs
=======

The locked corners pair slow devices with the low supply and the cold end,
and fast devices with the high supply and the hot end. Each block's shortest
bench was also run once at four crossings that the specification's ranges
allow, outside CI, with ``make crossed`` (``scripts/crossed.tcl`` runs
``signoff sim signoff/crossed/cayef_crossed.toml BENCH --corner C`` for each
bench and corner). The corners are given in the following table.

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

The runs were made on 2026-12-20 with the second OTA, the hand-written clock
generator and DAC drivers, and the second drawn array (its extraction, in the
loop bench), as committed before the runs. The whole-modulator benches (dc,
wake, settle and trim) were not run at these corners, and the quantizer bench
(which runs with a tight truncation tolerance) was stopped unfinished after 18
minutes at each corner, so the quantizer has no crossed-corner figure yet.

2. Results
==========

The figures below are from the schematic of each block, the array extracted.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ff_low_hot
     - ss_high_cold
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - loop, smallest of the four phase margins (deg)
     - 87.1
     - 85.4
     - 90.5
     - 86.2
   * - loop, V-stage crossover (MHz)
     - 126
     - 111
     - 176
     - 84
   * - ota_gain, A0 at the common mode (dB)
     - 72.6
     - 77.2
     - 76.6
     - 74.7
   * - ota_gain, A0 at the swing ends (dB)
     - **52.5**
     - 75.7
     - 72.5
     - 73.6
   * - ota_gain, gm (mS)
     - 5.49
     - 5.23
     - 6.78
     - 4.04
   * - bias, start-up (ns)
     - 122
     - 119
     - 131
     - 116
   * - clockgen, smallest phase gap (ns)
     - 0.67
     - 0.57
     - 0.86
     - 0.52
   * - clockgen, early-edge lead (ns)
     - 0.40 to 0.48
     - 0.24 to 0.25
     - 0.31 to 0.35
     - 0.32 to 0.36
   * - clockgen, largest 10 to 90 % edge (ns)
     - 0.29
     - 0.18
     - 0.26
     - 0.21
   * - comparator, slowest decision at 1 mV (ns)
     - 0.42
     - 0.54
     - 0.86
     - 0.33

3. Findings
===========

The OTA loses its gain at the ends of the V-stage swing at ff_low_hot. There
the fast devices and the 85 C bias current (1.61 mA an OTA) leave the output
stack 89 mV short of saturation at the ends of a 0.26 V swing a side from a
1.62 V supply, and A0 falls to 52.5 dB against the 70 dB of the project's
``ota_a0_swing`` row. The case stays on ``signoff/pending`` as
``crossed_ff_low_hot`` until the OTA is mended. The early-edge lead of the
clock generator leaves its design window of 0.25 ns to 0.45 ns at
ff_low_hot (0.48 ns) and at ss_high_cold (0.24 ns). Both leads keep the top
plates open before the bottom plates, which is what bottom-plate sampling
needs, so no change was made. Every other figure holds at all four crossings.

Later design changes were run again at the crossings where they bear on a
finding. With the OTA of 1.16 mA tail, ``signoff sim
signoff/crossed/cayef_crossed.toml ota_gain --corner ff_low_hot``
(2026-12-20) read A0 of 77.2 dB at the common mode and 54.8 dB at the swing
ends (margin -106 mV), so the finding stands. With the clock generator of
section 1.10 of the design notes the clockgen bench read early-edge leads of
0.438 ns at ff_low_hot and 0.249 ns at ss_high_cold, and gaps of 0.505 ns or
more at both.
