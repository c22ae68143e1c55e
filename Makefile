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

# both configurations run whole, so the pump's layout checks report even when the loop fails
test: unit-tests
	$(MAKE) layout
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/pump.toml || status=1; \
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
