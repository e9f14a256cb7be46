SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/burst_sequencer.sv
IMAGE := build/rtl/burst_sequencer.vvp
SEQUENCER_TB := build/tests/tb_burst_sequencer.vvp

.PHONY: all burst test pytest sequencer-tb signoff tables clean

all: $(IMAGE) $(SEQUENCER_TB)

# SEQUENCER
$(IMAGE): rtl/burst_sequencer_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s burst_sequencer_cosim -o $@ $^

$(SEQUENCER_TB): tests/sequencer/tb_burst_sequencer.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s tb_burst_sequencer -o $@ $^

sequencer-tb: $(SEQUENCER_TB)
	vvp -n $(SEQUENCER_TB)

# SIZING TABLES
tables:
	$(PYTHON) -m ascura.sizing build/tables

# ONE BURST AT TYPICAL
burst: all
	signoff sim signoff/ascura.toml burst --corner tt
	@grep -h "^frame" build/signoff/ascura.sim.burst/spec/burst/tt/command.log

# CI
pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: all pytest signoff

clean:
	rm -rf build
