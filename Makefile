CONFIG := signoff/sial_front.toml
CORNER ?= tt
BENCH ?= func
PYTHON ?= python3

.PHONY: all ctrl check-ctrl test func sim signoff clean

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

# TRIM OVER PROCESS, OUTSIDE CI
# 30 mismatch samples of the trim bench with ff devices and bcs passives, then ss and wcs, at 27 C and 1.2 V.
# Both corners run even when the first fails.
.PHONY: trim-process
trim-process:
	status=0; \
	for corner in ff_bcs_trim ss_wcs_trim; do \
		signoff sim crossings/trim_process.toml trim --corner $$corner --samples 30 -j 2 --out build/trim_process_$$corner || status=1; \
	done; \
	exit $$status
