# logic
RTL_SOURCES := rtl/sar_logic_cosim.sv rtl/sar_logic.sv

.PHONY: rtl logic

rtl: build/rtl/sar_logic_cosim.vvp

build/rtl/sar_logic_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL_SOURCES)

logic:
	python3 benches/logic.py
