# kudlna build and test

PYTHON ?= python3
CONFIG := signoff/kudlna.toml
GATE_CORNERS := tt ss_hot ff_cold
GATE_SIMS := build/signoff/kudlna.sim.gate/spec/gate

.PHONY: all match gate test pytest signoff pending clean

all: build/match/match.sp

# gate impedance of the amplifier at the three corners that the rounding weighs
gate:
	mkdir -p build/match
	for corner in $(GATE_CORNERS); do \
	  signoff sim $(CONFIG) gate --corner $$corner || exit 1; \
	  cp $(GATE_SIMS)/$$corner/gate.csv build/match/gate_$$corner.csv || exit 1; \
	done

build/match/match.sp: gate kudlna/fano.py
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
