# logic
RTL_SOURCES := rtl/sar_logic_cosim.sv rtl/sar_logic.sv

.PHONY: rtl logic

rtl: build/rtl/sar_logic_cosim.vvp

build/rtl/sar_logic_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL_SOURCES)

logic:
	python3 benches/logic.py

# set-up, main job and tests
PYTHON := python3

.PHONY: setup test convert

setup:
	bash scripts/setup.sh

# the main job: one whole conversion run at the typical corner
convert: setup rtl
	signoff sim signoff/adc.toml ramp --corner tt

test: setup rtl
	$(PYTHON) -m pytest -q tests
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done
