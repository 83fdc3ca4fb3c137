# kudlna build and test

PYTHON ?= python3

# pipefail, so that a failing synthesis is not hidden behind tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/kudlna.toml
GATE_CORNERS := tt ss_hot ff_cold
GATE_SIMS := build/signoff/kudlna.sim.gate/spec/gate

.PHONY: all layout match gate test pytest signoff pending clean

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

layout: $(foreach block,$(LAYOUT_BLOCKS),build/layout/$(block).gds)

# gate impedance of the amplifier at the three corners that the rounding weighs
# signoff sim empties its one run folder each time, so the corners run one by one.
.NOTPARALLEL:
GATE_CSVS := $(foreach corner,$(GATE_CORNERS),build/match/gate_$(corner).csv)

build/match/gate_%.csv: $(wildcard cells/*.sp) benches/gate.sp benches/fixture.sp kudlna/gate.py $(CONFIG)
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
