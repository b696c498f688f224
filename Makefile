# ---------------------------------------------------------------------------
# Makefile  build, views and checks of the pindo library
# ---------------------------------------------------------------------------

PYTHON  ?= python3
BUILD   := build
CELLS   := pindo_dombuf_1

GDS     := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF     := $(CELLS:%=$(BUILD)/lef/%.lef)
VERILOG := $(CELLS:%=$(BUILD)/verilog/%.v)

export PDK_ROOT ?= /opt/pdk

.PHONY: all build views check test signoff clean
.SECONDARY:
.SECONDEXPANSION:

all: views

build: $(GDS) $(LEF) $(VERILOG)

# ---------------------------------------------------------------------------
# layout, one run folder per cell
# ---------------------------------------------------------------------------

$(BUILD)/gds/%.gds: cells/$$*/$$*.cdl cells/$$*/$$*.py pindo/layout/*.py pindo/tech.py pindo/cdl.py
	$(PYTHON) -m pindo.layout.build $* --build $(BUILD)

# ---------------------------------------------------------------------------
# abstract and behavioural views
# ---------------------------------------------------------------------------

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cells/$$*/definition.toml pindo/views/lef.py
	$(PYTHON) -m pindo.views.lef $< $* $@ --definition cells/$*/definition.toml

$(BUILD)/verilog/%.v: cells/%/definition.toml pindo/views/verilog.py pindo/cell.py
	$(PYTHON) -m pindo.views.verilog $< $@

# The committed views are refreshed only here, so that make check compares
# them with a fresh build instead of overwriting them.
views: build
	for cell in $(CELLS); do \
	  cp $(BUILD)/lef/$$cell.lef cells/$$cell/$$cell.lef; \
	  cp $(BUILD)/verilog/$$cell.v cells/$$cell/$$cell.v; \
	done

# ---------------------------------------------------------------------------
# checks
# ---------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/pindo.toml

check: build test signoff

clean:
	rm -rf $(BUILD)
