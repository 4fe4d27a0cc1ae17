PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all setup sim test pytest signoff clean

all: decoder layout

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir numpy scipy pytest

sim: setup decoder
	signoff sim signoff/volbias.toml supply --corner tt

signoff: setup decoder layout
	@status=0; \
	for config in $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS)); do \
		signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

pytest: setup
	$(PYTHON) -m pytest -q

test: signoff pytest

clean:
	rm -rf build .pytest_cache

DECODER_BUILD := build/decoder
DECODER_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: decoder decoder-sim

decoder: $(DECODER_BUILD)/trim_decoder.v $(DECODER_BUILD)/trim_decoder.spice

$(DECODER_BUILD)/trim_decoder.v: rtl/trim_decoder.sv flow/synth_decoder.tcl
	mkdir -p $(DECODER_BUILD)
	TMPDIR=/tmp TERM=xterm yosys -q -l $(DECODER_BUILD)/yosys.log -c flow/synth_decoder.tcl

$(DECODER_BUILD)/trim_decoder.spice: $(DECODER_BUILD)/trim_decoder.v flow/netlist_to_spice.py
	python3 flow/netlist_to_spice.py --cells $(DECODER_CELLS) $< $@

decoder-sim: decoder
	python3 benches/decoder.py

LAYOUT_BUILD := build/layout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout

layout: $(LAYOUT_BUILD)/core.gds

$(LAYOUT_BUILD)/core.gds: layout/core.py layout/trim_array.py
	mkdir -p $(LAYOUT_BUILD)
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/core.py -rd output=$@
