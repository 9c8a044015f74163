# nag-droop

PYTHON ?= python3
TARGET ?= design/target.toml
CONFIG := signoff/nag_droop.toml
TYPICAL := tt_027C_1v80
CORNERS := tt_027C_1v80 ss_n40C_1v62 ff_125C_1v98
MONITOR_BENCHES := monitor droop ripple notch current dip mode_500k mode_2m overvoltage
comma := ,
space := $(subst ,, )
PASSIVE_CROSSINGS := ss_n40C_1v62_rc_low,ff_125C_1v98_rc_high
CROSSING_BENCHES := opamp_ac loop settling tgate_ron comparator clocks startup startup_stress supply_trip droop ripple

.PHONY: all design rtl typ corners crossings mc review test check clean

all: design rtl

design:
	mkdir -p build/design
	$(PYTHON) design/synthesize.py --target $(TARGET) --json build/design/biquad.json

rtl: build/rtl/reset_hold.vvp

build/rtl/reset_hold.vvp: rtl/reset_hold.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# whole monitor at typical, schematic core (its LVS copy comes with the drawn core)
typ: rtl layout
	signoff sim $(CONFIG) droop ripple --corner $(TYPICAL) --schematic -j 2

# every bench at every corner, drawn core extracted, no mismatch, with the rows
# that CI leaves to this record
corners: rtl pex
	signoff sim benches/corners.toml $(MONITOR_BENCHES) threshold ov_threshold settling loop startup --corner $(subst $(space),$(comma),$(CORNERS)) \
	  --samples 0 -j 8 --out build/corners

# threshold over 20 mismatch samples at every corner, notch and overvoltage threshold over 20 at typical
mc: rtl pex
	signoff sim benches/mismatch.toml threshold --corner $(subst $(space),$(comma),$(CORNERS)) --samples 20 -j 8 --out build/mc/threshold
	signoff sim benches/mismatch.toml ov_threshold --corner $(TYPICAL) --samples 20 -j 8 --out build/mc/ov_threshold
	signoff sim benches/mismatch.toml notch --corner $(TYPICAL) --samples 20 -j 8 --out build/mc/notch

# 2 MHz ripple at two phases against the clock, extracted core, typical
.PHONY: ripple-phase
ripple-phase: rtl pex
	signoff sim benches/ripple_phase.toml mode_2m mode_2m_shifted --corner $(TYPICAL) --samples 0 -j 2 --out build/ripple_phase

# passives against transistors, outside the sign-off run
crossings: rtl
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(PASSIVE_CROSSINGS) -j 3

# design-review variants on patched copies
review: rtl
	scripts/review_runs.sh

# error and noise model from block simulations at every corner
.PHONY: model datasheet
model: design
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) -j 3 --out build/model

# datasheet tables and curves from the last sign-off run
RUN_LABEL ?= $(shell git rev-parse --short HEAD)
datasheet: design
	$(PYTHON) scripts/datasheet.py --run build/signoff/nag_droop --core-run build/signoff/biquad_core --label "commit $(RUN_LABEL)"

# state machine testbench and reset test, and the OpenROAD flow
.PHONY: logic flow
logic: rtl
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) benches/flow.py

test:
	$(PYTHON) -m pytest -q tests

# drawn biquad core
.PHONY: layout pex
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: design
	$(KLAYOUT_PYTHON) layout/biquad_core.py
	$(PYTHON) scripts/lvs_schematic.py

# picture of the drawn core for the README
.PHONY: picture
picture: layout
	$(KLAYOUT_PYTHON) scripts/layout_picture.py

pex: layout
	signoff extract -D core_netlist= signoff/biquad_core.toml biquad_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/biquad_core.spice build/extracted/biquad_core_merged.spice
	$(PYTHON) -m pytest -q -s tests/test_phase_coupling.py

# the test command: unit tests, then the whole sign-off of every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The drawn core's sign-off runs beside the whole monitor's; its log follows. The
# two share the machine's cores, because simulations that outnumber the cores
# each take more CPU time.
CORES := $(shell nproc)
CORE_JOBS := $(if $(filter 1 2 3 4,$(CORES)),1,2)
MONITOR_JOBS := $(shell echo $$(( $(CORES) > $(CORE_JOBS) ? $(CORES) - $(CORE_JOBS) : 1 )))

check: design rtl pex test
	mkdir -p build/check
	status=0; \
	( signoff run -j $(CORE_JOBS) signoff/biquad_core.toml > build/check/biquad_core.log 2>&1; echo $$? > build/check/biquad_core.status ) & \
	for config in $(filter-out signoff/biquad_core.toml,$(CONFIGS)); do signoff run -j $(MONITOR_JOBS) $$config || status=1; done; \
	wait; cat build/check/biquad_core.log; \
	[ "$$(cat build/check/biquad_core.status)" = 0 ] || status=1; \
	exit $$status

clean:
	rm -rf build
