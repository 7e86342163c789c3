# ------------------------------------------------------------------------------
# synth_sequencer.tcl   Sequencer synthesis onto sky130_fd_sc_hd
# ------------------------------------------------------------------------------
# Run as: yosys -c scripts/synth_sequencer.tcl

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     build/sequencer
file mkdir $out

# elaboration
read_liberty -lib $liberty
read_slang rtl/cayef_sequencer.sv --top cayef_sequencer
hierarchy -check -top cayef_sequencer

# mapping
synth -top cayef_sequencer -flatten
dfflegalize -cell {$_DFF_PN0_} 01
opt_merge
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
check -assert

# netlists
stat -liberty $liberty
write_verilog -noattr -noexpr $out/cayef_sequencer.v
write_json $out/cayef_sequencer.json
