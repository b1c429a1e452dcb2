# Irota clocking core

# The loop target's pipe needs pipefail
SHELL := /bin/bash
PYTHON ?= python3
RUN = PYTHONPATH=$(CURDIR) $(PYTHON)
CORNER ?= tt
export IROTA_CORNER = $(CORNER)

.PHONY: all deps loop loop-full loop-behavioural check test signoff ring line line-steps dividers pump netlists clean crossings \
	model model-cases model-crossings logic layout layout-plots extraction flow sweep sweep-record

# Closed loop at typical, printing lock and steps
all: loop

loop: deps netlists
	mkdir -p build
	set -o pipefail; $(RUN) benches/loop.py 2>&1 | tee build/loop-$(CORNER).log
	$(RUN) tools/summary.py build/loop-$(CORNER).log

# Tests and the whole sign-off
check: test signoff

# Install the package's Python requirements where they are missing
deps:
	$(PYTHON) -c "import numpy, pytest, cocotb" 2>/dev/null || $(PYTHON) -m pip install -q -e '.[test]'

test: deps
	$(RUN) -m pytest -q tests

# Both configurations run whole, so a failure of the first still shows the second
signoff: netlists extraction
	status=0; for config in signoff/irota.toml signoff/ring.toml; do signoff run $$config || status=1; done; exit $$status

# Single benches at one corner (CORNER=tt|ss_hot|ff_cold)
ring: netlists
	$(RUN) benches/ring.py

line: netlists
	$(RUN) benches/line.py

line-steps: netlists
	for m in 1 2 3; do $(RUN) benches/line.py --m $$m || exit 1; done

dividers:
	$(RUN) benches/dividers.py

pump: netlists
	$(RUN) benches/pump.py

# Loop model at one corner, from its block measurements
model: netlists
	$(RUN) benches/loop.py --model

# Model parameters of the three corners for the logic bench, recorded in tests/cases/
model-cases: netlists
	for corner in tt ss_hot ff_cold; do \
		IROTA_CORNER=$$corner $(RUN) benches/loop.py --model --record tests/cases/model_$$corner.json || exit 1; \
	done

# Loop model at the four crossings, recorded in doc/model_crossings.rst
model-crossings: netlists
	$(RUN) tools/crossings.py --bench model --out doc/model_crossings.rst -j 4

# All 17 settings on transistors at every corner, recorded in doc/sweep.rst and doc/beam.png
JOBS ?= 6
sweep: netlists
	$(RUN) tools/sweep.py -j $(JOBS)

# The sweep's record and beam plot from the runs already in build/sweep
sweep-record:
	$(RUN) tools/sweep.py --record-only

# irota_ctrl through the stock flow on sky130hd, into build/flow
flow:
	$(RUN) benches/flow.py

# Logic bench around the model and the reset test
logic: deps
	$(RUN) benches/logic.py

# Drawn cells, built from their Magic scripts into build/layout/CELL.gds
# The ring places the leaf cells' layouts, so they are built first.
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PDK_ROOT ?= /opt/pdk
LAYOUT_CELLS = delay_cell converter bias ring

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.magic.log 2>&1 || { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.magic.log; echo "layout: $< wrote no $@" >&2; exit 1; }

build/layout/ring.gds: build/layout/delay_cell.gds build/layout/converter.gds

# Extracted netlists of the drawn cells, with like parallel fingers merged for the benches
extraction: $(LAYOUT_CELLS:%=build/extracted/%.merged.spice)

build/extracted/%.merged.spice: build/layout/%.gds irota/extraction.py
	signoff extract signoff/ring.toml -D merged= --out build/signoff/extract-$* $*
	$(PYTHON) -m irota.extraction build/extracted/$*.spice $@

# Pictures of the drawn ring and bias for the datasheet
layout-plots: layout
	for cell in ring bias; do \
		klayout -zz -r tools/layout_png.py -rd gds=build/layout/$$cell.gds -rd out=doc/layout_$$cell.png || exit 1; \
	done

# Generated netlists, and the drawn cells' extractions that hand runs simulate
netlists: spice/line.spice extraction

spice/line.spice: tools/make_line.py
	$(PYTHON) tools/make_line.py

clean:
	rm -rf build

# Each block's shortest bench at the four crossings, recorded in doc/crossings.rst (17 minutes with -j 8 on commit ac20358; the target uses 4 cores)
crossings: netlists
	$(RUN) tools/crossings.py -j 4

# Whole closed loop on transistors at typical (hours of CPU)
loop-full: netlists
	$(RUN) benches/loop.py --full 3e-6

# First closed loop, every block behavioural
loop-behavioural:
	mkdir -p build/loop_behavioural && cd build/loop_behavioural && ngspice -b $(CURDIR)/benches/loop_behavioural.sp
