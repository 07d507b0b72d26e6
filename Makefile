# logic
RTL_SOURCES := rtl/sar_logic_cosim.sv rtl/sar_logic.sv

.PHONY: rtl logic

rtl: build/rtl/sar_logic_cosim.vvp

build/rtl/sar_logic_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL_SOURCES)

logic:
	python3 benches/logic.py

# the logic's OpenROAD flow, all its work under build/flow
.PHONY: flow

flow:
	bash flow/run.sh build/flow

# set-up, main job and tests
PYTHON := python3

.PHONY: setup test convert

setup:
	bash scripts/setup.sh

# the main job: one whole conversion run at the typical corner
CONVERT := build/convert

convert: setup rtl layout
	signoff sim signoff/adc.toml ramp --corner tt --out $(CONVERT)
	@grep -E '^# conversion|^(trim_code|ramp_err_lsb|gain_err_pct|offset_err_lsb|model_mad_lsb) =' \
		$(CONVERT)/spec/ramp/tt/command.log
	@$(PYTHON) scripts/plots.py --ramp $(CONVERT) $(CONVERT)
	@echo "log: $(CONVERT)/spec/ramp/tt/command.log"

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the configurations run side by side, each output printed whole when its run ends; one after the other, the
# comparator's would keep five of eight cores idle for about four minutes
test: setup rtl layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory --output-sync=target -j $(words $(CONFIGS)) $(CONFIGS:signoff/%.toml=signoff-%)
	@echo 'Open items, signoff/pending:'; cat signoff/pending

.PHONY: $(CONFIGS:signoff/%.toml=signoff-%)

$(CONFIGS:signoff/%.toml=signoff-%): signoff-%:
	signoff run signoff/$*.toml

# drawn comparator
PDK_ROOT ?= /opt/pdk

.PHONY: layout

layout:
	rm -f build/layout/comparator.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/comparator.py
	test -f build/layout/comparator.gds

# each block's shortest bench at the crossings of the specification's ranges, once, outside CI
.PHONY: crossings

crossings: setup rtl layout
	signoff sim crossings/crossings.toml latch noise trimrange hold sampling stress --out build/crossings -j 4
