# kudlna build and test

PYTHON ?= python3

# pipefail, so that a failing synthesis is not hidden behind tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/kudlna.toml
GATE_CORNERS := tt ss_hot ff_cold
GATE_SIMS := build/signoff/kudlna.sim.gate/spec/gate

.PHONY: all deps layout pictures match gate test pytest signoff pending crossings touchstone linearity stability clean datasheet wireload

all: deps layout build/match/match.sp

# Python packages
# The packages of pyproject.toml are taken from the Python found when they all
# import there. Else make keeps them in a virtual environment of the project's
# own, .venv, outside build/ so that make clean keeps it. Its bin goes first on
# PATH for every step, since the command benches in signoff/*.toml call a bare
# python3.
IMPORTS := numpy, scipy, skrf, matplotlib, pytest
BASE_PYTHON := $(PYTHON)
REQUIREMENTS = $(shell $(BASE_PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))')
VENV := .venv
VENV_STAMP :=
ifneq ($(shell $(BASE_PYTHON) -c "import $(IMPORTS)" 2>/dev/null && echo found),found)
VENV_STAMP := $(VENV)/kudlna-packages.stamp
override PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
endif

deps: $(VENV_STAMP)
	@$(PYTHON) -c "import $(IMPORTS)"

# Without ensurepip (Debian's python3 lacks it until python3-venv is installed)
# python3 -m venv fails and leaves a venv with no pip, so the probe comes first.
# The venv is built under a temporary name and renamed only once its packages
# import. Its scripts then still name the temporary folder on their first line,
# which is why every step runs python3 -m.
$(VENV)/kudlna-packages.stamp: pyproject.toml
	@$(BASE_PYTHON) -c "import ensurepip" 2>/dev/null || { \
	  echo "deps: $(BASE_PYTHON) has no ensurepip, so it cannot make a venv with pip (on Debian: apt-get install python3-venv)" >&2; exit 1; }
	rm -rf $(VENV).new
	$(BASE_PYTHON) -m venv $(VENV).new
	$(VENV).new/bin/python3 -m pip install --quiet $(REQUIREMENTS)
	$(VENV).new/bin/python3 -c "import $(IMPORTS)"
	touch $(VENV).new/$(notdir $@)
	rm -rf $(VENV)
	mv $(VENV).new $(VENV)

# drawn blocks, one Magic script each, GDS into build/layout
LAYOUT_BLOCKS := lna_cascode lna_bias lna_trimdac lna_fb
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic exits 0 even when the script stops on an error, so the GDS is removed
# first and its absence fails the recipe.
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@ $(@:.gds=.lef)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@grep -i "error" build/layout/$*.log | grep -v "^DRC" || true
	test -s $@ || { echo "layout: $< wrote no GDS, see build/layout/$*.log" >&2; exit 1; }

LAYOUTS := $(foreach block,$(LAYOUT_BLOCKS),build/layout/$(block).gds)

# the macro reads its leaves' GDS from build/layout and writes its LEF beside its own
MACRO := build/layout/kudlna_macro.gds
MACRO_LEF := build/layout/kudlna_macro.lef
$(MACRO): $(LAYOUTS)
$(MACRO_LEF): $(MACRO)
	test -s $@ || { echo "layout: no LEF written, see build/layout/kudlna_macro.log" >&2; exit 1; }

layout: $(LAYOUTS) $(MACRO_LEF)

# gate impedance of the amplifier at the three corners that the rounding weighs
# signoff sim empties its one run folder each time, so the corners run one by one.
.NOTPARALLEL:
GATE_CSVS := $(foreach corner,$(GATE_CORNERS),build/match/gate_$(corner).csv)

build/match/gate_%.csv: $(wildcard cells/*.sp) $(LAYOUTS) benches/gate.sp benches/fixture.sp kudlna/gate.py \
  kudlna/deck.py kudlna/gate_resistance.py kudlna/trimmed.py $(CONFIG) | deps
	mkdir -p build/match
	signoff sim $(CONFIG) gate --corner $*
	cp $(GATE_SIMS)/$*/gate.csv $@

gate: $(GATE_CSVS)

build/match/match.sp: $(GATE_CSVS) kudlna/fano.py kudlna/match.py kudlna/gate.py | deps
	$(PYTHON) -m kudlna.match $(foreach corner,$(GATE_CORNERS),--gate $(corner)=build/match/gate_$(corner).csv) \
	  --out build/match/match.sp | tee build/match/match.log

# regenerate the committed network after lna_cascode changes
match: build/match/match.sp
	cp build/match/match.sp module/match.sp

# wiring that the assembly adds between blocks: the macro's extraction less its
# leaves' own, beside the loads that kudlna_core holds (the README compares them)
wireload: deps layout
	signoff extract signoff/kudlna_macro.toml kudlna_macro
	signoff extract $(CONFIG) $(LAYOUT_BLOCKS)
	mkdir -p build/wireload
	$(PYTHON) -m kudlna.wireload --macro build/extracted/kudlna_macro.spice \
	  $(foreach block,$(LAYOUT_BLOCKS),--leaf $(block)=build/extracted/$(block).spice) | tee build/wireload/wireload.md

pytest: deps
	$(PYTHON) -m pytest -q

signoff: deps build/match/match.sp $(MACRO_LEF)
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: deps pytest signoff pending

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

# The package's ground return at zero and at twice the fixture's nominal
# 0.1 nH and 0.03 ohm, on the sp and trimmed benches at every corner and IREF.
RETURN_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_hot_low
RETURN_ZERO := --at l_return=0 --at r_return=0
RETURN_TWICE := --at l_return=2e-10 --at r_return=0.06

crossings: deps $(foreach corner,$(CROSSING_CORNERS),build/crossings/$(corner).toml)
	for bench in sp trimmed; do \
	  signoff sim -j 4 $(CONFIG) $$bench --corner $(RETURN_CORNERS) $(CROSSING_AT) $(RETURN_ZERO) \
	    > build/crossings/return_zero.$$bench.log 2>&1; \
	  signoff sim -j 4 $(CONFIG) $$bench --corner $(RETURN_CORNERS) $(CROSSING_AT) $(RETURN_TWICE) \
	    > build/crossings/return_twice.$$bench.log 2>&1; \
	done
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim -j 3 $(CONFIG) $$bench --corner ss_cold --at vdd=1.98 $(CROSSING_AT) \
	    > build/crossings/ss_cold_1v98.$$bench.log 2>&1; \
	  signoff sim -j 3 $(CONFIG) $$bench --corner ss_hot_low $(CROSSING_AT) \
	    > build/crossings/ss_hot_low.$$bench.log 2>&1; \
	  for corner in $(CROSSING_CORNERS); do \
	    signoff sim -j 3 build/crossings/$$corner.toml $$bench --corner $$corner $(CROSSING_AT) \
	      > build/crossings/$$corner.$$bench.log 2>&1; \
	  done; \
	done
	tail -n 3 build/crossings/*.log

# Touchstone files and linearity at the trimmed code, run once outside CI and
# recorded. Their command benches are added to signoff/kudlna.toml in a
# configuration of their own, so that their runs have folders of their own.
RECORDS := build/records/kudlna_records.toml
RECORD_RUNS := build/signoff/kudlna_records.sim
RECORD_CORNERS := tt ss_hot ss_cold ff_cold ss_hot_low
IIP3_CORNERS := tt ss_hot_low
RECORD_AT := --at iref_scale=1.0
RECORD_CELLS := cell = ["lna_trimdac", "lna_bias", "lna_cascode", "lna_fb"]
comma := ,
space := $(subst ,, )
commas = $(subst $(space),$(comma),$(strip $(1)))

$(RECORDS): $(CONFIG) Makefile
	mkdir -p build/records
	printf 'include = "$(CONFIG)"\nname = "kudlna_records"\n' > $@
	printf '\n[[bench]]\nname = "touchstone"\ncommand = "python3 -m kudlna.touchstone --gates $$gates"\n$(RECORD_CELLS)\n' >> $@
	printf '\n[[bench]]\nname = "linearity"\ncommand = "python3 -m kudlna.linearity run --iip3-corners $(call commas,$(IIP3_CORNERS)) --gates $$gates"\n$(RECORD_CELLS)\nminutes = 120\n' >> $@
	printf '\n[[bench]]\nname = "stability"\ncommand = "python3 -m kudlna.stability run --top-ghz $(STABILITY_TOP_GHZ) --gates $$gates"\n$(RECORD_CELLS)\n' >> $@

# S-parameters at the trimmed code, one file a corner in build/touchstone
touchstone: deps $(RECORDS)
	mkdir -p build/touchstone
	rm -f build/touchstone/kudlna_*.s2p
	signoff sim -j 2 $(RECORDS) touchstone --corner $(call commas,$(RECORD_CORNERS)) $(RECORD_AT) \
	  > build/touchstone/signoff.log 2>&1; status=$$?; \
	for corner in $(RECORD_CORNERS); do \
	  cp $(RECORD_RUNS).touchstone/spec/touchstone/$${corner}_iref_scale_1.0/touchstone.s2p \
	    build/touchstone/kudlna_$$corner.s2p || status=1; \
	done; \
	tail -n 3 build/touchstone/signoff.log; exit $$status

# input P1dB and IIP3 at the trimmed code, recorded in doc/linearity.csv
# The two-tone corners go first, since they run longest. A corner whose run
# fails gets failed rows in the record, so the table step and not signoff's
# exit status decides whether the target fails.
LINEARITY_CORNERS := $(IIP3_CORNERS) $(filter-out $(IIP3_CORNERS),$(RECORD_CORNERS))
LINEARITY_SIM = signoff sim -j 2 $(RECORDS) linearity --corner $(call commas,$(LINEARITY_CORNERS)) $(RECORD_AT)
linearity: deps $(RECORDS)
	mkdir -p build/linearity
	$(LINEARITY_SIM) > build/linearity/signoff.log 2>&1 || true
	$(PYTHON) -m kudlna.linearity table --runs $(RECORD_RUNS).linearity/spec/linearity --suffix iref_scale_1.0 \
	  --corners $(call commas,$(RECORD_CORNERS)) --iip3-corners $(call commas,$(IIP3_CORNERS)) \
	  --command "make linearity ($(LINEARITY_SIM))" --out build/linearity/linearity.csv; status=$$?; \
	cp build/linearity/linearity.csv doc/linearity.csv; exit $$status

# least mu and mu' of the module and the bare core up to 60 GHz at the trimmed
# code, at every corner and IREF, recorded in doc/stability.csv. As for
# linearity, the table step decides whether the target fails.
STABILITY_TOP_GHZ := 60
STABILITY_IREFS := 0.8,1.0,1.2
STABILITY_SIM = signoff sim -j 2 $(RECORDS) stability --corner $(call commas,$(RECORD_CORNERS)) --at iref_scale=$(STABILITY_IREFS)
stability: deps $(RECORDS)
	mkdir -p build/stability
	$(STABILITY_SIM) > build/stability/signoff.log 2>&1 || true
	$(PYTHON) -m kudlna.stability table --runs $(RECORD_RUNS).stability/spec/stability \
	  --corners $(call commas,$(RECORD_CORNERS)) --irefs $(STABILITY_IREFS) \
	  --command "make stability ($(STABILITY_SIM))" --out build/stability/stability.csv; status=$$?; \
	cp build/stability/stability.csv doc/stability.csv; exit $$status

# layout pictures for the docs, committed; KLAYOUT_PYTHON must have the klayout module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
pictures: layout
	for block in $(LAYOUT_BLOCKS) kudlna_macro; do \
	  $(KLAYOUT_PYTHON) -m kudlna.layout_png build/layout/$$block.gds doc/layout_$$block.png || exit 1; \
	done

# datasheet from the last signoff run of kudlna.toml, committed; the block sizes
# come from the GDS that each block's own run extracted, read with KLAYOUT_PYTHON
datasheet: deps
	$(KLAYOUT_PYTHON) -m kudlna.layout_size $(LAYOUT_BLOCKS) --out build/datasheet/layout_size.json
	$(PYTHON) -m kudlna.datasheet --run build/signoff/kudlna --out doc
