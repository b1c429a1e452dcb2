# Irota clocking core

PYTHON ?= python3
RUN = PYTHONPATH=$(CURDIR) $(PYTHON)
CORNER ?= tt
export IROTA_CORNER = $(CORNER)

.PHONY: all deps loop loop-full loop-behavioural check test signoff ring line line-steps dividers pump netlists clean crossings \
	model model-cases model-crossings logic

# Closed loop at typical, printing lock and steps
all: loop

loop: deps netlists
	$(RUN) benches/loop.py

# Tests and the whole sign-off
check: test signoff

# Install the package's Python requirements where they are missing
deps:
	$(PYTHON) -c "import numpy, pytest, cocotb" 2>/dev/null || $(PYTHON) -m pip install -q -e '.[test]'

test: deps
	$(RUN) -m pytest -q tests

signoff: netlists
	signoff run signoff/irota.toml

# Single benches at one corner (CORNER=tt|ss_hot|ff_cold)
ring:
	$(RUN) benches/ring.py

line: netlists
	$(RUN) benches/line.py

line-steps: netlists
	for m in 1 2 3; do $(RUN) benches/line.py --m $$m || exit 1; done

dividers:
	$(RUN) benches/dividers.py

pump:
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

# Logic bench around the model and the reset test
logic: deps
	$(RUN) benches/logic.py

# Generated netlists
netlists: spice/line.spice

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
