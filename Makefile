CONFIG := signoff/sial_front.toml
CORNER ?= tt
BENCH ?= func
PYTHON ?= python3

.PHONY: all ctrl check-ctrl test func sim signoff bias-range clean

all: test

# CONTROL LOGIC
ctrl:
	$(PYTHON) scripts/ctrl_netlist.py

check-ctrl:
	$(PYTHON) scripts/ctrl_netlist.py --check

# TESTS
test: check-ctrl
	$(PYTHON) -m pytest -q tests

# SIMULATION
func:
	signoff sim $(CONFIG) func --corner tt

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

# BIAS RANGE OVER THE CROSSINGS, OUTSIDE CI
bias-range:
	$(PYTHON) scripts/bias_range.py

clean:
	rm -rf build spec
