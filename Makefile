# ============================================================================
# Makefile   cit-pixel build targets
# ============================================================================

NGSPICE   ?= ngspice
KLAYOUT   ?= klayout
PDK_TECH  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
RTL       := rtl/row_sequencer.sv rtl/sequencer_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/sequencer_cosim.so

.PHONY: cosim layout layout-plots channel logic flow curves test signoff clean

# ----------------------------------------------------------------------------
# Sequencer library for d_cosim
# ----------------------------------------------------------------------------

# vlnggen names the library after the first source ending in .v and has no
# name at all for .sv sources, so the top module goes first under a .v name.
# It needs verilator, make, python3 and g++ on PATH, and nothing from HOME.
$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp rtl/sequencer_cosim.sv $(COSIM_DIR)/sequencer_cosim.v
	cd $(COSIM_DIR) && $(NGSPICE) -b vlnggen -- -Wall --top-module sequencer_cosim \
	    sequencer_cosim.v $(filter-out %/sequencer_cosim.sv,$(addprefix $(CURDIR)/,$(RTL)))
	test -f $@

cosim: $(COSIM_LIB)

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# The kit's PCell library writes its preprocessed modules under one fixed
# name in the temporary folder, so two layouts drawn at once (planted faults
# are built side by side) can delete each other's. Each run gets its own.
KLAYOUT_RUN = tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_TECH) $(KLAYOUT) -zz -r

# core and its four blocks into build/layout
layout:
	$(KLAYOUT_RUN) layout/core.py; status=$$?; rm -rf $$tmp; exit $$status

layout-plots: layout
	$(KLAYOUT_RUN) layout/plot.py; status=$$?; rm -rf $$tmp; exit $$status

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# whole channel at the typical corner, with what each run read; the core is
# simulated from its extraction, so the layout is drawn first
channel: cosim layout
	signoff sim signoff/channel.toml channel --corner typical
	cat build/signoff/channel.sim.channel/spec/channel/typical/post.log

# sequencer testbench around the channel model and the reset test
logic:
	python3 benches/logic.py

# sequencer through the stock OpenROAD flow into build/flow
flow:
	python3 flow/run.py

# datasheet curves from the model with the typical corner's figures
# (doc/transfer.png, doc/snr.png, doc/noise_spectrum.png, doc/curves.txt)
curves:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/channel.toml model --corner typical --out build/sim/curves
	python3 benches/curves.py build/sim/curves/spec/model/typical \
	    "signoff sim signoff/channel.toml model --corner typical, extracted core"

test:
	python3 -m pytest -q tests

signoff: cosim layout
	signoff run signoff/channel.toml
	signoff run signoff/core.toml
	signoff run signoff/crossed.toml

clean:
	rm -rf build/cosim build/layout
