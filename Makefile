SHELL := /bin/bash

RTL       := rtl/sar.sv
COSIM_RTL := $(RTL) rtl/sar_cosim.sv
VLNG_DIR  := build/vlnggen

.PHONY: all cosim lint logic-reset clean run test pytest venv plots sweep-rz-bleed

SIGNOFF_CFG := signoff/soktrimldo.toml
VENV        := build/venv
PY          := $(VENV)/bin/python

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

# Icarus reset test (design review R10): prints unknown_outputs = N; fails unless both counts are 0.
logic-reset:
	mkdir -p build/logic
	bash tests/logic/reset_test.sh > build/logic/reset.out
	cat build/logic/reset.out
	grep -q '^unknown_outputs = 0$$' build/logic/reset.out
	grep -q '^wrong_reset_values = 0$$' build/logic/reset.out
	grep -q '^bok_resets_in_run = 0$$' build/logic/reset.out

# Python for the measurement tests: the system's NumPy, pytest from PyPI into build/venv.
venv: $(VENV)/.ok

$(VENV)/.ok:
	python3 -m venv --system-site-packages $(VENV)
	$(PY) -m pip install -q pytest
	touch $@

pytest: venv
	$(PY) -m pytest -q tests

# The datasheet's plots (generated PNGs in doc/, committed with their generators) from the last
# `signoff run signoff/soktrimldo.toml` and the enable run that `make run` leaves.
plots: venv
	$(PY) -m pip install -q matplotlib
	$(PY) tools/plot_datasheet.py build/signoff/soktrimldo/spec doc
	$(PY) tools/plot_enable.py build/signoff/soktrimldo.sim.enable/spec/enable/tt_vdd_1.2 doc/enable.png

# The main job: one whole-circuit start-up at typical (every analog block on transistors, the
# logic through d_cosim). Fails unless the row function_tt is met.
run: cosim layout extracted
	mkdir -p build
	signoff sim $(SIGNOFF_CFG) enable --corner tt --samples 0 --at vdd=1.2 | tee build/run.log
	@grep -E '^enable tt' build/run.log | tr ',' '\n' \
	  | sed -nE -e 's/^.*(code)=/found code: /p' -e 's/^.*t_us=/RDY high and VOUT settled (us after EN): /p' \
	    -e 's/^ *vout_v=/VOUT (V): /p'
	@grep -q '^row function_tt, met' build/run.log || { echo "make run: function_tt not met"; exit 1; }

# Every test, then the project's sign-off. Its last line is the verdict: only SIGNOFF PASS is
# signed off; SIGNOFF OPEN (exit 0) means that all that failed is on signoff/pending.
test: cosim pytest lint logic-reset layout extracted rules
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending
	signoff run signoff/core.toml
	signoff run $(SIGNOFF_CFG)

# Loop margin over Rz and the bleed (doc/rz-bleed-sweep.md, generated); about 15 minutes on 3 cores
sweep-rz-bleed:
	python3 tools/sweep_rz_bleed.py

clean:
	rm -rf build/sar_cosim.so $(VLNG_DIR) build/logic $(VENV)

# DRAWN BLOCKS
# Each cell from its own klayout.db script (layout/CELL.py) into build/gds/CELL.gds, and the
# pictures for the docs. Always redrawn: a planted layout fault patches a script in a copy.
LAYOUT_CELLS := core cout calsw vgood bias por pass latch

.PHONY: layout
# The kit's PCell library writes a preprocessed module to the temporary folder and removes it
# after loading; two builds at once (signoff builds its faults side by side) raced on /tmp and one
# failed with FileNotFoundError, so each build has a folder of its own.
layout:
	mkdir -p build/gds build/tmp
	for cell in $(LAYOUT_CELLS); do \
	  TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	    klayout -zz -r layout/$$cell.py || exit 1; \
	done
	python3 layout/overview.py build/gds/overview.gds $(addprefix build/gds/,$(addsuffix .gds,cout core vgood bias por pass calsw latch))
	python3 layout/render.py build/gds/overview.gds doc/layout.png 1000
	python3 layout/render.py build/gds/core.gds doc/core_layout.png

# The netlists that the sign-off simulates (build/merged/CELL.spice): Magic's, from `signoff
# extract`, with shorted dummies dropped and the parallel fingers that the schematics write with m
# joined. As separate devices the pass's 200 fingers alone made runs 1.5 to 4 times slower.
# Matched units (pair, mirror, DAC bits) stay apart, each with its own mismatch draw. The two kit
# standard cells of ip/sar_logic.spice are extracted from the kit's layout and simulated as Magic
# gives them (build/extracted/CELL.spice).
KIT_CELLS := sg13g2_buf_1 sg13g2_inv_1
MERGE_JOIN_pass := --all
MERGE_JOIN_core := --join xdac_gref@xdac_gref --join vbp@xea_s --join xea_px@xea_px --join vbn@xea_ns

.PHONY: extracted
extracted:
	mkdir -p build/merged
	signoff extract -D merged= $(SIGNOFF_CFG) $(LAYOUT_CELLS) $(KIT_CELLS)
	$(foreach cell,$(LAYOUT_CELLS),python3 layout/merge_parallel.py build/extracted/$(cell).spice \
	  build/merged/$(cell).spice $(MERGE_JOIN_$(cell)) &&) true

# Schematic against extracted (doc/extraction.md, generated) for the block and loop rows: the
# benches on the schematics beside the last `signoff run signoff/soktrimldo.toml`. signoff sim
# exits 1 when a row is missed (calibration_point is, at ff_hot) and 2 when it cannot read the
# configuration; a bench that did not run leaves its rows out of values.csv, which
# tools/extraction_table.py refuses.
.PHONY: extraction-table
extraction-table:
	signoff sim $(SIGNOFF_CFG) loop psrr step dc trim bias latch vgood --corner tt,ss_cold,ff_hot \
	  --schematic --samples 0 -j 8 --out build/signoff/schematic || [ $$? -eq 1 ]
	python3 tools/extraction_table.py build/signoff/soktrimldo/spec/values.csv \
	  build/signoff/schematic/spec/values.csv doc/extraction.md

# The calibration logic through the kit's stock OpenROAD flow (build/flow/): route violations,
# slack at the slow and fast corners, the logic's area.
.PHONY: flow
flow:
	bash flow/run.sh

# The logic's gate-level netlist on the kit's cells (ip/sar_gl.spice, generated and committed), from
# the flow's 6_final.v, for the logic_iq bench. Run after `make flow` whenever rtl/sar.sv changes.
.PHONY: gl
gl:
	python3 tools/gl_spice.py build/flow/results/ihp-sg13g2/sar/base/6_final.v ip/sar_gl.spice

# The logic's own supply current in RUN, on the kit's standard-cell transistors (more than half an
# hour a corner, so not in CI): recorded in doc/logic-iq.md
.PHONY: logic-iq
logic-iq:
	signoff sim benches/logic_iq.toml logic_iq --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
	  --out build/logic_iq | tee build/logic_iq.log

# Records too long for CI, from the real-number model with the tt parameters of the last sign-off
# run: the search across the trim range and VOUT at every code (doc/model-records.md, generated)
.PHONY: model-records
model-records:
	bash model/records.sh doc/model-records.md build/signoff/soktrimldo/spec/model/tt/model_params.txt

# LU.b and wide-metal spacing measured on the drawn core by the project's own script.
.PHONY: rules
rules:
	python3 layout/rules.py --no-nplus cout $(addprefix build/gds/,$(addsuffix .gds,$(LAYOUT_CELLS)))
