# thalpix build, main job and tests

PYTHON  ?= python3
BUILD   ?= build
SIGNOFF ?= signoff

RTL     := rtl/thalpix_cosim.sv rtl/thalpix_logic.sv
COSIM   := $(BUILD)/cosim/thalpix_cosim.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TRAIN   := $(BUILD)/signoff/thalpix.sim.train/spec/train/tt

.PHONY: all cosim tables train test check

all: cosim

cosim: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s thalpix_cosim -o $@ $(RTL)

tables:
	$(PYTHON) sizing/gmid.py

# main job: the 20-pulse train at tt, its count and a plot
train: cosim
	$(SIGNOFF) sim signoff/thalpix.toml train --corner tt
	$(PYTHON) benches/plot_train.py $(TRAIN)/train.txt doc/plots/train_tt.png

test:
	$(PYTHON) -m pytest -q tests

check: cosim test
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# core layout: GDS from the kit's PCells, and its picture
CORE_GDS := $(BUILD)/gds/core.gds

.PHONY: gds layout-plot

gds: $(CORE_GDS)

$(CORE_GDS): layout/core.py layout/pcell.py
	$(PYTHON) layout/core.py --out $@ --pcells $(BUILD)/gds/pcells

check: gds

layout-plot: $(CORE_GDS)
	klayout -zz -r layout/picture.py -rd gds=$(CORE_GDS) -rd png=doc/plots/core_layout.png -rd width=1600
