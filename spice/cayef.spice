* ------------------------------------------------------------------------------
* cayef.spice   CAYEF top level: pin clock gate, sequencer, core
* ------------------------------------------------------------------------------

.subckt cayef clk pd inp inn refp refn trim3 trim2 trim1 trim0 y2 y1 y0 ready
+ vdd vss

* pin clock gate
* pd shuts the clock ahead of every flip-flop, the sequencer's included, so
* nothing toggles in power-down but this gate's own input.
Xgate pd clk vss vss vdd vdd gclk sky130_fd_sc_hd__and2b_1

* wake-up sequencer
Xseq gclk pd bias_en clk_en shr ready vdd vss cayef_sequencer

* modulator
Xcore gclk bias_en clk_en shr inp inn refp refn trim3 trim2 trim1 trim0
+ y2 y1 y0 vdd vss cayef_core

.ends cayef
