# Pegab build and sign-off

PYTHON_EXE ?= python3
VENV := .venv
TEST_PYTHON := $(VENV)/bin/python
KIT := ihp-sg13g2
export PDK := $(KIT)
export KLAYOUT_PATH := $(PDK_ROOT)/$(KIT)/libs.tech/klayout
XSCHEM := xschem -n -s -q -x --rcfile xschemrc
PREDRIVER := blocks/predriver/predriver.py

.PHONY: all layouts netlists schematics signoff rules klvs sizes unit test pictures plots crossings routes clean

all: layouts netlists signoff

# pytest lives in a venv over the Python that has klayout.db
$(TEST_PYTHON):
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install -q pytest matplotlib

layouts:
	@rm -rf build/gds build/layout build/wrappers build/generated/cells
	@mkdir -p build
	klayout -zz -r pegab/build_layouts.py -rd out=build
	$(PYTHON_EXE) -m pegab.wrappers --layout build/layout --out build/wrappers --parametric build/generated/cells

# wrappers are netlisted as subcircuits, benches as top-level decks
netlists:
	@rm -rf build/netlists build/benches
	@mkdir -p build/netlists build/benches build/generated
	$(PYTHON_EXE) -m pegab.benches --out build/generated/benches
	$(PYTHON_EXE) -m pegab.configs --out build/generated/primitives.toml
	$(PYTHON_EXE) -m pegab.schematic $(PREDRIVER):cmloop --out build/generated/predriver --place blocks/predriver
	$(PYTHON_EXE) -m pegab.schematic $(PREDRIVER):rails --out build/generated/predriver --place blocks/predriver
	$(PYTHON_EXE) -m pegab.schematic $(PREDRIVER):predriver --out build/generated/predriver --place blocks/predriver \
	  --netlist build/generated/predriver_check
	$(PYTHON_EXE) blocks/predriver/benches.py --out build/generated/benches
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlists blocks/predriver/predriver.sch
	@test -s build/netlists/predriver.spice || { echo "no netlist from blocks/predriver/predriver.sch"; exit 1; }
	@for sch in cells/wrappers/*.sch; do \
	  echo "netlist $$sch"; \
	  $(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlists $$sch || exit 1; \
	  test -s build/netlists/$$(basename $$sch .sch).spice || { echo "no netlist from $$sch"; exit 1; }; \
	done
	@for sch in benches/*.sch; do \
	  echo "netlist $$sch"; \
	  $(XSCHEM) --tcl 'set undo_type memory' -o build/benches $$sch || exit 1; \
	  test -s build/benches/$$(basename $$sch .sch).spice || { echo "no netlist from $$sch"; exit 1; }; \
	done

rules:
	$(PYTHON_EXE) -m pegab.rules --built build/gds

klvs:
	$(PYTHON_EXE) -m pegab.klvs

# the pre-driver's schematics and benches, written from their Python descriptions (committed); the
# bench copies go first, so that the cells they share with the block name the block's command
schematics:
	$(PYTHON_EXE) -m pegab.schematic $(PREDRIVER):cmloop --out blocks/predriver
	$(PYTHON_EXE) -m pegab.schematic $(PREDRIVER):rails --out blocks/predriver
	$(PYTHON_EXE) -m pegab.schematic $(PREDRIVER):predriver --out blocks/predriver
	$(PYTHON_EXE) blocks/predriver/benches.py --out benches

# the pre-driver's output stage, written to blocks/predriver/sizes.toml (committed)
sizes:
	$(PYTHON_EXE) blocks/predriver/size.py

# the primitives run beside the pre-driver, whose p1db corners set the time; their report follows
signoff:
	@mkdir -p build
	@signoff run signoff/primitives.toml > build/signoff_primitives.out 2>&1 & primitives=$$!; \
	  signoff run signoff/predriver.toml; predriver=$$?; \
	  wait $$primitives; status=$$?; \
	  cat build/signoff_primitives.out; \
	  echo "signoff exit status: primitives $$status, predriver $$predriver"; \
	  test $$status -eq 0 && test $$predriver -eq 0

unit: $(TEST_PYTHON) layouts netlists
	$(TEST_PYTHON) -m pytest -q tests

test: unit rules klvs signoff

PICTURES := nmirror_1to4_w2_l1 diffpair_u4_w2_l1 ncc_4x4_k4_w2_l1

# the datasheet's plots and specification table, from the records of the last signoff run of
# the pre-driver (committed); RUN names that run, as "signoff run signoff/predriver.toml on DATE"
plots: $(TEST_PYTHON)
	$(TEST_PYTHON) blocks/predriver/plots.py --runs build/signoff/predriver/spec --out doc --run "$(RUN)"

# the pre-driver at the crossings of the specification's ranges, for the schematic study
CROSSINGS := ss_cold,ff_hot_3v0,ff_hot_3v6,ss_bcs,ff_wcs
crossings:
	signoff sim signoff/predriver_crossings.toml dc ac enable p1db --schematic --corner $(CROSSINGS) \
	  --out build/crossings

# the architecture study's routes: route1.spice is written by hand, the others from their
# descriptions (committed); signoff/routes.toml runs the study's benches on ROUTE
ROUTES := route2 route3
ROUTE ?= route3
routes:
	@for route in $(ROUTES); do \
	  $(PYTHON_EXE) -m pegab.schematic blocks/predriver/routes/$$route.py:predriver \
	    --spice blocks/predriver/routes/$$route.spice || exit 1; \
	done
	signoff sim signoff/routes.toml dc ac enable p1db --schematic -D route=$(ROUTE) --corner tt,ss_hot,ff_cold \
	  --samples 0 --out build/routes/$(ROUTE)

pictures:
	@for cell in $(PICTURES); do \
	  klayout -zz -r pegab/render.py -rd gds=build/gds/$$cell.gds -rd png=doc/$$cell.png || exit 1; \
	done

clean:
	rm -rf build
