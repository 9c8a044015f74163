# nag-droop

PYTHON ?= python3
TARGET ?= design/target.toml
CONFIG := signoff/nag_droop.toml
TYPICAL := tt_027C_1v80
CORNERS := tt_027C_1v80 ss_n40C_1v62 ff_125C_1v98
MONITOR_BENCHES := monitor droop ripple notch current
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

# passives against transistors, outside the sign-off run
crossings: rtl
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(PASSIVE_CROSSINGS) -j 3

mc: rtl
	signoff sim $(CONFIG) threshold --corner $(TYPICAL) --samples 20

# design-review variants on patched copies
review: rtl
	scripts/review_runs.sh

test:
	$(PYTHON) -m pytest -q tests

# the test command: unit tests, then the whole sign-off
check: design rtl test
	signoff run $(CONFIG)

clean:
	rm -rf build
