PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
KIT_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

CELLS := $(shell awk -F'\t' 'NR > 1 && $$1 != "" {print $$1}' cells/cells.tsv)
# cells with a function; the tap has none and is judged by its bench
LOGIC := $(shell awk -F'\t' 'NR > 1 && $$1 != "" && $$2 != "" {print $$1}' cells/cells.tsv)
# antenna diodes, which have no function but a pin capacitance in the Liberty files
DIODES := $(shell awk -F'\t' 'NR > 1 && $$1 != "" && $$2 == "" && $$3 == "antenna diode" {print $$1}' cells/cells.tsv)
GDS := $(CELLS:%=build/gds/%.gds)
LIBRARY := layout/lib/contact.tcl layout/lib/frame.tcl layout/lib/device.tcl layout/build.tcl rules/sky130_rules.tsv
VENV := build/venv
PYTHON := $(VENV)/bin/python

# corners of the specification and the library names the kit would give them
CORNERS := tt ss ff
LIB_tt := twinsite__tt_025C_1v80
LIB_ss := twinsite__ss_100C_1v60
LIB_ff := twinsite__ff_n40C_1v95
CHAR := $(addprefix char/,__main__.py config.py deck.py logic.py run.py tables.py) cells/cells.tsv signoff/twinsite.toml
PIN_CHAR := $(addprefix char/,pin.py config.py run.py) cells/cells.tsv signoff/twinsite.toml
LIBS := $(foreach corner,$(CORNERS),build/lib/$(LIB_$(corner)).lib)
MODELS := $(LOGIC:%=build/verilog/%.v) $(DIODES:%=build/verilog/%.v)

FLOW_HOME ?= /opt/orfs/flow
BLOCK := build/block
FLOW_RESULTS := $(BLOCK)/flow/results/sky130hd/andor_tree/base

KIT_CELLS := sky130_fd_sc_hd__a22oi_2 sky130_fd_sc_hd__a22oi_4 sky130_fd_sc_hd__a22o_2 sky130_fd_sc_hd__a22o_4 sky130_fd_sc_hd__o22ai_2 sky130_fd_sc_hd__a32oi_2 sky130_fd_sc_hd__a32o_2 sky130_fd_sc_hd__diode_2

.PHONY: all layout checks report critical-area extract views bench block compare comparison signoff unit test clean
.DELETE_ON_ERROR:

all: checks signoff compare

layout: $(GDS)

build/gds/%.gds: layout/cells/%.tcl $(LIBRARY)
	@mkdir -p build/log
	CELL=$* $(MAGIC) layout/build.tcl > build/log/$*.layout.log 2>&1 || (tail -20 build/log/$*.layout.log; exit 1)
	@grep -q '^built $*$$' build/log/$*.layout.log || (tail -20 build/log/$*.layout.log; exit 1)
	@grep '^single cut:' build/log/$*.layout.log || true

$(VENV)/.done: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

build/checks/cuts.txt: $(GDS) reports/cuts.md checks/cuts.py checks/common.py rules/sky130_rules.tsv cells/cells.tsv signoff/pending $(VENV)/.done
	$(PYTHON) checks/cuts.py --kit-gds $(KIT_GDS) --committed reports/cuts.md

# the critical-area estimate, held to the committed report less its first line,
# which names the run, and each cell's net count to its extracted netlist
build/checks/critical_area.txt: $(GDS) build/extracted/.done $(KIT_CELLS:%=build/extracted/%.spice) reports/critical_area.md \
		checks/critical_area.py checks/cuts.py checks/common.py rules/sky130_rules.tsv cells/cells.tsv $(VENV)/.done
	$(PYTHON) checks/critical_area.py --kit-gds $(KIT_GDS) --report build/checks/critical_area.md \
		--commit $$(git rev-parse --short HEAD)

# the estimate runs last, because a drawn fault also moves its figures and
# would otherwise stop make before the check that names the fault
checks: layout $(VENV)/.done build/checks/cuts.txt
	$(PYTHON) checks/relaxed.py
	$(PYTHON) checks/lef_cuts.py
	$(MAKE) build/checks/critical_area.txt

# the report names the commit it is made at, so the tree must be clean
report: layout $(VENV)/.done
	@git diff --quiet HEAD || (echo "commit first: reports/cuts.md names the commit it is made at"; exit 1)
	$(PYTHON) checks/cuts.py --kit-gds $(KIT_GDS) --out build/checks/report.txt --report reports/cuts.md --commit $$(git rev-parse --short HEAD)

# the critical-area report, which names the commit it is made at
critical-area: layout $(VENV)/.done build/extracted/.done $(KIT_CELLS:%=build/extracted/%.spice)
	@git diff --quiet HEAD || (echo "commit first: reports/critical_area.md names the commit it is made at"; exit 1)
	$(PYTHON) checks/critical_area.py --kit-gds $(KIT_GDS) --out build/checks/critical_area_report.txt \
		--report reports/critical_area.md --commit $$(git rev-parse --short HEAD)

# one extraction of every cell, the netlists that signoff simulates again
build/extracted/.done: $(GDS) $(CELLS:%=cells/%.spice)
	signoff extract signoff/twinsite.toml
	touch $@

extract: build/extracted/.done

# one ngspice process per cell and corner; make -j sets how many run at once
define corner_rules
build/char/%/$(1)/result.json: build/extracted/.done build/gds/%.gds $$(CHAR) $$(VENV)/.done
	$$(PYTHON) -m char $$* $(1)

$$(DIODES:%=build/char/%/$(1)/result.json): build/char/%/$(1)/result.json: build/extracted/.done build/gds/%.gds \
		$$(PIN_CHAR) $$(VENV)/.done
	$$(PYTHON) -m char.pin $$* $(1)

build/lib/$$(LIB_$(1)).lib: $$(LOGIC:%=build/char/%/$(1)/result.json) $$(DIODES:%=build/char/%/$(1)/result.json) \
		char/liberty.py
	@mkdir -p build/lib
	$$(PYTHON) -m char.liberty --corner $(1) --out $$@ $$(filter %.json,$$^)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

build/verilog/%.v: build/lib/$(LIB_tt).lib build/extracted/.done
	@mkdir -p build/verilog
	$(PYTHON) -m char.verilog --lib $< --out build/verilog $*

# the committed Liberty and Verilog views, which signoff holds equal to these
views: $(LIBS) $(MODELS)
	cp $(LIBS) lib/
	cp $(MODELS) cells/

# the AND-OR tree through OpenROAD-flow-scripts, for signoff's routed check
$(BLOCK)/andor_tree.v: blocks/andor_tree/generate.py cells/cells.tsv $(CELLS:%=cells/%.spice)
	python3 blocks/andor_tree/generate.py --out $@

# the flow's own makefile runs its steps in order and breaks under make -j
$(BLOCK)/6_final.odb: $(BLOCK)/andor_tree.v $(wildcard blocks/andor_tree/*) $(GDS) $(LIBS) $(CELLS:%=lef/%.lef)
	rm -rf $(BLOCK)/flow
	MAKEFLAGS= make -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/blocks/andor_tree/config.mk WORK_HOME=$(CURDIR)/$(BLOCK)/flow \
		TWINSITE=$(CURDIR) BLOCK_BUILD=$(CURDIR)/$(BLOCK) finish > $(BLOCK)/flow.log 2>&1 || (tail -30 $(BLOCK)/flow.log; exit 1)
	cp $(FLOW_RESULTS)/6_final.gds $(BLOCK)/6_final.gds
	cp $(FLOW_RESULTS)/6_final.odb $@

block: $(BLOCK)/6_final.odb

# the kit's cells through the same extraction, for the comparison
# one extraction for all of them, which a kit cell newly listed also starts
$(KIT_CELLS:%=build/extracted/%.spice) &: build/extracted/.done
	signoff extract signoff/twinsite.toml $(KIT_CELLS)
	touch $(KIT_CELLS:%=build/extracted/%.spice)

# the comparison with the kit's cells; the committed report must equal the one
# just made, apart from its first line, which names the run
build/compare/comparison.md: build/extracted/.done $(KIT_CELLS:%=build/extracted/%.spice) $(CELLS:%=lef/%.lef) $(wildcard lib/*.lib) \
		$(DIODES:%=cells/%.spice) build/checks/cuts.txt build/checks/critical_area.txt reports/critical_area.md \
		$(wildcard compare/*.py) $(CHAR) $(VENV)/.done
	$(PYTHON) -m compare

compare: build/compare/comparison.md
	@tail -n +2 reports/comparison.md > build/compare/committed.md
	@tail -n +2 build/compare/comparison.md > build/compare/made.md
	@diff -u build/compare/committed.md build/compare/made.md || \
		(echo "reports/comparison.md differs from the one just made: make comparison and commit it"; exit 1)

comparison: build/compare/comparison.md
	@git diff --quiet HEAD || (echo "commit first: reports/comparison.md names the commit it is made at"; exit 1)
	cp build/compare/comparison.md build/compare/comparison.svg reports/

# the kit's diode_2 in the diode bench, whose figures set the limits of twinsite__diode_2
.PHONY: kit-diode
kit-diode:
	signoff extract signoff/twinsite.toml sky130_fd_sc_hd__diode_2
	python3 benches/kit_diode.py

# the measured seconds of every logic cell at every corner, from its result.json,
# and of the critical-area estimate
bench: $(foreach corner,$(CORNERS),$(LOGIC:%=build/char/%/$(corner)/result.json)) build/checks/critical_area.txt $(VENV)/.done
	$(PYTHON) -m char.bench

signoff: layout $(LIBS) $(MODELS) $(BLOCK)/6_final.odb
	signoff run signoff/twinsite.toml

# tests/test_leakage.py simulates the extracted netlists
unit: $(VENV)/.done build/extracted/.done
	tclsh tests/run.tcl
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -p no:cacheprovider tests

# in this order also under make -j
test:
	$(MAKE) unit
	$(MAKE) checks
	$(MAKE) signoff
	$(MAKE) compare

clean:
	rm -rf build
