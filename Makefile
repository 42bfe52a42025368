PYTHON ?= python3
# the ring check needs the klayout module, which the project's own environment lacks
RING_PYTHON ?= $(or $(PYTHON_EXE),python3)
export RING_PYTHON
CELLS := comparator switch_array

.PHONY: all build lvt views signoff test check-rings check-tap clean $(CELLS)

all: build

build: $(CELLS) lvt

$(CELLS):
	PYTHONPATH=$(CURDIR) $(PYTHON) -m yanlay.build $@ build/$@

# the own lvt cells, their abstracts, Liberty and Verilog models
lvt:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m yanlay.logic build/lvt
	cp views/lvt/leakage.csv build/lvt/
	PYTHONPATH=$(CURDIR) $(PYTHON) -m yanlay.liberty build/lvt

# the committed copies of the abstracts and models, which signoff's rebuilt check compares with the build
views: lvt
	mkdir -p views/lvt/lef
	cp build/lvt/lef/*.lef views/lvt/lef/
	cp build/lvt/lvt_cells.lib build/lvt/lvt_cells.v views/lvt/

# A run that stops before writing its table leaves spec/table.md as it was. We delete the last run's table
# first, since a run that stops early may not empty its folder. The recipe exits with signoff's status.
# The analog configuration runs no abutment or original check, so the lvt cells' own configuration runs
# those two alone, and its PARTIAL verdict says that the rest is signed off in signoff/ldo.toml.
signoff: build
	signoff run signoff/lvt_cells.toml --only abutment,original
	rm -f build/signoff/ldo/spec/table.md
	signoff run signoff/ldo.toml; status=$$?; \
	if [ -f build/signoff/ldo/spec/table.md ]; then mkdir -p spec; \
	  { echo "<!-- copied by make signoff from build/signoff/ldo/spec/table.md, written by signoff run signoff/ldo.toml -->"; \
	    cat build/signoff/ldo/spec/table.md; } > spec/table.md; \
	fi; exit $$status

test:
	$(PYTHON) -m pytest -q

check-rings: build
	$(RING_PYTHON) yanlay/ringcheck.py checks/rings.toml

# signoff's LVS cannot judge a cell with no device, so the tap's ties are checked in Magic's extraction
check-tap: lvt
	PYTHONPATH=$(CURDIR) $(PYTHON) -m yanlay.tapcheck build/lvt/lvt_tap/lvt_tap.gds build/tapcheck

clean:
	rm -rf build
