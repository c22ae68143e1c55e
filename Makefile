CONFIG := signoff/goshift.toml
CORNER ?= typical
PYTHON ?= python3

.PHONY: setup extract loop blocks pump logic curves swap unit-tests test

# python packages of the model, the plots and the logic bench
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# the drawn pump's extraction, for the design runs
extract: layout
	signoff extract signoff/pump.toml pump

# loop bench at one corner and its lock-transient plot
loop: setup extract
	tclsh benches/run.tcl loop $(CORNER)
	$(PYTHON) -m model.plots lock build/run/loop-$(CORNER) doc/lock_transient.png

blocks: setup extract
	tclsh benches/run.tcl blocks $(CORNER)

pump: setup
	signoff sim $(CONFIG) pump --corner typical --samples 10

# slope about the offsets of a few codes on the extraction, vctrl at mid-supply
SLOPE_CODES ?= 0,16,31

.PHONY: slope
slope: extract
	tclsh benches/run.tcl slope $(CORNER) $(SLOPE_CODES)

logic: setup
	signoff sim $(CONFIG) logic

# tuning curves for the logic bench and the datasheet, at every corner
curves:
	for corner in typical slow fast; do tclsh benches/curves.tcl $$corner || exit 1; done
	$(PYTHON) -m model.plots curves tests/cases/curves_typical.csv doc/tuning_curves.png

# loop with the named blocks on transistors and the rest behavioural
swap:
	tclsh benches/swap.tcl $(CORNER) $(BLOCKS)

unit-tests: setup
	tclsh tests/all.tcl
	$(PYTHON) -m pytest -q tests

# both configurations run whole, so the pump's layout checks report even when
# the loop fails; the pump's runs beside the loop's, whose faults leave most
# cores idle, and its log follows
test: unit-tests
	$(MAKE) layout
	status=0; \
	signoff run signoff/pump.toml > build/signoff_pump.log 2>&1 & pump=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$pump || status=1; \
	cat build/signoff_pump.log; \
	exit $$status

# the pump drawn in Magic into build/layout; Magic exits 0 after a script
# error, so the written GDS is the test
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout:
	mkdir -p build
	rm -f build/layout/pump.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/pump.tcl < /dev/null > build/layout.log 2>&1; \
	if test -s build/layout/pump.gds; then grep '^pump:' build/layout.log; \
	else tail -20 build/layout.log; exit 1; fi

# datasheet table and plots from a sign-off run, for example
#   make datasheet VALUES=/path/build/signoff/goshift/spec/values.csv RUN_LABEL="CI run of commit 1234567"
# the figures come from the bench folders beside VALUES, the pump's row from its own run
VALUES ?= build/signoff/goshift/spec/values.csv
PUMP_VALUES ?= $(dir $(VALUES))../../pump/spec/values.csv
RUN_LABEL ?=

.PHONY: datasheet
datasheet: setup
	$(PYTHON) -m model.datasheet table $(VALUES) $(PUMP_VALUES) --run "$(RUN_LABEL)" --output doc/datasheet_rows.rst
	$(PYTHON) -m model.datasheet figures $(dir $(VALUES)) --run "$(RUN_LABEL)" --output doc

# spur from 10 mV of 50 MHz ripple on the ring's own supply at the three
# corners, outside the sign-off, and the ripple that the limit allows beside
# the pump's spur in VALUES (as for the datasheet); every corner runs even
# when one fails
.PHONY: ripple
ripple:
	status=0; \
	for corner in typical slow fast; do tclsh benches/ripple.tcl $$corner --values $(VALUES) || status=1; done; \
	exit $$status

# block benches at the four crossings of the ranges, outside the sign-off;
# every crossing runs even when one fails
CROSSINGS := slow_cold fast_hot slow_low_passives fast_high_passives

.PHONY: crossings
crossings: setup extract
	status=0; \
	for crossing in $(CROSSINGS); do tclsh benches/crossings.tcl $$crossing || status=1; done; \
	exit $$status

# the two detectors under 100 fixed-seed mismatch draws at typical, outside
# the sign-off; one ngspice run a job
DETECTOR_JOBS ?= 3

.PHONY: detectors
detectors:
	tclsh benches/detectors.tcl -corner typical -draws 100 -first 1 -jobs $(DETECTOR_JOBS)

# the logic through the stock OpenROAD flow into build/flow, its slack and
# route figures, and the plot of the routed block
.PHONY: flow
flow:
	tclsh flow/bench.tcl
	$(PYTHON_EXE) layout/plot.py logic build/flow doc/logic_layout.png
