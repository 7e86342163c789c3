===========================
Trim search mismatch draws
===========================

1. Typical header
=================

The trim bench chooses its code at tt, 27 C, 1.8 V with the run's own
mismatch sample. ``tcl/header.tcl`` makes that typical header from the
sign-off header of the run by exchanging the process, passive-corner,
temperature and supply lines, and keeps the seed and every other line, so the
devices draw their mismatch in the same order.

2. Recorded run
===============

``make draws HEADER=...`` simulates two devices under a sign-off header and
under its typical copy, each with mismatch on and with ``mismatch_factor`` 0,
and prints the difference of delvto. It was run on 2026-12-19 on the headers
that ``signoff run signoff/cayef.toml`` (commit 8c135a1) wrote for three trim
runs. The draws below are the same under both headers to the printed digit.

.. list-table::
   :header-rows: 1

   * - Sign-off header
     - Header
     - nfet_01v8_lvt 5/0.7 (mV)
     - nfet_01v8 2/1 (mV)
   * - ss_cold, sample 3
     - corner / typical copy
     - -3.7894 / -3.7894
     - +2.4749 / +2.4749
   * - ff_hot, sample 5
     - corner / typical copy
     - +3.2536 / +3.2536
     - -4.4147 / -4.4147
   * - tt, sample 2
     - corner / typical copy
     - -5.4111 / -5.4111
     - +0.5304 / +0.5304

The check was made on a two-device deck, not on the whole modulator. The
modulator's netlist is the same text under both headers, so its devices draw
in the same order, but that was not simulated device by device.
