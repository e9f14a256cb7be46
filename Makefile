SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/burst_sequencer.sv
IMAGE := build/rtl/burst_sequencer.vvp
SEQUENCER_TB := build/tests/tb_burst_sequencer.vvp
RESET_TB := build/tests/tb_sequencer_reset.vvp

GDS := $(addprefix build/gds/,passive_amp.gds cds_stage.gds memory_bank.gds pixel_core.gds column_bias.gds pixel.gds pixel_column3.gds) build/lef/pixel.lef

.PHONY: all burst test pytest sequencer-tb signoff tables clean gds plots datasheet

all: build/deps.stamp $(IMAGE) $(SEQUENCER_TB) $(RESET_TB) gds

# PYTHON PACKAGES
build/deps.stamp: pyproject.toml Makefile
	mkdir -p build
	$(PYTHON) -m pip install --quiet numpy pytest gdstk matplotlib
	touch $@

# SEQUENCER
$(IMAGE): rtl/burst_sequencer_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s burst_sequencer_cosim -o $@ $^

$(SEQUENCER_TB): tests/sequencer/tb_burst_sequencer.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s tb_burst_sequencer -o $@ $^

$(RESET_TB): tests/sequencer/tb_sequencer_reset.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s tb_sequencer_reset -o $@ $^

sequencer-tb: $(SEQUENCER_TB) $(RESET_TB)
	vvp -n $(SEQUENCER_TB)
	vvp -n $(RESET_TB)

# LAYOUT
gds: $(GDS)

$(GDS) &: $(wildcard layout/*.py) build/deps.stamp
	$(PYTHON) layout/build.py build/gds

plots: $(GDS)
	klayout -zz -r layout/plot.py -rd gds=build/gds -rd out=doc

# SIZING TABLES
tables: build/deps.stamp
	$(PYTHON) -m ascura.sizing build/tables

# ONE BURST AT TYPICAL
burst: all
	signoff sim signoff/ascura.toml burst --corner tt
	@grep -h "^frame" build/signoff/ascura.sim.burst/spec/burst/tt/command.log

# CROSSINGS
# Outside CI. With CROSSINGS_BENCHES set, signoff sim runs only those benches, and the
# report lists the rows of the others as not run.
CROSSINGS_JOBS ?= 2
CROSSINGS_BENCHES ?=
CROSSINGS_SEQUENCED := $(if $(CROSSINGS_BENCHES),$(filter burst store,$(CROSSINGS_BENCHES)),burst store)

.PHONY: crossings
crossings: build/deps.stamp $(if $(CROSSINGS_SEQUENCED),$(IMAGE))
	@commit=$$(git rev-parse HEAD) || exit 1; \
	changed=$$(git status --porcelain | wc -l); \
	if [ -n "$(CROSSINGS_BENCHES)" ]; then \
		folder=build/crossings-sim; \
		command="signoff sim crossings/crossings.toml $(CROSSINGS_BENCHES) -j $(CROSSINGS_JOBS) --out $$folder"; \
		benches="--benches $(CROSSINGS_BENCHES)"; \
	else \
		folder=build/signoff/ascura_crossings; \
		command="signoff run crossings/crossings.toml -j $(CROSSINGS_JOBS)"; \
		benches=; \
	fi; \
	echo "$$command"; \
	$$command; status=$$?; \
	if [ $$status -gt 1 ]; then exit $$status; fi; \
	$(PYTHON) crossings/report.py --run $$folder --command "$$command" \
		--commit $$commit --changed $$changed $$benches || exit 1; \
	exit $$status

# FULL WELL
# Outside CI. A burst of charges rising past full scale at tt, ss and ff; the datasheet states
# the result with its run.
.PHONY: full-well
full-well: all
	signoff run sweeps/full_well.toml -j 3

# SEQUENCER LAYOUT
# The routed sequencer in build/flow and its picture in doc/. CI routes it again inside the
# sequencer_flow bench.
.PHONY: flow
flow:
	flow/run.sh build/flow
	klayout -zz -r flow/plot.py -rd gds=build/flow/results/sky130hd/burst_sequencer/base/6_final.gds -rd png=doc/sequencer_routed.png

# DATASHEET
# Tables and plots from the run folders that make signoff leaves in build/signoff, so it must
# follow make signoff on a clean tree of the same commit.
DATASHEET_COMMAND ?= make signoff

datasheet: build/deps.stamp
	@commit=$$(git rev-parse HEAD) || exit 1; \
	$(PYTHON) doc/datasheet_figures.py --commit $$commit --command "$(DATASHEET_COMMAND)"

# CI
pytest: build/deps.stamp
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: all pytest signoff

clean:
	rm -rf build
