# kudlna build and test

PYTHON ?= python3

# pipefail, so that a failing synthesis is not hidden behind tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/kudlna.toml
GATE_CORNERS := tt ss_hot ff_cold
GATE_SIMS := build/signoff/kudlna.sim.gate/spec/gate

.PHONY: all match gate test pytest signoff pending clean

all: build/match/match.sp

# gate impedance of the amplifier at the three corners that the rounding weighs
# signoff sim empties its one run folder each time, so the corners run one by one.
.NOTPARALLEL:
GATE_CSVS := $(foreach corner,$(GATE_CORNERS),build/match/gate_$(corner).csv)

build/match/gate_%.csv: $(wildcard cells/*.sp) benches/gate.sp benches/fixture.sp kudlna/gate.py kudlna/fano.py $(CONFIG)
	mkdir -p build/match
	signoff sim $(CONFIG) gate --corner $*
	cp $(GATE_SIMS)/$*/gate.csv $@

gate: $(GATE_CSVS)

build/match/match.sp: $(GATE_CSVS) kudlna/fano.py
	$(PYTHON) -m kudlna.fano $(foreach corner,$(GATE_CORNERS),--gate $(corner)=build/match/gate_$(corner).csv) \
	  --out build/match/match.sp | tee build/match/fano.log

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
