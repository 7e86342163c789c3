=====================
CAYEF array layout
=====================

1. Design
=========

The drawn core of the macro is ``cayef_array``, every loop capacitor, switch
and trim element of ``spice/cayef_array.spice``. It is placed and wired by
``scripts/array_layout.tcl``, which Magic runs in batch with the kit's
magicrc. ``make layout`` writes ``build/layout/cayef_array.gds``. The
transistors come from the kit's Magic generators, and the script paints the
MIM units, wires and vias itself. The switch sizes are held in one table at
the top of the script, copied from the schematic.

1.1 Floorplan
-------------

The layout is 331.7 um wide and 343.0 um high (113,760 um2). Its parts are
listed below from top to bottom.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Contents
   * - Top switch row
     - Autozero switches MR1, CE top switches MAT and MBT, bridge resets MFR.
       Clock tracks lie above the devices and summing-node tracks below them.
   * - Top buses
     - Metal5 buses s1p, vss, s1n, tan, tbn, vss, tbp and tap, lowest first
   * - Unit grids
     - The main grid of 36 by 4 units of 30 fF and, to its left, the trim grid
       of 16 by 5 units of 2 um, each inside its own ring of dummy units
   * - E-stage buses
     - Metal5 buses s2p and s2n over a grounded metal4 shield
   * - Landing tracks
     - Metal3 tracks on which the bottom-plate lanes of both grids end
   * - Switch rows
     - Loop switches, DAC switches and two rows of trim switches, each with its
       signal tracks above and its clock tracks below
   * - Feedthroughs
     - Metal2 lines at the left edge that join the tracks of one net in
       different rows, each between two grounded lines

1.2 Unit grids
--------------

Each column of the main grid carries one top-plate net, as given in the
following table. The columns mirror about the centre of the grid, and the p
and n columns of every branch alternate.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Columns
     - Top plate
     - Units
   * - 0 to 5, 30 to 35
     - s2p, s2n
     - CV, Cf2 and DAC
   * - 6 to 9, 26 to 29
     - tap, tbn, tbp, tan
     - CE banks, crossed (A B B A on each side)
   * - 10 to 25
     - s1p, s1n
     - Cx, Cf1 and C2E

Every branch but the DAC has its centroid exactly at the centre of the grid,
on each side. The seven DAC units of a side fill eight slots, so their
centroid lies 2.1 to 2.2 columns right of and 0.2 rows below the centre. The
trim grid holds the p side in its left half and the n side, mirrored, in its
right half, with the two bridge units side by side at the top of the middle
columns. Every dummy unit has its top plate shorted to its bottom plate by a
via3 on its tab, and sits on vss.

1.3 Wiring
----------

The capm of each unit is contacted to a metal4 plate, and a metal4 strap over
the left part of the column joins the plates. V-stage straps leave the grid
upward and E-stage straps downward, each hopping the dummy ring on metal5, so
that no summing node runs below the array next to an E line. The bottom plate
has a tab below its capm that starts right of the strap, and a via2 on the tab
drops to a metal2 lane under the column. The lanes end on the landing tracks.

In a switch row the drain and source of each device rise on metal2 to the
signal tracks, and the gate and body fall to the clock tracks, so that no
clock line runs beside a summing-node track. The top row is mirrored, which
keeps its clock tracks away from the top buses. Every signal track has a vss
track on each side. Summing nodes and the trim's floating nodes lie farthest
from the devices, where no other strap crosses them. The V and E lines lie
nearest the devices, because the autozero switches join them to the summing
nodes.

2. Results
==========

The checks were run on 2026-12-20 with ``signoff run
signoff/cayef_array.toml -v`` on the layout that ``make layout`` wrote. Their
results are given below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Check
     - Result
   * - drc
     - No violation in the kit's KLayout deck or Magic's full rules
   * - lvs
     - 380 devices and 66 ports match the schematic
   * - pex
     - Capacitance only, 7.9 pF of wiring in all
   * - spec, b_caps
     - Missed at every corner, see section 3

The extracted netlist ``build/extracted/cayef_array.spice`` (``signoff
extract signoff/cayef_array.toml``) gives the following wiring capacitance on
the summing nodes. Clock coupling is that of the switches on each node, whose
gates lie beside their own drain and source metal.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 34 18

   * - Node
     - From eop (fF)
     - From eon (fF)
     - From clock lines (fF)
     - To vss (fF)
   * - s1p
     - none
     - none
     - 3.07 (sat 0.61, sbt 0.61, rst1 0.51)
     - 66.2
   * - s1n
     - none
     - none
     - 3.06
     - 66.1
   * - s2p
     - 16.33
     - 0.44
     - 0.83 (rst2 0.48, rst2_b 0.36)
     - 109.5
   * - s2n
     - 0.38
     - 15.93
     - 0.82
     - 140.4

The extraction holds no capacitor at all between a V-stage summing node and
an E line, and its smallest capacitor is 1 aF. The coupling of s2p to eop
(s2n to eon) lies in parallel with Cf2. Other couplings of note are s1p to
s1n 21.3 fF and s2p to s2n 32.0 fF, mostly between neighbouring columns and
along the E-stage buses, and ftp to s1p 4.9 fF (ftn to s1n 4.7 fF) beside the
9.2 fF bridge unit.

The bench ``benches/array_ratio.sp`` sets the array's switches as in each
phase, drives a line pair differentially at 1 MHz and reads the current into
a summing node held at 0.9 V. It prints Cf1 and Cf2, 2 g1 - g2 for each bank
and side, GV for each side, and b = GV (2 g1 - g2) for each side with the trim
at code 1000. The figures below come from the run above, and the schematic
column from ``signoff sim signoff/cayef_array.toml array_ratio --corner tt
--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Figure
     - Schematic, tt
     - tt
     - ss_cold
     - ff_hot
   * - Cf1 (fF)
     - 239.6
     - 255.5
     - 296.3
     - 218.8
   * - 2 g1 - g2
     - 1.002
     - 0.9854 to 0.9869
     - 0.9877 to 0.9891
     - 0.9826 to 0.9842
   * - GV
     - 1.000
     - 0.9842 to 0.9886
     - 0.9863 to 0.9903
     - 0.9816 to 0.9866
   * - b_caps
     - 1.002
     - 0.9712 to 0.9744
     - 0.9755 to 0.9782
     - 0.9659 to 0.9696

3. Open points
==============

The row b_caps requires b from the array's capacitances to lie between 0.99
and 1.01, so that the trim (-1.4 % to +1.6 % about code 1000) can reach b = 1
after the OTA gain loss. The drawn array gives 0.966 to 0.978. Every unit
carries about 1.55 fF of wiring between its plates, which leaves the ratios
alone, but Cf1 carries 4.7 fF and Cf2 3.7 fF more than their share. About
2.5 fF of each is the drain and source metal of the W 12 autozero switch
(MR1, MR2) inside the kit's device layout, and the rest is their straps. This
excess does not scale with the MIM corner, so b also moves by +0.4 % at
ss_cold and -0.5 % at ff_hot against tt, more than the drift budget. The fix
belongs to the schematic (a larger C2E share or fixed trim offset, or smaller
autozero switches) and was not made here.

The trim grid is mirrored rather than interleaved. The bridge sees 4.9 fF of
wiring to the summing node beside its 9.2 fF, against about 50 fF of wiring
on the whole floating node, which enlarges the trim step by about a third.
Neither was simulated in the loop.
