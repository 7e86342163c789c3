=====================
CAYEF array layout
=====================

1. Design
=========

The drawn core of the macro is ``cayef_array``, every loop capacitor, switch
and trim element of ``spice/cayef_array.spice``. It is drawn by
``scripts/array_layout.tcl``, which Magic runs in batch with the kit's magicrc,
and ``make layout`` writes ``build/layout/cayef_array.gds``. The script draws
the MIM units, the transistors, the wires and the vias itself. The switch table
at its top repeats the schematic's widths, lengths, finger counts and nets, and
the script stops with an error when the table and the schematic disagree.

The layout is 209.2 um wide and 172.8 um high (36,157 um2). Its wiring adds up
to 2,719 fF in the extraction, against 7,891 fF for the first pass.

1.1 Floorplan
-------------

The V stage lies in the lower half, with its top plates facing down and its
bottom plates facing up, and the E stage lies in the upper half the other way
round. The V and E lines meet only in the trunk between the two halves, so the
summing nodes at the bottom and top edges see neither. The parts are listed
below from bottom to top.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Contents
   * - Row 1 region
     - CE top, bridge-node and V-line tracks, and the phases of row 1
   * - Row 1
     - Bridge resets MFR between the two grids, CE top switches MAT and MBT
       under the CE columns, autozero switches MR1 at the right end
   * - Summing-node buses
     - s1p and s1n on metal3 tracks at a 1.5 um pitch, each between vss
       tracks
   * - Grids
     - Trim grid of 8 by 10 units of 2 um on the left, V grid of 24 by 4 units
       of 30 fF and four dummy columns on the right, each inside a ring of
       dummy units
   * - V landing
     - Tracks of the V grid's bottom plates, then the phases of the V row
   * - V row
     - Bottom-short and input switches, the CE bank switches over the CE
       columns, then the C2E switches
   * - Trunk
     - E lines and inputs of the V row, V lines, references and phases of the
       E row
   * - E row
     - MVS, the seven DAC reference pairs and shorts, then MVP and MVN
   * - E landing
     - Tracks of the E grid's bottom plates
   * - E grid
     - 24 by 2 units of 30 fF inside a dummy ring
   * - s2 buses and row 9
     - s2p and s2n, the autozero switches MR2 and their E-line and phase tracks
   * - Trim rows
     - Above the trim grid, left of the trunk and the E stage: one row for
       each trim bit and one for the fixed unit

The V lines rise on metal4 along the right edge of the V grid, from row 1 to
the trunk, and the E lines rise along the right edge of the E grid, from the
trunk to row 9. A second pair of E-line risers and the four phases rise
between the trim and V columns, from the V landing and the trunk to the trim
rows. vss and vdd tracks run to metal4 spines at the right edge and, for the
trim rows and the trunk, at the left edge.

1.2 Unit grids
--------------

Each column carries one top-plate net and up to four bottom-plate lanes on
metal2 under its units. The columns of each grid are given in the following
table. Each unit at column c and row r has a unit of the same branch and side
at the column and row mirrored about the centre, so every branch but the DAC
has its centroid at the centre of its grid on each side.

The CE columns are the exception. They stand between two dummy columns, away
from the s1n columns 7 and 20, and their order read from the right with p and
n exchanged is the same order, so the p and n nets of each bank have mirrored
neighbours. No such order has every net's centroid at the centre: those of
tap and tbp lie half a pitch left of it and those of tan and tbn half a pitch
right.

A further dummy column stands wherever a bank A column would meet a bank B
column. The top plate of the idle bank floats for a whole cycle, and with
the banks side by side a p top faced an n top of the other bank on both
sides of the block. No mirrored order of the eight CE columns balances those
couplings against the same-side ones, so the banks are kept apart instead.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Grid
     - Columns
     - Top plates
   * - V
     - 0 to 7, 20 to 27
     - s1p and s1n alternating (Cx, Cf1 and C2E; each column 2 C2E, 1 Cx and
       1 Cf1 unit)
   * - V
     - 8, 11, 16, 19
     - Dummy columns on vss
   * - V
     - 9, 10, 12 to 15, 17, 18
     - tap, tan, then tbp, tbn, tbp, tbn, then tap, tan (CE banks)
   * - E
     - 0 to 23
     - s2p and s2n alternating, mirrored at the centre (CV, Cf2 and DAC); the
       seven DAC units of a side fill eight slots and the spare sits on the
       lane side of its column
   * - Trim
     - 0 to 3, 4 to 7
     - ftp and ftn, the n side mirrored; the bridge units sit at the bottom of
       columns 3 and 4

The top plates of a column are joined by a metal4 strap that hops the dummy
ring on metal5. The V-stage and trim straps leave downward to the summing-node
buses and to the CE and bridge-node tracks under row 1, and the E-stage straps
leave upward to the s2 buses. The bridge unit's bottom plate joins the strap
above it through a via3 on a tab at its upper edge, so no bridge-node metal
runs beside the bridge's top plate.

The lanes leave the grid on the other side and change to metal4 beyond the
ring, clear of every capm, so that they can cross the metal2 of the switch
rows. The lanes of a column are 0.66 um apart, and the V and E lines take the
last lane, 1.98 um from the first. Every dummy unit has its top plate shorted
to its bottom plate by a via3 on its tab and sits on vss.

1.3 Switches
------------

Every switch is a pair of an nfet and a pfet side by side, with a p tap on the
left, the pfet in its own nwell and an n tap on the right. Neighbouring pairs
are mirrored so that they share their taps. The net that goes up leaves from
the top of the odd strips and the other net from the bottom of the even
strips, on metal1 buses above and below the diffusion, and the gates are
joined by poly bars under the fingers.

The autozero switches MR1 and MR2, the CE top switches MAT and MBT and the CE
sampling switches MAS and MBS are drawn quiet. Their drain contacts cover the
far 40 % of each strip and their source contacts the near 40 %, fingers are
at most 2 um wide, and a grounded metal1 strip lies over the channels, so the
drain and source metal never face each other. Extractions of the MR1 pair
alone, drawn by the script's procedures, and of the kit generator's device
for comparison, both made as ``signoff extract`` makes them (scratch runs,
not committed), gave the drain-to-source capacitances listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Pair
     - Drain to source (fF)
     - Per um of gate width (aF/um)
   * - W 12 nfet and W 12 pfet, 6 fingers each
     - 0.18
     - 7.6
   * - W 24 nfet and W 24 pfet, 12 fingers each
     - 0.36
     - 7.5
   * - Kit generator, W 12 nfet alone, 2 fingers, full metal1
     - 1.11
     - 93

The uncontacted part of each strip adds about 30 ohm to the MR1 nfet and
50 ohm to its pfet, by hand from the diffusion sheet resistance, which is
about 1 % of their on resistance. The extraction is capacitance only, so this
is not in the simulated netlist. The other switches have contacts along the
whole strip and fingers of at most 4 um.

The switches of trim bit k are W 2^k, so every bit charges its units in about
the same time. From bit 1 up they are drawn in two fingers, 1, 2 and 4 um wide,
which makes the rows of bits 1 to 3 equally long. The rows start next to the
left spines and pass under the metal4 risers of the phases and E lines.

1.4 Wiring
----------

Each switch row has track regions above and below it. A region is a stack of
metal3 tracks at a 0.65 um pitch. Outside the trim rows, summing nodes, CE
tops, bottom plates, inputs, references and the V and E lines each have a vss
track on both sides, and the long V- and E-line tracks of the landings and
the trunk keep an empty pitch to those vss tracks as well. Phases and every
track of the trim rows are unshielded. Drain, source, gate and tap terminals reach their tracks on
metal2; lanes and top-plate straps reach theirs on metal4. Nets whose spans
do not overlap share a track, which holds the DAC bottom plates to eight
tracks.

The CE top switches MAT and MBT lie under the CE columns and the CE bank
switches MAS, MBS, MAD and MBD over them, each set mirrored about the centre
of the columns with p and n exchanged, so the tracks of tap and tan, tbp and
tbn, bap and ban, and bbp and bbn have mirrored spans. Every reach of the CE
tracks runs on across all four tracks of its group, past its own via, so the
p and n reaches cross the same tracks although their own tracks lie at
different depths. The bank shorts MAD and MBD take the n net as the up net,
which leaves p and n the same capacitance to vss.

Every port is labelled on one of its metal3 tracks, except vss and vdd, which
are labelled on their right-hand spines, and the 28 DAC gates, which are
labelled on short metal2 stubs below their pairs.

2. Results
==========

The checks were run on 2026-12-20 with ``signoff run
signoff/cayef_array.toml -v`` on the layout that ``make layout`` wrote, with
the dummy columns between the CE banks in place. Their results are given
below.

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
     - Capacitance only, 2,719 fF of wiring in all
   * - spec, b_caps and b_caps_drawn
     - Met at every corner, 0.99852 to 1.0038

The bench ``benches/array_ratio.sp`` sets the array's switches as in each
phase, drives a line pair differentially at 1 MHz and reads the current into
a summing node held at 0.9 V. The figures of the same run are given below for
each side, p first; the schematic column comes from ``signoff sim
signoff/cayef_array.toml array_ratio --corner tt --schematic``.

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
     - 251.7
     - 292.5
     - 215.0
   * - 2 g1 - g2, bank A
     - 1.002
     - 1.0025, 1.0017
     - 1.0025, 1.0018
     - 1.0024, 1.0015
   * - 2 g1 - g2, bank B
     -
     - 1.0030, 1.0018
     - 1.0030, 1.0019
     - 1.0030, 1.0017
   * - GV
     - 1.000
     - 0.9963, 1.0020
     - 0.9967, 1.0019
     - 0.9958, 1.0022
   * - b_caps
     - 1.002
     - 0.9990, 1.0038
     - 0.9994, 1.0037
     - 0.9985, 1.0038

From tt, b moves by +0.04 % on the p side and by less than 0.01 % on the n
side at ss_cold, and by -0.05 % and less than 0.01 % at ff_hot. Each unit carries about 1.56 fF of wiring between its own plates,
which leaves the ratios alone. Beyond that share, Cf1 carries 0.15 fF (s1p) and
0.14 fF (s1n), and Cf2 carries 0.28 fF (s2p) and 0.24 fF (s2n), mostly the
autozero switch.

The extracted netlist ``build/extracted/cayef_array.spice`` (``signoff extract
signoff/cayef_array.toml``) gives the wiring capacitance of the following
table. For a summing node, the capacitance to the bottom plates of its own
units is counted as part of the units; for a V or E line, eight times the
per-unit share of Cx or CV is counted so.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Net
     - All wiring (fF)
     - Own units (fF)
     - Beyond the units (fF)
     - Aim (fF)
   * - s1p, s1n
     - 122.6, 122.1
     - 50.2, 50.2
     - 72.4, 71.9
     - 80
   * - s2p, s2n
     - 94.0, 94.7
     - 35.0, 35.1
     - 59.0, 59.6
     - 60
   * - vop, von
     - 112.3, 117.0
     - 12.4, 12.4
     - 99.9, 104.6
     - 120
   * - eop, eon
     - 136.9, 150.8
     - 12.0, 12.1
     - 124.9, 138.7
     - 150
   * - p1, p1_b
     - 120.3, 113.9
     -
     - 120.3, 113.9
     - 100
   * - p2, p2_b
     - 103.9, 95.4
     -
     - 103.9, 95.4
     - 100

The same netlist gives the following couplings between each summing node and
every net other than its own units' bottom plates, in fF. No E line couples to
s1p or s1n at all.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Node
     - Couplings (fF)
   * - s1p
     - vss 49.5, s1n 16.4, ftp 1.40, b2en 0.65, tap 0.47, tbp 0.46, vdd 0.39,
       sbt 0.34, sat 0.34, von 0.33, rst1 0.28, sbt_b 0.28, sat_b 0.28,
       ftn 0.27, bxn 0.27, rst1_b 0.25, tbn 0.22, tan 0.21, bt3p 0.03,
       bfp 0.01
   * - s1n
     - vss 49.1, s1p 16.4, ftn 1.71, b2ep 0.65, tan 0.46, tbn 0.45, vdd 0.39,
       sbt 0.35, sat 0.35, vop 0.32, rst1 0.28, sbt_b 0.28, sat_b 0.28,
       bxp 0.27, rst1_b 0.25, tap 0.21, tbp 0.20, ftp 0.05, bfn 0.01,
       bt3n 0.01
   * - s2p
     - vss 41.5, s2n 16.1, eon 0.27, rst2 0.25, bvn 0.22, rst2_b 0.20,
       vdd 0.09, p2_b 0.09, d0p to d6p 0.02 to 0.05 each
   * - s2n
     - vss 42.2, s2p 16.1, eop 0.27, rst2 0.26, bvp 0.21, rst2_b 0.21,
       vdd 0.09, d0n to d6n 0.02 to 0.05 each

The same netlist gives the following capacitances of the CE bank nets, in fF,
each p net beside its n net. A coupling of a p net to a p-side net is set
against the n net's coupling to the matching n-side net.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Coupling
     - tap, tan
     - tbp, tbn
     - bap, ban
     - bbp, bbn
   * - vss
     - 20.86, 20.77
     - 12.54, 12.41
     - 26.40, 26.40
     - 19.02, 19.11
   * - vdd
     - 0.23, 0.23
     - 0.18, 0.18
     - 0.63, 0.37
     - 0.63, 0.37
   * - Own s1 (s1p, s1n)
     - 0.47, 0.46
     - 0.46, 0.45
     - 0, 0
     - 0, 0
   * - Other s1 (s1n, s1p)
     - 0.21, 0.21
     - 0.20, 0.23
     - 0, 0
     - 0, 0
   * - Own V line (vop, von)
     - 0, 0
     - 0, 0
     - 0.15, 0.15
     - 0.14, 0.15
   * - Other V line (von, vop)
     - 0, 0
     - 0, 0
     - 0.15, 0.15
     - 0.15, 0.14
   * - Own E line (eop, eon)
     - 0, 0
     - 0, 0
     - 0.28, 0.28
     - 0.28, 0.24
   * - Other E line (eon, eop)
     - 0, 0
     - 0, 0
     - 0, 0.03
     - 0, 0.07
   * - b2ep and b2en, bxp and bxn
     - 0, 0
     - 0, 0
     - 0.12 to 0.15 each
     - 0.12 each
   * - Same-side top of the other bank
     - 0.20, 0.12
     - 0.20, 0.12
     - 0, 0
     - 0, 0
   * - Other-side top of the other bank
     - 0.18, 0.10
     - 0.10, 0.18
     - 0, 0
     - 0, 0
   * - Same-side bottom of the other bank
     - 0, 0
     - 0, 0
     - 0.39, 0.33
     - 0.39, 0.33
   * - Other-side bottom of the other bank
     - 0, 0
     - 0, 0
     - 0.25, 0.24
     - 0.24, 0.25
   * - All capacitance
     - 39.44, 39.34
     - 32.22, 32.19
     - 48.47, 48.05
     - 42.68, 42.40

Without the dummy columns between the banks, the layout was 198.6 um wide
and its extraction gave 1.51 fF between tap and tbn and 1.43 fF between tan
and tbp, against 0.20 and 0.12 fF between tap and tbp and between tan and
tbn. The bottom plates had 1.73 fF between bap and bbn and 1.74 fF between
ban and bbp. The bank nets had 17.13 and 17.20 fF (tap, tan), 11.07 and
11.09 fF (tbp, tbn), 23.72 fF (bap, ban) and 17.48 and 17.57 fF (bbp, bbn)
to vss. In sum the crossed couplings of the tops exceeded the same-side ones
by 2.64 fF, and with the dummy columns they fall 0.04 fF short of them.

In an earlier arrangement the CE columns 8 and 15 (tap) stood next to the s1n
columns, with 2.37 fF between tap and s1n and 0.17 fF between tan and s1p,
and the bank nets' capacitance to vss was 23.43 and 18.08 fF (tap, tan),
18.95 and 17.33 fF (tbp, tbn), 28.22 and 25.28 fF (bap, ban) and 27.49 and
28.36 fF (bbp, bbn); bap had 1.53 fF to b2en, 1.21 fF to von and 0.66 fF to
bxn, against 0.12 to 0.14 fF for ban on the p side.

The trim search ``signoff sim signoff/cayef.toml trim --corner tt --samples
0`` was run on 2026-12-20 on this layout and on a copy of the project with
the banks side by side. Both runs refused the record of code 1000 because
its E residual exceeds the fit's limit of 0.1 mV rms, so neither printed b.
Each record was then fitted by the project's ``cayef::bgain::fit`` with its
limits raised, once as it is and once with E(n-3) added to the V fit
(scratch scripts, not committed). The results are given below for the
window of code 1000 and that of code 1100.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Side by side, 1000
     - Side by side, 1100
     - Dummy columns, 1000
     - Dummy columns, 1100
   * - E residual (mV rms)
     - 0.278
     - 0.256
     - 0.242
     - 0.303
   * - V residual (mV rms)
     - 0.155
     - 0.093
     - 0.077
     - 0.057
   * - b
     - 1.0071
     - 1.0121
     - 1.0089
     - 1.0143
   * - Standard error of b
     - 3.4e-3
     - 3.4e-3
     - 2.5e-3
     - 2.5e-3
   * - g2, banks A and B
     - 0.9914, 0.9933
     - 0.9895, 0.9921
     - 0.9940, 0.9955
     - 0.9935, 0.9952
   * - dV (mV)
     - -0.017
     - -0.026
     - -0.023
     - -0.049
   * - E(n-3) in the V fit
     - -2.4e-3
     - -1.1e-3
     - 0.1e-3
     - 0.9e-3

The dummy columns lower the V residual by 40 to 50 % and take the E(n-3)
term of the first window from -2.4e-3 to 0.1e-3. The second window holds 13
cycles for eight unknowns, so its E(n-3) term is poorly determined.

``make layout`` took 1.1 s of CPU time and the sign-off run above 23.0 s, on
the machine where the figures were made.

3. Open points
==============

The per-side ratio GV differs between p and n by about 0.6 %, and b by about
0.5 %; 2 g1 - g2 differs by about 0.1 %. The V and E lines couple to the shorted
bottom-plate pairs of Cx, C2E and CV through lanes and tracks that are not
mirror images between the two sides, because the lanes sit at the same
offsets in every column. The charge they inject is common-mode, so it cancels
in the differential loop, but the bench, which reads each side alone, sees it.

The bank shorts MAD and MBD are drawn with one terminal on the bus beside the
taps and gate pads, so the p bottom-plate net of each bank has 0.26 fF more to
vdd than the n net, and the two nets differ by about 0.2 fF to the short's
gate nets. Within a bank, tan has 0.26 fF to bap and tap 0.08 fF to ban,
because the unit's strap lies on its left; the nets of a holding bank move
together, so this carries no charge while it holds. For the same reason the
dummy columns do not face the p and n tops alike, and tap has 0.09 fF and
tbp 0.13 fF more to vss than tan and tbn.

The trim search refuses its records on the E residual, 0.24 to 0.30 mV rms,
with or without the dummy columns, so b of the drawn array in the loop is
not known yet. The cause of the E residual is not found.

The C2E switches M2EP and M2EN lie right of the CE bank switches, so the p1
and p1_b tracks of the V landing run across the CE columns to them. The phase
tracks of the trim rows run the length of the wider rows of bits 1 to 3. p1
and p1_b carry 20.3 and 13.9 fF beyond their aim of 100 fF, and p2 carries
3.9 fF beyond it. The wider trim switches also add 22 um of nfet gate to p1
and 11 um to p2, and as much pfet gate to p1_b and p2_b, which is not wiring
and is not in these figures.

The bridge node ftp has 1.40 fF to s1p, about 0.7 fF beyond the bridge unit's
own share, which enlarges the trim step by about 7 %. It was not simulated in
the loop.

The DAC gate ports are labelled inside the layout rather than at its edge, so
the level above must reach them through the E row.
