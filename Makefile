CELLS := ota tgate clock_gen bias comparator
NETLISTS := $(CELLS:%=build/cells/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
TCLSH := tclsh

.PHONY: all synth netlists rtl check tests signoff clean

all: synth netlists rtl
	signoff sim signoff/jorvaf.toml tone --corner tt
	signoff sim signoff/jorvaf.toml stopband --corner tt

# SYNTHESIS
synth:
	$(TCLSH) design/synth.tcl

# LEAF CELLS
netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is checked for its subcircuit
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit" >&2; rm -f $@; exit 1; }

# SEQUENCER
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# TESTS
tests:
	$(TCLSH) tests/all.tcl

check: netlists rtl tests signoff

signoff: netlists rtl
	signoff run signoff/jorvaf.toml
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
