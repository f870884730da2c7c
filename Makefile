# ------------------------------------------------------------------
# Makefile  --  Nowsem simulation, tests and sign-off
# ------------------------------------------------------------------
CONFIG  := signoff/nowsem.toml
CORNER  := tt_027C_1v80
PYTHON  := python3
RUNLOG  := build/signoff/nowsem.sim.function/spec/function/$(CORNER)/run.log

HEAD      := nowsem_select nowsem_head_logic nowsem_shift_rail nowsem_shift_ground nowsem_head_bias \
             nowsem_comparator
DRAWN     := $(HEAD) nowsem_head nowsem_lockout nowsem_bias
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PY = $(or $(PYTHON_EXE),python3)

.PHONY: sim test unit signoff deps cases lock clean layout layout-png signoff-head crossings plots capture flow

# Every target that simulates or reads the drawn cells draws them first,
# because the configurations name the extracted layout of each cell.

# function bench at the typical corner, with the flags at each checkpoint
sim: layout
	signoff sim $(CONFIG) function --corner $(CORNER)
	@grep -E '^(run A|check [0-9]+)' $(RUNLOG)

# unit tests of the measurement code and the layout, then the whole
# sign-off run
test: unit signoff signoff-head

unit: deps layout
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)

deps:
	@$(PYTHON) -c "import pytest, numpy" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q pytest numpy

# drawn blocks, written into build/layout by their Magic scripts; the
# head places the drawn leaves, so it is drawn after them
layout: $(DRAWN:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl layout/draw.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -f $@ || { echo "layout: $< did not write $@"; exit 1; }

build/layout/nowsem_head.mag: $(HEAD:%=build/layout/%.mag)

# picture of the drawn head, bias core and lockout, from the GDS that
# signoff extract writes
SHOWN     := nowsem_head nowsem_bias nowsem_lockout

layout-png: layout
	signoff extract signoff/head.toml $(SHOWN)
	$(KLAYOUT_PY) doc/plots/make_layout_png.py doc/plots/layout_head.png $(SHOWN:%=build/extracted/%.gds)

# controller bench and reset test in Icarus, and its stock sky130hd flow
capture: layout
	signoff sim $(CONFIG) capture --corner $(CORNER)

flow: layout
	signoff sim $(CONFIG) flow --corner $(CORNER)

# datasheet plots from the last whole sign-off run in build/signoff/nowsem
plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q matplotlib
	$(PYTHON) doc/plots/make_datasheet_plots.py build/signoff/nowsem

# DRC, LVS and block rows of the drawn cells
signoff-head: layout
	signoff run signoff/head.toml

# shortest benches at the corner crossings, outside CI; the table of
# rows is left in build/signoff/crossings/spec/table.md, failures too
crossings: layout
	-signoff run crossings/crossings.toml
	@cat build/signoff/crossings/spec/table.md

# regenerates the synthetic post-processing cases in tests/cases
cases:
	$(PYTHON) tests/cases/make_cases.py

# refreshes the locked limits from the shared folder (never edited here)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
