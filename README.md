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
| cayef_array | spice/cayef_array.spice | All loop capacitors and switches, CE banks, trim bridge |
| cayef_array_wires | spice/cayef_array_wires.spice | Estimated wire loads of the array, until it is drawn |
| cayef_clockgen | spice/cayef_clockgen.spice | Non-overlapping phases with early and delayed edges, banks, drivers |
| cayef_core | spice/cayef_core.spice | The modulator without the sequencer |
| cayef | spice/cayef.spice | Top level: pin clock gate, sequencer, core |
| cayef_sequencer | rtl/cayef_sequencer.sv | pd synchroniser, bias enable, clock enable, S/H reset, settle count, ready |

pd must be high while vdd ramps, because pd is the only reset of the
sequencer. The macro's ports, its timing and the capacitor plan are in the
plan of record that this design follows; the datasheet is not written yet.

## 2. Results

The figures below come from the schematic with estimated wire loads, in
ngspice with the kit's models. No layout exists yet, so no figure is from an
extracted netlist. Each names the run that made it; all were run on
2026-12-19.

RESULTS_TABLE

## 3. Set-up and use

The project needs these tools on the PATH, with the SKY130 kit under
`$PDK_ROOT`: ngspice 45, Yosys with read_slang, tclsh 8.6 with tcllib, GNU
make, patch, and `signoff`, the project's sign-off command. Only a run of
`signoff` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on `signoff/pending`.

The main job is a whole-modulator transient at tt, 27 C, 1.8 V, which prints
the output codes for a DC input (XDC, differential volts):

    make run XDC=0.1

The test command runs the b-measurement tests, the planted bugs that they
must catch, and `signoff run` on every configuration in `signoff/`, and then
prints `signoff/pending`:

    make check

`make sequencer` synthesises the sequencer onto sky130_fd_sc_hd and writes
its SPICE netlist to build/; `make sequencer-update` copies it over the
committed `spice/cayef_sequencer.spice`.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block; cayef_sequencer.spice is generated |
| rtl/ | The sequencer |
| benches/ | ngspice decks of the specification rows, their Tcl posts, the trim command bench; benches/blocks/ holds block benches |
| tcl/ | Product code: b measurement, record reading, DC mean, typical header |
| scripts/ | Synthesis, gate-netlist writer, run and check drivers |
| signoff/ | Configuration, locked limits, pending list |
| tests/ | tcltest files, cases, planted bugs of the b measurement |
| doc/ | Design review, design notes, simulation cost |
