PYTHON ?= python3
CELLS := comparator

.PHONY: all build signoff test clean $(CELLS)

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

clean:
	rm -rf build
