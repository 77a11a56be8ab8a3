# PUF block build

PYTHON ?= python3
CONFIG := signoff/puf.toml
RTL_BUILD := build/rtl
IVERILOG := iverilog -g2012 -Wall
READ_RUN := build/signoff/puf.sim.read/spec/read/tt
READ_LOG := build/read.log

READ_SOURCES := rtl/puf_read_ctrl.sv benches/read_driver.sv
CTRL_SOURCES := rtl/puf_read_ctrl.sv rtl/puf_enroll.sv rtl/puf_ctrl.sv

.PHONY: all deps rtl layout layout-picture layout-bias-mirrors read test pytest mutations signoff pending crossings plots flow clean

all: rtl

# Python packages that the measurements and tests import
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest

# Drawn blocks
PYTHON_EXE ?= $(PYTHON)
DRAWN := puf_slice puf_rows puf_latch puf_bias_ota puf_bias_mirrors
layout:
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/$$cell.py --gds build/layout/$$cell.gds || exit 1; done

# Mirror half of the bias generator alone, for its planted fault
layout-bias-mirrors:
	$(PYTHON_EXE) layout/puf_bias_mirrors.py --gds build/layout/puf_bias_mirrors.gds

# Pictures of the drawn blocks for the documents
layout-picture:
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/$$cell.py --gds build/layout/$$cell.gds --png doc/$${cell}_layout.png || exit 1; done

rtl: $(RTL_BUILD)/read_bench.vvp \
     $(RTL_BUILD)/sequencer_tb.vvp $(RTL_BUILD)/sequencer_reset_tb.vvp

$(RTL_BUILD)/read_bench.vvp: $(READ_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -s read_bench -o $@ $(READ_SOURCES)

# Enrollment and reset benches, which their runners compile again in their own folders
$(RTL_BUILD)/sequencer_tb.vvp: $(CTRL_SOURCES) benches/sequencer_tb.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -o $@ $^

$(RTL_BUILD)/sequencer_reset_tb.vvp: $(CTRL_SOURCES) benches/sequencer_reset_tb.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -o $@ $^

# Read the 48 cells once at the typical corner
# The listing comes from the post log, and the figures and rows from signoff
# alone, so that each is printed once.
read: deps rtl layout
	@echo "Simulating the whole block and its sequencer at tt, reading all 48 cells once (about 2 minutes on one core)"
	@mkdir -p build
	@signoff sim $(CONFIG) read --corner tt > $(READ_LOG) 2>&1; status=$$?; \
	  sed -n 's/^read: //p' $(READ_RUN)/post.log 2>/dev/null; \
	  cat $(READ_LOG); \
	  echo "Only tt was simulated, so the read_corners line covers tt alone. make test judges every corner."; \
	  exit $$status

# Measurement and logic tests, then the whole sign-off
test: deps rtl pytest mutations signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Single-line mutations of the measurement scripts against their tests
mutations: deps
	$(PYTHON) tests/mutations.py

signoff: rtl layout
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# Datasheet curves from the last sign-off run of the block
plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) doc/plots.py

# Stock OpenROAD flow of the logic, outside sign-off
flow:
	$(PYTHON) flow/run_flow.py

# Each block's bench at the crossings of the ranges, outside CI
crossings: deps rtl layout
	@test -n "$(TITLE)" || { echo "make crossings TITLE=\"...\" names the new section of doc/crossings.rst"; exit 1; }
	$(PYTHON) benches/crossings.py --title "$(TITLE)"
