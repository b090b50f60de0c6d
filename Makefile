PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
KIT_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

CELLS := $(shell awk -F'\t' 'NR > 1 && $$1 != "" {print $$1}' cells/cells.tsv)
GDS := $(CELLS:%=build/gds/%.gds)
LIBRARY := layout/lib/contact.tcl layout/lib/frame.tcl layout/lib/device.tcl layout/build.tcl rules/sky130_rules.tsv
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all layout checks report signoff unit test clean
.DELETE_ON_ERROR:

all: checks signoff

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

checks: layout $(VENV)/.done
	$(PYTHON) checks/relaxed.py
	$(PYTHON) checks/cuts.py --kit-gds $(KIT_GDS)

# the report names the commit it is made at, so the tree must be clean
report: layout $(VENV)/.done
	@git diff --quiet HEAD || (echo "commit first: reports/cuts.md names the commit it is made at"; exit 1)
	$(PYTHON) checks/cuts.py --kit-gds $(KIT_GDS) --report reports/cuts.md --commit $$(git rev-parse --short HEAD)

signoff: layout
	signoff run signoff/twinsite.toml

unit: $(VENV)/.done
	tclsh tests/run.tcl
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -p no:cacheprovider tests

test: unit checks signoff

clean:
	rm -rf build
