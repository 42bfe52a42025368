PYTHON ?= python3
# the ring check needs the klayout module, which the project's own environment lacks
RING_PYTHON ?= $(or $(PYTHON_EXE),python3)
export RING_PYTHON
CELLS := comparator

.PHONY: all build signoff test check-rings clean $(CELLS)

all: build

build: $(CELLS)

$(CELLS):
	PYTHONPATH=$(CURDIR) $(PYTHON) -m yanlay.build $@ build/$@

signoff: build
	signoff run signoff/ldo.toml; status=$$?; mkdir -p spec; \
	{ echo "<!-- copied by make signoff from build/signoff/ldo/spec/table.md, written by signoff run signoff/ldo.toml -->"; \
	  cat build/signoff/ldo/spec/table.md; } > spec/table.md; exit $$status

test:
	$(PYTHON) -m pytest -q

check-rings: build
	$(RING_PYTHON) yanlay/ringcheck.py checks/rings.toml

clean:
	rm -rf build
