# heist-tile

SIGNOFF ?= signoff
CONFIG := signoff/heist_tile.toml
PYTHON ?= python3
TYPICAL := tt_0p70_25c
SLOW := ss_0p665_125c
CORNERS := tt_0p70_25c ss_0p665_125c ff_0p735_m40c

.PHONY: all deps loop check test test-measure rtl sweep signoff pending cputime wires crossings logic-params agreement-doc plots startup-timing flow layout-plot clean

all: loop

# Install the Python packages that the benches and tests import, where they are missing
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

# Run the typical-corner loop and print its figures
loop: deps
	@echo "== loop bench at $(TYPICAL): block runs, lock run and in-lock run"
	$(SIGNOFF) sim $(CONFIG) loop --corner $(TYPICAL)

include rtl/rtl.mk

# Build from source and run every test, then the whole sign-off
# The fref_d sweep runs beside the sign-off on the samples that decide it, at tt and at the slow
# corner's 4 GHz, where the parity split is tightest, and its verdict is read at the end. The
# whole sweeps at every corner run in make sweep.
check: test
	@mkdir -p build && rm -f build/sweep.status build/signoff.status
	@echo "== fref_d sweep beside the sign-off, decisive samples at $(TYPICAL) at 2, 3 and 4 GHz and at $(SLOW) at 4 GHz (build/sweep.log)"
	@( $(PYTHON) benches/sweep.py --corner $(TYPICAL) --decisive --jobs 3 > build/sweep.log 2>&1; typical=$$?; \
	   $(PYTHON) benches/sweep.py --corner $(SLOW) --decisive --targets 4 --jobs 3 >> build/sweep.log 2>&1; slow=$$?; \
	   test $$typical = 0 && test $$slow = 0; echo $$? > build/sweep.status ) &
	@echo "== signoff run, whole"
	@started=$$(date +%s); $(SIGNOFF) run $(CONFIG); echo $$? > build/signoff.status; \
	  echo "== signoff run: $$(( $$(date +%s) - started )) s of wall time; CPU of this shell and of its children (user, system):"; times
	@while [ ! -f build/sweep.status ]; do sleep 20; done
	@echo "== fref_d sweep"
	@cat build/sweep.log
	@echo "== signoff/pending"
	@cat signoff/pending
	@test "$$(cat build/signoff.status)" = 0 && test "$$(cat build/sweep.status)" = 0

test: deps test-measure rtl-lint rtl-test

test-measure:
	@echo "== measurement code tests"
	$(PYTHON) -m pytest -q tests

# Sweep fref_d over two ckv periods at 2, 3 and 4 GHz at every corner
# Each corner's summary is kept in build/sweep/CORNER.log, and every corner runs even after a
# failure, so that the record is whole.
sweep:
	@mkdir -p build/sweep; failed=0; \
	for corner in $(CORNERS); do \
	  echo "== whole fref_d sweep at $$corner, 2, 3 and 4 GHz (build/sweep/$$corner.log)"; \
	  $(PYTHON) benches/sweep.py --corner $$corner > build/sweep/$$corner.log 2>&1 || failed=1; \
	  tail -n 20 build/sweep/$$corner.log; \
	done; test $$failed = 0

signoff:
	@echo "== signoff run, whole"
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Run every transistor bench at every corner with all wire loads doubled, and write the table of
# how each row's margin moves against a sign-off run's figures (BASE, its spec folder) to doc/wires.rst
# A bench that fails at wire_scale = 2 leaves its rows without a figure, and the table says so.
BASE ?= build/signoff/heist_tile/spec
wires: deps
	@mkdir -p build
	-$(SIGNOFF) sim $(CONFIG) dco switch spine model loop --at wire_scale=2 --out build/wires
	$(PYTHON) doc/wires_table.py --base $(BASE) --doubled build/wires/spec > doc/wires.rst

# Run each block's shortest bench at the crossings of the specification's ranges, into build/crossings
crossings:
	@run() { echo "== $$2 at crossing $$1: $$3"; $(SIGNOFF) sim $(CONFIG) $$2 $$3 --out build/crossings/$$1_$$2; }; \
	for bench in dco model switch spine; do \
	  run slow_cold $$bench "--corner $(SLOW) --at temp=-40"; \
	  run fast_hot_low_supply $$bench "--corner ff_0p735_m40c --at temp=125 --at vdd=0.665"; \
	  run fast_with_slow_passives $$bench "--corner ff_0p735_m40c --at cap_scale=1.2 --at res_scale=1.2"; \
	  run slow_with_fast_passives $$bench "--corner $(SLOW) --at cap_scale=0.8 --at res_scale=0.8"; \
	done

# Time a 20 ns slice of the lock run at each corner
cputime:
	@for corner in $(CORNERS); do \
	  echo "== 20 ns slice of the lock run at $$corner"; \
	  LOOP_SLICE_NS=20 $(SIGNOFF) sim $(CONFIG) loop --corner $$corner || exit 1; \
	done

# Fit the models at each corner and write the logic bench's sets tests/cases/logic_params_CORNER.txt
# The three fits run side by side, each with up to 3 ngspice processes, in build/params/CORNER.
logic-params: deps
	$(PYTHON) model/logic_params.py $(CORNERS)

# Write the z-domain record of what the model-agreement row can see
agreement-doc: deps
	$(PYTHON) model/agreement_doc.py doc/model_agreement.rst

plots: deps
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots/dco_tuning.py
	$(PYTHON) doc/plots/lock_transient.py
	$(PYTHON) doc/plots/phase_noise.py --params tests/cases/logic_params_$(TYPICAL).txt

# Time the start-up from reset to lock in the model at every corner and write doc/startup_timing.rst
startup-timing: deps
	$(PYTHON) doc/startup_timing.py

# Run the logic through the OpenROAD flow into build/flow and print its figures
flow:
	$(PYTHON) benches/flow.py --build build/flow

# Draw the routed logic of the last make flow (the klayout module is in $PYTHON_EXE)
layout-plot:
	$${PYTHON_EXE:-python3} doc/plots/logic_layout.py build/flow/results/asap7/heist_top/base/6_final.gds

clean:
	rm -rf build
