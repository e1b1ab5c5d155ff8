# thalpix build and tests

PYTHON ?= python3
BUILD  ?= build

RTL   := rtl/thalpix_cosim.sv rtl/thalpix_logic.sv
COSIM := $(BUILD)/cosim/thalpix_cosim.vvp

.PHONY: all cosim tables test check

all: cosim tables

cosim: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s thalpix_cosim -o $@ $(RTL)

tables:
	$(PYTHON) sizing/gmid.py

test:
	$(PYTHON) -m pytest -q tests

check: test
