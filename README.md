# CAYEF

CAYEF is a SKY130 hard macro that digitizes the monitor channel of an optical
transceiver between bursts. It is a second-order differential quantizer error
feedback modulator (DQEFM): the quantizer error E = Y - V is sampled on
switched capacitors, delayed and fed back, so that

    V(n) = X(n) - 2 g1 E(n-1) + g2 E(n-2)        Y = X + (1 - z^-1)^2 E

while the feedback gain b = GV (2 g1 - g2) equals 1. It runs at 40 MHz with a
1.25 MHz band (OSR 16), a 3-bit flash quantizer and a 1.2 V pp differential
full scale. A 4-bit trim on the 2E branch sets b, and a wake-up sequencer
brings the macro out of power-down. Every block is a hand-written SPICE
subcircuit on the SKY130 kit; the sequencer is SystemVerilog.

## 1. Block diagram

```
            +-----------+    V     +-------------+  q[6:0]  +------------+
 inp/inn -->| V stage   |--------->| 7 StrongARM |--------->| ones count |--> y[2:0]
            | OTA1, Cx  |          | comparators |          | and output |
            | Cf1, C2E  |          | on res_high |          | register   |
            | CE even / |          | ladder      |          +------------+
            | CE odd    |          +-------------+
            +-----------+                 | DAC drivers
               ^  -2E(n-1)  +E(n-2)       v
               |        +---------------------------+
               +--------| E stage  OTA2, CV, Cf2,   |<-- refp/refn
                  E     | 7-unit DAC: E = Y - V     |
                        +---------------------------+
 clk --[pin gate, shut by pd]--> clock generator (non-overlapping phases,
                                 early edges, even/odd banks), sequencer
 trim[3:0] --> attenuating bridge on C2E
```

The blocks are listed in the following table.

| Block | File | Contents |
|---|---|---|
| cayef_bias | spice/cayef_bias.spice | Constant-gm bias on res_high_po with start-up and enable |
| cayef_ota | spice/cayef_ota.spice | Folded cascode, NMOS lvt input pair, switched-capacitor CMFB (used twice) |
| cayef_damper | spice/cayef_damper.spice | Capacitor across an OTA's outputs, switched in only during its autozero (used twice) |
| cayef_comparator | spice/cayef_comparator.spice | StrongARM with two input pairs and a NAND SR latch |
| cayef_ladder | spice/cayef_ladder.spice | 16 res_high_po segments, 64 kohm, power-down switches, decoupling |
| cayef_quantizer | spice/cayef_quantizer.spice | Ladder, 7 comparators, DAC drivers, ones counter, output register |
| cayef_array | spice/cayef_array.spice | All loop capacitors and switches, CE banks, trim bridge; drawn by scripts/array_layout.tcl |
| cayef_clockgen | spice/cayef_clockgen.spice | Non-overlapping phases with early and delayed edges, banks, drivers |
| cayef_core | spice/cayef_core.spice | The modulator without the sequencer |
| cayef | spice/cayef.spice | Top level: pin clock gate, sequencer, core |
| cayef_sequencer | rtl/cayef_sequencer.sv | pd synchroniser, bias enable, clock enable, S/H reset, settle count, ready |

The macro has the following ports.

| Port | Direction | Description |
|---|---|---|
| clk | input | 40 MHz clock, 50 % duty |
| pd | input | Power-down, active high, asynchronous |
| inp, inn | input | Differential input, 0.9 V common mode, 1.2 V pp differential full scale |
| refp, refn | input | Reference, 1.2 V and 0.6 V; refp may not exceed vdd |
| trim[3:0] | input | b trim code, static, 1000 is the untrimmed default |
| y[2:0] | output | Output code m, binary, registered; level (2m - 7) x 75 mV |
| ready | output | Output valid |
| vdd, vss | supply | 1.62 V to 1.98 V |

pd must be high while vdd ramps, because pd is the only reset of the
sequencer. Ready rises 34 cycles after pd falls. The datasheet is not written
yet.

## 2. Results

The modulator's benches simulate the drawn array as extracted by Magic
(capacitance only) with every other block from its schematic, in ngspice with
the kit's models. The figures below come from the clean-clone CI run of
commit afc922c (2026-12-21), `signoff run signoff/cayef.toml`.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| dc_typical, DC error of the 64-output mean | 0.5 % FS | 0.107 | | | met |
| dc, DC error at every corner | 0.5 % FS | 0.107 | 0.246 | 0.118 | met |
| active_power at xdc -0.09 | 7 mW | 6.954 | (4.33) | (10.61) | met (tt is judged) |
| wake_ready, ready after pd release | 2000 ns | 850.2 | 850.5 | 850.1 | met, and the 1000 ns stretch |
| wake_dc, first 64 outputs after ready | 0.5 % FS | 0.085 | 0.133 | 0.133 | met |
| wake_deviation (project), largest output distance after ready | 2 LSB | 1.367 | 1.367 | 1.633 | met |
| settle_v_stage (project), V error at the sampling instant | 120 ppm | 51 | 69 | 14 | met |
| settle_e_stage (project), E error at the sampling instant | 120 ppm | 73 | 440 | 67 | open, ss_cold |
| ota_a0, OTA gain at the common mode | 70 dB | 82.8 | 83.2 | 81.2 | met |
| ota_a0_swing, OTA gain at the swing ends | 70 dB | 80.9 | 80.5 | 78.9 | met |
| pm_v_stage and pm_e_stage | 60 deg | 82.8, 85.5 | 93.0, 97.8 | 80.7, 84.3 | met |
| cm_pm_v_stage and cm_pm_e_stage | 60 deg | 101.9, 103.7 | 100.9, 106.3 | 101.8, 103.8 | met |
| az_pm_v_stage and az_pm_e_stage (project), in autozero | 60 deg | 72.0, 71.1 | 91.2, 73.6 | 68.1, 69.7 | met |
| bias_startup | 500 ns | 163 | 179 | 146 | met |
| standby_current (ff_hot) | 5 uA | | | 0.059 | met |
| b_trimmed, 8 mismatch samples | 0.995 to 1.005 | 0.9980 to 1.0012 | refused fit | 0.9957 to 0.9988 | open, ss_cold |
| b_untrimmed, 8 mismatch samples | reported | 1.0038 to 1.0058 | refused fit | 1.0018 to 1.0032 | printed |

The dc levels at the three corners read as follows.

| xdc (V) | -0.27 | -0.09 | 0.04 | 0.25 |
|---|---|---|---|---|
| Error (% FS), tt | 0.038 | 0.019 | 0.052 | 0.107 |
| Error (% FS), ss_cold | 0.246 | 0.090 | 0.123 | 0.118 |
| Error (% FS), ff_hot | 0.033 | 0.031 | 0.076 | 0.118 |

b is measured by the trim bench (benches/trim.tcl) from fits of the
closed-loop records (tcl/bgain.tcl), driven by a busy input of 0.28 V peak
differential, within -6 dBFS; at ff, 1.62 V, 85 C larger inputs lower the
fitted b, because the OTA loses gain at its swing ends there (row
ota_a0_swing of signoff/cayef_crossed.toml). The bench measures b at code
1000 at tt, sets the code from the designed step of 0.2 % a code, then
measures b at the corner with code 1000 and the chosen code in 26-cycle
windows. Each OTA has a damper (spice/cayef_damper.spice) that loads its
outputs only during autozero, which removed the ring that had left a memory
of E(n-1) in every record (design notes, sections 1.12 and 1.13). In the CI
run of commit afc922c the 8 mismatch samples chose codes 0101 and 0110 at tt
and read b_trimmed of 0.9980 to 1.0012 at tt and 0.9957 to 0.9988 at
ff_hot. At ss_cold the fit refuses every record (E residuals of 0.28 to
0.51 mV, V of 0.12 to 0.24 mV, against 0.1 mV), because the E stage still
settles late there (E 440 ppm) and the quantizer still misreads V
(doc/design_review.rst, R12).

That run (`bash .ci/run` with CI=true and an empty HOME on a fresh clone, 8
cores) passed: 53 of 53 tests, 13 planted bugs caught, `signoff run
signoff/cayef.toml` and `signoff run signoff/cayef_crossed.toml` SIGNOFF OPEN
with every miss on `signoff/pending`, and `signoff run
signoff/cayef_array.toml` SIGNOFF PASS. It took 52 min 27 s and about 380
CPU minutes, over the 200 CPU minutes that CI allows on a 2-core machine.
Clean-clone runs of nearly the same decks since commit 8cc53e3 have taken
about 138 to about 380 CPU minutes (doc/simulation_cost.rst), so the budget
is not met.

The drawn array (`signoff run signoff/cayef_array.toml`, 2026-12-20) is DRC
clean in KLayout and Magic, matches its schematic (380 devices, 66 ports),
measures 209.2 um x 172.8 um with 2.7 pF of wiring, and its b from the
extracted capacitances (b_caps) reads 0.9985 to 1.0038 over the corners
against 0.99 to 1.01. Its planted layout fault is caught by LVS.

`signoff/cayef_crossed.toml` holds the block rows (loop margins, OTA gains,
bias start-up) at four crossed corners, which CI signs off as well; at ff,
1.62 V, 85 C the OTA's gain at the swing ends is recorded as out of reach
(signoff/attempts/, signoff/pending), and the figures are in
doc/crossed_corners.rst. No thermal noise figure is given yet: the .noise
estimate belongs to the model, which is not built. On transistors the circuit
fails the SNDR row at ss_cold (signoff/pending).

## 3. Set-up and use

The project needs these tools on the PATH, with the SKY130 kit under
`$PDK_ROOT`: ngspice 45, Yosys with read_slang, Magic, Netgen and KLayout
(for the drawn array and its checks), tclsh 8.6 with tcllib, GNU make, patch,
and `signoff`, the project's sign-off command. Only a run of
`signoff` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on `signoff/pending`.

The main job is a whole-modulator transient at tt, 27 C, 1.8 V, which prints
the output codes for a DC input (XDC, differential volts):

    make run XDC=0.1

It draws the array (`make layout`, which writes build/layout/cayef_array.gds)
and extracts it (`make extract`) first, so the run simulates the extracted
array. On a fresh clone of commit cce0cfb, with an empty HOME, the first cut
printed 104 output codes, a triangular mean of 0.10014 V over the 64 codes
from cycle 40, and an error of 0.012 % FS, in 413 s of wall time (schematic,
tt); the run has not been repeated on the current circuits.

The test command runs the tests of the b measurement, the DC mean and the
typical header, the planted bugs in tests/mutants/ that those tests must
catch, and `signoff run` on every configuration in `signoff/`, and then
prints `signoff/pending`:

    make check

`make sequencer` synthesises the sequencer onto sky130_fd_sc_hd and writes
its SPICE netlist to build/; `make sequencer-update` copies it over the
committed `spice/cayef_sequencer.spice`. `make crossed` runs every block
bench of `signoff/cayef_crossed.toml` at its crossed corners by hand
(doc/crossed_corners.rst); CI runs only the benches that its rows use.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block; cayef_sequencer.spice is generated |
| rtl/ | The sequencer |
| benches/ | ngspice decks of the specification rows, their Tcl posts, the trim command bench; benches/blocks/ holds block benches |
| tcl/ | Product code: b measurement, record reading, DC mean, typical header |
| scripts/ | Synthesis, gate-netlist writer, array layout, run and check drivers |
| signoff/ | Configurations of the modulator, the drawn array and the crossed corners, locked limits, pending list; signoff/attempts/ holds the recorded attempts of a row out of reach |
| tests/ | tcltest files, their cases, and planted bugs that the tests must catch |
| doc/ | Design review, design notes, layout, crossed corners, simulation cost, mismatch draws of the trim search |
