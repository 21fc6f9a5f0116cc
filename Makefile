# soktrimldo: build and test targets (first cut: the calibration logic).

SHELL := /bin/bash

RTL       := rtl/sar.sv
COSIM_RTL := $(RTL) rtl/sar_cosim.sv
VLNG_DIR  := build/vlnggen

.PHONY: all cosim lint logic-reset clean

all: cosim

# The calibration logic for ngspice's d_cosim: Verilator through ngspice's vlnggen script.
# vlnggen names its output after the first *.v argument and, given only .sv files, writes
# a hidden file ".so" in the current folder: it runs in a folder of its own, and the result
# is moved to build/sar_cosim.so. It refuses to run beside an inputs.h, so the folder is
# made anew each time. "--" keeps ngspice from reading Verilator's options as its own.
# vlnggen exits 0 even when Verilator fails, so the result is checked by its presence.
# --x-initial 0: a fresh model starts with every flop at 0 (rtl/sar_cosim.sv relies on it).
cosim: build/sar_cosim.so

build/sar_cosim.so: $(COSIM_RTL) Makefile
	rm -rf $(VLNG_DIR)
	mkdir -p $(VLNG_DIR)
	cd $(VLNG_DIR) && ngspice -- vlnggen -Wall --x-initial 0 --top-module sar_cosim \
	  $(addprefix $(CURDIR)/,$(COSIM_RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $(VLNG_DIR)/.so || { cat $(VLNG_DIR)/vlnggen.log; echo "vlnggen built nothing"; exit 1; }
	mv $(VLNG_DIR)/.so $@

lint:
	verilator --lint-only -Wall --top-module sar $(RTL)
	verilator --lint-only -Wall --top-module sar_cosim $(COSIM_RTL)

# Icarus reset test (design review R10): prints unknown_outputs = N.
logic-reset:
	bash tests/logic/reset_test.sh

clean:
	rm -rf build/sar_cosim.so $(VLNG_DIR) build/logic
