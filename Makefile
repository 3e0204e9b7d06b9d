PYTHON ?= python3
GRID := tests/cases/primitives.toml

.PHONY: all cells test lef geometry floorplan clean

all: cells build/comparator.osdi
	PYTHONPATH=src $(PYTHON) -m lovprim.comparator layout --out build

build/comparator.osdi: veriloga/comparator.va
	mkdir -p build
	openvaf veriloga/comparator.va -o $@

cells:
	PYTHONPATH=src $(PYTHON) -m lovprim build $(GRID) --out build
	PYTHONPATH=src $(PYTHON) -m lovprim.comparator build --out build

floorplan: all
	PYTHONPATH=src $(PYTHON) -m lovprim.comparator floorplan --out build

lef: all
	cp build/lef/*.lef lef/

geometry: cells
	@status=0; for cell in $$(PYTHONPATH=src $(PYTHON) -m lovprim cells $(GRID)) \
	    $$(PYTHONPATH=src $(PYTHON) -m lovprim.comparator cells); do \
	  PYTHONPATH=src $(PYTHON) -m lovprim.check geometry build/gds/$$cell.gds \
	    --intent build/intent/$$cell.json || status=1; \
	done; exit $$status

test: all geometry floorplan
	@# the noise bench's tests take about half of the unit tests' time, so they run
	@# beside the others, each run in a temporary folder of its own
	@mkdir -p build/pytest
	@PYTHONPATH=src $(PYTHON) -m pytest -q -p no:cacheprovider --basetemp=build/pytest/noise \
	  tests/test_noise_bench.py > build/pytest/noise.out 2>&1 & noise=$$!; \
	PYTHONPATH=src $(PYTHON) -m pytest -q -p no:cacheprovider --basetemp=build/pytest/others \
	  --ignore=tests/test_noise_bench.py; others=$$?; \
	wait $$noise; status=$$?; cat build/pytest/noise.out; \
	[ $$others -eq 0 ] && [ $$status -eq 0 ]
	@# each study's tests import a module named generate of their own, so each runs alone
	@status=0; for study in $(sort $(dir $(wildcard studies/*/test_*.py))); do \
	  PYTHONPATH=src $(PYTHON) -m pytest -q -p no:cacheprovider $$study || status=1; \
	done; exit $$status
	signoff run signoff/primitives.toml --release
	signoff run signoff/comparator.toml
	@# the model's tests read the figures of the sign-off run just made
	PYTHONPATH=src $(PYTHON) -m pytest -q -p no:cacheprovider veriloga
	@echo "open items in signoff/pending:"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build
