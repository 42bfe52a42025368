PYTHON ?= python3
CELLS := comparator

.PHONY: all build signoff test clean $(CELLS)

all: build

build: $(CELLS)

$(CELLS):
	PYTHONPATH=$(CURDIR) $(PYTHON) -m yanlay.build $@ build/$@

signoff: build
	signoff run signoff/ldo.toml

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
