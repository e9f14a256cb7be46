SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/burst_sequencer.sv
IMAGE := build/rtl/burst_sequencer.vvp
SEQUENCER_TB := build/tests/tb_burst_sequencer.vvp
RESET_TB := build/tests/tb_sequencer_reset.vvp

.PHONY: all burst test pytest sequencer-tb signoff tables clean

all: build/deps.stamp $(IMAGE) $(SEQUENCER_TB) $(RESET_TB)

# PYTHON PACKAGES
build/deps.stamp: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet numpy pytest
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

# SIZING TABLES
tables: build/deps.stamp
	$(PYTHON) -m ascura.sizing build/tables

# ONE BURST AT TYPICAL
burst: all
	signoff sim signoff/ascura.toml burst --corner tt
	@grep -h "^frame" build/signoff/ascura.sim.burst/spec/burst/tt/command.log

# CI
pytest: build/deps.stamp
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: all pytest signoff

clean:
	rm -rf build
