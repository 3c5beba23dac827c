PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all decks test check signoff published sweep clean

all: decks
	$(SIGNOFF) sim signoff/lazel.toml checkerboard --corner tt --out build/signoff/main-checkerboard -j $(JOBS)
	$(SIGNOFF) sim signoff/lazel.toml qcrit --corner tt --out build/signoff/main-qcrit -j $(JOBS)

decks:
	$(PYTHON) benches/stimulus.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS); done

check: test signoff

published:
	cd benches/published && ngspice -b write.sp

clean:
	rm -rf build
