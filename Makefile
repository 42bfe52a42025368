PYTHON ?= python3
# the ring check needs the klayout module, which the project's own environment lacks
RING_PYTHON ?= $(or $(PYTHON_EXE),python3)
export RING_PYTHON
CELLS := comparator switch_array

.PHONY: all build signoff test check-rings clean $(CELLS)

all: build

build: $(CELLS)

$(CELLS):
	PYTHONPATH=$(CURDIR) $(PYTHON) -m yanlay.build $@ build/$@

# A run that stops before writing its table leaves spec/table.md as it was. We delete the last run's table
# first, since a run that stops early may not empty its folder. The recipe exits with signoff's status.
signoff: build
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

clean:
	rm -rf build
