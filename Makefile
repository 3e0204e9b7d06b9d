PYTHON ?= python3
GRID := tests/cases/primitives.toml

.PHONY: all test lef clean

all:
	PYTHONPATH=src $(PYTHON) -m lovprim build $(GRID) --out build

lef: all
	cp build/lef/*.lef lef/

test: all
	PYTHONPATH=src $(PYTHON) -m pytest -q
	signoff run signoff/primitives.toml
	@echo "open items in signoff/pending:"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build
