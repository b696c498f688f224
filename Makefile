# ---------------------------------------------------------------------------
# Makefile  build, views and checks of the pindo library
# ---------------------------------------------------------------------------

PYTHON  ?= python3
BUILD   := build
CELLS   := pindo_dombuf_1 pindo_domor2_1 pindo_domand2_1 pindo_domao21_1 pindo_domao21u_1 pindo_domao22_1
KIT_CELLS := sg13g2_buf_1 sg13g2_or2_1 sg13g2_and2_1 sg13g2_a21o_1 sg13g2_a22oi_1

CORNERS := tt ss
LIBNAME_tt := pindo_tt_1p20V_25C
LIBNAME_ss := pindo_ss_1p08V_125C
TYPICAL := $(BUILD)/lib/$(LIBNAME_tt).lib

GDS       := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF       := $(CELLS:%=$(BUILD)/lef/%.lef)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
KIT_EXTRACTED := $(KIT_CELLS:%=$(BUILD)/extracted/%.spice)
LIBERTY   := $(foreach corner,$(CORNERS),$(BUILD)/lib/$(LIBNAME_$(corner)).lib)
VERILOG   := $(CELLS:%=$(BUILD)/verilog/%.v)

CHARACTERISER := $(filter-out pindo/characterise/step_study.py,$(wildcard pindo/characterise/*.py)) \
                 pindo/tech.py pindo/definition.py

export PDK_ROOT ?= /opt/pdk

.PHONY: all packages build views check test own-benches taper droop switch-point sharing precharge-arcs \
        step-study signoff kit-table clean
.SECONDARY:
.SECONDEXPANSION:

all: views

build: $(GDS) $(LEF) $(LIBERTY) $(VERILOG) $(KIT_EXTRACTED)

# ---------------------------------------------------------------------------
# Python packages
# ---------------------------------------------------------------------------

# pip runs only where a package pinned in requirements.txt is missing or at
# another version, so a fresh machine needs no step before make
PINNED := import importlib.metadata as meta; \
          [meta.version(name) == version or exit(1) \
           for name, version in (line.strip().split("==") for line in open("requirements.txt") if line.strip())]

packages:
	@$(PYTHON) -c '$(PINNED)' 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# ---------------------------------------------------------------------------
# layout, one run folder per cell
# ---------------------------------------------------------------------------

$(BUILD)/gds/%.gds: cells/$$*/$$*.cdl cells/$$*/$$*.py pindo/layout/*.py pindo/tech.py pindo/cdl.py | packages
	$(PYTHON) -m pindo.layout.build $* --build $(BUILD)

# ---------------------------------------------------------------------------
# abstract and behavioural views
# ---------------------------------------------------------------------------

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cells/$$*/definition.toml pindo/views/lef.py
	$(PYTHON) -m pindo.views.lef $< $* $@ --definition cells/$*/definition.toml

$(BUILD)/verilog/%.v: cells/%/definition.toml $(TYPICAL) pindo/views/verilog.py pindo/views/liberty.py pindo/definition.py
	$(PYTHON) -m pindo.views.verilog $< $@ --liberty $(TYPICAL)

# ---------------------------------------------------------------------------
# extraction and characterisation, one run folder per cell and corner
# ---------------------------------------------------------------------------

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds cells/$$*/$$*.cdl signoff/pindo.toml
	signoff extract signoff/pindo.toml $*

# kit cells for the kit table's cross-check, from the kit's own layout
$(BUILD)/extracted/sg13g2_%.spice: signoff/pindo.toml
	signoff extract signoff/pindo.toml sg13g2_$*

define corner_rules
$(BUILD)/char/$(1)/%.json: $(BUILD)/extracted/%.spice cells/$$$$*/definition.toml $(CHARACTERISER)
	$(PYTHON) -m pindo.characterise $$* --corner $(1) --build $(BUILD)

$(BUILD)/lib/$(LIBNAME_$(1)).lib: $(CELLS:%=$(BUILD)/char/$(1)/%.json) $(LEF) pindo/views/liberty.py
	$(PYTHON) -m pindo.views.liberty --corner $(1) --build $(BUILD) --out $$@ $(CELLS)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# The committed views are refreshed only here, so that make check compares
# them with a fresh build instead of overwriting them.
views: build
	for cell in $(CELLS); do \
	  cp $(BUILD)/lef/$$cell.lef cells/$$cell/$$cell.lef; \
	  cp $(BUILD)/verilog/$$cell.v cells/$$cell/$$cell.v; \
	done
	mkdir -p lib
	cp $(LIBERTY) lib/

# ---------------------------------------------------------------------------
# checks
# ---------------------------------------------------------------------------

test: | packages
	$(PYTHON) -m pytest -q tests

# hold at the fast-hot corner, which signoff does not hold (design review, R8)
own-benches: build $(CELLS:%=own-hold-%)

# one cell on its own, for example make own-hold-pindo_domao21u_1
own-hold-%: $(BUILD)/extracted/%.spice
	$(PYTHON) -m pindo.benches hold $* --corner fh --build $(BUILD) \
	  --limits signoff/pindo.limits.toml

# tapered against untapered stack of pindo_domao21_1, printed and not judged
taper:
	for corner in tt ss; do \
	  $(PYTHON) -m pindo.benches.taper pindo_domao21_1 --corner $$corner --build $(BUILD) || exit 1; \
	done

# worst charge-sharing pattern on the other cells with a stack node,
# printed and not judged
DROOP_CELLS := pindo_domand2_1 pindo_domao21_1 pindo_domao21u_1

droop: $(DROOP_CELLS:%=$(BUILD)/extracted/%.spice)
	status=0; \
	for cell in $(DROOP_CELLS); do \
	  for corner in tt ss; do \
	    $(PYTHON) -m pindo.benches droop $$cell --corner $$corner --build $(BUILD) || status=1; \
	  done; \
	done; \
	exit $$status

# switch point of every cell's output inverter, one table
switch-point: $(EXTRACTED)
	$(PYTHON) -m pindo.benches.switch_point $(CELLS) --build $(BUILD)

# thesis equations (2.5) and (2.6) beside the simulated droop, printed
sharing: $(BUILD)/extracted/pindo_domao22_1.spice
	for corner in tt ss; do \
	  $(PYTHON) -m pindo.benches.sharing pindo_domao22_1 --corner $$corner --build $(BUILD) || exit 1; \
	done

# Precharge arcs of the unfooted cell, which signoff's arcs check cannot
# reach, re-simulated with an own deck and judged against lib/. Both corners
# run before the exit status is given.
precharge-arcs: $(BUILD)/extracted/pindo_domao21u_1.spice
	status=0; \
	for corner in tt ss; do \
	  $(PYTHON) -m pindo.benches.precharge_arcs pindo_domao21u_1 --corner $$corner --build $(BUILD) \
	    --workers 2 || status=1; \
	done; \
	exit $$status

# One arc of each kind of the cell whose tables moved most with the step, in
# the comparison of all six cells recorded in doc/library.rst
STUDY_CELL := pindo_domao21_1
STUDY_ARCS := CLK_rise_X_rise,CLK_fall_X_fall,B1_rise_X_rise

step-study: $(BUILD)/char/ss/$(STUDY_CELL).json $(BUILD)/extracted/$(STUDY_CELL).spice
	$(PYTHON) -m pindo.characterise.step_study $(STUDY_CELL) --corner ss --arcs $(STUDY_ARCS) --build $(BUILD)

signoff: build
	signoff run signoff/pindo.toml

kit-table:
	$(PYTHON) -m pindo.benches.kit_table $(BUILD)/signoff/pindo/report.json

check: build test own-benches taper droop switch-point sharing precharge-arcs step-study signoff kit-table

clean:
	rm -rf $(BUILD)
