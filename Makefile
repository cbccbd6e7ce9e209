SHELL := /bin/bash
CELLS := ota tgate clock_gen bias comparator
NETLISTS := $(CELLS:%=build/cells/%.spice)
GENERATED := design/captable.csv design/loads.csv design/report.txt design/values.txt spice/banks.spice
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNERS := tt slow_cold fast_hot
CROSSINGS := ss_high_supply,ff_low_supply,ss_passives_low,ff_passives_high
JOBS := $(shell nproc)
YIELD_JOBS ?= 2

.PHONY: all synth banks synth-check ota-noise netlists rtl loop-deck layout layout-png plots check tests signoff characterise noise noise-check crossings mismatch response yield edge clean

# the whole-filter benches simulate the drawn core's extracted netlist, so the layout comes first
all: synth netlists rtl layout
	signoff sim signoff/jorvaf.toml tone --corner tt
	signoff sim signoff/jorvaf.toml stopband --corner tt

# SYNTHESIS
# writes the capacitor table, loads, report, design values and the banks
synth:
	tclsh design/synth.tcl

# the banks from the capacitor table as it stands, without a new synthesis
banks:
	tclsh design/banks.tcl design/captable.csv spice/banks.spice

# the committed outputs must be what the committed script makes of the committed specification,
# and each hand-written section netlist must have the form that the capacitor table gives it
synth-check: synth loop-deck
	git diff --exit-code -- $(GENERATED) benches/loop.sp benches/loop_step.sp
	tclsh design/section_forms.tcl design/captable.csv spice

loop-deck:
	tclsh benches/loop_deck.tcl
	tclsh benches/loop_deck.tcl -step

# the OTA noise model that the synthesis reads, fitted to the OTA's .noise at fast_hot
ota-noise: build/cells/ota.spice build/cells/bias.spice
	signoff sim benches/characterise.toml ota_noise --corner fast_hot --out build/ota_noise
	cp build/ota_noise/spec/ota_noise/fast_hot/ota_noise.txt design/ota_noise.txt

# LEAF CELLS
netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is checked for its subcircuit
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit" >&2; rm -f $@; exit 1; }

# DRAWN CORE
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_SOURCES := spice/biquad_ppf.spice spice/switches.spice spice/banks.spice build/cells/ota.spice build/cells/tgate.spice

layout: build/layout/biquad_ppf.gds build/cells/biquad_ppf.spice

# the script empties build/layout first, so a failed run leaves no GDS behind
build/layout/biquad_ppf.gds: layout/biquad_ppf.tcl design/captable.csv $(CORE_SOURCES)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/biquad_ppf.tcl </dev/null >build/layout.log 2>&1 || true
	@test -s $@ || { tail -n 5 build/layout.log >&2; echo "layout of biquad_ppf not written" >&2; exit 1; }

# the core with its children for LVS. The layout's wiring is extracted, so the OTA's estimated wire
# loads are dropped, and the stripped copy takes a name of its own, ota_lvs, so that it never
# redefines the cells' ota in a deck that reads both netlists
build/cells/biquad_ppf.spice: $(CORE_SOURCES)
	@mkdir -p build/cells
	{ sed '/^[xX]/s/ ota$$/ ota_lvs/' spice/biquad_ppf.spice; \
	  cat spice/switches.spice; \
	  awk '/^\.subckt biquad_ppf_/,/^\.ends/' spice/banks.spice; \
	  grep -v '^[Cc]' build/cells/ota.spice | sed 's/^\.subckt ota /.subckt ota_lvs /'; \
	  cat build/cells/tgate.spice; } >$@.tmp
	@if grep -q '^[xX].* ota$$' $@.tmp || ! grep -q '^\.subckt ota_lvs ' $@.tmp; then \
	    echo "the core's LVS netlist still names the cells' ota" >&2; rm -f $@.tmp; exit 1; fi
	@mv $@.tmp $@

layout-png: build/layout/biquad_ppf.gds
	$(PYTHON_EXE) layout/plot.py $< doc/biquad_ppf_layout.png

# the datasheet's curves from a finished `signoff run signoff/jorvaf.toml` (gnuplot)
RUN ?= build/signoff/jorvaf
LABEL ?= signoff run
plots:
	tclsh doc/plots.tcl $(RUN) doc "$(LABEL)"

# SEQUENCER
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# TESTS AND SIGN-OFF
# the tcltest summary is repeated last, so the run closes on its count
check: synth-check netlists rtl tests signoff
	@tail -n 1 build/tests.log

# the netlist test reads the block's netlists as the build writes them
tests: netlists build/cells/biquad_ppf.spice
	@mkdir -p build
	set -o pipefail; tclsh tests/all.tcl 2>&1 | tee build/tests.log

signoff: netlists rtl layout
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; \
	exit $$status

# the leaf cells under full load and the first section's distortion, outside sign-off
# The ota bench reads device parameters, which only the schematic names keep.
characterise: netlists
	for corner in $(CORNERS); do \
	    signoff sim benches/characterise.toml cells --corner $$corner && \
	    signoff sim benches/characterise.toml ota --corner $$corner --schematic && \
	    signoff sim benches/characterise.toml section_thd --corner $$corner || exit 1; \
	done

# each block's shortest bench at the crossings of the specification's ranges, outside sign-off
crossings: netlists rtl
	signoff sim benches/crossings.toml loop startup comparator cells tone --corner $(CROSSINGS) -j $(JOBS) --out build/crossings

# five fixed-seed mismatch samples of the whole filter at tt, outside sign-off
mismatch: netlists rtl
	signoff sim benches/mismatch.toml tone --corner tt --samples 5 -j $(JOBS) --out build/mismatch

# output noise estimate from OTA .noise and kT/C, outside sign-off
noise: netlists
	for corner in $(CORNERS); do signoff sim benches/characterise.toml noise --corner $$corner --out build/noise_$$corner || exit 1; done

# one section alone on transistors with seeded OTA noise, against the estimate, outside sign-off
# NOISE_MS, NOISE_STEP_NS, NOISE_SEEDS and NOISE_JOBS set the runs (benches/noise_check.tcl).
SECTION ?= biquad3
CORNER ?= tt
noise-check: netlists
	NOISE_SECTION=$(SECTION) signoff sim benches/characterise.toml noise_check --corner $(CORNER) --out build/noise_check_$(SECTION)_$(CORNER)

# MODEL RECORDS
# the model's response from DC to 28 kHz at each corner, outside sign-off
# A missed row is part of the record, so only a missing response fails the target.
response: netlists rtl layout
	-signoff sim signoff/jorvaf.toml model --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out build/records/response
	for corner in $(CORNERS); do \
	    cp build/records/response/spec/model/$$corner/response.csv build/records/response_$$corner.csv || exit 1; \
	done

# the self-test on the model over 100 fixed-seed mismatch samples at tt, outside sign-off
yield: netlists rtl layout
	-signoff sim benches/records.toml yield --corner tt --samples 100 -j $(YIELD_JOBS) --out build/records/yield
	test -s build/records/yield/spec/values.csv

# the model and the transistors at fs/17, near the passband's last peak, outside sign-off
edge: netlists rtl layout
	signoff sim benches/records.toml edge --corner tt --out build/records/edge

clean:
	rm -rf build
