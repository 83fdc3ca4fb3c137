# kudlna build and test

PYTHON ?= python3

# pipefail, so that a failing synthesis is not hidden behind tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/kudlna.toml
GATE_CORNERS := tt ss_hot ff_cold
GATE_SIMS := build/signoff/kudlna.sim.gate/spec/gate

.PHONY: all layout pictures match gate test pytest signoff pending crossings clean

all: layout build/match/match.sp

# drawn blocks, one Magic script each, GDS into build/layout
LAYOUT_BLOCKS := lna_cascode lna_bias lna_trimdac
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic exits 0 even when the script stops on an error, so the GDS is removed
# first and its absence fails the recipe.
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@grep -i "error" build/layout/$*.log | grep -v "^DRC" || true
	test -s $@ || { echo "layout: $< wrote no GDS, see build/layout/$*.log" >&2; exit 1; }

LAYOUTS := $(foreach block,$(LAYOUT_BLOCKS),build/layout/$(block).gds)
layout: $(LAYOUTS)

# gate impedance of the amplifier at the three corners that the rounding weighs
# signoff sim empties its one run folder each time, so the corners run one by one.
.NOTPARALLEL:
GATE_CSVS := $(foreach corner,$(GATE_CORNERS),build/match/gate_$(corner).csv)

build/match/gate_%.csv: $(wildcard cells/*.sp) $(LAYOUTS) benches/gate.sp benches/fixture.sp kudlna/gate.py $(CONFIG)
	mkdir -p build/match
	signoff sim $(CONFIG) gate --corner $*
	cp $(GATE_SIMS)/$*/gate.csv $@

gate: $(GATE_CSVS)

build/match/match.sp: $(GATE_CSVS) kudlna/fano.py kudlna/match.py kudlna/gate.py
	$(PYTHON) -m kudlna.match $(foreach corner,$(GATE_CORNERS),--gate $(corner)=build/match/gate_$(corner).csv) \
	  --out build/match/match.sp | tee build/match/match.log

# regenerate the committed network after lna_cascode changes
match: build/match/match.sp
	cp build/match/match.sp module/match.sp

pytest:
	$(PYTHON) -m pytest -q

signoff: build/match/match.sp
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build

# Crossings of the ranges, run once outside CI and recorded in doc/crossings.rst.
# Supply and temperature reach a locked corner through --at; the passives need
# corners of their own, so each gets a configuration in build/crossings that
# adds one corner to signoff/kudlna.toml. ss_hot_low is kudlna.toml's fifth corner.
CROSSING_BENCHES := gate dac startup loop trimmed
CROSSING_CORNERS := ff_hot_high ss_cold_low
CROSSING_AT := --at iref_scale=0.8,1.0,1.2 --samples 0

crossing_ff_hot_high := process = "ff"\nvdd = 1.62\ntemp = 85\nres = "high"\ncap = "high"
crossing_ss_cold_low := process = "ss"\nvdd = 1.62\ntemp = -20\nres = "low"\ncap = "low"

build/crossings/%.toml: $(CONFIG)
	mkdir -p build/crossings
	printf 'include = "$(CONFIG)"\nname = "crossing_$*"\n\n[[corner]]\nname = "$*"\n$(crossing_$*)\n' > $@

crossings: $(foreach corner,$(CROSSING_CORNERS),build/crossings/$(corner).toml)
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner ss_cold --at vdd=1.98 $(CROSSING_AT) \
	    > build/crossings/ss_cold_1v98.$$bench.log 2>&1; \
	  signoff sim $(CONFIG) $$bench --corner ss_hot_low $(CROSSING_AT) \
	    > build/crossings/ss_hot_low.$$bench.log 2>&1; \
	  for corner in $(CROSSING_CORNERS); do \
	    signoff sim build/crossings/$$corner.toml $$bench --corner $$corner $(CROSSING_AT) \
	      > build/crossings/$$corner.$$bench.log 2>&1; \
	  done; \
	done
	tail -n 3 build/crossings/*.log

# layout pictures for the docs, committed; KLAYOUT_PYTHON must have the klayout module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
pictures: layout
	for block in $(LAYOUT_BLOCKS); do \
	  $(KLAYOUT_PYTHON) -m kudlna.layout_png build/layout/$$block.gds doc/layout_$$block.png || exit 1; \
	done
