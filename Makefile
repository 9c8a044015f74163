# nag-droop

PYTHON ?= python3
TARGET ?= design/target.toml
CONFIG := signoff/nag_droop.toml
TYPICAL := tt_027C_1v80
CORNERS := tt_027C_1v80 ss_n40C_1v62 ff_125C_1v98
MONITOR_BENCHES := monitor droop ripple notch current
comma := ,
space := $(subst ,, )
PASSIVE_CROSSINGS := ss_n40C_1v62_rc_low,ff_125C_1v98_rc_high
CROSSING_BENCHES := opamp_ac loop settling comparator clocks startup droop ripple

.PHONY: all design rtl typ corners crossings mc review test check clean

all: design rtl

design:
	mkdir -p build/design
	$(PYTHON) design/synthesize.py --target $(TARGET) --json build/design/biquad.json

rtl: build/rtl/reset_hold.vvp

build/rtl/reset_hold.vvp: rtl/reset_hold.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# whole monitor at typical, schematic core
typ: rtl
	signoff sim $(CONFIG) droop ripple --corner $(TYPICAL) --schematic -j 2

# every bench at every corner, drawn core extracted, no mismatch
corners: rtl pex
	signoff sim $(CONFIG) $(MONITOR_BENCHES) threshold settling loop startup --corner $(subst $(space),$(comma),$(CORNERS)) \
	  --samples 0 -j 8 --out build/corners

# threshold over 20 mismatch samples at every corner, notch over 20 at typical
mc: rtl pex
	signoff sim benches/mismatch.toml threshold --corner $(subst $(space),$(comma),$(CORNERS)) --samples 20 -j 8 --out build/mc/threshold
	signoff sim benches/mismatch.toml notch --corner $(TYPICAL) --samples 20 -j 8 --out build/mc/notch

# passives against transistors, outside the sign-off run
crossings: rtl
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(PASSIVE_CROSSINGS) -j 3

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
	signoff extract -D core_netlist= signoff/biquad_core.toml biquad_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/biquad_core.spice build/extracted/biquad_core_merged.spice
	$(PYTHON) -m pytest -q -s tests/test_phase_coupling.py

# the test command: unit tests, then the whole sign-off of every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: design rtl pex test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
