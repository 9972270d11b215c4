SHELL := bash
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/baftune.toml
DRAWN := signoff/dco.toml
CONFIGS := $(CONFIG) $(DRAWN)
DRAWN_CORES ?= 2
RTL := $(wildcard rtl/*.sv)

.PHONY: all build rtl gds layout flow test signoff check loop-tt crossings clean

all: build

build: rtl

# RTL BUILD
rtl: build/rtl/baftune_logic.vvp build/rtl/synth.log

build/rtl/baftune_logic.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s baftune_logic $(RTL)

build/rtl/synth.log: $(RTL)
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $@ -p "read_slang $(RTL); synth -top baftune_logic; stat" > /dev/null

# LAYOUT
# The layout fault builds the GDS alone, because its extraction stops at the
# LVS mismatch that the fault is meant to leave for the lvs check.
gds:
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/dco.py build/layout/dco.gds

layout: gds
	signoff extract signoff/dco.toml -D reduced= dco
	$(PYTHON) scripts/reduce_parallel.py build/extracted/dco.spice build/extracted/dco_reduced.spice

# PLACE AND ROUTE
# The kit's stock OpenROAD flow runs in build/flow, so that nothing is written
# under $(FLOW_HOME). It holds build/flow.lock while it runs and leaves a
# digest of its inputs, so that the flow bench waits for a run under way and
# takes a finished run of the same sources as it stands.
flow:
	PYTHONPATH=. $(PYTHON) benches/flow.py --flow-only

# TESTS
test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

# Both runs are verbose, so that the logs carry the rows that pass with their
# figures, and the drawn block's figures line carries dco.wiring_fF. The drawn
# block's run is short, so it runs beside the macro's on DRAWN_CORES cores of
# its own and ends well before the macro's longest benches do.
check: test layout
	@set -o pipefail; start=$$(date +%s); status=0; \
	signoff run -v -j $(DRAWN_CORES) $(DRAWN) > build/dco.signoff.log 2>&1 & drawn=$$!; \
	signoff run -v $(CONFIG) 2>&1 | tee build/baftune.signoff.log || status=1; \
	wait $$drawn || status=1; \
	echo; echo "DRAWN BLOCK ($(DRAWN))"; cat build/dco.signoff.log; \
	echo; echo "OPEN ITEMS (signoff/pending)"; cat signoff/pending; \
	echo; echo "BENCH TIMES"; \
	for config in $(CONFIGS); do \
	  $(PYTHON) scripts/bench_times.py build/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	echo "signoff runs took $$(( ($$(date +%s) - start) / 60 )) minutes"; \
	echo; echo "VERDICTS"; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "$$name: $$(tail -n 1 build/$$name.signoff.log)"; \
	done; \
	exit $$status

# TYPICAL-CORNER CLOSED LOOP
loop-tt: build
	signoff sim $(CONFIG) settle --corner tt
	signoff sim $(CONFIG) cycles --corner tt

# CROSSINGS
# Block benches at the crossings of the specification's ranges and at the
# sign-off corners, two runs at a time, outside CI. A crashed run stops the
# target after it is recorded in build/crossings.
crossings: build
	@test -f build/extracted/dco_reduced.spice || { echo "crossings: no extracted dco, run make layout first"; exit 1; }
	signoff validate crossings/crossings.toml
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
