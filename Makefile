# heist-tile

SIGNOFF ?= signoff
CONFIG := signoff/heist_tile.toml
PYTHON ?= python3
TYPICAL := tt_0p70_25c
CORNERS := tt_0p70_25c ss_0p665_125c ff_0p735_m40c

.PHONY: all loop check test test-measure rtl sweep signoff pending cputime plots clean

all: loop

# Run the typical-corner loop and print its figures
loop:
	@echo "== loop bench at $(TYPICAL): block runs, lock run and in-lock run"
	$(SIGNOFF) sim $(CONFIG) loop --corner $(TYPICAL)

include rtl/rtl.mk

# Build from source and run every test, then the whole sign-off
check: test signoff pending

test: test-measure rtl-lint rtl-test sweep

test-measure:
	@echo "== measurement code tests"
	$(PYTHON) -m pytest -q tests

# Sweep fref_d over two ckv periods through counter, retimer and TDC
sweep:
	@echo "== fref_d sweep through counter, retimer and TDC at $(TYPICAL)"
	$(PYTHON) benches/sweep.py --corner $(TYPICAL)

signoff:
	@echo "== signoff run, whole"
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Time a 20 ns slice of the lock run at each corner
cputime:
	@for corner in $(CORNERS); do \
	  echo "== 20 ns slice of the lock run at $$corner"; \
	  $(PYTHON) benches/cputime.py --corner $$corner --slice-ns 20 || exit 1; \
	done

plots:
	$(PYTHON) doc/plots/dco_tuning.py
	$(PYTHON) doc/plots/lock_transient.py

clean:
	rm -rf build
