# nag-droop

PYTHON ?= python3
TARGET ?= design/target.toml
CONFIG := signoff/nag_droop.toml
TYPICAL := tt_027C_1v80
CORNERS := tt_027C_1v80 ss_n40C_1v62 ff_125C_1v98
MONITOR_BENCHES := monitor droop ripple notch current

.PHONY: all design rtl typ corners mc review test check clean

all: design rtl

design:
	mkdir -p build/design
	$(PYTHON) design/synthesize.py --target $(TARGET) --json build/design/biquad.json

rtl: build/rtl/reset_hold.vvp

build/rtl/reset_hold.vvp: rtl/reset_hold.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# whole monitor at typical
typ: rtl
	signoff sim $(CONFIG) droop --corner $(TYPICAL)
	signoff sim $(CONFIG) ripple --corner $(TYPICAL)

corners: rtl
	for corner in $(CORNERS); do \
	  for bench in $(MONITOR_BENCHES) settling loop startup; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

mc: rtl
	signoff sim $(CONFIG) threshold --corner $(TYPICAL) --samples 20

# design-review variants on patched copies
review: rtl
	scripts/review_runs.sh

test:
	$(PYTHON) -m pytest -q tests

# drawn biquad core
.PHONY: layout pex
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: design
	$(KLAYOUT_PYTHON) layout/biquad_core.py
	$(PYTHON) scripts/lvs_schematic.py

pex: layout
	signoff extract signoff/biquad_core.toml biquad_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/biquad_core.spice build/extracted/biquad_core_merged.spice
	$(PYTHON) -m pytest -q -s tests/test_phase_coupling.py

# the test command: unit tests, then the whole sign-off of every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: design rtl pex test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
