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

The figures below come from the schematic with estimated wire loads, in
ngspice with the kit's models. No layout exists yet, so no figure is from an
extracted netlist. Each names the run that made it; all were run on
2026-12-19.

The first table gives every row of the specification with the worst figure
over its corners and levels, from the full sign-off run that CI made of commit
b819be6 (`signoff run signoff/cayef.toml`, the same circuits and benches as
now).

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| dc_typical, DC error of the 64-output mean | 0.5 % FS | 0.116 | | | met |
| dc, DC error at every corner | 0.5 % FS | 0.116 | 1.250 | 0.064 | open, ss_cold |
| active_power at xdc -0.09 | 7 mW | 2.404 | (1.53) | (3.62) | met |
| wake_ready, ready after pd release | 2000 ns | 850.2 | 850.5 | 850.0 | met, and the 1000 ns stretch |
| wake_dc, first 64 outputs after ready | 0.5 % FS | 0.092 | 1.051 | 0.014 | open, ss_cold |
| standby_current, pd high, clock running | 5 uA | | | 0.051 | met |
| pm_v_stage | 60 deg min | 98.1 | 102.3 | 91.1 | met |
| pm_e_stage | 60 deg min | 95.9 | 120.5 | 91.7 | met |
| cm_pm_v_stage | 60 deg min | 96.9 | 93.1 | 96.5 | met |
| cm_pm_e_stage | 60 deg min | 99.5 | 102.2 | 99.8 | met |
| bias_startup, to 2 % of final current | 500 ns | 121.0 | 134.3 | 110.8 | met |
| b_trimmed, 8 mismatch samples | 0.995 to 1.005 | not measured | not measured | not measured | open |
| b_untrimmed (reported) | | not measured | not measured | not measured | |
| sndr, sndr_stretch, agreement | | no model yet | | | open |
| sequencer and flow rows | | not built yet | | | open |

The active power at ss_cold and ff_hot is printed by the same bench but only
tt is judged. b is not measured because the fit in ``tcl/bgain.tcl`` refuses
every record: its V residual is 2.0 to 10.5 mV rms and its E residual 0.14 to
2.6 mV rms against 0.1 mV, since both stages settle with a slow tail of about
2 ns. With the residual limit lifted in a diagnostic run of the fit on two tt
records of the full run of commit 8c135a1 (same circuits), the fits read b
between 0.961 and 0.985, outside the trim range, so the trim rows would not be
met either. These readings are not figures of the product.

The DC levels at tt, from the same run, were as follows.

| xdc (V) | -0.27 | -0.09 | 0.04 | 0.25 |
|---|---|---|---|---|
| Error (% FS), tt | 0.116 | 0.005 | 0.017 | 0.071 |
| Error (% FS), ss_cold | 0.732 | 1.250 | 0.208 | 0.722 |
| Error (% FS), ff_hot | 0.050 | 0.064 | 0.040 | 0.047 |

The block benches in benches/blocks/ were run with `signoff sim` while the
blocks were designed, on 2026-12-19, and gave the figures below.

| Bench | Figure |
|---|---|
| clockgen | non-overlap 0.49 ns at tt, 0.37 ns at ff_hot; early edge 0.39 ns; p1d 1.06 ns after p1; 65 uA |
| comparator | decision at 1 mV: 0.44 ns at tt, 0.86 ns at ss_cold, 0.33 ns at ff_hot |
| quantizer | worst trip error 3.6 mV at tt, 7.7 mV at ss_cold; ladder 9.1 uA; power-down 19 nA at ff_hot |

No thermal noise figure is given yet: the .noise estimate belongs to the
model, which is not built.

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
committed `spice/cayef_sequencer.spice`. `make crossed` runs the block
benches at the crossed corners of `signoff/crossed/cayef_crossed.toml`
(doc/crossed_corners.rst); CI does not run it.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block; cayef_sequencer.spice is generated |
| rtl/ | The sequencer |
| benches/ | ngspice decks of the specification rows, their Tcl posts, the trim command bench; benches/blocks/ holds block benches |
| tcl/ | Product code: b measurement, record reading, DC mean, typical header |
| scripts/ | Synthesis, gate-netlist writer, array layout, run and check drivers |
| signoff/ | Configurations of the modulator and the drawn array, locked limits, pending list; signoff/crossed/ holds the crossed corners |
| tests/ | tcltest files, their cases, and planted bugs that the tests must catch |
| doc/ | Design review, design notes, layout, crossed corners, simulation cost, mismatch draws of the trim search |
