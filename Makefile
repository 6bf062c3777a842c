PYTHON ?= python3
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim cosim-repro gmid layout logic flow test typical signoff crossings supply-temperature channels check clean

all: cosim gmid layout

cosim: $(BUILD)/cosim/cal_sar_cosim.vvp

$(BUILD)/cosim/cal_sar_cosim.vvp: rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s cal_sar_cosim rtl/cal_sar_cosim.sv rtl/cal_sar.sv

# the cosimulated logic alone, COSIM_RUNS runs at once, counting the runs in which fast reached
# its bridge (outside ci). COSIM_RECORD=00100000 plants ONE in d_cosim's uninitialised record of fast.
COSIM_RUNS ?= 4
COSIM_RECORD ?=
REPRO := $(BUILD)/cosim_repro

cosim-repro: cosim
	rm -rf $(REPRO)
	mkdir -p $(REPRO)
	set -e; preload=""; \
	if [ -n "$(COSIM_RECORD)" ]; then \
		cc -O1 -shared -fPIC -o $(REPRO)/record.so tests/cases/d_cosim_record.c -ldl; \
		preload="$(abspath $(REPRO))/record.so"; \
	fi; \
	for run in $$(seq 1 $(COSIM_RUNS)); do \
		mkdir -p $(REPRO)/run_$$run; \
		sed 's#\$$ROOT#$(CURDIR)#' tests/cases/cosim_fast_repro.sp > $(REPRO)/run_$$run/deck.sp; \
		(cd $(REPRO)/run_$$run && LD_PRELOAD="$$preload" COSIM_RECORD="$(COSIM_RECORD)" \
			ngspice -b deck.sp > deck.log 2>&1 || true) & \
	done; \
	wait
	@rose=$$(cat $(REPRO)/run_*/deck.log | grep -c '^fast_rose = 1$$' || true); \
	finished=$$(cat $(REPRO)/run_*/deck.log | grep -c '^fast_rose = [01]$$' || true); \
	echo "fast rose in $$rose of $(COSIM_RUNS) runs"; \
	if [ "$$finished" -ne $(COSIM_RUNS) ]; then \
		echo "$$(($(COSIM_RUNS) - finished)) runs gave no result, see $(REPRO)" >&2; exit 1; \
	fi

gmid:
	$(PYTHON) tools/gmid.py --out $(BUILD)/gmid

# magic's extraction with parallel fingers merged, for the whole-vco benches; the varactor stays
# finger by finger, because merged it lost about 2% of its large-signal charge and 28% of the amplitude at code 0
MERGED := xcp tail strongarm peak_det threshold tail_dac bias rail interface

layout:
	$(PYTHON) layout/draw.py --out $(BUILD)/gds --work $(BUILD)/magic
	set -e; for cell in $(MERGED); do \
		signoff extract signoff/$$cell.toml $$cell; \
		$(PYTHON) tools/merge_fingers.py $(BUILD)/extracted/$$cell.spice $(BUILD)/merged/$$cell.spice; \
	done

logic:
	bash benches/logic.sh

# the search logic through the stock openroad flow, into build/flow
flow:
	bash flow/run.sh $(BUILD)/flow

test:
	$(PYTHON) -m pytest -q tests

typical: cosim
	signoff sim signoff/vco.toml system --corner tt_027C_1v80

signoff: cosim layout
	set -e; for config in $(CONFIGS); do signoff run $$config; done

# the four crossings, outside ci, one nominal run of each block's shortest bench, two at a time
# so that none passes its time limit
CROSSINGS := ss_n40C_1v98_high,ff_085C_1v62_low,ss_n40C_1v62_low,ff_085C_1v98_high
crossings: cosim layout
	mkdir -p $(BUILD)
	signoff sim crossings/vco.toml startup tuning calibration stress comparator chain disabled \
		--corner $(CROSSINGS) --samples 0 -j 2 --out $(BUILD)/crossings > $(BUILD)/crossings.log 2>&1; \
		status=$$?; cat $(BUILD)/crossings.log; \
		signoff sim crossings/tail.toml tail_power_up --corner $(CROSSINGS) --at temp=-40,27,85 -j 2 \
		--out $(BUILD)/crossings_tail || status=1; \
		signoff sim crossings/vco.toml calibration --corner tt_085C_1v62 --samples 0 \
		--out $(BUILD)/crossings_hot || status=1; exit $$status

CORNERS := tt_027C_1v80,ss_n40C_1v62,ff_085C_1v98

# the calibration at every crossing of 1.62 and 1.98 V with -40 and 85 C for the three process corners
# of the limits, each with its own passives, outside ci, four runs at a time
supply-temperature: cosim layout
	mkdir -p $(BUILD)
	signoff sim crossings/vco.toml calibration --corner $(CORNERS) --at vdd=1.62,1.98 --at temp=-40,85 \
		--samples 0 -j 4 --out $(BUILD)/supply_temperature > $(BUILD)/supply_temperature.log 2>&1; \
		status=$$?; cat $(BUILD)/supply_temperature.log; exit $$status

# the two edge channels, outside ci: calibration and the model with VCTRL held at 2.402 and at 2.480 GHz,
# three runs at a time so that none passes its time limit
channels: cosim layout
	mkdir -p $(BUILD)/channels
	status=0; for ghz in 2.402 2.480; do \
		signoff sim signoff/vco.toml calibration model --corner $(CORNERS) --at f_band_ghz=$$ghz -j 3 \
			--out $(BUILD)/channels/$$ghz > $(BUILD)/channels/$$ghz.log 2>&1 || status=1; \
		cat $(BUILD)/channels/$$ghz.log; \
	done; exit $$status

check: all test signoff

clean:
	rm -rf $(BUILD)
