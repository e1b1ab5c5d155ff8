# thalpix build, main job and tests

PYTHON  ?= python3
BUILD   ?= build
SIGNOFF ?= signoff

RTL     := rtl/thalpix_cosim.sv rtl/thalpix_logic.sv
COSIM   := $(BUILD)/cosim/thalpix_cosim.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TRAIN   := $(BUILD)/signoff/thalpix.sim.train/spec/train/tt

.PHONY: all cosim tables train test check crossings crossing-runs flow

all: cosim

cosim: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s thalpix_cosim -o $@ $(RTL)

tables:
	$(PYTHON) sizing/gmid.py

# main job: the 20-pulse train at tt, its count and a plot
train: cosim gds
	$(SIGNOFF) sim signoff/thalpix.toml train --corner tt
	$(PYTHON) benches/plot_train.py $(TRAIN)/train.txt doc/plots/train_tt.png

test:
	$(PYTHON) -m pytest -q tests

check: cosim test
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# thalpix_logic through the stock OpenROAD flow (the flow bench runs the same script)
flow:
	$(PYTHON) flow/run.py --out $(BUILD)/flow

# core layout: GDS from the kit's PCells, and its picture
CORE_GDS := $(BUILD)/gds/core.gds

.PHONY: gds layout-plot

gds: $(CORE_GDS)

$(CORE_GDS): layout/core.py layout/pcell.py
	$(PYTHON) layout/core.py --out $@ --pcells $(BUILD)/gds/pcells

check: gds

layout-plot: $(CORE_GDS)
	klayout -zz -r layout/picture.py -rd gds=$(CORE_GDS) -rd png=doc/plots/core_layout.png -rd width=1600

# Crossing runs: every block's shortest bench at the five crossings of the specification's
# ranges, three simulations at a time, outside CI. Each run has its own folder, because
# signoff empties a sim's folder first and two corners of one bench would share it.
CROSSING_CONFIG  := crossings/thalpix.crossings.toml
CROSSING_CORNERS := ss_hot ff_cold_low ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := noise pulse loop testmode trim train residue
CROSSING_DIR     := $(BUILD)/crossings
CROSSING_RUNS    := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(CROSSING_DIR)/$(corner)/$(bench)/sim.rc))

crossings: cosim gds
	rm -rf $(CROSSING_DIR)
	$(MAKE) --no-print-directory -j3 crossing-runs
	$(PYTHON) crossings/table.py $(CROSSING_CONFIG) $(CROSSING_DIR) --corners $(CROSSING_CORNERS) --benches $(CROSSING_BENCHES) --command "make crossings" --output doc/crossings.md

crossing-runs: $(CROSSING_RUNS)

# The trim bench runs once with no mismatch (--samples 0), which is all its LSB needs here.
# A run that fails still leaves its exit code, so the table can show it.
$(CROSSING_DIR)/%/sim.rc:
	mkdir -p $(@D)
	bench=$(notdir $*); corner=$(patsubst %/,%,$(dir $*)); \
	$(SIGNOFF) sim $(CROSSING_CONFIG) $$bench --corner $$corner -j 1 --out $(@D)/signoff \
	  $$([ $$bench = trim ] && echo --samples 0) > $(@D)/sim.log 2>&1; echo $$? > $@

# Verilog-A model of the chain, compiled for ngspice
MODEL_OSDI := $(BUILD)/model/thalpix.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/thalpix.va
	mkdir -p $(@D)
	openvaf $< -o $@

check: model

# Records too long for CI: pairs of hits at spacings from 40 to 250 ns on the extracted core,
# at the three corners, three simulations at a time.
RECORDS_CONFIG := records/thalpix.records.toml
RECORD_CORNERS := tt ss_cold ff_hot
PAIRS_DIR      := $(BUILD)/pairs

.PHONY: pairs pair-runs

pairs: cosim gds
	rm -rf $(PAIRS_DIR)
	$(MAKE) --no-print-directory -j3 pair-runs
	$(PYTHON) measure/pairs.py table $(PAIRS_DIR) --corners $(RECORD_CORNERS) --command "make pairs" \
	  --output doc/pairs.md --plot doc/plots/pairs.png

pair-runs: $(foreach corner,$(RECORD_CORNERS),$(PAIRS_DIR)/$(corner).log)

# signoff refuses a run folder that holds files of its own, so each log lies beside its folder.
$(PAIRS_DIR)/%.log:
	mkdir -p $(@D)
	$(SIGNOFF) sim $(RECORDS_CONFIG) pairs --corner $* -j 1 --out $(PAIRS_DIR)/$* > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

# Count-rate record: a Poisson train for each rate, drawn once into its own deck and counted on the
# extracted core at each corner, three simulations at a time. The hits of a rate keep its run within
# about 10 CPU-minutes (README), and its seed is the rate in kcps. RATE_CORNERS and RATES can name fewer.
RATE_DIR      := $(BUILD)/rate
RATE_CORNERS  ?= $(RECORD_CORNERS)
RATES         ?= 0.5 1 2 4 6 8 10
RATE_TRAIN_0.5 := --hits 50 --seed 500
RATE_TRAIN_1   := --hits 80 --seed 1000
RATE_TRAIN_2   := --hits 105 --seed 2000
RATE_TRAIN_4   := --hits 125 --seed 4000
RATE_TRAIN_6   := --hits 135 --seed 6000
RATE_TRAIN_8   := --hits 140 --seed 8000
RATE_TRAIN_10  := --hits 140 --seed 10000
# Each run steps by at most 4 ns, as the rate bench does. Over a hundred hits and more a discharge
# now and then stops a run with a time step too small, at some step and not at another: at 4 ns
# one of the 21 runs stopped, at 3 ns three others and at 2 ns two others. A run that stops so is
# run again at the next step of RATE_STEPS_NS, and the table names the step of each run.
RATE_STEPS_NS := 4 3 2
RATE_COMMAND  := make rate$(if $(filter command line,$(origin RATE_CORNERS)), RATE_CORNERS='$(RATE_CORNERS)')$(if $(filter command line,$(origin RATES)), RATES='$(RATES)')

.PHONY: rate rate-runs

rate: cosim gds
	rm -rf $(RATE_DIR)
	$(MAKE) --no-print-directory -j3 rate-runs
	$(PYTHON) measure/rate.py table $(RATE_DIR)/runs --corners $(RATE_CORNERS) --rates $(RATES) --command "$(RATE_COMMAND)" \
	  --output doc/rate.md --plot doc/plots/count_rate.png

rate-runs: $(foreach corner,$(RATE_CORNERS),$(foreach rate,$(RATES),$(RATE_DIR)/runs/$(corner)/$(rate).log))

$(RATE_DIR)/runs/%.log:
	mkdir -p $(@D) $(RATE_DIR)/steps
	corner=$(patsubst %/,%,$(dir $*)); rate=$(notdir $*); \
	for step in $(RATE_STEPS_NS); do \
	  deck=$(RATE_DIR)/steps/$${corner}_rate_$${rate}_$${step}ns.spice; \
	  $(PYTHON) benches/arrivals.py --rate-mcps $$rate $(RATE_TRAIN_$(notdir $*)) --deck benches/rate.spice \
	    --max-step-ns $$step --output $$deck || exit 1; \
	  if $(SIGNOFF) sim $(RECORDS_CONFIG) rate_curve --corner $$corner -j 1 -D train=$$deck \
	    --out $(RATE_DIR)/runs/$* > $@.part 2>&1; then \
	    echo $$step > $(RATE_DIR)/runs/$*/step_ns; mv $@.part $@; exit 0; \
	  fi; \
	  grep -q "Timestep too small" $@.part || { cat $@.part; exit 1; }; \
	  mv $@.part $@.$${step}ns; echo "$*: time step too small at $$step ns"; \
	done; \
	cat $@.$${step}ns; exit 1

# Long threshold scan of the model at tt, its table and its plot for the datasheet
SCURVE_DIR := $(BUILD)/scurve

.PHONY: scurve

scurve: gds model
	rm -rf $(SCURVE_DIR)
	$(SIGNOFF) sim $(RECORDS_CONFIG) scurve --corner tt -j 1 --out $(SCURVE_DIR)
	$(PYTHON) calib/scurve_record.py $(SCURVE_DIR)/spec/scurve/tt --command "make scurve" --corner tt \
	  --output doc/scurve.md --plot doc/plots/scurve_tt.png

# Datasheet curves and table from the last `make check` and `make pairs`
RUN_SPEC := $(BUILD)/signoff/thalpix/spec

.PHONY: datasheet-plots

datasheet-plots:
	$(PYTHON) records/datasheet.py pulses $(PAIRS_DIR) --output doc/plots/shaper_pulse.png --command "make pairs"
	$(PYTHON) records/datasheet.py noise $(RUN_SPEC)/noise/tt/post.log $(RUN_SPEC)/noise/tt/run.log \
	  --output doc/plots/noise_contributors.png --command "make check"
	$(PYTHON) records/datasheet.py trim $(RUN_SPEC)/trim --output doc/plots/threshold_dispersion.png --command "make check"
	$(PYTHON) records/datasheet.py table $(RUN_SPEC)/values.csv --output $(BUILD)/datasheet_rows.md
