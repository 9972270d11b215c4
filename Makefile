SHELL := bash
PYTHON ?= python3
CONFIG := signoff/baftune.toml
RTL := $(wildcard rtl/*.sv)

.PHONY: all build rtl test signoff check loop-tt clean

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

# TESTS
test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

check: test
	@start=$$(date +%s); status=0; \
	signoff run $(CONFIG) || status=$$?; \
	echo; echo "OPEN ITEMS (signoff/pending)"; cat signoff/pending; \
	echo; echo "BENCH TIMES"; $(PYTHON) scripts/bench_times.py || status=1; \
	echo "signoff run took $$(( ($$(date +%s) - start) / 60 )) minutes"; \
	exit $$status

# TYPICAL-CORNER CLOSED LOOP
loop-tt: build
	signoff sim $(CONFIG) settle --corner tt
	signoff sim $(CONFIG) cycles --corner tt

clean:
	rm -rf build
