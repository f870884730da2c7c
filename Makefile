# ------------------------------------------------------------------
# Makefile  --  Nowsem simulation, tests and sign-off
# ------------------------------------------------------------------
CONFIG  := signoff/nowsem.toml
CORNER  := tt_027C_1v80
PYTHON  := python3
RUNLOG  := build/signoff/nowsem.sim.function/spec/function/$(CORNER)/run.log

.PHONY: sim test unit signoff deps cases lock clean

# function bench at the typical corner, with the flags at each checkpoint
sim:
	signoff sim $(CONFIG) function --corner $(CORNER)
	@grep -E '^(run [AB]|check [0-9]+)' $(RUNLOG)

# unit tests of the measurement code, then the whole sign-off run
test: unit signoff

unit: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

deps:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q pytest

# regenerates the synthetic post-processing cases in tests/cases
cases:
	$(PYTHON) tests/cases/make_cases.py

# refreshes the locked limits from the shared folder (never edited here)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
