PYTHON ?= python3
VENV = .venv
PY = $(VENV)/bin/python
STAMP = $(VENV)/.installed
PACKAGES = numpy==2.4.6 scipy==1.17.1 matplotlib==3.11.2 pytest==9.2.0 cocotb==2.1.0

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOCK_RUN = build/signoff/fumelo.sim.loop/spec/loop/tt
TUNING_RUN = build/signoff/fumelo.sim.vco/spec/vco/tt

.PHONY: test lock loop-long plots tuning clean

# the cache is left out so that pip never needs a home folder
$(STAMP): Makefile
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet $(PACKAGES)
	touch $@

# every configuration runs at once, each with its own log, so that the drawn cell's DRC, LVS and
# faults fill the cores that the long loop and model benches leave idle near the end
test: $(STAMP) build/layout/pfdcp.gds
	$(PY) -m pytest -q tests
	@if [ -z "$(CONFIGS)" ]; then echo "no signoff configuration in signoff/"; exit 1; fi
	@mkdir -p build/test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		( signoff run $$config > build/test/$$(basename $$config .toml).log 2>&1; \
		  echo $$? > build/test/$$(basename $$config .toml).code ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		log=build/test/$$(basename $$config .toml).log; \
		echo "== $$config"; \
		tail -n 20 $$log; \
		case "$$(tail -n 1 $$log)" in \
			"SIGNOFF FAIL"*|"SIGNOFF ERROR"*) status=1 ;; \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "no verdict from signoff run $$config"; status=1 ;; \
		esac; \
		if [ "$$(cat build/test/$$(basename $$config .toml).code)" != 0 ]; then status=1; fi; \
	done; \
	if [ -f signoff/pending ]; then echo "signoff/pending:"; cat signoff/pending; fi; \
	exit $$status

# signoff sim exits 1 whenever a row is missed, and the plot is wanted then too
lock: $(STAMP)
	-signoff sim signoff/fumelo.toml loop --corner tt
	$(PY) scripts/plot_lock.py $(LOCK_RUN) doc/lock_tt.png

# the whole transistor loop at tt for as many cycles as the model needs to settle, about an hour
# of one core; the figures are in the log
LONG_OUT = build/signoff/fumelo.sim.loop_long

loop-long: $(STAMP)
	@mkdir -p $(LONG_OUT)
	signoff sim signoff/fumelo.toml loop --corner tt -D loop_mode=long --out $(LONG_OUT) > $(LONG_OUT).log 2>&1; \
		status=$$?; cat $(LONG_OUT)/spec/loop/tt/command.log; exit $$status

tuning: $(STAMP)
	-signoff sim signoff/fumelo.toml vco --corner tt
	$(PY) scripts/plot_tuning.py $(TUNING_RUN)

plots: tuning lock

# the vco bench at the three corners at once, each in its own output folder, then the curve
# files that the model and the logic bench read, and a tuning plot of each corner
CURVES_DIR = build/signoff/fumelo.sim.vco.curves
CURVE_CORNERS = tt ss_hot ff_cold

.PHONY: curves

curves: $(STAMP)
	@mkdir -p $(CURVES_DIR)
	-for corner in $(CURVE_CORNERS); do \
		signoff sim signoff/fumelo.toml vco --corner $$corner --out $(CURVES_DIR)/$$corner \
			> $(CURVES_DIR)/$$corner.log 2>&1 & \
	done; \
	signoff sim signoff/fumelo.toml vco --corner ff_cold --at vdd=1.14 --at temp=125 \
		--out $(CURVES_DIR)/ff_1v14_125c > $(CURVES_DIR)/ff_1v14_125c.log 2>&1 & \
	wait
	$(PY) scripts/vco_curves.py "ff_cold,vdd=1.14,temp=125" \
		$(CURVES_DIR)/ff_1v14_125c/spec/vco/ff_cold_temp_125.0_vdd_1.14 \
		-o tests/cases/vco_curves_ff_cold_1v14_125c.csv
	for corner in $(CURVE_CORNERS); do \
		$(PY) scripts/vco_curves.py $$corner $(CURVES_DIR)/$$corner || exit 1; \
		$(PY) scripts/plot_tuning.py $(CURVES_DIR)/$$corner --corner $$corner || exit 1; \
	done

# the controller's cocotb bench on Verilator and its Icarus reset test, in build/logic
.PHONY: logic

logic: $(STAMP)
	$(PY) benches/logic.py

# the vco bench at the supply and temperature ends, typical process, each in its own output
# folder; then the calibrated loop moved between them
DRIFT_DIR = build/drift
DRIFT_ENDS = 1.14V_-40C 1.14V_125C 1.26V_-40C 1.26V_125C

.PHONY: drift

$(DRIFT_DIR)/vco_curves_%.csv: $(STAMP)
	@mkdir -p $(DRIFT_DIR)
	vdd=$$(echo $* | sed 's/V_.*//'); temp=$$(echo $* | sed 's/.*V_//; s/C$$//'); \
	rm -rf $(DRIFT_DIR)/vco_$*; \
	signoff sim signoff/fumelo.toml vco --corner tt --at vdd=$$vdd --at temp=$$temp --out $(DRIFT_DIR)/vco_$* \
		> $(DRIFT_DIR)/vco_$*.log 2>&1; \
	points=$$(find $(DRIFT_DIR)/vco_$* -name vco_points.txt | head -n 1); \
	if [ -z "$$points" ]; then echo "no vco_points.txt from the vco run at $*, see $(DRIFT_DIR)/vco_$*.log"; exit 1; fi; \
	$(PY) scripts/vco_curves.py tt,vdd=$$vdd,temp=$$temp $$(dirname $$points) -o $@

drift: $(foreach end,$(DRIFT_ENDS),$(DRIFT_DIR)/vco_curves_$(end).csv)
	$(PY) scripts/drift.py $(DRIFT_DIR) > $(DRIFT_DIR)/drift.txt; status=$$?; cat $(DRIFT_DIR)/drift.txt; exit $$status

clean:
	rm -rf $(VENV) build/signoff/fumelo build/signoff/fumelo.sim.* build/test .pytest_cache
	find fumelo tests scripts -name __pycache__ -type d -prune -exec rm -rf {} +

# the drawn PFD and pump; the kit's PCells run in KLayout's own Python
.PHONY: layout-plot

LAYOUT_PY = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE)

build/layout/pfdcp.gds: layout/pfdcp.py
	@if [ -z "$(PYTHON_EXE)" ]; then echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; fi
	$(LAYOUT_PY) layout/pfdcp.py $@

layout-plot: build/layout/pfdcp.gds
	$(LAYOUT_PY) scripts/plot_layout.py build/layout/pfdcp.gds doc/layout_pfdcp.png

# bench model at the two crossings where the bias current moves most, each in its own output
# folder, with the charge gain and bias current of the crossing; a record, not part of test
CROSSINGS_DIR = build/crossings

.PHONY: crossings-model

crossings-model: $(STAMP)
	@mkdir -p $(CROSSINGS_DIR)
	rm -rf $(CROSSINGS_DIR)/ff_1v14_125c $(CROSSINGS_DIR)/ss_1v14_m40c
	-signoff sim signoff/fumelo.toml model --corner ff_cold --at vdd=1.14 --at temp=125 \
		--out $(CROSSINGS_DIR)/ff_1v14_125c > $(CROSSINGS_DIR)/ff_1v14_125c.log 2>&1 & \
	signoff sim signoff/fumelo.toml model --corner ss_hot --at vdd=1.14 --at temp=-40 \
		--out $(CROSSINGS_DIR)/ss_1v14_m40c > $(CROSSINGS_DIR)/ss_1v14_m40c.log 2>&1 & \
	wait
	@status=0; for crossing in ff_1v14_125c ss_1v14_m40c; do \
		log=$$(find $(CROSSINGS_DIR)/$$crossing -name command.log | head -n 1); \
		if [ -z "$$log" ]; then echo "$$crossing: no command.log, see $(CROSSINGS_DIR)/$$crossing.log"; status=1; continue; fi; \
		echo "$$crossing:"; \
		grep -E "^(lock_band|lock_code|charge_gain|icp_ua|r_kohm|c1_pf|c2_pf|bw_mhz|pm_deg|bw_dc_low_mhz|bw_dc_high_mhz|pm_dc_deg|cpu_s) =" $$log \
			|| { echo "$$crossing: no figures, see $$log"; status=1; }; \
	done; exit $$status

# the controller through the stock OpenROAD flow into build/flow, timed and checked by the bench
.PHONY: flow flow-plot

FLOW_GDS = build/flow/results/ihp-sg13g2/ctrl/base/6_final.gds

flow: $(STAMP)
	$(PY) benches/flow.py

flow-plot:
	@if [ ! -f $(FLOW_GDS) ]; then echo "no routed controller in $(FLOW_GDS), run make flow first"; exit 1; fi
	$(LAYOUT_PY) scripts/plot_routed.py $(FLOW_GDS) doc/ctrl_routed.png
