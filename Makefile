PYTHON ?= python3
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim gmid layout logic test typical signoff check clean

all: cosim gmid layout

cosim: $(BUILD)/cosim/cal_sar_cosim.vvp

$(BUILD)/cosim/cal_sar_cosim.vvp: rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s cal_sar_cosim rtl/cal_sar_cosim.sv rtl/cal_sar.sv

gmid:
	$(PYTHON) tools/gmid.py --out $(BUILD)/gmid

layout:
	$(PYTHON) layout/core.py --out $(BUILD)/gds --work $(BUILD)/magic

logic:
	bash benches/logic.sh

test:
	$(PYTHON) -m pytest -q tests

typical: cosim
	signoff sim signoff/vco.toml system --corner tt_027C_1v80

signoff: cosim layout
	set -e; for config in $(CONFIGS); do signoff run $$config; done

check: all test signoff

clean:
	rm -rf $(BUILD)
