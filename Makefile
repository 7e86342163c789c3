# ------------------------------------------------------------------------------
# Makefile   CAYEF build, run and check targets
# ------------------------------------------------------------------------------

XDC    ?= 0.1
export TMPDIR ?= /tmp

.PHONY: all sequencer sequencer-update layout extract run draws crossed test signoff check clean

all: sequencer

# sequencer gate netlist
sequencer:
	yosys -q -c scripts/synth_sequencer.tcl
	tclsh scripts/gate2spice.tcl build/sequencer/cayef_sequencer.json cayef_sequencer build/sequencer/cayef_sequencer.spice

sequencer-update: sequencer
	cp build/sequencer/cayef_sequencer.spice spice/cayef_sequencer.spice

# capacitor array layout, build/layout/cayef_array.gds
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc scripts/array_layout.tcl </dev/null

# extracted array, build/extracted/cayef_array.spice
extract: layout
	signoff extract signoff/cayef_array.toml

# whole-modulator transient at tt, on the extracted array
run: extract
	tclsh scripts/run_modulator.tcl $(XDC)

# mismatch draw under a sign-off header and its typical copy (HEADER=path)
draws:
	tclsh scripts/mismatch_draw.tcl $(HEADER)

# every block bench at the crossed corners, by hand; CI signs off their rows
crossed:
	tclsh scripts/crossed.tcl

# b measurement tests and their planted bugs
test:
	tclsh tests/all.tcl
	tclsh tests/mutants.tcl

# every configuration in signoff/
signoff: sequencer layout
	tclsh scripts/signoff_all.tcl

check: sequencer layout
	tclsh scripts/check.tcl

clean:
	rm -rf build
