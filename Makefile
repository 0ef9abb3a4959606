# pegspread build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := $(sort $(wildcard rtl/*.sv))
BUILD := build

.PHONY: all build rtl synth test pytest logic signoff behav crossings slices plots clean

all: build

# BUILD FROM SOURCE
build: rtl synth

rtl: $(BUILD)/rtl/cosim_top.vvp

$(BUILD)/rtl/cosim_top.vvp: $(RTL) model/cosim_top.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s cosim_top -o $@ $(RTL) model/cosim_top.sv

synth: $(BUILD)/rtl/synth.log

$(BUILD)/rtl/synth.log: $(RTL)
	mkdir -p $(BUILD)/rtl
	yosys -q -l $@ -p "read_slang $(RTL) --top pll_core; synth -top pll_core; stat" > /dev/null

# TESTS AND SIGN-OFF
test: build pytest logic signoff

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	$(PYTHON) scripts/logic_bench.py

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# LONGER RUNS, RECORDED IN doc/
behav:
	$(PYTHON) scripts/model_loop.py --case all --work $(BUILD)/model

crossings:
	$(PYTHON) scripts/crossings.py

slices:
	$(SIGNOFF) sim signoff/pegspread.toml slice --corner tt,ss,ff --out $(BUILD)/slices

# datasheet plots from the last sign-off run at tt (needs matplotlib)
RUNS := $(BUILD)/signoff/pegspread/spec
plots:
	$(PYTHON) scripts/plots.py --corner tt --dco-log $(RUNS)/dco/tt/run.log \
	  --settling-log $(RUNS)/loop/tt/settling/lock.log --in-lock-log $(RUNS)/loop/tt/in_lock_log.txt

clean:
	rm -rf $(BUILD)
