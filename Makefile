CONFIG := signoff/sial_front.toml
CORNER ?= tt
BENCH ?= func
PYTHON ?= python3

.PHONY: all ctrl check-ctrl ctrl-reset logic test model func sim signoff layout rules flow flow-picture crossings bias-window trim-process bias-range curves records clean

all: test

# CONTROL LOGIC
ctrl:
	$(PYTHON) scripts/ctrl_netlist.py

check-ctrl:
	$(PYTHON) scripts/ctrl_netlist.py --check

ctrl-reset:
	mkdir -p build/ctrl_reset
	iverilog -g2012 -o build/ctrl_reset/ctrl_reset_tb.vvp benches/ctrl_reset_tb.sv cells/sial_ctrl.sv
	vvp -n build/ctrl_reset/ctrl_reset_tb.vvp

logic:
	signoff sim $(CONFIG) logic --out build/sim_logic

# TESTS
test: check-ctrl
	$(PYTHON) -m pytest -q tests

# LAYOUT
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	$(KLAYOUT_ENV) klayout -zz -r layout/draw.py

rules: layout
	$(PYTHON) rules/own_rules.py build/gds/sial_core.gds
	$(PYTHON) rules/own_rules.py build/gds/sial_mirror.gds

# VERILOG-A MODEL
model:
	mkdir -p build/model
	openvaf model/sial_front.va -o build/model/sial_front.osdi

# CONTROL LOGIC FLOW
flow:
	$(PYTHON) flow/run_flow.py --out build/flow

flow-picture:
	$(KLAYOUT_ENV) klayout -zz -rd gds=build/flow/results/ihp-sg13g2/sial_ctrl/base/6_final.gds \
		-rd png=doc/sial_ctrl_layout.png -rd width=500 -rd height=500 -r layout/render.py

# SIMULATION
func:
	signoff sim $(CONFIG) func --corner tt

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)
	signoff run signoff/sial_front_range.toml

# OUTSIDE CI
crossings:
	$(PYTHON) scripts/crossings.py

# Trim with ff devices and bcs passives, then ss and wcs, 27 C and 1.2 V, 30 samples each; both run
# even when the first fails.
trim-process:
	status=0; \
	for corner in ff_bcs_trim ss_wcs_trim; do \
		signoff sim crossings/trim_process.toml trim --corner $$corner --samples 30 -j 2 --out build/trim_process_$$corner || status=1; \
	done; \
	exit $$status

bias-range:
	$(PYTHON) scripts/bias_range.py

# zin, func and startup with the reference resistor scaled in copies under build/bias_window
bias-window: layout
	$(PYTHON) scripts/bias_window.py

# Long records on the model and from transistor .noise, into records/results.rst
records:
	$(PYTHON) records/run_records.py

# Datasheet curves into doc/curves/*.png
curves:
	$(PYTHON) doc/curves/draw_curves.py

clean:
	rm -rf build spec
